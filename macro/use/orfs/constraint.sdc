# rotlay_use: one clock; registers on both sides of the macro, so the macro's Liberty
# arcs are timed reg -> macro -> reg.  Period from ROTLAY_USE_PERIOD_NS (default 10).
set period 10.0
if {[info exists ::env(ROTLAY_USE_PERIOD_NS)]} { set period $::env(ROTLAY_USE_PERIOD_NS) }
create_clock -name clk -period $period [get_ports clk]
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.010 [all_outputs]
