# The leaf set: functions, topologies, sizes

Every cell is `<library>__<function>_<drive>`: `rotlay_sc` (relaxed rules, 4.08 um row) and
`rotlay_sd` (the dense library: the same sticks on the minimum rules in the kit's 2.72 um
row; its sizes at the end of this page). Devices: `n` = `sky130_fd_pr__nfet_01v8`
(bulk VNB), `p` = `sky130_fd_pr__pfet_01v8_hvt` (bulk VPB), L = 0.15 um. Sizes are
W of one finger in um; `xN` = N parallel fingers of that width. Every logic cell has
the ports VPWR, VGND, VPB, VNB besides its signals. The stick file
(`cells/<function>/<cell>.stick`) is the source of the layout; the CDL beside it is
written by hand from this table, never from the layout.

Default inverter stage "inv(a->y)": n 0.65, p 1.00 (both strips hold two contact cuts:
the two-cut landing is 0.63 um at the relaxed rules).

## Dual-rail select (datapath) cells
Transmission gates are driven by both polarities of the select; the slice feeds them
from `seldrv`. Models, Liberty functions and tests assume `S_B = !S` (and `S0_B = !S0`,
`S1_B = !S1`). A transmission gate TG(x, y; n gate g, p gate h) is an nfet and a pfet
in parallel between x and y, each 0.65 / 1.00.

| cell | pins | function | topology |
|---|---|---|---|
| mux2_1 | A0 A1 S S_B -> Y | Y = S ? A1 : A0 | inv(A0->a0b), inv(A1->a1b), TG(a0b,m; S_B,S), TG(a1b,m; S,S_B), inv(m->Y) |
| mux2i_1 | A0 A1 S S_B -> Y | Y = !(S ? A1 : A0) | TG(A0,m; S_B,S), TG(A1,m; S,S_B), inv(m->Y) |
| mux4_1 | A0 A1 A2 A3 S0 S0_B S1 S1_B -> Y | Y = A[{S1,S0}] | inv(Ai->aib) x4; TG(a0b,m01; S0_B,S0), TG(a1b,m01; S0,S0_B), TG(a2b,m23; S0_B,S0), TG(a3b,m23; S0,S0_B); TG(m01,m; S1_B,S1), TG(m23,m; S1,S1_B); inv(m->Y) |
| mux4i_2 | A0 A1 A2 A3 S0 S0_B S1 S1_B -> Y | Y = !A[{S1,S0}] | TG(A0,m01; S0_B,S0), TG(A1,m01; S0,S0_B), TG(A2,m23; S0_B,S0), TG(A3,m23; S0,S0_B); TG(m01,m; S1_B,S1), TG(m23,m; S1,S1_B), every TG n 0.42 / p 0.65; inv(m->Y) x2 fingers |

## Single-rail siblings (ordinary row cells, select inverted inside)
| cell | pins | function | topology |
|---|---|---|---|
| mux2s_1 | A0 A1 S -> Y | Y = S ? A1 : A0 | mux2_1 + inv(S->S_B) |
| mux2is_1 | A0 A1 S -> Y | Y = !(S ? A1 : A0) | mux2i_1 + inv(S->S_B) |
| mux4s_1 | A0 A1 A2 A3 S0 S1 -> Y | Y = A[{S1,S0}] | mux4_1 + inv(S0->S0_B) + inv(S1->S1_B) |

## Tri-state cells (output Z, stacked enable next to the output)
| cell | pins | function | topology |
|---|---|---|---|
| einvp_1 | A TE -> Z | Z = TE ? !A : 'z | inv(TE->TE_B); n: Z-[TE]-x-[A]-VGND; p: Z-[TE_B]-y-[A]-VPWR |
| einvn_1 | A TE_B -> Z | Z = !TE_B ? !A : 'z | inv(TE_B->TE); same stack |
| einvn_2 | A TE_B -> Z | Z = !TE_B ? !A : 'z | inv(TE_B->TE); the einvn_1 stacks as two parallel fingers |
| ebufn_1 | A TE_B -> Z | Z = !TE_B ? A : 'z | inv(A->ab), inv(TE_B->TE); stack on ab |

## Bus keeper and select driver
| cell | pins | function | topology |
|---|---|---|---|
| bushold_1 | A (inout) | holds A at its last driven value; overdriven by any enabled driver | inv(A->X) n 0.42 p 0.42; weak feedback X->A: n: A-[X]-k1-[X]-k2-[X]-k3-[X]-k4-[X]-VGND (five in series), p: A-[X]-j1-[X]-j2-[X]-VPWR (three), every keeper device 0.42 |
| seldrv_1 | A -> X, X_B | X = A, X_B = !A, matched delay | X_B: inv(A->X_B) x2 fingers; X: inv(A->n1) x1, inv(n1->X) x4 fingers (two stages whose sizes balance the single stage at the select load) |
| seldrv_2 | A -> X, X_B | X = A, X_B = !A | X_B: inv(A->X_B) x3 fingers; X: inv(A->n1) x1, inv(n1->X) x6 fingers |

## Inverters and buffers
| cell | pins | function | topology |
|---|---|---|---|
| inv_1 / inv_2 / inv_4 | A -> Y | Y = !A | inv x1 / x2 / x4 fingers |
| buf_1 / buf_2 / buf_4 | A -> X | X = A | inv(A->n1) x1 / x1 / x2, inv(n1->X) x1 / x2 / x4 |

## Basic gates (for synthesis: abc maps onto a NAND2 or AND2)
| cell | pins | function | topology |
|---|---|---|---|
| nand2_1 | A B -> Y | Y = !(A & B) | n: Y-[A]-x-[B]-VGND, 0.96 each; p: A, B in parallel, 1.00 each |
| nor2_1 | A B -> Y | Y = !(A \| B) | n: A, B in parallel, 0.65 each; p: Y-[A]-x-[B]-VPWR, 1.255 each |

## Cells with no logic
| cell | pins | width (sites) | content |
|---|---|---|---|
| tap_1 | VPWR VGND | 2 | p tap to VGND, n tap to VPWR |
| endcap_1 | VPWR VGND VPB VNB | 2 | rails, nwell and implants to the row end |
| spacer_1 / _2 / _4 | VPWR VGND VPB VNB | 1 / 2 / 4 | rails, nwell, implants |

## The dense library's sizes (rotlay_sd)

The same topologies; a stick says where the dense library takes another size
(`rotlay_sd:w=`, docs/stick-format.md), and `cells/<f>/rotlay_sd__<cell>.cdl` is written by
hand from this list. Devices that drive nothing outside the cell are 0.42 um (`min`);
devices that drive the output keep the function's size, within the dense row's strips
(n 0.65, p 1.00). Where a 0.42 um stage beside a wider one would cost a width step and a
site, the stage keeps the wider size.

| cell | rotlay_sd sizes |
|---|---|
| inv_1 / inv_2 / inv_4 | as rotlay_sc (0.65 / 1.00 per finger) |
| buf_1 | both stages n 0.52 / p 0.79 (the kit's buf_1 drive; no width step) |
| buf_2 | as rotlay_sc (a 0.42 first stage would cost a site) |
| buf_4 | first stage 0.42 x2 fingers, output 0.65 / 1.00 x4 |
| nand2_1 | n stack 0.65 each (the strip), p 1.00 |
| nor2_1 | n 0.65, p stack 1.00 each (the strip) |
| mux2_1, mux2s_1 | input and select inverters and both transmission gates 0.42; output inverter 0.65 / 1.00 |
| mux2i_1, mux2is_1 | transmission gates and select inverter 0.42; output inverter 0.65 / 1.00 |
| mux4_1, mux4s_1 | input and select inverters, all six transmission gates 0.42; output inverter 0.65 / 1.00 |
| einvp_1, einvn_1 | enable inverter 0.42; output stacks 0.65 / 1.00 |
| ebufn_1 | as rotlay_sc (0.42 inverters would cost width steps, a site) |
| bushold_1 | inverter A -> X 0.42; keeper devices 0.42 |
| seldrv_1 | as rotlay_sc (the first stage of X sets the delay match) |
| tap, endcap, spacers | no devices |
