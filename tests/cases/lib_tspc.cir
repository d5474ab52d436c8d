* CEDAR Liberty bench for the TSPC cells (template, rendered by cedar.views.liberty_tspc)
* cell: @CELL@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETLIST@ (extracted)
* CLK: ideal PWL source VCLK (linear edges, 20-80 % slew / 0.6); data inputs (D, MC, A, B): ideal PWL
* sources with linear edges, written per run; outputs loaded by ideal capacitors {cl} only.
* VDUT supplies the cell only (leakage, internal energy); input-source currents give pin capacitances.
.lib cornerMOSlv.lib @MOSLIB@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ td=@TD@
.option method=gear

VDUT vdd_dut 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PWL(@CLK_PWL@)
@EXTRA@
@DUT_INST@

.end
