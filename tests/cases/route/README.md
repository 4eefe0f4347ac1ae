# Router cases (`.grid`)

Hand-written inputs for the Lee router, run by `rotlay route FILE [-v]` and by
`tests/unit/test_route.cpp`. One statement per line; `#` starts a comment.
Columns count from 0 at the left, rows from 0 at the bottom.

```
grid <cols> <rows> layers <layer> [<layer>...]   # first statement, exactly once
block <layer> <col> <row> [<col2> <row2>]        # a cell or a rectangle of cells
pin <net> <layer> <col> <row>                    # one terminal of one cell
cost <name> <n> [<name> <n>...]                  # names: step bend via wrongway
```

Several `pin` lines with one net name are separate terminals of that net; a
net with one terminal is trivially routed.

## Extensions

```
terminal <net> <layer> <col> <row> <col2> <row2> # one terminal covering a rectangle
reserve <net> <layer> <col> <row> [<col2> <row2>]  # only <net> may use these cells
blockvia <lower-layer> <col> <row> [<col2> <row2>] # no via between <lower-layer> and the next
dir <layer> h|v|any                              # preferred direction
conflict wire <layer> <dc> <dr>                  # wires of two nets this far apart conflict
conflict pad <layer> <dc> <dr>                   # a via pad and another net's wire/pad conflict
conflict cut <lower-layer> <dc> <dr>             # two cuts this far apart conflict (any net)
secondcut <lower-layer> <dc> <dr>                # second-cut candidate, in order of preference
option ripup <n>                                 # Options::maxRipupRounds
option twocut on|off                             # Options::twoCutVias
```

`conflict` lines add the mirrored offset too. The first `secondcut` line for a
via layer replaces the defaults; offsets must be straight or diagonal.

## Defaults

- Preferred directions alternate by layer order: h, v, h, ...
- Costs: step 1, wrongway 2 (extra), bend 1 (extra), via 4.
- No conflict offsets besides the cell itself.
- Via names: li1-met1 `mcon`, met1-met2 `via`, met2-met3 `via2`, ...; other
  pairs `<lower>-<upper>`.
- Second-cut candidates: one step along the lower layer's preferred direction
  (+ then -), then along the upper layer's (layers with `any` add none).
- Options: 20 rip-up rounds, two-cut vias on.

## Errors (exit 2, `file:line: message` on stderr)

Unknown keyword, wrong number of words, a non-integer or an integer out of range,
coordinates outside the grid, unknown layer, a via statement on the top layer, a pin on
a blocked cell or on a cell reserved for another net (reported at the pin line, whatever
the order), two nets' pins on one cell, a missing or second `grid` line, a `dir`,
`option` or cost name given twice, a net or layer name that is not a plain name.

Bounds (route.hpp): at most 100000 columns or rows and 2·10^6 cells (columns × rows ×
layers), 16 layers, 5000 nets; all rectangle statements together name at most 2·10^7
cells, pins and terminals at most 10^6; costs 0..1000 (step at least 1); conflict and
second-cut offsets within ±32; `option ripup` 0..1000. The router itself stops after
`Options::maxWaveSteps` (5·10^7, about ten seconds) wave steps: the nets left unrouted then fail with a
message naming that limit (exit 1, as for any unrouted net).

## Output

Per net its merged segments and vias (`mcon at (c,r) + (c2,r2)` for two cuts),
or `FAILED: <reason>`; then `single-cut via:` lines; then exactly three lines:

```
routed: <k>/<n> nets
wirelength: <grid steps>
vias: <total> single: <count>
```

Exit 0 when every net routes, 1 otherwise. `-v` adds an ASCII picture per
layer (top row first; lower-case letter = wire, upper case = pin, `#` blocked).

## Expectations read by the test

Comment lines `# expect ...` in each case; every one is checked, and the test
also checks that a deliberately wrong value of each would fail:

```
# expect routed: <k>/<n>
# expect noripup routed: <k>/<n>      # with option ripup 0
# expect wirelength: <n>
# expect vias: <n> single: <m>
# expect exit: <n>                    # of `rotlay route`
# expect net <N> length: <n>
# expect net <N> vias: <n>
# expect net <N> routed: yes|no
# expect net <N> uses: <layer> <col> <row>
# expect net <N> avoids: <layer> <col> <row>
```

Cases in `bad/` instead carry `# expect error line: <n>` and
`# expect error: <text in the message>`.
