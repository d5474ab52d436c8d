# cedar_tspc_dff datasheet

Written by `make report` (`python -m cedar.datasheet`); sources: build/cedar_tspc_dff/cedar_tspc_dff.gds prBoundary (189/4), views/lib/cedar_tspc_dff_<corner>.lib,
build/char (extracted netlists, klayout-pex 2.5D).

Size 6.24 x 3.78 um = **23.6 um2**.

## tt (mos_tt, 1.20 V, 27 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 67 | 40 |
| CLK -> D | setup_rising | -31 | 92 |
| CLK -> D | hold_rising | 34 | -91 |
| CLK -> Q | rising_edge | 170 | 197 |

- pin capacitance: CLK 6.91 fF, D 4.30 fF
- leakage (Liberty, mean over states): 0.14541 nW
- min_period (Liberty): 0.173 ns

## ss (mos_ss, 1.08 V, 125 C)

Liberty arcs at input transition 0.0966 ns, load 0.0234 pF (setup / hold: the constraint for a rising / falling data edge; min_pulse_width: the high / low pulse):

| arc | type | rise (ps) | fall (ps) |
|---|---|---|---|
| CLK -> CLK | min_pulse_width | 103 | 60 |
| CLK -> D | setup_rising | -39 | 130 |
| CLK -> D | hold_rising | 42 | -128 |
| CLK -> Q | rising_edge | 249 | 300 |

- pin capacitance: CLK 6.60 fF, D 4.11 fF
- leakage (Liberty, mean over states): 1.4282 nW
- min_period (Liberty): 0.273 ns

