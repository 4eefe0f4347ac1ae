# rotlay_mix is combinational: a virtual clock frames input-to-output paths (as rotlay_blk).
create_clock -name vclk -period 5.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
