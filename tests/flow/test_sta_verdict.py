#!/usr/bin/env python3
"""block/scripts/sta_verdict.py: the block's STA verdict takes the smallest slack over the path
groups of a corner and kind, whichever line comes first (a block with an asynchronous reset has
two groups: the clock's and the recovery/removal one)."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "block", "scripts"))
import sta_verdict  # noqa: E402

# three made-up corners (the corner table's names are read, never spelled, in scripts): A and B
# setup and hold, C hold only
LIBS = "cA=a.lib cB=b.lib cC=c.lib"
TAIL = ["STA spef_unannotated_signal_drivers 0", "STA max_slew_violations 0", "STA max_cap_violations 0"]


def line(corner, kind, slack, to="r/D"):
    return "STA %s %s worst_slack_ns %s path IN %s arrival_ns 1.000" % (corner, kind, slack, to)


def clean():
    return [line(c, k, "0.500") for c, k in (("cA", "max"), ("cB", "max"), ("cA", "min"), ("cB", "min"), ("cC", "min"))]


def run(lines):
    return sta_verdict.verdict(lines + TAIL, ["cA", "cB"], ["cA", "cB", "cC"], ["cA", "cB", "cC"])


def test_clean_passes():
    ok, parts = run(clean())
    assert ok, parts


def test_a_failing_group_first_or_last_fails_every_corner_and_kind():
    for c, k in (("cA", "max"), ("cB", "max"), ("cA", "min"), ("cB", "min"), ("cC", "min")):
        bad = line(c, k, "-0.010", "r/RESET_B")
        good = line(c, k, "1.200", "r/D")
        for pair in ([bad, good], [good, bad]):
            ok, parts = run(clean() + pair)
            assert not ok, (c, k, pair, parts)
            assert ("%s %s slack -0.010" % (c, k)) in "; ".join(parts), parts


def test_worst_is_the_least_in_both_orders():
    a, b = line("cA", "max", "0.300", "x/D"), line("cA", "max", "0.200", "y/D")
    for ls in ([a, b], [b, a]):
        w = sta_verdict.worst_lines(ls)[("cA", "max")]
        assert w[4] == "0.200" and w[7] == "y/D", w


def test_zero_slack_passes_and_just_below_fails():
    ok, _ = run([l.replace("0.500", "0.000") for l in clean()])
    assert ok
    ok, _ = run(clean() + [line("cC", "min", "-0.001")])
    assert not ok


def test_missing_or_garbled_input_fails():
    ok, parts = run(clean()[1:])                     # no cA max line
    assert not ok and "cA max: no path" in "; ".join(parts), parts
    ok, parts = sta_verdict.verdict(clean() + TAIL[1:], ["cA", "cB"], ["cA", "cB", "cC"], ["cA", "cB", "cC"])
    assert not ok and "unannotated signal drivers None" in "; ".join(parts), parts   # no annotation line
    try:
        run(clean() + [line("cA", "max", "n/a")])
    except SystemExit as e:
        assert "unparsed slack" in str(e)
    else:
        raise AssertionError("an unparsed slack passed")
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "sta.txt")
        with open(p, "w") as f:
            f.write("\n".join(clean()[1:] + TAIL) + "\n")
        r = subprocess.run([sys.executable, os.path.join(ROOT, "block", "scripts", "sta_verdict.py"),
                            "verdict", p, "cA cB", "cA cB cC", LIBS], capture_output=True, text=True)
        assert r.returncode == 1 and "cA max: no path" in r.stdout, r
        r = subprocess.run([sys.executable, os.path.join(ROOT, "block", "scripts", "sta_verdict.py"),
                            "worst", p, "cA", "max"], capture_output=True, text=True)
        assert r.returncode == 2, r
        r = subprocess.run([sys.executable, os.path.join(ROOT, "block", "scripts", "sta_verdict.py"),
                            "verdict", os.path.join(d, "none.txt"), "cA", "cA", LIBS], capture_output=True, text=True)
        assert r.returncode != 0, r


def test_a_copy_with_max_for_min_fails_these_tests():
    """A copy of sta_verdict.py whose selection keeps the greatest slack: the two-group test fails."""
    import importlib.util
    global sta_verdict
    src = open(os.path.join(ROOT, "block", "scripts", "sta_verdict.py")).read()
    old = "s < float(worst[key][4])"
    assert src.count(old) == 1, "the selection this test swaps is not where it was"
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "sta_verdict_swapped.py")
        with open(p, "w") as f:
            f.write(src.replace(old, "s > float(worst[key][4])"))
        spec = importlib.util.spec_from_file_location("sta_verdict_swapped", p)
        swapped = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(swapped)
    real, sta_verdict = sta_verdict, swapped
    try:
        for t in (test_a_failing_group_first_or_last_fails_every_corner_and_kind, test_worst_is_the_least_in_both_orders):
            try:
                t()
            except AssertionError:
                continue
            raise AssertionError("%s passed on the copy that keeps the greatest slack" % t.__name__)
    finally:
        sta_verdict = real


if __name__ == "__main__":
    n = 0
    for name, fn in sorted(globals().items()):
        if name.startswith("test_") and callable(fn):
            fn()
            n += 1
            print("PASS %s" % name)
    print("PASS sta-verdict tests: %d" % n)
