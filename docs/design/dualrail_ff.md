# TDPL and CRTDPL flip-flops and divide-by-two slices — issue 6

> Design notes from earlier in the project (circuit, layout, how the benches work). The figures
> quoted here were measured then and are not regenerated; the current figures are in the reports CI
> regenerates: `reports/study.md`.

Status (when written): schematics, layout generators, kit DRC zero (cell, the three abutment
layouts, and generator + slices stacked on the spine), LVS match, klayout-pex extraction for all four
cells; extracted divide-by-two sweep bench, charge bench, leakage bench and the damaged-copy test
written. Measured figures are below; what has not been done is listed at the end.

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
- Reading of "A Charge Recycling Three-Phase Dual-Rail Pre-Charge Logic Based Flip-Flop", section 3: it says two inverters with inverted evaluate clocks, a NAND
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
  when these notes were written (3.3 min each).
- Layout: tests/patches/dualrail_ff_same_polarity.patch applied to a copy of cedar/dualrail_ff.py (I2 on
  EVAL in the layout columns). The flip-flops so drawn fail LVS (`test_same_polarity_layout_fails_lvs`);
  for the two dividers the row generator finds no track assignment (`test_same_polarity_slice_has_no_layout`),
  so only their extracted-netlist copy is checked.

## Supply charge per data pair (data flip-flops, extracted, 200 MHz; 15 Dec 2026)
`make char` runs `python -m cedar.char.dualrail_ff_charge <cell> --corner tt|ss --loads balanced|unbalanced`
(tests/cases/dualrail_ff_charge.cir; JSON build/char/<cell>/charge_<corner>_<loads>.json); the table with
per-pair charges is regenerated in reports/study.md.  Data: de Bruijn 00010111 x 8 (every pair 14-16 times),
60 checked cycles, through a kit inv_2 on its own supply.  Logic check: 0 fails in every run below.

| cell | corner | energy/cycle balanced (fJ) | NED / NSD balanced | NED / NSD unbalanced (Q 8 fF, Q_B 2 fF) | generator charge (fC/cycle) |
|---|---|---|---|---|---|
| cedar_tdpl_dff | tt | 115.2 | 0.235 / 0.091 | 0.280 / 0.111 | 360 |
| cedar_crtdpl_dff | tt | 107.0 | 0.273 / 0.104 | 0.320 / 0.127 | 350 |
| cedar_tspc_dff (baseline) | tt | 17.0 | 0.984 / 0.493 | 0.988 / 0.525 | – |
| cedar_tdpl_dff | ss | 92.4 | 0.227 / 0.090 | 0.275 / 0.109 | 321 |
| cedar_crtdpl_dff | ss | 75.1 | 0.317 / 0.126 | 0.366 / 0.150 | 312 |
| cedar_tspc_dff (baseline) | ss | 13.6 | 0.987 / 0.497 | 0.990 / 0.526 | – |

- The dual-rail flip-flops cut NED from ~0.98 (TSPC) to 0.23-0.32, not to the inverters' 0.1-6 %: the
  charge of pairs 01/10 (data changed) is ~17 % above 00/11 (TDPL tt: 87.0 / 104.5 / 102.9 / 89.3 fC),
  i.e. the static SR latch and NAND intermediary, which switch only when the stored bit changes,
  carry the residue, as in the SABL flip-flop.
- TDPL vs CRTDPL flip-flop energy: CRTDPL 7 % less at tt, 19 % less at ss (seed: about 50 % at 45 nm);
  CRTDPL is the less balanced of the two (NED 0.27 vs 0.24 tt).

## Leakage (divide-by-two slices, extracted; `python -m cedar.char.dualrail_ff_leak`, 15 Dec 2026)
CLK stopped 40 ns low (generator in its discharge phase) with Q = 0 and Q = 1, then 40 ns high; supply
power over the last 10 ns of each window, mean: TDPL div2 1.4 nW tt / 3.7 nW ss; CRTDPL div2 101.6 nW tt /
98.6 nW ss (85.7 / 87.5 nW with CLK low, 131.6 nW with CLK high at tt).  Cause of the CRTDPL figure (found
by saving every internal node of the extracted slice at the end of window A): I1's outputs X and X_B,
equalised through the recycling PMOS and then floating, rest at 0.94 V, so the two static inverters
that read them for I2 (XN, XBN) both sit with their input 0.26 V below VDD and conduct; the TDPL slice
has no such inverters and its rails rest at a full level.  A fix (e.g. a keeper or gating those
inverters) was not tried.  The
Liberty files give much more (256 / 1424 nW tt): they sample dynamic nodes shortly after an edge; the two
are not reconciled.

### The CRTDPL standby current settles (issue 16 item 4)
With every state held 2 us and the power read over its last 200 ns (the settings of all leakage runs
since 16 Dec 2026, `cedar/views/libbench.py`), the divide-by-two slices' leakage bench gives CRTDPL 2.68 /
4.82 nW and TDPL 0.79 / 3.23 nW (tt / ss; reports/study.md): 3.4x / 1.5x, not the 70x above, which was
read 30 ns after the clock stopped while the equalised rails X/X_B still floated.  They drift to a rail
within the hold, and the current through XN/XBN dies with them: about 100 nW for about a microsecond,
some 0.1 pJ per clock stop, against 120 fJ per cycle while running at 200 MHz.  No keeper was added: it
would load the equalised rails in every cycle (charge balance, speed) to save that once per stop.

### The slices' own speed (issue 16 item 5, issue 21 item 1)
`python -m cedar.char.dualrail_ff_ideal <cell> --corner tt|ss` drives the slice with ideal phases in the
extracted generator's proportions at its top valid frequency (400 MHz tt: PRE 16 %, gap 3.8 %, EVAL 16 %,
gap 10.8 %, DIS 44.8 %), scaled with the period; same 64-cycle check.  TDPL 0.886 / 0.781 GHz, CRTDPL
1.363 / 0.840 GHz (tt / ss), against 0.425 / 0.25 GHz with the generator (current figures:
reports/study.md).  A split with EVAL 40 % and DIS 30 % of the period stopped TDPL at 0.30 GHz tt (Q
stuck; the cause was not analysed): the split matters, so a faster generator must be judged with the
slices it drives, not by its phase widths alone.

## Library views (issue 16 item 1)
The four cells are library cells (LIB_CELLS): LEF, tt/ss Liberty regenerated and compared in CI, Verilog,
datasheets (reports/<cell>.md).  They are not in the OpenROAD block yet (reports/unmet.md, below).  Their Liberty
(cedar.views.liberty_dualrail, the flip-flop recipe; figures in the files' headers):
- EVAL(fall) -> Q / Q_B arcs, 1 x 3 over the load (the phase slews are the generator's);
- min_period of EVAL: a bisection of the CLK period of generator + cell from a wide bracket (10 ns pass,
  1 ns fail), checked in CI against the toggle rate cedar.char measures on its own bench
  (tests/test_liberty_dualrail.py; a flip-flop against its family's divider); a run passes only where the
  generator's phases are valid too (below its range a slice can toggle on broken phases);
- setup of D to the RISING EVAL and hold to the FALLING EVAL (1 x 3 over the D slew): I1 evaluates D
  while EVAL is high, so D must be stable over that window.  The bench replays the generator's phases
  (their waveforms in the first table run) on the cell alone; each of its four tests is a cycle in which
  Q must change, set up by a cycle with D far from every edge (a first form that chained the tests, each starting from the one before, gave a
  setup of D falling of 0.75 ns: the failed rising test left the wrong bit stored);
- the other phase pins against EVAL on the same replayed bench, each phase edge moved alone, in a run of
  its own (a first form ran the four tests in one run, a cycle apart: a failed test changed the divider's
  phase and a later test was judged on the other output edge, so that cedar_tdpl_div2's PRE_B setup came
  out 110 ps (tt) and its PRE_B hold 163 ps (ss) too large), in cycles 1 and 2 of it, Q rising in one and
  falling in the other, both to pass (a limit may be set by either output edge): TDPL's DIS (its fall before the EVAL rise,
  its rise after the EVAL fall) and PRE_B (its rise, which may come as late as just after the EVAL fall,
  written against the falling EVAL; its next fall after the EVAL fall).  CRTDPL's equaliser DIS_B has
  none: with its edges anywhere the bench can put them, across the whole evaluation and beyond, the cell
  still captures correctly (it recycles charge, it does not time the capture), so its only timing is the
  clock period (min_period).  cedar.views.xref_constraint compares them on the generator's own waveforms
  (21 Dec 2026), each test on both output edges there too: DIS_B passes across the evaluation, and all 16
  TDPL entries agree within 10 ps (a first form judged each test on one output edge, the recipe in the
  cycle it put the test in, the other bench in the cycle its run gave: cedar_tdpl_div2 tt DIS and PRE_B
  hold, set by the falling Q, then came out 10 to 30 ps above that bench's limit on the rising Q).  The replayed phases are the waveforms of the first table run (a first form replayed
  ideal linear edges of the same 50 % times and 20-80 % transitions: cedar_tdpl_dff's ss DIS hold came out
  15 ps too small);
- internal power per window, from one phase edge to the next (cedar.views.liberty_dualrail.window_power):
  each phase edge carries the internal energy of the windows it opens in a cycle without an output edge
  (the flip-flop with D held; the divider at the first load), each output edge what its window (from the
  falling EVAL to the output's 50 % crossing) draws beyond that: storing a new bit, more load; the
  Liberty-implied energy per cycle is within 1.3 % of the divider's sweep and the flip-flop's
  supply-charge bench at tt and ss (tests/test_libpower.py); per window, on cedar.views.xref_power's
  bench at 100 MHz, the TDPL flip-flop within 3.0 %, the TDPL divider within the bound but its PRE_B
  fall window at 0.0648 pF (-20 %), the CRTDPL cells' EVAL rise window 11 % (tt) to 26 % (ss) under:
  their windows' energy depends on the clock period (reports/unmet.md);
- leakage at the specification's hold (half a period at the cell's minimum input frequency); the
  flip-flops' minimum input frequency from the floor search with the flip-flop wired as a
  divide-by-two (D on Q_B): reports/floor.json, reports/study.md.

A timing user should know: setup_rising / hold_falling are right for data launched by another dual-rail
flip-flop (on the falling EVAL: a half-cycle path to the next EVAL rise).  Data launched by a register on
the generator's input clock CLK changes shortly after the CLK rise, while EVAL rises only the generator's
delay later: OpenSTA then checks that data against the NEXT EVAL rise, and the race with this cycle's
EVAL rise is not a check it makes.

## Still not done
- The block: tried with the four cells (70 CEDAR instances, one generator per copy of a TDPL cell and its
  CRTDPL counterpart, 15 generators): flow with 0 route violations, DRC clean, LVS match, worst slack setup
  1.0 ns at ss and hold 0.13 ns at tt; but STA has nothing to time on DIS_B (above), so the 10 DIS_B pins
  and the generator outputs driving them are untimed, which the block's gate refuses; and a generator
  with only TDPL cells would leave its DIS_B to a capture flop, racing the clock.  A first grouping by
  load alone (13 generators) gave such a race (hold -0.136 ns) and a setup miss (-0.054 ns at ss) on a
  generator loaded with four inverters.  Open: a timing model for the equaliser (for example a check
  from the charge-balance requirement, which STA could time), then the four cells join the block.
- The same-polarity damaged copy is caught on the extracted netlist (slice stops dividing) and, for the
  two flip-flops, by LVS of the layout drawn from the patched source; the two dividers so patched cannot
  be routed by the row generator, so no layout of theirs is made.
