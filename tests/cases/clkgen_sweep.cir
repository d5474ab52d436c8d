* CEDAR three-phase generator bench (template rendered by cells/cedar_clkgen3/char.py)
* corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: @NETKIND@  f = @FREQ@ Hz
* Clock: ideal pulse (edges 20 ps) -> CLK.  Loads on the spine: one cedar_tdpl_inv and one
* cedar_crtdpl_inv (their phase pins) + @CPHI@ per phase (spine wire and further slices).
.lib cornerMOSlv.lib @MOSLIB@
.include @GEN_NETLIST@
.include @TDPL_NETLIST@
.include @CRTDPL_NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VGEN vdd_gen 0 @VDD@
VDUT vdd_dut 0 @VDD@
VSS  vss 0 0
VCLK clk 0 PULSE(0 @VDD@ 0 20p 20p @THALF@ @TPER@)
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
@TDPL_INST@
@CRTDPL_INST@
CP1 pre_b 0 @CPHI@
CP2 eval 0 @CPHI@
CP3 dis 0 @CPHI@
CP4 dis_b 0 @CPHI@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@
linearize clk pre_b eval dis dis_b i(vgen)
wrdata @OUT@ v(clk) v(pre_b) v(eval) v(dis) v(dis_b) i(vgen)
quit
.endc
.end
