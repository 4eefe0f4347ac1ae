# block/: rotlay_blk, a routed block that uses every rotlay_sc row cell

`make -C block` (or `block/run --jobs N`) takes `rotlay_blk` from Verilog to a signed-off
GDS with our cells and writes `reports/block.md` and `reports/block.png`. All outputs go to
`build/block/` (never committed). `make -C block selftest` then damages copies of those
outputs and shows that every check catches its damage.

## The block (`rtl/`)

Two read ports of four 8-bit operands drive one tri-state result bus, held by bus keepers:

* port P (`rtl/rotlay_blk.v`, behavioural): `rot(A[S], SH)`: 4:1 select, rotate left by
  three log stages (1, 2, 4), onto the bus when enabled. Synthesised by Yosys/abc.
* the arbiter (`rtl/rotlay_blk.v`, behavioural, synthesised): `pe_n = OE_N | GNT`,
  `qe_n = OE_N | !GNT`, so the two ports never drive together; abc maps it onto
  `nand2_1`/`nor2_1`/`inv_1` (coverage fails if any row cell is missing).
* port Q (`rtl/rotlay_blk_q.v`, hand-written gate level): `rot(A[T], TH)` with the
  dual-rail cells (`mux4_1`, `mux2_1`, `mux2i_1`; bit 0's select `mux4i_2` + `inv_1`), whose selects come from
  five select drivers (`seldrv_1`, `seldrv_2` on T[0]);
  the last stage is inverting (`mux2i_1` on even bits, `mux2is_1` on odd bits) and the
  inverting tri-state drivers (`einvn_1` even, bit 0 `einvn_2`, `einvp_1` odd) restore the polarity.
* `bushold_1` on each bus bit; `RD = buf_2(bus)`, `SGN_N = inv_2(bus[7])`; `buf_4`/`inv_4`
  drive the Q enables, `buf_1` the single-rail select of the `mux2is_1`.

The dual-rail cells (S_B = !S assumed) are `dont_use` in the Liberty (checked by the `liberty`
step) and are also passed to abc and OpenROAD as dont_use with the select drivers and `bushold_1`
(`run` reads them from cells/: every drive of a function with select complements in
char/cellcfg.py); `scripts/coverage.py` checks that each of their select pairs comes from one
select driver.

## The flow (`run`)

| step | what | tool |
|---|---|---|
| cells | `make cells` (build/cells/<cell>.gds) | rotlay |
| liberty | `scripts/lib_check.tcl`: OpenSTA reads the Liberty of every corner of `tech/sky130/corners.txt`; every LEF macro is a Liberty cell and back; `dont_use` on exactly the dual-rail cells | sta |
| synth | `abc -liberty` onto the impl corner's (tt) Liberty; `tribuf` then `$_TBUF_` -> `ebufn_1` (`scripts/tbuf_map.v`); constants fail the step (no tie cells in rotlay_sc) | yosys |
| sim-synth, sim-routed | `tb/tb_blk.v`: 3000 random vectors against the specification, bus released first on a quarter of them to test the keepers; cell models `cells/*/*.v` | iverilog |
| pnr | `scripts/pnr.tcl`: rows of `rotlay_site`, sky130hd `make_tracks.tcl` (sourced where it lies), `tapcell` (our tap every 14 um, our end cap), PDN (our met1 rails as followpins, met4/met5 straps as sky130hd), placement, global and detailed routing (met1-met5), spacers (`filler_placement`), OpenRCX with the sky130hd rules | openroad |
| merge | `scripts/merge_gds.py`: DEF + kit LEF/DEF layer map + our cells' GDS | klayout |
| magic | `scripts/magic_block.tcl`: `drc(full)` on the block, LVS extraction | magic |
| klayout-drc | the kit's `sky130A_mr.drc` (feol, beol, offgrid) | klayout |
| lvs | `scripts/lvs.tcl`: extraction vs routed Verilog (`write_verilog -include_pwr_gnd`, cells without devices left out) + our CDL via `flow/cdl2spice.py`; `scripts/lvs_verdict.py` | netgen |
| sta | `scripts/sta.tcl`: max delay at the setup corners (tt, ss), min delay (hold) at the hold corners (tt, ss, ff), SPEF from OpenRCX, `rotlay_blk.sdc` | sta |
| coverage | `scripts/coverage.py`: every LEF macro placed; taps/end caps from `tapcell`, spacers from `filler_placement`; dual-rail selects from one select driver | python |
| render, report | `flow/klayout/render.py`, `scripts/report.py` | klayout, python |

A step that does not pass stops the steps that need its output (SKIP). The report is always
written and says what failed. `run` exits 0 only when all steps pass.

Why met4/met5 straps: the met1 rails alone would carry the whole block's current along
70 um rows from pins at the die edge; the straps give every rail a via stack every
27 um, as on sky130hd, and put the power pins on met5 where a parent would connect.

Notes
* OpenROAD's global placement runs on one thread: on this loaded machine (load ~40) it
  took 95 s with 8 threads and 0.03 s with one.
* Icarus does not connect an inout cell port to one bit of a vector net (the keeper
  saw Z); the synthesised netlist therefore has its internal nets split to single bits
  (`splitnets`).
