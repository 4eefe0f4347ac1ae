# The stick format

A leaf cell starts as one text file, `cells/<function>/<cell>.stick`, the source of the
cell in every library: `rotlay_sc` (the relaxed rules, 4.08 um row) and `rotlay_sd`
(the dense library: minimum rules, the kit's 2.72 um row). `rotlay cell --library L`
draws it with library L's row template (`tech/sky130/stdcell*.txt`, the one whose
`library` line names L; default `stdcell.txt`) and the rule set the template names
(`--rules` overrides it).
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
cell <name>                                  # <library>__<function>_<drive>; exactly one
class core|welltap|endcap|spacer             # default core (LEF class CORE, CORE WELLTAP, ENDCAP, CORE SPACER)
order <label> [<label> | '|']...             # the column order; must equal the Euler solver's
device <name> n|p <gate> <net> <net> w=<um> [m=<fingers>] [<library>:w=<um>] [<library>:m=<fingers>]
pair <n gate> <p gate>                       # these gates share a poly column (default: equal labels)
<library>:order ... / <library>:pair ...     # the same, in that library only
pin <net> input|output|tristate|inout|power|ground
width <sites>                                # cells without devices: their width; others: a minimum
reserve met1 <row>...                        # met1 tracks left free for wires over the cell
```

* `cell`: the name's library is one the tech directory has a template for (the stick
  file's own, `rotlay_sc`); the cell drawn is the same function and drive in the library
  being built (`rotlay_sc__mux2_1` becomes `rotlay_sd__mux2_1` with `--library rotlay_sd`).
* Sizes for each library, in one file: `w=` and `m=` hold in every library;
  `<library>:w=` and `<library>:m=` replace them in that library only. `min` stands for
  the library's `device.width.min`. The dense library sizes for density: devices that
  drive nothing outside the cell (input inverters, transmission gates, enable inverters,
  first buffer stages) are `rotlay_sd:w=min`; the devices that drive the output keep the
  function's size, bounded by the dense row's strips (0.65 um n, 1.00 um p: `nand2_1`
  and `nor2_1` say `rotlay_sd:w=0.65` and `rotlay_sd:w=1.0`). Every library's sizes are
  read and checked, whichever library is built.
* `device`: `n` is `sky130_fd_pr__nfet_01v8`, `p` is `sky130_fd_pr__pfet_01v8_hvt`;
  L is `device.length` of `tech/sky130/stdcell.txt` (0.15 um). `w=` is the width of
  one finger, at least `device.width.min` (0.42 um) and at most the row's strip
  (rotlay_sc: 0.96 um n, 1.255 um p; rotlay_sd: 0.65 and 1.00, printed by
  `rotlay rules --library L`); `m=` parallel fingers, each a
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
  another order only where the solver's does not route, or routes only wider; their header
  says so and gives both widths.
* `<library>:order` and `<library>:pair`: hold in that library only (a `<library>:order`
  replaces `order` there). For a row that cannot draw the others' columns: in rotlay_sd
  the two pads of a split column sit one met1 track apart, where no two vias fit, so a
  cell whose two pins share one split column (einvd_1's E and E_B) pairs them in
  rotlay_sc only (`rotlay_sc:pair E E_B`) and gives rotlay_sd its own order. Another
  library's statements are checked all the same (names, gates, once each).
* `reserve met1`: rows (0 = the VGND rail track, 11 = the VPWR rail track of rotlay_sc) where the
  router may not put met1, so that a slice can run data over the cell.

What the generator derives, so the file need not say it:

* Column positions: gates on odd half-tracks (x = 0.23 um x odd), diffusion contacts
  on even ones; two extra half-tracks where a strip breaks (diff.spacing) or where
  the width changes along a strip (poly.7 on the wider device).
* Contacts: every diffusion node whose net leaves the strip gets a contact with as
  many cuts as its width holds; internal series nodes get none. Its li1 keeps li1
  spacing to the other supply's rail and to the gate pads (the stack moves off-centre,
  and in the dense row the li1's end enclosure goes to the sides of the cuts).
* Gate contacts: on the template's two gate rows (rotlay_sc: tracks 4 and 6; rotlay_sd:
  y 1.16 and 1.70, their li1 reaching tracks 3 and 4), neighbouring gates alternating;
  a gate with no neighbour within one site gets two cuts (stacked on two tracks, or
  side by side where the row is off the tracks). A row above the band between the full
  strips (rotlay_sd's upper row) takes only columns whose strips, and the neighbours'
  strips within reach, are narrow enough (transmission gates); psdm steps up around
  its contacts (licon.9) and npc reaches up to them. Where a row does not fit, the pads
  of neighbouring gates share a row and their contacts move apart along x (poly.2,
  li.3), each still covering its gate line.
* Wires: all signal nets by the Lee router on li1 and met1 (`src/route`).
* Pins: the li1 shapes of each pin net; VPWR/VGND on the met1 rails; VPB on the
  nwell; VNB on the substrate.

Errors name the file and line: an unknown keyword, a statement that may appear once
given twice (`cell`, `class`, `order`, `width`, `reserve`), a wrong number of fields, a
cell, size or `<library>:` statement naming a library the tech directory has no
template for, a `<library>:` prefix on a statement other than order or pair, a size given
twice, a number that is not all number or out of range (`w=`, `m=` 1..16, `width` 1..200,
`reserve` rows), a name that is not ASCII letters, digits and `_` (nets also `[]`), a
net with no pin and one connection, a gate net with no driver and no pin, a pin on no
device, a gate on a supply, VGND on p or VPWR on n diffusion, a bulk net on diffusion,
a supply pin of another direction (VPWR is power, VGND ground; VPB/VNB are implied),
two nets that differ only in case, a `pair` naming a gate no device of that side has
or repeating an earlier pair, more than 64 transistors (fingers counted) on one side,
a reserved row outside the row, an order that disagrees with the solver. A cell that
is well formed but gives no routable layout is reported at its `cell` line.
