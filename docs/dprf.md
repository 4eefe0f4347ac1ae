# rotlay_dprf<W>: the register-file read port on the datapath's bus (issue 19)

`rotlay_dprf<W>(A0, A1, A2, A3, S, SH, OE_N, CLK, WE, WA, WD, RA, RE_N, Y)` is the datapath
of `rotlay_dp<W>` (OE_N = 0: Y = rotl(A[S], SH)) and a register file of 8 words x W bits
whose read port drives the same tri-state bus: on the rising edge of CLK, if WE, word WA
takes WD (no reset); with RE_N = 0 word RA drives Y; OE_N = 0 with RE_N = 0 is a bus
conflict (the behavioural model `macro/rotlay_dprf_behav.v` drives X and reports it);
neither: the bus keeper holds Y. It is built by `rotlay assemble macro/slice_dprf.txt
--width W` (`make dprf`, widths `DPRF_WIDTHS` in the Makefile: 8, 16, 32).

## Floorplan

One bit a row, as the datapath: the datapath's leaves (as `macro/slice.txt`), then the
eight words side by side along the row, then the bit's master latch and column inverter at
the east end, where WD[i] enters (met3). Each word is a lat_1 (the stored bit, Q_N =
!stored) and an einvd_1 (the read port: Z = !Q_N onto Y[i] while its enable pair is on),
7.36 um with the spacers: as wide as the wckdrv_1 that clocks the word, so every word's
drivers sit in the word's own columns and its gate pair (wck<w>, wckb<w>) and read
enables (re<w>, reb<w>) go straight up the stack on met2. Data runs along the row on met1:
the write line wdl[i] from the column inverter to the eight latches, the bus Y[i] from the
eight read ports and the datapath's einvn_2 and keeper to the east pin.

Under each group of eight bits (`group 8`; dprf16 and dprf32 repeat it, so every word
line carries eight bits at every width), three driver rows (`driverrow`,
`docs/slice-format.md`):

| row | drivers |
|---|---|
| 0 (under bit 0) | the datapath's select drivers; seldrv_1 on CLK for the master latches' gate pair; per word the read enable re<w> = nor2(rh_n<w>, RE_N) and its complement (inv_1) |
| 1 | per word a wckdrv_1: WCK = CLK & wsel<w>, with wsel<w> latched while CLK = 0 |
| 2 | per word nand3_1 on WA or its complement (inv_1 on each WA bit) and nor2_1 with !WE: wsel<w> = (WA == w) & WE, and nand3_1 on RA or its complement: rh_n<w> = !(RA == w); 6.44 um a word, under the word |

Measured: with words of 5.98 um (no spacers) rotlay_dprf8 routed in four driver rows
(92.46 x 49.98 um) but rotlay_dprf16 did not (the second group's ports pass through the
first group's datapath columns, where the word clocks had spread), nor dprf32; with
7.36 um words all three route, in four rows (103.50 x 49.98 um) and in three, with the
read decoders beside the write decoders (103.50 x 45.90 um, dprf16 90.78, dprf32 180.54
um tall).

## Storage: a latch per bit, the edge from the column and the word

The stored bit is a lat_1 (8 devices, 3.68 um of row), not a dff_1 (24 devices, 10.12
um): a flip-flop would also need a write-enable multiplexer per bit to hold the words not
written (a mux2_1, 4.60 um), so a flip-flop word would be 10.12 + 4.60 + 2.30 (einvd_1) =
17.02 um of row against 7.36 um for the latch word; eight words: 136.2 um against 58.9
um, a bit row of 175 um against the 101.7 um drawn (rotlay_dprf8: 103.50 x 45.90 um with
the latch; the driver rows would be as tall either way). The edge comes from the column
and the word (`docs/leaves.md`): per bit one master latch transparent while CLK = 0 holds
WD from the rising edge through the high phase; per word the wckdrv_1 opens the word's
latches during the high phase of a written cycle (WE and WA latched while CLK = 0, so they
only need setup and hold at the rising edge). The pair is a master-slave flip-flop spread
over the array: one master per bit instead of one per stored bit.

Timing the write needs: WD, WE and WA stable from their setup before the rising edge of
CLK until their hold after it; WD must not change at the falling edge, where the master
opens while the word latch closes (the benches change the write inputs at least 0.3
periods after the falling edge; the Liberty arcs of these constraints are not done yet).

## Checks

* `make dprf-build`: the macro, the audit of single cuts (none between leaves where a
  second cut fits, `--expect-fits 0`), LEF and structural netlist (committed, compared by
  the gate's committed-views stage);
* `make dprf-signoff`: `flow/signoff_macro` (Magic drc(full), hierarchical and flat, the
  kit's KLayout deck, netgen LVS against the netlist from the leaves' hand CDL) and
  `flow/lef_check.py`;
* `make dprf-equiv`: the structural netlist against the behaviour in Icarus
  (`macro/tb_dprf.v`: every word written and read back, a write with WE = 0, every S and
  SH, the bus handed between the shifter, the read port and the keeper, and a conflict,
  which the behaviour must report and which must leave the structural bus X exactly where
  the two drivers disagree);
* `make dprf-func`: ngspice on the RC-extracted rotlay_dprf8 at every macro-func corner
  (`macro/func/check_dprf`);
* `flow/damages`: a write and a read address pin swapped in the GDS (LVS), the word lines
  of two words swapped in one bit of the netlist (the bench).
* `make compare-dprf` (`compare/dprf/`): the same function as RTL
  (`compare/dprf/rotlay_dprf_cmp.v`) by Yosys + ORFS on sky130_fd_sc_hd at two
  utilisations, both sides extracted by Magic and simulated by the same bench
  (`compare/dprf/sim_dprf.py`): the section `## rotlay_dprf8 ...` of `reports/compare.md`,
  whose rows `targets.txt` reads (area, read access at tt and ss, energy per read); the
  gate runs `make -C compare/dprf fast` (the RTL against the behaviour, a mutant that must
  fail, synthesis with the tri-state hook).

## Not done yet

The baselines' ngspice runs at ss (and the nobuf baseline's at tt): one run of the
extracted baseline takes 3.5 GB and 35 min at tt on a loaded machine, and side by side
they were killed for memory; `reports/compare.md` shows `-` there, so the ss read-delay
target reads "not measured". Run `make -C compare/dprf -j1 report` on a quiet machine.

The Liberty of rotlay_dprf8 (setup/hold of WE, WA, WD against CLK, delay arcs on Y) and
its use as a hard macro in an ORFS block (`macro/char`, `macro/use` handle rotlay_dp<W>
only).
