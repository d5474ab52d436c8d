* CEDAR leakage of a dual-rail divide-by-two slice (rendered by cedar.char.dualrail_ff_leak)
* cell: @CELL@  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: @NETKIND@
* CLK (200 MHz) runs 4 cycles, stops low (window A), runs 1 cycle (Q flips), stops low (window B), then
* goes high and stays (window C, EVAL high); each stop the specification's leakage hold at the corner.
* Leakage = time mean of I(VDUT) x VDD over the last window of each stop (cedar/views/libbench.py leak_power).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @GEN_NETLIST@
.include @DUT_NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
VGEN vdd_gen 0 @VDD@
VDUT vdd_dut 0 @VDD@
VAUX vdd_aux 0 @VDD@
VSS  vss 0 0
VCLK clk 0 PWL(@CLKPWL@)
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
@DUT_INST@
XLQ  lq q vdd_aux vss sg13g2_inv_1
XLQB lqb q_b vdd_aux vss sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
tran 50p @TSTOP@ 0 @TMAX@
linearize q i(vdut)
wrdata @OUT@ v(q) i(vdut)
quit
.endc
.end
