"""One ngspice process kept open (`ngspice -p`, commands on stdin), so that a search whose
next transient depends on the last one pays the model library's load (~4 s) once, not
once per round.  Used by the sequential characteriser (setup/hold searches)."""
import os
import re
import shutil
import subprocess
import time

from .spice import SPINIT, read_raw

# ngspice output lines that mean a command failed
BAD = re.compile(r'error|timestep too small|singular matrix|no such|unknown|could not|aborted|'
                 r'not found', re.I)


class NgspiceError(RuntimeError):
    pass


class Session:
    def __init__(self, workdir, netlist):
        self.workdir = workdir
        os.makedirs(workdir, exist_ok=True)
        shutil.copyfile(SPINIT, os.path.join(workdir, '.spiceinit'))
        with open(os.path.join(workdir, 'deck.cir'), 'w') as f:
            f.write(netlist)
        self.log = open(os.path.join(workdir, 'ngspice.out'), 'w')
        env = dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE')
        self.proc = subprocess.Popen(['ngspice', '-p', 'deck.cir'], cwd=workdir, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        self.cpu = None     # s of CPU time of the ngspice process, known once it is closed
        self.seconds = 0.0
        self.runs = 0
        self.command(['echo loaded'])

    def command(self, lines):
        """Sends the lines, waits until ngspice has done them; returns its output."""
        self.n += 1
        marker = 'RCHAR_DONE_%d' % self.n
        self.proc.stdin.write('\n'.join(lines) + '\necho %s\n' % marker)
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if marker in line and not line.lstrip().startswith('ngspice'):
                break
            out.append(line)
        else:
            raise NgspiceError('ngspice in %s ended before %s' % (self.workdir, marker))
        bad = [l.strip() for l in out if BAD.search(l) and not l.lstrip().startswith('ngspice')]
        if bad:
            raise NgspiceError('ngspice in %s: %s' % (self.workdir, bad[0]))
        return out

    def tran(self, setup, tstep, tstop, saves, tmax=None):
        """setup: alter/option lines; then one transient (first step tstep, maximum step
        tmax, default tstep: a fixed step); returns the raw data (dict)."""
        t0 = time.time()
        raw = os.path.join(self.workdir, 'p.raw')
        if os.path.exists(raw):
            os.remove(raw)
        self.command(list(setup) + ['tran %.6gn %.6gn 0 %.6gn' % (tstep, tstop, tmax or tstep),
                                    'write p.raw %s' % ' '.join(saves), 'destroy all'])
        self.seconds += time.time() - t0
        self.runs += 1
        return read_raw(raw)

    def close(self):
        try:
            self.proc.stdin.write('quit\n')
            self.proc.stdin.close()
        except OSError:
            pass
        # the process's own CPU time (user + system), for the benchmark
        _, status, ru = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = ru.ru_utime + ru.ru_stime
        self.log.close()
