# LEMON in the assembler: where it could earn its place, and why it does not today

The customer named LEMON (`liblemon-dev`, linked by `CMakeLists.txt`). Its strength is
network optimisation: min-cost flow, matchings, shortest paths. The assembler
(`src/assemble/`) was searched for a problem of that shape whose solution today is worse
than an optimum would be, and measured.

## The candidates

| problem in the assembler | size | today | what an optimum could gain |
|---|---|---|---|
| which slot of the driver row each driver takes | 6 drivers a driver row | each driver as near as possible to the column it feeds, left to right in the order of those columns | nothing: with one row and the order fixed by the columns, the left-to-right push is already the least total displacement (a displacement moving a driver past another only lengthens both) |
| which met2 column each south control pin takes | 6 pins | the nearest free odd column under its driver input | little: a matching could only reorder six pins along the south edge, whose wires to the driver row are a few um |
| which met2/met3 track each vertical net (rotation wires, select lines, control inputs) runs on | 27 / 60 / 114 nets (dp8 / dp16 / dp32) | the Lee router chooses tracks while it routes (`src/route`), nets shortest first, with rip-up | at most the distance between what the router drew and a lower bound that no track assignment can beat; measured below |

The third is the one the issue names: assign the vertical nets to tracks by min-cost flow
(intervals on tracks) or matching, then route. Whatever the assignment, a net that leaves
its row needs at least the vertical wire between its lowest and highest terminal, an mcon
for every terminal that offers only li1, and one via down from its vertical wire in every
row it serves. The assembler writes both, per net, into its statistics (`vertical_um` and
`vertical_bound_um ... vias ... min_vias` in `build/macro/rotlay_dp<W>.stats`), and
`reports/macro.md` (section "Vertical wiring against its lower bound") totals them for each
width on every `make reports`.

## The measurement (reports/macro.md)

On the slice of this branch the router's vertical wire was 1.09, 0.99 and 1.02 times the
bound (dp8, dp16, dp32; below 1 where part of a span runs on met1 inside a row), and its
vias 1.07 times the bound at every width. So an assignment of nets to tracks, however
optimal, could save at most 9 % of the vertical wire of dp8 (about 65 um, some 10 fF spread
over 27 nets) and 2 % of dp32's, and at most 7 % of the vias of these nets; none of it on a
critical path by itself. The excess that exists is not an assignment problem: it is the
select lines of dp8 (two trunks for s0, s0_b, sh0, sh0_b, where the tree is grown pin by
pin), a Steiner-tree effect of the router, which no flow or matching on tracks removes.

## Conclusion

No place of the assembler needs LEMON today: the one problem of its shape is already solved
within the margins above by the router, and the smaller ones have trivial optima. LEMON
stays linked (the customer's choice) for the day a problem appears that the table above
would show to be far from its bound, e.g. a multi-row driver plan or pins on every edge.
