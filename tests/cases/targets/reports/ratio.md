# A comparison report written for the targets parser tests (not generated: a test input)

Intro text with a figure that is not in a table: gate total 1234 s.

## Width 8

| metric | ours (dp8) | baseline | ours / baseline |
|---|---|---|---|
| **area** | | | |
| bounding box area, um^2 | 1,354 | 2,037 | 0.66 |
| ngspice tt 1.8 V 25 C, worst, ps | 1,961 | 1,859 | 1.05 |
| ngspice ss 1.6 V 100 C, worst, ps | n/a | 2,932 | n/a |
| energy \| per vector, fJ | 1,465 | 1,434 | 1.02 |
| duplicate | 1 | 1 | 1.0 |
| duplicate | 2 | 2 | 1.0 |

### Width 8, a sub-section

| metric | ours / baseline |
|---|---|
| sub-only row | 0.5 |

## Width 16

| metric | ours (dp16) | baseline | ours / baseline |
|---|---|---|---|
| bounding box area, um^2 | 3,000 | 4,000 | 0.75 |

## Cells

| cell | DRC | LVS | func ff |
|---|---|---|---|
| c1 | PASS | PASS | PASS |
| c2 | PASS | FAIL | **PASS** |
| c3 | PASS | PASS | |

## Times

| result | stage | wall time |
|---|---|---:|
| PASS | cells | 2.8 s |
| | **total** | **1741 s** |

Sign-off: `PASS lvs top: match`; 2 cores visible; speed-up 1.5e+01 x.
