"""The sequential part of `make -C char bench` (char_bench.py): the sequential cells'
fast method against their reference (char/rchar/seqrun.py), and both against the fine judge.

Measured per run and cell-corner: the CPU time of its ngspice session (the process's own
user + system time, from wait4 when it ends), its wall time and its number of transients.
The two methods run interleaved (reference, fast, fast, reference, ...), each over every
cell and corner with the same number of parallel sessions.  The speed-up of a cell-corner is
the reference's CPU time over the fast method's (median over the runs).

Accuracy: every table of the sequential cells (delay, transition, setup and hold, power,
capacitance, leakage; char/lib_compare.py) of the last run of each method against the fine
judge (the reference with every step divided by 10).  The fast method passes when, in every
entry where the reference agrees with the judge (5 %, or lib_compare.ABS_TOL), the fast
method agrees too.
"""
import os
import statistics
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import charlib  # noqa: E402
import lib_compare  # noqa: E402
from rchar import method as methods, seqsearch, sequential  # noqa: E402
from rchar.corners import CORNERS  # noqa: E402

CELLS = ['rotlay_sc__dff_1', 'rotlay_sc__lat_1']
# a Liberty number of each quantity in a readable unit: (factor, unit)
UNITS = {'delay': (1000, 'ps'), 'disable': (1000, 'ps'), 'transition': (1000, 'ps'), 'constraint': (1000, 'ps'),
         'power': (1000, 'fJ'), 'capacitance': (1000, 'fF'), 'leakage': (1, 'nW')}
TOL = 0.05


def measure(method, models, corners, jobs, work, outdir):
    """One sequential characterisation by `method`: times per cell-corner and Liberty files."""
    t0 = time.time()
    res = sequential.characterise(models, corners, work, jobs, method=method)
    wall = time.time() - t0
    paths = charlib.write_libs(models, res, corners, outdir)
    per = {}
    for m in models:
        for c in corners:
            r = res[(m.name, c)]
            per['%s %s' % (m.name, c)] = dict(cpu=r['cpu'], wall=r['seconds'], runs=r['runs'])
    return dict(wall=wall, cpu=sum(p['cpu'] for p in per.values()), per_cell=per, libs=paths)


def digests(paths):
    """{file name: sha256} of Liberty files (the reference is deterministic: byte-identical
    from run to run while its code is unchanged)."""
    import hashlib
    return {os.path.basename(p): hashlib.sha256(open(p, 'rb').read()).hexdigest() for p in paths}


def run_all(models, corners, jobs, nruns, work, fine, log):
    """{'runs': {'reference': [...], 'fast': [...]}, 'fine': ... or None}."""
    runs = {'reference': [], 'fast': []}
    for k in range(nruns):
        for name in (['reference', 'fast'] if k % 2 == 0 else ['fast', 'reference']):
            log('sequential run %d/%d: method %s, %d cells x %d corners, %d jobs' % (
                k + 1, nruns, name, len(models), len(corners), jobs))
            r = measure(methods.by_name(name), models, corners, jobs, os.path.join(work, name),
                        os.path.join(work, name, 'lib%d' % k))
            log('  %s: %.0f s wall, %.0f s CPU' % (name, r['wall'], r['cpu']))
            runs[name].append(r)
    judge = None
    if fine:
        log('sequential: the fine judge (the reference at a tenth of its step: slow)')
        judge = measure(methods.FINE, models, corners, jobs, os.path.join(work, 'fine'),
                        os.path.join(work, 'fine', 'lib'))
        log('  fine: %.0f s wall, %.0f s CPU' % (judge['wall'], judge['cpu']))
    return dict(cells=[m.name for m in models], corners=corners, runs=runs, fine=judge)


def _row(label, vals, unit='%.2f'):
    return '| %s | %s | %s | %s | %s |' % (label, ' | '.join(unit % v for v in vals), unit % statistics.median(vals),
                                          unit % min(vals), unit % max(vals))


def judge(fine_libs, ref_libs, fast_libs, cells):
    """Per quantity: [entries, reference within, fast within, fast beyond where the reference is
    within, worst such entry, its |fast - judge|] over every corner; the fine judge is file A
    of each comparison."""
    out = {q: [0, 0, 0, 0, '', 0.0] for q in lib_compare.QUANTITIES}
    for pf, pr, pa in zip(fine_libs, ref_libs, fast_libs):
        wr = lib_compare.compare(pf, pr, cells, keep=True)
        wa = lib_compare.compare(pf, pa, cells, keep=True)
        for where, (q, a, b, d) in wr.entries.items():
            qa, a2, b2, d2 = wa.entries[where]
            ok_r, ok_a = lib_compare.within(q, a, b, d, TOL), lib_compare.within(qa, a2, b2, d2, TOL)
            o = out[q]
            o[0] += 1
            o[1] += ok_r
            o[2] += ok_a
            if ok_r and not ok_a:
                o[3] += 1
                if abs(b2 - a) >= o[5]:
                    o[4] = '%s: %s: judge %.7g, reference %.7g, fast %.7g' % (
                        os.path.basename(pf), where, a, b, b2)
                    o[5] = abs(b2 - a)
    return out


def report_lines(data):
    """The sequential section of reports/char-bench.md; returns (lines, ok)."""
    runs, fine, corners, cells = data['runs'], data['fine'], data['corners'], data['cells']
    ref, fast = runs['reference'], runs['fast']
    n = len(ref)
    L = ['', '## Sequential cells', '',
         'Cells: %s; corners: %s; %d runs of each method, interleaved, with the same number of '
         'parallel ngspice sessions (char/seq_bench.py).' % (', '.join(cells), ', '.join(corners), n), '',
         'Methods (char/rchar/seqrun.py, seqsearch.py): **reference** = the sequential path as it was',
         '(every transient at a fixed step, all node vectors kept, the setup/hold search of',
         'seqsearch.search); **fast** = ngspice\'s truncation-error step control with a guard',
         'maximum step of 1/20 of the measured span, output crossings refined by a cubic, only',
         'the measured vectors kept, one OpenMP thread, and the setup/hold search',
         'seqsearch.search_fast (the same criterion, range and resolution; guesses from a',
         'related table, the threshold estimated from the passing side, next offsets placed',
         'just beyond it); every state a bench starts from captured once and loaded as `.ic`',
         'instead of simulating the prefix in every run.  CPU = the ngspice session\'s own',
         'user + system time.', '',
         '| measure | %s | median | min | max |' % ' | '.join('run %d' % (k + 1) for k in range(n)),
         '|---|%s---|---|---|' % ('---|' * n)]
    keys = list(ref[0]['per_cell'])
    L.append(_row('CPU speed-up, all cell-corners (reference / fast)', [r['cpu'] / f['cpu'] for r, f in zip(ref, fast)]))
    L.append(_row('CPU speed-up, the slowest cell-corner\'s', [min(r['per_cell'][k]['cpu'] / f['per_cell'][k]['cpu']
                                                              for k in keys) for r, f in zip(ref, fast)]))
    L.append(_row('wall speed-up of the whole run', [r['wall'] / f['wall'] for r, f in zip(ref, fast)]))
    L.append(_row('reference: CPU s per cell-corner', [r['cpu'] / len(keys) for r in ref], '%.1f'))
    L.append(_row('fast: CPU s per cell-corner', [f['cpu'] / len(keys) for f in fast], '%.1f'))
    L.append(_row('reference: transients', [sum(p['runs'] for p in r['per_cell'].values()) for r in ref], '%d'))
    L.append(_row('fast: transients', [sum(p['runs'] for p in f['per_cell'].values()) for f in fast], '%d'))
    L += ['', '### Per cell-corner (median over the runs)', '',
          '| cell | corner | reference: transients | fast: transients | reference: CPU s | fast: CPU s | '
          'CPU speed-up |', '|---|---|---|---|---|---|---|']
    for k in keys:
        cell, corner = k.split()
        med = {name: {q: statistics.median(r['per_cell'][k][q] for r in runs[name]) for q in ('cpu', 'runs')}
               for name in runs}
        sp = statistics.median(r['per_cell'][k]['cpu'] / f['per_cell'][k]['cpu'] for r, f in zip(ref, fast))
        L.append('| %s | %s | %d | %d | %.1f | %.1f | %.2f |' % (
            cell, CORNERS[corner]['short'], med['reference']['runs'], med['fast']['runs'],
            med['reference']['cpu'], med['fast']['cpu'], sp))
    L += ['', '### Accuracy of the sequential cells', '',
          'Every table of the Liberty files of the last run of each method (char/lib_compare.py, as',
          'above; `constraint` = setup and hold), worst relative difference per corner:', '',
          '| compared | corner | %s |' % ' | '.join(lib_compare.QUANTITIES),
          '|---|---|%s' % ('---|' * len(lib_compare.QUANTITIES))]
    pairs = [('fast against reference', ref[-1]['libs'], fast[-1]['libs'])]
    if fine:
        pairs += [('reference against fine', fine['libs'], ref[-1]['libs']),
                  ('fast against fine', fine['libs'], fast[-1]['libs'])]
    for label, la, lb in pairs:
        for corner, pa, pb in zip(corners, la, lb):
            w = lib_compare.compare(pa, pb, cells)
            L.append('| %s | %s | %s |' % (label, CORNERS[corner]['short'], ' | '.join(
                '%.2f %%' % (100 * w.rel[q]) for q in lib_compare.QUANTITIES)))
    if not fine:
        L += ['', 'No fine judge in this run (--no-fine): no verdict.']
        return L, True
    v = judge(fine['libs'], ref[-1]['libs'], fast[-1]['libs'], cells)
    L += ['', 'Against the fine judge, entry by entry (within = 5 %, or lib_compare.ABS_TOL); the fast',
          'method must be within wherever the reference is.  The fine judge took %.0f s wall, %.0f s CPU.'
          % (fine['wall'], fine['cpu']),
          'Leakage is not the same measurement: the reference\'s (and so the judge\'s) is the mean of',
          'the supply-current samples of one fixed-step run through every state, which moves with the',
          'step; the fast method\'s is each state\'s DC leakage from its captured deck (char/README.md,',
          '"Sequential cells").', '',
          '| quantity | entries | reference within | fast within | fast beyond where the reference is within |',
          '|---|---|---|---|---|']
    bad = []
    for q in lib_compare.QUANTITIES:
        e, r_in, f_in, worse, where, diff = v[q]
        if not e:
            continue
        L.append('| %s | %d | %d | %d | %d |' % (q, e, r_in, f_in, worse))
        if worse:
            scale, unit = UNITS[q]
            bad.append('* %s: %d entries, the worst %s (|fast - judge| %.4g %s%s)' % (
                q, worse, where, scale * diff, unit,
                '; setup and hold are searched to %g ps x the corner\'s time scale, the judge\'s own '
                'resolution too' % (1000 * seqsearch.RES) if q == 'constraint' else ''))
    L += [''] + (bad or ['The fast method is within the tolerance of the fine judge wherever the reference is.'])
    return L, not bad
