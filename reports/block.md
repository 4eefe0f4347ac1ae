# rotlay_blk: the rotlay_sc block (generated)

Written by `block/run` (`make -C block`); do not edit. Every number below is read from the
run's output files in `build/block`.

| run | |
|---|---|
| date (UTC) | 2026-12-17T12:32:31Z |
| git HEAD | 52c93e2 (plus the working tree) |
| cell LEF | `lib/rotlay_sc.lef` (sha1 326e662896b0) |
| jobs / cores visible / CPU affinity | 1 / 1 / 0 |
| total wall time | 135.9 s |

## Steps

| result | step | wall time | detail |
|---|---|---|---|
| PASS | cells | 0.2 s |  |
| PASS | liberty | 0.3 s | tt, ss, ff read by OpenSTA: 44 cells, every LEF macro present, dont_use exactly on rotlay_sc__einvd_1 rotlay_sc__lat_1 rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2 |
| PASS | synth | 0.8 s | mapper abc -liberty, 198 instances: a21oi_1 x1, a31oi_1 x1, and2_1 x2, buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, clkbuf_1 x2, clkbuf_4 x1, decap_7 x1, dff_1 x14, ebufn_1 x8, einvd_1 x16, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x13, inv_2 x1, inv_4 x1, lat_1 x24, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nand3_1 x3, nor2_1 x4, nor3_1 x2, o21ai_1 x1, or2_1 x1, seldrv_1 x7, seldrv_2 x1, tie_1 x2, wckdrv_1 x2, xnor2_1 x2, xor2_1 x5 |
| PASS | sim-synth | 0.4 s | PASS tb_blk: 3000 cycles (758 with the bus held by the keeper, 1511 words written, 528 read back) |
| PASS | pnr | 70.6 s | route DRC 0, unrouted nets 0, wire 6491.6 um |
| PASS | sim-routed | 0.5 s | PASS tb_blk: 3000 cycles (758 with the bus held by the keeper, 1511 words written, 528 read back) |
| PASS | merge | 4.6 s | merge_gds: build/block/rotlay_blk.gds: 44 cell types, 2827 instances |
| PASS | magic | 10.3 s | drc(full): 0 error boxes |
| PASS | klayout-drc | 16.9 s | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| PASS | lvs | 24.9 s | PASS lvs: circuits match uniquely; 216 cell instances, 246 nets, 76 ports (with VPWR, VGND); 42 circuit pairs compared |
| PASS | sta | 0.5 s | tt max slack 0.539 ns (arrival 2.504); tt min slack 0.099 ns (arrival 0.568); ss max slack 0.000 ns (arrival 3.824); ss min slack 0.148 ns (arrival 0.847); ff min slack 0.047 ns (arrival 0.437); max_slew_violations 0; max_cap_violations 0; unannotated signal drivers 0 |
| PASS | coverage | 0.1 s | PASS coverage: 44 of 44 library cells used, 947 instances; 76 dual-rail pairs each from one seldrv/wckdrv |
| PASS | render | 5.2 s |  |

## Block

Three ports drive one tri-state result bus held by bus keepers (`block/rtl/`). Port P,
`rot(A[S], SH)`, is behavioural Verilog synthesised by Yosys onto rotlay_sc with the arbiter
and decoders (the read port wins; P drives when GNT=0, Q when GNT=1, neither when OE_N) and
the constant `ID` (tie cells); port Q, `rot(A[T], TH)`, is hand-written gate level with the
dual-rail muxes and their `seldrv` select drivers; port R is a two-word register file of
the register-file leaves (`lat_1` bits and master latches, `wckdrv_1` word clocks, `einvd_1`
read ports), written from the bus at a rising edge of CLK. `RD = bus`, `SGN_N = !bus[7]`; the
registers `RQ` (the bus) and `FQ` (its flags, from the synthesis gates) are `dff_1`, clocked
through `clkbuf_1`/`clkbuf_4`.

Liberty (OpenSTA, `block/scripts/lib_check.tcl`): tt, ss, ff read by OpenSTA: 44 cells, every LEF macro present, dont_use exactly on rotlay_sc__einvd_1 rotlay_sc__lat_1 rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2.

Synthesis: mapper abc -liberty, 198 instances: a21oi_1 x1, a31oi_1 x1, and2_1 x2, buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, clkbuf_1 x2, clkbuf_4 x1, decap_7 x1, dff_1 x14, ebufn_1 x8, einvd_1 x16, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x13, inv_2 x1, inv_4 x1, lat_1 x24, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nand3_1 x3, nor2_1 x4, nor3_1 x2, o21ai_1 x1, or2_1 x1, seldrv_1 x7, seldrv_2 x1, tie_1 x2, wckdrv_1 x2, xnor2_1 x2, xor2_1 x5.

Function (Icarus, cell models `cells/*/*.v`, random vectors against the specification):

* synthesised netlist: PASS tb_blk: 3000 cycles (758 with the bus held by the keeper, 1511 words written, 528 read back)
* routed netlist: PASS tb_blk: 3000 cycles (758 with the bus held by the keeper, 1511 words written, 528 read back)

## Cells

| cell | class | instances |
|---|---|---|
| rotlay_sc__a21oi_1 | CORE | 1 |
| rotlay_sc__a31oi_1 | CORE | 1 |
| rotlay_sc__and2_1 | CORE | 2 |
| rotlay_sc__buf_1 | CORE | 19 |
| rotlay_sc__buf_2 | CORE | 8 |
| rotlay_sc__buf_4 | CORE | 1 |
| rotlay_sc__bushold_1 | CORE | 8 |
| rotlay_sc__clkbuf_1 | CORE | 2 |
| rotlay_sc__clkbuf_4 | CORE | 1 |
| rotlay_sc__decap_7 | CORE | 1 |
| rotlay_sc__dff_1 | CORE | 14 |
| rotlay_sc__ebufn_1 | CORE | 8 |
| rotlay_sc__einvd_1 | CORE | 16 |
| rotlay_sc__einvn_1 | CORE | 3 |
| rotlay_sc__einvn_2 | CORE | 1 |
| rotlay_sc__einvp_1 | CORE | 4 |
| rotlay_sc__endcap_1 | ENDCAP PRE | 44 |
| rotlay_sc__inv_1 | CORE | 13 |
| rotlay_sc__inv_2 | CORE | 1 |
| rotlay_sc__inv_4 | CORE | 1 |
| rotlay_sc__lat_1 | CORE | 24 |
| rotlay_sc__mux2_1 | CORE | 16 |
| rotlay_sc__mux2i_1 | CORE | 4 |
| rotlay_sc__mux2is_1 | CORE | 4 |
| rotlay_sc__mux2s_1 | CORE | 8 |
| rotlay_sc__mux4_1 | CORE | 7 |
| rotlay_sc__mux4i_2 | CORE | 1 |
| rotlay_sc__mux4s_1 | CORE | 16 |
| rotlay_sc__nand2_1 | CORE | 1 |
| rotlay_sc__nand3_1 | CORE | 3 |
| rotlay_sc__nor2_1 | CORE | 4 |
| rotlay_sc__nor3_1 | CORE | 2 |
| rotlay_sc__o21ai_1 | CORE | 1 |
| rotlay_sc__or2_1 | CORE | 1 |
| rotlay_sc__seldrv_1 | CORE | 7 |
| rotlay_sc__seldrv_2 | CORE | 1 |
| rotlay_sc__spacer_1 | CORE SPACER | 85 |
| rotlay_sc__spacer_2 | CORE SPACER | 79 |
| rotlay_sc__spacer_4 | CORE SPACER | 451 |
| rotlay_sc__tap_1 | CORE WELLTAP | 72 |
| rotlay_sc__tie_1 | CORE | 2 |
| rotlay_sc__wckdrv_1 | CORE | 2 |
| rotlay_sc__xnor2_1 | CORE | 2 |
| rotlay_sc__xor2_1 | CORE | 5 |

PASS coverage: 44 of 44 library cells used, 947 instances; 76 dual-rail pairs each from one seldrv/wckdrv

## Floorplan, utilisation, wires

| quantity | value |
|---|---|
| die (um) | 101.095 x 101.095 |
| core (um) | 92.46 x 89.76 |
| rows of rotlay_site (0.46 x 4.08 um) | 22 |
| core area (um2) | 8299.21 |
| logic cells area (um2) | 4021.98 |
| taps + end caps area (um2) | 435.42 |
| spacers area (um2) | 3841.81 |
| utilisation, logic cells (%) | 48.46 |
| utilisation, with taps and end caps (%) | 53.71 |
| row fill with spacers (%) | 100.00 |
| routed signal wire length (um) | 6491.6 |
| wire length on met1 (um) | 1865.85 |
| wire length on met2 (um) | 3376.62 |
| wire length on met3 (um) | 1128.05 |
| wire length on met4 (um) | 121.04 |
| detailed-route DRC violations (TritonRoute) | 0 |
| unrouted signal nets | 0 |

Power: our met1 rails are the followpins (0.48 um); met4 vertical and met5 horizontal straps
(1.6 um, pitch 27.14 / 27.2 um, as sky130hd) with met1-met4 and met4-met5 vias; the power pins
are on met5.

## Timing (OpenSTA, routed netlist, OpenRCX parasitics)

Constraints `block/rotlay_blk.sdc`: clock `clk` on CLK, period 5.0 ns, propagated through its buffers;
inputs 0.0 ns after the clock edge (driven by `buf_2`), outputs required 0.0 ns before the next one
(5 fF load). Max rows: setup; min rows: hold (the earliest arrival against the capturing edge).

| corner | check | worst slack (ns) | arrival (ns) | from | to |
|---|---|---|---|---|---|
| tt | max | 0.539 | 2.504 | S[0] | r.b[7].mst/D |
| tt | min | 0.099 | 0.568 | RE_N | r.b[3].mst/D |
| ss | max | 0.000 | 3.824 | S[0] | r.b[7].mst/D |
| ss | min | 0.148 | 0.847 | RE_N | r.b[2].mst/D |
| ff | min | 0.047 | 0.437 | TH[2] | r.b[2].mst/D |

* max slew violations (all corners): 0
* max capacitance violations (all corners): 0
* signal drivers without parasitics: 0

Worst tt path:

```
Startpoint: S[0] (input port clocked by clk)
Endpoint: r.b[7].mst (positive level-sensitive latch clocked by clk')
Path Group: clk
Path Type: max
Corner: tt

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock clk (rise edge)
                     0.000    0.000   clock network delay (propagated)
                     0.000    0.000 ^ input external delay
   0.097    0.565    0.391    0.391 ^ S[0] (in)
            0.565    0.000    0.391 ^ _33_/S0 (rotlay_sc__mux4s_1)
   0.024    0.303    0.523    0.914 ^ _33_/Y (rotlay_sc__mux4s_1)
            0.303    0.002    0.916 ^ _44_/A2 (rotlay_sc__mux4s_1)
   0.007    0.119    0.342    1.258 ^ _44_/Y (rotlay_sc__mux4s_1)
            0.119    0.000    1.258 ^ _50_/A1 (rotlay_sc__mux2s_1)
   0.003    0.065    0.170    1.428 ^ _50_/Y (rotlay_sc__mux2s_1)
            0.065    0.000    1.428 ^ _66_/A (rotlay_sc__ebufn_1)
   0.038    0.890    0.746    2.174 ^ _66_/Z (rotlay_sc__ebufn_1)
            0.890    0.003    2.177 ^ q.rd7/A (rotlay_sc__buf_2)
   0.035    0.218    0.327    2.504 ^ q.rd7/X (rotlay_sc__buf_2)
            0.218    0.000    2.504 ^ r.b[7].mst/D (rotlay_sc__lat_1)
                              2.504   data arrival time

                     2.500    2.500   clock clk' (rise edge)
                     0.000    2.500   clock source latency
   0.007    0.035    0.023    2.523 v CLK (in)
            0.035    0.000    2.523 v r.ckr/A (rotlay_sc__clkbuf_1)
   0.016    0.086    0.134    2.657 v r.ckr/X (rotlay_sc__clkbuf_1)
            0.086    0.000    2.657 v r.ckb/A (rotlay_sc__clkbuf_1)
   0.030    0.147    0.202    2.860 v r.ckb/X (rotlay_sc__clkbuf_1)
            0.147    0.000    2.860 v r.dckm/A (rotlay_sc__seldrv_1)
   0.025    0.156    0.183    3.043 ^ r.dckm/X_B (rotlay_sc__seldrv_1)
            0.156    0.000    3.043 ^ r.b[7].mst/G (rotlay_sc__lat_1)
                     0.000    3.043   clock reconvergence pessimism
                     0.000    3.043   time borrowed from endpoint
                              3.043   data required time
---------------------------------------------------------------------------
                              3.043   data required time
                             -2.504   data arrival time
---------------------------------------------------------------------------
                              0.539   slack (MET)

Time Borrowing Information
---------------------------------------------
clk' nominal pulse width                2.500
clock latency difference               -0.087
library setup time                     -0.173
---------------------------------------------
max time borrow                         2.240
actual time borrow                      0.000
---------------------------------------------
```

## DRC and LVS of the merged GDS

The routed DEF merged with `build/cells/<cell>.gds` by KLayout (`block/scripts/merge_gds.py`):
merge_gds: build/block/rotlay_blk.gds: 44 cell types, 2827 instances

| check | result |
|---|---|
| Magic `drc(full)`, hierarchical | drc(full): 0 error boxes |
| KLayout, kit deck (feol, beol, offgrid) | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| netgen LVS (Magic extraction vs routed Verilog + hand CDL) | PASS lvs: circuits match uniquely; 216 cell instances, 246 nets, 76 ports (with VPWR, VGND); 42 circuit pairs compared |

OpenROAD sub-steps (s): read 0.2, floorplan 0.0, tapcell 0.0, pdn 0.0, global_place_skip_io 0.1, place_pins 0.0, global_place 0.1, detailed_place 0.0, repair_hold 0.4, global_route 0.2, detailed_route 68.9, fill 0.1, write 0.1, rcx 0.1

## Layout

![rotlay_blk routed (KLayout, flow/klayout/render.py)](block.png)

