# flow/func/ — functional check of the extracted cells in ngspice

This check takes the Magic RC extraction of each cell (flow/extract_rc: extresist and C,
flat). It simulates the netlist in ngspice at every corner of
`tech/sky130/corners.txt` with the use `func` (tt, ss, ff) and compares every output level
with the cell's Verilog model. Nothing from the kit is copied here, and every output goes
to `build/func/`. Scripts that import `klayout.db` use `/usr/bin/python3`.

| file | what it is |
|---|---|
| `check` | the check of one cell (Python, `/usr/bin/python3`) |
| `check_all` | `check` over every cell that has a GDS in `build/cells` (or given cells), N at a time |
| `damage_demo.sh` | damaged copies → `check` must fail (see "Damage tests") |
| `netdamage.py` | hand-edits a copy of a netlist (drop devices, tie a gate, add R, swap two nets) |

## flow/func/check
```
flow/func/check <cell> [--corner all|SHORT[,SHORT]] [--gds FILE] [--netlist FILE | --schematic]
                [--work DIR] [--period NS] [--quiet]
```
Example: `flow/func/check rotlay_sc__mux2_1` (every func corner, in parallel; `--corner ff`
for one).

* The netlist comes from `flow/extract_rc <cell> build/cells/<cell>.gds build/func/<cell>/<cell>_rc.spice`
  (its work dir is `build/func/<cell>/extract_rc/`). `--gds` takes another GDS.
  `--netlist` takes a ready netlist, for example a hand-damaged one. `--schematic`
  simulates the CDL instead (through `flow/cdl2spice.py`, work dir `build/func/<cell>_schematic/`),
  which checks the CDL against the model without any layout.
* Ports are connected **by name**. The `.subckt` line must carry every port of the CDL
  and of the model, or the check fails. The subckt is renamed `<cell>_dut`.
* **Expected behaviour = the Verilog model** `cells/<f>/<cell>.v`. `check` reads the
  signal ports and their directions from the model (without `USE_POWER_PINS`), writes an
  Icarus bench that applies the vectors, and takes the printed outputs as the truth table
  (`build/func/<cell>/truth.txt`). There is no second hand-written table.
* Per corner, one ngspice run in `build/func/<cell>/<corner>/`. `.spiceinit` is a copy of
  `combined/spinit` made at run time. The files there are `tb.cir`, `ngspice.log`,
  `result.txt` (every sample, with its vector) and `summary.txt`. Both corners run at
  the same time.
* Output: one line per corner, `PASS func <cell> <corner>: <n> vectors (...)` or
  `FAIL func <cell> <corner>: <k> of <m> checks: <first failing vector> ...`. Exit 0
  only if all corners pass. Progress goes to stderr.

### Conditions and thresholds
Per corner from `tech/sky130/corners.txt` (docs/corners.md): models of the kit's
`combined/sky130.lib.spice <section>`, read as one flattened file (`flow/spice_models.py`:
the same text, 0.2 s to load instead of 5.6 s), VDD (VPWR = VPB) and temperature of that line
(tt 1.8 V 25 °C, ss 1.6 V 100 °C, ff 1.95 V −40 °C today).

VGND = VNB = 0. Inputs are PWL with 50 ps edges (0–100 %). Every output has a 5 fF load.
`.tran 10p` (= maximum step; a 2 ps step gives the same levels within 12 µV on mux4s).
**Logic 1 means v ≥ 0.8·VDD and logic 0 means v ≤ 0.2·VDD**, sampled 10 ps before the
end of each phase.

### Logic cells (all vectors)
* The vectors are every 0/1 combination of the independent inputs, in binary order, plus
  a last vector equal to the first (so that both edges of every single-input cell are
  seen). **Dual-rail cells:** an input `P_B` whose `P` is also an input is driven as
  `!P` only (mux2: 8 vectors, mux4: 64, not 16/256).
* Every driven vector lasts 2 ns (`--period`). Settling check on mux4s_1 at ss: the
  levels at 2 ns differ from those at 4 ns by ≤ 30 µV.
* **Opposing probe:** every output also has a 100 kΩ resistor to a probe source. The
  source sits at the level *opposite* to the expected one. A floating output, which
  might keep a correct-looking charge from the previous vector, is therefore pulled to
  the wrong level and fails. A driven output loses only ~90 mV at 18 µA (worst 1 on
  inv_1 at tt: 1.713 V).
* **Z (tri-states):** a vector where the model gives `z` is run twice, 6 ns each. The
  probe source is at VDD and then at 0 V, through the same 100 kΩ
  (τ ≈ 100 kΩ · ~8 fF ≈ 0.8 ns, so 6 ns is more than 7τ). The output passes as
  high-impedance only if it follows the probe both times: ≥ 0.8·VDD with the probe
  high, ≤ 0.2·VDD with it low. A cell that drives, or leaks more than about 3 µA, fails
  one of the two phases.
* **seldrv:** X and X_B are checked like any other outputs. In addition, an INFO line
  gives the delay A(50 %) → X(50 %) and A → X_B, and X − X_B, for A rising and falling.
  This is measured on the checked copy (5 fF + probe) and on two extra copies in the
  same deck with 20 fF and 50 fF and no probe. It is informational only.

### Sequential cells (a `$setuphold` in the model): the walk
`flow/func/sequence.py`. The model's first `$setuphold (posedge|negedge PIN, ...)` names the
clock (a latch's gate) and its reference edge (a flip-flop's capturing edge, a latch's
closing edge); a complement input (`G_B` of `G`) follows its true input. Instead of the
truth table the cell gets a **walk**: one input changes per step (no two edges race), each
step a 2 ns phase with the same probes, loads and thresholds as a logic vector. For each
data input the walk clocks in 0, 1, 1, 0, 0 (every value after every value); before each
reference edge it toggles the data with the clock at rest, after it it toggles the data at
the clock's other level ending at the next value, then returns the clock to rest. So a
flip-flop must capture at its edge and hold through data activity in both clock phases
and through the return edge; a latch must follow in its transparent phase, hold in its
opaque one and take the new value when it opens again; the clock gate (wckdrv_1) must
pulse WCK only when WE was 1 at the rising edge and ignore WE during the pulse. The
expected outputs at every step are the model's (iverilog on the same walk,
`build/func/<cell>/truth.txt`); steps before the first write give 'x and are not checked;
the walk must read every output as both 0 and 1, or the check fails. dff_1, lat_1 and
wckdrv_1: 29 steps.

**Asynchronous reset and set** (a `$recrem (posedge|negedge PIN, ...)` in the model: dfrtp_1's
RESET_B, dfstp_1's SET_B; the check's edge is the pin's release): the pin is held released
through the data walk; then, for each value v of the data input, the walk writes v by the clock
and forces the pin against it: a pulse with the clock low and one with it high (the forced
value must hold after each release), the pin asserted with the clock low with a rising edge
during it and released after that edge (the edge ignored), a capture of v, the pin asserted
with the clock high and released with it low just before the next rising edge, which captures
v again. With v opposite to the forced value a reset that misses a latch shows: one that
misses the slave leaves Q alone while the clock is low, one that misses the master lets the
slave take the master's old value when the pin is released with the clock high (damages
below). dfrtp_1 and dfstp_1: 67 steps.

### The decap (no signal port, devices): DC and capacitance
`flow/func/decap.py`. VPWR = VPB at VDD, VGND = VNB = 0, the corner's models. `op`: every
supply current below 1 nA. AC at 1 MHz on VPWR: C(VPWR-VGND) at VDD and with the supplies at
0.1 V (below every threshold); the MOS capacitors add their gate capacitance only when the
internal tie holds their gates at the rails, so **C(VDD) >= 1.3 x C(0.1 V)** (decap_7
extracted: 5.5 fF, 2.2x at every corner). The device count must equal the CDL's.

### bushold (inout A)
The model is simulated through this sequence, and its values are the expected ones:
strong 0 → release → strong 1 → release → ebufn-strength 0 → release →
ebufn-strength 1 → release. Each step lasts 20 ns. In ngspice, A has:
* **strong driver:** an ideal source through a voltage-controlled switch, 10 Ω on and
  10 TΩ off;
* **ebufn-strength driver:** the output stage of our ebufn_1 with ideal gate voltages.
  It is 2 series `pfet_01v8_hvt` W = 1.00 and 2 series `nfet_01v8` W = 0.65 (L = 0.15),
  as in `cells/ebufn/rotlay_sc__ebufn_1.cdl`;
* **hold probe:** 1 MΩ to a source at the level *opposite* to the expected value. A
  node that only keeps its charge is pulled over within the 20 ns (τ ≈ 5 ns). The
  keeper must actively hold it;
* 5 fF load.
The check: A is at the driven level at the end of each drive step, which shows that the
driver overrides the keeper. A keeps the level at the end of each release step, which
shows that it holds.

### Cells without logic (model has no signal port): DC check
* **Device count** in the netlist = number of M cards in the CDL (0).
* **No path between ports:** `.op` with every port on its own source at a different
  voltage: VGND 0, VNB 0.25·VDD, VPB 0.75·VDD, VPWR VDD (tap: VGND, VPWR). The cell
  has no devices, so any current is a resistive path. Every port current must be
  < 1 nA. `.option rshunt=1e15` gives the C-only nodes a DC path, which adds < 2 fA.
* **tap: conduction to the wells (label probe).** An RC netlist of the tap has only
  VGND and VPWR, so the wells are not visible in it. `check` writes a copy of the GDS
  (`build/func/<tap>/probe/probe.gds`) with two extra ports, both 0.1 µm boxes placed
  ≥ 0.1 µm away from any diffusion (65/20, 65/44): VPB (64/16 + 64/5) in the nwell, and
  VNB (122/16 + 64/59) in the substrate outside the nwell. It extracts that copy with
  Magic (`extract all`) and reads the `.ext`. The check passes only if Magic merges VPB
  with VPWR and VNB with VGND (`equiv` lines, which means connected through tap
  diffusion, licon, li, mcon and met1) and VPWR ≠ VGND. This is connectivity, not a
  resistance value. The well/substrate resistance is not extracted by Magic.
* For tap, endcap and spacer the same check runs at every func corner (at its VDD),
  without the model library.

## flow/func/check_all
```
flow/func/check_all [--jobs N] [--corner all|SHORT[,SHORT]] [--schematic] [CELL ...]
```
Runs every `build/cells/rotlay_sc__*.gds` (or, with `--schematic`, every CDL), N cells at
a time (default 3). Each cell uses one ngspice process per corner. Output: each cell's lines, then
`PASS|FAIL func_all: n/m cells pass`. Logs are in `build/func/_all/`.

## Results (2026-12-16, GDS of the lead's build at that time, extracted RC)

| cell | tt (1.8 V, 25 °C) | ss (1.6 V, 100 °C) |
|---|---|---|
| inv_1 / inv_2 / inv_4 | PASS 2 vectors | PASS |
| buf_1 / buf_2 / buf_4 | PASS 2 vectors | PASS |
| mux2_1, mux2i_1 (dual-rail) | PASS 8 vectors | PASS |
| mux2s_1, mux2is_1 | PASS 8 vectors | PASS |
| mux4_1 (dual-rail) | PASS 64 vectors | PASS |
| mux4s_1 | PASS 64 vectors | PASS |
| einvp_1, einvn_1, ebufn_1 | PASS 4 vectors incl. Z | PASS |
| seldrv_1 | PASS 2 vectors (INFO: X−X_B +75/+95 ps rise/fall at 5 fF) | PASS (+113/+141 ps) |
| **bushold_1** | **FAIL**: ebufn-strength driver cannot pull a held 0 up (A = 0.617 V < 1.44 V) | PASS |
| tap_1 | PASS DC + probe | PASS |
| endcap_1, spacer_1/2/4 | PASS DC | PASS |

`--schematic` (the CDLs) gives the same result: everything passes except bushold_1 at tt
(A = 0.552 V). The bushold failure is in the **sizing of docs/leaves.md**, not in the
layout. With the real cells, the extracted ebufn_1 driving the extracted bushold_1 also
sticks at 0.59 V at tt. The schematics at 25 °C / 1.8 V stick at tt 0.56 V, ss 0.60 V,
ff 0.52 V and sf 0.36 V; only fs flips. The pull-up of 2 series hvt pfets 1.00 loses
against the keeper's pull-down of 3 series nfets 0.42/0.15. The same schematic with
keeper L = 0.3 µm flips at tt and sf (1.80 V). Reported to the lead; the check was not
changed. Evidence: `build/func/investigate/`.

seldrv_1: X (two stages) is 60–140 ps slower than X_B (one stage) at 5–20 fF. At 50 fF
the fall case reverses (−18…−25 ps). "Matched delay" holds only near a load of about
40–50 fF.

## Damage tests: each check fails on a damaged input
`flow/func/damage_demo.sh` (all damaged copies go under `build/func/damage/`):

| case | damage | result |
|---|---|---|
| mux2-clean | none | PASS (tt, ss) |
| mux2-swap-A0-S | `damage.py swap-labels` A0 ↔ S on mux2_1 | FAIL tt/ss: `A0=0 A1=1 S=1 S_B=0: Y=0.100 V, expected 1` |
| inv-swap-A-Y | swap-labels A ↔ Y | FAIL: `A=0: Y=-0.000 V, expected 1` |
| tap-clean | none | PASS |
| tap-no-ntap | the 3 licons of the n tap removed | FAIL: `nwell not connected to VPWR (probe VPB is a separate node)` |
| tap-no-ptap | the 2 licons of the p tap removed | FAIL: `substrate not connected to VGND` |
| tap-short | netlist + 100 MΩ VPWR–VGND | FAIL: `I(VGND) = 1.8e-08 A >= 1 nA` |
| spacer-short | netlist + 100 MΩ VPB–VNB | FAIL: `I(VNB) = 9e-09 A >= 1 nA` |
| inv-ports | nets VPWR ↔ VGND inside the netlist | FAIL: `A=0: Y=0.000 V, expected 1` |
| einvp-always-on | gates on TE tied to VPWR (enable always on) | FAIL Z: `A=0 TE=0 (Z probe low): Z=1.582 V, expected 0` |
| ebufn-pfet-on | pfet gated by TE_B tied to VGND | FAIL Z: `A=1 TE_B=1 (Z probe low): Z=1.639 V, expected 0` |
| bushold-no-keeper | keeper devices (w = 0.42) deleted | FAIL hold (ss): `released after 0: hold: A=1.417 V, expected 0` |
| seldrv-xb | nets X ↔ X_B inside the netlist | FAIL: `A=0: X=1.800 V, expected 0` |

| dff-clocks-swapped | dff_1 rebuilt by rotlay from a stick whose slave transmission gate and keeper take the master's clock phases | FAIL: `CLK=0 D=1: Q=1.800 V, expected 0` (a latch, not a flip-flop) |
| dff-cut-master | every diffusion contact of the master node m removed (flow/damage_cuts.py) | FAIL: `CLK=1 D=1: Q=0.000 V, expected 1` |
| lat-cut-store | lat_1's storage node m cut the same way | FAIL: `D=0 G=1 G_B=0: Q_N=0.673 V, expected 1` |
| wckdrv-cut-enable | wckdrv_1's latched enable e cut | FAIL: `CLK=1 WE=0: WCK=1.799 V, expected 0` |
| dfrtp-reset-slave-only | dfrtp_1 rebuilt by rotlay from a stick whose master keeper is dff_1's inverter (no RESET_B): the reset reaches the slave only | FAIL: `CLK=1 D=1 RESET_B=1: Q=1.800 V, expected 0` (released with the clock high) |
| dfrtp-reset-master-only | dfrtp_1's slave NAND made an inverter (no RESET_B): the reset reaches the master only | FAIL: `CLK=0 D=1 RESET_B=0: Q=1.800 V, expected 0` |
| dfstp-set-master-only | dfstp_1's slave keeper NAND made dff_1's inverter (no SET_B) | FAIL: `CLK=0 D=0 SET_B=0: Q=-0.000 V, expected 1` |
| decap-tie-cut | decap_7's hi_g cut from the pfet that drives it | FAIL: supply currents 43-83 nA and `C(VDD) = 2.36 fF is 1.08x C(0.1 V)` |

The verilog model side has its own damage test (`tests/verilog/damage_demo.sh`).

## Timings (8 cores; other jobs ran at the same time, load 10–20)
| step | wall |
|---|---|
| `check rotlay_sc__inv_1` (extract 0.5 s + 2 ngspice in parallel) | 5.3 s |
| `check` mux2_1 / einvp_1 / bushold_1 | 4.7 / 4.6 / 6.0 s |
| `check` mux4_1 / mux4s_1 (64 vectors) | 8.0 / 11.3 s |
| `check` tap_1 (extract + probe extract + 2 × `.op`) | 1.1 s |
| `check_all --jobs 4`, 22 cells | 74 s (20 cells, load ≈ 3) – 127 s (22 cells, load ≈ 20) |
| `check_all --schematic --jobs 4`, 22 cells | 152 s with `.tran 2p`, before the step was relaxed to 10p |
| `damage_demo.sh` (13 cases) | 43 s |
Most of each ngspice run is the ~4 s load of the model library (see the toolchain notes).
