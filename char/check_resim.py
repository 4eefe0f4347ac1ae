#!/usr/bin/python3
"""make -C char check: every delay timing group of every cell re-simulated at fixed table points.

  char/check_resim.py [LIB... | --library L,...] [--points FILE] [--cells C,...] [--jobs N] [--report FILE] [--listed]
  char/check_resim.py [LIB... | --library L,...] --score --seed S [--cells C,...] [--jobs N]

The points are the fixed list char/points.txt (char/points.py: every delay timing group of
every cell at every Liberty corner, the four table corners and the middle over each library,
at least two points a cell), the same on every run; `char/points.py check` runs first and a
gap in the list fails the check.  Both output edges at each point: combinational (both
senses), three_state_enable, three_state_disable, and every delay group of the cells with
state (clock arcs, a latch's transparent arc, a flip-flop's clear or preset arc).

Independent of the table runs: the arc, its side inputs, the enable level and the point's
slew and load come from the Liberty file itself (function, three_state, timing_type,
timing_sense, index_1/index_2); the bench is a plain transient of its own (one ngspice run per
group, point and edge; maximum step 1/20 of the output transition claimed at that point, at
least 1 ps times the corner's time scale, ngspice's default step control below it) measured by
ngspice's own `meas`, not by rchar's raw-file code.  Delay 50 %/50 %, transition 20-80 % (as
the Liberty header says), at the output's last crossings; three_state_enable: the output preset
(.ic) to the opposite rail; three_state_disable: 10 kOhm to the opposite rail and 1 nF on the
pin (held where the driver keeps it), the delay ends when the output pin's current has last
fallen below 10 % of its value before the edge.  Cells with state: seqresim.py's bench (the
state written first, then the related edge).  Their constraint groups (setup, hold, recovery,
removal, min_pulse_width) are re-simulated by char/check_constraints.py at the fixed points of
char/constraint_points.txt (a bench of its own, the tables' criterion: pass at the entry plus a
margin, fail at the entry minus it), the next step of `make -C char check`; --report keeps that
check's section of the report.

A number is within when it is within --tol (5 %) of its table entry, or within 1 ps of it
(ABS_TOL: a three-state disable delay can be a few ps, and 5 % of that is below the bench's own
step).  Each point is PASS (every number within), MISS (measured, a number outside) or FAIL
(a number not measured, or ngspice failed: undecided).  Per library and corner the check prints
how many points it checked and how many were within; --report writes that table and every
miss (reports/resim.md).  Exit status: 0 when every point passed (with --listed: when every
point was decided, the misses being listed rows of `make targets`), 1 on a miss, 2 when a
point is undecided or the list does not cover the Liberty.

--score --seed S: the score outside the gate (`make -C char score SEED=S`): one point per
timing group drawn with the seed instead of the list; prints `score: K of M points within 5 %`
and every miss, and exits 0 whatever it finds.  Nothing in `make test` runs it.
"""
import argparse
import itertools
import os
import random
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, spice  # noqa: E402
from rchar.boolexpr import evaluate  # noqa: E402
from rchar.corners import CORNERS, ORDER  # noqa: E402
import seqresim  # noqa: E402
import points as points_mod  # noqa: E402

ROOT = os.path.dirname(HERE)
PULL_R = 10e3
HOLD_C = 1e3      # pF: a disabled output held where its driver keeps it against PULL_R
ABS_TOL = 0.001   # ns: entries this small are judged against this absolute difference
CONSTRAINTS = '## Constraints re-simulated at fixed points'   # check_constraints.py's section of the report
T1 = 0.1          # ns: the first edge
MAX_POINTS = 10000  # a long window (slow slew, large load) takes a coarser step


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
                            sense=tg.attrs.get('timing_sense', '-').strip('"'), tables=tabs,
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


def draw(seed, corner, cell_name, g):
    """The score's table point (i, j) of group g: drawn from a generator seeded with the given
    seed and the group's own name (`make -C char score SEED=S`; never in the gate)."""
    rng = random.Random('%s/%s/%s/%s/%s/%s/%s' % (seed, corner, cell_name, g['pin'], g['related'], g['type'],
                                                  g['sense']))
    return rng.randrange(g['n1']), rng.randrange(g['n2'])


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


def seq_tran(arc, tscale, tstop):
    """The transient of a bench with state: the combinational benches' step rule (the maximum
    step 1/20 of the smallest output transition claimed at this point, at least 1 ps times the
    corner's time scale, ngspice's own step control below it)."""
    tr = min([abs(x) for x in arc['trans'].values()] or [0.0])
    step = max(0.001 * tscale, min(tr / 20 if tr else 0.001 * tscale, tstop / 2000), tstop / MAX_POINTS)
    return '.tran %gn %.6gn 0 %gn' % (step, tstop, step)


def seq_job(name, cell, corner, arc, k, work, rcdir):
    """The bench of one delay group of a cell with state at one point: (Job, plan)."""
    cn = CORNERS[corner]
    rc = sources.extract(name, rcdir)
    ports, net = spice.dut_netlist(rc, name, name + '__chks')
    L, tstop, mplan = seqresim.bench(0, name, cell, arc, ports, cn['vdd'], cn['tscale'])
    deck_ = ['* check_resim: %s %s, %s %s->%s [%d][%d]' % (name, corner, arc['type'], arc['rel'], arc['out'],
                                                        arc['point'][0], arc['point'][1]),
             spice.models_line(cn['section'], net), net, '.temp %g' % cn['temp'], '.option nomod nopage',
             'Vdd vdd 0 %g' % cn['vdd']] + L + [seq_tran(arc, cn['tscale'], tstop), '.end']
    job = spice.Job('check %s %s %s->%s (seq)' % (corner[:2], name, arc['rel'], arc['out']),
                    os.path.join(work, corner, name, 's%02d' % k), '\n'.join(deck_) + '\n')
    job.allow = r'^Error: measure\s|^\s*meas tran .* failed!$'
    return job, mplan


def last_fall(tp, tn):
    """The disable's end: the later of the current's last fall through +10 % and its last rise
    through -10 % (either may be absent: None), None when neither was seen."""
    ends = [e for e in (tp, tn) if e is not None]
    return max(ends) if ends else None


def judge(checks, tol):
    """checks [(table name, table value, simulated ns or None)] -> (verdict, messages, numbers)."""
    msgs, verdict, n = [], 'PASS', 0
    for tname, tab, sim in checks:
        if sim is None:
            verdict = 'FAIL'
            msgs.append('%s: no measurement' % tname)
            continue
        err = abs(tab - sim)
        if not (err <= tol * abs(sim) or err <= ABS_TOL) and verdict == 'PASS':
            verdict = 'MISS'
        n += 1
        msgs.append('%s table %.5f sim %.5f (%+.1f %%)' % (tname, tab, sim, 100 * (tab - sim) / sim if sim else 0.0))
    return verdict, msgs, n


class Point:
    """One point of the list (or of the score's draw): its cell, group, table index, its jobs
    and, once they ran, its verdict."""

    def __init__(self, library, corner, name, g, ij):
        self.library, self.corner, self.name, self.g, self.ij = library, corner, name, g, ij
        self.parts = []          # (job, how to read it)
        self.verdict, self.msgs, self.numbers = None, [], 0

    def label(self):
        g = self.g
        return '%s %s %s %s->%s %s [%d][%d]' % (self.corner, self.name, g['type'], g['related'], g['pin'],
                                                g['sense'], self.ij[0], self.ij[1])


def plan_points(args, libs, chosen):
    """Points (with their jobs) of every Liberty file; chosen(corner, name, group) gives the
    table points of a group.  Raises RuntimeError on a group it cannot bench."""
    rcdir = os.path.join(args.work, 'rc')
    pts = []
    for libf in libs:
        lib = liberty.Library(libf)
        corner = lib.header.attrs.get('default_operating_conditions', '').strip('"')
        if corner not in CORNERS:
            raise RuntimeError('%s: unknown corner %r' % (os.path.relpath(libf, ROOT), corner))
        names = [n for n in lib.cell_names() if not args.cells or n in args.cells.split(',')]
        for name in names:
            cell = lib.cell(name)
            library = name.split('__')[0]
            seq = seqresim.state_group(cell)[0] is not None
            byg = {(g['out'], g['rel'], g['type'], g['sense']): g for g in groups(cell)}
            k = 0
            for pg in points_mod.delay_groups(cell):
                for ij in chosen(corner, name, pg):
                    pt = Point(library, corner, name, pg, ij)
                    pts.append(pt)
                    i, j = ij
                    if seq:
                        arc = seqresim.arc_at(cell, pg, ij)
                        if arc is None:
                            raise RuntimeError('%s: no bench for a group of a cell with state' % pt.label())
                        job, mplan = seq_job(name, cell, corner, arc, k, args.work, rcdir)
                        k += 1
                        pt.parts.append((job, ('seq', arc, mplan)))
                        continue
                    g = byg[(pg['pin'], pg['related'], pg['type'], pg['sense'])]
                    st = states(cell, g)
                    if isinstance(st, str):
                        raise RuntimeError('%s %s: %s' % (corner, name, st))
                    i1, i2, _ = g['tables']['cell_rise']
                    slew, load = i1[i], (i2[j] if i2 else 0.0005)
                    # the window: from the claimed numbers at this point, generously (a halved
                    # table still leaves room for the true edge)
                    d = max(abs(g['tables'][t][2][i][j]) for t in ('cell_rise', 'cell_fall'))
                    tr = max([abs(g['tables'][t][2][i][j]) for t in ('rise_transition', 'fall_transition')
                              if t in g['tables']] + [0.0])
                    window = 4 * (d + tr) + 1.2 * slew / 0.6 + 0.3 * CORNERS[corner]['tscale']
                    rc = sources.extract(name, rcdir)
                    ports, net = spice.dut_netlist(rc, name, name + '__chk')
                    for edge in ('rise', 'fall'):
                        t = g['tables'].get(edge + '_transition')
                        case = (g, edge, st[edge], slew, load, window, abs(t[2][i][j]) if t else 0.0)
                        job, plan = deck(name, cell, corner, k, case, net, ports, args.work)
                        k += 1
                        # a `meas` that finds nothing prints an error: judged below as a missing number
                        job.allow = r'^Error: measure\s|^\s*meas tran .* failed!$'
                        pt.parts.append((job, ('comb', g, plan)))
    return pts


def verdict_of(pt, tol):
    """Reads the point's ngspice logs: its verdict, messages and the numbers it compared."""
    i, j = pt.ij
    checks = []
    for job, how in pt.parts:
        try:
            with open(os.path.join(job.workdir, 'ngspice.out')) as f:
                vals = measured(f.read())
        except OSError:
            vals = {}
        if how[0] == 'seq':
            _, arc, mplan = how
            sims = {}
            for mname, rise, what in mplan:
                v = vals.get(mname.lower())
                tname = ('cell_' if what == 'delay' else '') + ('rise' if rise else 'fall') + \
                    ('' if what == 'delay' else '_transition')
                if what == 'tran' and tname not in arc['trans']:
                    continue
                tab = arc['rise' if rise else 'fall'] if what == 'delay' else arc['trans'][tname]
                sims.setdefault((tname, tab), []).append(None if v is None else v * 1e9)
            for (tname, tab), vs in sims.items():
                if arc['bench'] == 'async' and None not in vs:
                    vs = [max(vs)]    # a clear/preset table holds the slower clock level (seqresim.py)
                checks += [(tname, tab, v) for v in vs]
            continue
        _, g, (_, edge, kind) = how
        if kind == 'dis':
            end, tin = last_fall(vals.get('tp'), vals.get('tn')), vals.get('tin')
            sim = (end - tin) if end is not None and tin is not None else None
            checks.append(('cell_' + edge, g['tables']['cell_' + edge][2][i][j], None if sim is None else sim * 1e9))
        else:
            d = vals.get('d')
            checks.append(('cell_' + edge, g['tables']['cell_' + edge][2][i][j], None if d is None else d * 1e9))
            if edge + '_transition' in g['tables']:
                t = vals.get('t')
                checks.append((edge + '_transition', g['tables'][edge + '_transition'][2][i][j],
                               None if t is None else t * 1e9))
    pt.verdict, pt.msgs, pt.numbers = judge(checks, tol)


def summary(pts, count='numbers'):
    """{(library, corner): [points, within, missed, undecided, the sum of each point's `count`]}
    in the list's order (check_constraints.py counts its tables)."""
    res = {}
    for pt in pts:
        r = res.setdefault((pt.library, pt.corner), [0, 0, 0, 0, 0])
        r[0] += 1
        r[1 + ('PASS', 'MISS', 'FAIL').index(pt.verdict)] += 1
        r[4] += getattr(pt, count)
    return res


def run_label():
    """The run a report names: `git <short hash>`, and whether tracked files had changes."""
    head = subprocess.run(['git', '-C', ROOT, 'rev-parse', '--short', 'HEAD'], capture_output=True, text=True)
    dirty = subprocess.run(['git', '-C', ROOT, 'status', '--porcelain', '--untracked-files=no'],
                           capture_output=True, text=True)
    return 'git %s%s' % (head.stdout.strip() or '(no commit)', ' (with uncommitted changes)' if dirty.stdout.strip() else '')


def write_report(path, pts, tol, command):
    """The measured table per library and corner, and every point that was not within."""
    sm = summary(pts)
    run = run_label()
    L = ['# Liberty re-simulated at fixed table points (generated)', '',
         'Written by `%s` (char/check_resim.py) at %s, from the fixed list `char/points.txt`; do not edit.' % (
             command, run),
         'Each point is one delay timing group of one cell at one table index, both output edges',
         're-simulated by a bench of its own; a point is within when every delay and transition there is',
         'within %.0f %% (or 1 ps) of its table entry. A missed point stays on the list: it is a row of' % (100 * tol),
         '`make targets` (targets.txt: `*-liberty-resim`), never dropped.', '']
    for library in sorted({l for l, _ in sm}):
        L += ['## %s' % library, '', '| corner | points | numbers | within %.0f %% | missed | undecided |' % (100 * tol),
              '|---|---:|---:|---:|---:|---:|']
        for corner in ORDER:
            r = sm.get((library, corner))
            if r:
                L.append('| %s | %d | %d | %d | %d | %d |' % (corner, r[0], r[4], r[1], r[2], r[3]))
        L.append('')
    bad = [pt for pt in pts if pt.verdict != 'PASS']
    L += ['## Points not within', '']
    L += ['- %s %s: %s' % (pt.verdict, pt.label(), '; '.join(pt.msgs)) for pt in bad] or ['none']
    # the constraint section (char/check_constraints.py writes it) is kept as it stands
    text = '\n'.join(L) + '\n'
    old = open(path).read() if os.path.exists(path) else ''
    if '\n' + CONSTRAINTS in old:
        text += '\n' + CONSTRAINTS + old.split('\n' + CONSTRAINTS, 1)[1]
    tmp = path + '.tmp'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('libs', nargs='*', help='Liberty files (default: lib/<library>__<corner>.lib of every Liberty corner)')
    ap.add_argument('--library', help='libraries, a comma list (default: every library, sources.libraries())')
    ap.add_argument('--cells', help='comma list (default: every cell with a timing arc)')
    ap.add_argument('--points', default=points_mod.POINTS, help='the fixed list (default char/points.txt)')
    ap.add_argument('--score', action='store_true', help='the score: points drawn with --seed, not the list')
    ap.add_argument('--seed', help='the seed of the score (required with --score, refused without it)')
    ap.add_argument('--report', help='write the table per library and corner and every miss here')
    ap.add_argument('--listed', action='store_true', help='exit 0 when every point was decided (misses listed)')
    ap.add_argument('--tol', type=float, default=0.05)
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'check'))
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    args = ap.parse_args(argv)
    if args.score != (args.seed is not None):
        ap.error('--seed goes with --score (the score draws its points from it; the check uses the fixed list)')
    known = sources.libraries()
    chosen = args.library.split(',') if args.library else known
    if set(chosen) - set(known):
        ap.error('--library %s: not one of %s' % (args.library, ','.join(known)))
    libs = args.libs or [sources.lib_file(lib, c) for lib in chosen for c in ORDER]
    missing = [p for p in libs if not os.path.exists(p)]
    if not libs or missing:
        print('FAIL check: no Liberty file %s' % ' '.join(os.path.relpath(p, ROOT) for p in missing))
        return 2
    t0 = time.time()
    try:
        if args.score:
            print('check_resim: score, one point a timing group drawn with seed %s, tolerance %.0f %%' % (
                args.seed, 100 * args.tol))
            pts = plan_points(args, libs, lambda corner, name, g: [draw(args.seed, corner, name, g)])
        else:
            listed = points_mod.load(args.points)
            groups = points_mod.groups_of(libs)
            cells = set(args.cells.split(',')) if args.cells else None
            if cells:
                groups = {k: g for k, g in groups.items() if k[1] in cells}
            if cells or args.libs:
                # a part of the libraries (a damaged copy, a few cells): every group has a point
                have = {points_mod.key(p) for p in listed}
                gaps = ['no point for %s (char/points.py add writes one)' % ' '.join(k)
                        for k in sorted(groups) if k not in have]
            else:
                # the list's points of these libraries and their coverage (a point of a library
                # that does not exist is an error whatever is checked)
                gaps = ['%s: no such library %r' % (p['line'], p['cell'].split('__')[0]) for p in listed
                        if p['cell'].split('__')[0] not in known]
                gaps += points_mod.check([p for p in listed if p['cell'].split('__')[0] in chosen], groups)
            for m in gaps:
                print('FAIL check: %s' % m)
            if gaps:
                return 2
            print('check_resim: %d fixed points of %s, tolerance %.0f %%' % (
                len(listed), os.path.relpath(args.points, ROOT), 100 * args.tol))
            at = {}
            for p in listed:
                at.setdefault(points_mod.key(p), []).append((p['i'], p['j']))
            pts = plan_points(args, libs, lambda corner, name, g: at.get(
                (corner, name, g['pin'], g['related'], g['type'], g['sense']), []))
    except (points_mod.Bad, RuntimeError, KeyError) as e:
        print('FAIL check: %s' % e)
        return 2
    unknown = set(args.cells.split(',')) - {pt.name for pt in pts} if args.cells else set()
    if unknown:
        print('FAIL check: no timing group of %s in %s' % (', '.join(sorted(unknown)),
                                                          ' '.join(os.path.relpath(p, ROOT) for p in libs)))
        return 2
    jobs = [job for pt in pts for job, _ in pt.parts]
    try:
        spice.run_jobs(jobs, args.jobs, 'check ')
    except RuntimeError as e:     # judged below: a point whose run failed has no measurement
        print('FAIL check: %s' % str(e).splitlines()[0])
    for pt in pts:
        verdict_of(pt, args.tol)
        print('%s check %s: %s' % (pt.verdict, pt.label(), '; '.join(pt.msgs)))
    sm = summary(pts)
    for (library, corner), r in sorted(sm.items(), key=lambda x: (x[0][0], ORDER.index(x[0][1]))):
        print('%s %s %s: %d %s points checked, %d within %.0f %%%s' % (
            'score' if args.score else 'liberty-resim', library, corner, r[0], 'drawn' if args.score else 'fixed',
            r[1], 100 * args.tol,
            '' if r[0] == r[1] else ' (%d missed, %d undecided)' % (r[2], r[3])))
    if args.report and not args.score:
        write_report(args.report, pts, args.tol, 'make -C char check')
    within = sum(1 for pt in pts if pt.verdict == 'PASS')
    undecided = sum(1 for pt in pts if pt.verdict == 'FAIL')
    if args.score:
        print('score: %d of %d points within %.0f %% (seed %s, %.0f s)' % (within, len(pts), 100 * args.tol,
                                                                          args.seed, time.time() - t0))
        return 0
    print('%s check: %d points, %d numbers, %d within %.0f %%, %d missed, %d undecided (%.0f s)' % (
        'PASS' if within == len(pts) else ('FAIL' if undecided else 'MISS'), len(pts), sum(p.numbers for p in pts),
        within, 100 * args.tol, len(pts) - within - undecided, undecided, time.time() - t0))
    if undecided or not pts:
        return 2
    if within < len(pts):
        return 0 if args.listed else 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
