# rotlay_dprf8's baseline: CLK is the write clock (period ROTLAY_PERIOD_NS, default 2.0 ns,
# tighter than either side achieves, so the resizer works on speed); every other input and
# Y are timed against it with zero external delay (max). Drive and load as compare/orfs: an hd
# buf_2 drives every input, every Y carries ROTLAY_CLOAD_PF (default 10 fF).
set period 2.0
if {[info exists ::env(ROTLAY_PERIOD_NS)]} { set period $::env(ROTLAY_PERIOD_NS) }
set cload 0.010
if {[info exists ::env(ROTLAY_CLOAD_PF)]} { set cload $::env(ROTLAY_CLOAD_PF) }
create_clock -name clk -period $period [get_ports CLK]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
# Inputs change a quarter period after the clock edge at the earliest (as registers of the
# same clock would launch them; our own benches change the write inputs even later): the
# hold repair then needs no delay cells. Measured: with a 0 ns minimum ORFS put
# dlygate4sd3_1 hold buffers on the register inputs, whose L = 0.5 um hvt pfet falls in a
# bin of the kit's ss models that ngspice refuses (BSIM4 parameter check: Dsub < 0).
set_input_delay -min [expr {$period / 4}] -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $cload [all_outputs]
