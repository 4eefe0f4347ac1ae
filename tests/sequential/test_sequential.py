#!/usr/bin/python3
"""Tests of the sequential cells' machinery on cases we wrote: the walk and the clock of
flow/func/sequence.py, and the shortest prefix, the state-description check and the
setup/hold search of char/rchar (sequential.py, seqsearch.py), the search against a cell
whose response is a formula (no ngspice); the asynchronous reset's walk and the arcs,
recovery/removal pairs and pulses rchar/seqasync.py takes from it.

pytest collects the test_* functions; without pytest, `python3 tests/sequential/test_sequential.py`
runs them all and exits non-zero on the first failure (the gate's `sequential-tests` stage).
"""
import math
import os
import sys

import numpy as np

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(REPO, "tests", "cases", "sequential")
sys.path.insert(0, os.path.join(REPO, "flow", "func"))
sys.path.insert(0, os.path.join(REPO, "char"))
os.environ.setdefault("PDK_ROOT", "/nonexistent")   # rchar.spice reads it at import
import sequence  # noqa: E402
from rchar import liberty, sequential, seqasync, seqsearch  # noqa: E402


# ---- a flip-flop and a latch in Python: the walk's expected outputs without iverilog
def dff_outputs(steps, clock="CLK", data="D"):
    q, prev, outs = None, None, []
    for s in steps:
        if prev is not None and prev[clock] == 0 and s[clock] == 1:
            q = prev[data]
        prev = s
        outs.append({"Q": "x" if q is None else str(q)})
    return outs


def dfr_outputs(steps, clock="CLK", data="D", reset="RESET_B"):
    """A flip-flop with an active-low asynchronous reset (the kit's dfrtp)."""
    q, prev, outs = None, None, []
    for s in steps:
        if prev is not None and prev[clock] == 0 and s[clock] == 1:
            q = prev[data]
        if s[reset] == 0:
            q = 0
        prev = s
        outs.append({"Q": "x" if q is None else str(q)})
    return outs


def latch_outputs(steps, gate="G", data="D"):
    q, outs = None, []
    for s in steps:
        if s[gate] == 1:
            q = s[data]
        outs.append({"Q_N": "x" if q is None else str(1 - q)})
    return outs


class Model:
    """The part of rchar's CellModel the sequential code reads."""

    def __init__(self, name, inputs, outputs, comps, clock, edge, walk, asyncs=()):
        self.name, self.inputs, self.outputs, self.comps = name, inputs, outputs, comps
        self.true_inputs = [p for p in inputs if p not in comps]
        self.seq = sequential.SeqSpec(clock, edge, [p for p in self.true_inputs if p != clock and
                                                    p not in dict(asyncs)], walk, asyncs)


def dff_model():
    steps = sequence.walk("CLK", "posedge", ["D", "CLK"])
    return Model("dff", ["D", "CLK"], ["Q"], {}, "CLK", "posedge", list(zip(steps, dff_outputs(steps))))


def dfr_model():
    # named as our cell: seqasync reads its ff group (clear : "!RESET_B") from char/cellcfg.py
    asyncs = [("RESET_B", 1)]
    steps = sequence.walk("CLK", "posedge", ["D", "CLK", "RESET_B"], asyncs)
    return Model("rotlay_sc__dfrtp_1", ["D", "CLK", "RESET_B"], ["Q"], {}, "CLK", "posedge",
                 list(zip(steps, dfr_outputs(steps))), asyncs)


def latch_model():
    steps = sequence.walk("G", "negedge", ["D", "G"])
    for s in steps:
        s["G_B"] = 1 - s["G"]
    return Model("lat", ["D", "G", "G_B"], ["Q_N"], {"G_B": "G"}, "G", "negedge",
                 list(zip(steps, latch_outputs(steps))))


# ---- flow/func/sequence.py
def test_walk_one_change_per_step():
    for clock, edge in (("CLK", "posedge"), ("G", "negedge")):
        steps = sequence.walk(clock, edge, ["A", "B", clock])
        for a, b in zip(steps, steps[1:]):
            assert sum(a[p] != b[p] for p in a) == 1, (a, b)
        assert steps[0][clock] == (0 if edge == "posedge" else 1)


def test_walk_writes_every_value_after_every_value():
    m = dff_model()
    caps = []
    for (sa, oa), (sb, ob) in zip(m.seq.walk, m.seq.walk[1:]):
        if sa["CLK"] == 0 and sb["CLK"] == 1 and oa["Q"] != "x":
            caps.append((oa["Q"], ob["Q"]))
    assert {("0", "1"), ("1", "1"), ("1", "0"), ("0", "0")} <= set(caps), caps


def test_walk_opens_a_latch_onto_a_new_value_both_ways():
    m = latch_model()
    opened = set()
    for (sa, oa), (sb, ob) in zip(m.seq.walk, m.seq.walk[1:]):
        if sa["G"] == 0 and sb["G"] == 1 and oa["Q_N"] != "x" and oa["Q_N"] != ob["Q_N"]:
            opened.add(ob["Q_N"])
    assert opened == {"0", "1"}, opened


def test_walk_holds_the_reset_released_through_the_data_walk_then_forces_it():
    m = dfr_model()
    w = m.seq.walk
    dff = dff_model().seq.walk
    for a, b in zip(w, w[1:]):
        assert sum(a[0][p] != b[0][p] for p in a[0]) == 1, (a, b)
    # the data walk is dff_1's, the reset released
    assert [dict(s, RESET_B=1) for s, _ in dff] == [s for s, _ in w[:len(dff)]]
    assert [o for _, o in dff] == [o for _, o in w[:len(dff)]]
    # then: asserted with Q = 1 at both clock levels, released at both levels with Q held 0
    forced, released = set(), set()
    for (sa, oa), (sb, ob) in zip(w, w[1:]):
        if sa["RESET_B"] == 1 and sb["RESET_B"] == 0 and oa["Q"] == "1":
            assert ob["Q"] == "0"
            forced.add(sb["CLK"])
        if sa["RESET_B"] == 0 and sb["RESET_B"] == 1:
            assert ob["Q"] == "0"
            released.add(sb["CLK"])
    assert forced == {0, 1} and released == {0, 1}, (forced, released)


def test_async_arcs_recovery_removal_and_pulses_come_from_the_walk():
    m = dfr_model()
    w = m.seq.walk
    for level in (0, 1):
        (arc,) = seqasync.arcs(m, level)
        p, o, kind, sense, base = arc
        (rise, b), = base.items()
        assert (p, o, kind, sense, rise) == ("RESET_B", "Q", "clear", "positive_unate", False), arc
        assert w[b][1]["Q"] == "1" and w[b + 1][0]["RESET_B"] == 0 and w[b + 1][0]["CLK"] == level
    got = {what: c for _, what, c in seqasync.cases(m)}
    rec, rem = got["recovery"], got["removal"]
    assert (rec.kind, rec.rise, rem.kind, rem.rise) == ("setup", 1, "hold", 1)
    # recovery: the release, then the rising edge that captures D = 1 (Q moves)
    assert sequential.changed_input(m, w[rec.i - 1][0], w[rec.i][0]) == "RESET_B"
    assert sequential.changed_input(m, w[rec.i][0], w[rec.i + 1][0]) == "CLK" and w[rec.i + 1][0]["CLK"] == 1
    assert w[rec.i + 1][0]["D"] == 1 and w[rec.i + 1][1]["Q"] == "1" and rec.moving == {"Q": False}
    # removal: the rising edge during the reset with D = 1, then the release (nothing moves)
    assert sequential.changed_input(m, w[rem.i - 1][0], w[rem.i][0]) == "CLK" and w[rem.i][0]["CLK"] == 1
    assert sequential.changed_input(m, w[rem.i][0], w[rem.i + 1][0]) == "RESET_B"
    assert w[rem.i][0]["D"] == 1 and w[rem.i + 1][1]["Q"] == "0" and rem.moving == {}
    pulses = seqasync.pulse_cases(m)["RESET_B"]
    assert [w[c.i][0]["CLK"] for c in pulses] == [0, 1]
    for c in pulses:
        assert w[c.i - 1][1]["Q"] == "1" and w[c.i][1]["Q"] == "0" and w[c.i + 1][1]["Q"] == "0"
        assert w[c.i + 1][0]["RESET_B"] == 1 and c.moving == {"Q": True}


def test_pulse_bench_width_between_the_50_percent_points():
    """seqasync.pulse_bench: the pin's wave starts after the state, its times rise, and the
    pulse is x wide between its 50 % points (a triangle when x is below the ramp)."""
    m = dfr_model()
    run = FormulaRun()
    for case in seqasync.pulse_cases(m)["RESET_B"]:
        _, tb = sequential.prefix(m, case.i - 1, run.ts)
        for s in (0.01, 0.65, 1.5):
            r = s / 0.6
            for x in (-2 * r, -0.5 * r, 0.0, 0.3 * r, r, 2 * r + 0.1):
                c, td, tc, tend, span = seqasync.pulse_bench(run, sequential.prefix, case, s, s, x)
                wv = [(t, v) for t, v in c.waves["RESET_B"] if t > tb]
                times = [t for t, _ in c.waves["RESET_B"]]
                assert times == sorted(times) and len(set(times)) == len(times), times
                assert abs((tc - td) - x) < 1e-12 and tend > max(td, tc)
                if x <= -r:
                    assert not wv
                    continue
                tt = np.array([t for t, _ in wv])
                vv = np.array([v for _, v in wv])
                low = vv.min()
                assert abs(low - max(0.0, 0.5 - x / (2 * r))) < 1e-9, (x, r, low)
                if x > 0:
                    fall = np.interp(0.5, vv[:np.argmin(vv) + 1][::-1], tt[:np.argmin(vv) + 1][::-1])
                    rise = np.interp(0.5, vv[np.argmin(vv):], tt[np.argmin(vv):])
                    assert abs((rise - fall) - x) < 1e-9 and abs(fall - td) < 1e-9, (x, fall, rise, td)


def test_model_clock():
    f = os.path.join(CASES, "gate_low.v")
    assert sequence.model_clock(f, "gate_low") == ("G_N", "posedge")
    assert sequence.model_clock(f, "plain") is None


# ---- char/rchar/sequential.py
def test_arcs_of_a_flip_flop_and_a_latch():
    arcs = {(p, o): (k, s) for p, o, k, s, _ in sequential.arcs_of(dff_model())}
    assert arcs == {("CLK", "Q"): ("rising_edge", "non_unate")}, arcs
    arcs = {(p, o): (k, s) for p, o, k, s, _ in sequential.arcs_of(latch_model())}
    assert arcs == {("D", "Q_N"): ("combinational", "negative_unate"),
                    ("G", "Q_N"): ("rising_edge", "non_unate")}, arcs


def test_constraint_cases_pair_a_data_change_with_the_reference_edge():
    m = dff_model()
    w = m.seq.walk
    cases = sequential.constraint_cases(m)
    assert sorted((p, k, r) for p, k, r, _ in cases) == sorted(
        [("D", "setup", 1), ("D", "setup", 0), ("D", "hold", 1), ("D", "hold", 0)])
    for p, kind, rise, i in cases:
        first, second = (("D", "CLK") if kind == "setup" else ("CLK", "D"))
        assert sequential.changed_input(m, w[i - 1][0], w[i][0]) == first
        assert sequential.changed_input(m, w[i][0], w[i + 1][0]) == second
        if kind == "setup":   # a flip-flop's output moves at the edge: pushout, not glitch
            assert w[i - 1][1] != w[i + 1][1]


def test_path_to_is_shortest_and_reaches_the_state():
    m = dff_model()
    w = m.seq.walk
    for target in range(len(w)):
        path = sequential.path_to(m, target)
        assert path[0] == 0 and len(path) <= target + 1
        assert w[path[-1]][0] == w[target][0] and w[path[-1]][1] == w[target][1]
        for a, b in zip(path, path[1:]):
            assert b == a + 1 or w[b - 1][1] == w[a][1] and w[b - 1][0] == w[a][0]


def test_quiet_toggle_keeps_the_state_both_ways():
    for m in (dff_model(), latch_model()):
        w = m.seq.walk
        for p in m.true_inputs:
            b = sequential.quiet_toggle(m, p)
            there = dict(w[b][0], **{p: 1 - w[b][0][p]})
            for c, tp in m.comps.items():
                there[c] = 1 - there[tp]
            # the model: the same outputs after the change and after the change back
            if m.name == "dff":
                assert p != "CLK" or w[b][0]["D"] == int(w[b][1]["Q"]), (p, w[b])
            else:
                assert p != "G" or w[b][0]["D"] == 1 - int(w[b][1]["Q_N"]), (p, w[b])
            assert any(w[i - 1][0] == w[b][0] and w[i][0] == there and w[i][1] == w[b][1]
                       for i in range(1, len(w))), (p, b)


def test_check_state_accepts_the_right_description_and_refuses_a_wrong_one():
    sequential.check_state(dff_model(), {"group": (liberty.FF_GROUP, {"clocked_on": "CLK", "next_state": "D"}),
                                         "functions": {"Q": "IQ"}})
    sequential.check_state(latch_model(), {"group": (liberty.LATCH_GROUP, {"enable": "G", "data_in": "D"}),
                                           "functions": {"Q_N": "IQ_N"}})
    sequential.check_state(dfr_model(), {"group": (liberty.FF_GROUP, {"clear": "!RESET_B", "clocked_on": "CLK",
                                                                      "next_state": "D"}), "functions": {"Q": "IQ"}})
    for bad in ({"group": (liberty.FF_GROUP, {"clocked_on": "CLK", "next_state": "D"}), "functions": {"Q": "IQ"}},
                {"group": (liberty.FF_GROUP, {"preset": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}),
                 "functions": {"Q": "IQ"}}):
        try:
            sequential.check_state(dfr_model(), bad)
        except ValueError:
            continue
        raise AssertionError("wrong description of dfrtp accepted: %r" % bad)
    for bad in ({"group": (liberty.FF_GROUP, {"clocked_on": "CLK", "next_state": "D"}), "functions": {"Q": "IQ_N"}},
                {"group": (liberty.FF_GROUP, {"clocked_on": "!CLK", "next_state": "D"}), "functions": {"Q": "IQ"}}):
        try:
            sequential.check_state(dff_model(), bad)
        except ValueError:
            continue
        raise AssertionError("wrong description accepted: %r" % bad)


# ---- char/rchar/seqsearch.py against a formula
class FormulaRun:
    """A flip-flop whose clock-to-Q delay is D0 + A / (setup - X0) past the cliff X0 (no
    capture before it): with the nominal delay N measured at the search range's end, the
    setup time by the 10 % pushout criterion is X0 + A / (1.1 N - D0)."""
    D0, A, X0 = 0.3, 0.002, 0.05

    def __init__(self):
        self.ts, self.vdd, self.corner, self.evaluations = 1.0, 1.8, "formula", 0

    def run(self, copy, tend, step, span=None):
        self.evaluations += 1

        def t50(p):
            w = copy.waves[p]
            (t0, v0), (t1, v1) = w[-2], w[-1]
            return 0.5 * (t0 + t1)
        td, tc = t50("D"), t50("CLK")
        x = tc - td
        t = np.linspace(0.0, tend, 4001)
        q = np.zeros_like(t)
        if x > self.X0:
            tq = tc + self.D0 + self.A / (x - self.X0)
            q = np.clip((t - tq) / 0.05 + 0.5, 0.0, 1.0)
        raw = {"time": t * 1e-9, "v(n0_q)": q * self.vdd}
        return None, raw


def test_bench_edges_start_after_the_state_and_keep_the_offset():
    """seqsearch.bench: whatever the two slews and the offset, both ramps start after the
    prefix has reached the state (a ramp that started inside the prefix once gave a setup
    time of 0.163 ns where the cell passes from 0.0 on), and the 50 % points are x apart."""
    m = dff_model()
    run = FormulaRun()
    cases = [seqsearch.Case(m, *c) for c in sequential.constraint_cases(m)]
    for case in cases:
        _, tb = sequential.prefix(m, case.i - 1, run.ts)
        for sc, sd in ((0.01, 1.5), (1.5, 0.01), (0.65, 0.65), (1.5, 1.5)):
            for x in (-1.0, -0.3, -0.01, 0.0, 0.01, 0.3, 1.0):
                c, td, tc, tend, span = seqsearch.bench(run, sequential.prefix, case, sc, sd, x)
                for pin in ("D", "CLK"):
                    (t0, _), (t1, _) = c.waves[pin][-2], c.waves[pin][-1]
                    assert t0 >= tb + 0.02 - 1e-9, (case.kind, sc, sd, x, pin, t0, tb)
                    times = [t for t, _ in c.waves[pin]]
                    assert times == sorted(times), (case.kind, sc, sd, x, pin, times)
                got = (tc - td) if case.kind == "setup" else (td - tc)
                assert abs(got - x) < 1e-9, (case.kind, x, got)
                assert tend > max(td, tc)


def test_search_finds_the_pushout_point():
    m = dff_model()
    cases = [seqsearch.Case(m, *c) for c in sequential.constraint_cases(m)]
    setup = next(c for c in cases if c.kind == "setup" and c.rise == 1)
    span = seqsearch.bench(FormulaRun(), sequential.prefix, setup, 0.01, 0.01, 0.0)[4]
    nominal = FormulaRun.D0 + FormulaRun.A / (span - FormulaRun.X0)
    want = FormulaRun.X0 + FormulaRun.A / (seqsearch.PUSHOUT * nominal - FormulaRun.D0)
    for guess in (None, 0.0, want + 0.3, want - 0.05):
        run = FormulaRun()
        got = seqsearch.search(run, sequential.prefix, setup, 0.01, 0.01, guess)
        assert want - 1e-6 <= got <= want + seqsearch.RES + 1e-3, (guess, got, want)
        assert run.evaluations < 30, run.evaluations


def test_search_fast_finds_the_pushout_point():
    """The fast method's search: the same answer as search() (the passing side, within RES of
    the formula's threshold) from good, poor and no guesses, with and without a slope."""
    m = dff_model()
    cases = [seqsearch.Case(m, *c) for c in sequential.constraint_cases(m)]
    setup = next(c for c in cases if c.kind == "setup" and c.rise == 1)
    span = seqsearch.bench(FormulaRun(), sequential.prefix, setup, 0.01, 0.01, 0.0)[4]
    nominal = FormulaRun.D0 + FormulaRun.A / (span - FormulaRun.X0)
    want = FormulaRun.X0 + FormulaRun.A / (seqsearch.PUSHOUT * nominal - FormulaRun.D0)
    for guess in (None, 0.0, want + 0.3, want - 0.05, want + 0.001, want - 0.001):
        for slope, scale in ((None, None), (None, 0.0), (-1.7, 0.0), (-20.0, 0.01)):
            run = FormulaRun()
            got, k = seqsearch.search_fast(run, sequential.prefix, setup, 0.01, 0.01, guess, slope, scale)
            assert want - 1e-6 <= got <= want + seqsearch.RES + 1e-3, (guess, slope, got, want)
            assert run.evaluations < 40, (guess, slope, run.evaluations)
            assert k is None or k < 0, k


def damage_demo():
    """Each damage must make its test fail: events that start before the state is reached
    (the bench geometry), and a search that returns the failing side of its bracket."""
    real_bench, real_fast = seqsearch.bench, seqsearch.search_fast

    def early(model, upto, ts, settle=0.0):
        tl, tb = sequential.prefix(model, upto, ts, settle)
        return tl, tb - 1.0
    damages = [("events before the state", test_bench_edges_start_after_the_state_and_keep_the_offset,
                "bench", lambda run, prefix, *a: real_bench(run, early, *a)),
               ("the failing side returned", test_search_fast_finds_the_pushout_point, "search_fast",
                lambda *a: (real_fast(*a)[0] - 2 * seqsearch.RES, None))]
    ok = True
    for name, test, attr, bad in damages:
        setattr(seqsearch, attr, bad)
        try:
            test()
            caught = False
        except AssertionError:
            caught = True
        finally:
            seqsearch.bench, seqsearch.search_fast = real_bench, real_fast
        print("%s damage: %s %s" % ("PASS" if caught else "FAIL", name, "caught" if caught else "NOT caught"))
        ok &= caught
    return ok


def main():
    tests = [(n, f) for n, f in sorted(globals().items()) if n.startswith("test_") and callable(f)]
    for name, f in tests:
        f()
        print("PASS %s" % name)
    if not damage_demo():
        sys.exit(1)
    print("PASS tests/sequential: %d tests, every damage caught" % len(tests))


if __name__ == "__main__":
    main()
