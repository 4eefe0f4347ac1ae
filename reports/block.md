# rotlay_blk: the rotlay_sc block (generated)

Written by `block/run` (`make -C block`); do not edit. Every number below is read from the
run's output files in `build/block`.

| run | |
|---|---|
| date (UTC) | 2026-12-16T20:43:57Z |
| git HEAD | c054e9e (plus the working tree) |
| cell LEF | `lib/rotlay_sc.lef` (sha1 380e0c5d56c1) |
| jobs / cores visible / CPU affinity | 1 / 8 / 0-7 |
| total wall time | 300.7 s |

## Steps

| result | step | wall time | detail |
|---|---|---|---|
| PASS | cells | 27.8 s |  |
| PASS | liberty | 0.5 s | tt, ss, ff read by OpenSTA: 27 cells, every LEF macro present, dont_use exactly on rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2 |
| PASS | synth | 1.7 s | mapper abc -liberty, 102 instances: buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, ebufn_1 x8, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x3, inv_2 x1, inv_4 x1, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nor2_1 x1, seldrv_1 x4, seldrv_2 x1 |
| PASS | sim-synth | 0.7 s | PASS tb_blk: 3000 vectors (764 with the bus held by the keeper) |
| PASS | pnr | 166.2 s | route DRC 0, unrouted nets 0, wire 3565.3 um |
| PASS | sim-routed | 0.9 s | PASS tb_blk: 3000 vectors (764 with the bus held by the keeper) |
| PASS | merge | 10.8 s | merge_gds: build/block/rotlay_blk.gds: 27 cell types, 1609 instances |
| PASS | magic | 16.9 s | drc(full): 0 error boxes |
| PASS | klayout-drc | 35.4 s | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| PASS | lvs | 24.0 s | PASS lvs: circuits match uniquely; 102 cell instances, 137 nets, 55 ports (with VPWR, VGND); 25 circuit pairs compared |
| PASS | sta | 1.2 s | tt max slack 2.861 ns (arrival 2.139); tt min slack 0.357 ns (arrival 0.357); ss max slack 1.720 ns (arrival 3.280); ss min slack 0.516 ns (arrival 0.516); ff min slack 0.287 ns (arrival 0.287); max_slew_violations 0; max_cap_violations 0; unannotated signal drivers 0 |
| PASS | coverage | 1.3 s | PASS coverage: 27 of 27 library cells used, 549 instances; 36 dual-rail select pairs each from one seldrv |
| PASS | render | 12.1 s |  |

## Block

Two read ports of four 8-bit operands drive one tri-state result bus held by bus keepers
(`block/rtl/`). Port P, `rot(A[S], SH)`, is behavioural Verilog synthesised by Yosys onto
rotlay_sc, with the arbiter `pe_n = OE_N | GNT`, `qe_n = OE_N | !GNT` (P drives when GNT=0,
Q when GNT=1, neither when OE_N); port Q, `rot(A[T], TH)`, is hand-written gate level with the
dual-rail muxes and their `seldrv` select drivers. `RD = bus`, `SGN_N = !bus[7]`.

Liberty (OpenSTA, `block/scripts/lib_check.tcl`): tt, ss, ff read by OpenSTA: 27 cells, every LEF macro present, dont_use exactly on rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 rotlay_sc__mux4i_2.

Synthesis: mapper abc -liberty, 102 instances: buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, ebufn_1 x8, einvn_1 x3, einvn_2 x1, einvp_1 x4, inv_1 x3, inv_2 x1, inv_4 x1, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x7, mux4i_2 x1, mux4s_1 x16, nand2_1 x1, nor2_1 x1, seldrv_1 x4, seldrv_2 x1.

Function (Icarus, cell models `cells/*/*.v`, random vectors against the specification):

* synthesised netlist: PASS tb_blk: 3000 vectors (764 with the bus held by the keeper)
* routed netlist: PASS tb_blk: 3000 vectors (764 with the bus held by the keeper)

## Cells

| cell | class | instances |
|---|---|---|
| rotlay_sc__buf_1 | CORE | 1 |
| rotlay_sc__buf_2 | CORE | 8 |
| rotlay_sc__buf_4 | CORE | 1 |
| rotlay_sc__bushold_1 | CORE | 8 |
| rotlay_sc__ebufn_1 | CORE | 8 |
| rotlay_sc__einvn_1 | CORE | 3 |
| rotlay_sc__einvn_2 | CORE | 1 |
| rotlay_sc__einvp_1 | CORE | 4 |
| rotlay_sc__endcap_1 | ENDCAP PRE | 34 |
| rotlay_sc__inv_1 | CORE | 3 |
| rotlay_sc__inv_2 | CORE | 1 |
| rotlay_sc__inv_4 | CORE | 1 |
| rotlay_sc__mux2_1 | CORE | 16 |
| rotlay_sc__mux2i_1 | CORE | 4 |
| rotlay_sc__mux2is_1 | CORE | 4 |
| rotlay_sc__mux2s_1 | CORE | 8 |
| rotlay_sc__mux4_1 | CORE | 7 |
| rotlay_sc__mux4i_2 | CORE | 1 |
| rotlay_sc__mux4s_1 | CORE | 16 |
| rotlay_sc__nand2_1 | CORE | 1 |
| rotlay_sc__nor2_1 | CORE | 1 |
| rotlay_sc__seldrv_1 | CORE | 4 |
| rotlay_sc__seldrv_2 | CORE | 1 |
| rotlay_sc__spacer_1 | CORE SPACER | 40 |
| rotlay_sc__spacer_2 | CORE SPACER | 47 |
| rotlay_sc__spacer_4 | CORE SPACER | 279 |
| rotlay_sc__tap_1 | CORE WELLTAP | 47 |

PASS coverage: 27 of 27 library cells used, 549 instances; 36 dual-rail select pairs each from one seldrv

## Floorplan, utilisation, wires

| quantity | value |
|---|---|
| die (um) | 79.08 x 79.08 |
| core (um) | 70.84 x 69.36 |
| rows of rotlay_site (0.46 x 4.08 um) | 17 |
| core area (um2) | 4913.46 |
| logic cells area (um2) | 2263.42 |
| taps + end caps area (um2) | 304.04 |
| spacers area (um2) | 2346.00 |
| utilisation, logic cells (%) | 46.07 |
| utilisation, with taps and end caps (%) | 52.25 |
| row fill with spacers (%) | 100.00 |
| routed signal wire length (um) | 3565.3 |
| wire length on met1 (um) | 892.10 |
| wire length on met2 (um) | 2013.22 |
| wire length on met3 (um) | 659.99 |
| detailed-route DRC violations (TritonRoute) | 0 |
| unrouted signal nets | 0 |

Power: our met1 rails are the followpins (0.48 um); met4 vertical and met5 horizontal straps
(1.6 um, pitch 27.14 / 27.2 um, as sky130hd) with met1-met4 and met4-met5 vias; the power pins
are on met5.

## Timing (OpenSTA, routed netlist, OpenRCX parasitics)

Constraints `block/rotlay_blk.sdc`: virtual clock 5 ns, inputs at 0 ns driven by `buf_2`, outputs
required at 5 ns with 5 fF load. Min rows: the earliest arrival (hold against 0 ns).

| corner | check | worst slack (ns) | arrival (ns) | from | to |
|---|---|---|---|---|---|
| tt | max | 2.861 | 2.139 | S[0] | RD[7] |
| tt | min | 0.357 | 0.357 | GNT | SGN_N |
| ss | max | 1.720 | 3.280 | S[0] | RD[7] |
| ss | min | 0.516 | 0.516 | GNT | SGN_N |
| ff | min | 0.287 | 0.287 | GNT | SGN_N |

* max slew violations (all corners): 0
* max capacitance violations (all corners): 0
* signal drivers without parasitics: 0

Worst tt path:

```
Startpoint: S[0] (input port clocked by vclk)
Endpoint: RD[7] (output port clocked by vclk)
Path Group: vclk
Path Type: max
Corner: tt

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
            0.000    0.000    0.000   clock vclk (rise edge)
                     0.000    0.000   clock network delay (ideal)
                     0.000    0.000 ^ input external delay
   0.098    0.574    0.396    0.396 ^ S[0] (in)
            0.574    0.000    0.396 ^ _23_/S0 (rotlay_sc__mux4s_1)
   0.022    0.280    0.509    0.906 ^ _23_/Y (rotlay_sc__mux4s_1)
            0.280    0.001    0.906 ^ _37_/A0 (rotlay_sc__mux4s_1)
   0.010    0.142    0.375    1.281 ^ _37_/Y (rotlay_sc__mux4s_1)
            0.142    0.000    1.282 ^ _43_/A1 (rotlay_sc__mux2s_1)
   0.004    0.070    0.181    1.462 ^ _43_/Y (rotlay_sc__mux2s_1)
            0.070    0.000    1.462 ^ _54_/A (rotlay_sc__ebufn_1)
   0.022    0.529    0.487    1.949 ^ _54_/Z (rotlay_sc__ebufn_1)
            0.529    0.000    1.950 ^ q.rd7/A (rotlay_sc__buf_2)
   0.007    0.061    0.189    2.139 ^ q.rd7/X (rotlay_sc__buf_2)
            0.061    0.000    2.139 ^ RD[7] (out)
                              2.139   data arrival time

            0.000    5.000    5.000   clock vclk (rise edge)
                     0.000    5.000   clock network delay (ideal)
                     0.000    5.000   clock reconvergence pessimism
                     0.000    5.000   output external delay
                              5.000   data required time
---------------------------------------------------------------------------
                              5.000   data required time
                             -2.139   data arrival time
---------------------------------------------------------------------------
                              2.861   slack (MET)
```

## DRC and LVS of the merged GDS

The routed DEF merged with `build/cells/<cell>.gds` by KLayout (`block/scripts/merge_gds.py`):
merge_gds: build/block/rotlay_blk.gds: 27 cell types, 1609 instances

| check | result |
|---|---|
| Magic `drc(full)`, hierarchical | drc(full): 0 error boxes |
| KLayout, kit deck (feol, beol, offgrid) | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| netgen LVS (Magic extraction vs routed Verilog + hand CDL) | PASS lvs: circuits match uniquely; 102 cell instances, 137 nets, 55 ports (with VPWR, VGND); 25 circuit pairs compared |

OpenROAD sub-steps (s): read 0.2, floorplan 0.0, tapcell 0.0, pdn 0.0, global_place_skip_io 1.0, place_pins 0.0, global_place 0.2, detailed_place 0.0, global_route 0.5, detailed_route 162.9, fill 0.1, write 0.1, rcx 0.2

## Layout

![rotlay_blk routed (KLayout, flow/klayout/render.py)](block.png)

