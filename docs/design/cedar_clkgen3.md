# cedar_clkgen3: three-phase clock generator — issue 4

> Design notes from earlier in the project (circuit, layout, how the benches work). The figures
> quoted here were measured then and are not regenerated; the current figures are in the reports CI
> regenerates: `reports/cedar_clkgen3.md` and `reports/study.md`.

Status: schematic, layout generator, kit DRC zero (cell + the three abutment layouts), LVS match,
klayout-pex extraction, extracted frequency sweep at tt and ss with dual-rail loads on the spine,
damaged copy caught on the extracted generator (phase-order check AND a TDPL inverter's logic check)
and on the layout (LVS). Figures below are from the extracted netlist (`build/cedar_clkgen3/pex/`).

## Circuit (cells/cedar_clkgen3/cedar_clkgen3.sch, 58 devices)
CLK -> two inverters (c0b, c0) -> delay chain d1..d15 of min inverters (N 0.3 / P 0.45 um, tau one stage).
- PRE_B (active low) = NAND(d6, d11) -> 2 inverters: low from ~6 tau to ~11 tau after the CLK rise.
- EVAL = NOR(c0b, d15) -> 2 inverters: high from ~15 tau after the rise until (just after) the CLK fall.
- DIS = NOR(c0, d4) -> 2 inverters (the first gives DIS_B): high from ~4 tau after the CLK fall until the CLK rise.
  Output drivers N 1.0 / P 1.6 um (two fingers each in the layout).
Order in every input cycle: PRE -> EVAL -> DIS. PRE width and the PRE->EVAL start are fixed delays
from the CLK rise; EVAL width = T/2 - (fixed ~15 tau); DIS ~ T/2. The highest valid frequency is where
EVAL no longer reaches full swing.

## Layout (cells/cedar_clkgen3/layout.py)
41.28 x 3.78 um (86 sites, single row), **area 156.0 um2**. Drawn by the row compiler
`cedar.draw_dualrail.RowCompiler` (one diffusion island per gate or inverter pair, contacted gate
pitch 0.76, poly contacts in the band at y 1.76, every multi-column net on one of seven horizontal
Metal2 tracks y 0.60..3.06 by left-edge assignment, vertical Metal1 per column; M1/M2 minimum-area
and 5 nm grid handled by the compiler). Order left to right: output drivers B6 B5 B4 B2 (next to the
spine), B1/B3, NOR G3, NOR G2, NAND G1, input inverters, delay chain. CLK is a Metal2 pin (on its track
at the first inverter's gate); the phases leave on the Metal3 spine:

| track | x (um) | phase | taken by |
|---|---|---|---|
| PHI0 | 0.96 | PRE_B (pre-charge, active low) | cedar_tdpl_inv |
| PHI1 | 1.44 | EVAL | cedar_tdpl_inv, cedar_crtdpl_inv |
| PHI2 | 1.92 | DIS | cedar_tdpl_inv |
| PHI3 | 2.40 | DIS_B (= not DIS) | cedar_crtdpl_inv (EQ_B) |

Sign-off: `make CELLS=cedar_clkgen3 cells drc lvs pex` — DRC PASS on cedar_clkgen3, _array, _mirror,
_kit (nothing waived), LVS "Netlists match" (parallel fingers combined by the kit deck), pex PASS.
The generator has no dual-rail data rails (Metal2 y 2.52 / 3.00 at its edges); its Metal2 stays
>= 0.25 um inside its edges, so a dual-rail slice's data stubs abutting it do not touch it.

Generator + dual-rail slices by abutment on the spine (one-off check, layout built with klayout.db
from the three generated GDS, not committed): cedar_tdpl_inv on the row above (mirrored, sharing VDD)
and cedar_crtdpl_inv beside it at x 6.24, cedar_crtdpl_inv on the row below (mirrored, sharing VSS):
kit DRC (run_drc.py --no_density --run_mode=deep) **0 violations**, empty .lyrdb; the merged Metal3
shows PRE_B, EVAL and DIS continuous from the generator into the TDPL row, EVAL and DIS_B into the
CRTDPL row. (Not yet a pytest with a damaged copy.)

## Extracted phase timing vs input frequency (cells/cedar_clkgen3/char.py --mode extracted)
Bench tests/cases/clkgen_sweep.cir: ideal CLK (20 ps edges), extracted generator, spine loaded by one
extracted cedar_tdpl_inv and one extracted cedar_crtdpl_inv (their phase pins) + 20 fF per phase
(spine wire and further slices). tt = mos_tt 1.20 V 27 C, ss = mos_ss 1.08 V 125 C, 8 input cycles
per point, first 2 skipped. Widths and gaps in ps, minimum over the cycles, measured between the
10 % points of each phase (cedar.char.dpa.phase_check); "check" = every cycle in order PRE -> EVAL ->
DIS -> next PRE, all gaps > 0, EVAL clear of DIS_B, each phase past 90 % swing. E = generator supply
energy per input cycle including the spine loads. Plot: `build/cedar_clkgen3/char/phases_extracted.png`
(generated, not committed).

**tt**

| f (MHz) | check | PRE | EVAL | DIS | PRE→EVAL | EVAL→DIS | DIS→PRE | EVAL→DIS_B | E (fJ/cycle) |
|---|---|---|---|---|---|---|---|---|---|
| 50 | pass | 400 | 9120 | 9880 | 120 | 280 | 200 | 160 | 430 |
| 100 | pass | 420 | 4140 | 4880 | 100 | 260 | 200 | 160 | 433 |
| 150 | pass | 400 | 2480 | 3200 | 93 | 253 | 213 | 160 | 432 |
| 200 | pass | 400 | 1650 | 2370 | 100 | 270 | 210 | 160 | 432 |
| 225 | pass | 400 | 1369 | 2098 | 98 | 267 | 213 | 169 | 431 |
| 250 | pass | 400 | 1152 | 1872 | 96 | 264 | 216 | 160 | 431 |
| 275 | pass | 400 | 967 | 1687 | 102 | 269 | 211 | 160 | 431 |
| 300 | pass | 400 | 820 | 1540 | 93 | 267 | 213 | 167 | 431 |
| 350 | pass | 400 | 583 | 1303 | 97 | 263 | 211 | 160 | 431 |
| 400 | pass | 400 | 400 | 1120 | 95 | 270 | 215 | 165 | 430 |
| 425 | pass | 400 | 315 | 1049 | 99 | 278 | 212 | 174 | 426 |
| 450 | FAIL | 400 | 204 | 982 | 93 | 329 | 213 | 227 | 407 |
| 475 | FAIL | — | — | — | — | — | — | — | 362 |
| 500 | FAIL | — | — | — | — | — | — | — | 354 |
| 600 | FAIL | 400 | 90 | 703 | 803 | -543 | 213 | -647 | 379 |
| 800 | FAIL | 402 | 487 | 485 | 372 | -713 | 215 | -815 | 429 |
| 1000 | FAIL | 410 | 596 | 336 | 114 | -686 | 230 | -788 | 422 |

**ss**

| f (MHz) | check | PRE | EVAL | DIS | PRE→EVAL | EVAL→DIS | DIS→PRE | EVAL→DIS_B | E (fJ/cycle) |
|---|---|---|---|---|---|---|---|---|---|
| 50 | pass | 640 | 8560 | 9800 | 200 | 440 | 360 | 280 | 345 |
| 100 | pass | 660 | 3600 | 4780 | 160 | 440 | 360 | 280 | 347 |
| 150 | pass | 653 | 1933 | 3107 | 173 | 440 | 360 | 267 | 346 |
| 200 | pass | 660 | 1100 | 2290 | 170 | 440 | 340 | 270 | 346 |
| 225 | pass | 658 | 818 | 2000 | 178 | 444 | 347 | 276 | 346 |
| 250 | pass | 656 | 592 | 1784 | 176 | 448 | 344 | 280 | 344 |
| 275 | FAIL | 655 | 305 | 1600 | 175 | 553 | 349 | 385 | 325 |
| 300 | FAIL | — | — | — | — | — | — | — | 284 |
| 350 | FAIL | — | — | — | — | — | — | — | 284 |
| 400 | FAIL | 650 | 525 | 1020 | 1065 | -1130 | 370 | -1300 | 341 |
| 425 | FAIL | 649 | 616 | 946 | 922 | -1153 | 367 | -1322 | 344 |
| 450 | FAIL | 649 | 698 | 880 | 796 | -1164 | 364 | -1333 | 344 |
| 475 | FAIL | 653 | 762 | 821 | 682 | -1166 | 354 | -1335 | 344 |
| 500 | FAIL | 656 | 824 | 764 | 576 | -1168 | 348 | -1336 | 344 |
| 600 | FAIL | 667 | 973 | 567 | 227 | -1133 | 363 | -1300 | 340 |
| 800 | FAIL | — | — | — | — | — | — | — | 273 |
| 1000 | FAIL | — | — | — | — | — | — | — | 195 |

**Valid range (extracted, every swept frequency from 50 MHz up passes): tt 50–425 MHz, ss 50–250 MHz**
(first failure tt 450 MHz, ss 275 MHz: EVAL too short to reach 90 % swing). No lower limit was
found in the generator (static CMOS); the lowest swept point is 50 MHz. The smallest margin is the
PRE->EVAL gap: 93 ps at tt, 170 ps at ss. Energy per input cycle with the loads above:
~430 fJ at tt, ~345 fJ at ss, flat with frequency inside the valid range.

A TDPL inverter clocked by the extracted generator (cedar.char.dpa, extracted inverter, 24 data
cycles) evaluates correctly in 24/24 cycles at tt 250 and 425 MHz and at ss 200 and 250 MHz.
Note: the dpa bench sampled Y/Y_B at a fixed 0.45 T; with the extracted generator at ss the EVAL
phase starts at ~0.42–0.47 T, so that fixed point fell on the EVAL edge and reported false logic
failures. The bench now samples at 80 % of each cycle's own EVAL phase (50 % points at the cell's
EVAL pin); a cycle without an EVAL phase counts as a failure.

## Damaged copy: pre-charge and discharge swapped at the generator output
- Extracted netlist damaged (tests/test_clkgen.py::test_extracted_generator_swapped_is_caught: the
  net map of tests/test_dualrail.py applied to every device and parasitic-cap terminal of the
  extracted generator): phase-order check fails in 24/24 cycles and the TDPL inverter's logic check
  fails in 24/24 cycles, at tt 250 / 425 MHz and ss 200 / 250 MHz alike (intact: 0/24 and 0/24). The
  inverter's supply charge hardly changes (tt 250 MHz: 23.30 fC intact, 23.67 fC swapped), which is why
  the logic check, not the charge, is asserted.
- Layout damaged (tests/patches/clkgen3_pre_dis_swapped.patch applied to a copy of the generator's
  source: B6 drives the PRE_B spine track, B2 the DIS track): LVS mismatch (test_swapped_layout_fails_lvs).
- The schematic-level test (tests/test_dualrail.py::test_swapped_generator_is_caught) still passes.

## Not done
- Views (LEF etc.) for this cell are left to the views owner.
