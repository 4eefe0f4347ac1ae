"""Reference functions of the leaf cells for tests/verilog (from docs/leaves.md).

Independent of the models in cells/*/*.v: each entry gives the signal inputs (in the
order the bench counts them) and, per output, a Verilog expression of the function
over 0/1 inputs (1'bz = high impedance, 1'bx = the dual-rail "S == S_B" case).
Cells in NOLOGIC have no signal ports; bushold and the sequential cells have their own
benches (OWN_BENCH).
The entries are per function; the cells are read from cells/*/*.v (every library:
rotlay_sc, rotlay_sd), so every drive of a function in every library is checked against
the same reference, and a cell whose function has no reference here stops the run.
"""
import glob
import os

INV = "~A"
MUX2 = "(S ? A1 : A0)"
MUX4 = "(S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0))"

# Reference functions by cell function (every drive of a function has the same one).
FUNCS = {
    "inv": (["A"], {"Y": INV}),
    "buf": (["A"], {"X": "A"}),
    "mux2": (["A0", "A1", "S", "S_B"], {"Y": "((S == S_B) ? 1'bx : %s)" % MUX2}),
    "mux2i": (["A0", "A1", "S", "S_B"], {"Y": "((S == S_B) ? 1'bx : ~%s)" % MUX2}),
    "mux4": (["A0", "A1", "A2", "A3", "S0", "S0_B", "S1", "S1_B"],
             {"Y": "((S0 == S0_B || S1 == S1_B) ? 1'bx : %s)" % MUX4}),
    "mux4i": (["A0", "A1", "A2", "A3", "S0", "S0_B", "S1", "S1_B"],
              {"Y": "((S0 == S0_B || S1 == S1_B) ? 1'bx : ~%s)" % MUX4}),
    "mux2s": (["A0", "A1", "S"], {"Y": MUX2}),
    "mux2is": (["A0", "A1", "S"], {"Y": "~" + MUX2}),
    "mux4s": (["A0", "A1", "A2", "A3", "S0", "S1"], {"Y": MUX4}),
    "einvp": (["A", "TE"], {"Z": "(TE ? ~A : 1'bz)"}),
    "einvn": (["A", "TE_B"], {"Z": "(!TE_B ? ~A : 1'bz)"}),
    "ebufn": (["A", "TE_B"], {"Z": "(!TE_B ? A : 1'bz)"}),
    "seldrv": (["A"], {"X": "A", "X_B": "~A"}),
    "nand2": (["A", "B"], {"Y": "~(A & B)"}),
    "nor2": (["A", "B"], {"Y": "~(A | B)"}),
    "nand3": (["A", "B", "C"], {"Y": "~(A & B & C)"}),
    "nor3": (["A", "B", "C"], {"Y": "~(A | B | C)"}),
    "and2": (["A", "B"], {"X": "(A & B)"}),
    "or2": (["A", "B"], {"X": "(A | B)"}),
    "a21oi": (["A1", "A2", "B1"], {"Y": "~((A1 & A2) | B1)"}),
    "o21ai": (["A1", "A2", "B1"], {"Y": "~((A1 | A2) & B1)"}),
    "a31oi": (["A1", "A2", "A3", "B1"], {"Y": "~((A1 & A2 & A3) | B1)"}),
    "xor2": (["A", "B"], {"X": "(A ^ B)"}),
    "xnor2": (["A", "B"], {"Y": "~(A ^ B)"}),
    "clkbuf": (["A"], {"X": "A"}),
    "tie": ([], {"HI": "1'b1", "LO": "1'b0"}),
    # the two stacks: with E == E_B only one of them can conduct
    "einvd": (["A", "E", "E_B"], {"Z": "((E & A) ? 1'b0 : (~E_B & ~A) ? 1'b1 : 1'bz)"}),
}

# functions of the cells without logic / with their own bench
NOLOGIC_FUNCS = ("tap", "endcap", "spacer", "decap")
# cells with a hand-written bench: the keeper, and the sequential cells (a sequence of
# single-input changes with the value written from the cell's description at every step)
OWN_BENCH_FUNCS = {"bushold": "tb_bushold.v", "dff": "tb_dff.v", "lat": "tb_lat.v", "wckdrv": "tb_wckdrv.v",
                   "dfrtp": "tb_dfrtp.v", "dfstp": "tb_dfstp.v"}

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def func_of(cell):
    """rotlay_sc__mux4i_2 -> mux4i."""
    name = cell.split("__", 1)[-1]
    return name[:name.rfind("_")]


def library_cells():
    """Every cell with a Verilog model under cells/ (the cells are the list)."""
    return sorted(os.path.basename(f)[:-2] for f in glob.glob(os.path.join(REPO, "cells", "*", "*__*.v")))


def _tables():
    cells, nologic, own = {}, {}, {}
    for c in library_cells():
        f = func_of(c)
        if f in FUNCS:
            cells[c] = FUNCS[f]
        elif f in NOLOGIC_FUNCS:
            nologic[c] = []
        elif f in OWN_BENCH_FUNCS:
            own[c] = OWN_BENCH_FUNCS[f]
        else:
            raise SystemExit("tests/verilog/spec.py: no reference function for %s (function %s)" % (c, f))
    return cells, nologic, own


CELLS, NOLOGIC, OWN_BENCH = _tables()

POWER = ["VPWR", "VGND", "VPB", "VNB"]
POWER_OF = {"tap": ["VPWR", "VGND"]}   # by function


def power(cell):
    return POWER_OF.get(func_of(cell), POWER)


def function(cell):
    """(inputs, {output: expression}) of a logic cell"""
    return CELLS[cell]


def is_nologic(cell):
    return cell in NOLOGIC


def own_bench(cell):
    return OWN_BENCH.get(cell, "")


def known(cell):
    return cell in CELLS or cell in NOLOGIC or cell in OWN_BENCH


def all_cells():
    """every model in cells/<f>/<library>__<cell>.v, of every library"""
    return library_cells()


def func_dir(cell):
    return func_of(cell)
