# Gates and the tests that make them fail

A gate is any step whose verdict or figure decides whether a block counts: the spec checker and
its records, the sign-off readers (DRC, LVS, extraction, resistor rating), the readers of
ngspice's output, the reducers that turn waveforms into the figures a table judges, the
cross-checks and the freshness of what is published.  Each gate fails on an input that is
missing, cut short or garbled, with one line that names the input and what is wrong: a missing
figure counts as a failure, never as zero or as absent, and an undecided measurement is reported
as not measured and judged as a failure.  Each gate with a limit also has a case just past it
that must fail and one just inside that must pass.

The table names, for each gate, the tests that remove or garble its input and the tests that
plant a just-past case; every name is `file::test` under tests/ (a bracket names cases of a
parametrised test).  tests/test_gates_doc.py holds this page against the test files: each named
test exists, and each row names at least one test of the first kind.  All of them run in
`make test`.

## The checker and its records

| gate | removes or garbles its input | plants a just-past case |
|---|---|---|
| spec table loader (`ixla.check.spec.load`) | `test_gates_check.py::test_garbled_spec_is_one_line`, `test_unmet.py::test_spec_it_does_not_understand_is_refused`, `test_unmet.py::test_yaml_syntax_error_names_its_line`, `test_fuzz.py::test_spec_mutations` | no limit of its own |
| PVT worst record (`spec/worst/lna.yaml`, `pvt.worst`) | `test_gates_check.py::test_worst_record_removed_or_garbled_fails_loading`, `test_gates_check.py::test_worst_record_garbled_is_one_line_from_the_checker`, `test_check.py::test_pvt_worst_record_joins_and_is_checked` | a corner outside the matrix, in the same tests |
| checker (`ixla.check.table.evaluate`, `load_results`) | `test_gates_check.py::test_figure_that_is_not_a_number_fails`, `test_gates_check.py::test_missing_corner_or_view_fails_every_check_there`, `test_gates_check.py::test_garbled_results_file_is_one_line`, `test_gates_check.py::test_nan_in_a_results_file_fails_its_check`, `test_data_validation.py::test_truncated_results_name_the_file` | `test_gate_edges.py::test_row_edge` (every row, view and corner: min, max, strict), `test_gate_edges.py::test_check_command_at_the_edge`, `test_gates_check.py::test_one_corner_past_its_limit_fails_alone` |
| worst of a row over its corners (datasheet, `crosscheck.worst_corner`) | `test_gates_check.py::test_crosscheck_worst_corner_not_measured_is_the_worst` (a corner without the figure is the worst), `test_gates_check.py::test_crosscheck_worst_corner_in_both_orders` | `test_gates_check.py::test_datasheet_worst_follows_the_figure_in_both_orders`, `test_gates_check.py::test_crosscheck_worst_corner_in_both_orders` |
| the unmet list, its keys (strict both ways) | `test_gates_check.py::test_garbled_unmet_entry_fails_loading`, `test_gates_check.py::test_garbled_unmet_list_fails_loading`, `test_gates_check.py::test_truncated_unmet_list_fails_loading_and_the_check`, `test_unmet.py::test_unmet_entry_needs_every_key` | `test_unmet.py::test_check_marks_listed_and_unlisted_fails` |
| the unmet list, its values (within `VALUE_REL` of the run's figure) | `test_gates_check.py::test_listed_value_of_a_missing_figure`, `test_gates_check.py::test_entries_the_run_did_not_compute_are_named_not_compared` | `test_gates_check.py::test_listed_value_just_inside_and_just_past`, `test_gates_check.py::test_check_fails_on_a_stale_listed_value` |
| datasheet freshness, text and plots (`ixla.check.datasheet.stale`) | `test_gates_check.py::test_stale_on_a_removed_or_garbled_datasheet_or_plot`, `test_datasheet_fresh.py::test_stale_on_each_side` | `test_gates_check.py::test_check_fails_on_a_plot_that_differs`, `test_datasheet_fresh.py::test_check_fails_on_a_stale_datasheet` |
| the ADC datasheet against CI's own results (typ, ff_hot) | `test_gates_adc.py::test_datasheet_with_one_figure_changed_is_stale`, `test_gates_adc.py::test_datasheet_garbled_is_stale` | `test_gates_adc.py::test_datasheet_held_against_results_that_print_as_it`, `test_datasheet_sections.py::test_adc_datasheet_at_the_ci_corners` |
| the ADC datasheet against its tracked inputs | `test_gates_adc.py::test_datasheet_edited_against_its_inputs`, `test_gates_adc.py::test_datasheet_against_an_unmet_list_it_does_not_show` | `test_gates_adc.py::test_datasheet_is_its_tracked_inputs`, `test_gates_adc.py::test_datasheet_pinout_is_the_netlists` |
| docs/adc_comparator.md against its generator and the comparator record | `test_gates_adc.py::test_comparator_doc_edited_is_named` (the hand-edited header among them) | `test_gates_adc.py::test_comparator_doc_is_its_generators` |
| cross-check pairs (`ixla.check.crosscheck.Pair`) | `test_gates_check.py::test_pair_with_a_missing_figure_never_agrees`, `test_gates_check.py::test_pair_with_an_unusable_tolerance_is_refused`, `test_gates_check.py::test_a_missing_pair_fails` | `test_gates_check.py::test_pair_tolerance_just_inside_and_just_past`, `test_crosschecks_table.py::test_pair_tolerance_kinds` |
| the cross-check table (`spec/crosschecks.yaml`) | `test_gates_check.py::test_garbled_crosscheck_table_is_one_line`, `test_gates_check.py::test_truncated_crosscheck_table_is_one_line`, `test_gates_check.py::test_crosscheck_table_missing_or_not_text` | no limit of its own |

## Sign-off readers

| gate | removes or garbles its input | plants a just-past case |
|---|---|---|
| DRC result database (`ixla.signoff.drc.parse_lyrdb`, `read_results`, `run_drc`) | `test_gates_signoff.py::test_drc_garbled_database_fails_in_one_line` (no items or categories section, unreadable, cut short, an item without a declared category), `test_gates_signoff.py::test_drc_missing_database_or_run_folder_fails`, `test_gates_signoff.py::test_run_drc_without_a_whole_result_fails` (the kit runner's logged deck failure or unmerged database) | `test_gates_signoff.py::test_run_drc_clean_one_and_just_past` (no item passes, one fails), `test_gates_signoff.py::test_drc_dirty_kit_database_counts_each_rule`, `test_gates_signoff.py::test_drc_nested_report_names_and_totals_agree_with_klayout`; a real rule just past: `test_faults_array.py::test_spacing_cut_fails_drc_on_m2b_alone` |
| the LNA's layout summary, DRC part (several result files summed) | `test_gates_signoff.py::test_layout_summary_without_a_drc_result_fails` | `test_gates_signoff.py::test_layout_summary_sums_the_drc_files` |
| LVS log and interface (`ixla.signoff.lvs.parse_log`, `read_run`, `read_interface`) | `test_gates_signoff.py::test_lvs_cut_or_garbled_log_fails_in_one_line`, `test_gates_signoff.py::test_lvs_garbled_interface_verdict_fails_in_one_line`, `test_gates_signoff.py::test_lvs_missing_log_or_verdict_fails`, `test_gates_signoff.py::test_lvs_match_with_an_interface_mismatch_fails`, `test_lvs_interface.py::test_read_run_needs_the_log_and_the_verdict`, `test_lvs_interface.py::test_a_missing_input_is_an_error` | `test_gates_signoff.py::test_lvs_errors_just_past_zero_fails`, `test_gates_signoff.py::test_lvs_run_folder_reads_the_kit_logs`, `test_lvs_interface.py::test_any_two_swapped_fail_naming_the_positions`, `test_faults_array.py::test_size_step_fails_lvs_on_that_alone` |
| extracted netlist (`ixla.signoff.pex.read`, `stitch`) | `test_gates_signoff.py::test_pex_cut_or_garbled_netlist_fails_in_one_line`, `test_gates_signoff.py::test_pex_missing_netlist_fails`, `test_gates_signoff.py::test_pex_stitch_refuses_a_cut_or_garbled_kpex_netlist`, `test_pex.py::test_stitch_rejects_missing_port` | no limit of its own (its element counts are held against the netlist's own count line) |
| RC reduction (`ixla.signoff.reduce.parse`) | `test_gates_signoff.py::test_reduce_cut_or_garbled_netlist_fails_in_one_line`, `test_gates_signoff.py::test_reduce_missing_netlist_fails`, `test_reduce.py::test_bad_input_one_line_error`, `test_reduce.py::test_negative_resistor_rejected` | `test_reduce.py::test_slow_node_is_kept` (a node far past the time-constant tolerance is kept); no case just past that tolerance yet |
| resistor rating (`ixla.signoff.res_rating`) | `test_gates_signoff.py::test_res_rating_garbled_or_missing_figure_fails_in_one_line`, `test_gates_signoff.py::test_res_rating_every_netlist_resistor_needs_its_figures` | `test_gates_signoff.py::test_res_rating_just_inside_and_just_past_each_rating` (one of four resistors at 100.1 % while the rest sit at 99.9 %), `test_gates_signoff.py::test_res_spec_rows_just_inside_and_just_past`, `test_gates_signoff.py::test_res_rating_worst_is_the_greatest_in_either_order` |

## ngspice output and the LNA's figures

No bench prints `.meas` results: every figure is reduced in Python from wrdata files, `print`
listings and operating-point listings, each read by one of the readers below (the LNA's
Verilog-A reference bench reads its operating point through `read_op` too).

| gate | removes or garbles its input | plants a just-past case |
|---|---|---|
| wrdata files (`ixla.sim.ngspice.read_wrdata`, `Sim.data`) | `test_gates_sim.py::test_wrdata_garbled` (empty, header only, last line cut, a row one value short, not a number, NaN, inf, a garbled complex header, a vector fewer than the deck names), `test_gates_sim.py::test_wrdata_missing_file_and_vector`, `test_reliability.py::test_ngspice_exit_0_without_promised_file_fails` | `test_gates_sim.py::test_wrdata_deck_names_more_vectors` (one vector more than the file), the last row one value short and the last line's end alone missing in `test_gates_sim.py::test_wrdata_garbled` |
| ngspice's log (`_fatal`) | `test_ngspice_log.py::test_failed_operating_point_is_fatal_and_quoted`, `test_ngspice_log.py::test_dynamic_gmin_failure_alone_is_fatal` | `test_ngspice_log.py::test_recovered_gmin_stepping_is_not_fatal` |
| .op listings (`read_op`, `benches.op_node`, `reduce_op`) | `test_gates_sim.py::test_op_listing_garbled` (a looked-up node gone, not a number, no equals sign, NaN, the last line's end missing), `test_gates_sim.py::test_op_outputs_missing` | one line of 38 deleted in `test_gates_sim.py::test_op_listing_garbled`; `test_gates_sim.py::test_reduce_op_highest_vce_and_vds` (either device highest) |
| printed values (`read_scalar`: the supply current) | `test_gates_sim.py::test_printed_supply_current_garbled`, `test_gates_sim.py::test_op_outputs_missing` | the last three characters cut, in the same test |
| print listings (`ixla.sim.ngspice.read_print`; the LNA's Monte Carlo listing through `benches._read_print` and `crosscheck_large.read_print`) | `test_gates_sim.py::test_read_print_garbled` (a page restarting at 0, a shorter second table, a repeated scale with other values, a cut last line, a header only), `test_gates_sim.py::test_read_print_joins_pages_and_split_tables`, `test_gates_sim.py::test_mc_listing_garbled` (no header, columns swapped in the deck, a row short or gone, not a number, NaN) | the last of 20 runs gone, in the same test |
| transients of P1dB and IIP3 (`benches._window`) | `test_gates_sim.py::test_transient_cut_short_or_garbled` (stop time not reached, no v(out), time not rising, file missing) | a run ending one time step before its stop, a window of 7 points where 8 are needed, in the same test |
| S-parameter band and stability (`reduce_sp`) | `test_gates_sim.py::test_reduce_sp_band_without_points` | `test_gates_sim.py::test_reduce_sp_worst_over_the_band` (each figure's worst point in both orders) |
| NF referred to T0, the Monte Carlo NF offset | `test_gates_sim.py::test_characterize_mc_needs_the_noise_figures` | `test_gates_sim.py::test_nf_from_noise_referred_to_t0`, `test_gates_sim.py::test_characterize_worst_of_noise_and_monte_carlo` |
| IIP3 and P1dB (`iip3`, `p1db`) | `test_gates_sim.py::test_transient_cut_short_or_garbled` | `test_gates_sim.py::test_iip3_takes_the_weaker_tone_and_the_stronger_product` (four orders of tones and products, 0.01 dB), `test_gates_sim.py::test_p1db_interpolates_the_first_1db_crossing` |
| the LNA's spec printout and pre/post-layout report (`benches.check`) | `test_gates_sim.py::test_check_printout_names_a_figure_not_measured` | `test_gates_signoff.py::test_res_spec_rows_just_inside_and_just_past` |
| the PVT matrix's figures and worst record (`pvt_figures`, `worst_of`, `record_worst`) | `test_gates_sim.py::test_worst_of_missing_figure_is_worst` (absent, NaN, inf, None, text: that corner is the worst and is named), `test_gates_sim.py::test_record_worst_refuses_a_missing_figure` | `test_gates_sim.py::test_worst_of_least_margin`, `test_gates_sim.py::test_pvt_figures_worst_over_the_band` (both orders) |

## The flash ADC and its comparator

| gate | removes or garbles its input | plants a just-past case |
|---|---|---|
| the static search's undecided transitions (`adc_benches.static_reduce`, `static_figures`, `characterize`) | `test_gates_adc.py::test_committed_ff_hot_run_has_undecided_transitions`, `test_gates_adc.py::test_one_transition_at_each_edge`, `test_gates_adc.py::test_an_end_point_undecided_leaves_no_code_measured`, `test_gates_adc.py::test_raw_search_edge` | `test_gates_adc.py::test_one_transition_at_each_edge` (the grid's second and second-last points are decided), `test_gates_adc.py::test_committed_typ_run_is_decided`, `test_gates_adc.py::test_all_decided_gives_numbers` |
| static.txt and power.dat | `test_gates_adc.py::test_garbled_static_txt_is_one_line`, `test_gates_adc.py::test_missing_or_garbled_power_dat_is_one_line`, `test_gates_adc.py::test_search_of_other_bisection_count_is_refused` | one digit off the bisection grid in `test_gates_adc.py::test_garbled_static_txt_is_one_line` |
| ngspice prints of the converter (`_print_table` over `read_print`, sine.txt) | `test_gates_adc.py::test_print_table_joins_a_split_print`, `test_gates_adc.py::test_sine_decisions_cut_or_garbled_are_one_line` | no limit of its own |
| the converter's worst over codes, samples and corners | `test_gates_adc.py::test_converter_row_not_measured_and_missing` | `test_gates_adc.py::test_linearity_worst_code_in_both_orders`, `test_gates_adc.py::test_yield_model_per_sample_maxima_in_both_orders`, `test_gates_adc.py::test_sfdr_is_against_the_largest_spur_in_both_orders`, `test_gates_adc.py::test_largest_trim_code_in_both_orders`, `test_gates_adc.py::test_p_meta_takes_the_slower_tau_in_both_orders`, `test_gates_adc.py::test_latency_with_the_fewest_wrong_codes` |
| the static cross-checks' inputs | `test_gates_adc.py::test_static_pairs_fail_a_figure_not_measured`, `test_gates_adc.py::test_ramp_histogram_stops_on_an_undecided_level`, `test_crosscheck_adc_static.py::test_pairs_fail_where_a_side_is_missing` | see "Cross-checks" (docs/crosschecks.md) |
| comparator: functional run (`comp_benches.functional_reduce`) | `test_gates_comp.py::test_functional_reduce_garbled_inputs_fail_in_one_line`, `test_gates_comp.py::test_functional_reduce_undecided_is_not_measured` | `test_gates_comp.py::test_functional_reduce_latch_and_output_times_are_positive_and_known` |
| comparator: decision run (`decision_reduce`, `_regen_tau`, `fit_thresholds`) | `test_gates_comp.py::test_functional_reduce_garbled_inputs_fail_in_one_line`, `test_gates_comp.py::test_decision_reduce_without_tau_is_not_measured`, `test_gates_comp.py::test_regen_tau_not_measured` | `test_gates_comp.py::test_decision_reduce_on_committed_typ_deck_gives_the_record`, `test_gates_comp.py::test_decision_reduce_known_answer`, `test_gates_comp.py::test_regen_tau_known_growth`, `test_gates_comp.py::test_decision_reduce_extrapolation_above_undecided_distance` |
| comparator: kickback (`kick_reduce`) | `test_gates_comp.py::test_kick_reduce_garbled_inputs` | `test_gates_comp.py::test_kick_reduce_known_answer` (the larger charge of either sign, on each reference) |
| comparator: power, input capacitance, noise, gamma, trim, offset | `test_gates_comp.py::test_power_reduce_garbled_inputs`, `test_gates_comp.py::test_cin_reduce_garbled_inputs`, `test_gates_comp.py::test_noise_reduce_not_measured_or_garbled`, `test_gates_comp.py::test_gamma_reduce_garbled`, `test_gates_comp.py::test_trim_reduce_garbled`, `test_gates_comp.py::test_offset_reduce_garbled` | `test_gates_comp.py::test_power_reduce_known_answer`, `test_gates_comp.py::test_cin_reduce_known_answer`, `test_gates_comp.py::test_noise_reduce_known_answer`, `test_gates_comp.py::test_gamma_reduce_known_and_committed` |
| comparator long form's summary (`summary`, `summary_md`) | `test_gates_comp.py::test_summary_missing_figure_at_one_corner_fails`, `test_gates_comp.py::test_summary_missing_block_and_inf`, `test_gates_comp.py::test_summary_monte_carlo_missing_fails`, `test_gates_comp.py::test_summary_cin_measured_at_typical_only`, `test_gates_comp.py::test_has` | the worst-of cases in the same tests, with the corners' names and their order swapped |
| metastability count (`crosscheck_meta.count_reduce`) | `test_gates_comp.py::test_count_garbled_inputs`, `test_gates_comp.py::test_count_undecided_is_not_measured` | `test_gates_comp.py::test_count_window_touching_the_grid_is_refused` (first and last point of the grid), `test_gates_comp.py::test_count_window_just_inside_passes` |

## Changes to the figure code that no test noticed

A seeded draw of small changes to the reducers and checkers (a comparison flipped, min for max, a
sign, a factor of 2, an index) found the changes below, which reached a reported figure and
which no test caught.  Each now has a test that fails on the change and passes on the code as it
is; the change was applied by hand to a copy of the code, the test run and seen to fail, and the
code restored.

| change | what it did | caught by |
|---|---|---|
| survivor: functional_reduce t_latch sign | `t_latch = tc - tl`: every latch time negative (+343 ps to −343 ps at typ), p_meta far too good | `test_gates_comp.py::test_functional_reduce_latch_and_output_times_are_positive_and_known`, `test_gates_comp.py::test_decision_reduce_on_committed_typ_deck_gives_the_record` |
| survivor: _regen_tau comparison | one comparison flipped: τ NaN in the normal case (26.7 ps to NaN) | `test_gates_comp.py::test_regen_tau_known_growth`, `test_gates_comp.py::test_decision_reduce_known_answer`, `test_gates_comp.py::test_decision_reduce_on_committed_typ_deck_gives_the_record` |
| survivor: iip3 weaker IM3 product | IIP3 0.15 dB optimistic (−11.66 to −11.51 dBm at typ) | `test_gates_sim.py::test_iip3_takes_the_weaker_tone_and_the_stronger_product` |
| survivor: count_reduce window at the low end | the window-inside-the-grid guard no longer looks at the grid's first point | `test_gates_comp.py::test_count_window_touching_the_grid_is_refused`, `test_gates_comp.py::test_count_window_just_inside_passes` |
| survivor: kick_reduce largest charge of either sign | max(q) for max\|q\|: the wrong edge whenever the opposite sign is larger | `test_gates_comp.py::test_kick_reduce_known_answer` |
| survivor: rising_edges interpolation side | the crossing interpolated on the wrong side of the sample (under one time step) | `test_gates_adc.py::test_rising_edges_on_a_coarse_grid` |
| survivor: comparator long-form reducers untested | `decision_reduce`, `_regen_tau`, `kick_reduce`, `noise_reduce` ran in no short test, and the comparator record's digest does not cover the reducer code | every comparator reducer has a short test on a committed deck or a known waveform (the comparator rows above); `test_gates_comp.py::test_decision_reduce_on_committed_typ_deck_gives_the_record` reduces a committed cut of the typical corner's decision deck to the recorded τ, τ_in, dv_meta and p_meta within 1e-5, so a reducer change that moves a recorded figure fails before the long form is recorded again |
