# input x without an input delay: f3/D (fed from x only) is unconstrained and
# must be reported; every other endpoint stays constrained
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {a b c d e rst_n}]
set_output_delay 1.0 -clock clk [all_outputs]
