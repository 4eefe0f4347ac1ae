#!/usr/bin/python3
"""The fixed table points that `make -C char check` re-simulates (char/points.txt).

  char/points.py check [--points FILE] [LIB...]   the list against the Liberty files: exit 1
                                                  on a group without a point, a point
                                                  without a group, or a coverage gap
  char/points.py add [--points FILE] [LIB...]     appends points for the groups that have none
                                                  (a new cell); existing lines never change
  char/points.py coverage [--points FILE]         per library and corner: which table points
                                                  the list holds

A point is one timing group of one cell at one corner (its output pin, related pin, timing
type and sense, as the Liberty names them) at one table index (i: index_1, the input slew;
j: index_2, the output load); the check simulates both output edges there.  The list is
data, committed, the same on every run and machine: nothing draws it from a date, a clock or
a commit.  A point whose re-simulation misses stays on the list (a row of `make targets`).

Coverage (`check`): every delay timing group (one with a cell_rise or cell_fall table) of every cell at
every corner has a point; every cell with such a group has at least two different points
over its groups; every library and corner holds the four table corners (smallest and
largest slew, smallest and largest load) and the middle.

`add` gives the groups, in the Liberty's order, the five points in turn (the four table
corners and the middle), starting at a different one at each corner, and a cell with one
group two points, so that the coverage holds for a new cell as well.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources  # noqa: E402
from rchar.corners import CORNERS, ORDER  # noqa: E402

ROOT = os.path.dirname(HERE)
POINTS = os.path.join(HERE, 'points.txt')
FIELDS = ('corner', 'cell', 'pin', 'related', 'type', 'sense', 'i', 'j')
# the list names a corner by its short name, the table's key (tech/sky130/corners.txt)
FULL = {c['short']: name for name, c in CORNERS.items()}
SHORT = {name: c['short'] for name, c in CORNERS.items()}
HEADER = """\
# char/points.txt: the fixed table points of `make -C char check` (char/check_resim.py).
# One point a line: corner (its short name in tech/sky130/corners.txt) cell pin related_pin
# timing_type timing_sense i j
# (i: index_1, the input slew; j: index_2, the output load; both edges are simulated there).
# Data, the same on every run: written by `char/points.py add` for groups that had none, never
# redrawn; a point that misses stays here (a row of `make targets`).  `char/points.py check`
# (in the gate) fails on a group without a point and on a point without a group.
"""


class Bad(Exception):
    pass


def delay_groups(cell):
    """Every timing group with delay tables: [dict(pin, related, type, sense, n1, n2)], in the
    Liberty's order (pins by name, groups as written).  A clear or preset group has one delay
    table (cell_fall or cell_rise: the edge the pin forces)."""
    res = []
    for pin in sorted(cell.sub('pin'), key=lambda p: p.name):
        for tg in pin.sub('timing'):
            t = tg.first('cell_rise') or tg.first('cell_fall')
            if t is None or t.cx('index_1') is None:
                continue
            i1, i2, _ = liberty.table(t)
            res.append(dict(pin=pin.name, related=tg.attrs['related_pin'].strip('"'),
                            type=tg.attrs.get('timing_type', 'combinational').strip('"'),
                            sense=tg.attrs.get('timing_sense', '-').strip('"'),
                            n1=len(i1), n2=len(i2) if i2 else 1, group=tg))
    return res


def key(d):
    return (d['corner'], d['cell'], d['pin'], d['related'], d['type'], d['sense'])


def load(path=POINTS, fields=FIELDS, what='the fixed point list', key_of=key, check=None):
    """[dict(fields..., line)] of a fixed list; Bad('file:line: message') on a malformed line.
    fields: the columns (corner first, the table indices i and j among them); key_of(d): what
    makes two lines the same point with (i, j); check(d, where): a further test of a line (raises
    Bad), before its corner becomes the full name.  char/check_constraints.py reads its list here."""
    if not os.path.exists(path):
        raise Bad('%s: no such file (%s)' % (os.path.relpath(path, ROOT), what))
    ii, jj = fields.index('i'), fields.index('j')
    out, seen = [], set()
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split('#', 1)[0].split()
            if not line:
                continue
            where = '%s:%d' % (os.path.relpath(path, ROOT), n)
            if len(line) != len(fields):
                raise Bad('%s: %d fields, expected %d (%s)' % (where, len(line), len(fields), ' '.join(fields)))
            d = dict(zip(fields, line))
            try:
                d['i'], d['j'] = int(d['i']), int(d['j'])
            except ValueError:
                raise Bad('%s: the indices %r %r are not whole numbers' % (where, line[ii], line[jj]))
            if d['i'] < 0 or d['j'] < 0:
                raise Bad('%s: a negative index' % where)
            if d['corner'] not in FULL:
                raise Bad('%s: unknown corner %r (tech/sky130/corners.txt: %s)' % (where, d['corner'], ' '.join(FULL)))
            if check:
                check(d, where)
            d['corner'] = FULL[d['corner']]
            k = (key_of(d), d['i'], d['j'])
            if k in seen:
                raise Bad('%s: the same point twice' % where)
            seen.add(k)
            d['line'] = where
            out.append(d)
    return out


def library_of(cell):
    return cell.split('__')[0]


def lib_files(args_libs=None):
    return args_libs or [sources.lib_file(lib, c) for lib in sources.libraries() for c in ORDER]


def groups_of(libs):
    """{key: group dict (with cell name, corner, the Library's cell)} of every Liberty file."""
    res = {}
    for path in libs:
        if not os.path.exists(path):
            raise Bad('%s: no such Liberty file' % os.path.relpath(path, ROOT))
        lib = liberty.Library(path)
        corner = lib.header.attrs.get('default_operating_conditions', '').strip('"')
        if corner not in ORDER:
            raise Bad('%s: unknown corner %r' % (os.path.relpath(path, ROOT), corner))
        for name in lib.cell_names():
            for g in delay_groups(lib.cell(name)):
                g.update(corner=corner, cell=name)
                res[key(g)] = g
    return res


def table_points(n1, n2):
    """The four table corners and the middle, in the order `add` hands them out."""
    return [(0, 0), (n1 - 1, n2 - 1), (0, n2 - 1), (n1 - 1, 0), (n1 // 2, n2 // 2)]


def check(points, groups):
    """Messages: every way the list fails to cover the groups (empty: covered)."""
    msgs = []
    have = {}
    for p in points:
        g = groups.get(key(p))
        if g is None:
            msgs.append('%s: no such timing group in the Liberty (%s)' % (p['line'], ' '.join(key(p))))
            continue
        if not (p['i'] < g['n1'] and p['j'] < g['n2']):
            msgs.append('%s: point [%d][%d] outside the %dx%d table' % (p['line'], p['i'], p['j'], g['n1'], g['n2']))
            continue
        have.setdefault(key(p), set()).add((p['i'], p['j']))
    for k, g in sorted(groups.items()):
        if k not in have:
            msgs.append('no point for %s %s %s->%s %s %s (char/points.py add writes one)' % (
                g['corner'], g['cell'], g['related'], g['pin'], g['type'], g['sense']))
    per_cell, per_lib = {}, {}
    for k, pts in have.items():
        corner, cell = k[0], k[1]
        per_cell.setdefault((corner, cell), set()).update(pts)
        g = groups[k]
        per_lib.setdefault((library_of(cell), corner), [set(), table_points(g['n1'], g['n2'])])[0].update(pts)
    for (corner, cell), pts in sorted(per_cell.items()):
        if len(pts) < 2:
            msgs.append('%s %s: one table point over its arcs (%s), at least two wanted' % (
                corner, cell, ' '.join('[%d][%d]' % p for p in sorted(pts))))
    for (lib, corner), (pts, wanted) in sorted(per_lib.items()):
        gap = [p for p in wanted if p not in pts]
        if gap:
            msgs.append('%s %s: the list lacks the table points %s' % (lib, corner, ' '.join('[%d][%d]' % p for p in gap)))
    return msgs


def additions(points, groups):
    """Lines for the groups without a point (see the module's docstring)."""
    have = {key(p) for p in points}
    new = []
    count = {}
    by_cell = {}
    for g in groups.values():
        by_cell.setdefault((g['corner'], g['cell']), []).append(g)
    for (corner, cell), gs in sorted(by_cell.items(), key=lambda x: (library_of(x[0][1]), ORDER.index(x[0][0]), x[0][1])):
        lk = (library_of(cell), corner)
        h = count.setdefault(lk, ORDER.index(corner))
        for g in gs:
            five = table_points(g['n1'], g['n2'])
            take = [five[h % 5]] + ([five[(h + 1) % 5]] if len(gs) == 1 else [])
            h += len(take)
            if key(g) in have:
                continue
            for i, j in take:
                new.append('%s %s %s %s %s %s %d %d' % (SHORT[corner], cell, g['pin'], g['related'], g['type'], g['sense'],
                                                        i, j))
        count[lk] = h
    return new


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('what', choices=('check', 'add', 'coverage'))
    ap.add_argument('libs', nargs='*', help='Liberty files (default: every library at every Liberty corner)')
    ap.add_argument('--points', default=POINTS)
    args = ap.parse_args(argv)
    try:
        points = load(args.points) if (args.what != 'add' or os.path.exists(args.points)) else []
        groups = groups_of(lib_files(args.libs))
    except Bad as e:
        print('FAIL points: %s' % e)
        return 1
    if args.what == 'add':
        new = additions(points, groups)
        if new:
            exists = os.path.exists(args.points)
            with open(args.points, 'a') as f:
                if not exists:
                    f.write(HEADER)
                f.write('\n'.join(new) + '\n')
        print('points: %d added to %s' % (len(new), os.path.relpath(args.points, ROOT)))
        return 0
    if args.what == 'coverage':
        per = {}
        for p in points:
            per.setdefault((library_of(p['cell']), p['corner']), {}).setdefault((p['i'], p['j']), 0)
            per[(library_of(p['cell']), p['corner'])][(p['i'], p['j'])] += 1
        for (lib, corner), pts in sorted(per.items()):
            print('%s %s: %s' % (lib, corner, ', '.join('[%d][%d] x%d' % (i, j, n) for (i, j), n in sorted(pts.items()))))
        return 0
    msgs = check(points, groups)
    for m in msgs:
        print('FAIL points: %s' % m)
    print('%s points: %d fixed points over %d timing groups in %s' % (
        'FAIL' if msgs else 'PASS', len(points), len(groups), os.path.relpath(args.points, ROOT)))
    return 1 if msgs else 0


if __name__ == '__main__':
    sys.exit(main())
