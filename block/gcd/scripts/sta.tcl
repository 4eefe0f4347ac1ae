# OpenSTA on a routed gcd with ORFS's OpenRCX parasitics (block/gcd/run), both sides alike:
#   sta -no_init -exit sta.tcl
# Environment: LIBS ("short=liberty ..." in the corner table's order), SETUP and HOLD (the
#   shorts checked for max and min delay), IMPL (the impl corner's short), NETLIST, TOP,
#   SDC (the constraint the run was made with), SPEF.
# Every run of the constraint's clock is taken with a propagated clock (the clock tree is
# built).  Result lines:
#   "GS <corner> <max|min> worst_slack_ns <x>"    at the run's own constraint
#   "GS achieved_period_ns <p>"   the smallest clk_period at which the impl corner's worst
#       setup slack is >= 0 when the constraint is read again with that clk_period (its
#       input and output delays scale with it, as the constraint says): bisection to 1 ps
#   "GS spef_unannotated_signal_drivers <n>"
set checks [dict create]
foreach c $::env(SETUP) { dict lappend checks $c max }
foreach c $::env(HOLD) { dict lappend checks $c min }
set corners {}
set libs [dict create]
foreach kv $::env(LIBS) {
    lassign [split $kv =] c path
    if {[dict exists $checks $c] || $c eq $::env(IMPL)} { dict set libs $c $path; lappend corners $c }
}
foreach c [concat [dict keys $checks] $::env(IMPL)] {
    if {$c ni $corners} { puts "GS-FAIL no Liberty for corner $c"; exit 1 }
}
define_corners {*}$corners
foreach c $corners { read_liberty -corner $c [dict get $libs $c] }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)

set f [open $::env(SDC)]
set sdc_text [read $f]
close $f
if {[regexp -all -line {^\s*set\s+clk_period\s+[0-9.]+\s*$} $sdc_text] != 1} {
    puts "GS-FAIL $::env(SDC): not exactly one 'set clk_period <ns>' line"; exit 1
}
regexp -line {^\s*set\s+clk_period\s+([0-9.]+)\s*$} $sdc_text -> run_period
set tmp [file join [file dirname $::env(NETLIST)] gcd_sta_period.sdc]
if {[info exists ::env(GS_TMP)]} { set tmp $::env(GS_TMP) }
proc constrain {period} {
    global sdc_text tmp
    regsub -line {^(\s*set\s+clk_period\s+)[0-9.]+(\s*)$} $sdc_text "\\1$period\\2" t
    set f [open $tmp w]; puts -nonewline $f $t; close $f
    read_sdc $tmp
    set_propagated_clock [all_clocks]
}
proc worst {corner kind} {
    set p [find_timing_paths -corner $corner -path_delay $kind -group_path_count 1 -sort_by_slack]
    if {[llength $p] == 0} { return "" }
    return [get_property [lindex $p 0] slack]
}

constrain $run_period
# a driver without parasitics counts when its pin has a net: a tie cell's unused output and
# the outputs of CTS's dummy loads drive nothing, and so have no SPEF net
sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
puts $ann
set nun 0; set inlist 0
foreach l [split $ann "\n"] {
    if {[regexp {^Found \d+ unannotated drivers} $l]} { set inlist 1; continue }
    if {[regexp {^Found} $l]} { set inlist 0; continue }
    set n [string trim $l]
    if {!$inlist || $n eq "" || [regexp {^(VPWR|VGND|VDD|VSS)$} $n]} continue
    set pin [get_pins -quiet $n]
    if {$pin eq ""} { set pin [get_ports -quiet $n] }
    if {$pin ne "" && [get_nets -quiet -of_objects $pin] in {"" NULL}} { puts "GS floating_output $n"; continue }
    incr nun
    puts "GS unannotated_driver $n"
}
puts "GS spef_unannotated_signal_drivers $nun"
foreach corner $corners {
    if {![dict exists $checks $corner]} continue
    foreach kind [lsort [dict get $checks $corner]] {
        puts "\n==== $corner $kind at clk_period $run_period"
        report_checks -corner $corner -path_delay $kind -fields {slew cap} -digits 3
        set s [worst $corner $kind]
        if {$s eq ""} { puts "GS-FAIL $corner $kind: no path"; exit 1 }
        puts [format "GS %s %s worst_slack_ns %.3f" $corner $kind $s]
    }
}
puts "\n==== power at $::env(IMPL) (OpenSTA's default activity)"
report_power -corner $::env(IMPL)
sta::with_output_to_variable pw { report_power -corner $::env(IMPL) }
foreach l [split $pw "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> pi ps pl pt]} { puts "GS power_w $pt" }
}

# the achieved period: bisection on the constraint's clk_period at the impl corner
set lo 0.0
set hi $run_period
constrain $hi
while {[worst $::env(IMPL) max] < 0} {
    set lo $hi
    set hi [expr {$hi * 2}]
    if {$hi > 1000} { puts "GS-FAIL no clk_period up to 1000 ns meets setup"; exit 1 }
    constrain $hi
}
while {$hi - $lo > 0.001} {
    set mid [expr {($lo + $hi) / 2.0}]
    constrain $mid
    if {[worst $::env(IMPL) max] >= 0} { set hi $mid } else { set lo $mid }
}
constrain $hi
puts [format "GS achieved_period_ns %.3f slack_at_it_ns %.4f" $hi [worst $::env(IMPL) max]]
file delete $tmp
