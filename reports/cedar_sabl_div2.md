# cedar_sabl_div2 datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_sabl_div2/cedar_sabl_div2.gds prBoundary (189/4), views/lib/cedar_sabl_div2_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 12.48 x 3.78 um = **47.2 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 266 | 350 |
| CLK -> Q | rising_edge | 439 | 328 |

- pin capacitance: CLK 8.60 fF
- leakage (Liberty, mean over states): 0.5094 nW
- min_period (Liberty): 0.712 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max toggle rate (64 cycles checked edge by edge, search: coarse x1.4 steps from 1 GHz, then bisection to 1 % resolution on the first 8 checked cycles, the highest pass confirmed on all 64; one ngspice session): **2.48 GHz**
- above the top frequency: just above (2.496 GHz): /2: right ratio, Q late or short of valid levels (Q from -0.02 to 1.24 V) | well above (2.744 GHz): /2: divides by 2.47 (wrong ratio) (the search's failing runs, cedar.char.failmode)
- at 1 GHz: energy per input cycle 57.8 fJ (cell supply; clock driver 69.5 fJ apart), CLK->Q 297 ps
- leakage bench (CLK stopped high and low, both states): mean 0.52 nW, max 0.60 nW
- supply charge per previous/next data pair, flip-flop with data input, balanced loads: NED 0.559, NSD 0.363; sense stage alone NED 0.103, NSD 0.047
- supply charge per previous/next data pair, flip-flop with data input, unbalanced loads: NED 0.583, NSD 0.353; sense stage alone NED 0.215, NSD 0.090

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 406 | 455 |
| CLK -> Q | rising_edge | 691 | 515 |

- pin capacitance: CLK 8.21 fF
- leakage (Liberty, mean over states): 2.2501 nW
- min_period (Liberty): 0.924 ns (the largest over the CLK slews of the tables' axis: it holds for any slew up to the pin's max_transition; the Liberty header gives the figure at each slew)

- measured max toggle rate (64 cycles checked edge by edge, search: coarse x1.4 steps from 1 GHz, then bisection to 1 % resolution on the first 8 checked cycles, the highest pass confirmed on all 64; one ngspice session): **1.57 GHz**
- above the top frequency: just above (1.580 GHz): /2: right ratio, Q late or short of valid levels (Q from -0.02 to 1.11 V) | well above (1.960 GHz): /2: stops (Q from -0.01 to 0.01 V) (the search's failing runs, cedar.char.failmode)
- at 1 GHz: energy per input cycle 45.6 fJ (cell supply; clock driver 57.1 fJ apart), CLK->Q 472 ps
- leakage bench (CLK stopped high and low, both states): mean 2.25 nW, max 2.52 nW
- supply charge per previous/next data pair, flip-flop with data input, balanced loads: NED 0.558, NSD 0.362; sense stage alone NED 0.097, NSD 0.042
- supply charge per previous/next data pair, flip-flop with data input, unbalanced loads: NED 0.580, NSD 0.351; sense stage alone NED 0.203, NSD 0.086

## Minimum input frequency

Below its floor the cell stops dividing (a node held by charge alone leaks away within half a period);
above its energy frequency the energy per input cycle is within 20 % of its value at the
reference frequency.  PWL clock (ideal source edges 100 ps at every frequency), downward search
from the reference frequency (cedar.char.floor: steps x1/2, bisection to 3 %).  The cell
is used at or above its minimum input frequency in the specification (docs/spec.md); its leakage
figures hold the clock half a period at that frequency.

| corner | model | reference | floor (stops dividing below) | energy within 20 % above | energy at reference | specified minimum |
|---|---|---|---|---|---|---|
| tt | mos_tt, 1.2 V, 27 C | 1000 MHz | below 10 Hz | 51.32 kHz | 57.9 fJ | 100 kHz |
| ss | mos_ss, 1.08 V, 125 C | 1000 MHz | below 10 Hz | 272.1 kHz | 45.6 fJ | 500 kHz |
| ff_hot | mos_ff, 1.32 V, 125 C | 1000 MHz | below 10 Hz | 8520 kHz | 74.8 fJ | 10 MHz |

