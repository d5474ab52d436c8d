* CEDAR dual-rail supply-charge (DPA) bench (template rendered by cedar.char.dpa)
* dut: @DUT@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlists: @NETKIND@
*
* Clock  : ideal pulse (edges @TRF@) -> CLK of cedar_clkgen3 (supply VGEN); its phases
*          PRE_B EVAL DIS DIS_B each carry @CPHI@ extra (spine wire and further slices).
* Data   : dual-rail return-to-zero: ideal sources ra/rab -> kit sg13g2_inv_1 (supply VDRV) -> A, A_B.
*          A (A_B) is high from @TON@ to @TOFF@ of the cycle when the bit is 1 (0), low otherwise,
*          so both inputs are low at the start of every pre-charge and one rises before evaluation.
* Loads  : CY on Y, CYB on Y_B (stated per run).  DUT supply VDUT: its charge is integrated per cycle.
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @GEN_NETLIST@
.include @DUT_NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VDUT vdd_dut 0 @VDD@
VGEN vdd_gen 0 @VDD@
VDRV vdd_drv 0 @VDD@
VSS  vss 0 0
VCLK clk 0 PULSE(0 @VDD@ 0 @TRF@ @TRF@ @THALF@ @TPER@)
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
CP1 pre_b 0 @CPHI@
CP2 eval 0 @CPHI@
CP3 dis 0 @CPHI@
CP4 dis_b 0 @CPHI@
VRA  ra  0 PWL(@PWL_A@)
VRAB rab 0 PWL(@PWL_AB@)
XDA  a  ra  vdd_drv vss sg13g2_inv_1
XDAB a_b rab vdd_drv vss sg13g2_inv_1
@DUT_INST@
CY  y   0 @CY@
CYB y_b 0 @CYB@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@
linearize clk pre_b eval dis dis_b a a_b y y_b i(vdut) i(vdrv) i(vgen)
wrdata @OUT@ v(clk) v(pre_b) v(eval) v(dis) v(dis_b) v(a) v(a_b) v(y) v(y_b) i(vdut) i(vdrv) i(vgen)
quit
.endc
.end
