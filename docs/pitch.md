# The bit pitch: 4.08 um = 12 x 0.34 um

The row height of `rotlay_sc` is also the bit pitch of the datapath slice: each bit of
`rotlay_dp8` is one row of leaves, and adjacent bits mirror to share a rail. It is
4.08 um, twelve met1 tracks of the sky130hd platform (pitch 0.34 um, offset 0.17 um).
Cell widths are whole sites of 0.46 um (the sky130hd site width and li1/met2 pitch).
The numbers below are the relaxed rules we draw with (`tech/sky130/rules.txt`); `rotlay
rules` prints the same derivation from the table.

## Why a multiple of 0.34 um
* The rails (met1, 0.48 um, centred on the row edges) then sit between two platform
  met1 tracks, and every row, mirrored or not, keeps the same twelve tracks at
  y = 0.17 + 0.34 k. Data runs along the slice on those met1 tracks over the cells,
  and OpenROAD's met1 tracks in a block land on the same lines, so a router sees our
  pins and our obstructions on its own grid.
* The in-cell grid is the same: li1 and met1 rows 0.34 um apart (li1 width + spacing =
  0.17 + 0.17 = 0.34 exactly), columns every 0.23 um (half a site) with diffusion
  contacts and gates alternating.

## What has to fit in one row (bottom to top)
| item | from | value |
|---|---|---|
| half a VGND rail | met1 0.48 um centred on the edge | 0.24 |
| poly end below the n strip, shared with the mirrored row | poly.spacing/2 + poly.extension.diff = 0.125 + 0.15 | n strip starts at 0.275 |
| n strip | standard W 0.65 um; two cuts need the two-cut landing 2 x 0.17 + 0.17 + 2 x 0.06 = 0.63 | up to 0.96 (to 1.235) |
| licon.14: poly contact to n diffusion | 0.21 + licon/2 | lower gate row at 1.53 (track 4) |
| gate-contact band | two rows, 4 and 6 (1.53 and 2.21) | see below |
| licon.9 + psd.5a: poly contact to p diffusion | 0.255 + licon/2 | p strip from 2.55 |
| p strip | standard W 1.00 um (hvt pfet about half the nfet current per um); two-cut landing 0.63 | up to 1.255 (to 3.805) |
| poly end above, shared with the mirrored row | as below | 0.275 |

**The gate-contact band needs two rows.** Gates of neighbouring columns are 0.46 um
apart; a poly pad around a gate licon is 0.27 x 0.33 um (poly.enclosure.licon 0.05 and
0.08 on the ends, licon.8/8a). On one row two pads are 0.19 um apart, on adjacent rows
(0.34 um) still 0.19 um apart diagonally: both below poly.2 (0.21 um, euclidean). Pads of
neighbouring gates therefore alternate between rows 4 and 6 (0.68 um apart); gates of one
net share one poly bar on one row instead. Row 5 in between carries li1.

**Smaller rows do not hold the standard devices with two cuts a strip.**
* 10 tracks (3.40 um): with gate rows 4 and 6 the p strip runs from 2.55 to 3.125, at
  most 0.575 um: below the 0.63 um two-cut landing and below Wp = 1.0. With gate rows
  3 and 5 the n strip ends at 0.895, leaving 0.62 um: below the landing again.
* 11 tracks (3.74 um): the p strip holds 0.915 um, enough for two cuts but not for the
  1.0 um pfet that balances rise and fall against the 0.65 um nfet; every pfet would
  need two fingers.
* 12 tracks (4.08 um) holds Wn = 0.65 (two cuts), Wp = 1.0 (two cuts; three above
  0.97), with 0.31 um of n and 0.255 um of p headroom for wider devices.

## Over-the-cell tracks for the slice
Between the rails there are ten met1 tracks (rows 1..10). A leaf uses met1 only where
its own nets must cross the gate-contact band; its stick file can reserve rows
(`reserve met1 <row>`) that the in-cell router must leave free for the slice's data,
which runs along the bit on met1 over the cells. Selects and enables run on vertical
met2 through all bits.

## Widths
A cell is a whole number of 0.46 um sites: the first diffusion contact sits a site in
from the left edge (diff.spacing/2 + licon/2 + diff.enclosure.licon.end = 0.15 + 0.085 +
0.06 = 0.295, up to the next site), and the last one a site in from the right edge,
so any two cells abut with at least 0.63 um between their diffusions.

## The largest leaf
`mux4_1` (22 transistors: four input inverters, six transmission gates, an output
inverter) is 11.04 um wide at this pitch; `mux4s_1` with its two select inverters
13.34 um. Every leaf of `../shared/REQUIREMENTS.txt` fits the row without fingers
except the x2/x4 drives, which use fingers by design.

## The dense row (rotlay_sd): 2.72 um = 8 x 0.34 um

`rotlay_sd` draws the same sticks on the minimum rules (`tech/sky130/rules.txt`, min
column) in the kit's row (`tech/sky130/stdcell_sd.txt`; `rotlay rules --library rotlay_sd`
prints the derivation), so that its cells abut `sky130_fd_sc_hd` cells in one row, mirrored
rows included. The tracks stay those of the sky130hd platform (eight met1 tracks, pitch
0.34 um, offset 0.17 um; rows 1..6 between the rails are the router's), the site is the
kit's `unithd` (0.46 x 2.72 um), and what two cells share across an edge is where the
kit has it, read from the kit's cells (`flow/kit_row.py` measures it in the kit's GDS and
checks the template against it):

| item | value | why |
|---|---|---|
| met1 rails | 0.48 um centred on the row edges | the kit's; li1 rails 0.17 um under them |
| nsdm | to 1.015 | the kit's; n strip from 0.235 (poly.2/2 + poly.8) to at most 0.885: W <= 0.65 |
| psdm | from 1.355 | the kit's; p strip from 1.485 (nwell.bottom + difftap.8) to 2.485: W <= 1.00 |
| nwell | from 1.305, 0.19 past the left, right and top edges | the kit's overhang: a mixed row, or a row above of other cells, leaves no notch in nwell |
| hvtp | from 1.25 | the kit's; every cell carries it, the tap too (a tap with hvtp only at its edge leaves a neck beside a kit cell, hvtp.1) |
| npc | 0.975 .. 1.345 | around the lower gate row, as the kit's |

**Two gate rows, one of them above the band.** Between a 0.65 um n strip and a 1.00 um p
strip there is room for one row of gate contacts only: the licon at y = 1.16 keeps licon.14
(0.19) to the n strip and licon.9 (0.11) to psdm, exactly the kit's band. Neighbouring pads
on one row are 0.19 um apart at the 0.46 um gate pitch (poly.2 wants 0.21, li.3 0.17 between
their li1), so they move apart along x (up to 0.04 um, still covering the gate line), and a
run of more than three cannot. The second row at y = 1.70 (one staggered-pad pitch above:
2 x 0.165 + poly.2 = 0.54) takes the columns whose p device, and the p devices within reach,
are at most 0.465 um wide: the transmission gates, whose n and p gates differ and need a pad
each. Around its contacts psdm steps up (licon.9; a step closer than psd.1 to another or to
the edge joins them) and npc reaches up (licon.15). The rows' li1 reaches tracks 3 and 4.

**What the minimum rules and the short row cost.** Two cuts still go wherever the width
holds them (0.59 um at the minimum rules), so the 0.42 um devices of the dense library have
single-cut contacts (`reports/cuts.md` lists them); a contact's li1 takes its end enclosure
(li.5) at the sides where above and below there is no room between the rail and the gate
pads. Over every pin the via's met1 cell and its row neighbours stay free for an outside
router's via (a via pad beside another net's wire would leave the pin without access, as
OpenROAD found); where two gate pins stand side by side on one row their landings share the
cell between them, which no wire takes. A filler carries no rail mcon of its own
(`fill.mcon none`: a filler is only its rails, and with the kit's mcon it would be the
kit's fill cell).
Width steps take three half-tracks (`width.step 3`) instead of a site.

**Against the kit's own cells.** The column grid (gates and contacts alternating every
0.23 um, the first contact a site in from the edge) is the relaxed library's; the kit's
cells put a contact 0.21 um from a gate (licon.11a inside areaid.sc) and their first
diffusion 0.135 um from the edge. That, not the row, is most of what the dense cells still
have over the kit's (`reports/vs_hd.md`, summary per library).

## The dense macro: 2.72 um per bit

`make macro-sd` (`rotlay assemble macro/slice.txt --library rotlay_sd --macro
'rotlay_dp{width}_sd'`) draws the same slice from the dense leaves at the dense row's pitch,
2.72 um = 8 x 0.34 um, the only pitch at which the dense leaves abut the kit's rows and keep
the platform's met1 tracks on the row. The slice needs no more: the bit's four met3 operand
pins fit at the met3 pitch (0.68 um, grid rows 3, 5, 7, 9 of the bit, the last one still
0.68 um from the next bit's first), the data runs on the row's met1 tracks over the leaves
and every net between the leaves routes, the selects come down on met2 as in rotlay_dp8.
A bit row is 39.1 um of leaves (rotlay_dp8: 34.0 um at 4.08 um), and the macro's bounding
box 40.94 x 25.50 um against rotlay_dp8's 35.88 x 37.74 um (0.77 of its area). It is signed
off as the macro is (Magic drc(full), the kit's KLayout deck, LVS against the netlist from
the slice and the leaves' hand CDL), its abstract checked (`flow/lef_check.py`) and its
structural netlist run against the behaviour (`macro/tb_equiv.v`); the committed
`lib/rotlay_dp8_sd.lef` and `macro/rotlay_dp8_sd.v` equal a regeneration.
