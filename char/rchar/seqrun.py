"""The ngspice session of one sequential cell at one corner, run by a method (rchar/method.py).

reference  (the sequential path as it was) every transient at the fixed step its caller
           names (`tran tstep tstop 0 tstep`), every node vector kept, ngspice's default
           OpenMP threads, crossings by the chord (bench._cross);
fine       the reference with every step divided by the method's step_divisor: the judge;
fast       the levers of the combinational fast method (edgebench): ngspice's truncation-
           error step control (edgebench.LTE_OPTIONS: newtrunc, trtol 0.03, KLU), the
           caller's step only the first step and a guard maximum step of 1/LTE_STEPS of
           the run's measured span; only the measured vectors kept (`.save`); one OpenMP
           thread; output crossings refined by the cubic through four points
           (edgebench._cross_cubic: a chord across a long step cuts the curve).
           Every run starts from its state instead of writing it: the state a bench
           needs (a walk step) is written once by the reference's prefix on the base deck,
           held CAPTURE_HOLD x longer, and every node voltage of the cell captured; a deck
           per state carries them as `.ic` (held during the operating point, then released),
           and the runs of that state start LEAD ns after t = 0 (a dff_1 search transient:
           about 400 time points with the prefix, 145 without).
           The leakage run (on the base deck, before the captures) keeps the fixed step and
           the default trtol: its result is the plain mean of the supply-current samples
           over each state's settled part, which a variable step would weight by the step
           density (and with trtol 0.03 under Gear it drew mA).
Every method measures the same quantities with the same criteria (seqsearch PUSHOUT,
GLITCH, RES); tests/sequential and `make -C char bench` compare them.
"""
import os

from . import bench, edgebench, spice
from .corners import CORNERS
from .method import REFERENCE
from .ngpipe import Session

LTE_TRTOL = edgebench.LTE_OPTIONS.split('trtol=')[1].split()[0]
CAPTURE_HOLD = 5.0    # x the prefix's hold (sequential.HOLD_STEP): a captured state has settled
LEAD = 0.05           # ns: a run from a captured state applies its events from here on
IC_PER_LINE = 16


class Runner:
    """One cell at one corner: the ngspice session and the bench conventions of rchar."""

    def __init__(self, model, corner, workdir, dutfile, method=REFERENCE, timeline=None, copy_of=None,
                 prefix=None, hold=None):
        self.m, self.corner, self.method = model, corner, method
        self.timeline, self.copy_of, self._prefix, self.hold = timeline, copy_of, prefix, hold
        self.circuits = {}     # state (inputs and outputs) -> its ngspice circuit number, fast method
        self.current = None    # the state whose circuit is current (None: the base deck)
        self.cn = CORNERS[corner]
        self.vdd, self.ts = self.cn['vdd'], self.cn['tscale']
        self.fast = method.lte
        self.divisor = method.step_divisor
        self.cross = edgebench._cross_cubic if self.fast else bench._cross
        deck = bench.Deck(model, corner)
        deck.add(bench.Point([copy_of(timeline(model, model.seq.walk[0][0]), {})], 1.0, 0.01))
        # every state deck parses the models again: cut to the cell's devices (flow/modeltrim.py)
        with open(dutfile) as f:
            models = spice.models_line(self.cn['section'], f.read())
        text = deck.text(dutfile, models)
        head = text[:text.index('.control')]
        self.saves = ['time', 'i(vp0)'] + ['v(n0_%s)' % p.lower() for p in model.inputs] + \
                     ['i(vi0_%s)' % p.lower() for p in model.inputs] + ['v(n0_%s)' % o.lower() for o in model.outputs]
        if self.fast:
            head += '%s\n.save %s\n' % (edgebench.LTE_OPTIONS,
                                        ' '.join(edgebench._save_name(s) for s in self.saves[1:]))
        self.deck = head
        self.session = Session(workdir, head + '.end\n')
        if self.fast:
            # ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says; on a cell
            # this small the two only wait on each other (edgebench.deck_text)
            self.session.command(['set num_threads=1'])

    def prefix(self, model, upto, tscale, settle=0.0):
        """(timeline, time the state of walk step `upto` is reached): the reference writes it
        by the walk's prefix (sequential.prefix) in every run; the fast method switches to the
        deck of the captured state (`setcirc`) and starts at LEAD."""
        if not self.fast:
            return self._prefix(model, upto, tscale, settle)
        key = self._key(upto)
        if key not in self.circuits:
            raise RuntimeError('%s %s: the state of walk step %d was not captured' % (self.m.name, self.corner, upto))
        if self.current != key:
            self.session.command(['setcirc %d' % self.circuits[key]])
            self.current = key
        return self.timeline(model, model.seq.walk[upto][0]), LEAD

    def _key(self, i):
        s, o = self.m.seq.walk[i]
        return tuple(s[p] for p in self.m.true_inputs) + tuple(o[q] for q in self.m.outputs)

    def capture(self, steps):
        """Fast method: the state (inputs and outputs) of every walk step in `steps`, written
        by the prefix on the base deck and held CAPTURE_HOLD x longer; every node voltage of
        the cell (and its outputs) at the end becomes that state's `.ic`.  Each state's deck
        is loaded once; the runs switch between them (`setcirc`)."""
        if self.current is not None or not self.fast:
            raise RuntimeError('capture: only once, by the fast method, on the base deck')
        self.session.command(['save all'])
        first = {}
        for upto in sorted(set(steps)):
            first.setdefault(self._key(upto), upto)
        decks = []
        for n, (key, upto) in enumerate(sorted(first.items(), key=lambda kv: kv[1])):
            tl, tb = self._prefix(self.m, upto, self.ts)
            tstop = tb + CAPTURE_HOLD * self.hold * self.ts
            c = self.copy_of(tl, {o: bench.CAP_LOAD for o in self.m.outputs})
            raw = self.session.tran(self._alters(c), self.hold * self.ts / 40, tstop, ['all'],
                                    tmax=tstop / edgebench.LTE_STEPS)
            nodes = sorted(k for k in raw if k.startswith('v(x0.')) + ['v(n0_%s)' % o.lower() for o in self.m.outputs]
            ic = ['%s=%.9g' % (k, raw[k][-1]) for k in nodes]
            title = '* rchar state %d of %s %s\n' % (n, self.m.name, self.corner)
            name = 'state%d.cir' % n
            with open(os.path.join(self.session.workdir, name), 'w') as f:
                f.write(title + self.deck.split('\n', 1)[1] + ''.join(
                    '.ic %s\n' % ' '.join(ic[k:k + IC_PER_LINE]) for k in range(0, len(ic), IC_PER_LINE)) + '.end\n')
            decks.append(name)
            self.circuits[key] = n
        # loaded after every capture: a loaded deck becomes the current circuit
        self.session.command(['source %s' % name for name in decks])
        # `setcirc` numbers the loaded circuits most recent first: read the list
        listing = self.session.command(['setcirc'])
        number = {}
        for line in listing:
            f = line.split()
            if '*' in f:
                k = f.index('*')
                if k >= 1 and f[k + 1:k + 3] == ['rchar', 'state']:
                    number[int(f[k + 3])] = int(f[k - 1])
        self.circuits = {key: number[n] for key, n in self.circuits.items()}
        self.current = 'captured'

    def _alters(self, copy):
        L = []
        for p in self.m.inputs:
            L.append('alter @vi0_%s[pwl] = [ %s ]' % (p.lower(), ' '.join(
                '%.6ge-9 %.6g' % (t, self.vdd * v) for t, v in copy.waves[p])))
        for o in self.m.outputs:
            L.append('alter cl0_%s %.6ge-12' % (o.lower(), copy.loads.get(o, 0.0005)))
        return L

    def run(self, copy, tstop, tstep, leak=False, span=None, fixed=False):
        """One transient of copy up to tstop (ns) at the caller's step tstep (ns); span (ns):
        the part of the run that is measured, whose 1/LTE_STEPS is the fast method's guard
        maximum step (default the whole run); fixed: the caller's step is the maximum step in
        the fast method too (an energy that no output edge carries: with the guard step alone
        the hidden-power tables of lat_1 and dff_1 zigzagged 1.1-1.25 % from slew to slew,
        beyond power_smooth's 1 %)."""
        L = self._alters(copy)
        if leak:
            # gmin across every junction would dominate the leakage; trapezoidal integration
            # rings (+-0.1 uA in the supply current for ns after each edge), Gear does not
            L += ['option gmin=1e-15', 'option method=gear']
            if self.fast:
                L.append('option trtol=7')
        tstep = tstep / self.divisor
        if self.fast and not leak and not fixed:
            tmax = max(tstep, (span or tstop) / edgebench.LTE_STEPS)
        else:
            tmax = tstep
        raw = self.session.tran(L, tstep, tstop, self.saves, tmax=tmax)
        if leak:
            self.session.command(['option gmin=1e-12', 'option method=trap'] +
                                 (['option trtol=%s' % LTE_TRTOL] if self.fast else []))
        return bench.evaluate(0, copy, raw, self.corner, cross=self.cross), raw

    def close(self):
        self.session.close()
