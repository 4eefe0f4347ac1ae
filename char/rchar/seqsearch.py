"""Setup and hold of a sequential cell: the offset search (see sequential.py for the
criterion).  One case = (constrained pin, setup|hold, data rising|falling, walk step);
one point = (clock slew, data slew) of the 3 x 3 table."""
import math

import numpy as np

from .bench import Copy, ramp_time, _cross
from .corners import CORNERS

PUSHOUT = 1.10
GLITCH = 0.10
RES = 0.002           # ns x tscale
ROUNDS = 24
WINDOW = 1.5          # ns x tscale after the later event (plus 1.2 x its ramp)
STEP = 0.015          # ns x tscale: largest time step of a search transient


class Case:
    def __init__(self, model, pin, kind, rise, i):
        self.m, self.pin, self.kind, self.rise, self.i = model, pin, kind, rise, i
        w = model.seq.walk
        self.before, self.after = w[i - 1][1], w[i + 1][1]
        # the event that moves each output: the first of the pair (setup: data, hold: clock)
        # where the output already changes at step i, the second otherwise
        self.moving = {o: (w[i][1][o] != self.before[o]) for o in model.outputs if self.after[o] != self.before[o]}


def bench(run, prefix, case, sc, sd, x):
    """Copy and event times for offset x (setup: clock 50 % - data 50 %; hold: data - clock)."""
    m = case.m
    w = m.seq.walk
    tl, tb = prefix(m, case.i - 1, run.ts)
    rc, rd = ramp_time(sc), ramp_time(sd)
    span = 1.0 * run.ts + rc + rd        # the search range is [-span, span]
    # the first of the two edges starts just after the state is reached
    first, second = (rd, rc) if (case.kind == 'setup') == (x >= 0) else (rc, rd)
    t1 = tb + 0.02 + first / 2 + max(0.0, (first - second) / 2 - abs(x))
    ck = m.seq.clock
    if case.kind == 'setup':
        td, tc = (t1, t1 + x) if x >= 0 else (t1 - x, t1)
    else:
        tc, td = (t1, t1 + x) if x >= 0 else (t1 - x, t1)
    tl.change(td - rd / 2, case.pin, case.rise, rd)
    tl.change(tc - rc / 2, ck, w[case.i + (1 if case.kind == 'setup' else 0)][0][ck], rc)
    c = Copy()
    c.waves = tl.waves
    c.loads = {o: 0.005 for o in m.outputs}
    tend = max(td, tc) + 1.2 * max(rc, rd) + WINDOW * run.ts
    return c, td, tc, tend, span


def margin(run, case, raw, td, tc, tend, nominal):
    """(margin, delays): margin <= 0 passes; +inf when an output ends at the wrong level
    or never crosses.  delays: {out: delay from its moving event} for the nominal run."""
    vdd = run.vdd
    t = raw['time'] * 1e9
    t0 = min(td, tc) - 0.01
    worst, delays = -math.inf, {}
    for o in case.m.outputs:
        v = raw['v(n0_%s)' % o.lower()]
        want = int(case.after[o])
        vend = float(np.interp(tend, t, v)) / vdd
        if abs(vend - want) > GLITCH:
            return math.inf, {}
        if o in case.moving:
            ref = td if (case.moving[o] == (case.kind == 'setup')) else tc
            tx = _cross(t, v, 0.5 * vdd, bool(want), ref - 0.5, tend)
            if tx is None:
                return math.inf, {}
            delays[o] = tx - ref
            if nominal is not None:
                worst = max(worst, delays[o] / nominal[o] - PUSHOUT)
        else:
            lvl = int(case.before[o])
            sel = (t >= t0) & (t <= tend)
            dev = float(np.max(np.abs(v[sel] / vdd - lvl))) if sel.any() else 1.0
            worst = max(worst, dev - GLITCH)
    return worst, delays


def search(run, prefix, case, sc, sd, guess=None):
    """The smallest passing offset (ns) of one point; guess: a nearby point's result."""
    def evaluate(x, nominal):
        run.evaluations = getattr(run, 'evaluations', 0) + 1
        c, td, tc, tend, _ = bench(run, prefix, case, sc, sd, x)
        _, raw = run.run(c, tend, STEP * run.ts)
        return margin(run, case, raw, td, tc, tend, nominal)[0]
    _, _, _, _, span = bench(run, prefix, case, sc, sd, 0.0)
    c, td, tc, tend, _ = bench(run, prefix, case, sc, sd, span)
    _, raw = run.run(c, tend, STEP * run.ts)
    mhi, nominal = margin(run, case, raw, td, tc, tend, None)
    if mhi == math.inf or mhi > 0:
        raise RuntimeError('%s %s: %s %s %s: with the data long settled the outputs do not do what the model says'
                           % (case.m.name, run.corner, case.kind, case.pin, 'rise' if case.rise else 'fall'))
    if case.moving:
        mhi = max(mhi, 1.0 - PUSHOUT)
    lo, hi, mlo = -span, span, None
    if guess is None:
        mlo = evaluate(lo, nominal)
        if mlo <= 0:
            return lo                     # passes over the whole range: its end
    else:
        # bracket around the guess (the neighbours' trend), widening 4x per step
        step = 0.005 * run.ts + 0.05 * abs(guess)
        x = min(max(guess, -span), span)
        mx = evaluate(x, nominal)
        down = mx <= 0
        while True:
            if down:
                hi, mhi = x, mx
                if x <= -span:
                    return x
                x = max(-span, x - step)
            else:
                lo, mlo = x, mx
                x = min(span, x + step)
            step *= 4
            mx = evaluate(x, nominal) if x < span else mhi
            if (mx <= 0) != down:
                if down:
                    lo, mlo = x, mx
                else:
                    hi, mhi = x, mx
                break
    side = 0
    for _ in range(ROUNDS):
        if hi - lo <= RES * run.ts:
            return hi
        if math.isfinite(mlo) and mhi <= 0 < mlo:
            x = hi - mhi * (hi - lo) / (mhi - mlo)          # regula falsi
            x = min(max(x, lo + 0.05 * (hi - lo)), hi - 0.05 * (hi - lo))
        else:
            x = 0.5 * (lo + hi)
        mx = evaluate(x, nominal)
        if mx <= 0:
            hi, mhi = x, mx
            if side == 1 and math.isfinite(mlo):
                mlo /= 2                                    # Illinois: the kept side's weight
            side = 1
        else:
            lo, mlo = x, mx
            if side == -1:
                mhi /= 2
            side = -1
    raise RuntimeError('%s %s: %s search for %s did not converge' % (case.m.name, run.corner, case.kind, case.pin))


def tables(run, prefix, cases, slews):
    """{(pin, kind, rise): 3x3 values (ns)} over (clock slew index_1, data slew index_2)."""
    res = {}
    for case in cases:
        vals = [[None] * len(slews) for _ in slews]
        for a, sc in enumerate(slews):
            for b, sd in enumerate(slews):
                # guess: the plane through the solved neighbours (or the nearest one)
                left = vals[a][b - 1] if b else None
                up = vals[a - 1][b] if a else None
                if left is not None and up is not None:
                    guess = left + up - vals[a - 1][b - 1]
                elif b >= 2:
                    guess = 2 * left - vals[a][b - 2]
                else:
                    guess = left if left is not None else up
                vals[a][b] = search(run, prefix, case, sc, sd, guess)
        res[(case.pin, case.kind, case.rise)] = vals
    return res
