"""A cell as the characteriser sees it: pins, logic (from Verilog), arcs, netlist."""
import itertools
import os
import re

from . import logic

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
import sys
sys.path.insert(0, HERE)
import cellcfg  # noqa: E402

SUPPLY = {'VPWR': 'vdd', 'VPB': 'vdd', 'VGND': 'gnd', 'VNB': 'gnd', 'KAPWR': 'vdd'}


def function_of(cell):
    """rotlay_sc__mux2i_1 -> mux2i ; sky130_fd_sc_hd__mux2_1 -> mux2."""
    base = cell.split('__', 1)[1]
    return base.rsplit('_', 1)[0]


def library_of(cell):
    """rotlay_sc__mux2i_1 -> rotlay_sc: the library a cell belongs to is its name's prefix."""
    return cell.split('__', 1)[0]


def is_ours(cell):
    """A cell of one of our libraries (rotlay_sc, rotlay_sd, ...), not a kit cell."""
    return cell.startswith('rotlay_')


class CombArc:
    """Output o switches when pin changes, with the other true inputs at `state`."""
    kind = 'comb'

    def __init__(self, pin, out, positive, state):
        self.pin, self.out, self.positive, self.state = pin, out, positive, state

    @property
    def tag(self):
        return '%s-%s-%s' % (self.pin, self.out, 'pos' if self.positive else 'neg')


class TriArc:
    """pin enables (at level en) / disables output o; data states per output value."""
    kind = 'tri'

    def __init__(self, pin, out, en, states):
        self.pin, self.out, self.en, self.states = pin, out, en, states  # states: {v: state}

    @property
    def tag(self):
        return '%s-%s-tri' % (self.pin, self.out)


class CellModel:
    def __init__(self, name, kind, ports, inputs, outputs, inouts=(), comps=None,
                 table=None, area=None, netlist=None, dutname=None, source=''):
        self.name = name
        self.func = function_of(name)
        self.kind = kind                      # logic | bushold | nologic
        self.ports = ports                    # subckt ports (netlist order)
        self.inputs = list(inputs)            # all signal inputs
        self.outputs = list(outputs)
        self.inouts = list(inouts)
        self.comps = dict(comps or {})        # complement -> true
        self.true_inputs = [p for p in self.inputs if p not in self.comps]
        self.table = table                    # {true-input vector: {out: '0'|'1'|'z'}}
        self.area = area
        self.netlist = netlist                # text of renamed subckt
        self.dutname = dutname
        self.source = source                  # where the netlist came from
        self.ndev = 0

    # --------------------------------------------------------------- states
    def full_state(self, tstate):
        """true-pin dict -> dict over every input (complements filled in)."""
        s = dict(tstate)
        for c, t in self.comps.items():
            s[c] = 1 - s[t]
        return s

    def vectors(self):
        return [tuple(v) for v in itertools.product((0, 1), repeat=len(self.true_inputs))]

    def f(self, tstate, out):
        vec = tuple(tstate[p] for p in self.true_inputs)
        return self.table[vec][out]

    def when(self, tstate):
        s = self.full_state(tstate)
        return '&'.join(p if s[p] else '!' + p for p in self.inputs)

    def leakage_states(self):
        return [dict(zip(self.true_inputs, v)) for v in
                sorted(self.vectors(), key=lambda v: [-(b) for b in v])] if self.true_inputs else [{}]

    # --------------------------------------------------------------- logic
    def function(self, out):
        tins = self.true_inputs
        ones = []
        dcs = []   # rows where the output is 'z' (three_state covers them)
        for v in self.vectors():
            if self.table[v][out] == '1':
                ones.append(logic.vec_index(v))
            elif self.table[v][out] == 'z':
                dcs.append(logic.vec_index(v))
        return logic.sop(tins, ones, dcs)

    def three_state(self, out):
        zs = [logic.vec_index(v) for v in self.vectors() if self.table[v][out] == 'z']
        if not zs:
            return None
        return logic.sop(self.true_inputs, zs)

    def arcs(self):
        """Derived from the truth table, in a stable order."""
        res = []
        for out in self.outputs:
            for p in self.true_inputs:
                others = [q for q in self.true_inputs if q != p]
                pos = neg = None
                tri = {}
                en = None
                for v in itertools.product((0, 1), repeat=len(others)):
                    s = dict(zip(others, v))
                    f0 = self.f(dict(s, **{p: 0}), out)
                    f1 = self.f(dict(s, **{p: 1}), out)
                    if f0 in '01' and f1 in '01' and f0 != f1:
                        if f1 == '1' and pos is None:
                            pos = s
                        if f1 == '0' and neg is None:
                            neg = s
                    elif (f0 == 'z') != (f1 == 'z'):
                        lvl = 1 if f0 == 'z' else 0
                        val = f1 if lvl else f0
                        if val in '01':
                            en = lvl
                            tri.setdefault(int(val), s)
                    elif 'x' in (f0, f1):
                        raise ValueError('%s: model gives x for %s' % (self.name, s))
                if tri:
                    if pos is not None or neg is not None:
                        raise ValueError('%s: pin %s is both enable and data' % (self.name, p))
                    res.append(TriArc(p, out, en, tri))
                if pos is not None:
                    res.append(CombArc(p, out, True, pos))
                if neg is not None:
                    res.append(CombArc(p, out, False, neg))
        return res

    def hidden_state(self, p):
        """First state in which toggling true pin p changes no output (or None)."""
        others = [q for q in self.true_inputs if q != p]
        for v in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, v))
            if all(self.f(dict(s, **{p: 0}), o) == self.f(dict(s, **{p: 1}), o)
                   for o in self.outputs):
                return s
        return None

    def complement_of(self, p):
        for c, t in self.comps.items():
            if t == p:
                return c
        return None
