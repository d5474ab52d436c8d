* CEDAR three-phase generator alone: minimum-input-frequency bench (template rendered by cedar.char.floor)
* corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: extracted
* Clock: ideal source (edges 20 ps; the search writes it as a PWL) -> CLK.  Loads on the phases as on
* the generator's datasheet bench (cells/cedar_clkgen3/char.py): one cedar_tdpl_inv and one
* cedar_crtdpl_inv (their phase pins; data inputs at VSS) + @CPHI@ per phase.  Supply VGEN: the generator's.
.lib cornerMOSlv.lib @MOSLIB@
.include @GEN_NETLIST@
.include @TDPL_NETLIST@
.include @CRTDPL_NETLIST@
.temp @TEMP@
.param vdd=@VDD@ fclk=1e8
.option method=gear reltol=1e-4
VGEN vdd_gen 0 {vdd}
VDUT vdd_dut 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} {0.25/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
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
option numdgt=12
let ncyc = @NCYC@
foreach f @FREQS@
  alterparam fclk=$f
  reset
  let tper = 1/$f
  let tstop = ncyc*tper
  let tmax = tper/@PTS@
  tran $&tmax $&tstop 0 $&tmax
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(pre_b) v(eval) v(dis) v(dis_b) i(vgen)
  destroy all
end
quit
.endc
.end
