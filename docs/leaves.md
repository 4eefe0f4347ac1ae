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

## Gates for synthesis (issue 20: what abc needs to map a design such as ORFS's gcd)
Yosys + abc on `$FLOW_HOME/designs/src/gcd/gcd.v`, mapped onto the hd Liberty restricted to a
candidate set (a proxy: our cells' Liberty did not exist yet; hd areas), cell area:
today's set (inv, nand2, nor2, buf, mux2, a flip-flop) 2510 um^2 in 485 cells; with nand3,
nor3, and2, or2, a21oi, o21ai, xor2, xnor2 2238 um^2 (352 cells); adding a31oi 1993 um^2
(-11 %), the only further gate worth more than abc's run-to-run noise (a22oi -4 %, and3 -6 %,
a211oi -5 %, every other hd gate tried -3 % to +2 %; the whole hd library 2125 um^2). The
set below is therefore the list of issue 20 plus a31oi_1. Pins and output names follow the
kit (Y inverting, X not).

| cell | pins | function | topology |
|---|---|---|---|
| nand3_1 | A B C -> Y | Y = !(A & B & C) | n: Y-[A]-[B]-[C]-VGND, 0.96 each; p: A, B, C in parallel, 1.00 each |
| nor3_1 | A B C -> Y | Y = !(A \| B \| C) | n: A, B, C in parallel, 0.65 each; p: Y-[A]-[B]-[C]-VPWR, 1.255 each |
| and2_1 | A B -> X | X = A & B | nand(A,B->n1): n series 0.65, p parallel 0.65; inv(n1->X) |
| or2_1 | A B -> X | X = A \| B | nor(A,B->n1): n parallel 0.42, p series 1.00; inv(n1->X) |
| a21oi_1 | A1 A2 B1 -> Y | Y = !((A1 & A2) \| B1) | n: (A1 over A2, 0.96) \|\| B1 0.65; p: (A1 \|\| A2) then B1, 1.255 each |
| o21ai_1 | A1 A2 B1 -> Y | Y = !((A1 \| A2) & B1) | n: B1 then (A1 \|\| A2), 0.96 each; p: (A1 over A2, 1.255) \|\| B1 1.00 |
| a31oi_1 | A1 A2 A3 B1 -> Y | Y = !((A1 & A2 & A3) \| B1) | n: (A1 over A2 over A3, 0.96) \|\| B1 0.65; p: (A1 \|\| A2 \|\| A3) then B1, 1.255 each |
| xor2_1 | A B -> X | X = A ^ B | nor(A,B->n1) 0.65/1.00; a21oi(A, B, n1 -> X) as a21oi_1 |
| xnor2_1 | A B -> Y | Y = !(A ^ B) | nand(A,B->n1) 0.65; o21ai(A, B, n1 -> Y) as o21ai_1 |

## Clock buffers, constants, decoupling
| cell | pins | function | topology |
|---|---|---|---|
| clkbuf_1 | A -> X | X = A, balanced rise and fall | two stages, each one nfet 0.65 and two hvt pfet fingers 1.255 (an hvt pfet carries about 0.4x the nfet current per um: 2.51 um against 0.65 um gives equal edges, 49.7/52.2 ps rise/fall into 10 fF on the schematic; the 0.65/1.00 inverter gives 94/52 ps) |
| clkbuf_4 | A -> X | X = A, drive 4, balanced | the clkbuf_1 stage x2 then x4 |
| tie_1 | -> HI, LO | HI = 1, LO = 0 | diode-connected nfet 0.42 holds lo_g near VGND; pfet 0.65 (gate lo_g) pulls HI up; nfet 0.65 (gate HI) pulls LO down: no gate on a rail |
| decap_7 | (supplies only) | MOS capacitance between VPWR and VGND | the tie's lo_g/hi_g pair; n capacitor: two 0.96 nfets VGND-[hi_g]-cn-[hi_g]-VGND; p capacitor: two 1.255 pfets VPWR-[lo_g]-cp-[lo_g]-VPWR. The spacers are the fill; the decap is the fill with devices |

## Sequential cells
| cell | pins | function | topology |
|---|---|---|---|
| dff_1 | D CLK -> Q | Q = D at the rising edge of CLK (the kit's dfxtp function) | inv(CLK->ckb), inv(ckb->ck); inv(D->db); master TG(db->m; n ckb, p ck), inv(m->mb), clocked keeper mb->m (n ck, p ckb); slave TG(mb->s; n ck, p ckb), inv(s->sb), clocked keeper sb->s (n ckb, p ck); inv(sb->Q). Every device 0.65/1.00 |
| dfrtp_1 | D CLK RESET_B -> Q | Q = D at the rising edge of CLK while RESET_B = 1; Q = 0 at once while RESET_B = 0, whatever CLK (the kit's dfrtp function) | dff_1 with two gates changed: master keeper a clocked NAND(mb, RESET_B) -> m (n: m-[ck]-[mb]-[RESET_B]-VGND; p: m-[ckb]-fp0-(mb \|\| RESET_B)-VPWR), so that a reset with CLK high writes m = 1; slave forward gate NAND(s, RESET_B) -> sb (n: sb-[s]-[RESET_B]-VGND), so that sb = 1, Q = 0 at once; slave keeper sb->s with its pull-up s-[sb]-[ck]-VPWR (the clock pfet next to VPWR: the dense row routes it). No reset inverter. 28 devices, every one 0.65/1.00 |
| dfstp_1 | D CLK SET_B -> Q | Q = D at the rising edge of CLK while SET_B = 1; Q = 1 at once while SET_B = 0, whatever CLK (the kit's dfstp function) | dff_1 with two gates changed: master forward gate NAND(m, SET_B) -> mb (n: mb-[m]-[SET_B]-VGND), so that mb = 1 whatever the clock; master keeper mb->m with its pull-up m-[mb]-[ckb]-VPWR; slave keeper a clocked NAND(sb, SET_B) -> s (n: s-[SET_B]-[sb]-[ckb]-VGND; p: two branches s-[ck]-[sb]-VPWR and s-[ck]-[SET_B]-VPWR, a clock pfet each), so that a set with CLK low writes s = 1. No set inverter. 29 devices, every one 0.65/1.00 |

gcd's registers reset synchronously (`if (reset) out <= reset_value` under `posedge clk`),
so no reset form is needed: Yosys maps the reset into the logic in front of dff_1.

## The register file's leaves (issue 19)
The array of `rotlay_dprf<W>` is 8 words x W bits in the 4.08 um bit rows: write on the
rising edge of CLK when WE, read combinationally onto the tri-state result bus Y.

| cell | pins | function | topology |
|---|---|---|---|
| lat_1 | D G G_B -> Q_N | transparent while G = 1 (G_B = !G): Q_N = !D; holds while G = 0 | TG(D->m; n G, p G_B), inv(m->Q_N), clocked keeper Q_N->m (n G_B, p G); 0.65/1.00 |
| einvd_1 | A E E_B -> Z | Z = E ? !A : 'z (E_B = !E) | n: Z-[E]-sn-[A]-VGND 0.65; p: Z-[E_B]-sp-[A]-VPWR 1.00 |
| wckdrv_1 | CLK WE -> WCK, WCK_B | WE latched while CLK = 0; WCK = CLK & WE(latched), WCK_B = !WCK | inv(CLK->ckb); enable latch TG(WE->e; n ckb, p CLK), inv(e->eb), clocked keeper eb->e; WCK_B = nand(CLK, e) (n 0.96, p 1.00); WCK = inv(WCK_B) x2 fingers |

**Storage element: a latch, not a flip-flop.** Each bit of the array is a lat_1 (8
devices, 3.68 um), not a dff_1 (24 devices, 10.12 um): 64 bits of an 8-word file are
64 x 3.68 = 236 um of bit row against 64 x 10.12 = 648 um, and the flip-flop would still
need a write-enable multiplexer per bit (another 12 devices) to hold the words not written.
Edge-triggered writes come from the column and the word instead of the bit:
* per bit column one master latch (a lat_1 with G = !CLK, G_B = CLK from a seldrv_1,
  transparent while CLK = 0) holds WD from the rising edge of CLK through the high
  phase, and drives the column's write line (through an inverter, which also restores the
  polarity: the bit stores what the column carries, Q_N = !stored);
* per word one wckdrv_1 makes the word's gate pair: WCK = CLK & (WE & word hit), latched
  while CLK = 0 so that WE and WA only need setup/hold at the rising edge; the word's
  lat_1 bits are transparent during that high phase and take the master's held value;
* the pair (master transparent low, word transparent high) is a master-slave flip-flop
  spread over the array: the word holds WD of the rising edge, as issue 19 asks.
The gate rails (G, G_B) and the read selects (E, E_B) run on vertical met2 through the bits
of a word, as the datapath's selects do, so no bit needs its own gate or enable inverter;
the read port einvd_1 takes the bit's Q_N and drives the bus with !Q_N = the stored value.
The read selects come from seldrv_1 per word (decoder output to X, X_B). The decoders of WA
and RA are ordinary row cells (nand3_1, nor3_1, and2_1, inv_1). lat_1 and einvd_1 take
dual rails (G_B = !G, E_B = !E) like the datapath's muxes: they are `dont_use` in the
Liberty, for netlists that drive both rails from one seldrv_1 or wckdrv_1 (block/ checks
this); einvd_1's model follows its two stacks, so with the rails equal only one stack drives
(as in the circuit), and a read select changing one rail before the other puts no value on
the bus that no driver drives. rotlay_blk (block/) uses the four leaves as a two-word file.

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
| nand3_1 | n stack 0.65 each (the strip), p 1.00 |
| nor3_1 | n 0.65, p stack 1.00 each (the strip) |
| a21oi_1, a31oi_1, o21ai_1 | every device drives the output: n 0.65, p 1.00 (the strips) |
| and2_1, or2_1, tie_1 | as rotlay_sc |
| xor2_1 | NOR pfets 0.42 (the p strip breaks after them), its nfets 0.65 (0.42 would cost a width step and a site); A21OI n 0.65, p 1.00 |
| xnor2_1 | NAND nfets 0.42 (the n strip breaks after them), its pfets 1.00 (as the O21AI's: a narrower one costs a width step and a site); O21AI n 0.65, p 1.00 |
| clkbuf_1, clkbuf_4 | first stage n 0.42 against p 0.65 fingers; output stage n 0.65 against p 1.00 fingers (the p strip; 2.00/0.65 per stage instead of 2.51/0.65) |
| decap_7 | n capacitor 0.65; p capacitor and the tie pfet 0.42 (the split hi_g/lo_g columns need the upper gate row, which takes p strips up to 0.465) |
| dff_1 | every device 0.42 but the output inverter (0.65 / 1.00): the split clock columns need the upper gate row |
| dfrtp_1, dfstp_1 | as dff_1: every device 0.42 but the output inverter (0.65 / 1.00) and dfrtp_1's input nfet (0.65: at 0.42 internal met1 on both neighbouring tracks left D no clean via1 on a met2 track, and OpenROAD left met1 spacing violations at D in tests/cases/areset_ctr); each its own order (`rotlay_sd:order`, with as few breaks as the solver's): the solver's does not route in the dense row (dfrtp_1) or only at 16.56 um (dfstp_1); 12.88 / 12.88 um (rotlay_sc 11.50 / 11.04 um; the kit's hd dfrtp_1 / dfstp_1 9.20 / 9.66 um) |
| lat_1 | transmission gate and keeper 0.42 (split G/G_B columns); inverter m -> Q_N 0.65 / 1.00 |
| wckdrv_1 | clock inverter, enable latch and keeper 0.42 (split CLK/ckb columns); NAND nfets 0.65 (the strip), pfets 1.00; WCK inverter as rotlay_sc |
| seldrv_2 | as rotlay_sc (as seldrv_1) |
| einvd_1 | as rotlay_sc (0.65 / 1.00); E and E_B on a column each (`rotlay_sc:pair E E_B` only: stacked in one split column their pads leave no via landing for both pins) |
| einvn_2 | TE inverter 0.42; enable pfets 0.42 (split TE/TE_B columns); A pfets 1.00, n stacks 0.65 |
| mux4i_2 | every transmission gate 0.42 / 0.42, each one split column (`rotlay_sd:pair`, `rotlay_sd:order`: the crossing A and m nets of rotlay_sc's order do not route in the dense row); output inverter 0.65 / 1.00 x2 |
| tap, endcap, spacers | no devices |
