#!/usr/bin/python3
"""Every number of two Liberty files of the same cells, compared quantity by quantity.

  char/lib_compare.py A.lib B.lib [--tol 0.05] [--quantities delay,transition]

Quantities: delay (cell_rise, cell_fall of combinational and three_state_enable groups),
disable (cell_rise, cell_fall of three_state_disable groups), transition (rise_/fall_transition),
constraint (rise_/fall_constraint: setup and hold of the sequential cells), power
(internal_power rise_/fall_power, output and input pins), capacitance (capacitance,
rise_/fall_capacitance, max_capacitance), leakage (leakage_power values,
cell_leakage_power).  The tables must have the same shape and the same index_1; index_2
(loads) may differ a little between the two files (each characterisation finds its own
grid from its probe), so a table of B is read at A's loads (linear interpolation along the
load axis, which is how a timer reads it) before the comparison.

The relative difference of an entry is |a - b| / max(|a|, |b|, floor), the floor being
1 % of the largest magnitude of that table in A (for energies: of every power table of the
cell, so that a hidden-power entry of 0.1 fJ is judged against the cell's switching
energies): energies cross zero inside a table and a ratio of two values near zero says
nothing.  Prints the worst entry per quantity (cell,
pin, group, table, index) and exits 1 when a quantity named by --quantities (default all)
is worse than --tol in an entry that differs by more than ABS_TOL (1 ps, 0.5 fJ).
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty  # noqa: E402

QUANTITIES = ('delay', 'disable', 'transition', 'constraint', 'power', 'capacitance', 'leakage')
TABLES = {'cell_rise': 'delay', 'cell_fall': 'delay', 'rise_transition': 'transition',
          'fall_transition': 'transition', 'rise_power': 'power', 'fall_power': 'power',
          'rise_constraint': 'constraint', 'fall_constraint': 'constraint'}
SCALARS = {'capacitance': 'capacitance', 'rise_capacitance': 'capacitance',
           'fall_capacitance': 'capacitance', 'max_capacitance': 'capacitance'}
FLOOR = 0.01


def _interp_row(xs, ys, x):
    """ys(x) along one table row, linear, extrapolated from the end segments."""
    if len(xs) == 1:
        return ys[0]
    k = 1
    while k < len(xs) - 1 and xs[k] < x:
        k += 1
    x0, x1 = xs[k - 1], xs[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0)


def _groups(cell):
    """(label, group) of every timing and internal_power group, keyed so that A and B match."""
    out = []
    for pin in cell.sub('pin'):
        for tg in pin.sub('timing'):
            key = 'pin %s timing %s %s %s' % (pin.name, tg.attrs.get('related_pin', '').strip('"'),
                                              tg.attrs.get('timing_type', '').strip('"'),
                                              tg.attrs.get('timing_sense', '').strip('"'))
            out.append((key, tg))
        for ip in pin.sub('internal_power'):
            key = 'pin %s internal_power %s %s' % (pin.name, ip.attrs.get('related_pin', '').strip('"'),
                                                   ip.attrs.get('when', '').strip('"'))
            out.append((key, ip))
    return out


# Differences this small pass whatever their ratio (a value near zero): 1 ps for times (setup
# and hold too), as the re-simulation checks (char/check_resim.py); 0.5 fJ for energies (a few of the smallest
# hidden-power entries are below 1 fJ).  `beyond` is the worst ratio among the entries that
# differ by more.
ABS_TOL = {'delay': 0.001, 'disable': 0.001, 'transition': 0.001, 'constraint': 0.001, 'power': 0.0005,
           'capacitance': 0.0, 'leakage': 0.0}


class Worst:
    def __init__(self, keep=False):
        self.entries = {} if keep else None   # where -> (quantity, a, b, relative difference)
        self.rel = {q: 0.0 for q in QUANTITIES}
        self.where = {q: '' for q in QUANTITIES}
        self.count = {q: 0 for q in QUANTITIES}
        self.beyond = {q: 0.0 for q in QUANTITIES}

    def add(self, q, a, b, floor, where):
        d = abs(a - b) / max(abs(a), abs(b), floor, 1e-30)
        if self.entries is not None:
            self.entries[where] = (q, a, b, d)
        self.count[q] += 1
        if d > self.rel[q]:
            self.rel[q] = d
            self.where[q] = '%s: %.7g against %.7g' % (where, a, b)
        if abs(a - b) > ABS_TOL[q]:
            self.beyond[q] = max(self.beyond[q], d)


def within(q, a, b, d, tol=0.05):
    """An entry agrees: relative difference d at most tol, or |a - b| at most ABS_TOL[q]."""
    return d <= tol or abs(a - b) <= ABS_TOL[q]


def compare(pa, pb, cells=None, keep=False):
    """Worst relative difference per quantity between two Liberty files (keep: every entry
    in .entries too); raises ValueError when their cells or tables do not correspond."""
    la, lb = liberty.Library(pa), liberty.Library(pb)
    names = cells or la.cell_names()
    missing = [c for c in names if c not in lb.cell_names()]
    if missing:
        raise ValueError('%s: cells %s not in %s' % (pb, ', '.join(missing), pa))
    w = Worst(keep)
    for name in names:
        ca, cb = la.cell(name), lb.cell(name)
        ga, gb = dict(_groups(ca)), dict(_groups(cb))
        pmax = max([abs(x) for g in ga.values() for t in g.groups
                    if TABLES.get(t.type) == 'power' and t.cx('values') is not None
                    for row in liberty.table(t)[2] for x in row] + [0.0])
        if set(ga) != set(gb):
            raise ValueError('%s: groups differ between the files: %s' % (
                name, ', '.join(sorted(set(ga) ^ set(gb)))))
        for key, g in ga.items():
            h = gb[key]
            for t in g.groups:
                if t.type not in TABLES or t.cx('values') is None:
                    continue
                u = h.first(t.type)
                ia, ja, va = liberty.table(t)
                ib, jb, vb = liberty.table(u)
                if len(va) != len(vb) or len(va[0]) != len(vb[0]) or ia != ib:
                    raise ValueError('%s %s %s: tables of different shape or index_1' % (name, key, t.type))
                floor = FLOOR * (pmax if TABLES[t.type] == 'power' else max(abs(x) for row in va for x in row))
                for i, (ra, rb) in enumerate(zip(va, vb)):
                    for j, a in enumerate(ra):
                        b = rb[j] if ja is None or jb is None or ja == jb else _interp_row(jb, rb, ja[j])
                        q = TABLES[t.type]
                        if q == 'delay' and 'three_state_disable' in key:
                            q = 'disable'
                        w.add(q, a, b, floor, '%s %s %s[%d][%d]' % (name, key, t.type, i, j))
        for pin in ca.sub('pin'):
            qb = cb.first('pin', pin.name)
            for attr, q in SCALARS.items():
                if attr in pin.attrs:
                    w.add(q, float(pin.attrs[attr]), float(qb.attrs[attr]), 0.0,
                          '%s pin %s %s' % (name, pin.name, attr))
        la_ = {lp.attrs.get('when', '').strip('"'): float(lp.attrs['value']) for lp in ca.sub('leakage_power')}
        lb_ = {lp.attrs.get('when', '').strip('"'): float(lp.attrs['value']) for lp in cb.sub('leakage_power')}
        if set(la_) != set(lb_):
            raise ValueError('%s: leakage states differ' % name)
        for k in la_:
            w.add('leakage', la_[k], lb_[k], 0.0, '%s leakage when "%s"' % (name, k))
        w.add('leakage', float(ca.attrs['cell_leakage_power']), float(cb.attrs['cell_leakage_power']), 0.0,
              '%s cell_leakage_power' % name)
    return w


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('a')
    ap.add_argument('b')
    ap.add_argument('--tol', type=float, default=0.05)
    ap.add_argument('--quantities', default=','.join(QUANTITIES))
    ap.add_argument('--cells', help='comma list (default: every cell of A)')
    args = ap.parse_args(argv)
    judged = args.quantities.split(',')
    try:
        w = compare(args.a, args.b, args.cells.split(',') if args.cells else None)
    except (OSError, ValueError, KeyError) as e:
        print('FAIL lib_compare: %s' % e)
        return 1
    ok = True
    for q in QUANTITIES:
        bad = q in judged and w.beyond[q] > args.tol
        ok &= not bad
        print('%s %-11s worst %6.2f %% of %d entries (%s); beyond %g: %.2f %%' % (
            'FAIL' if bad else ('PASS' if q in judged else 'INFO'), q, 100 * w.rel[q], w.count[q], w.where[q],
            ABS_TOL[q], 100 * w.beyond[q]))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
