#!/usr/bin/python3
"""Tests of flow/jobslot (programs wait for a job slot of make's jobserver) on a Makefile
written here: every recipe starts a pool of wrapped programs at once, as the build's
pools (signoff, func, char) do.  A probe program records when it runs; the tests check
how many ran at once.  A copy of flow/jobslot that does not wait for a slot must fail
the same check (test_damaged_copy_is_caught).

pytest collects the test_* functions; without pytest, `python3 tests/flow/test_jobslot.py`
runs them all and exits non-zero on the first failure (the gate's `jobslot` stage).
Scratch files go to build/tests/jobslot/.
"""
import os
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
JOBSLOT = os.path.join(REPO, "flow", "jobslot")
SCRATCH = os.path.join(REPO, "build", "tests", "jobslot")
PY = "/usr/bin/python3"
RECIPES, POOL = 4, 3          # 4 recipes of make, each starting 3 programs at once
PROBE = r'''#!/usr/bin/python3
import os, sys, time
log, hold, status = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
def note(what):
    fd = os.open(log, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
    os.write(fd, ("%s %.6f %d\n" % (what, time.time(), os.getpid())).encode())
    os.close(fd)
note("start"); time.sleep(hold); note("end")
sys.exit(status)
'''


def setup_case(name, jobslot=JOBSLOT, hold=0.3, status=0):
    """A scratch dir with the probe, its job-slot wrapper and a Makefile; returns paths."""
    d = os.path.join(SCRATCH, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(os.path.join(d, "slots"))
    probe = os.path.join(d, "probe_real")
    open(probe, "w").write(PROBE)
    os.chmod(probe, 0o755)
    wrapper = os.path.join(d, "slots", "probe")
    open(wrapper, "w").write('#!/bin/sh\nexec %s %s %s "$@"\n' % (PY, jobslot, probe))
    os.chmod(wrapper, 0o755)
    log = os.path.join(d, "runs.log")
    lines = ["all: %s" % " ".join("r%d" % k for k in range(RECIPES))]
    for k in range(RECIPES):
        # the pool's programs in the background; the recipe fails when one of them failed
        pool = " ".join("probe %s %g %d & p%d=$$!;" % (log, hold, status, i) for i in range(POOL))
        waits = " && ".join("wait $$p%d" % i for i in range(POOL))
        lines += ["r%d:" % k, "\t@%s %s" % (pool, waits), ""]
    open(os.path.join(d, "Makefile"), "w").write("\n".join(lines) + "\n")
    return d, log


def env_with(d):
    env = dict(os.environ)
    env["PATH"] = os.path.join(d, "slots") + ":" + env["PATH"]
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    env.pop("MAKELEVEL", None)
    return env


def concurrency(log):
    """(runs started, runs ended, the most that ran at once)."""
    ev = []
    for line in open(log):
        what, t, _ = line.split()
        ev.append((float(t), 0 if what == "end" else 1))
    now = most = 0
    for _, up in sorted(ev):
        now += 1 if up else -1
        most = max(most, now)
    return sum(1 for _, u in ev if u), sum(1 for _, u in ev if not u), most


def run_make(d, jobs):
    args = ["make", "-s", "-C", d] + (["-j%d" % jobs] if jobs else [])
    return subprocess.run(args, env=env_with(d), capture_output=True, text=True, timeout=120)


def check_bound(jobs, jobslot=JOBSLOT, name=None):
    """Problems with make -jN over the pools (empty when jobslot keeps the bound)."""
    d, log = setup_case(name or "j%d" % jobs, jobslot)
    r = run_make(d, jobs)
    problems = []
    if r.returncode != 0:
        problems.append("make failed: %s" % r.stderr.strip()[-300:])
    if "jobserver" in r.stderr or "INTERNAL" in r.stderr:
        problems.append("make complains about its jobserver: %s" % r.stderr.strip()[-300:])
    started, ended, most = concurrency(log)
    if started != RECIPES * POOL or ended != started:
        problems.append("%d programs started, %d ended, expected %d" % (started, ended, RECIPES * POOL))
    if most > jobs:
        problems.append("%d programs ran at once under make -j%d" % (most, jobs))
    return problems, most


def test_bounded_by_make_j2():
    problems, _ = check_bound(2)
    assert not problems, problems


def test_uses_the_slots_it_has_j4():
    problems, most = check_bound(4)
    assert not problems, problems
    assert most > 2, "only %d ran at once under make -j4" % most


def test_j1_one_at_a_time():
    # make -j1 has no jobserver: a recipe's programs share its one slot
    problems, most = check_bound(1)
    assert not problems, problems
    assert most == 1, most


def test_outside_make_runs_at_once():
    d, log = setup_case("plain")
    env = env_with(d)
    ps = [subprocess.Popen([os.path.join(d, "slots", "probe"), log, "0.3", "0"], env=env) for _ in range(3)]
    assert all(p.wait(timeout=60) == 0 for p in ps)
    started, ended, most = concurrency(log)
    assert (started, ended, most) == (3, 3, 3), (started, ended, most)


def test_exit_status_is_the_programs():
    d, log = setup_case("status", status=3)
    r = run_make(d, 2)
    assert r.returncode != 0, "make passed although every program exited 3"
    env = env_with(d)
    p = subprocess.run([os.path.join(d, "slots", "probe"), log, "0", "3"], env=env)
    assert p.returncode == 3, p.returncode


def test_rejects_a_relative_program():
    r = subprocess.run([PY, JOBSLOT, "probe"], capture_output=True, text=True)
    assert r.returncode == 2 and "usage" in r.stderr, (r.returncode, r.stderr)


def test_damaged_copy_is_caught():
    # a jobslot that starts the program without waiting for a slot
    d = os.path.join(SCRATCH, "damaged")
    os.makedirs(d, exist_ok=True)
    bad = os.path.join(d, "jobslot")
    text = open(JOBSLOT).read()
    damaged = text.replace("    slot = take_slot(js, owner)\n", "    os.execv(argv[0], argv)\n")
    assert damaged != text, "the damage did not apply"
    open(bad, "w").write(damaged)
    problems, most = check_bound(2, jobslot=bad, name="damaged_j2")
    assert problems and most > 2, "a jobslot that does not wait passed the bound check (%d at once)" % most


if __name__ == "__main__":
    os.makedirs(SCRATCH, exist_ok=True)
    sys.path.insert(0, os.path.join(REPO, "tests"))
    import testrun  # noqa: E402
    sys.exit(testrun.run(globals(), "test_jobslot"))
