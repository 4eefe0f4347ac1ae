"""Build the decks of a cell, run them, and assemble the Liberty data."""
import os

from . import bench
from .bench import Copy, Deck, Point, edges_wave, ramp_time, T0
from .cellmodel import CombArc, TriArc
from .corners import CORNERS, slew_index, load_index, round_sig
from . import edgebench
from .method import FAST
from .spice import Job, run_jobs, read_raw


def _drive(model, c, tstate, pin=None, start=0, edges=()):
    """Drive every input of copy c: DC from the state, pin (and its complement) with edges."""
    if pin is not None and pin in model.true_inputs:
        tstate = dict(tstate, **{pin: start})
    fs = model.full_state(tstate)
    for p in model.inputs + model.inouts:
        if p in fs:
            c.waves[p] = fs[p]
    if pin is not None:
        c.waves[pin] = edges_wave(start, edges)
        comp = model.complement_of(pin)
        if comp:
            c.waves[comp] = edges_wave(1 - start, edges)


def _tstep(corner):
    return 0.005 * CORNERS[corner]['tscale']  # ns: tt 0.005, scaled by the corner's time scale


def _when_partial(model, state):
    fs = model.full_state(state) if all(t in state for t in model.comps.values()) else dict(state)
    names = [p for p in model.inputs if p in fs]
    return '&'.join(p if fs[p] else '!' + p for p in names)


def others_switching(model, arc, pin_rises):
    """[(out, rises)] of the outputs other than the arc's own that switch with its edge."""
    res = []
    for o in model.outputs:
        if o == arc.out:
            continue
        before = model.f(dict(arc.state, **{arc.pin: 0 if pin_rises else 1}), o)
        after = model.f(dict(arc.state, **{arc.pin: 1 if pin_rises else 0}), o)
        if before in '01' and after in '01' and before != after:
            res.append((o, after == '1'))
    return res


def _cap_state(model, p):
    for a in model.arcs():
        if a.pin == p:
            if a.kind == 'comb':
                return a.state
            return a.states.get(1) or a.states.get(0)
    return {q: 0 for q in model.true_inputs if q != p}


# ------------------------------------------------------------------ static decks
def _copy(model, tstate, pin=None, start=0, edges=()):
    c = Copy()
    _drive(model, c, tstate, pin, start, edges)
    for io in model.inouts:
        c.waves.setdefault(io, 0)
    return c


def static_deck(model, corner):
    """Leakage, input capacitance, hidden power, max_capacitance probe: one copy, many points."""
    d = Deck(model, corner)
    mt = CORNERS[corner]['max_tran']
    si = slew_index(corner)
    # leakage: one point per state
    for st in model.leakage_states():
        for lvl_io in ([0, 1] if model.inouts else [None]):
            c = _copy(model, st)
            when = model.when(st) if model.inputs else ''
            if lvl_io is not None:
                for io in model.inouts:
                    c.waves[io] = lvl_io
                when = '&'.join((io if lvl_io else '!' + io) for io in model.inouts)
            c.meas.append(dict(type='leak', name=('leak', when), t0=0.0, t1=2.0))
            d.add(Point([c], 2.0, 0.1))
    if model.kind == 'nologic':
        return d
    # input capacitance (slew index[3], CAP_LOAD on every output)
    r = ramp_time(si[3])
    W = 1.2 * r + 0.3 * mt
    edges = [(T0, r), (T0 + W, r)]
    tstop = T0 + 2 * W
    for p in model.true_inputs + model.inouts:
        if p in model.inouts:
            c = _copy(model, {})
            c.waves[p] = edges_wave(0, edges)
        else:
            c = _copy(model, _cap_state(model, p), p, 0, edges)
        for o in model.outputs:
            c.loads[o] = bench.CAP_LOAD
        c.meas.append(dict(type='charge', name=('cap', p, 'rise'), pin=p, t0=T0, t1=T0 + W))
        c.meas.append(dict(type='charge', name=('cap', p, 'fall'), pin=p, t0=T0 + W, t1=tstop))
        comp = model.complement_of(p)
        if comp:
            c.meas.append(dict(type='charge', name=('cap', comp, 'fall'), pin=comp, t0=T0, t1=T0 + W))
            c.meas.append(dict(type='charge', name=('cap', comp, 'rise'), pin=comp, t0=T0 + W, t1=tstop))
        d.add(Point([c], tstop, 0.001, W, r))
    # hidden (input) internal energy
    for p in model.true_inputs:
        hs = model.hidden_state(p)
        if hs is None:
            continue
        for i, s in enumerate(si):
            rr = ramp_time(s)
            W = 1.2 * rr + 0.5 * mt
            c = _copy(model, hs, p, 0, [(T0, rr), (T0 + W, rr)])
            c.meas.append(dict(type='energy', name=('hid', p, 'rise', i), t0=T0, t1=T0 + W))
            c.meas.append(dict(type='energy', name=('hid', p, 'fall', i), t0=T0 + W, t1=T0 + 2 * W))
            d.add(Point([c], T0 + 2 * W, min(max(rr / 50, 0.0005), 0.01), W, rr))
    # grid probe: output transition at the largest slew vs load, one arc per output
    # (at large loads the output stage alone sets the transition)
    rmax = ramp_time(si[-1])
    W = 1.2 * rmax + 3 * mt
    seen = set()
    for a in model.arcs():
        if a.kind != 'comb' or a.out in seen:
            continue
        seen.add(a.out)
        for j, ld in enumerate(bench.PROBE_LOADS):
            c = _copy(model, a.state, a.pin, 0, [(T0, rmax), (T0 + W, rmax)])
            c.loads[a.out] = ld
            c.meas.append(dict(type='edge', name=('probe', a.tag, j, 1), pin=a.pin, out=a.out,
                               in_rise=True, out_rise=a.positive, t0=T0, t1=T0 + W, energy=False,
                               others=others_switching(model, a, True)))
            c.meas.append(dict(type='edge', name=('probe', a.tag, j, 2), pin=a.pin, out=a.out,
                               in_rise=False, out_rise=not a.positive, t0=T0 + W, t1=T0 + 2 * W,
                               energy=False, others=others_switching(model, a, False)))
            pt = Point([c], T0 + 2 * W, mt / 150, W, rmax)
            pt.limit = 1.0   # as the reference: the largest probe loads are meant not to settle
            d.add(pt)
    return d


def ocap_deck(model, corner):
    """Capacitance of three-state outputs while disabled (output driven by a source)."""
    arcs = [a for a in model.arcs() if a.kind == 'tri']
    if not arcs:
        return None
    d = Deck(model, corner)
    mt = CORNERS[corner]['max_tran']
    r = ramp_time(slew_index(corner)[3])
    W = 1.2 * r + mt
    for a in arcs:
        st = dict(a.states.get(1) or a.states.get(0))
        st[a.pin] = 1 - a.en
        c = _copy(model, st)
        for o in model.outputs:
            c.drive_out[o] = 0
        c.drive_out[a.out] = edges_wave(0, [(T0, r), (T0 + W, r)])
        c.meas.append(dict(type='charge', name=('ocap', a.out, 'rise'), pin=a.out, t0=T0, t1=T0 + W))
        c.meas.append(dict(type='charge', name=('ocap', a.out, 'fall'), pin=a.out, t0=T0 + W,
                           t1=T0 + 2 * W))
        d.add(Point([c], T0 + 2 * W, 0.001, W, r))
    return d


# ------------------------------------------------------------------ arc decks
def arc_points(model, corner, arc, i, j, slew, load, cmax, stretch=1.0):
    W, tmax = bench.estimate(corner, slew, load, cmax)
    W *= stretch
    r = ramp_time(slew)
    tstop = T0 + 2 * W
    copies = []
    if arc.kind == 'comb':
        c = _copy(model, arc.state, arc.pin, 0, [(T0, r), (T0 + W, r)])
        c.loads[arc.out] = load
        c.meas.append(dict(type='edge', name=(i, j, 1), pin=arc.pin, out=arc.out, load=load,
                           in_rise=True, out_rise=arc.positive, t0=T0, t1=T0 + W,
                           others=others_switching(model, arc, True)))
        c.meas.append(dict(type='edge', name=(i, j, 2), pin=arc.pin, out=arc.out, load=load,
                           in_rise=False, out_rise=not arc.positive, t0=T0 + W, t1=tstop,
                           others=others_switching(model, arc, False)))
        copies.append(c)
    else:
        en = arc.en
        for v, st in sorted(arc.states.items()):
            c = _copy(model, st, arc.pin, 1 - en, [(T0, r), (T0 + W, r)])
            c.loads[arc.out] = load
            c.ic[arc.out] = 1 - v
            c.meas.append(dict(type='edge', name=('en', v, i, j), pin=arc.pin, out=arc.out,
                               load=load, in_rise=(en == 1), out_rise=(v == 1), t0=T0, t1=T0 + W))
            c.meas.append(dict(type='energy', name=('dis_e', v, i, j), t0=T0 + W, t1=tstop))
            copies.append(c)
        for v, st in sorted(arc.states.items()):
            c = _copy(model, st, arc.pin, en, [(T0, r), (T0 + W, r)])
            c.loads[arc.out] = bench.HOLD_C   # the pin held: the table load does not enter
            c.pull[arc.out] = 1 - v
            c.meas.append(dict(type='disable', name=('dis', v, i, j), pin=arc.pin, out=arc.out,
                               in_rise=(en == 0), t0=T0, t1=T0 + W))
            copies.append(c)
    return Point(copies, tstop, tmax, W, r)


def arc_deck(model, corner, arc, slews, loads, only=None, stretch=1.0, cmax=None):
    d = Deck(model, corner)
    for i, s in enumerate(slews):
        for j, ld in enumerate(loads):
            if only is None or (i, j) in only:
                d.add(arc_points(model, corner, arc, i, j, s, ld, cmax or loads[-1], stretch))
    return d


# ------------------------------------------------------------------ running
def make_job(model, corner, decks, name, workroot, dutfile, method, leak_nw=0.0):
    """One ngspice run.  decks: [(group, Deck)]; the results come back per group (an arc's
    tag, or None).  The reference writes the Deck as it is; the fast method splits its
    points into one run per edge (edgebench)."""
    wd = os.path.join(workroot, corner, model.name, name)
    with open(dutfile) as f:
        models_line = method.models_line(CORNERS[corner]['section'], f.read())
    npts = sum(len(d.points) for _, d in decks)
    for _, d in decks:
        for pt in d.points:
            pt.tmax /= method.step_divisor
    if method.per_edge:
        runs = []
        for group, d in decks:
            for pt in d.points:
                base = len(runs)
                i_quiet = edgebench.QUIET_CURRENT + leak_nw * 1e-9 / CORNERS[corner]['vdd']
                for r in edgebench.split(pt, model, corner, i_quiet, method.lte):
                    if r.partner is not None:
                        r.partner += base
                    r.group = group
                    runs.append(r)
        text = edgebench.deck_text(model, corner, runs, models_line, dutfile, method.lte)
        label = '%d pts, %d runs' % (npts, len(runs))
        meta = dict(runs=runs, corner=corner, cost=len(runs) * os.path.getsize(dutfile))
    else:
        if len(decks) != 1:
            raise ValueError('the reference method runs one deck per ngspice process')
        text = decks[0][1].text(dutfile, models_line)
        label = '%d pts' % npts
        meta = dict(deck=decks[0][1], group=decks[0][0], corner=corner, cost=npts * os.path.getsize(dutfile))
    return Job('%s %s %s (%s)' % (corner[:2], model.name, name, label), wd, text, meta=meta)


def _post(job):
    """{group: {measurement: value}} of a finished job."""
    out = {}
    if 'runs' in job.meta:
        runs = job.meta.pop('runs')
        raws = [read_raw(os.path.join(job.workdir, 'p%04d.raw' % n)) for n in range(len(runs))]
        for n, run in enumerate(runs):
            partner = raws[run.partner] if run.partner is not None else None
            out.setdefault(run.group, {}).update(edgebench.evaluate(run, raws[n], job.meta['corner'], partner))
        return out
    deck = job.meta.pop('deck')
    res = out.setdefault(job.meta['group'], {})
    for n, pt in enumerate(deck.points):
        raw = read_raw(os.path.join(job.workdir, 'p%04d.raw' % n))
        for k, c in enumerate(pt.copies):
            res.update(bench.evaluate(k, c, raw, job.meta['corner']))
    return out


def write_dut(model, workroot, corner):
    p = os.path.join(workroot, corner, model.name, 'dut.spice')
    os.makedirs(os.path.dirname(p), exist_ok=True)
    with open(p, 'w') as f:
        f.write(model.netlist)
    return p


def cmax_from_probe(model, corner, res):
    """Load at which the slower output edge reaches max_transition, per output."""
    mt = CORNERS[corner]['max_tran']
    out = {}
    for a in model.arcs():
        if a.kind != 'comb' or ('probe', a.tag, 0, 1) not in res:
            continue
        trs = []
        for j, ld in enumerate(bench.PROBE_LOADS):
            vals = [res[('probe', a.tag, j, e)] for e in (1, 2)]
            if all(v['ok'] for v in vals):
                trs.append(max(v['tran'] for v in vals))
            else:
                trs.append(float('inf'))
        cm = None
        L = bench.PROBE_LOADS
        import math
        for j in range(1, len(L)):
            if trs[j] >= mt > trs[j - 1]:
                if trs[j] == float('inf'):
                    cm = L[j - 1]
                else:
                    x = (math.log(mt) - math.log(trs[j - 1])) / (math.log(trs[j]) - math.log(trs[j - 1]))
                    cm = math.exp(math.log(L[j - 1]) + x * (math.log(L[j]) - math.log(L[j - 1])))
                break
        if cm is None:
            cm = L[0] if trs[0] >= mt else L[-1]
        out[a.out] = min(out.get(a.out, cm), cm)
    for o in list(out):
        out[o] = round_sig(out[o], 4)
    return out


def _failed_points(res):
    bad = set()
    for k, v in res.items():
        if isinstance(v, dict) and not v.get('ok', True):
            if isinstance(k, tuple) and len(k) >= 3:
                bad.add((k[-3], k[-2]) if k[0] in ('en', 'dis') else (k[0], k[1]))
    return bad


def characterise(models, corners, workroot, ncpu=None, grids=None, only_static=False,
                 arc_filter=None, method=FAST):
    """models: list of CellModel.  grids: {(cell, corner): {out: (slews, loads)}} overrides.
    method: method.FAST (default) or method.REFERENCE.

    Returns {(cell, corner): result dict}."""
    workroot = os.path.abspath(workroot)   # the decks include files by absolute path
    grids = grids or {}
    duts = {}
    jobs = []
    for corner in corners:
        for m in models:
            duts[(m.name, corner)] = write_dut(m, workroot, corner)
            if m.ndev == 0:
                continue
            j = make_job(m, corner, [(None, static_deck(m, corner))], 'static', workroot,
                         duts[(m.name, corner)], method)
            j.meta.update(cell=m.name)
            jobs.append(j)
            if m.kind == 'logic':
                dk = ocap_deck(m, corner)
                if dk:
                    j = make_job(m, corner, [(None, dk)], 'ocap', workroot, duts[(m.name, corner)], method)
                    j.meta.update(cell=m.name)
                    jobs.append(j)
    # longest first (transistors x points): the pool's last jobs are then short ones
    jobs.sort(key=lambda j: -j.meta['cost'])
    run_jobs(jobs, ncpu, 'static ', _post)
    results = {}
    byname = {m.name: m for m in models}
    merged = {}
    for j in jobs:
        key = (j.meta['cell'], j.meta['corner'])
        merged.setdefault(key, {}).update(j.result[None])
        results.setdefault(key, dict(cell=key[0], corner=key[1], static_seconds=0.0, static_cpu=0.0))
        results[key]['static_seconds'] += j.seconds
        results[key]['static_cpu'] += j.cpu
    for m in models:
        for corner in corners:
            if m.ndev == 0:
                merged[(m.name, corner)] = {('leak', ''): 0.0}
                results[(m.name, corner)] = dict(cell=m.name, corner=corner, static_seconds=0.0,
                                                 static_cpu=0.0)
    for key, res in merged.items():
        m = byname[key[0]]
        corner = key[1]
        r = results[key]
        r['method'] = method.name
        r['leak'] = [(k[1], v) for k, v in res.items() if isinstance(k, tuple) and k[0] == 'leak']
        r['caps'] = {}
        for k, v in res.items():
            if isinstance(k, tuple) and k[0] in ('cap', 'ocap'):
                r['caps'].setdefault(k[1], {})[k[2]] = v
        r['hidden'] = {}
        for k, v in res.items():
            if isinstance(k, tuple) and k[0] == 'hid':
                r['hidden'].setdefault(k[1], {}).setdefault(k[2], {})[k[3]] = v
        r['cmax'] = cmax_from_probe(m, corner, res) if m.kind == 'logic' else {}
        r['slews'] = slew_index(corner)
        r['grid'] = {}
        for o in m.outputs:
            g = grids.get(key, {}).get(o)
            if g:
                r['grid'][o] = g
            elif o in r['cmax']:
                r['grid'][o] = (slew_index(corner), load_index(r['cmax'][o]))
    if only_static:
        return results
    todo = []   # (model, corner, [(arc, only, stretch)])
    for corner in corners:
        for m in models:
            if m.kind != 'logic':
                continue
            arcs = [(a, None, 1.0) for a in m.arcs() if not arc_filter or arc_filter(m, a)]
            if not arcs:
                continue
            if method.one_process:
                todo.append((m, corner, arcs))
            else:
                todo += [(m, corner, [x]) for x in arcs]
    arcres = {}
    for rnd in range(3):
        jobs = []
        for m, corner, arcs in todo:
            r = results[(m.name, corner)]
            decks = []
            for a, only, stretch in arcs:
                slews, loads = r['grid'][a.out]
                cm = r['cmax'].get(a.out) or loads[-1]
                decks.append((a.tag, arc_deck(m, corner, a, slews, loads, only, stretch, cm)))
            name = (arcs[0][0].tag if len(arcs) == 1 and not method.one_process else 'arcs')
            name += '' if rnd == 0 else '.retry%d' % rnd
            j = make_job(m, corner, decks, name, workroot, duts[(m.name, corner)], method,
                         max([v for _, v in r['leak']] + [0.0]))
            j.meta.update(cell=m.name, arcs={a.tag: a for a, _, _ in arcs}, model=m)
            jobs.append(j)
        if not jobs:
            break
        jobs.sort(key=lambda j: -j.meta['cost'])
        run_jobs(jobs, ncpu, 'arcs ' if rnd == 0 else 'retry%d ' % rnd, _post)
        todo = []
        for j in jobs:
            r = results[(j.meta['cell'], j.meta['corner'])]
            r['arc_seconds'] = r.get('arc_seconds', 0.0) + j.seconds
            r['arc_cpu'] = r.get('arc_cpu', 0.0) + j.cpu
            r['arc_jobs'] = r.get('arc_jobs', 0) + 1
            again = []
            for tag, res in j.result.items():
                a = j.meta['arcs'][tag]
                arcres.setdefault((j.meta['cell'], j.meta['corner'], tag), [a, {}])[1].update(res)
                bad = _failed_points(res)
                if bad and rnd < 2:
                    again.append((a, bad, 4.0 ** (rnd + 1)))
            if again:
                todo.append((j.meta['model'], j.meta['corner'], again))
    for (cell, corner, tag), (a, res) in arcres.items():
        results[(cell, corner)].setdefault('arcs', []).append((a, res))
    for r in results.values():
        if byname[r['cell']].kind == 'logic':
            r['tables'] = assemble(byname[r['cell']], r)
        else:
            r['tables'] = []
    return results


def _grid(res, n1, n2, key, field):
    return [[res[key(i, j)][field] for j in range(n2)] for i in range(n1)]


def assemble(m, r):
    """Turn raw arc results into timing/power groups (per output pin)."""
    out = []
    bad = []
    for a, res in r.get('arcs', []):
        slews, loads = r['grid'][a.out]
        n1, n2 = len(slews), len(loads)
        for k, v in res.items():
            if isinstance(v, dict) and not v.get('ok', True):
                bad.append((a.tag, k, v))
        if bad:
            continue
        if a.kind == 'comb':
            up = 1 if a.positive else 2   # edge index where the output rises
            dn = 3 - up
            g = dict(out=a.out, related=a.pin, type='combinational',
                     sense='positive_unate' if a.positive else 'negative_unate',
                     index=(slews, loads),
                     cell_rise=_grid(res, n1, n2, lambda i, j: (i, j, up), 'delay'),
                     cell_fall=_grid(res, n1, n2, lambda i, j: (i, j, dn), 'delay'),
                     rise_transition=_grid(res, n1, n2, lambda i, j: (i, j, up), 'tran'),
                     fall_transition=_grid(res, n1, n2, lambda i, j: (i, j, dn), 'tran'),
                     rise_power=_grid(res, n1, n2, lambda i, j: (i, j, up), 'energy'),
                     fall_power=_grid(res, n1, n2, lambda i, j: (i, j, dn), 'energy'),
                     arc=a)
            out.append(g)
            comp = m.complement_of(a.pin)
            if comp:
                g2 = dict(g)
                g2['related'] = comp
                g2['sense'] = 'negative_unate' if a.positive else 'positive_unate'
                g2['complement_of'] = a.pin
                out.append(g2)
        else:
            en_rise = a.en == 1
            g = dict(out=a.out, related=a.pin, type='three_state_enable',
                     sense='positive_unate' if en_rise else 'negative_unate', index=(slews, loads),
                     cell_rise=_grid(res, n1, n2, lambda i, j: ('en', 1, i, j), 'delay'),
                     cell_fall=_grid(res, n1, n2, lambda i, j: ('en', 0, i, j), 'delay'),
                     rise_transition=_grid(res, n1, n2, lambda i, j: ('en', 1, i, j), 'tran'),
                     fall_transition=_grid(res, n1, n2, lambda i, j: ('en', 0, i, j), 'tran'),
                     arc=a)
            g['power_when'] = []
            for v in (1, 0):
                en_e = _grid(res, n1, n2, lambda i, j: ('en', v, i, j), 'energy')
                dis_e = [[res[('dis_e', v, i, j)] for j in range(n2)] for i in range(n1)]
                g['power_when'].append(dict(
                    when=_when_partial(m, a.states[v]),
                    rise_power=en_e if v == 1 else dis_e,
                    fall_power=dis_e if v == 1 else en_e))
            out.append(g)
            g = dict(out=a.out, related=a.pin, type='three_state_disable',
                     sense='positive_unate' if not en_rise else 'negative_unate',
                     index=(slews, loads),
                     cell_rise=_grid(res, n1, n2, lambda i, j: ('dis', 0, i, j), 'delay'),
                     cell_fall=_grid(res, n1, n2, lambda i, j: ('dis', 1, i, j), 'delay'),
                     arc=a)
            out.append(g)
    if bad:
        raise RuntimeError('%s %s: %d measurements failed (not settled or no crossing), first: %r'
                           % (m.name, r['corner'], len(bad), bad[0]))
    return out


def power_groups(m, tables):
    """internal_power groups per (out, related, when): comb arcs of both senses of one
    pin are averaged (the kit gives one group per related pin)."""
    acc = {}
    order = []
    for g in tables:
        if g['type'] == 'combinational':
            key = (g['out'], g['related'], '')
            if key not in acc:
                acc[key] = dict(out=g['out'], related=g['related'], when='', index=g['index'],
                                parts=[])
                order.append(key)
            acc[key]['parts'].append((g['rise_power'], g['fall_power']))
        elif g['type'] == 'three_state_enable':
            for pw in g['power_when']:
                key = (g['out'], g['related'], pw['when'])
                acc[key] = dict(out=g['out'], related=g['related'], when=pw['when'],
                                index=g['index'], parts=[(pw['rise_power'], pw['fall_power'])])
                order.append(key)
    res = []
    for key in order:
        a = acc[key]
        n = len(a['parts'])
        rp = [[sum(p[0][i][j] for p in a['parts']) / n for j in range(len(a['parts'][0][0][0]))]
              for i in range(len(a['parts'][0][0]))]
        fp = [[sum(p[1][i][j] for p in a['parts']) / n for j in range(len(a['parts'][0][1][0]))]
              for i in range(len(a['parts'][0][1]))]
        res.append(dict(out=a['out'], related=a['related'], when=a['when'], index=a['index'],
                        rise_power=rp, fall_power=fp))
    return res
