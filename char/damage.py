#!/usr/bin/python3
"""Show that the checks can fail (make -C char damage).

1. For every entry of the fixed list char/damages.txt (a first, a last and an inner table
   entry, each delay table kind, both libraries, every Liberty corner, a clock arc, a
   latch's transparent arc and a clear arc; each a point of char/points.txt), halve that entry in a copy of
   its Liberty file; check_resim on the copy (that cell) must report exactly that point as a
   MISS naming the table, every other point of the cell within, nothing undecided.  A
   constraint entry (rise_constraint / fall_constraint, timing_sense `-`; a point of
   char/constraint_points.txt): check_constraints.py on the copy, the same demand.
2. In a copy, break one attribute (a misspelt timing_sense); sta_check.sh must FAIL.
3. In a copy, change one number in the last digit; lib_diff (file comparison) must FAIL.
4. In a copy, make one fall_power table noisy; power_smooth must FAIL.
Exit 0 only if every damage is caught.  Nothing is drawn: every run damages the same entries.
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources  # noqa: E402
from rchar.corners import _table  # noqa: E402
import points  # noqa: E402
import check_constraints  # noqa: E402
import power_smooth  # noqa: E402

ROOT = os.path.dirname(HERE)


DAMAGES = os.path.join(HERE, 'damages.txt')
DFIELDS = ('library', 'corner', 'cell', 'pin', 'related', 'type', 'sense', 'table', 'i', 'j')


def load_damages(path=DAMAGES):
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            w = raw.split('#', 1)[0].split()
            if not w:
                continue
            if len(w) != len(DFIELDS):
                raise ValueError('%s:%d: %d fields, expected %d (%s)' % (os.path.relpath(path, ROOT), n, len(w),
                                                                        len(DFIELDS), ' '.join(DFIELDS)))
            d = dict(zip(DFIELDS, w))
            if d['corner'] not in points.FULL:
                raise ValueError('%s:%d: unknown corner %r (tech/sky130/corners.txt: %s)' % (
                    os.path.relpath(path, ROOT), n, d['corner'], ' '.join(points.FULL)))
            d['corner'] = points.FULL[d['corner']]
            d['i'], d['j'] = int(d['i']), int(d['j'])
            d['line'] = '%s:%d' % (os.path.relpath(path, ROOT), n)
            out.append(d)
    return out


def span(text, pattern, start=0, end=None):
    """(start, end) of the first group whose header matches `pattern` in text[start:end]."""
    m = re.compile(pattern, re.M).search(text, start, end if end is not None else len(text))
    if not m:
        return None
    return m.start(), liberty._match_brace(text, m.start())


def entry_span(text, d):
    """(start, end, value) of the table entry d names in a Liberty text; ValueError if absent."""
    c = span(text, r'^\s*cell\s*\(\s*"%s"\s*\)' % re.escape(d['cell']))
    p = c and span(text, r'pin\s*\(\s*"%s"\s*\)\s*\{' % re.escape(d['pin']), c[0], c[1])
    if not p:
        raise ValueError('no pin %s of %s' % (d['pin'], d['cell']))
    pos = p[0] + 1
    while True:
        t = span(text, r'timing\s*\(\s*\)\s*\{', pos, p[1])
        if not t:
            raise ValueError('no timing group %s->%s %s %s in %s' % (d['related'], d['pin'], d['type'], d['sense'],
                                                                     d['cell']))
        body = text[t[0]:t[1]]
        attrs = dict(re.findall(r'^\s*(related_pin|timing_type|timing_sense)\s*:\s*"([^"]*)"', body, re.M))
        if (attrs.get('related_pin'), attrs.get('timing_type', 'combinational'), attrs.get('timing_sense', '-')) == \
                (d['related'], d['type'], d['sense']):
            break
        pos = t[1]
    tab = span(text, r'\b%s\s*\(\s*"[^"]*"\s*\)\s*\{' % d['table'], t[0], t[1])
    if not tab:
        raise ValueError('no %s table in that group' % d['table'])
    v = re.compile(r'values\s*\((.*?)\)\s*;', re.S).search(text, tab[0], tab[1])
    rows = list(re.finditer(r'"([^"]*)"', v.group(1)))
    row = rows[d['i']]
    nums = list(re.finditer(r'[-+0-9.eE]+', row.group(1)))
    num = nums[d['j']]
    a = v.start(1) + row.start(1) + num.start()
    return a, a + len(num.group(0)), float(num.group(0))


def halve_and_check(d, work, jobs=None):
    """Halve entry d in a copy of its Liberty file; check_resim on the copy must report that
    point, and only it, as a MISS naming the table (not undecided, not a pass)."""
    lib_path = sources.lib_file(d['library'], d['corner'])
    text = open(lib_path).read()
    try:
        a, b, old = entry_span(text, d)
    except (ValueError, IndexError) as e:
        print('FAIL damage 1 %s: the entry is not in %s: %s' % (d['line'], os.path.relpath(lib_path, ROOT), e))
        return False
    damaged = text[:a] + '%.7f' % (old / 2) + text[b:]
    name = 'halved_%s_%s_%s%d%d_%s' % (d['cell'], d['related'], d['table'], d['i'], d['j'], os.path.basename(lib_path))
    p1 = os.path.join(work, name)
    open(p1, 'w').write(damaged)
    if damaged == text or entry_span(damaged, d)[2] != float('%.7f' % (old / 2)):
        print('FAIL damage 1 %s: the copy was not damaged' % d['line'])
        return False
    what = '%s %s %s %s->%s %s %s[%d][%d] %.7f -> %.7f' % (d['corner'], d['cell'], d['type'], d['related'], d['pin'],
                                                           d['sense'], d['table'], d['i'], d['j'], old, old / 2)
    print('damage 1: %s in %s' % (what, os.path.relpath(p1, ROOT)))
    if d['table'] in CONSTRAINT_TABLES:
        return constraint_caught(d, p1, name, what, old / 2, work, jobs)
    r = subprocess.run([sys.executable, os.path.join(HERE, 'check_resim.py'), p1, '--cells', d['cell'],
                        '--work', os.path.join(work, 'check_' + name[:-4])] + (['--jobs', str(jobs)] if jobs else []),
                       capture_output=True, text=True)
    lines = [l for l in r.stdout.splitlines() if re.match(r'(PASS|MISS|FAIL) check ', l)]
    label = '%s %s %s %s->%s %s [%d][%d]:' % (d['corner'], d['cell'], d['type'], d['related'], d['pin'],
                                              d['sense'], d['i'], d['j'])
    mine = [l for l in lines if (' ' + label) in l]
    others = [l for l in lines if l not in mine]
    why = None
    if r.returncode != 1:
        why = 'check_resim exited %d (1: a miss, every point decided)' % r.returncode
    elif len(mine) != 1 or not mine[0].startswith('MISS') or not re.search(
            r'%s table %.5f sim' % (d['table'], old / 2), mine[0]):
        why = 'the damaged point is not a MISS naming %s at %.5f: %s' % (d['table'], old / 2,
                                                                      mine[0] if mine else 'no line')
    elif any(not l.startswith('PASS') for l in others):
        why = 'another point is not within: %s' % next(l for l in others if not l.startswith('PASS'))
    if why:
        print('\n'.join(r.stdout.splitlines()[-6:]))
    print('%s damage 1 (%s) %s' % ('PASS' if not why else 'FAIL', what,
                                   'caught: that point MISS, %d other points within' % len(others) if not why
                                   else 'NOT caught: ' + why))
    return not why


CONSTRAINT_TABLES = ('rise_constraint', 'fall_constraint')


def constraint_caught(d, path, name, what, new, work, jobs=None):
    """check_constraints.py on the damaged copy (that cell): the point must be a MISS naming the
    table at its damaged value, every other point of the cell passed, nothing undecided."""
    r = subprocess.run([sys.executable, os.path.join(HERE, 'check_constraints.py'), path, '--cells', d['cell'],
                        '--work', os.path.join(work, 'cons_' + name[:-4])] + (['--jobs', str(jobs)] if jobs else []),
                       capture_output=True, text=True)
    lines = [l for l in r.stdout.splitlines() if re.match(r'(PASS|MISS|FAIL) constraint ', l)]
    label = ' %s %s %s %s->%s [%d][%d]:' % (d['corner'], d['cell'], d['type'], d['related'], d['pin'], d['i'], d['j'])
    mine = [l for l in lines if label in l]
    others = [l for l in lines if l not in mine]
    why = None
    if r.returncode != 1:
        why = 'check_constraints exited %d (1: a miss, every point decided)' % r.returncode
    elif len(mine) != 1 or not mine[0].startswith('MISS') or not re.search(
            r'%s %.5f \(M [0-9.]+\) outside' % (d['table'], new), mine[0]):
        why = 'the damaged point is not a MISS naming %s at %.5f: %s' % (d['table'], new,
                                                                      mine[0] if mine else 'no line')
    elif any(not l.startswith('PASS') for l in others):
        why = 'another point did not pass: %s' % next(l for l in others if not l.startswith('PASS'))
    if why:
        print('\n'.join(r.stdout.splitlines()[-6:]))
    print('%s damage 1 (%s) %s' % ('PASS' if not why else 'FAIL', what,
                                   'caught: that point MISS, %d other points passed' % len(others) if not why
                                   else 'NOT caught: ' + why))
    return not why


def damages_2_to_4(lib_path, work):
    """A misspelt attribute, one changed digit, a noisy power table: each in a copy of the file."""
    text = open(lib_path).read()
    ok = True
    # 2. broken attribute -> OpenSTA warning
    p2 = os.path.join(work, 'badattr_' + os.path.basename(lib_path))
    open(p2, 'w').write(text.replace('timing_sense : "negative_unate"', 'timing_sense : "negative_unat"', 1))
    r = subprocess.run([os.path.join(HERE, 'sta_check.sh'), p2], capture_output=True, text=True,
                       env=dict(os.environ, STA_CHECK_WORK=os.path.join(work, 'sta')))
    print(r.stdout.strip())
    caught = r.returncode != 0
    print('%s damage 2 (misspelt timing_sense) %s by sta_check' % ('PASS' if caught else 'FAIL',
                                                                 'caught' if caught else 'NOT caught'))
    ok &= caught

    # 3. one digit changed -> lib_diff
    p3 = os.path.join(work, 'digit_' + os.path.basename(lib_path))
    m = re.search(r'values\("(\d+\.\d+)', text)
    v = m.group(1)
    nv = v[:-1] + ('1' if v[-1] != '1' else '2')
    open(p3, 'w').write(text[:m.start(1)] + nv + text[m.end(1):])
    r = subprocess.run([sys.executable, os.path.join(HERE, 'lib_diff.py'), '--compare', lib_path, p3],
                       capture_output=True, text=True)
    print(r.stdout.strip()[:600])
    caught = r.returncode != 0
    print('%s damage 3 (one digit) %s by lib_diff' % ('PASS' if caught else 'FAIL',
                                                    'caught' if caught else 'NOT caught'))
    ok &= caught

    # 4. a noisy power table -> power_smooth
    p4 = power_smooth.damage(lib_path, work)
    caught = not power_smooth.check([p4], power_smooth.BOUND)
    print('%s damage 4 (one fall_power table +-3 %% from slew to slew) %s by power_smooth' % (
        'PASS' if caught else 'FAIL', 'caught' if caught else 'NOT caught'))
    ok &= caught
    return ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--lib', action='append', help='a Liberty file of damages 2-4 (default: the impl '
                    'corner of every library), may be repeated')
    ap.add_argument('--damages', default=DAMAGES, help='the fixed entries of damage 1 (char/damages.txt)')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'damage'))
    ap.add_argument('--jobs', type=int, help='parallel ngspice runs of each re-simulation (default: every core)')
    args = ap.parse_args()
    os.makedirs(args.work, exist_ok=True)
    libs = args.lib or [sources.lib_file(lib, _table.impl().name) for lib in sources.libraries()]
    ok = True

    # 1. halve each fixed entry, one copy each; the points those entries are must be on the list
    try:
        damages = load_damages(args.damages)
        listed = {(points.key(p), p['i'], p['j']) for p in points.load()}
        # a constraint entry (timing_sense '-'): a point of char/constraint_points.txt
        listed |= {((p['corner'], p['cell'], p['pin'], p['related'], p['type'], '-'), p['i'], p['j'])
                   for p in check_constraints.load()}
    except (ValueError, OSError, points.Bad, check_constraints.Bad) as e:
        print('FAIL damage 1: %s' % e)
        return 1
    if not damages:
        print('FAIL damage 1: %s holds no entry' % os.path.relpath(args.damages, ROOT))
        ok = False
    for d in damages:
        k = (d['corner'], d['cell'], d['pin'], d['related'], d['type'], d['sense'])
        if (k, d['i'], d['j']) not in listed:
            print('FAIL damage 1 %s: not a point of char/%s (the check would not look there)' % (
                d['line'], 'constraint_points.txt' if d['table'] in CONSTRAINT_TABLES else 'points.txt'))
            ok = False
            continue
        ok &= halve_and_check(d, args.work, args.jobs)

    for lib_path in libs:
        ok &= damages_2_to_4(lib_path, args.work)
    print('%s damage: %s' % ('PASS' if ok else 'FAIL', 'every damage caught' if ok else 'a damage was not caught'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
