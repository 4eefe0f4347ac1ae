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
    # both edges start after the state is reached: the first 50 % point t1 is the later of
    # (first ramp's start, second ramp's start - |x|) + half the first ramp.  (It read
    # (first - second) / 2 here until a slow clock after a fast data edge was seen to start
    # its ramp up to 1.2 ns before the state was reached, inside the prefix and before the
    # clock's last prefix edge: dff_1 tt setup_rising rise_constraint[2][0] came out 0.163
    # where the cell passes from 0.0 ns on.)
    first, second = (rd, rc) if (case.kind == 'setup') == (x >= 0) else (rc, rd)
    t1 = tb + 0.02 + first / 2 + max(0.0, (second - first) / 2 - abs(x))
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


def _bench(case):
    """The case's own bench (a pulse of one pin: rchar/seqasync.py) or the data/clock pair's."""
    return getattr(case, 'bench', None) or bench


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
            tx = getattr(run, 'cross', _cross)(t, v, 0.5 * vdd, bool(want), ref - 0.5, tend)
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
        c, td, tc, tend, _ = _bench(case)(run, prefix, case, sc, sd, x)
        _, raw = run.run(c, tend, STEP * run.ts, span=tend - min(td, tc))
        return margin(run, case, raw, td, tc, tend, nominal)[0]
    _, _, _, _, span = _bench(case)(run, prefix, case, sc, sd, 0.0)
    c, td, tc, tend, _ = _bench(case)(run, prefix, case, sc, sd, span)
    _, raw = run.run(c, tend, STEP * run.ts, span=tend - min(td, tc))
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


AIM = 0.45            # x RES: the fast search places its next offset this far beyond its estimate
                      # of the threshold, on the side whose bracket end is still far


def search_fast(run, prefix, case, sc, sd, guess=None, slope=None, scale=0.0):
    """As search(), with fewer transients (the fast method): the same criterion, range and
    resolution, the same answer (the passing side of a bracket no wider than RES x tscale).
    Near the threshold the margin is smooth on the passing side and falls off a cliff on the
    failing one (no capture: no crossing), so the threshold is estimated by extrapolating
    the two passing offsets nearest to it to a zero margin (regula falsi on the bracket
    while there is one, bisection while a side has no crossing), and
    * the first offset is the guess (the neighbours' trend, guess_of); if it passes and the
      passing side's slope is known (`slope`, the last point's), the second is placed AIM x
      RES below the threshold it predicts; otherwise one step (`scale`, ns: how far off
      the guess may be; None: unknown, search()'s first step) toward the threshold,
      widening 4x per step until both sides are seen;
    * each next offset AIM x RES beyond the estimate, on the side of the bracket end that
      is still far: a good estimate closes the bracket in one run, where aiming at the
      estimate itself moves only one end of it; after three moves of one end, bisection.
    Returns (offset, slope of the margin on the passing side or None)."""
    res = RES * run.ts

    def evaluate(x):
        run.evaluations = getattr(run, 'evaluations', 0) + 1
        c, td, tc, tend, _ = _bench(case)(run, prefix, case, sc, sd, x)
        _, raw = run.run(c, tend, STEP * run.ts, span=tend - min(td, tc))
        return margin(run, case, raw, td, tc, tend, nominal)[0]
    _, _, _, _, span = _bench(case)(run, prefix, case, sc, sd, 0.0)
    c, td, tc, tend, _ = _bench(case)(run, prefix, case, sc, sd, span)
    _, raw = run.run(c, tend, STEP * run.ts, span=tend - min(td, tc))
    mspan, nominal = margin(run, case, raw, td, tc, tend, None)
    if mspan == math.inf or mspan > 0:
        raise RuntimeError('%s %s: %s %s %s: with the data long settled the outputs do not do what the model says'
                           % (case.m.name, run.corner, case.kind, case.pin, 'rise' if case.rise else 'fall'))
    if case.moving:
        mspan = max(mspan, 1.0 - PUSHOUT)
    pts = {span: mspan}                       # offset -> margin (<= 0 passes)

    def bracket():
        lo = max([x for x, m in pts.items() if m > 0], default=None)
        hi = min(x for x, m in pts.items() if m <= 0)
        return lo, hi

    def pass_slope():
        ps = sorted((x, m) for x, m in pts.items() if m <= 0 and x < span)[:2]
        if len(ps) == 2 and ps[1][1] < ps[0][1]:
            return (ps[1][1] - ps[0][1]) / (ps[1][0] - ps[0][0])
        return None
    x = min(max(guess if guess is not None else -span, -span), span)
    if x not in pts:
        pts[x] = evaluate(x)
    if pts[x] <= 0 and x <= -span:
        return -span, None                    # passes over the whole range: its end
    m0 = pts[x]
    if guess is not None:
        d = (0.005 * run.ts + 0.05 * abs(x)) if scale is None else max(2 * AIM * res, scale)
        if m0 <= 0 and slope is not None and slope < 0:
            x1 = x - m0 / slope - AIM * res   # just below the threshold the slope predicts
            x1 = max(x1, x - 32 * res)
        else:
            x1 = x + (d if m0 > 0 else -d)
        step = max(abs(x1 - x), res)
        while True:                           # widen until both sides are seen
            x1 = min(max(x1, -span), span)
            if x1 not in pts:
                pts[x1] = evaluate(x1)
            lo, hi = bracket()
            if lo is not None and (pts[x1] <= 0) != (m0 <= 0):
                break
            if lo is None and x1 <= -span:
                return -span, None
            if lo is not None and hi - lo <= res:
                break
            step *= 4
            x1 = x1 - step if m0 <= 0 else x1 + step
    side = 0                                  # +n: hi moved n times in a row, -n: lo
    for _ in range(ROUNDS):
        lo, hi = bracket()
        if hi - lo <= res:
            return hi, pass_slope()
        mlo, mhi = pts[lo], pts[hi]
        r, k = None, pass_slope()
        if abs(side) < 3:
            if k is not None:
                r = hi - mhi / k                  # the passing side extrapolated to zero
            if (r is None or not lo < r < hi) and math.isfinite(mlo) and hi < span:
                r = hi - mhi * (hi - lo) / (mhi - mlo)   # regula falsi
        if r is None or not lo < r < hi:
            r = 0.5 * (lo + hi)
        if hi - r <= (1 - AIM) * res:
            x = r - AIM * res                 # hi is close: close the bracket from below
        else:
            x = r + AIM * res                 # otherwise bring hi down to just above r
        x = min(max(x, lo + 0.05 * (hi - lo)), hi - 0.05 * (hi - lo))
        pts[x] = evaluate(x)
        if pts[x] <= 0:
            side = side + 1 if side > 0 else 1
        else:
            side = side - 1 if side < 0 else -1
    raise RuntimeError('%s %s: %s search for %s did not converge' % (case.m.name, run.corner, case.kind, case.pin))


def guess_of(vals, a, b, slews, template):
    """(guess, scale) for point (a, b) of a table from its solved points: the plane through the
    neighbours (scale 0); along the first row or column the step of a related table
    (template, see tables()) or the last step scaled by the slews' spacing (scale: a quarter
    of the step); else the nearest value (scale None: unknown)."""
    left = vals[a][b - 1] if b else None
    up = vals[a - 1][b] if a else None
    if left is not None and up is not None:
        return left + up - vals[a - 1][b - 1], 0.0
    if left is None and up is None:
        return (template[0][0], None) if template else (None, None)
    # one axis: along the row (b) or the column (a)
    line = [vals[a][k] for k in range(b)] if up is None else [vals[k][b] for k in range(a)]
    k = len(line)
    if template:
        tl = [template[a][j] for j in range(b + 1)] if up is None else [template[j][b] for j in range(a + 1)]
        d = tl[k] - tl[k - 1]
    elif k >= 2:
        d = (line[-1] - line[-2]) * (slews[k] - slews[k - 1]) / (slews[k - 1] - slews[k - 2])
    else:
        return line[-1], None
    return line[-1] + d, 0.25 * abs(d)


def tables(run, prefix, cases, slews):
    """{(pin, kind, rise): 3x3 values (ns)} over (clock slew index_1, data slew index_2);
    search_fast when the run is the fast method's (run.fast), search otherwise."""
    res = {}
    fast = getattr(run, 'fast', False)
    solved = {}
    for case in cases:
        # a related table's shape: the other constraint of the same data edge, negated (setup
        # + hold, the sampling window, changes little over the slews: dff_1 tt, hold_fall's
        # first column steps +0.145, +0.060 where -setup_fall's step +0.147, +0.066), else the
        # same constraint of the other data edge
        other = solved.get(('hold' if case.kind == 'setup' else 'setup', case.rise))
        template = [[-v for v in row] for row in other] if other else solved.get((case.kind, 1 - case.rise))
        vals = [[None] * len(slews) for _ in slews]
        slope = None
        for a, sc in enumerate(slews):
            for b, sd in enumerate(slews):
                if fast:
                    guess, scale = guess_of(vals, a, b, slews, template)
                    vals[a][b], s = search_fast(run, prefix, case, sc, sd, guess, slope, scale)
                    slope = s if s is not None else slope
                    continue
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
        solved[(case.kind, case.rise)] = vals
        res[(case.pin, case.kind, case.rise)] = vals
    return res
