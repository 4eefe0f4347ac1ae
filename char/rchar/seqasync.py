"""The asynchronous pins of a flip-flop (a reset or set: the model's `$recrem (posedge|negedge
PIN, ...)`, its edge the release; char/cellcfg.py names the pin in the ff group's `clear` or
`preset`): the arc it forces the output by, its recovery and removal against the clock, and the
shortest pulse that forces the output (min_pulse_width).  Everything is read from the walk of
flow/func/sequence.py, which holds the pin released through the data walk and then forces it
against a written value at both clock levels, in both orders against a reference edge.

* arc: the walk's first step where the pin is asserted with the clock at rest and an output
  follows, and its first such step at the clock's other level; the Liberty has one table, so
  each entry is the larger of the two (delay, transition and energy each): the forcing path
  runs through the latch the clock leaves open (rotlay_sc__dfstp_1 tt at slew 1.5 ns: 0.833 ns
  with the clock low, 0.930 ns with it high; dfrtp_1: 0.579 and 0.566 ns).  One output edge:
  `clear` (cell_fall, fall_transition of Q) or `preset` (cell_rise, rise_transition),
  timing_sense from the walk; measured by sequential.arc_tables as the clock arcs are (7 x 7,
  the same grid as the clock arc of that output, its energy the output's internal power);
* recovery (the release before the reference edge: the edge must still capture) and removal
  (the release after it: the edge must be ignored) are searched as setup and hold are
  (seqsearch, the same criterion: 10 % pushout of an output that moves, 10 % of VDD for one that
  must not), over (clock slew, pin slew), the walk's pair where the captured value differs from
  the forced one (with D equal to it neither order could fail);
* min_pulse_width: the walk's pulses (asserted, released next) with the clock at rest and at
  its other level; the offset is the pulse's width between its two 50 % points, both edges of
  the table's slew (a pulse narrower than its ramp is a triangle that turns before the rail, one
  that does not reach 50 % is a dip); the output must be forced as by a long pulse (10 %
  pushout) and stay there after the release.  Per slew the wider of the two clock levels.
"""
import math

from . import liberty, seqsearch
from .bench import Copy, ramp_time
from .boolexpr import evaluate, names
from .cellmodel import cellcfg, function_of


def _desc(model):
    return cellcfg.SEQUENTIAL[function_of(model.name)]


def pins(model):
    """[(pin, released level, 'clear'|'preset', forced IQ)] of the model's asynchronous pins;
    each must be the ff group's clear or preset (char/cellcfg.py)."""
    asyncs = getattr(model.seq, 'asyncs', ())
    if not asyncs:
        return []
    group, attrs = _desc(model)['group']
    res = []
    for p, off in asyncs:
        kind = [k for k in ('clear', 'preset') if k in attrs and p in names(attrs[k])]
        if group != liberty.FF_GROUP or len(kind) != 1 or evaluate(attrs[kind[0]], {p: 1 - off}) != 1 \
                or evaluate(attrs[kind[0]], {p: off}) != 0:
            raise ValueError('%s: asynchronous pin %s (released at %d) is not the ff group\'s clear or preset in '
                             'char/cellcfg.py' % (model.name, p, off))
        res.append((p, off, kind[0], 0 if kind[0] == 'clear' else 1))
    return res


def _steps(model, pin, level):
    """Walk steps i where only `pin` changes, to `level`, with known outputs on both sides."""
    from .sequential import changed_input, known
    w = model.seq.walk
    return [i for i in range(1, len(w)) if changed_input(model, w[i - 1][0], w[i][0]) == pin and
            w[i][0][pin] == level and known(w[i - 1][1]) and known(w[i][1])]


def arcs(model, level):
    """[(pin, out, 'clear'|'preset', sense, {out_rise: base step})] with the clock at `level`,
    the form of sequential.arcs_of with the one output edge the pin forces."""
    ck = model.seq.clock
    w = model.seq.walk
    res = []
    for p, off, kind, _ in pins(model):
        for o in model.outputs:
            moves = [i for i in _steps(model, p, 1 - off) if w[i - 1][1][o] != w[i][1][o]]
            if not moves:
                raise ValueError('%s: the walk never forces %s by %s' % (model.name, o, p))
            at = [i for i in moves if w[i][0][ck] == level]
            if not at:
                raise ValueError('%s: the walk never forces %s by %s with %s at %d' % (model.name, o, p, ck, level))
            i = at[0]
            sense = 'positive_unate' if w[i][0][p] == int(w[i][1][o]) else 'negative_unate'
            res.append((p, o, kind, sense, {w[i][1][o] == '1': i - 1}))
    return res


def cases(model):
    """[(pin, 'recovery'|'removal', Case)]: recovery a setup-like case (the release, then the
    reference edge), removal a hold-like one (the edge, then the release), each at the walk's
    first pair whose edge would capture a value other than the forced one."""
    from .sequential import changed_input
    ck, on = model.seq.clock, (1 if model.seq.edge == 'posedge' else 0)
    w = model.seq.walk
    res = []
    for p, off, _, forced in pins(model):
        nxt = _desc(model)['group'][1]['next_state']
        rel = set(_steps(model, p, off))
        found = {}
        for i in range(2, len(w) - 1):
            if changed_input(model, w[i][0], w[i + 1][0]) is None:
                continue
            if i in rel and changed_input(model, w[i][0], w[i + 1][0]) == ck and w[i + 1][0][ck] == on:
                what, edge_state = 'recovery', w[i + 1][0]
            elif i + 1 in rel and changed_input(model, w[i - 1][0], w[i][0]) == ck and w[i][0][ck] == on:
                what, edge_state = 'removal', w[i][0]
            else:
                continue
            if what not in found and evaluate(nxt, edge_state) != forced:
                found[what] = seqsearch.Case(model, p, 'setup' if what == 'recovery' else 'hold', off, i)
        for what in ('recovery', 'removal'):
            if what not in found:
                raise ValueError('%s: the walk has no %s case for %s' % (model.name, what, p))
            res.append((p, what, found[what]))
    return res


class PulseCase(seqsearch.Case):
    """A pulse of the asynchronous pin from walk step i (asserted, the output forced) to i + 1
    (released): seqsearch's 'setup' geometry with both events on the pin (the assertion the
    first, the release the second); its own bench."""

    def __init__(self, model, pin, off, i):
        seqsearch.Case.__init__(self, model, pin, 'setup', 1 - off, i)
        self.off = off

    def bench(self, run, prefix, case, sc, sd, x):
        return pulse_bench(run, prefix, case, sc, sd, x)


def pulse_bench(run, prefix, case, sc, sd, x):
    """Copy and event times of a pulse of width x (ns, 50 % to 50 %), both edges ramps of slew
    sd (sc, the clock's slew, does not enter): (copy, t of the assertion's 50 %, t of the
    release's 50 %, tend, span); the same contract as seqsearch.bench."""
    m = case.m
    tl, tb = prefix(m, case.i - 1, run.ts)
    r = ramp_time(sd)
    span = 1.0 * run.ts + 2 * r
    ta = tb + 0.02                    # the assertion's ramp starts after the state is reached
    td = ta + r / 2
    p, off, on = case.pin, case.off, 1 - case.off
    if x > r:                         # full swing: the release's ramp starts at its 50 % - r/2
        pts = [(ta, off), (ta + r, on), (td + x - r / 2, on), (td + x + r / 2, off)]
    else:                             # a triangle turning at depth (1 - x/r)/2 of the swing
        depth = min(1.0, max(0.0, (1 - x / r) / 2))
        turn = off + (on - off) * (1 - depth)
        pts = [(ta, off), (ta + r * (1 - depth), turn), (ta + 2 * r * (1 - depth), off)] if depth < 1 else []
    tl.waves[p] = tl.waves[p] + pts
    c = Copy()
    c.waves = tl.waves
    c.loads = {o: 0.005 for o in m.outputs}
    tc = td + x
    tend = max(td, tc) + 1.2 * r + seqsearch.WINDOW * run.ts
    return c, td, tc, tend, span


def pulse_cases(model):
    """{pin: [PulseCase]}: the walk's pulses that force an output, one with the clock at rest
    and one at its other level."""
    ck = model.seq.clock
    w = model.seq.walk
    res = {}
    for p, off, _, _ in pins(model):
        rel = set(_steps(model, p, off))
        by_level = {}
        for i in _steps(model, p, 1 - off):
            if i + 1 in rel and w[i - 1][1] != w[i][1]:
                by_level.setdefault(w[i][0][ck], PulseCase(model, p, off, i))
        if set(by_level) != {0, 1}:
            raise ValueError('%s: the walk has no forcing pulse of %s at both clock levels' % (model.name, p))
        res[p] = [by_level[0], by_level[1]]
    return res


def capture_steps(model):
    """The walk steps whose states these benches start from (rchar/seqrun.py captures them)."""
    return [b for lvl in (0, 1) for a in arcs(model, lvl) for b in a[4].values()] + \
        [c.i - 1 for _, _, c in cases(model)] + \
        [c.i - 1 for cs in pulse_cases(model).values() for c in cs]


def pulse_tables(run, prefix, model, slews):
    """{pin: [min pulse width (ns) per slew]}: per slew the wider of the clock levels' pulses,
    each the smallest passing width (seqsearch.search_fast / search, resolution RES)."""
    res = {}
    fast = getattr(run, 'fast', False)
    for p, cs in sorted(pulse_cases(model).items()):
        widths = []
        for k, s in enumerate(slews):
            best = -math.inf
            for c in cs:
                guess = widths[-1] if widths else None
                if fast:
                    x, _ = seqsearch.search_fast(run, prefix, c, s, s, guess, None, None)
                else:
                    x = seqsearch.search(run, prefix, c, s, s, guess)
                best = max(best, x)
            widths.append(best)
        res[p] = widths
    return res


def measure(run, model, grids, vio):
    """Arc tables, recovery/removal tables and pulse widths of the asynchronous pins:
    {'arcs': [...], 'arc_res': {...}, 'constraints': {(pin, 'recovery'|'removal'): 3x3},
    'pulse': {pin: [3]}}."""
    from .sequential import arc_tables
    rest = 0 if model.seq.edge == 'posedge' else 1
    a, other = arcs(model, rest), arcs(model, 1 - rest)
    res, res1 = arc_tables(run, model, a, grids), arc_tables(run, model, other, grids)
    for k, v in res.items():
        res[k] = dict(v, **{f: max(v[f], res1[k][f]) for f in ('delay', 'tran', 'energy')})
    cs = cases(model)
    tabs = seqsearch.tables(run, run.prefix, [c for _, _, c in cs], vio)
    return dict(arcs=a, arc_res=res,
                constraints={(p, what): tabs[(p, c.kind, c.rise)] for p, what, c in cs},
                pulse=pulse_tables(run, run.prefix, model, vio))
