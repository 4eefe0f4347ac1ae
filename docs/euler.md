# Gate ordering (src/euler)

Input: the n and p transistor graphs (nets are vertices, devices are edges, as
Boost `adjacency_list` multigraphs) and the declared `pair`s. Output: a column
sequence; each column holds one n device, one p device, or one of each whose
gates may pair, each device with an orientation.

Pairing is additive: an n device and a p device may share a column if their
gates are equal or (n gate, p gate) is a declared pair. A label may be in
several pairs, so one gate can pair two ways (a mux with its select inverter:
the inverter's S nfet with the inverter's S pfet, the transmission gate's S
nfet with an S_B pfet). Which devices share a column is chosen by the search,
together with the order. Any device may also sit alone in a column.

Objective, lexicographic: (1) n breaks + p breaks, (2) columns, (3) column
boundaries at which any break falls, (4) the column sequence in order (label,
n device, n flip, p device, p flip) — so equal inputs give equal output.
Labels: `A` for two gates A, `S/S_B` for different gates, the lone gate for a
one-sided column. Ties between an equal-label and a declared matching of the
same cost go by (4), i.e. by label text: `S` < `S/S_B` < `S_B` < `S_B/S`, so
a mux2 whose two matchings tie starts with the equal-label column S.

Consequence of (1) before (2) with free one-sided columns: the sides decouple
for breaks (put every n device alone, then every p device alone), so the
fewest breaks are always the two sides' own minima, the odd-degree bounds below;
the search then spends columns rather than breaks. A case with no common order
(tests/cases/euler/no_common_path) gets 0 breaks in 4 columns, not 1 in 3.

## Exact search

IDA\* over column prefixes. State = (placed n devices, placed p devices, net at
the right end of each strip); a transposition table records, per state, the
largest allowance already shown insufficient. Every possible column (device or
allowed device pair, orientations) is listed once in tie-break order; children
are tried in that order, so the first completion found at the final threshold
is the preferred optimum.

Admissible bounds on the rest, from the unplaced devices:
- Breaks, per side (Boost `filtered_graph` + `connected_components`): a
  component with k odd-degree nets needs max(1, k/2) trails; every trail starts
  with a break except one that continues from the current end net, which is
  possible only if that net is odd or its component Eulerian. For one side
  alone this count is exact.
- Columns: nLeft + pLeft - M, M the maximum bipartite matching of unplaced n to
  unplaced p devices under the allowed pairs (each column holds at most one
  device a side, two only if they pair). It includes max(nLeft, pLeft). M is
  found per node by augmenting paths on 64-bit masks (Kuhn; <= 64 x 64).
- Boundaries >= max(n break bound, p break bound).

Two phases: (1) breaks and columns (cost breaks x (Nn+Np+1) + columns; a
column never outweighs a break), then (2), at that cost, boundaries (each
weight multiplied by Nn+Np+1 again). One pass would make the deepening step
through every boundary count for each column count.

Pruning of symmetry: identical devices (same gate, same two nets) are taken in
index order. One-sided columns are not restricted; the column bound cuts them
whenever the rest still has a perfect matching.

Complexity: worst case O(2^(Nn+Np) · V^2) states (V nets) with up to
2Nn + 2Np + 4·A children each (A allowed device pairs, <= Nn·Np), times one
O(V+E) break bound and one O(Nn·(Nn+Np)) word-level matching per node. In
practice the bounds are tight: the cases in tests/cases/euler take at most ~20 000
nodes (mirror adder, 14 devices a side, ~40 ms); the mux cells of cells/ take
<= ~1 000 (mux4s, 13 a side). Random dual series-parallel cells with 12–16
inputs take <= ~90 000 nodes (0.15 s); adding two input inverters and two
unrelated declared pairs (18 devices a side), where the optimum needs columns
beyond the matching bound, took up to 1.8·10^6 nodes (4 s) in 30 seeds — the
cap is near there. Unrelated random graphs with 16 devices a side are the hard case.

## Where a heuristic takes over

The search is capped at `kDefaultNodeLimit` (2·10^6 nodes, a few seconds) and at
`kSearchWorkLimit` (2·10^9 column evaluations: each node adds the number of possible
columns plus 16 per device, so a node of a 64-device cell counts for thousands). The
second cap keeps large cells with many allowed pairs to seconds; no cell of cells/
comes near it (mux4s uses 7·10^8 over its three phases). Which cap stopped the search
is named in `Solution::method` (or in a note, for the third phase).
- Cap hit in phase 2: the phase-1 order is kept (breaks and columns still
  optimal, boundary tie-break not proven); `Solution::method` says so.
- Cap hit in phase 1: greedy, one column at a time minimising its cost plus
  the lower bound of the rest. As the per-side break bound is exact and the
  sides decouple, the greedy order still has the fewest breaks; its columns may
  exceed the optimum. `optimal` is then true only if the columns meet the
  matching bound. More than 64 devices a side is rejected (bit masks) by the readers,
  at the line of the 65th.

A designer's `order` line is checked by a depth-first search over the ways to read it
(`solveFixedOrder`); it gives up after `kFixedOrderStepLimit` (2·10^6) placements with
an error at the order line.

## Aligned columns (third phase)
Among orders of equal breaks, columns and break boundaries, the solver prefers columns
whose n and p devices join the same two nets in the same orientation (an aligned
transmission gate) to columns whose nets cross between the strips, which the router
would have to swap. This phase runs on a fresh node budget; if it stops, the order of
the second phase is kept and a note says so (the 14-device mirror adder is the only
case where that happens).
