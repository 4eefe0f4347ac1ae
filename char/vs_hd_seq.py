"""vs_hd.py's section on the sequential cells: our Liberty (lib/<library>__<corner>.lib, from
our ngspice runs on the extracted cells) beside the kit's Liberty for the nearest hd cell, at
vs_hd's point (input slew index_1[3], load LOAD pF; constraints at clock = data slew
index_1[3]), one table per library and corner.  The kit's flip-flops and latches are not
re-simulated by our benches: their models are the kit's, their numbers the kit's own tables
(bilinear interpolation, as STA; a min_pulse_width table linear along its one index)."""
from rchar import liberty
from rchar.corners import slew_index

# ours -> (nearest hd cell, {our pin: its pin})
PAIRS = [('dff_1', 'dfxtp_1', {}),
         ('lat_1', 'dlxtp_1', {'G': 'GATE', 'Q_N': 'Q'}),
         ('wckdrv_1', 'dlclkp_1', {'WE': 'GATE', 'WCK': 'GCLK'}),
         ('dfrtp_1', 'dfrtp_1', {}),
         ('dfstp_1', 'dfstp_1', {})]
FORCING = ('clear', 'preset')


def _interp(table, x, y, interp2):
    s, l, v = table
    return interp2(s, l, v, x, y)


def _interp1(table, x):
    s, _, v = table
    row = v[0]
    i = max(0, min(len(s) - 2, sum(1 for a in s if a <= x) - 1))
    return row[i] + (row[i + 1] - row[i]) * (x - s[i]) / (s[i + 1] - s[i])


def _arc(cell, out, rel, slew, load, interp2, types=('rising_edge', 'falling_edge', 'combinational')):
    """{cell_rise, cell_fall, *_transition present, energy} of out's timing from rel; energy: the
    mean of rise_power and fall_power of out's internal power related to rel (the one present
    for a clear or preset arc)."""
    pin = cell.first('pin', out)
    if pin is None:
        return {}
    d = {}
    for t in pin.sub('timing'):
        if t.attrs.get('related_pin', '').strip('"') != rel or t.attrs.get('timing_type', '').strip('"') not in types:
            continue
        for k in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
            if t.first(k) is not None and t.first(k).cx('index_1') is not None:
                d[k] = _interp(liberty.table(t.first(k)), slew, load, interp2)
    for ip in pin.sub('internal_power'):
        if ip.attrs.get('related_pin', '').strip('"') != rel or 'when' in ip.attrs:
            continue
        e = [_interp(liberty.table(ip.first(k)), slew, load, interp2) for k in ('rise_power', 'fall_power')
             if ip.first(k) is not None and ip.first(k).cx('index_1') is not None]
        if e:
            d['energy'] = sum(e) / len(e)
    return d


def _constraints(cell, pin, clock, slew, interp2):
    p = cell.first('pin', pin)
    d = {}
    if p is None:
        return d
    for t in p.sub('timing'):
        tt = t.attrs.get('timing_type', '').strip('"')
        if t.attrs.get('related_pin', '').strip('"') != clock or \
                not tt.startswith(('setup', 'hold', 'recovery', 'removal')):
            continue
        for k in ('rise_constraint', 'fall_constraint'):
            if t.first(k) is not None:
                d['%s %s' % (tt.split('_')[0], k.split('_')[0])] = _interp(liberty.table(t.first(k)), slew, slew,
                                                                           interp2)
    return d


def _pulse(cell, pin, slew):
    """The min_pulse_width of pin's asserted (low: fall_constraint) pulse at slew, or None."""
    p = cell.first('pin', pin)
    for t in (p.sub('timing') if p is not None else []):
        if t.attrs.get('timing_type', '').strip('"') == 'min_pulse_width' and \
                t.attrs.get('related_pin', '').strip('"') == pin and t.first('fall_constraint') is not None:
            return _interp1(liberty.table(t.first('fall_constraint')), slew)
    return None


def _forcing_pin(cell):
    """(pin, 'clear'|'preset') of an ff group's asynchronous pin, or (None, None)."""
    st = cell.sub(liberty.FF_GROUP)
    for k in FORCING:
        if st and k in st[0].attrs:
            return st[0].attrs[k].strip('"').lstrip('!'), k
    return None, None


def _values(oc, kc, pins, s, load, interp2):
    """{quantity: (ours, kit, unit)} of one pair at one corner."""
    vals = {'area': (float(oc.attrs['area']), float(kc.attrs['area']), 'um2')}
    st = oc.sub(liberty.FF_GROUP) or oc.sub(liberty.LATCH_GROUP)
    clock = st[0].attrs.get('clocked_on', st[0].attrs.get('enable', '')).strip('"!')
    kclock = pins.get(clock, clock)
    outs = [p.name for p in oc.sub('pin') if p.attrs.get('direction', '').strip('"') == 'output']
    for out in outs:
        kout = pins.get(out, out)
        a = _arc(oc, out, clock, s, load, interp2)
        b = _arc(kc, kout, kclock, s, load, interp2)
        for k in ('cell_rise', 'cell_fall'):
            if k in a:
                vals['%s->%s %s' % (clock, out, k)] = (a.get(k), b.get(k), 'ns')
        if 'energy' in a:
            vals['%s->%s energy' % (clock, out)] = (a['energy'], b.get('energy'), 'pJ')
    for p in [p.name for p in oc.sub('pin') if p.sub('timing') and p.attrs.get('direction', '').strip('"') == 'input']:
        a = _constraints(oc, p, clock, s, interp2)
        b = _constraints(kc, pins.get(p, p), kclock, s, interp2)
        for k in sorted(a):
            vals['%s %s' % (p, k)] = (a[k], b.get(k), 'ns')
    fp, kind = _forcing_pin(oc)
    if fp:
        e = 'fall' if kind == 'clear' else 'rise'
        for out in outs:
            a = _arc(oc, out, fp, s, load, interp2, (kind,))
            b = _arc(kc, pins.get(out, out), pins.get(fp, fp), s, load, interp2, (kind,))
            vals['%s->%s cell_%s (%s)' % (fp, out, e, kind)] = (a.get('cell_' + e), b.get('cell_' + e), 'ns')
            vals['%s->%s %s_transition' % (fp, out, e)] = (a.get(e + '_transition'), b.get(e + '_transition'), 'ns')
            vals['%s->%s energy' % (fp, out)] = (a.get('energy'), b.get('energy'), 'pJ')
        vals['%s min_pulse_width (low)' % fp] = (_pulse(oc, fp, s), _pulse(kc, pins.get(fp, fp), s), 'ns')
    for p in [p.name for p in oc.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']:
        kp = kc.first('pin', pins.get(p, p))
        vals['input cap %s' % p] = (float(oc.first('pin', p).attrs['capacitance']),
                                    float(kp.attrs['capacitance']) if kp is not None else None, 'pF')
    vals['leakage'] = (float(oc.attrs['cell_leakage_power']), float(kc.attrs['cell_leakage_power']), 'nW')
    return vals


def section(corners, ourlibs, kitlib, load, fmt, interp2):
    """Markdown lines; ourlibs: {library: {corner: path}}, kitlib: corner -> path."""
    L = ['## Sequential cells: our Liberty beside the kit\'s', '',
         'Our values are our Liberty\'s (char/rchar/sequential.py on the extracted cells); the hd '
         'values are the kit\'s own Liberty: the kit cells are not re-simulated here. Clock-to-output '
         'and its energy ((rise_power + fall_power)/2 of the output\'s internal power) at index_1[3] and '
         '%g pF; setup/hold and recovery/removal (50 %%/50 %%, our criterion: 10 %% delay pushout, the '
         'kit\'s `violation_delay_degrade_pct` 10) at clock and data slew index_1[3]. The flip-flops '
         'with an asynchronous reset or set: the clear/preset arc (ours: the slower of the clock\'s two '
         'levels) and its energy at the same point; min_pulse_width of the reset/set pin\'s low pulse at '
         'slew index_1[3] (ours: 50 %% to 50 %%, both edges of that slew, the output forced as by a long '
         'pulse and left forced; the kit\'s table reaches the full ramp, slew/0.6, at its slower slews).' % load,
         '']
    for library in sorted(ourlibs):
        for corner in corners:
            ours, kit = liberty.Library(ourlibs[library][corner]), liberty.Library(kitlib[corner])
            s = slew_index(corner)[3]
            have = [(o, h, pins) for o, h, pins in PAIRS if '%s__%s' % (library, o) in ours.cell_names()]
            if not have:
                continue
            L += ['**%s, %s**' % (library, corner), '',
                  '| quantity | %s |' % ' | '.join('%s__%s | sky130_fd_sc_hd__%s' % (library, o, h) for o, h, _ in have),
                  '|---|' + '---|' * (2 * len(have))]
            rows, order = {}, []
            for o, h, pins in have:
                vals = _values(ours.cell('%s__%s' % (library, o)), kit.cell('sky130_fd_sc_hd__' + h), pins, s, load,
                               interp2)
                for k, v in vals.items():
                    if k not in rows:
                        rows[k] = {}
                        order.append(k)
                    rows[k][o] = v
            for k in order:
                cells = []
                unit = next(v[2] for v in rows[k].values())
                for o, _, _ in have:
                    a, b, _ = rows[k].get(o, (None, None, unit))
                    cells += [fmt(a, unit), fmt(b, unit)]
                L.append('| %s | %s |' % (k, ' | '.join(cells)))
            L.append('')
    return L

