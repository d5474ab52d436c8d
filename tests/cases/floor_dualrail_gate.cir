* CEDAR dual-rail gate alone: minimum-input-frequency bench (template rendered by cedar.char.floor)
* cell: @CELL@  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)  netlists: extracted
* Clock: ideal source (edges 20 ps; the search writes it as a PWL) -> cedar_clkgen3 (own supply VGEN)
* -> the gate's phase pins (supply VDUT), @CPHI@ extra per phase, as on the datasheet's supply-charge
* bench (cedar.char.dpa).  Data: return-to-zero dual-rail pairs as on that bench, bits 1, 0, 1, 0 ...:
* A high from @TON@ to @TOFF@ of the period in the cycles whose bit is 1, A_B in the others (ideal
* sources, 20 ps edges; the search writes them as PWLs).  Loads: @CY@ on Y and on Y_B.
.lib cornerMOSlv.lib @MOSLIB@
.include @GEN_NETLIST@
.include @DUT_NETLIST@
.temp @TEMP@
.param vdd=@VDD@ fclk=1e8
.option method=gear reltol=1e-4
VGEN vdd_gen 0 {vdd}
VDUT vdd_dut 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} {0.25/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
VA   a   0 PULSE(0 {vdd} {(0.25+@TON@)/fclk} 20p 20p {(@TOFF@-@TON@)/fclk-20p} {2/fclk})
VAB  a_b 0 PULSE(0 {vdd} {(1.25+@TON@)/fclk} 20p 20p {(@TOFF@-@TON@)/fclk-20p} {2/fclk})
XGEN clk pre_b eval dis dis_b vdd_gen vss cedar_clkgen3
@DUT_INST@
CP1 pre_b 0 @CPHI@
CP2 eval 0 @CPHI@
CP3 dis 0 @CPHI@
CP4 dis_b 0 @CPHI@
CY  y   0 @CY@
CYB y_b 0 @CY@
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
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(eval) v(y) v(y_b) i(vdut) i(vgen)
  destroy all
end
quit
.endc
.end
