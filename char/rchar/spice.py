"""Netlists, ngspice runs (in parallel, with progress) and raw-file reading."""
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK = os.environ.get('PDK_ROOT') or sys.exit('PDK_ROOT is not set: the kit is read from $PDK_ROOT/sky130A')
SPINIT = os.path.join(PDK, 'sky130A/libs.tech/combined/spinit')
KIT_SPICE = os.path.join(PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')


def models_line(section, netlist=None):
    """The netlist line of the kit models of a corner section: the flattened file of
    flow/spice_models.py (the same text as `.lib`, loaded in 0.2 s instead of 5.6 s); given
    the bench's netlist text, that file cut to the devices it uses (0.08 s, the same results)."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__)))), 'flow'))
    import spice_models
    return spice_models.model_line(section, netlist)


def read_subckt(path, name):
    """Text of subckt `name` in `path` (continuation lines joined), and its ports."""
    with open(path) as f:
        text = f.read()
    text = re.sub(r'\n\+', ' ', text)
    m = re.search(r'^\.subckt\s+%s\s+([^\n]*)$' % re.escape(name), text, re.M | re.I)
    if not m:
        raise KeyError('subckt %s not in %s' % (name, path))
    end = re.compile(r'^\.ends\b[^\n]*$', re.M | re.I).search(text, m.end())
    body = text[m.end():end.start()]
    ports = [p for p in m.group(1).split() if '=' not in p]
    return ports, body


def dut_netlist(src, name, newname):
    """Subckt `name` from `src`, renamed `newname` (avoids clashes with kit cells).

    Returns (ports, text)."""
    ports, body = read_subckt(src, name)
    # The order is kept: flow/extract_rc already writes its elements in a canonical order
    # (flow/canon_spice.py), which makes the Liberty bit-identical from run to run.
    lines = [l.strip() for l in body.splitlines() if l.strip() and not l.startswith('*')]
    text = '.subckt %s %s\n%s\n.ends %s\n' % (newname, ' '.join(ports), '\n'.join(lines), newname)
    return ports, text


def count_devices(body):
    return sum(1 for l in body.splitlines() if l[:1] in ('X', 'x', 'M', 'm'))


# ------------------------------------------------------------------ raw files
def read_raw(path):
    """ngspice binary (or ascii) raw file -> dict name -> numpy array."""
    with open(path, 'rb') as f:
        data = f.read()
    pos = 0
    nvars = npts = None
    names = []
    binary = True
    while True:
        eol = data.index(b'\n', pos)
        line = data[pos:eol].decode('latin-1')
        pos = eol + 1
        if line.startswith('No. Variables:'):
            nvars = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            npts = int(line.split(':')[1])
        elif line.startswith('Flags:'):
            if 'complex' in line:
                raise ValueError('complex raw not supported')
        elif line.startswith('Variables:'):
            for _ in range(nvars):
                eol = data.index(b'\n', pos)
                f = data[pos:eol].decode('latin-1').split()
                pos = eol + 1
                names.append(f[1].lower())
        elif line.startswith('Binary:'):
            break
        elif line.startswith('Values:'):
            binary = False
            break
    if binary:
        arr = np.frombuffer(data, dtype='<f8', count=nvars * npts, offset=pos)
        arr = arr.reshape(npts, nvars)
    else:
        toks = data[pos:].split()
        vals = []
        i = 0
        while i < len(toks):
            i += 1  # point index
            vals.append([float(t) for t in toks[i:i + nvars]])
            i += nvars
        arr = np.array(vals)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


# ------------------------------------------------------------------ job runner
class Job:
    def __init__(self, name, workdir, deck, raw='out.raw', meta=None):
        self.name = name
        self.workdir = workdir
        self.deck = deck
        self.raw = raw
        self.meta = meta or {}
        self.seconds = None
        self.cpu = None
        self.result = None
        self.allow = None         # regex of log lines that are no failure (a `meas` that found nothing)


def run_one(job):
    os.makedirs(job.workdir, exist_ok=True)
    shutil.copyfile(SPINIT, os.path.join(job.workdir, '.spiceinit'))
    for f in os.listdir(job.workdir):
        if f.endswith('.raw'):
            os.remove(os.path.join(job.workdir, f))
    with open(os.path.join(job.workdir, 'deck.cir'), 'w') as f:
        f.write(job.deck)
    # ngspice keeps a second (OpenMP) thread even at OMP_NUM_THREADS=1; with the default
    # active wait, two runs on two cores took 433 s instead of 10 s (the waiting threads
    # spin against each other).  PASSIVE makes them sleep.
    env = dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE')
    t0 = time.time()
    with open(os.path.join(job.workdir, 'ngspice.raw.log'), 'w+') as out:
        p = subprocess.Popen(['ngspice', '-b', 'deck.cir'], cwd=job.workdir, stdout=out,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        job.seconds = time.time() - t0
        job.cpu = usage.ru_utime + usage.ru_stime   # this run's own CPU time (the bench)
        out.seek(0)
        log = out.read()
    os.remove(os.path.join(job.workdir, 'ngspice.raw.log'))
    r = p
    log = '\n'.join(l for l in log.splitlines() if not l.startswith(' Reference value'))
    with open(os.path.join(job.workdir, 'ngspice.out'), 'w') as f:
        f.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r'error|timestep too small|singular matrix|no such|unknown|redefinition|'
                        r'could not|aborted|not found', l, re.I)
           and not (job.allow and re.search(job.allow, l))]
    if r.returncode or bad:
        raise RuntimeError('ngspice failed in %s (rc %d):\n%s' % (job.workdir, r.returncode,
                                                                  '\n'.join((bad or log.splitlines())[-20:])))


_SLOTS = None   # at most this many ngspice processes at once, over every pool (set_slots)


def set_slots(n):
    """Limit the ngspice processes that run at once across every pool of this process (the
    combinational and the sequential characterisation run side by side: charlib)."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(n) if n else None


class slot:
    """`with slot():` holds one of the set_slots places (nothing when none are set)."""

    def __enter__(self):
        if _SLOTS is not None:
            _SLOTS.acquire()

    def __exit__(self, *exc):
        if _SLOTS is not None:
            _SLOTS.release()


def run_jobs(jobs, ncpu=None, label='', post=None):
    """Run jobs in parallel; prints one progress line per finished job to stderr.

    post(job, raw) is called (in the worker thread) to reduce the raw data, so
    that big arrays do not pile up; its return value becomes job.result."""
    ncpu = ncpu or os.cpu_count() or 2
    n = len(jobs)
    done = [0]
    lock = threading.Lock()
    t0 = time.time()

    def work(job):
        with slot():
            run_one(job)
        job.result = post(job) if post else None
        with lock:
            done[0] += 1
            print('[%s%d/%d] %-48s %5.1f s  (elapsed %.0f s)' % (label, done[0], n, job.name,
                                                                  job.seconds, time.time() - t0),
                  file=sys.stderr, flush=True)
        return job

    errors = []
    with ThreadPoolExecutor(max_workers=ncpu) as ex:
        futs = [ex.submit(work, j) for j in jobs]
        for f in futs:
            try:
                f.result()
            except Exception as e:  # noqa
                errors.append(e)
    if errors:
        raise RuntimeError('%d ngspice job(s) failed; first:\n%s' % (len(errors), errors[0]))
    return jobs
