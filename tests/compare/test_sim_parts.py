#!/usr/bin/python3
"""Tests of the split of compare/scripts/sim.py's long runs into parts, and of their merge.

A split is exact when every part starts from a state its inputs alone set (the bus
driven, OE_N = 0), every timed event and energy vector lands in exactly one part, and each
follows in its part the same vector as in the whole sequence.  check_split() says where a
split breaks that; it must find nothing in the real split (every width, both kinds, 1..4
parts) and must catch a damaged splitter that may also cut where the bus is released.
merge() must give the whole run's worst events and energy statistics, keep functional
failures, and refuse an incomplete set of parts.  No ngspice run is needed.

pytest collects the test_* functions; without pytest, `python3 tests/compare/test_sim_parts.py`
runs them all and exits non-zero on the first failure (the gate's `sim-parts` stage).
Scratch files go to build/tests/sim_parts/.
"""
import json
import os
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SIM = os.path.join(REPO, "compare", "scripts", "sim.py")
SCRATCH = os.path.join(REPO, "build", "tests", "sim_parts")
PY = "/usr/bin/python3"
sys.path.insert(0, os.path.dirname(SIM))
os.environ.setdefault("PDK_ROOT", "/nonexistent")    # sim.py reads the kit only when it simulates
import sim  # noqa: E402


def check_split(whole, parts):
    """Where `parts` is not an exact split of the step sequence `whole` (a list of texts)."""
    bad = []
    k = 0                                   # position in whole
    for n, p in enumerate(parts, 1):
        if not p:
            bad.append("part %d is empty" % n)
            continue
        if p[0][2]["OE_N"] != 0:
            bad.append("part %d starts with the bus released (%s)" % (n, p[0][1]))
        body = p
        if p[0][1].startswith("state before: "):
            if k == 0 or p[0][2] != whole[k - 1][2] or p[0][0] != "init":
                bad.append("part %d: its first state is not the vector before its first step" % n)
            body = p[1:]
        elif k > 0 and not (p[0][0] == "init" and p[0] == whole[k]):
            bad.append("part %d starts at %s without the state before it" % (n, p[0][1]))
        for step in body:
            if k >= len(whole) or step != whole[k]:
                bad.append("part %d: %s is not step %d of the sequence" % (n, step[1], k))
                return bad
            k += 1
        if all(f == "init" for f, _, _ in p):
            bad.append("part %d times nothing" % n)
    if k != len(whole):
        bad.append("the parts hold %d of the %d steps" % (k, len(whole)))
    return bad


def sequences(w):
    return {"delay": sim.delay_events(w), "energy": sim.energy_events(w, 40)}


def test_real_split_is_exact():
    for w in (8, 16, 32):
        for mode, whole in sequences(w).items():
            for n in range(1, 5):
                parts = sim.split_parts(whole, n)
                assert len(parts) == n, (w, mode, n, len(parts))
                bad = check_split(whole, parts)
                assert not bad, (w, mode, n, bad)


def test_split_balances_the_parts():
    whole = sim.delay_events(8)
    for n in (2, 3, 4):
        lens = [len(p) for p in sim.split_parts(whole, n)]
        assert max(lens) <= -(-len(whole) // n) + 2, (n, lens)


def test_parts_listed_for_make():
    for mode, want in (("delay", sim.DELAY_PARTS), ("energy", sim.ENERGY_PARTS)):
        r = subprocess.run([PY, SIM, "parts", mode], capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        assert r.stdout.split() == [str(k) for k in range(1, want + 1)], r.stdout


def test_damaged_splitter_is_caught():
    # a splitter that may also cut where the bus is released (OE_N = 1 before the cut)
    good = sim.cut_points
    sim.cut_points = lambda steps: list(range(1, len(steps)))
    try:
        caught = False
        whole = sim.delay_events(8)
        for n in range(2, 8):
            if check_split(whole, sim.split_parts(whole, n)):
                caught = True
        assert caught, "a split at a released bus passed check_split"
    finally:
        sim.cut_points = good


def write_parts(mode, parts, name):
    d = os.path.join(SCRATCH, name)
    os.makedirs(d, exist_ok=True)
    paths = []
    for k, extra in enumerate(parts, 1):
        res = dict(mode=mode, rc="/x/rc.spice", corner="fixture", vdd=1.8, temp=25, cload_f=1e-14, edge_ps=10.0,
                   rail_ties=0, ngspice_s=10.0 * k, deck="/x/p%d.cir" % k, part=k, parts=len(parts))
        res.update(extra)
        p = os.path.join(d, "%s_fixture.%d.json" % (mode, k))
        json.dump(res, open(p, "w"))
        paths.append(p)
    return d, paths


def merge(mode, d, paths):
    out = os.path.join(d, "merged.json")
    r = subprocess.run([PY, SIM, "merge", mode, out] + paths, capture_output=True, text=True)
    return r, (json.load(open(out)) if os.path.exists(out) else None)


def ev(fam, name, ps):
    return dict(family=fam, event=name, delay_ps=ps, bit="Y[0]")


def test_merge_delay():
    d, paths = write_parts("delay", [
        dict(events=[ev("S", "s1", 100.0), ev("SH", "h1", 300.0)]),
        dict(events=[ev("SH", "h2", 350.0), ev("A", "a1", 200.0)]),
        dict(events=[ev("OE", "o1", 50.0), ev("S", "s2", 120.0)])], "delay")
    r, m = merge("delay", d, paths)
    assert r.returncode == 0, r.stdout + r.stderr
    assert [e["event"] for e in m["events"]] == ["s1", "h1", "h2", "a1", "o1", "s2"]
    assert m["worst"]["all"]["event"] == "h2" and m["worst"]["S"]["delay_ps"] == 120.0
    assert m["ngspice_s"] == 60.0 and m["ngspice_s_longest"] == 30.0 and m["parts"] == 3


def test_merge_energy():
    d, paths = write_parts("energy", [
        dict(e_dut_fj_each=[1.0, 3.0], e_drv_fj_each=[0.5, 0.5], seed=1, period_ns=3.0),
        dict(e_dut_fj_each=[5.0, 7.0], e_drv_fj_each=[1.5, 1.5], seed=1, period_ns=3.0)], "energy")
    r, m = merge("energy", d, paths)
    assert r.returncode == 0, r.stdout + r.stderr
    assert m["vectors"] == 4 and m["e_dut_fj_mean"] == 4.0 and m["e_dut_fj_min"] == 1.0
    assert m["e_dut_fj_max"] == 7.0 and m["e_drv_fj_mean"] == 1.0


def test_merge_keeps_failures():
    d, paths = write_parts("delay", [dict(events=[ev("S", "s1", 1.0)]),
                                     dict(failed=["s2: Y[3]=0.9 V, want 0"])], "failed")
    r, m = merge("delay", d, paths)
    assert r.returncode == 3 and m["failed"] == ["s2: Y[3]=0.9 V, want 0"], (r.returncode, m)


def test_merge_refuses_missing_part():
    d, paths = write_parts("delay", [dict(events=[]), dict(events=[]), dict(events=[])], "missing")
    r, m = merge("delay", d, paths[:2])
    assert r.returncode != 0 and "parts" in r.stdout + r.stderr, r.stdout + r.stderr


if __name__ == "__main__":
    os.makedirs(SCRATCH, exist_ok=True)
    sys.path.insert(0, os.path.join(REPO, "tests"))
    import testrun  # noqa: E402
    sys.exit(testrun.run(globals(), "test_sim_parts"))
