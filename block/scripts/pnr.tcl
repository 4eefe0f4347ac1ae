# OpenROAD place and route of rotlay_blk on rotlay_sc (plain OpenROAD Tcl, no ORFS make).
#   openroad -exit pnr.tcl        (environment below; run from the output directory)
# Environment:
#   TLEF     sky130hd technology LEF ($FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef)
#   TRACKS   sky130hd make_tracks.tcl (sourced where it lies)
#   LEF      our lib/rotlay_sc.lef     LIB  tt Liberty     NETLIST  synthesised Verilog
#   LIBS     "short=liberty ..." of every corner (the hold repair sees each), else LIB alone
#   SETRC    sky130hd setRC.tcl (layer RC for the placement estimate, sourced where it lies)
#   SDC      constraints               RCX  sky130hd OpenRCX rules
#   UTIL     core utilisation (%)      THREADS  worker threads
#   DONT_USE cells no optimisation may create (the dual-rail cells and their drivers)
# Writes in cwd: rotlay_blk.{odb,def,v,pwr.v,spef}, route_drc.rpt, pnr_metrics.txt (key value).
set t_all [clock milliseconds]
proc step {name} {
    global t_step t_last_name
    set now [clock milliseconds]
    if {[info exists t_last_name]} {
        puts [format "PNR-STEP %-18s %7.1f s" $t_last_name [expr {($now - $t_step) / 1000.0}]]
    }
    set t_step $now
    set t_last_name $name
    puts "== pnr: $name"
}
set metrics [open pnr_metrics.txt w]
proc metric {k v} { global metrics; puts $metrics "$k $v"; flush $metrics; puts "PNR-METRIC $k $v" }

set_thread_count $::env(THREADS)
step read
read_lef $::env(TLEF)
read_lef $::env(LEF)
if {[info exists ::env(LIBS)] && $::env(LIBS) ne ""} {
    set cs {}
    foreach kv $::env(LIBS) { lassign [split $kv =] c path; lappend cs $c; set libpath($c) $path }
    define_corners {*}$cs
    foreach c $cs { read_liberty -corner $c $libpath($c) }
} else {
    read_liberty $::env(LIB)
}
read_verilog $::env(NETLIST)
link_design rotlay_blk
read_sdc $::env(SDC)

# The dual-rail cells assume S_B = !S: no optimisation may create them, nor their select
# drivers or the keeper (DONT_USE from block/run, read from the cells).
set_dont_use $::env(DONT_USE)

# ---------------------------------------------------------------- floorplan
step floorplan
# rows of our own site; core 4.08 um (one row) from the die edge on every side
initialize_floorplan -site rotlay_site -utilization $::env(UTIL) -aspect_ratio 1.0 -core_space 4.08
source $::env(TRACKS)
set block [ord::get_db_block]
metric rows [llength [$block getRows]]
set die [$block getDieArea]
metric die_um "[expr {[$die dx] / 1000.0}] x [expr {[$die dy] / 1000.0}]"

# well taps (every 14 um, checkerboard as sky130hd) and end caps at both ends of every row
step tapcell
tapcell -distance 14 -tapcell_master rotlay_sc__tap_1 -endcap_master rotlay_sc__endcap_1

# ---------------------------------------------------------------- power
step pdn
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
# Our met1 rails (0.48 um, centred on the row edges) become followpins; met4 (vertical) and
# met5 (horizontal) straps as on sky130hd; the block's power pins are on met5.
define_pdn_grid -name grid -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# ---------------------------------------------------------------- placement
# global placement on one thread: with more threads on a loaded machine it was 100-1000x
# slower (95 s instead of 0.03 s for this block, load average ~40)
set_thread_count 1
step global_place_skip_io
global_placement -skip_io -density 0.6
step place_pins
place_pins -hor_layers met3 -ver_layers met2
step global_place
global_placement -density 0.6
step detailed_place
detailed_placement
optimize_mirroring
check_placement -verbose
# Hold: the inputs change at the clock's edge and the clock reaches the registers and the
# register file's word clocks through its buffers, so some inputs need delay; the resizer
# adds buffers (of the cells no DONT_USE excludes) at every corner read above.
step repair_hold
source $::env(SETRC)
estimate_parasitics -placement
repair_timing -hold -hold_margin 0.05
detailed_placement
check_placement -verbose

# ---------------------------------------------------------------- routing
step global_route
set_thread_count $::env(THREADS)
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -congestion_report_file groute_congestion.rpt -verbose

step detailed_route
detailed_route -output_drc route_drc.rpt -droute_end_iter 64 -verbose 1
set ndrc 0
if {[file exists route_drc.rpt]} {
    set f [open route_drc.rpt]
    foreach l [split [read $f] "\n"] { if {[string match "violation type:*" [string trim $l]]} { incr ndrc } }
    close $f
}
metric route_drc $ndrc

# ---------------------------------------------------------------- fillers
step fill
filler_placement {rotlay_sc__spacer_4 rotlay_sc__spacer_2 rotlay_sc__spacer_1}
global_connect
check_placement -verbose

# ---------------------------------------------------------------- metrics and views
step write
write_db rotlay_blk.odb
# wire length of the routed signal nets, per layer (GRT-0279 table of report_wire_length)
set nopen 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    if {[$net getWire] eq "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} { incr nopen }
}
sta::with_output_to_variable wlrep { report_wire_length -net * -detailed_route -summary }
puts $wlrep
set wl 0
foreach l [split $wlrep "\n"] {
    if {[regexp {^(met\d|li1)\s+([0-9.]+)um} $l -> lay len]} {
        metric "wirelength_um $lay" $len
        set wl [expr {$wl + $len}]
    }
}
metric wirelength_um [format %.1f $wl]
metric unrouted_nets $nopen
set core [$block getCoreArea]
metric core_um "[expr {[$core dx] / 1000.0}] x [expr {[$core dy] / 1000.0}]"
set core_area [expr {[$core dx] / 1000.0 * [$core dy] / 1000.0}]
# utilisation: standard cells without fillers (CORE SPACER), taps and end caps counted
set a_std 0; set a_fill 0; set a_phys 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {[$m getWidth] / 1000.0 * [$m getHeight] / 1000.0}]
    set t [$m getType]
    if {$t eq "CORE_SPACER"} { set a_fill [expr {$a_fill + $a}] } \
    elseif {$t eq "CORE_WELLTAP" || [string match ENDCAP* $t]} { set a_phys [expr {$a_phys + $a}] } \
    else { set a_std [expr {$a_std + $a}] }
    dict incr cells [$m getName]
}
metric core_area_um2 [format %.2f $core_area]
metric area_logic_um2 [format %.2f $a_std]
metric area_tap_endcap_um2 [format %.2f $a_phys]
metric area_spacer_um2 [format %.2f $a_fill]
metric util_logic_pct [format %.2f [expr {100.0 * $a_std / $core_area}]]
metric util_with_phys_pct [format %.2f [expr {100.0 * ($a_std + $a_phys) / $core_area}]]
metric util_with_fill_pct [format %.2f [expr {100.0 * ($a_std + $a_phys + $a_fill) / $core_area}]]
dict for {m n} $cells { metric "cell $m" $n }
report_design_area

write_def rotlay_blk.def
write_verilog rotlay_blk.v
write_verilog -include_pwr_gnd rotlay_blk.pwr.v
# the LVS reference: cells without devices (taps, end caps, spacers) are left out, as
# Magic's ext2spice leaves them out of the extracted netlist
write_verilog -include_pwr_gnd -remove_cells {rotlay_sc__tap_1 rotlay_sc__endcap_1 rotlay_sc__spacer_1 rotlay_sc__spacer_2 rotlay_sc__spacer_4} rotlay_blk.lvs.v

# ---------------------------------------------------------------- parasitics (OpenRCX)
step rcx
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef rotlay_blk.spef

step done
metric pnr_s [format %.1f [expr {([clock milliseconds] - $t_all) / 1000.0}]]
close $metrics
