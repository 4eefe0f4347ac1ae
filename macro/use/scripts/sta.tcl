# OpenSTA on the routed rotlay_use: kit hd Liberty + the macro's Liberty of one corner,
# ORFS's routed netlist, SDC and OpenRCX SPEF.  Writes key=value lines to STA_OUT.
#   sta -no_init -exit sta.tcl   (env: STA_KITLIB STA_MACROLIB STA_V STA_SDC STA_SPEF STA_OUT STA_CORNER)
read_liberty $::env(STA_KITLIB)
read_liberty $::env(STA_MACROLIB)
read_verilog $::env(STA_V)
link_design rotlay_use
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set out [open $::env(STA_OUT) w]
proc kv {k v} { global out; puts $out "$k $v" }
kv corner $::env(STA_CORNER)
kv period [get_property [get_clocks clk] period]
kv wns_setup [format %.4f [worst_slack -max]]
kv wns_hold [format %.4f [worst_slack -min]]
kv tns_setup [format %.4f [total_negative_slack -max]]
# The macro must be on timed paths: every Y bit reached from a macro input through its
# Liberty arcs, and every macro input pin reached by a register.
set ok 1
foreach pin [get_pins u_dp/Y*] {
  set p [find_timing_paths -through $pin -path_delay max -group_path_count 1]
  if {[llength $p] == 0} { kv untimed [get_full_name $pin]; set ok 0 }
}
foreach pin [get_pins -filter "direction == input" u_dp/*] {
  set p [find_timing_paths -through $pin -path_delay max -group_path_count 1]
  if {[llength $p] == 0} { kv untimed [get_full_name $pin]; set ok 0 }
}
kv macro_pins_timed $ok
# Worst reg -> macro -> reg path and the macro's share of it
set p [lindex [find_timing_paths -through [get_pins u_dp/Y*] -path_delay max -group_path_count 1] 0]
kv macro_path_slack [format %.4f [get_property $p slack]]
kv macro_path_start [get_full_name [get_property $p startpoint]]
kv macro_path_end [get_full_name [get_property $p endpoint]]
set tin ""; set tout ""; set pin_in ""; set pin_out ""
foreach pt [get_property $p points] {
  set pn [get_full_name [get_property $pt pin]]
  if {[string match u_dp/* $pn]} {
    if {$tin eq ""} { set tin [get_property $pt arrival]; set pin_in $pn } else { set tout [get_property $pt arrival]; set pin_out $pn }
  }
}
kv macro_arc "$pin_in $pin_out"
kv macro_arc_delay [format %.4f [expr {$tout - $tin}]]
kv macro_path_arrival [format %.4f [get_property [lindex [get_property $p points] end] arrival]]
# Worst hold path through the macro
set h [lindex [find_timing_paths -through [get_pins u_dp/Y*] -path_delay min -group_path_count 1] 0]
kv macro_hold_slack [format %.4f [get_property $h slack]]
close $out
report_checks -path_delay max -through [get_pins u_dp/Y*] -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
exit
