# cedar_crtdpl_div2 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_crtdpl_div2/cedar_crtdpl_div2.gds prBoundary (189/4), views/lib/cedar_crtdpl_div2_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 27.36 x 3.78 um = **103.4 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> Q | falling_edge | 516 | 832 |
| EVAL -> Q_B | falling_edge | 530 | 821 |

- pin capacitance: DIS_B 2.31 fF, EVAL 7.72 fF
- leakage (Liberty, mean over states): 157.45 nW
- min_period (Liberty): 2.371 ns

- max toggle rate driven by the extracted cedar_clkgen3, 64 cycles checked edge by edge on the grid 100, 200, 300, 400, 425, 450 MHz: **425 MHz**, limited by the clock generator (phases valid up to 400 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **1.363 GHz**, 3.21 x the generator-driven figure
- at 200 MHz: energy per input cycle 120.4 fJ (slice supply; generator 418.2 fJ apart), CLK->Q 767 ps, EVAL->Q 501 ps

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> Q | falling_edge | 826 | 1353 |
| EVAL -> Q_B | falling_edge | 850 | 1333 |

- pin capacitance: DIS_B 2.18 fF, EVAL 7.39 fF
- leakage (Liberty, mean over states): 463.38 nW
- min_period (Liberty): 3.854 ns

- max toggle rate driven by the extracted cedar_clkgen3, 64 cycles checked edge by edge on the grid 100, 150, 200, 250, 275 MHz: **250 MHz**, limited by the clock generator (phases valid up to 200 MHz)
- the slice's own speed with ideal phases in the generator's proportions (cedar.char.dualrail_ff_ideal; search: coarse x1.4 from 200 MHz, bisection to 1 % on 8-cycle prefixes, the highest pass confirmed on 64 cycles): **0.840 GHz**, 3.36 x the generator-driven figure
- at 200 MHz: energy per input cycle 87.3 fJ (slice supply; generator 335.2 fJ apart), CLK->Q 1231 ps, EVAL->Q 806 ps

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 200 MHz | 2.986 kHz | 14235 kHz | 120.2 fJ | 20 MHz |
| ss | mos_ss, 1.08 V, 125 C | 200 MHz | 24.41 kHz | 43906 kHz | 86.3 fJ | 50 MHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 200 MHz | 416.9 kHz | 15863 kHz | 178.3 fJ | 20 MHz |

Points ngspice could not complete with any retry, counted as failing (the figure errs high): tt 2.158 kHz.

