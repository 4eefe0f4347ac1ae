"""check_resim.py for cells with state: every delay timing group of an ff/latch cell
re-simulated at a table point by a plain ngspice bench built from the Liberty file alone (its
ff/latch group, the output's function, the arc's timing_type), measured by ngspice's .meas
(no rchar bench code).

The bench writes the state first (data to its value, the clock through its writing level,
fast edges), then applies the arc's related edge with the table's slew into the table's load:
for an edge arc (rising_edge/falling_edge: a flip-flop's capture, a latch opening) the data
is changed before the edge so that the output changes at it, once each way; for a
combinational arc from the clock (a clock gate, CLK&IQ) the state is written so that the
output follows the clock, which then toggles twice; for a latch's transparent arc (its data
pin to its output) the latch is opened and the data toggled twice; for a flip-flop's clear or
preset arc (its asynchronous pin) the state opposite to the forced one is written by the
clock, then the pin asserted with the table's slew, once with the clock at rest and once at
its other level (the table holds the slower of the two, rchar/seqasync.py: the larger delay
and the larger transition are compared).  Every asynchronous pin stays released (the level
where the ff group's clear/preset is 0) but while its own arc is measured.  Each output edge
gives its delay (50 %/50 %) and its 20-80 % transition."""
from rchar import liberty
from rchar.boolexpr import evaluate, names

FAST = 0.01 / 0.6     # ns: the writing edges' ramp


def state_group(cell):
    for kind in (liberty.FF_GROUP, liberty.LATCH_GROUP):
        g = cell.sub(kind)
        if g:
            return kind, {k: v.strip('"') for k, v in g[0].attrs.items()}
    return None, None


def released(st):
    """{pin: its released level} of the ff group's clear and preset pins."""
    res = {}
    for k in ('clear', 'preset'):
        if k in st:
            p = names(st[k])[0]
            res[p] = next(v for v in (0, 1) if evaluate(st[k], {p: v}) == 0)
    return res


def arc_at(cell, g, point):
    """The bench of one delay timing group g of a cell with state (a dict with pin, related,
    type as char/points.py gives it) at table point (i, j): a clock arc (rising_edge or
    falling_edge: a flip-flop's capture, a latch opening; combinational from the clock: a
    clock gate's CLK&IQ) or a latch's transparent arc from its data pin.  A related pin that is
    the complement of a clock (rotlay_complement_of: G_B of G) is driven through its true pin,
    its own edge the opposite one.  None for a cell without state or a group it cannot take."""
    kind, st = state_group(cell)
    if kind is None:
        return None
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    clock = st['clocked_on'] if kind == liberty.FF_GROUP else names(st['enable'])[0]
    data = st['next_state'] if kind == liberty.FF_GROUP else st['data_in']
    rel = g['related']
    true_rel = comp.get(rel, rel)
    forcing = {names(st[k])[0]: k for k in ('clear', 'preset') if k in st}
    if true_rel == clock:
        bench = 'clock'
    elif kind == liberty.LATCH_GROUP and true_rel == data and g['type'] == 'combinational':
        bench = 'transparent'
    elif kind == liberty.FF_GROUP and forcing.get(true_rel) == g['type']:
        bench = 'async'
    else:
        return None
    pin = next(p for p in cell.sub('pin') if p.name == g['pin'])
    tg = next(t for t in pin.sub('timing') if t.attrs['related_pin'].strip('"') == rel and
              t.attrs.get('timing_type', 'combinational').strip('"') == g['type'] and
              t.attrs.get('timing_sense', '-').strip('"') == g.get('sense', t.attrs.get('timing_sense', '-').strip('"')))
    # a clear or preset group has the forced edge's tables only
    delays = {e: liberty.table(tg.first('cell_' + e)) for e in ('rise', 'fall') if tg.first('cell_' + e) is not None}
    s, l, _ = next(iter(delays.values()))
    rise, fall = (delays[e][2] if e in delays else None for e in ('rise', 'fall'))
    i, j = point
    trans = {n: liberty.table(tg.first(n))[2][i][j] for n in ('rise_transition', 'fall_transition')
             if tg.first(n) is not None and tg.first(n).cx('index_1') is not None}
    # the claimed output edge at this point: the bench waits that long (twice the delay and
    # the transition) before the next clock edge, so that the output has settled (a large
    # load's slow edge, caught half way, ends early at the next one)
    claimed = [abs(x[i][j]) for x in (rise, fall) if x is not None]
    return dict(out=pin.name, rel=rel, drive=true_rel, inverted=rel != true_rel, type=g['type'],
                bench=bench, slew=s[i], load=l[j], point=(i, j), rise=rise[i][j] if rise else None,
                fall=fall[i][j] if fall else None, trans=trans,
                settle=2 * (max(claimed) + max([abs(x) for x in trans.values()] + [0.0])),
                func=pin.attrs['function'].strip('"'), kind=kind, st=st, clock=clock, data=data)


def plan(cell, arc, tscale):
    """({pin: PWL [(t_ns, level01)]}, tstop, [(t_start, related pin rises, output rises)])."""
    inputs = [p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    st, ck, kind, data = arc['st'], arc['clock'], arc['kind'], arc['data']
    # the clock's writing level: after a flip-flop's rising edge; where a latch's enable is 1
    on = 1 if kind == liberty.FF_GROUP else next(v for v in (0, 1) if evaluate(st['enable'], {ck: v}) == 1)
    ramp = arc['slew'] / 0.6
    # every writing step waits for the loaded output as the measured edge does: a step of
    # 1 ns left lat_1's Q_N at 0.93 V when its enable closed (0.139 pF at ff), and at 1.877 V
    # at the measured edge, whose fall then came 6 % early
    settle = arc.get('settle', 0.0)
    T, W = 1.0 * tscale + settle, 1.2 * ramp + 1.5 * tscale + settle
    lvl = {p: 0 for p in inputs}
    lvl[ck] = 1 - on
    lvl.update(released(st) if kind == liberty.FF_GROUP else {})
    for c, tp in comp.items():
        lvl[c] = 1 - lvl[tp]
    waves = {p: [(0.0, lvl[p])] for p in inputs}
    now = [0.1]

    def change(p, v, r=FAST):
        for q, w in [(p, v)] + [(c, 1 - v) for c, tp in comp.items() if tp == p]:
            if lvl[q] != w:
                waves[q] += [(now[0], lvl[q]), (now[0] + r, w)]
                lvl[q] = w

    def out(iq):
        return evaluate(arc['func'], dict(lvl, IQ=iq, IQ_N=1 - iq))

    def rel_rises(drive_level):
        return bool(drive_level) != arc['inverted']
    edges = []
    if arc['bench'] == 'transparent':
        # the latch open, its data pin toggled both ways; the output follows it
        change(data, 0)
        change(ck, on)
        now[0] += T
        for v in (1, 0):
            before = out(lvl[data])
            change(data, v, ramp)
            edges.append((now[0], rel_rises(v), out(v) > before))
            now[0] += W
    elif arc['type'] == 'combinational':
        # a clock arc without a state change (a clock gate): the state written so that the
        # output follows the clock, which then toggles twice
        iq = next(x for x in (0, 1) if evaluate(arc['func'], dict(lvl, IQ=x, IQ_N=1 - x, **{ck: 0})) !=
                  evaluate(arc['func'], dict(lvl, IQ=x, IQ_N=1 - x, **{ck: 1})))
        change(data, iq)
        change(ck, on)                  # written
        now[0] += T
        for _ in range(2):
            before = out(iq)
            change(ck, 1 - lvl[ck], ramp)
            edges.append((now[0], rel_rises(lvl[ck]), out(iq) > before))
            now[0] += W
    elif arc['bench'] == 'async':
        # the opposite of the forced state written by the clock, then the pin asserted: with
        # the clock at rest, and (written again) with the clock at its other level
        pin, off = arc['drive'], released(st)[arc['drive']]
        forced = 0 if arc['type'] == 'clear' else 1
        for at_rest in (True, False):
            change(data, 1 - forced)
            now[0] += T
            change(ck, on)
            now[0] += T
            if at_rest:
                change(ck, 1 - on)
                now[0] += T
            before = out(1 - forced)
            change(pin, 1 - off, ramp)
            edges.append((now[0], rel_rises(1 - off), out(forced) > before))
            now[0] += W
            change(pin, off)
            now[0] += T
        change(ck, 1 - on)
        now[0] += T
    else:
        for v in (1, 0):
            change(data, 1 - v)
            now[0] += T
            change(ck, on)              # write the opposite of what the edge brings
            now[0] += T
            change(ck, 1 - on)
            now[0] += T
            change(data, v)
            now[0] += T
            before = out(1 - v)
            change(ck, on, ramp)
            edges.append((now[0], rel_rises(on), out(v) > before))
            now[0] += W
            change(ck, 1 - on)
            now[0] += T
    return waves, now[0], edges


def smallest_loads(cell):
    """{output: the smallest load of its timing tables (their first index_2 value)}: the load
    of the outputs an arc does not measure (the characteriser's convention), for the benches of
    both check_resim.py and this file."""
    res = {}
    for pin in cell.sub('pin'):
        for tg in pin.sub('timing'):
            t = tg.first('cell_rise')
            if t is None or t.cx('index_2') is None:
                continue
            _, loads, _ = liberty.table(t)
            if loads:
                res[pin.name] = min(res.get(pin.name, loads[0]), loads[0])
    return res


def bench(k, name, cell, arc, ports, vdd, tscale):
    """Deck lines of one cell (its subckt renamed NAME__chks is included by the caller), its
    stop time and [(measurement, output rises, 'delay' or 'tran')]."""
    waves, tstop, edges = plan(cell, arc, tscale)
    conn = ['vdd' if p in ('VPWR', 'VPB') else '0' if p in ('VGND', 'VNB') else 's%d_%s' % (k, p.lower())
            for p in ports]
    L = ['XS%d %s %s__chks' % (k, ' '.join(conn), name)]
    for p, w in sorted(waves.items()):
        L.append('VS%d_%s s%d_%s 0 PWL(%s)' % (k, p.lower(), k, p.lower(),
                                              ' '.join('%.6gn %g' % (t, vdd * v) for t, v in w)))
    L.append('CS%d s%d_%s 0 %.7gp' % (k, k, arc['out'].lower(), arc['load']))
    # the outputs the arc does not measure carry their smallest table load, as the
    # characteriser's benches (and check_resim's combinational ones) load them (wckdrv_1's WCK
    # unloaded beside a loaded WCK_B, or the reverse, moved CLK->WCK by 3-6 %)
    for o, ld in sorted(smallest_loads(cell).items()):
        if o != arc['out']:
            L.append('CS%d_%s s%d_%s 0 %.7gp' % (k, o.lower(), k, o.lower(), ld))
    plan_ = []
    o = 's%d_%s' % (k, arc['out'].lower())
    for n, (t0, rel_rise, out_rise) in enumerate(edges):
        oe = 'RISE' if out_rise else 'FALL'
        L.append('.meas tran s%d_%d TRIG v(s%d_%s) VAL=%g TD=%.6gn %s=1 TARG v(%s) VAL=%g TD=%.6gn %s=1' % (
            k, n, k, arc['rel'].lower(), vdd / 2, t0, 'RISE' if rel_rise else 'FALL', o, vdd / 2, t0, oe))
        plan_.append(('s%d_%d' % (k, n), out_rise, 'delay'))
        # the 20-80 % transition of the same output edge (the Liberty header's thresholds)
        lo, hi = (0.2, 0.8) if out_rise else (0.8, 0.2)
        L.append('.meas tran s%dt_%d TRIG v(%s) VAL=%g TD=%.6gn %s=1 TARG v(%s) VAL=%g TD=%.6gn %s=1' % (
            k, n, o, vdd * lo, t0, oe, o, vdd * hi, t0, oe))
        plan_.append(('s%dt_%d' % (k, n), out_rise, 'tran'))
    return L, tstop, plan_
