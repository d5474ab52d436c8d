* DUT fragment: CEDAR TSPC divide-by-16 (ports CLK Q VDD VSS)
.include @NETLIST@
XDUT clk q vdd_dut vss cedar_tspc_div16
