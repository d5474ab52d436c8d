# cedar_clkgen3 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_clkgen3/cedar_clkgen3.gds prBoundary (189/4), views/lib/cedar_clkgen3_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 41.28 x 3.78 um = **156.0 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 1163 | 849 |
| CLK -> PRE_B | combinational_fall | – | 771 |
| CLK -> PRE_B | combinational_rise | 1045 | – |
| CLK -> EVAL | combinational | 1268 | 296 |
| CLK -> DIS | combinational | 697 | 453 |
| CLK -> DIS_B | combinational | 343 | 592 |

- pin capacitance: CLK 3.39 fF
- leakage (Liberty, mean over states): 1.1578 nW
- min_period (Liberty): 2.342 ns

Valid range (stated once, in the Liberty's CLK limits, which the block's STA checks too): CLK period >= **2.342 ns** (up to 427 MHz), high pulse >= 1.163 ns, low pulse >= 0.849 ns; the phase check of the grid below, bisected at the Liberty's last CLK slew and phase load (see its header).

Phases of the extracted generator driving dual-rail loads on a frequency grid (cells/cedar_clkgen3/char.py): valid from 50 MHz up to 400 MHz

| f (MHz) | valid | PRE (ps) | EVAL (ps) | DIS (ps) | gap PRE->EVAL | EVAL->DIS | DIS->PRE | energy / cycle (fJ) |
|---|---|---|---|---|---|---|---|---|
| 50 | yes | 400 | 9120 | 9880 | 120 | 280 | 200 | 428.8 |
| 100 | yes | 420 | 4140 | 4880 | 100 | 260 | 200 | 431.7 |
| 200 | yes | 400 | 1650 | 2370 | 100 | 270 | 210 | 430.3 |
| 300 | yes | 400 | 820 | 1533 | 93 | 267 | 213 | 429.7 |
| 400 | yes | 400 | 400 | 1120 | 95 | 270 | 215 | 428.9 |
| 500 | no | – | – | – | – | – | – | 352.8 |
| 600 | no | 400 | 93 | 703 | 803 | -550 | 217 | 378.2 |
| 700 | no | 397 | 380 | 577 | 549 | -706 | 229 | 426.9 |
| 800 | no | 402 | 487 | 482 | 372 | -713 | 217 | 427.6 |
| 900 | no | 407 | 569 | 402 | 229 | -716 | 220 | 427.1 |
| 1000 | no | 408 | 596 | 336 | 116 | -686 | 230 | 421.5 |
| 1100 | no | 411 | 525 | 265 | 80 | -636 | 264 | 412.4 |
| 1200 | no | 413 | 393 | 148 | 88 | -552 | 342 | 381.5 |
| 1400 | no | – | – | – | – | – | – | 277.6 |
| 1600 | no | – | – | – | – | – | – | 242.8 |

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 1899 | 1387 |
| CLK -> PRE_B | combinational_fall | – | 1226 |
| CLK -> PRE_B | combinational_rise | 1679 | – |
| CLK -> EVAL | combinational | 2050 | 452 |
| CLK -> DIS | combinational | 1111 | 708 |
| CLK -> DIS_B | combinational | 527 | 940 |

- pin capacitance: CLK 3.26 fF
- leakage (Liberty, mean over states): 4.8468 nW
- min_period (Liberty): 3.818 ns

Valid range (stated once, in the Liberty's CLK limits, which the block's STA checks too): CLK period >= **3.818 ns** (up to 262 MHz), high pulse >= 1.899 ns, low pulse >= 1.387 ns; the phase check of the grid below, bisected at the Liberty's last CLK slew and phase load (see its header).

Phases of the extracted generator driving dual-rail loads on a frequency grid (cells/cedar_clkgen3/char.py): valid from 50 MHz up to 200 MHz

| f (MHz) | valid | PRE (ps) | EVAL (ps) | DIS (ps) | gap PRE->EVAL | EVAL->DIS | DIS->PRE | energy / cycle (fJ) |
|---|---|---|---|---|---|---|---|---|
| 50 | yes | 640 | 8560 | 9800 | 200 | 440 | 360 | 343.8 |
| 100 | yes | 640 | 3600 | 4780 | 180 | 440 | 360 | 345.4 |
| 200 | yes | 650 | 1100 | 2280 | 180 | 440 | 350 | 344.7 |
| 300 | no | – | – | – | – | – | – | 283.5 |
| 400 | no | 645 | 525 | 1015 | 1070 | -1130 | 375 | 340.0 |
| 500 | no | 656 | 820 | 760 | 576 | -1164 | 352 | 342.7 |
| 600 | no | 663 | 973 | 567 | 227 | -1133 | 367 | 338.9 |
| 700 | no | 671 | 737 | 363 | 160 | -977 | 471 | 322.0 |
| 800 | no | – | – | – | – | – | – | 272.6 |
| 900 | no | – | – | – | – | – | – | 201.4 |
| 1000 | no | – | – | – | – | – | – | 194.4 |
| 1100 | no | – | – | – | – | – | – | 244.4 |
| 1200 | no | – | – | – | – | – | – | 248.5 |
| 1400 | no | – | – | – | – | – | – | 203.8 |
| 1600 | no | – | – | – | – | – | – | 140.0 |

## Minimum input frequency

Below its floor the cell gives invalid phases (its gates are static: no floor is expected, the search says down to where that holds);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (gives invalid phases below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 200 MHz | below 10 Hz | 14.52 kHz | 430.0 fJ | 20 kHz |
| ss | mos_ss, 1.08 V, 125 C | 200 MHz | below 10 Hz | 70.57 kHz | 344.6 fJ | 100 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 200 MHz | below 10 Hz | 2308 kHz | 539.2 fJ | 5 MHz |

