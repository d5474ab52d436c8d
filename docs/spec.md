# CEDAR specification

What the library promises, one row per requirement.  The tables with an `id` column are data:
`cedar/spec.py` reads them (value and unit), and the benches and checks take their limits from here.

## Minimum input frequency and leakage of the dynamic cells

A dynamic cell (TSPC, SABL, the dual-rail gates, the dividers and the prescaler built from them) holds
some node by its charge alone for half an input period.  Clocked too slowly it stops dividing, and
before that its energy per input cycle climbs.  `cedar.char.floor` measures, per cell and corner, the
frequency below which it stops dividing (its floor) and the one above which its energy per input cycle
is within `energy_tol` of its value at the cell's reference frequency (its energy frequency); both are
in `reports/floor.json`, the cell's datasheet and its Liberty header.

Each cell is used at input frequencies at or above its `f_min` row below: its floor and its energy
frequency at that corner must lie at or below it (`tests/test_floor.py`).  The values are the 1-2-5
step at or above 1.1 x the larger of the two figures measured when written (17 Dec 2026).  The
dual-rail gates (`cedar_tdpl_inv`, `cedar_crtdpl_inv`) are searched alone on their supply-charge bench
(their floor: where the rail held high by its charge is no longer valid late in the evaluation), and the
generator (`cedar_clkgen3`), whose gates are static, on its own bench with the phase check of its valid
range; its energy frequency is where its leakage over a period reaches `energy_tol` of its switching
energy.

The leakage of every library cell (its Liberty `cell_leakage_power` and `leakage_power` per state) is
the supply power with the clock held in each state for half a period at the cell's `f_min` at that
corner: the longest the cell in use sits in one state (held longer, a dynamic node drifts and the
supply current with it).  It is read over the last of `leak_windows` equal windows of the hold and
must agree with the window before it within `leak_settle`; a state that does not is written "NOT
SETTLED" in the Liberty header and named in the row of `reports/unmet.md` that lists them
(`tests/test_liberty_leak.py`).

| id | requirement | value | unit | side | checked by |
|---|---|---|---|---|---|
| energy_tol | energy per input cycle at the energy frequency, against the reference frequency | 20 | % | <= | tests/test_floor.py |
| leak_windows | equal windows the leakage hold is cut into (the last two compared) | 4 | count | = | tests/test_liberty_leak.py |
| leak_settle | last two leakage windows agree within | 5 | % | <= | tests/test_liberty_leak.py |

Minimum input frequency per cell and corner (tt = mos_tt 1.20 V 27 C, ss = mos_ss 1.08 V 125 C,
ff_hot = mos_ff 1.32 V 125 C); floor and energy frequency must be at or below it:

| id | requirement | value | unit | side | checked by |
|---|---|---|---|---|---|
| f_min:cedar_tspc_div2:tt | minimum input frequency of cedar_tspc_div2 at tt | 50 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_div2:ss | minimum input frequency of cedar_tspc_div2 at ss | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_div2:ff_hot | minimum input frequency of cedar_tspc_div2 at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_sabl_div2:tt | minimum input frequency of cedar_sabl_div2 at tt | 100 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_sabl_div2:ss | minimum input frequency of cedar_sabl_div2 at ss | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_sabl_div2:ff_hot | minimum input frequency of cedar_sabl_div2 at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_dff:tt | minimum input frequency of cedar_tspc_dff at tt | 50 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_dff:ss | minimum input frequency of cedar_tspc_dff at ss | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_dff:ff_hot | minimum input frequency of cedar_tspc_dff at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_div16:tt | minimum input frequency of cedar_tspc_div16 at tt | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_div16:ss | minimum input frequency of cedar_tspc_div16 at ss | 2 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tspc_div16:ff_hot | minimum input frequency of cedar_tspc_div16 at ff_hot | 100 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_presc23:tt | minimum input frequency of cedar_presc23 at tt | 50 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_presc23:ss | minimum input frequency of cedar_presc23 at ss | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_presc23:ff_hot | minimum input frequency of cedar_presc23 at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_div2:tt | minimum input frequency of cedar_tdpl_div2 at tt | 50 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_div2:ss | minimum input frequency of cedar_tdpl_div2 at ss | 200 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_div2:ff_hot | minimum input frequency of cedar_tdpl_div2 at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_div2:tt | minimum input frequency of cedar_crtdpl_div2 at tt | 20 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_div2:ss | minimum input frequency of cedar_crtdpl_div2 at ss | 50 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_div2:ff_hot | minimum input frequency of cedar_crtdpl_div2 at ff_hot | 20 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_dff:tt | minimum input frequency of cedar_tdpl_dff at tt | 50 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_dff:ss | minimum input frequency of cedar_tdpl_dff at ss | 500 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_dff:ff_hot | minimum input frequency of cedar_tdpl_dff at ff_hot | 10 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_dff:tt | minimum input frequency of cedar_crtdpl_dff at tt | 20 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_dff:ss | minimum input frequency of cedar_crtdpl_dff at ss | 50 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_dff:ff_hot | minimum input frequency of cedar_crtdpl_dff at ff_hot | 20 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_clkgen3:tt | minimum input frequency of cedar_clkgen3 at tt | 20 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_clkgen3:ss | minimum input frequency of cedar_clkgen3 at ss | 100 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_clkgen3:ff_hot | minimum input frequency of cedar_clkgen3 at ff_hot | 5 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_inv:tt | minimum input frequency of cedar_tdpl_inv at tt | 20 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_inv:ss | minimum input frequency of cedar_tdpl_inv at ss | 200 | kHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_tdpl_inv:ff_hot | minimum input frequency of cedar_tdpl_inv at ff_hot | 5 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_inv:tt | minimum input frequency of cedar_crtdpl_inv at tt | 2 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_inv:ss | minimum input frequency of cedar_crtdpl_inv at ss | 50 | MHz | floor, energy frequency <= | tests/test_floor.py |
| f_min:cedar_crtdpl_inv:ff_hot | minimum input frequency of cedar_crtdpl_inv at ff_hot | 20 | MHz | floor, energy frequency <= | tests/test_floor.py |

## Setup and hold of the sequential cells

Every setup and hold a Liberty file writes (D of `cedar_tspc_dff`, MC of `cedar_presc23`, A / A_B of the
dual-rail inverters, D and the phase pins of the dual-rail flip-flops and dividers) is judged by one
criterion (`cedar.views.libconstraint.judge`): at the written value, an output the clock edge must
change crosses 50 % within 1 + `constraint_pushout` times its delay in a reference run (the same test with
the data change at the passing end of the search bracket, far from the edge), an output that must keep its
level never crosses 50 %, and each is at a valid level at the sample point.  STA uses a setup together
with the CLK->Q of the tables: the bound keeps that delay within this fraction at the constraint.

| id | requirement | value | unit | side | checked by |
|---|---|---|---|---|---|
| constraint_pushout | CLK->Q at a written setup / hold, beyond its delay with the data far from the edge | 10 | % | <= | tests/test_constraint_criterion.py |

## Liberty tables against an independent bench

Every delay and transition table of every Liberty file (cell_rise, cell_fall, rise_transition,
fall_transition of each arc) agrees, at each point of its diagonal, and every input pin's capacitance,
rise_capacitance and fall_capacitance agrees, with a bench that shares no code with the
Liberty recipes, reader or writer (`cedar.views.libxref`: its own parser, stimulus and measurement, each
output edge timed from the latest edge an arc of the file names as its cause).  The bound is tight enough
that an arc filed under the other edge, a factor of 2 or a transition taken for a delay fails.  The
leakage of every file (`leakage_power` per `when` state, `cell_leakage_power`) is compared with a leakage
bench of the same kind (`cedar.views.xref_leak`: its own clock, held for the hold defined above, figure over
the hold's last window) in every state whose last two windows there agree within `leak_settle`: a state
that still drifts has no reference and is listed in `reports/unmet.md`.  The internal power of each file is
compared per window on the same runs, each copy on a supply of its own (`cedar.views.xref_power`): a single-clock
file's window runs from the start of one CLK edge to the start of the next, as the headers state their energy
windows; a dual-rail cell's from one 50 % edge of any of its phase pins to the next, the windows from an output
edge's cause to its 50 % crossing taken as one.  What a power tool charges that window from the file (the
opening pins' rise or fall power of the group whose `when` holds at the window's start, each output edge's
internal power and C VDD^2 for a rising one, each data input edge's own internal power, leakage) is held
against the supply energy there, windows told apart by the pin levels the file's `when` conditions name, within
`liberty_xref_power_tol` of the window's energy or, for a window drawing less than `liberty_xref_power_floor`
of a cycle, of that share of the cycle's energy.  The CLK limits
(min_period, min_pulse_width) of each single-clock file and of the generator are run on a limit bench of
their own (`cedar.views.xref_limits`: its own clock and its own code for the criterion the header states):
each must pass `liberty_xref_limit_pass` above the written value at every CLK slew and above the header's
value at each slew it states, and fail `liberty_xref_limit_fail` below the latter.  The setup / hold tables of the data pins (D, MC, A / A_B) of each sequential file are run
on a constraint bench of their own (`cedar.views.xref_constraint`: an ideal clock, or the extracted generator
for the dual-rail cells, its own test cycles and its own code for the criterion the header states): at each
table's diagonal points the cell must pass with the data edge `liberty_xref_constraint_pass` beyond the
written value (farther from the edge) and fail `liberty_xref_constraint_fail` short of it.

| id | requirement | value | unit | side | checked by |
|---|---|---|---|---|---|
| liberty_xref_tol | a delay / transition table entry or a pin capacitance against the independent bench | 5 | % | <= | tests/test_liberty_xref.py |
| liberty_xref_power_tol | the energy a power tool charges a clock window from the Liberty's internal power (clock pin, output edges, C VDD^2, leakage) against the independent bench's supply energy of that window | 10 | % | <= | tests/test_liberty_xref_power.py |
| liberty_xref_power_floor | a window drawing less than this share of the bench's energy per cycle is held to liberty_xref_power_tol of that share instead of its own energy | 5 | % | <= | tests/test_liberty_xref_power.py |
| liberty_xref_limit_pass | a CLK limit (min_period, min_pulse_width) passes the independent bench at this much above the written value and the header's value per slew | 3 | % | >= | tests/test_liberty_xref_limits.py |
| liberty_xref_limit_fail | and fails it at this much below the header's value per slew | 10 | % | >= | tests/test_liberty_xref_limits.py |
| liberty_xref_constraint_pass | a data pin's setup / hold passes the independent bench with the data edge this much beyond the written value (farther from the edge) | 10 | ps | >= | tests/test_liberty_xref_constraint.py |
| liberty_xref_constraint_fail | and fails it this much short of the written value (nearer the edge) | 10 | ps | >= | tests/test_liberty_xref_constraint.py |
| liberty_xref_leak_tol | a leakage_power (per `when` state) or cell_leakage_power against the independent leakage bench | 25 | % | <= | tests/test_liberty_xref_leak.py |
