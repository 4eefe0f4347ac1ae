"""How the benches are run: the slow reference (the method up to this change) and the fast one.

Both measure the same quantities with the same thresholds and the same maximum time step
rule (bench.estimate: 1/12 of the expected output edge).  They differ in how the
transients are laid out and how ngspice is used:

reference  the kit's models through `.lib` of the combined library (5.6 s per start);
           one ngspice run per arc (and one for the static quantities); one transient
           per table point holding both input edges, each edge in a window sized
           in advance (bench.estimate) and stepped finely over its whole length;
           internal energy with the leakage taken as the supply current just before
           the window's end, times the window; leakage from a 2 ns transient.
fast       the same models flattened into one file (flow/spice_models.py, 0.2 s per
           start); one ngspice run per cell and corner for all its arcs; one transient
           per input edge, started from the DC state before the edge and stopped
           (ngspice `stop when`) once every output that switches has settled within
           STOP_TOL of its rail (a limit 4x the reference window guards it); only the
           measured vectors are kept (`.save`); internal energy with the leakage of the
           DC states before and after the edge (the supply current at t = 0 of this
           run and of the run of the opposite edge); leakage from the DC operating point.
           Time steps by ngspice's truncation-error control (edgebench.LTE_OPTIONS),
           the maximum step a guard only; crossings refined by a cubic.
flat, edge the levers one by one, for the bench: the reference with the flattened models;
           and the fast method with the reference's fixed step.
fine       the edge runs with the reference's fixed step divided by 10: the judge of both
           in `make -C char bench`, too slow for a library.
"""

STOP_TOL = 0.001       # of VDD: an edge run ends when every switching output is this close to its rail
LIMIT_STRETCH = 4.0    # the edge run's time limit, in reference windows


class Method:
    def __init__(self, name, flat_models=False, per_edge=False, lte=False, step_divisor=1):
        self.name = name
        self.flat_models = flat_models    # flow/spice_models.py instead of `.lib`
        self.per_edge = per_edge          # one transient per input edge, from DC, stopped when
        self.one_process = per_edge       # settled; every arc of a cell and corner in one run
        self.lte = lte                    # truncation-error step control (edgebench.LTE_OPTIONS)
        self.step_divisor = step_divisor  # every maximum time step divided by this

    def models_line(self, section, netlist=None):
        """netlist: the text of the bench's netlist, for the models cut to it (flat only)."""
        import os
        import sys
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
            os.path.abspath(__file__)))), 'flow'))
        import spice_models
        if self.flat_models:
            return spice_models.model_line(section, netlist)
        return spice_models.lib_line(section)


REFERENCE = Method('reference')
FAST = Method('fast', flat_models=True, per_edge=True, lte=True)
# the levers one at a time (make -C char bench --levers): flattened models alone; and the
# per-edge runs with the reference's fixed step
FLAT = Method('flat', flat_models=True)
EDGE = Method('edge', flat_models=True, per_edge=True)
# the judge of both (slow: for a few cells): one run per edge, stopped only once the
# supply is quiet (the reference's windows cut the tail of internal nodes: mux2_1 A0
# fall_power[0][0] 4 % low), at the reference's fixed step divided by 10
FINE = Method('fine', flat_models=True, per_edge=True, step_divisor=10)
METHODS = {m.name: m for m in (REFERENCE, FAST, FLAT, EDGE, FINE)}


def by_name(name):
    if name not in METHODS:
        raise ValueError('unknown method %r (%s)' % (name, ', '.join(sorted(METHODS))))
    return METHODS[name]
