# flow/ — sign-off glue for rotlay_sc and rotlay_sd

This folder holds the scripts that check a generated cell: DRC in Magic and in KLayout, on
abutment arrays, and LVS with Magic and netgen. There is also an RC extraction for
simulation. All tools come from PATH and the kit from `$PDK_ROOT/sky130A`. Nothing of
the kit is copied here. Every output goes to `build/` (git ignores it).

Python: scripts that `import klayout.db` must run with **`/usr/bin/python3`**. The pyenv
`python3` first on PATH does not have the module, and the scripts' shebangs point to
`/usr/bin/python3`. `cdl2spice.py` and `lvs_check.py` need only the standard library.

| file | what it is |
|---|---|
| `signoff` | the sign-off of one cell (bash). Arrays, Magic DRC, KLayout DRC, LVS |
| `signoff_lib` | `signoff` over many cells, N in parallel, then the KLayout deck once over all their test layouts (`klayout/batch_drc.py`) |
| `klayout/batch_drc.py` | the kit's KLayout deck in one run over the test layouts of many cells (`signoff --klayout-later` work folders), each placed 10 um from the next under one top; every report item counted for the layout that holds it (the deck costs ~6 s per run whatever the size: 88 cells took 528 s of CPU one by one) |
| `extract_rc` | flat RC netlist for ngspice, with a port check; Magic runs on `detheap.c`'s fixed-address heap so that the netlist is the same on every machine; a netlist already made from the same inputs in this build is copied from `build/extract_cache/` (`EXTRACT_NO_CACHE=1` extracts anyway) |
| `detheap.c` | a deterministic heap for Magic (LD_PRELOAD, built by `extract_rc` into `build/detheap/`): Magic's extresist visits nodes in pointer-hash order, so its subnode capacitances followed the machine's memory layout (a CI machine regenerated a Liberty differing in its 7th digit) |
| `extract_repro` | gate stage `extract-repro`: the netlists of four cells under four memory layouts (ASLR on/off, stack limit) must be byte-identical; a changed capacitor must be caught |
| `spice_models.py` | the kit's models of a corner as one flattened file, and (`lean`) cut to what a bench uses (`modeltrim.py`); `check` proves both give results identical to the bit |
| `modeltrim.py` | cuts a model file to the subcircuits, cards, parameters and gate-length bins a netlist uses: ngspice parses 0.3 instead of 2.9 MB (0.08 s instead of 0.5 s per run) |
| `rc_conserve.py` | puts the C-only extraction's capacitance on extresist's resistor network, once (called by `extract_rc` and `compare/scripts/extract.sh`) |
| `cap_check.py` | per net, the RC netlist's total capacitance against the C-only extraction's |
| `cap_check_all` | `cap_check.py` for every cell and the macro, each against an independent `extract_rc --mode c` run (gate stage `rc-caps`) |
| `rc_nets.py` | reads flat netlists; which net each resistor subnode belongs to |
| `sanitize` | the gate's `sanitizers` stage: unit tests and `tests/cases/bad/` under ASan + UBSan (build/asan), after two deliberate faults show a report is caught |
| `cdl2spice.py` | our CDL (M cards, SI units) → the X-instance / µm form that netgen needs |
| `lvs_check.py` | the verdict on a netgen run (netgen always exits 0) |
| `klayout/arrays.py` | builds `<cell>__taprow`, `<cell>__array` and `<cell>__pairs` (KLayout Python) |
| `klayout/lyrdb_count.py` | counts `<item>`s of a KLayout report, per category and per test layout |
| `magic/signoff.tcl` | the single Magic run of `signoff`: DRC of every layout plus the LVS extraction |
| `magic/extract_rc.tcl` | the Magic run of `extract_rc` |
| `damage.py` | writes damaged copies of a GDS, to show that each check can fail |
| `kit_neighbours.txt` | the kit cells the dense cells abut in the pairs layout (`make signoff-pairs`) |
| `kit_row.py` | the dense row template (`tech/sky130/stdcell_sd.txt`) against the kit's cells: site, rails, nwell and implant edges measured in the kit's GDS and tech LEF (gate stage `kit-row`) |
| `lib_verilog.py` | the dense library's Verilog models from rotlay_sc's (same function, its names); `--check` in the gate's `verilog-models` stage |
| `selftest/mk_testcells.py` | hand-made test cells of our own (inverter, buffer, tap); **not** library cells |
| `selftest/port_experiment.sh` | the pin/label experiment behind "Pin and label conventions" |
| `selftest/damage_matrix.sh` | runs every damage through `signoff` and tabulates which check catches it |
| `../tests/fixtures/*.cdl` | CDL of the self-test cells |
| `jobslot` | runs a program in a job slot of the make that runs it (GNU make's jobserver); the top Makefile puts wrappers of ngspice, Magic and KLayout that call it first on PATH (`build/slots/`), so `make -jN` runs at most N of them however many pools run at once (tests: `tests/flow/test_jobslot.py`, gate stage `jobslot`) |
| `step_time` | make's SHELL while `make_times` times a build: appends each recipe line's step, target, start, end and status to a file |
| `make_times` | a timed fresh-clone `make`: clones the commit, runs `make -jN` there, writes `reports/make-times.md` (every step's start, end, wall time and job time) |
| `uptodate` | gate stage `make-uptodate`: after the gate, `make -q` of the steps it ran through make finds nothing to do, and a newer input makes one out of date |

## flow/signoff

```
flow/signoff <cell> <path/to/cell.gds> [--cdl FILE] [--tap CELL] [--work DIR]
             [--rows N] [--cols M] [--pairs C2,C3,...] [--libdir DIR]
```
Example: `flow/signoff rotlay_sc__inv_1 build/cells/rotlay_sc__inv_1.gds`

* `--cdl` defaults to `cells/<function>/<cell>.cdl`. The function is the part of the name
  between `<library>__` and the last `_`.
* `--tap` defaults to `<library>__tap_1`. The tap must be in the same GDS, as
  `build/cells/<cell>.gds` is specified to contain it.
* `--work` defaults to `build/signoff/<cell>/`. The directory is wiped first, but only
  when `signoff` made it (it contains a `.signoff_workdir` marker). `signoff` refuses to
  wipe a non-empty directory that it did not make.
* `--rows/--cols` set the array size (default 3×3). `--pairs` adds the all-pairs layout
  (see below). Cells named in `--pairs` come from the input GDS, or else from
  `<libdir>/<C>.gds` (default `build/cells`), or else (`--kit GDS`) from the kit's library
  GDS: kit cells as neighbours of ours.

Stdout has one summary line per check. Progress, with elapsed time, goes to stderr. The
exit status is 0 only when every line is PASS. Example:
```
PASS magic-drc(full) rotlay_sc__inv_1 taprow: 0 errors
PASS magic-drc(full) rotlay_sc__inv_1 array3x3: 0 errors
PASS lvs rotlay_sc__inv_1: match
PASS klayout-drc rotlay_sc__inv_1 taprow: 0
PASS klayout-drc rotlay_sc__inv_1 array3x3: 0
FAIL klayout-drc rotlay_sc__inv_1 array3x3: 2 (li.3 x2) see build/signoff/.../klayout/drc.lyrdb
```
With `--pairs` there are also `... pairs:` lines for both DRCs. The lines are also written
to `<work>/summary.txt`.

### What each check does, and what "pass" means

a. **Test layouts** (`klayout/arrays.py`, on the GDS as given). Cells are placed on their
   prBoundary (235/4) boxes, not on their bounding boxes. Every cell must have exactly one
   235/4 box, and all of them must have the same height.
   * `<cell>__taprow`: tap · cell · tap, abutted.
   * `<cell>__array`: N rows × M cells, with a tap at both ends of each row. Even rows
     are R0. Odd rows are MX (mirrored about the x axis), placed so that rows 0/1 share
     the VPWR rail and rows 1/2 share the VGND rail, as in a placed design.
   * `<cell>__pairs` (`--pairs C2,C3`): an Euler circuit of the complete directed graph
     with loops over {cell, C2, C3, …}. Every ordered pair (a,b), a=b included, therefore
     appears abutted a-left-of-b. The sequence is cut into rows of at most 20 µm
     (`--pairs-row-um`). Rows overlap by one cell, so no pair is lost at a cut. Rows
     alternate R0/MX and carry taps at both ends. The script checks that all n² pairs
     are present.
   * `<cell>__signoff`: all the layouts above side by side with 20 µm gaps, so that
     KLayout needs only one run.
   If the layouts cannot be built (cell or tap missing, no or several prBoundary boxes,
   different heights), the result is `FAIL arrays …` and the exit status is 1.

b. **Magic DRC, style `drc(full)`** (`magic/signoff.tcl`). The script does `gds read` of
   the array GDS, then `load` of each layout in a clean directory. It checks the
   hierarchical layout and also a flattened copy (`flatten`). The boxes of
   `drc listall why` are counted per rule, and duplicates are removed (see pitfalls).
   The summary gives the larger of the two counts, and names both when they differ.
   Every box is listed in `<work>/magic/drc_<top>.txt` (µm). **Pass = 0 boxes in both.**

c. **The kit's KLayout deck** `sky130A_mr.drc`, run once on `<cell>__signoff` with
   `feol=1 beol=1 offgrid=1 floating_met=0 seal=0 thr=4` and absolute paths.
   `<item>`s are counted per category and attributed to the test layout they belong
   to, using the item's `<cell>`. An item reported inside a cell that several layouts
   share (for example an error inside the tested cell itself) counts for each layout
   that contains it. **Pass = 0 items for that layout, and the deck exited 0.** The deck
   has no latch-up or tap rules: those are covered by Magic (LU.*, nwell.4).

d. **LVS.** In the same Magic run, the lone cell is extracted (`extract all`,
   `ext2spice lvs`: hierarchical, no parasitics, default ngspice() style). The CDL is
   converted by `cdl2spice.py`. netgen compares the two with the kit setup
   (`-batch lvs … sky130A_setup.tcl … -json`), and `lvs_check.py` gives the verdict.
   **Pass requires all of the following:**
   * "Final result: Circuits match uniquely.";
   * no "Property errors" (netgen prints the match line even when it finds them);
   * no "failed pin matching", "do not match" or "(no matching pin)";
   * no badnets or badelements in the JSON, equal device and net counts, and identical
     pin columns;
   * the **same set of subckt ports** in the layout and the CDL. This catches a port that
     Magic did not extract.

   A cell with no devices (tap, endcap, spacer) is a special case: netgen prints "has no
   elements … Not checked". It passes when the port sets are equal and the layout has no
   devices (`PASS lvs rotlay_sc__tap_1: match (no devices; ports VGND VPWR)`).

Work dir layout: `arrays.gds`, `arrays.log`, `magic/{magic.log,results.txt,drc_*.txt,<cell>.spice,ext/}`,
`klayout/{drc.lyrdb,drc.log,count.txt}`, `lvs/{<cell>.ref.spice,<cell>.out,<cell>.json,netgen.log}`, `summary.txt`.

### flow/signoff_lib
```
flow/signoff_lib [--jobs N] [--libdir build/cells] [CELL ...]
```
Runs `signoff --klayout-later` on `build/cells/<cell>.gds` for every cell (default: every
`*.gds` there), N at a time (default 4), then `klayout/batch_drc.py` once over every cell's
taprow and array (with N threads). It prints the summary lines grouped by cell, then
`PASS|FAIL signoff_lib: n/m cells clean`. Logs go to `build/signoff/_lib/`. `flow/damages`
batches its damaged cells the same way and asks the batched deck to find every layout
damage in its own cell (7 of 7 here), and no other.

## flow/extract_rc
```
flow/extract_rc <cell> <cell.gds> <out.spice> [--cdl FILE] [--work DIR] [--mode rc|c]
```
Example: `flow/extract_rc rotlay_sc__inv_1 build/cells/rotlay_sc__inv_1.gds build/sim/rotlay_sc__inv_1_rc.spice`

Magic runs `extract do all; extract all`, then `ext2spice` in ngspice format with
hierarchy off, subcircuit top on, scale off, cthresh 0 and rthresh 0. With `--mode c`
that is all (capacitance only). With `--mode rc` (the default) Magic first writes the
C-only netlist (`conly.spice`) and its node aliases (`ext2sim alias on`, `<cell>.al`)
from the same `.ext` files, then runs `extresist tolerance 10; extresist all` and
`ext2spice extresist on` (`raw.spice`). `rc_conserve.py` then writes `out.spice`:
Magic's devices and resistors with the C-only capacitors (next section), and
`cap_check.py` must find every net's total equal to the C-only one. Work files go to
`build/extract_rc/<cell>/`.

The check: the `.subckt <cell>` line must carry every port of the CDL (default
`cells/<function>/<cell>.cdl`). Without a CDL it must carry VPWR, VGND, VPB, VNB and
every text on a pin or label layer of the cell. The output is
`PASS extract_rc <cell>: ports …; n devices, n R, n C; C per net = C-only` or
`FAIL extract_rc <cell>: ports missing: VNB …`.

Port order is not controlled: connect the ports by name.

## Capacitance in the RC netlist (rc_conserve.py, cap_check.py)

**What Magic 8.3.629 does.** `extresist` reads each net's coupling capacitors into the
net's own node capacitance (`resis/ResReadExt.c`, `ResReadCapacitor` under
`ResOpt_Signal`, which `extresist all` always sets; upstream issue #550), and writes that
sum, split over the net's resistor subnodes by area, as capacitors to the substrate.
`ext2spice` then also keeps the original coupling capacitors and the net's own substrate
capacitance for every net whose original node survives, and drops both (and the other
nets' coupling to it) for a net that extresist replaced (`killnode`). No `extresist`
option turns this off. Measured here (`flow/cap_check_all`, Magic's `raw.spice` against
an independent C-only run; a C counts for both of its nets):

| layout | all C, RC / C-only | per net, RC / C-only |
|---|---|---|
| inv_1, inv_2, inv_4 | 1.59, 1.81, 1.99 | 1.36 … 2.87 |
| mux2_1, mux4_1, ebufn_1, seldrv_1 | 1.64, 1.85, 1.58, 1.77 | 0.73 … 4.22 |
| spacers, endcap (no devices) | 1.21 … 1.27 | 1.12 … 1.35 |
| rotlay_dp8 (ours) | 1.64 | 0.44 … 3.59 |
| rotlay_dp8 (ORFS baseline, default run) | 1.52 | 0.54 … 3.89 |

Nets that keep their name carry their coupling two or three times; replaced internal
nets lose their substrate capacitance and turn their coupling into ground capacitance
(down to 0.61x in the cells and 0.44x in the macro).

**What we do.** The physically right netlist has each net's capacitance once, coupling
as coupling, and spread along the resistor network where the metal is. The C-only
netlist has the first two exactly (the same `.ext` files, the same rules); Magic's
resistor network has the third (its subnode capacitances are the net's area split). So
`rc_conserve.py` keeps Magic's devices and resistors, deletes Magic's capacitors and
writes each C-only capacitor between nets A and B:
* to the substrate (the node Magic writes subnode capacitance to: VNB in a cell, VGND
  in the macro): spread over A's nodes in proportion to Magic's subnode capacitances
  (for the node that keeps A's name: its substrate capacitance minus the C-only one,
  what Magic added there), each piece to the substrate node;
* otherwise: between A's and B's anchor nodes (the node carrying the net's name, or its
  heaviest subnode for a replaced net), where Magic itself puts the coupling of every net
  it keeps. Spreading coupling over both networks would need one capacitor per pair of
  subnodes; the coupling stays lumped, as it was.

Removing only the duplicated capacitors from Magic's netlist was not possible: for
replaced nets the original capacitors are already gone, and a subnode's capacitance is
a sum of coupling that cannot be split back. Which resistor subnode belongs to which net
comes from the resistor graph: each connected group must hold exactly one C-only net,
by name, by base name (`A0.t1` → `A0`, `a_337_55.n3` → `a_337_55#`) or through Magic's
aliases (in the macro the C-only netlist names a net after a routing shape,
`m1_4890_6378#`, whose pieces in the RC netlist carry a subcell's names).

**The check** (`cap_check.py RC CONLY [--aliases FILE]`): per net, the total of every C
touching it (subnodes summed back to the net) must equal the C-only total. Both describe
one geometry under one set of rules, and resistors only move capacitance along a net,
so the totals are equal in physics; the tolerance is what the printing can hide, per C
element of that net in both files: Magic prints 5 decimals of fF (±0.005 aF) and a bare
`0` below 1 aF. It runs inside every `extract_rc` (against the same session's C-only
netlist) and in `compare/scripts/extract.sh`, and as gate stage `rc-caps`
(`flow/cap_check_all`: every cell and the macro against a separate `--mode c` run).
`flow/damages` shows it failing on Magic's own RC netlist of mux2_1 (today's extraction)
and on the conserved netlist with the one S–S_B coupling capacitor deleted.

**Effect on delay** (tt, input slew 0.05 ns, 2 and 20 fF, inv_1, nand2_1, mux2_1, buf_4,
mux4_1, einvp_1): the conserved RC netlist is 4-9 % slower than the C-only one; with
every resistor set to 1 mΩ it gives the C-only delays to 0.01 ps, so that remainder is
the resistance (contacts and li1 in series with sources and drains, 150-400 Ω in inv_1).
Magic's double-counted netlist was 2-13 % slower than C-only: conserving capacitance
makes the inverting single-stage cells up to 6 % faster, and cells whose internal nets
Magic had replaced (mux2_1, buf_4) up to 5 % slower, their coupling being back.

## Pin and label conventions

These were found by experiment (`flow/selftest/port_experiment.sh`). It reads
variants of a hand-made inverter into Magic 8.3.629 with `gds read`, then runs
`extract all; ext2spice lvs`. The results were confirmed with netgen through
`flow/signoff`.

**What the GDS writer must emit for each port: a pin box on the pin datatype plus a text
on the label datatype, with the text's origin inside the pin box or on its edge.** Put
it at the box centre, as `src/io/gds.cpp` does. The box must lie on the net's drawn
shape.

| port | drawn shape | pin box | text | what Magic extracts |
|---|---|---|---|---|
| signal on li1 (A, Y, …) | li1 67/20 | **67/16** | **67/5** | port A, on li |
| signal or rail on met1 (VPWR, VGND, …) | met1 68/20 | **68/16** | **68/5** | port, on m1 |
| VPB | nwell 64/20 | **64/16**, inside the nwell (we use the box under the VPWR pin) | **64/5** | port VPB = the nwell node; pfet bulk = VPB |
| VNB | none needed: no pwell is drawn | **122/16** (we use the box under the VGND pin) | **64/59** | port VNB = Magic's substrate node; nfet bulk = VNB |

Details and variants (every row was tried, on li1, met1, nwell and the substrate):
* A **text on the pin datatype** (67/16, 68/16, 64/16, or 122/16 for VNB) inside the
  pin box also gives a port. Label datatype and pin datatype are equivalent for the
  text, but the **pin box is what makes a port**.
* **A text without a pin box** (on xx/5, or on the drawing datatype xx/20) only names the
  net: the subckt does not list it. This applies to 67/5, 68/5, 64/5 and 64/59. LVS then
  fails ("ports differ", "failed pin matching").
* **A pin box without a text** gives neither a name nor a port. For example, the nwell
  becomes `w_n38_400#`.
* **A text outside its pin box**, even 5 nm outside, gives no port. A text on the edge of
  the box still works.
* **VNB:**
  * 122/16 + 64/59 → `.subckt … VNB`, and the nfet bulk is `VNB`. In the `.ext` file this
    shows as `substrate "VNB"` and `port "VNB"`.
  * With no VNB pin at all, the nfet bulk is called **`VSUBS`** (Magic's default substrate
    name) and is not a port.
  * With the 64/59 text only, the bulk is named VNB but is **not a port**.
  * With the 122/16 box only, the bulk is `VSUBS` and not a port.
  * The pin works anywhere in the cell: on the VGND rail, under the nfet, or 0.45 µm away
    from any diffusion. A cell with no drawn pwell still gets VNB, because Magic's
    cifinput builds its `pwell` from `TAP,DIFF and-not NWELL` (grown 0.13) **or SUBTXT,
    SUBPIN**. So the 122/16 box itself becomes pwell in Magic.
* **Magic paints pin boxes as material.** 67/16 becomes li and 68/16 becomes m1 (see the
  notes). 64/16 becomes nwell. 122/16 becomes pwell. A pin box therefore does not show
  that a drawing shape is missing. Draw the 67/20, 68/20 or 64/20 shape under every pin.
* **Port order** in the extracted `.subckt` follows the order of the texts in the GDS. It
  differs after KLayout rewrites the file: the test inverter gave `A Y VGND VPWR VPB VNB`
  as written, and `VGND VPWR A Y VPB VNB` from KLayout's copy. netgen matches by name;
  simulation testbenches must connect by name.
* **Tap cells:** label only VPWR and VGND (68/16 + 68/5). A VPB or VNB label on a tap
  would be shorted to VPWR or VGND through the taps. ext2spice then merges such ports,
  and the tap's CDL (`VGND VPWR`) would no longer match.
* Text size, orientation and presentation do not matter.

## Damage tests: every check fails on a damaged copy

`flow/damage.py` (KLayout Python) writes a damaged copy. It only edits the shapes of the
cell itself:
```
damage.py spacing        IN OUT --cell C --layer 67/20 [--at X,Y] [--rule UM] [--gap UM]
damage.py remove-contact IN OUT --cell C (--net NAME | --at X,Y)
damage.py remove-cut     IN OUT --cell C [--layer 66/44] [--at X,Y]
damage.py swap-labels    IN OUT --cell C A B
damage.py move-label     IN OUT --cell C NAME --by DX,DY [--with-pin]
```
`flow/selftest/damage_matrix.sh [WORKDIR]` builds the test cells, applies each damage,
runs `signoff` and checks that the expected checks fail. It exits 0 only if the clean
cells pass and every expected failure happens. Results (build/selftest/matrix.txt):

| case | damage | caught by |
|---|---|---|
| clean, clean-buf | none | (all PASS) |
| spacing-li | li1 A pad moved 0.03 µm toward Y: 0.18 → 0.15 µm (rule 0.17) | magic-drc taprow + array (li.3), klayout-drc taprow + array (li.3) |
| spacing-met1-buf | the horizontal box of the buffer's met1 strap moved 1.14 µm down, to 0.12 µm from the VGND rail (rule 0.14) | magic-drc taprow + array (met1.2, met1.4), klayout-drc taprow + array; lvs too, because the moved box leaves its mcon |
| tap-implant-corner | tap implants ending at y=1.65, as the logic cell's do (`mk_testcells.py --bad-tap-implants`) | **klayout-drc only** (nsdm.1/.2, psdm.1/.2 corner-touch at the tap/cell seam). Magic drc(full) reports 0 |
| remove-contact-A | poly licon of A deleted | lvs (pin matching: A floats) |
| remove-contact-Y | all 5 drain licons of Y deleted | lvs (netlists do not match) |
| remove-cut (licon) | one of two source licons deleted | **none**: connectivity and rules are unchanged. It shows only in `extract_rc` (VGND contact R 185 → 305 Ω) |
| remove-cut-mcon | one of three rail mcons deleted | **none** (as above) |
| remove-cut-single | the only licon of A deleted (`--at`) | lvs |
| swap-labels A Y / VPWR VGND / VPB VNB | text strings exchanged | lvs (pin matching) |
| move-label A (+0.3 µm, off its pin box) | text only | lvs (ports differ: A missing) |
| move-label VNB (+0.5 µm) | text off the 122/16 box | lvs (ports differ: VNB missing); extract_rc FAIL (VNB missing) |
| move-label A onto Y with its pin | text + pin box | lvs |

On kit stand-ins (hd inv_1, nand2_1, mux2_1 with tapvpwrvgnd_1, with a 235/4 box added,
in /tmp only, never committed):
* the clean cells pass all checks, also `--pairs` 4×5;
* li spacing → both DRCs;
* met1 spacing → both DRCs;
* swap A0/A1 → lvs;
* remove-contact S → lvs;
* move-label X → lvs;
* removing a redundant cut → nothing, as above.

## Timings (this machine, 8 cores, load ≈ 2–3)

| step | wall time |
|---|---|
| `signoff` test inverter, 3×3 | **3.3 s**. KLayout 3.1 s runs in the background, in parallel with Magic 1.1 s (0.6 s of it is the first `drc style drc(full)` load) and netgen 0.03 s |
| `signoff` 10×10 array | 4.0 s (Magic 1.6 s, KLayout 3.7 s) |
| `signoff` kit mux2_1 stand-in with `--pairs` 4×5 | 3.8 s |
| `signoff_lib`, 3 cells, `--jobs 4` | 4.0 s |
| `extract_rc` (a cell, with the C-only pass, conservation and check) | 0.6–1.0 s |
| ngspice transient on the RC netlist | 4.4 s (about 3.9 s of that is loading the model library) |
| `selftest/port_experiment.sh` (16 variants) | 8 s |
| `selftest/damage_matrix.sh` (16 cases) | 55–61 s |

## Pitfalls found here (in addition to ../shared/notes/toolchain-recipes.md)
* **`drc listall why` lists every error box twice** (checked on flat and hierarchical
  layouts). The notes' "9 tiles vs 18 boxes" for mux2_1 is this duplication. Count
  distinct boxes.
* Magic drc(full) **does not flag implant corner-touch** at the seam between abutted
  cells (nsdm/psdm touching only at a corner). The KLayout deck does (nsdm.1/.2,
  psdm.1/.2). Both DRCs are therefore needed.
* Some Magic rule names contain blanks ("licon.9 + psdm.5a"). `signoff.tcl` removes the
  blanks.
* netgen with X-instance devices prints "cell sky130_fd_pr__nfet_01v8 is a placeholder,
  treated as a black box". This is harmless: W/L are still compared (a 1.0 → 0.9 µm
  change gives property errors).
* For a cell without devices, netgen's final line is "has no elements and/or nodes. Not
  checked.", never "match uniquely". `lvs_check.py` handles this case.
* KLayout lyrdb items carry `<cell>` (the layout where the error was found, in deep
  mode) and cell-local coordinates. `<references>` use `<ref><parent>`.
* The kit CDL writes W/L without units (µm). Our CDL uses SI units. `cdl2spice.py`
  rejects bare numbers ≥ 1e-3 unless `--bare-um` is given.
* `import klayout.db` works only in `/usr/bin/python3`, not in the pyenv `python3` on PATH.
