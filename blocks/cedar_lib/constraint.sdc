# cedar_lib: 200 MHz on the kit flops around the CEDAR cells.  The block holds the dual-rail cells,
# whose three-phase generator's valid range is its CLK min_period / min_pulse_width in
# views/lib/cedar_clkgen3_<corner>.lib (blocks/run_block.py checks them at this clock), and whose clock-to-output
# arcs are 0.8-1.2 ns; a path from a kit flop through the generator and the kit xor chain needed
# 3.46 ns at tt (ORFS final STA with 2.5 ns: -0.96 ns).  I/O at 20 % of the period.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n din}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports dout]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
