# rotlay_blk: the rotlay_sc block (generated)

Written by `block/run` (`make -C block`); do not edit. Every number below is read from the
run's output files in `build/block`.

| run | |
|---|---|
| date (UTC) | 2026-12-16T13:27:29Z |
| git HEAD | 6b7fc45 (plus the working tree) |
| cell LEF | `lib/rotlay_sc.lef` (sha1 d4dc657a2e76) |
| jobs / cores visible / CPU affinity | 2 / 8 / 0-7 |
| total wall time | 109.1 s |

## Steps

| result | step | wall time | detail |
|---|---|---|---|
| PASS | cells | 0.0 s |  |
| PASS | liberty | 0.2 s | tt and ss read by OpenSTA: 24 cells, every LEF macro present, dont_use exactly on rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1 |
| PASS | synth | 0.5 s | mapper abc -liberty, 101 instances: buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, ebufn_1 x8, einvn_1 x4, einvp_1 x4, inv_1 x2, inv_2 x1, inv_4 x1, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x8, mux4s_1 x16, nand2_1 x1, nor2_1 x1, seldrv_1 x5 |
| PASS | sim-synth | 0.3 s | PASS tb_blk: 3000 vectors (764 with the bus held by the keeper) |
| PASS | pnr | 58.6 s | route DRC 0, unrouted nets 0, wire 3501.3 um |
| PASS | sim-routed | 0.5 s | PASS tb_blk: 3000 vectors (764 with the bus held by the keeper) |
| PASS | merge | 4.1 s | merge_gds: build/block/rotlay_blk.gds: 24 cell types, 1617 instances |
| PASS | magic | 7.7 s | drc(full): 0 error boxes |
| PASS | klayout-drc | 17.3 s | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| PASS | lvs | 10.1 s | PASS lvs: circuits match uniquely; 101 cell instances, 136 nets, 55 ports (with VPWR, VGND); 22 circuit pairs compared |
| PASS | sta | 0.6 s | tt max slack 2.748 ns (arrival 2.252); tt min slack 0.377 ns (arrival 0.377); ss max slack 1.569 ns (arrival 3.431); ss min slack 0.544 ns (arrival 0.544); max_slew_violations 0; max_cap_violations 0; unannotated signal drivers 0 |
| PASS | coverage | 1.4 s | PASS coverage: 24 of 24 library cells used, 548 instances; 36 dual-rail select pairs each from one seldrv_1 |
| PASS | render | 7.2 s |  |

## Block

Two read ports of four 8-bit operands drive one tri-state result bus held by bus keepers
(`block/rtl/`). Port P, `rot(A[S], SH)`, is behavioural Verilog synthesised by Yosys onto
rotlay_sc, with the arbiter `pe_n = OE_N | GNT`, `qe_n = OE_N | !GNT` (P drives when GNT=0,
Q when GNT=1, neither when OE_N); port Q, `rot(A[T], TH)`, is hand-written gate level with the
dual-rail muxes and their `seldrv_1` select drivers. `RD = bus`, `SGN_N = !bus[7]`.

Liberty (OpenSTA, `block/scripts/lib_check.tcl`): tt and ss read by OpenSTA: 24 cells, every LEF macro present, dont_use exactly on rotlay_sc__mux2_1 rotlay_sc__mux2i_1 rotlay_sc__mux4_1.

Synthesis: mapper abc -liberty, 101 instances: buf_1 x1, buf_2 x8, buf_4 x1, bushold_1 x8, ebufn_1 x8, einvn_1 x4, einvp_1 x4, inv_1 x2, inv_2 x1, inv_4 x1, mux2_1 x16, mux2i_1 x4, mux2is_1 x4, mux2s_1 x8, mux4_1 x8, mux4s_1 x16, nand2_1 x1, nor2_1 x1, seldrv_1 x5.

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
| rotlay_sc__einvn_1 | CORE | 4 |
| rotlay_sc__einvp_1 | CORE | 4 |
| rotlay_sc__endcap_1 | ENDCAP PRE | 34 |
| rotlay_sc__inv_1 | CORE | 2 |
| rotlay_sc__inv_2 | CORE | 1 |
| rotlay_sc__inv_4 | CORE | 1 |
| rotlay_sc__mux2_1 | CORE | 16 |
| rotlay_sc__mux2i_1 | CORE | 4 |
| rotlay_sc__mux2is_1 | CORE | 4 |
| rotlay_sc__mux2s_1 | CORE | 8 |
| rotlay_sc__mux4_1 | CORE | 8 |
| rotlay_sc__mux4s_1 | CORE | 16 |
| rotlay_sc__nand2_1 | CORE | 1 |
| rotlay_sc__nor2_1 | CORE | 1 |
| rotlay_sc__seldrv_1 | CORE | 5 |
| rotlay_sc__spacer_1 | CORE SPACER | 52 |
| rotlay_sc__spacer_2 | CORE SPACER | 37 |
| rotlay_sc__spacer_4 | CORE SPACER | 277 |
| rotlay_sc__tap_1 | CORE WELLTAP | 47 |

PASS coverage: 24 of 24 library cells used, 548 instances; 36 dual-rail select pairs each from one seldrv_1

## Floorplan, utilisation, wires

| quantity | value |
|---|---|
| die (um) | 79.05 x 79.05 |
| core (um) | 70.38 x 69.36 |
| rows of rotlay_site (0.46 x 4.08 um) | 17 |
| core area (um2) | 4881.56 |
| logic cells area (um2) | 2261.54 |
| taps + end caps area (um2) | 304.04 |
| spacers area (um2) | 2315.97 |
| utilisation, logic cells (%) | 46.33 |
| utilisation, with taps and end caps (%) | 52.56 |
| row fill with spacers (%) | 100.00 |
| routed signal wire length (um) | 3501.3 |
| wire length on met1 (um) | 888.73 |
| wire length on met2 (um) | 1880.54 |
| wire length on met3 (um) | 732.06 |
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
| tt | max | 2.748 | 2.252 | S[0] | RD[7] |
| tt | min | 0.377 | 0.377 | GNT | SGN_N |
| ss | max | 1.569 | 3.431 | S[0] | RD[7] |
| ss | min | 0.544 | 0.544 | GNT | SGN_N |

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
   0.112    0.653    0.449    0.449 ^ S[0] (in)
            0.653    0.000    0.449 ^ _25_/S0 (rotlay_sc__mux4s_1)
   0.022    0.281    0.530    0.979 ^ _25_/Y (rotlay_sc__mux4s_1)
            0.281    0.001    0.980 ^ _37_/A1 (rotlay_sc__mux4s_1)
   0.007    0.121    0.357    1.337 ^ _37_/Y (rotlay_sc__mux4s_1)
            0.121    0.000    1.337 ^ _43_/A1 (rotlay_sc__mux2s_1)
   0.003    0.065    0.169    1.506 ^ _43_/Y (rotlay_sc__mux2s_1)
            0.065    0.000    1.506 ^ _54_/A (rotlay_sc__ebufn_1)
   0.026    0.650    0.556    2.063 ^ _54_/Z (rotlay_sc__ebufn_1)
            0.650    0.000    2.063 ^ q.rd7/A (rotlay_sc__buf_2)
   0.006    0.061    0.189    2.252 ^ q.rd7/X (rotlay_sc__buf_2)
            0.061    0.000    2.252 ^ RD[7] (out)
                              2.252   data arrival time

            0.000    5.000    5.000   clock vclk (rise edge)
                     0.000    5.000   clock network delay (ideal)
                     0.000    5.000   clock reconvergence pessimism
                     0.000    5.000   output external delay
                              5.000   data required time
---------------------------------------------------------------------------
                              5.000   data required time
                             -2.252   data arrival time
---------------------------------------------------------------------------
                              2.748   slack (MET)
```

## DRC and LVS of the merged GDS

The routed DEF merged with `build/cells/<cell>.gds` by KLayout (`block/scripts/merge_gds.py`):
merge_gds: build/block/rotlay_blk.gds: 24 cell types, 1617 instances

| check | result |
|---|---|
| Magic `drc(full)`, hierarchical | drc(full): 0 error boxes |
| KLayout, kit deck (feol, beol, offgrid) | sky130A_mr.drc: 0 items, deck exit 0, 236 rule categories ran |
| netgen LVS (Magic extraction vs routed Verilog + hand CDL) | PASS lvs: circuits match uniquely; 101 cell instances, 136 nets, 55 ports (with VPWR, VGND); 22 circuit pairs compared |

OpenROAD sub-steps (s): read 0.1, floorplan 0.0, tapcell 0.0, pdn 0.0, global_place_skip_io 0.1, place_pins 0.0, global_place 0.1, detailed_place 0.0, global_route 0.2, detailed_route 57.8, fill 0.0, write 0.0, rcx 0.1

## Layout

![rotlay_blk routed (KLayout, flow/klayout/render.py)](block.png)

