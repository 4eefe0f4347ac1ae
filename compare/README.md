# compare/ — rotlay_dp<W> against Yosys + ORFS on sky130_fd_sc_hd

The baseline is the same function (`compare/rtl/rotlay_dp_cmp.v`, parameter WIDTH) synthesised
by Yosys onto sky130_fd_sc_hd and placed and routed by OpenROAD-flow-scripts from
`$FLOW_HOME` (platform sky130hd, its Makefile, our config `compare/orfs/config.mk`). Both sides
are then measured by the same scripts: Magic RC extraction, ngspice at the `delay` corners of `tech/sky130/corners.txt` (tt, ss, ff) with the
same drive and load, `rotlay audit` for cuts, KLayout for geometry. Everything is written
under `build/compare/` (never committed) except `reports/compare.md` and its PNGs.

## How to run

| command | what |
|---|---|
| `make -C compare fast` | CI mode: RTL equivalence + a mutant that must fail, ORFS synthesis with the hook (tri-state check and gate-level sim must PASS) and with the stock script (both must FAIL), geometry self-test |
| `make -C compare -j6` (= `report`) | for each width of `WIDTHS` (default 8 16 32): the three baseline ORFS runs, our macro, extraction, sims, geometry, OpenSTA, PNGs, report; the top `make` runs this with its own job count (ngspice through `flow/jobslot`), and starts `make -C compare orfs` at once |
| `make -C compare WIDTHS=8 -j6 report` | the same for one width |

Timings seen here (one session, the machine shared with other engineers' jobs, load average
25-50 on 8 cores, so these are upper bounds):

| step | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `make fast` | about 20 s | 23 s |
| one ORFS run, w8 | 240-520 s (quiet machine, earlier: about 130 s) | 360 s (`NUM_CORES=2`, nobuf) |
| Magic RC extraction | ours 6-14 s, baseline 50-100 s | |
| ngspice, one run (delay tt / delay ss / energy tt) | ours 70 s (quiet) to 530-660 s (loaded); baseline 690-940 s (loaded) | one core each; six runs share the cores |
| geometry (geom.py), per side | 10-60 s | |

The full flow on 2 cores is therefore roughly 2 x 6 min of ORFS plus 9 ngspice runs of 1-15 min
each: too long for the 60-minute CI gate next to the rest; CI should run `make fast` only.

`NUM_CORES` (default `nproc`) goes to ORFS. Outputs: `build/compare/w<W>/{ours,default,nobuf,util70}/`.

## The baselines, and which one a ratio is against

Three ORFS runs of the same RTL at each width (`VARIANTS` in the Makefile):

| name | setting | why |
|---|---|---|
| default | `compare/orfs/config.mk` as it is: CORE_UTILIZATION 50, PLACE_DENSITY 0.65, port buffers on | ORFS as a user starts |
| nobuf | `DONT_BUFFER_PORTS=1` | the port buffers cost a stage on every path |
| util70 | `DONT_BUFFER_PORTS=1`, CORE_UTILIZATION 70, PLACE_DENSITY 0.80 | the denser floorplan a fair engineer tries next: smaller core, shorter wires (timing-driven placement and the tight 1 ns clock are on in all three already: ORFS's GPL_TIMING_DRIVEN defaults to 1) |

Every ratio of a width section (ours / best baseline) is against the **best baseline of that
row**: the smallest value among the runs that finished, named in the column "best of"; each
run has its own column. A run that ORFS could not finish (e.g. a detailed-placement failure)
leaves `failed.txt` with ORFS's first error in its folder; the report names it and compares
against the others (delete `failed.txt` to try again).

The row "single-cut nodes between leaves where a second cut fits" counts, on both sides, the
contact and via nodes outside every library cell (the wiring: our top cell, ORFS's routing
and via cells) that have one cut although a second one fits beside it: `rotlay audit --fits`
(src/audit/fits.cpp) tries a second cut at the cut pitch on each side and landings holding
both, at the kit's minimum rules, clear of every other node's shapes and every other cut.
Our assembler runs the same test after routing and draws the second cut wherever it fits.

The section "Bench" at the top of the report gives, per width and from the same run, the
target ratios and the generator's own time (`rotlay assemble`, three runs, median) beside
each baseline's ORFS wall time.
Each output file `X` has `X.cmd` beside it with the command that made it; the report lists them.

## Files

| file | what |
|---|---|
| `rtl/rotlay_dp_cmp.v` | the baseline RTL, parameter WIDTH, tri-state Y, no keeper |
| `tb/tb_equiv_cmp.v` | Icarus bench against `macro/rotlay_dp_behav.v`: 64 random operand sets x every S x every SH, OE_N 0 then 1 (Y must be all 'z on the baseline, the keeper must hold on the model). `-DGATE=<top>` runs it on a gate netlist with the kit's functional models |
| `orfs/config.mk`, `orfs/constraint.sdc`, `orfs/top.v.in` | ORFS design config; virtual clock (1.0 ns), `set_driving_cell sky130_fd_sc_hd__buf_2`, `set_load 10 fF` on Y; generated top `rotlay_dp<W>` |
| `orfs/canonicalize.tcl`, `orfs/tbuf_map.v` | `SYNTH_CANONICALIZE_TCL` hook: `proc; flatten; tribuf`, then each `$tribuf` bit mapped to `sky130_fd_sc_hd__ebufn_1` with TE_B = ~EN, before the generic synthesis (the stock script would `setundef -zero` the 'z and drop OE_N) |
| `orfs/pdn.tcl` | met1 follow-pin rails as pins, no met4/met5 straps: the macro has none either (deviation from the stock sky130hd pdn.tcl, see caveats) |
| `scripts/check_tribuf.py` | fails unless every Y bit has exactly one driver, the Z of an `sky130_fd_sc_hd__ebufn_*`, with a non-constant TE_B. Run on `1_2_yosys.v` and `6_final.v`; `make fast` shows it failing on the stock synthesis |
| `scripts/normalize_gds.py` | rewrites ORFS's GDS so `rotlay audit` can read it (see caveats) |
| `scripts/extract.sh`, `scripts/extract.tcl` | Magic: `extract do all; extract all; extresist all; ext2spice` flat, R and C, cthresh/rthresh 0; the capacitors replaced by the C-only extraction's, spread over the resistor network (`flow/rc_conserve.py`: extresist counts coupling twice, see flow/README.md), every net's total checked against the C-only one (`flow/cap_check.py`); checks every port is on the .subckt line |
| `scripts/sim.py` | ngspice benches: `delay` (event sequence, worst per family) and `energy` (random vectors), at a corner of `tech/sky130/corners.txt`; each run split into parts that run in parallel (`--part K`) and are merged (`sim.py merge`), see "Parts" below |
| `scripts/sta.tcl` | OpenSTA on `6_final.v` + `6_final.spef` (OpenRCX) with the kit Liberty of each `delay` corner: worst path per family |
| `scripts/geom.py` | bounding box, leaf areas, routing length per layer, rule-margin shares, critical areas |
| `scripts/selftest_geom.py` | geom.py on a layout with closed-form answers |
| `scripts/audit.py`, `scripts/strip_cells.py` | `rotlay audit` to JSON; baseline copy without filler/decap cells |
| `scripts/orfs_facts.py` | core area, design area, router wire length, cell usage, wall time of an ORFS run |
| `scripts/render.py` | PNG of a side at a scale shared by the sides of one width (via flow/klayout/render.py) |
| `scripts/report.py` | writes reports/compare.md |

## Method

* **Same function.** RTL vs behaviour in Icarus (exhaustive S x SH, random operands, both OE_N);
  the routed `6_final.v` of both ORFS runs through the same bench with the kit's functional
  models. Every ngspice run also checks Y against a model of the function after every step.
* **Same drive, load, corners.** Every input pin of either extracted netlist is driven by a kit
  `sky130_fd_sc_hd__buf_2` (its subckt read from the kit at run time) fed by a 10 ps ramp; the
  drivers have their own supply. Each Y carries 10 fF (`ROTLAY_CLOAD_PF`). Corners from
  `tech/sky130/corners.txt`: model section, supply and temperature of the line (tt = `.lib tt`,
  1.8 V, 25 C; ss = `.lib ss`, 1.6 V, 100 C; ff = `.lib ff`, 1.95 V, -40 C; sky130A combined
  models); a vector lasts twice the corner's largest slew (3 ns at tt and ff, 10 ns at ss).
  OpenSTA uses the same buf_2 driving cell and 10 fF load, with the kit's hd Liberty of the
  same corner name.
* **Delay.** One transient per side and corner runs a sequence of events: S[0], S[1], SH[0..2]
  each up and down with operands that make every Y bit toggle, a whole operand A0 or A3
  flipping (S = 0 / 3, SH = 7), and OE_N enabling the bus after the data changed while it was
  released. Delay = from the 50 % point of the driver's input ramp (where OpenSTA's path starts)
  to the last 50 % crossing of any Y bit that changes. The worst per family and overall is
  reported, beside OpenSTA's worst path per family on the baseline. OE_N's disable is not timed.
* **Parts.** Each delay run and each energy run is split into 2 runs, which run in
  parallel (`sim/parts/<kind>_<corner>.<K>.json`) and are merged into the run's JSON. The
  sequence is cut only before a step whose previous vector drives the bus (OE_N = 0): the
  state there is set by the inputs alone, so a part starts from an operating point with
  those inputs (settled for one period when the cut is not at an `init` step), and every
  timed event and energy vector follows the same vector as in the whole run. On our
  macro at tt a 3-part merge equals the single run on 14 of 16 events and is 1.3-1.4 ps
  (0.1 %) off on the first event of a part; the worst per family is the same. Each part pays
  ngspice's start-up again: reading the models, expanding the kit's device subckt (5330
  lines, 48 binned models) for every transistor, parsing, and the operating point; on a
  loaded machine about 35 s for our macro (530 devices) and about 260 s for the default
  baseline (1641 devices, an operating point that needs source stepping), 40-60 % of a part.
  Hence two parts, not one per stimulus group (`DELAY_PARTS`, `ENERGY_PARTS` in sim.py;
  `tests/compare/test_sim_parts.py`).
* **Energy.** 40 random vectors (seed 1, OE_N = 0), one every 3 ns at tt; energy per vector =
  1.8 V x integral of the DUT supply current over the period. The drivers' energy is reported
  separately; it grows with the DUT's input capacitance.
* **Cuts.** `build/cmake/rotlay audit GDS --top rotlay_dp<W> --list` on both whole layouts
  (ours with its leaves, the baseline with the kit cells merged by ORFS): cut instances, nodes,
  single-cut nodes per cut layer. The baseline is also audited without filler/decap cells.
* **Rule margin, critical area, yield.** See the docstring of `scripts/geom.py` and the
  "Yield assumptions" section of the report: thresholds come from `tech/sky130/rules.txt`
  (relaxed value, or min + 5 nm where relaxed = min); critical areas for square defects with
  the 1/x^3 size density above x0 = 0.1 um; Poisson yield with D0 = 0.1/cm^2 per layer and an
  assumed single-cut failure probability swept 1e-8 .. 1e-6.

## Caveats (what favours whom)

* **The baseline has no bus keeper** (ours has one `rotlay_sc__bushold_1` per bit). The keeper
  costs area and energy on our side and fights our driver on every Y transition (slower Y).
  The baseline's released Y floats; in the OE_N enable test it starts from the charge left on
  the 10 fF load.
* **Baseline PDN.** `orfs/pdn.tcl` gives met1 rails only, like our macro's LEF (met1 rails as
  pins). The stock sky130hd PDN would add met4/met5 straps and via stacks (more vias, less
  routing space). The baseline's rails are separate pins (the parent must strap them); in
  simulation each separate rail component is tied to the supply by 1 mOhm (reported as
  "rail ties"), which slightly favours the baseline (no strap resistance). Our macro's rails
  are joined inside the macro.
* **Routing layers.** ORFS may route on met1-met5 (it used met1-met3 here, see the table);
  our router uses met1-met3.
* **Constraint.** The virtual clock is 1.0 ns, which neither side meets, so the resizer works on
  speed (upsizing, e.g. ebufn_1 -> ebufn_2/4): the baseline at its fastest, paid in area and
  energy. Our macro is not timing-driven.
* **ORFS port buffering**: the default run puts a buffer/delay cell on every input; the
  `DONT_BUFFER_PORTS=1` runs do not. Each row is compared against the best of the runs.
* **Filler and decap cells** are part of the baseline's placed area and cut counts (ORFS's
  default fill); the report also gives the baseline's cut counts without them. Our macro has
  spacers/endcaps, which have no cuts.
* **`rotlay audit` cannot read ORFS's GDS as written**: `src/io/gds_read.cpp` treats the MAG
  record of a *text* (text size) as a magnified reference and fails, and it skips PATH
  elements, which ORFS uses for wires. `scripts/normalize_gds.py` rewrites the GDS in KLayout
  (text size 0, paths to polygons, refusing any reference with magnification != 1). Reported
  to the lead; src/ is not ours to change.
* **Wire length** is estimated from the GDS as (merged area outside leaf cells) / (layer's min
  width): via landing pads count as length on both sides. The routers' own figures are listed
  beside it but come from different tools.
* **OpenSTA's ss figure** uses the same OpenRCX SPEF (extracted at the platform's single RC
  corner) with the ss Liberty; ngspice's ss uses the Magic netlist (no temperature scaling of
  wire R in either).
* **Critical area** is net-blind and counts redundant wires as open-sensitive; the 1/x^3 density,
  D0 and the single-cut failure rate are assumptions (see the report), so the yield numbers
  rank the two layouts; they do not predict a fab's yield.
* **Baseline core size** follows `CORE_UTILIZATION` (50 in default and nobuf, 70 in util70; of
  the synthesised area, before the resizer upsizes; ORFS adds `CORE_MARGIN = 2` um around the
  core). The core and die areas are therefore a choice; the placed cell area is not. util70 is
  the denser floorplan; still denser ones risk routing failure.
* **Kit Liberty vs ngspice at ss.** On the baseline, OpenSTA with the kit's ss_100C_1v60 Liberty
  gives a larger delay than ngspice with the `ss` model section at 1.6 V / 100 C (see the table),
  while the tt figures agree closely; the ngspice figures are the ones compared.
* **The macro is regenerated from the working tree** at run time (other engineers change cells
  and the router in parallel); the report names the commit and any uncommitted changes.
* **Open item: the default run's extracted netlist fails the ngspice functional check**
  (first session: Y[6] stays low after S[0] rises; energy run: Y[4]/Y[5] wrong on some vectors),
  while its routed `6_final.v` passes the gate-level bench and the DONT_BUFFER_PORTS=1 run passes
  every ngspice check. A netgen comparison of Magic's LVS extraction against `6_final.v` showed
  an antenna diode (`sky130_fd_sc_hd__diode_2`) with no counterpart and did not finish matching;
  the cause (extraction of the ORFS GDS, or the layout itself) is not found yet. The report
  prints the failure and compares against the run that passes. Do not trust the default run's
  ngspice figures until this is resolved.
