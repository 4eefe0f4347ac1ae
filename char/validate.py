#!/usr/bin/python3
"""make -C char validate: our benches on kit cells vs the kit's own Liberty (reports/validate.md).

Characterises sky130_fd_sc_hd__inv_1, __mux2_1, __ebufn_1 from the kit SPICE netlist
and from the kit's layout extracted by flow/extract_rc (Magic RC), with the same benches
as our cells, on the kit's own index grid, at every Liberty corner of
tech/sky130/corners.txt, and prints the deviation table by table (mean |rel err|, max
|rel err|, mean signed error, and the value at the mid-table point index_1[3],
index_2[3]); then per corner and quantity what the errors come from (netlist against
layout: the parasitics' share), and the leakage as the kit ships it beside ours (with
the kit's own files at the same temperatures).
Relative errors use max(|kit|, 5 % of the table's largest |kit| value) as the
denominator, so that entries crossing zero (delays at slow slew / tiny load,
energies changing sign) do not produce meaningless ratios.
"""
import argparse
import glob
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, characterise as ch, libwrite  # noqa: E402
from rchar.corners import ORDER, CORNERS  # noqa: E402

ROOT = os.path.dirname(HERE)
KITLIB = os.path.join(sources.PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib')
CELLS = ['sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__mux2_1', 'sky130_fd_sc_hd__ebufn_1']
FLOOR = 0.05


def kit_grid(cell):
    """{out: (slews, physical loads)} from the kit Liberty; and the pin-cap shift."""
    g = {}
    shift = {}
    for pin in cell.sub('pin'):
        tims = pin.sub('timing')
        if not tims:
            continue
        t = tims[0].first('cell_rise')
        s, l, _ = liberty.table(t)
        ip = pin.sub('internal_power')
        if ip:
            _, lp, _ = liberty.table(ip[0].first('rise_power'))
            shift[pin.name] = l[0] - lp[0]
            l = lp
        g[pin.name] = (s, l)
    return g, shift


def stats(ours, kit):
    flat_k = [v for row in kit for v in row]
    flat_o = [v for row in ours for v in row]
    fl = FLOOR * max(abs(v) for v in flat_k) if flat_k else 1
    rel = [(o - k) / max(abs(k), fl) for o, k in zip(flat_o, flat_k)]
    mid_k = kit[3][3] if len(kit) > 3 and len(kit[0]) > 3 else kit[0][0]
    mid_o = ours[3][3] if len(ours) > 3 and len(ours[0]) > 3 else ours[0][0]
    return dict(mean=sum(abs(r) for r in rel) / len(rel), max=max(abs(r) for r in rel),
                bias=sum(rel) / len(rel), mid_kit=mid_k, mid_ours=mid_o)


def compare(model, res, kcell, shift):
    rows = []
    tabs = res['tables']
    # timing
    for pin in kcell.sub('pin'):
        for tg in pin.sub('timing'):
            key = (pin.name, tg.attrs.get('related_pin'), tg.attrs.get('timing_type'),
                   tg.attrs.get('timing_sense'))
            mine = [g for g in tabs if (g['out'], g['related'], g['type'], g['sense']) == key]
            if not mine:
                rows.append(dict(what='%s %s->%s %s' % (key[2], key[1], key[0], key[3]),
                                 missing=True))
                continue
            g = mine[0]
            for tname in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
                kt = tg.first(tname)
                if kt is None or tname not in g:
                    continue
                _, _, kv = liberty.table(kt)
                if len(kv) < 2:
                    continue
                st = stats(g[tname], kv)
                st['what'] = '%s->%s %s %s' % (key[1], key[0], short(key[2], key[3]), tname)
                st['unit'] = 'ns'
                rows.append(st)
    # power
    pg = ch.power_groups(model, tabs)
    for pin in kcell.sub('pin'):
        for ip in pin.sub('internal_power'):
            rel = ip.attrs.get('related_pin')
            when = ip.attrs.get('when', '').strip('"')
            if rel is None:
                # input pin (hidden) power: 1-D over slew
                hid = res['hidden'].get(pin.name)
                for pname, key in (('rise_power', 'rise'), ('fall_power', 'fall')):
                    kt = ip.first(pname)
                    if kt is None or not hid:
                        continue
                    _, _, kv = liberty.table(kt)
                    ov = [hid[key][i] for i in range(7)]
                    st = stats([ov], kv)
                    st['mid_kit'], st['mid_ours'] = kv[0][3], ov[3]
                    st['what'] = '%s hidden %s (1-D)' % (pin.name, pname)
                    st['unit'] = 'pJ'
                    rows.append(st)
                continue
            mine = [g for g in pg if g['out'] == pin.name and g['related'] == rel and g['when'] == when]
            if not mine:
                rows.append(dict(what='power %s->%s when %s' % (rel, pin.name, when), missing=True))
                continue
            for pname in ('rise_power', 'fall_power'):
                _, _, kv = liberty.table(ip.first(pname))
                st = stats(mine[0][pname], kv)
                st['what'] = '%s->%s %s%s' % (rel, pin.name, pname, (' when ' + when) if when else '')
                st['unit'] = 'pJ'
                rows.append(st)
    # scalars
    for pin in kcell.sub('pin'):
        c = res['caps'].get(pin.name)
        if c and 'capacitance' in pin.attrs:
            for a, k in (('rise_capacitance', 'rise'), ('fall_capacitance', 'fall')):
                kv = float(pin.attrs.get(a, pin.attrs['capacitance']))
                rows.append(dict(what='%s %s' % (pin.name, a), scalar=True, kit=kv, ours=c[k],
                                 unit='pF'))
        if 'max_capacitance' in pin.attrs and pin.name in res['cmax']:
            ip = pin.sub('internal_power')
            _, lp, _ = liberty.table(ip[0].first('rise_power'))
            rows.append(dict(what='%s grid max load (probe: transition = max slew at max slew)' % pin.name,
                             scalar=True, kit=lp[-1], ours=res['cmax'][pin.name], unit='pF'))
            mc = libwrite.max_capacitance(res, pin.name)
            if mc is not None:
                rows.append(dict(what='%s max_capacitance (transition 1.5 ns, fastest slew)' % pin.name,
                                 scalar=True, kit=float(pin.attrs['max_capacitance']), ours=mc, unit='pF'))
    leak = dict(res['leak'])
    for lp in kcell.sub('leakage_power'):
        w = lp.attrs.get('when', '').strip('"')
        # kit whens may list pins in another order: compare as sets of literals
        mine = [v for k, v in leak.items() if set(k.split('&')) == set(w.split('&'))]
        if mine:
            rows.append(dict(what='leakage when %s' % w, scalar=True, kit=float(lp.attrs['value']),
                             ours=mine[0], unit='nW'))
    kl = float(kcell.attrs.get('cell_leakage_power', 'nan'))
    rows.append(dict(what='cell_leakage_power', scalar=True, kit=kl,
                     ours=sum(v for _, v in res['leak']) / len(res['leak']), unit='nW'))
    return rows


def short(tt, sense):
    return {'combinational': 'comb', 'three_state_enable': 'ts_enable',
            'three_state_disable': 'ts_disable'}[tt] + '/' + sense.replace('_unate', '')


def fmt(rows, cell, corner, res):
    out = ['', '### %s  %s  (static %.1f s, arcs %.1f s)' % (cell, corner, res['static_seconds'],
                                                            res.get('arc_seconds', 0)), '',
           '| table | mean abs rel | max abs rel | mean signed | mid point ours | kit |',
           '|---|---|---|---|---|---|']
    for r in rows:
        if r.get('missing'):
            out.append('| %s | MISSING in ours | | | | |' % r['what'])
        elif r.get('scalar'):
            e = (r['ours'] - r['kit']) / r['kit'] if r['kit'] else float('nan')
            out.append('| %s | %+.1f %% | | | %.6g %s | %.6g |' % (r['what'], 100 * e, r['ours'],
                                                                   r['unit'], r['kit']))
        else:
            out.append('| %s | %.1f %% | %.1f %% | %+.1f %% | %.5f %s | %.5f |' % (
                r['what'], 100 * r['mean'], 100 * r['max'], 100 * r['bias'], r['mid_ours'],
                r['unit'], r['mid_kit']))
    return out


def fmt2(rows, rows_rc, cell, corner, r, rr):
    head = '### %s  %s  (kit netlist: static %.1f s, arcs %.1f s' % (
        cell, corner, r['static_seconds'], r.get('arc_seconds', 0))
    if rr:
        head += '; RC: static %.1f s, arcs %.1f s' % (rr['static_seconds'], rr.get('arc_seconds', 0))
    out = ['', head + ')', '',
           '| table | kit netlist: mean abs / max abs / mean signed | layout RC: mean abs / max abs / mean signed '
           '| mid point: kit netlist | layout RC | kit Liberty |', '|---|---|---|---|---|---|']
    rc = {x['what']: x for x in rows_rc} if rows_rc else {}
    for x in rows:
        y = rc.get(x['what'])
        if x.get('missing'):
            out.append('| %s | MISSING in ours | | | | |' % x['what'])
            continue
        if x.get('scalar'):
            def e(q):
                return '%+.1f %%' % (100 * (q['ours'] - q['kit']) / q['kit']) if q and q['kit'] else '—'
            out.append('| %s | %s | %s | %.6g %s | %s | %.6g |' % (
                x['what'], e(x), e(y), x['ours'], x['unit'], ('%.6g' % y['ours']) if y else '—', x['kit']))
            continue

        def s3(q):
            if not q or q.get('missing'):
                return '—'
            return '%.1f / %.1f / %+.1f %%' % (100 * q['mean'], 100 * q['max'], 100 * q['bias'])
        out.append('| %s | %s | %s | %.5f %s | %s | %.5f |' % (
            x['what'], s3(x), s3(y), x['mid_ours'], x['unit'],
            ('%.5f' % y['mid_ours']) if y and not y.get('missing') else '—', x['mid_kit']))
    return out


def _kind(what):
    """The quantity a validate row measures."""
    if 'cell_rise' in what or 'cell_fall' in what:
        return 'delay'
    if 'transition' in what and 'max' not in what:
        return 'transition'
    if 'power' in what and 'leakage' not in what:
        return 'power'
    if 'capacitance' in what and 'max' not in what and 'grid' not in what:
        return 'capacitance'
    if what == 'cell_leakage_power':
        return 'leakage'
    return None


def _signed(r):
    if r.get('missing'):
        return None
    if r.get('scalar'):
        return (r['ours'] - r['kit']) / r['kit'] if r['kit'] else None
    return r['bias']


def explain(summary, corners, cells):
    """Per corner and quantity: mean signed error of our benches on the kit netlist and on the
    kit layout (Magic RC), and their difference (what the layout's parasitics add)."""
    kinds = ('delay', 'transition', 'power', 'capacitance', 'leakage')
    L = ['', '## What the errors come from (per corner, mean signed error over the three cells)', '',
         'Our benches on the kit\'s own transistor netlist (no parasitics) and on the kit\'s layout',
         'extracted by our flow (flow/extract_rc), each against the kit\'s Liberty.  The difference',
         'of the two is what the layout\'s parasitics add; what remains on the netlist is between',
         'our benches with these models and the kit\'s own characterisation (its extraction, its',
         'benches and the model version it was made with), not parasitics.', '',
         '| corner | quantity | kit netlist | layout RC | parasitics (RC - netlist) |',
         '|---|---|---|---|---|']
    for corner in corners:
        for k in kinds:
            a = [_signed(r) for c in cells for r in summary[(c, corner)][0] if _kind(r['what']) == k]
            b = [_signed(r) for c in cells for r in (summary[(c, corner)][1] or []) if _kind(r['what']) == k]
            a = [x for x in a if x is not None]
            b = [x for x in b if x is not None]
            if not a:
                continue
            ma = sum(a) / len(a)
            mb = sum(b) / len(b) if b else None
            L.append('| %s | %s | %+.1f %% | %s | %s |' % (
                corner, k, 100 * ma, '%+.1f %%' % (100 * mb) if mb is not None else '—',
                '%+.1f %%' % (100 * (mb - ma)) if mb is not None else '—'))
    return L


def kit_leakage(cells, corners, kit, res):
    """cell_leakage_power as the kit ships it beside ours, every Liberty corner; and the kit's
    files at the same temperature as each corner (other process sections)."""
    # the slowest corner (largest bench time scale) against the first (the impl corner)
    rc = max(corners, key=lambda k: CORNERS[k]['tscale'])
    L = ['', '## Leakage as the kit ships it, beside ours', '',
         'cell_leakage_power (nW).  Ours: the average over the input states of the power drawn',
         'from VPWR in DC (char/README.md); the kit\'s: its Liberty as shipped.', '',
         '| cell | %s | kit %s / %s | ours %s / %s |' % (
             ' | '.join('kit %s | ours %s' % (k, k) for k in corners), rc, corners[0], rc, corners[0]),
         '|---|%s---|---|' % ('---|---|' * len(corners))]
    for c in cells:
        kv = {k: float(kit[k].cell(c).attrs['cell_leakage_power']) for k in corners}
        ov = {}
        for k in corners:
            lk = res[(c, k)]['leak']
            ov[k] = sum(v for _, v in lk) / len(lk)
        L.append('| %s | %s | %.0fx | %.0fx |' % (
            c, ' | '.join('%.5g | %.5g' % (kv[k], ov[k]) for k in corners),
            kv[rc] / kv[corners[0]], ov[rc] / ov[corners[0]]))
    # the kit's other files at the temperature of each corner
    kdir = os.path.dirname(KITLIB % corners[0])
    for k in corners:
        temp = k.split('_')[1]
        same = sorted(os.path.basename(p)[len('sky130_fd_sc_hd__'):-4]
                      for p in glob.glob(os.path.join(kdir, 'sky130_fd_sc_hd__*_%s_*.lib' % temp)))
        same = [x for x in same if x != k and 'ccsnoise' not in x]
        if not same:
            continue
        L += ['', 'The kit\'s own files at the temperature of %s (%s): cell_leakage_power (nW)' % (k, temp), '',
              '| cell | %s | %s |' % (k, ' | '.join(same)), '|---|---|%s' % ('---|' * len(same))]
        others = {x: liberty.Library(os.path.join(kdir, 'sky130_fd_sc_hd__%s.lib' % x)) for x in same}
        for c in cells:
            L.append('| %s | %.5g | %s |' % (c, float(kit[k].cell(c).attrs['cell_leakage_power']), ' | '.join(
                '%.5g' % float(others[x].cell(c).attrs['cell_leakage_power']) for x in same)))
    return L


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--corners', default=','.join(ORDER))
    ap.add_argument('--cells', default=','.join(CELLS))
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'validate'))
    ap.add_argument('--report', default=os.path.join(ROOT, 'reports', 'validate.md'),
                    help='a copy of validate.md for the reader (the generated report)')
    ap.add_argument('--no-rc', dest='rc', action='store_false',
                    help='skip the kit cells extracted from the kit GDS (flow/extract_rc)')
    args = ap.parse_args()
    corners = args.corners.split(',')
    cells = args.cells.split(',')
    t0 = time.time()
    models = [sources.kit_model(c, os.path.join(args.work, 'iverilog')) for c in cells]
    for m in models:
        m.kitname = m.name
    if args.rc:
        models += [sources.kit_model_rc(c, args.work) for c in cells]
    kit = {c: liberty.Library(KITLIB % c) for c in corners}
    grids = {}
    shifts = {}
    for corner in corners:
        for m in models:
            grids[(m.name, corner)], shifts[(m.name, corner)] = kit_grid(kit[corner].cell(m.kitname))
    res = ch.characterise(models, corners, args.work, args.jobs, grids)
    lines = ['# Validation: rchar benches on kit netlists vs the kit Liberty', '',
             'Generated by char/validate.py. Kit netlist: $PDK_ROOT/%s (no parasitics).'
             % os.path.relpath(sources.spice.KIT_SPICE, sources.spice.PDK),
             'Grid = the kit\'s own index values. Mid point = index_1[3], index_2[3].',
             'Relative error denominator: max(|kit|, %g x max |kit| of the table).' % FLOOR]
    for m in models:
        for corner in corners:
            for o, s in shifts[(m.name, corner)].items():
                if abs(s) > 1e-6:
                    lines.append('* %s %s: the kit\'s timing index_2 of %s is its power index_2 + %.7f pF'
                                 ' (the pin\'s own capacitance); we simulate the power-table loads and'
                                 ' compare entry by entry.' % (m.name, corner, o, s))
    summary = []
    per = {}
    byname = {m.name: m for m in models}
    for c in cells:
        for corner in corners:
            m = byname[c]
            r = res[(c, corner)]
            rows = compare(m, r, kit[corner].cell(c), shifts[(c, corner)])
            rows_rc = None
            if (c + '__rc', corner) in res:
                mr = byname[c + '__rc']
                rows_rc = compare(mr, res[(c + '__rc', corner)], kit[corner].cell(c), shifts[(c, corner)])
            lines += fmt2(rows, rows_rc, c, corner, r, res.get((c + '__rc', corner)))
            summary.append(rows)
            per[(c, corner)] = (rows, rows_rc)
    lines += explain(per, corners, cells)
    lines += kit_leakage(cells, corners, kit, res)
    lines.append('')
    lines.append('total wall time %.0f s' % (time.time() - t0))
    text = '\n'.join(lines) + '\n'
    os.makedirs(args.work, exist_ok=True)
    with open(os.path.join(args.work, 'validate.md'), 'w') as f:
        f.write(text)
    if args.report:
        with open(args.report, 'w') as f:
            f.write(text)
    print(text)
    missing = [r for rows in summary for r in rows if r.get('missing')]
    if missing:
        print('FAIL validate: %d kit tables have no counterpart in ours' % len(missing))
        return 1
    print('validate: done (deviations above are reported, not judged); %s' %
          os.path.join(args.work, 'validate.md'))
    return 0


if __name__ == '__main__':
    sys.exit(main())
