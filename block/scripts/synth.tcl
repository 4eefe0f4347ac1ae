# Yosys synthesis of rotlay_blk onto rotlay_sc:  yosys -c synth.tcl
# Environment: LIB (Liberty for the mapper), BLK (block/ dir), OUT (netlist),
#   DONT_USE (cells abc must not use, besides the Liberty's own dont_use),
#   RTL (optional: the Verilog files; default BLK/rtl/rotlay_blk.v and rotlay_blk_q.v)
# Mapping: abc -liberty onto our Liberty. Tri-states: tribuf, then $_TBUF_ -> ebufn_1
# (scripts/tbuf_map.v); the enable inverter goes to abc with the rest of the logic.
set blk $::env(BLK)
yosys read_liberty -lib $::env(LIB)
if {[info exists ::env(RTL)]} { set rtl $::env(RTL) } else { set rtl [list $blk/rtl/rotlay_blk.v $blk/rtl/rotlay_blk_q.v $blk/rtl/rotlay_blk_r.v] }
yosys read_verilog -sv {*}$rtl
yosys hierarchy -check -top rotlay_blk
yosys proc
yosys tribuf
yosys synth -flatten -top rotlay_blk
yosys techmap -map $blk/scripts/tbuf_map.v
# the ~E of tbuf_map.v is a coarse $not: lower it to a gate for abc
yosys techmap
yosys opt -full
set du {}
foreach c $::env(DONT_USE) { lappend du -dont_use $c }
yosys abc -liberty $::env(LIB) {*}$du
yosys opt_clean -purge
# internal buses as single-bit nets (Icarus does not connect an inout port to a bit of a vector)
yosys splitnets
# constants from the tie cell (HI and LO of one tie_1 each)
yosys hilomap -singleton -hicell rotlay_sc__tie_1 HI -locell rotlay_sc__tie_1 LO
yosys stat -liberty $::env(LIB)
# check without -assert: the bus bits legitimately have several tri-state drivers
yosys check
# every cell must be a rotlay_sc cell (no $_*_ left)
yosys select -assert-none t:* t:rotlay_sc__* %d
# every instantiated cell is a library cell (a hilomap cell missing from the Liberty fails here)
yosys hierarchy -check -top rotlay_blk
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
