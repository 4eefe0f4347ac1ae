# The stick format

A leaf cell of `rotlay_sc` starts as one text file, `cells/<function>/<cell>.stick`.
It states the circuit symbolically: the transistors (each an edge between two
diffusion nets, labelled by its gate), how gate labels pair into poly columns, the
pins, and the gate order that the Euler solver finds. `rotlay cell` turns it into
the symbolic stick diagram (poly columns on odd half-tracks, diffusion strips with
their contacts on even half-tracks, written to `build/cells/<cell>.sticks.txt`) and
then into rectangles by the rule table.

One statement a line; `#` starts a comment. The comment lines before the first
statement are the cell's header: they say why the topology and the sizes were
chosen, and record the order and breaks that `rotlay euler` reports.

```
cell <name>                                  # rotlay_sc__<function>_<drive>; exactly one
class core|welltap|endcap|spacer             # default core (LEF class CORE, CORE WELLTAP, ENDCAP, CORE SPACER)
order <label> [<label> | '|']...             # the column order; must equal the Euler solver's
device <name> n|p <gate> <net> <net> w=<um> [m=<fingers>]
pair <n gate> <p gate>                       # these gates share a poly column (default: equal labels)
pin <net> input|output|tristate|inout|power|ground
width <sites>                                # cells without devices: their width; others: a minimum
reserve met1 <row>...                        # met1 tracks left free for wires over the cell
```

* `device`: `n` is `sky130_fd_pr__nfet_01v8`, `p` is `sky130_fd_pr__pfet_01v8_hvt`;
  L is `device.length` of `tech/sky130/stdcell.txt` (0.15 um). `w=` is the width of
  one finger, at least `device.width.min` (0.42 um) and at most the row's strip
  (0.96 um n, 1.255 um p, printed by `rotlay rules`); `m=` parallel fingers, each a
  separate edge of the diffusion graph. The bulk is VNB (n) or VPB (p).
* Nets `VPWR`, `VGND`, `VPB`, `VNB` are the supplies and bulks of every cell; their pins
  are implied. Every other net must be a pin or join at least two device terminals.
* `order`: labels in column order, `|` where a diffusion strip breaks, as `rotlay
  euler` prints it (a column whose n and p gates differ is written `n/p`, e.g.
  `S/S_B`). The generator runs the solver itself. The order line is the solver's
  order, or a designer's choice of another order that is exactly as good (the same
  number of breaks and no more columns, with `|` where the strips really break): the
  generator checks it against the solver's optimum and stops with an error naming
  this line otherwise, so the header can never claim more than it has. Cells choose
  another order only where the solver's does not route; their header says so.
* `reserve met1`: rows (0 = the VGND rail track, 11 = the VPWR rail track) where the
  router may not put met1, so that a slice can run data over the cell.

What the generator derives, so the file need not say it:

* Column positions: gates on odd half-tracks (x = 0.23 um x odd), diffusion contacts
  on even ones; two extra half-tracks where a strip breaks (diff.spacing) or where
  the width changes along a strip (poly.7 on the wider device).
* Contacts: every diffusion node whose net leaves the strip gets a contact with as
  many cuts as its width holds; internal series nodes get none.
* Gate contacts: on the gate rows (4 and 6), neighbouring gates alternating; a gate
  with no neighbour within one site gets two stacked cuts.
* Wires: all signal nets by the Lee router on li1 and met1 (`src/route`).
* Pins: the li1 shapes of each pin net; VPWR/VGND on the met1 rails; VPB on the
  nwell; VNB on the substrate.

Errors name the file and line: an unknown keyword, a statement that may appear once
given twice (`cell`, `class`, `order`, `width`, `reserve`), a wrong number of fields, a
number that is not all number or out of range (`w=`, `m=` 1..16, `width` 1..200,
`reserve` rows), a name that is not ASCII letters, digits and `_` (nets also `[]`), a
net with no pin and one connection, a gate net with no driver and no pin, a pin on no
device, a gate on a supply, VGND on p or VPWR on n diffusion, a bulk net on diffusion,
a supply pin of another direction (VPWR is power, VGND ground; VPB/VNB are implied),
two nets that differ only in case, a `pair` naming a gate no device of that side has
or repeating an earlier pair, more than 64 transistors (fingers counted) on one side,
a reserved row outside the row, an order that disagrees with the solver. A cell that
is well formed but gives no routable layout is reported at its `cell` line.
