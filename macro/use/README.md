# macro/use/ — rotlay_dp8, dp16 and dp32 used as hard macros

`run --width W` (`make -C macro/use`, `make macro-use` at the top for every width) proves
that the macro's abstract (`lib/rotlay_dp<W>.lef`), its timing model
(`lib/rotlay_dp<W>__*.lib`) and its GDS are usable by a stock flow: ORFS (sky130hd,
`$FLOW_HOME`) places `rotlay_dp<W>` in a block of hd cells (`rtl/rotlay_use.v`: a
flip-flop on every macro input and output, a registered parity of Y; the width and the
macro from the defines `ROTLAY_W`, `ROTLAY_DP`), routes it, merges the GDS and signs it
off. The die is 150 um wide and grows with the macro's height (`ROTLAY_USE_ROWS`).

| step | what | tool |
|---|---|---|
| macro | assembles the macro from the tree; the committed LEF and structural netlist must equal the fresh ones | rotlay |
| abstract | `scripts/abstract_check.py`: every drawn shape of the macro (li1, met1..met5) inside a LEF PIN/OBS rectangle, every LEF pin on drawn metal, SIZE = prBoundary, signal pins on the sky130hd tracks | KLayout (Python) |
| orfs | synthesis (the macro a black box), floorplan with the macro fixed on the track grid (`orfs/macro_place.tcl`), PDN, placement, CTS, routing, GDS merge | ORFS |
| route | detailed-router violations, DRC report and antenna check all zero | OpenROAD logs |
| pdn | the block's met4 straps reach the macro's straps (`scripts/pdn_check.tcl`) | OpenROAD |
| magic, klayout | `drc(full)` (hierarchical and flattened) and the kit's `sky130A_mr.drc` on the merged GDS | Magic, KLayout |
| sim | the synthesised and routed netlists against the specification (`tb/tb_use.v`) with the macro's behavioural model | Icarus |
| sta | setup at the setup corners, hold at the hold corners of `tech/sky130/corners.txt` (tt, ss setup; tt, ss, ff hold) with the macro's Liberty | OpenSTA |
| overmacro | which block shapes ORFS put over the macro (reported) | KLayout |
| render, report | `reports/macro-use-dp<W>.md`, `reports/img/macro-use-dp<W>.png` | KLayout |

`run --lef FILE --gds FILE` takes another abstract or layout (a damaged copy must fail);
`--out DIR` keeps everything, report included, under DIR.
