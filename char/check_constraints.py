#!/usr/bin/python3
"""make -C char check: every constraint timing group of every cell with state re-simulated at
fixed table points (char/constraint_points.txt), by a bench of its own.

  char/check_constraints.py [LIB... | --library L,...] [--points FILE] [--cells C,...] [--jobs N]
                            [--report FILE] [--listed] [--work DIR]
  char/check_constraints.py coverage [--points FILE] [LIB...]   the list against the Liberty only
  char/check_constraints.py [...] --scan K                      a diagnosis, not a check: the bench's
                                                                own threshold near each listed entry

What is checked: every timing group of a cell's input pin whose tables are constraints
(rise_constraint / fall_constraint): setup_rising|falling and hold_rising|falling of the data
pins against the clock (and against a complement clock pin: lat_1's G_B), recovery_rising and
removal_rising of a flip-flop's clear or preset pin against the clock, and that pin's
min_pulse_width.  A point is one such group of one cell at one corner at one table index
(i: index_1, j: index_2; j = 0 for a one-dimensional table); every constraint table the group
holds is checked there (setup and hold: the data rising and falling).

The bench, from the Liberty file alone and the cell's extracted netlist (the one check_resim.py
re-extracts, flow/extract_rc): the ff or latch group (clocked_on, next_state, clear, preset;
enable, data_in) and the outputs' functions give the state to write and what each output must
do; the group's timing_type and related_pin give the reference edge (the related pin's rising or
falling edge; a pin with rotlay_complement_of is driven as the complement of its true pin, both
ramps coincident); rise_constraint / fall_constraint the constrained pin's edge (for
min_pulse_width: the pulse that starts with that edge); the table's lu_table_template (its
variable_1 / variable_2: related_pin_transition, constrained_pin_transition) which index is
whose slew; the header's slew thresholds and derate the ramps (a table slew s is a linear ramp of
0-100 % in s / derate / ((upper - lower) / 100)), its input thresholds the 50 % points the offsets
are taken between.  Every output is loaded with 5 fF, the load of the tables' constraint
benches (char/README.md; the Liberty does not record it: the smallest table load, 0.5 fF, let a
clock edge couple 11-17 % of VDD into wckdrv_1's WCK_B and lat_1's Q_N, past the glitch limit
even in the nominal case).  The state is written first with fast edges (each step held 0.5 ns x
the corner's time scale), then the two events: setup and recovery the data change (the release)
first and the reference edge second, the offset the clock's 50 % point minus the data's; hold
and removal the reference edge first, the offset the data's (the release's) minus the clock's;
min_pulse_width the pin's pulse of width x (50 % to 50 %, both edges of the index slew; narrower
than its ramp a triangle that turns before the rail).  Written so that an output moves where one
can (setup and hold of a flip-flop: the old state the opposite of what the edge captures;
recovery and removal: the data the opposite of the forced value; min_pulse_width: the opposite
of the forced value written first, once with the clock at rest and once at its other level).
Nothing of rchar's benches or searches is called: deck and netlist plumbing as check_resim.py's,
measured by ngspice `meas`.  One ngspice run per table (and clock level) holds three copies of
the cell, their reference edges at the same time: the nominal case, the entry + M and the
entry - M; the largest time step 20 ps x time scale, ngspice's own control below it (against a
5 ps step no threshold moved by 5 ps; a 40 ps step moved three by 5-15 ps).

The criterion is the Liberty's own (how rchar defines each constraint: rchar/sequential.py,
seqsearch.py, seqasync.py, char/README.md): the nominal case is the offset at the range's end
(1 ns x time scale + both ramps: the data long settled, the pulse long; a hold's, removal's or
pulse's nominal case leaves its second event out, which at that offset comes too late to move
the delay or what the outputs hold); in it every output the state group says moves must cross
50 % and end within 10 % of VDD of its level, or the point is undecided.  At an offset x the
case passes when every output that moves crosses 50 % (its last crossing, after the first event
starts) no later than 1.10 x its nominal delay after the event that moves it (the reference
edge; the data edge where the output follows the data, a latch's transparent phase; the pin's
assertion), tested as the tables were, delay / nominal <= 1.10 (a nominal delay <= 0, a slow
data edge that the output beats to 50 %, bounds no pushout there either), every output ends
within 10 % of VDD of its level by the window's end (the later event + 1.2 x the longer ramp +
1.5 ns x time scale), and every output that must not move stays within 10 % of VDD of its level
from the first event on.  The table holds the smallest passing offset (its search's passing
side, resolution 2 ps x time scale).  The check is decidable at two offsets per table: at the
entry + M the case must pass, at the entry - M it must fail (min_pulse_width: at + M both
clock levels pass, at - M one of them fails), with the margin M = max(REL x |entry|, ABS x time
scale), REL 5 %, ABS 10 ps.  Why: the table's own resolution is 2 ps x time scale, and this
bench differs from the table's (step control, its writing prefix) by a few ps: a --scan of the
whole list (offsets entry + k M/2) put its own threshold within M/2 of the entry at 174 of the
180 tables and within M at 178, the two beyond M the misses of reports/resim.md.  10 ps leaves
room for both, 5 % for the flat pushout near a large slow-slew entry.  What it catches: an entry
off by more than M plus that spread: a factor 2 (halved or doubled) wherever |entry| > 2 M
(every entry above 20 ps x time scale), a rise/fall swap, a setup-for-hold or a
removal-for-recovery swap wherever the two entries differ by more than M (the damages of
tests/models/test_char_tools.py and char/damages.txt are at such entries); below that the bench
cannot tell (the table's 2 ps resolution and the benches' differences are the same size).

Each point is PASS (every table of it: pass at + M, fail at - M), MISS (measured, a table that
is not) or FAIL (undecided: a measurement missing, ngspice failed, the nominal case not doing
what the Liberty's state group says, a table the bench cannot take).  Per library and corner
the check prints how many constraint points it checked and how many passed; --report adds the
section "Constraints re-simulated at fixed points" to reports/resim.md (check_resim.py writes
the rest and keeps that section).  Exit status: 0 when every point passed (with --listed: when
every point was decided, the misses being rows of `make targets`), 1 on a miss, 2 when a point
is undecided or the list does not cover the Liberty.

The list (char/constraint_points.txt): data, committed, the same on every run; one point a line
`corner cell pin related_pin timing_type i j` (corner: its short name in
tech/sky130/corners.txt).  Coverage (`coverage`, and before every check): every constraint group
of every cell at every Liberty corner of every library has a point; no point without a group or
outside its table; every library and corner holds, over its two-dimensional tables, the four
table corners and the middle.
"""
import argparse
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources, spice  # noqa: E402
from rchar.boolexpr import evaluate, names  # noqa: E402
from rchar.corners import CORNERS, ORDER  # noqa: E402
import seqresim  # noqa: E402  (state_group, released: the Liberty readers of check_resim)
import points  # noqa: E402
import check_resim  # noqa: E402  (the report's run label, the summary, its section's heading)

ROOT = os.path.dirname(HERE)
POINTS = os.path.join(HERE, 'constraint_points.txt')
RC = os.path.join(ROOT, 'build', 'char', 'check', 'rc')   # check_resim.py's extracted netlists
FIELDS = ('corner', 'cell', 'pin', 'related', 'type', 'i', 'j')
SHORT = {name: c['short'] for name, c in CORNERS.items()}
TABLES = ('rise_constraint', 'fall_constraint')
PUSHOUT = 1.10        # x the nominal delay
GLITCH = 0.10         # x VDD
REL = 0.05            # the margin: REL x |entry| ...
ABS = 0.010           # ... or ABS ns x the corner's time scale, the larger
NOMINAL = 1.0         # ns x time scale + both ramps: the offset of the nominal case (the range's end)
WINDOW = 1.5          # ns x time scale after the later event (+ 1.2 x the longer ramp)
SETTLE = 0.5          # ns x time scale: each writing step (1 ns: the same thresholds)
FAST = 0.01           # ns: the writing edges' slew
STEP = 0.020          # ns x time scale: the largest time step, ngspice's own control below it.  The
                      # crossings and thresholds of a 5 ps step (checked with --scan): 40 ps (or 100 ps
                      # with reltol 1e-4) moved three thresholds 5-15 ps, past the margin
T0 = 0.1              # ns: the first writing edge
LOAD = 0.005          # pF on every output: the tables' constraint benches' (see the docstring)


Bad = points.Bad     # a malformed list, as char/points.py's


# ------------------------------------------------------------------ the list
def load(path=POINTS):
    """[dict(FIELDS..., line)]; Bad('file:line: message') on a malformed line (points.load's
    reading, with a constraint timing_type required)."""
    def constraint_type(d, where):
        if kind_of(d['type']) is None:
            raise Bad('%s: %r is not a constraint timing_type' % (where, d['type']))
    return points.load(path, FIELDS, 'the fixed constraint point list', key, constraint_type)


def key(d):
    return (d['corner'], d['cell'], d['pin'], d['related'], d['type'])


def kind_of(timing_type):
    """('setup'|'hold'|'recovery'|'removal', 'rising'|'falling') or ('min_pulse_width', None); None
    for a type that is not a constraint."""
    if timing_type == 'min_pulse_width':
        return ('min_pulse_width', None)
    m = re.match(r'^(setup|hold|recovery|removal)_(rising|falling)$', timing_type)
    return (m.group(1), m.group(2)) if m else None


def constraint_groups(cell):
    """Every timing group of an input pin with a constraint table: [dict(pin, related, type,
    tables {name: (template, i1, i2, values)}, n1, n2)], pins by name, groups as written."""
    res = []
    for pin in sorted(cell.sub('pin'), key=lambda p: p.name):
        for tg in pin.sub('timing'):
            typ = tg.attrs.get('timing_type', 'combinational').strip('"')
            tabs = {}
            for name in TABLES:
                t = tg.first(name)
                if t is not None:
                    i1, i2, vals = liberty.table(t)
                    tabs[name] = (t.name, i1, i2, vals)
            if not tabs and kind_of(typ) is None:
                continue
            shape = next(iter(tabs.values()), (None, [0], None, [[0]]))
            res.append(dict(pin=pin.name, related=tg.attrs.get('related_pin', '').strip('"'), type=typ,
                            tables=tabs, n1=len(shape[1] or [0]), n2=len(shape[2]) if shape[2] else 1))
    return res


def groups_of(libs, corners=None):
    """{key: group (with corner, cell, library, the Library and cell)} of every Liberty file;
    corners (a set), when given, gets every file's corner."""
    res = {}
    for path in libs:
        if not os.path.exists(path):
            raise Bad('%s: no such Liberty file' % os.path.relpath(path, ROOT))
        lib = liberty.Library(path)
        corner = lib.header.attrs.get('default_operating_conditions', '').strip('"')
        if corner not in ORDER:
            raise Bad('%s: unknown corner %r' % (os.path.relpath(path, ROOT), corner))
        if corners is not None:
            corners.add(corner)
        for name in lib.cell_names():
            cell = lib.cell(name)
            for g in constraint_groups(cell):
                g.update(corner=corner, cell=name, lib=lib, cellg=cell, path=path)
                res[key(g)] = g
    return res


def table_points(n1, n2):
    """The four table corners and the middle."""
    return [(0, 0), (n1 - 1, n2 - 1), (0, n2 - 1), (n1 - 1, 0), (n1 // 2, n2 // 2)]


def check(points, groups):
    """Messages: every way the list fails to cover the constraint groups (empty: covered)."""
    msgs, have, per_lib = [], {}, {}
    for p in points:
        g = groups.get(key(p))
        if g is None:
            msgs.append('%s: no such constraint group in the Liberty (%s)' % (p['line'], ' '.join(key(p))))
            continue
        if not g['tables']:
            msgs.append('%s: the group has no rise_constraint or fall_constraint table (%s)' % (
                p['line'], ' '.join(key(p))))
            continue
        if not (p['i'] < g['n1'] and p['j'] < g['n2']):
            msgs.append('%s: point [%d][%d] outside the %dx%d table' % (p['line'], p['i'], p['j'], g['n1'], g['n2']))
            continue
        have.setdefault(key(p), set()).add((p['i'], p['j']))
        if g['n2'] > 1:
            per_lib.setdefault((g['cell'].split('__')[0], g['corner']), [set(), table_points(g['n1'], g['n2'])])[0].add(
                (p['i'], p['j']))
    for k, g in sorted(groups.items(), key=lambda x: x[0]):
        if k not in have and not any(m.endswith('(%s)' % ' '.join(k)) for m in msgs):
            msgs.append('no constraint point for %s %s %s %s->%s (char/constraint_points.txt)' % (
                g['corner'], g['cell'], g['type'], g['related'], g['pin']))
    libs = {(g['cell'].split('__')[0], g['corner']) for g in groups.values() if g['n2'] > 1}
    for lk in sorted(libs):
        pts, wanted = per_lib.get(lk, [set(), None])
        if wanted is None:
            g = next(g for g in groups.values() if (g['cell'].split('__')[0], g['corner']) == lk and g['n2'] > 1)
            wanted = table_points(g['n1'], g['n2'])
        gap = [p for p in wanted if p not in pts]
        if gap:
            msgs.append('%s %s: the constraint list lacks the table points %s' % (
                lk[0], lk[1], ' '.join('[%d][%d]' % p for p in gap)))
    return msgs


# ------------------------------------------------------------------ the case from the Liberty
def header_ramps(lib):
    """(ramp(slew) ns -> ns, input threshold fraction) from the Liberty header."""
    h = lib.header.attrs

    def num(k, d):
        return float(h.get(k, d))
    lo = num('slew_lower_threshold_pct_rise', 20)
    hi = num('slew_upper_threshold_pct_rise', 80)
    lof, hif = num('slew_lower_threshold_pct_fall', lo), num('slew_upper_threshold_pct_fall', hi)
    if (lo, hi) != (lof, hif):
        raise RuntimeError('the header\'s rise and fall slew thresholds differ: not a linear ramp of one duration')
    derate = num('slew_derate_from_library', 1.0)
    thr = num('input_threshold_pct_rise', 50) / 100
    if num('input_threshold_pct_fall', 50) / 100 != thr or thr != 0.5:
        raise RuntimeError('the header\'s input thresholds are not 50 % (the offsets are taken there)')
    return (lambda s: s / derate / ((hi - lo) / 100)), thr


def template_vars(lib, name):
    t = lib.header.first('lu_table_template', name)
    if t is None:
        raise RuntimeError('no lu_table_template %r in the header' % name)
    return [t.attrs.get('variable_%d' % k, '').strip('"') for k in (1, 2) if 'variable_%d' % k in t.attrs]


class Case:
    """One table of one group at one point: the state to write, the two events, what each
    output does.  kind: setup|hold|recovery|removal|min_pulse_width; offsets x: second event
    at first + x (50 % points)."""


def case_of(g, tname, ij, level=None):
    """The Case of table tname of group g at point ij (level: min_pulse_width's clock level,
    'rest' or 'on').  RuntimeError when the Liberty does not allow a bench."""
    lib, cell = g['lib'], g['cellg']
    kind, edge = kind_of(g['type'])
    gkind, st = seqresim.state_group(cell)
    if gkind is None:
        raise RuntimeError('a constraint group on a cell without an ff or latch group')
    inputs = [p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == 'input']
    outputs = sorted(p.name for p in cell.sub('pin') if p.attrs.get('direction', '').strip('"') == 'output')
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in cell.sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    funcs = {p.name: p.attrs.get('function', '').strip('"') for p in cell.sub('pin') if p.name in outputs}
    ramp, thr = header_ramps(lib)
    template, i1, i2, vals = g['tables'][tname]
    i, j = ij
    entry = vals[i][j] if i2 else vals[0][i] if len(vals) == 1 else vals[i][0]
    tvars = template_vars(lib, template)
    slew = {}
    for k, var in enumerate(tvars):
        idx = (i1, i2)[k]
        if idx is None:
            raise RuntimeError('%s: template %s names variable_%d but the table has no index_%d' % (
                tname, template, k + 1, k + 1))
        slew[var] = idx[(i, j)[k]]
    rel, pin = g['related'], g['pin']
    true_rel, true_pin = comp.get(rel, rel), comp.get(pin, pin)
    asyncs = seqresim.released(st) if gkind == liberty.FF_GROUP else {}
    if gkind == liberty.FF_GROUP:
        clock = names(st['clocked_on'])[0]
        on = next(v for v in (0, 1) if evaluate(st['clocked_on'], {clock: v}) == 1)
    else:
        clock = names(st['enable'])[0]
        on = next(v for v in (0, 1) if evaluate(st['enable'], {clock: v}) == 1)
    data = names(st['next_state'] if gkind == liberty.FF_GROUP else st['data_in'])[0]
    pin_rises = tname == 'rise_constraint'
    c = Case()
    c.kind, c.tname, c.entry, c.g, c.ij, c.level = kind, tname, entry, g, ij, level
    c.outputs, c.funcs, c.comp, c.inputs = outputs, funcs, comp, inputs
    c.thr, c.vdd = thr, CORNERS[g['corner']]['vdd']

    def iq_after(lv, iq, prev):
        """IQ after the inputs went from prev to lv (the state group's own rules)."""
        if gkind == liberty.FF_GROUP:
            if evaluate(st['clocked_on'], prev) == 0 and evaluate(st['clocked_on'], lv) == 1:
                iq = evaluate(st['next_state'], prev)
            for k2, v2 in (('clear', 0), ('preset', 1)):
                if k2 in st and evaluate(st[k2], lv) == 1:
                    iq = v2
        elif evaluate(st['enable'], lv) == 1:
            iq = evaluate(st['data_in'], lv)
        return iq

    rest = 1 - on
    lvl = {p: 0 for p in inputs if p not in comp}
    lvl.update(asyncs)
    if kind == 'min_pulse_width':
        if rel != pin or true_pin not in asyncs:
            raise RuntimeError('min_pulse_width of %s (related %s): only a clear or preset pin\'s own pulse is benched'
                               % (pin, rel))
        off = asyncs[true_pin]
        if (1 - off == 1) != pin_rises:
            raise RuntimeError('%s of %s: its pulse (the %s level) does not assert the pin (released at %d)' % (
                tname, pin, 'high' if pin_rises else 'low', off))
        forced = next(v for k2, v in (('clear', 0), ('preset', 1)) if k2 in st and names(st[k2])[0] == true_pin)
        lvl[data] = 1 - forced
        first = (true_pin, 1 - off, slew.get('related_pin_transition', slew.get('constrained_pin_transition')))
        second = (true_pin, off, first[2])
        writes = [(clock, on), (clock, rest)] + ([(clock, on)] if level == 'on' else [])
        iq0 = None
    else:
        ref_rises = (edge == 'rising') != (rel != true_rel)
        if true_rel != clock:
            raise RuntimeError('%s related to %s, which is not the state group\'s clock %s' % (g['type'], rel, clock))
        cs, ds = slew.get('related_pin_transition'), slew.get('constrained_pin_transition')
        if cs is None or ds is None:
            raise RuntimeError('template %s does not name related_pin_transition and constrained_pin_transition' %
                               template)
        if gkind == liberty.FF_GROUP and ref_rises != (on == 1):
            raise RuntimeError('%s: the ff group captures at %s %s, not at %s %s' % (
                g['type'], clock, 'rising' if on else 'falling', rel, edge))
        if gkind == liberty.LATCH_GROUP and ref_rises != (rest == 1):
            raise RuntimeError('%s: the latch closes at %s %s, not at %s %s' % (
                g['type'], clock, 'rising' if rest else 'falling', rel, edge))
        ck_edge = (clock, 1 if ref_rises else 0, cs)
        if kind in ('setup', 'hold'):
            if true_pin != data or true_pin in asyncs:
                raise RuntimeError('%s of %s: not the state group\'s data pin %s' % (g['type'], pin, data))
            v = 1 if pin_rises != (pin != true_pin) else 0
            d_edge = (data, v, ds)
            if gkind == liberty.FF_GROUP:
                # the old state the opposite of what the edge captures: setup captures v, hold !v
                iq0 = 1 - v if kind == 'setup' else v
                lvl[clock] = rest
                lvl[data] = iq0
                writes = [(clock, on), (clock, rest), (data, 1 - v)]
            else:
                lvl[clock] = on          # open: the latch follows the data
                lvl[data] = 1 - v
                writes, iq0 = [], None
            first, second = (d_edge, ck_edge) if kind == 'setup' else (ck_edge, d_edge)
        else:
            if gkind != liberty.FF_GROUP or true_pin not in asyncs:
                raise RuntimeError('%s of %s: not a clear or preset pin of the ff group' % (g['type'], pin))
            off = asyncs[true_pin]
            if (off == 1) != pin_rises:
                raise RuntimeError('%s of %s: %s is not the release edge (released at %d)' % (
                    g['type'], pin, tname, off))
            forced = next(v for k2, v in (('clear', 0), ('preset', 1)) if k2 in st and names(st[k2])[0] == true_pin)
            lvl[true_pin] = 1 - off           # asserted: the forced value
            lvl[clock] = rest
            lvl[data] = 1 - forced            # the edge would capture the other value
            writes, iq0 = [], forced
            r_edge = (true_pin, off, ds)
            first, second = (r_edge, ck_edge) if kind == 'recovery' else (ck_edge, r_edge)
    if kind == 'min_pulse_width':
        lvl[clock] = rest
    # the state, step by step (the Liberty's own rules): before the events, after the first,
    # after both
    iq = iq0
    cur = dict(lvl)
    for p, v in writes:
        nxt = dict(cur, **{p: v})
        iq = iq_after(nxt, iq, cur)
        cur = nxt
    if iq is None:
        iq = iq_after(cur, None, cur)
    if iq is None:
        raise RuntimeError('the writing steps leave the state unknown')
    s0 = dict(cur)
    s1 = dict(s0, **{first[0]: first[1]})
    s2 = dict(s1, **{second[0]: second[1]})
    iq1 = iq_after(s1, iq, s0)
    iq2 = iq_after(s2, iq1, s1)

    def outs(lv, q):
        return {o: evaluate(funcs[o], dict(lv, IQ=q, IQ_N=1 - q)) for o in outputs}
    o0, o1, o2 = outs(s0, iq), outs(s1, iq1), outs(s2, iq2)
    c.start, c.writes, c.first, c.second = lvl, writes, first, second
    c.before, c.after = o0, o2
    # an output that moves: from the first event when it follows it, else from the second
    c.moving = {o: ('first' if o1[o] != o0[o] else 'second') for o in outputs if o2[o] != o0[o]}
    c.ramp = ramp
    c.ts = CORNERS[g['corner']]['tscale']
    c.x_nom = NOMINAL * c.ts + ramp(first[2]) + ramp(second[2])
    if kind in ('hold', 'removal', 'min_pulse_width') and o1 == o2:
        # the nominal case's second event (the data change, the release) comes so late that it
        # cannot move the delay it is measured for, and does not change what the outputs hold:
        # the nominal copy leaves it out (x None), which shortens every copy's window
        c.x_nom = None
    c.margin = max(REL * abs(entry), ABS * c.ts)
    return c


def pwl(points, vdd):
    return 'PWL(%s)' % ' '.join('%.6gn %.6g' % (t, vdd * v) for t, v in points)


def schedule(c, x, anchor=None):
    """({true pin: [(t, level01)]}, t of the first and second events' threshold points, t0 (the
    first ramp's start), tend); x the offset (second - first, 50 % points).  The reference edge
    (the clock; min_pulse_width: the assertion) is at `anchor` (None: as early as both ramps
    allow after the state is written); schedule(c, x)[5] is that earliest time."""
    t = T0
    waves = {p: [(0.0, v)] for p, v in c.start.items()}
    lv = dict(c.start)

    def change(p, v, r, at):
        if lv[p] != v:
            waves[p] += [(at, lv[p]), (at + r, v)]
            lv[p] = v
    fr = c.ramp(FAST)
    for p, v in c.writes:
        if lv[p] != v:
            change(p, v, fr, t)
            t += SETTLE * c.ts
    ra, rb = c.ramp(c.first[2]), c.ramp(c.second[2])
    thr = c.thr
    # both ramps start after the state is written (t): the first event's threshold point
    if x is None:                           # the nominal case without its second event
        ta = t + thr * ra
        if anchor is not None:
            ta = anchor
        p, v, _ = c.first
        waves[p] += [(ta - thr * ra, 1 - v), (ta + (1 - thr) * ra, v)]
        return waves, ta, None, ta - thr * ra, ta + 1.2 * ra + WINDOW * c.ts, t + thr * ra
    ta = t + max(thr * ra, thr * rb - x)
    ref_second = c.kind in ('setup', 'recovery')
    earliest = ta + x if ref_second else ta
    if anchor is not None:
        ta = anchor - x if ref_second else anchor
    tb = ta + x
    if c.kind == 'min_pulse_width':
        p, on, off = c.first[0], c.first[1], c.second[1]
        start = ta - thr * ra
        if x >= ra:                             # full swing: a trapezoid
            waves[p] += [(start, off), (start + ra, on), (tb - thr * ra, on), (tb + (1 - thr) * ra, off)]
        else:
            # both ramps of slope 1/ra meet half way between their 50 % points, at
            # (1/2 + x/(2 ra)) of the swing (x <= -ra: no pulse at all)
            depth = 0.5 + x / (2 * ra)
            if depth > 0:
                waves[p] += [(start, off), (ta + x / 2, off + (on - off) * depth), (tb + (1 - thr) * ra, off)]
    else:
        for (p, v, _), tm, r in ((c.first, ta, ra), (c.second, tb, rb)):
            waves[p] += [(tm - thr * r, 1 - v), (tm + (1 - thr) * r, v)]
    t0 = min(ta - thr * ra, tb - thr * rb)
    tend = max(ta, tb) + 1.2 * max(ra, rb) + WINDOW * c.ts
    return waves, ta, tb, t0, tend, earliest


def deck(c, offsets, net, ports, name, corner):
    """One ngspice run: a copy of the cell per offset.  Returns (text, plan [(x, ta, tb, t0)])."""
    cn = CORNERS[corner]
    vdd = c.vdd
    L = ['* check_constraints: %s %s %s %s->%s %s [%d][%d]%s' % (
        name, corner, c.g['type'], c.g['related'], c.g['pin'], c.tname, c.ij[0], c.ij[1],
        ' clock %s' % c.level if c.level else ''),
        spice.models_line(cn['section'], net), net, '.temp %g' % cn['temp'], '.option nomod nopage klu',
        'Vdd vdd 0 %g' % vdd]
    # every copy's reference edge at the same time (their output edges together: fewer steps)
    anchor = max(schedule(c, x)[5] for x in offsets)
    scheds = [schedule(c, x, anchor) for x in offsets]
    tend = max(s[4] for s in scheds)
    plan, ctl = [], []
    for k, (x, (waves, ta, tb, t0, _, _)) in enumerate(zip(offsets, scheds)):
        conn = ['vdd' if p in ('VPWR', 'VPB') else '0' if p in ('VGND', 'VNB') else 'k%d_%s' % (k, p.lower())
                for p in ports]
        L.append('XK%d %s %s__chkc' % (k, ' '.join(conn), name))
        for p in sorted(waves):
            L.append('VK%d_%s k%d_%s 0 %s' % (k, p.lower(), k, p.lower(), pwl(waves[p], vdd)))
            for cp, tp in sorted(c.comp.items()):
                if tp == p:
                    L.append('VK%d_%s k%d_%s 0 %s' % (k, cp.lower(), k, cp.lower(),
                                                      pwl([(t, 1 - v) for t, v in waves[p]], vdd)))
        for o in c.outputs:
            L.append('CK%d_%s k%d_%s 0 %.7gp' % (k, o.lower(), k, o.lower(), LOAD))
            n = 'k%d_%s' % (k, o.lower())
            ctl.append('meas tran e%d_%s FIND v(%s) AT=%.6gn' % (k, o.lower(), n, tend))
            if o in c.moving:
                ctl.append('meas tran x%d_%s WHEN v(%s)=%g %s=LAST' % (k, o.lower(), n, vdd / 2,
                                                                      'RISE' if c.after[o] else 'FALL'))
            else:
                ctl.append('meas tran h%d_%s MAX v(%s) FROM=%.6gn TO=%.6gn' % (k, o.lower(), n, t0 - 0.01, tend))
                ctl.append('meas tran l%d_%s MIN v(%s) FROM=%.6gn TO=%.6gn' % (k, o.lower(), n, t0 - 0.01, tend))
        plan.append((x, ta, tb, t0))
    step = STEP * c.ts
    # run a little past tend: a FIND AT the very end can miss
    L += ['.control', 'set num_threads=1', 'tran %gn %.6gn 0 %gn' % (step, tend + 0.05 * c.ts, step)] + ctl
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n', plan, tend


def measured(log):
    vals = {}
    for m in re.finditer(r'^(\w+)\s*=\s*([-+0-9.eE]+)', log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def outcome(c, vals, k, plan, tend, nominal=None):
    """(passes, {out: delay ns}, why) of copy k; delay None when an output that moves did not
    cross after the first event."""
    x, ta, tb, t0 = plan[k]
    ok, delays, why = True, {}, []
    for o in c.outputs:
        e = vals.get('e%d_%s' % (k, o.lower()))
        if e is None:
            return None, {}, 'no end level of %s' % o
        if abs(e / c.vdd - c.after[o]) > GLITCH:
            ok = False
            why.append('%s ends at %.2f VDD, not %d' % (o, e / c.vdd, c.after[o]))
        if o in c.moving:
            xc = vals.get('x%d_%s' % (k, o.lower()))
            ref = ta if c.moving[o] == 'first' else tb
            if ref is None:
                return None, {}, '%s moves at the event the nominal case leaves out' % o
            if xc is None or xc * 1e9 < t0:
                ok = False
                delays[o] = None
                why.append('%s does not cross 50 %%' % o)
                continue
            delays[o] = xc * 1e9 - ref
            if nominal is not None and nominal.get(o):
                # the tables' test, as written: delay / nominal <= PUSHOUT (a nominal delay <= 0,
                # a slow data edge that the output beats to 50 %, bounds no pushout)
                if delays[o] / nominal[o] > PUSHOUT:
                    ok = False
                    why.append('%s %.1f %% pushout' % (o, 100 * (delays[o] / nominal[o] - 1)))
        else:
            h, l = vals.get('h%d_%s' % (k, o.lower())), vals.get('l%d_%s' % (k, o.lower()))
            if h is None or l is None:
                return None, {}, 'no extremes of %s' % o
            dev = max(abs(h / c.vdd - c.before[o]), abs(l / c.vdd - c.before[o]))
            if dev > GLITCH:
                ok = False
                why.append('%s moves %.2f VDD' % (o, dev))
    return ok, delays, '; '.join(why)


# ------------------------------------------------------------------ points
class Point:
    def __init__(self, library, corner, name, g, ij, line=None):
        self.library, self.corner, self.name, self.g, self.ij, self.line = library, corner, name, g, ij, line
        self.runs = []            # (case, job, plan, tend, offsets)
        self.verdict, self.msgs, self.tables = None, [], 0
        self.error = None

    def label(self):
        g = self.g
        return '%s %s %s %s->%s [%d][%d]' % (self.corner, self.name, g['type'], g['related'], g['pin'],
                                             self.ij[0], self.ij[1])


def expected_tables(g):
    """The constraint tables a group must hold (the Liberty lacking one fails): setup and hold both
    data edges; recovery and removal the release edge; min_pulse_width the asserted pulse."""
    kind, _ = kind_of(g['type'])
    if kind in ('setup', 'hold'):
        return list(TABLES)
    gkind, st = seqresim.state_group(g['cellg'])
    asyncs = seqresim.released(st) if gkind == liberty.FF_GROUP else {}
    comp = {p.name: p.attrs['rotlay_complement_of'].strip('"') for p in g['cellg'].sub('pin')
            if 'rotlay_complement_of' in p.attrs}
    p = comp.get(g['pin'], g['pin'])
    if p not in asyncs:
        return list(g['tables'])
    off = asyncs[p]
    if kind == 'min_pulse_width':
        return ['rise_constraint' if off == 0 else 'fall_constraint']
    return ['rise_constraint' if off == 1 else 'fall_constraint']


def plan_points(listed, groups, args, scan=0):
    """Points with their runs; a deck that another point already has (lat_1's G_B groups: the
    same bench and entries as G's) is run once."""
    rcdir = os.path.join(args.rc)
    pts = []
    same = {}
    cells = set(args.cells.split(',')) if args.cells else None
    for p in listed:
        g = groups.get(key(p))
        if g is None or (cells and p['cell'] not in cells):
            continue
        pt = Point(p['cell'].split('__')[0], p['corner'], p['cell'], g, (p['i'], p['j']), p['line'])
        pts.append(pt)
        try:
            want = expected_tables(g)
            lack = [t for t in want if t not in g['tables']]
            if lack:
                raise RuntimeError('the Liberty lacks the %s table of this group' % ' and '.join(lack))
            extra = [t for t in g['tables'] if t not in want]
            if extra:
                raise RuntimeError('a %s table the bench cannot take (its edge is not this constraint\'s)' % extra[0])
            if not sources.gds_of(p['cell']):
                raise RuntimeError('no GDS of %s: build the cells first (make cells)' % p['cell'])
            rc = sources.extract(p['cell'], rcdir)
            ports, net = spice.dut_netlist(rc, p['cell'], p['cell'] + '__chkc')
            for tname in want:
                for level in (('rest', 'on') if g['type'] == 'min_pulse_width' else (None,)):
                    c = case_of(g, tname, pt.ij, level)
                    if scan:
                        offs = [c.x_nom] + [c.entry + c.margin * (s / 2.0) for s in range(-scan, scan + 1)]
                    else:
                        offs = [c.x_nom, c.entry + c.margin, c.entry - c.margin]
                    text, plan, tend = deck(c, offs, net, ports, p['cell'], p['corner'])
                    wd = os.path.join(args.work, p['corner'], p['cell'], '%s_%s_%s_%d%d%s' % (
                        g['pin'], g['related'], g['type'], pt.ij[0], pt.ij[1], '_' + tname[:4] + (
                            '_' + level if level else '')))
                    job = spice.Job('cons %s %s %s %s %s' % (SHORT[p['corner']], p['cell'], g['pin'], g['type'],
                                                             tname[:4]), wd, text)
                    job.allow = r'^Error: measure\s|^\s*meas tran .* failed!$|^\s*Error: measure .* failed'
                    job = same.setdefault(text.split('\n', 1)[1], job)
                    pt.runs.append((c, job, plan, tend, offs))
        except (RuntimeError, KeyError, StopIteration, ValueError) as e:
            pt.error = '%s' % e
    return pts


def verdict_of(pt):
    if pt.error:
        pt.verdict, pt.msgs = 'FAIL', ['cannot bench: %s' % pt.error]
        return
    res = {}
    for c, job, plan, tend, offs in pt.runs:
        try:
            with open(os.path.join(job.workdir, 'ngspice.out')) as f:
                vals = measured(f.read())
        except OSError:
            vals = {}
        ok0, nominal, why0 = outcome(c, vals, 0, plan, tend)
        r = res.setdefault(c.tname, dict(c=c, plus=True, minus=True, undecided=None, notes=[]))
        if ok0 is None or not ok0 or any(v is None for v in nominal.values()):
            r['undecided'] = 'nominal case%s: %s' % (' (clock %s)' % c.level if c.level else '',
                                                     why0 or 'no measurement')
            continue
        outs = [outcome(c, vals, k, plan, tend, nominal) for k in range(1, len(offs))]
        if any(o[0] is None for o in outs):
            r['undecided'] = next(o[2] for o in outs if o[0] is None)
            continue
        if len(offs) > 3:        # --scan: the bench's own threshold between the offsets
            passes = [(x, o[0]) for x, o in zip(offs[1:], outs)]
            r['notes'].append('scan%s: %s' % (' ' + c.level if c.level else '', ' '.join(
                '%+.4f%s' % (x - c.entry, '+' if ok else '-') for x, ok in passes)))
            first_pass = next((x for x, ok in passes if ok and all(ok2 for x2, ok2 in passes if x2 >= x)), None)
            r.setdefault('thresholds', []).append(first_pass)
            continue
        (okp, _, whyp), (okm, _, whym) = outs
        # min_pulse_width: + M at both clock levels passes, - M fails at one of them at least
        r['plus'] = r['plus'] and okp
        r['minus'] = r['minus'] and okm
        r['notes'].append('%s+M %s%s, -M %s%s' % ('clock %s: ' % c.level if c.level else '',
                                                   'passes' if okp else 'fails', '' if okp else ' (%s)' % whyp,
                                                   'passes' if okm else 'fails', '' if okm else ' (%s)' % whym))
    verdict, msgs = 'PASS', []
    for tname in TABLES:
        if tname not in res:
            continue
        r = res[tname]
        c = r['c']
        head = '%s %.5f (M %.4f)' % (tname, c.entry, c.margin)
        if r['undecided']:
            verdict = 'FAIL'
            msgs.append('%s: undecided, %s' % (head, r['undecided']))
            continue
        if 'thresholds' in r:
            th = r['thresholds']
            msgs.append('%s: bench threshold %s; %s' % (head, ' '.join(
                'none' if t is None else '%+.4f' % (t - c.entry) for t in th), '; '.join(r['notes'])))
            pt.scan = getattr(pt, 'scan', []) + [(tname, c.entry, c.margin, th)]
            continue
        good = r['plus'] and not r['minus']
        if not good and verdict == 'PASS':
            verdict = 'MISS'
        pt.tables += 1
        msgs.append('%s %s: %s' % (head, 'within' if good else 'outside', '; '.join(r['notes'])))
    pt.verdict, pt.msgs = verdict, msgs


def summary(pts):
    return check_resim.summary(pts, 'tables')


SECTION = check_resim.CONSTRAINTS


def write_report(path, pts, command):
    """Replaces (or adds) the constraint section of reports/resim.md, the rest kept."""
    old = open(path).read() if os.path.exists(path) else ''
    keep = old.split('\n' + SECTION, 1)[0].rstrip('\n') if old else ''
    if old.startswith(SECTION):
        keep = ''
    sm = summary(pts)
    run = check_resim.run_label()
    L = [SECTION, '',
         'Written by `%s` (char/check_constraints.py) at %s, from the fixed list' % (command, run),
         '`char/constraint_points.txt`; do not edit.',
         'Each point is one constraint timing group (setup, hold, recovery, removal, min_pulse_width) of',
         'one cell with state at one table index, every constraint table of it re-simulated by a bench of its',
         'own built from the Liberty: at the entry + M the case must pass and at the entry - M fail, the',
         'criterion the tables were searched with (10 % clock-to-output pushout, 10 % of VDD glitch, the',
         'output at its level), M = max(%.0f %% of the entry, %.0f ps x the corner\'s time scale). A missed point' % (
             100 * REL, 1000 * ABS),
         'stays on the list: a row of `make targets` (targets.txt: `*-liberty-constraints`).', '']
    for library in sorted({l for l, _ in sm}):
        L += ['### %s constraints' % library, '',
              '| corner | points | tables | passed | missed | undecided |', '|---|---:|---:|---:|---:|---:|']
        for corner in ORDER:
            r = sm.get((library, corner))
            if r:
                L.append('| %s | %d | %d | %d | %d | %d |' % (corner, r[0], r[4], r[1], r[2], r[3]))
        L.append('')
    bad = [pt for pt in pts if pt.verdict != 'PASS']
    L += ['### Constraint points not passed', '']
    L += ['- %s %s: %s' % (pt.verdict, pt.label(), '; '.join(pt.msgs)) for pt in bad] or ['none']
    text = (keep + '\n\n' if keep else '') + '\n'.join(L) + '\n'
    tmp = path + '.tmp'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, path)


LAST = []             # the points of the last main() call (the tests read their verdicts)


def reusable(job):
    """--reuse: the job's work directory holds this very deck and its ngspice log."""
    try:
        with open(os.path.join(job.workdir, 'deck.cir')) as f:
            same = f.read() == job.deck
        return same and os.path.exists(os.path.join(job.workdir, 'ngspice.out'))
    except OSError:
        return False


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('args', nargs='*', help='`coverage` and/or Liberty files (default: every library, every corner)')
    ap.add_argument('--library', help='libraries, a comma list (default: every library)')
    ap.add_argument('--cells', help='comma list (default: every cell with a constraint group)')
    ap.add_argument('--points', default=POINTS, help='the fixed list (default char/constraint_points.txt)')
    ap.add_argument('--report', help='add (replace) the constraint section of this report (reports/resim.md)')
    ap.add_argument('--listed', action='store_true', help='exit 0 when every point was decided (misses listed)')
    ap.add_argument('--scan', type=int, default=0, help='a diagnosis: offsets entry + k M/2, k = -K..K, no verdict')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'constraints'))
    ap.add_argument('--rc', default=RC,
                    help='the extracted netlists (check_resim.py\'s, made again when stale)')
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--reuse', action='store_true', help='a run whose deck is byte-identical to the one its work '
                    'directory holds, with its log, is not run again (the tests\' planted damages; not the gate)')
    args = ap.parse_args(argv)
    LAST[:] = []
    coverage_only = bool(args.args) and args.args[0] == 'coverage'
    libargs = args.args[1:] if coverage_only else args.args
    known = sources.libraries()
    chosen = args.library.split(',') if args.library else known
    if set(chosen) - set(known):
        ap.error('--library %s: not one of %s' % (args.library, ','.join(known)))
    libs = libargs or [sources.lib_file(lib, c) for lib in chosen for c in ORDER]
    t0 = time.time()
    try:
        listed = load(args.points)
        corners = set()
        groups = groups_of(libs, corners)
    except Bad as e:
        print('FAIL constraints: %s' % e)
        return 2
    cells = set(args.cells.split(',')) if args.cells else None
    if cells:
        groups = {k: g for k, g in groups.items() if k[1] in cells}
        unknown = cells - {k[1] for k in groups}
        if unknown:
            print('FAIL constraints: no constraint group of %s in %s' % (
                ', '.join(sorted(unknown)), ' '.join(os.path.relpath(p, ROOT) for p in libs)))
            return 2
    if cells or libargs:
        # a part of the libraries (a damaged copy, a few cells): every group has a point
        have = {key(p) for p in listed}
        gaps = ['no constraint point for %s (char/constraint_points.txt)' % ' '.join(k)
                for k in sorted(groups) if k not in have]
        # and every listed point of these cells at these corners has its group
        mine = [p for p in listed if p['corner'] in corners and (not cells or p['cell'] in cells)]
        gaps += [m for m in check(mine, groups) if 'lacks' not in m and not m.startswith('no constraint point')]
    else:
        gaps = ['%s: no such library %r' % (p['line'], p['cell'].split('__')[0]) for p in listed
                if p['cell'].split('__')[0] not in known]
        gaps += check([p for p in listed if p['cell'].split('__')[0] in chosen], groups)
    for m in gaps:
        print('FAIL constraints: %s' % m)
    if coverage_only:
        print('%s constraints: %d fixed points over %d constraint groups in %s' % (
            'FAIL' if gaps else 'PASS', len(listed), len(groups), os.path.relpath(args.points, ROOT)))
        return 1 if gaps else 0
    if gaps and not args.scan:
        return 2
    pts = plan_points(listed, groups, args, args.scan)
    LAST[:] = pts
    if not pts:
        print('FAIL constraints: no point to check')
        return 2
    bad = [pt for pt in pts if pt.error]
    if bad:
        # a table the Liberty lacks or the bench cannot take: undecided, before any simulation
        for pt in bad:
            verdict_of(pt)
            print('FAIL constraint %s: %s' % (pt.label(), '; '.join(pt.msgs)))
        print('FAIL constraints: %d of %d points cannot be benched (nothing simulated)' % (len(bad), len(pts)))
        return 2
    print('check_constraints: %d fixed points of %s, margin max(%.0f %%, %.0f ps x time scale)' % (
        len(pts), os.path.relpath(args.points, ROOT), 100 * REL, 1000 * ABS))
    jobs = list({id(job): job for pt in pts for _, job, _, _, _ in pt.runs}.values())
    if args.reuse:
        jobs = [j for j in jobs if not reusable(j)]
    try:
        spice.run_jobs(jobs, args.jobs, 'cons ')
    except RuntimeError as e:     # judged below: a run that failed has no measurement
        print('FAIL constraints: %s' % str(e).splitlines()[0])
    cpu = sum(j.cpu or 0.0 for j in jobs)
    for pt in pts:
        verdict_of(pt)
        print('%s constraint %s: %s' % (pt.verdict if not args.scan else 'SCAN', pt.label(), '; '.join(pt.msgs)))
    LAST[:] = pts
    if args.scan:
        return 0
    sm = summary(pts)
    for (library, corner), r in sorted(sm.items(), key=lambda x: (x[0][0], ORDER.index(x[0][1]))):
        print('liberty-resim %s %s: %d constraint points checked, %d passed%s' % (
            library, corner, r[0], r[1], '' if r[0] == r[1] else ' (%d missed, %d undecided)' % (r[2], r[3])))
    if args.report:
        std = args.rc == RC and args.points == POINTS and not libargs and not args.cells
        write_report(args.report, pts, 'make -C char check' if std else 'char/check_constraints.py %s' % ' '.join(
            os.path.relpath(a, ROOT) if os.path.isabs(a) else a for a in (argv if argv is not None else sys.argv[1:])))
    passed = sum(1 for pt in pts if pt.verdict == 'PASS')
    undecided = sum(1 for pt in pts if pt.verdict == 'FAIL')
    print('%s constraints: %d points, %d tables, %d passed, %d missed, %d undecided (%.0f s, ngspice CPU %.1f s, '
          '%d runs)' % ('PASS' if passed == len(pts) else ('FAIL' if undecided else 'MISS'), len(pts),
                        sum(p.tables for p in pts), passed, len(pts) - passed - undecided, undecided,
                        time.time() - t0, cpu, len(jobs)))
    if undecided:
        return 2
    if passed < len(pts):
        return 0 if args.listed else 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
