# Sign-off gate: time per stage (generated)

Written by `flow/gate --times` at the end of a full run; do not edit. Run:
2026-12-17T18:48:50Z, git 2c3c6e0 (with uncommitted changes),
2 jobs, 2 cores visible, CPU affinity 0,1, 8 cores on the machine.

The stages sanitizers gcd gcd-damages macro-use-dp8 block block-damages mixed-block mixed-damages macro-use-dp16 dprf-func dprf-func-damage macro-function macro-func-damages ran in the background beside the ones
listed above them, whose times their load lengthens; the total is the gate's own wall time.

| result | stage | wall time | CPU time |
|---|---|---:|---:|
| PASS | tool | 75.6 s | 145.7 s |
| PASS | unit-tests | 4.3 s | 6.7 s |
| PASS | corners | 0.6 s | 0.7 s |
| PASS | spice-models | 19.5 s | 19.5 s |
| PASS | char-tools-tests | 19.1 s | 19.2 s |
| PASS | kit-row | 0.4 s | 0.4 s |
| PASS | seed-scan | 5.7 s | 5.8 s |
| PASS | cells | 2.1 s | 2.7 s |
| PASS | extract-repro | 19.3 s | 27.0 s |
| PASS | signoff | 205.4 s | 189.4 s |
| PASS | abutment | 243.9 s | 279.3 s |
| PASS | verilog-models | 18.3 s | 19.0 s |
| PASS | function | 183.5 s | 361.9 s |
| PASS | function-damages | 39.0 s | 56.3 s |
| PASS | sequential-tests | 0.2 s | 0.3 s |
| PASS | lef | 1.2 s | 1.9 s |
| PASS | lef-check | 2.6 s | 2.6 s |
| PASS | liberty-sta | 1.0 s | 0.7 s |
| PASS | liberty-resim | 606.7 s | 600.6 s |
| PASS | liberty-equal | 1215.7 s | 2244.6 s |
| PASS | liberty-damages | 43.9 s | 72.1 s |
| PASS | macro | 5.3 s | 7.5 s |
| PASS | rc-caps | 49.0 s | 81.2 s |
| PASS | macro-signoff | 69.9 s | 90.9 s |
| PASS | macro-cuts | 1.0 s | 1.1 s |
| PASS | macro-equiv | 1.5 s | 1.9 s |
| PASS | macro-sd | 10.3 s | 14.0 s |
| PASS | dprf-build | 27.0 s | 34.9 s |
| PASS | dprf-signoff | 21.2 s | 29.4 s |
| PASS | dprf-equiv | 0.9 s | 1.3 s |
| PASS | macro-liberty | 834.7 s | 578.8 s |
| PASS | committed-views | 0.1 s | 0.0 s |
| PASS | xor-kit | 8.5 s | 4.0 s |
| PASS | damages | 207.9 s | 140.4 s |
| PASS | sanitizers | 388.9 s | 393.4 s |
| PASS | gcd | 420.0 s | 209.4 s |
| PASS | gcd-damages | 29.9 s | 15.3 s |
| PASS | macro-use-dp8 | 203.3 s | 106.5 s |
| PASS | block | 190.0 s | 101.1 s |
| PASS | block-damages | 100.3 s | 49.4 s |
| PASS | mixed-block | 280.8 s | 139.0 s |
| PASS | mixed-damages | 28.0 s | 14.1 s |
| PASS | macro-use-dp16 | 227.0 s | 130.3 s |
| PASS | dprf-func | 954.8 s | 628.9 s |
| PASS | dprf-func-damage | 214.2 s | 179.2 s |
| PASS | macro-function | 908.5 s | 571.9 s |
| PASS | macro-func-damages | 171.4 s | 158.6 s |
| PASS | compare-fast | 14.4 s | 14.3 s |
| PASS | dprf-compare-fast | 6.2 s | 6.3 s |
| PASS | sim-parts | 4.4 s | 4.4 s |
| PASS | jobslot | 12.0 s | 3.9 s |
| PASS | make-uptodate | 0.6 s | 0.7 s |
| PASS | machine-paths | 7.4 s | 7.3 s |
| PASS | targets-tests | 5.7 s | 5.8 s |
| PASS | targets | 0.2 s | 0.2 s |
| | **total** | **4117 s** | **7782.7 s** |

55 passed, 0 failed.

The fixed points that liberty-resim and macro-liberty re-simulated in this run (char/points.txt,
macro/char/arcs.txt):

- liberty-resim rotlay_sc tt_025C_1v80: 126 fixed points checked, 126 within 5 %
- liberty-resim rotlay_sc ss_100C_1v60: 126 fixed points checked, 126 within 5 %
- liberty-resim rotlay_sc ff_n40C_1v95: 126 fixed points checked, 126 within 5 %
- liberty-resim rotlay_sd tt_025C_1v80: 126 fixed points checked, 126 within 5 %
- liberty-resim rotlay_sd ss_100C_1v60: 126 fixed points checked, 126 within 5 %
- liberty-resim rotlay_sd ff_n40C_1v95: 126 fixed points checked, 126 within 5 %
- macro-liberty-resim rotlay_dp8 tt: 24 fixed points, 24 within 5 % [ngspice 274 s]
- macro-liberty-resim rotlay_dp8 ss: 24 fixed points, 23 within 5 % [ngspice 253 s]
- macro-liberty-resim rotlay_dp8 ff: 24 fixed points, 24 within 5 % [ngspice 244 s]
- macro-liberty-resim rotlay_dp16 tt: 10 fixed points, 10 within 5 % [ngspice 264 s]
- macro-liberty-resim rotlay_dp16 ss: 10 fixed points, 9 within 5 % [ngspice 345 s]
- macro-liberty-resim rotlay_dp16 ff: 10 fixed points, 9 within 5 % [ngspice 143 s]
