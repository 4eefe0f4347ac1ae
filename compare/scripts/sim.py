#!/usr/bin/python3
"""ngspice on a Magic RC netlist of either side, with the same drive, load and corners.

usage: sim.py delay  RC.spice CORNER OUT.json [--width W] [--work DIR]
       sim.py energy RC.spice CORNER OUT.json [--width W] [--work DIR] [--vectors N]

Test bench (identical for both sides):
* every input pin is driven by a kit sky130_fd_sc_hd__buf_2 (subckt text taken from
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice at run time), whose own input is an
  ideal ramp of EDGE_PS (10 ps, 0-100 %); the drivers have their own supply (VDRV), so
  the DUT supply current is the macro's alone;
* every Y bit carries CLOAD (ROTLAY_CLOAD_PF, default 10 fF) to ground;
* corner: a short name of tech/sky130/corners.txt (tt, ss, ff): its model section of the
  sky130A combined models, supply and temperature; a vector lasts twice the corner's
  largest slew (tt, ff 3 ns; ss 10 ns), the largest time step is 20 ps x its time scale;
* supply rails: the DUT's VPWR / VGND ports at the supply.  A flat netlist in which a
  rail is split (the ORFS baseline's met1 follow-pin rails are separate pins that a
  parent would strap) gets each separate power component tied to the port by 1 mOhm;
  the number of such ties is reported ("rail_ties").

delay: a sequence of events, each changing one control input (or a whole operand, or
  OE_N) with operands chosen so that every Y bit toggles.  The delay of an event is from
  the 50 % crossing of the driver's input ramp (as OpenSTA's path starts at the driving
  cell's input, set_driving_cell) to the last 50 % crossing of any Y bit that changes;
  the worst event per family (S, SH, A, OE_N) and overall is reported.  OE_N's disable
  (Y to 'z) has no level to measure and is not timed.
energy: N random vectors (fixed seed 1, the same on both sides: A0..A3, S, SH random,
  OE_N = 0), one every PERIOD; energy per vector = VDD * integral of the DUT supply
  current over the period (mean, min, max); the drivers' energy (which grows with the
  DUT's input capacitance) is reported separately.

Parts (one long run split into independent runs, merged exactly):
       sim.py parts  delay|energy [--width W] [--vectors N]     prints the part numbers
       sim.py delay  RC CORNER OUT.json --part K ...            runs part K only
       sim.py merge  delay|energy OUT.json PART.json...         the whole run's JSON
  The sequence is cut only before a step whose previous vector drives the bus (OE_N = 0):
  the state there is set by the inputs alone (the bus keeper follows the driven bus).  A
  part starts from an operating point with every input set: its first step when that is an
  'init' with OE_N = 0, otherwise the vector just before it, settled for one period.  Every
  timed event and every energy vector belongs to exactly one part and follows the same
  previous vector as in the whole sequence; the merge concatenates the parts in order
  (events, per-vector energies, functional failures) and takes the worst per family and
  the mean/min/max over all vectors from them.  A delay run is cut into DELAY_PARTS runs, an
  energy run into ENERGY_PARTS, the longest as short as possible; each part pays ngspice's
  start-up again (see DELAY_PARTS), so a few parts, not one per stimulus group.
"""
import argparse
import itertools
import json
import os
import random
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), 'flow'))
import rcnet  # noqa: E402
import corners as cornertab  # noqa: E402  (tech/sky130/corners.txt)
import spice_models  # noqa: E402  (the kit models, one flattened file per section)

PDK = os.environ.get('PDK_ROOT') or sys.exit('PDK_ROOT is not set: the kit is read from $PDK_ROOT/sky130A')
KIT_SPICE = os.path.join(PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
CORNERS = {c.short: dict(section=c.section, vdd=c.vdd, temp=c.temp, period=2 * c.slew, tmax_ps=20 * c.tscale)
           for c in cornertab.or_exit(cornertab.load)}
EDGE_PS = 10.0
TSTEP_PS = 5          # print step; the largest internal step is the corner's tmax_ps
SOLVER = os.environ.get('ROTLAY_SPICE_SOLVER', 'klu')
CLOAD_F = float(os.environ.get('ROTLAY_CLOAD_PF', '0.010')) * 1e-12


def kit_subckt(name):
    text = re.sub(r'\n\+', ' ', open(KIT_SPICE).read())
    m = re.search(r'^\.subckt\s+%s\s.*?^\.ends' % re.escape(name), text, re.M | re.S | re.I)
    return m.group(0)


def node(port):
    return 'p_' + port.replace('[', '_').replace(']', '').lower()


def inputs_of(w):
    ins = [f'{a}[{i}]' for a in ('A0', 'A1', 'A2', 'A3') for i in range(w)]
    return ins + ['S[0]', 'S[1]', 'SH[0]', 'SH[1]', 'SH[2]', 'OE_N']


def rotl(x, k, w):
    k %= w
    m = (1 << w) - 1
    return ((x << k) | (x >> (w - k))) & m if k else x


def model(v, w):
    op = [v['A0'], v['A1'], v['A2'], v['A3']][v['S']]
    r = op
    for b, k in ((0, 1), (1, 2), (2, 4)):
        if v['SH'] >> b & 1:
            r = rotl(r, k, w)
    return r


def bits(v, w):
    """Vector dict -> {input port: 0/1}."""
    out = {}
    for a in ('A0', 'A1', 'A2', 'A3'):
        for i in range(w):
            out[f'{a}[{i}]'] = v[a] >> i & 1
    for i in range(2):
        out[f'S[{i}]'] = v['S'] >> i & 1
    for i in range(3):
        out[f'SH[{i}]'] = v['SH'] >> i & 1
    out['OE_N'] = v['OE_N']
    return out


def delay_events(w):
    """(family, label, vector) steps; each step differs from the previous in one family."""
    m = (1 << w) - 1
    p55 = int('01' * w, 2) & m       # 0x55..: rotl by 1 inverts it
    p33 = int('0011' * w, 2) & m     # rotl by 2 inverts it
    p0f = int('00001111' * w, 2) & m  # rotl by 4 inverts it (w multiple of 8)
    steps = []
    base = dict(A0=0, A1=m, A2=0, A3=m, S=0, SH=0, OE_N=0)
    v = dict(base)
    steps.append(('init', 'init', dict(v)))

    def go(fam, label, **kw):
        v.update(kw)
        steps.append((fam, label, dict(v)))
    # S paths: A0=0, A1=all 1, A2=0, A3=all 1 -> S[0] toggles every Y bit.
    go('S', 'S[0] rise (Y rise)', S=1)
    go('S', 'S[0] fall (Y fall)', S=0)
    v.update(A2=m, A3=0)
    steps.append(('init', 'operands for S[1]', dict(v)))
    go('S', 'S[1] rise (Y rise)', S=2)
    go('S', 'S[1] fall (Y fall)', S=0)
    # SH paths: operand pattern that every rotation stage inverts.
    for b, pat in ((0, p55), (1, p33), (2, p0f)):
        v.update(A0=pat, S=0, SH=0)
        steps.append(('init', f'operand for SH[{b}]', dict(v)))
        go('SH', f'SH[{b}] rise', SH=1 << b)
        go('SH', f'SH[{b}] fall', SH=0)
    # A paths: the whole selected operand flips (every bit's A -> Y path at once).
    for s in (0, 3):
        v.update(S=s, SH=7, **{f'A{s}': 0})
        steps.append(('init', f'S={s} SH=7', dict(v)))
        go('A', f'A{s} all rise (S={s}, SH=7)', **{f'A{s}': m})
        go('A', f'A{s} all fall (S={s}, SH=7)', **{f'A{s}': 0})
    # OE_N enable: bus released holding one value, data changed, then enabled.
    v.update(S=0, SH=0, A0=0)
    steps.append(('init', 'Y=0 driven', dict(v)))
    go('init', 'OE_N rise (release)', OE_N=1)
    go('init', 'A0 -> all 1 while released', A0=m)
    go('OE', 'OE_N fall (enable, Y rise)', OE_N=0)
    go('init', 'OE_N rise (release)', OE_N=1)
    go('init', 'A0 -> 0 while released', A0=0)
    go('OE', 'OE_N fall (enable, Y fall)', OE_N=0)
    return steps


def cut_points(steps):
    """Where the sequence may be cut: before any step whose previous vector drives the bus
    (OE_N = 0), so that the state there is set by the inputs alone.  Step indices."""
    return [k for k in range(1, len(steps)) if steps[k - 1][2]['OE_N'] == 0]


def piece(steps, a, b):
    """steps[a:b] as a run of its own: it starts at step a when that is an 'init' with
    OE_N = 0 (its operating point), otherwise from the vector just before it."""
    fam, _, v = steps[a]
    if a == 0 or (fam == 'init' and v['OE_N'] == 0):
        return steps[a:b]
    prev = steps[a - 1]
    return [('init', 'state before: ' + prev[1], dict(prev[2]))] + steps[a:b]


def split_parts(steps, nparts):
    """The sequence in nparts runs cut at cut points, the longest as short as it can be
    (every run also pays ngspice's start-up: parse and expand the netlist, the operating
    point; for the macro that is about as long as 8 delay vectors, so a few parts, not
    one per group)."""
    best = None
    for pick in itertools.combinations(cut_points(steps), nparts - 1):
        bounds = [0] + list(pick) + [len(steps)]
        parts = [piece(steps, a, b) for a, b in zip(bounds, bounds[1:])]
        if any(all(f == 'init' for f, _, _ in p) for p in parts):
            continue                      # a part must time an event or a vector
        # the longest part first; then the fewest added periods (cuts at an operating point)
        key = (max(len(p) for p in parts), sum(len(p) for p in parts))
        if best is None or key < best[0]:
            best = (key, parts)
    if best is None:
        raise SystemExit(f'FAIL sim: the sequence cannot be cut into {nparts} parts')
    return best[1]


# How many runs a delay / energy run is split into (compare/Makefile runs them in parallel).
# Each part pays ngspice's start-up again: reading the models, expanding the kit's device
# subckt (5330 lines, 48 binned models) for every transistor, parsing, the operating point.
# Measured on a loaded machine: ours (530 devices) about 35 s of a 157 s tt delay run; the
# default baseline (1641 devices) about 260 s (expansion 117 s, parsing 41 s, an operating
# point that needs source stepping 88 s) of a 9-step part of 380-570 s.  Two parts halve the
# longest runs for one start-up more; three cost 2x the start-up for a third.
DELAY_PARTS = 2
ENERGY_PARTS = 2


def parts_of(mode, w, vectors):
    if mode == 'delay':
        return split_parts(delay_events(w), DELAY_PARTS)
    return split_parts(energy_events(w, vectors), ENERGY_PARTS)


def energy_events(w, n):
    rnd = random.Random(1)
    m = (1 << w) - 1
    steps = [('init', 'init', dict(A0=0, A1=0, A2=0, A3=0, S=0, SH=0, OE_N=0))]
    for k in range(n):
        steps.append(('E', f'vec{k}', dict(A0=rnd.randint(0, m), A1=rnd.randint(0, m),
                                            A2=rnd.randint(0, m), A3=rnd.randint(0, m),
                                            S=rnd.randint(0, 3), SH=rnd.randint(0, 7), OE_N=0)))
    return steps


def build_deck(rc, corner, w, steps, period, raw):
    cn = CORNERS[corner]
    vdd = cn['vdd']
    name, ports, lines = rcnet.read(rc)
    want = set(inputs_of(w)) | {f'Y[{i}]' for i in range(w)} | {'VPWR', 'VGND'}
    missing = want - set(ports)
    if missing:
        raise SystemExit(f'FAIL sim: ports missing in {rc}: {sorted(missing)}')
    # split rails: components holding a VPWR/VPB (VGND/VNB) node but not the port
    uf, bulks = rcnet.components(lines)
    ties = []
    for rail, alias in (('VPWR', ('VPWR', 'VPB')), ('VGND', ('VGND', 'VNB'))):
        root = uf.f(rail)
        seen = {}
        for n in list(uf.p):
            leaf = n.split('/')[-1].split('.')[0]
            if leaf in alias and uf.f(n) != root and uf.f(n) not in seen:
                seen[uf.f(n)] = n
        for r, n in seen.items():
            ties.append((rail, n))
    # every transistor bulk must reach a rail (after the ties)
    for rail, n in ties:
        uf.join(n, rail)
    stray = {b for b in bulks if uf.f(b) not in (uf.f('VPWR'), uf.f('VGND'))}
    if stray:
        raise SystemExit(f'FAIL sim: {len(stray)} bulk nodes reach no rail, e.g. {sorted(stray)[:3]}')
    # ties go inside the subckt: a copy of the netlist with them before .ends
    if ties:
        text = open(rc).read()
        tl = ''.join(f'Rtie{k} {n} {"VPWR" if rail == "VPWR" else "VGND"} 1m\n' for k, (rail, n) in enumerate(ties))
        m = list(re.finditer(r'^\.ends\b.*$', text, re.M | re.I))
        if not m:
            raise SystemExit(f'FAIL sim: no .ends in {rc}')
        text = text[:m[-1].start()] + '* rail ties (compare/scripts/sim.py)\n' + tl + text[m[-1].start():]
        rc = raw[:-4] + '_tied.spice'      # one per run: runs share the folder
        open(rc, 'w').write(text)
    L = [f'* compare/scripts/sim.py: {os.path.basename(rc)} corner {corner}',
         spice_models.model_line(cn['section']),
         f'.include "{rc}"',
         kit_subckt('sky130_fd_sc_hd__buf_2'),
         f'.temp {cn["temp"]}',
         f'.option nomod nopage {SOLVER}',
         f'Vdut vdut 0 {vdd}',
         f'Vdrv vdrv 0 {vdd}']
    conn = []
    for p in ports:
        conn.append('vdut' if p == 'VPWR' else '0' if p == 'VGND' else node(p))
    L.append(f'Xdut {" ".join(conn)} {name}')
    for i in range(w):
        L.append(f'Cl{i} {node(f"Y[{i}]")} 0 {CLOAD_F:.4g}')
    edge = EDGE_PS * 1e-12
    for p in inputs_of(w):
        n = node(p)
        pts = []
        prev = None
        for k, (_, _, v) in enumerate(steps):
            b = bits(v, w)[p]
            t = k * period
            if prev is None:
                pts.append((0.0, b * vdd))
            elif b != prev:
                pts.append((t, prev * vdd))
                pts.append((t + edge, b * vdd))
            prev = b
        pwl = ' '.join(f'{t:.6g} {x:.4g}' for t, x in pts)
        L.append(f'Vin_{n} {n}_in 0 PWL({pwl})')
        L.append(f'Xdrv_{n} {n}_in 0 0 vdrv vdrv {n} sky130_fd_sc_hd__buf_2')
    tstop = len(steps) * period
    saves = ' '.join([f'v({node(f"Y[{i}]")})' for i in range(w)] + ['i(Vdut)', 'i(Vdrv)'])
    L += [f'.save {saves}',
          f'.tran {TSTEP_PS}p {tstop:.6g} 0 {cn["tmax_ps"]:g}p',
          '.control', 'set filetype=binary', 'run', f'write {raw} {saves}', 'quit', '.endc', '.end']
    return '\n'.join(L) + '\n', ties


def read_raw(path):
    """Minimal binary rawfile reader (real, one plot)."""
    with open(path, 'rb') as f:
        data = f.read()
    i = data.index(b'Binary:\n')
    hdr = data[:i].decode('latin-1')
    nv = int(re.search(r'No. Variables:\s*(\d+)', hdr).group(1))
    npnt = int(re.search(r'No. Points:\s*(\d+)', hdr).group(1))
    names = []
    vs = hdr[hdr.index('Variables:\n') + 11:].strip().split('\n')
    for l in vs[:nv]:
        names.append(l.split()[1].lower())
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nv * npnt], dtype='<f8').reshape(npnt, nv)
    return {n: arr[:, k] for k, n in enumerate(names)}


def crossings(t, y, level):
    s = np.sign(y - level)
    idx = np.nonzero(s[1:] * s[:-1] < 0)[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def run(args, steps, period):
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    tag = f'{args.mode}_{args.corner}' + (f'.part{args.part}' if args.part else '')
    raw = os.path.join(work, tag + '.raw')
    deck, ties = build_deck(os.path.abspath(args.rc), args.corner, args.width, steps, period, raw)
    cir = os.path.join(work, tag + '.cir')
    open(cir, 'w').write(deck)
    t0 = time.time()
    # one thread: make runs several of these at once, and OpenMP threads busy-wait
    r = subprocess.run(['ngspice', '-b', cir], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE'))
    open(cir[:-4] + '.log', 'w').write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(raw):
        raise SystemExit(f'FAIL sim: ngspice failed, see {cir[:-4]}.log')
    return read_raw(raw), ties, time.time() - t0, cir


def check_values(steps, t, ys, period, vdd, w):
    """Functional check at the end of every driven period: Y must equal the model."""
    errors = []
    for k, (fam, label, v) in enumerate(steps):
        tend = (k + 1) * period - 0.02 * period
        j = min(np.searchsorted(t, tend), len(t) - 1)
        want = model(v, w)
        if v['OE_N']:
            continue
        for i in range(w):
            if abs(ys[i][j] - (want >> i & 1) * vdd) > 0.1 * vdd:
                errors.append(f'{label}: Y[{i}]={ys[i][j]:.3f} V, want {want >> i & 1}')
                break
    return errors


def delay_of_events(steps, t, ys, period, vdd, w):
    """(events, errors): per timed event the last 50 % crossing of a changing Y bit."""
    events, errors = [], []
    for k, (fam, label, v) in enumerate(steps):
        if fam == 'init' or k == 0:
            continue
        t0 = k * period + EDGE_PS * 1e-12 / 2
        lo, hi = np.searchsorted(t, k * period), np.searchsorted(t, (k + 1) * period)
        prev = steps[k - 1][2]
        before, after = model(prev, w), model(v, w)
        if prev['OE_N'] == 1:
            before = None
        worst = None
        for i in range(w):
            if before is not None and (before >> i & 1) == (after >> i & 1):
                continue
            c = crossings(t[lo:hi], ys[i][lo:hi], vdd / 2)
            if len(c) == 0:
                errors.append(f'{label}: Y[{i}] does not cross')
                continue
            dl = c[-1] - t0
            if worst is None or dl > worst[0]:
                worst = (dl, i)
        if worst:
            events.append(dict(family=fam, event=label, delay_ps=round(worst[0] * 1e12, 1),
                               bit=f'Y[{worst[1]}]'))
    return events, errors


def energy_of_vectors(steps, t, d, period, vdd):
    """Per vector (every step after the first): DUT and driver supply energy, fJ."""
    idut = -d['i(vdut)']   # current out of the supply's + terminal
    idrv = -d['i(vdrv)']
    e_dut, e_drv = [], []
    for k in range(1, len(steps)):
        lo, hi = np.searchsorted(t, k * period), np.searchsorted(t, (k + 1) * period)
        e_dut.append(vdd * np.trapezoid(idut[lo:hi + 1], t[lo:hi + 1]) * 1e15)
        e_drv.append(vdd * np.trapezoid(idrv[lo:hi + 1], t[lo:hi + 1]) * 1e15)
    return e_dut, e_drv


def summarize(mode, res):
    """The whole run's figures from its events or per-vector energies (also after a merge);
    returns the message of the PASS line."""
    if mode == 'delay':
        events = res['events']
        res['worst'] = {}
        for fam in ('S', 'SH', 'A', 'OE'):
            es = [e for e in events if e['family'] == fam]
            res['worst'][fam] = max(es, key=lambda e: e['delay_ps'])
        res['worst']['all'] = max(events, key=lambda e: e['delay_ps'])
        return ', '.join(f"{f} {res['worst'][f]['delay_ps']} ps" for f in ('S', 'SH', 'A', 'OE'))
    e_dut, e_drv = np.array(res['e_dut_fj_each']), np.array(res['e_drv_fj_each'])
    res.update(vectors=len(e_dut), e_dut_fj_mean=round(e_dut.mean(), 2), e_dut_fj_min=round(e_dut.min(), 2),
               e_dut_fj_max=round(e_dut.max(), 2), e_drv_fj_mean=round(e_drv.mean(), 2))
    return f"DUT {res['e_dut_fj_mean']} fJ/vector (drivers {res['e_drv_fj_mean']} fJ)"


def merge(mode, out, paths):
    """The parts' JSON files (in part order) -> the whole run's JSON; exit 3 when a part
    recorded wrong values (as a whole run would)."""
    parts = [json.load(open(p)) for p in paths]
    res = {k: parts[0][k] for k in ('rc', 'corner', 'vdd', 'temp', 'cload_f', 'edge_ps', 'rail_ties')}
    for k in ('seed', 'period_ns'):
        if k in parts[0]:
            res[k] = parts[0][k]
    for p, path in zip(parts, paths):
        if p.get('mode', mode) != mode or any(p.get(k) != res[k] for k in ('rc', 'corner')):
            raise SystemExit(f'FAIL sim merge: {path} is not a {mode} part of {res["rc"]} at {res["corner"]}')
    got = sorted(p.get('part') for p in parts)
    if got != list(range(1, parts[0]['parts'] + 1)):
        raise SystemExit(f'FAIL sim merge: parts {got}, expected 1..{parts[0]["parts"]}')
    res.update(parts=len(parts), ngspice_s=round(sum(p['ngspice_s'] for p in parts), 1),
               ngspice_s_longest=max(p['ngspice_s'] for p in parts), deck=[p['deck'] for p in parts])
    failed = [f for p in parts for f in p.get('failed', [])]
    if failed:
        res['failed'] = failed
        json.dump(res, open(out, 'w'), indent=1)
        print(f'FAIL sim {mode} {res["corner"]} {res["rc"]}: {len(failed)} wrong values, e.g. {failed[:3]}')
        sys.exit(3)
    if mode == 'delay':
        res['events'] = [e for p in parts for e in p['events']]
    else:
        res['e_dut_fj_each'] = [e for p in parts for e in p['e_dut_fj_each']]
        res['e_drv_fj_each'] = [e for p in parts for e in p['e_drv_fj_each']]
    msg = summarize(mode, res)
    json.dump(res, open(out, 'w'), indent=1)
    print(f'PASS sim {mode} {res["corner"]} {os.path.basename(os.path.dirname(res["rc"]))}: {msg}; '
          f'{len(parts)} parts merged; ngspice {res["ngspice_s"]:.0f} s in all, longest part {res["ngspice_s_longest"]:.0f} s')


def main():
    if sys.argv[1:2] == ['parts']:
        ap = argparse.ArgumentParser(prog='sim.py parts')
        ap.add_argument('mode', choices=['delay', 'energy'])
        ap.add_argument('--width', type=int, default=8)
        ap.add_argument('--vectors', type=int, default=40)
        a = ap.parse_args(sys.argv[2:])
        print(' '.join(str(k) for k in range(1, len(parts_of(a.mode, a.width, a.vectors)) + 1)))
        return
    if sys.argv[1:2] == ['merge']:
        ap = argparse.ArgumentParser(prog='sim.py merge')
        ap.add_argument('mode', choices=['delay', 'energy'])
        ap.add_argument('out')
        ap.add_argument('parts', nargs='+')
        a = ap.parse_args(sys.argv[2:])
        merge(a.mode, a.out, a.parts)
        return
    ap = argparse.ArgumentParser()
    ap.add_argument('mode', choices=['delay', 'energy'])
    ap.add_argument('rc')
    ap.add_argument('corner', choices=sorted(CORNERS))
    ap.add_argument('out')
    ap.add_argument('--width', type=int, default=8)
    ap.add_argument('--work', default=None)
    ap.add_argument('--vectors', type=int, default=40)
    ap.add_argument('--part', type=int, default=0, help='run this part only (sim.py parts MODE lists them)')
    args = ap.parse_args()
    args.work = args.work or os.path.dirname(os.path.abspath(args.out))
    w = args.width
    cn = CORNERS[args.corner]
    vdd = cn['vdd']
    period = cn['period'] * 1e-9
    steps = delay_events(w) if args.mode == 'delay' else energy_events(w, args.vectors)
    res = dict(mode=args.mode, rc=os.path.abspath(args.rc), corner=args.corner, vdd=vdd, temp=cn['temp'],
               cload_f=CLOAD_F, edge_ps=EDGE_PS)
    if args.part:
        parts = parts_of(args.mode, w, args.vectors)
        if not 1 <= args.part <= len(parts):
            ap.error(f'--part {args.part}: {args.mode} has parts 1..{len(parts)}')
        steps = parts[args.part - 1]
        res.update(part=args.part, parts=len(parts))
    d, ties, secs, cir = run(args, steps, period)
    t = d['time']
    res.update(rail_ties=len(ties), ngspice_s=round(secs, 1), deck=cir)
    ys = [d[f'v({node(f"Y[{i}]")})'] for i in range(w)]
    errors = check_values(steps, t, ys, period, vdd, w)
    if errors:
        # recorded, not hidden: the JSON carries the failure, the report prints it, exit 3
        res['failed'] = errors
        json.dump(res, open(args.out, 'w'), indent=1)
        print(f'FAIL sim {args.mode} {args.corner} {args.rc}: {len(errors)} wrong values, e.g. {errors[:3]}')
        sys.exit(3)
    if args.mode == 'delay':
        events, errors = delay_of_events(steps, t, ys, period, vdd, w)
        if errors:
            raise SystemExit(f'FAIL sim delay: {errors[:3]}')
        res['events'] = events
    else:
        e_dut, e_drv = energy_of_vectors(steps, t, d, period, vdd)
        res.update(seed=1, period_ns=period * 1e9, e_dut_fj_each=[round(e, 4) for e in e_dut],
                   e_drv_fj_each=[round(e, 4) for e in e_drv])
    if args.part:
        msg = f"part {args.part} of {res['parts']}: " + (
            f"{len(res['events'])} events" if args.mode == 'delay' else f"{len(res['e_dut_fj_each'])} vectors")
    else:
        msg = summarize(args.mode, res)
    json.dump(res, open(args.out, 'w'), indent=1)
    print(f'PASS sim {args.mode} {args.corner} {os.path.basename(os.path.dirname(os.path.abspath(args.rc)))}: '
          f'{msg}; values checked after every step; {len(ties)} rail ties; ngspice {secs:.0f} s')


if __name__ == '__main__':
    main()
