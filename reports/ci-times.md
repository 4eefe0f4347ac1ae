# Sign-off gate: time per stage (generated)

Written by `flow/gate --times` at the end of a full run; do not edit. Run:
2026-12-16T08:50:26Z, git 9e469e3,
2 jobs, 2 cores visible, CPU affinity 0,1, 8 cores on the machine.

| result | stage | wall time |
|---|---|---:|
| PASS | tool | 51.3 s |
| PASS | unit-tests | 11.2 s |
| PASS | cells | 2.8 s |
| PASS | signoff | 66.3 s |
| PASS | abutment | 14.5 s |
| PASS | verilog-models | 3.1 s |
| PASS | function | 116.7 s |
| PASS | function-damages | 39.7 s |
| PASS | lef | 2.9 s |
| PASS | lef-check | 0.4 s |
| PASS | liberty-sta | 0.1 s |
| PASS | liberty-resim | 34.6 s |
| PASS | liberty-equal | 834.1 s |
| PASS | liberty-damages | 24.3 s |
| PASS | macro | 1.0 s |
| PASS | macro-signoff | 9.5 s |
| PASS | macro-equiv | 0.4 s |
| PASS | macro-function | 44.6 s |
| PASS | macro-func-damages | 78.9 s |
| PASS | macro-liberty | 78.7 s |
| PASS | committed-views | 0.0 s |
| PASS | xor-kit | 56.0 s |
| PASS | damages | 79.9 s |
| PASS | block | 45.5 s |
| PASS | block-damages | 35.3 s |
| PASS | macro-use | 94.5 s |
| PASS | compare-fast | 12.7 s |
| | **total** | **1741 s** |

27 passed, 0 failed.
