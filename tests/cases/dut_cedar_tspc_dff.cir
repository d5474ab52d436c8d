* DUT fragment: CEDAR TSPC D flip-flop (ports D CLK Q VDD VSS) wired as a divide-by-two: D from Q through
* a kit sg13g2_inv_1 on the auxiliary supply (its current is not the cell's)
.include @NETLIST@
XDUT d clk q vdd_dut vss cedar_tspc_dff
XFB  d q vdd_aux vss sg13g2_inv_1
