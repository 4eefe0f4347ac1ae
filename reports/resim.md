# Liberty re-simulated at fixed table points (generated)

Written by `make -C char check` (char/check_resim.py) at git 114bcf3, from the fixed list `char/points.txt`; do not edit.
Each point is one delay timing group of one cell at one table index, both output edges
re-simulated by a bench of its own; a point is within when every delay and transition there is
within 5 % (or 1 ps) of its table entry. A missed point stays on the list: it is a row of
`make targets` (targets.txt: `*-liberty-resim`), never dropped.

## rotlay_sc

| corner | points | numbers | within 5 % | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 130 | 506 | 130 | 0 | 0 |
| ss_100C_1v60 | 130 | 506 | 130 | 0 | 0 |
| ff_n40C_1v95 | 130 | 506 | 130 | 0 | 0 |

## rotlay_sd

| corner | points | numbers | within 5 % | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 130 | 506 | 130 | 0 | 0 |
| ss_100C_1v60 | 130 | 506 | 130 | 0 | 0 |
| ff_n40C_1v95 | 130 | 506 | 130 | 0 | 0 |

## Points not within

none

## Constraints re-simulated at fixed points

Written by `make -C char check` (char/check_constraints.py) at git 114bcf3 (with uncommitted changes), from the fixed list
`char/constraint_points.txt`; do not edit.
Each point is one constraint timing group (setup, hold, recovery, removal, min_pulse_width) of
one cell with state at one table index, every constraint table of it re-simulated by a bench of its
own built from the Liberty: at the entry + M the case must pass and at the entry - M fail, the
criterion the tables were searched with (10 % clock-to-output pushout, 10 % of VDD glitch, the
output at its level), M = max(5 % of the entry, 10 ps x the corner's time scale). A missed point
stays on the list: a row of `make targets` (targets.txt: `*-liberty-constraints`).

### rotlay_sc constraints

| corner | points | tables | passed | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 18 | 30 | 18 | 0 | 0 |
| ss_100C_1v60 | 18 | 30 | 18 | 0 | 0 |
| ff_n40C_1v95 | 18 | 30 | 17 | 1 | 0 |

### rotlay_sd constraints

| corner | points | tables | passed | missed | undecided |
|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 18 | 30 | 17 | 1 | 0 |
| ss_100C_1v60 | 18 | 30 | 18 | 0 | 0 |
| ff_n40C_1v95 | 18 | 30 | 18 | 0 | 0 |

### Constraint points not passed

- MISS ff_n40C_1v95 rotlay_sc__wckdrv_1 hold_rising CLK->WE [1][1]: rise_constraint -0.16815 (M 0.0100) within: +M passes, -M fails (WCK ends at 1.00 VDD, not 0; WCK moves 1.00 VDD; WCK_B ends at 0.00 VDD, not 1; WCK_B moves 1.00 VDD); fall_constraint -0.05812 (M 0.0100) outside: +M passes, -M passes
- MISS tt_025C_1v80 rotlay_sd__dfrtp_1 removal_rising CLK->RESET_B [0][0]: rise_constraint 0.26205 (M 0.0131) outside: +M passes, -M passes
