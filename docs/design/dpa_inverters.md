# TDPL and CRTDPL inverters: supply charge (DPA) and energy — issue 5

> Design notes from earlier in the project (circuit, layout, how the benches work). The figures
> quoted here were measured then and are not regenerated; the current figures are in the reports CI
> regenerates: `reports/study.md`.

Status: schematics (xschem) and layout generators for both cells; kit DRC zero (cell, arrays,
mirror, kit abutment: `python -m cedar.flow.drc`), LVS match (`python -m cedar.flow.lvs`), both
6.24 x 3.78 um (13 sites). All figures below are **pre-layout** (xschem netlists, kit models);
the extracted (klayout-pex) runs were **not done** when these notes were written.

## Circuits (cedar/draw_dualrail.py wrote the first .sch; the .sch is now the source)

TDPL inverter `cedar_tdpl_inv` (8 T), ports A A_B PRE_B EVAL DIS Y Y_B VDD VSS:
- MP1/MP2 (W 1.0): pre-charge Y / Y_B to VDD while PRE_B is low.
- MN1 (A) + MN3A (EVAL), MN2 (A_B) + MN3B (EVAL) (W 0.8): in evaluation the rail whose input is
  high pulls its output low (Y = not A). One foot per rail (mirror-symmetric layout, no shared node).
- MN4/MN5 (W 0.8): discharge both outputs while DIS is high, so every cycle starts from 0 on both
  rails and the pre-charge always recharges both (the TDPL idea: data-independent charge even
  with unequal rail loads).
- No keepers (kit-notes trap: they fight the discharge).

CRTDPL inverter `cedar_crtdpl_inv` (7 T), ports A A_B EQ_B EVAL Y Y_B VDD VSS:
- MPR (W 1.0) between Y and Y_B, gate EQ_B: replaces the two pre-charge PMOS. EQ_B is wired to the
  generator's DIS_B, i.e. MPR conducts in the slot right **after** evaluation, so the charge left on
  the high output is shared with the low one (both go to ~VDD/2) — the seed's recycling.
- MPK1/MPK2 (W 0.5) cross-coupled PMOS: restore the shared mid level to VDD before the next
  evaluation and hold the high output during evaluation. Without them nothing connects the
  outputs to VDD (the seed's figure cannot be read; a single PMOS between the outputs alone only
  shares charge, see kit notes). No discharge transistors: a discharge after evaluation would throw
  away the charge to be recycled, and would fight the restore pair.
- Evaluate network as TDPL.
Reading of "A Charge Recycling Three-Phase Dual-Rail Pre-Charge Logic Based Flip-Flop" (section 2, Figure 2) and this completion are our interpretation; the paper gives no schematic text.

Phases (cedar_clkgen3, see reports/cedar_clkgen3.md): per input cycle PRE -> EVAL -> DIS, DIS_B = not DIS.

## Bench `python -m cedar.char.dpa <cell> --corner tt|ss --cy C --cyb C`
- Clock 250 MHz ideal -> cedar_clkgen3 (schematic) with 20 fF extra on each phase line;
  data: 80 cycles (+3 warm-up) of a fixed pseudo-random sequence (seed 5): pair counts
  00:24 01:19 10:19 11:18. Dual-rail return-to-zero data through two kit sg13g2_inv_1 (own supply).
- Supply charge of the cell's own VDD integrated over each cycle (CLK rise to CLK rise);
  logic checked every cycle at 0.45 T (inside evaluation): high rail > 0.8 VDD, low < 0.2 VDD.
- Loads: balanced CY = CYB = 5 fF; unbalanced CY = 5 fF, CYB = 10 fF.
- tt = mos_tt 1.20 V 27 C; ss = mos_ss 1.08 V 125 C.

## Results (pre-layout)

Run A: final netlists (split foot, discharge W 0.8) — only the first point finished in time:

| cell | corner | loads | Q/cycle | energy/cycle | NED | NSD | logic fails |
|---|---|---|---|---|---|---|---|
| TDPL | tt | 5/5 fF | 20.81 fC | 24.98 fJ | 0.020 % | 0.0098 % | 0/80 |

Run B: previous netlist revision (shared evaluate foot MN3 W 0.8, TDPL discharge W 0.5; same
bench), all eight points (build/dpa/res/pre_sharedfoot.log):

| cell | corner | loads | Q/cycle | per pair 00/01/10/11 (fC) | NED | NSD | logic fails |
|---|---|---|---|---|---|---|---|
| TDPL | tt | 5/5 | 20.39 fC (24.47 fJ) | 20.39/20.39/20.39/20.39 | 0.000 % | 0.0000 % | 0/80 |
| TDPL | tt | 5/10 | 25.83 fC (30.99 fJ) | 25.63/26.05/25.63/26.05 | 1.60 % | 0.80 % | 0/80 |
| TDPL | ss | 5/5 | 18.41 fC (19.88 fJ) | 18.41 x4 | 0.000 % | 0.0000 % | 0/80 |
| TDPL | ss | 5/10 | 23.36 fC (25.23 fJ) | 23.21/23.54/23.21/23.54 | 1.41 % | 0.71 % | 0/80 |
| CRTDPL | tt | 5/5 | 9.93 fC (11.92 fJ) | 9.93/9.94/9.93/9.93 | 0.052 % | 0.026 % | 0/80 |
| CRTDPL | tt | 5/10 | 11.99 fC (14.38 fJ) | 13.70/10.14/13.59/9.95 | 27.4 % | 15.0 % | 0/80 |
| CRTDPL | ss | 5/5 | 8.15 fC (8.80 fJ) | 8.15 x4 | 0.069 % | 0.034 % | 0/80 |
| CRTDPL | ss | 5/10 | 9.91 fC (10.70 fJ) | 11.19/8.94/10.80/8.28 | 26.1 % | 12.4 % | 0/80 |

Data driver (two kit inv_1) draws ~3.4-3.9 fC per cycle in every case (reported separately by
the bench); the generator with its 4 x 20 fF spine loads ~220-260 fC per cycle (shared by all
slices on the spine).

### What it says
- Energy, balanced loads: CRTDPL uses 51 % less than TDPL at tt (11.9 vs 24.5 fJ) and 56 % less
  at ss (8.8 vs 19.9 fJ). The seed claims 60 % at 45 nm; SG13G2 gives 51-56 % pre-layout.
- Leakage: balanced, both are flat (NED < 0.1 %). Unbalanced (5/10 fF), TDPL stays within 1.6 %
  NED (every cycle recharges both rails), while CRTDPL's charge depends on which rail was high
  (the shared level is C_high/(C_Y+C_YB) x VDD): NED 26-27 %, NSD 12-15 %. Charge recycling buys
  energy at the price of a data-dependent signature whenever the two rails' loads differ.
- TSPC static baseline: **not done** (cedar_tspc_div2 has no data input; needs the TSPC D flip-flop cell).

## Damaged copy (tests/test_dualrail.py)
- Layout without MPR (tests/patches/crtdpl_inv_no_recycler.patch applied to a copy of the generator's source): LVS fails (`test_crtdpl_layout_without_recycler_fails_lvs`).
- Netlist without MPR: the test asserts the **charge signature** changes: with no equaliser the
  outputs stay latched, so charge appears only when the data change (pairs 01/10 > 2 x pairs
  00/11) and NED rises above 10 x the intact value. Result: see the end of this file.

## Damaged-copy results (tests/test_dualrail.py: 4 passed when written; tt, schematic netlists, 24 data cycles)
- Generator with PRE and DIS swapped at its outputs (netlist copy): phase-order check fails;
  the TDPL inverter driven by it gives wrong logic in 24/24 cycles (charge 15.0 fC against 20.8 fC intact).
- CRTDPL without MPR (netlist copy): logic still correct (0/24 fails: the restore pair latches and
  evaluation overwrites it), but the **charge signature** changes: 00/11 draw 0.02 fC, 01/10 draw
  34.8 fC, NED 99.9 % (intact 0.05 %). This is the asserted effect. Layout copy without MPR: LVS fails.
