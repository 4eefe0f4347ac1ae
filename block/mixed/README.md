# block/mixed/: rotlay_mix, kit cells and rotlay_sd cells in the same rows (ORFS)

`block/mixed/run` (`make mixed`) places and routes one block with ORFS in the sky130hd
platform as it stands, in which `sky130_fd_sc_hd` cells and our dense cells share the rows,
and signs the result off with the project's tools. It writes `reports/mixed.md`; everything
else goes to `build/mixed/` (never committed).

The block is `rotlay_blk` (block/rtl: two read ports of four 8-bit operands onto one
tri-state bus with keepers) with its hand-written port Q in rotlay_sd cells (the Verilog
is block/rtl's, the cells renamed at run time) and its port P and arbiter synthesised onto
the kit's cells. Our library enters ORFS as the platform's conventions have it:
`ADDITIONAL_LEFS` (lib/rotlay_sd.lef, on the kit's site `unithd`), `ADDITIONAL_LIBS`
(lib/rotlay_sd__<impl corner>.lib) and `ADDITIONAL_GDS` (one GDS of the dense cells).

| step | what | tool |
|---|---|---|
| rtl | the block's Verilog and bench from block/rtl and block/tb, port Q in rotlay_sd cells | sed |
| gds | the dense cells in one GDS (`scripts/lib_gds.py`) | klayout |
| synth | `scripts/synth.tcl`: port P and the arbiter onto the kit's cells (abc, the platform's dont_use), `$tribuf` onto hd `ebufn_1` (compare/orfs/tbuf_map.v), port Q as written; the netlist enters ORFS as `SYNTH_NETLIST_FILES` | yosys |
| orfs | floorplan (fixed die, the kit's taps), placement, CTS, global and detailed routing, fill (the kit's fill cells), final merge; `scripts/keep_cells.tcl` before the floorplan | ORFS |
| route | TritonRoute's last violation count, ORFS's DRC report, the antenna checker: all 0 | openroad |
| magic | `drc(full)` on the merged GDS and the LVS extraction (block/scripts/magic_block.tcl) | magic |
| klayout | the kit's `sky130A_mr.drc` (feol, beol, offgrid) | klayout |
| lvs | the extraction against the routed netlist with supplies; the kit's cells from its SPICE netlist, ours from their hand CDL; cells without devices left out (`kit_no_devices.txt`, our tap, end cap and spacers from the LEF) | netgen |
| sim | the routed netlist against the specification (block/tb/tb_blk.v): kit functional models, our models | iverilog |
| mix | kit logic cells and rotlay_sd cells in the same rows, ours in both row orientations, every dense instance of port Q placed (`scripts/mix_check.py`) | openroad, python |

Why not ORFS's own synthesis: it ends in `check -assert`, which refuses a net with several
tri-state drivers and a keeper, as every bus bit here has (the kit's `ebufn_1` of port P,
our `einvn_1`/`einvp_1` of port Q, `bushold_1`). `scripts/synth.tcl` is the same
synthesis with `check` reporting. Why `keep_cells.tcl`: OpenROAD's
`eliminate_dead_logic` in the floorplan takes the keeper's bidirectional pin for the bus
bit's driver and removes the tri-state drivers and all the logic behind them (82 of 99
instances); the drivers are made `dont_touch`, so they and their fan-in stay. The dense
instances of the hand-written port are `dont_touch` too: ORFS's `remove_buffers` took out
its `buf_1` and the resizer swapped its `buf_2`/`buf_4` for the kit's. A dont_touch
instance keeps its pins as they are, so the hook connects the supplies first, to the
platform's nets as its pdn.tcl does (LVS found them open otherwise). The dense LEF lists the cells' mcon cuts as obstructions (`make lef`):
without them ORFS's pin access put its mcon half over a cell's own (ct.1, and Magic's
"can't abut or partially overlap between subcells").

## Known limits

* The 4:1 selects of port Q are the single-rail `rotlay_sd__mux4s_1` (fed by `seldrv_1`'s X),
  not block/rtl's dual-rail `mux4_1`: with `rotlay_sd__mux4_1`, OpenROAD's detailed router
  left 16-21 met1 spacing violations around its S1/S1_B pins (their met1, and the cell's
  met1 above and below them, leave the pins one track; the pins of the crossed second-level
  transmission gates stand in one column) and never cleared them in 7 iterations (over 20
  minutes). The dense mux4_1 is signed off on its own and in the abutment rows; as a cell
  for an outside router it is not yet usable.
