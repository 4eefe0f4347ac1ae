#!/usr/bin/python3
"""make -C char check: one arc of every cell re-simulated by a separate, simple bench.

Independent of the table run: the arc, its side inputs and the point come from the
Liberty file itself (function, timing_sense, index_1[3]/index_2[3]); the bench is a
plain transient (all cells of a corner in one deck, fixed 1-2 ps time step) measured
by ngspice's own .meas, not by rchar's raw-file code.  PASS when cell_rise and
cell_fall are both within --tol (10 %) of the table entry.
"""
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, spice  # noqa: E402
from rchar.boolexpr import evaluate  # noqa: E402
from rchar.corners import CORNERS, ORDER  # noqa: E402
import seqresim  # noqa: E402

ROOT = os.path.dirname(HERE)
POINT = 3


def pick_arc(cell):
    """First combinational arc (pins sorted by name); returns a dict or None.  A cell with
    state (ff/latch group) has its own bench: seqresim.py."""
    if seqresim.state_group(cell)[0]:
        return seqresim.pick_arc(cell)
    for pin in sorted(cell.sub('pin'), key=lambda p: p.name):
        for tg in pin.sub('timing'):
            if tg.attrs.get('timing_type', 'combinational').strip('"') != 'combinational':
                continue
            s, l, rise = liberty.table(tg.first('cell_rise'))
            _, _, fall = liberty.table(tg.first('cell_fall'))
            i = min(POINT, len(s) - 1)
            j = min(POINT, len(l) - 1)
            return dict(out=pin.name, rel=tg.attrs['related_pin'].strip('"'),
                        sense=tg.attrs['timing_sense'].strip('"'), slew=s[i], load=l[j],
                        rise=rise[i][j], fall=fall[i][j], func=pin.attrs['function'].strip('"'),
                        three=pin.attrs.get('three_state', '').strip('"'), pin=pin)
    return None


def side_state(cell, arc):
    inputs = [p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    rel = arc['rel']
    true_rel = comp.get(rel, rel)
    free = [p for p in inputs if p not in comp and p != true_rel]
    for vals in itertools.product((0, 1), repeat=len(free)):
        env = dict(zip(free, vals))

        def full(v):
            e = dict(env)
            e[true_rel] = v
            for c, t in comp.items():
                e[c] = 1 - e[t]
            return e
        e0, e1 = full(0), full(1)
        if rel != true_rel:   # the arc's pin is a complement rail
            e0, e1 = full(1), full(0)
        if arc['three'] and (evaluate(arc['three'], e0) or evaluate(arc['three'], e1)):
            continue
        f0, f1 = evaluate(arc['func'], e0), evaluate(arc['func'], e1)
        if f0 != f1 and (f1 == 1) == (arc['sense'] == 'positive_unate'):
            return e0, comp
    return None, comp


def make_deck(lib, corner, names, rcdir, args, serial):
    """One ngspice deck for a few cells of one Liberty file; returns (job, plan) or None."""
    libf = lib.path
    cn = CORNERS[corner]
    vdd = cn['vdd']
    lines = ['* check_resim bench, %s, %s' % (os.path.basename(libf), corner),
             '.lib "%s" %s' % (spice.MODELS, cn['section']), '.temp %g' % cn['temp'],
             '.option nomod nopage']
    plan = []
    tstop = 0.0
    for k, name in enumerate(names):
        cell = lib.cell(name)
        arc = pick_arc(cell)
        if arc is None:
            continue
        if 'kind' in arc:   # a sequential cell: seqresim's bench
            rc = sources.extract(name, rcdir)
            ports, net = spice.dut_netlist(rc, name, name + '__chks')
            L, ts, mplan = seqresim.bench(k, name, cell, arc, ports, vdd, cn['tscale'])
            lines += [net] + L
            tstop = max(tstop, ts)
            plan.append((k, name, arc, mplan))
            continue
        state, comp = side_state(cell, arc)
        if state is None:
            print('FAIL check %s %s: no sensitising state for %s->%s' % (corner, name, arc['rel'], arc['out']))
            return None
        rc = sources.extract(name, rcdir)
        ports, net = spice.dut_netlist(rc, name, name + '__chk')
        lines.append(net)
        ramp = arc['slew'] / 0.6
        W = 1.2 * ramp + 0.5 * cn['max_tran']
        tstop = max(tstop, 0.2 + 2 * W)
        conn = []
        for p in ports:
            if p in ('VPWR', 'VPB'):
                conn.append('vdd')
            elif p in ('VGND', 'VNB'):
                conn.append('0')
            else:
                conn.append('c%d_%s' % (k, p.lower()))
        lines.append('X%d %s %s__chk' % (k, ' '.join(conn), name))
        rel = arc['rel']
        drive = {rel: 0}
        if rel in comp:
            drive[comp[rel]] = 1
        elif rel in comp.values():
            drive[[c for c, t in comp.items() if t == rel][0]] = 1
        for p, v in sorted(state.items()):
            if p in drive:
                continue
            lines.append('V%d_%s c%d_%s 0 %g' % (k, p.lower(), k, p.lower(), vdd * v))
        for p, v0 in sorted(drive.items()):
            v1 = 1 - v0
            lines.append('V%d_%s c%d_%s 0 PWL(0 %g 0.2n %g %.6gn %g %.6gn %g %.6gn %g)' % (
                k, p.lower(), k, p.lower(), vdd * v0, vdd * v0, 0.2 + ramp, vdd * v1,
                0.2 + W, vdd * v1, 0.2 + W + ramp, vdd * v0))
        lines.append('C%d c%d_%s 0 %.7gp' % (k, k, arc['out'].lower(), arc['load']))
        pos = arc['sense'] == 'positive_unate'
        inn = 'v(c%d_%s)' % (k, rel.lower())
        out = 'v(c%d_%s)' % (k, arc['out'].lower())
        # first input edge: rel rises (0 -> 1)
        lines.append('.meas tran d%d_a TRIG %s VAL=%g RISE=1 TARG %s VAL=%g %s=1' % (
            k, inn, vdd / 2, out, vdd / 2, 'RISE' if pos else 'FALL'))
        lines.append('.meas tran d%d_b TRIG %s VAL=%g FALL=1 TARG %s VAL=%g %s=1' % (
            k, inn, vdd / 2, out, vdd / 2, 'FALL' if pos else 'RISE'))
        plan.append((k, name, arc, pos))
    lines.insert(4, 'Vdd vdd 0 %g' % vdd)
    step = 1
    lines.append('.tran %dp %.6gn' % (step, tstop))
    lines.append('.end')
    wd = os.path.join(args.work, corner, 'deck%d' % serial)
    job = spice.Job('check %s %s' % (corner, ' '.join(n.split('__')[1] for n in names)), wd,
                    '\n'.join(lines) + '\n', meta=dict(corner=corner, lib=libf))
    return job, plan


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('libs', nargs='*', help='Liberty files (default lib/rotlay_sc__<corner>.lib of every Liberty corner)')
    ap.add_argument('--cells', help='comma list (default: every cell with a timing arc)')
    ap.add_argument('--tol', type=float, default=0.10)
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'check'))
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--group', type=int, default=5, help='cells per ngspice deck')
    args = ap.parse_args(argv)
    libs = args.libs or [os.path.join(ROOT, 'lib', 'rotlay_sc__%s.lib' % c) for c in ORDER]
    missing = [p for p in libs if not os.path.exists(p)]
    if not libs or missing:
        print('FAIL check: no Liberty file %s' % ' '.join(os.path.relpath(p, ROOT) for p in missing))
        return 1
    t0 = time.time()
    rcdir = os.path.join(args.work, 'rc')
    jobs = []
    plans = []
    for libf in libs:
        lib = liberty.Library(libf)
        corner = lib.header.attrs.get('default_operating_conditions', '').strip('"')
        if corner not in CORNERS:
            print('FAIL check %s: unknown corner %r' % (libf, corner))
            return 1
        names = args.cells.split(',') if args.cells else lib.cell_names()
        names = [n for n in names if pick_arc(lib.cell(n)) is not None]
        for g in range(0, len(names), args.group):
            r = make_deck(lib, corner, names[g:g + args.group], rcdir, args, len(jobs))
            if r is None:
                return 1
            jobs.append(r[0])
            plans.append(r[1])
    spice.run_jobs(jobs, args.jobs, 'check ')
    nfail = 0
    ncheck = 0
    for job, plan in zip(jobs, plans):
        with open(os.path.join(job.workdir, 'ngspice.out')) as f:
            log = f.read()
        meas = {m.group(1).lower(): float(m.group(2)) for m in
                re.finditer(r'^(d\d+_[ab]|s\d+_\d)\s*=\s*([-+0-9.eE]+)', log, re.M)}
        for k, name, arc, pos in plan:
            if 'kind' in arc:   # sequential: pos is seqresim's [(meas name, output rises)]
                rise_sim = next((meas.get(n) for n, r in pos if r), None)
                fall_sim = next((meas.get(n) for n, r in pos if not r), None)
            else:
                a, b = meas.get('d%d_a' % k), meas.get('d%d_b' % k)
                rise_sim = (a if pos else b)
                fall_sim = (b if pos else a)
            msgs = []
            ok = True
            for what, sim, tab in (('cell_rise', rise_sim, arc['rise']), ('cell_fall', fall_sim, arc['fall'])):
                if sim is None:
                    ok = False
                    msgs.append('%s: no measurement' % what)
                    continue
                sim *= 1e9
                e = (tab - sim) / sim
                ok = ok and abs(e) <= args.tol
                msgs.append('%s table %.5f sim %.5f (%+.1f %%)' % (what, tab, sim, 100 * e))
            ncheck += 1
            nfail += 0 if ok else 1
            print('%s check %s %s %s->%s at slew %.5g ns, load %.5g pF: %s' % (
                'PASS' if ok else 'FAIL', job.meta['corner'], name, arc['rel'], arc['out'],
                arc['slew'], arc['load'], '; '.join(msgs)))
    print('%s check: %d/%d arcs within %.0f %% (%.0f s)' % ('PASS' if nfail == 0 else 'FAIL',
                                                           ncheck - nfail, ncheck, 100 * args.tol,
                                                           time.time() - t0))
    return 0 if nfail == 0 else 1


if __name__ == '__main__':
    sys.exit(main())
