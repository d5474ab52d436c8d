* CEDAR SABL divide-by-two leakage bench (rendered by cells/cedar_sabl_div2/sabl_char.py)
* corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETLIST@
* Clock held static (ideal source, 50 ps edges) in four 20 ns windows: CLK high / low with the
* output in one state, then CLK high / low after the next rising edge (the other state).
* Leakage = mean cell supply current over the last 5 ns of each window, times VDD.
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VDUT vdd_dut 0 @VDD@
VSS  vss 0 0
VAUX vdd_aux 0 @VDD@
VCLK clk 0 PWL(0 0 1n 0 1.05n @VDD@ 21n @VDD@ 21.05n 0 41n 0 41.05n @VDD@ 61n @VDD@ 61.05n 0 81n 0)
XDUT clk q vdd_dut vss cedar_sabl_div2
XLD  qload q vdd_aux vss sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
tran 10p 81n
wrdata @OUT@ v(clk) v(q) i(vdut)
quit
.endc
.end
