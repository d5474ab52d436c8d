* DUT fragment: CEDAR SABL divide-by-two (ports CLK Q VDD VSS)
.include @NETLIST@
XDUT clk q vdd_dut vss cedar_sabl_div2
