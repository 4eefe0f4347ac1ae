# Flat RC extraction for simulation (flow/extract_rc).  Run in a clean work dir.
# Env: RC_GDS, RC_CELL, RC_OUT (.spice), RC_WORK (dir for .ext files); paths may be relative to cwd
proc now {} { return [::tcl::clock::milliseconds] }
set t0 [now]
crashbackups stop
gds read $::env(RC_GDS)
set cell $::env(RC_CELL)
load $cell -silent
select top cell
extract path $::env(RC_WORK)
extract do all
extract all
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p $::env(RC_WORK) -o $::env(RC_OUT)
puts "RC TIME [expr {[now]-$t0}]"
quit -noprompt
