# cedar_lib: 1 GHz clock on the kit flops around the CEDAR cells; I/O at 20 % of the period.
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n din}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports dout]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
