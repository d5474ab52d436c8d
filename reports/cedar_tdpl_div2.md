# cedar_tdpl_div2 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tdpl_div2/cedar_tdpl_div2.gds prBoundary (189/4), views/lib/cedar_tdpl_div2_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 23.52 x 3.78 um = **88.9 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> DIS | hold_falling | 169 | – |
| EVAL -> DIS | setup_rising | – | 256 |
| EVAL -> PRE_B | hold_falling | – | 307 |
| EVAL -> PRE_B | setup_falling | 3 | – |
| EVAL -> Q | falling_edge | 529 | 838 |
| EVAL -> Q_B | falling_edge | 543 | 819 |

- pin capacitance: DIS 4.65 fF, EVAL 8.32 fF, PRE_B 6.50 fF
- leakage (Liberty, mean over states): 0.9828 nW
- min_period (Liberty): 2.371 ns

- max toggle rate driven by the extracted cedar_clkgen3, 64 cycles checked edge by edge on the grid 100, 200, 300, 400, 425, 450 MHz: **425 MHz**, limited by the clock generator (phases valid up to 400 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.886 GHz**, 2.08 x the generator-driven figure
- at 200 MHz: energy per input cycle 133.4 fJ (slice supply; generator 430.3 fJ apart), CLK->Q 777 ps, EVAL->Q 511 ps

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> DIS | hold_falling | 271 | – |
| EVAL -> DIS | setup_rising | – | 422 |
| EVAL -> PRE_B | hold_falling | – | 498 |
| EVAL -> PRE_B | setup_falling | 11 | – |
| EVAL -> Q | falling_edge | 846 | 1362 |
| EVAL -> Q_B | falling_edge | 870 | 1328 |

- pin capacitance: DIS 4.48 fF, EVAL 8.02 fF, PRE_B 6.33 fF
- leakage (Liberty, mean over states): 3.3015 nW
- min_period (Liberty): 3.854 ns

- max toggle rate driven by the extracted cedar_clkgen3, 64 cycles checked edge by edge on the grid 100, 150, 200, 250, 275 MHz: **250 MHz**, limited by the clock generator (phases valid up to 200 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.781 GHz**, 3.12 x the generator-driven figure
- at 200 MHz: energy per input cycle 106.6 fJ (slice supply; generator 344.8 fJ apart), CLK->Q 1242 ps, EVAL->Q 817 ps

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 200 MHz | 3.958 kHz | 36.84 kHz | 133.3 fJ | 50 kHz |
| ss | mos_ss, 1.08 V, 125 C | 200 MHz | 26.05 kHz | 160.7 kHz | 105.7 fJ | 200 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 200 MHz | 576.9 kHz | 6250 kHz | 168.1 fJ | 10 MHz |

