* CEDAR SABL divide-by-two leakage bench (rendered by cells/cedar_sabl_div2/sabl_char.py)
* corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETLIST@
* Clock held static (ideal source, 50 ps edges) for @HOLD@ s each (the specification's leakage hold at
* the corner): CLK high / low with the output in one state, then CLK high / low after the next rising
* edge (the other state).  Leakage = mean cell supply current over the last window of each hold, times
* VDD, and the window before it (cedar/views/libbench.py leak_power: the Liberty leakage runs' definition).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VDUT vdd_dut 0 @VDD@
VSS  vss 0 0
VAUX vdd_aux 0 @VDD@
VCLK clk 0 PWL(@CLKPWL@)
XDUT clk q vdd_dut vss cedar_sabl_div2
XLD  qload q vdd_aux vss sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @OUT@ v(clk) v(q) i(vdut)
quit
.endc
.end
