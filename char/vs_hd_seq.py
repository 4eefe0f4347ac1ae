"""vs_hd.py's section on the sequential cells: our Liberty (lib/rotlay_sc__<corner>.lib, from
our ngspice runs on the extracted cells) beside the kit's Liberty for the nearest hd cell, at
vs_hd's point (input slew index_1[3], load LOAD pF; constraints at clock = data slew
index_1[3]).  The kit's flip-flops and latches are not re-simulated by our benches: their
models are the kit's, their numbers the kit's own tables (bilinear interpolation, as STA)."""
import os

from rchar import liberty
from rchar.corners import slew_index

# ours -> (nearest hd cell, {our pin: its pin})
PAIRS = [('dff_1', 'dfxtp_1', {}),
         ('lat_1', 'dlxtp_1', {'G': 'GATE', 'Q_N': 'Q'}),
         ('wckdrv_1', 'dlclkp_1', {'WE': 'GATE', 'WCK': 'GCLK'})]


def _interp(table, x, y, interp2):
    s, l, v = table
    return interp2(s, l, v, x, y)


def _arc(cell, out, rel, slew, load, interp2):
    pin = cell.first('pin', out)
    if pin is None:
        return {}
    d = {}
    for t in pin.sub('timing'):
        if t.attrs.get('related_pin', '').strip('"') != rel or t.attrs.get('timing_type', '').strip('"') \
                not in ('rising_edge', 'falling_edge', 'combinational'):
            continue
        for k in ('cell_rise', 'cell_fall'):
            if t.first(k) is not None:
                d[k] = _interp(liberty.table(t.first(k)), slew, load, interp2)
    return d


def _constraints(cell, pin, clock, slew, interp2):
    p = cell.first('pin', pin)
    d = {}
    if p is None:
        return d
    for t in p.sub('timing'):
        tt = t.attrs.get('timing_type', '').strip('"')
        if t.attrs.get('related_pin', '').strip('"') != clock or not tt.startswith(('setup', 'hold')):
            continue
        for k in ('rise_constraint', 'fall_constraint'):
            d['%s %s' % (tt.split('_')[0], k.split('_')[0])] = _interp(liberty.table(t.first(k)), slew, slew, interp2)
    return d


def section(corners, ourlib, kitlib, load, fmt, interp2):
    """Markdown lines; ourlib/kitlib: corner -> path."""
    L = ['## Sequential cells: our Liberty beside the kit\'s', '',
         'Our values are our Liberty\'s (char/rchar/sequential.py on the extracted cells); the hd '
         'values are the kit\'s own Liberty: the kit cells are not re-simulated here. Clock-to-output '
         'at index_1[3] and %g pF; setup/hold (50 %%/50 %%, our criterion: 10 %% delay pushout, the '
         'kit\'s `violation_delay_degrade_pct` 10) at clock and data slew index_1[3].' % load, '']
    for corner in corners:
        ours, kit = liberty.Library(ourlib[corner]), liberty.Library(kitlib[corner])
        s = slew_index(corner)[3]
        L += ['**%s**' % corner, '',
              '| quantity | %s |' % ' | '.join('rotlay_sc__%s | sky130_fd_sc_hd__%s' % (o, h) for o, h, _ in PAIRS),
              '|---|' + '---|' * (2 * len(PAIRS))]
        rows = {}
        order = []
        for o, h, pins in PAIRS:
            try:
                oc, kc = ours.cell('rotlay_sc__' + o), kit.cell('sky130_fd_sc_hd__' + h)
            except KeyError:
                continue
            vals = {}
            vals['area'] = (float(oc.attrs['area']), float(kc.attrs['area']), 'um2')
            st = oc.sub(liberty.FF_GROUP) or oc.sub(liberty.LATCH_GROUP)
            clock = st[0].attrs.get('clocked_on', st[0].attrs.get('enable', '')).strip('"!')
            kclock = pins.get(clock, clock)
            for out in [p.name for p in oc.sub('pin') if p.attrs.get('direction', '').strip('"') == 'output']:
                kout = pins.get(out, out)
                a = _arc(oc, out, clock, s, load, interp2)
                b = _arc(kc, kout, kclock, s, load, interp2)
                for k in ('cell_rise', 'cell_fall'):
                    if k in a:
                        vals['%s->%s %s' % (clock, out, k)] = (a.get(k), b.get(k), 'ns')
            for p in [p.name for p in oc.sub('pin') if p.sub('timing') and
                      p.attrs.get('direction', '').strip('"') == 'input']:
                a = _constraints(oc, p, clock, s, interp2)
                b = _constraints(kc, pins.get(p, p), kclock, s, interp2)
                for k in sorted(a):
                    vals['%s %s' % (p, k)] = (a[k], b.get(k), 'ns')
            for p in [p.name for p in oc.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']:
                kp = kc.first('pin', pins.get(p, p))
                vals['input cap %s' % p] = (float(oc.first('pin', p).attrs['capacitance']),
                                            float(kp.attrs['capacitance']) if kp is not None else None, 'pF')
            vals['leakage'] = (float(oc.attrs['cell_leakage_power']), float(kc.attrs['cell_leakage_power']), 'nW')
            for k, v in vals.items():
                if k not in rows:
                    rows[k] = {}
                    order.append(k)
                rows[k][o] = v
        for k in order:
            cells = []
            unit = next(v[2] for v in rows[k].values())
            for o, _, _ in PAIRS:
                a, b, _ = rows[k].get(o, (None, None, unit))
                cells += [fmt(a, unit), fmt(b, unit)]
            L.append('| %s | %s |' % (k, ' | '.join(cells)))
        L.append('')
    return L
