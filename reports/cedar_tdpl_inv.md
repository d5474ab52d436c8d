# cedar_tdpl_inv datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tdpl_inv/cedar_tdpl_inv.gds prBoundary (189/4), views/lib/cedar_tdpl_inv_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 6.24 x 3.78 um = **23.6 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> A | setup_rising | 5 | 8 |
| EVAL -> A | hold_falling | -50 | -52 |
| EVAL -> A_B | setup_rising | 8 | 5 |
| EVAL -> A_B | hold_falling | -52 | -50 |
| EVAL -> Y | rising_edge | – | 136 |
| PRE_B -> Y | falling_edge | 134 | – |
| DIS -> Y | rising_edge | – | 99 |
| EVAL -> Y_B | rising_edge | – | 135 |
| PRE_B -> Y_B | falling_edge | 134 | – |
| DIS -> Y_B | rising_edge | – | 98 |

- pin capacitance: A 2.96 fF, A_B 2.92 fF, DIS 4.51 fF, EVAL 4.22 fF, PRE_B 4.68 fF
- leakage (Liberty, mean over states): 0.093098 nW
- min_period (Liberty): –

- supply-charge bench (driven by the extracted cedar_clkgen3, Y = Y_B = 5 fF): energy 27.96 fJ per cycle, NED 0.0014, NSD 0.0006, logic fails 0/80 (details: reports/study.md)

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> A | setup_rising | -27 | -20 |
| EVAL -> A | hold_falling | -81 | -83 |
| EVAL -> A_B | setup_rising | -20 | -27 |
| EVAL -> A_B | hold_falling | -83 | -81 |
| EVAL -> Y | rising_edge | – | 232 |
| PRE_B -> Y | falling_edge | 216 | – |
| DIS -> Y | rising_edge | – | 166 |
| EVAL -> Y_B | rising_edge | – | 230 |
| PRE_B -> Y_B | falling_edge | 215 | – |
| DIS -> Y_B | rising_edge | – | 164 |

- pin capacitance: A 2.87 fF, A_B 2.83 fF, DIS 4.32 fF, EVAL 4.06 fF, PRE_B 4.50 fF
- leakage (Liberty, mean over states): 0.70426 nW
- min_period (Liberty): –

- supply-charge bench (driven by the extracted cedar_clkgen3, Y = Y_B = 5 fF): energy 22.78 fJ per cycle, NED 0.0016, NSD 0.0006, logic fails 0/80 (details: reports/study.md)

## Minimum input frequency

Below its floor the cell evaluates wrongly (a rail held by its charge alone leaks away within the evaluation);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (evaluates wrongly below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 250 MHz | 4.071 kHz | 10.56 kHz | 27.9 fJ | 20 kHz |
| ss | mos_ss, 1.08 V, 125 C | 250 MHz | 22.53 kHz | 98.3 kHz | 22.8 fJ | 200 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 250 MHz | 769.5 kHz | 3078 kHz | 33.7 fJ | 5 MHz |

