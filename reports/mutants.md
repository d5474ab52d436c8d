# Damaged copies tried and caught

Written by `tests/conftest.py` at the end of the last whole `make test` run (2026-12-23, commit a5657a6): every test that plants a
damaged copy (mutant) and asserts that a check catches it. *caught* = the test passed.

| test | what is damaged / which check | result |
|---|---|---|
| `tests/test_block.py::test_block_lvs_catches_a_swapped_connection` | Damaged copy: the block netlist with the inputs of two CEDAR instances exchanged must not match. | caught |
| `tests/test_block.py::test_clock_limit_check_bites` | Planted: the generator's min_period set just above the block's clock period, and its min pulse low | caught |
| `tests/test_block.py::test_unconstrained_pin_check_bites` | Planted copies of a real STA log (base, tt): one CEDAR input with an infinite slack, one output whose | caught |
| `tests/test_char.py::test_damaged_x_does_not_divide[ss]` |  | caught |
| `tests/test_char.py::test_damaged_x_does_not_divide[tt]` |  | caught |
| `tests/test_charrecord.py::test_a_digest_that_is_not_one_is_caught[None]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_charrecord.py::test_a_digest_that_is_not_one_is_caught[]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_charrecord.py::test_a_digest_that_is_not_one_is_caught[abc]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_charrecord.py::test_a_digest_that_is_not_one_is_caught[gggggggggggggggggggggggggggggggggggggggggggggggggggggggggggggggg]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_charrecord.py::test_a_fresh_output_off_by_a_thousandth_is_caught` | Planted in a copy of a re-simulated run's record: one figure 0.1 % off; compare names the file. | caught |
| `tests/test_charrecord.py::test_a_missing_cut_or_foreign_record_is_caught` | No record, a record cut short, and another run's record under this name: each a problem. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[commit]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[date]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[outputs]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[runs]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[target]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_missing_a_field_is_caught[tools]` | Planted in a copy of the record: one field removed; the record is refused, named. | caught |
| `tests/test_charrecord.py::test_a_record_without_netlist_or_rules_is_caught[.pex.spice]` | Planted in a copy of the record: the extracted netlists (or char.mk) dropped from the inputs; named. | caught |
| `tests/test_charrecord.py::test_a_record_without_netlist_or_rules_is_caught[char.mk]` | Planted in a copy of the record: the extracted netlists (or char.mk) dropped from the inputs; named. | caught |
| `tests/test_charrecord.py::test_a_spot_that_differs_is_caught[cell]` | Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing | caught |
| `tests/test_charrecord.py::test_a_spot_that_differs_is_caught[energy]` | Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing | caught |
| `tests/test_charrecord.py::test_a_spot_that_differs_is_caught[missing]` | Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing | caught |
| `tests/test_charrecord.py::test_a_spot_that_differs_is_caught[reason]` | Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing | caught |
| `tests/test_charrecord.py::test_a_spot_that_differs_is_caught[verdict]` | Planted in a copy of a spot: a passing point's energy 0.1 % off, a verdict flipped, a failing | caught |
| `tests/test_charrecord.py::test_an_empty_output_is_caught` | Planted in a copy of the record: an output with no content; named. | caught |
| `tests/test_charrecord.py::test_an_output_outside_build_is_caught[/etc/passwd]` | Planted in a copy of the record: an output path outside build/ (restore would write there); named. | caught |
| `tests/test_charrecord.py::test_an_output_outside_build_is_caught[build/../cedar/char/dpa.py]` | Planted in a copy of the record: an output path outside build/ (restore would write there); named. | caught |
| `tests/test_charrecord.py::test_an_output_outside_build_is_caught[reports/study.md]` | Planted in a copy of the record: an output path outside build/ (restore would write there); named. | caught |
| `tests/test_charrecord.py::test_another_tool_version_is_caught[klayout]` | Planted in a copy of the record: one tool's version not today's; named. | caught |
| `tests/test_charrecord.py::test_another_tool_version_is_caught[ngspice]` | Planted in a copy of the record: one tool's version not today's; named. | caught |
| `tests/test_charrecord.py::test_another_tool_version_is_caught[numpy]` | Planted in a copy of the record: one tool's version not today's; named. | caught |
| `tests/test_charrecord.py::test_another_tool_version_is_caught[python]` | Planted in a copy of the record: one tool's version not today's; named. | caught |
| `tests/test_charrecord.py::test_missing_input_is_caught` | Planted in a copy of the record: an input that no longer exists; named as missing. | caught |
| `tests/test_charrecord.py::test_one_changed_input_is_caught[$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib]` | Planted in a copy of the record: one input's digest changed (the module, an extracted netlist, | caught |
| `tests/test_charrecord.py::test_one_changed_input_is_caught[build/cedar_clkgen3/pex/cedar_clkgen3.pex.spice]` | Planted in a copy of the record: one input's digest changed (the module, an extracted netlist, | caught |
| `tests/test_charrecord.py::test_one_changed_input_is_caught[build/cedar_crtdpl_inv/pex/cedar_crtdpl_inv.pex.spice]` | Planted in a copy of the record: one input's digest changed (the module, an extracted netlist, | caught |
| `tests/test_charrecord.py::test_one_changed_input_is_caught[cedar/char/dpa.py]` | Planted in a copy of the record: one input's digest changed (the module, an extracted netlist, | caught |
| `tests/test_charrecord.py::test_one_changed_input_is_caught[char.mk]` | Planted in a copy of the record: one input's digest changed (the module, an extracted netlist, | caught |
| `tests/test_clkgen.py::test_extracted_generator_swapped_is_caught` |  | caught |
| `tests/test_clkgen.py::test_swapped_layout_fails_lvs` | Damaged copy: the generator's source patched (tests/patches/clkgen3_pre_dis_swapped.patch) to | caught |
| `tests/test_damage_patches.py::test_a_patch_without_its_header_is_refused` | Damaged copy of a patch: its header line removed. | caught |
| `tests/test_damage_patches.py::test_patch_is_applied_by_a_test[clkgen3_pre_dis_swapped.patch]` |  | caught |
| `tests/test_damage_patches.py::test_patch_opens_with_its_header_and_fits_this_source[clkgen3_pre_dis_swapped.patch]` | Its first line says it is a deliberate test bug; it applies to the source as committed and | caught |
| `tests/test_demos.py::test_prescaler_without_its_and_branch_is_caught` | Damaged copy: the DPDN transistor gated by A removed from the extracted prescaler -> the | caught |
| `tests/test_drc_lvs_limits.py::test_case_device_one_step_fails_lvs[MN1_w0p805]` | Damaged copy (the case): the schematic with MN1's W or MP2's L one 5 nm step larger must fail LVS on a completed comparison. | caught |
| `tests/test_drc_lvs_limits.py::test_case_device_one_step_fails_lvs[MP2_l0p135]` | Damaged copy (the case): the schematic with MN1's W or MP2's L one 5 nm step larger must fail LVS on a completed comparison. | caught |
| `tests/test_dualrail.py::test_crtdpl_layout_without_recycler_fails_lvs` | Damaged copy: the generator's source patched (tests/patches/crtdpl_inv_no_recycler.patch) to | caught |
| `tests/test_dualrail.py::test_crtdpl_without_recycler_is_caught[extracted]` | mode extracted: the klayout-pex netlist (device names mapped to the schematic's) with XMPR | caught |
| `tests/test_dualrail.py::test_crtdpl_without_recycler_is_caught[schematic]` | mode extracted: the klayout-pex netlist (device names mapped to the schematic's) with XMPR | caught |
| `tests/test_dualrail.py::test_swapped_generator_is_caught` |  | caught |
| `tests/test_dualrail_ff.py::test_divides_intact_and_not_damaged[cedar_crtdpl_div2]` |  | caught |
| `tests/test_dualrail_ff.py::test_divides_intact_and_not_damaged[cedar_tdpl_div2]` |  | caught |
| `tests/test_dualrail_ff.py::test_ideal_phase_bench_catches_the_damaged_slice[cedar_crtdpl_div2]` | Damaged copy on the ideal-phase bench: both inverters on EVAL does not divide at 200 MHz. | caught |
| `tests/test_dualrail_ff.py::test_ideal_phase_bench_catches_the_damaged_slice[cedar_tdpl_div2]` | Damaged copy on the ideal-phase bench: both inverters on EVAL does not divide at 200 MHz. | caught |
| `tests/test_dualrail_ff.py::test_same_polarity_layout_fails_lvs[cedar_crtdpl_dff]` | Damaged copy: the flip-flop drawn by the patched cedar/dualrail_ff.py (I2 evaluates on EVAL) must fail LVS against its schematic. | caught |
| `tests/test_dualrail_ff.py::test_same_polarity_layout_fails_lvs[cedar_tdpl_dff]` | Damaged copy: the flip-flop drawn by the patched cedar/dualrail_ff.py (I2 evaluates on EVAL) must fail LVS against its schematic. | caught |
| `tests/test_equiv.py::test_comparison_catches_a_wrong_model` | Damaged copy: a model that divides by 3 where the netlist divides by 2 must not agree. | caught |
| `tests/test_kitref.py::test_reference_without_a_transistor_is_caught` | Damaged copy: one extracted transistor removed -> the width comparison fails. | caught |
| `tests/test_libcheck.py::test_constraint_removed_from_one_pin_is_caught[cedar_presc23_tt.lib-MC-kinds0]` | Damaged copy: one data pin's setup and hold groups removed: that pin, and nothing else, is reported | caught |
| `tests/test_libcheck.py::test_constraint_removed_from_one_pin_is_caught[cedar_tdpl_inv_tt.lib-A_B-kinds2]` | Damaged copy: one data pin's setup and hold groups removed: that pin, and nothing else, is reported | caught |
| `tests/test_libcheck.py::test_constraint_removed_from_one_pin_is_caught[cedar_tspc_dff_ss.lib-D-kinds1]` | Damaged copy: one data pin's setup and hold groups removed: that pin, and nothing else, is reported | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_clkgen3_tt.lib-EVAL-max_capacitance-0.999]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_clkgen3_tt.lib-EVAL-max_capacitance-1.001]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tdpl_inv_tt.lib-A-max_transition-0.999]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tdpl_inv_tt.lib-A-max_transition-1.001]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tspc_dff_tt.lib-CLK-max_transition-0.999]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tspc_dff_tt.lib-CLK-max_transition-1.001]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tspc_dff_tt.lib-D-max_transition-0.999]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_past_or_short_of_the_measured_edge_is_caught[cedar_tspc_dff_tt.lib-D-max_transition-1.001]` | A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin | caught |
| `tests/test_libcheck.py::test_limit_removed_from_one_pin_is_caught[cedar_clkgen3_ss.lib-CLK-max_transition]` |  | caught |
| `tests/test_libcheck.py::test_limit_removed_from_one_pin_is_caught[cedar_presc23_ss.lib-Q-max_capacitance]` |  | caught |
| `tests/test_libcheck.py::test_limit_removed_from_one_pin_is_caught[cedar_tspc_dff_tt.lib-D-max_transition]` |  | caught |
| `tests/test_libcheck.py::test_missing_hold_arc_is_caught` | Damaged copy: the hold_rising arc of a flip-flop's D removed. | caught |
| `tests/test_libcheck.py::test_negative_leakage_is_caught` | Damaged copy: cell_leakage_power made negative. | caught |
| `tests/test_libcheck.py::test_output_edge_without_arc_is_caught` | Damaged copy: the PRE_B -> Y pre-charge arc of the TDPL inverter removed: Y's rising edge has no arc. | caught |
| `tests/test_libcheck.py::test_output_without_arc_is_caught` | Damaged copy: an output pin's timing groups renamed away (no arc left). | caught |
| `tests/test_liberty.py::test_min_period_and_sta_checks_catch_damaged_copies[cedar_presc23]` |  | caught |
| `tests/test_liberty.py::test_min_period_and_sta_checks_catch_damaged_copies[cedar_sabl_div2]` |  | caught |
| `tests/test_liberty.py::test_min_period_and_sta_checks_catch_damaged_copies[cedar_tspc_div16]` |  | caught |
| `tests/test_liberty.py::test_min_period_and_sta_checks_catch_damaged_copies[cedar_tspc_div2]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_presc23-ss]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_presc23-tt]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_sabl_div2-ss]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_sabl_div2-tt]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_dff-ss]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_dff-tt]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_div16-ss]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_div16-tt]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_div2-ss]` |  | caught |
| `tests/test_liberty.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tspc_div2-tt]` |  | caught |
| `tests/test_liberty.py::test_regeneration_check_catches_a_damaged_copy` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_clkgen3-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_clkgen3-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_dff-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_dff-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_div2-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_div2-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_inv-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_crtdpl_inv-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_dff-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_dff-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_div2-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_div2-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_inv-ss]` |  | caught |
| `tests/test_liberty_dualrail.py::test_one_arc_resimulated_within_10pct_and_damage_caught[cedar_tdpl_inv-tt]` |  | caught |
| `tests/test_liberty_dualrail.py::test_sta_check_catches_arc_on_missing_pin` |  | caught |
| `tests/test_liberty_leak.py::test_row_check_catches_a_missing_and_an_extra_name` | Damaged copies of the unmet row: one name dropped, one foreign name added -> the row check fails, naming it. | caught |
| `tests/test_liberty_xref.py::test_case_swapped_edge_is_rejected[cedar_sabl_div2_ss_edges_swapped.lib]` | tests/cases/c-liberty-swapped-edge: each swapped file fails against the bench of its cell and corner | caught |
| `tests/test_liberty_xref.py::test_case_swapped_edge_is_rejected[cedar_tspc_div2_tt_edges_swapped.lib]` | tests/cases/c-liberty-swapped-edge: each swapped file fails against the bench of its cell and corner | caught |
| `tests/test_liberty_xref_constraint.py::test_a_file_without_phase_constraints_is_judged_at_the_far_edge` | cedar_crtdpl_dff tt states none: a drawn far run that passes is no problem; one that fails, or none | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_crtdpl_dff_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_crtdpl_dff_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_crtdpl_inv_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_crtdpl_inv_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_presc23_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_presc23_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tdpl_dff_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tdpl_dff_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tdpl_inv_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tdpl_inv_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tspc_dff_ss]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_copies_fail[cedar_tspc_dff_tt]` | Each damage of each table that moves an entry of its diagonal by more than PASS + FAIL is caught | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_crtdpl_dff_ss]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_crtdpl_dff_tt]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_crtdpl_div2_ss]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_crtdpl_div2_tt]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_tdpl_dff_ss]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_tdpl_dff_tt]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_tdpl_div2_ss]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_damaged_phase_entries_fail[cedar_tdpl_div2_tt]` | Each damage of each written phase-pin entry is caught, on that pin only (a value damage by a decided | caught |
| `tests/test_liberty_xref_constraint.py::test_moved_wave_holds_a_short_phase_and_refuses_a_neighbour` | A low phase of 0.2 ns (shorter than two spans) stretched 5 ns stays at its level; an edge moved to | caught |
| `tests/test_liberty_xref_constraint.py::test_moved_wave_moves_one_edge_and_keeps_the_others[-0.2]` |  | caught |
| `tests/test_liberty_xref_constraint.py::test_moved_wave_moves_one_edge_and_keeps_the_others[-3.0]` |  | caught |
| `tests/test_liberty_xref_constraint.py::test_moved_wave_moves_one_edge_and_keeps_the_others[0.3]` |  | caught |
| `tests/test_liberty_xref_constraint.py::test_moved_wave_moves_one_edge_and_keeps_the_others[4.0]` |  | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_clkgen3_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_clkgen3_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_dff_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_dff_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_div2_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_div2_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_inv_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_crtdpl_inv_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_presc23_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_presc23_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_sabl_div2_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_sabl_div2_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_dff_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_dff_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_div2_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_div2_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_inv_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tdpl_inv_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_dff_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_dff_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_div16_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_div16_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_div2_ss]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_leak.py::test_damaged_copies_fail[cedar_tspc_div2_tt]` | Each compared state x2 and x0.5 fails for that state; cell_leakage_power x2 and x0.5 fails where every | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_clkgen3_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_clkgen3_tt]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_presc23_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_presc23_tt]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_sabl_div2_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_sabl_div2_tt]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_dff_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_dff_tt]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_div16_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_div16_tt]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_div2_ss]` |  | caught |
| `tests/test_liberty_xref_limits.py::test_damaged_copies_fail[cedar_tspc_div2_tt]` |  | caught |
| `tests/test_liberty_xref_power.py::test_a_damage_of_each_kind_is_caught_in_the_slices` | In the single-clock divide-by-two slices each table x2, x0.5 and each pin's exchange is caught (no | caught |
| `tests/test_liberty_xref_power.py::test_a_reference_without_windows_is_an_error` |  | caught |
| `tests/test_liberty_xref_power.py::test_case_swapped_edge_fails_on_internal_power[cedar_sabl_div2_ss_edges_swapped.lib]` |  | caught |
| `tests/test_liberty_xref_power.py::test_case_swapped_edge_fails_on_internal_power[cedar_tspc_div2_tt_edges_swapped.lib]` |  | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_clkgen3_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_clkgen3_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_dff_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_dff_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_div2_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_div2_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_inv_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_crtdpl_inv_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_presc23_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_presc23_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_sabl_div2_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_sabl_div2_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_dff_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_dff_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_div2_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_div2_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_inv_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tdpl_inv_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_dff_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_dff_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_div16_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_div16_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_div2_ss]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_damaged_copies_fail[cedar_tspc_div2_tt]` | Each damage that moves a window the committed file keeps inside its bound by more than twice that | caught |
| `tests/test_liberty_xref_power.py::test_some_exchange_is_caught` |  | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_clkgen3-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_clkgen3-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_dff-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_dff-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_div2-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_div2-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_inv-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_crtdpl_inv-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_presc23-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_presc23-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_sabl_div2-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_sabl_div2-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_dff-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_dff-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_div2-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_div2-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_inv-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tdpl_inv-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_dff-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_dff-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_div16-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_div16-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_div2-ss]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_libpower.py::test_clock_pin_power_removed_is_caught_for_that_cell_alone[cedar_tspc_div2-tt]` | Planted: the cell's clock pins' internal_power groups deleted (each MC state's too): its energy falls | caught |
| `tests/test_librecord.py::test_a_bench_input_changed_is_caught` | Planted in a copy of the record: the committed Liberty file a bench read is not today's; named alone. | caught |
| `tests/test_librecord.py::test_a_digest_that_is_not_one_is_caught[None]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_librecord.py::test_a_digest_that_is_not_one_is_caught[]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_librecord.py::test_a_digest_that_is_not_one_is_caught[abc]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_librecord.py::test_a_digest_that_is_not_one_is_caught[gggggggggggggggggggggggggggggggggggggggggggggggggggggggggggggggg]` | Planted in a copy of the record: an input's digest empty, short, not hex or null; named. | caught |
| `tests/test_librecord.py::test_a_liberty_file_other_than_the_recorded_one_is_caught` | Planted in a copy of the record: the regenerated file's sha256 is not the committed file's; named. | caught |
| `tests/test_librecord.py::test_a_missing_and_an_extra_run_are_caught` | Planted in a copy of the record: a run missing, and a run views.mk does not list; each named. | caught |
| `tests/test_librecord.py::test_a_run_without_a_field_is_caught[command]` | Planted in a copy of the record: a run without its inputs, tools, output or command; named. | caught |
| `tests/test_librecord.py::test_a_run_without_a_field_is_caught[inputs]` | Planted in a copy of the record: a run without its inputs, tools, output or command; named. | caught |
| `tests/test_librecord.py::test_a_run_without_a_field_is_caught[output]` | Planted in a copy of the record: a run without its inputs, tools, output or command; named. | caught |
| `tests/test_librecord.py::test_a_run_without_a_field_is_caught[tools]` | Planted in a copy of the record: a run without its inputs, tools, output or command; named. | caught |
| `tests/test_librecord.py::test_a_template_changed_is_caught` | Planted in a copy of the record: the digest of a tests/cases bench template changed; named alone. | caught |
| `tests/test_librecord.py::test_another_command_is_caught` | Planted in a copy of the record: a run's command other than today's; named. | caught |
| `tests/test_librecord.py::test_another_tool_version_is_caught[klayout]` | Planted in a copy of the record: another ngspice, Python or KLayout version; named. | caught |
| `tests/test_librecord.py::test_another_tool_version_is_caught[ngspice]` | Planted in a copy of the record: another ngspice, Python or KLayout version; named. | caught |
| `tests/test_librecord.py::test_another_tool_version_is_caught[python]` | Planted in a copy of the record: another ngspice, Python or KLayout version; named. | caught |
| `tests/test_librecord.py::test_fresh_output_other_than_the_record_is_caught` | Planted in a copy of the record: one figure of a re-simulated bench output moved by 0.1 %; named | caught |
| `tests/test_librecord.py::test_missing_input_is_caught` | Planted in a copy of the record: an input that no longer exists; named as missing. | caught |
| `tests/test_librecord.py::test_missing_or_garbled_record_is_caught` | Planted: the record missing, cut, empty, not an object, of another stem or without its date; a | caught |
| `tests/test_librecord.py::test_no_extracted_netlist_is_caught` | Planted in a copy of the record: a run whose inputs hold no extracted netlist; named. | caught |
| `tests/test_librecord.py::test_one_changed_input_is_caught[$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib]` | Planted in a copy of the record: one input's digest of the regeneration changed (a module, the | caught |
| `tests/test_librecord.py::test_one_changed_input_is_caught[build/cedar_tspc_div2/cedar_tspc_div2.gds]` | Planted in a copy of the record: one input's digest of the regeneration changed (a module, the | caught |
| `tests/test_librecord.py::test_one_changed_input_is_caught[build/cedar_tspc_div2/pex/cedar_tspc_div2.pex.spice]` | Planted in a copy of the record: one input's digest of the regeneration changed (a module, the | caught |
| `tests/test_librecord.py::test_one_changed_input_is_caught[cedar/views/liberty.py]` | Planted in a copy of the record: one input's digest of the regeneration changed (a module, the | caught |
| `tests/test_librecord.py::test_one_changed_input_is_caught[docs/spec.md]` | Planted in a copy of the record: one input's digest of the regeneration changed (a module, the | caught |
| `tests/test_lvs_crash.py::test_lvs_on_an_unreadable_layout_is_an_error_not_caught[empty]` | Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy | caught |
| `tests/test_lvs_crash.py::test_lvs_on_an_unreadable_layout_is_an_error_not_caught[garbled]` | Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy | caught |
| `tests/test_lvs_crash.py::test_lvs_on_an_unreadable_layout_is_an_error_not_caught[truncated_1200]` | Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy | caught |
| `tests/test_lvs_crash.py::test_lvs_on_an_unreadable_layout_is_an_error_not_caught[truncated_half]` | Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy | caught |
| `tests/test_lvs_crash.py::test_lvs_on_an_unreadable_layout_is_an_error_not_caught[without_last_record]` | Damaged copy the deck cannot read: LVS must say it did not compare, and the damaged-copy | caught |
| `tests/test_lvs_crash.py::test_lvs_verdict_needs_one_completed_comparison[match log without .lvsdb-error]` |  | caught |
| `tests/test_lvs_portswap.py::test_case_ports_swapped_fails_lvs[cedar_sabl_div2]` | Damaged copy (the case): the schematic netlist with CLK and Q swapped in its .subckt line only. | caught |
| `tests/test_lvs_portswap.py::test_case_ports_swapped_fails_lvs[cedar_tspc_div2]` | Damaged copy (the case): the schematic netlist with CLK and Q swapped in its .subckt line only. | caught |
| `tests/test_lvs_portswap.py::test_child_ports_swapped_fails_lvs` | Damaged copy: in cedar_presc23's schematic netlist, the first two ports of its child cedar_tspc_dff's .subckt line swapped. | caught |
| `tests/test_lvs_portswap.py::test_netlist_without_the_top_subckt_is_an_error` |  | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_clkgen3]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_crtdpl_dff]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_crtdpl_div2]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_crtdpl_inv]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_presc23]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_presc23_ctl]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_sabl_div2]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tdpl_dff]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tdpl_div2]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tdpl_inv]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tspc_dff]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tspc_div16]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_port_order_catches_every_swapped_pair[cedar_tspc_div2]` | Damaged copies without the deck: each pair of the cell's ports swapped in the .subckt line of its schematic netlist (and of each child cell's subcircuit in it). | caught |
| `tests/test_lvs_portswap.py::test_symbol_order_is_xschems[moved]` | The reference is the order xschem itself writes: a symbol with its pins moved or numbered | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_clkgen3]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_crtdpl_dff]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_crtdpl_div2]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_crtdpl_inv]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_presc23]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_sabl_div2]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tdpl_dff]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tdpl_div2]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tdpl_inv]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tspc_dff]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tspc_div16]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_netlist_with_two_ports_swapped_is_caught[cedar_tspc_div2]` | Damaged copy: in one netlist (.cdl or .spice), two ports of the cell's .subckt line swapped, for every pair. | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_clkgen3-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_clkgen3-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_dff-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_dff-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_div2-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_div2-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_inv-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_crtdpl_inv-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_presc23-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_presc23-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_sabl_div2-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_sabl_div2-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_dff-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_dff-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_div2-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_div2-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_inv-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tdpl_inv-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_dff-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_dff-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_div16-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_div16-renamed]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_div2-direction]` |  | caught |
| `tests/test_pins.py::test_one_view_damaged_is_caught_for_that_view_alone[cedar_tspc_div2-renamed]` |  | caught |
| `tests/test_placement.py::test_damaged_m2_out_one_step_caught` | Damaged copy: data-out Metal2 stub one grid step longer (one step inside the edge gap) -> the kit DRC gives M2.b where copies of it abut, in R0 | MY (the two stubs face) and in R0 | R0 (the next copy's data-in stub). | caught |
| `tests/test_placement.py::test_damaged_m2_out_stub_caught` | Damaged copy: data-out Metal2 stub extended to the right cell edge -> joined net Q-Q when | caught |
| `tests/test_placement.py::test_damaged_m3_spine_caught` | Damaged copy: Metal3 clock spine extended to y = 0..ROW_H -> joined net CLK-CLK with the | caught |
| `tests/test_policy.py::test_a_marker_is_caught` | Damaged copy: a test module with a skip marker in a folder of its own is found. | caught |
| `tests/test_reports.py::test_figure_moved_by_5pct_is_caught[cedar_tspc_div16.md]` | Damaged copy: one committed figure moved by 5 % -> the comparison reports it. | caught |
| `tests/test_reports.py::test_figure_moved_by_5pct_is_caught[comparison.md]` | Damaged copy: one committed figure moved by 5 % -> the comparison reports it. | caught |
| `tests/test_reports.py::test_figure_moved_by_5pct_is_caught[study.md]` | Damaged copy: one committed figure moved by 5 % -> the comparison reports it. | caught |
| `tests/test_sabl.py::test_charge_bench_catches_missing_branch` |  | caught |
| `tests/test_sabl.py::test_charge_bench_catches_missing_middle_transistor[bal]` | Without MM the node of the branch that did not evaluate floats, so the cycle charge keeps | caught |
| `tests/test_sabl.py::test_charge_bench_catches_missing_middle_transistor[unbal]` | Without MM the node of the branch that did not evaluate floats, so the cycle charge keeps | caught |
| `tests/test_sabl.py::test_lvs_catches_removed_device[MDB_gate]` |  | caught |
| `tests/test_sabl.py::test_lvs_catches_removed_device[MM_gate]` |  | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_clkgen3]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_crtdpl_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_crtdpl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_crtdpl_inv]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_presc23]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_presc23_ctl]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_sabl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tdpl_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tdpl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tdpl_inv]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tspc_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tspc_div16]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_space_past-cedar_tspc_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_clkgen3]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_crtdpl_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_crtdpl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_crtdpl_inv]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_presc23]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_presc23_ctl]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_sabl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tdpl_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tdpl_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tdpl_inv]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tspc_dff]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tspc_div16]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_drc_catches_m1_one_step_past[m1_width_past-cedar_tspc_div2]` | Damaged copy: a free Metal1 box one grid step under the kit's M1.b space or M1.a width (the other figure at its limit) must fail DRC on that rule alone, at the box. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_down-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[l_up-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[no_cont-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[ports-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_down-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[w_up-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_clkgen3]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_crtdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_crtdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_crtdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_presc23]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_presc23_ctl]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_sabl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tdpl_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tdpl_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tdpl_inv]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tspc_dff]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tspc_div16]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_lvs_catches_damage[x_cut-cedar_tspc_div2]` | Damaged copies for LVS: a node's only contact removed, the Metal1 of a node cut, the first schematic transistor's W or L one database unit more or less, the first two ports of the schematic's .subckt line swapped. | caught |
| `tests/test_signoff.py::test_pex_names_without_a_schematic_name_do_not_depend_on_kpex_numbering` | cedar.flow.pex numbers nets and devices that kpex could not pair with the schematic by what they | caught |
| `tests/test_unmet.py::test_check_catches_a_dropped_row` |  | caught |
| `tests/test_views.py::test_damaged_kit_copy_is_caught` |  | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_clkgen3-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_clkgen3-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_dff-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_dff-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_div2-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_div2-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_inv-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_crtdpl_inv-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_presc23-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_presc23-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_presc23_ctl-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_presc23_ctl-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_sabl_div2-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_sabl_div2-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_dff-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_dff-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_div2-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_div2-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_inv-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tdpl_inv-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_dff-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_dff-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_div16-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_div16-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_div2-dbu]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_pin_moved_is_caught[cedar_tspc_div2-site]` | A signal pin's first LEF rectangle shifted in x by one database unit (the least step; the check has no tolerance) or one site must be reported. | caught |
| `tests/test_views.py::test_damaged_lef_size_is_caught[-0.001]` | The LEF's SIZE width one database unit larger or smaller, or one site larger, must be reported (the intact LEF passes: test_lef_matches_layout). | caught |
| `tests/test_views.py::test_damaged_lef_size_is_caught[0.001]` | The LEF's SIZE width one database unit larger or smaller, or one site larger, must be reported (the intact LEF passes: test_lef_matches_layout). | caught |
| `tests/test_views.py::test_damaged_lef_size_is_caught[0.48]` | The LEF's SIZE width one database unit larger or smaller, or one site larger, must be reported (the intact LEF passes: test_lef_matches_layout). | caught |
| `tests/test_views.py::test_lef_with_a_spine_back_at_full_height_is_caught` | Damaged copy: the EVAL Metal3 spine of cedar_tdpl_dff restored to the full cell height (as its LEF | caught |
| `tests/test_views.py::test_openroad_reads_library_lef_without_warning` |  | caught |
| `tests/test_views.py::test_openroad_warning_check_bites` | The no-warning check above can fail: a LEF with an unknown layer gives openroad's undefined-layer warning. | caught |
| `tests/test_views.py::test_verilog_generator_refuses_without_liberty` | No Liberty -> a loud error naming the file, never invented delays. | caught |

474 of 474 damaged copies caught.
