# cedar_tspc_div16 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tspc_div16/cedar_tspc_div16.gds prBoundary (189/4), views/lib/cedar_tspc_div16_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 24.96 x 3.78 um = **94.3 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> Q | rising_edge | 551 | 583 |

- pin capacitance: CLK 6.87 fF
- leakage (Liberty, mean over states): 0.88106 nW
- min_period (Liberty): 0.384 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max input frequency with 64 correct output periods of 16 input periods (cedar.char.divn): **5.76 GHz**
- above the top frequency: just above (5.789 GHz): /16: divides by 32.00 (wrong ratio) | well above (7.530 GHz): /16: stops (Q from 1.20 to 1.20 V) (the search's failing runs, cedar.char.failmode)
- energy per input cycle at 1 GHz (cell supply): 50.0 fJ

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> Q | rising_edge | 847 | 901 |

- pin capacitance: CLK 6.62 fF
- leakage (Liberty, mean over states): 4.0109 nW
- min_period (Liberty): 0.625 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max input frequency with 64 correct output periods of 16 input periods (cedar.char.divn): **3.55 GHz**
- above the top frequency: just above (3.569 GHz): /16: divides by 29.34 (wrong ratio) | well above (3.842 GHz): /16: divides by 45.98 (wrong ratio) (the search's failing runs, cedar.char.failmode)
- energy per input cycle at 1 GHz (cell supply): 39.6 fJ

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 100 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 1000 MHz | 31.87 kHz | 238.9 kHz | 49.0 fJ | 500 kHz |
| ss | mos_ss, 1.08 V, 125 C | 1000 MHz | 278 kHz | 1442 kHz | 39.1 fJ | 2 MHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 1000 MHz | 12582 kHz | 52556 kHz | 60.9 fJ | 100 MHz |

