* CEDAR supply-charge bench for the data flip-flops (rendered by cedar.char.dualrail_ff_charge)
* cell: @CELL@  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: @NETKIND@  f=@FREQ@
* Clock : ideal pulse (20 ps edges) -> CLK; cedar_clkgen3 (supply VGEN, @CPHI@ per phase) makes
*         the phases for the dual-rail flip-flops; the TSPC baseline takes CLK directly.
* Data  : ideal PWL -> sg13g2_inv_2 (supply VDRV, charge reported) -> D; D changes in the
*         discharge phase (CLK low), a quarter period after the CLK fall.
* Loads : Q @CQ@, Q_B @CQB@ (dual-rail cells), each besides the input of a kit sg13g2_inv_1 (VAUX).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @GEN_NETLIST@
.include @DUT_NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VGEN vdd_gen 0 @VDD@
VDUT vdd_dut 0 @VDD@
VDRV vdd_drv 0 @VDD@
VAUX vdd_aux 0 @VDD@
VSS  vss 0 0
VCLK clk 0 PULSE(0 @VDD@ 0 20p 20p @THALF@ @TPER@)
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
CP1 pre_b 0 @CPHI@
CP2 eval 0 @CPHI@
CP3 dis 0 @CPHI@
CP4 dis_b 0 @CPHI@
VDI din 0 PWL(@DSRC@)
XDD d din vdd_drv vss sg13g2_inv_2
@DUT_INST@
XLQ  lq q vdd_aux vss sg13g2_inv_1
CLQ  q 0 @CQ@
@QB_LOAD@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize clk q d i(vdut) i(vdrv) i(vgen)
wrdata @OUT@ v(clk) v(q) v(d) i(vdut) i(vdrv) i(vgen)
quit
.endc
.end
