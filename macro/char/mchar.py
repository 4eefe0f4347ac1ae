#!/usr/bin/python3
"""Timing characterisation of the extracted rotlay_dp<W> macro -> lib/rotlay_dp<W>__<corner>.lib.

  macro/char/mchar.py lib   [--width 8] [--corners all|SHORT[,SHORT]] [--jobs N] [--work DIR] [--outdir DIR]

Corners: every corner with the use macro-liberty in tech/sky130/corners.txt (default `all`).

See macro/char/README.md for the method.  Outputs under build/mchar/ (work) and lib/.
"""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, 'macro', 'func'))
import macrolib as ml  # noqa: E402
from rchar.corners import CORNERS as RCORNERS  # noqa: E402  (char/, read-only: slew range)

KIT_LIB = os.path.join(ml.PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib')
CELL_LIB = os.path.join(ROOT, 'lib', 'rotlay_sc__%s.lib')
NPTS = 3              # slew x load points per table
LOAD_MIN = 0.0005     # pF
PIN_CAP_LOAD = 0.005  # pF on every Y while measuring input capacitance (as char/)
PULL_R = 10e3         # ohm, three_state_disable bench (as char/)
DIS_FRACTION = 0.10   # disable delay ends when the pin current first falls to 10 % (the pin not
                      # held; char/ now holds it and takes the last fall: the macro Liberty keeps
                      # this until it is regenerated)
SETTLE_TOL = 0.02     # of VDD at the end of every measured window
DISTANCES = 8         # shift distances: SH[2:0] at every width


def log(m):
    ml.log(m)


# ------------------------------------------------------------------ conditions
def kit_thresholds(lcorner):
    """Delay/slew thresholds of the kit's hd Liberty for this corner (fractions)."""
    txt = open(KIT_LIB % lcorner).read(20000)
    th = {}
    for k in ('input_threshold_pct_rise', 'input_threshold_pct_fall', 'output_threshold_pct_rise',
              'output_threshold_pct_fall', 'slew_lower_threshold_pct_rise',
              'slew_lower_threshold_pct_fall', 'slew_upper_threshold_pct_rise',
              'slew_upper_threshold_pct_fall', 'slew_derate_from_library'):
        m = re.search(r'\b%s\s*:\s*([0-9.]+)' % k, txt)
        if not m:
            raise RuntimeError('%s not in %s' % (k, KIT_LIB % lcorner))
        th[k] = float(m.group(1))
    for a, b in (('input_threshold_pct_rise', 'input_threshold_pct_fall'),
                 ('output_threshold_pct_rise', 'output_threshold_pct_fall'),
                 ('slew_lower_threshold_pct_rise', 'slew_lower_threshold_pct_fall'),
                 ('slew_upper_threshold_pct_rise', 'slew_upper_threshold_pct_fall')):
        if th[a] != th[b]:
            raise RuntimeError('kit thresholds differ rise/fall (%s): not supported' % a)
    return th


def y_driver():
    """(cell, pin) of the leaf that drives Y[i], from the slice description."""
    for line in open(os.path.join(ROOT, 'macro', 'slice.txt')):
        w = line.split('#')[0].split()
        if len(w) > 3 and w[0] == 'leaf':
            for conn in w[3:]:
                pin, _, net = conn.partition('=')
                if net == 'Y[i]':
                    return w[2], pin
    raise RuntimeError('no leaf drives Y[i] in macro/slice.txt')


def ebufn_cmax(lcorner):
    """max_capacitance of the pin that drives every Y (the slice's tri-state driver) in
    our cell Liberty."""
    cell, pin = y_driver()
    txt = open(CELL_LIB % lcorner).read()
    m = re.search(r'cell \("%s"\)(.*?)\n    \}\n' % re.escape(cell), txt, re.S)
    c = re.search(r'pin \("%s"\).*?max_capacitance : ([0-9.]+);' % re.escape(pin), m.group(1), re.S) if m else None
    if not c:
        raise RuntimeError('no %s %s max_capacitance in %s' % (cell, pin, CELL_LIB % lcorner))
    return float(c.group(1))


def geom(a, b, n):
    return [float('%.7g' % (a * (b / a) ** (k / (n - 1)))) for k in range(n)]


class Cond:
    def __init__(self, corner, width):
        self.corner = corner
        self.sec, self.vdd, self.temp, self.lcorner = ml.CORNERS[corner]
        self.th = kit_thresholds(self.lcorner)
        self.dfrac = self.th['input_threshold_pct_rise'] / 100.0
        self.ofrac = self.th['output_threshold_pct_rise'] / 100.0
        self.slo = self.th['slew_lower_threshold_pct_rise'] / 100.0
        self.shi = self.th['slew_upper_threshold_pct_rise'] / 100.0
        self.max_tran = RCORNERS[self.lcorner]['max_tran']
        self.cmax = ebufn_cmax(self.lcorner)
        self.slews = geom(0.01, self.max_tran, NPTS)
        self.loads = geom(LOAD_MIN, self.cmax, NPTS)
        self.width = width
        self.f = ml.cornertab.by_short(corner).tscale   # bench time scale (tt = 1)

    def ramp(self, slew):
        """0-100 % time of a linear ramp whose lower-upper threshold time is `slew`."""
        return slew / (self.shi - self.slo) / self.th['slew_derate_from_library']

    def window(self, load, stretch=1.0):
        """ns after the end of an input ramp that a measured event gets."""
        return stretch * self.f * (2.5 + 60.0 * load)

    def tmax(self, load):
        return self.f * min(0.1, 0.03 + 0.8 * load)


# ------------------------------------------------------------------ stimulus
class Stim:
    """Input levels over time: a list of events; each changes some pins with one ramp."""

    def __init__(self, cond, init):
        self.c = cond
        self.init = dict(init)
        self.events = []
        self.t = 0.5

    def add(self, changes, slew, after, meas=()):
        r = self.c.ramp(slew)
        ev = dict(t0=self.t, ramp=r, changes=dict(changes), meas=list(meas), t1=self.t + r + after)
        self.events.append(ev)
        self.t = ev['t1']
        return ev

    def level(self, pin, t_index):
        v = self.init[pin]
        for ev in self.events[:t_index]:
            v = ev['changes'].get(pin, v)
        return v

    def pwl(self, pin):
        v = self.init[pin]
        pts = [(0.0, v)]
        for ev in self.events:
            if pin in ev['changes'] and ev['changes'][pin] != v:
                pts.append((ev['t0'], v))
                v = ev['changes'][pin]
                pts.append((ev['t0'] + ev['ramp'], v))
        return pts


def bus_levels(prefix, value, width):
    return {'%s[%d]' % (prefix, i): (value >> i) & 1 for i in range(width)}


def base_state(width, a=(0, 0, 0, 0), s=0, sh=0, oe_n=0):
    st = {}
    for k in range(4):
        st.update(bus_levels('A%d' % k, a[k], width))
    st.update(bus_levels('S', s, 2))
    st.update(bus_levels('SH', sh, 3))
    st['OE_N'] = oe_n
    return st


def expected_y(st, width):
    """The specified function (macro/slice.txt header), used only as a guard that the
    simulated output changes are the intended ones (the truth of macro/func is Icarus)."""
    s = st['S[0]'] + 2 * st['S[1]']
    op = sum(st['A%d[%d]' % (s, i)] << i for i in range(width))
    sh = st['SH[0]'] + 2 * st['SH[1]'] + 4 * st['SH[2]']
    m = (1 << width) - 1
    y = ((op << sh) | (op >> (width - sh))) & m if sh else op
    return [(y >> j) & 1 for j in range(width)]


# ------------------------------------------------------------------ decks and jobs
class Job:
    """One ngspice run: one stimulus, one load on every Y (index li of the load grid, or
    a fixed load with li = 0).  build(stretch) makes the stimulus (windows x stretch)."""

    def __init__(self, name, cond, build, li, load, pulls=None):
        self.name = '%s_l%d' % (name, li)
        self.c = cond
        self.build = build
        self.li = li
        self.load = load
        self.stim = build(1)
        self.pulls_fn = pulls
        self.res = None
        self.seconds = 0.0

    @property
    def pulls(self):
        return self.pulls_fn(self.stim) if self.pulls_fn else None


def job_deck(job, ports, cell, stretch_note=''):
    c = job.c
    ins, outs = ml.signal_ports(c.width)
    L = ['* macro/char: %s %s %s' % (cell, c.corner, job.name),
         ml.models_line(c.sec),
         '.include "../dut.spice"',
         '.temp %g' % c.temp,
         '.option nomod nopage klu',
         'Vvpwr vpwr 0 %g' % c.vdd,
         ml.instance_line(ports, cell, {})]
    saves = ['time', 'i(vvpwr)']
    for p in ins:
        n = ml.node(p)
        L.append('V%s %s 0 %s' % (n, n, ml.pwl(job.stim.pwl(p), c.vdd)))
        saves += ['v(%s)' % n, 'i(v%s)' % n]
    for p in outs:
        n = ml.node(p)
        saves.append('v(%s)' % n)
        ld = n
        if job.pulls_fn:
            ld = n + 'x'
            L.append('Vs_%s %s %s 0' % (n, n, ld))
            L.append('Rp_%s %s pu_%s %g' % (n, ld, n, PULL_R))
            saves.append('i(vs_%s)' % n)
        L.append('Cl_%s %s 0 %.7gp' % (n, ld, job.load))
    pulls = job.pulls
    if pulls:
        for p in outs:
            n = ml.node(p)
            L.append('Vpu_%s pu_%s 0 %s' % (n, n, ml.pwl(pulls[p], c.vdd)))
    # .save: ngspice keeps only what is written (the same results, 11 % less CPU; dp32 took
    # 4.2 GB a run with every node kept)
    L.append('.save %s' % ' '.join(s for s in saves if s != 'time'))
    L.append('.control')
    L.append('tran %.4gn %.6gn 0 %.4gn' % (c.tmax(job.load) / 2, job.stim.t, c.tmax(job.load)))
    L.append('write out.raw %s' % ' '.join(saves))
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def cross(t, v, level, rising, ta, tb, last):
    m = (t >= ta) & (t <= tb)
    tt, d = t[m], v[m] - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0] if rising else np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    i = idx[-1] if last else idx[0]
    return tt[i] + (tt[i + 1] - tt[i]) * (-d[i]) / (d[i + 1] - d[i])


def evaluate(job, raw, load_index):
    """{key: dict} for every measurement of every event."""
    c, st = job.c, job.stim
    vdd = c.vdd
    t = raw['time'] * 1e9
    out = {}
    bad = []
    bus = bus_values(st)
    for n, ev in enumerate(st.events):
        ta, tb = ev['t0'], ev['t1']
        before = {p: st.level(p, n) for p in st.init}
        after = {p: st.level(p, n + 1) for p in st.init}
        yb, ya = bus[n], bus[n + 1]
        for m in ev['meas']:
            typ, pin, opin, key = m
            vin = raw['v(%s)' % ml.node(pin)]
            rin = after[pin] > before[pin]
            tin = cross(t, vin, c.dfrac * vdd, rin, ta, tb, last=False)
            j = int(opin[2:-1])
            vo = raw['v(%s)' % ml.node(opin)]
            if typ == 'edge':
                if yb[j] == ya[j]:
                    bad.append('%s: %s does not change' % (key, opin))
                    continue
                rout = ya[j] == 1
                v0 = float(np.interp(ta, t, vo))
                vend = float(np.interp(tb, t, vo))
                if abs(vend - (vdd if rout else 0.0)) > SETTLE_TOL * vdd or \
                        abs(v0 - (0.0 if rout else vdd)) > SETTLE_TOL * vdd:
                    out[(key, load_index)] = dict(ok=False, why='not settled: start %.3f end %.3f V'
                                                  % (v0, vend))
                    continue
                t50 = cross(t, vo, c.ofrac * vdd, rout, ta, tb, last=True)
                tlo = cross(t, vo, c.slo * vdd, rout, ta, tb, last=True)
                thi = cross(t, vo, c.shi * vdd, rout, ta, tb, last=True)
                if None in (tin, t50, tlo, thi):
                    out[(key, load_index)] = dict(ok=False, why='no crossing')
                    continue
                out[(key, load_index)] = dict(ok=True, rise=rout, delay=t50 - tin,
                                              tran=abs(thi - tlo) / c.th['slew_derate_from_library'])
            elif typ == 'dis':
                isn = np.abs(raw['i(vs_%s)' % ml.node(opin)])
                i0 = float(np.interp(ta, t, isn))
                tdis = cross(t, isn, DIS_FRACTION * i0, False, ta, tb, last=False)
                if tin is None or tdis is None or i0 < 1e-6:
                    out[(key, load_index)] = dict(ok=False, why='disable: no current drop (i0 %.3g A)' % i0)
                    continue
                out[(key, load_index)] = dict(ok=True, from_level=yb[j], delay=tdis - tin)
            elif typ == 'cap':
                ii = raw['i(v%s)' % ml.node(pin)]
                m_ = (t >= ta) & (t <= tb)
                q = abs(float(np.trapezoid(ii[m_], t[m_] * 1e-9)))
                out[(key, load_index)] = dict(ok=True, rise=rin, cap=q / vdd * 1e12)  # pF
    if bad:
        raise RuntimeError('%s %s: the stimulus does not do what it should: %s'
                           % (c.corner, job.name, bad[0]))
    return out


def run_job(job, ports, cell, workroot):
    wd = os.path.join(workroot, job.c.corner, job.name)
    t0 = time.time()
    ml.run_ngspice(wd, job_deck(job, ports, cell))
    raw = ml.read_raw(os.path.join(wd, 'out.raw'))
    job.steps = len(raw['time'])
    res = evaluate(job, raw, job.li)
    os.remove(os.path.join(wd, 'out.raw'))
    job.seconds = time.time() - t0
    job.cpu = ml.LAST_CPU.get(wd, 0.0)
    job.res = res
    return job


def run_all(jobs, ports, cell, workroot, ncpu, label):
    done = [0]
    t0 = time.time()

    def one(j):
        for stretch in (1, 2, 4):
            run_job(j, ports, cell, workroot)
            unsettled = [k for k, v in j.res.items() if not v['ok'] and v['why'].startswith('not settled')]
            if not unsettled:
                break
            log('  %s %s: %d windows not settled, re-run with %dx window' % (
                j.c.corner, j.name, len(unsettled), stretch * 2))
            j.stim = j.build(stretch * 2)
        done[0] += 1
        log('[%s %d/%d] %s %-24s %6.1f s wall %6.1f s cpu, %d steps (elapsed %.0f s)' % (
            label, done[0], len(jobs), j.c.corner, j.name, j.seconds, j.cpu, j.steps, time.time() - t0))
        return j

    with ThreadPoolExecutor(max_workers=ncpu) as ex:
        list(ex.map(one, jobs))
    bad = [(j.c.corner, j.name, k, v['why']) for j in jobs for k, v in sorted(j.res.items(), key=str)
           if not v['ok']]
    if bad:
        raise RuntimeError('%d measurements failed, first: %r' % (len(bad), bad[0]))


# ------------------------------------------------------------------ benches
def alt(width, b):
    """Pattern with period 2^(b+1): rotl(p, 2^b) == ~p."""
    h = 1 << b
    return sum(1 << i for i in range(width) if (i // h) % 2 == 1)


def per_load(name, c, make, pulls=None):
    """One Job per load of the grid; make(load, stretch) -> Stim."""
    return [Job(name, c, (lambda st, ld=ld: make(ld, st)), li, ld, pulls)
            for li, ld in enumerate(c.loads)]


def survey_jobs(c, sh):
    """All bits of operand k switch together (rise, then fall) for k = 0..3, SH = sh,
    at slew index 1 / load index 1: ranks the A arcs of this shift distance."""
    w = c.width

    def make(load, stretch):
        s = Stim(c, base_state(w, sh=sh))
        W = c.window(load, stretch)
        for k in range(4):
            s.add(bus_levels('S', k, 2), c.slews[0], W)
            for lv in (1, 0):
                meas = [('edge', 'A%d[%d]' % (k, i), 'Y[%d]' % ((i + sh) % w), ('sv', sh, k, i, lv))
                        for i in range(w)]
                s.add(bus_levels('A%d' % k, ((1 << w) - 1) * lv, w), c.slews[1], W, meas)
        return s
    return [Job('survey_sh%d' % sh, c, (lambda st: make(c.loads[1], st)), 1, c.loads[1])]


def arc_jobs(c, k, i, sh):
    """A<k>[i] -> Y[(i+sh)%W] alone (single input switching) at every slew and load."""
    w = c.width

    def make(load, stretch):
        s = Stim(c, base_state(w, s=k, sh=sh))
        for si, slew in enumerate(c.slews):
            for lv in (1, 0):
                s.add({'A%d[%d]' % (k, i): lv}, slew, c.window(load, stretch),
                      [('edge', 'A%d[%d]' % (k, i), 'Y[%d]' % ((i + sh) % w), ('arc', k, i, sh, si, lv))])
        return s
    return per_load('arc_A%d_%d_sh%d' % (k, i, sh), c, make)


def select_jobs(c, which, b):
    """S[b] or SH[b] toggles; the data make every Y bit change (half rise, half fall),
    then the data are inverted and the select toggles again (every Y both ways)."""
    w = c.width
    m = (1 << w) - 1
    pin = '%s[%d]' % (which, b)
    if which == 'S':
        d = alt(w, 0)

        def data(inv):
            x = d ^ (m if inv else 0)
            return {**bus_levels('A0', x, w), **bus_levels('A%d' % (1 << b), ~x & m, w)}
    else:
        d = alt(w, b)

        def data(inv):
            return bus_levels('A0', d ^ (m if inv else 0), w)

    def make(load, stretch):
        s = Stim(c, {**base_state(w), **data(False)})
        W = c.window(load, stretch)
        for si, slew in enumerate(c.slews):
            for inv in (False, True):
                for lv in (1, 0):
                    s.add({pin: lv}, slew, W, [('edge', pin, 'Y[%d]' % j, ('sel', which, b, si, inv, lv, j))
                                               for j in range(w)])
                s.add(data(not inv), c.slews[0], W)
        return s
    return per_load('sel_%s%d' % (which, b), c, make)


def enable_jobs(c):
    """three_state_enable: released bus (keeper holds D), data -> ~D, OE_N falls."""
    w = c.width
    d = alt(w, 0)
    m = (1 << w) - 1

    def make(load, stretch):
        s = Stim(c, {**base_state(w), **bus_levels('A0', d, w)})
        W = c.window(load, stretch)
        for si, slew in enumerate(c.slews):
            for n, val in enumerate((~d & m, d)):
                s.add({'OE_N': 1}, c.slews[0], W)
                s.add(bus_levels('A0', val, w), c.slews[0], W)
                s.add({'OE_N': 0}, slew, W, [('edge', 'OE_N', 'Y[%d]' % j, ('en', si, n, j)) for j in range(w)])
        return s
    return per_load('enable', c, make)


def disable_jobs(c):
    """three_state_disable: 10 kOhm to the opposite rail; delay = input 50 % to the pin
    current falling to 10 % of its value before the edge (char/ convention)."""
    w = c.width
    d = alt(w, 0)
    m = (1 << w) - 1

    def make(load, stretch):
        s = Stim(c, {**base_state(w), **bus_levels('A0', d, w)})
        W = c.window(load, stretch)
        for si, slew in enumerate(c.slews):
            for n, val in enumerate((d, ~d & m)):
                if n:
                    s.add(bus_levels('A0', val, w), c.slews[0], W)
                s.add({'OE_N': 1}, slew, W, [('dis', 'OE_N', 'Y[%d]' % j, ('dis', si, n, j)) for j in range(w)])
                s.add({'OE_N': 0}, c.slews[0], W)
            s.add(bus_levels('A0', d, w), c.slews[0], W)
        return s

    def pulls(s):
        # each pull source sits at the level opposite to the bus value; it switches only
        # while the bus is driven
        bus = bus_values(s)
        out = {}
        for j in range(w):
            pts = [(0.0, 1 - bus[0][j])]
            for n, ev in enumerate(s.events):
                if bus[n + 1][j] != bus[n][j]:
                    pts += [(ev['t0'], 1 - bus[n][j]), (ev['t0'] + ev['ramp'], 1 - bus[n + 1][j])]
            out['Y[%d]' % j] = pts
        return out
    return per_load('disable', c, make, pulls)


def cap_jobs(c):
    """Input capacitance: charge from each input's source over its edge / VDD, one pin at a
    time, slew index 1, 5 fF on every Y (char/ convention)."""
    w = c.width
    ins, _ = ml.signal_ports(w)

    def make(stretch):
        s = Stim(c, base_state(w))
        W = stretch * c.f * 1.5
        for p in ins:
            for lv in (1, 0):
                s.add({p: lv}, c.slews[1], W, [('cap', p, 'Y[0]', ('cap', p, lv))])
        return s
    return [Job('pincap', c, make, 0, PIN_CAP_LOAD)]


def bus_values(s):
    """Bus value after each event (index 0 = initial): the function while OE_N = 0, the
    last driven value while released (bus keeper)."""
    w = s.c.width
    vals = []
    for n in range(len(s.events) + 1):
        st = {p: s.level(p, n) for p in s.init}
        vals.append(expected_y(st, w) if st['OE_N'] == 0 or not vals else vals[-1])
    return vals


# ------------------------------------------------------------------ tables
def f7(x):
    return '%.7f' % x


def table(vals):
    return ', \\\n'.join('"%s"' % ', '.join(f7(v) for v in row) for row in vals)


def characterise(width, corners, work, jobs_n, netlist):
    ports, dut = ml.dut_text(netlist, ml.name_of(width), width)
    cell = ml.name_of(width)
    conds = {c: Cond(c, width) for c in corners}
    for c in corners:
        os.makedirs(os.path.join(work, c), exist_ok=True)
        with open(os.path.join(work, c, 'dut.spice'), 'w') as f:
            f.write(dut)
    # phase 1: survey, selects, enable, disable, pin capacitance
    p1 = []
    for c in corners:
        cd = conds[c]
        for sh in range(DISTANCES):
            p1 += survey_jobs(cd, sh)
        for which, nb in (('S', 2), ('SH', 3)):
            for b in range(nb):
                p1 += select_jobs(cd, which, b)
        p1 += enable_jobs(cd) + disable_jobs(cd) + cap_jobs(cd)
    p1.sort(key=lambda j: (-j.stim.t / j.c.tmax(j.load), j.c.corner, j.name))   # long jobs first
    log('phase 1: %d ngspice jobs on %d cores' % (len(p1), jobs_n))
    run_all(p1, ports, cell, work, jobs_n, 'p1')
    res = {c: {} for c in corners}
    for j in p1:
        res[j.c.corner].update(j.res)
    # phase 2: per shift distance, the worst rise arc and the worst fall arc of the survey
    pick = {c: {} for c in corners}
    p2 = []
    for c in corners:
        r = res[c]
        for sh in range(DISTANCES):
            for lv in (1, 0):
                cands = [(r[(('sv', sh, k, i, lv), 1)]['delay'], k, i) for k in range(4) for i in range(width)]
                cands.sort(key=lambda x: (-x[0], x[1], x[2]))
                pick[c][(sh, lv)] = (cands[0][1], cands[0][2], cands[0][0], cands[-1][0])
        arcs = sorted({(pick[c][(sh, lv)][0], pick[c][(sh, lv)][1], sh) for sh in range(DISTANCES) for lv in (1, 0)})
        for k, i, sh in arcs:
            p2 += arc_jobs(conds[c], k, i, sh)
    p2.sort(key=lambda j: (-j.stim.t / j.c.tmax(j.load), j.c.corner, j.name))
    log('phase 2: %d ngspice jobs (worst survey arc per shift distance and edge)' % len(p2))
    run_all(p2, ports, cell, work, jobs_n, 'p2')
    for j in p2:
        res[j.c.corner].update(j.res)
    return conds, res, pick


def lib_text(width, cond, r, pick, area, nmeas):
    c = cond
    cell = ml.name_of(width)
    n = len(c.slews)
    L = []
    a = L.append
    lname = '%s__%s' % (cell, c.lcorner)
    a('/* %s: timing model of the macro %s, corner %s (%s models, %g C, %g V).' % (
        lname, cell, c.lcorner, c.sec, c.temp, c.vdd))
    a(' * Generated by macro/char (make -C macro/char lib) from the Magic RC extraction of the')
    a(' * assembled macro (hierarchical extract + extresist, flat netlist) simulated with ngspice.')
    a(' * Do not edit. Thresholds from the kit hd Liberty: delay %g %%/%g %%, slew %g-%g %%.' % (
        c.th['input_threshold_pct_rise'], c.th['output_threshold_pct_rise'],
        c.th['slew_lower_threshold_pct_rise'], c.th['slew_upper_threshold_pct_rise']))
    a(' * Tables %dx%d: input slew (linear ramps) x Y load. No power, no leakage.' % (n, n))
    a(' * A arcs: one timing group per (Y[j], shift distance d = (j-i) mod %d) with related pins' % width)
    a(' * A0[i]..A3[i]; its rise (fall) tables are those of the arc with the largest rise (fall)')
    a(' * delay among the %d arcs of distance d in a survey (all bits of one operand switching' % (4 * width))
    a(' * together, slew index 1, load index 1), re-measured alone (single input switching).')
    a(' * S/SH arcs: every Y switching (data alternating 0101..), worst of both select edges.')
    a(' * three_state_disable: time until the Y pin current (10 kOhm to the opposite rail)')
    a(' * falls to 10 %%. %d measurements. */' % nmeas)
    a('library ("%s") {' % lname)
    for l in ('technology("cmos");', 'delay_model : "table_lookup";', 'bus_naming_style : "%s[%d]";',
              'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1mA";',
              'leakage_power_unit : "1nW";', 'pulling_resistance_unit : "1kohm";',
              'capacitive_load_unit(1.0000000, "pf");', 'revision : 1.0000000;',
              'default_max_transition : %s;' % f7(c.max_tran),
              'default_input_pin_cap : 0.0000000;', 'default_output_pin_cap : 0.0000000;',
              'default_inout_pin_cap : 0.0000000;', 'default_fanout_load : 1.0000000;',
              'default_cell_leakage_power : 0.0000000;', 'default_leakage_power_density : 0.0000000;',
              'default_operating_conditions : "%s";' % c.lcorner):
        a('    ' + l)
    a('    operating_conditions ("%s") {' % c.lcorner)
    a('        voltage : %s;' % f7(c.vdd))
    a('        process : 1.0000000;')
    a('        temperature : %s;' % f7(c.temp))
    a('        tree_type : "balanced_tree";')
    a('    }')
    a('    nom_process : 1.0000000;')
    a('    nom_temperature : %s;' % f7(c.temp))
    a('    nom_voltage : %s;' % f7(c.vdd))
    a('    voltage_map ("VPWR", %s);' % f7(c.vdd))
    a('    voltage_map ("VGND", 0.0000000);')
    for k in sorted(c.th):
        a('    %s : %s;' % (k, f7(c.th[k])))
    a('    lu_table_template ("rotlay_dp_del_%dx%d") {' % (n, n))
    a('        variable_1 : "input_net_transition";')
    a('        variable_2 : "total_output_net_capacitance";')
    a('        index_1("%s");' % ', '.join(f7(x) for x in c.slews))
    a('        index_2("%s");' % ', '.join(f7(x) for x in c.loads))
    a('    }')
    for nm, wd in (('%s_bus%d' % (cell, width), width), ('%s_bus2' % cell, 2), ('%s_bus3' % cell, 3)):
        a('    type ("%s") {' % nm)
        a('        base_type : "array";')
        a('        data_type : "bit";')
        a('        bit_width : %d;' % wd)
        a('        bit_from : %d;' % (wd - 1))
        a('        bit_to : 0;')
        a('        downto : true;')
        a('    }')
    a('    cell ("%s") {' % cell)
    a('        area : %s;' % f7(area))
    a('        dont_touch : true;')
    a('        dont_use : true;')
    a('        pg_pin ("VGND") {')
    a('            pg_type : "primary_ground";')
    a('            voltage_name : "VGND";')
    a('        }')
    a('        pg_pin ("VPWR") {')
    a('            pg_type : "primary_power";')
    a('            voltage_name : "VPWR";')
    a('        }')
    T = 'rotlay_dp_del_%dx%d' % (n, n)

    def cap_lines(p, ind):
        cr = r[(('cap', p, 1), 0)]['cap']
        cf = r[(('cap', p, 0), 0)]['cap']
        return ['%scapacitance : %s;' % (ind, f7((cr + cf) / 2)),
                '%srise_capacitance : %s;' % (ind, f7(cr)),
                '%sfall_capacitance : %s;' % (ind, f7(cf))]

    def inbus(name, wd, tname):
        a('        bus ("%s") {' % name)
        a('            bus_type : "%s";' % tname)
        a('            direction : "input";')
        a('            related_ground_pin : "VGND";')
        a('            related_power_pin : "VPWR";')
        for i in range(wd):
            a('            pin ("%s[%d]") {' % (name, i))
            L.extend(cap_lines('%s[%d]' % (name, i), '                '))
            a('            }')
        a('        }')
    for k in range(4):
        inbus('A%d' % k, width, '%s_bus%d' % (cell, width))
    a('        pin ("OE_N") {')
    a('            direction : "input";')
    a('            related_ground_pin : "VGND";')
    a('            related_power_pin : "VPWR";')
    L.extend(cap_lines('OE_N', '            '))
    a('        }')
    inbus('S', 2, '%s_bus2' % cell)
    inbus('SH', 3, '%s_bus3' % cell)

    def grid(fn):
        return [[fn(si, li) for li in range(n)] for si in range(n)]

    trans_rows = []

    def tgroup(related, sense, ttype, tabs, comment=None):
        a('                timing () {')
        if comment:
            a('                    /* %s */' % comment)
        for nm in ('fall_transition', 'rise_transition'):
            if nm in tabs and tabs[nm] != 'scalar0':
                trans_rows.append(tabs[nm][-1])
        for nm in ('cell_fall', 'cell_rise', 'fall_transition', 'rise_transition'):
            if nm in tabs:
                if tabs[nm] == 'scalar0':
                    a('                    %s ("scalar") {' % nm)
                    a('                        values("0.0000000");')
                else:
                    a('                    %s ("%s") {' % (nm, T))
                    a('                        values(%s);' % table(tabs[nm]).replace('\n', '\n' + ' ' * 31))
                a('                    }')
        a('                    related_pin : "%s";' % related)
        a('                    timing_sense : "%s";' % sense)
        a('                    timing_type : "%s";' % ttype)
        a('                }')

    a('        bus ("Y") {')
    a('            bus_type : "%s_bus%d";' % (cell, width))
    a('            direction : "output";')
    a('            related_ground_pin : "VGND";')
    a('            related_power_pin : "VPWR";')
    a('            three_state : "OE_N";')
    for j in range(width):
        a('            pin ("Y[%d]") {' % j)
        cap_at = len(L)
        del trans_rows[:]
        for d in range(DISTANCES):
            i = (j - d) % width
            kr, ir = pick[(d, 1)][:2]
            kf, if_ = pick[(d, 0)][:2]
            R = lambda si, li, key: r[(('arc', kr, ir, d, si, 1), li)][key]
            F = lambda si, li, key: r[(('arc', kf, if_, d, si, 0), li)][key]
            tgroup(' '.join('A%d[%d]' % (k, i) for k in range(4)), 'positive_unate', 'combinational',
                   dict(cell_rise=grid(lambda s, l: R(s, l, 'delay')),
                        rise_transition=grid(lambda s, l: R(s, l, 'tran')),
                        cell_fall=grid(lambda s, l: F(s, l, 'delay')),
                        fall_transition=grid(lambda s, l: F(s, l, 'tran'))),
                   'distance %d: rise from A%d[%d]->Y[%d], fall from A%d[%d]->Y[%d]' % (
                       d, kr, ir, (ir + d) % width, kf, if_, (if_ + d) % width))
        for which, nb in (('S', 2), ('SH', 3)):
            for b in range(nb):
                def sel(si, li, rise, key):
                    vals = [r[(('sel', which, b, si, inv, lv, j), li)] for inv in (False, True) for lv in (1, 0)]
                    return max(v[key] for v in vals if v['rise'] == rise)
                tgroup('%s[%d]' % (which, b), 'non_unate', 'combinational',
                       dict(cell_rise=grid(lambda s, l: sel(s, l, True, 'delay')),
                            rise_transition=grid(lambda s, l: sel(s, l, True, 'tran')),
                            cell_fall=grid(lambda s, l: sel(s, l, False, 'delay')),
                            fall_transition=grid(lambda s, l: sel(s, l, False, 'tran'))))

        def en(si, li, rise, key):
            vals = [r[(('en', si, k, j), li)] for k in (0, 1)]
            return [v[key] for v in vals if v['rise'] == rise][0]
        tgroup('OE_N', 'negative_unate', 'three_state_enable',
               dict(cell_rise=grid(lambda s, l: en(s, l, True, 'delay')),
                    rise_transition=grid(lambda s, l: en(s, l, True, 'tran')),
                    cell_fall=grid(lambda s, l: en(s, l, False, 'delay')),
                    fall_transition=grid(lambda s, l: en(s, l, False, 'tran'))))

        def dis(si, li, from_level):
            vals = [r[(('dis', si, k, j), li)] for k in (0, 1)]
            return [v['delay'] for v in vals if v['from_level'] == from_level][0]
        tgroup('OE_N', 'positive_unate', 'three_state_disable',
               dict(cell_rise=grid(lambda s, l: dis(s, l, 0)), cell_fall=grid(lambda s, l: dis(s, l, 1)),
                    rise_transition='scalar0', fall_transition='scalar0'))
        L.insert(cap_at, '                max_capacitance : %s;' % f7(max_cap(c, trans_rows)))
        a('            }')
    a('        }')
    a('    }')
    a('}')
    return '\n'.join(L) + '\n'


def max_cap(c, rows):
    """Load at which the worst output transition at the largest input slew reaches the
    corner's max_transition (log-log interpolation on the load grid; the last grid load
    when it is never reached) -- the kit's rule for max_capacitance."""
    worst = [max(r[li] for r in rows) for li in range(len(c.loads))]
    for li in range(1, len(c.loads)):
        if worst[li] >= c.max_tran > worst[li - 1]:
            x = (math.log(c.max_tran) - math.log(worst[li - 1])) / (math.log(worst[li]) - math.log(worst[li - 1]))
            return math.exp(math.log(c.loads[li - 1]) + x * (math.log(c.loads[li]) - math.log(c.loads[li - 1])))
    if worst[0] >= c.max_tran:
        raise RuntimeError('%s: output transition exceeds max_transition at the smallest load' % c.corner)
    return c.loads[-1]


def lef_area(width):
    p = os.path.join(ROOT, 'lib', '%s.lef' % ml.name_of(width))
    m = re.search(r'MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)' % ml.name_of(width), open(p).read(), re.S)
    if not m:
        raise RuntimeError('no SIZE for %s in %s' % (ml.name_of(width), p))
    return float(m.group(1)), float(m.group(2))


def prepare_netlist(width, work, T0):
    """Assemble (with --stats) and extract; the LEF SIZE must equal the assembled bbox."""
    cell = ml.name_of(width)
    gds, dt = ml.build_macro(width, os.path.join(work, 'macro'))
    log('[%5.0f s] assembled %s (%.1f s)' % (time.time() - T0, gds, dt))
    import subprocess
    stats = os.path.join(work, 'macro', cell + '.stats')
    subprocess.run([ml.ROTLAY, 'assemble', os.path.join(ROOT, 'macro', 'slice.txt'), '--width', str(width),
                    '--out', os.path.join(work, 'macro'), '--stats', stats], cwd=ROOT, check=True,
                   capture_output=True)
    bb = re.search(r'^bbox_um\s+([0-9.]+)\s+([0-9.]+)', open(stats).read(), re.M)
    sx, sy = lef_area(width)
    if not bb or abs(float(bb.group(1)) - sx) > 1e-6 or abs(float(bb.group(2)) - sy) > 1e-6:
        raise RuntimeError('LEF SIZE %g x %g differs from the assembled bbox %s: lib/%s.lef is stale'
                           % (sx, sy, bb.group(0) if bb else '?', cell))
    net = os.path.join(work, cell + '_rc.spice')
    st = ml.extract_rc(gds, cell, net, os.path.join(work, 'extract'))
    log('[%5.0f s] extracted RC: %d devices, %d R, %d C (Magic %.1f s)' % (
        time.time() - T0, st['X'], st['R'], st['C'], st['seconds']))
    return net, sx * sy


def _tup(x):
    return tuple(_tup(v) for v in x) if isinstance(x, list) else x


def save_results(path, res, pick):
    import json
    out = {c: dict(res=[[list(k[0]), k[1], v] for k, v in sorted(res[c].items(), key=repr)],
                   pick=[[list(k), list(v)] for k, v in sorted(pick[c].items())]) for c in res}
    with open(path, 'w') as f:
        json.dump(out, f, indent=0, sort_keys=True)


def load_results(path, corners):
    import json
    d = json.load(open(path))
    res = {c: {(_tup(k), li): v for k, li, v in d[c]['res']} for c in corners}
    pick = {c: {_tup(k): _tup(v) for k, v in d[c]['pick']} for c in corners}
    return res, pick


def cmd_lib(args):
    T0 = time.time()
    w = args.width
    work = os.path.abspath(args.work or os.path.join(ROOT, 'build', 'mchar', ml.name_of(w)))
    os.makedirs(work, exist_ok=True)
    corners = args.corners
    if args.netlist or args.from_results:
        net, area = args.netlist, lef_area(w)[0] * lef_area(w)[1]
    else:
        net, area = prepare_netlist(w, work, T0)
    rpath = os.path.join(work, 'results.json')
    if args.from_results:
        conds = {c: Cond(c, w) for c in corners}
        res, pick = load_results(rpath, corners)
        log('results from %s (no simulation)' % rpath)
    else:
        conds, res, pick = characterise(w, corners, work, args.jobs, net)
        save_results(rpath, res, pick)
    for c in corners:
        nmeas = sum(1 for v in res[c].values() if v['ok'])
        text = lib_text(w, conds[c], res[c], pick[c], area, nmeas)
        p = os.path.join(args.outdir, '%s__%s.lib' % (ml.name_of(w), conds[c].lcorner))
        with open(p, 'w') as f:
            f.write(text)
        print('wrote %s (%d measurements)' % (os.path.relpath(p, ROOT), nmeas))
        with open(os.path.join(work, c, 'survey.txt'), 'w') as f:
            for (sh, lv), (k, i, dmax, dmin) in sorted(pick[c].items()):
                f.write('distance %d %s: worst A%d[%d] %.4f ns, best %.4f ns (spread %.1f %%)\n' % (
                    sh, 'rise' if lv else 'fall', k, i, dmax, dmin, 100 * (dmax - dmin) / dmax))
        print('survey %s: worst/best A-arc delay per distance in %s' % (c, os.path.join(work, c, 'survey.txt')))
    print('macro-char lib: %.0f s wall' % (time.time() - T0))
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest='cmd', required=True)
    p = sub.add_parser('lib')
    p.add_argument('--width', type=int, default=8)
    p.add_argument('--corners', default='all')
    p.add_argument('--jobs', type=int, default=os.cpu_count())
    p.add_argument('--work')
    p.add_argument('--netlist')
    p.add_argument('--from-results', action='store_true',
                   help='write the Liberty from <work>/results.json of the last run (no simulation)')
    p.add_argument('--outdir', default=os.path.join(ROOT, 'lib'))
    args = ap.parse_args()
    try:
        args.corners = [c.short for c in ml.cornertab.select(args.corners, 'macro-liberty')]
    except KeyError as e:
        ap.error(e.args[0])
    try:
        return cmd_lib(args)
    except RuntimeError as e:
        print('FAIL macro-char: %s' % str(e).splitlines()[0])
        print(str(e), file=sys.stderr)
        return 1


if __name__ == '__main__':
    sys.exit(main())
