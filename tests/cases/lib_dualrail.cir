* CEDAR Liberty bench for the dual-rail family (template, rendered by cedar.views.liberty_dualrail)
* cell: @CELL@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   extracted netlists only
*
* CLK    : ideal PWL source VCLK (linear edges); its current gives the CLK pin charge (clkgen3).
* Phases : cedar_clkgen3 (extracted) as in use; for a dual-rail DUT it has its own supply VGEN and
*          20 fF extra per phase (spine wire + further slices, as in reports/cedar_clkgen3.md); each
*          phase reaches the DUT through a 0 V source VM_<phase> (pin charge of the DUT's phase pins).
* Data   : ideal PWL sources (A, A_B or D), changed in the discharge phase (0.75 T after CLK rise).
* Loads  : ideal capacitor cl on every output, nothing else.
* Supply : VDUT (DUT only): leakage from its current.
.lib cornerMOSlv.lib @MOSLIB@
@INCLUDES@
.temp @TEMP@
.param vdd=@VDD@ cl=1f
.option method=gear

VDUT vdd_dut 0 {vdd}
VGEN vdd_gen 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PWL(@CLK_PWL@)
@BODY@
.end
