"""Reference functions of the rotlay_sc cells for tests/verilog (from docs/leaves.md).

Independent of the models in cells/*/*.v: each entry gives the signal inputs (in the
order the bench counts them) and, per output, a Verilog expression of the function
over 0/1 inputs (1'bz = high impedance, 1'bx = the dual-rail "S == S_B" case).
Cells in NOLOGIC have no signal ports; bushold and the sequential cells have their own
benches (OWN_BENCH).
"""

INV = "~A"
MUX2 = "(S ? A1 : A0)"
MUX4 = "(S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0))"

CELLS = {
    "rotlay_sc__inv_1": (["A"], {"Y": INV}),
    "rotlay_sc__inv_2": (["A"], {"Y": INV}),
    "rotlay_sc__inv_4": (["A"], {"Y": INV}),
    "rotlay_sc__buf_1": (["A"], {"X": "A"}),
    "rotlay_sc__buf_2": (["A"], {"X": "A"}),
    "rotlay_sc__buf_4": (["A"], {"X": "A"}),
    "rotlay_sc__mux2_1": (["A0", "A1", "S", "S_B"],
                          {"Y": "((S == S_B) ? 1'bx : %s)" % MUX2}),
    "rotlay_sc__mux2i_1": (["A0", "A1", "S", "S_B"],
                           {"Y": "((S == S_B) ? 1'bx : ~%s)" % MUX2}),
    "rotlay_sc__mux4_1": (["A0", "A1", "A2", "A3", "S0", "S0_B", "S1", "S1_B"],
                          {"Y": "((S0 == S0_B || S1 == S1_B) ? 1'bx : %s)" % MUX4}),
    "rotlay_sc__mux2s_1": (["A0", "A1", "S"], {"Y": MUX2}),
    "rotlay_sc__mux2is_1": (["A0", "A1", "S"], {"Y": "~" + MUX2}),
    "rotlay_sc__mux4s_1": (["A0", "A1", "A2", "A3", "S0", "S1"], {"Y": MUX4}),
    "rotlay_sc__einvp_1": (["A", "TE"], {"Z": "(TE ? ~A : 1'bz)"}),
    "rotlay_sc__einvn_1": (["A", "TE_B"], {"Z": "(!TE_B ? ~A : 1'bz)"}),
    "rotlay_sc__ebufn_1": (["A", "TE_B"], {"Z": "(!TE_B ? A : 1'bz)"}),
    "rotlay_sc__seldrv_1": (["A"], {"X": "A", "X_B": "~A"}),
    "rotlay_sc__nand2_1": (["A", "B"], {"Y": "~(A & B)"}),
    "rotlay_sc__nor2_1": (["A", "B"], {"Y": "~(A | B)"}),
    "rotlay_sc__nand3_1": (["A", "B", "C"], {"Y": "~(A & B & C)"}),
    "rotlay_sc__nor3_1": (["A", "B", "C"], {"Y": "~(A | B | C)"}),
    "rotlay_sc__and2_1": (["A", "B"], {"X": "(A & B)"}),
    "rotlay_sc__or2_1": (["A", "B"], {"X": "(A | B)"}),
    "rotlay_sc__a21oi_1": (["A1", "A2", "B1"], {"Y": "~((A1 & A2) | B1)"}),
    "rotlay_sc__o21ai_1": (["A1", "A2", "B1"], {"Y": "~((A1 | A2) & B1)"}),
    "rotlay_sc__a31oi_1": (["A1", "A2", "A3", "B1"], {"Y": "~((A1 & A2 & A3) | B1)"}),
    "rotlay_sc__xor2_1": (["A", "B"], {"X": "(A ^ B)"}),
    "rotlay_sc__xnor2_1": (["A", "B"], {"Y": "~(A ^ B)"}),
    "rotlay_sc__clkbuf_1": (["A"], {"X": "A"}),
    "rotlay_sc__clkbuf_4": (["A"], {"X": "A"}),
    "rotlay_sc__tie_1": ([], {"HI": "1'b1", "LO": "1'b0"}),
    # the two stacks: with E == E_B only one of them can conduct
    "rotlay_sc__einvd_1": (["A", "E", "E_B"],
                           {"Z": "((E & A) ? 1'b0 : (~E_B & ~A) ? 1'b1 : 1'bz)"}),
}

# signal ports of the cells without logic / with their own bench
NOLOGIC = {
    "rotlay_sc__tap_1": [],
    "rotlay_sc__endcap_1": [],
    "rotlay_sc__spacer_1": [],
    "rotlay_sc__spacer_2": [],
    "rotlay_sc__spacer_4": [],
    "rotlay_sc__decap_7": [],
}
# cells with a hand-written bench: the keeper, and the sequential cells (a sequence of
# single-input changes with the value written from the cell's description at every step)
OWN_BENCH = {"rotlay_sc__bushold_1": "tb_bushold.v", "rotlay_sc__dff_1": "tb_dff.v",
             "rotlay_sc__lat_1": "tb_lat.v", "rotlay_sc__wckdrv_1": "tb_wckdrv.v"}

POWER = ["VPWR", "VGND", "VPB", "VNB"]
POWER_OF = {"rotlay_sc__tap_1": ["VPWR", "VGND"]}


def power(cell):
    return POWER_OF.get(cell, POWER)


def all_cells():
    return sorted(list(CELLS) + list(NOLOGIC) + list(OWN_BENCH))


def func_dir(cell):
    return cell[len("rotlay_sc__"):cell.rfind("_")]
