* CEDAR SABL divide-by-two leakage bench (rendered by cells/cedar_sabl_div2/sabl_char.py)
* corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETLIST@
* Clock held static (ideal source, 50 ps edges) for 2 us each: CLK high / low with the output in one
* state, then CLK high / low after the next rising edge (the other state).  Leakage = mean cell supply
* current over the last 200 ns of each hold, times VDD: the settings of the Liberty leakage runs
* (cedar/views/libbench.py LEAK_HOLD_NS / LEAK_WIN_NS, where the settling they avoid is measured).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VDUT vdd_dut 0 @VDD@
VSS  vss 0 0
VAUX vdd_aux 0 @VDD@
VCLK clk 0 PWL(0 0 1n 0 1.05n @VDD@ 2001n @VDD@ 2001.05n 0 4001n 0 4001.05n @VDD@ 6001n @VDD@ 6001.05n 0 8001n 0)
XDUT clk q vdd_dut vss cedar_sabl_div2
XLD  qload q vdd_aux vss sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
tran 1n 8001n 0 1n
wrdata @OUT@ v(clk) v(q) i(vdut)
quit
.endc
.end
