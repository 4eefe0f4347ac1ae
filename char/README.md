# char/ — rchar, the characteriser of our cell libraries

Writes SPICE benches, runs ngspice in batch (many runs in parallel, one progress line
per run on stderr) and writes Liberty. Python: `/usr/bin/python3` (numpy, standard
library). Tools from PATH: `ngspice`, `iverilog`/`vvp`, `sta`; the kit from
`$PDK_ROOT/sky130A` (`PDK_ROOT` must be set), read at run time, never copied. Every
generated file goes to `build/char/`; the Liberty files go to `lib/`. A cell's library is
its name's prefix (`rotlay_sc__inv_1`: `rotlay_sc`); one Liberty file per library and
corner, `lib/<library>__<corner>.lib`.

| target (`make -C char …`) | what |
|---|---|
| `lib` | every cell with a stick file and a GDS, every `liberty` corner of `tech/sky130/corners.txt` → `lib/<library>__<corner>.lib`; prints a per-cell, per-corner time table |
| `check` | every delay timing group of every cell (both edges: combinational of both senses, three-state enable and disable, the clock and transparent arcs of the cells with state, a flip-flop's clear or preset arc: its one edge), every Liberty corner, re-simulated by a separate bench at the fixed table points of `points.txt`, delay and transition within 5 % (`check_resim.py`); prints per library and corner how many points it checked and how many were within, and writes `reports/resim.md` (a missed point is a row of `make targets`, an undecided one fails); every constraint group of the cells with state (setup, hold, recovery, removal, min_pulse_width) at the fixed points of `constraint_points.txt`, by a bench of its own: passes at the entry + M, fails at the entry - M (`check_constraints.py`; its section of `reports/resim.md`, rows `*-liberty-constraints`); and every power table smooth (`power_smooth.py`) |
| `score` | **a score, not a check**: `make -C char score SEED=N` re-simulates one point a group drawn with the seed N, prints `score: K of M points within 5 %` and every miss, and exits 0 whatever it finds; nothing in `make test` runs it |
| `bench` | the fast method against the slow reference: speed (several interleaved runs) and every table compared, for the combinational cells and (`seq_bench.py`) dff_1 and lat_1, each against its fine judge, `reports/char-bench.md` (`char_bench.py`; `--part` measures one part and keeps the other) |
| `sta` | `sta` `read_liberty` of every file; any warning/error line fails |
| `diff-fast` | regenerate `inv_1` + `tap_1` + `lat_1` (a sequential cell: the header's setup/hold template comes with one), compare the header and those cells with the committed files |
| `diff-full` | regenerate everything, compare whole files |
| `damage` | halved delay → `check` fails; misspelt attribute → `sta` fails; one digit → `lib_diff` fails; a noisy power table → `power_smooth` fails |
| `validate` | kit `inv_1`, `mux2_1`, `ebufn_1` with our benches, on the kit SPICE netlist **and** on the kit layout extracted by `flow/extract_rc`, vs the kit's own Liberty, every Liberty corner, `reports/validate.md` |
| `vs_hd` | `reports/vs_hd.md` (our leaves beside their nearest hd cells) |
| `test` | `check sta diff-fast damage` |

`JOBS=N` limits the parallel ngspice runs (default `nproc`). Times: see "Timings" below
and `reports/char-bench.md`.

## Methods (`rchar/method.py`)
Two ways of running the same benches, with the same thresholds, index values and step
rule (`bench.estimate`: 1/12 of the expected output edge), selected by
`charlib.py --method`:

* **fast** (the default, what `make -C char lib` uses):
  * the kit models come from `flow/spice_models.py`: the `.lib` section of the kit's
    combined library written out as one plain file (every `.include` resolved in order),
    made at run time under `build/models/` and made again when a kit file changes.
    ngspice loads it in 0.2 s instead of 5.6 s for `.lib`; results are bit-identical (the
    gate stage `spice-models` shows it for every corner section, and that a damaged
    flattened file is caught). Every ngspice user of the repository includes it
    (`char/`, `flow/func/check`, `macro/func`, `macro/char`, `compare/scripts/sim.py`);
    the benches of cells (characterisation, re-simulation, function) include it cut to the
    cell's devices, parameters and gate-length bins (`flow/modeltrim.py`, `spice_models.lean`):
    0.08 s instead of 0.5 s per run, results identical to the bit (gate stage `spice-models`),
    and a bin cut wrongly stops ngspice rather than picking another.
  * one ngspice run per cell and corner for all its arcs (plus one for the static
    quantities and, for three-state cells, one for the output capacitance); the runs go
    longest first (runs x netlist size), and the sequential cells' sessions run side by
    side with them, every pool drawing on the same `--jobs` places (`spice.set_slots`), so
    that no core waits at the end of a phase;
  * one transient per input edge (`rchar/edgebench.py`), started from the DC operating
    point before the edge, stopped (`stop when`) once every output that switches is
    within 0.1 % of its rail, the supply current (low-pass filtered, so that the
    trapezoidal rule's ringing does not count) is below 50 nA plus the cell's leakage,
    and, for a three-state disable, the (held) pin's current is below 0.5 % of VDD/10 kΩ; a limit
    of 4 reference windows guards a run that never settles;
  * time steps by ngspice's own truncation-error control (`.option newtrunc
    trtol=0.03`, 0.005 for a three-state disable run; the maximum step only a guard of
    1/20 of the reference window, and of four reference steps where the input ramp is
    longer than the expected output edge: with the window's guard alone a slow ramp let
    1.2 ns steps through and put a 0.6 ns output edge 4 ps early), output
    crossings refined by the cubic through four points; the KLU solver (15-20 % less
    factoring time than Sparse 1.3 on the extracted cells);
  * one OpenMP thread (`set num_threads=1`: ngspice starts a second one whatever
    `OMP_NUM_THREADS` says, and the two only wait on each other), only the measured
    vectors kept (`.save`), leakage from the DC operating point.
* **reference**: the characteriser as it was — `.lib` of the combined library, one
  ngspice run per arc, one transient per table point holding both input edges in
  windows sized in advance, stepped at the fixed step all through. Kept runnable as the
  slow reference that the fast method is measured against (`make -C char bench`). Its
  power and three-state-disable measurements have the same two fixes as the fast
  method (see "Accuracy fixes").
* **flat**, **edge**: the levers one by one, for the bench (the reference with the
  flattened models; the fast method with the reference's fixed step). **fine**: the
  fast method's edge runs with the reference's fixed step divided by 10 and no
  truncation-error control: the judge of both in the bench.

## Accuracy fixes (both methods)
* Internal-power tables were rough (fall_power of buf_1 near 0.05 pF: 0.0745, 0.0657,
  0.0711, 0.0688 pJ from slew to slew). Cause: the leakage subtracted from an edge's
  energy was one sample of the supply current just before the window's end, times the
  window; at the reference's step the trapezoidal rule leaves that current ringing from
  sample to sample (±1.4 µA at 0.13 pF), and one ringing sample times a 3-7 ns window
  moved the energy by up to 7.7 % (shown against a 10x finer step). The reference now
  takes the mean over the last 20 % of the window; the fast method subtracts the DC
  leakage of the states before and after the edge (the supply current at t = 0 of its
  run and of the opposite edge's run) and waits for the supply to settle, which also
  catches internal nodes that settle after the output (mux2: 0.26 fC after Y is within
  0.1 %, 4 % of a small-load fall_power that the reference's windows cut off).
  `power_smooth.py` (in `make -C char check`) bounds the roughness of every power table.
* three_state_disable: the pin current can change sign while the enable ramps (the
  gate capacitance couples the ramp in), and a pin that moves draws its own
  capacitance's current through the pull after the driver is off.  The pin is now held
  (1 nF) where the driver keeps it against the pull, and "the current has fallen to
  10 %" is the last time it falls below 10 % of its value before the edge.  Unheld,
  the first crossing was a pass through zero that a fine step saw and a coarse one did
  not (rotlay_sc__ebufn_1 at tt: 8 against 32 ps), and the last one a tail of the pin's
  own capacitance that a weak driver's small current made count in one bench and not
  in another (rotlay_sd__einvn_2 at ss: 0.146 against 0.059 ns).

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

## Benches (`rchar/bench.py`, `rchar/edgebench.py`, `rchar/characterise.py`)
* Kit thresholds: delay 50 %/50 %, slew 20–80 %, `slew_derate_from_library 1.0`;
  an input slew s is a linear ramp of 0–100 % duration s/0.6 (the kit's "ramp").
* Internal energy = energy from VPWR (VPWR+VPB of the copy) over the edge − the leakage
  − C_load·VDD²/2 (the kit's convention: its rise tables carry +CV²/2 and its fall
  tables −CV²/2). Fast: the edge's run from its DC state until outputs and supply have
  settled, the leakage that of the DC states before and after the edge. Reference: the
  edge's window, the leakage the mean supply current over the window's last 20 %.
* Input capacitance: charge from the input source / VDD, slew index_1[3], 5 fF on
  the outputs, in the arc's sensitising state. Three-state outputs also get their
  disabled pin capacitance.
* **Leakage** (the convention, also in every Liberty header): `leakage_power` per input
  state (`when` = the state; for the bus keeper the level of its inout) is the power
  delivered by the VPWR supply (VPWR and VPB, one source) in the DC operating point,
  VGND = VNB = 0 V, inputs held at the rails by ideal sources whose currents are not
  counted, outputs unloaded (a three-state output in Z floats at its DC level);
  positive = drawn from VPWR; `gmin` lowered to 1e-15 for these runs (the default
  1e-12 S across every junction was half the leakage). `cell_leakage_power` is the
  plain average over those states (every state equally likely). The reference takes
  the mean over the last 0.4 ns of a 2 ns transient instead of the operating point
  (the same to 0.1 %).
* three_state_enable: the output is preset to the opposite rail while disabled
  (reference: `.ic`; fast: a conductance to the preset level released in the first
  0.1 ps). three_state_disable: 10 kΩ to the opposite rail and 1 nF holding the pin
  where the driver keeps it; the delay ends when the output-pin current has last fallen
  below 10 % of its value before the edge (the driver and the output stage's own gates
  have let go; load independent by construction, as hd's tables nearly are);
  transitions are scalar 0 as in hd.
* Dual rail: arcs from `S` and from `S_B` come from the same bench, `S_B` driven by
  the exact opposite ramp (coincident 50 % points); stated in the Liberty
  (`rotlay_complement_of` pin attribute and comments).
* Bus hold: pin `A` `inout`, `driver_type : "bus_hold"`, capacitance (the keeper
  fights the ramp) and leakage at A=0/1; no arcs. sky130_fd_sc_hd has no bus-hold
  cell.
* No-logic cells (tap, endcap, spacers): as hd's decap cells (area, footprint,
  leakage, pg pins). hd leaves its tap and fill cells out of its Liberty.

## Sequential cells (`rchar/sequential.py`, `seqrun.py`, `seqsearch.py`, `seqasync.py`, `seqlib.py`, `ngpipe.py`)
A cell whose Verilog model has a `$setuphold` (dff_1, lat_1, wckdrv_1, dfrtp_1, dfstp_1) is characterised by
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
* **Methods** (`rchar/seqrun.py`, chosen by `charlib.py --method` as for the combinational
  cells): **reference** = the sequential path as it was (every transient written from the
  walk's prefix and stepped at a fixed step, every node vector kept, `seqsearch.search`);
  **fine** = the reference at a tenth of every step (the judge of `make -C char bench`);
  **fast** (the default) = the combinational fast method's levers: ngspice's
  truncation-error step control (`newtrunc`, trtol 0.03, KLU) with a guard maximum step of
  1/20 of the measured span, crossings refined by a cubic, only the measured vectors
  kept, one OpenMP thread; every state a bench starts from written once by the prefix
  (held 5x longer), all the cell's node voltages captured and loaded as that state's own
  deck with `.ic` (held in the operating point, then released): a run applies its events
  from 0.05 ns on instead of simulating the prefix (a dff_1 search transient: about 400
  time points with the prefix, 145 without); `seqsearch.search_fast` (below); the decks
  include the corner's models cut to the cell's devices (`flow/modeltrim.py`: a state deck
  loads in about a sixth of the time; the Liberty is byte-identical). Leakage: each known
  state of the walk from its captured deck, held 0.1 s x the corner's time scale with no
  edge (Gear, gmin 1e-15), the supply current's time-weighted mean over the last 20 %: the
  state's DC leakage (floating internal nodes settle over ms; held 1 ms, 10 ms, 100 ms the
  values agree to 4 digits). The reference's leakage run (every state 1 us in one run at a
  fixed step) gives sample means that are noise and move with the step (lat_1 tt -27..190
  nW at its step, -74..36 nW at a tenth of it; the kit's dlxtp_1 tt: 0.0079 nW; the fast
  method: 0.0027..0.0058 nW); until that run's windows were bounded at their ends each
  state's mean also ran over every later state (the committed dff_1 tt: 309-2200 nW).
  Speed and accuracy against the reference and the fine judge: `reports/char-bench.md`,
  section "Sequential cells".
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
  within 10 % of VDD of its level. Both edges start after the state is reached (until this
  was fixed a slow clock's ramp could start inside the prefix, before the clock's last
  prefix edge: dff_1 tt setup_rising rise_constraint[2][0] came out 0.163 ns where the cell
  passes from 0.0 on). The search (reference, `search`) starts from the neighbouring points'
  trend, widens the bracket 4x per step until pass and fail are on either side, then narrows
  it by regula falsi on the margin (Illinois), bisecting while one side has no crossing, to
  2 ps x the corner's time scale; the table holds the passing side. The fast method's
  `search_fast` has the same criterion, range, resolution and answer with fewer transients:
  guesses along a table's first row and column from a related table's shape (the other
  constraint of the same data edge negated: setup + hold changes little), the threshold
  estimated from the passing side (the margin is smooth there and falls off a cliff on the
  failing side), each next offset placed 0.45 x the resolution beyond that estimate, on the
  side of the bracket end still far. tests/sequential checks both searches against a
  formula and the edges' geometry, and shows both tests failing on damaged copies.
* **Input capacitance and internal power** of each input where it changes no output (the
  walk names such a step: D of a flip-flop with the clock at rest, a clock edge with D equal
  to Q, a latch opening onto its own value, WE while CLK is low); leakage in every state of
  the walk (inputs and outputs, `when` as the kit writes it).
* **Asynchronous reset and set** (`rchar/seqasync.py`; a `$recrem (posedge|negedge PIN, ...)` in
  the model, the pin the ff group's `clear` or `preset` in `cellcfg.py`: dfrtp_1's RESET_B,
  dfstp_1's SET_B). The walk holds the pin released through the data walk and then forces it
  against a written value at both clock levels and in both orders against the clock
  (flow/func/README.md). The **clear/preset arc**: the one output edge the pin forces (dfrtp Q
  cell_fall/fall_transition, `timing_type : clear`, positive_unate; dfstp Q
  cell_rise/rise_transition, `preset`, negative_unate), 7 x 7 as the clock arc, measured from
  the walk's assertion with the clock low and with it high, each entry the larger of the two
  (delay, transition, energy: the path runs through the latch the clock leaves open;
  rotlay_sc__dfstp_1 tt at slew 1.5 ns: 0.833 ns low, 0.930 ns high); its energy the output's
  internal power related to the pin (that edge's table only). **Recovery** (the release before
  the rising clock edge, which must still capture) and **removal** (the release after it, which
  must be ignored): searched as setup and hold are (the same criterion, range, resolution and
  3 x 3 `vio_3_3_1` tables, `recovery_rising`/`removal_rising`, the release's
  `rise_constraint`), at the walk's pair where the captured D differs from the forced value.
  **min_pulse_width** of the asserted (low) level: the shortest pulse, 50 % to 50 %, both edges
  of the index slew (narrower than its ramp: a triangle that turns before the rail), that forces
  the output as a long pulse does (10 % pushout) and leaves it forced, the wider of the pulses
  with the clock low and high; `constraint_3_0_1` (index_1 the pin's slew, the vio slews), its
  `fall_constraint`, as the kit's. The pin's input capacitance and internal power where it
  changes no output, as every input.
* Liberty: `seqlib.py`, in the order and style of the kit's dfxtp_1/dlxtp_1/dfrtp_1/dfstp_1 (clock pins
  `clock : "true"`, constraints `related_pin` the clock, `vio_3_3_1` and `constraint_3_0_1`
  templates in the header).
  Time (reference): about 5 minutes per sequential cell and corner on 2 cores of a loaded
  machine, most of it the 36 searches (8-10 transients each); the fast method's CPU time per
  cell-corner against it: `reports/char-bench.md`.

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
* `check_resim.py` (`make -C char check`): every delay timing group of every cell in every
  Liberty file, both output edges, at the fixed (slew, load) indices of `points.txt`: data,
  committed, the same on every run and machine (`points.py add` writes points for a group
  that has none, a new cell, and never changes a line; `points.py check` fails on a group
  without a point, a point without a group, a cell with fewer than two different points
  over its groups, or a library and corner that lacks one of the four table corners or
  the middle). Nothing reads the date, the clock or the commit to choose a point (gate
  stage `seed-scan`, `flow/seed_scan.py`). The arc, the side inputs, the enable level and
  the point's slew and load come from the Liberty file itself (function, three_state,
  timing_type, timing_sense, index_1/index_2); the bench is a plain transient, a copy per
  group, point and edge (its maximum step 1/20 of the output transition claimed at the
  point, at least 1 ps times the corner's time scale, ngspice's own step control below),
  the outputs an arc does not measure loaded with their smallest table load, measured by
  ngspice `meas` (three_state_enable: `.ic` preset; three_state_disable: 10 kΩ, 1 nF and
  the pin current's last fall below 10 %; the output's last crossings). Delay and
  transition within 5 % (or 1 ps: a disable delay can be a few ps). Each point is PASS,
  MISS (measured, outside: listed in `reports/resim.md` and counted by the
  `*-liberty-resim` rows of `make targets`; it stays on the list) or FAIL (undecided: the
  stage fails). It re-extracts the cells, so a stale Liberty (a layout changed after
  `make lib`) shows up here.
* `power_smooth.py` (`make -C char check`): every internal-power table, every load's
  column along the slew; a smooth energy turns at most once (a minimum where the
  short-circuit energy starts to grow), a column that turns twice or more is noisy and
  its zigzag (the smaller step at a turn, over the table's largest value; its largest
  turn left out, as it may be the one allowed) must stay below 1 %.
* A cell with an ff/latch group gets `seqresim.py`'s bench for every delay group: the clock
  arcs (an edge arc: dff_1 CLK->Q, lat_1 G->Q_N and G_B->Q_N, the complement driven through
  its true pin; a combinational arc from the clock: wckdrv_1 CLK->WCK and CLK->WCK_B) and a
  latch's transparent arc (lat_1 D->Q_N, the latch open, the data toggled) and a flip-flop's
  clear/preset arc (dfrtp_1 RESET_B->Q, dfstp_1 SET_B->Q: the opposite value written by the
  clock, the pin asserted once with the clock low and once high, the larger delay and the
  larger transition compared with the table, which holds the slower level; every clear/preset
  pin released while another arc is measured), the state
  written first from the Liberty's own ff/latch group and output function, every writing
  step as long as the measured edge's wait (the claimed delay and transition, twice: a 1 ns
  step left a 0.139 pF output short of its rail and the edge 6 % early), the same step rule
  as the combinational benches (a fixed 1 ps step gave the same delays and transitions
  within 0.5 % at 8.5 times the CPU time); delay and 20-80 % transition of both output
  edges (a clear/preset arc: the forced edge). Their setup, hold, recovery, removal and
  min_pulse_width constraints are searched when the tables are made (`rchar/seqsearch.py`,
  `seqasync.py`) and re-simulated by `check_constraints.py` (next).
* `check_constraints.py` (`make -C char check`, after `check_resim.py`): every constraint
  timing group (a `rise_constraint` / `fall_constraint` table: setup_rising|falling and
  hold_rising|falling against the clock or its complement pin, recovery_rising and
  removal_rising of a clear or preset pin, its min_pulse_width) of every cell, both libraries,
  every Liberty corner, at the fixed points of `constraint_points.txt` (data, committed, one
  point a line `corner cell pin related_pin timing_type i j`; its own coverage check, also
  `check_constraints.py coverage`: every constraint group at every corner has a point, no point
  without a group or outside its table, every library and corner the four table corners and
  the middle of its 3 x 3 tables; 108 points, lat_1's G_B groups at their G group's point: the
  same bench, run once). Every table of a point is checked there. The bench comes from the
  Liberty alone and the extracted netlist check_resim uses: the ff/latch group and the output
  functions give the state to write and what each output must do, `timing_type` and
  `related_pin` the reference edge (a `rotlay_complement_of` pin driven through its true pin),
  `rise_`/`fall_constraint` the constrained pin's edge (min_pulse_width: the pulse that starts
  with it, which must assert the pin), the table's `lu_table_template` which index is whose
  slew, the header's thresholds the ramps and the 50 % points; no code of rchar's benches or
  searches. The criterion is the tables' own (rchar's docstrings above): the nominal case at
  the range's end (1 ns x time scale + both ramps); a case passes when every output that moves
  crosses 50 % by 1.10 x its nominal delay after the event that moves it (the test as rchar
  writes it, delay / nominal <= 1.10), every output ends within 10 % of VDD of its level, and one
  that must not move stays within 10 % of VDD; outputs loaded with 5 fF, the constraint benches'
  load (the Liberty does not record it; the smallest table load, 0.5 fF, let a clock edge couple
  11-17 % of VDD into wckdrv_1's WCK_B and lat_1's Q_N). Decidable form: at the entry + M the case
  must pass and at the entry - M fail (min_pulse_width: + M passes at both clock levels, - M
  fails at one), M = max(5 % of |entry|, 10 ps x the corner's time scale): 5 times the tables'
  search resolution (2 ps x time scale), room for this bench's own differences (its 20 ps x time
  scale step moves a threshold by less than 5 ps against a 5 ps step; 40 ps moved three by 5-15 ps;
  a `--scan` of the whole list put the bench's threshold within M/2 of the entry at 174 of the 180
  tables, within M at 178),
  small enough that a halved or doubled entry above 20 ps x time scale, a rise/fall swap, setup
  for hold and recovery given removal's table are caught wherever the two entries differ by more
  than M (tests/models/test_char_tools.py plants each on a copy). Three copies of the cell a run
  (the nominal case, + M, - M; the nominal case of a hold, removal or pulse without its second
  event, which comes too late to matter), their reference edges together. Each point PASS, MISS
  (listed in `reports/resim.md`, rows `sc-`/`sd-liberty-constraints` of `make targets`, it stays
  on the list) or FAIL (undecided: a measurement missing, ngspice failed, the nominal case not
  doing what the state group says, a table the Liberty lacks or the bench cannot take: the
  stage fails, before any simulation for the last). `--scan K` (a diagnosis, not in the gate)
  runs offsets entry + k M/2, k = -K..K, and prints where the bench's own threshold lies.
* `sta_check.sh`: `read_liberty` must print no warning/error line and load > 0 cells.
* `lib_diff.py`: `--mode fast` (default cells inv_1, tap_1) or `--mode full`;
  `--compare A B` for two files. Output is deterministic (no dates, sorted cells,
  fixed number formats, no absolute paths; `flow/extract_rc` writes the extracted
  elements in a canonical order (`flow/canon_spice.py`) because Magic's order varies;
  leakage has 5 significant digits). Full regenerations give byte-identical files.
* `lib_compare.py A B`: every number of two Liberty files of the same cells, worst
  relative difference per quantity (delay, disable delay, transition, constraint = setup
  and hold, power, capacitance, leakage); the bench uses it.
* **The committed `lib/*.lib` must be regenerated whenever a cell layout or this code
  changes** (`make -C char lib`); `diff-fast` / `diff-full` tell when it is stale.
* `damage.py`: the four damages above. The halved entries are the fixed list `damages.txt`
  (a first, a last and an inner table entry, each delay table kind, an enable, a disable, a
  clock and a transparent arc, a clear arc, both libraries, every corner; each a point of `points.txt`):
  check_resim on each copy must report exactly that point as a MISS naming the table, with
  every other point of the cell within; and a constraint entry (a point of
  `constraint_points.txt`), where check_constraints.py must do the same. Exit 0 only if all are
  caught.
* `tests/models/test_char_tools.py` (gate stage `char-tools-tests`): the model
  flattener, the roughness measure and the Liberty comparison on cases in
  `tests/cases/models/` and `tests/cases/char/`; both point lists and their checks (garbled,
  missing and uncovered lists, a Liberty lacking a constraint table: refused); and planted
  damages on a copy of the tt rotlay_sc Liberty (a constraint entry halved, one doubled,
  rise_constraint and fall_constraint swapped, setup and hold swapped, recovery given
  removal's table), each a MISS of its point with dfrtp_1's other points passed.

## Timings
Measured, never typed here: the speed of both methods, per arc and per cell, and their
accuracy against a fine judge in `reports/char-bench.md` (`make -C char bench`); the time of
every cell and corner of a run in the table `make -C char lib` prints (and
`build/char/lib*/times.json`); the gate's Liberty stages in `reports/ci-times.md`.
