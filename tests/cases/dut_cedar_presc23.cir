* DUT fragment: CEDAR 2/3 prescaler (ports CLK MC Q VDD VSS); MC high = divide by 3
.include @NETLIST@
XDUT clk mc q vdd_dut vss cedar_presc23
