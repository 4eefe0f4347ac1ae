#!/usr/bin/python3
"""make -C char bench: the fast characteriser against the slow reference (reports/char-bench.md).

  char/char_bench.py [--runs 3] [--jobs 3] [--cells C,...] [--corners A,B] [--no-levers]
                     [--no-fine] [--report reports/char-bench.md]
                     [--part all|comb|seq|seq-fine] [--seq-cells C,...] [--seq-runs 2]

Both methods (char/rchar/method.py) characterise the same cells at the same corners with
the same number of parallel ngspice runs, --runs times, interleaved (reference, fast, fast,
reference, ... so that a change of the machine's load hits both alike).  Measured per run:
the wall time of every ngspice run (one per arc for the reference, one per cell and
corner for the fast method), summed per arc and per cell; its CPU time; and the wall time
of the whole characterisation.  The speed-up is the reference's time over the fast
method's, per run; the report gives the median and the spread (min, max).
--levers also times, once, the levers one by one (method flat: the reference with the
flattened models; edge: the fast method with the reference's fixed step).
Accuracy: every table of both Liberty files (of the last run) is compared
(char/lib_compare.py: worst relative difference per quantity), and both against the fine
judge (--no-fine skips it: the edge runs at a 10x finer fixed step, several times slower
than the reference).  PASS when the fast method is within 5 % (or 1 ps / 0.5 fJ) of the
fine judge in every quantity (of the reference without --no-fine).  The measured data go to
build/char/bench/results.json; --report-only writes the report again from them.

Sequential cells (char/seq_bench.py, --seq-cells, default dff_1 and lat_1): their fast
method against their reference, --seq-runs times interleaved, CPU time per cell-corner, and
every table of both against their own fine judge.  --part measures one part only and keeps
the others from results.json (each part states its own date and the commit it ran on):
comb, seq (its runs; the fine judge too unless results.json holds one of the same cells,
corners and reference code), seq-fine (the sequential fine judge alone, the slowest part).
"""
import argparse
import json
import os
import statistics
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import charlib  # noqa: E402
import lib_compare  # noqa: E402
import seq_bench  # noqa: E402
from rchar import characterise as ch, method as methods  # noqa: E402
from rchar.corners import ORDER, CORNERS  # noqa: E402

ROOT = os.path.dirname(HERE)
CELLS = ['rotlay_sc__inv_1', 'rotlay_sc__buf_1', 'rotlay_sc__mux2_1', 'rotlay_sc__ebufn_1',
         'rotlay_sc__seldrv_1']


def log(msg):
    print('[bench %s] %s' % (time.strftime('%H:%M:%S'), msg), file=sys.stderr, flush=True)


def measure(method, models, corners, jobs, work, outdir):
    """One characterisation; returns its times and Liberty files."""
    t0 = time.time()
    res = ch.characterise(models, corners, work, jobs, method=method)
    wall = time.time() - t0
    paths = charlib.write_libs(models, res, corners, outdir)
    out = dict(wall=wall, arcs=0, arc_s=0.0, arc_cpu=0.0, cell_s=0.0, cell_cpu=0.0, cells=0,
               runs=0, per_cell={}, libs=paths)
    for m in models:
        for corner in corners:
            r = res[(m.name, corner)]
            n = len(m.arcs()) if m.kind == 'logic' else 0
            out['arcs'] += n
            out['arc_s'] += r.get('arc_seconds', 0.0)
            out['arc_cpu'] += r.get('arc_cpu', 0.0)
            out['cell_s'] += r.get('arc_seconds', 0.0) + r['static_seconds']
            out['cell_cpu'] += r.get('arc_cpu', 0.0) + r['static_cpu']
            out['cells'] += 1
            out['runs'] += r.get('arc_jobs', 0)
            out['per_cell']['%s %s' % (m.name, corner)] = (n, r.get('arc_seconds', 0.0),
                                                           r.get('arc_seconds', 0.0) + r['static_seconds'])
    return out


def ratio(a, b):
    return a / b if b else float('nan')


def fmt_row(label, vals, unit='%.2f'):
    med = statistics.median(vals)
    return '| %s | %s | %s | %s | %s |' % (label, ' | '.join(unit % v for v in vals), unit % med,
                                          unit % min(vals), unit % max(vals))


def accuracy_rows(pairs, corners, cells):
    """| compared | corner | delay | transition | power | capacitance | leakage | rows."""
    rows = []
    for label, la, lb in pairs:
        for corner, pa, pb in zip(corners, la, lb):
            w = lib_compare.compare(pa, pb, cells)
            rows.append('| %s | %s | %s |' % (label, CORNERS[corner]['short'], ' | '.join(
                '%.2f %%' % (100 * w.rel[q]) for q in lib_compare.QUANTITIES)))
    return rows, w



def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--runs', type=int, default=3)
    ap.add_argument('--jobs', type=int, default=3)
    ap.add_argument('--cells', default=','.join(CELLS))
    ap.add_argument('--corners', default=','.join(ORDER))
    ap.add_argument('--no-levers', dest='levers', action='store_false')
    ap.add_argument('--no-fine', dest='fine', action='store_false')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'bench'))
    ap.add_argument('--report', default=os.path.join(ROOT, 'reports', 'char-bench.md'))
    ap.add_argument('--report-only', action='store_true',
                    help='write the report again from the last run\'s data (WORK/results.json)')
    ap.add_argument('--part', default='all', choices=('all', 'comb', 'seq', 'seq-fine'))
    ap.add_argument('--seq-cells', default=','.join(seq_bench.CELLS))
    ap.add_argument('--seq-runs', type=int, default=2)
    args = ap.parse_args(argv)
    args.work = os.path.abspath(args.work)
    results = os.path.join(args.work, 'results.json')
    if args.report_only:
        with open(results) as f:
            return report(json.load(f), args.report)
    if args.runs < 1 or args.seq_runs < 1:
        print('char_bench: --runs and --seq-runs must be at least 1', file=sys.stderr)
        return 2
    old = {}
    if args.part != 'all' and os.path.exists(results):
        with open(results) as f:
            old = json.load(f)
    if args.part in ('seq', 'seq-fine'):
        data = dict(old, seq=sequential_part(args, old.get('seq')))
        with open(results, 'w') as f:
            json.dump(data, f, indent=1)
        if 'runs' not in data['seq']:
            print('char_bench: %s measured (%s); the report needs the sequential runs too' % (args.part, results))
            return 0
        return report(data, args.report)
    cells = args.cells.split(',')
    corners = args.corners.split(',')
    models, skipped = charlib.load_models(cells, os.path.join(args.work, 'models'))
    if skipped or not models:
        print('FAIL char_bench: cells without a model: %s' % ', '.join(c for c, _ in skipped))
        return 1
    t_all = time.time()
    load0 = os.getloadavg()
    runs = {'reference': [], 'fast': []}
    for k in range(args.runs):
        order = ['reference', 'fast'] if k % 2 == 0 else ['fast', 'reference']
        for name in order:
            log('run %d/%d: method %s, %d cells x %d corners, %d jobs' % (
                k + 1, args.runs, name, len(models), len(corners), args.jobs))
            r = measure(methods.by_name(name), models, corners, args.jobs,
                        os.path.join(args.work, name), os.path.join(args.work, name, 'lib%d' % k))
            log('  %s: %.1f s wall, %.2f s per arc' % (name, r['wall'], r['arc_s'] / r['arcs']))
            runs[name].append(r)
    levers = []
    if args.levers:
        for name in ('flat', 'edge'):
            log('lever %s' % name)
            levers.append((name, measure(methods.by_name(name), models, corners, args.jobs,
                                         os.path.join(args.work, name), os.path.join(args.work, name, 'lib'))))
    fine = None
    if args.fine:
        log('the fine judge (slow)')
        fine = measure(methods.FINE, models, corners, args.jobs, os.path.join(args.work, 'fine'),
                       os.path.join(args.work, 'fine', 'lib'))
    data = dict(cells=[m.name for m in models], corners=corners, jobs=args.jobs, runs=runs,
                levers=levers, fine=fine, load=[load0[0], os.getloadavg()[0]],
                seconds=time.time() - t_all, date=time.strftime('%Y-%m-%d'), cpus=os.cpu_count(),
                commit=commit())
    if args.part == 'all':
        data['seq'] = sequential_part(args, None)
    elif 'seq' in old:
        data['seq'] = old['seq']
    with open(results, 'w') as f:
        json.dump(data, f, indent=1)
    if 'seq' not in data or 'runs' not in data['seq']:
        print('char_bench: comb measured (%s); the report needs every part' % results)
        return 0
    return report(data, args.report)


def commit():
    """The commit the measurement ran on (+ 'modified' when the char/ tree differs from it)."""
    import subprocess
    try:
        head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(['git', 'status', '--porcelain', '--', 'char'], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return 'unknown'
    return head + (' modified' if dirty else '')


def sequential_part(args, old):
    """The sequential part (seq_bench): its runs and its fine judge, measured or kept."""
    cells, corners = args.seq_cells.split(','), args.corners.split(',')
    models, skipped = charlib.load_models(cells, os.path.join(args.work, 'models'))
    if skipped or not models or any(m.kind != 'seq' for m in models):
        raise SystemExit('FAIL char_bench: --seq-cells must name sequential cells with a model: %s' % args.seq_cells)
    work = os.path.join(args.work, 'seq')
    t0, load0 = time.time(), os.getloadavg()[0]
    if args.part == 'seq-fine':
        # the judge and one reference run beside it: a later part keeps the judge only while
        # the reference still writes the same Liberty (then the code the judge ran is unchanged)
        d = dict(old or {}, cells=cells, corners=corners)
        start = commit()
        ref = seq_bench.measure(methods.REFERENCE, models, corners, args.jobs, os.path.join(work, 'fine_ref'),
                                os.path.join(work, 'fine_ref', 'lib'))
        d['fine'] = seq_bench.run_all(models, corners, args.jobs, 0, work, True, log)['fine']
        d['fine'].update(date=time.strftime('%Y-%m-%d %H:%M'), commit=commit(), commit_start=start,
                         reference_libs=seq_bench.digests(ref['libs']))
        return d
    d = seq_bench.run_all(models, corners, args.jobs, args.seq_runs, work, False, log)
    kept = old and old.get('fine') and old['cells'] == cells and old['corners'] == corners and \
        old['fine'].get('reference_libs') == seq_bench.digests(d['runs']['reference'][-1]['libs'])
    if kept:
        d['fine'] = old['fine']
        log('sequential: the fine judge kept from %s (%s): the reference writes the same Liberty as beside it'
            % (old['fine']['date'], old['fine']['commit']))
    elif args.fine:
        start = commit()
        d['fine'] = seq_bench.run_all(models, corners, args.jobs, 0, work, True, log)['fine']
        d['fine'].update(date=time.strftime('%Y-%m-%d %H:%M'), commit=commit(), commit_start=start,
                         reference_libs=seq_bench.digests(d['runs']['reference'][-1]['libs']))
    d.update(jobs=args.jobs, load=[load0, os.getloadavg()[0]], seconds=time.time() - t0,
             date=time.strftime('%Y-%m-%d %H:%M'), commit=commit())
    return d
    d = seq_bench.run_all(models, corners, args.jobs, args.seq_runs, work, args.fine and not keep, log)
    if keep:
        d['fine'] = old['fine']
        log('sequential: the fine judge kept from %s (%s)' % (old['fine']['date'], old['fine']['commit']))
    d.update(jobs=args.jobs, load=[load0, os.getloadavg()[0]], seconds=time.time() - t0,
             date=time.strftime('%Y-%m-%d %H:%M'), commit=commit())
    return d


def comb_lines(data):
    """The combinational part of the report; returns (lines, ok, verdict line)."""
    runs, levers, fine, corners = data['runs'], data['levers'], data['fine'], data['corners']
    ref, fast = runs['reference'], runs['fast']
    nrun = len(ref)
    cl = data['cells']
    L = ['# Characteriser benchmark: the fast method against the reference (generated)', '',
         'Written by `make -C char bench` (char/char_bench.py); do not edit.  %s.' % data['date'], '',
         'Cells: %s; corners: %s; %d arcs, %d cell-corners; %d parallel ngspice runs; %d runs of '
         'each method, interleaved.  Machine load average %.1f at the start, %.1f at the end '
         '(%d cores visible, shared with other work).' % (', '.join(cl), ', '.join(corners), ref[0]['arcs'],
                                                         ref[0]['cells'], data['jobs'], nrun, data['load'][0],
                                                         data['load'][1], data['cpus']),
         '',
         'Methods (char/rchar/method.py): **reference** = the characteriser as it was (kit models',
         'through `.lib`, one ngspice run per arc, two input edges per transient in windows',
         'sized in advance, a fixed step of 1/12 of the expected output edge); **fast** = the',
         'kit models flattened into one file (flow/spice_models.py), one ngspice run per cell',
         'and corner, one transient per input edge from its DC state, stopped once the outputs',
         'and the supply have settled, time steps by ngspice\'s truncation-error control.',
         '',
         '## Speed', '',
         'Seconds are wall time of the ngspice runs (summed: per arc = the arc runs over the',
         'arcs, per cell = every run of a cell and corner, static quantities included), and',
         'the wall time of the whole characterisation; CPU = the runs\' own CPU time.', '',
         '| measure | %s | median | min | max |' % ' | '.join('run %d' % (k + 1) for k in range(nrun)),
         '|---|%s---|---|---|' % ('---|' * nrun)]
    sp_arc = [ratio(r['arc_s'], f['arc_s']) for r, f in zip(ref, fast)]
    L.append(fmt_row('speed-up per arc (reference / fast, wall)', sp_arc))
    L.append(fmt_row('speed-up per arc (reference / fast, CPU)', [ratio(r['arc_cpu'], f['arc_cpu']) for r, f in zip(ref, fast)]))
    L.append(fmt_row('speed-up per cell (reference / fast, wall)', [ratio(r['cell_s'], f['cell_s']) for r, f in zip(ref, fast)]))
    L.append(fmt_row('speed-up of the whole run (wall)', [ratio(r['wall'], f['wall']) for r, f in zip(ref, fast)]))
    L.append(fmt_row('reference: s per arc', [r['arc_s'] / r['arcs'] for r in ref]))
    L.append(fmt_row('fast: s per arc', [f['arc_s'] / f['arcs'] for f in fast]))
    L.append(fmt_row('reference: CPU s per arc', [r['arc_cpu'] / r['arcs'] for r in ref]))
    L.append(fmt_row('fast: CPU s per arc', [f['arc_cpu'] / f['arcs'] for f in fast]))
    L.append(fmt_row('reference: s per cell and corner', [r['cell_s'] / r['cells'] for r in ref]))
    L.append(fmt_row('fast: s per cell and corner', [f['cell_s'] / f['cells'] for f in fast]))
    L.append(fmt_row('reference: whole run, s', [r['wall'] for r in ref], '%.0f'))
    L.append(fmt_row('fast: whole run, s', [f['wall'] for f in fast], '%.0f'))
    L += ['', '### Per cell (median over the runs, s of wall time)', '',
          '| cell | corner | arcs | reference: arcs | fast: arcs | reference: all | fast: all | speed-up, all |',
          '|---|---|---|---|---|---|---|---|']
    for key in ref[0]['per_cell']:
        cell, corner = key.split()
        n = ref[0]['per_cell'][key][0]
        ra = statistics.median(r['per_cell'][key][1] for r in ref)
        fa = statistics.median(f['per_cell'][key][1] for f in fast)
        rc = statistics.median(r['per_cell'][key][2] for r in ref)
        fc = statistics.median(f['per_cell'][key][2] for f in fast)
        L.append('| %s | %s | %d | %.1f | %.1f | %.1f | %.1f | %.1f |' % (
            cell, CORNERS[corner]['short'], n, ra, fa, rc, fc, ratio(rc, fc)))
    if levers:
        L += ['', '### The levers one by one (one run each, wall time)', '',
              '| method | what it adds | s per arc | CPU s per arc | speed-up per arc against the reference (median run) |',
              '|---|---|---|---|---|']
        ref_med = statistics.median(r['arc_s'] / r['arcs'] for r in ref)
        what = {'reference': 'the characteriser as it was',
                'flat': 'the kit models flattened into one file (5.6 s to 0.2 s per ngspice start)',
                'edge': 'one run per cell and corner, one transient per edge from DC, stopped when '
                        'settled (the reference\'s fixed step), one OpenMP thread, only the measured vectors kept',
                'fast': 'time steps by truncation-error control (newtrunc), crossings refined by a cubic, '
                        'the KLU solver'}
        rows = [('reference', ref_med, statistics.median(r['arc_cpu'] / r['arcs'] for r in ref))] + \
               [(n, r['arc_s'] / r['arcs'], r['arc_cpu'] / r['arcs']) for n, r in levers] + \
               [('fast', statistics.median(f['arc_s'] / f['arcs'] for f in fast),
                 statistics.median(f['arc_cpu'] / f['arcs'] for f in fast))]
        for n, v, c in rows:
            L.append('| %s | %s | %.2f | %.2f | %.2f |' % (n, what[n], v, c, ratio(ref_med, v)))
    L += ['', '## Accuracy', '',
          'Every table of two Liberty files (the last run of each method), entry by entry',
          '(char/lib_compare.py: |a - b| / max(|a|, |b|, floor), the floor 1 % of the table\'s',
          'largest value, for energies of the cell\'s largest energy; a table of the second file',
          'is read at the first one\'s loads when their grids differ).  The judge of both is the',
          'fine run: the fast method\'s one-transient-per-edge runs, each to a settled supply, at',
          'the reference\'s fixed step divided by 10 and without truncation-error control.', '',
          '| compared | corner | %s |' % ' | '.join(lib_compare.QUANTITIES),
          '|---|---|%s' % ('---|' * len(lib_compare.QUANTITIES))]
    pairs = [('fast against reference', ref[-1]['libs'], fast[-1]['libs'])]
    if fine:
        pairs += [('reference against fine', fine['libs'], ref[-1]['libs']),
                  ('fast against fine', fine['libs'], fast[-1]['libs'])]
    rows, _ = accuracy_rows(pairs, corners, cl)
    L += rows
    verdict = {}
    for label, la, lb in pairs:
        worst = {}
        for pa, pb in zip(la, lb):
            w = lib_compare.compare(pa, pb, cl)
            for q in lib_compare.QUANTITIES:
                beyond = max(w.beyond[q], worst[q][3] if q in worst else 0.0)
                if q not in worst or w.rel[q] > worst[q][0]:
                    worst[q] = (w.rel[q], w.where[q], os.path.basename(pa), beyond)
                else:
                    worst[q] = worst[q][:3] + (beyond,)
        verdict[label] = worst
        L += ['', 'Worst entries, %s (all corners):' % label, '']
        for q in lib_compare.QUANTITIES:
            L.append('* %s: %.2f %% (%s: %s)' % (q, 100 * worst[q][0], worst[q][2], worst[q][1]))
    within = {label: [q for q in lib_compare.QUANTITIES if w[q][3] > 0.05] for label, w in verdict.items()}
    L += ['', 'Within the re-simulation tolerance (5 %, or 1 ps / 0.5 fJ for entries near zero:',
          'lib_compare.ABS_TOL), worst ratio among the entries beyond the absolute tolerance:', '',
          '| compared | %s | verdict |' % ' | '.join(lib_compare.QUANTITIES),
          '|---|%s---|' % ('---|' * len(lib_compare.QUANTITIES))]
    for label, w in verdict.items():
        L.append('| %s | %s | %s |' % (label, ' | '.join('%.2f %%' % (100 * w[q][3]) for q in lib_compare.QUANTITIES),
                                       'within' if not within[label] else 'beyond in ' + ', '.join(within[label])))
    judged = 'fast against fine' if fine else 'fast against reference'
    ok = not within[judged]
    if fine:
        L += ['', 'The fine judge took %.0f s.' % fine['wall']]
    L += ['', 'Total bench time %.0f s (measured %s, commit %s).' % (data['seconds'], data['date'],
                                                                   data.get('commit', 'unknown'))]
    verdict = '%s char_bench: median speed-up per arc %.2f; %s within the tolerance in every quantity: %s' % (
        'PASS' if ok else 'FAIL', statistics.median(sp_arc), judged, 'yes' if ok else 'no')
    return L, ok, verdict


SEQ_HEAD = '## Sequential cells'


def report(data, path):
    """reports/char-bench.md from the measured data (build/char/bench/results.json).  Without
    the combinational part (--part seq on a results.json that lacks it) the combinational
    section of the existing report is kept as it was generated and the sequential one replaced."""
    if 'runs' in data:
        L, ok, verdict = comb_lines(data)
    else:
        if not os.path.exists(path):
            print('FAIL char_bench: no combinational part measured and no %s to keep it from' % path)
            return 1
        with open(path) as f:
            kept = f.read().split('\n' + SEQ_HEAD)[0].rstrip('\n')
        L, ok = kept.split('\n'), True
        verdict = 'INFO char_bench: combinational part kept from the last report (not measured in this run)'
    seq = data['seq']
    lines, seq_ok = seq_bench.report_lines(seq)
    if lines[:2] != ['', SEQ_HEAD]:
        raise ValueError('seq_bench.report_lines must start with its heading')
    L += lines
    L += ['', 'Sequential part: %.0f s, finished %s (commit %s), %d parallel sessions, machine load '
          'average %.1f at the start, %.1f at the end.' % (seq['seconds'], seq['date'], seq['commit'], seq['jobs'],
                                                           seq['load'][0], seq['load'][1])]
    if seq.get('fine'):
        f = seq['fine']
        L += ['Its fine judge: finished %s (%s), kept while the reference writes the same Liberty, byte for '
              'byte, as the reference run beside it.' % (
                  f['date'], 'started on commit %s' % f['commit_start'] if 'commit_start' in f
                  else 'the commit at its end: %s' % f['commit'])]
    text = '\n'.join(L) + '\n'
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, 'w') as f:
        f.write(text)
    print(text)
    print(verdict)
    print('%s char_bench: sequential cells, the fast method within the fine judge\'s tolerance wherever the '
          'reference is: %s' % ('PASS' if seq_ok else 'FAIL', 'yes' if seq_ok else 'no'))
    return 0 if ok and seq_ok else 1


if __name__ == '__main__':
    sys.exit(main())
