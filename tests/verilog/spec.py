"""Reference functions of the leaf cells for tests/verilog (from docs/leaves.md).

Independent of the models in cells/*/*.v: each entry gives the signal inputs (in the
order the bench counts them) and, per output, a Verilog expression of the function
over 0/1 inputs (1'bz = high impedance, 1'bx = the dual-rail "S == S_B" case).
Cells in NOLOGIC have no signal ports; bushold has its own bench (tb_bushold.v).
Entries are by <function>_<drive>: one function in every library (rotlay_sc, rotlay_sd);
the cells tested are the models found in cells/ (all_cells), each of which must have
an entry here.
"""
import glob
import os

INV = "~A"
MUX2 = "(S ? A1 : A0)"
MUX4 = "(S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0))"

CELLS = {
    "inv_1": (["A"], {"Y": INV}),
    "inv_2": (["A"], {"Y": INV}),
    "inv_4": (["A"], {"Y": INV}),
    "buf_1": (["A"], {"X": "A"}),
    "buf_2": (["A"], {"X": "A"}),
    "buf_4": (["A"], {"X": "A"}),
    "mux2_1": (["A0", "A1", "S", "S_B"],
                          {"Y": "((S == S_B) ? 1'bx : %s)" % MUX2}),
    "mux2i_1": (["A0", "A1", "S", "S_B"],
                           {"Y": "((S == S_B) ? 1'bx : ~%s)" % MUX2}),
    "mux4_1": (["A0", "A1", "A2", "A3", "S0", "S0_B", "S1", "S1_B"],
                          {"Y": "((S0 == S0_B || S1 == S1_B) ? 1'bx : %s)" % MUX4}),
    "mux2s_1": (["A0", "A1", "S"], {"Y": MUX2}),
    "mux2is_1": (["A0", "A1", "S"], {"Y": "~" + MUX2}),
    "mux4s_1": (["A0", "A1", "A2", "A3", "S0", "S1"], {"Y": MUX4}),
    "einvp_1": (["A", "TE"], {"Z": "(TE ? ~A : 1'bz)"}),
    "einvn_1": (["A", "TE_B"], {"Z": "(!TE_B ? ~A : 1'bz)"}),
    "ebufn_1": (["A", "TE_B"], {"Z": "(!TE_B ? A : 1'bz)"}),
    "seldrv_1": (["A"], {"X": "A", "X_B": "~A"}),
    "nand2_1": (["A", "B"], {"Y": "~(A & B)"}),
    "nor2_1": (["A", "B"], {"Y": "~(A | B)"}),
}

# signal ports of the cells without logic / with their own bench
NOLOGIC = {
    "tap_1": [],
    "endcap_1": [],
    "spacer_1": [],
    "spacer_2": [],
    "spacer_4": [],
}
OWN_BENCH = {"bushold_1": "tb_bushold.v"}

POWER = ["VPWR", "VGND", "VPB", "VNB"]
POWER_OF = {"tap_1": ["VPWR", "VGND"]}


def short(cell):
    """<library>__<function>_<drive> -> <function>_<drive>"""
    return cell.split("__", 1)[1] if "__" in cell else cell


def power(cell):
    return POWER_OF.get(short(cell), POWER)


def function(cell):
    """(inputs, {output: expression}) of a logic cell"""
    return CELLS[short(cell)]


def is_nologic(cell):
    return short(cell) in NOLOGIC


def own_bench(cell):
    return OWN_BENCH.get(short(cell), "")


def known(cell):
    return short(cell) in CELLS or short(cell) in NOLOGIC or short(cell) in OWN_BENCH


def all_cells():
    """every model in cells/<f>/<library>__<cell>.v, of every library"""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
    return sorted(os.path.basename(p)[:-2] for p in glob.glob(os.path.join(root, "cells", "*", "*__*.v")))


def func_dir(cell):
    s = short(cell)
    return s[:s.rfind("_")]
