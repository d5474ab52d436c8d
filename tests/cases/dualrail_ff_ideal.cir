* CEDAR dual-rail flip-flop divide-by-two with IDEAL phases (template rendered by cedar.char.dualrail_ff_ideal)
* cell: @CELL@  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlist: @NETKIND@
* The flip-flop's own limit, not the generator's: every phase an ideal pulse whose timing scales with
* the period T = 1/fclk (fractions of T; edges @EDGE@ 0-100 %), in the generator's order
*   PRE_B low  [@P0@, @P1@] T      (pre-charge)
*   EVAL  high [@E0@, @E1@] T      (evaluate)
*   DIS   high [@D0@, @D1@] T      (discharge; DIS_B its complement, the CRTDPL equaliser)
* CLK (reference only, falling 0.1 T before EVAL falls) gives the cycle windows of the check.  Q and Q_B: each the
* input of a kit sg13g2_inv_1 (supply VAUX) + @CLOAD@.  One ngspice session (alterparam/reset).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @DUT_NETLIST@
.temp @TEMP@
.param vdd=@VDD@ fclk=1e8 tr=@EDGE@
.option method=gear reltol=1e-4
VDUT vdd_dut 0 {vdd}
VAUX vdd_aux 0 {vdd}
VSS  vss 0 0
VCLK  clk   0 PULSE({vdd} 0 {(@E1@-0.1)/fclk} {tr} {tr} {0.5/fclk-tr} {1/fclk})
VPRE  pre_b 0 PULSE({vdd} 0 {@P0@/fclk} {tr} {tr} {(@P1@-@P0@)/fclk-tr} {1/fclk})
VEVAL eval  0 PULSE(0 {vdd} {@E0@/fclk} {tr} {tr} {(@E1@-@E0@)/fclk-tr} {1/fclk})
VDIS  dis   0 PULSE(0 {vdd} {@D0@/fclk} {tr} {tr} {(@D1@-@D0@)/fclk-tr} {1/fclk})
VDISB dis_b 0 PULSE({vdd} 0 {@D0@/fclk} {tr} {tr} {(@D1@-@D0@)/fclk-tr} {1/fclk})
@DUT_INST@
XLQ  lq q vdd_aux vss sg13g2_inv_1
XLQB lqb q_b vdd_aux vss sg13g2_inv_1
CLQ  q 0 @CLOAD@
CLQB q_b 0 @CLOAD@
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
  linearize clk eval q q_b i(vdut)
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(eval) v(q) v(q_b) i(vdut)
  echo "PROGRESS f=$f done"
  destroy all
end
quit
.endc
.end
