#!/usr/bin/python3
"""The corner table's checks (gate stage `corners`).

  flow/corners_check.py [--table FILE] [--damage-demo]

1. kit: every corner of tech/sky130/corners.txt agrees with the kit: its model section is
   a `.lib` section of sky130A's combined sky130.lib.spice, and the kit's hd Liberty of the
   same name exists with the same nom_temperature, nom_voltage, default_max_transition
   (maxtr_ns) and largest slew of its inv_1 tables (slew_ns).
2. retyped: no script spells a corner: no kit-style corner name (e.g. ss_100C_1v60) and no
   quoted short name of a table corner ('tt') in any tracked source outside the table and
   its reader (docs, READMEs, reports and Liberty files may name them).
3. --damage-demo: damaged copies of the table (a wrong supply, an unknown use, a repeated
   name, two impl corners, a missing column, a corner the kit does not have) must each be
   refused with `file:line: message` naming the damaged line; a script with a retyped
   corner name must be caught by check 2.
Prints PASS/FAIL lines; exit 0 only when everything holds.
"""
import argparse
import os
import re
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)
import corners as cornertab  # noqa: E402

PDK = os.path.join(os.environ.get('PDK_ROOT', '/nonexistent'), 'sky130A')
MODELS = os.path.join(PDK, 'libs.tech/combined/sky130.lib.spice')
KITLIB = os.path.join(PDK, 'libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib')
FULL_NAME = re.compile(r'(?<![A-Za-z0-9])(tt|ss|ff|sf|fs)_n?\d{2,3}C_\dv\d\d(?![0-9])')
# may name corners: the table, its readers' docs, prose and generated or kit-derived data
ALLOWED = re.compile(r'^(tech/sky130/corners\.txt|flow/corners\.py|flow/corners_check\.py|docs/.*|reports/.*|lib/.*'
                     r'|tests/fixtures/.*|.*\.md|.*\.lib|.*\.png'
                     r'|char/rchar/liberty\.py)$')   # the Liberty reader names Liberty's `ff` group


def kit_problems(corners):
    """Disagreements of the table with the kit, as `file:line: message` strings."""
    bad = []
    try:
        sections = set(re.findall(r'^\.lib\s+(\S+)\s*$', open(MODELS).read(), re.M))
    except OSError as e:
        return ['%s: %s' % (MODELS, e.strerror)]
    for c in corners:
        if c.section not in sections:
            bad.append('%s: model section %s is not in %s' % (c.where, c.section, MODELS))
        path = KITLIB % c.name
        if not os.path.exists(path):
            bad.append('%s: the kit has no hd Liberty %s' % (c.where, os.path.basename(path)))
            continue
        txt = open(path).read()
        head = txt[:40000]

        def attr(k):
            m = re.search(r'\b%s\s*:\s*(-?[0-9.]+)' % k, head)
            return float(m.group(1)) if m else None
        for k, want, what in (('nom_temperature', c.temp, 'temp_C'), ('nom_voltage', c.vdd, 'vdd_V'),
                              ('default_max_transition', c.maxtr, 'maxtr_ns')):
            v = attr(k)
            if v is None or abs(v - want) > 1e-6:
                bad.append('%s: %s %g, the kit\'s %s %s' % (c.where, what, want, k, v))
        m = re.search(r'cell \("sky130_fd_sc_hd__inv_1"\).*?cell_rise \([^)]*\) \{\s*index_1\("([^"]*)"\)', txt, re.S)
        last = float(m.group(1).split(',')[-1]) if m else None
        if last is None or abs(last - c.slew) > 1e-6:
            bad.append('%s: slew_ns %g, the kit\'s inv_1 slew index ends at %s' % (c.where, c.slew, last))
    return bad


def retyped(corners, files=None):
    """(path:line, text) of every corner spelt in a tracked source outside ALLOWED."""
    if files is None:
        r = subprocess.run(['git', 'ls-files'], cwd=ROOT, capture_output=True, text=True)
        files = [f for f in r.stdout.split('\n') if f and not ALLOWED.match(f)]
    quoted = re.compile(r'''(['"])(%s)\1''' % '|'.join(re.escape(c.short) for c in corners))
    hits = []
    for f in files:
        p = f if os.path.isabs(f) else os.path.join(ROOT, f)
        try:
            text = open(p, errors='replace').read()
        except (OSError, IsADirectoryError):
            continue
        for n, line in enumerate(text.splitlines(), 1):
            if FULL_NAME.search(line) or quoted.search(line):
                hits.append(('%s:%d' % (f, n), line.strip()))
    return hits


def damage_demo(table, work):
    """Each damaged table must be refused, naming the damaged line."""
    lines = open(table).read().split('\n')
    rows = [i for i, l in enumerate(lines) if l.split('#')[0].strip()]
    r0, r1 = rows[0], rows[-1]
    f = lambda i: lines[i].split()  # noqa: E731

    def setf(i, k, v):
        w = f(i)
        w[k] = v
        return ' '.join(w)
    impl_row = [i for i in rows if 'impl' in f(i)[8].split(',')][0]
    other = [i for i in rows if i != impl_row][0]
    cases = [
        ('supply disagrees with the name', r1, setf(r1, 4, '%g' % (float(f(r1)[4]) + 0.1)), 'table'),
        ('unknown use', r0, setf(r0, 8, f(r0)[8] + ',sign-off'), 'table'),
        ('repeated corner', r1, lines[r0], 'table'),
        ('second impl corner', other, setf(other, 8, f(other)[8] + ',impl'), 'table'),
        ('missing column', r0, ' '.join(f(r0)[:-1]), 'table'),
        ('hold without its Liberty', r1, setf(r1, 8, 'hold'), 'table'),
        ('a corner the kit lacks', r1, ' '.join(['ff_n40C_1v40', f(r1)[1], 'ff', '-40', '1.40'] + f(r1)[5:]), 'kit'),
        ('slew range not the kit\'s', r0, setf(r0, 5, '%g' % (2 * float(f(r0)[5]))), 'kit'),
    ]
    ok = True
    os.makedirs(work, exist_ok=True)
    for k, (what, i, new, kind) in enumerate(cases):
        dl = list(lines)
        dl[i] = new
        p = os.path.join(work, 'corners_%d.txt' % k)
        open(p, 'w').write('\n'.join(dl))
        shown = os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p   # as flow/corners.py names it
        want = '%s:%d:' % (shown, i + 1)
        if kind == 'table':
            r = subprocess.run([sys.executable, os.path.join(FLOW, 'corners.py'), 'check', '--table', p],
                               capture_output=True, text=True)
            msg = r.stderr.strip()
            caught = r.returncode == 2 and msg.startswith(want) and not r.stdout
        else:
            try:
                cs = cornertab.parse(open(p).read(), shown)
                msgs = kit_problems(cs)
            except cornertab.CornerError as e:
                msgs = [str(e)]
            msg = msgs[0] if msgs else 'no problem found'
            caught = any(m.startswith(want) for m in msgs)
        print('%s damage (%s) %s: %s' % ('CAUGHT' if caught else 'MISSED', what,
                                         'refused' if caught else 'accepted', msg))
        ok &= caught
    # a script with a retyped corner
    cs = cornertab.load(table)
    p = os.path.join(work, 'retyped_script.sh')
    open(p, 'w').write('#!/bin/bash\nLIB=lib/rotlay_sc__%s.lib\nfor c in %s; do :; done\n' % (cs[-1].name, cs[0].short))
    hits = retyped(cs, [p])
    caught = len(hits) == 1 and hits[0][0].endswith(':2')
    print('%s damage (script spells %s) %s' % ('CAUGHT' if caught else 'MISSED', cs[-1].name,
                                               hits[0][0] if hits else 'not found'))
    ok &= caught
    return ok


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--table', default=cornertab.TABLE)
    ap.add_argument('--damage-demo', action='store_true')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'corners_check'))
    a = ap.parse_args()
    try:
        cs = cornertab.load(a.table)
    except cornertab.CornerError as e:
        print('FAIL corners: %s' % e)
        return 1
    ok = True
    bad = kit_problems(cs)
    for b in bad:
        print('FAIL corners kit: %s' % b)
    if not bad:
        print('PASS corners kit: %d corners (%s) agree with the kit\'s models and hd Liberty'
              % (len(cs), ' '.join(c.name for c in cs)))
    ok &= not bad
    hits = retyped(cs)
    for where, text in hits:
        print('FAIL corners retyped: %s: %s' % (where, text[:120]))
    if not hits:
        print('PASS corners retyped: no tracked script spells a corner outside the table')
    ok &= not hits
    if a.damage_demo:
        ok &= damage_demo(a.table, a.work)
    print('%s corners' % ('PASS' if ok else 'FAIL'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
