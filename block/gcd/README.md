# block/gcd/: ORFS's gcd on our dense cells alone, beside ORFS's stock sky130hd run

A design no one here wrote, ORFS's own gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`, with its
sky130hd design settings and constraint in `$FLOW_HOME/designs/sky130hd/gcd`, used where they
lie, never copied), synthesised by ORFS onto `rotlay_sd` only and placed and routed by
OpenROAD, then signed off with the project's tools; and the same design through ORFS's stock
sky130hd flow with the same constraint, measured the same way (`reports/gcd.md`, `make gcd`).
Everything a run writes goes to `build/gcd/` (never committed).

| file | what |
|---|---|
| `platform/config.mk` | the ORFS platform `rotlay_sd`: our LEF `lib/rotlay_sd.lef`, our Liberty `lib/rotlay_sd__<impl corner>.lib` (the only Liberty: no kit cell can be mapped, sized or inserted), our cells' GDS; the kit's technology LEF, track grid, PDN, FastRoute layer setup, RC data, OpenRCX rules and KLayout tech where they lie in `$FLOW_HOME/platforms/sky130hd` (the dense row is the kit's row, `tech/sky130/stdcell_sd.txt`) |
| `platform/cells.py` | the cell of every role, read from the LEF and Liberty and from `cells/`: tap and end cap (LEF class), fillers (spacers, then decap), tie (`tie_1` HI/LO), buffers (`buf_1` for abc's driver, the strongest `buf` for ORFS's MIN_BUF), clock buffers (`clkbuf_*` for CTS), dont_use (the dual-rail cells of `char/cellcfg.py` COMPLEMENT, seldrv, bushold, the tri-states) |
| `platform/tapcell.tcl` | taps and end caps, at the tap distance of the sky130hd platform's own `tapcell.tcl` (read from it) |
| `platform/setRC.tcl` | points at the sky130hd `setRC.tcl` (ORFS sources `$PLATFORM_DIR/setRC.tcl` by name) |
| `config.mk` | the design: the stock gcd `config.mk` included as it lies, only the platform changed |
| `run` | one side at one period: `block/gcd/run --side ours\|hd [--period NS] [--checks] [--out DIR]` |
| `search` | both sides pushed to their best period, then the report |
| `selftest` | damages that the checks must catch (the gate's `gcd-damages`) |
| `scripts/metrics.tcl` | areas and instance counts from the final database, the same for both sides |
| `scripts/sta.tcl` | OpenSTA: worst slacks at every corner, power, the achieved period |
| `scripts/report.py` | `reports/gcd.md` from the search's `facts.txt` files |
| `scripts/damage_netlist.py` | pin swaps in a routed netlist (selftest) |
| `scripts/lvs_verilog.tcl` | the flat routed netlist with supplies for LVS, from the DEF |
| `tb/tb_gcd.v` | the bench: the routed netlist beside the RTL in one simulation |
| `scripts/expect_cells.py` | step `cells` of a design of our own: the routed netlist holds at least the instances its `expect.txt` names |

## A design of our own on the same platform (`run --design DIR`)

`block/gcd/run --side ours --design DIR [--checks]` takes a design we wrote in place of
ORFS's gcd through the same platform and steps: `DIR/<top>.v` (top = the folder's name),
`DIR/config.mk` (its ORFS design config on the platform `rotlay_sd`), `DIR/constraint.sdc`
(one `set clk_period` line), `DIR/tb_<top>.v` (step sim: the routed netlist as `<top>_routed`
beside the RTL) and `DIR/expect.txt` (step `cells`, after route: `CELL N`, the routed netlist
holds at least N instances of CELL, `scripts/expect_cells.py`, tested by
`tests/flow/test_expect_cells.py`). Outputs go to `build/<top>/ours` unless `--out` says
otherwise.

The gate runs `tests/cases/areset_ctr` this way with `--checks` (stage `areset`): an 8-bit
counter with load whose registers are cleared asynchronously and an 8-bit shift register
set asynchronously, so that synthesis must map them onto `dfrtp_1` and `dfstp_1` (Yosys's
`dfflibmap` from the Liberty's `clear` and `preset`; the design fails synthesis on a library
without them); its bench asserts and releases the reset and the set at random with the clock
high and low, held within a cycle or across rising edges, and compares every output with the
RTL 1 ns after every change.

## The steps of a run (`block/gcd/run`)

| step | what | tool |
|---|---|---|
| sdc | the constraint: the sky130hd one as it lies, or a copy with only `set clk_period` changed | sed |
| gds | our dense cells in one GDS for the final merge (`block/mixed/scripts/lib_gds.py`) | klayout |
| orfs | ORFS's whole flow: synthesis, floorplan, taps, PDN, placement, CTS, routing, fill, merge | ORFS |
| route | TritonRoute's last violation count, ORFS's DRC report, the antenna checker: all 0 | openroad |
| metrics | core area, cell area (fillers, taps and end caps left out), wire length (the detailed router's), single-cut nodes (`rotlay audit` on the merged GDS); every instance of the side's library | openroad, rotlay |
| sta | worst setup slack at the setup corners and hold slack at the hold corners of `tech/sky130/corners.txt` (each side on its own Liberty there: ours `lib/rotlay_sd__<corner>.lib`, the kit's `sky130_fd_sc_hd__<corner>.lib`), with ORFS's OpenRCX SPEF and a propagated clock; power at the impl corner (OpenSTA's default activity); the achieved period. Passes when every corner answered, every driver with a net has parasitics (a tie cell's unused output and CTS's dummy loads drive none) and hold is met at the impl corner | sta |
| magic | `drc(full)` on the merged GDS, and the LVS extraction (`block/scripts/magic_block.tcl`) | magic |
| klayout | the kit's `sky130A_mr.drc` (feol, beol, offgrid) | klayout |
| lvs | the extraction against the routed netlist with supplies, flat from the DEF (`scripts/lvs_verilog.tcl`; the database keeps the synthesis hierarchy, whose Verilog netgen misreads), cells without devices left out; ours from their hand CDL, the kit's from its SPICE netlist (`block/scripts/lvs.tcl`, `lvs_verdict.py`) | netgen |
| sim | `tb/tb_gcd.v`: the routed netlist (top renamed `gcd_routed`) and the RTL driven by the same 400 random requests under the val/rdy handshake with random back-pressure; every output equal at every cycle after reset, every result checked against Euclid's gcd computed by the bench | iverilog |

magic, klayout, lvs and sim run with `--checks`. The gate runs our side once at the
constraint's own period with `--checks` (stage `gcd`) and `selftest` on it (`gcd-damages`):
an input and the output of one cell exchanged in the LVS netlist (netgen must fail), the
output buffers of result bits 0 and 1 fed each other's input in the routed netlist (the
bench must fail), a met1 square below the minimum width in the merged GDS (Magic must count
it), one net's parasitics left out of the SPEF (the sta step's annotation count must see it). A pin swap inside the logic is no damage for a bench: the mapped gcd has swaps no input
sequence can see (an `o21ai_1` whose A1 and B1 differ only in the states where the register's
mux does not take its output; tried: 7 of 12 such swaps are invisible).

## Period search (`block/gcd/search`, `make gcd`)

Per side, runs one after another (the two sides side by side): run 0 with the constraint as
it lies and every check; run k at the best achieved period so far times 0.9^(k-1) (3 runs by
default). A run's achieved period is read by OpenSTA from that run alone: the smallest
`clk_period` at which its routed netlist (its parasitics and clock tree fixed) meets setup at
the impl corner when the constraint is read again with that period, its input and output
delays (`clk_io_pct` of the period) scaling with it, found by bisection to 1 ps. The side's
figure is the best over its runs whose flow steps passed. Areas, wire length, power, cuts and
the checks in the report are those of run 0 (the same constraint on both sides). Our run 0
must pass every step; the stock run's checks are measured and reported, not required (its
merged GDS has Magic `drc(full)` items inside the kit's own `buf_16`, licon.8a).

## Known limits

* The platform has no latch, clock-gate or adder map (`LATCH_MAP_FILE`, `CLKGATE_MAP_FILE`,
  `ADDER_MAP_FILE`): gcd needs none (its stock config clears the adder map too).
* ORFS's synthesis maps gcd's enabled registers onto `dff_1` with a `mux2s_1` in front, as the
  library has no enabled flip-flop (the kit's run uses `edfxtp_1`); its synchronous reset is
  logic before the D input.
