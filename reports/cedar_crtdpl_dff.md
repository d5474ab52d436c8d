# cedar_crtdpl_dff datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_crtdpl_dff/cedar_crtdpl_dff.gds prBoundary (189/4), views/lib/cedar_crtdpl_dff_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 29.28 x 3.78 um = **110.7 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> D | setup_rising | 0 | 31 |
| EVAL -> D | hold_falling | -231 | -203 |
| EVAL -> Q | falling_edge | 491 | 765 |
| EVAL -> Q_B | falling_edge | 502 | 754 |

- pin capacitance: D 3.46 fF, DIS_B 2.52 fF, EVAL 7.80 fF
- leakage (Liberty, mean over states): 229.99 nW
- min_period (Liberty): 2.371 ns

- max toggle rate driven by the extracted cedar_clkgen3 (measured on `cedar_crtdpl_div2`, the same slice with D on Q_B), 64 cycles checked edge by edge on the grid 100, 200, 300, 400, 425, 450 MHz: **425 MHz**, limited by the clock generator (phases valid up to 400 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **1.363 GHz**, 3.21 x the generator-driven figure
- supply-charge bench, 200 MHz, balanced loads (Q 2f, Q_B 2f besides a kit inv_1 each): energy 107.0 fJ per cycle, NED 0.273, NSD 0.104, logic fails 0/60
- supply-charge bench, 200 MHz, unbalanced loads (Q 8f, Q_B 2f besides a kit inv_1 each): energy 109.1 fJ per cycle, NED 0.320, NSD 0.127, logic fails 0/60

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> D | setup_rising | -12 | 25 |
| EVAL -> D | hold_falling | -381 | -325 |
| EVAL -> Q | falling_edge | 786 | 1244 |
| EVAL -> Q_B | falling_edge | 805 | 1224 |

- pin capacitance: D 3.33 fF, DIS_B 2.42 fF, EVAL 7.46 fF
- leakage (Liberty, mean over states): 581.1 nW
- min_period (Liberty): 3.854 ns

- max toggle rate driven by the extracted cedar_clkgen3 (measured on `cedar_crtdpl_div2`, the same slice with D on Q_B), 64 cycles checked edge by edge on the grid 100, 150, 200, 250, 275 MHz: **250 MHz**, limited by the clock generator (phases valid up to 200 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.840 GHz**, 3.36 x the generator-driven figure
- supply-charge bench, 200 MHz, balanced loads (Q 2f, Q_B 2f besides a kit inv_1 each): energy 75.1 fJ per cycle, NED 0.316, NSD 0.126, logic fails 0/60
- supply-charge bench, 200 MHz, unbalanced loads (Q 8f, Q_B 2f besides a kit inv_1 each): energy 76.8 fJ per cycle, NED 0.366, NSD 0.151, logic fails 0/60

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 200 MHz | below 10 Hz | 12232 kHz | 123.2 fJ | 20 MHz |
| ss | mos_ss, 1.08 V, 125 C | 200 MHz | 6.237 kHz | 48929 kHz | 87.9 fJ | 50 MHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 200 MHz | below 10 Hz | 16210 kHz | 183.3 fJ | 20 MHz |

