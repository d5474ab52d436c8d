* DUT fragment: reference sg13g2_dfrbp_1 EXTRACTED from the kit's own GDS by the same klayout-pex step
* as our cells (cedar.flow.kitref; subckt renamed sg13g2_dfrbp_1_pex), wired as a toggle: D = Q_N,
* RESET_B tied high (cell supply).  Measurement only.
.include @NETLIST@
XDUT q qn clk qn vdd_dut vdd_dut vss sg13g2_dfrbp_1_pex
