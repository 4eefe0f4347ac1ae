# Sign-off gate: time per stage (generated)

Written by `flow/gate --times` at the end of a full run; do not edit. Run:
2026-12-17T02:04:18Z, git bf8e901 (with uncommitted changes),
2 jobs, 2 cores visible, CPU affinity 0,1, 8 cores on the machine.

| result | stage | wall time | CPU time |
|---|---|---:|---:|
| PASS | tool | 78.8 s | 152.9 s |
| PASS | unit-tests | 4.6 s | 7.0 s |
| PASS | corners | 0.7 s | 0.8 s |
| PASS | spice-models | 18.7 s | 18.5 s |
| PASS | char-tools-tests | 0.2 s | 0.3 s |
| PASS | kit-row | 0.3 s | 0.4 s |
| PASS | sanitizers | 203.0 s | 363.2 s |
| PASS | cells | 1.5 s | 2.8 s |
| PASS | signoff | 284.4 s | 555.3 s |
| PASS | abutment | 130.1 s | 222.6 s |
| PASS | verilog-models | 19.2 s | 20.2 s |
| PASS | function | 172.1 s | 342.3 s |
| PASS | function-damages | 39.0 s | 56.1 s |
| PASS | sequential-tests | 0.2 s | 0.3 s |
| PASS | lef | 1.2 s | 2.0 s |
| PASS | lef-check | 2.5 s | 2.6 s |
| PASS | liberty-sta | 0.6 s | 0.6 s |
| PASS | liberty-resim | 391.5 s | 717.2 s |
| PASS | liberty-equal | 800.8 s | 1486.7 s |
| PASS | liberty-damages | 25.1 s | 38.2 s |
| PASS | macro | 4.2 s | 5.9 s |
| PASS | rc-caps | 56.1 s | 103.4 s |
| PASS | macro-signoff | 40.1 s | 53.0 s |
| PASS | macro-cuts | 0.7 s | 0.7 s |
| PASS | macro-equiv | 0.8 s | 1.1 s |
| PASS | macro-sd | 6.0 s | 8.1 s |
| PASS | dprf-build | 17.8 s | 22.6 s |
| PASS | dprf-signoff | 12.7 s | 17.4 s |
| PASS | dprf-equiv | 0.5 s | 0.7 s |
| PASS | dprf-func | 228.6 s | 374.7 s |
| PASS | dprf-func-damage | 58.8 s | 66.1 s |
| PASS | macro-function | 204.1 s | 246.2 s |
| PASS | macro-func-damages | 37.1 s | 56.8 s |
| PASS | macro-liberty | 90.3 s | 172.0 s |
| PASS | committed-views | 0.0 s | 0.0 s |
| PASS | xor-kit | 1.9 s | 2.0 s |
| PASS | damages | 77.4 s | 140.7 s |
| PASS | block | 39.0 s | 52.9 s |
| PASS | block-damages | 24.2 s | 24.3 s |
| PASS | mixed-block | 81.4 s | 82.0 s |
| PASS | mixed-damages | 8.1 s | 8.2 s |
| PASS | gcd | 210.7 s | 211.3 s |
| PASS | gcd-damages | 7.7 s | 7.8 s |
| PASS | macro-use | 56.1 s | 57.1 s |
| PASS | compare-fast | 7.4 s | 7.6 s |
| PASS | dprf-compare-fast | 3.4 s | 3.5 s |
| PASS | sim-parts | 2.3 s | 2.4 s |
| PASS | jobslot | 11.2 s | 2.5 s |
| PASS | make-uptodate | 0.4 s | 0.4 s |
| PASS | machine-paths | 3.3 s | 3.4 s |
| PASS | targets-tests | 3.0 s | 3.1 s |
| PASS | targets | 0.1 s | 0.1 s |
| | **total** | **3473 s** | **5728.6 s** |

52 passed, 0 failed.
