# Corners

Every corner of rotlay is one line of `tech/sky130/corners.txt`; no script spells one.
The table says, per corner: the kit's name (which also names our Liberty
`lib/<lib>__<corner>.lib` and the kit's hd Liberty we compare with), a short tag (`tt`,
`ss`, `ff`: work directories, result lines, report rows), the model section of sky130A's
combined `sky130.lib.spice`, temperature and supply, the largest input slew of the Liberty
tables, the Liberty's max_transition limit, a bench time scale, and what the corner is used
for. The comment at the head of the file defines every column and every use.

| corner | used for |
|---|---|
| tt_025C_1v80 | `impl` (synthesis and place-and-route of the block and of macro/use map onto it; the compare baseline is chosen on it), Liberty, function, macro function and Liberty, setup and hold, compare delay and energy |
| ss_100C_1v60 | Liberty, function, macro function and Liberty, setup and hold, compare delay |
| ff_n40C_1v95 | Liberty, function, macro function and Liberty, hold (the min-delay corner), compare delay |

ff's numbers are the kit's: `.lib ff`, -40 C, 1.95 V; its hd Liberty's slew index ends at
1.5 ns and its `default_max_transition` is 1.5 ns, as at tt.

## Readers

* Python: `flow/corners.py` (`corners(use...)`, `impl()`, `by_short()`, `select('all'|list, use)`).
  `char/rchar/corners.py` keeps its API (`CORNERS`, `ORDER`, `slew_index`, ...) fed from the
  table (the `liberty` corners); `macro/func/macrolib.py` keeps `CORNERS[short] = (section,
  vdd, temp, name)`.
* Shell: `. flow/corners.sh` gives `corners_list USE [FIELDS]`, `corner_one USE [FIELD]` and
  `corner_libs PATTERN USE...` (`short=file` words); they call `flow/corners.py`.
* make: `$(shell flow/corners.py list --use delay --field short)`, with a `$(error)` when the
  table is bad (compare/Makefile, macro/char/Makefile, macro/use/orfs/config.mk).
* Tcl (OpenSTA): the bash caller passes `LIBS="short=file ..."`, `SETUP="..."`, `HOLD="..."`
  (block/scripts/sta.tcl, lib_check.tcl).

A bad line stops every reader with `tech/sky130/corners.txt:LINE: message` and exit 2: a
wrong number of columns, a number that is not one, a name that disagrees with its section,
temperature or supply, an unknown use, a repeated name or tag, a `setup`/`hold`/`impl` corner
without its Liberty, not exactly one `impl` line.

## Checks (gate stage `corners`, `flow/corners_check.py --damage-demo`)

* The table against the kit: the section exists in the models file; the kit's hd Liberty of
  that name exists with the same nom_temperature, nom_voltage, default_max_transition and
  inv_1 slew index.
* No tracked script spells a corner (a kit-style name, or a quoted tag) outside the table and
  its reader; prose, reports and Liberty files may.
* Damaged copies of the table (wrong supply, unknown use, repeated corner, second impl,
  missing column, hold without Liberty, a corner the kit lacks, a slew range not the kit's)
  must each be refused naming the damaged line; a script with a retyped corner must be found.

The files each corner produces are covered by the existing checks, which take their list
from the table, so a missing file fails: `char/sta_check.sh` and `char/check_resim.py`
(every `liberty` corner), `char/lib_diff.py` (the committed Liberty equals a regeneration,
every `liberty` corner), `char/damage.py` (a halved delay in every corner's file),
`macro/char/check` and `macro/char/sta_check.sh` (every `macro-liberty` corner),
`flow/func/check_all` and `macro/func/check` (every `func` / `macro-func` corner),
`block/run` (OpenSTA reads every Liberty corner; max at `setup`, min at `hold` corners;
`block/selftest` makes both fail), `macro/use/run` (setup / hold by the same uses).

## Adding a corner

1. One line in `tech/sky130/corners.txt` (the kit must have the hd Liberty of that name;
   `flow/corners_check.py` says what disagrees). `flow/corners.py plan` lists what every check
   will do at which corner.
2. Regenerate: `make liberty` (cells), `make macro-liberty` (macro), commit the new
   `lib/*__<corner>.lib`; then `make test`, and `make compare` for the report's rows.

Nothing else is edited. For example, a scratch copy of the tree with
`tt_100C_1v80 hot tt 100 1.80 1.5 1.5 1 liberty,func,macro-func,macro-liberty,setup,delay`
added: `flow/corners_check.py` passes (the kit has that Liberty); `rchar.corners.ORDER`,
`flow/func/check`, `macro/func/check`, `compare/scripts/sim.py` and the compare report list
`hot`; `make -n -C compare measure` plans `sim/delay_hot.json` on all three sides and the
baseline's OpenSTA with `sky130_fd_sc_hd__tt_100C_1v80.lib`; `block/run` passes `hot` to
lib_check and as a setup corner to sta.tcl; `char/sta_check.sh` and `macro/char/sta_check.sh`
fail on the not yet generated `lib/rotlay_sc__tt_100C_1v80.lib` and `lib/rotlay_dp8__tt_100C_1v80.lib`
until the regeneration.

Changing a corner's numbers (or its time scale) changes the Liberty of that corner;
`make -C char diff-full` then fails until it is regenerated. The cells do not depend on the
table (the top Makefile leaves it out of the layout inputs).

## Bench time scale

Benches are sized for tt and multiply by `tscale` (ss 2; ff, faster than tt, keeps 1): the
characteriser's time step (5 ps x tscale), the macro characteriser's windows, the
re-simulation checks' smallest step (char: 1 ps x tscale; macro: 20 ps x tscale), the compare
bench's largest time step
(20 ps x tscale). The compare bench's vector period is twice the corner's largest slew
(3 ns at tt and ff, 10 ns at ss).
