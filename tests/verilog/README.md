# tests/verilog — tests of the cell models (Icarus Verilog)

`run.sh [--models DIR] [CELL ...]` checks every model `cells/<f>/<cell>.v`. Output goes to
`build/verilog/`. The exit status is 0 only if every check passes.

| check | what |
|---|---|
| `verilog-compile` | `iverilog -g2012` of the model alone: plain, with `-DUSE_POWER_PINS`, and with `-gspecify` (the specify block is parsed) |
| `verilog-ports` | the model's ports under `USE_POWER_PINS` equal the `.SUBCKT` ports of the CDL, and the CDL ports are in alphabetical order |
| `verilog` | the exhaustive bench passes, with and without `USE_POWER_PINS` (power pins tied 1/0 by name) |
| `verilog-compile all` | all models compile together (no module or UDP name clash) |

* `spec.py` holds the **reference functions**, written from docs/leaves.md independently of
  the models. `gen_bench.py` turns an entry into a bench. The bench applies **every 0/1
  combination** of the signal inputs, including S == S_B for the dual-rail cells (where
  the expected value is 'x). It compares with `!==`, so 'z (disabled tri-states) and 'x
  must match exactly.
* `tb_bushold.v`: A is 'x before it is first driven. After a strong drive and a
  release, A holds the value **at weak strength** (`%v` = We0/We1). A bufif1 (the
  strength of an enabled ebufn) then overrides the held value in both directions, and
  the new value is held after release.
* `tb_dff.v`, `tb_lat.v`, `tb_wckdrv.v`, `tb_dfrtp.v`, `tb_dfstp.v` (the sequential cells): a
  sequence of single-input changes with the expected outputs written from docs/leaves.md (the
  flip-flops with an asynchronous reset or set: from the kit's dfrtp/dfstp function) at every
  step (not from the model): 'x before the first write, each value written after each value,
  data activity in both clock phases, the latch's transparent and opaque phases and its gate
  pair equal, the clock gate's pulse or none and WE changing during the pulse; the reset (set)
  asserted and released with the clock low and high, clock edges during it ignored, and the
  reset pin and the clock to and from 'x.
* Cells without logic (tap, endcap, spacer, decap): compile and instantiate, with and without
  power pins.

`damage_demo.sh` copies the models to `build/verilog/damage/<case>/` and breaks one of
them with sed. It runs `run.sh --models` and expects exit 1 (the clean copy must pass).
Result:

| case | damage | caught by |
|---|---|---|
| clean | none | passes |
| inv-as-buf | `not` → `buf` | `A=0 -> Y=0, expected 1` |
| mux2-rows | one UDP row wrong | `A0=0 A1=0 S=1 S_B=0 -> Y=1, expected 0` |
| mux2-no-x | row `? ? 1 1 : 0` added | `S=1 S_B=1 -> Y=0, expected x` |
| mux4-s1 | A3 row selected with S1=0 | `... S1=1 S1_B=0 -> Y=x, expected 1` |
| einvp-pol | `notif1` → `notif0` | `A=0 TE=0 -> Z=1, expected z` |
| ebufn-noz | `bufif0` → `buf` | `A=0 TE_B=1 -> Z=0, expected z` |
| bushold-strong | keeper at strong strength | `strong drive 0: A=x (StX)` |
| bushold-pull | keeper at pull strength | `held value has strength Pu0, expected weak` |
| bushold-none | no keeper | `never driven: A=z (HiZ), expected x` |
| seldrv-xb | X_B not inverted | `A=0 -> X_B=0, expected 1` |
| tap-port | extra port VPB | compile with USE_POWER_PINS fails |
| dff-negedge | UDP captures at the falling edge | `rising edge captures 1: D=1 CLK=1 -> Q=x, expected 1` |
| lat-open-low | closed latch takes D = 1 | `D toggles while closed, never open: ... Q_N=0, expected x` |
| wckdrv-no-latch | WCK follows WE during the pulse | `WE rises during the (empty) pulse: held 0: ... WCK=1 WCK_B=1, expected 0 1` |
| tie-hi-low | HI gives 0 | `-> HI=0, expected 1` |
| einvd-pol | read port does not invert | `A=0 E=1 E_B=0 -> Z=0, expected 1` |
| dfrtp-sync | the reset acts only at a rising edge | `reset with CLK high clears Q: D=1 CLK=1 RESET_B=0 -> Q=x, expected 0` |
| dfstp-release | the release of SET_B clears Q | `no edge, no set yet: D=1 CLK=0 SET_B=1 -> Q=0, expected x` (SET_B from x to 1) |

Timing: `run.sh` takes about 3 s for the 22 cells, and `damage_demo.sh` about 3 s.
