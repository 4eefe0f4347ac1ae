# PRE_FLOORPLAN_TCL hook of rotlay_mix: OpenROAD's eliminate_dead_logic takes the bus
# keeper's bidirectional pin (bushold_1 A) for a bus bit's driver and would remove the
# bit's tri-state drivers (the kit's ebufn_1, our einvn/einvp_1) with all the logic behind
# them. They are dont_touch: they stay, and so does their fan-in.
set n 0
foreach p [get_pins -of_objects [get_cells *] -filter "direction == tristate"] {
  set_dont_touch [get_cells -of_objects $p]
  incr n
}
puts "keep_tristates: $n tri-state drivers dont_touch"
