# cedar_tspc_dff datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tspc_dff/cedar_tspc_dff.gds prBoundary (189/4), views/lib/cedar_tspc_dff_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 6.24 x 3.78 um = **23.6 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 183 | 86 |
| CLK -> D | setup_rising | -12 | 117 |
| CLK -> D | hold_rising | 61 | -87 |
| CLK -> Q | rising_edge | 170 | 197 |

- pin capacitance: CLK 6.91 fF, D 4.30 fF
- leakage (Liberty, mean over states): 0.20703 nW
- min_period (Liberty): 0.437 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 261 | 202 |
| CLK -> D | setup_rising | -9 | 158 |
| CLK -> D | hold_rising | 81 | -122 |
| CLK -> Q | rising_edge | 249 | 300 |

- pin capacitance: CLK 6.60 fF, D 4.11 fF
- leakage (Liberty, mean over states): 0.83879 nW
- min_period (Liberty): 0.625 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 100 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 1000 MHz | 20.66 kHz | 39.58 kHz | 26.3 fJ | 50 kHz |
| ss | mos_ss, 1.08 V, 125 C | 1000 MHz | 151.6 kHz | 228.8 kHz | 20.8 fJ | 500 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 1000 MHz | 5406 kHz | 8158 kHz | 31.7 fJ | 10 MHz |

