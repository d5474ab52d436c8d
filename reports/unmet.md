# Figures the project has not yet met

One list (the specification: nothing else may be left out); `.ci/run` prints it at its end and `make release`
refuses to tag while it holds a row.  `tests/test_unmet.py` fails when a goal a report marks "no"
is missing here.

| what | target | measured | where measured |
|---|---|---|---|
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (tt) | >= 2.5x | 1.79x (5.27 vs 2.94 GHz; 1.46x against the pre-layout 3.61 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (ss) | >= 2.5x | 1.83x (3.30 vs 1.80 GHz; 1.49x against the pre-layout 2.21 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 area vs sg13g2_dfrbp_1 | <= 0.25x | 0.448x | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_presc23_ctl with views of its own: a sequential Liberty (it evaluates once when CLK falls and holds: CLK->outputs arcs, setup and hold of A and MC to the CLK fall) and a Verilog model that agrees with the extracted netlist cycle by cycle at tt and ss | a library cell (LIB_CELLS), checked in CI | LEF only; its combinational Liberty recipe was set aside (cedar/views/liberty_tspc.py SPECS_PENDING: its extracted netlist does not follow A in the evaluate phase) | Makefile LIB_CELLS, cedar/views/liberty_tspc.py |
| Liberty leakage settled: the last two windows of the specified hold agree within 5 % (docs/spec.md) | every state settled | NOT SETTLED in 15 of 24 files: cedar_crtdpl_dff_ss (2 of 2), cedar_crtdpl_dff_tt (2 of 2), cedar_crtdpl_div2_ss (2 of 2), cedar_crtdpl_div2_tt (2 of 2), cedar_crtdpl_inv_ss (1 of 2), cedar_crtdpl_inv_tt (1 of 2), cedar_presc23_tt (3 of 4), cedar_sabl_div2_ss (2 of 4), cedar_tdpl_dff_ss (1 of 2), cedar_tdpl_dff_tt (1 of 2), cedar_tdpl_div2_tt (1 of 2), cedar_tspc_dff_ss (3 of 4), cedar_tspc_dff_tt (4 of 4), cedar_tspc_div2_ss (3 of 4), cedar_tspc_div2_tt (3 of 4); the current of a held dynamic node still drifts at the end of the hold (half a period at the cell's minimum input frequency; the CRTDPL flip-flops' equalised rails float for about a microsecond after the clock stops, against a hold of 10 to 25 ns) | Liberty headers, tests/test_liberty_leak.py |
| Liberty transitions against the independent bench (docs/spec.md `liberty_xref_tol`, cedar.views.libxref): the partial swings | every delay and transition entry of every file compared, within 5 % | not compared: cedar_crtdpl_inv (tt, ss) rise_transition and fall_transition of Y and Y_B at every load (12 entries per file): its rails fall from and rise to their equalised level (about 0.7 VDD), so an edge does not run from one rail to the other and has no 20-80 % time of its own; the recipe's figure scales the fast part of the edge to the 20-80 % swing (cedar.views.libbench._transition), which no other bench here measures. Its delays are compared (within 5 %) | tests/test_liberty_xref.py |
| Liberty entry types against an independent bench (a bench sharing no code with the recipe, tight enough to catch a factor of 2, a swapped edge or sense, min taken for max) | every entry type of every file | compared: cell_rise, cell_fall, rise_transition, fall_transition of every arc and capacitance, rise_capacitance, fall_capacitance of every input pin of the 24 files (cedar.views.libxref, within 5 %; but the rows above and below); min_period of the dividers against the measured toggle rate (tests/test_liberty.py, at the first CLK slew) and of the dual-rail slices against the generator-driven toggle rate (tests/test_liberty_dualrail.py); the setup / hold of cedar_tspc_dff also on a bench in tests/test_constraint_criterion.py; the leakage of every file in the states that settle on its own leakage bench (cedar.views.xref_leak, within 25 %; the row below names the others), and of cedar_sabl_div2 and the dual-rail dividers also on their datasheet benches (tests/test_liberty_leak.py); internal power as the energy of a whole input cycle (tests/test_libpower.py, which a rise / fall exchange within a pin does not change) and, for every file, per clock or phase window, the CLK and D pins' power of cedar_tspc_dff per state (cedar.views.xref_power, within 10 %; a row below names the files beyond it and what it does not compare). min_period and min_pulse_width of the single-clock cells and of cedar_clkgen3 at every CLK slew (cedar.views.xref_limits, the headers' criterion; the row below names what it does not show), and cedar_presc23's min_period also on the full check its header states (64 output periods per segment, MC switched between divide-by-3 and divide-by-2; since 21 Dec 2026). The dual-rail flip-flops' and dividers' min_period has one phase slew, the generator's (their phase pins' max_transition is the largest transition those had on the bench), so no slower slew to be compared at. The setup / hold of the data pins (D of cedar_tspc_dff and the dual-rail flip-flops, MC of cedar_presc23, A / A_B of the dual-rail inverters) at every diagonal point of their tables (cedar.views.xref_constraint: the generator itself drives the dual-rail cells; pass 10 ps beyond the written value, fail 10 ps short of it). The setup / hold of the dual-rail flip-flops' and dividers' phase pins against EVAL (PRE_B and DIS of the TDPL cells, 16 entries; and the CRTDPL cells' DIS_B, for which their files write none: the cell must pass with each of its edges moved across the whole evaluation, and does) on the same bench, the generator's own waveforms replayed on every copy and one edge moved per copy (since 20 Dec 2026), each test on both of the output's edges (since 21 Dec 2026: each bench had judged a divider on one output edge, and two cedar_tdpl_div2 tt holds set by the falling Q disagreed). The dual-rail inverters' files state no setup / hold of their phase pins: their phase edges reach the outputs through the files' arcs, but a PRE_B rise (the pre-charge ending) moved into the evaluation would delay the evaluated output, which neither an arc nor a constraint of the files covers; whether a gate needs a phase-pin setup is not examined. | tests/test_liberty_xref.py and the tests named |
| Liberty entries against the independent bench (docs/spec.md `liberty_xref_tol`, cedar.views.libxref): entries out of the bound | every entry within 5 % | out of the bound: cedar_crtdpl_dff_ss DIS_B rise_capacitance (+5.0 %: Liberty 0.0024185 pF, bench 0.0023028 pF; its fall_capacitance -4.9 %, their mean -0.2 %), cedar_tspc_dff_tt CLK fall_capacitance (+6.0 %: Liberty 0.0070777 pF, bench 0.0066741 pF; rise_capacitance -0.2 %), cedar_tspc_dff_ss CLK fall_capacitance (+5.8 %: Liberty 0.0067597 pF, bench 0.0063863 pF). The charge a falling CLK edge of the flip-flop draws depends on its state and on whether the rising edge before it moved Q: the recipe's table run moves Q at every rising edge, the bench since 20 Dec 2026 at every other one (D held over one rising edge in two, so that the CLK power of a held state is compared per window too); the bench's own rise and fall agree within 1.1 %. Near it, inside: cedar_tspc_div2 CLK fall_capacitance -4.4 % / -4.1 %, cedar_crtdpl_dff_tt DIS_B fall_capacitance -4.8 % (19 Dec 2026, the bench's clock period 4 ns). The bench's rise and fall capacitance of a steadily clocked pin agree within 0.2 % (the charge into it over a whole cycle is zero); the recipes split it between the edges from short runs whose edge sets are not balanced over the cell's states (cedar_tspc_div2: four rising and three falling CLK windows of a divide-by-two): the split, not the pin's capacitance, is off | tests/test_liberty_xref.py |
| Liberty internal power per edge against the independent bench (docs/spec.md `liberty_xref_power_tol`, `liberty_xref_power_floor`, cedar.views.xref_power): what a power tool charges each clock or phase window | every window of every file within 10 % of its energy (of 5 % of the cycle's where it draws less) | beyond the bound: cedar_crtdpl_dff_tt, cedar_crtdpl_dff_ss, cedar_crtdpl_div2_tt, cedar_crtdpl_div2_ss, cedar_crtdpl_inv_tt, cedar_crtdpl_inv_ss, cedar_tdpl_div2_tt, cedar_tdpl_div2_ss, cedar_tdpl_inv_tt, cedar_tdpl_inv_ss (20 Dec 2026; every file compared, the dual-rail cells since that date). The CRTDPL cells' windows draw what the clock period lets them: their rails equalise and evaluate over the whole phase, so the energy of a window depends on how long the phase lasts, which no Liberty internal power can state. Their files are made at the frequency their datasheets state the energy at (250 MHz the inverter, 200 MHz the flip-flop and divider), where the energy per cycle agrees with the datasheet benches within 1.9 % (tests/test_libpower.py); this bench runs at 100 MHz (the tables' 10 ns): the flip-flop's and divider's EVAL rise window -11 % tt, -19 % / -26 % ss (divider / flip-flop: cedar_crtdpl_dff ss 24.1 fJ against 32.66 fJ), the inverter's EQ_B fall and EVAL rise windows -14 % to -23 % and +11 % (ten windows per corner; cedar_crtdpl_inv ss EQ_B fall with Y rising at the first load 3.52 fJ against 4.58 fJ) and its short EVAL fall and EQ_B rise windows three to seven times their bound. The recipe's own power runs at 10 ns give the bench's windows (cedar_crtdpl_dff ss EVAL rise 32.9 fJ, cedar_crtdpl_inv ss EVAL rise with Y falling at 0.0234 pF 12.24 fJ, against the bench's 32.66 / 12.24 fJ; at 5 / 4 ns 23.95 / 6.85 fJ; 20 Dec 2026): the split per edge is the bench's, the period is not. The TDPL misses are windows without an output edge whose energy moves with the output load, which a phase pin's scalar power cannot follow (Liberty indexes an input pin's power by its own slew only): cedar_tdpl_div2 PRE_B fall at 0.0648 pF -20 % tt / -19.5 % ss (29.7 fJ against 37.1 fJ tt; at the first load it agrees), cedar_tdpl_inv PRE_B rise at 0.0234 pF +44 % tt / +37 % ss (a window of about 1 fJ, 0.6 % of the cycle: 1.2 and 1.1 times its bound), and at the first load, ss, cedar_tdpl_inv DIS rise with A rising -11.2 % and EVAL fall (0.07 fJ off, 1.1 times its bound). Within the bound: the single-clock files and the generator as before (cedar_tspc_div2 1.3 %, cedar_sabl_div2 5.9 % (ss fall window at 0.3294 ns, 0.0648 pF: the CLK fall_power has no load axis), cedar_tspc_dff 7.3 % (a falling window with D falling and Q high after a rising edge that left Q alone: the file's CLK fall_power is the falling edge after a change of Q, which draws 0.8 fJ more there, tt), cedar_tspc_div16 1.6 %, cedar_presc23 2.8 %, cedar_clkgen3 2.3 %), cedar_tdpl_dff 3.0 % and every other window of the files above. Mended on 20 Dec 2026: the dual-rail recipe (cedar.views.liberty_dualrail.window_power) had split the energy of a cycle between the phase pins by the supply energy after each phase edge, the loads' C VDD^2 with it (every window of cedar_tdpl_inv -18 % at the first load), and had shared what more load adds equally over every output edge of a cycle (cedar_tdpl_inv's falling-output windows -190 % at 0.0234 pF); now each phase edge carries its own windows' internal energy and each output edge what its window draws beyond that (and an equal share of what the windows without an output edge draw beyond theirs, so that the energy per cycle stays the run's). Mended since 19 Dec 2026: cedar_tspc_dff (its CLK power was split from a divide-by-two run in which every rising edge moves Q, and D had no pin power: fall window -69 %; now CLK power per D and Q state and D power per CLK level, cedar.views.liberty_tspc._dff_power) and cedar_tspc_div16 (its CLK power run at 1 ns was shorter than the ripple's response at the slower slews: +255 %; now at the tables' 4 ns). Not caught alone: an output's internal power of cedar_clkgen3 x2 or x0.5 (the four phases' tables carry only what more load adds, and share each window with the CLK pin's energy: such a damage moves no window by 20 %); the CLK pin's tables are. Not compared per window: cedar_tspc_dff CLK fall_power when D != Q and D power when CLK (on this bench D changes in the low phase only, so D = Q at every CLK edge); both enter only the whole-cycle sum of tests/test_libpower.py | tests/test_liberty_xref_power.py |
| Liberty energy per input cycle against each cell's own bench (tests/test_libpower.py: what a power tool adds up from the file at the datasheet's frequency, load and clock slew, against that bench's supply energy) | every library cell within 5 % at tt and ss | beyond the bound: cedar_tspc_dff_tt (Liberty 24.54 fJ, bench 26.29 fJ per input cycle, -6.6 %; ss -4.8 %, inside). Its bench (the datasheet's divide-by-two at 1 GHz) loads Q with two kit sg13g2_inv_1 inputs, the datasheet's load and the feedback to D; the Liberty's Q arcs are measured into ideal capacitors, as Liberty defines a load.  An inverter input draws more from the driving cell's supply than its Liberty capacitance x VDD^2 on a rising Q, because its output falls at the same time: 1.25 fJ more per rising Q, measured with the inverter against a capacitor of its kit capacitance, 2.87 fF (ideal clock, 1 GHz, tt, 20 Dec 2026).  Two such inputs account for about 1.25 fJ of the 1.74 fJ per input cycle; a power tool charges such a load its Liberty capacitance only.  Before 20 Dec 2026 the file was -4.6 % (its CLK power was split from a divide-by-two run with the inverter feedback, and a power tool charged each clock window wrongly: cedar.views.xref_power).  Per clock window the file now agrees with the ideal-capacitor bench within 7.3 % | tests/test_libpower.py |
| Liberty CLK limits against the independent bench (docs/spec.md `liberty_xref_limit_pass` / `liberty_xref_limit_fail`, cedar.views.xref_limits): limits the bench does not show | every min_period / min_pulse_width of every single-clock file and of cedar_clkgen3 passes 3 % above the written value at every CLK slew and above the header's value where it states one, and fails 10 % below | not shown: cedar_tspc_div2_tt min_period at CLK slew 0.3294; cedar_tspc_dff_tt min_pulse_width_low at CLK slew 0.3294; cedar_tspc_dff_tt min_pulse_width_low at CLK slew 0.0966; cedar_tspc_dff_ss min_pulse_width_low at CLK slew 0.3294. At CLK slew 0.3294 ns an edge lasts 0.55 ns: these periods and pulses are shorter, the clock is a zigzag or a dip that does not reach the rails, and the cell's verdict is not monotone in the width: cedar_tspc_div2 tt passes at 0.400 ns, 0.9 x the written min_period 0.4444 ns, below the recipe's failure at 0.4372 ns; cedar_tspc_dff tt min_pulse_width_low FAILS at 0.0885 ns (1.03 x the written 0.08595 ns), passes at 0.0834 ns, fails at 0.0729 ns, and at CLK slew 0.0966 ns passes at 0.0774 ns (0.9 x written) where the header puts the written value's failure (0.08426 ns); cedar_tspc_dff ss min_pulse_width_low passes at 0.181 ns, 0.9 x the header's 0.2015 ns. The limits written there are the recipes' bisection points, not the least value above which every value passes; Liberty's single min_pulse_width per pin cannot say that a pulse narrower than the edge is another waveform (19 Dec 2026) | tests/test_liberty_xref_limits.py |
| Liberty leakage against the independent bench (docs/spec.md `liberty_xref_leak_tol`, cedar.views.xref_leak): states that do not settle there | every leakage_power state of every file compared, within 25 % | not compared, the bench's last two windows of the hold differing by more than leak_settle (5 %), so that its figure has no reference (the CRTDPL cells' equalised rails float for about a microsecond, the TSPC cells' dynamic nodes still drift): cedar_crtdpl_dff_ss (!EVAL, EVAL); cedar_crtdpl_dff_tt (!EVAL, EVAL); cedar_crtdpl_div2_ss (!EVAL, EVAL); cedar_crtdpl_div2_tt (!EVAL, EVAL); cedar_crtdpl_inv_ss (!EVAL); cedar_crtdpl_inv_tt (!EVAL); cedar_presc23_tt (!CLK&!Q, !CLK&Q, CLK&!Q, CLK&Q); cedar_sabl_div2_ss (!CLK&!Q, !CLK&Q); cedar_tdpl_dff_tt (!EVAL); cedar_tdpl_div2_tt (!EVAL); cedar_tspc_dff_ss (!CLK&!D&Q, !CLK&D&!Q, CLK&!D&Q); cedar_tspc_dff_tt (!CLK&!D&Q, !CLK&D&!Q, CLK&!D&Q, CLK&D&!Q); cedar_tspc_div2_ss (!CLK&!Q, !CLK&Q, CLK&Q); cedar_tspc_div2_tt (!CLK&!Q, !CLK&Q, CLK&!Q, CLK&Q) (32 of the 68 states; cell_leakage_power of those 14 files). The 36 compared agree within 17.9 % (cedar_tspc_div2 ss CLK&!Q; 19 Dec 2026) | tests/test_liberty_xref_leak.py |
| library cells not in the OpenROAD block (every library cell placed, routed, kit DRC/LVS clean, every pin and every output timed by the block's STA) | every library cell | not in it: cedar_tdpl_dff, cedar_crtdpl_dff, cedar_tdpl_div2, cedar_crtdpl_div2.  Tried with them (70 CEDAR instances, 15 generators, one per TDPL/CRTDPL pair): flow 0 route violations, DRC clean, LVS match, worst slack setup 1.0 ns (ss) / hold 0.13 ns (tt); but the CRTDPL flip-flops' equaliser DIS_B has no setup or hold (the cell captures correctly with its edges anywhere the bench puts them, across the whole evaluation and beyond), so STA leaves the 10 DIS_B pins and the generator outputs driving them untimed; the TDPL ones need a CRTDPL cell on their generator's DIS_B | blocks/gen_block.py BLOCK_LATER, tests/test_block.py |
