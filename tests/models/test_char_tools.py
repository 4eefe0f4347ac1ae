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
  the re-simulation's verdict just inside and just past its limits on each side.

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


if __name__ == '__main__':
    n = 0
    for name, fn in sorted(globals().items()):
        if name.startswith('test_') and callable(fn):
            fn()
            n += 1
            print('PASS %s' % name)
    print('PASS char tools: %d tests' % n)
