# Characteriser benchmark: the fast method against the reference (generated)

Written by `make -C char bench` (char/char_bench.py); do not edit.  2026-12-17.

Cells: rotlay_sc__inv_1, rotlay_sc__buf_1, rotlay_sc__mux2_1, rotlay_sc__ebufn_1, rotlay_sc__seldrv_1; corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; 30 arcs, 15 cell-corners; 3 parallel ngspice runs; 3 runs of each method, interleaved.  Machine load average 10.6 at the start, 11.0 at the end (8 cores visible, shared with other work).

Methods (char/rchar/method.py): **reference** = the characteriser as it was (kit models
through `.lib`, one ngspice run per arc, two input edges per transient in windows
sized in advance, a fixed step of 1/12 of the expected output edge); **fast** = the
kit models flattened into one file (flow/spice_models.py), one ngspice run per cell
and corner, one transient per input edge from its DC state, stopped once the outputs
and the supply have settled, time steps by ngspice's truncation-error control.

## Speed

Seconds are wall time of the ngspice runs (summed: per arc = the arc runs over the
arcs, per cell = every run of a cell and corner, static quantities included), and
the wall time of the whole characterisation; CPU = the runs' own CPU time.

| measure | run 1 | run 2 | run 3 | median | min | max |
|---|---|---|---|---|---|---|
| speed-up per arc (reference / fast, wall) | 4.59 | 4.44 | 4.83 | 4.59 | 4.44 | 4.83 |
| speed-up per arc (reference / fast, CPU) | 4.64 | 4.46 | 4.85 | 4.64 | 4.46 | 4.85 |
| speed-up per cell (reference / fast, wall) | 5.60 | 5.73 | 5.87 | 5.73 | 5.60 | 5.87 |
| speed-up of the whole run (wall) | 4.65 | 5.22 | 5.18 | 5.18 | 4.65 | 5.22 |
| reference: s per arc | 12.78 | 10.84 | 11.41 | 11.41 | 10.84 | 12.78 |
| fast: s per arc | 2.79 | 2.44 | 2.36 | 2.44 | 2.36 | 2.79 |
| reference: CPU s per arc | 12.65 | 10.78 | 11.35 | 11.35 | 10.78 | 12.65 |
| fast: CPU s per arc | 2.73 | 2.42 | 2.34 | 2.42 | 2.34 | 2.73 |
| reference: s per cell and corner | 37.02 | 32.98 | 33.55 | 33.55 | 32.98 | 37.02 |
| fast: s per cell and corner | 6.61 | 5.76 | 5.71 | 5.76 | 5.71 | 6.61 |
| reference: whole run, s | 191 | 173 | 175 | 175 | 173 | 191 |
| fast: whole run, s | 41 | 33 | 34 | 34 | 33 | 41 |

### Per cell (median over the runs, s of wall time)

| cell | corner | arcs | reference: arcs | fast: arcs | reference: all | fast: all | speed-up, all |
|---|---|---|---|---|---|---|---|
| rotlay_sc__inv_1 | tt | 1 | 7.5 | 0.5 | 14.0 | 0.7 | 20.2 |
| rotlay_sc__inv_1 | ss | 1 | 8.2 | 0.4 | 14.2 | 0.7 | 20.8 |
| rotlay_sc__inv_1 | ff | 1 | 9.0 | 0.3 | 15.1 | 0.5 | 28.5 |
| rotlay_sc__buf_1 | tt | 1 | 8.6 | 0.7 | 14.3 | 0.9 | 15.7 |
| rotlay_sc__buf_1 | ss | 1 | 8.7 | 0.8 | 16.4 | 1.1 | 14.4 |
| rotlay_sc__buf_1 | ff | 1 | 8.3 | 0.6 | 15.6 | 0.8 | 19.1 |
| rotlay_sc__mux2_1 | tt | 4 | 37.7 | 6.9 | 50.2 | 8.2 | 6.1 |
| rotlay_sc__mux2_1 | ss | 4 | 43.4 | 6.2 | 62.6 | 8.4 | 7.4 |
| rotlay_sc__mux2_1 | ff | 4 | 41.0 | 7.1 | 52.3 | 8.8 | 5.9 |
| rotlay_sc__ebufn_1 | tt | 2 | 28.8 | 10.1 | 43.1 | 11.2 | 3.8 |
| rotlay_sc__ebufn_1 | ss | 2 | 34.4 | 12.8 | 52.1 | 14.1 | 3.7 |
| rotlay_sc__ebufn_1 | ff | 2 | 28.9 | 9.9 | 42.1 | 10.9 | 3.8 |
| rotlay_sc__seldrv_1 | tt | 2 | 27.4 | 6.1 | 38.7 | 7.3 | 5.3 |
| rotlay_sc__seldrv_1 | ss | 2 | 33.8 | 6.3 | 45.8 | 7.7 | 6.0 |
| rotlay_sc__seldrv_1 | ff | 2 | 25.3 | 6.2 | 35.6 | 7.7 | 4.6 |

### The levers one by one (one run each, wall time)

| method | what it adds | s per arc | CPU s per arc | speed-up per arc against the reference (median run) |
|---|---|---|---|---|
| reference | the characteriser as it was | 11.41 | 11.35 | 1.00 |
| flat | the kit models flattened into one file (5.6 s to 0.2 s per ngspice start) | 5.51 | 5.46 | 2.07 |
| edge | one run per cell and corner, one transient per edge from DC, stopped when settled (the reference's fixed step), one OpenMP thread, only the measured vectors kept | 2.93 | 2.92 | 3.90 |
| fast | time steps by truncation-error control (newtrunc), crossings refined by a cubic, the KLU solver | 2.44 | 2.42 | 4.67 |

## Accuracy

Every table of two Liberty files (the last run of each method), entry by entry
(char/lib_compare.py: |a - b| / max(|a|, |b|, floor), the floor 1 % of the table's
largest value, for energies of the cell's largest energy; a table of the second file
is read at the first one's loads when their grids differ).  The judge of both is the
fine run: the fast method's one-transient-per-edge runs, each to a settled supply, at
the reference's fixed step divided by 10 and without truncation-error control.

| compared | corner | delay | disable | transition | constraint | power | capacitance | leakage |
|---|---|---|---|---|---|---|---|---|
| fast against reference | tt | 1.78 % | 55.68 % | 2.33 % | 0.00 % | 24.48 % | 2.20 % | 0.39 % |
| fast against reference | ss | 2.12 % | 28.67 % | 2.52 % | 0.00 % | 4.57 % | 2.27 % | 0.44 % |
| fast against reference | ff | 2.22 % | 58.44 % | 4.35 % | 0.00 % | 29.21 % | 2.18 % | 1.93 % |
| reference against fine | tt | 1.80 % | 56.43 % | 2.57 % | 0.00 % | 24.37 % | 2.17 % | 0.63 % |
| reference against fine | ss | 2.20 % | 28.50 % | 3.02 % | 0.00 % | 5.33 % | 2.23 % | 0.44 % |
| reference against fine | ff | 2.26 % | 58.22 % | 4.47 % | 0.00 % | 28.42 % | 2.14 % | 2.01 % |
| fast against fine | tt | 0.37 % | 1.70 % | 1.49 % | 0.00 % | 3.64 % | 0.13 % | 0.66 % |
| fast against fine | ss | 0.48 % | 0.26 % | 2.08 % | 0.00 % | 1.29 % | 0.07 % | 0.07 % |
| fast against fine | ff | 1.15 % | 1.34 % | 1.24 % | 0.00 % | 3.47 % | 0.13 % | 0.12 % |

Worst entries, fast against reference (all corners):

* delay: 2.22 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate cell_fall[0][5]: 0.1974235 against 0.1930458)
* disable: 58.44 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_fall[0][5]: 0.0729722 against 0.0303301)
* transition: 4.35 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate fall_transition[6][4]: 0.1039861 against 0.0994676)
* constraint: 0.00 % (rotlay_sc__tt_025C_1v80.lib: )
* power: 29.21 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z internal_power A  fall_power[1][4]: 0.0009481 against 0.0013773)
* capacitance: 2.27 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin TE_B fall_capacitance: 0.0043296 against 0.0044301)
* leakage: 1.93 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00025918 against 0.00025417)

Worst entries, reference against fine (all corners):

* delay: 2.26 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate cell_fall[0][5]: 0.1929524 against 0.1974235)
* disable: 58.22 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_fall[0][5]: 0.0304847 against 0.0729722)
* transition: 4.47 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate fall_transition[6][4]: 0.0993384 against 0.1039861)
* constraint: 0.00 % (rotlay_sc__tt_025C_1v80.lib: )
* power: 28.42 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z internal_power A  fall_power[1][4]: 0.0013655 against 0.0009481)
* capacitance: 2.23 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin TE_B fall_capacitance: 0.0044283 against 0.0043296)
* leakage: 2.01 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00025396 against 0.00025918)

Worst entries, fast against fine (all corners):

* delay: 1.15 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__buf_1 pin X timing A combinational positive_unate cell_rise[6][0]: 0.0057838 against 0.0059105)
* disable: 1.70 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_fall[0][5]: 0.0402277 against 0.0409243)
* transition: 2.08 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_enable negative_unate fall_transition[5][0]: 0.0954269 against 0.0974514)
* constraint: 0.00 % (rotlay_sc__tt_025C_1v80.lib: )
* power: 3.64 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__ebufn_1 pin Z internal_power TE_B !A rise_power[6][4]: -0.0007836 against -0.0007393)
* capacitance: 0.13 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__mux2_1 pin S_B fall_capacitance: 0.0016536 against 0.0016557)
* leakage: 0.66 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00054625 against 0.00054986)

Within the re-simulation tolerance (5 %, or 1 ps / 0.5 fJ for entries near zero:
lib_compare.ABS_TOL), worst ratio among the entries beyond the absolute tolerance:

| compared | delay | disable | transition | constraint | power | capacitance | leakage | verdict |
|---|---|---|---|---|---|---|---|---|
| fast against reference | 2.22 % | 58.44 % | 4.35 % | 0.00 % | 4.13 % | 2.27 % | 1.93 % | beyond in disable |
| reference against fine | 2.26 % | 58.22 % | 4.47 % | 0.00 % | 4.13 % | 2.23 % | 2.01 % | beyond in disable |
| fast against fine | 0.20 % | 0.00 % | 2.08 % | 0.00 % | 0.00 % | 0.13 % | 0.66 % | within |

The fine judge took 329 s.

Total bench time 1105 s (measured 2026-12-17, commit 53ce60e modified).

## Sequential cells

Cells: rotlay_sc__dff_1, rotlay_sc__lat_1; corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; 2 runs of each method, interleaved, with the same number of parallel ngspice sessions (char/seq_bench.py).

Methods (char/rchar/seqrun.py, seqsearch.py): **reference** = the sequential path as it was
(every transient at a fixed step, all node vectors kept, the setup/hold search of
seqsearch.search); **fast** = ngspice's truncation-error step control with a guard
maximum step of 1/20 of the measured span, output crossings refined by a cubic, only
the measured vectors kept, one OpenMP thread, and the setup/hold search
seqsearch.search_fast (the same criterion, range and resolution; guesses from a
related table, the threshold estimated from the passing side, next offsets placed
just beyond it); every state a bench starts from captured once and loaded as `.ic`
instead of simulating the prefix in every run.  CPU = the ngspice session's own
user + system time.

| measure | run 1 | run 2 | median | min | max |
|---|---|---|---|---|---|
| CPU speed-up, all cell-corners (reference / fast) | 5.58 | 5.55 | 5.56 | 5.55 | 5.58 |
| CPU speed-up, the slowest cell-corner's | 3.18 | 3.07 | 3.13 | 3.07 | 3.18 |
| wall speed-up of the whole run | 4.59 | 4.65 | 4.62 | 4.59 | 4.65 |
| reference: CPU s per cell-corner | 144.3 | 135.8 | 140.0 | 135.8 | 144.3 |
| fast: CPU s per cell-corner | 25.9 | 24.5 | 25.2 | 24.5 | 25.9 |
| reference: transients | 3018 | 3018 | 3018 | 3018 | 3018 |
| fast: transients | 3073 | 3073 | 3073 | 3073 | 3073 |

### Per cell-corner (median over the runs)

| cell | corner | reference: transients | fast: transients | reference: CPU s | fast: CPU s | CPU speed-up |
|---|---|---|---|---|---|---|
| rotlay_sc__dff_1 | tt | 429 | 418 | 208.8 | 35.2 | 5.93 |
| rotlay_sc__dff_1 | ss | 446 | 446 | 288.1 | 43.1 | 6.69 |
| rotlay_sc__dff_1 | ff | 426 | 426 | 211.0 | 34.1 | 6.18 |
| rotlay_sc__lat_1 | tt | 564 | 585 | 39.3 | 11.6 | 3.37 |
| rotlay_sc__lat_1 | ss | 582 | 613 | 52.8 | 14.6 | 3.66 |
| rotlay_sc__lat_1 | ff | 571 | 585 | 40.3 | 12.4 | 3.24 |

### Accuracy of the sequential cells

Every table of the Liberty files of the last run of each method (char/lib_compare.py, as
above; `constraint` = setup and hold), worst relative difference per corner:

| compared | corner | delay | disable | transition | constraint | power | capacitance | leakage |
|---|---|---|---|---|---|---|---|---|
| fast against reference | tt | 0.78 % | 0.00 % | 1.48 % | 39.89 % | 6.19 % | 0.08 % | 100.10 % |
| fast against reference | ss | 1.10 % | 0.00 % | 8.39 % | 20.45 % | 3.52 % | 0.10 % | 100.97 % |
| fast against reference | ff | 1.78 % | 0.00 % | 3.07 % | 10.74 % | 4.80 % | 0.14 % | 100.49 % |
| reference against fine | tt | 0.79 % | 0.00 % | 1.87 % | 18.96 % | 0.42 % | 0.06 % | 119.47 % |
| reference against fine | ss | 0.89 % | 0.00 % | 9.32 % | 10.52 % | 0.78 % | 0.04 % | 86.55 % |
| reference against fine | ff | 0.62 % | 0.00 % | 3.21 % | 8.94 % | 0.51 % | 0.05 % | 122.12 % |
| fast against fine | tt | 0.78 % | 0.00 % | 1.57 % | 36.22 % | 6.45 % | 0.08 % | 100.08 % |
| fast against fine | ss | 1.13 % | 0.00 % | 2.07 % | 9.92 % | 3.62 % | 0.10 % | 100.70 % |
| fast against fine | ff | 1.98 % | 0.00 % | 0.90 % | 5.85 % | 5.10 % | 0.14 % | 101.17 % |

Against the fine judge, entry by entry (within = 5 %, or lib_compare.ABS_TOL); the fast
method must be within wherever the reference is.  The fine judge took 2170 s wall, 5933 s CPU.
Leakage is not the same measurement: the reference's (and so the judge's) is the mean of
the supply-current samples of one fixed-step run through every state, which moves with the
step; the fast method's is each state's DC leakage from its captured deck (char/README.md,
"Sequential cells").

| quantity | entries | reference within | fast within | fast beyond where the reference is within |
|---|---|---|---|---|
| delay | 1176 | 1176 | 1176 | 0 |
| transition | 1176 | 1173 | 1176 | 0 |
| constraint | 324 | 316 | 319 | 3 |
| power | 1050 | 1050 | 1050 | 0 |
| capacitance | 51 | 51 | 51 | 0 |
| leakage | 48 | 4 | 0 | 4 |

* constraint: 3 entries, the worst rotlay_sc__tt_025C_1v80.lib: rotlay_sc__dff_1 pin D timing CLK hold_rising  rise_constraint[2][0]: judge 0.0291681, reference 0.0287609, fast 0.0276177 (|fast - judge| 1.55 ps; setup and hold are searched to 2 ps x the corner's time scale, the judge's own resolution too)
* leakage: 4 entries, the worst rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__dff_1 leakage when "!CLK&!D&Q": judge 208.88, reference 200.06, fast 0.037899 (|fast - judge| 208.8 nW)

Sequential part: 2907 s, finished 2026-12-17 12:46 (commit c6b4512), 3 parallel sessions, machine load average 11.0 at the start, 3.3 at the end.
Its fine judge: finished 2026-12-17 12:46 (started on commit db83958), kept while the reference writes the same Liberty, byte for byte, as the reference run beside it.
