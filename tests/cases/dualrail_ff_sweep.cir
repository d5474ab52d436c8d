* CEDAR dual-rail flip-flop divide-by-two sweep (template rendered by cedar.char.dualrail_ff)
* cell: @CELL@  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: @NETKIND@
* Clock: ideal pulse (edges 20 ps) -> cedar_clkgen3 (own supply VGEN) -> phases on the spine ->
* the slice (supply VDUT).  Spine: @CPHI@ extra per phase (wire and further slices, as in the
* generator's own characterisation).  Q and Q_B: each the input of a kit sg13g2_inv_1 (supply VAUX)
* + @CLOAD@.  One ngspice session over all frequencies (alterparam/reset).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @GEN_NETLIST@
.include @DUT_NETLIST@
.temp @TEMP@
.param vdd=@VDD@ fclk=1e8
.option method=gear reltol=1e-4
VGEN vdd_gen 0 {vdd}
VDUT vdd_dut 0 {vdd}
VAUX vdd_aux 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} {0.25/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
@DUT_INST@
CP1 pre_b 0 @CPHI@
CP2 eval 0 @CPHI@
CP3 dis 0 @CPHI@
CP4 dis_b 0 @CPHI@
XLQ  lq q vdd_aux vss sg13g2_inv_1
XLQB lqb q_b vdd_aux vss sg13g2_inv_1
CLQ  q 0 @CLOAD@
CLQB q_b 0 @CLOADB@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let ncyc = @NCYC@
foreach f @FREQS@
  alterparam fclk=$f
  reset
  let tper = 1/$f
  let tstop = ncyc*tper
  let tmax = tper/@PTS@
  tran $&tmax $&tstop 0 $&tmax
  linearize clk eval q q_b i(vdut) i(vgen)
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(eval) v(q) v(q_b) i(vdut) i(vgen)
  echo "PROGRESS f=$f done"
  destroy all
end
quit
.endc
.end
