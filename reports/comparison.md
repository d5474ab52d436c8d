# TSPC divide-by-two vs sg13g2_dfrbp_1 toggle

TSPC netlist: extracted (klayout-pex 2.5D); reference: the kit's sg13g2_dfrbp_1 layout extracted by the same step (extracted (klayout-pex 2.5D), `cedar.flow.kitref`: measurement only), and its pre-layout netlist beside it.

Bench `tests/cases/div2_sweep.cir` (cell fragment `tests/cases/dut_<cell>.cir`), one ngspice session per corner;
input frequency by search: coarse x1.4 steps from 1 GHz, then bisection to 1 % resolution on the first 8 checked cycles, the highest pass confirmed on all 64; one ngspice session:
- clock: ideal pulse (10 % edges) -> sg13g2_inv_4 -> sg13g2_inv_8 on separate supply VCLKDRV; the cell's own supply VDUT is measured alone;
- load on Q: sg13g2_inv_1 input (own supply) + 2f on Q;
- pass/fail, edge by edge: after 8 warm-up input cycles, Q at rising CLK (50 % at cell pin) + 0.9 period; valid < 0.2 VDD or > 0.8 VDD; 64 consecutive input cycles must each flip Q (valid level at every sample);
- clock quality check: CLK at cell pin below 0.1 VDD and above 0.9 VDD every checked cycle (a failure without it is the driver's, not the cell's);
- max toggle rate: highest simulated frequency of the unbroken passing run starting at the lowest frequency;
- energy: cell supply VDUT only: all internal nodes + charging the Q load; clock driver energy reported separately; integrated over the 64 checked cycles (edge to edge) / cycles;
- clock-to-Q: rising CLK 50 % at the cell pin to Q 50 %, averaged over the checked cycles.

## Extracted against extracted (the goals)

| goal | corner | TSPC | dfrbp_1 (extracted (klayout-pex 2.5D)) | ratio | met? |
|---|---|---|---|---|---|
| toggle rate >= 2.5x | tt | 5.27 GHz | 2.94 GHz | 1.79x | no |
| less energy / cycle (cell) @ 1.00 GHz | tt | 25.9 fJ | 67.0 fJ | 0.39x | yes |
| (info) cell + clock driver @ 1.00 GHz | tt | 93.3 fJ | 130.7 fJ | 0.71x | yes |
| toggle rate >= 2.5x | ss | 3.30 GHz | 1.80 GHz | 1.83x | no |
| less energy / cycle (cell) @ 1.00 GHz | ss | 20.5 fJ | 52.8 fJ | 0.39x | yes |
| (info) cell + clock driver @ 1.00 GHz | ss | 75.7 fJ | 104.4 fJ | 0.72x | yes |
| area <= 0.25 x | – | 23.5872 um2 | 52.6176 um2 | 0.448x | no |

## Against the kit's pre-layout netlist (information)

| goal | corner | TSPC | dfrbp_1 (kit netlist sg13g2_stdcell.spice (pre-layout)) | ratio | met? |
|---|---|---|---|---|---|
| toggle rate >= 2.5x | tt | 5.27 GHz | 3.61 GHz | 1.46x | info: no |
| less energy / cycle (cell) @ 1.00 GHz | tt | 25.9 fJ | 54.0 fJ | 0.48x | info: yes |
| (info) cell + clock driver @ 1.00 GHz | tt | 93.3 fJ | 117.0 fJ | 0.80x | info: yes |
| toggle rate >= 2.5x | ss | 3.30 GHz | 2.21 GHz | 1.49x | info: no |
| less energy / cycle (cell) @ 1.00 GHz | ss | 20.5 fJ | 42.7 fJ | 0.48x | info: yes |
| (info) cell + clock driver @ 1.00 GHz | ss | 75.7 fJ | 93.8 fJ | 0.81x | info: yes |
| area <= 0.25 x | – | 23.5872 um2 | 52.6176 um2 | 0.448x | info: no |
