* CEDAR Liberty bench for a clocked cell with output Q (template, rendered by cedar.views.liberty)
* cell: @CELL@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETLIST@ (extracted)
*
* CLK    : ideal voltage source VCLK, piecewise linear (written out per run: a PULSE source put two
*          breakpoints 1e-24 s apart after the first period -> 'timestep too small' in ngspice-45),
*          linear edges (0-100 % time = 20-80 % slew / 0.6), high and low widths th / tl at 50 %,
*          first rising edge at 50 % at td + tr/2; its current gives the charge into the CLK pin.
* Q load : ideal capacitor cl (the NLDM load axis), nothing else.
* Supply : VDUT (cell only), current integrated for internal energy and leakage.
* Each run is this circuit with its own .param tr th tl cl and PWL (rendered per run), sourced by one
* master .control deck (one ngspice session per cell, corner and task).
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
CL q 0 {cl}

.end
