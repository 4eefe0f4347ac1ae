# PRE_FLOORPLAN_TCL hook of rotlay_mix.
# 1. OpenROAD's eliminate_dead_logic takes the bus keeper's bidirectional pin (bushold_1 A)
#    for a bus bit's driver and would remove the bit's tri-state drivers (the kit's ebufn_1,
#    our einvn/einvp_1) with all the logic behind them: they are dont_touch, so they and
#    their fan-in stay.
# 2. The hand-written port Q stays as written: ORFS's remove_buffers and later the resizer
#    would take out or swap its buffers (buf_1, buf_2, buf_4), the keepers' readers.
# A dont_touch instance keeps its pins as they are, and the PDN's global connections come
# later: the supplies are connected first, to the platform's nets (sky130hd pdn.tcl: VDD on
# VPWR/VPB, VSS on VGND/VNB), else LVS finds them open in the netlist.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set n 0
foreach p [get_pins -of_objects [get_cells *] -filter "direction == tristate"] {
  set_dont_touch [get_cells -of_objects $p]
  incr n
}
set m 0
foreach c [get_cells *] {
  if {[string match rotlay_sd__* [get_property [get_lib_cells -of_objects $c] name]]} {
    set_dont_touch $c
    incr m
  }
}
puts "keep_cells: $n tri-state drivers and $m rotlay_sd instances dont_touch"
