# div_chain: 1 GHz input clock (the TSPC divider's target range); I/O at 20 % of the period.
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports rst_n]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {q[*] sync_q sync_qn}]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
