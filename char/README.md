# char/ — rchar, the rotlay_sc characteriser

Writes SPICE benches, runs ngspice in batch (many runs in parallel, one progress line
per run on stderr) and writes Liberty. Python: `/usr/bin/python3` (numpy, standard
library). Tools from PATH: `ngspice`, `iverilog`/`vvp`, `sta`; the kit from
`$PDK_ROOT/sky130A` (`PDK_ROOT` must be set), read at run time, never copied. Every
generated file goes to `build/char/`; the Liberty files go to `lib/`.

| target (`make -C char …`) | what | wall time here (8 cores, shared) |
|---|---|---|
| `validate` | kit `inv_1`, `mux2_1`, `ebufn_1` with our benches, on the kit SPICE netlist **and** on the kit layout extracted by `flow/extract_rc`, vs the kit's own Liberty, table by table (`build/char/validate/validate.md`) | ~1 min idle machine, 10+ min when loaded |
| `lib` | every cell with a stick file and a GDS, every `liberty` corner of `tech/sky130/corners.txt` → `lib/rotlay_sc__<corner>.lib` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95); prints a per-cell, per-corner time table | see the report |
| `check` | one arc per cell re-simulated by a separate bench, within 10 % of its table entry | ~25 s |
| `sta` | `sta` `read_liberty` of both files; any warning/error line fails | 1 s |
| `diff-fast` | regenerate `inv_1` + `tap_1`, compare the header and those cells with the committed files | ~30 s |
| `diff-full` | regenerate everything, compare whole files | as `lib` |
| `damage` | halved delay → `check` fails; misspelt attribute → `sta` fails; one digit → `lib_diff` fails | ~15 s |
| `vs_hd` | `reports/vs_hd.md` (our leaves beside their nearest hd cells) | a few min |
| `test` | `check sta diff-fast damage` | ~1.5 min |

`JOBS=N` limits the parallel ngspice runs (default `nproc`).

## Inputs
* **Netlist**: `flow/extract_rc <cell> <gds> build/char/<target>/rc/<cell>.spice` (Magic, R and C).
  The GDS is `build/cells/<cell>.gds`, or any `build/cells/*.gds` that contains the
  cell (the tap). The subckt is renamed `<cell>__dut` and every port is connected by
  name. Area = width × height of the cell's single prBoundary (235/4) box.
* **Logic**: `cells/<f>/<cell>.v`, simulated exhaustively with iverilog (all input
  combinations). From that truth table come the Liberty `function` (minimised
  sum of products, 'z' rows as don't-cares), `three_state`, every timing arc, its
  unateness (a non-unate pin gets a positive and a negative group, as hd does),
  the side inputs of each arc (the first sensitising state), the leakage states and
  the states for input-pin (hidden) power. There is no second function table.
* **`cellcfg.py`**, only what the models cannot say: the dual-rail pairs
  (`S_B` = !`S`, `S0_B`, `S1_B`), the bus keeper, the cells without logic.

## Benches (`rchar/bench.py`, `rchar/characterise.py`)
* One ngspice process loads the models once (~4 s) and runs many transients: the
  points of a table differ only by `alter` of the PWL sources and the load, each with
  its own stop time and maximum step (`bench.estimate`: the step is 1/12 of the
  expected output edge; the window is checked — output within 2 % of the rail at the
  end of each edge's window — and failing points are re-run with 4× then 16× windows).
* Kit thresholds: delay 50 %/50 %, slew 20–80 %, `slew_derate_from_library 1.0`;
  an input slew s is a linear ramp of 0–100 % duration s/0.6 (the kit's "ramp").
* Internal energy = energy from VPWR (VPWR+VPB of the copy) during the edge window
  − leakage × window − C_load·VDD²/2 (the kit's convention: its rise tables carry
  +CV²/2 and its fall tables −CV²/2).
* Input capacitance: charge from the input source / VDD, slew index_1[3], 5 fF on
  the outputs, in the arc's sensitising state. Three-state outputs also get their
  disabled pin capacitance.
* Leakage: VPWR power in every valid input state, with `gmin` lowered to 1e-15
  for those runs (the default 1e-12 S across every junction was half the
  leakage).
* three_state_enable: the output is preset (`.ic`) to the opposite rail while
  disabled. three_state_disable: 10 kΩ to the opposite rail; the delay ends when
  the output-pin current has fallen to 10 % (load independent, as hd's tables are);
  transitions are scalar 0 as in hd.
* Dual rail: arcs from `S` and from `S_B` come from the same bench, `S_B` driven by
  the exact opposite ramp (coincident 50 % points); stated in the Liberty
  (`rotlay_complement_of` pin attribute and comments).
* Bus hold: pin `A` `inout`, `driver_type : "bus_hold"`, capacitance (the keeper
  fights the ramp) and leakage at A=0/1; no arcs. sky130_fd_sc_hd has no bus-hold
  cell.
* No-logic cells (tap, endcap, spacers): as hd's decap cells (area, footprint,
  leakage, pg pins). hd leaves its tap and fill cells out of its Liberty.

## Sequential cells (`rchar/sequential.py`, `seqsearch.py`, `seqlib.py`, `ngpipe.py`)
A cell whose Verilog model has a `$setuphold` (dff_1, lat_1, wckdrv_1) is characterised by
its own module; charlib.py hands it the sequential models and the combinational code never
sees them. What the model says: the clock and its reference edge (the first
`$setuphold (posedge|negedge PIN, ...)`), the constrained pins (every `$setuphold`), and,
simulated along the walk of `flow/func/sequence.py` (one input changed per step, every value
written after every value), the cell's states and transitions. What the model cannot say
compactly, the Liberty `ff`/`latch` group and the output functions over IQ/IQ_N, is in
`cellcfg.py` (SEQUENTIAL) and is checked against the model along the walk before anything
is simulated.
* **Benches** start with the shortest input sequence (breadth-first over the walk's
  transitions) that brings the cell into the wanted state, with fast edges (0.01 ns) each
  held 0.6 ns x the corner's time scale (more when the output carries a large load), then
  apply the measured events. All benches of one cell at one corner run in one ngspice kept
  open (`ngspice -p`, `ngpipe.Session`): a search needs each transient's result before the
  next, and a new process per round would load the model library (4-7 s) every time.
* **Arcs** are the walk's steps where an input changes and an output follows: from the
  clock `rising_edge`/`falling_edge` (non_unate) when the output follows one clock edge only
  (dff_1 CLK->Q, lat_1 G->Q_N: the latch opening), `combinational` when it follows both
  (wckdrv_1 CLK->WCK, CLK->WCK_B); from a data pin `combinational` (lat_1 D->Q_N,
  transparent). 7 x 7 tables as the combinational cells (delay, transition, energy), over the
  related pin's slew and the output's loads up to its max_capacitance (found by the same
  probe). A complement rail (lat_1's G_B) gets the same tables with the edge type flipped.
* **Setup and hold** of every constrained pin, data rising and falling, 3 x 3 tables over
  (clock slew, data slew) = index points 0, 5, 6 of the slew index (tt 0.01, 0.65, 1.5 ns), the
  kit's `vio_3_3_1` layout; outputs loaded with 5 fF. The offset is between the two 50 %
  points (setup: clock after data; hold: data after clock). **Criterion**: every output that
  changes in the nominal case (offset at the range's end, data long settled) must cross 50 %
  no later than 1.10 x its nominal delay after the event that moves it (the clock edge; the
  data edge in a latch's transparent phase) and end at the model's level; an output that must
  not move (a latch's held output after closing, a clock gate's WCK when WE was 0) must stay
  within 10 % of VDD of its level. The search starts from the neighbouring points' trend,
  widens the bracket 4x per step until pass and fail are on either side, then narrows it by
  regula falsi on the margin (Illinois), bisecting while one side has no crossing, to 2 ps x
  the corner's time scale; the table holds the passing side. tests/sequential checks the
  search against a formula.
* **Input capacitance and internal power** of each input where it changes no output (the
  walk names such a step: D of a flip-flop with the clock at rest, a clock edge with D equal
  to Q, a latch opening onto its own value, WE while CLK is low); leakage in every state of
  the walk (inputs and outputs, `when` as the kit writes it).
* Liberty: `seqlib.py`, in the order and style of the kit's dfxtp_1/dlxtp_1 (clock pins
  `clock : "true"`, constraints `related_pin` the clock, `vio_3_3_1` template in the header).
  Time: about 5 minutes per sequential cell and corner on 2 cores of a loaded machine, most
  of it the 36 searches (8-10 transients each).

## Index values (taken from the kit Liberty of inv_1 / mux2_1 / ebufn_1)
* input slew, 7 points, geometric from 0.01 ns to the corner's largest slew: tt
  0.01 … 1.5 ns, ss 0.01 … 5.0 ns, ff 0.01 … 1.5 ns (the table's `slew_ns`, identical to
  the kit's index_1 at each corner, which `flow/corners_check.py` verifies);
* load, 7 points, geometric from 0.0005 pF to C_grid, the load at which the output
  transition at the largest input slew equals that largest slew (hd: inv_1 tt
  0.1812840 pF, ss 0.409708 pF). C_grid comes from a probe in the static run
  (7 loads, log–log interpolation, 4 significant digits);
* `max_capacitance`: the load at which the output transition reaches 1.5 ns
  (`default_max_transition`) with the fastest input, from our own tables (hd's rule:
  the same as C_grid at tt, smaller at ss).

## Checks
* `check_resim.py`: the arc, the side inputs and the point (index [3][3]) come from
  the Liberty file itself (function, timing_sense); the bench is a plain transient
  with a fixed 1 ps step, all cells of a few per deck, measured by ngspice `.meas`.
  A cell with an ff/latch group gets `seqresim.py`'s bench: its clock arc (an edge arc, else
  the combinational arc from the clock), the state written first from the Liberty's own
  ff/latch group and output function (dff_1 CLK->Q, lat_1 G->Q_N, wckdrv_1 CLK->WCK: within
  0.0-3.1 % at tt).
  It re-extracts the cells, so a stale Liberty (a layout changed after `make lib`)
  shows up here.
* `sta_check.sh`: `read_liberty` must print no warning/error line and load > 0 cells.
* `lib_diff.py`: `--mode fast` (default cells inv_1, tap_1) or `--mode full`;
  `--compare A B` for two files. Output is deterministic (no dates, sorted cells,
  fixed number formats, no absolute paths; `flow/extract_rc` writes the extracted
  elements in a canonical order (`flow/canon_spice.py`) because Magic's order varies;
  leakage has 5 significant digits). Full regenerations give byte-identical files.
* **The committed `lib/*.lib` must be regenerated whenever a cell layout or this code
  changes** (`make -C char lib`); `diff-fast` / `diff-full` tell when it is stale.
* `damage.py`: the three damages above (the halved delay also on dff_1's clock arc); exit 0
  only if all are caught.
