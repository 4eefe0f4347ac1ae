# Rotlay

Rotlay is a small SKY130 library-design project: `rotlay`, a C++17 layout generator,
turns symbolic stick descriptions of leaf cells into signed-off layout (library
`rotlay_sc` on the relaxed rules in a 4.08 um row, and from the same sticks the dense
library `rotlay_sd` on the minimum rules in the kit's 2.72 um row, whose cells abut
`sky130_fd_sc_hd` cells), and the same router stacks them into pitch-matched datapath macros
(`rotlay_dp8`, `rotlay_dp16`, `rotlay_dp32`: 4:1 operand select, a rotator by 0..7 and a
tri-state result bus; the widths are `WIDTHS` in the Makefile; `rotlay_dp8_sd` from the
dense library), and `rotlay_dprf8/16/32`: the datapath with a register file of 8 words
whose read port drives the same bus (`docs/dprf.md`, `make dprf`).
Besides the datapath leaves, the libraries hold the gates, clock buffers, tie and decap
cells a synthesis tool needs, a D flip-flop, and the register file's latch, read port and
word-clock driver (`docs/leaves.md`); sequential cells get setup, hold and clock-to-output
arcs from our own ngspice runs (`char/README.md`).
Everything is checked with the open tools a foundry customer would use: Magic DRC
(`drc(full)`), the kit's KLayout deck, netgen LVS against hand-written CDL, and ngspice
on Magic-extracted netlists with parasitics. The extraction runs Magic on a heap at fixed
addresses (`flow/detheap.c`), so that a netlist, and the Liberty made from it, is the same
to the byte on every machine (gate stage `extract-repro`; a CI machine had regenerated a
Liberty differing in its 7th digit).

## On a fresh machine

```
bash .ci/setup      # installs the Debian packages the C++ build needs, checks the EDA tools and the kit
make                # builds rotlay, generates and signs off every cell, writes the reports
make test           # the sign-off gate (what CI runs through .ci/run)
```

`make` uses every core: it runs as `make -j$(nproc)` unless given `-jN` (or `NPROC=N`), and
runs its independent steps in parallel. Every ngspice, Magic and KLayout run that a step's
own pool starts waits for a job slot of that make (`flow/jobslot`), so at most N run at
once. Every step has a real output or a stamp under `build/stamp/` with its real inputs: a
second `make` does nothing (`flow/uptodate`, a gate stage, checks it), and an edited input
redoes only the steps that read it. `flow/make_times` clones the current commit, times a
fresh-clone `make` step by step and writes `reports/make-times.md` (the goal: 30 minutes on
eight cores, `make targets`). `make test` starts from an empty
`build/`, rebuilds the tool and every cell from source, and ends with one line per
stage, its wall and CPU time, and `N passed, N failed` (the times of a 2-core run are in
`reports/ci-times.md`). The stages run one after another, but for three groups that run
in the background beside them, filling the cores a serial stage leaves idle: the sanitizer
build and runs (from the start), the ORFS blocks (gcd, the block, the mixed block, the
macro as a hard macro, and their damages; each an OpenROAD run on one thread, in two
chains, once the cells and their LEF exist) and the register file's ngspice function and
its damage; they are counted where the blocks stand.

`make` runs: the tool; every cell (`cells`), its DRC/LVS sign-off between taps
and in the abutment arrays (`signoff`), its function on the extracted netlist at every corner
(`func`); the LEF (`lef`) and Liberty (`liberty`, ngspice on the extracted cells, the long
step); the macros of every width (`macro`, `macro-signoff`, `equiv`, `macro-func`) and the timing
model of the widths in `MACRO_LIB_WIDTHS` (`macro-liberty`: 8 and 16 bits today; 32 is an unmet
row of `make targets`);
rotlay_dprf<W> (`dprf`: build, audit, sign-off, equivalence; `dprf-func`: ngspice on the
extracted dprf8; `compare-dprf`: against Yosys + ORFS, `compare/dprf`); the
XOR against the kit (`xor`); the routed block of every row cell (`block`,
`reports/block.md`); the dense cells beside the kit's in an ORFS block (`mixed`,
`reports/mixed.md`); ORFS's own gcd on the dense cells alone beside ORFS's stock sky130hd
run, both pushed to their best clock period (`gcd`, `reports/gcd.md`, `block/gcd/README.md`);
each macro with a timing model used as a hard macro in an ORFS block (`macro-use`,
`reports/macro-use-dp<W>.md`); our benches on kit cells (`validate`, `reports/validate.md`) and
each leaf beside its nearest hd cell (`vs-hd`, `reports/vs_hd.md`); the comparison with
Yosys + ORFS on sky130_fd_sc_hd (`compare`, `reports/compare.md`; its ORFS runs start at
once, `compare-orfs`, as they need neither the tool nor the cells); the other reports.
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
| `tech/sky130/` | `rules.txt` (min and relaxed value per rule, two-cut landings), `layers.txt` (kit layer names and GDS numbers, Magic types), `stdcell.txt` (rotlay_sc's row template: the track grid), `stdcell_sd.txt` (rotlay_sd's: the kit's row, checked against the kit by `flow/kit_row.py`), `corners.txt` (the corners and what each check uses them for, `docs/corners.md`) |
| `cells/<function>/` | per cell: the stick file (the source of the layout in every library, with the sizes each takes), the hand-written CDL of each library, the Verilog model (rotlay_sd's derived from rotlay_sc's by `flow/lib_verilog.py`) |
| `flow/` | sign-off glue: Magic Tcl, netgen, KLayout Python, the gate (`flow/gate`) and the damage checks |
| `char/` | characterisation: ngspice benches and Liberty writer (`char/README.md`) |
| `macro/` | the slice descriptions (`slice.txt`, `slice_dprf.txt`), the macros' netlists and behavioural models; `func/` (ngspice on the extracted macro; `check_dprf` for rotlay_dprf8), `char/` (its Liberty), `use/` (the macro placed as a hard macro by ORFS) |
| `block/` | a block of every row cell, synthesised onto our Liberty and routed by OpenROAD (`block/README.md`); `block/mixed/`: the same block with its hand-written port in rotlay_sd cells beside the kit's cells in the rows of an ORFS block (`block/mixed/README.md`, `reports/mixed.md`) |
| `block/gcd/` | ORFS's gcd (used where it lies in `$FLOW_HOME`) on `rotlay_sd` alone through an ORFS platform of ours (`block/gcd/platform`), signed off, beside the stock sky130hd run (`block/gcd/README.md`, `reports/gcd.md`) |
| `compare/` | the baseline: the same function by Yosys + ORFS on sky130_fd_sc_hd, and the measurements of both sides (`compare/README.md`) |
| `lib/` | committed Liberty and LEF |
| `reports/` | generated reports (never typed by hand) |
| `targets.txt` | every promised figure and where it is read (`make targets`) |
| `docs/` | the stick format, the bit pitch, the leaf set, the router, the Euler solver |
| `tests/` | unit tests (ctest) on cases we write in `tests/cases/`; files from elsewhere in `tests/fixtures/` |

## The tool

```
rotlay cell STICK... [--with STICK] [--library L] [--rules min|relaxed] [--tech DIR] [--out DIR] [--reports DIR]
rotlay cell STICK... [--library L] --lef FILE  # the LEF abstract of the cells
rotlay cell cells/inv/rotlay_sc__inv_1.stick --library rotlay_sd --rules min   # the dense rotlay_sd__inv_1
rotlay euler tests/cases/euler/nand2.graph     # gate order of a pull-down/pull-up graph pair
rotlay route tests/cases/route/detour.grid     # Lee router on a hand-written grid
rotlay rules [--library L]                     # checks the rule table, prints the row template's derivation
rotlay assemble macro/slice.txt [--width N]    # the macro from the slice description
rotlay audit build/cells/rotlay_sc__inv_1.gds  # cuts per contact/via node, read back from any GDS
rotlay audit GDS --fits [--list]               # also: single cuts between leaves where a second cut fits
```

### Bad input

Bad input stops with one line `FILE:LINE: message` on stderr (`FILE: byte N: message`
for a GDS file, `<command line>:N: message` for the N-th word after `rotlay`), exit
status 2, and nothing written: every output of a run is written to a temporary name
beside its target and renamed into place only when the whole run has succeeded, and
folders are made only then. What every reader checks:

* Numbers: the whole word, in its range (`m=2abc`, `width 3abc`, `w=8bits` and
  `cost 2147483648` are errors, not 2, 3, 8 or a wrapped value); lengths in um exact to
  1 nm, on the 5 nm grid where they are drawn.
* Keys: unknown keywords, and statements that may appear once (`cell`, `class`,
  `order`, `width`, `reserve`; `macro`, `width`, `ports`; a rule, a layer, a stdcell
  parameter, a `dir` or `option` of a grid) given twice.
* Physical sense against the tech data: widths, spacings and areas in `rules.txt` > 0
  (only enclosures and extensions may be 0), relaxed >= min; GDS layer numbers unique
  in `layers.txt`; `stdcell.txt` lengths > 0 and on the grid, `device.length` equal to
  the drawn `poly.width`, rails at least the metal's minimum width, the track pitch at
  least width + spacing, the column pitch at least a contact's clearance to a gate;
  stick devices at least `device.width.min` and at most the row's strip; supplies never pins of another direction (VPWR power, VGND ground, the
  bulks implied), no gate on a supply, VGND only on n and VPWR only on p diffusion.
* Names: cells, nets, pins, instances, layers and the macro are ASCII letters, digits
  and `_` (nets also `[]`), a letter first, at most 80 characters: no path separator
  can make `--out` write elsewhere. Names that differ only in case are refused where
  SPICE would merge them. Statements are printable ASCII (comments may be anything).
* Sizes and work, each with the limit named in its message: 64 transistors a side in
  a cell or graph (the Euler solver's bit masks); the exact Euler search stops at 2·10^6
  nodes or 2·10^9 column evaluations and a greedy order takes over (`method:` says
  which limit stopped it); a stick's `order` is checked in at most 2·10^6 placements;
  grid cases at most 2·10^6 cells, 5000 nets, costs 0..1000, offsets within ±32; the
  router stops after 5·10^7 wave steps (the failed nets say so); GDS files at most
  64 levels deep, no reference loop, AREFs of at most 2^22 instances, at most 10^7
  shapes once flattened, database units from 1 pm to 1 um; text inputs at most 4 MB.

A generator failure on well-formed input (a cell that does not route, a macro whose
drivers do not fit) is reported at the stick file's `cell` line or the slice's `macro`
line. `tests/cases/bad/` holds one small case per failure class, with the message it
must produce; `tests/bad/run_cases.py` runs them (ctest `bad_inputs`), and
`flow/sanitize` runs the unit tests, these cases, every cell of every library and the macro
under AddressSanitizer and UndefinedBehaviorSanitizer (a gate stage; built at -O0, which
compiles ten times faster than -O2 with the sanitizers and hides nothing from them).

## Packages

Everything the build needs comes from Debian: `cmake`, `gcc`/`g++`, `libboost-dev`
(Boost Polygon), `libboost-graph-dev` (Boost Graph), `liblemon-dev` (LEMON). The EDA
tools (magic, netgen, klayout with its Python module for `/usr/bin/python3`, ngspice,
yosys, openroad, OpenSTA, iverilog) and the sky130A kit under `$PDK_ROOT` are used
where they lie; nothing of theirs is copied into the repository.
