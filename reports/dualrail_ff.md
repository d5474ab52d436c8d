# TDPL and CRTDPL flip-flops and divide-by-two slices — issue 6

Status (this session): schematics, layout generators, kit DRC zero (cell, the three abutment
layouts, and generator + slices stacked on the spine), LVS match, klayout-pex extraction for all four
cells; extracted divide-by-two sweep bench, charge bench, leakage bench and the damaged-copy test
written. Measured figures are below; what has not run is listed at the end.

## Circuit (cedar/dualrail_ff.py is the device table; the .sch files were written from it and are the source)

    D -> inv -> DB -> inv -> DD      (data flip-flop only: dual-rail data made IN THE CELL by two static inverters)
    I1  dual-rail inverter on the generator phases (TDPL: PRE_B/EVAL/DIS; CRTDPL: EVAL + DIS_B as EQ_B),
        inputs DD/DB (divider: Q_B/Q, the rail swap), outputs X/X_B
    EVB = not EVAL                   local inverter of EVAL inside each cell (decision below)
    I2  second dual-rail inverter, evaluates on EVB (foot), pre-charged (TDPL: 2 PMOS on EVB) or
        equalised (CRTDPL: one PMOS between Z/Z_B on EVB + cross-coupled restore pair) while EVAL
        is high; inputs X/X_B (TDPL) or XN/XBN = not X / not X_B through two static inverters (CRTDPL)
    NAND intermediary: S_B = NAND3(Z, not Z_B, EVB), R_B = NAND3(Z_B, not Z, EVB)
    SR latch: Q = NAND(S_B, Q_B), Q_B = NAND(R_B, Q)

- Operation per input cycle: I1 samples D while EVAL is high; when EVAL falls, I2 evaluates on I1's
  still-valid outputs and the NAND intermediary sets or resets the latch. The flip-flop is triggered
  by the falling edge of EVAL (about the falling edge of the input CLK). I1 and I2 are never in
  evaluation together, so in the divider the latch output that feeds I1 is stable while I1 evaluates.
- Why the intermediary keeps the latch out of its invalid state: I2's outputs pass through (1,1)
  (pre-charged), a valid pair, and (0,0) (TDPL: when I1 is pre-charged to (1,1) during I2's
  evaluation, the second rail also discharges; this is monotonic and harmless). S_B or R_B goes low
  only for a valid pair while EVB is high; (1,1), (0,0) and the whole pre-charge give S_B = R_B = 1.
- CRTDPL: I1 never goes to (0,0) but passes VDD/2 while it is equalised, so I2 reads it through static
  inverters (kit-notes trap: inputs of a cascaded dynamic stage must be low at the start of its
  evaluation); I2's restore pair holds its high rail.
- Reading of the seed: seed 000 section 3 says two inverters with inverted evaluate clocks, a NAND
  intermediary and an SR latch; its figure is not readable. The arrangement above (which inverter
  comes first, NAND3 with the clock, static inverters in the CRTDPL path) is our design, not the paper's.

### Inverted evaluate clock: local inverter (decision)
All four spine tracks are used (PRE_B, EVAL, DIS, DIS_B). Each flip-flop holds its own inverter of EVAL
(MNE/MPE, N 0.5 / P 0.8 um): the template and the generator stay unchanged, and the inverted clock
never leaves the cell. Cost: one inverter per flip-flop and its skew (I2's foot and pre-charge both
switch on EVB, so the skew only delays I2, it does not make a fight).

## Layout (cedar.rowgen, via cedar/dualrail_ff.py; cells/<cell>/layout.py)
Column lists in cedar/dualrail_ff.py; block order per cell chosen so the track router finds an
assignment (the divider's Q/Q_B run the whole width). rowgen is imported, not edited; one fix-up lives
in cedar/dualrail_ff.py (`close_m2_gaps`): rowgen left two Metal2 landings of one Metal3-routed net
0.17 um apart (M2.b, seen only in the kit-abutment run), now joined.

| cell | size (um) | area (um2) | devices |
|---|---|---|---|
| cedar_tdpl_dff | 25.44 x 3.78 | 96.2 | 44 |
| cedar_crtdpl_dff | 29.28 x 3.78 | 110.7 | 48 |
| cedar_tdpl_div2 | 23.52 x 3.78 | 88.9 | 40 |
| cedar_crtdpl_div2 | 27.36 x 3.78 | 103.4 | 44 |

Ports: phases on the Metal3 spine (TDPL: PRE_B x 0.96, EVAL 1.44, DIS 1.92; CRTDPL: EVAL 1.44, DIS_B 2.40),
D in at the template's data point (left edge, Metal2 y 3.00), Q out (right edge, Metal2 y 3.00), Q_B a Metal2 pin.

Sign-off (`python -m cedar.flow.{netlist,lvs,drc,pex} <cell>`, same as `make CELLS=<cell> ...`):
DRC PASS on each cell and its _array, _mirror, _kit layouts (nothing waived), LVS "Netlists match", pex PASS.
Generator + slices stacked on the spine (`python tools/stack_dualrail_ff.py`): crtdpl_div2 mirrored below
clkgen3 (sharing VSS), tdpl_div2 mirrored above (sharing VDD), tdpl_dff above that, crtdpl_dff mirrored
on top: kit DRC **PASS** (empty report); merged Metal3 spans: PHI0 and PHI2 y 0..11.34 (generator through
both TDPL rows), PHI1 -3.78..15.12 (all rows), PHI3 -3.78..3.78 (generator and the CRTDPL divider; the
CRTDPL flip-flop on the top row is not reached by DIS_B through the TDPL rows, which do not draw PHI3; a DRC
check of the stack only).

## Characterisation (extracted netlists of the slice and of cedar_clkgen3)
Bench tests/cases/dualrail_ff_sweep.cir via `python -m cedar.char.dualrail_ff <cell> --corner tt|ss`:
ideal CLK (20 ps edges) -> extracted generator (own supply, 20 fF extra per phase as in its datasheet) ->
extracted slice (own supply). Q and Q_B each load a kit inv_1 + 2 fF. One ngspice session over the
frequency list. 8 warm-up cycles, then 64 consecutive cycles checked edge by edge: in every window from one
CLK fall to the next, Q and Q_B each cross VDD/2 exactly once, and at the end of the window are valid
(< 0.2 / > 0.8 VDD), complementary and opposite to the previous window. tt = mos_tt 1.20 V 27 C,
ss = mos_ss 1.08 V 125 C.

### Divide-by-two sweep, tt (extracted; build/char/<cell>/sweep_tt.json)

| f (MHz) | TDPL div2 | E slice (fJ) | E generator (fJ) | CLK->Q (ps) | EVAL->Q (ps) | CRTDPL div2 | E slice (fJ) | E generator (fJ) | CLK->Q (ps) | EVAL->Q (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 100 | pass | 132.0 | 429.1 | 769 | 514 | pass | 128.2 | 416.8 | 759 | 505 |
| 200 | pass | 133.1 | 431.7 | 778 | 511 | pass | 120.5 | 419.2 | 768 | 501 |
| 300 | pass | 132.4 | 430.1 | 778 | 509 | pass | 112.1 | 417.9 | 766 | 497 |
| 400 | pass | 132.1 | 429.2 | 764 | 499 | pass | 108.4 | 416.6 | 769 | 505 |
| 425 | pass | 125.6 | 421.0 | 1392 | 1141 | pass | 110.0 | 409.0 | 787 | 537 |
| 450 | FAIL (64/64) | — | 402.3 | — | — | FAIL (64/64) | — | 389.1 | — | — |

**fmax (tt) = 425 MHz for both slices, limited by the clock generator**: its phases are valid up to
425 MHz and fail from 450 MHz (reports/cedar_clkgen3.md); at 450 MHz Q never moves. The flip-flops' own
limit was not reached (not measured with ideal phases). At 425 MHz the TDPL slice's CLK->Q jumps to
1.39 ns (EVAL at the end of its valid range). CLK->Q is from the CLK fall at the generator input; EVAL->Q
from the EVAL fall at the cell pin (the flip-flop's own delay: EVB inverter, I2, Z inverter, NAND3, latch).
E slice = the slice's own supply per input cycle; the generator (with 4 x 20 fF spine load) is stated apart
and is shared by every slice on the spine.

TDPL vs CRTDPL energy (divider slices, tt, 200 MHz): CRTDPL 120.5 fJ vs TDPL 133.1 fJ, **9.5 % less**
(5-18 % over 100-425 MHz). The seed claims ~50 % at 45 nm for the flip-flop. In these cells the dual-rail
inverters are a minor part of the energy: the static part (EVAL inverter, Z inverters, two NAND3, the SR
latch, and for CRTDPL two more inverters) dominates and is the same in both styles.

### Divide-by-two sweep, ss (extracted; build/char/<cell>/sweep_ss.json)

| f (MHz) | TDPL div2 | E slice (fJ) | E generator (fJ) | CLK->Q (ps) | EVAL->Q (ps) | CRTDPL div2 | E slice (fJ) | E generator (fJ) | CLK->Q (ps) | EVAL->Q (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 100 | pass | 106.5 | 344.6 | 1239 | 825 | pass | 96.3 | 335.2 | 1228 | 815 |
| 150 | pass | 106.7 | 344.8 | 1244 | 821 | pass | 91.4 | 335.0 | 1230 | 808 |
| 200 | pass | 106.6 | 346.0 | 1243 | 817 | pass | 87.3 | 336.0 | 1232 | 807 |
| 250 | pass | 103.6 | 343.0 | 1204 | 786 | pass | 85.1 | 333.4 | 1240 | 824 |
| 275 | FAIL (64/64) | — | 319.9 | — | — | FAIL (64/64) | — | 310.0 | — | — |

**fmax (ss) = 250 MHz for both, again the generator's limit** (its phases fail from 275 MHz).
TDPL vs CRTDPL at ss 200 MHz: 106.6 vs 87.3 fJ, **18 % less** for CRTDPL.

### Summary JSON (read by the study): build/char/<cell>/<corner>.json, cell = cedar_tdpl_div2 / cedar_crtdpl_div2
Written by `python -m cedar.char.dualrail_ff_summary` from the bench JSON files. Keys: `fmax_hz`,
`first_failing_hz`, `swept_hz`, `fmax_limited_by` (the label compares fmax with the generator's valid range
measured in reports/cedar_clkgen3.md, 425 / 250 MHz, held in the script as GEN_LIMIT),
`energy_fJ_per_input_cycle_at_200MHz` (slice only), `generator_energy_fJ_per_input_cycle_at_200MHz`,
`clk_to_q_ps`, `clk_to_q_max_ps`, `eval_to_q_ps`, `area_um2`, `dff_area_um2`, `leakage_nW`, `ned`, `nsd`,
`ned_unbalanced`, `nsd_unbalanced` (null where the bench has not run, see below).

## Damaged copy: the two inverters' evaluate clocks given the same polarity (tests/test_dualrail_ff.py)
- Extracted netlist copy of each divider with I2's evaluate feet and its pre-charge (TDPL: MN8A MN8B MP6 MP7)
  or equaliser (CRTDPL: MN8A MN8B MPR2) gates moved from EVB to EVAL, clocked by the extracted generator at
  tt 200 MHz: the intact slice passes the 64-cycle edge-by-edge check, the damaged one fails it (it no longer
  divides). `test_divides_intact_and_not_damaged[cedar_tdpl_div2]` and `[cedar_crtdpl_div2]`: **passed** in
  this session (3.3 min each).
- Layout drawn with `build(same_polarity=True)`: LVS against the intact schematic fails
  (`test_same_polarity_layout_fails_lvs`, both cells: passed).

## Not done in this session
- Supply-charge bench on the data flip-flops (cedar_tdpl_dff, cedar_crtdpl_dff) beside the TSPC baseline
  (cedar_tspc_dff), both corners, balanced (Q = Q_B = 2 fF) and unbalanced (Q 8 fF, Q_B 2 fF): the bench is
  written (`python -m cedar.char.dualrail_ff_charge <cell> --corner tt|ss --loads balanced|unbalanced
  --json build/char/<cell>/charge_<corner>_<loads>.json`, tests/cases/dualrail_ff_charge.cir) but has
  **never been run**; so `ned`/`nsd` in the summary JSON are null. It has not been shown to catch a damaged copy either.
- Leakage: bench written (`python -m cedar.char.dualrail_ff_leak <cell> --corner tt|ss --json
  build/char/<cell>/leak_<corner>.json`), **not run**; `leakage_nW` is null.
- The data flip-flops (dff) were not simulated at all (only DRC/LVS/pex); the divider slices were simulated.
- The flip-flops' own speed limit: both slices pass up to the generator's limit; with ideal phases it was not measured.
- TDPL vs CRTDPL energy was compared on the divider slices (figures above), not on the data flip-flops.
- Views (LEF/Liberty) for the four cells: not made. The stack check is a script, not a pytest with a damaged copy.
- `make test` (tests/test_signoff.py with the new cells in CELLS: node mutants etc.) was not run.
