* CEDAR divide-by-N frequency sweep bench (template, rendered by cedar.char.divn)
* cell: @CELL@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETKIND@
* Clock path : ideal pulse (edges @TRF@: 10 % of the period, or fixed for the floor search) -> sg13g2_inv_4 -> sg13g2_inv_8 -> CLK, on their own
*              supply VCLKDRV, as in div2_sweep.cir.  Load on Q: sg13g2_inv_1 input (supply VAUX) + @CLOAD@.
* MC (prescaler only): from a kit sg13g2_inv_1 (supply VAUX) driven by a PWL source that switches
*              the modulus at the cycle counts the analysis states (@MCPWL@).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@ fclk=1e9 nseg=@NSEG@ trf=@TRF@
.option method=gear
VDUT    vdd_dut 0 {vdd}
VCLKDRV vdd_clk 0 {vdd}
VAUX    vdd_aux 0 {vdd}
VSS     vss 0 0
VIN  clkin 0 PULSE(0 {vdd} {0.5/fclk} {trf} {trf} {0.5/fclk-trf} {1/fclk})
XD1  clkb clkin vdd_clk vss sg13g2_inv_4
XD2  clk  clkb  vdd_clk vss sg13g2_inv_8
VMCB mcb 0 PWL(@MCPWL@)
XMC  mc mcb vdd_aux vss sg13g2_inv_1
@DUT@
XLD  qload q vdd_aux vss sg13g2_inv_1
CLD  q 0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let ncyc = @NCYC@
alterparam nseg=@NSEG@
let idx = 0
foreach f @FREQS@
  let idx = idx + 1
  alterparam fclk=$f
  reset
  let tper = 1/$f
  let tstop = ncyc*tper
  let tmax = tper/@PTS_PER_CYCLE@
  tran $&tmax $&tstop 0 $&tmax
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(q) v(mc) i(vdut) i(vclkdrv)
  echo "PROGRESS @CELL@ @CORNER@ point $&idx f=$f done"
  destroy all
end
quit
.endc
.end
