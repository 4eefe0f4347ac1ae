# SYNTH_CANONICALIZE_TCL hook of rotlay_dprf8's baseline: compare/orfs/canonicalize.tcl (the
# tri-state bus kept, each $tribuf bit an sky130_fd_sc_hd__ebufn_1), then the ebufn cells
# given public names: each bus bit has two drivers here (the shifter and the read port),
# and the stock `renames -wire` would give both the name of the wire they drive (Yosys
# stops on the duplicate name).
source $::env(ROTLAY_CMP_DIR)/orfs/canonicalize.tcl
yosys rename -enumerate -pattern bus_drv_% t:sky130_fd_sc_hd__ebufn_1
