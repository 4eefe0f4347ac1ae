#!/usr/bin/python3
"""make -C char check: every timing arc of every cell re-simulated at a random table point.

  char/check_resim.py [LIB...] [--seed S] [--tol 0.05] [--cells C,...] [--jobs N]

Every timing group of every cell in every Liberty file (default: lib/<library>__<corner>.lib
of every library of cells/ and every Liberty corner of tech/sky130/corners.txt), both
output edges: combinational (both senses), three_state_enable, three_state_disable.  The
point (index_1 i, index_2 j) of each group is drawn at random; the seed is printed
(default: today's date, so that successive days cover other points; --seed repeats a run).

Independent of the table runs: the arc, its side inputs, the enable level and the point
come from the Liberty file itself (function, three_state, timing_type, timing_sense,
index_1/index_2); the bench is a plain transient of its own (one ngspice run per group and
edge; maximum step 1/20 of the output transition claimed at that point, at least 1 ps times
the corner's time scale, ngspice's default step control below it) measured by ngspice's own
`meas`, not by rchar's raw-file code.  Delay 50 %/50 %, transition
20-80 % (as the Liberty header says), at the output's last crossings; three_state_enable:
the output preset (.ic) to the opposite rail; three_state_disable: 10 kOhm to the opposite
rail and 1 nF on the pin (held where the driver keeps it), the delay ends when the output
pin's current has last fallen below 10 % of its value before the edge.
PASS when every delay and transition is within --tol (5 %) of its table entry, or within
1 ps of it (ABS_TOL: a three-state disable delay can be a few ps, and 5 % of that is below
the bench's own step).

Cells with state (an ff or latch group): the clock arc (an edge arc first) at a random
table point, both output edges, by seqresim.py's bench (the state written first, then the
clock edge); their setup and hold constraints are searched by rchar/seqsearch.py when the
tables are made and are not re-simulated here.
"""
import argparse
import datetime
import itertools
import os
import random
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, spice  # noqa: E402
from rchar.boolexpr import evaluate  # noqa: E402
from rchar.corners import CORNERS, ORDER  # noqa: E402
import seqresim  # noqa: E402

ROOT = os.path.dirname(HERE)
PULL_R = 10e3
HOLD_C = 1e3      # pF: a disabled output held where its driver keeps it against PULL_R
ABS_TOL = 0.001   # ns: entries this small are judged against this absolute difference
T1 = 0.1          # ns: the first edge
MAX_POINTS = 10000  # a long window (slow slew, large load) takes a coarser step


def default_seed():
    return datetime.date.today().strftime('%Y%m%d')


def pins_of(cell, direction):
    return [p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == direction]


def complements(cell):
    return {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}


def groups(cell):
    """Every timing group: dict(out, rel, type, sense, tables {name: (i1, i2, values)})."""
    res = []
    for pin in sorted(cell.sub('pin'), key=lambda p: p.name):
        for tg in pin.sub('timing'):
            tabs = {}
            for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
                t = tg.first(name)
                if t is not None and t.cx('index_1') is not None:
                    tabs[name] = liberty.table(t)
            res.append(dict(out=pin.name, rel=tg.attrs['related_pin'].strip('"'),
                            type=tg.attrs.get('timing_type', 'combinational').strip('"'),
                            sense=tg.attrs['timing_sense'].strip('"'), tables=tabs,
                            func=pin.attrs.get('function', '').strip('"'),
                            three=pin.attrs.get('three_state', '').strip('"')))
    return res


def states(cell, g):
    """(e_before, e_after) input states for the output's rise and fall edges of group g, or
    a message.  The related pin switches; the other true inputs are found by search."""
    comp = complements(cell)
    inputs = pins_of(cell, 'input')
    rel = g['rel']
    true_rel = comp.get(rel, rel)
    free = [p for p in inputs if p not in comp and p != true_rel]
    out = {}
    for vals in itertools.product((0, 1), repeat=len(free)):
        env = dict(zip(free, vals))

        def full(v):
            e = dict(env)
            e[true_rel] = v if rel == true_rel else 1 - v   # v is the related pin's own level
            for c, t in comp.items():
                e[c] = 1 - e[t]
            return e
        for v0 in (0, 1):
            e0, e1 = full(v0), full(1 - v0)
            z0 = bool(g['three']) and evaluate(g['three'], e0)
            z1 = bool(g['three']) and evaluate(g['three'], e1)
            f0, f1 = evaluate(g['func'], e0), evaluate(g['func'], e1)
            if g['type'] == 'combinational':
                if z0 or z1 or f0 == f1:
                    continue
                rising_in = v0 == 0
                if (f1 == 1) != (rising_in == (g['sense'] == 'positive_unate')):
                    continue
                out.setdefault('rise' if f1 else 'fall', (e0, e1))
            elif g['type'] == 'three_state_enable':
                if z0 and not z1:
                    out.setdefault('rise' if f1 else 'fall', (e0, e1))
            elif g['type'] == 'three_state_disable':
                if not z0 and z1:
                    # cell_rise: the output was 0 and is pulled up; cell_fall: was 1
                    out.setdefault('rise' if f0 == 0 else 'fall', (e0, e1))
    if set(out) != {'rise', 'fall'}:
        return 'no input states for both edges of %s %s->%s (%s)' % (g['type'], rel, g['out'], sorted(out))
    return out


def pick(seed, corner, cell_name, g):
    """The table point (i, j) of group g for this seed: drawn from a generator seeded with
    the seed and the group's own name, so that a damage demo can find it again."""
    rng = random.Random('%s/%s/%s/%s/%s/%s' % (seed, corner, cell_name, g['out'], g['rel'], g['type']))
    i1, i2, _ = g['tables']['cell_rise']
    return rng.randrange(len(i1)), rng.randrange(len(i2) if i2 else 1)


def deck(cell_name, cell, corner, k, case, netlist, ports, work):
    """One transient for one (group, edge): its own DUT copy, window and step.  Returns
    (Job, (group, edge, names))."""
    g, edge, (e0, e1), slew, load, window, tr = case
    cn = CORNERS[corner]
    vdd = cn['vdd']
    ramp = slew / 0.6
    tstop = T1 + ramp + window
    # the maximum step: 1/20 of the output transition claimed at this point, at least 1 ps
    # (times the corner's time scale) and at most MAX_POINTS steps in the window; ngspice's
    # own step control (its defaults, not the characteriser's) below that
    step = max(0.001 * cn['tscale'], min(tr / 20 if tr else 0.001 * cn['tscale'], tstop / 2000),
               tstop / MAX_POINTS)
    L = ['* check_resim: %s %s, %s %s->%s %s, %s edge' % (cell_name, corner, g['type'], g['rel'], g['out'],
                                                       g['sense'], edge),
         spice.models_line(cn['section'], netlist), netlist, '.temp %g' % cn['temp'],
         '.option nomod nopage', 'Vdd vdd 0 %g' % vdd]
    conn = []
    for p in ports:
        conn.append('vdd' if p in ('VPWR', 'VPB') else '0' if p in ('VGND', 'VNB') else 'c_%s' % p.lower())
    L.append('X0 %s %s' % (' '.join(conn), cell_name + '__chk'))
    for p in sorted(e0):
        a, b = vdd * e0[p], vdd * e1[p]
        if a == b:
            L.append('V_%s c_%s 0 %g' % (p.lower(), p.lower(), a))
        else:
            L.append('V_%s c_%s 0 PWL(0 %g %gn %g %.6gn %g)' % (p.lower(), p.lower(), a, T1, a, T1 + ramp, b))
    for other, ld in sorted(seqresim.smallest_loads(cell).items()):
        if other != g['out']:
            L.append('Co_%s c_%s 0 %.7gp' % (other.lower(), other.lower(), ld))
    o = 'c_%s' % g['out'].lower()
    rel = 'v(c_%s)' % g['rel'].lower()
    in_edge = 'RISE' if e1[g['rel']] else 'FALL'
    out_edge = 'RISE' if edge == 'rise' else 'FALL'
    ctl = []
    if g['type'] == 'three_state_disable':
        L.append('Vs %s %sx 0' % (o, o))
        L.append('Rp %sx %s %g' % (o, 'vdd' if edge == 'rise' else '0', PULL_R))
        L.append('Cl %sx 0 %.7gp' % (o, HOLD_C))
        # |i| last falls below 10 %: i falls through +th or rises through -th, whichever
        # comes last (the pin held: no current of its own capacitance through the pull)
        ctl += ['meas tran i0 FIND i(vs) AT=%gn' % (T1 * 0.5),
                'let th = 0.1 * abs(i0)',
                'meas tran tin WHEN %s=%g %s=1' % (rel, vdd / 2, in_edge),
                'meas tran tp WHEN i(vs)=$&th FALL=LAST',
                'meas tran tn WHEN i(vs)=-$&th RISE=LAST']
        names = 'dis'
    else:
        L.append('Cl %s 0 %.7gp' % (o, load))
        if g['type'] == 'three_state_enable':
            L.append('.ic v(%s)=%g' % (o, 0.0 if edge == 'rise' else vdd))
        # the output's last crossings (as rchar): a dip of the output that the enable couples
        # in before the edge may just touch 80 % (rotlay_sd__einvn_1 at ff, 6 mV from it)
        ctl += ['meas tran d TRIG %s VAL=%g %s=1 TARG v(%s) VAL=%g %s=LAST' % (
                    rel, vdd / 2, in_edge, o, vdd / 2, out_edge),
                'meas tran t TRIG v(%s) VAL=%g %s=LAST TARG v(%s) VAL=%g %s=LAST' % (
                    o, vdd * (0.2 if edge == 'rise' else 0.8), out_edge, o,
                    vdd * (0.8 if edge == 'rise' else 0.2), out_edge)]
        names = 'edge'
    L += ['.control', 'set num_threads=1', 'tran %gn %.6gn 0 %gn' % (step, tstop, step)]
    L += ctl + ['quit', '.endc', '.end']
    wd = os.path.join(work, corner, cell_name, '%02d' % k)
    job = spice.Job('check %s %s %s %s (%s)' % (corner[:2], cell_name, g['rel'], g['type'][:12], edge), wd,
                    '\n'.join(L) + '\n')
    return job, (g, edge, names)


def measured(log):
    vals = {}
    for m in re.finditer(r'^(\w+)\s*=\s*([-+0-9.eE]+)', log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def seq_arc(seed, corner, name, cell):
    """seqresim's clock arc of a cell with state, at the table point this seed picks."""
    return seqresim.pick_arc(cell, lambda n1, n2: pick(seed, corner, name, dict(
        out='seq', rel='clock', type='edge', tables={'cell_rise': (range(n1), range(n2), None)})))


def seq_job(name, cell, corner, args, rcdir):
    """The clock arc of a cell with state at a random table point: (Job, (arc, plan, 'seq'))."""
    cn = CORNERS[corner]
    arc = seq_arc(args.seed, corner, name, cell)
    if arc is None:
        return None
    rc = sources.extract(name, rcdir)
    ports, net = spice.dut_netlist(rc, name, name + '__chks')
    L, tstop, mplan = seqresim.bench(0, name, cell, arc, ports, cn['vdd'], cn['tscale'])
    deck = ['* check_resim: %s %s, %s %s->%s' % (name, corner, arc['type'], arc['rel'], arc['out']),
            spice.models_line(cn['section'], net), net, '.temp %g' % cn['temp'], '.option nomod nopage',
            'Vdd vdd 0 %g' % cn['vdd']] + L + ['.tran 1p %.6gn' % tstop, '.end']
    job = spice.Job('check %s %s %s (seq)' % (corner[:2], name, arc['rel']),
                    os.path.join(args.work, corner, name, 'seq'), '\n'.join(deck) + '\n')
    job.meta = dict(corner=corner, cell=name)
    job.allow = r'^Error: measure\s|^\s*meas tran .* failed!$'
    return job, (arc, mplan, 'seq')


def seq_result(job, arc, mplan, vals, tol):
    """(failures, numbers checked) of a sequential cell's job; prints its line."""
    rise_sim = next((vals.get(n) for n, r in mplan if r), None)
    fall_sim = next((vals.get(n) for n, r in mplan if not r), None)
    msgs, ok, n = [], True, 0
    for what, sim, tab in (('cell_rise', rise_sim, arc['rise']), ('cell_fall', fall_sim, arc['fall'])):
        if sim is None:
            ok = False
            msgs.append('%s: no measurement' % what)
            continue
        sim *= 1e9
        err = abs(tab - sim)
        ok &= err <= tol * abs(sim) or err <= ABS_TOL
        n += 1
        msgs.append('%s table %.5f sim %.5f (%+.1f %%)' % (what, tab, sim, 100 * (tab - sim) / sim if sim else 0.0))
    i, j = arc['point']
    print('%s check %s %s %s %s->%s [%d][%d]: %s' % ('PASS' if ok else 'FAIL', job.meta['corner'], job.meta['cell'],
                                                     arc['type'], arc['rel'], arc['out'], i, j, '; '.join(msgs)))
    return (0 if ok else 1), n


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('libs', nargs='*', help='Liberty files (default: lib/<library>__<corner>.lib of every Liberty corner)')
    ap.add_argument('--library', help='one library (default: every library, sources.libraries())')
    ap.add_argument('--cells', help='comma list (default: every cell with a timing arc)')
    ap.add_argument('--seed', default=default_seed(), help='seed of the random points (default: the date)')
    ap.add_argument('--tol', type=float, default=0.05)
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'check'))
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    args = ap.parse_args(argv)
    libs = args.libs or [sources.lib_file(lib, c) for lib in ([args.library] if args.library else sources.libraries())
                         for c in ORDER]
    missing = [p for p in libs if not os.path.exists(p)]
    if not libs or missing:
        print('FAIL check: no Liberty file %s' % ' '.join(os.path.relpath(p, ROOT) for p in missing))
        return 1
    print('check_resim: seed %s (repeat with --seed %s), tolerance %.0f %%' % (args.seed, args.seed, 100 * args.tol))
    t0 = time.time()
    rcdir = os.path.join(args.work, 'rc')
    jobs, plans = [], []
    for libf in libs:
        lib = liberty.Library(libf)
        corner = lib.header.attrs.get('default_operating_conditions', '').strip('"')
        if corner not in CORNERS:
            print('FAIL check %s: unknown corner %r' % (libf, corner))
            return 1
        names = args.cells.split(',') if args.cells else lib.cell_names()
        for name in names:
            cell = lib.cell(name)
            if seqresim.state_group(cell)[0]:
                r = seq_job(name, cell, corner, args, rcdir)
                if r:
                    jobs.append(r[0])
                    plans.append(r[1])
                continue
            gs = [g for g in groups(cell) if 'cell_rise' in g['tables']]
            if not gs:
                continue
            cases = []
            for g in gs:
                st = states(cell, g)
                if isinstance(st, str):
                    print('FAIL check %s %s: %s' % (corner, name, st))
                    return 1
                i, j = pick(args.seed, corner, name, g)
                i1, i2, _ = g['tables']['cell_rise']
                slew, load = i1[i], (i2[j] if i2 else 0.0005)
                # the window: from the claimed numbers at this point, generously (a halved
                # table still leaves room for the true edge)
                d = max(abs(g['tables'][t][2][i][j]) for t in ('cell_rise', 'cell_fall'))
                tr = max([abs(g['tables'][t][2][i][j]) for t in ('rise_transition', 'fall_transition')
                          if t in g['tables']] + [0.0])
                window = 4 * (d + tr) + 1.2 * slew / 0.6 + 0.3 * CORNERS[corner]['tscale']
                g['point'] = (i, j)
                for edge in ('rise', 'fall'):
                    t = g['tables'].get(edge + '_transition')
                    cases.append((g, edge, st[edge], slew, load, window, abs(t[2][i][j]) if t else 0.0))
            rc = sources.extract(name, rcdir)
            ports, net = spice.dut_netlist(rc, name, name + '__chk')
            for k, case in enumerate(cases):
                job, plan = deck(name, cell, corner, k, case, net, ports, args.work)
                job.meta = dict(corner=corner, cell=name)
                # a `meas` that finds nothing prints an error: judged below as a missing number
                job.allow = r'^Error: measure\s|^\s*meas tran .* failed!$'
                jobs.append(job)
                plans.append(plan)
    spice.run_jobs(jobs, args.jobs, 'check ')
    nfail = ncheck = narcs = 0
    for job, (g, edge, kind) in zip(jobs, plans):
        with open(os.path.join(job.workdir, 'ngspice.out')) as f:
            vals = measured(f.read())
        if kind == 'seq':
            bad, n = seq_result(job, g, edge, vals, args.tol)
            nfail += bad
            ncheck += n
            narcs += 1
            continue
        narcs += 0.5
        i, j = g['point']
        checks = []
        if kind == 'dis':
            ends = [e for e in (vals.get('tp'), vals.get('tn')) if e is not None]
            tin = vals.get('tin')
            checks.append(('cell_' + edge, (max(ends) - tin) if ends and tin is not None else None))
        else:
            checks.append(('cell_' + edge, vals.get('d')))
            if edge + '_transition' in g['tables']:
                checks.append((edge + '_transition', vals.get('t')))
        msgs, ok = [], True
        for tname, sim in checks:
            tab = g['tables'][tname][2][i][j]
            if sim is None:
                ok = False
                msgs.append('%s: no measurement' % tname)
                continue
            sim *= 1e9
            err = abs(tab - sim)
            good = err <= args.tol * abs(sim) or err <= ABS_TOL
            ok &= good
            ncheck += 1
            msgs.append('%s table %.5f sim %.5f (%+.1f %%)' % (tname, tab, sim,
                                                              100 * (tab - sim) / sim if sim else 0.0))
        nfail += 0 if ok else 1
        print('%s check %s %s %s %s->%s %s [%d][%d]: %s' % (
            'PASS' if ok else 'FAIL', job.meta['corner'], job.meta['cell'], g['type'], g['rel'],
            g['out'], g['sense'], i, j, '; '.join(msgs)))
    print('%s check: %d numbers of %d arcs x 2 edges, %s within %.0f %% (seed %s, %.0f s)' % (
        'PASS' if nfail == 0 else 'FAIL', ncheck, int(narcs),
        'all' if nfail == 0 else '%d edges NOT' % nfail, 100 * args.tol, args.seed, time.time() - t0))
    return 0 if nfail == 0 else 1


if __name__ == '__main__':
    sys.exit(main())
