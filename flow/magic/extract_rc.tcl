# Flat RC extraction for ngspice (flow/extract_rc, for cells and for the macro).
# Run in a clean work dir. Env: RC_GDS, RC_CELL (top), RC_OUT (.spice), RC_WORK (dir for
# .ext files), paths may be relative to cwd; RC_MODE = rc (extresist + C, the default) | c.
# rc also writes RC_OUT_C (the C-only netlist) and RC_ALIASES_SIM (a .sim file; Magic writes the aliases to <cell>.al in the cwd).
# Hierarchical extraction (no flatten): Magic extracts and extresists every cell and
# the top routing; ext2spice writes it flat. (A flattened copy lost the VGND port name and
# gave 10 % more C, 60 % fewer R: see macro/func/README.md.)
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
puts "RC EXTRACT [expr {[now]-$t0}]"
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
if {![info exists ::env(RC_MODE)] || $::env(RC_MODE) eq "rc"} {
    # Before extresist, from the same .ext files: the C-only netlist (every capacitor,
    # once) and Magic's node aliases; flow/rc_conserve.py puts that capacitance on the
    # resistor network, because extresist's own copy counts coupling twice (flow/README.md).
    ext2spice extresist off
    ext2spice -p $::env(RC_WORK) -o $::env(RC_OUT_C)
    ext2sim alias on
    ext2sim -p $::env(RC_WORK) -o $::env(RC_ALIASES_SIM)
    extresist tolerance 10
    extresist all
    puts "RC EXTRESIST [expr {[now]-$t0}]"
    ext2spice extresist on
} else {
    ext2spice extresist off
}
ext2spice -p $::env(RC_WORK) -o $::env(RC_OUT)
puts "RC TIME [expr {[now]-$t0}]"
quit -noprompt
