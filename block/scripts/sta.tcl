# OpenSTA on the routed block with OpenRCX parasitics, at the corners of tech/sky130/corners.txt
# (block/run passes them):  sta -no_init -exit sta.tcl
# Environment: LIBS ("short=liberty ..." for the corners below), SETUP (shorts checked for
#   max delay), HOLD (shorts checked for min delay), NETLIST (routed Verilog), SDC, SPEF
# Result lines: "STA <corner> <max|min> worst_slack_ns <x> path <from> <to> arrival_ns <x>"
#               "STA spef_nets <n annotated> of <n>" and the full reports on stdout.
set checks [dict create]
foreach c $::env(SETUP) { dict lappend checks $c max }
foreach c $::env(HOLD) { dict lappend checks $c min }
# the corners with a check, in the order of LIBS (the table's)
set libs [dict create]
set corners {}
foreach kv $::env(LIBS) {
    lassign [split $kv =] c path
    if {[dict exists $checks $c]} { dict set libs $c $path; lappend corners $c }
}
foreach c [dict keys $checks] { if {$c ni $corners} { puts "STA-FAIL no Liberty for corner $c"; exit 1 } }
define_corners {*}$corners
foreach c $corners { read_liberty -corner $c [dict get $libs $c] }
read_verilog $::env(NETLIST)
link_design rotlay_blk
read_sdc $::env(SDC)
read_spef $::env(SPEF)
# (the list needs -report_unannotated: without it the count below is always 0)
sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
puts $ann
# drivers without parasitics, the power ports (no SPEF nets for them) not counted, nor a pin
# without a net (a tie cell's unused output drives nothing, and so has no SPEF net)
set nun 0
set inlist 0
foreach l [split $ann "\n"] {
    if {[regexp {^Found \d+ unannotated drivers} $l]} { set inlist 1; continue }
    if {[regexp {^Found} $l]} { set inlist 0; continue }
    set n [string trim $l]
    if {!$inlist || $n eq "" || $n in {VPWR VGND}} continue
    set pin [get_pins -quiet $n]
    if {$pin ne "" && [get_nets -quiet -of_objects $pin] in {"" NULL}} { puts "STA floating_output $n"; continue }
    incr nun
    puts "STA unannotated_driver $n"
}
puts "STA spef_unannotated_signal_drivers $nun"
foreach corner $corners {
    foreach kind [lsort [dict get $checks $corner]] {
        puts "\n==== $corner $kind"
        report_checks -corner $corner -path_delay $kind -fields {slew cap input_pins} -digits 3 -format full_clock_expanded
        set paths [find_timing_paths -corner $corner -path_delay $kind -group_path_count 1]
        foreach p $paths {
            set ep [get_full_name [get_property $p endpoint]]
            set sp [get_full_name [get_property $p startpoint]]
            puts [format "STA %s %s worst_slack_ns %.3f path %s %s arrival_ns %.3f" $corner $kind \
                [get_property $p slack] $sp $ep [get_property [lindex [get_property $p points] end] arrival]]
        }
    }
}
puts "\n==== slew and capacitance limits (all corners)"
report_check_types -max_slew -max_capacitance
puts "STA max_slew_violations [sta::max_slew_violation_count]"
puts "STA max_cap_violations [sta::max_capacitance_violation_count]"
puts "\n==== unconstrained / checks"
check_setup -verbose
report_tns
