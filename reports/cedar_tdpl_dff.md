# cedar_tdpl_dff datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tdpl_dff/cedar_tdpl_dff.gds prBoundary (189/4), views/lib/cedar_tdpl_dff_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 25.44 x 3.78 um = **96.2 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> D | setup_rising | -6 | 47 |
| EVAL -> D | hold_falling | -131 | -103 |
| EVAL -> DIS | hold_falling | 160 | – |
| EVAL -> DIS | setup_rising | – | 253 |
| EVAL -> PRE_B | hold_falling | – | 284 |
| EVAL -> PRE_B | setup_falling | -4 | – |
| EVAL -> Q | falling_edge | 493 | 761 |
| EVAL -> Q_B | falling_edge | 498 | 755 |

- pin capacitance: D 3.51 fF, DIS 5.05 fF, EVAL 8.56 fF, PRE_B 5.84 fF
- leakage (Liberty, mean over states): 1.66 nW
- min_period (Liberty): 2.371 ns

- max toggle rate driven by the extracted cedar_clkgen3 (measured on `cedar_tdpl_div2`, the same slice with D on Q_B), 64 cycles checked edge by edge on the grid 100, 200, 300, 400, 425, 450 MHz: **425 MHz**, limited by the clock generator (phases valid up to 400 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.886 GHz**, 2.08 x the generator-driven figure
- supply-charge bench, 200 MHz, balanced loads (Q 2f, Q_B 2f besides a kit inv_1 each): energy 115.0 fJ per cycle, NED 0.235, NSD 0.092, logic fails 0/60
- supply-charge bench, 200 MHz, unbalanced loads (Q 8f, Q_B 2f besides a kit inv_1 each): energy 117.2 fJ per cycle, NED 0.283, NSD 0.112, logic fails 0/60

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> D | setup_rising | -25 | 50 |
| EVAL -> D | hold_falling | -194 | -147 |
| EVAL -> DIS | hold_falling | 257 | – |
| EVAL -> DIS | setup_rising | – | 418 |
| EVAL -> PRE_B | hold_falling | – | 455 |
| EVAL -> PRE_B | setup_falling | 1 | – |
| EVAL -> Q | falling_edge | 789 | 1236 |
| EVAL -> Q_B | falling_edge | 798 | 1227 |

- pin capacitance: D 3.38 fF, DIS 4.89 fF, EVAL 8.27 fF, PRE_B 5.66 fF
- leakage (Liberty, mean over states): 4.1181 nW
- min_period (Liberty): 3.854 ns

- max toggle rate driven by the extracted cedar_clkgen3 (measured on `cedar_tdpl_div2`, the same slice with D on Q_B), 64 cycles checked edge by edge on the grid 100, 150, 200, 250, 275 MHz: **250 MHz**, limited by the clock generator (phases valid up to 200 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.781 GHz**, 3.12 x the generator-driven figure
- supply-charge bench, 200 MHz, balanced loads (Q 2f, Q_B 2f besides a kit inv_1 each): energy 92.4 fJ per cycle, NED 0.227, NSD 0.090, logic fails 0/60
- supply-charge bench, 200 MHz, unbalanced loads (Q 8f, Q_B 2f besides a kit inv_1 each): energy 94.1 fJ per cycle, NED 0.275, NSD 0.109, logic fails 0/60

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 200 MHz | 3.119 kHz | 48.83 kHz | 131.4 fJ | 50 kHz |
| ss | mos_ss, 1.08 V, 125 C | 200 MHz | 6.237 kHz | 204 kHz | 104.3 fJ | 500 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 200 MHz | below 10 Hz | 9639 kHz | 167.7 fJ | 10 MHz |

