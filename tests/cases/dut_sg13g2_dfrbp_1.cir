* DUT fragment: reference sg13g2_dfrbp_1 wired as a toggle: D = Q_N, RESET_B tied high (cell supply)
* (kit netlist, included by the bench through sg13g2_stdcell.spice; pre-layout)
XDUT q qn clk qn vdd_dut vdd_dut vss sg13g2_dfrbp_1
