* CEDAR supply-charge bench per previous/next data pair (rendered by cells/cedar_sabl_div2/sabl_charge.py)
* cell: @CELL@ (data-input copy)  corner: @CORNER@ (@MOSLIB@, VDD=@VDD@ V, T=@TEMP@ C)
* Clock : ideal pulse (10 % edges) -> sg13g2_inv_4 -> sg13g2_inv_8 on VCLKDRV.
* Data  : two ideal PWL sources -> sg13g2_inv_2 each -> D, DB on VDRV (driver charge measured).
* Supplies: VDUT (cell: static latch + output inverters; whole TSPC), VSA (SABL sense-amplifier
*           stage), VDRV (data drivers), VCLKDRV (clock), VAUX (Q load inverter).
* Load on Q: input of sg13g2_inv_1 (own supply) + 2f.
.lib cornerMOSlv.lib @MOSLIB@
.include sg13g2_stdcell.spice
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ fclk=@FCLK@ trf={0.1/fclk}
.option method=gear reltol=1e-4

VDUT    vdd_dut 0 {vdd}
VSA     vdd_sa 0 {vdd}
VDRV    vdd_drv 0 {vdd}
VCLKDRV vdd_clk 0 {vdd}
VAUX    vdd_aux 0 {vdd}
VSS     vss 0 0

VIN  clkin 0 PULSE(0 {vdd} {0.5/fclk} {trf} {trf} {0.5/fclk-trf} {1/fclk})
XC1  clkb clkin vdd_clk vss sg13g2_inv_4
XC2  clk  clkb  vdd_clk vss sg13g2_inv_8

VDI  din  0 PWL(@DSRC@)
VDBI dbin 0 PWL(@DBSRC@)
XDD  d  din  vdd_drv vss sg13g2_inv_2
XDDB db dbin vdd_drv vss sg13g2_inv_2

@DUT@

XLD  qload q vdd_aux vss sg13g2_inv_1
CLD  q 0 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @OUT@ v(clk) v(q) v(d) v(db) v(s) v(sb) i(vdut) i(vsa) i(vdrv)
quit
.endc
.end
