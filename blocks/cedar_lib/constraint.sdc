# cedar_lib: 400 MHz on the kit flops around the CEDAR cells (the xor chain collecting every CEDAR
# output is ~1.65 ns of kit gates: 1 GHz gave -0.65 ns on kit-only paths); I/O at 20 % of the period.
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n din}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports dout]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
