#!/usr/bin/python3
"""Tests of the characteriser's helpers on cases we wrote (tests/cases/models/, tests/cases/char/):

* flow/spice_models.py: the flattener on a hand-written stand-in of the kit's library
  (nested includes, relative paths, `.lib` calls, an include loop, an unclosed section);
* char/power_smooth.py: the zigzag measure on smooth and noisy columns;
* char/lib_compare.py: the per-quantity comparison on two small Liberty files;
* flow/modeltrim.py: a model file cut to the subcircuits, model cards, parameters and
  gate-length bins a cell uses;
* char/points.py and char/check_resim.py: the fixed point list read and checked against the
  committed Liberty (garbled, missing and uncovered lists refused, before any simulation), and
  the re-simulation's verdict just inside and just past its limits on each side;
* char/check_constraints.py: its fixed list (char/constraint_points.txt) read and checked the
  same way, a Liberty lacking a constraint table refused, and planted damages on a copy of a
  Liberty file (one entry halved, one doubled, rise_constraint and fall_constraint swapped, setup
  and hold swapped, recovery given removal's table), each a MISS of its point with every other
  point of the cell passed (ngspice, about 40 s of CPU; runs whose deck did not change are
  reused, --reuse).

pytest collects the test_* functions; without pytest, `python3 tests/models/test_char_tools.py`
runs them all and exits non-zero on the first failure (the gate's `char-tools-tests` stage).
Scratch files go to build/tests/models/.
"""
import os
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
CASES = os.path.join(REPO, 'tests', 'cases')
SCRATCH = os.path.join(REPO, 'build', 'tests', 'models')
sys.path.insert(0, os.path.join(REPO, 'flow'))
sys.path.insert(0, os.path.join(REPO, 'char'))
import spice_models  # noqa: E402
import power_smooth  # noqa: E402
import lib_compare  # noqa: E402
import modeltrim  # noqa: E402
import points  # noqa: E402
import check_resim  # noqa: E402
import check_constraints as cons  # noqa: E402
import damage  # noqa: E402

KIT = os.path.join(CASES, 'models', 'kit', 'top.lib.spice')


def _flat(section):
    os.makedirs(SCRATCH, exist_ok=True)
    out = os.path.join(SCRATCH, section + '.spice')
    deps = spice_models.flatten(section, out, top=KIT)
    body = [l for l in open(out).read().splitlines() if not l.startswith('*')]
    return body, deps


def _error(section):
    try:
        _flat(section)
    except spice_models.ModelError as e:
        return str(e)
    return None


def test_flatten_resolves_every_include_in_order():
    body, deps = _flat('one')
    want = [l for l in open(os.path.join(CASES, 'models', 'one.expected')).read().splitlines()
            if not l.startswith('*')]
    assert body == want, body
    names = [os.path.relpath(d, os.path.dirname(KIT)) for d in deps]
    assert names == ['top.lib.spice', 'sub/params.spice', 'deeper/models.spice', 'sub/leaf.spice',
                     'sub/extra.lib.spice'], names


def test_flatten_takes_only_its_section():
    body, _ = _flat('two')
    assert body[0] == '.param corner_two=2' and not any('corner_one' in l for l in body), body


def test_flatten_refuses_a_loop_an_unclosed_and_a_missing_section():
    assert 'include loop' in (_error('loop') or ''), _error('loop')
    assert 'has no .endl' in (_error('open') or ''), _error('open')
    e = _error('three') or ''
    assert 'no section three' in e, e


def test_damage_changes_the_nfet_threshold_only():
    os.makedirs(SCRATCH, exist_ok=True)
    src = os.path.join(SCRATCH, 'models.spice')
    with open(src, 'w') as f:
        f.write('.model nshort_model.1 nmos\n+ level = 54 vth0 = 0.5190093 k1 = 0.54\n'
                '.model pshort_model.1 pmos\n+ vth0 = -0.4 k1 = 0.5\n')
    out = os.path.join(SCRATCH, 'damaged.spice')
    assert spice_models._damage(src, out) == 1
    text = open(out).read()
    assert 'vth0 = 0.5290093' in text and 'vth0 = -0.4 ' in text, text


def test_zigzag_smooth_and_noisy():
    smooth = [[0.00741], [0.00722], [0.00689], [0.00655], [0.00641], [0.00671], [0.00809]]
    r, _, _ = power_smooth.roughness(smooth)
    assert r < 0.01, r
    noisy = [[-0.07445], [-0.06570], [-0.07114], [-0.06876], [-0.06880], [-0.06851], [-0.06722]]
    r, i, _ = power_smooth.roughness(noisy)
    assert r > 0.03 and i == 2, (r, i)
    monotone = [[1.0], [2.0], [4.0], [8.0], [16.0]]
    assert power_smooth.roughness(monotone)[0] == 0.0
    # one smooth turn of 23 % and a flat start that wiggles by 0.1 %: smooth
    one_turn = [[-1.1044], [-1.1031], [-1.1934], [-1.3490], [-1.4788], [-1.5255], [-1.1806]]
    r, _, _ = power_smooth.roughness(one_turn)
    assert r < 0.001, r
    # a single spike in a monotone column turns it twice, by the spike's size: rough
    spike = [[10.0], [9.0], [8.0], [8.6], [6.0], [5.0]]
    r, i, _ = power_smooth.roughness(spike)
    assert r > 0.05 and i in (2, 3), (r, i)


def test_lib_compare_quantities():
    a = os.path.join(CASES, 'char', 'small_a.lib')
    b = os.path.join(CASES, 'char', 'small_b.lib')
    w = lib_compare.compare(a, b)
    assert abs(w.rel['delay'] - 0.1) < 1e-9, w.rel        # 0.20 against 0.18: 10 %
    assert w.rel['transition'] == 0.0, w.rel
    assert abs(w.rel['leakage'] - 0.5) < 1e-9, w.rel      # 2 nW against 1 nW
    assert abs(w.rel['capacitance'] - 0.25) < 1e-9, w.rel  # 0.004 against 0.003 pF
    assert 'cell_rise[1][1]' in w.where['delay'], w.where
    assert abs(w.rel['constraint'] - 0.2) < 1e-9, w.rel    # setup 0.15 against 0.12: 20 %
    assert 'setup_rising' in w.where['constraint'] and 'fall_constraint[1][1]' in w.where['constraint'], w.where
    assert lib_compare.main([a, b, '--tol', '0.05', '--quantities', 'transition']) == 0
    assert lib_compare.main([a, b, '--tol', '0.05']) == 1


def test_modeltrim_keeps_what_the_cell_uses():
    models = open(os.path.join(CASES, 'models', 'trim', 'models.spice')).read()
    cell = open(os.path.join(CASES, 'models', 'trim', 'cell.spice')).read()
    stats = {}
    out = modeltrim.trim(models, cell, stats=stats)
    kept = [n for n, _ in modeltrim.blocks(out) if n]
    assert kept == ['nfet_a', 'pfet_b', 'pfet_b_base'], kept     # pfet_b calls pfet_b_base
    # parameters: the ones a kept card names, through another parameter too; not the others
    assert '.param tox_base' in out and '.param tox ' in out and '+ vth0_shift' in out, out
    assert 'unused_p' not in out and '.param after' not in out, out
    # top-level models: the one a kept block names
    assert '.model dused' in out and '.model dz' not in out, out
    # bins: the card at L = 0.15 um (l=0.15 and l=150000u, times scale 1e-6), not the 0.5 um one,
    # with the commented line of the dropped card dropped with it
    assert 'nfet_a__model.1' in out and 'nfet_a__model.2' not in out, out
    assert 'a commented line' not in out and out.splitlines().count('+ tox={tox}') == 1, out
    assert stats['lengths'] == [0.15] and stats['dropped_bins'] == 1, stats
    # the options and every kept line are unchanged and in order
    assert out.startswith(models[:models.index('.param tox_base')]), out
    for line in out.splitlines():
        assert line + '\n' in models, line
    # a length that is not a plain number keeps every bin
    out2 = modeltrim.trim(models, cell.replace('l=0.15', 'l={lx}'))
    assert 'nfet_a__model.2' in out2, out2
    try:
        modeltrim.trim(models.replace('.ends pfet_b_base\n', ''), cell)
    except ValueError:
        pass
    else:
        raise AssertionError('an unclosed .subckt was accepted')


def test_modeltrim_continuation_after_comment():
    """A '+' line continues the last statement, across comments (as ngspice reads it): a
    dropped card takes its continuation with it and leaves no stray '+' line behind."""
    models = ('.option scale=1.0u\n.model keep d is=1\n.model drop d is=2\n* note\n'
              '+ bv=12\n.param p = 1\n')
    out = modeltrim.trim(models, 'D1 a 0 keep\n')
    assert out == '.option scale=1.0u\n.model keep d is=1\n', repr(out)


# ---------------------------------------------------------------- the fixed points (issue 24)
def _list_copy(name, edit):
    """A copy of char/points.txt with edit(lines) applied; its path."""
    os.makedirs(SCRATCH, exist_ok=True)
    lines = open(points.POINTS).read().splitlines()
    out = os.path.join(SCRATCH, name)
    with open(out, 'w') as f:
        f.write('\n'.join(edit(lines)) + '\n')
    return out


def _bad(text):
    os.makedirs(SCRATCH, exist_ok=True)
    p = os.path.join(SCRATCH, 'bad_points.txt')
    with open(p, 'w') as f:
        f.write(text)
    try:
        points.load(p)
    except points.Bad as e:
        return str(e)
    return None


# the corners by the table's order (tech/sky130/corners.txt), never spelt here
C1, C2, C3 = points.ORDER[:3]
S1, S2, S3 = (points.SHORT[c] for c in (C1, C2, C3))


def _msgs(path):
    return points.check(points.load(path), points.groups_of(points.lib_files()))


def test_points_committed_list_covers_the_liberty():
    assert _msgs(points.POINTS) == []


def test_points_garbled_lists_are_refused():
    good = S1 + ' rotlay_sc__inv_1 Y A combinational negative_unate 0 0\n'
    assert _bad(good) is None
    assert 'fields' in _bad(S1 + ' rotlay_sc__inv_1 Y A combinational 0 0\n')
    assert 'whole numbers' in _bad(good.replace(' 0 0', ' 0 x'))
    assert 'negative' in _bad(good.replace(' 0 0', ' 0 -1'))
    assert 'unknown corner' in _bad('nokit' + good[len(S1):])
    assert 'twice' in _bad(good + good)
    try:
        points.load(os.path.join(SCRATCH, 'no_such_points.txt'))
        assert False, 'a missing list was read'
    except points.Bad as e:
        assert 'no such file' in str(e)


def test_points_gaps_are_found():
    first = next(l for l in open(points.POINTS) if l.startswith(S1 + ' rotlay_sc__a21oi_1 Y A1 '))
    # a group without a point (the other groups keep theirs)
    m = _msgs(_list_copy('gap.txt', lambda ls: [l for l in ls if l != first.rstrip('\n')]))
    assert len(m) == 1 and 'no point for %s rotlay_sc__a21oi_1 A1->Y' % C1 in m[0], m
    # a cell with one group and so one point
    inv = [l for l in open(points.POINTS).read().splitlines() if l.startswith(S2 + ' rotlay_sd__inv_1 ')]
    m = _msgs(_list_copy('one.txt', lambda ls: [l for l in ls if l != inv[0]]))
    assert len(m) == 1 and '%s rotlay_sd__inv_1: one table point' % C2 in m[0], m
    # one library and corner without its [6][6] points, the others whole
    m = _msgs(_list_copy('corner.txt', lambda ls: [l[:-4] + ' 3 3' if l.startswith(S3 + ' rotlay_sc__') and
                                                   l.endswith(' 6 6') else l for l in ls]))
    lacks = [x for x in m if 'lacks' in x]
    assert len(lacks) == 1 and lacks[0] == 'rotlay_sc %s: the list lacks the table points [6][6]' % C3, m
    # a point outside its table, a point of no group
    m = _msgs(_list_copy('range.txt', lambda ls: ls + [S1 + ' rotlay_sc__inv_1 Y A combinational negative_unate 7 0']))
    assert len(m) == 1 and 'outside the 7x7 table' in m[0], m
    m = _msgs(_list_copy('nogroup.txt', lambda ls: ls + [S1 + ' rotlay_sc__inv_1 Y B combinational negative_unate 0 0']))
    assert len(m) == 1 and 'no such timing group' in m[0], m


def test_points_add_keeps_every_line_and_covers():
    gone = 'rotlay_sc__mux2_1 '
    path = _list_copy('add.txt', lambda ls: [l for l in ls if gone not in l])
    before = open(path).read()
    assert points.main(['add', '--points', path]) == 0
    after = open(path).read()
    assert after.startswith(before) and gone in after[len(before):]
    assert _msgs(path) == []


def test_check_resim_refuses_a_bad_list_before_simulating():
    garbled = _list_copy('garbled.txt', lambda ls: ls + [S1 + ' rotlay_sc__inv_1 Y A'])
    assert check_resim.main(['--points', garbled, '--work', os.path.join(SCRATCH, 'resim')]) == 2
    assert check_resim.main(['--points', os.path.join(SCRATCH, 'no_such.txt'), '--work', os.path.join(SCRATCH, 'resim')]) == 2
    gap = _list_copy('gap2.txt', lambda ls: [l for l in ls if 'rotlay_sd__nand2_1 Y B ' not in l])
    assert check_resim.main(['--points', gap, '--work', os.path.join(SCRATCH, 'resim')]) == 2
    # the score needs its seed, the check refuses one
    for argv in (['--score'], ['--seed', '1']):
        try:
            check_resim.main(argv)
            assert False, argv
        except SystemExit as e:
            assert e.code == 2, argv


def test_resim_verdict_at_its_limits():
    sim, tol = 0.200, 0.05
    for tab, want in ((sim * 1.0499, 'PASS'), (sim * 0.9501, 'PASS'), (sim * 1.0551, 'MISS'), (sim * 0.9449, 'MISS'),
                      (sim + 0.0009, 'PASS'), (sim - 0.0009, 'PASS')):
        v, _, n = check_resim.judge([('cell_rise', tab, sim)], tol)
        assert (v, n) == (want, 1), (tab, v)
    # the 1 ps absolute limit on a small entry, both sides
    for tab, want in ((0.0109, "PASS"), (0.0091, "PASS"), (0.0111, "MISS"), (0.0089, "MISS")):
        assert check_resim.judge([('cell_fall', tab, 0.010)], tol)[0] == want, tab
    # one number of a point missed, the others within: the point misses; a missing number is undecided
    assert check_resim.judge([('cell_rise', 0.2, 0.2), ('rise_transition', 0.3, 0.2)], tol)[0] == 'MISS'
    assert check_resim.judge([('cell_rise', 0.3, 0.2), ('rise_transition', 0.2, None)], tol)[0] == 'FAIL'
    assert check_resim.judge([('cell_rise', 0.2, None), ('rise_transition', 0.3, 0.2)], tol)[0] == 'FAIL'


def test_resim_disable_end_is_the_later_crossing():
    assert check_resim.last_fall(1.0, 2.0) == 2.0
    assert check_resim.last_fall(2.0, 1.0) == 2.0
    assert check_resim.last_fall(None, 1.5) == 1.5 and check_resim.last_fall(1.5, None) == 1.5
    assert check_resim.last_fall(None, None) is None


# ---------------------------------------------------------------- the constraint points
def _cons_copy(name, edit, src=None):
    """A copy of char/constraint_points.txt (or of src) with edit(lines) applied; its path."""
    os.makedirs(SCRATCH, exist_ok=True)
    lines = open(src or cons.POINTS).read().splitlines()
    out = os.path.join(SCRATCH, name)
    with open(out, 'w') as f:
        f.write('\n'.join(edit(lines)) + '\n')
    return out


def _cons_bad(text):
    p = _cons_copy('bad_cons.txt', lambda ls: text.splitlines())
    try:
        cons.load(p)
    except cons.Bad as e:
        return str(e)
    return None


def _cons_msgs(path):
    return cons.check(cons.load(path), cons.groups_of(points.lib_files()))


def test_constraint_points_committed_list_covers_the_liberty():
    assert _cons_msgs(cons.POINTS) == []


def test_constraint_points_garbled_lists_are_refused():
    good = S1 + ' rotlay_sc__dff_1 D CLK setup_rising 0 0\n'
    assert _cons_bad(good) is None
    assert 'fields' in _cons_bad(S1 + ' rotlay_sc__dff_1 D CLK setup_rising 0\n')
    assert 'whole numbers' in _cons_bad(good.replace(' 0 0', ' 0 x'))
    assert 'negative' in _cons_bad(good.replace(' 0 0', ' -1 0'))
    assert 'unknown corner' in _cons_bad('nokit' + good[len(S1):])
    assert 'not a constraint timing_type' in _cons_bad(good.replace('setup_rising', 'rising_edge'))
    assert 'twice' in _cons_bad(good + good)
    try:
        cons.load(os.path.join(SCRATCH, 'no_such_cons.txt'))
        assert False, 'a missing list was read'
    except cons.Bad as e:
        assert 'no such file' in str(e)


def test_constraint_points_gaps_are_found():
    first = next(l for l in open(cons.POINTS) if l.startswith(S2 + ' rotlay_sd__dfstp_1 SET_B CLK recovery_rising '))
    m = _cons_msgs(_cons_copy('cgap.txt', lambda ls: [l for l in ls if l != first.rstrip('\n')]))
    assert len(m) == 1 and 'no constraint point for %s rotlay_sd__dfstp_1 recovery_rising CLK->SET_B' % C2 in m[0], m
    # a point outside its table, a point of no group (a delay group is none)
    m = _cons_msgs(_cons_copy('crange.txt', lambda ls: ls + [S1 + ' rotlay_sc__dff_1 D CLK setup_rising 3 0']))
    assert len(m) == 1 and 'outside the 3x3 table' in m[0], m
    m = _cons_msgs(_cons_copy('cnogroup.txt', lambda ls: ls + [S1 + ' rotlay_sc__dff_1 D CLK setup_falling 0 0']))
    assert len(m) == 1 and 'no such constraint group' in m[0], m
    # one library and corner without its [2][2] points, the others whole
    m = _cons_msgs(_cons_copy('ccorner.txt', lambda ls: [l[:-4] + ' 1 1' if l.startswith(S3 + ' rotlay_sd__') and
                                                         l.endswith(' 2 2') else l for l in ls]))
    lacks = [x for x in m if 'lacks' in x]
    assert len(lacks) == 1 and lacks[0] == 'rotlay_sd %s: the constraint list lacks the table points [2][2]' % C3, m


def _timing_span(text, cell, pin, typ):
    """(start, end) of the timing group of `pin` with timing_type `typ` in `cell`."""
    c = damage.span(text, r'^\s*cell\s*\(\s*"%s"\s*\)' % cell)
    p = damage.span(text, r'pin\s*\(\s*"%s"\s*\)\s*\{' % pin, c[0], c[1])
    pos = p[0] + 1
    while True:
        t = damage.span(text, r'timing\s*\(\s*\)\s*\{', pos, p[1])
        assert t, (cell, pin, typ)
        if 'timing_type : "%s";' % typ in text[t[0]:t[1]]:
            return t
        pos = t[1]


def _values(text, t, table):
    """(start, end) of the values(...) argument of `table` in the group spanning t."""
    import re
    tab = damage.span(text, r'\b%s\s*\(\s*"[^"]*"\s*\)\s*\{' % table, t[0], t[1])
    v = re.compile(r'values\s*\((.*?)\)\s*;', re.S).search(text, tab[0], tab[1])
    return v.start(1), v.end(1)


def _swap(text, a, b):
    """text with the spans a and b (a before b, disjoint) exchanged."""
    (a0, a1), (b0, b1) = sorted([a, b])
    return text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]


CELL = 'rotlay_sc__dfrtp_1'
# one point a group of dfrtp_1 at tt, each where the planted damage is larger than the margin
CONS_POINTS = [('D', 'CLK', 'setup_rising', 0, 2), ('D', 'CLK', 'hold_rising', 1, 1),
               ('RESET_B', 'CLK', 'recovery_rising', 0, 0), ('RESET_B', 'CLK', 'removal_rising', 2, 2),
               ('RESET_B', 'RESET_B', 'min_pulse_width', 2, 0)]


def _cons_run(name, edit):
    """check_constraints on a copy of the tt rotlay_sc Liberty with edit(text) applied, dfrtp_1
    at CONS_POINTS: (exit status, {type: verdict})."""
    os.makedirs(SCRATCH, exist_ok=True)
    src = points.sources.lib_file('rotlay_sc', C1)
    lib = os.path.join(SCRATCH, '%s_%s' % (name, os.path.basename(src)))
    text = open(src).read()
    new = edit(text)
    assert name == 'clean' or new != text, name
    with open(lib, 'w') as f:
        f.write(new)
    pts = os.path.join(SCRATCH, 'cons_dfrtp.txt')
    with open(pts, 'w') as f:
        f.write(''.join('%s %s %s %s %s %d %d\n' % ((S1, CELL) + p) for p in CONS_POINTS))
    rc = cons.main([lib, '--cells', CELL, '--points', pts, '--jobs', '3', '--reuse',
                    '--work', os.path.join(SCRATCH, 'cons')])
    return rc, {pt.g['type']: pt.verdict for pt in cons.LAST}


def test_constraint_check_refuses_a_bad_list_or_liberty_before_simulating():
    work = os.path.join(SCRATCH, 'cons_refuse')
    garbled = _cons_copy('cgarbled.txt', lambda ls: ls + [S1 + ' rotlay_sc__dff_1 D CLK'])
    assert cons.main(['--points', garbled, '--work', work]) == 2
    assert cons.main(['--points', os.path.join(SCRATCH, 'no_such.txt'), '--work', work]) == 2
    gap = _cons_copy('cgap2.txt', lambda ls: [l for l in ls if ' rotlay_sc__lat_1 D G_B hold_rising ' not in l])
    assert cons.main(['--points', gap, '--work', work]) == 2
    # the Liberty lacking a table: the group's rise_constraint gone (undecided, nothing simulated)
    src = points.sources.lib_file('rotlay_sc', C1)
    text = open(src).read()
    t = _timing_span(text, CELL, 'D', 'hold_rising')
    tab = damage.span(text, r'\brise_constraint\s*\(\s*"[^"]*"\s*\)\s*\{', t[0], t[1])
    lib = os.path.join(SCRATCH, 'notable_' + os.path.basename(src))
    with open(lib, 'w') as f:
        f.write(text[:tab[0]] + text[tab[1]:])
    pts = _cons_copy('cone.txt', lambda ls: ['%s %s %s %s %s %d %d' % ((S1, CELL) + p) for p in CONS_POINTS])
    assert cons.main([lib, '--cells', CELL, '--points', pts, '--work', work]) == 2
    bad = [p for p in cons.LAST if p.verdict == 'FAIL']
    assert len(bad) == 1 and bad[0].g['type'] == 'hold_rising' and 'lacks the rise_constraint' in bad[0].msgs[0], \
        [p.msgs for p in cons.LAST]
    assert not any(os.path.exists(os.path.join(work, C1, CELL)) for _ in [0]), 'a run was started'
    # the Liberty lacking the whole group: a point without a group
    t = _timing_span(text, CELL, 'RESET_B', 'removal_rising')
    with open(lib, 'w') as f:
        f.write(text[:t[0]] + text[t[1]:])
    assert cons.main([lib, '--cells', CELL, '--points', pts, '--work', work]) == 2
    assert cons.LAST == []


def test_constraint_planted_damages_miss_their_point_only():
    rc, v = _cons_run('clean', lambda t: t)
    assert rc == 0 and set(v.values()) == {'PASS'} and len(v) == 5, v

    def entry(typ, table, i, j, f):
        def edit(text):
            pin = 'D' if typ in ('setup_rising', 'hold_rising') else 'RESET_B'
            rel = 'RESET_B' if typ == 'min_pulse_width' else 'CLK'
            d = dict(cell=CELL, pin=pin, related=rel, type=typ, sense='-', table=table, i=i, j=j)
            a, b, old = damage.entry_span(text, d)
            return text[:a] + '%.7f' % f(old) + text[b:]
        return edit

    def swap_tables(text):
        t = _timing_span(text, CELL, 'D', 'setup_rising')
        return _swap(text, _values(text, t, 'rise_constraint'), _values(text, t, 'fall_constraint'))

    def swap_setup_hold(text):
        ts, th = _timing_span(text, CELL, 'D', 'setup_rising'), _timing_span(text, CELL, 'D', 'hold_rising')
        text = _swap(text, _values(text, ts, 'rise_constraint'), _values(text, th, 'rise_constraint'))
        ts, th = _timing_span(text, CELL, 'D', 'setup_rising'), _timing_span(text, CELL, 'D', 'hold_rising')
        return _swap(text, _values(text, ts, 'fall_constraint'), _values(text, th, 'fall_constraint'))

    def recovery_as_removal(text):
        tr, tm = _timing_span(text, CELL, 'RESET_B', 'recovery_rising'), _timing_span(text, CELL, 'RESET_B',
                                                                                        'removal_rising')
        a, (b0, b1) = _values(text, tr, 'rise_constraint'), _values(text, tm, 'rise_constraint')
        return text[:a[0]] + text[b0:b1] + text[a[1]:]
    cases = [('halved', entry('removal_rising', 'rise_constraint', 2, 2, lambda x: x / 2), {'removal_rising'}),
             ('doubled', entry('min_pulse_width', 'fall_constraint', 0, 2, lambda x: 2 * x), {'min_pulse_width'}),
             ('halved_setup', entry('setup_rising', 'fall_constraint', 0, 2, lambda x: x / 2), {'setup_rising'}),
             ('risefall', swap_tables, {'setup_rising'}),
             ('setuphold', swap_setup_hold, {'setup_rising', 'hold_rising'}),
             ('recovery', recovery_as_removal, {'recovery_rising'})]
    for name, edit, missed in cases:
        rc, v = _cons_run(name, edit)
        want = {t: ('MISS' if t in missed else 'PASS') for t in v}
        assert rc == 1 and v == want and len(v) == 5, (name, rc, v)


def test_resim_report_keeps_the_constraint_section_and_the_reverse():
    path = os.path.join(SCRATCH, 'resim_report.md')
    os.makedirs(SCRATCH, exist_ok=True)
    with open(path, 'w') as f:
        f.write('# old delay part\n\nold\n\n' + cons.SECTION + '\n\nconstraints of an earlier run\n')
    check_resim.write_report(path, [], 0.05, 'delay check')
    text = open(path).read()
    assert 'old delay part' not in text and '`delay check`' in text, text
    assert text.endswith(cons.SECTION + '\n\nconstraints of an earlier run\n'), text
    delay = text.split('\n' + cons.SECTION)[0]
    cons.write_report(path, [], 'constraint check')
    text = open(path).read()
    assert text.startswith(delay) and 'earlier run' not in text and '`constraint check`' in text, text
    assert text.count(cons.SECTION) == 1 and check_resim.CONSTRAINTS == cons.SECTION


if __name__ == '__main__':
    n = 0
    for name, fn in sorted(globals().items()):
        if name.startswith('test_') and callable(fn):
            fn()
            n += 1
            print('PASS %s' % name)
    print('PASS char tools: %d tests' % n)
