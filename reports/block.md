# rotlay_blk: the rotlay_sc block (generated)

Written by `block/run` (`make -C block`); do not edit. Every number below is read from the
run's output files in `build/block`.

| run | |
|---|---|
| date (UTC) | 2026-12-17T23:00:17Z |
| git HEAD | 038fdf4 (plus the working tree) |
| cell LEF | `lib/rotlay_sc.lef` (sha1 baf8f9920641) |
| jobs / cores visible / CPU affinity | 1 / 3 / 5-7 |
| total wall time | 170.3 s |

## Steps

| result | step | wall time | detail |
|---|---|---|---|
| PASS | cells | 0.3 s |  |
| PASS | liberty | 0.2 s | tt, ss, ff read by OpenSTA: 46 cells, every LEF macro present, dont_use exactly on rotlay_sc__einvd_1 rotlay_sc__lat_1 rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2 |
| PASS | synth | 0.6 s | mapper abc -liberty, 198 instances: a21oi_1 x1, a31oi_1 x1, and2_1 x2, buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, clkbuf_1 x2, clkbuf_4 x1, decap_7 x1, dff_1 x6, dfrtp_1 x4, dfstp_1 x4, ebufn_1 x8, einvd_1 x16, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x13, inv_2 x1, inv_4 x1, lat_1 x24, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nand3_1 x3, nor2_1 x4, nor3_1 x2, o21ai_1 x1, or2_1 x1, seldrv_1 x7, seldrv_2 x1, tie_1 x2, wckdrv_1 x2, xnor2_1 x2, xor2_1 x5 |
| PASS | sim-synth | 0.4 s | PASS tb_blk: 3000 cycles (824 with the bus held by the keeper, 1515 words written, 563 read back, RQ reset 356 times, 356 held across a rising edge) |
| PASS | pnr | 121.8 s | route DRC 0, unrouted nets 0, wire 6428.3 um |
| PASS | sim-routed | 0.3 s | PASS tb_blk: 3000 cycles (824 with the bus held by the keeper, 1515 words written, 563 read back, RQ reset 356 times, 356 held across a rising edge) |
| PASS | merge | 3.2 s | merge_gds: build/block/rotlay_blk.gds: 46 cell types, 2838 instances |
| PASS | magic | 6.6 s | drc(full): 0 error boxes |
| PASS | klayout-drc | 9.3 s | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| PASS | lvs | 23.2 s | PASS lvs: circuits match uniquely; 217 cell instances, 248 nets, 77 ports (with VPWR, VGND); 44 circuit pairs compared |
| PASS | sta | 0.5 s | tt max slack 0.515 ns (arrival 2.519); tt min slack 0.098 ns (arrival 0.488); ss max slack 0.000 ns (arrival 3.852); ss min slack 0.141 ns (arrival 0.837); ff min slack 0.050 ns (arrival 0.439); max_slew_violations 0; max_cap_violations 0; unannotated signal drivers 0 |
| PASS | coverage | 0.1 s | PASS coverage: 46 of 46 library cells used, 945 instances; 76 dual-rail pairs each from one seldrv/wckdrv |
| PASS | render | 3.1 s |  |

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

Liberty (OpenSTA, `block/scripts/lib_check.tcl`): tt, ss, ff read by OpenSTA: 46 cells, every LEF macro present, dont_use exactly on rotlay_sc__einvd_1 rotlay_sc__lat_1 rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2.

Synthesis: mapper abc -liberty, 198 instances: a21oi_1 x1, a31oi_1 x1, and2_1 x2, buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, clkbuf_1 x2, clkbuf_4 x1, decap_7 x1, dff_1 x6, dfrtp_1 x4, dfstp_1 x4, ebufn_1 x8, einvd_1 x16, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x13, inv_2 x1, inv_4 x1, lat_1 x24, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nand3_1 x3, nor2_1 x4, nor3_1 x2, o21ai_1 x1, or2_1 x1, seldrv_1 x7, seldrv_2 x1, tie_1 x2, wckdrv_1 x2, xnor2_1 x2, xor2_1 x5.

Function (Icarus, cell models `cells/*/*.v`, random vectors against the specification):

* synthesised netlist: PASS tb_blk: 3000 cycles (824 with the bus held by the keeper, 1515 words written, 563 read back, RQ reset 356 times, 356 held across a rising edge)
* routed netlist: PASS tb_blk: 3000 cycles (824 with the bus held by the keeper, 1515 words written, 563 read back, RQ reset 356 times, 356 held across a rising edge)

## Cells

| cell | class | instances |
|---|---|---|
| rotlay_sc__a21oi_1 | CORE | 1 |
| rotlay_sc__a31oi_1 | CORE | 1 |
| rotlay_sc__and2_1 | CORE | 2 |
| rotlay_sc__buf_1 | CORE | 20 |
| rotlay_sc__buf_2 | CORE | 8 |
| rotlay_sc__buf_4 | CORE | 1 |
| rotlay_sc__bushold_1 | CORE | 8 |
| rotlay_sc__clkbuf_1 | CORE | 2 |
| rotlay_sc__clkbuf_4 | CORE | 1 |
| rotlay_sc__decap_7 | CORE | 1 |
| rotlay_sc__dff_1 | CORE | 6 |
| rotlay_sc__dfrtp_1 | CORE | 4 |
| rotlay_sc__dfstp_1 | CORE | 4 |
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
| rotlay_sc__spacer_1 | CORE SPACER | 67 |
| rotlay_sc__spacer_2 | CORE SPACER | 101 |
| rotlay_sc__spacer_4 | CORE SPACER | 444 |
| rotlay_sc__tap_1 | CORE WELLTAP | 72 |
| rotlay_sc__tie_1 | CORE | 2 |
| rotlay_sc__wckdrv_1 | CORE | 2 |
| rotlay_sc__xnor2_1 | CORE | 2 |
| rotlay_sc__xor2_1 | CORE | 5 |

PASS coverage: 46 of 46 library cells used, 945 instances; 76 dual-rail pairs each from one seldrv/wckdrv

## Floorplan, utilisation, wires

| quantity | value |
|---|---|
| die (um) | 101.545 x 101.545 |
| core (um) | 92.92 x 89.76 |
| rows of rotlay_site (0.46 x 4.08 um) | 22 |
| core area (um2) | 8340.50 |
| logic cells area (um2) | 4067.03 |
| taps + end caps area (um2) | 435.42 |
| spacers area (um2) | 3838.06 |
| utilisation, logic cells (%) | 48.76 |
| utilisation, with taps and end caps (%) | 53.98 |
| row fill with spacers (%) | 100.00 |
| routed signal wire length (um) | 6428.3 |
| wire length on met1 (um) | 1722.52 |
| wire length on met2 (um) | 3322.92 |
| wire length on met3 (um) | 1224.45 |
| wire length on met4 (um) | 158.44 |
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
| tt | max | 3.204 | 2.196 | RST_N | r.rh[6].rq/SET_B |
| tt | max | 0.515 | 2.519 | S[0] | r.b[7].mst/D |
| tt | min | 1.503 | 2.197 | RST_N | r.rl[2].rq/RESET_B |
| tt | min | 0.098 | 0.488 | WE | r.wck1/WE |
| ss | max | 3.300 | 2.269 | RST_N | r.rh[6].rq/SET_B |
| ss | max | 0.000 | 3.852 | S[0] | r.b[7].mst/D |
| ss | min | 1.244 | 2.270 | RST_N | r.rl[2].rq/RESET_B |
| ss | min | 0.141 | 0.837 | RE_N | r.b[2].mst/D |
| ff | min | 1.645 | 2.175 | RST_N | r.rl[2].rq/RESET_B |
| ff | min | 0.050 | 0.439 | TH[2] | r.b[2].mst/D |

* max slew violations (all corners): 0
* max capacitance violations (all corners): 0
* signal drivers without parasitics: 0

Worst tt path:

```
Startpoint: RST_N (input port clocked by clk)
Endpoint: r.rh[6].rq (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max
Corner: tt

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock clk (rise edge)
                     0.000    0.000   clock network delay (propagated)
                     2.000    2.000 ^ input external delay
   0.048    0.287    0.196    2.196 ^ RST_N (in)
            0.287    0.000    2.196 ^ r.rh[6].rq/SET_B (rotlay_sc__dfstp_1)
                              2.196   data arrival time

                     5.000    5.000   clock clk (rise edge)
                     0.000    5.000   clock source latency
   0.008    0.058    0.035    5.035 ^ CLK (in)
            0.058    0.000    5.035 ^ r.ckr/A (rotlay_sc__clkbuf_1)
   0.016    0.085    0.134    5.169 ^ r.ckr/X (rotlay_sc__clkbuf_1)
            0.085    0.000    5.169 ^ r.cka/A (rotlay_sc__clkbuf_4)
   0.057    0.084    0.160    5.329 ^ r.cka/X (rotlay_sc__clkbuf_4)
            0.084    0.002    5.331 ^ r.rh[6].rq/CLK (rotlay_sc__dfstp_1)
                     0.000    5.331   clock reconvergence pessimism
                     0.069    5.400   library recovery time
                              5.400   data required time
---------------------------------------------------------------------------
                              5.400   data required time
                             -2.196   data arrival time
---------------------------------------------------------------------------
                              3.204   slack (MET)
```

## DRC and LVS of the merged GDS

The routed DEF merged with `build/cells/<cell>.gds` by KLayout (`block/scripts/merge_gds.py`):
merge_gds: build/block/rotlay_blk.gds: 46 cell types, 2838 instances

| check | result |
|---|---|
| Magic `drc(full)`, hierarchical | drc(full): 0 error boxes |
| KLayout, kit deck (feol, beol, offgrid) | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| netgen LVS (Magic extraction vs routed Verilog + hand CDL) | PASS lvs: circuits match uniquely; 217 cell instances, 248 nets, 77 ports (with VPWR, VGND); 44 circuit pairs compared |

OpenROAD sub-steps (s): read 0.2, floorplan 0.0, tapcell 0.0, pdn 0.0, global_place_skip_io 0.1, place_pins 0.0, global_place 0.1, detailed_place 0.0, repair_hold 0.4, global_route 0.1, detailed_route 120.7, fill 0.0, write 0.0, rcx 0.1

## Layout

![rotlay_blk routed (KLayout, flow/klayout/render.py)](block.png)

