# The slice description (`macro/slice.txt`)

`rotlay assemble macro/slice.txt [--width N]` builds the macro from one text file: the
leaves of one bit in row order, the drivers of the row under bit 0, and the pins.
One statement a line; `#` starts a comment.

```
macro <name pattern>              # rotlay_dp{width} -> rotlay_dp8
width <bits>                      # default width; --width overrides (2..64)
group <bits>                      # bits per driver row (1..64; default: one driver row)
ports <bus> ...                   # port order of the structural netlist
leaf <instance> <cell> <pin>=<net> ...
driver <instance> <cell> <pin>=<net> ...
pin <net> west|east|south|north met2|met3
driverrow <K>                     # the driver lines after it go into driver row K (0..3)
pinaccess drivers                 # keep the met1 around the driver pins' li1 for their nets
```

* Nets are `NAME`, `NAME[i]`, `NAME[i+K]`, `NAME[i-K]` or `NAME[K]`; `i` is the bit of
  the row, and indices wrap around the width (the rotator's `op[i-1]` of bit 0 is
  `op[7]`). Net names are case-sensitive in our files, but SPICE is not: never use two
  names that differ only in case.
* `leaf` lines place the leaves of every bit left to right, abutted. Every signal pin of
  the cell must be connected. Rows alternate mirrored (bit 0's row is mirrored against the
  driver row under it), so neighbouring bits share a rail.
* `driver` lines fill the row under bit 0: the slice's end caps and taps keep their
  places (a spacer of the slice is free room there); each driver goes under the first
  bit-0 leaf that one of its outputs (X or X_B) feeds, so its select lines go straight up
  the stack; spacers fill the rest. A slice whose leaves are narrower than the drivers
  under them needs spacers beside those leaves (`macro/slice.txt` puts a spacer_1 after
  each 3.68 um mux2i_1, under which a 4.14 um seldrv_1 sits).
* `driverrow K`: a group may have up to four driver rows. Row 0 is the one right under
  the group's first bit (where the `driver` lines go without this statement), row K + 1
  under row K. Every row up to the last one named must hold a driver. Each row keeps the
  slice's end caps and taps at their places. A driver goes under the bit-0 leaf that takes
  one of its outputs (pins of direction output or tristate); a driver whose outputs only
  feed drivers (a decoder gate) goes under the driver of a row above it that takes its
  output, else beside the driver of its own row that does (an address inverter beside the
  gates it feeds). Drivers placed left to right in the order of these places that overrun
  the row's end are pulled back left, in order, past the taps, as far as needed; a row
  that still does not fit is an error at the `macro` line. `macro/slice_dprf.txt` uses
  three rows: the read enables and the datapath's selects, the word clocks, the decoders.
* `pinaccess drivers`: before routing, the met1 grid cells over and around (one cell each
  way) every small driver pin (at most four li1 grid cells: a gate input) are reserved
  for the pin's net. Without it a bus routed first along a dense decoder row can pass
  over or beside a gate input and cut it off: `macro/slice_dprf.txt` did not route
  without it (RA[0], RA[1], WA[1], ran0 and wen unreachable). A slice without the
  statement routes exactly as before (rotlay_dp<W> is unchanged).
* `group`: the stack is cut into groups of that many bits from bit 0 (the last group
  may be smaller), and every group has its own driver row under its first bit, with the
  same drivers at the same places. A net that only driver lines name (not a port: the
  select pairs, a buffered enable) then exists once per group, named `<net>_g<k>` when
  there is more than one group, and each bit's leaves connect to their group's copy; the
  drivers' inputs (ports) are shared, one vertical wire through the driver rows. So every
  select line of a wide macro carries `group` bits, as in the narrow one (rotlay_dp16 and
  rotlay_dp32 have two and four driver rows of the same drivers as rotlay_dp8).
* `pin`: operand and result pins on the west/east edges on met3 (horizontal), at most five
  a bit per edge, on the platform's met3 tracks (y = 0.34 + 0.68 k); control pins on the
  south/north edge on met2 (vertical) at x = 0.23 + 0.46 k, under the driver that takes
  them. A pattern with `[i]` makes one pin a bit. A pin's direction (LEF, Verilog) comes
  from the leaf pins on its net: tri-state when a tri-state output or a keeper (inout)
  is on it, output when an output is, else input (so `WD[i]` on the east edge of
  rotlay_dprf<W> is an input, `Y[i]` tri-state).

Every net between leaves (and from the pins) is wired by the Lee router (`src/route`) on
met1 (along the rows), met2 (down the stack) and met3, reaching each leaf pin at its li1
shapes or at the met1 straps of its net; the leaves' own li1 and met1 are obstacles with
the spacing rules around them. Outputs: `build/macro/<macro>.gds` and `.mag` (leaves and
top), `.spice` (the LVS netlist from the hand CDL), and, when asked, the LEF abstract
(`--lef`), the structural Verilog (`--verilog`) and statistics (`--stats`).

Errors name the file and line: an unknown keyword, `macro`, `width`, `group`, `ports` or
`pinaccess` twice, a `driverrow` that is not an integer 0..3 or leaves a row above it
without a driver, `pinaccess` with another word than `drivers`, a width that is not an integer 2..64, a group that is not an integer 1..64, a macro name that is not a plain name once
`{width}` is filled in, a leaf that is not `rotlay_sc__<function>_<drive>` or has no
stick file under `--cells` (at its `leaf` line), a pin connected twice or not at all, a
bad net expression (indices 0..1023), a `pin` whose net no leaf connects or that is not
in `ports`, a port with no pin, two nets that differ only in case. A macro that cannot be
built from a well-formed slice (drivers that do not fit, nets that do not route) is
reported at the `macro` line.
