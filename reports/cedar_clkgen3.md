# cedar_clkgen3: three-phase clock generator — issue 4 (partial)

Status: schematic (xschem, 58 devices) and pre-layout characterisation bench done; **layout
generator, DRC/LVS, extraction and the frequency-sweep datasheet were not finished** in this session.

## Circuit (cells/cedar_clkgen3/cedar_clkgen3.sch, first written by cedar/draw_dualrail.py)
CLK -> two inverters (c0b, c0) -> delay chain d1..d15 of min inverters (N 0.3 / P 0.45 um, tau one stage).
- PRE_B (active low) = NAND(d6, d11) -> 2 inverters: low from ~6 tau to ~11 tau after the CLK rise.
- EVAL = NOR(c0b, d15) -> 2 inverters: high from ~15 tau after the rise until the CLK fall.
- DIS = NOR(c0, d4) -> 2 inverters (the first one gives DIS_B): high from ~4 tau after the CLK fall
  until the CLK rise.  Output drivers N 1.0 / P 1.6 um.
Order in every input cycle: PRE -> EVAL -> DIS; PRE and the EVAL start are fixed delays from the rise,
EVAL ends with the CLK fall, DIS fills the low half: PRE width is constant, EVAL width = T/2 - (fixed),
DIS width ~ T/2. The highest frequency is where EVAL (or the gaps) vanish.

## Spine assignment (template Metal3 tracks)
| track | x (um) | phase | taken by |
|---|---|---|---|
| PHI0 | 0.96 | PRE_B (pre-charge, active low) | cedar_tdpl_inv |
| PHI1 | 1.44 | EVAL | cedar_tdpl_inv, cedar_crtdpl_inv |
| PHI2 | 1.92 | DIS | cedar_tdpl_inv |
| PHI3 | 2.40 | DIS_B (= not DIS) | cedar_crtdpl_inv (EQ_B, the recycling PMOS) |
Dual-rail data on Metal2: rail 1 (A/Y) at tech.DATA_Y = 3.00, rail 2 (A_B/Y_B) at 2.52, both edges.

## Phase-order check (cedar.char.dpa.phase_check)
Per cycle: PRE, EVAL, DIS intervals (a phase 'on' past 10 % of its swing), order PRE -> EVAL -> DIS
-> next PRE with positive gaps, EVAL clear of DIS_B, each phase reaching 90 % swing.
Measured pre-layout at 250 MHz with one inverter + 20 fF per phase, ss (1.08 V, 125 C), cycle 5:
PRE 430 ps, EVAL 1220 ps, DIS 1910 ps; gaps PRE->EVAL 50 ps, EVAL->DIS 270 ps, DIS->PRE 120 ps,
EVAL->DIS_B 140 ps; all 80 cycles pass. The PRE->EVAL gap at ss is the smallest margin.
Energy: generator supply 220-260 fC per input cycle with 4 x 20 fF spine load (see reports/dpa_inverters.md).

## Not done
- Frequency sweep tt/ss (bench written: `python cells/cedar_clkgen3/char.py`, deck
  tests/cases/clkgen_sweep.cir; it loads the spine with one TDPL and one CRTDPL inverter) — not run.
- Layout, DRC/LVS, pex; extracted valid-frequency range.
- Damaged copy (PRE and DIS swapped at the output): test written on the netlist
  (tests/test_dualrail.py::test_swapped_generator_is_caught); caught (phase check fails, TDPL logic wrong 24/24); see reports/dpa_inverters.md.
