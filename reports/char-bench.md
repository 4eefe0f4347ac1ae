# Characteriser benchmark: the fast method against the reference (generated)

Written by `make -C char bench` (char/char_bench.py); do not edit.  2026-12-16.

Cells: rotlay_sc__inv_1, rotlay_sc__buf_1, rotlay_sc__mux2_1, rotlay_sc__ebufn_1, rotlay_sc__seldrv_1; corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; 30 arcs, 15 cell-corners; 3 parallel ngspice runs; 3 runs of each method, interleaved.  Machine load average 13.8 at the start, 15.9 at the end (8 cores visible, shared with other work).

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
| speed-up per arc (reference / fast, wall) | 5.90 | 6.19 | 6.26 | 6.19 | 5.90 | 6.26 |
| speed-up per arc (reference / fast, CPU) | 7.44 | 7.42 | 7.07 | 7.42 | 7.07 | 7.44 |
| speed-up per cell (reference / fast, wall) | 7.72 | 7.42 | 8.07 | 7.72 | 7.42 | 8.07 |
| speed-up of the whole run (wall) | 7.09 | 6.87 | 7.21 | 7.09 | 6.87 | 7.21 |
| reference: s per arc | 18.21 | 19.75 | 20.32 | 19.75 | 18.21 | 20.32 |
| fast: s per arc | 3.08 | 3.19 | 3.25 | 3.19 | 3.08 | 3.25 |
| reference: CPU s per arc | 10.79 | 11.48 | 12.82 | 11.48 | 10.79 | 12.82 |
| fast: CPU s per arc | 1.45 | 1.55 | 1.81 | 1.55 | 1.45 | 1.81 |
| reference: s per cell and corner | 56.80 | 56.43 | 64.06 | 56.80 | 56.43 | 64.06 |
| fast: s per cell and corner | 7.36 | 7.61 | 7.94 | 7.61 | 7.36 | 7.94 |
| reference: whole run, s | 298 | 296 | 333 | 298 | 296 | 333 |
| fast: whole run, s | 42 | 43 | 46 | 43 | 42 | 46 |

### Per cell (median over the runs, s of wall time)

| cell | corner | arcs | reference: arcs | fast: arcs | reference: all | fast: all | speed-up, all |
|---|---|---|---|---|---|---|---|
| rotlay_sc__inv_1 | tt | 1 | 15.8 | 0.9 | 29.7 | 1.7 | 17.8 |
| rotlay_sc__inv_1 | ss | 1 | 14.6 | 1.0 | 29.6 | 1.6 | 18.7 |
| rotlay_sc__inv_1 | ff | 1 | 16.3 | 1.2 | 29.5 | 1.6 | 18.1 |
| rotlay_sc__buf_1 | tt | 1 | 13.7 | 1.1 | 28.3 | 2.1 | 13.4 |
| rotlay_sc__buf_1 | ss | 1 | 17.4 | 1.8 | 32.2 | 3.3 | 9.6 |
| rotlay_sc__buf_1 | ff | 1 | 15.1 | 1.6 | 28.8 | 2.4 | 12.1 |
| rotlay_sc__mux2_1 | tt | 4 | 65.1 | 9.9 | 82.9 | 12.2 | 6.8 |
| rotlay_sc__mux2_1 | ss | 4 | 79.2 | 10.7 | 107.0 | 11.6 | 9.2 |
| rotlay_sc__mux2_1 | ff | 4 | 75.8 | 11.5 | 93.7 | 13.0 | 7.2 |
| rotlay_sc__ebufn_1 | tt | 2 | 39.4 | 7.5 | 69.0 | 8.8 | 7.9 |
| rotlay_sc__ebufn_1 | ss | 2 | 48.7 | 9.1 | 84.8 | 10.8 | 7.9 |
| rotlay_sc__ebufn_1 | ff | 2 | 37.9 | 7.6 | 73.1 | 9.4 | 7.8 |
| rotlay_sc__seldrv_1 | tt | 2 | 41.9 | 9.2 | 61.1 | 10.8 | 5.7 |
| rotlay_sc__seldrv_1 | ss | 2 | 53.6 | 9.5 | 73.2 | 11.8 | 6.2 |
| rotlay_sc__seldrv_1 | ff | 2 | 37.2 | 10.6 | 53.2 | 11.5 | 4.6 |

### The levers one by one (one run each, wall time)

| method | what it adds | s per arc | CPU s per arc | speed-up per arc against the reference (median run) |
|---|---|---|---|---|
| reference | the characteriser as it was | 19.75 | 11.48 | 1.00 |
| flat | the kit models flattened into one file (5.6 s to 0.2 s per ngspice start) | 5.16 | 4.31 | 3.82 |
| edge | one run per cell and corner, one transient per edge from DC, stopped when settled (the reference's fixed step), one OpenMP thread, only the measured vectors kept | 3.93 | 2.19 | 5.03 |
| fast | time steps by truncation-error control (newtrunc), crossings refined by a cubic, the KLU solver | 3.19 | 1.55 | 6.19 |

## Accuracy

Every table of two Liberty files (the last run of each method), entry by entry
(char/lib_compare.py: |a - b| / max(|a|, |b|, floor), the floor 1 % of the table's
largest value, for energies of the cell's largest energy; a table of the second file
is read at the first one's loads when their grids differ).  The judge of both is the
fine run: the fast method's one-transient-per-edge runs, each to a settled supply, at
the reference's fixed step divided by 10 and without truncation-error control.

| compared | corner | delay | disable | transition | power | capacitance | leakage |
|---|---|---|---|---|---|---|---|
| fast against reference | tt | 1.79 % | 50.46 % | 2.29 % | 24.54 % | 2.23 % | 0.39 % |
| fast against reference | ss | 2.12 % | 52.55 % | 2.54 % | 5.55 % | 2.33 % | 0.44 % |
| fast against reference | ff | 2.20 % | 142.42 % | 4.34 % | 29.08 % | 2.24 % | 1.62 % |
| reference against fine | tt | 1.80 % | 50.34 % | 2.57 % | 24.37 % | 2.17 % | 0.63 % |
| reference against fine | ss | 2.20 % | 53.14 % | 3.02 % | 5.33 % | 2.23 % | 0.44 % |
| reference against fine | ff | 2.26 % | 150.71 % | 4.47 % | 28.42 % | 2.14 % | 1.70 % |
| fast against fine | tt | 0.82 % | 4.50 % | 1.52 % | 10.43 % | 0.20 % | 0.66 % |
| fast against fine | ss | 1.19 % | 4.64 % | 1.93 % | 5.97 % | 0.16 % | 0.07 % |
| fast against fine | ff | 1.38 % | 16.36 % | 1.41 % | 5.86 % | 0.19 % | 0.12 % |

Worst entries, fast against reference (all corners):

* delay: 2.20 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate cell_fall[0][5]: 0.1974235 against 0.1930886)
* disable: 142.42 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_rise[6][5]: 0.0144695 against -0.0061376)
* transition: 4.34 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate fall_transition[6][4]: 0.1039861 against 0.0994694)
* power: 29.08 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z internal_power A  fall_power[1][4]: 0.0009481 against 0.0013754)
* capacitance: 2.33 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin TE_B fall_capacitance: 0.0043296 against 0.0044329)
* leakage: 1.62 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00025835 against 0.00025417)

Worst entries, reference against fine (all corners):

* delay: 2.26 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate cell_fall[0][5]: 0.1929524 against 0.1974235)
* disable: 150.71 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_rise[6][5]: -0.0073379 against 0.0144695)
* transition: 4.47 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing A combinational positive_unate fall_transition[6][4]: 0.0993384 against 0.1039861)
* power: 28.42 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z internal_power A  fall_power[1][4]: 0.0013655 against 0.0009481)
* capacitance: 2.23 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin TE_B fall_capacitance: 0.0044283 against 0.0043296)
* leakage: 1.70 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00025396 against 0.00025835)

Worst entries, fast against fine (all corners):

* delay: 1.38 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__buf_1 pin X timing A combinational positive_unate cell_rise[6][0]: 0.0057838 against 0.0059355)
* disable: 16.36 % (rotlay_sc__ff_n40C_1v95.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_disable positive_unate cell_rise[6][5]: -0.0073379 against -0.0061376)
* transition: 1.93 % (rotlay_sc__ss_100C_1v60.lib: rotlay_sc__ebufn_1 pin Z timing TE_B three_state_enable negative_unate rise_transition[6][0]: 0.6891564 against 0.7026858)
* power: 10.43 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__ebufn_1 pin Z internal_power TE_B !A rise_power[6][1]: -0.0006624 against -0.0005354)
* capacitance: 0.20 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__mux2_1 pin S_B rise_capacitance: 0.0016544 against 0.0016577)
* leakage: 0.66 % (rotlay_sc__tt_025C_1v80.lib: rotlay_sc__ebufn_1 leakage when "!A&!TE_B": 0.00054625 against 0.00054986)

Within the re-simulation tolerance (5 %, or 1 ps / 0.5 fJ for entries near zero:
lib_compare.ABS_TOL), worst ratio among the entries beyond the absolute tolerance:

| compared | delay | disable | transition | power | capacitance | leakage | verdict |
|---|---|---|---|---|---|---|---|
| fast against reference | 2.20 % | 142.42 % | 4.34 % | 4.13 % | 2.33 % | 1.62 % | beyond in disable |
| reference against fine | 2.26 % | 150.71 % | 4.47 % | 4.13 % | 2.23 % | 1.70 % | beyond in disable |
| fast against fine | 1.19 % | 16.36 % | 1.93 % | 0.00 % | 0.20 % | 0.66 % | beyond in disable |

The fine judge took 541 s.

Total bench time 1745 s.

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
| CPU speed-up, all cell-corners (reference / fast) | 7.71 | 7.51 | 7.61 | 7.51 | 7.71 |
| CPU speed-up, the slowest cell-corner's | 3.46 | 4.84 | 4.15 | 3.46 | 4.84 |
| wall speed-up of the whole run | 7.39 | 6.56 | 6.98 | 6.56 | 7.39 |
| reference: CPU s per cell-corner | 91.4 | 95.5 | 93.5 | 91.4 | 95.5 |
| fast: CPU s per cell-corner | 11.9 | 12.7 | 12.3 | 11.9 | 12.7 |
| reference: transients | 3017 | 3017 | 3017 | 3017 | 3017 |
| fast: transients | 3065 | 3065 | 3065 | 3065 | 3065 |

### Per cell-corner (median over the runs)

| cell | corner | reference: transients | fast: transients | reference: CPU s | fast: CPU s | CPU speed-up |
|---|---|---|---|---|---|---|
| rotlay_sc__dff_1 | tt | 429 | 412 | 137.6 | 17.5 | 7.85 |
| rotlay_sc__dff_1 | ss | 445 | 446 | 194.5 | 19.5 | 9.98 |
| rotlay_sc__dff_1 | ff | 426 | 423 | 141.7 | 19.6 | 7.28 |
| rotlay_sc__lat_1 | tt | 564 | 586 | 26.8 | 5.3 | 5.00 |
| rotlay_sc__lat_1 | ss | 582 | 608 | 35.2 | 5.7 | 6.24 |
| rotlay_sc__lat_1 | ff | 571 | 590 | 25.0 | 6.1 | 4.15 |

### Accuracy of the sequential cells

Every table of the Liberty files of the last run of each method (char/lib_compare.py, as
above; `constraint` = setup and hold), worst relative difference per corner:

| compared | corner | delay | disable | transition | constraint | power | capacitance | leakage |
|---|---|---|---|---|---|---|---|---|
| fast against reference | tt | 0.78 % | 0.00 % | 1.48 % | 39.41 % | 6.19 % | 0.84 % | 100.10 % |
| fast against reference | ss | 1.10 % | 0.00 % | 8.39 % | 19.91 % | 3.52 % | 4.26 % | 100.97 % |
| fast against reference | ff | 1.78 % | 0.00 % | 3.07 % | 10.01 % | 4.80 % | 1.64 % | 100.49 % |
| reference against fine | tt | 0.79 % | 0.00 % | 1.87 % | 19.00 % | 0.42 % | 0.06 % | 120.22 % |
| reference against fine | ss | 0.89 % | 0.00 % | 9.32 % | 10.58 % | 0.79 % | 0.04 % | 73.45 % |
| reference against fine | ff | 0.62 % | 0.00 % | 3.21 % | 9.01 % | 0.51 % | 0.05 % | 122.06 % |
| fast against fine | tt | 0.78 % | 0.00 % | 1.57 % | 36.20 % | 6.46 % | 0.85 % | 100.08 % |
| fast against fine | ss | 1.13 % | 0.00 % | 2.07 % | 9.34 % | 3.62 % | 4.25 % | 100.89 % |
| fast against fine | ff | 1.98 % | 0.00 % | 0.89 % | 10.72 % | 5.10 % | 1.65 % | 101.18 % |

Against the fine judge, entry by entry (within = 5 %, or lib_compare.ABS_TOL); the fast
method must be within wherever the reference is.  The fine judge took 2622 s wall, 4327 s CPU.
Leakage is not the same measurement: the reference's (and so the judge's) is the mean of
the supply-current samples of one fixed-step run through every state, which moves with the
step; the fast method's is each state's DC leakage from its captured deck (char/README.md,
"Sequential cells").

| quantity | entries | reference within | fast within | fast beyond where the reference is within |
|---|---|---|---|---|
| delay | 1176 | 1176 | 1176 | 0 |
| transition | 1176 | 1173 | 1176 | 0 |
| constraint | 324 | 316 | 318 | 2 |
| power | 1050 | 1050 | 1050 | 0 |
| capacitance | 51 | 51 | 51 | 0 |
| leakage | 48 | 3 | 0 | 3 |

* constraint: 2 entries, the worst rotlay_sc__tt_025C_1v80.lib: rotlay_sc__dff_1 pin D timing CLK hold_rising  fall_constraint[0][0]: judge 0.0001292, reference 0, fast 0.001562 (|fast - judge| 1.433 ps; setup and hold are searched to 2 ps x the corner's time scale, the judge's own resolution too)
* leakage: 3 entries, the worst rotlay_sc__ss_100C_1v60.lib: rotlay_sc__dff_1 cell_leakage_power: judge 59.664, reference 59.299, fast 0.050515 (|fast - judge| 59.61 nW)

Sequential part: 1391 s, finished 2026-12-16 23:49 (commit 4bdcb60), 1 parallel sessions, machine load average 17.6 at the start, 13.5 at the end.
Its fine judge: finished 2026-12-16 23:24 (the commit at its end: 4bdcb60), kept while the reference writes the same Liberty, byte for byte, as the reference run beside it.
