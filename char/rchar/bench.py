"""SPICE benches: many DUT copies per ngspice run, measured from the raw file.

Conventions (the kit's Liberty header: thresholds 50 % for delay, 20-80 % for
slew, slew_derate_from_library 1.0):
* an input edge with table slew s is a linear ramp of 0-100 % duration s/0.6
  (its 20-80 % time is s), as the kit's normalized_driver_waveform "ramp";
* delay = output 50 % crossing - input 50 % crossing; transition = 20-80 % time;
* every DUT copy has its own VPWR source (VPWR and VPB), VGND/VNB = 0;
* internal energy of an output edge = energy drawn from VPWR during the edge's
  window - leakage x window - C_load*VDD^2/2 (the kit's convention: its rise
  tables carry +CV^2/2, its fall tables -CV^2/2; rise + fall = the internal
  energy of a full cycle);
* input capacitance = charge delivered by the input source over the edge's
  window / VDD, at slew index[3] with 5 fF on every output;
* three_state_enable: output pre-set (.ic) to the opposite rail while disabled,
  delay/transition as for a normal edge;
* three_state_disable: the output is pulled to the opposite rail by 10 kOhm and
  held where the driver keeps it against the pull (HOLD_C on the pin); the delay
  ends when the current out of the output pin has last fallen below 10 % of its
  value before the edge (load independent by construction, as the kit's tables are).
"""
import math

import numpy as np

from .corners import CORNERS, slew_index, geom

CAP_LOAD = 0.005      # pF on every output while measuring input capacitance
PULL_R = 10e3         # ohm, three_state_disable bench
# three_state_disable: the delay ends when the output pin's current has last fallen below
# this fraction of its value before the edge, with the pin held (HOLD_C) at the level the
# driver keeps it against the pull: the driver has let go, and the output stage's own gates
# (their coupling into the pin) have finished their swing.  The pin held, because a pin that
# moves draws its own capacitance's current through the pull after the driver is off: a
# tail set by the pull and the load, not by the cell, that crossed 10 % or not depending on
# the bench (rotlay_sd__einvn_2 at ss: 0.146 against 0.059 ns at its last fall;
# rotlay_sc__ebufn_1 at tt: 8 against 32 ps at its first, where the current passed through
# zero).  The table load does not enter: every load of a row has the same value.
HOLD_C = 1e3          # pF on a disabled output: 100 uA for 1 ns moves it by 0.1 mV
DIS_FRACTION = 0.10
PROBE_LOADS = [0.01 * 2.5 ** k for k in range(7)]   # 0.01 .. 2.44 pF
SETTLE_TOL = 0.02     # of VDD, checked at the end of each window
T0 = 0.1              # ns, first edge


def ramp_time(slew):
    return slew / 0.6


def window(corner):
    c = CORNERS[corner]
    return ramp_time(c['max_tran']) + 4 * c['max_tran']


class Copy:
    """One DUT instance for one point.  Every input/inout is a PWL source (a DC
    level is a one-point PWL), so that points differ only by `alter`."""

    def __init__(self):
        self.waves = {}      # pin -> list of (t_ns, level01) or int level
        self.loads = {}      # out -> pF
        self.pull = {}       # out -> level01 the resistor pulls to (fixed per job)
        self.ic = {}         # out -> level01 (fixed per job)
        self.drive_out = {}  # out -> wave (output driven by a source: pin capacitance)
        self.meas = []       # dicts


class Point:
    """One transient: copies driven by the same two input edges, at T0 and T0 + W, each a
    ramp of `ramp` ns (W and ramp let the fast method split it into one run per edge)."""

    def __init__(self, copies, tstop, tmax, W=None, ramp=None):
        self.copies = copies
        self.tstop = tstop
        self.tmax = tmax
        self.W = W
        self.ramp = ramp


def edges_wave(start_level, edges):
    """edges: list of (t_start_ns, ramp_ns). Alternating levels."""
    pts = [(0.0, start_level)]
    lvl = start_level
    for t, r in edges:
        pts.append((t, lvl))
        lvl = 1 - lvl
        pts.append((t + r, lvl))
    return pts


def _pwl(w, vdd):
    if isinstance(w, int):
        return [(0.0, vdd * w)]
    return [(t, vdd * v) for t, v in w]


def estimate(corner, slew, load, cmax):
    """(window per edge, max time step) in ns for a point.

    t_out estimates the output transition: max_tran scales with load/cmax (cmax is the
    load where it reaches max_tran), plus an intrinsic part and a share of the input
    ramp (a slow input slows the output edge too).  The step is t_out/12 (< 1 %% error
    on the 20-80 %% time, tested against 0.05 ps steps); the window is checked
    afterwards (output settled within 2 %% of the rail) and a failing point is re-run
    with a 4x / 16x window."""
    mt = CORNERS[corner]['max_tran']
    r = ramp_time(slew)
    t_out = mt * (load / cmax + 0.01) + 0.02 * r
    w = 1.2 * r + 5 * t_out + 0.25 * mt   # 0.25 mt: intrinsic delay of multi-stage cells
    tmax = min(max(t_out / 12, 0.0002), 0.05)
    return w, tmax


class Deck:
    """K DUT copies; one transient per point, the points differing by `alter`."""

    def __init__(self, model, corner):
        self.model = model
        self.corner = corner
        self.points = []

    def add(self, point):
        self.points.append(point)

    def text(self, dutfile, models_line):
        m = self.model
        cn = CORNERS[self.corner]
        vdd = cn['vdd']
        p0 = self.points[0]
        L = ['* rchar bench: %s %s, %d copies, %d points' % (m.name, self.corner,
                                                             len(p0.copies), len(self.points)),
             models_line,
             '.include "%s"' % dutfile,
             '.temp %g' % cn['temp'],
             '.option nomod nopage']
        saves = ['time']
        srcs = []   # (copy k, source name, kind pin/out, name)
        for k, c in enumerate(p0.copies):
            L.append('* copy %d' % k)
            L.append('Vp%d vp%d 0 %g' % (k, k, vdd))
            saves.append('i(vp%d)' % k)
            conn = []
            for p in m.ports:
                if p in ('VPWR', 'VPB', 'KAPWR'):
                    conn.append('vp%d' % k)
                elif p in ('VGND', 'VNB'):
                    conn.append('0')
                else:
                    conn.append('n%d_%s' % (k, p.lower()))
            L.append('X%d %s %s' % (k, ' '.join(conn), m.dutname))
            for p in m.inputs + m.inouts:
                node = 'n%d_%s' % (k, p.lower())
                src = 'vi%d_%s' % (k, p.lower())
                L.append('%s %s 0 PWL(%s)' % (src, node, _pwl_text(_pwl(c.waves[p], vdd))))
                saves += ['v(%s)' % node, 'i(%s)' % src]
                srcs.append((k, src, 'wave', p))
            for o in m.outputs:
                node = 'n%d_%s' % (k, o.lower())
                if o in c.drive_out:
                    src = 'vi%d_%s' % (k, o.lower())
                    L.append('%s %s 0 PWL(%s)' % (src, node, _pwl_text(_pwl(c.drive_out[o], vdd))))
                    saves.append('i(%s)' % src)
                    srcs.append((k, src, 'drive', o))
                    continue
                ld = node
                if o in c.pull:
                    ld = node + 'x'
                    L.append('Vs%d_%s %s %s 0' % (k, o.lower(), node, ld))
                    L.append('Rp%d_%s %s %s %g' % (k, o.lower(), ld,
                                                   'vp%d' % k if c.pull[o] else '0', PULL_R))
                    saves.append('i(vs%d_%s)' % (k, o.lower()))
                L.append('Cl%d_%s %s 0 %.6gp' % (k, o.lower(), ld, c.loads.get(o, 0.0005)))
                srcs.append((k, 'cl%d_%s' % (k, o.lower()), 'load', o))
                saves.append('v(%s)' % node)
                if o in c.ic:
                    L.append('.ic v(%s)=%g' % (node, vdd * c.ic[o]))
        L.append('.control')
        for n, pt in enumerate(self.points):
            if n:
                prev = self.points[n - 1]
                for k, src, kind, p in srcs:
                    c, cp = pt.copies[k], prev.copies[k]
                    if kind == 'wave' and c.waves[p] != cp.waves[p]:
                        L.append('alter @%s[pwl] = [ %s ]' % (src, _pwl_vec(_pwl(c.waves[p], vdd))))
                    elif kind == 'drive' and c.drive_out[p] != cp.drive_out[p]:
                        L.append('alter @%s[pwl] = [ %s ]' % (src, _pwl_vec(_pwl(c.drive_out[p], vdd))))
                    elif kind == 'load' and c.loads.get(p, 0.0005) != cp.loads.get(p, 0.0005):
                        L.append('alter %s %.6ge-12' % (src, c.loads.get(p, 0.0005)))
            leak = any(mm['type'] == 'leak' for c in pt.copies for mm in c.meas)
            if leak:
                # gmin (1e-12 S across every junction) would dominate the leakage
                L.append('option gmin=1e-15')
            L.append('tran %.6gn %.6gn 0 %.6gn' % (pt.tmax, pt.tstop, pt.tmax))
            if leak:
                L.append('option gmin=1e-12')
            L.append('write p%04d.raw %s' % (n, ' '.join(saves)))
            L.append('destroy all')
        L.append('quit')
        L.append('.endc')
        L.append('.end')
        return '\n'.join(L) + '\n'


def _pwl_text(pts):
    return ' '.join('%.6gn %.6g' % (t, v) for t, v in pts)


def _pwl_vec(pts):
    return ' '.join('%.6ge-9 %.6g' % (t, v) for t, v in pts)


# ------------------------------------------------------------------ measuring
def _cross(t, v, level, rising, ta, tb, last=True):
    """Crossing time of level in direction within [ta, tb] (linear interp)."""
    i0 = np.searchsorted(t, ta)
    i1 = np.searchsorted(t, tb, side='right')
    tt = t[max(i0 - 1, 0):i1]
    vv = v[max(i0 - 1, 0):i1]
    d = vv - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    i = idx[-1] if last else idx[0]
    return tt[i] + (tt[i + 1] - tt[i]) * (-d[i]) / (d[i + 1] - d[i])


def _integ(t, y, ta, tb):
    """Integral of y over [ta, tb] with linear interpolation at the ends."""
    ts = np.concatenate(([ta], t[(t > ta) & (t < tb)], [tb]))
    ys = np.interp(ts, t, y)
    return float(np.sum((ys[1:] + ys[:-1]) * 0.5 * np.diff(ts)))


def _settled(t, y, ta, tb):
    """The settled value of y at the end of [ta, tb]: its mean over the last 20 %% of the
    window.  (One sample just before tb was used until the fall_power tables were found
    rough: with trapezoidal integration at the reference's step the supply current rings
    from sample to sample around its settled value, by up to +-1.4 uA at 0.13 pF, and one
    sample times the window moved fall_power by up to 7.7 %% from slew to slew.)"""
    a = tb - 0.2 * (tb - ta)
    return _integ(t, y, a, tb) / (tb - a)


def evaluate(k, copy, raw, corner, cross=None):
    """Results of one copy: {meas name: value or dict}.  cross: how an output crossing is
    found (default the chord, _cross; the sequential fast method's runs refine it by a cubic)."""
    cross = cross or _cross
    vdd = CORNERS[corner]['vdd']
    t = raw['time'] * 1e9  # ns
    ivp = raw['i(vp%d)' % k]
    res = {}
    for m in copy.meas:
        typ = m['type']
        ta, tb = m['t0'], m['t1']
        if typ == 'edge':
            vin = raw['v(n%d_%s)' % (k, m['pin'].lower())]
            vout = raw['v(n%d_%s)' % (k, m['out'].lower())]
            r_in = m['in_rise']
            r_out = m['out_rise']
            tin = _cross(t, vin, 0.5 * vdd, r_in, ta, tb, last=False)
            t50 = cross(t, vout, 0.5 * vdd, r_out, ta, tb)
            t20 = cross(t, vout, 0.2 * vdd, r_out, ta, tb)
            t80 = cross(t, vout, 0.8 * vdd, r_out, ta, tb)
            vend = float(np.interp(tb, t, vout))
            settled = abs(vend - (vdd if r_out else 0.0)) < SETTLE_TOL * vdd
            e = None
            if m.get('energy', True):
                iend = _settled(t, ivp, ta, tb)
                e = -vdd * (_integ(t, ivp, ta, tb) - iend * (tb - ta)) * 1e-9  # J
                e = e * 1e12 - 0.5 * m['load'] * vdd * vdd                    # pJ
            if None in (tin, t50, t20, t80) or not settled:
                res[m['name']] = dict(ok=False, settled=settled, vend=vend,
                                      delay=None, tran=None, energy=e)
            else:
                res[m['name']] = dict(ok=True, delay=t50 - tin,
                                      tran=(t80 - t20) if r_out else (t20 - t80), energy=e)
        elif typ == 'energy':
            iend = _settled(t, ivp, ta, tb)
            e = -vdd * (_integ(t, ivp, ta, tb) - iend * (tb - ta)) * 1e-9 * 1e12
            res[m['name']] = e
        elif typ == 'charge':
            i = raw['i(vi%d_%s)' % (k, m['pin'].lower())]
            iend = _settled(t, i, ta, tb)
            q = -(_integ(t, i, ta, tb) - iend * (tb - ta)) * 1e-9  # C
            res[m['name']] = abs(q) / vdd * 1e12                  # pF
        elif typ == 'leak':
            # the samples of the window's last 20 %; up to its end (until the sequential cells'
            # walk put one window per state into one run, every window ended at the run's end,
            # and `t >= ...` alone took each state's mean over every later state too: lat_1 tt
            # 37-474 nW where a tenth of the step gave 15-80)
            sel = (t >= tb - 0.2 * (tb - ta)) & (t <= tb + 1e-6)
            i = float(np.mean(ivp[sel]))
            res[m['name']] = -i * vdd * 1e9                        # nW
        elif typ == 'disable':
            vin = raw['v(n%d_%s)' % (k, m['pin'].lower())]
            isn = np.abs(raw['i(vs%d_%s)' % (k, m['out'].lower())])
            tin = _cross(t, vin, 0.5 * vdd, m['in_rise'], ta, tb, last=False)
            i0 = float(np.interp(ta, t, isn))
            tdis = _cross(t, isn, DIS_FRACTION * i0, False, ta, tb, last=True)
            ok = tin is not None and tdis is not None and i0 > 1e-6
            res[m['name']] = dict(ok=ok, delay=(tdis - tin) if ok else None, i0=i0)
    return res
