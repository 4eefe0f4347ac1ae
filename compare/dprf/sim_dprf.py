#!/usr/bin/python3
"""ngspice on a Magic RC netlist of either side of rotlay_dprf8's comparison, with the drive,
load and corners of compare/scripts/sim.py (an hd buf_2 on every input with its own
supply, 10 fF on every Y bit, a step of twice the corner's largest slew).

usage: sim_dprf.py RC.spice CORNER OUT.json [--work DIR]
(exit 3: the bench ran but a read gave a wrong value; OUT.json records it)

One run, a sequence of steps (every input changes only at a step's start):
* writes: CLK low with WE, WA, WD set; CLK high (the rising edge at the step's start);
  CLK low. Words 0, 1, 2, 4 get 0x55, 0xaa, 0xaa, 0xaa, then 3, 5, 6, 7 random data
  (RE_N = OE_N = 1); these write cycles give the energy per write (supply energy of the
  macro over the three steps of a write, mean);
* reads (RE_N = 0, OE_N = 1): RA 0 -> 1 -> 0 -> 2 -> 0 -> 4 -> 0 (every Y bit changes at
  each: RA[0], RA[1], RA[2] paths): the read access RA -> Y is the worst, from the 50 %
  crossing of the driver's input ramp to the last 50 % crossing of a Y bit (as sim.py);
  then eight reads of random words: the energy per read (supply energy of the macro over
  the step of a read, mean over the 14 reads);
* CLK -> stored -> Y: word 0 read (RE_N = 0) while 0xaa is written into it: from the
  rising CLK to the last Y crossing;
* the function: Y at the end of every read step equals the word read (else FAIL).
Prints `PASS sim_dprf <cell> <corner>: ...` and writes OUT.json.
"""
import argparse
import json
import os
import random
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), 'scripts'))
import sim  # noqa: E402  (compare/scripts/sim.py: corners, drive, load, raw reader)
import rcnet  # noqa: E402

W = 8
# A step lasts STEP_SLEWS times the corner's largest slew (compare/scripts/sim.py uses 2):
# measured at tt with 2 (3 ns) rotlay_dprf8's read port pulled a bus bit from 0 to 1.43 V
# only by the end of the step (its 50 % crossing at about 2 ns), so the levels at the step
# ends were not settled; with 4 both sides settle, and the crossing times do not depend on it.
STEP_SLEWS = 4


def inputs():
    ins = [f'{a}[{i}]' for a in ('A0', 'A1', 'A2', 'A3') for i in range(W)]
    ins += ['S[0]', 'S[1]', 'SH[0]', 'SH[1]', 'SH[2]', 'OE_N', 'CLK', 'WE']
    ins += [f'WA[{i}]' for i in range(3)] + [f'WD[{i}]' for i in range(W)] + [f'RA[{i}]' for i in range(3)] + ['RE_N']
    return ins


def level(v, p):
    if '[' in p:
        b, i = p[:-1].split('[')
        return v[b] >> int(i) & 1
    return v[p]


def steps_of():
    """[(kind, label, vector)]: kind in init, write (the CLK-high step), read, clkread."""
    m = (1 << W) - 1
    rnd = random.Random(1)
    v = dict(A0=0, A1=0, A2=0, A3=0, S=0, SH=0, OE_N=1, CLK=0, WE=0, WA=0, WD=0, RA=0, RE_N=1)
    st = [('init', 'init', dict(v))]
    words = {}

    def write(k, d, kind='write'):
        v.update(CLK=0, WE=1, WA=k, WD=d)
        st.append(('wsetup', f'set WA={k} WD={d:02x}', dict(v)))
        v.update(CLK=1)
        st.append((kind, f'CLK rise: word {k} <- {d:02x}', dict(v)))
        v.update(CLK=0)
        st.append(('whold', 'CLK fall', dict(v)))
        v.update(WE=0)
        words[k] = d
    for k, d in ((0, 0x55), (1, 0xaa), (2, 0xaa), (4, 0xaa)):
        write(k, d)
    for k in (3, 5, 6, 7):
        write(k, rnd.randint(0, m))
    v.update(RE_N=0, RA=0)
    st.append(('init', 'read word 0', dict(v)))
    for k in (1, 0, 2, 0, 4, 0):
        v.update(RA=k)
        st.append(('read', f'RA -> {k}', dict(v)))
    for _ in range(8):
        v.update(RA=rnd.randint(0, 7))
        st.append(('eread', f'RA -> {v["RA"]}', dict(v)))
    v.update(RA=0)
    st.append(('init', 'read word 0', dict(v)))
    write(0, 0xaa, kind='clkread')
    return st, words


def expected(st):
    """Y (int) at the end of every read step, from the written words."""
    mem, out = {}, {}
    for k, (kind, _, v) in enumerate(st):
        if v['CLK'] and v['WE'] and (k == 0 or not st[k - 1][2]['CLK']):
            mem[v['WA']] = v['WD']
        if v['RE_N'] == 0 and v['OE_N'] == 1 and v['RA'] in mem:
            out[k] = mem[v['RA']]
    return out


def deck(rc, corner, st, period, raw):
    cn = sim.CORNERS[corner]
    vdd = cn['vdd']
    name, ports, lines = rcnet.read(rc)
    want = set(inputs()) | {f'Y[{i}]' for i in range(W)} | {'VPWR', 'VGND'}
    if want - set(ports):
        raise SystemExit(f'FAIL sim_dprf: ports missing in {rc}: {sorted(want - set(ports))}')
    uf, bulks = rcnet.components(lines)
    ties = []
    for rail, alias in (('VPWR', ('VPWR', 'VPB')), ('VGND', ('VGND', 'VNB'))):
        root, seen = uf.f(rail), {}
        for n in list(uf.p):
            if n.split('/')[-1].split('.')[0] in alias and uf.f(n) != root and uf.f(n) not in seen:
                seen[uf.f(n)] = n
        ties += [(rail, n) for n in seen.values()]
    if ties:   # split rails (the baseline's follow-pin rows) tied inside the subckt, as sim.py
        text = open(rc).read()
        tl = ''.join(f'Rtie{k} {n} {rail} 1m\n' for k, (rail, n) in enumerate(ties))
        e = list(re.finditer(r'^\.ends\b.*$', text, re.M | re.I))[-1]
        rc = raw[:-4] + '_tied.spice'
        open(rc, 'w').write(text[:e.start()] + tl + text[e.start():])
    L = [f'* compare/dprf/sim_dprf.py: {name} corner {corner}', sim.spice_models.model_line(cn['section']),
         f'.include "{rc}"', sim.kit_subckt('sky130_fd_sc_hd__buf_2'), f'.temp {cn["temp"]}',
         f'.option nomod nopage {sim.SOLVER}', f'Vdut vdut 0 {vdd}', f'Vdrv vdrv 0 {vdd}',
         'Xdut %s %s' % (' '.join('vdut' if p == 'VPWR' else '0' if p == 'VGND' else sim.node(p) for p in ports), name)]
    for i in range(W):
        L.append(f'Cl{i} {sim.node(f"Y[{i}]")} 0 {sim.CLOAD_F:.4g}')
    edge = sim.EDGE_PS * 1e-12
    for p in inputs():
        n, pts, prev = sim.node(p), [], None
        for k, (_, _, v) in enumerate(st):
            b = level(v, p)
            if prev is None:
                pts.append((0.0, b * vdd))
            elif b != prev:
                pts += [(k * period, prev * vdd), (k * period + edge, b * vdd)]
            prev = b
        L.append(f'Vin_{n} {n}_in 0 PWL({" ".join(f"{t:.6g} {x:.4g}" for t, x in pts)})')
        L.append(f'Xdrv_{n} {n}_in 0 0 vdrv vdrv {n} sky130_fd_sc_hd__buf_2')
    saves = ' '.join([f'v({sim.node(f"Y[{i}]")})' for i in range(W)] + ['i(Vdut)'])
    L += [f'.save {saves}', f'.tran {sim.TSTEP_PS}p {len(st) * period:.6g} 0 {cn["tmax_ps"]:g}p',
          '.control', 'set filetype=binary', 'run', f'write {raw} {saves}', 'quit', '.endc', '.end']
    return '\n'.join(L) + '\n', name, len(ties)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('rc')
    ap.add_argument('corner')
    ap.add_argument('out')
    ap.add_argument('--work')
    a = ap.parse_args()
    if a.corner not in sim.CORNERS:
        ap.error(f'corner {a.corner}: not in tech/sky130/corners.txt')
    work = os.path.abspath(a.work or os.path.dirname(os.path.abspath(a.out)))
    os.makedirs(work, exist_ok=True)
    period = sim.CORNERS[a.corner]['period'] / 2 * STEP_SLEWS * 1e-9
    vdd = sim.CORNERS[a.corner]['vdd']
    st, words = steps_of()
    raw = os.path.join(work, f'dprf_{a.corner}.raw')
    text, name, ties = deck(os.path.abspath(a.rc), a.corner, st, period, raw)
    cir = raw[:-4] + '.cir'
    open(cir, 'w').write(text)
    t0 = time.time()
    r = subprocess.run(['ngspice', '-b', cir], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE'))
    open(cir[:-4] + '.log', 'w').write(r.stdout + r.stderr)
    if r.returncode or not os.path.exists(raw):
        raise SystemExit(f'FAIL sim_dprf {name} {a.corner}: ngspice failed, see {cir[:-4]}.log')
    d = sim.read_raw(raw)
    t = d['time']
    ys = [d[f'v({sim.node(f"Y[{i}]")})'.lower()] for i in range(W)]
    idut = -d['i(vdut)']
    exp = expected(st)
    errors = []
    for k, want in exp.items():
        j = min(np.searchsorted(t, (k + 1) * period - 0.02 * period), len(t) - 1)
        for i in range(W):
            if abs(ys[i][j] - (want >> i & 1) * vdd) > 0.1 * vdd:
                errors.append(f'{st[k][1]}: Y[{i}] = {ys[i][j]:.3f} V, want {want >> i & 1}')
                break

    def last_crossing(k, before, after):
        t0_ = k * period + sim.EDGE_PS * 1e-12 / 2
        lo, hi = np.searchsorted(t, k * period), np.searchsorted(t, (k + 1) * period)
        worst = None
        for i in range(W):
            if before is not None and (before >> i & 1) == (after >> i & 1):
                continue
            c = sim.crossings(t[lo:hi], ys[i][lo:hi], vdd / 2)
            if len(c) == 0:
                errors.append(f'{st[k][1]}: Y[{i}] does not cross')
                continue
            if worst is None or c[-1] - t0_ > worst:
                worst = c[-1] - t0_
        return None if worst is None else round(worst * 1e12, 1)

    def energy(k0, k1):   # fJ over steps k0..k1-1
        lo, hi = np.searchsorted(t, k0 * period), np.searchsorted(t, k1 * period)
        return vdd * np.trapezoid(idut[lo:hi + 1], t[lo:hi + 1]) * 1e15
    reads = [k for k, s in enumerate(st) if s[0] == 'read']
    read_ps = [last_crossing(k, exp.get(k - 1), exp[k]) for k in reads]
    ck = next(k for k, s in enumerate(st) if s[0] == 'clkread')
    clk_ps = last_crossing(ck, 0x55, 0xaa)
    e_read = [energy(k, k + 1) for k, s in enumerate(st) if s[0] in ('read', 'eread')]
    e_write = [energy(k - 1, k + 2) for k, s in enumerate(st) if s[0] == 'write']
    res = dict(cell=name, corner=a.corner, period_ns=period * 1e9, rail_ties=ties, errors=errors,
               read_ps_each=read_ps, read_ps=max(x for x in read_ps if x is not None) if any(read_ps) else None,
               clk_to_y_ps=clk_ps, e_read_fj=round(float(np.mean(e_read)), 2),
               e_write_fj=round(float(np.mean(e_write)), 2), reads=len(e_read), writes=len(e_write),
               ngspice_s=round(time.time() - t0, 1))
    json.dump(res, open(a.out, 'w'), indent=1)
    if errors:
        print(f'FAIL sim_dprf {name} {a.corner}: {len(errors)} wrong values, e.g. {errors[0]}')
        return 3
    print(f"PASS sim_dprf {name} {a.corner}: read RA -> Y {res['read_ps']} ps, CLK -> stored -> Y {clk_ps} ps, "
          f"{res['e_read_fj']} fJ/read, {res['e_write_fj']} fJ/write ({res['ngspice_s']} s)")
    return 0


if __name__ == '__main__':
    sys.exit(main())
