* CEDAR divide-by-two frequency sweep bench (template, rendered by cedar.char.bench)
* cell: @CELL@   corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)   netlist: @NETKIND@
*
* Clock path : ideal pulse VIN (edges @TRF@: 10 % of the period, or fixed for the floor search) -> sg13g2_inv_4 -> sg13g2_inv_8 -> CLK of the cell.
*              (the strongest of the kit chains tried; the analysis flags every point where the
*              clock at the cell pin does not swing fully, i.e. where the driver limits)
*              The two inverters run from their own supply VCLKDRV (same voltage as the cell),
*              so the cell's supply VDUT carries the cell's current only.
* Load on Q  : input of a kit sg13g2_inv_1 (its supply is VAUX, not the cell's) + @CLOAD@ fixed cap.
* Cell supply: VDUT (its current integrated for the energy per input cycle).
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@ fclk=1e9 trf=@TRF@
.option method=gear

VDUT    vdd_dut 0 {vdd}
VCLKDRV vdd_clk 0 {vdd}
VAUX    vdd_aux 0 {vdd}
VSS     vss 0 0

VIN  clkin 0 PULSE(0 {vdd} {0.5/fclk} {trf} {trf} {0.5/fclk-trf} {1/fclk})
XD1  clkb clkin vdd_clk vss sg13g2_inv_4
XD2  clk  clkb  vdd_clk vss sg13g2_inv_8

* ---- cell under test (from tests/cases/dut_@CELL@.cir) ----
@DUT@

XLD  qload q vdd_aux vss sg13g2_inv_1
CLD  q 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "BENCH @CELL@ @CORNER@ start"
let ncyc = @NCYC@
let idx = 0
foreach f @FREQS@
  let idx = idx + 1
  alterparam fclk=$f
  reset
  let tper = 1/$f
  let tstop = ncyc*tper
  let tmax = tper/@PTS_PER_CYCLE@
  tran $&tmax $&tstop 0 $&tmax
  wrdata @OUTDIR@/sweep_{$f}.dat v(clk) v(q) v(clkin) i(vdut) i(vclkdrv)
  echo "PROGRESS @CELL@ @CORNER@ point $&idx f=$f done"
  destroy all
end
echo "BENCH @CELL@ @CORNER@ done"
quit
.endc
.end
