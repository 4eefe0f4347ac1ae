# Yosys synthesis of rotlay_mix for ORFS (its gate-level netlist goes in as
# SYNTH_NETLIST_FILES):  yosys -c synth.tcl
# ORFS's own synthesis ends in `check -assert`, which refuses a bus with several tri-state
# drivers and a keeper (the kit's ebufn_1 of port P, our einvn/einvp_1 of port Q and
# bushold_1 on every bit); this script is that synthesis with `check` reporting instead.
# Environment: KIT_LIB (the platform's hd Liberty), SD_LIB (ours), RTL (the Verilog),
#   TBUF_MAP (compare/orfs/tbuf_map.v: $tribuf -> hd ebufn_1), DONT_USE (the platform's), OUT.
# Port P and the arbiter map onto the kit's cells only (abc -liberty KIT_LIB); port Q is
# written in rotlay_sd cells and stays as written.
yosys read_liberty -lib $::env(KIT_LIB)
yosys read_liberty -lib $::env(SD_LIB)
yosys read_verilog -sv {*}$::env(RTL)
yosys hierarchy -check -top rotlay_mix
yosys proc
yosys flatten
yosys tribuf
yosys opt_clean
yosys techmap -map $::env(TBUF_MAP) t:\$tribuf t:\$_TBUF_
yosys synth -flatten -top rotlay_mix
yosys techmap
yosys opt -full
set du {}
foreach c $::env(DONT_USE) { lappend du -dont_use $c }
yosys abc -liberty $::env(KIT_LIB) {*}$du
yosys opt_clean -purge
yosys splitnets
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys stat -liberty $::env(KIT_LIB) -liberty $::env(SD_LIB)
# check without -assert: the bus bits legitimately have several tri-state drivers
yosys check
# every cell is the kit's or ours (no $_*_ left)
yosys select -assert-none t:* t:sky130_fd_sc_hd__* %d t:rotlay_sd__* %d
yosys select -assert-min 1 t:rotlay_sd__*
yosys select -assert-min 1 t:sky130_fd_sc_hd__*
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
