#!/usr/bin/python3
"""Tests of the unmet list (flow/targets.py) and the machine-path check (flow/check_paths.py)
on cases we wrote (tests/cases/targets/), and on damaged copies of the real reports.

pytest collects the test_* functions; without pytest, `python3 tests/targets/test_targets.py`
runs them all and exits non-zero on the first failure (the gate's `targets-tests` stage).
Scratch files go to build/tests/targets/.
"""
import glob
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(REPO, "tests", "cases", "targets")
SCRATCH = os.path.join(REPO, "build", "tests", "targets")
PY = "/usr/bin/python3"
sys.path.insert(0, os.path.join(REPO, "flow"))
import machine_paths  # noqa: E402
import targets  # noqa: E402

# The verdict and a word of the measured text of every target in good.targets.
EXPECT = {
    "w8-bbox": (True, "0.66"),
    "w16-bbox": (False, "0.75"),
    "w8-tt": (False, "1.05"),
    "w8-ss": (False, "not measured"),
    "w8-ours": (True, "1,961"),
    "w8-pipe": (True, "1.02"),
    "w8-dup": (False, "2 rows match"),
    "w8-sub": (True, "0.5"),
    "w32-bbox": (False, 'no section "Width 32"'),
    "w8-norow": (False, 'no row "no such row"'),
    "w8-nocol": (False, 'no table with column "ours / best"'),
    "gone": (False, "report missing"),
    "cells-drc": (True, "all 3 rows"),
    "cells-lvs": (False, "1 of 3 rows: c2: FAIL"),
    "cells-ff": (False, "1 of 3 rows: c3: (empty)"),
    "time-total": (True, "1741 s"),
    "time-cells": (False, "2.8 s"),
    "lvs-line": (True, "match"),
    "cores-line": (True, "2"),
    "speed-line": (True, "1.5e+01"),
    "intro-line": (False, "no line matches"),
}


def run(*args):
    p = subprocess.run([PY] + list(args), capture_output=True, text=True, cwd=REPO)
    return p.returncode, p.stdout, p.stderr


def scratch(name):
    d = os.path.join(SCRATCH, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def test_every_case_verdict():
    ts = targets.parse(os.path.join(CASES, "good.targets"))
    assert sorted(t.id for t in ts) == sorted(EXPECT), "good.targets and EXPECT list different ids"
    for t in ts:
        met, measured, _ = targets.evaluate(t, CASES)
        want_met, want_text = EXPECT[t.id]
        assert met == want_met, "%s: met=%s (%s), expected %s" % (t.id, met, measured, want_met)
        assert want_text in measured, "%s: measured %r lacks %r" % (t.id, measured, want_text)


def test_command_lists_unmet_and_counts():
    rc, out, err = run("flow/targets.py", "--root", CASES, "--file", os.path.join(CASES, "good.targets"))
    assert rc == 0, err
    lines = out.strip().split("\n")
    unmet = sorted(k for k, (m, _) in EXPECT.items() if not m)
    assert lines[-1] == "%d unmet" % len(unmet), lines[-1]
    listed = sorted(l.split()[1] for l in lines[:-1])
    assert listed == unmet, listed
    assert all(l.startswith("UNMET ") and ", goal " in l for l in lines[:-1])
    assert "report missing" in out


def test_require_met_refuses_while_unmet():
    good = os.path.join(CASES, "good.targets")
    rc, out, _ = run("flow/targets.py", "--root", CASES, "--file", good, "--require-met")
    assert rc == 1 and out.strip().endswith(" unmet")
    rc, out, _ = run("flow/targets.py", "--root", CASES, "--file", good, "--require-met", "--only", "w8-bbox,cells-drc")
    assert rc == 0 and out.strip() == "0 unmet", out


def test_malformed_lines_give_file_line():
    files = sorted(glob.glob(os.path.join(CASES, "malformed", "*.targets")))
    assert len(files) >= 10
    for f in files:
        want = re.match(r"# expect: (\d+): (.*)", open(f).readline())
        assert want, "%s: first line must be '# expect: LINE: text'" % f
        rc, out, err = run("flow/targets.py", "--root", CASES, "--file", f)
        assert rc == 2, "%s: exit %d" % (f, rc)
        assert out == "", "%s: printed %r besides the error" % (f, out)
        assert err.startswith("%s:%s: " % (f, want.group(1))), "%s: %r" % (f, err)
        assert want.group(2) in err, "%s: %r lacks %r" % (f, err, want.group(2))


def test_every_met_target_caught_when_its_row_is_damaged():
    """Each target that is met in the committed reports becomes unmet when the report cell it
    reads is changed (flow/damage_targets.py) - on the real reports, and on our cases."""
    for root, tfile in ((REPO, "targets.txt"), (CASES, "good.targets")):
        ts = targets.parse(os.path.join(root, tfile))
        met = [t for t in ts if targets.evaluate(t, root)[0]]
        if root == CASES:
            assert len(met) == sum(1 for m, _ in EXPECT.values() if m)
        for t in met:
            d = scratch("row-" + t.id)
            src = root
            if tfile != "targets.txt":      # damage_targets reads ROOT/targets.txt
                src = scratch("src-" + t.id)
                shutil.copytree(os.path.join(CASES, "reports"), os.path.join(src, "reports"))
                shutil.copyfile(os.path.join(CASES, tfile), os.path.join(src, "targets.txt"))
            rc, out, err = run("flow/damage_targets.py", "row", src, d, t.id)
            assert rc == 0, "%s: %s %s" % (t.id, out, err)
            rc, out, err = run("flow/targets.py", "--root", d, "--only", t.id, "--require-met")
            assert rc == 1 and out.startswith("UNMET %s " % t.id), "%s not caught: %s %s" % (t.id, out, err)


def test_damaged_targets_file_caught():
    d = scratch("malformed")
    rc, out, _ = run("flow/damage_targets.py", "malformed", REPO, d)
    assert rc == 0, out
    rc, out, err = run("flow/targets.py", "--root", REPO, "--file", os.path.join(d, "targets.txt"))
    assert rc == 2 and out == "" and re.match(r".*targets\.txt:\d+: op '=<'", err), (rc, out, err)


def test_committed_targets_parse():
    rc, out, err = run("flow/targets.py")
    assert rc == 0, err
    assert re.fullmatch(r"\d+ unmet", out.strip().split("\n")[-1])


def P(text):
    """Test lines name machine paths as <srv>/..., <opt>/...: written out, this file would
    (rightly) fail the machine-path check it tests."""
    return re.sub(r"<(\w+(?:/\w+)?)>", lambda m: "/" + m.group(1), text)


def test_machine_paths_found():
    root = P("<srv>/ci/rotlay")
    hits = {
        "merge_gds: <work>/main/build/block/x.gds: 24 cells": ["<work>/main/build/block/x.gds"],
        "STA_LIB=<opt>/pdk/sky130A/x.lib STA_OUT=y": ["<opt>/pdk/sky130A/x.lib"],
        "log at <tmp>/rotlay-rc-abc/out.spice": ["<tmp>/rotlay-rc-abc/out.spice"],
        "see <home>/ann/notes and <root>/x": ["<home>/ann/notes", "<root>/x"],
        "cd <srv>/ci/rotlay && make": ["<srv>/ci/rotlay"],
        "PATH=<usr/local>/bin:<opt>/x": ["<usr/local>/bin", "<opt>/x"],
    }
    for line, want in hits.items():
        got = machine_paths.find(P(line), root)
        assert got == [P(w) for w in want], (P(line), got)
    clean = ["#!/usr/bin/python3", "export TMPDIR=/tmp", "mktemp -d -p /tmp rc-XXXX", "$PDK_ROOT/sky130A/x",
             "https://www.example.com<home>/page", "build/compare/w8/x", "Murphy/Stapper-type models",
             "/dev/null", "$FLOW_HOME/platforms/sky130hd", "a <workflow> b"]
    for line in clean:
        assert machine_paths.find(P(line), root) == [], (P(line), machine_paths.find(P(line), root))


def test_portable_rewrites_known_paths():
    t = P("cd <srv>/ci/rotlay && python3 <srv>/ci/rotlay/compare/x.py --lef <opt>/orfs/flow/platforms/a.lef "
          "<opt>/pdk/sky130A/b.v out in <srv>/ci/rotlay")
    p = machine_paths.portable(t, P("<srv>/ci/rotlay"), pdk_root=P("<opt>/pdk"), flow_home=P("<opt>/orfs/flow"))
    assert p == "python3 compare/x.py --lef $FLOW_HOME/platforms/a.lef $PDK_ROOT/sky130A/b.v out in .", p
    assert machine_paths.find(p, P("<srv>/ci/rotlay")) == []


def test_path_check_fails_on_damaged_copy():
    d = scratch("paths")
    for rel in ("reports/validate.md", "reports/block.md", "lib/rotlay_sc.lef"):
        os.makedirs(os.path.join(d, os.path.dirname(rel)), exist_ok=True)
        shutil.copyfile(os.path.join(REPO, rel), os.path.join(d, rel))
    files = [os.path.join(d, r) for r in ("reports/validate.md", "reports/block.md", "lib/rotlay_sc.lef")]
    rc, out, _ = run("flow/check_paths.py", *files)
    assert rc == 0, "clean copies flagged: " + out
    with open(files[1], "a") as f:
        f.write("merge_gds: %s/build/block/rotlay_blk.gds\n" % REPO)
    rc, out, _ = run("flow/check_paths.py", *files)
    assert rc == 1 and "block.md:" in out and "FAIL machine-paths: 1 " in out, out


def main():
    tests = [(k, v) for k, v in sorted(globals().items()) if k.startswith("test_") and callable(v)]
    for name, fn in tests:
        fn()
        print("PASS %s" % name)
    print("targets tests: %d passed" % len(tests))
    return 0


if __name__ == "__main__":
    sys.exit(main())
