"""check_resim.py for sequential cells: one clock arc of each ff/latch cell re-simulated by a
plain ngspice bench built from the Liberty file alone (its ff/latch group, the output's
function, the arc's timing_type), measured by ngspice's .meas (no rchar bench code).

The bench writes the state first (data to its value, the clock through its writing level,
fast edges), then applies the arc's clock edge with the table's slew (index_1[3]) into the
table's load (index_2[3]): for an edge arc (rising_edge/falling_edge: a flip-flop's
capture, a latch opening) the data is changed before the edge so that the output changes
at it, once each way; for a combinational arc from the clock (a clock gate, CLK&IQ) the
state is written so that the output follows the clock, which then toggles twice."""
from rchar import liberty
from rchar.boolexpr import evaluate, names

POINT = 3
FAST = 0.01 / 0.6     # ns: the writing edges' ramp


def state_group(cell):
    for kind in (liberty.FF_GROUP, liberty.LATCH_GROUP):
        g = cell.sub(kind)
        if g:
            return kind, {k: v.strip('"') for k, v in g[0].attrs.items()}
    return None, None


def pick_arc(cell, choose=None):
    """The clock arc to re-simulate (an edge arc first), or None for a cell without state;
    its table point (i, j) from choose(len(index_1), len(index_2)) (default index 3, 3)."""
    kind, st = state_group(cell)
    if kind is None:
        return None
    clock = st['clocked_on'] if kind == liberty.FF_GROUP else names(st['enable'])[0]
    best = None
    for pin in sorted(cell.sub('pin'), key=lambda p: p.name):
        for tg in pin.sub('timing'):
            tt = tg.attrs.get('timing_type', '').strip('"')
            if tg.attrs['related_pin'].strip('"') != clock or tt not in ('rising_edge', 'falling_edge',
                                                                         'combinational'):
                continue
            s, l, rise = liberty.table(tg.first('cell_rise'))
            _, _, fall = liberty.table(tg.first('cell_fall'))
            i, j = choose(len(s), len(l)) if choose else (min(POINT, len(s) - 1), min(POINT, len(l) - 1))
            # the claimed output edge at this point: the bench waits that long (twice the
            # delay and the transition) before the next clock edge, so that the output has
            # settled (a large load's slow edge, caught half way, ends early at the next one)
            trs = [liberty.table(tg.first(n))[2][i][j] for n in ('rise_transition', 'fall_transition')
                   if tg.first(n) is not None and tg.first(n).cx('index_1') is not None]
            arc = dict(out=pin.name, rel=clock, type=tt, slew=s[i], load=l[j], point=(i, j),
                       rise=rise[i][j], fall=fall[i][j],
                       settle=2 * (max(abs(rise[i][j]), abs(fall[i][j])) + max([abs(x) for x in trs] + [0.0])),
                       func=pin.attrs['function'].strip('"'), kind=kind, st=st)
            if tt != 'combinational':
                return arc
            best = best or arc
    return best


def plan(cell, arc, tscale):
    """({pin: PWL [(t_ns, level01)]}, tstop, [(t_start, clock level after, output rises)])."""
    inputs = [p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    st, ck, kind = arc['st'], arc['rel'], arc['kind']
    data = st['next_state'] if kind == liberty.FF_GROUP else st['data_in']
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
    edges = []
    if arc['type'] == 'combinational':
        iq = next(x for x in (0, 1) if evaluate(arc['func'], dict(lvl, IQ=x, IQ_N=1 - x, **{ck: 0})) !=
                  evaluate(arc['func'], dict(lvl, IQ=x, IQ_N=1 - x, **{ck: 1})))
        change(data, iq)
        change(ck, on)                  # written
        now[0] += T
        for _ in range(2):
            before = out(iq)
            change(ck, 1 - lvl[ck], ramp)
            edges.append((now[0], lvl[ck], out(iq) > before))
            now[0] += W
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
            edges.append((now[0], on, out(v) > before))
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
    """Deck lines of one cell (its subckt renamed NAME__chks is included by the caller)."""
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
    for n, (t0, ck_to, out_rise) in enumerate(edges):
        L.append('.meas tran s%d_%d TRIG v(s%d_%s) VAL=%g TD=%.6gn %s=1 TARG v(s%d_%s) VAL=%g TD=%.6gn %s=1' % (
            k, n, k, arc['rel'].lower(), vdd / 2, t0, 'RISE' if ck_to else 'FALL',
            k, arc['out'].lower(), vdd / 2, t0, 'RISE' if out_rise else 'FALL'))
        plan_.append(('s%d_%d' % (k, n), out_rise))
    return L, tstop, plan_
