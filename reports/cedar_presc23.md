# cedar_presc23 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_presc23/cedar_presc23.gds prBoundary (189/4), views/lib/cedar_presc23_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 29.28 x 3.78 um = **110.7 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> MC | setup_falling | -109 | -164 |
| CLK -> MC | hold_falling | 111 | 166 |
| CLK -> Q | rising_edge | 196 | 215 |

- pin capacitance: CLK 20.57 fF, MC 6.75 fF
- leakage (Liberty, mean over states): 0.98994 nW
- min_period (Liberty): 1.056 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max input frequency with /3, /2, /3 segments of 64 output cycles each (MC switched; cedar.char.divn): **1.37 GHz**
- above the top frequency: just above (1.379 GHz): /3: divides by 1.46 (wrong ratio); /2: right ratio, Q late or short of valid levels (Q from -0.03 to 1.24 V); /3: divides by 1.46 (wrong ratio) | well above (1.921 GHz): /3: divides by 2.00 (wrong ratio); /2: right ratio, Q late or short of valid levels (Q from -0.05 to 1.24 V); /3: divides by 2.00 (wrong ratio) (the search's failing runs, cedar.char.failmode)
- energy per input cycle at 1 GHz (cell supply): 114.8 fJ

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> MC | setup_falling | -152 | -225 |
| CLK -> MC | hold_falling | 153 | 227 |
| CLK -> Q | rising_edge | 287 | 327 |

- pin capacitance: CLK 19.84 fF, MC 6.48 fF
- leakage (Liberty, mean over states): 4.5053 nW
- min_period (Liberty): 1.587 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max input frequency with /3, /2, /3 segments of 64 output cycles each (MC switched; cedar.char.divn): **0.85 GHz**
- above the top frequency: just above (0.855 GHz): /3: divides by 2.00 (wrong ratio); /2: right ratio, Q late or short of valid levels (Q from -0.04 to 1.10 V); /3: divides by 2.00 (wrong ratio) | well above (1.000 GHz): /3: divides by 2.00 (wrong ratio); /2: right ratio, Q late or short of valid levels (Q from -0.03 to 1.12 V); /3: divides by 2.00 (wrong ratio) (the search's failing runs, cedar.char.failmode)


## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 100 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 500 MHz | 20.22 kHz | 45.07 kHz | 115.9 fJ | 50 kHz |
| ss | mos_ss, 1.08 V, 125 C | 500 MHz | 151.6 kHz | 278 kHz | 91.8 fJ | 500 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 500 MHz | 5524 kHz | 8158 kHz | 150.6 fJ | 10 MHz |

