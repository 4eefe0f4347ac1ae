# areset_ctr's constraint (block/gcd/run --design reads `set clk_period` from here, as it does
# from the sky130hd gcd constraint): one clock, inputs and outputs at 20 % of the period.
# The asynchronous reset and set are released by the bench away from the clock edges; they are
# timed as ordinary inputs here (recovery and removal against CLK come from the Liberty).
current_design areset_ctr

set clk_name core_clock
set clk_port_name clk
set clk_period 5.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
