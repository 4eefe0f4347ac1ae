"""Sequential cells (flip-flop, latch, clock gate): arcs, setup/hold, power, leakage.

What is sequential, and how it behaves, comes from the cell's Verilog model: its first
`$setuphold (posedge|negedge CLOCK, ...)` names the clock and the reference edge (the
capturing edge of a flip-flop, the closing edge of a latch), and every `$setuphold`
names a constrained data pin.  The model is simulated along the walk of flow/func (one
input changed per step, every value clocked in after every value, data toggled in both
clock phases); the walk is the cell's state graph as far as the benches need it.  Every
bench starts with a prefix of the walk (fast edges) that puts the cell into a known state,
then applies the measured events:

* arcs: a step of the walk where input P changes and output O follows is an arc P -> O;
  the clock's arcs are `rising_edge`/`falling_edge` when O follows only one clock edge,
  `combinational` when it follows both (a clock gate); a data pin's arcs (a latch's
  transparent phase) are `combinational`.  Tables over (P's slew x O's load), 7 x 7,
  measured as the combinational ones are (bench.evaluate: 50 % delay, 20-80 % slew,
  energy from VPWR);
* setup/hold of every constrained pin, data rising and falling, over (clock slew x data
  slew), 3 x 3 like the kit's `vio_3_3_1` tables, by a search on the offset between the
  two 50 % points (setup: clock after data; hold: data after clock).  **Criterion**: an
  output that changes in the nominal case (offset large) must cross 50 % no later than
  PUSHOUT (1.10) x its nominal delay after the event that moves it (the clock edge; the
  data edge in a latch's transparent phase) and end at its expected level; an output
  that must not move must stay within GLITCH (10 %) of VDD of its level and end there.
  The search brackets the passing/failing offsets and narrows them by regula falsi on
  that margin (bisection while a side has no crossing) to RES x the corner's time scale;
  the table holds the passing side;
* input capacitance and internal power of each input where it changes no output;
* leakage in every state of the walk (inputs and outputs), `when` as the kit writes it;
* an asynchronous reset or set pin (a `$recrem` in the model): its clear/preset arc, recovery,
  removal and min_pulse_width, by rchar/seqasync.py on the same session and walk.

All the benches of one cell at one corner run in one ngspice process (ngpipe.Session):
the searches need the last transient before the next, and a fresh process per round
would load the model library (4-7 s) each time.
"""
import math
import os
import sys

from . import bench, liberty, logic, seqasync, seqsearch, spice
from .seqleak import leak_states, leakage, leakage_captured
from .bench import Copy, ramp_time
from .corners import CORNERS, slew_index, load_index
from .method import REFERENCE
from .seqrun import Runner

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                'flow', 'func'))
import sequence  # noqa: E402  (flow/func/sequence.py: the clock and the walk)

GLITCH = seqsearch.GLITCH
VIO_SLEWS = (0, 5, 6)  # slew-index points of the 3 x 3 constraint tables (tt: 0.01, 0.65, 1.5 ns)
HOLD_STEP = 0.6       # ns x tscale: each prefix step (fast edges) is held this long
FAST = 0.01           # ns: slew of the prefix's edges
INTRINSIC = 0.5       # ns x tscale added to bench.estimate's window: a clock-to-output path has stages


# ------------------------------------------------------------------ the model
class SeqSpec:
    """The clock, the constrained pins, the walk (states and expected outputs) and the
    asynchronous pins [(pin, released level)] (rchar/seqasync.py)."""

    def __init__(self, clock, edge, constrained, walk, asyncs=()):
        self.clock, self.edge, self.constrained, self.walk = clock, edge, constrained, walk
        self.asyncs = list(asyncs)


def constrained_pins(vfile, cell):
    import re
    t = re.sub(r"//[^\n]*", "", open(vfile).read())
    body = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(cell), t, re.S).group(1)
    pins = []
    # the reference may carry a condition (`posedge CLK &&& RESET_B`: checked while released)
    for m in re.finditer(r"\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*(?:&&&[^,]*)?,\s*(?:posedge|negedge)?\s*(\w+)",
                         body):
        if m.group(3) not in pins:
            pins.append(m.group(3))
    return pins


def seq_spec(name, vfile, inputs, outputs, comps, workdir):
    """SeqSpec of a cell whose model has a $setuphold, else None."""
    ck = sequence.model_clock(vfile, name)
    if not ck:
        return None

    class Fail(Exception):
        pass

    def run(work, vf, tb_text, tbname):
        rows = logic.run_bench(tb_text, [vf], work, tbname)
        return [l.split()[1:] for l in rows if l.startswith('V ')]
    os.makedirs(workdir, exist_ok=True)
    _, _, table = sequence.walk_table(workdir, vfile, name, inputs, outputs, ck[0], ck[1], comps, run, Fail)
    return SeqSpec(ck[0], ck[1], constrained_pins(vfile, name), table, sequence.model_async(vfile, name))


# ------------------------------------------------------------------ walk analysis
def known(outs):
    return all(v in '01' for v in outs.values())


def changed_input(model, a, b):
    ch = [p for p in model.true_inputs if a[p] != b[p]]
    return ch[0] if len(ch) == 1 else None


def arcs_of(model):
    """[(pin, out, kind, sense, {out_rise: base step index})] from the walk."""
    w = model.seq.walk
    found = {}
    forcing = {p for p, _ in model.seq.asyncs}     # their one-way arcs: rchar/seqasync.py
    for i in range(1, len(w)):
        (sa, oa), (sb, ob) = w[i - 1], w[i]
        p = changed_input(model, sa, sb)
        if p is None or p in forcing or not known(oa) or not known(ob):
            continue
        for o in model.outputs:
            if oa[o] != ob[o]:
                d = found.setdefault((p, o), {'edges': set(), 'senses': set(), 'base': {}})
                d['edges'].add(sb[p])
                d['senses'].add(sb[p] == int(ob[o]))
                d['base'].setdefault(ob[o] == '1', i - 1)
    res = []
    for (p, o), d in sorted(found.items()):
        if len(d['base']) < 2:
            raise ValueError('%s: the walk changes %s through %s in one direction only' % (model.name, o, p))
        if p == model.seq.clock and len(d['edges']) == 1:
            kind, sense = ('rising_edge' if 1 in d['edges'] else 'falling_edge'), 'non_unate'
        else:
            if len(d['senses']) != 1:
                raise ValueError('%s: %s -> %s is not unate' % (model.name, p, o))
            kind, sense = 'combinational', ('positive_unate' if True in d['senses'] else 'negative_unate')
        res.append((p, o, kind, sense, d['base']))
    return res


def constraint_cases(model):
    """[(pin, 'setup'|'hold', data_rise, i)]: walk step i is the data change (setup) or the
    reference edge (hold) of a consecutive pair data change / reference edge."""
    w, ck = model.seq.walk, model.seq.clock
    ref_level = 1 if model.seq.edge == 'posedge' else 0

    def step(i):
        return changed_input(model, w[i - 1][0], w[i][0]) if 0 < i < len(w) else None
    res = []
    for p in model.seq.constrained:
        for kind in ('setup', 'hold'):
            for rise in (1, 0):
                best = None
                for i in range(2, len(w) - 1):
                    first, second = (p, ck) if kind == 'setup' else (ck, p)
                    if step(i) != first or step(i + 1) != second or not known(w[i - 2][1]):
                        continue
                    if w[i if kind == 'setup' else i + 1][0][p] != rise:
                        continue
                    if w[i if kind == 'setup' else i][0][ck] != (1 - ref_level if kind == 'setup' else ref_level):
                        continue
                    moves = any(w[i - 1][1][o] != w[i + 1][1][o] for o in model.outputs)
                    if best is None or (moves and not best[1]):
                        best = (i, moves)
                if best is None:
                    raise ValueError('%s: the walk has no %s case for %s %s' % (
                        model.name, kind, p, 'rising' if rise else 'falling'))
                res.append((p, kind, rise, best[0]))
    return res


# ------------------------------------------------------------------ benches
class Timeline:
    """Input waves: levels over time, each change a linear ramp."""

    def __init__(self, model, state):
        self.model = model
        self.level = dict(state)
        self.waves = {p: [(0.0, state[p])] for p in model.inputs}
        self.t = 0.0

    def copy(self):
        c = Timeline(self.model, self.level)
        c.waves = {p: list(v) for p, v in self.waves.items()}
        return c

    def change(self, t, pin, value, ramp):
        """pin (and its complement) start a ramp to `value` at t."""
        for q, v in [(pin, value)] + [(c, 1 - value) for c, tp in self.model.comps.items() if tp == pin]:
            if self.level[q] != v:
                self.waves[q] += [(t, self.level[q]), (t + ramp, v)]
                self.level[q] = v


def path_to(model, target):
    """Walk steps whose input states, applied in order from t = 0, bring the cell into the
    state (inputs and outputs) of step `target` by the shortest way: the walk up to its
    first fully known step, then a breadth-first search over the transitions the walk makes
    (a cell's state is its inputs and outputs: every transition seen in the walk is valid
    wherever that state recurs)."""
    cache = model.seq.__dict__.setdefault('paths', {})
    if target in cache:
        return cache[target]
    w = model.seq.walk
    k0 = next(i for i, (_, o) in enumerate(w) if known(o))
    if target <= k0:
        return list(range(target + 1))

    def key(i):
        return tuple(w[i][0][p] for p in model.true_inputs) + tuple(w[i][1][o] for o in model.outputs)
    nxt = {}
    for i in range(k0 + 1, len(w)):
        nxt.setdefault(key(i - 1), []).append(i)
    start, goal = key(k0), key(target)
    back, todo = {start: None}, [start]
    while todo and goal not in back:
        cur = todo.pop(0)
        for i in nxt.get(cur, []):
            if key(i) not in back:
                back[key(i)] = (cur, i)
                todo.append(key(i))
    if goal not in back:
        raise ValueError('%s: state of walk step %d not reachable' % (model.name, target))
    tail, k = [], goal
    while back[k] is not None:
        k, i = back[k]
        tail.append(i)
    cache[target] = list(range(k0 + 1)) + tail[::-1]
    return cache[target]


def prefix(model, upto, tscale, settle=0.0):
    """The cell brought into the state of walk step `upto` with fast edges (path_to),
    each step held HOLD_STEP x tscale + settle (ns: a loaded output's edge); returns
    (timeline, the time the state is reached)."""
    w = model.seq.walk
    steps = path_to(model, upto)
    tl = Timeline(model, w[steps[0]][0])
    t = 0.05
    for i in steps[1:]:
        for p in model.true_inputs:
            if w[i][0][p] != tl.level[p]:
                tl.change(t, p, w[i][0][p], ramp_time(FAST))
        t += HOLD_STEP * tscale + settle
    return tl, t


def copy_of(tl, loads):
    c = Copy()
    c.waves = {p: list(v) for p, v in tl.waves.items()}
    c.loads = dict(loads)
    return c


def _out_level(raw, o, t, vdd):
    import numpy as np
    return float(np.interp(t, raw['time'] * 1e9, raw['v(n0_%s)' % o.lower()])) / vdd


def _max_dev(raw, o, ta, tb, level, vdd):
    import numpy as np
    t = raw['time'] * 1e9
    v = raw['v(n0_%s)' % o.lower()][(t >= ta) & (t <= tb)] / vdd
    return float(np.max(np.abs(v - level))) if len(v) else 1.0


# ------------------------------------------------------------------ arcs, capacitance, power, leakage
def arc_tables(run, model, arcs, grids):
    """{(pin, out, out_rise): {(i, j): evaluate() result}} over each output's grid."""
    res = {}
    ts = run.ts
    for p, o, kind, sense, base in arcs:
        slews, loads = grids[o]
        mt = CORNERS[run.corner]['max_tran']
        for out_rise, b in sorted(base.items()):
            nxt = model.seq.walk[b + 1][0][p]
            for j, ld in enumerate(loads):
                # the prefix's own output edges carry the load too: 3 x their transition
                tl0, tb = run.prefix(model, b, ts, 3 * mt * ld / loads[-1])
                for i, s in enumerate(slews):
                    W, tmax = bench.estimate(run.corner, s, ld, loads[-1])
                    W += INTRINSIC * ts
                    for stretch in (1, 4):      # a window too short is measured again, 4x
                        tl = tl0.copy()
                        tl.change(tb, p, nxt, ramp_time(s))
                        c = copy_of(tl, {o: ld})
                        c.meas.append(dict(type='edge', name='e', pin=p, out=o, load=ld, in_rise=bool(nxt),
                                           out_rise=out_rise, t0=tb, t1=tb + stretch * W))
                        r, _ = run.run(c, tb + stretch * W, min(tmax, 0.02), span=stretch * W)
                        if r['e']['ok']:
                            break
                    if not r['e']['ok']:
                        raise RuntimeError('%s %s: %s -> %s (%s) at slew %g, load %g did not settle' % (
                            model.name, run.corner, p, o, 'rise' if out_rise else 'fall', s, ld))
                    res[(p, o, out_rise, i, j)] = r['e']
    return res


def cmax_probe(run, model, arcs):
    """max_capacitance per output, as characterise.cmax_from_probe finds it."""
    from .characterise import cmax_from_probe
    class A:
        kind = 'comb'

        def __init__(self, p, o):
            self.pin, self.out, self.tag = p, o, '%s-%s' % (p, o)
    probe_arcs, res = [], {}
    si = slew_index(run.corner)
    for p, o, kind, sense, base in arcs:
        if any(a.out == o for a in probe_arcs):
            continue
        a = A(p, o)
        probe_arcs.append(a)
        for e, (out_rise, _) in enumerate(sorted(base.items())):
            for j, ld in enumerate(bench.PROBE_LOADS):
                r = _one_edge(run, model, p, o, base[out_rise], si[-1], ld, 3 * CORNERS[run.corner]['max_tran'])
                res[('probe', a.tag, j, e + 1)] = r

    class M:
        def arcs(self):
            return probe_arcs
    return cmax_from_probe(M(), run.corner, res)


def _one_edge(run, model, p, o, b, slew, load, window):
    tl, tb = run.prefix(model, b, run.ts, window)
    nxt = model.seq.walk[b + 1][0][p]
    tl.change(tb, p, nxt, ramp_time(slew))
    c = copy_of(tl, {o: load})
    out_rise = model.seq.walk[b + 1][1][o] == '1'
    c.meas.append(dict(type='edge', name='e', pin=p, out=o, load=load, in_rise=bool(nxt), out_rise=out_rise,
                       t0=tb, t1=tb + 1.2 * ramp_time(slew) + window, energy=False))
    r, _ = run.run(c, tb + 1.2 * ramp_time(slew) + window, CORNERS[run.corner]['max_tran'] / 150,
                   span=1.2 * ramp_time(slew) + window)
    return r['e']


def quiet_toggle(model, p):
    """A walk step index b from which p changes and changes back with no output following
    (a flip-flop's falling clock edge with D != Q is not one: the rising edge back would
    capture); the walk must make both moves."""
    w = model.seq.walk

    def key(i):
        return tuple(w[i][0][q] for q in model.true_inputs) + tuple(w[i][1][o] for o in model.outputs)
    moves = {(key(i - 1), key(i)) for i in range(1, len(w))}
    for i in range(1, len(w)):
        if changed_input(model, w[i - 1][0], w[i][0]) == p and known(w[i - 1][1]) and \
                w[i - 1][1] == w[i][1] and (key(i), key(i - 1)) in moves:
            return i - 1
    raise ValueError('%s: the walk never changes %s and back without an output change' % (model.name, p))


def hidden(run, model):
    """Per true input: capacitance (index[3]) and internal energy where it changes no output."""
    w = model.seq.walk
    si = slew_index(run.corner)
    mt = CORNERS[run.corner]['max_tran']
    caps, energy = {}, {}
    for p in model.true_inputs:
        b = quiet_toggle(model, p)
        tl0, tb = run.prefix(model, b, run.ts)
        v0, v1 = w[b][0][p], w[b + 1][0][p]
        for i, s in enumerate(si):
            r = ramp_time(s)
            W = 1.2 * r + 0.5 * mt
            tl = tl0.copy()
            tl.change(tb, p, v1, r)
            tl.change(tb + W, p, v0, r)
            c = copy_of(tl, {o: bench.CAP_LOAD for o in model.outputs})
            first = 'rise' if v1 else 'fall'
            second = 'fall' if v1 else 'rise'
            c.meas += [dict(type='energy', name=('e', first), t0=tb, t1=tb + W),
                       dict(type='energy', name=('e', second), t0=tb + W, t1=tb + 2 * W)]
            for q in [p] + [c2 for c2, tp in model.comps.items() if tp == p]:
                fq = first if q == p else second
                sq = second if q == p else first
                c.meas += [dict(type='charge', name=('q', q, fq), pin=q, t0=tb, t1=tb + W),
                           dict(type='charge', name=('q', q, sq), pin=q, t0=tb + W, t1=tb + 2 * W)]
            res, raw = run.run(c, tb + 2 * W, min(max(r / 50, 0.0005), 0.01), span=2 * W, fixed=True)
            for o in model.outputs:
                lvl = int(w[b][1][o])
                if _max_dev(raw, o, tb, tb + 2 * W, lvl, run.vdd) > GLITCH:
                    raise RuntimeError('%s %s: %s moved %s, which the model holds' % (model.name, run.corner, p, o))
            energy.setdefault(p, {'rise': {}, 'fall': {}})
            for e in ('rise', 'fall'):
                energy[p][e][i] = res[('e', e)]
            if i == 3:
                for k, v in res.items():
                    if k[0] == 'q':
                        caps.setdefault(k[1], {})[k[2]] = v
    return caps, energy


# ------------------------------------------------------------------ the state description
def check_state(model, desc):
    """The Liberty state description (char/cellcfg.py SEQUENTIAL) simulated along the walk
    must give the model's outputs wherever both are known; raises ValueError otherwise."""
    from .boolexpr import evaluate
    group, attrs = desc['group']
    iq, seen, prev = None, {o: 0 for o in model.outputs}, None
    for s, outs in model.seq.walk:
        if group == liberty.FF_GROUP:
            if prev is not None and evaluate(attrs['clocked_on'], prev) == 0 and evaluate(attrs['clocked_on'], s) == 1:
                iq = evaluate(attrs['next_state'], prev)
            forced = [v for k, v in (('clear', 0), ('preset', 1)) if k in attrs and evaluate(attrs[k], s) == 1]
            if len(forced) > 1:
                raise ValueError('%s: clear and preset at once (inputs %s): no clear_preset_var in char/cellcfg.py'
                                 % (model.name, s))
            iq = forced[0] if forced else iq
        elif evaluate(attrs['enable'], s) == 1:
            iq = evaluate(attrs['data_in'], s)
        prev = s
        if iq is None:
            continue
        env = dict(s, IQ=iq, IQ_N=1 - iq)
        for o in model.outputs:
            if outs[o] in '01':
                got = evaluate(desc['functions'][o], env)
                if got != int(outs[o]):
                    raise ValueError('%s: cellcfg state description gives %s=%d where the model gives %s (inputs %s)'
                                     % (model.name, o, got, outs[o], s))
                seen[o] += 1
    for o, n in seen.items():
        if not n:
            raise ValueError('%s: cellcfg state description never compared on %s' % (model.name, o))


# ------------------------------------------------------------------ one cell, one corner
def characterise_one(model, corner, workroot, dutfile, method=REFERENCE):
    run = Runner(model, corner, os.path.join(workroot, corner, model.name, 'seq'), dutfile, method,
                 Timeline, copy_of, prefix, HOLD_STEP)
    try:
        arcs = arcs_of(model)
        cases = [seqsearch.Case(model, *c) for c in constraint_cases(model)]
        if run.fast:
            # every state a bench starts from (and every state whose leakage is measured) is
            # captured once (rchar/seqrun.py)
            run.capture([b for a in arcs for b in a[4].values()] +
                        [quiet_toggle(model, p) for p in model.true_inputs] + [c.i - 1 for c in cases] +
                        [idx[0] for idx in leak_states(model).values()] + seqasync.capture_steps(model))
            leak = leakage_captured(run, model)
        cmax = cmax_probe(run, model, arcs)
        grids = {o: (slew_index(corner), load_index(cmax[o])) for o in model.outputs}
        at = arc_tables(run, model, arcs, grids)
        caps, energy = hidden(run, model)
        if not run.fast:
            leak = leakage(run, model)
        si = slew_index(corner)
        vio = [si[k] for k in VIO_SLEWS]
        cons = seqsearch.tables(run, run.prefix, cases, vio)
        forcing = seqasync.measure(run, model, grids, vio) if model.seq.asyncs else None
    finally:
        run.close()
    from . import seqlib
    r = dict(cell=model.name, corner=corner, arcs=arcs, cmax=cmax, grids=grids, arc_res=at, caps=caps,
             hidden=energy, leak=leak, vio=vio, constraints=cons, forcing=forcing, seconds=run.session.seconds,
             cpu=run.session.cpu, runs=run.session.runs)
    r['tables'] = seqlib.tables(model, r)
    return r


def characterise(models, corners, workroot, jobs, method=REFERENCE):
    """{(cell, corner): result} of every sequential model, `jobs` sessions at a time, by
    `method` (rchar/seqrun.py: reference, fine or fast)."""
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from .characterise import write_dut
    todo = [(m, c) for c in corners for m in models]
    out, lock, t0, done = {}, threading.Lock(), time.time(), [0]

    def work(mc):
        m, c = mc
        from .spice import slot
        with slot():
            t = time.time()
            r = characterise_one(m, c, workroot, write_dut(m, workroot, c), method)
        with lock:
            done[0] += 1
            out[(m.name, c)] = r
            print('[seq %d/%d] %-28s %-14s %3d transients %6.1f s, CPU %6.1f s  (%s, elapsed %.0f s)' % (
                done[0], len(todo), m.name, c, r['runs'], time.time() - t, r['cpu'], method.name,
                time.time() - t0),
                file=sys.stderr, flush=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for f in [ex.submit(work, mc) for mc in todo]:
            f.result()
    return out
