# Liberty re-simulated at fixed table points (generated)

Written by `make -C char check` (char/check_resim.py) at git 2c3c6e0, from the fixed list `char/points.txt`; do not edit.
Each point is one delay timing group of one cell at one table index, both output edges
re-simulated by a bench of its own; a point is within when every delay and transition there is
within 5 % (or 1 ps) of its table entry. A missed point stays on the list: it is a row of
`make targets` (targets.txt: `*-liberty-resim`), never dropped.

## rotlay_sc

| corner | points | numbers | within 5 % | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 126 | 494 | 126 | 0 | 0 |
| ss_100C_1v60 | 126 | 494 | 126 | 0 | 0 |
| ff_n40C_1v95 | 126 | 494 | 126 | 0 | 0 |

## rotlay_sd

| corner | points | numbers | within 5 % | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 126 | 494 | 126 | 0 | 0 |
| ss_100C_1v60 | 126 | 494 | 126 | 0 | 0 |
| ff_n40C_1v95 | 126 | 494 | 126 | 0 | 0 |

## Points not within

none
