# cedar_crtdpl_inv datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_crtdpl_inv/cedar_crtdpl_inv.gds prBoundary (189/4), views/lib/cedar_crtdpl_inv_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 6.24 x 3.78 um = **23.6 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> A | setup_rising | 17 | 16 |
| EVAL -> A | hold_falling | -158 | -156 |
| EVAL -> A_B | setup_rising | 16 | 17 |
| EVAL -> A_B | hold_falling | -156 | -158 |
| EVAL -> Y | rising_edge | – | 86 |
| EQ_B -> Y | falling_edge | 406 | – |
| EVAL -> Y_B | rising_edge | – | 88 |
| EQ_B -> Y_B | falling_edge | 417 | – |

- pin capacitance: A 2.81 fF, A_B 3.12 fF, EQ_B 1.94 fF, EVAL 4.07 fF
- leakage (Liberty, mean over states): 1.9582 nW
- min_period (Liberty): –

- supply-charge bench (driven by the extracted cedar_clkgen3, Y = Y_B = 5 fF): energy 13.44 fJ per cycle, NED 0.0627, NSD 0.0222, logic fails 0/80 (details: reports/study.md)

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| EVAL -> A | setup_rising | -6 | -8 |
| EVAL -> A | hold_falling | -255 | -247 |
| EVAL -> A_B | setup_rising | -8 | -6 |
| EVAL -> A_B | hold_falling | -247 | -255 |
| EVAL -> Y | rising_edge | – | 131 |
| EQ_B -> Y | falling_edge | 709 | – |
| EVAL -> Y_B | rising_edge | – | 136 |
| EQ_B -> Y_B | falling_edge | 730 | – |

- pin capacitance: A 2.72 fF, A_B 3.03 fF, EQ_B 1.84 fF, EVAL 3.88 fF
- leakage (Liberty, mean over states): 52.853 nW
- min_period (Liberty): –

- supply-charge bench (driven by the extracted cedar_clkgen3, Y = Y_B = 5 fF): energy 10.02 fJ per cycle, NED 0.0408, NSD 0.0189, logic fails 0/80 (details: reports/study.md)

## Minimum input frequency

Below its floor the cell evaluates wrongly (a rail held by its charge alone leaks away within the evaluation);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 20 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (evaluates wrongly below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 250 MHz | below 10 Hz | 1266 kHz | 13.6 fJ | 2 MHz |
| ss | mos_ss, 1.08 V, 125 C | 250 MHz | below 10 Hz | 29284 kHz | 10.0 fJ | 50 MHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 250 MHz | below 10 Hz | 12857 kHz | 19.4 fJ | 20 MHz |

