# Sign-off gate: time per stage (generated)

Written by `flow/gate --times` at the end of a full run; do not edit. Run:
2026-12-17T12:29:42Z, git 53ce60e,
2 jobs, 2 cores visible, CPU affinity 0,1, 8 cores on the machine.

The stages sanitizers gcd gcd-damages macro-use-dp8 block block-damages mixed-block mixed-damages macro-use-dp16 dprf-func dprf-func-damage macro-function macro-func-damages ran in the background beside the ones
listed above them, whose times their load lengthens; the total is the gate's own wall time.

| result | stage | wall time | CPU time |
|---|---|---:|---:|
| PASS | tool | 89.2 s | 171.5 s |
| PASS | unit-tests | 4.6 s | 7.4 s |
| PASS | corners | 0.8 s | 0.9 s |
| PASS | spice-models | 29.8 s | 29.0 s |
| PASS | char-tools-tests | 0.3 s | 0.3 s |
| PASS | kit-row | 0.7 s | 0.6 s |
| PASS | cells | 2.9 s | 3.3 s |
| PASS | extract-repro | 28.4 s | 40.1 s |
| PASS | signoff | 287.6 s | 266.5 s |
| PASS | abutment | 245.1 s | 328.8 s |
| PASS | verilog-models | 26.0 s | 26.3 s |
| PASS | function | 215.5 s | 421.8 s |
| PASS | function-damages | 45.5 s | 61.6 s |
| PASS | sequential-tests | 0.3 s | 0.3 s |
| PASS | lef | 1.4 s | 2.0 s |
| PASS | lef-check | 2.3 s | 2.3 s |
| PASS | liberty-sta | 1.1 s | 0.8 s |
| PASS | liberty-resim | 586.9 s | 578.5 s |
| PASS | liberty-equal | 1250.8 s | 2234.7 s |
| PASS | liberty-damages | 25.4 s | 39.5 s |
| PASS | macro | 5.1 s | 7.5 s |
| PASS | rc-caps | 60.3 s | 103.9 s |
| PASS | macro-signoff | 75.1 s | 102.6 s |
| PASS | macro-cuts | 1.1 s | 1.1 s |
| PASS | macro-equiv | 1.9 s | 2.3 s |
| PASS | macro-sd | 12.9 s | 17.2 s |
| PASS | dprf-build | 31.9 s | 41.6 s |
| PASS | dprf-signoff | 17.5 s | 24.8 s |
| PASS | dprf-equiv | 0.9 s | 1.2 s |
| PASS | macro-liberty | 854.4 s | 663.8 s |
| PASS | committed-views | 0.1 s | 0.0 s |
| PASS | xor-kit | 6.7 s | 3.8 s |
| PASS | damages | 195.2 s | 150.1 s |
| PASS | sanitizers | 475.4 s | 456.5 s |
| PASS | gcd | 425.1 s | 216.5 s |
| PASS | gcd-damages | 31.1 s | 16.0 s |
| PASS | macro-use-dp8 | 237.3 s | 120.5 s |
| PASS | block | 190.3 s | 94.4 s |
| PASS | block-damages | 128.9 s | 67.2 s |
| PASS | mixed-block | 271.3 s | 135.9 s |
| PASS | mixed-damages | 25.8 s | 17.1 s |
| PASS | macro-use-dp16 | 243.9 s | 138.5 s |
| PASS | dprf-func | 1154.7 s | 697.7 s |
| PASS | dprf-func-damage | 212.5 s | 232.5 s |
| PASS | macro-function | 1063.4 s | 675.0 s |
| PASS | macro-func-damages | 162.3 s | 187.6 s |
| PASS | compare-fast | 17.2 s | 17.4 s |
| PASS | dprf-compare-fast | 7.1 s | 7.2 s |
| PASS | sim-parts | 3.1 s | 3.2 s |
| PASS | jobslot | 12.4 s | 4.9 s |
| PASS | make-uptodate | 0.8 s | 0.9 s |
| PASS | machine-paths | 4.6 s | 4.6 s |
| PASS | targets-tests | 6.5 s | 6.5 s |
| PASS | targets | 0.2 s | 0.3 s |
| | **total** | **4473 s** | **8437.7 s** |

54 passed, 0 failed.
