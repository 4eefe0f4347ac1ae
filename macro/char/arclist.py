"""The fixed list of macro Liberty points (macro/char/arcs.txt) and the Liberty it names.

Reads lib/rotlay_dp<W>__<corner>.lib (the timing groups of every Y pin and the source arcs
named in the A groups' comments), reads and writes the list (`macro/char/check --write-list`
writes it once; a point that misses stays on it) and checks that every width and corner has a
point of every group kind (A, S, SH, OE_N-enable, OE_N-disable).  macro/char/check re-simulates
the points (resim_bench.py).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, 'macro', 'func'))
import macrolib as ml  # noqa: E402  (build, extract, netlist and port helpers; no bench)

LIST = os.path.join(HERE, 'arcs.txt')
KINDS = ('A', 'S', 'SH', 'OE_N-enable', 'OE_N-disable')
TTYPE = {'A': 'combinational', 'S': 'combinational', 'SH': 'combinational',
         'OE_N-enable': 'three_state_enable', 'OE_N-disable': 'three_state_disable'}
TABLES = ('cell_rise', 'cell_fall')
DISTANCES = 8     # shift distances: SH[2:0] at every width
JUDGE = (1, 1)    # table point at which --write-list judges the slowest arc
# the 3x3 points, corners and middle first; --write-list gives the lines of a width these in turn
SPREAD = [(0, 0), (2, 2), (1, 1), (0, 2), (2, 0), (0, 1), (1, 2), (2, 1), (1, 0)]


class Undecided(Exception):
    pass


# ------------------------------------------------------------------ Liberty
_TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}():;,]|[^\s{}():;,"]+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.groups, self.comments = {}, [], []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def parse_liberty(text):
    """The group tree of a Liberty file: Group(kind, args) with attrs {name: [values]} (simple
    attributes one value, complex attributes their arguments), sub-groups and comments."""
    toks = [t for t in _TOK.findall(text) if t != '\\\n']
    top = Group('file', [])
    stack = [top]
    i = 0
    while i < len(toks):
        t = toks[i]
        if t.startswith('/*'):
            stack[-1].comments.append(t[2:-2].strip())
            i += 1
        elif t == '}':
            stack.pop()
            if not stack:
                raise ValueError('unbalanced }')
            i += 1
        elif t == ';':
            i += 1
        elif i + 1 < len(toks) and toks[i + 1] == ':':
            stack[-1].attrs[t] = [toks[i + 2].strip('"')]
            i += 3
        elif i + 1 < len(toks) and toks[i + 1] == '(':
            j = toks.index(')', i)
            args = [x.strip('"') for x in toks[i + 2:j] if x != ',']
            if j + 1 < len(toks) and toks[j + 1] == '{':
                g = Group(t, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 2
            else:
                stack[-1].attrs[t] = args
                i = j + 1
        else:
            raise ValueError('unexpected token %r' % t[:40])
    if len(stack) != 1:
        raise ValueError('%d groups not closed' % (len(stack) - 1))
    return top


def _num(lib, key):
    return float(lib.attrs[key][0])


class Liberty:
    """What the check reads of one macro Liberty: the table indices, the thresholds, and
    the timing groups of every Y pin."""

    def __init__(self, text, cell):
        lib = parse_liberty(text).sub('library')[0]
        tpl = lib.sub('lu_table_template')[0]
        self.idx1 = [float(x) for x in tpl.attrs['index_1'][0].split(',')]
        self.idx2 = [float(x) for x in tpl.attrs['index_2'][0].split(',')]
        self.dfrac = _num(lib, 'input_threshold_pct_rise') / 100
        self.ofrac = _num(lib, 'output_threshold_pct_rise') / 100
        self.slo = _num(lib, 'slew_lower_threshold_pct_rise') / 100
        self.shi = _num(lib, 'slew_upper_threshold_pct_rise') / 100
        self.derate = _num(lib, 'slew_derate_from_library')
        for a, b in (('input_threshold_pct_rise', 'input_threshold_pct_fall'),
                     ('output_threshold_pct_rise', 'output_threshold_pct_fall'),
                     ('slew_lower_threshold_pct_rise', 'slew_lower_threshold_pct_fall'),
                     ('slew_upper_threshold_pct_rise', 'slew_upper_threshold_pct_fall')):
            if _num(lib, a) != _num(lib, b):
                raise ValueError('thresholds differ rise/fall (%s): not supported' % a)
        cells = lib.sub('cell', cell)
        if len(cells) != 1:
            raise ValueError('%d cells %s' % (len(cells), cell))
        self.pins = {}
        for bus in cells[0].sub('bus', 'Y'):
            for p in bus.sub('pin'):
                self.pins[p.args[0]] = p.sub('timing')

    def groups(self, pin, related, ttype):
        return [g for g in self.pins.get(pin, [])
                if related in g.attrs.get('related_pin', [''])[0].split()
                and g.attrs.get('timing_type', ['combinational'])[0] == ttype]

    def table(self, g, name):
        t = g.sub(name)
        if len(t) != 1 or 'values' not in t[0].attrs:
            return None
        rows = [[float(x) for x in r.split(',')] for r in t[0].attrs['values']]
        if len(rows) != len(self.idx1) or any(len(r) != len(self.idx2) for r in rows):
            return None
        return rows

    def sources(self):
        """{(distance, 'rise'|'fall'): (k, i, j)}: the source arcs named in the comments of the
        A groups (the arc whose tables the group of that distance carries)."""
        out = {}
        rx = re.compile(r'distance (\d+): rise from A(\d)\[(\d+)\]->Y\[(\d+)\], fall from A(\d)\[(\d+)\]->Y\[(\d+)\]')
        for gs in self.pins.values():
            for g in gs:
                for c in g.comments:
                    m = rx.search(c)
                    if m:
                        d, kr, ir, jr, kf, if_, jf = (int(x) for x in m.groups())
                        out.setdefault((d, 'rise'), (kr, ir, jr))
                        out.setdefault((d, 'fall'), (kf, if_, jf))
        return out


def lib_path(libdir, width, corner):
    return os.path.join(libdir, '%s__%s.lib' % (ml.name_of(width), ml.CORNERS[corner][3]))


# ------------------------------------------------------------------ the list
class Point:
    def __init__(self, width, corner, pin, related, kind, ttype, table, si, li, where='', note=''):
        self.width, self.corner, self.pin, self.related, self.kind = width, corner, pin, related, kind
        self.ttype, self.table, self.si, self.li, self.where, self.note = ttype, table, si, li, where, note
        self.j = int(pin[2:-1])
        self.rise = table == 'cell_rise'

    def line(self):
        return '%-3d %-3s %-6s %-6s %-13s %-20s %-10s %d %d' % (
            self.width, self.corner, self.pin, self.related, self.kind, self.ttype, self.table, self.si, self.li)

    def label(self):
        return '%s %s %s %s %s %s [%d][%d]' % (ml.name_of(self.width), self.corner, self.pin, self.related,
                                              self.kind, self.table, self.si, self.li)


def read_list(path):
    """(points, errors): errors are `file:line: message` of lines that are not points."""
    pts, errs = [], []
    rel = os.path.relpath(path, ROOT) if os.path.abspath(path).startswith(ROOT + os.sep) else path
    for n, raw in enumerate(open(path), 1):
        line = raw.split('#')[0].split()
        if not line:
            continue
        where = '%s:%d' % (rel, n)
        if len(line) != 9:
            errs.append('%s: %d fields, expected 9' % (where, len(line)))
            continue
        w, c, pin, rel_, kind, tt, tab, si, li = line
        bad = []
        if not w.isdigit():
            bad.append('width %r' % w)
        if c not in ml.CORNERS:
            bad.append('corner %r' % c)
        if not re.fullmatch(r'Y\[\d+\]', pin):
            bad.append('pin %r' % pin)
        if kind not in KINDS:
            bad.append('kind %r (one of %s)' % (kind, ' '.join(KINDS)))
        elif TTYPE[kind] != tt:
            bad.append('timing_type %r of kind %s (%s)' % (tt, kind, TTYPE[kind]))
        elif not re.fullmatch({'A': r'A[0-3]\[\d+\]', 'S': r'S\[[01]\]', 'SH': r'SH\[[0-2]\]'}.get(kind, 'OE_N'),
                              rel_):
            bad.append('related pin %r of kind %s' % (rel_, kind))
        if tab not in TABLES:
            bad.append('table %r' % tab)
        if si not in '012' or li not in '012' or len(si) != 1 or len(li) != 1:
            bad.append('table point [%s][%s]' % (si, li))
        if bad:
            errs.append('%s: %s' % (where, ', '.join(bad)))
            continue
        pts.append(Point(int(w), c, pin, rel_, kind, tt, tab, int(si), int(li), where))
    return pts, errs


def slowest(lib, width, kind, table, pins_of_kind):
    """(value, pin, related) of the largest table value at JUDGE among the arcs of a kind."""
    best = None
    for j in range(width):
        for rp in pins_of_kind:
            gs = lib.groups('Y[%d]' % j, rp, TTYPE[kind])
            if len(gs) != 1:
                raise ValueError('Y[%d]: %d %s groups related to %s' % (j, len(gs), TTYPE[kind], rp))
            t = lib.table(gs[0], table)
            if t is None:
                raise ValueError('Y[%d] %s: no 3x3 %s' % (j, rp, table))
            v = t[JUDGE[0]][JUDGE[1]]
            if best is None or v > best[0]:
                best = (v, 'Y[%d]' % j, rp)
    return best


def write_list(widths, corners, libdir, path):
    """The fixed list from the committed Liberty (run by hand, the result committed)."""
    out = []
    for w in widths:
        lines = []
        for c in corners:
            lib = Liberty(open(lib_path(libdir, w, c)).read(), ml.name_of(w))
            src = lib.sources()
            if sorted(src) != sorted((d, e) for d in range(DISTANCES) for e in ('rise', 'fall')):
                raise ValueError('%s: source-arc comments for %d of %d distance/edges' % (
                    lib_path(libdir, w, c), len(src), 2 * DISTANCES))
            arcs = []
            for d in range(DISTANCES):
                for e in ('rise', 'fall'):
                    k, i, j = src[(d, e)]
                    gs = lib.groups('Y[%d]' % j, 'A%d[%d]' % (k, i), 'combinational')
                    v = lib.table(gs[0], 'cell_' + e)[JUDGE[0]][JUDGE[1]]
                    arcs.append((v, 'Y[%d]' % j, 'A%d[%d]' % (k, i), 'cell_' + e, 'source of distance %d' % d))
            if w == widths[0]:
                lines += [(c, p, r, 'A', t, note) for v, p, r, t, note in arcs]
            else:
                for t in TABLES:
                    v, p, r, _, note = max((a for a in arcs if a[3] == t), key=lambda a: a[0])
                    lines.append((c, p, r, 'A', t, 'slowest %s A source (%s)' % (t, note)))
            for kind, pins in (('S', ['S[0]', 'S[1]']), ('SH', ['SH[0]', 'SH[1]', 'SH[2]']),
                               ('OE_N-enable', ['OE_N']), ('OE_N-disable', ['OE_N'])):
                for t in TABLES:
                    v, p, r = slowest(lib, w, kind, t, pins)
                    lines.append((c, p, r, kind, t, 'slowest %s %s' % (kind, t)))
        for n, (c, p, r, kind, t, note) in enumerate(lines):
            si, li = SPREAD[n % len(SPREAD)]
            out.append(Point(w, c, p, r, kind, TTYPE[kind], t, si, li, note=note))
    for w in widths:
        have = {(p.si, p.li) for p in out if p.width == w}
        if not set(SPREAD[:5]) <= have:
            raise ValueError('width %d: the list misses the table points %s' % (w, sorted(set(SPREAD[:5]) - have)))
    hdr = ['# macro/char/arcs.txt: the fixed list of Liberty points that `make -C macro/char check`',
           '# (macro/char/check) re-simulates.  Committed data: the check reads it and never redraws it.',
           '# Written once by `make -C macro/char list` (macro/char/check --write-list) from the committed',
           '# lib/rotlay_dp<W>__<corner>.lib, for every width of MACRO_LIB_WIDTHS and every macro-liberty corner:',
           '#   A      the first width (%d): every A source arc, the rise and the fall source of each shift' % widths[0],
           '#          distance (named in its timing group\'s comment); a wider one: the slowest source arc',
           '#          of each table (cell_rise, cell_fall);',
           '#   S, SH, OE_N-enable, OE_N-disable: the slowest arc of the group for each table.',
           '#   Slowest = the largest table value at slew index %d, load index %d (the middle of the table).' % JUDGE,
           '# The table points of a width go through the 3x3 table in turn, line by line (its four corners',
           '# and the middle first).  A point that misses stays on the list.',
           '# width corner pin related kind timing_type table slew_index load_index']
    body = ['%s  # %s' % (p.line(), p.note) for p in out]
    tmp = path + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(hdr + body) + '\n')
    os.replace(tmp, path)
    return out


def coverage(points, widths, corners):
    """[((width, corner), FAIL line)] for every width x corner x kind without a listed point."""
    have = {(p.width, p.corner, p.kind) for p in points}
    return [((w, c), 'FAIL macro-liberty-resim %s %s: no %s point in the list' % (ml.name_of(w), c, k))
            for w in widths for c in corners for k in KINDS if (w, c, k) not in have]


def resolve(p, lib):
    """The table value of a point; Undecided when its arc or table is not in the Liberty."""
    gs = lib.groups(p.pin, p.related, p.ttype)
    if len(gs) != 1:
        raise Undecided('%d %s groups of pin %s related to %s in the Liberty' % (len(gs), p.ttype, p.pin, p.related))
    t = lib.table(gs[0], p.table)
    if t is None:
        raise Undecided('no 3x3 %s in its group' % p.table)
    return t[p.si][p.li]
