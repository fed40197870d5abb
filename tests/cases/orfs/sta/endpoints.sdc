# every input delayed against the clock, every output too: all endpoints constrained
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.0 -clock clk [all_outputs]
