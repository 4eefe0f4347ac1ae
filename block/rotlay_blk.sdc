# rotlay_blk: one clock, CLK, 5 ns.  Inputs arrive at the start of the cycle and outputs are
# needed at its end; the combinational paths input -> bus -> RD have the whole cycle, the
# registers and the register file's words take the bus at the rising edge.  The clock is
# propagated through its buffers (clkbuf_4, clkbuf_1) and the register file's rail drivers
# (seldrv_1, wckdrv_1), so setup and hold see the real skew.
create_clock -name clk -period 5.0 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0.0 -clock clk [delete_from_list [all_inputs] [get_ports {CLK RST_N}]]
# the asynchronous reset of RQ is released mid-cycle (the bench: 2 ns after an edge), so that
# its recovery and removal against CLK have room on both sides
set_input_delay 2.0 -clock clk [get_ports RST_N]
set_output_delay 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell rotlay_sc__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
