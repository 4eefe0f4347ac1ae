"""The fast method's benches (method.FAST): one transient per input edge.

A table point of the reference bench holds two input edges in one transient, each in a
window sized in advance and stepped finely all through.  Here every edge of every copy
becomes a run of its own:

* it starts from the DC operating point before the edge (the levels the reference
  reached at the end of the previous window, without its residue), the input ramp
  beginning 4 steps in;
* it stops (`stop when`) as soon as every output that switches is within
  method.STOP_TOL of its rail after the input ramp -- a point no longer pays for a
  flat tail, and no window has to be guessed (the limit, method.LIMIT_STRETCH reference
  windows, only guards a run that never settles; such a point fails and is re-run
  with a longer limit);
* a three-state output is preset (the reference's `.ic`) by a conductance to the
  preset level that is released during the first 0.1 ps, and pulled (three-state
  disable) by the same 10 kOhm and held by bench.HOLD_C, so that one netlist serves
  every run of a cell;
* energies subtract the leakage of the DC state before the edge (the supply current at
  t = 0) up to the input's 50 % point and of the state after it (the supply current at
  t = 0 of the run of the opposite edge) from there on, instead of one current sample
  at the window's end times the window (with trapezoidal integration that sample rings
  from point to point and made the reference's fall_power tables rough);
* leakage is the DC operating point (`op`), not a 2 ns transient.
The step rule is the reference's (bench.estimate), so that the two differ only in how
the transients are laid out.
"""
import numpy as np

from . import bench
from .bench import _cross, _integ, CAP_LOAD, PULL_R, DIS_FRACTION, Copy, Point
from .corners import CORNERS
from .method import STOP_TOL, LIMIT_STRETCH

PRESET_G = 1.0        # S, the preset conductance while it holds (t = 0)
PRESET_RELEASE = 1e-4  # ns, released linearly over this time
OFF_R = 1e15          # ohm, the pull resistor of a run without pull
INPUT_DONE = 1e-3     # of VDD: the switching input is at its rail (the last 0.1 % of the ramp)
LIMIT_GUARD = 0.999   # a stop rule holds only before this fraction of the run's limit: a pause
                      # requested at a run's very last point would stop the next run at t = 0
DIS_QUIET = 0.005     # a disable run ends once the pin current is below this x VDD / PULL_R
QUIET_CURRENT = 50e-9  # A above the leakage: the supply has settled (50 nA x a 70 ps tail = 6 aJ)
# The supply current as the stop rule sees it: a copy (F source) low-pass filtered by QUIET_R
# and a capacitor (QUIET_TAU maximum steps).  Trapezoidal integration leaves stiff modes
# ringing in the current samples, alternating in sign from step to step with no charge
# (buf_1, 0.13 pF: +-1.4 uA for 30 ns); the filter does not see them.  Its charge is far
# below ngspice's chgtol, so it never limits the time step.
QUIET_R = 0.01
QUIET_TAU = 3
# Time steps: ngspice's own truncation-error control, voltage-based (`newtrunc`) and made
# strict (trtol 0.03 instead of 7; 0.02 costs 20 % more for little, 0.1 misses delays by
# 7 %: judged against a 10x finer fixed step, `make -C char bench`), the maximum step only
# a guard of 1/LTE_STEPS of the reference window.  The reference forces 1/12 of the
# expected output edge all through.
LTE_OPTIONS = '.option newtrunc trtol=0.03 klu'   # KLU: 15-20 % less factoring than Sparse 1.3
LTE_STEPS = 20
# ... and, where the input ramp is longer than the expected output edge (bench.estimate:
# 12 reference steps), at most this many reference steps: there the window's guard alone let
# 1.2 ns steps through, and the cubic through points that far apart put a 0.6 ns output edge
# 4 ps early (rotlay_sd__einvp_1 TE->Z at ss, the slowest slew, 0.012 pF, against a 1 ps fixed
# step; at 4 steps 0.5 ps).  Not on the faster ramps: there truncation-error control resolves
# the edge.  A cap of 2 steps on every run cost 28 % more CPU for the bench's cells; 4 steps
# on the slow ramps 19 % more time points, 6 % more CPU.
LTE_REF_STEPS = 4
LTE_SLOW_RAMP = 12   # reference steps: a ramp longer than this is slow
DIS_TRTOL = 0.005      # disable runs: 0.03 moved the crossing by up to 8 ps (ss, slow slew), 0.005 by 0.1 ps
# disable runs: the maximum step (ps, times the corner's time scale), as the re-simulation's
# own bench (check_resim.py); with the guard step alone einvd_1 E->Z at ss, the slowest
# slew, ended 3.7 ps early against a 10x finer fixed step
DIS_MAX_STEP_PS = 1.0
EPS = 1e-9


class Run(Point):
    """One edge of one copy: a Point with one copy, a stop rule and its partner run."""

    def __init__(self, copy, tstop, tmax, stop, after, op=False, preset=None, step=None):
        Point.__init__(self, [copy], tstop, tmax)
        self.step = step or tmax  # ns: the reference's step (first step, lead-in, stop filter)
        self.stop = stop          # [(node, '>'|'<', volts)], all must hold
        self.after = after        # ns: the stop rule applies after this time
        self.op = op              # a DC operating point, not a transient
        self.preset = preset or {}  # out -> level01 held at t = 0
        self.partner = None       # index (in the deck) of the run of the opposite edge
        self.mid = after          # ns: the input's 50 % point (set by split)


def _level_at(w, t):
    if isinstance(w, int):
        return w
    lvl = w[0][1]
    for tt, v in w:
        if tt <= t + EPS:
            lvl = v
    return lvl


def _edge_wave(w, ta, tb, t0, ramp):
    """The part of wave w in the edge window [ta, tb): its level before ta and, if it
    switches in the window, one ramp at t0 (rebased)."""
    if isinstance(w, int):
        return w
    before = _level_at(w, ta - EPS)
    after = _level_at(w, tb - EPS)
    if before == after:
        return int(before)
    if t0 <= 0:
        return [(0.0, before), (ramp, after)]
    return [(0.0, before), (t0, before), (t0 + ramp, after)]


def split(point, model, corner, i_quiet=QUIET_CURRENT, lte=True):
    """The runs of a reference Point (bench.Point with W and ramp): one per copy and edge
    that measures something; pairs of one copy are partners.  i_quiet (A): an edge whose
    energy is measured also waits until the supply current is below it (the cell's
    largest leakage plus QUIET_CURRENT): internal nodes may still draw current after the
    output has settled (mux2: 0.26 fC after Y is within 0.1 %)."""
    vdd = CORNERS[corner]['vdd']
    runs = []
    for c in point.copies:
        if any(m['type'] == 'leak' for m in c.meas):
            n = Copy()
            n.waves = dict(c.waves)
            n.loads = dict(c.loads)
            n.meas = [dict(m, t0=0.0, t1=0.0) for m in c.meas]
            runs.append(Run(n, 0.0, point.tmax, [], 0.0, op=True))
            continue
        W, r = point.W, point.ramp
        t0 = 0.0   # the ramp starts at once: the state before it is the DC operating point
        mine = []
        for e in (0, 1):
            ta = bench.T0 + e * W
            tb = ta + W
            meas = [m for m in c.meas if m['t0'] >= ta - EPS and m['t1'] <= tb + EPS]
            if not meas:
                mine.append(None)
                continue
            n = Copy()
            n.waves = {p: _edge_wave(w, ta, tb, t0, r) for p, w in c.waves.items()}
            n.drive_out = {p: _edge_wave(w, ta, tb, t0, r) for p, w in c.drive_out.items()}
            n.loads = dict(c.loads)
            n.pull = dict(c.pull)
            stop = []
            fixed = False
            for m in meas:
                if m['type'] == 'edge':
                    for out, rise in [(m['out'], m['out_rise'])] + m.get('others', []):
                        node = 'v(n0_%s)' % out.lower()
                        stop.append((node, '>', vdd * (1 - STOP_TOL)) if rise else (node, '<', vdd * STOP_TOL))
                    if m.get('energy', True):
                        q = i_quiet * QUIET_R
                        stop += [('v(iq0)', '<', q), ('v(iq0)', '>', -q)]
                elif m['type'] == 'disable':
                    # the delay ends when the pin current has last fallen below 10 % of its
                    # value before the edge, the pin held (rchar/bench.py): the run waits for
                    # the pin current to fall below 0.5 % of VDD / PULL_R (the held output does
                    # not move), as the stop rule sees it: |i| low-pass filtered, because the
                    # current itself can pass through zero and turn back (einvp_1: from -28 to
                    # +18 uA in 0.5 ps as the enable ramp ends), which stopped the run there
                    q = DIS_QUIET * vdd / PULL_R * QUIET_R
                    stop.append(('v(da0_%s)' % m['out'].lower(), '<', q))
                else:
                    fixed = True    # energy/charge windows: the reference's own window
            if fixed:
                # hidden power and input charge: the reference's window, no stop (a supply
                # current that passes through zero would end a run whose output never moves)
                stop = []
            limit = t0 + (W if fixed else getattr(point, 'limit', LIMIT_STRETCH) * W)
            n.meas = [dict(m, t0=0.0, t1=limit) for m in meas]
            if stop:
                # after the input ramp: the switching input at its final rail (a `time >`
                # clause is refused by ngspice after a paused run, "breakpoint in the past")
                pin = [p for p, w in sorted(n.waves.items()) if not isinstance(w, int)][0]
                lvl = n.waves[pin][-1][1]
                stop.append(('v(n0_%s)' % pin.lower(), '>' if lvl else '<',
                             vdd * (1 - INPUT_DONE) if lvl else vdd * INPUT_DONE))
            guard = W / LTE_STEPS
            if r > LTE_SLOW_RAMP * point.tmax:
                guard = min(guard, LTE_REF_STEPS * point.tmax)
            run = Run(n, limit, guard if lte else point.tmax, sorted(set(stop)), t0 + r,
                      preset=dict(c.ic) if e == 0 else None, step=point.tmax)
            run.disable = any(m['type'] == 'disable' for m in meas)
            if lte and run.disable:
                run.tmax = min(run.tmax, DIS_MAX_STEP_PS * 1e-3 * CORNERS[corner]['tscale'])
            run.mid = t0 + 0.5 * r
            mine.append(len(runs))
            runs.append(run)
        if mine[0] is not None and mine[1] is not None:
            runs[mine[0]].partner = mine[1]
            runs[mine[1]].partner = mine[0]
    return runs


# ------------------------------------------------------------------ deck
def deck_text(model, corner, runs, models_line, dutfile, lte=True):
    """One DUT copy; every run alters its sources, loads and fixtures, then runs."""
    cn = CORNERS[corner]
    vdd = cn['vdd']
    tri = sorted({o for r in runs for o in list(r.copies[0].pull) + list(r.preset)})
    drive = sorted({o for r in runs for c in r.copies for o in c.drive_out})
    L = ['* rchar fast bench: %s %s, %d runs' % (model.name, corner, len(runs)),
         models_line, '.include "%s"' % dutfile, '.temp %g' % cn['temp'],
         '.option nomod nopage'] + ([LTE_OPTIONS] if lte else []) + [
         'Vp0 vp0 0 %g' % vdd]
    saves = ['time', 'i(vp0)']
    conn = []
    for p in model.ports:
        if p in ('VPWR', 'VPB', 'KAPWR'):
            conn.append('vp0')
        elif p in ('VGND', 'VNB'):
            conn.append('0')
        else:
            conn.append('n0_%s' % p.lower())
    L.append('X0 %s %s' % (' '.join(conn), model.dutname))
    L.append('Vlim0 lim0 0 PWL(0 0)')
    saves.append('v(lim0)')
    L.append('Fq0 0 iq0 vp0 1')
    L.append('Rq0 iq0 0 %g' % QUIET_R)
    L.append('Cq0 iq0 0 1f')
    saves.append('v(iq0)')
    alters = []   # (kind, name, key) what a run sets
    for p in model.inputs + model.inouts:
        node, src = 'n0_%s' % p.lower(), 'vi0_%s' % p.lower()
        L.append('%s %s 0 PWL(0 0)' % (src, node))
        saves += ['v(%s)' % node, 'i(%s)' % src]
        alters.append(('wave', src, p))
    for o in model.outputs:
        node = 'n0_%s' % o.lower()
        saves.append('v(%s)' % node)
        if o in drive:
            src = 'vi0_%s' % o.lower()
            L.append('%s %s 0 PWL(0 0)' % (src, node))
            saves.append('i(%s)' % src)
            alters.append(('drive', src, o))
            continue
        ld = node
        if o in tri:
            ld = node + 'x'
            L.append('Vs0_%s %s %s 0' % (o.lower(), node, ld))
            L.append('Rp0_%s %s pu0_%s %g' % (o.lower(), ld, o.lower(), OFF_R))
            L.append('Vpu0_%s pu0_%s 0 0' % (o.lower(), o.lower()))
            L.append('Bpr0_%s %s 0 I = v(gpr0_%s) * (v(%s) - v(lpr0_%s))' % (
                o.lower(), ld, o.lower(), ld, o.lower()))
            L.append('Vgpr0_%s gpr0_%s 0 PWL(0 0)' % (o.lower(), o.lower()))
            L.append('Vlpr0_%s lpr0_%s 0 0' % (o.lower(), o.lower()))
            # |i| of the pin, filtered as the supply current is (the stop rule of a disable run)
            L.append('Bda0_%s 0 da0_%s I = abs(i(vs0_%s))' % (o.lower(), o.lower(), o.lower()))
            L.append('Rda0_%s da0_%s 0 %g' % (o.lower(), o.lower(), QUIET_R))
            L.append('Cda0_%s da0_%s 0 1f' % (o.lower(), o.lower()))
            saves.append('v(da0_%s)' % o.lower())
            saves.append('i(vs0_%s)' % o.lower())
            alters.append(('tri', o.lower(), o))
        L.append('Cl0_%s %s 0 0.0005p' % (o.lower(), ld))
        alters.append(('load', 'cl0_%s' % o.lower(), o))
    L.append('.save %s' % ' '.join(_save_name(s) for s in saves[1:]))
    L.append('.control')
    # ngspice starts a second OpenMP thread for the device models, whatever OMP_NUM_THREADS
    # says: with cells this small the two only wait on each other (20 % of the wall time)
    L.append('set num_threads=1')
    for n, run in enumerate(runs):
        c = run.copies[0]
        cq = QUIET_TAU * run.step * 1e-9 / QUIET_R     # the stop rule's filters
        L.append('alter cq0 %.6g' % cq)
        for o in tri:
            L.append('alter cda0_%s %.6g' % (o.lower(), cq))
        for kind, name, p in alters:
            if kind == 'wave':
                L.append('alter @%s[pwl] = [ %s ]' % (name, _pwl_vec(c.waves.get(p, 0), vdd)))
            elif kind == 'drive':
                L.append('alter @%s[pwl] = [ %s ]' % (name, _pwl_vec(c.drive_out.get(p, 0), vdd)))
            elif kind == 'load':
                L.append('alter %s %.6ge-12' % (name, c.loads.get(p, 0.0005)))
            else:
                pulled = p in c.pull
                L.append('alter rp0_%s %g' % (name, PULL_R if pulled else OFF_R))
                L.append('alter vpu0_%s %g' % (name, vdd * c.pull[p] if pulled else 0.0))
                if p in run.preset:
                    g = '0e-9 %g %ge-9 0' % (PRESET_G, PRESET_RELEASE)
                    L.append('alter vlpr0_%s %g' % (name, vdd * run.preset[p]))
                else:
                    g = '0e-9 0 1e-9 0'
                L.append('alter @vgpr0_%s[pwl] = [ %s ]' % (name, g))
        if run.op:
            # gmin (1e-12 S across every junction) would dominate the leakage
            L.append('option gmin=1e-15')
            L.append('op')
            L.append('option gmin=1e-12')
            L.append('write p%04d.raw %s' % (n, ' '.join(s for s in saves if s != 'time')))
        else:
            if run.stop:
                L.append('alter @vlim0[pwl] = [ 0 0 %.6ge-9 0 %.6ge-9 1 ]' % (LIMIT_GUARD * run.tstop, run.tstop))
                L.append('stop %s' % ' '.join('when %s %s %.9g' % s for s in run.stop + [('v(lim0)', '<', 0.5)]))
            if lte and run.disable:
                # the disable delay ends where a slowly falling pin current crosses 10 %:
                # a small error of the current moves that crossing; a stricter step there
                L.append('option trtol=%g' % DIS_TRTOL)
            L.append('tran %.6gn %.6gn 0 %.6gn' % (run.step, run.tstop, run.tmax))
            if lte and run.disable:
                L.append('option trtol=%s' % LTE_OPTIONS.split('trtol=')[1].split()[0])
            L.append('write p%04d.raw %s' % (n, ' '.join(saves)))
        L.append('destroy all')
        L.append('delete all')
    L += ['rusage all', 'quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def _save_name(s):
    """`.save` names: i(vx) -> vx#branch, v(n) -> n (the vectors keep their write names)."""
    if s.startswith('i('):
        return s[2:-1] + '#branch'
    return s[2:-1]


def _pwl_vec(w, vdd):
    pts = [(0.0, w)] if isinstance(w, int) else w
    return ' '.join('%.6ge-9 %.6g' % (t, vdd * v) for t, v in pts)


# ------------------------------------------------------------------ measuring
def _cross_cubic(t, v, level, rising, ta, tb, last=True):
    """As bench._cross, refined by the cubic through the two points on either side of the
    crossing: the steps of truncation-error control are long where the output is smooth,
    and a chord there cuts the curve (the input is a ramp: a chord is exact there)."""
    tl = _cross(t, v, level, rising, ta, tb, last)
    if tl is None:
        return None
    i = int(np.searchsorted(t, tl)) - 1
    if i < 1 or i + 2 >= len(t):
        return tl
    x = t[i - 1:i + 3] - t[i]
    y = v[i - 1:i + 3] - level
    if not np.all(np.diff(x) > 0):
        return tl
    roots = np.roots(np.polyfit(x, y, 3))
    roots = roots[np.abs(roots.imag) < 1e-12].real
    h = t[i + 1] - t[i]
    roots = roots[(roots >= -1e-12 * h) & (roots <= h * (1 + 1e-12))]
    if len(roots) == 0:
        return tl
    return t[i] + float(roots[np.argmin(np.abs(roots - (tl - t[i])))])


def _leak_charge(t, i, i_before, i_after, t_mid):
    """Charge (A*ns) of the DC currents before and after the edge over the run."""
    t_mid = min(max(t_mid, t[0]), t[-1])
    return i_before * (t_mid - t[0]) + i_after * (t[-1] - t_mid)


def evaluate(run, raw, corner, partner_raw):
    """Results of one run: {meas name: value or dict} (as bench.evaluate)."""
    vdd = CORNERS[corner]['vdd']
    c = run.copies[0]
    res = {}
    if run.op:
        for m in c.meas:
            res[m['name']] = -float(raw['i(vp0)'][0]) * vdd * 1e9   # nW
        return res
    t = raw['time'] * 1e9
    ivp = raw['i(vp0)']
    end = t[-1]
    if end < run.after * (1 - 2 * INPUT_DONE):
        raise RuntimeError('fast bench: a run ended at %.4g ns, before its input ramp (%.4g ns)'
                           % (end, run.after))

    def after(name):
        return float(partner_raw[name][0]) if partner_raw is not None else float(raw[name][0])

    for m in c.meas:
        typ = m['type']
        if typ in ('edge', 'energy'):
            e = None
            tin = None
            if typ == 'edge':
                vin = raw['v(n0_%s)' % m['pin'].lower()]
                vout = raw['v(n0_%s)' % m['out'].lower()]
                r_in, r_out = m['in_rise'], m['out_rise']
                tin = _cross(t, vin, 0.5 * vdd, r_in, 0.0, end, last=False)
                t50 = _cross_cubic(t, vout, 0.5 * vdd, r_out, 0.0, end)
                t20 = _cross_cubic(t, vout, 0.2 * vdd, r_out, 0.0, end)
                t80 = _cross_cubic(t, vout, 0.8 * vdd, r_out, 0.0, end)
                vend = float(vout[-1])
                # as the reference: within SETTLE_TOL of the rail at the end (a run that
                # stopped is within STOP_TOL; one that reached its limit may not be)
                settled = abs(vend - (vdd if r_out else 0.0)) < bench.SETTLE_TOL * vdd
            tmid = tin if tin is not None else run.mid
            if typ == 'energy' or m.get('energy', True):
                q = _integ(t, ivp, 0.0, end) - _leak_charge(t, ivp, float(ivp[0]), after('i(vp0)'), tmid)
                e = -vdd * q * 1e-9 * 1e12                                    # pJ
                if typ == 'edge':
                    e -= 0.5 * m['load'] * vdd * vdd
            if typ == 'energy':
                res[m['name']] = e
            elif None in (tin, t50, t20, t80) or not settled:
                res[m['name']] = dict(ok=False, settled=settled, vend=vend, delay=None, tran=None, energy=e)
            else:
                res[m['name']] = dict(ok=True, delay=t50 - tin,
                                      tran=(t80 - t20) if r_out else (t20 - t80), energy=e)
        elif typ == 'charge':
            name = 'i(vi0_%s)' % m['pin'].lower()
            i = raw[name]
            q = -(_integ(t, i, 0.0, end) - _leak_charge(t, i, float(i[0]), after(name), run.mid)) * 1e-9
            res[m['name']] = abs(q) / vdd * 1e12                                     # pF
        elif typ == 'disable':
            vin = raw['v(n0_%s)' % m['pin'].lower()]
            isn = np.abs(raw['i(vs0_%s)' % m['out'].lower()])
            tin = _cross(t, vin, 0.5 * vdd, m['in_rise'], 0.0, end, last=False)
            i0 = float(isn[0])
            tdis = _cross(t, isn, DIS_FRACTION * i0, False, 0.0, end, last=True)
            ok = tin is not None and tdis is not None and i0 > 1e-6
            res[m['name']] = dict(ok=ok, delay=(tdis - tin) if ok else None, i0=i0)
        else:
            raise ValueError('fast bench: unknown measurement %r' % typ)
    return res
