# Sign-off gate: time per stage (generated)

Written by `flow/gate --times` at the end of a full run; do not edit. Run:
2026-12-18T00:54:50Z, git 114bcf3,
2 jobs, 2 cores visible, CPU affinity 0,1, 8 cores on the machine.

The stages sanitizers gcd gcd-damages areset macro-use-dp8 block block-damages mixed-block mixed-damages macro-use-dp16 dprf-func dprf-func-damage macro-function macro-func-damages ran in the background beside the ones
listed above them, whose times their load lengthens; the total is the gate's own wall time.

The last two columns are the run of the committed reports/ci-times.md (git 2c3c6e0 (with uncommitted changes)), read
when this run started; a stage it did not have reads -.

| result | stage | wall time | CPU time | wall time before | CPU time before |
|---|---|---:|---:|---:|---:|
| PASS | tool | 80.5 s | 155.0 s | 75.6 s | 145.7 s |
| PASS | unit-tests | 5.4 s | 8.6 s | 4.3 s | 6.7 s |
| PASS | corners | 0.6 s | 0.7 s | 0.6 s | 0.7 s |
| PASS | spice-models | 20.4 s | 20.6 s | 19.5 s | 19.5 s |
| PASS | kit-row | 0.4 s | 0.4 s | 0.4 s | 0.4 s |
| PASS | seed-scan | 6.6 s | 6.7 s | 5.7 s | 5.8 s |
| PASS | expect-cells | 0.3 s | 0.3 s | - | - |
| PASS | sta-verdict | 0.1 s | 0.2 s | - | - |
| PASS | cells | 5.0 s | 5.4 s | 2.1 s | 2.7 s |
| PASS | char-tools-tests | 86.1 s | 63.5 s | 19.1 s | 19.2 s |
| PASS | extract-repro | 18.7 s | 25.8 s | 19.3 s | 27.0 s |
| PASS | signoff | 199.7 s | 189.0 s | 205.4 s | 189.4 s |
| PASS | abutment | 246.7 s | 300.5 s | 243.9 s | 279.3 s |
| PASS | verilog-models | 18.6 s | 19.3 s | 18.3 s | 19.0 s |
| PASS | function | 248.2 s | 490.8 s | 183.5 s | 361.9 s |
| PASS | function-damages | 81.0 s | 134.4 s | 39.0 s | 56.3 s |
| PASS | sequential-tests | 0.2 s | 0.3 s | 0.2 s | 0.3 s |
| PASS | lef | 2.4 s | 4.0 s | 1.2 s | 1.9 s |
| PASS | lef-check | 2.5 s | 2.6 s | 2.6 s | 2.6 s |
| PASS | liberty-sta | 0.9 s | 0.6 s | 1.0 s | 0.7 s |
| PASS | liberty-resim | 757.5 s | 753.6 s | 606.7 s | 600.6 s |
| PASS | liberty-equal | 1656.5 s | 3187.7 s | 1215.7 s | 2244.6 s |
| PASS | liberty-damages | 54.0 s | 87.0 s | 43.9 s | 72.1 s |
| PASS | macro | 5.9 s | 8.2 s | 5.3 s | 7.5 s |
| PASS | rc-caps | 56.7 s | 94.5 s | 49.0 s | 81.2 s |
| PASS | macro-signoff | 72.6 s | 95.0 s | 69.9 s | 90.9 s |
| PASS | macro-cuts | 1.1 s | 1.1 s | 1.0 s | 1.1 s |
| PASS | macro-equiv | 1.5 s | 2.1 s | 1.5 s | 1.9 s |
| PASS | macro-sd | 13.3 s | 17.4 s | 10.3 s | 14.0 s |
| PASS | dprf-build | 35.7 s | 44.2 s | 27.0 s | 34.9 s |
| PASS | dprf-signoff | 22.6 s | 31.4 s | 21.2 s | 29.4 s |
| PASS | dprf-equiv | 1.2 s | 1.8 s | 0.9 s | 1.3 s |
| PASS | macro-liberty | 889.8 s | 583.9 s | 834.7 s | 578.8 s |
| PASS | committed-views | 0.1 s | 0.0 s | 0.1 s | 0.0 s |
| PASS | xor-kit | 7.1 s | 4.1 s | 8.5 s | 4.0 s |
| PASS | damages | 233.4 s | 156.0 s | 207.9 s | 140.4 s |
| PASS | sanitizers | 442.3 s | 439.0 s | 388.9 s | 393.4 s |
| PASS | gcd | 408.5 s | 205.1 s | 420.0 s | 209.4 s |
| PASS | gcd-damages | 28.4 s | 14.2 s | 29.9 s | 15.3 s |
| PASS | areset | 220.5 s | 109.3 s | - | - |
| PASS | macro-use-dp8 | 183.6 s | 93.5 s | 203.3 s | 106.5 s |
| PASS | block | 248.5 s | 127.2 s | 190.0 s | 101.1 s |
| PASS | block-damages | 99.1 s | 49.6 s | 100.3 s | 49.4 s |
| PASS | mixed-block | 263.6 s | 129.2 s | 280.8 s | 139.0 s |
| PASS | mixed-damages | 24.0 s | 12.5 s | 28.0 s | 14.1 s |
| PASS | macro-use-dp16 | 225.6 s | 115.9 s | 227.0 s | 130.3 s |
| PASS | dprf-func | 884.5 s | 623.6 s | 954.8 s | 628.9 s |
| PASS | dprf-func-damage | 281.1 s | 191.5 s | 214.2 s | 179.2 s |
| PASS | macro-function | 895.6 s | 574.4 s | 908.5 s | 571.9 s |
| PASS | macro-func-damages | 228.9 s | 167.2 s | 171.4 s | 158.6 s |
| PASS | compare-fast | 18.4 s | 18.3 s | 14.4 s | 14.3 s |
| PASS | dprf-compare-fast | 6.7 s | 6.8 s | 6.2 s | 6.3 s |
| PASS | sim-parts | 5.1 s | 5.2 s | 4.4 s | 4.4 s |
| PASS | jobslot | 12.0 s | 3.8 s | 12.0 s | 3.9 s |
| PASS | make-uptodate | 0.6 s | 0.6 s | 0.6 s | 0.7 s |
| PASS | machine-paths | 7.6 s | 7.5 s | 7.4 s | 7.3 s |
| PASS | targets-tests | 7.6 s | 7.6 s | 5.7 s | 5.8 s |
| PASS | targets | 0.2 s | 0.3 s | 0.2 s | 0.2 s |
| | **total** | **4930 s** | **9400.4 s** | 4117 s | 7782.7 s |

58 passed, 0 failed.

The fixed points that liberty-resim and macro-liberty re-simulated in this run (char/points.txt,
macro/char/arcs.txt):

- liberty-resim rotlay_sc tt_025C_1v80: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sc ss_100C_1v60: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sc ff_n40C_1v95: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sd tt_025C_1v80: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sd ss_100C_1v60: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sd ff_n40C_1v95: 130 fixed points checked, 130 within 5 %
- liberty-resim rotlay_sc tt_025C_1v80: 18 constraint points checked, 18 passed
- liberty-resim rotlay_sc ss_100C_1v60: 18 constraint points checked, 18 passed
- liberty-resim rotlay_sc ff_n40C_1v95: 18 constraint points checked, 17 passed (1 missed, 0 undecided)
- liberty-resim rotlay_sd tt_025C_1v80: 18 constraint points checked, 17 passed (1 missed, 0 undecided)
- liberty-resim rotlay_sd ss_100C_1v60: 18 constraint points checked, 18 passed
- liberty-resim rotlay_sd ff_n40C_1v95: 18 constraint points checked, 18 passed
- macro-liberty-resim rotlay_dp8 tt: 24 fixed points, 24 within 5 % [ngspice 246 s]
- macro-liberty-resim rotlay_dp8 ss: 24 fixed points, 23 within 5 % [ngspice 266 s]
- macro-liberty-resim rotlay_dp8 ff: 24 fixed points, 24 within 5 % [ngspice 241 s]
- macro-liberty-resim rotlay_dp16 tt: 10 fixed points, 10 within 5 % [ngspice 223 s]
- macro-liberty-resim rotlay_dp16 ss: 10 fixed points, 9 within 5 % [ngspice 331 s]
- macro-liberty-resim rotlay_dp16 ff: 10 fixed points, 9 within 5 % [ngspice 237 s]

CPU time against the committed run, the stages that moved by 10 s or more (new: a stage it did not have):

- liberty-equal: 3187.7 s against 2244.6 s (+943.1 s)
- liberty-resim: 753.6 s against 600.6 s (+153.0 s)
- function: 490.8 s against 361.9 s (+128.9 s)
- areset: 109.3 s (new)
- function-damages: 134.4 s against 56.3 s (+78.1 s)
- sanitizers: 439.0 s against 393.4 s (+45.6 s)
- char-tools-tests: 63.5 s against 19.2 s (+44.3 s)
- block: 127.2 s against 101.1 s (+26.1 s)
- abutment: 300.5 s against 279.3 s (+21.2 s)
- damages: 156.0 s against 140.4 s (+15.6 s)
- liberty-damages: 87.0 s against 72.1 s (+14.9 s)
- macro-use-dp16: 115.9 s against 130.3 s (-14.4 s)
- rc-caps: 94.5 s against 81.2 s (+13.3 s)
- macro-use-dp8: 93.5 s against 106.5 s (-13.0 s)
- dprf-func-damage: 191.5 s against 179.2 s (+12.3 s)

