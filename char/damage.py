#!/usr/bin/python3
"""Show that the checks can fail (make -C char damage).

1. In a copy of the impl corner's lib/<library>__<corner>.lib (tech/sky130/corners.txt),
   halve the cell_rise entry that check_resim.py compares for the cell's first timing group
   (a cell with state: its clock arc), at the random point that the check's seed picks (the
   seed is printed), for each of several cells (and one cell in the file of every other
   Liberty corner); check_resim on each copy must FAIL.
2. In a copy, break one attribute (a misspelt timing_sense); sta_check.sh must FAIL.
3. In a copy, change one number in the last digit; lib_diff (file comparison) must FAIL.
4. In a copy, make one fall_power table noisy; power_smooth must FAIL.
Exit 0 only if every damage is caught.
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources  # noqa: E402
from rchar.corners import ORDER, _table  # noqa: E402
import check_resim  # noqa: E402
import power_smooth  # noqa: E402

ROOT = os.path.dirname(HERE)


def cell_span(text, name):
    m = re.search(r'^\s*cell\s*\(\s*"%s"\s*\)' % re.escape(name), text, re.M)
    return m.start(), liberty._match_brace(text, m.start())


def damage1_cases(args):
    cases = [(args.lib, c) for c in args.cells.split(',') if c]
    if args.other_cell:
        for corner in ORDER:
            library = os.path.basename(args.lib).split('__')[0]
            other = os.path.join(os.path.dirname(args.lib), '%s__%s.lib' % (library, corner))
            if other != args.lib:
                cases.append((other, args.other_cell))
    return cases


def halve_and_check(lib_path, cell_name, work, seed):
    """Halve the cell_rise entry that check_resim compares (first timing group of the cell, at
    the point the seed picks); check_resim with that seed must fail."""
    text = open(lib_path).read()
    lib = liberty.Library(lib_path)
    corner = lib.header.attrs['default_operating_conditions'].strip('"')
    cell = lib.cell(cell_name)
    if check_resim.seqresim.state_group(cell)[0]:
        g = check_resim.seq_arc(seed, corner, cell_name, cell)
        i, j = g['point']
    else:
        g = [x for x in check_resim.groups(cell) if 'cell_rise' in x['tables']][0]
        i, j = check_resim.pick(seed, corner, cell_name, g)
    a, b = cell_span(text, cell_name)
    ctext = text[a:b]
    # the timing group of that arc inside the output pin (its related pin and its sense, or
    # its timing type for a clock arc), then its cell_rise values
    pm = re.search(r'pin \("%s"\) \{' % re.escape(g['out']), ctext)
    key = ('timing_type : "%s"' % g['type']) if 'kind' in g else (r'timing_sense : "%s";\s*timing_type : "%s"' % (
        g['sense'], g['type']))
    tm = re.search(r'timing \(\) \{(?:(?!timing \(\)).)*?related_pin : "%s";(?:(?!timing \(\)).)*?%s;' % (
        re.escape(g['rel']), key), ctext[pm.start():], re.S)
    seg_start = pm.start() + tm.start()
    seg = ctext[seg_start:pm.start() + tm.end()]
    cm = list(re.finditer(r'cell_rise \("del_1_7_7"\) \{.*?values\((.*?)\);', seg, re.S))[-1]
    rows = re.findall(r'"([^"]*)"', cm.group(1))
    vals = [r.split(', ') for r in rows]
    old = vals[i][j]
    vals[i][j] = '%.7f' % (float(old) / 2)
    newvals = cm.group(1)
    for r_old, r_new in zip(rows, [', '.join(v) for v in vals]):
        newvals = newvals.replace('"%s"' % r_old, '"%s"' % r_new, 1)
    seg2 = seg[:cm.start(1)] + newvals + seg[cm.end(1):]
    damaged = text[:a] + ctext[:seg_start] + seg2 + ctext[seg_start + len(seg):] + text[b:]
    p1 = os.path.join(work, 'halved_%s_%s' % (cell_name, os.path.basename(lib_path)))
    open(p1, 'w').write(damaged)
    print('damage 1: %s %s %s->%s cell_rise[%d][%d] %s -> %.7f in %s (seed %s)' % (
        cell_name, g['type'], g['rel'], g['out'], i, j, old, float(old) / 2, os.path.relpath(p1, ROOT), seed))
    r = check_resim.main([p1, '--cells', cell_name, '--seed', seed,
                          '--work', os.path.join(work, 'check_' + cell_name)])
    caught = r != 0
    print('%s damage 1 (halved delay, %s) %s by check_resim' % (
        'PASS' if caught else 'FAIL', cell_name, 'caught' if caught else 'NOT caught'))
    return caught


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--lib', default=sources.lib_file('rotlay_sc', _table.impl().name))
    ap.add_argument('--seed', default=check_resim.default_seed())
    ap.add_argument('--cells', default='rotlay_sc__inv_1,rotlay_sc__mux4s_1,rotlay_sc__ebufn_1,rotlay_sc__dff_1',
                    help='cells whose checked delay is halved (in the --lib file)')
    ap.add_argument('--other-cell', default='rotlay_sc__nand2_1',
                    help='one more cell, halved in the Liberty of every other corner beside --lib')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'damage'))
    args = ap.parse_args()
    os.makedirs(args.work, exist_ok=True)
    text = open(args.lib).read()
    ok = True

    # 1. halve the checked delay, on several cells and at every corner
    for lib_path, cell_name in damage1_cases(args):
        ok &= halve_and_check(lib_path, cell_name, args.work, args.seed)

    # 2. broken attribute -> OpenSTA warning
    p2 = os.path.join(args.work, 'badattr_' + os.path.basename(args.lib))
    open(p2, 'w').write(text.replace('timing_sense : "negative_unate"', 'timing_sense : "negative_unat"', 1))
    r = subprocess.run([os.path.join(HERE, 'sta_check.sh'), p2], capture_output=True, text=True,
                       env=dict(os.environ, STA_CHECK_WORK=os.path.join(args.work, 'sta')))
    print(r.stdout.strip())
    caught = r.returncode != 0
    print('%s damage 2 (misspelt timing_sense) %s by sta_check' % ('PASS' if caught else 'FAIL',
                                                                 'caught' if caught else 'NOT caught'))
    ok &= caught

    # 3. one digit changed -> lib_diff
    p3 = os.path.join(args.work, 'digit_' + os.path.basename(args.lib))
    m = re.search(r'values\("(\d+\.\d+)', text)
    v = m.group(1)
    nv = v[:-1] + ('1' if v[-1] != '1' else '2')
    open(p3, 'w').write(text[:m.start(1)] + nv + text[m.end(1):])
    r = subprocess.run([sys.executable, os.path.join(HERE, 'lib_diff.py'), '--compare', args.lib, p3],
                       capture_output=True, text=True)
    print(r.stdout.strip()[:600])
    caught = r.returncode != 0
    print('%s damage 3 (one digit) %s by lib_diff' % ('PASS' if caught else 'FAIL',
                                                    'caught' if caught else 'NOT caught'))
    ok &= caught

    # 4. a noisy power table -> power_smooth
    p4 = power_smooth.damage(args.lib, args.work)
    caught = not power_smooth.check([p4], power_smooth.BOUND)
    print('%s damage 4 (one fall_power table +-3 %% from slew to slew) %s by power_smooth' % (
        'PASS' if caught else 'FAIL', 'caught' if caught else 'NOT caught'))
    ok &= caught
    print('%s damage: %s' % ('PASS' if ok else 'FAIL', 'every damage caught' if ok else 'a damage was not caught'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
