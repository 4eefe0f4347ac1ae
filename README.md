# Rotlay

Rotlay is a small SKY130 library-design project: `rotlay`, a C++17 layout generator,
turns symbolic stick descriptions of leaf cells into signed-off layout (library
`rotlay_sc`), and the same router stacks them into a pitch-matched datapath macro
(`rotlay_dp8`: 4:1 operand select, a three-stage rotator and a tri-state result bus).
Everything is checked with the open tools a foundry customer would use: Magic DRC
(`drc(full)`), the kit's KLayout deck, netgen LVS against hand-written CDL, and ngspice
on Magic-extracted netlists with parasitics.

## On a fresh machine

```
bash .ci/setup      # installs the Debian packages the C++ build needs, checks the EDA tools and the kit
make                # builds rotlay, generates and signs off every cell, writes the reports
make test           # the sign-off gate (what CI runs through .ci/run)
```

`make` uses every core (`make NPROC=2` to limit it). `make test` starts from an empty
`build/`, rebuilds the tool and every cell from source, and ends with one line per
stage, its time, and `N passed, N failed` (the times of a 2-core run are in
`reports/ci-times.md`).

`make` runs, in order: the tool; every cell (`cells`), its DRC/LVS sign-off between taps
and in the abutment arrays (`signoff`), its function on the extracted netlist at every corner
(`func`); the LEF (`lef`) and Liberty (`liberty`, ngspice on the extracted cells, the long
step); the macro (`macro`, `macro-signoff`, `equiv`, `macro-func`, `macro-liberty`); the
XOR against the kit (`xor`); the routed block of every row cell (`block`,
`reports/block.md`); the macro used as a hard macro in an ORFS block (`macro-use`,
`reports/macro-use.md`); our benches on kit cells (`validate`, `reports/validate.md`) and
each leaf beside its nearest hd cell (`vs-hd`, `reports/vs_hd.md`); the comparison with
Yosys + ORFS on sky130_fd_sc_hd (`compare`, `reports/compare.md`); the other reports.
Each of these is also a target of its own.

## What we promise, and what is still unmet

`targets.txt` (at the repository root) lists every figure Rotlay promises, one a line:
an id, what is measured, the report and the row/column it is read from, the comparison
(`<=`, `>=`, `==`) and the goal (the customer's requirements and issues 14-20: the macro
against the best synthesised baseline at every width, the dense library against the kit,
rotlay_dprf8, gcd, three corners, gate and build times, sign-off results).
`make targets` (`flow/targets.py`) reads every figure from the generated reports, never a
typed number, prints each unmet row with its measured value and goal, and ends with
`N unmet`; a missing report, section, row or column is unmet and says so. The gate prints
the list at its end (unmet rows do not fail it; a malformed `targets.txt` gives
`targets.txt:LINE: message` and does). `make release VERSION=x.y` tags only when `N` is 0.
A report that holds a promised figure keeps the row label and column header the target
names (`flow/targets_read.py` says how a row is found); a goal is never loosened to leave
the list.

Reports, LEF, Liberty and docs carry no machine paths: report generators write paths
relative to the repository, or as `$PDK_ROOT` / `$FLOW_HOME` (`flow/machine_paths.py`), and
the gate stage `machine-paths` (`make paths`, `flow/check_paths.py`) fails on an absolute
path of the build machine in any committed text file.

## What is where

| path | what |
|---|---|
| `src/` | the tool: `rules` (rule table, layers, row template data), `stick` (the stick format), `euler` (gate order), `route` (Lee maze router), `expand` (sticks to rectangles), `io` (GDS and .mag writers, GDS reader), `audit` (self-check, single-cut audit), `assemble` (slice and macro) |
| `tech/sky130/` | `rules.txt` (min and relaxed value per rule, two-cut landings), `layers.txt` (kit layer names and GDS numbers, Magic types), `stdcell.txt` (the track grid), `corners.txt` (the corners and what each check uses them for, `docs/corners.md`) |
| `cells/<function>/` | per cell: the stick file (the source of the layout), the hand-written CDL, the Verilog model |
| `flow/` | sign-off glue: Magic Tcl, netgen, KLayout Python, the gate (`flow/gate`) and the damage checks |
| `char/` | characterisation: ngspice benches and Liberty writer (`char/README.md`) |
| `macro/` | the slice description, the macro's netlists and behavioural model; `func/` (ngspice on the extracted macro), `char/` (its Liberty), `use/` (the macro placed as a hard macro by ORFS) |
| `block/` | a block of every row cell, synthesised onto our Liberty and routed by OpenROAD (`block/README.md`) |
| `compare/` | the baseline: the same function by Yosys + ORFS on sky130_fd_sc_hd, and the measurements of both sides (`compare/README.md`) |
| `lib/` | committed Liberty and LEF |
| `reports/` | generated reports (never typed by hand) |
| `targets.txt` | every promised figure and where it is read (`make targets`) |
| `docs/` | the stick format, the bit pitch, the leaf set, the router, the Euler solver |
| `tests/` | unit tests (ctest) on cases we write in `tests/cases/`; files from elsewhere in `tests/fixtures/` |

## The tool

```
rotlay cell STICK... [--with STICK] [--rules min|relaxed] [--out DIR] [--reports DIR]
rotlay euler tests/cases/euler/nand2.graph     # gate order of a pull-down/pull-up graph pair
rotlay route tests/cases/route/detour.grid     # Lee router on a hand-written grid
rotlay rules                                   # checks the rule table, prints the row template's derivation
rotlay audit build/cells/rotlay_sc__inv_1.gds  # cuts per contact/via node, read back from any GDS
```

Bad input (a malformed stick file, rule table, graph or grid case) stops with the file
and line and a non-zero exit, and writes nothing.

## Packages

Everything the build needs comes from Debian: `cmake`, `g++`, `libboost-dev`
(Boost Polygon), `libboost-graph-dev` (Boost Graph), `liblemon-dev` (LEMON). The EDA
tools (magic, netgen, klayout with its Python module for `/usr/bin/python3`, ngspice,
yosys, openroad, OpenSTA, iverilog) and the sky130A kit under `$PDK_ROOT` are used
where they lie; nothing of theirs is copied into the repository.
