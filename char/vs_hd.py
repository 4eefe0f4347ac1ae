#!/usr/bin/python3
"""make -C char vs_hd: reports/vs_hd.md, each leaf of each library (rotlay_sc, rotlay_sd)
beside its nearest hd cell, and per library a summary at the impl corner: area, worst
delay and energy against the kit's cells (geometric means and the worst cell).

Both sides are measured by the same rchar benches at one stated point
(input slew = the corner's slew index_1[3], load = LOAD pF): ours on the Magic RC
extraction, hd on the kit SPICE netlist (no parasitics).  The kit's own Liberty
value at the same point (bilinear interpolation in its table, as STA does) is
given beside them.  Generated from measured data; do not edit the report.
"""
import argparse
import glob
import math
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, characterise as ch  # noqa: E402
from rchar.corners import ORDER, slew_index, CORNERS, _table  # noqa: E402
import charlib  # noqa: E402
import vs_hd_seq  # noqa: E402

ROOT = os.path.dirname(HERE)
LOAD = 0.01
HD = 'sky130_fd_sc_hd__'
IMPL = _table.impl().name   # the summaries' corner
DELAYS = ('cell_rise', 'cell_fall')
# The nearest hd function of each of our functions (the cells themselves are read from
# cells/: every drive of a function is set beside the hd cell of that function and drive,
# or drive 1 where hd has no such drive). mux4i has no hd twin: mux4 (non-inverting) is
# the nearest; seldrv's X is set beside buf and X_B beside inv; the keeper has none; tie
# beside conb; einvd (dual-rail enable) beside einvp.
NEAREST = {'mux2': ['mux2'], 'mux2i': ['mux2i'], 'mux4': ['mux4'], 'mux4i': ['mux4'],
           'einvp': ['einvp'], 'einvn': ['einvn'], 'ebufn': ['ebufn'],
           'inv': ['inv'], 'buf': ['buf'], 'mux2s': ['mux2'], 'mux2is': ['mux2i'], 'mux4s': ['mux4'],
           'nand2': ['nand2'], 'nor2': ['nor2'], 'nand3': ['nand3'], 'nor3': ['nor3'], 'and2': ['and2'],
           'or2': ['or2'], 'a21oi': ['a21oi'], 'o21ai': ['o21ai'], 'a31oi': ['a31oi'], 'xor2': ['xor2'],
           'xnor2': ['xnor2'], 'clkbuf': ['clkbuf'], 'tie': ['conb'], 'einvd': ['einvp'],
           'bushold': [], 'seldrv': ['buf', 'inv']}
# (the cells with state are set beside the kit's flip-flops and latches by vs_hd_seq.py)


def pairs_of_cells(cells_dir, kit_cells):
    """(our cell without prefix, [hd cells without prefix]) for every cell of a function above."""
    out = []
    for path in sorted(glob.glob(os.path.join(cells_dir, '*', sources.STICK_LIBRARY + '__*.stick'))):
        name = os.path.basename(path)[len(sources.STICK_LIBRARY + '__'):-len('.stick')]
        func, drive = name.rsplit('_', 1)
        if func not in NEAREST:
            continue
        hs = []
        for f in NEAREST[func]:
            hs.append('%s_%s' % (f, drive) if HD + '%s_%s' % (f, drive) in kit_cells else '%s_1' % f)
        out.append((name, hs))
    return out


KITLIB = os.path.join(sources.PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib')


def interp2(s, l, vals, x, y):
    def bracket(ax, v):
        i = max(0, min(len(ax) - 2, sum(1 for a in ax if a <= v) - 1))
        return i, (v - ax[i]) / (ax[i + 1] - ax[i])
    i, fx = bracket(s, x)
    j, fy = bracket(l, y)
    v00, v01, v10, v11 = vals[i][j], vals[i][j + 1], vals[i + 1][j], vals[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def ours_point(m, r, out, rel):
    """Values from our 1x1 tables for (out, related pin)."""
    gs = [g for g in r['tables'] if g['out'] == out and g['related'] == rel
          and g['type'] == 'combinational']
    if not gs:
        return None
    d = {k: max(g[k][0][0] for g in gs) for k in ('cell_rise', 'cell_fall', 'rise_transition',
                                                  'fall_transition')}
    pg = [p for p in ch.power_groups(m, r['tables']) if p['out'] == out and p['related'] == rel
          and not p['when']]
    if pg:
        d['energy'] = (pg[0]['rise_power'][0][0] + pg[0]['fall_power'][0][0]) / 2
    return d


def kit_point(cell, out, rel, slew, load):
    pin = cell.first('pin', out)
    gs = [t for t in pin.sub('timing') if t.attrs.get('related_pin') == rel
          and t.attrs.get('timing_type', 'combinational') == 'combinational']
    if not gs:
        return None
    d = {}
    for k in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
        vals = []
        for g in gs:
            s, l, v = liberty.table(g.first(k))
            vals.append(interp2(s, l, v, slew, load))
        d[k] = max(vals)
    for ip in pin.sub('internal_power'):
        if ip.attrs.get('related_pin') == rel and 'when' not in ip.attrs:
            e = []
            for k in ('rise_power', 'fall_power'):
                s, l, v = liberty.table(ip.first(k))
                e.append(interp2(s, l, v, slew, load))
            d['energy'] = sum(e) / 2
    return d


def geomean(vals):
    vals = [v for v in vals if v is not None and v > 0]
    return math.exp(sum(math.log(v) for v in vals) / len(vals)) if vals else None


def summary_section(library, corner, rows):
    """`## <library> summary, <corner>`: the three figures (targets.txt reads them), then the cells."""
    worst = max(rows, key=lambda r: r[3])
    L = ['## %s summary, %s' % (library, corner), '',
         'Per cell with a kit counterpart, ours / kit (the kit\'s own Liberty at the point above); '
         '%d cells.' % len(rows), '',
         '| quantity | ours / kit |', '|---|---|',
         '| area, geometric mean | %.3f |' % geomean([r[2] for r in rows]),
         '| delay, worst cell | %.3f (%s) |' % (worst[3], worst[0]),
         '| energy, geometric mean | %s |' % ('%.3f' % geomean([r[4] for r in rows])
                                             if geomean([r[4] for r in rows]) else '—'),
         '', '| cell | kit | area | worst delay | energy |', '|---|---|---|---|---|']
    for name, kits, a, d, e in rows:
        L.append('| %s | %s | %.3f | %.3f | %s |' % (name, ', '.join(k[len(HD):] for k in kits), a, d,
                                                    '%.3f' % e if e else '—'))
    L.append('')
    return L


def fmt(v, unit):
    if v is None:
        return '—'
    if unit == 'ns':
        return '%.1f ps' % (v * 1e3)
    if unit == 'pF':
        return '%.2f fF' % (v * 1e3)
    if unit == 'pJ':
        return '%.2f fJ' % (v * 1e3)
    if unit == 'nW':
        return '%.3g pW' % (v * 1e3)
    if unit == 'um2':
        return '%.3f µm²' % v
    return '%.4g' % v


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--corners', default=','.join(ORDER))
    ap.add_argument('--out', default=os.path.join(ROOT, 'reports', 'vs_hd.md'))
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'vs_hd'))
    ap.add_argument('--only', help='comma list of our leaves (e.g. inv_1,mux2_1); default all')
    args = ap.parse_args()
    t0 = time.time()
    corners = args.corners.split(',')
    kit = {c: liberty.Library(KITLIB % c) for c in corners}
    libraries = [l for l in sources.libraries() if sources.available_cells(l)]
    pairs = [(o, h) for o, h in pairs_of_cells(os.path.join(ROOT, 'cells'), set(kit[corners[0]].cell_names()))
             if not args.only or o in args.only.split(',')]
    names = [l + '__' + o for l in libraries for o, _ in pairs if l + '__' + o in sources.available_cells(l)]
    ours, skipped = charlib.load_models(names, args.work)
    byname = {m.name: m for m in ours}
    hdnames = sorted({HD + x for _, hs in pairs for x in hs})
    hd = [sources.kit_model(n, os.path.join(args.work, 'iverilog')) for n in hdnames]
    grids = {}
    for corner in corners:
        s = slew_index(corner)[3]
        for m in ours + hd:
            grids[(m.name, corner)] = {o: ([s], [LOAD]) for o in m.outputs}
    res = ch.characterise(ours + hd, corners, args.work, args.jobs, grids)
    allhd = kit[corners[0]].cell_names()
    keeper = [c for c in allhd if re.search(r'bushold|keeper|buskeep', c)]
    impl = [c for c in corners if c == IMPL]
    L = ['# Our leaves (%s) vs sky130_fd_sc_hd' % ', '.join(libraries), '',
         'Generated by `char/vs_hd.py` (`make -C char vs_hd`) from simulation; do not edit.', '',
         '* Point: input slew = the corner\'s index_1[3] (%s), load = %g pF on the output.' % (
             ', '.join('%s %.4g ns' % (c, slew_index(c)[3]) for c in corners), LOAD),
         '* **ours**: rchar benches on the Magic RC extraction of our cell (flow/extract_rc).',
         '* **hd (bench)**: the same benches on the kit SPICE netlist (no parasitics).',
         '* **hd (kit lib)**: the kit\'s own Liberty, interpolated at the same point.',
         '* Delay / transition: the worst over the arc\'s timing groups (non-unate pins have two).',
         '* Energy per transition: (rise_power + fall_power)/2 of the arc\'s internal power at the '
         'point (the ±C·V²/2 of the kit convention cancels).',
         '* Leakage: cell_leakage_power (mean over the input states).',
         '* Dual-rail cells (mux2, mux2i, mux4): the select arcs are measured with S_B = !S driven '
         'by an identical, opposite ramp; hd mux2_1/mux2i_1/mux4_1 have a single-rail select.',
         '* Bus-hold: %s.' % ('hd has ' + ', '.join(keeper) if keeper else
                              'sky130_fd_sc_hd has no bus-hold / bus-keeper cell in its Liberty, so only '
                              'our values are listed'),
         '* rotlay_sc: relaxed rules, 4.08 um row; rotlay_sd: the same sticks on the minimum rules in '
         'the kit\'s 2.72 um row (docs/pitch.md).',
         '* Summaries (one per library, at the impl corner): per cell with a kit counterpart, '
         'ours / kit of the area (the kit cells\' areas summed where two stand for one of ours), '
         'of the worst cell_rise/cell_fall over the arcs both have, and of the mean energy over '
         'those arcs; the kit side is the kit\'s own Liberty at the same point. Area and energy: '
         'geometric mean over the cells; delay: the worst cell.', '']
    summary = {}   # library -> [(cell, area ratio, delay ratio, energy ratio)]
    for library in libraries:
        for o, hs in pairs:
            name = library + '__' + o
            if name not in byname:
                continue
            m = byname[name]
            L.append('## %s vs %s' % (name, ', '.join(HD + h for h in hs) if hs else '(no hd cell)'))
            L.append('')
            for corner in corners:
                worst = {'ours': [], 'kit': [], 'eo': [], 'ek': []}
                r = res[(name, corner)]
                cols = ['ours']
                for h in hs:
                    cols += ['%s (bench)' % h, '%s (kit lib)' % h]
                L.append('**%s**' % corner)
                L.append('')
                L.append('| quantity | ' + ' | '.join(cols) + ' |')
                L.append('|---|' + '---|' * len(cols))
                rows = []
                rows.append(('area', 'um2', [m.area] + sum([[kh.area, float(kit[corner].cell(kh.name).attrs['area'])]
                                                              for kh in [x for x in hd if x.name in [HD + h for h in hs]]], [])))
                pins = m.true_inputs + m.inouts
                hdm = [x for h in hs for x in hd if x.name == HD + h]
                for p in pins + [c for c in m.comps]:
                    c = r['caps'].get(p)
                    row = [(c['rise'] + c['fall']) / 2 if c else None]
                    for kh in hdm:
                        rc = res[(kh.name, corner)]['caps'].get(p)
                        kp = kit[corner].cell(kh.name).first('pin', p)
                        row += [(rc['rise'] + rc['fall']) / 2 if rc else None,
                                float(kp.attrs['capacitance']) if kp is not None and 'capacitance' in kp.attrs else None]
                    rows.append(('input cap %s' % p, 'pF', row))
                for out in m.outputs:
                    for rel in m.inputs:
                        ov = ours_point(m, r, out, rel) if m.kind == 'logic' else None
                        if not ov:
                            continue
                        hv = []
                        for kh in hdm:
                            ko = out if out in kh.outputs else (kh.outputs[0] if len(kh.outputs) == 1 else None)
                            if len(hs) > 1:  # seldrv: X vs buf, X_B vs inv
                                if (out == 'X') != (kh.name.endswith('buf_1')):
                                    hv.append((None, None))
                                    continue
                            rel_k = rel if rel in kh.inputs else None
                            if ko is None or rel_k is None:
                                hv.append((None, None))
                                continue
                            hv.append((ours_point(kh, res[(kh.name, corner)], ko, rel_k),
                                       kit_point(kit[corner].cell(kh.name), ko, rel_k, slew_index(corner)[3], LOAD)))
                        for a, b in hv:   # the arcs both sides have, for the summary
                            if b and all(ov.get(q) is not None and b.get(q) is not None for q in DELAYS):
                                worst['ours'].append(max(ov[q] for q in DELAYS))
                                worst['kit'].append(max(b[q] for q in DELAYS))
                                if ov.get('energy') is not None and b.get('energy') is not None:
                                    worst['eo'].append(ov['energy'])
                                    worst['ek'].append(b['energy'])
                        for q, unit in (('cell_rise', 'ns'), ('cell_fall', 'ns'), ('rise_transition', 'ns'),
                                        ('fall_transition', 'ns'), ('energy', 'pJ')):
                            row = [ov.get(q)]
                            for a, b in hv:
                                row += [a.get(q) if a else None, b.get(q) if b else None]
                            rows.append(('%s→%s %s' % (rel, out, q), unit, row))
                lk = [sum(v for _, v in r['leak']) / len(r['leak'])]
                for kh in hdm:
                    rk = res[(kh.name, corner)]
                    lk += [sum(v for _, v in rk['leak']) / len(rk['leak']),
                           float(kit[corner].cell(kh.name).attrs['cell_leakage_power'])]
                rows.append(('leakage', 'nW', lk))
                for q, unit, vals in rows:
                    L.append('| %s | %s |' % (q, ' | '.join(fmt(v, unit) for v in vals)))
                L.append('')
                if corner in impl and hdm and worst['ours']:
                    karea = sum(float(kit[corner].cell(kh.name).attrs['area']) for kh in hdm)
                    energy = (sum(worst['eo']) / sum(worst['ek'])
                              if worst['ek'] and sum(worst['ek']) > 0 and sum(worst['eo']) > 0 else None)
                    summary.setdefault(library, []).append(
                        (name, [kh.name for kh in hdm], m.area / karea, max(worst['ours']) / max(worst['kit']), energy))
    for library in libraries:
        rows = summary.get(library, [])
        if not rows:
            continue
        L += summary_section(library, impl[0], rows)
    # every library whose Liberty exists at every corner
    ourlibs = {lib: {c: sources.lib_file(lib, c) for c in corners} for lib in libraries}
    ourlibs = {lib: ps for lib, ps in ourlibs.items() if all(os.path.exists(p) for p in ps.values())}
    if ourlibs:
        L += vs_hd_seq.section(corners, ourlibs, {c: KITLIB % c for c in corners}, LOAD, fmt, interp2)
    L.append('Simulation wall time: %.0f s.' % (time.time() - t0))
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    with open(args.out, 'w') as f:
        f.write('\n'.join(L) + '\n')
    print('wrote %s (%d pairs, %d corners) in %.0f s' % (os.path.relpath(args.out, ROOT), len(pairs),
                                                        len(corners), time.time() - t0))
    return 0


if __name__ == '__main__':
    sys.exit(main())
