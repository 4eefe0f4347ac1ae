"""The benches of macro/char/check: its own ngspice decks (nothing of mchar.py's), one run per
width and corner, every event of its points from the DC state, measured by ngspice `meas`
(what each kind re-simulates: macro/char/check's docstring)."""
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, 'macro', 'func'))
import macrolib as ml  # noqa: E402  (build, extract, netlist and port helpers; no bench)
from arclist import DISTANCES, Undecided, resolve  # noqa: E402

TOL = 0.05
T1 = 0.1          # ns: the measured edge (the first edge of an enable) starts here
PULL_R = 10e3     # ohm: three_state_disable, as the Liberty header says
DIS_FRACTION = 0.10
R_OFF = 1e12      # ohm: the pull resistors of the events that are not disables
SETTLE_TOL = 0.02  # of VDD: Y at its old rail when the measured edge starts


# ------------------------------------------------------------------ benches
def alternating(width, b):
    """Blocks of 2^b zeros and ones from bit 0 (rotating it by 2^b inverts every bit)."""
    return [(i >> b) & 1 for i in range(width)]


class Event:
    """One tran from the DC state `init`; `edges` [(t_ns, pin, level, ramp_ns)]; the measured
    edge is the last one."""

    def __init__(self, point, init, edges, yold, pull=False):
        self.p, self.init, self.edges, self.yold = point, init, edges, yold
        self.pull = pull          # every Y pulled to the rail opposite its level (disable)


def base(width):
    st = {'A%d[%d]' % (k, i): 0 for k in range(4) for i in range(width)}
    st.update({'S[0]': 0, 'S[1]': 0, 'SH[0]': 0, 'SH[1]': 0, 'SH[2]': 0, 'OE_N': 0})
    return st


def events(p, lib):
    """The events of a point (two for a select arc: both select edges)."""
    w, j, rise = p.width, p.j, p.rise
    slew = lib.idx1[p.si]
    ramp = lambda s: s / (lib.shi - lib.slo) / lib.derate  # noqa: E731
    out = []
    if p.kind == 'A':
        k, i = int(p.related[1]), int(p.related[3:-1])
        if i >= w or j >= w:
            raise Undecided('bit out of range of the width')
        st = base(w)
        sh = (j - i) % w
        st.update({'S[0]': k & 1, 'S[1]': k >> 1, 'SH[0]': sh & 1, 'SH[1]': (sh >> 1) & 1, 'SH[2]': sh >> 2})
        if sh >= DISTANCES:
            raise Undecided('shift distance %d out of SH[2:0]' % sh)
        st[p.related] = 0 if rise else 1
        out.append(Event(p, st, [(T1, p.related, 1 - st[p.related], ramp(slew))], 1 - rise))
    elif p.kind in ('S', 'SH'):
        b = int(p.related.split('[')[1][:-1])
        for sel in (1, 0):        # the select rising, then falling
            st = base(w)
            st[p.related] = 1 - sel
            if p.kind == 'S':
                x = alternating(w, 0)
                # Y[j] before = x[j] (A0 selected) when the select rises, ~x[j] when it falls
                if (x[j] if sel else 1 - x[j]) != (0 if rise else 1):
                    x = [1 - v for v in x]
                for i in range(w):
                    st['A0[%d]' % i] = x[i]
                    st['A%d[%d]' % (1 << b, i)] = 1 - x[i]
            else:
                x = alternating(w, b)
                # Y[j] = A0[j - sh]: before = x[j] when SH[b] rises, x[j - 2^b] = ~x[j] when it falls
                if (x[j] if sel else 1 - x[j]) != (0 if rise else 1):
                    x = [1 - v for v in x]
                for i in range(w):
                    st['A0[%d]' % i] = x[i]
            out.append(Event(p, st, [(T1, p.related, sel, ramp(slew))], 1 - rise))
    elif p.kind == 'OE_N-enable':
        # in the transient, not as a DC state: the driver's stack holds charge from before the
        # release (preset at DC instead, dp8 tt Y[0] rise came out 1.2 % faster)
        f = ml.cornertab.by_short(p.corner).tscale
        x = alternating(w, 0)
        if x[j] != (0 if rise else 1):      # Y[j] holds x[j] and goes to ~x[j]
            x = [1 - v for v in x]
        st = base(w)
        for i in range(w):
            st['A0[%d]' % i] = x[i]
        r0 = ramp(lib.idx1[0])
        t2 = T1 + r0 + 0.5 * f          # the driver off before the data change
        t3 = t2 + r0 + 1.5 * f          # the data through the select and rotator
        edges = [(T1, 'OE_N', 1, r0)] + [(t2, 'A0[%d]' % i, 1 - x[i], r0) for i in range(w)]
        edges.append((t3, 'OE_N', 0, ramp(slew)))
        out.append(Event(p, st, edges, 1 - rise))
    else:   # OE_N-disable: cell_rise = the pin was low (pulled up), cell_fall = it was high
        x = alternating(w, 0)
        if x[j] != (0 if rise else 1):
            x = [1 - v for v in x]
        st = base(w)
        for i in range(w):
            st['A0[%d]' % i] = x[i]
        out.append(Event(p, st, [(T1, 'OE_N', 1, ramp(slew))], 1 - rise, pull=True))
    return out


def y_levels(st, width):
    """Y for the DC state (OE_N = 0): rotl(A<S>, SH), as macro/slice.txt specifies."""
    s = st['S[0]'] + 2 * st['S[1]']
    sh = st['SH[0]'] + 2 * st['SH[1]'] + 4 * st['SH[2]']
    return [st['A%d[%d]' % (s, (j - sh) % width)] for j in range(width)]


def deck(width, corner, ports, cell, dut, evs, libs):
    """One ngspice run: every event a tran of its own from the DC state."""
    sec, vdd, temp, _ = ml.CORNERS[corner]
    f = ml.cornertab.by_short(corner).tscale
    ins, outs = ml.signal_ports(width)
    L = ['* macro/char/check: %s %s, %d events' % (cell, corner, len(evs)), 'MODELS',
         '.include "dut.spice"', '.temp %g' % temp, '.option nomod nopage noinit klu noopiter',
         'Vvpwr vpwr 0 %g' % vdd, ml.instance_line(ports, cell, {})]
    for p in ins:
        L.append('V%s %s 0 PWL(0 0)' % (ml.node(p), ml.node(p)))
    for p in outs:
        n = ml.node(p)
        # the pin current through a 0 V source; the load and the (disable) pull behind it
        L += ['Vs_%s %s %sx 0' % (n, n, n), 'Cl_%s %sx 0 1f' % (n, n),
              'Rp_%s %sx pu_%s %g' % (n, n, n, R_OFF), 'Vpu_%s pu_%s 0 DC 0' % (n, n)]
    L += ['.control', 'set num_threads=1']
    for n, ev in enumerate(evs):
        p, lib = ev.p, libs[ev.p.width, ev.p.corner]
        load = lib.idx2[p.li]
        setup = []
        for q in ins:
            pts = [(0.0, ev.init[q])]
            for t, pin, lv, r in ev.edges:
                if pin == q:
                    pts += [(t, pts[-1][1]), (t + r, lv)]
            setup.append('alter @v%s[pwl] = [ %s ]' % (
                ml.node(q), ' '.join('%.6ge-9 %.6g' % (t, v * vdd) for t, v in pts)))
        yl = y_levels(ev.init, width)
        for j, q in enumerate(outs):
            nq = ml.node(q)
            setup.append('alter cl_%s = %.7ge-12' % (nq, load))
            setup.append('alter rp_%s = %g' % (nq, PULL_R if ev.pull else R_OFF))
            setup.append('alter @vpu_%s[dc] = %g' % (nq, (1 - yl[j]) * vdd if ev.pull else 0))
        L += setup
        te, tpin, tlv, tr = ev.edges[-1]
        y, yn = 'v(%s)' % ml.node(p.pin), ml.node(p.pin)
        tedge = 'RISE' if tlv else 'FALL'
        tv = resolve(p, lib)
        pre = 'e%d_' % n
        if ev.pull:
            # stop once the pin current is past its first 10 % fall: half of that, from the DC
            # pin current (the pin sits where its driver holds it against the pull)
            L += ['op', 'let %sstop = %g * i(vs_%s)' % (pre, DIS_FRACTION / 2, yn)]
            L.append('stop when time > %.6gn when i(vs_%s) %s $&%sstop' % (te, yn, '<' if ev.yold else '>', pre))
            limit = te + tr + 2 * abs(tv) + f * (2.5 + 60 * load)
        else:
            yrise = ev.yold == 0
            # stop once Y is past 80 % of its swing after the input's 50 % (a slow input's
            # ramp need not end: the delay is behind; a glitch of a select event does not reach 80 %)
            L.append('stop when time > %.6gn when %s %s %.6g' % (te + lib.dfrac * tr, y, '>' if yrise else '<',
                                                                  vdd * (0.8 if yrise else 0.2)))
            limit = te + tr + 2 * abs(tv) + 1.0 * f
        L.append('tran %gp %.6gn 0 %gp' % (10 * f, limit, 20 * f))
        L.append('meas tran %sv0 FIND %s AT=%.6gn' % (pre, y, te))
        if ev.pull:
            L.append('meas tran %si0 FIND i(vs_%s) AT=%.6gn' % (pre, yn, te))
            L.append('let %sth = %g * %si0' % (pre, DIS_FRACTION, pre))
            L.append('meas tran %sd TRIG v(%s) VAL=%g %s=1 TARG i(vs_%s) VAL=$&%sth %s=1' % (
                pre, ml.node(tpin), lib.dfrac * vdd, tedge, yn, pre, 'FALL' if ev.yold else 'RISE'))
            names = ('v0', 'i0', 'd')
        else:
            ye = 'RISE' if ev.yold == 0 else 'FALL'
            L.append('meas tran %sd TRIG v(%s) VAL=%g %s=1 TARG %s VAL=%g %s=LAST' % (
                pre, ml.node(tpin), lib.dfrac * vdd, tedge, y, lib.ofrac * vdd, ye))
            names = ('v0', 'd')
        for nm in names:
            L.append('echo RESULT %d %s $&%s%s' % (n, nm, pre, nm))
        L += ['destroy all', 'delete all']
    L += ['quit', '.endc', '.end']
    # the kit models cut to what the deck uses (flow/spice_models.py: the same results to the
    # bit, parsed in a tenth of the time)
    L[1] = ml.spice_models.model_line(sec, netlist=dut + '\n'.join(L))
    return '\n'.join(L) + '\n'


def run_ngspice(wd, text):
    """ngspice -b in wd; returns (seconds, {event: {name: value}}, error or None)."""
    os.makedirs(wd, exist_ok=True)
    shutil.copyfile(ml.SPINIT, os.path.join(wd, '.spiceinit'))
    with open(os.path.join(wd, 'tb.cir'), 'w') as f:
        f.write(text)
    t0 = time.time()
    with open(os.path.join(wd, 'ngspice.log'), 'w') as lf:
        rc = subprocess.call(['ngspice', '-b', 'tb.cir'], cwd=wd, stdout=lf, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL,
                             env=dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE'))
    dt = time.time() - t0
    log = open(os.path.join(wd, 'ngspice.log')).read()
    res = {}
    for l in log.splitlines():
        m = re.match(r'RESULT (\d+) (\w+)(?: (\S+))?\s*$', l.strip())
        if m and m.group(3):
            try:
                res.setdefault(int(m.group(1)), {})[m.group(2)] = float(m.group(3))
            except ValueError:
                pass
    fatal = [l.strip() for l in log.splitlines()
             if re.search(r'timestep too small|singular matrix|no such (device|vector)|unknown|could not|aborted|'
                          r'redefinition|cannot|fatal', l, re.I)
             and 'no such variable' not in l]
    err = None
    if rc or fatal:
        err = 'ngspice rc %d%s' % (rc, (': ' + fatal[0][:120]) if fatal else '')
    return dt, res, err


def measure(p, evs, res, err, vdd):
    """(delay ns, detail) of a point from its events' results;
    Undecided when a measurement is missing or an event did not start where it should."""
    ds, parts = [], []
    for n, ev in evs:
        r = res.get(n, {})
        if 'd' not in r:
            raise Undecided('no measurement%s' % (' (%s)' % err if err else ''))
        old = ev.yold * vdd
        # a pulled pin sits where its driver holds it against the pull: its current is checked
        if not ev.pull and abs(r.get('v0', -1) - old) > SETTLE_TOL * vdd:
            raise Undecided('%s at %.3f V when the edge starts, expected %.3f V' % (p.pin, r.get('v0', -1), old))
        if ev.pull and not (abs(r.get('i0', 0)) > 1e-6 and (r['i0'] > 0) == (ev.yold == 1)):
            raise Undecided('pin current before the edge %.3g A' % r.get('i0', 0))
        ds.append(r['d'] * 1e9)
        if len(evs) > 1:
            parts.append('%s %s %.4f' % (p.related, 'rising' if ev.edges[-1][2] else 'falling', r['d'] * 1e9))
    return max(ds), (' [%s]' % ', '.join(parts)) if parts else ''


def verdict(p, sim, tv):
    return 'PASS' if abs(sim - tv) <= TOL * abs(sim) else 'MISS'


# ------------------------------------------------------------------ runs
def prepare(width, work):
    """Assemble and extract the macro; (ports, dut text)."""
    cell = ml.name_of(width)
    t0 = time.time()
    gds, _ = ml.build_macro(width, os.path.join(work, 'macro'))
    net = os.path.join(work, cell + '_rc.spice')
    st = ml.extract_rc(gds, cell, net, os.path.join(work, 'extract'))
    ml.log('[%s] assembled and extracted (%d R, %d C) in %.0f s' % (cell, st['R'], st['C'], time.time() - t0))
    return ml.dut_text(net, cell, width)


def simulate(points, libs, workroot, jobs):
    """Every resolvable point simulated: {id(point): (delay, detail)} or Undecided
    reasons {id(point): text}; one ngspice run per width x corner, every run and every
    extraction one of `jobs` slots."""
    found, why = {}, {}
    runs = {}
    for p in points:
        if (p.width, p.corner) not in libs:
            continue
        try:
            resolve(p, libs[p.width, p.corner])
            runs.setdefault(p.width, {}).setdefault(p.corner, []).append(p)
        except Undecided as e:
            why[id(p)] = str(e)
    secs = {}

    def one(width, corner, ports, dut):
        try:
            one_run(width, corner, ports, dut)
        except (OSError, RuntimeError, ValueError) as e:
            for p in runs[width][corner]:
                if id(p) not in found:
                    why.setdefault(id(p), 'run failed: %s' % str(e).splitlines()[0])

    def one_run(width, corner, ports, dut):
        cell = ml.name_of(width)
        wd = os.path.join(workroot, cell, corner)
        os.makedirs(wd, exist_ok=True)
        with open(os.path.join(wd, 'dut.spice'), 'w') as f:
            f.write(dut)
        evs = []
        for p in runs[width][corner]:
            try:
                evs += [(p, e) for e in events(p, libs[width, corner])]
            except Undecided as e:
                why[id(p)] = str(e)
        text = deck(width, corner, ports, cell, dut, [e for _, e in evs], libs)
        ml.log('[%s %s] ngspice: %d points, %d events' % (cell, corner, len(runs[width][corner]), len(evs)))
        dt, res, err = run_ngspice(wd, text)
        secs[width, corner] = dt
        vdd = ml.CORNERS[corner][1]
        for p in runs[width][corner]:
            if id(p) in why:
                continue
            mine = [(n, e) for n, (q, e) in enumerate(evs) if q is p]
            try:
                found[id(p)] = measure(p, mine, res, err, vdd)
            except Undecided as e:
                why[id(p)] = str(e)
        ml.log('[%s %s] ngspice %.0f s' % (cell, corner, dt))

    def prep(width):
        return prepare(width, os.path.join(workroot, ml.name_of(width)))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        preps = {w: ex.submit(prep, w) for w in sorted(runs)}
        sims = []
        pending = dict(preps)
        while pending:
            for w, fu in list(pending.items()):
                if not fu.done():
                    continue
                del pending[w]
                try:
                    ports, dut = fu.result()
                except (RuntimeError, OSError) as e:
                    for c in runs[w]:
                        for p in runs[w][c]:
                            why[id(p)] = 'no netlist: %s' % str(e).splitlines()[0]
                    continue
                # the longest runs first: most events first
                for c in sorted(runs[w], key=lambda c: -len(runs[w][c]) * ml.cornertab.by_short(c).tscale):
                    sims.append(ex.submit(one, w, c, ports, dut))
            time.sleep(0.2)
        for s in sims:
            s.result()
    return found, why, secs
