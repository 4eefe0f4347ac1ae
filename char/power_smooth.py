#!/usr/bin/python3
"""Roughness of every internal-power table along the slew axis (make -C char check).

  char/power_smooth.py [LIB...] [--bound 0.01]

Default: lib/<library>__<corner>.lib of every library of cells/ and every Liberty corner.
For every internal_power table (output pins: rise_power and fall_power against input slew
and load; input pins: the 1-D hidden power against slew), every load's column along the
slew: at an inner slew index i where the column turns (v[i] above or below both
neighbours), the zigzag

    r = min(|v[i] - v[i-1]|, |v[i+1] - v[i]|) / max(the table's largest |v|,
                                                    1 % of the cell's largest |v|).

(A hidden-power table of 0.03 fJ is judged against the cell's switching energies: its
last digit is noise of no consequence.)

Energy is a smooth function of the slew that turns at most once (a minimum where the
short-circuit energy starts to grow); a column that turns twice or more is noisy, and a
table whose noisy columns zigzag by more than --bound (leaving out each column's largest
turn, which may be the one it is allowed) is rough.  The bound,
1 %, is set from measured tables: the library made by the fast method stays below 0.25 %
at every corner (0.22 % tt, 0.10 % ss, 0.19 % ff); the Liberty committed before it reached
17-22 % (three-state enable power) and 2.7 % in buf_1's fall_power at 0.05 pF (0.0745,
0.0657, 0.0711, 0.0688 pJ from slew to slew).
--damage-demo: a copy with one fall_power table made noisy (+-3 % from slew to slew) must FAIL.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources  # noqa: E402
from rchar.corners import ORDER  # noqa: E402

ROOT = os.path.dirname(HERE)
BOUND = 0.01
FLOOR = 0.01


def roughness(rows, floor=0.0):
    """Largest zigzag of a table (rows over slew, columns over load) and where: (r, i, j).

    A column turns at an inner slew index i where v[i] is above both neighbours or below
    both; the zigzag there is the smaller of its two steps, min(|v[i] - v[i-1]|,
    |v[i+1] - v[i]|), over the table's largest |v| (or `floor`, if larger).  A smooth energy turns at most once
    along the slew (a minimum where the short-circuit energy starts to grow): a column
    with one turn is smooth whatever its size; noise turns it again and again, and the
    zigzags of such a column but its largest (which may be that one turn) are noise: the
    largest of them is its roughness.  (Its largest alone made a smooth minimum of 2 %
    count as noise where a flat start wiggled by 0.06 %: rotlay_sd__einvn_1 at ss, the
    TE_B power at 0.16 pF.  Noise still turns the column at two or more points of its own:
    a single spike turns it twice, by the spike's size each time.)"""
    scale = max([abs(v) for row in rows for v in row] + [floor]) or 1e-30
    worst = (0.0, None, None)
    for j in range(len(rows[0])):
        turns = []
        for i in range(1, len(rows) - 1):
            a = rows[i][j] - rows[i - 1][j]
            b = rows[i + 1][j] - rows[i][j]
            if a * b < 0:
                turns.append((min(abs(a), abs(b)) / scale, i))
        if len(turns) > 1:
            r, i = sorted(turns)[-2]
            if r > worst[0]:
                worst = (r, i, j)
    return worst


def power_tables(lib):
    """(cell, where, rows) of every internal-power table of a Liberty file."""
    for name in lib.cell_names():
        cell = lib.cell(name)
        for pin in cell.sub('pin'):
            for ip in pin.sub('internal_power'):
                rel = ip.attrs.get('related_pin', '').strip('"')
                when = ip.attrs.get('when', '').strip('"')
                for t in ip.groups:
                    if t.type in ('rise_power', 'fall_power') and t.cx('values') is not None:
                        _, _, rows = liberty.table(t)
                        if len(rows) == 1:        # 1-D (input pin): a row over slew
                            rows = [[v] for v in rows[0]]
                        yield name, 'pin %s %s%s%s' % (pin.name, ('related %s ' % rel) if rel else '',
                                                       ('when %s ' % when) if when else '', t.type), rows


def check(paths, bound):
    ok = True
    n = 0
    for p in paths:
        lib = liberty.Library(p)
        worst = (0.0, '')
        bad = 0
        tables = list(power_tables(lib))
        cellmax = {}
        for cell, _, rows in tables:
            cellmax[cell] = max([cellmax.get(cell, 0.0)] + [abs(v) for row in rows for v in row])
        for cell, where, rows in tables:
            if len(rows) < 3:
                continue
            n += 1
            r, i, j = roughness(rows, FLOOR * cellmax[cell])
            if r > worst[0]:
                worst = (r, '%s %s [%d][%d]' % (cell, where, i, j))
            if r > bound:
                bad += 1
                print('FAIL power_smooth %s: %s %s: entry [%d][%d] is %.1f %% off the chord of its slew '
                      'neighbours (bound %.1f %%)' % (os.path.basename(p), cell, where, i, j, 100 * r, 100 * bound))
        ok &= bad == 0
        print('%s power_smooth %s: worst %.2f %% (%s), bound %.1f %%' % (
            'PASS' if bad == 0 else 'FAIL', os.path.basename(p), 100 * worst[0], worst[1], 100 * bound))
    print('%s power_smooth: %d power tables' % ('PASS' if ok else 'FAIL', n))
    return ok


def damage(path, work):
    """A copy of path with its first 2-D fall_power table made noisy; returns the copy's path."""
    text = open(path).read()
    m = re.search(r'fall_power \("power_outputs_1"\) \{.*?values\((.*?)\);', text, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    new = []
    for i, row in enumerate(rows):
        f = 1.0 + (0.03 if i % 2 else -0.03)
        new.append(', '.join('%.7f' % (float(v) * f) for v in row.split(',')))
    body = m.group(1)
    for a, b in zip(rows, new):
        body = body.replace('"%s"' % a, '"%s"' % b, 1)
    os.makedirs(work, exist_ok=True)
    out = os.path.join(work, 'noisy_' + os.path.basename(path))
    with open(out, 'w') as f:
        f.write(text[:m.start(1)] + body + text[m.end(1):])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('libs', nargs='*')
    ap.add_argument('--bound', type=float, default=BOUND)
    ap.add_argument('--damage-demo', action='store_true')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'smooth'))
    args = ap.parse_args(argv)
    paths = args.libs or [sources.lib_file(lib, c) for lib in sources.libraries() for c in ORDER]
    missing = [p for p in paths if not os.path.exists(p)]
    if missing:
        print('FAIL power_smooth: no Liberty file %s' % ' '.join(missing))
        return 1
    ok = check(paths, args.bound)
    if args.damage_demo:
        bad = damage(paths[0], args.work)
        caught = not check([bad], args.bound)
        print('%s power_smooth damage (one fall_power table +-3 %% from slew to slew) %s' % (
            'PASS' if caught else 'FAIL', 'caught' if caught else 'NOT caught'))
        ok &= caught
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
