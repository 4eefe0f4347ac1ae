# block/: rotlay_blk, a routed block that uses every rotlay_sc row cell

`make -C block` (or `block/run --jobs N`) takes `rotlay_blk` from Verilog to a signed-off
GDS with our cells and writes `reports/block.md` and `reports/block.png`. All outputs go to
`build/block/` (never committed). `make -C block selftest` then damages copies of those
outputs and shows that every check catches its damage.

## The block (`rtl/`)

Three ports of four 8-bit operands and a two-word register file share one tri-state
result bus, held by bus keepers; one clock, CLK:

* port P (`rtl/rotlay_blk.v`, behavioural): `rot(A[S], SH)`: 4:1 select, rotate left by
  three log stages (1, 2, 4), onto the bus when enabled. Synthesised by Yosys/abc.
* the arbiter and decoders (`rtl/rotlay_blk.v`, behavioural, synthesised): the read port
  wins (`RE_N = 0`), then `pe_n = OE_N | GNT`, `qe_n = OE_N | !GNT`, so no two ports drive
  together; the read selects `rs[w] = !RE_N & (RA == w)` and write enables
  `we[w] = WE & (WA == w)`; `ID = 2'b10` (the constants come from `tie_1`, Yosys
  `hilomap`). abc maps this onto the row gates (coverage fails if any row cell is missing).
* port Q (`rtl/rotlay_blk_q.v`, hand-written gate level): `rot(A[T], TH)` with the
  dual-rail cells (`mux4_1`, `mux2_1`, `mux2i_1`; bit 0's select `mux4i_2` + `inv_1`), whose selects come from
  five select drivers (`seldrv_1`, `seldrv_2` on T[0]);
  the last stage is inverting (`mux2i_1` on even bits, `mux2is_1` on odd bits) and the
  inverting tri-state drivers (`einvn_1` even, bit 0 `einvn_2`, `einvp_1` odd) restore the polarity.
* `bushold_1` on each bus bit; `RD = buf_2(bus)`, `SGN_N = inv_2(bus[7])`; `buf_4`/`inv_4`
  drive the Q enables, `buf_1` the single-rail select of the `mux2is_1`.
* port R and the registers (`rtl/rotlay_blk_r.v`, hand-written gate level: the clocked
  cells and the register file's leaves of issue 19, docs/leaves.md); its readers (master
  latches, flags, RQ) take the bus through port Q's `buf_2` (RD), one load a bus bit instead
  of eleven:
  * clock tree: `clkbuf_1` at the pin, then `clkbuf_4` for the 14 registers and `clkbuf_1`
    for the register file's three rail drivers;
  * a register file of two words x 8 bits: per bit a master `lat_1` (open while CLK = 0,
    its gate rails from a `seldrv_1` of the clock) and a column `inv_1` onto the write
    line; per word a `wckdrv_1` (WCK = CLK & we[w], the enable latched while CLK = 0) whose
    rails open the word's `lat_1` bits in the high phase, and a `seldrv_1` whose rails
    enable the word's `einvd_1` read ports onto the bus. At a rising edge with WE, word WA
    takes the bus; with RE_N = 0, word RA drives it;
  * flags of the bus: parity (`xor2_1`, `xnor2_1`), non-zero (`nor3_1`, `nor2_1`,
    `nand3_1`), inverted majority of bits 0-2 (`or2_1`, `and2_1`, `a21oi_1`), `o21ai_1`,
    `a31oi_1` and `nand2_1` terms; at every rising edge `RQ = bus` and `FQ` = the flags
    (`FQ`: `dff_1`; `RQ[3:0]`: `dfrtp_1`, `RQ[7:4]`: `dfstp_1`, so that `RST_N = 0` makes
    `RQ = 8'hf0` at once, whatever the clock);
  * one `decap_7` beside the clock tree.
* `rotlay_blk.sdc`: the clock `clk` on CLK, 5 ns, propagated through the clock buffers and
  the register file's rail drivers; inputs at the start of the cycle (the asynchronous
  `RST_N` 2 ns into it: the bench releases it mid-cycle, and its recovery and removal against
  CLK then have room on both sides), outputs at its end.

The dual-rail cells (S_B = !S assumed: every drive of a function with rail complements in
char/cellcfg.py: mux2, mux2i, mux4, mux4i, lat, einvd) are `dont_use` in the Liberty (checked
by the `liberty` step) and are also passed to abc and OpenROAD as dont_use with the select
drivers and `bushold_1` (`run` reads them from cells/); `scripts/coverage.py` checks that each
of their rail pairs comes from one select driver (X, X_B) or one `wckdrv_1` (WCK, WCK_B; a
master latch's gate may take them crossed: it is open while the clock is low), and that the
cells only the hand-written parts use were not made by synthesis.

## The flow (`run`)

| step | what | tool |
|---|---|---|
| cells | `make cells` (build/cells/<cell>.gds) | rotlay |
| liberty | `scripts/lib_check.tcl`: OpenSTA reads the Liberty of every corner of `tech/sky130/corners.txt`; every LEF macro is a Liberty cell and back; `dont_use` on exactly the dual-rail cells | sta |
| synth | `abc -liberty` onto the impl corner's (tt) Liberty; `tribuf` then `$_TBUF_` -> `ebufn_1` (`scripts/tbuf_map.v`); constants onto `tie_1` (`hilomap`) | yosys |
| sim-synth, sim-routed | `tb/tb_blk.v`: 3000 random clock cycles against the specification (the bus, then the registers and the written word after the rising edge), bus released first on a quarter of them to test the keepers, a written word read back on a quarter; cell models `cells/*/*.v` | iverilog |
| pnr | `scripts/pnr.tcl`: rows of `rotlay_site`, sky130hd `make_tracks.tcl` (sourced where it lies), `tapcell` (our tap every 14 um, our end cap), PDN (our met1 rails as followpins, met4/met5 straps as sky130hd), placement, hold repair by the resizer at every corner (sky130hd `setRC.tcl` for the estimate; the inputs change at the clock's edge while the clock reaches the registers through its buffers), global and detailed routing (met1-met5), spacers (`filler_placement`), OpenRCX with the sky130hd rules | openroad |
| merge | `scripts/merge_gds.py`: DEF + kit LEF/DEF layer map + our cells' GDS | klayout |
| magic | `scripts/magic_block.tcl`: `drc(full)` on the block, LVS extraction | magic |
| klayout-drc | the kit's `sky130A_mr.drc` (feol, beol, offgrid) | klayout |
| lvs | `scripts/lvs.tcl`: extraction vs routed Verilog (`write_verilog -include_pwr_gnd`, cells without devices left out) + our CDL via `flow/cdl2spice.py`; `scripts/lvs_verdict.py` | netgen |
| sta | `scripts/sta.tcl`: setup (max delay) at the setup corners (tt, ss), hold (min delay) at the hold corners (tt, ss, ff) of every path, the registers, latches and clock gates included, with the clock propagated, SPEF from OpenRCX, `rotlay_blk.sdc` | sta |
| coverage | `scripts/coverage.py`: every LEF macro (41) placed; taps/end caps from `tapcell`, spacers from `filler_placement`; dual-rail pairs from one select driver or `wckdrv_1`; hand-only cells not from synthesis | python |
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
