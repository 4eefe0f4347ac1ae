#!/usr/bin/python3
"""The section `## rotlay_dprf8 ...` of reports/compare.md, from build/compare_dprf/ (made by
`make -C compare/dprf`): rotlay_dprf8 against its Yosys + ORFS baseline on sky130_fd_sc_hd.

usage: report_dprf.py --build build/compare_dprf --out reports/compare.md
       (replaces the section in OUT, or puts it before `## Yield assumptions`; the rest of
       the file is left as compare/scripts/report.py wrote it, which calls section() too)

Every number is read from a file that a command of compare/dprf/Makefile wrote (FILE.cmd
beside it names the command); a figure not measured is shown as `-` (a target reading it
stays unmet).
"""
import argparse
import json
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'flow'))
import machine_paths  # noqa: E402
import corners as cornertab  # noqa: E402

DELAY = cornertab.or_exit(cornertab.corners, 'delay')
ENERGY = cornertab.or_exit(cornertab.corners, 'energy')
TITLE = '## rotlay_dprf8: register-file read port on the datapath bus, against Yosys + ORFS on hd'


def load(p):
    try:
        return json.load(open(p))
    except (OSError, ValueError):
        return None


def fmt(v, nd=1):
    if v is None:
        return '-'
    if isinstance(v, int):
        return f'{v:,}'
    return f'{v:,.{nd}f}'


def ratio(a, b):
    if a is None or b is None or b == 0:
        return '-'
    return f'{a / b:.2f}'


def side(d):
    s = dict(geom=load(os.path.join(d, 'geom.json')), audit=load(os.path.join(d, 'audit.json')))
    for c in DELAY:
        s['sim_' + c.short] = load(os.path.join(d, 'sim_%s.json' % c.short))
    return s


def fits(s):
    a = s['audit']
    return None if not a else sum(v['fits'] for v in a['between_leaves'].values())


def singles(s):
    a = s['audit']
    return None if not a else sum(v['single'] for v in a['layers'].values())


BASELINES = (('base', 'nobuf'), ('util70', 'util70'))   # (folder, name): compare/dprf/Makefile


def section(build):
    """The section's lines, or [] when nothing of it has been measured."""
    ours = side(os.path.join(build, 'ours'))
    bases = [(name, side(os.path.join(build, d))) for d, name in BASELINES]
    if not any(ours.values()) and not any(any(b.values()) for _, b in bases):
        return []
    rows = []

    def row(label, get, nd=1):
        a = get(ours)
        vals = [get(b) for _, b in bases]
        have = [(v, n) for v, (n, _) in zip(vals, bases) if v is not None]
        best = min(have) if have else (None, '-')
        rows.append(f'| {label} | {fmt(a, nd)} | ' + ' | '.join(fmt(v, nd) for v in vals) +
                    f' | {best[1]} | {ratio(a, best[0])} |')
    sim_get = lambda c, k: (lambda s: (s['sim_' + c] or {}).get(k))
    row('bounding box area (um^2)', lambda s: (s['geom'] or {}).get('bbox_area_um2'))
    for c in DELAY:
        row(f'ngspice {c.short}, read access RA -> Y (ps)', sim_get(c.short, 'read_ps'))
    for c in DELAY:
        row(f'ngspice {c.short}, write CLK -> stored -> Y (ps)', sim_get(c.short, 'clk_to_y_ps'))
    for c in ENERGY:
        row(f'energy per read, ngspice {c.short} (fJ)', sim_get(c.short, 'e_read_fj'))
        row(f'energy per write, ngspice {c.short} (fJ)', sim_get(c.short, 'e_write_fj'))
    row('single-cut nodes between leaves where a second cut fits', fits, 0)
    row('single-cut contact/via nodes, all', singles, 0)
    L = [TITLE, '',
         'Ours: `rotlay_dprf8` as `make dprf` builds it (`macro/slice_dprf.txt`, `docs/dprf.md`). '
         'Baselines: `compare/dprf/rotlay_dprf_cmp.v` (flip-flops with write enable, a read multiplexer, '
         'one `ebufn_1` a bus bit shared by the shifter and the read port through a multiplexer) by Yosys + ORFS '
         '(`compare/dprf/config.mk`: compare\'s tri-state hook, no port buffers, CLK a 2.0 ns clock), at '
         'CORE_UTILIZATION 50 (nobuf) and 70 with placement density 0.80 (util70); each ratio is against the '
         'smaller of the two in its row ("best of"). '
         'All sides: Magic RC extraction (`compare/scripts/extract.sh`), ngspice by `compare/dprf/sim_dprf.py` '
         '(an hd buf_2 drives every input, 10 fF on every Y bit, a step of four times the corner\'s largest slew): '
         'read access = the worst of RA 0->1->0->2->0->4->0 with every Y bit changing, from the 50 % crossing '
         'of the driver\'s input to the last Y crossing; CLK -> stored -> Y = word 0 written while it is read; '
         'energy = the macro\'s supply energy per read step (14 reads) and per write (the three steps of a '
         'write cycle, 8 writes, the bus idle). A `-` is not measured.', '',
         '| measure | ours | ' + ' | '.join(f'baseline {n}' for n, _ in bases) + ' | best of | ours / best baseline |',
         '|---|---:|' + '---:|' * len(bases) + '---|---:|'] + rows + ['']
    errs = []
    for name, s in [('ours', ours)] + bases:
        for c in DELAY:
            r = s['sim_' + c.short]
            if r and r.get('errors'):
                errs.append(f'{name} {c.short}: {len(r["errors"])} wrong read values, e.g. {r["errors"][0]}')
    if errs:
        L += ['Functional failures in the benches (their figures are not valid):', ''] + [f'* {e}' for e in errs] + ['']
    cmds = []
    for sd in ['ours'] + [d for d, _ in BASELINES]:
        for f in sorted(os.listdir(os.path.join(build, sd))) if os.path.isdir(os.path.join(build, sd)) else []:
            if f.endswith('.cmd') and os.path.exists(os.path.join(build, sd, f[:-4])):   # made, not only begun
                cmds.append((f'{sd}/{f[:-4]}', open(os.path.join(build, sd, f)).read().strip()))
    if cmds:
        L += ['Made by (in `build/compare_dprf/`):', ''] + [f'* `{f}`: `{c}`' for f, c in cmds] + ['']
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--build', required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    sec = section(os.path.abspath(a.build))
    if not sec:
        sys.exit(f'FAIL report_dprf: nothing measured in {a.build}')
    text = open(a.out).read() if os.path.exists(a.out) else '# Comparison\n'
    lines = text.split('\n')
    start = next((i for i, l in enumerate(lines) if l.startswith('## rotlay_dprf8')), None)
    if start is not None:
        end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith('## ')), len(lines))
        lines[start:end] = sec
    else:
        at = next((i for i, l in enumerate(lines) if l.startswith('## Yield assumptions')), len(lines))
        lines[at:at] = sec
    open(a.out, 'w').write(machine_paths.portable('\n'.join(lines), ROOT))
    print(f'wrote the rotlay_dprf8 section of {a.out}')


if __name__ == '__main__':
    main()
