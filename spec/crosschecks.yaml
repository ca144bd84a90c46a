# Every figure a datasheet reports, measured a second, independent way on the same netlist
# (issue 21).  `checks`: one entry per group of figures: the blocks (spec/<block>.yaml) whose rows
# it holds, the figures (the rows' measures, or a datasheet section's figures), the views, the
# primary and the second method, the tolerance and why, the corners, the test that runs it in
# `make test` (short form) and the tests that plant a reducer error it must catch.
# `sections`: every `## ` section of every committed datasheet and what holds its figures: `rows`
# (the specification table: each row is in `checks`), a list of check ids, or {none: why}.
# tests/test_crosschecks_table.py holds this file against spec/*.yaml, the datasheets and tests/;
# docs/crosschecks.md is rendered from it (make crosschecks-doc).
checks:
  area:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4, adc]
    figures: [area]
    views: [layout]
    primary: KLayout's bounding box of the top cell (lna signoff.layout_summary / bbox_um; adc converter_layout.write_layout; lna.area for the lna_n<N> table)
    second: the GDS file read back by gdstk, the top cell's extent over every layer (ixla.check.crosscheck.area_pairs); lna_n64 also - its LEF placed by OpenROAD (tests/test_views_in_tools.py::test_lef_placed_by_openroad)
    tolerance: 1 µm² abs (a 5 nm grid step per edge; ×2 of 0.02 mm² is 20000 µm²)
    corners: layout (lna_n64 as signed off, the three chips' cells, adc_b4 and adc_b6, lna_n8 of the table)
    test: tests/test_crosscheck_lna_large.py::test_area_second_gds_reader
    planted: [tests/test_crosscheck_lna_large.py::test_planted_area_factor_caught, tests/test_crosscheck_area.py::test_adc_area_planted_factor_two_is_caught]
  lna_sparams:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [s21_min_db, s11_max_db, s12_max_db, s22_max_db]
    views: [schematic, extracted]
    primary: ngspice .sp between 50 ohm ports through the stated ideal match (sp_lna), worst in band (benches.reduce_sp)
    second: two .ac runs with explicit 50 ohm terminations (benches/ac_lna_2port.cir), S11 = 2 V1/Vs - 1, S21 = 2 V2/Vs and reverse, same points, own worst-in-band reduction
    tolerance: 0.01 dB abs (same linear circuit and op; measured < 1e-7 dB)
    corners: typ + the row's worst corner of the primary (lna_n64 sch and pex; chips sch at typ/slow/fast)
    test: tests/test_crosscheck_lna_linear.py::test_lna_sch_linear_and_dc_cross_checks
    planted: [tests/test_crosscheck_lna_linear.py::test_planted_s21_doubled, tests/test_crosscheck_lna_linear.py::test_planted_s12_sign_flipped]
  lna_mu:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [mu_min]
    views: [schematic, extracted]
    primary: Edwards-Sinsky closed form (benches.mu_k) on the .sp S of the cell behind an ideal DC block, 0.05-20 GHz
    second: .ac S of the same cell and DC block (ac_lna_2port.cir), mu as the distance to the |Gamma_in| = 1 boundary (4096-point sweep + golden section)
    tolerance: 0.002 abs (measured < 1e-6)
    corners: typ + worst
    test: tests/test_crosscheck_lna_linear.py::test_lna_sch_linear_and_dc_cross_checks
  lna_nf:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [nf_max_db]
    views: [schematic, extracted]
    primary: .noise with a 50 ohm source, referred to T0 = 290 K (noise_lna, benches.nf_from_noise)
    second: the NF vector of the primary's own .sp noise analysis, referred from circuit T to T0, F(T0) = 1 + (F(T) - 1) T/T0
    tolerance: 0.005 dB abs (measured < 5e-5 dB; below the NF's spread over the band, >= 0.02 dB)
    corners: typ + worst
    test: tests/test_crosscheck_lna_linear.py::test_lna_sch_linear_and_dc_cross_checks
    planted: [tests/test_crosscheck_lna_linear.py::test_planted_nf_min_over_band]
  lna_dc:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [supply_current_a, vce_max_v, vcc_v]
    views: [schematic, extracted]
    primary: .op (op_lna) VCC current + IREF, VCE of every npn13G2 between its nets, the supply node (benches.op_figures)
    second: power-up transient from the all-zero state (benches/tran_lna_bias.cir), means over the settled tail (drift < 5e-4), IREF measured at the pin, devices read from the netlist
    tolerance: current 0.5 % rel (measured < 1.1e-4), VCE 5 mV abs (measured < 4e-5 V), VCC 1 mV abs
    corners: typ + worst
    test: tests/test_crosscheck_lna_linear.py::test_lna_sch_linear_and_dc_cross_checks
    planted: [tests/test_crosscheck_lna_linear.py::test_planted_vce_min_over_devices]
  lna_res:
    blocks: [lna]
    figures: [res_j_ratio_max, res_dt_max_k]
    views: [schematic, extracted]
    primary: r3_cmc operating-point ibody and dt_et of every kit resistor (ixla.signoff.res_rating)
    second: the transient's voltage across each kit resistor; R(T) and the thermal resistance evaluated by hand from resistors_mod.lib and cornerRES.lib
    tolerance: 0.5 % rel each (measured < 3e-4)
    corners: typ + worst
    test: tests/test_crosscheck_lna_linear.py::test_lna_sch_linear_and_dc_cross_checks
    planted: [tests/test_crosscheck_lna_linear.py::test_planted_resistor_min_over_devices]
  lna_iref:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [supply current against IREF (datasheet table)]
    views: [schematic]
    primary: .op at IREF x 0.5 .. 1.5 (ixla.blocks.lna.iref.sweep, op_lna)
    second: settled power-up transient (tran_lna_bias) at the table's ends, supply current as the tail's mean (crosscheck_linear.iref_second)
    tolerance: 0.5 % rel (measured < 1e-4)
    corners: typ + the hungriest corner (fast), IREF x 0.5 and x 1.5
    test: tests/test_crosscheck_lna_iref.py::test_iref_table_by_transient
    planted: [tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught]
  adc_enob_sfdr:
    blocks: [adc]
    figures: [enob_low_bit, enob_nyq_bit, sfdr_dbc, ENOB and SFDR near fs/2 per corner (datasheet table)]
    views: [schematic]
    primary: FFT of the coherent record's codes (adc_benches.spectrum_metrics), SINAD and largest spur
    second: four-parameter sine fit (IEEE 1241, Gauss-Newton), SINAD = signal / residual power; SFDR from a multi-harmonic least-squares fit (harmonics folded into 0..fs/2)
    tolerance: ENOB 0.1 bit abs (the fit's free frequency takes part of a spur two bins away on 64 samples, measured <= 0.047 bit); SFDR 1 dB abs (measured < 0.3 dB)
    corners: typ + the worst corner of CI's (ff_hot); the jittered near-Nyquist ENOB only where the suite runs its sine (not CI; spec/unmet.yaml)
    test: tests/test_crosscheck_adc_dynamic.py::test_enob_and_sfdr_by_sine_fit
    planted: [tests/test_crosscheck_adc_dynamic.py::test_planted_sfdr_sign_flip_is_caught, tests/test_crosscheck_adc_dynamic.py::test_planted_sfdr_min_for_max_is_caught]
  adc_power:
    blocks: [adc]
    figures: [power_w, fom_j, P analog and P digital per corner (datasheet table)]
    views: [schematic]
    primary: analog - supply and reference charge over the static bench's last clock period at the calibration targets; digital - tran_adc_digital's average over a window of periods; FoM = P / (2^ENOB fs)
    second: analog - a second clocked run of the slice array with every input at mid scale (benches/tran_adc_cin_power.cir), mean over two whole periods; digital - the same run's current integrated between measured clock edges (energy per conversion); FoM from these and the sine-fit ENOB
    tolerance: analog and total 10 % rel (comparators at their thresholds against at mid scale, measured 4.7-4.8 %); digital 5 % rel (measured 1.7 %); FoM 15 % rel
    corners: typ + the worst corner of CI's (ff_hot)
    test: tests/test_crosscheck_adc_dynamic.py::test_power_by_second_bench_and_edge_energy
    planted: [tests/test_crosscheck_adc_dynamic.py::test_planted_power_factor_two_is_caught]
  adc_cin_latency_yield:
    blocks: [adc]
    figures: [cin_f, latency_cycles, lin_yield_pct]
    views: [schematic]
    primary: Cin - fundamental of the input current of the clocked array (tran_adc_cin); latency - best match of 1..4 edges on a random code list (tran_adc_digital); yield - the calibrated-offset model, 20000 draws, seed 11
    second: Cin - .ac admittance (benches/ac_adc_cin.cir) with the clock held low and held high, averaged at the 50 % duty; latency - a 21 -> 42 -> 21 code step, the first edge that shows the new code; yield - the model re-drawn with seed 12
    tolerance: Cin 25 % rel (two static clock states for the switching array, measured 13 %); latency 0.5 cycle abs; yield 1.93 points abs (5 sigma of the difference of two 20000-draw binomials)
    corners: typ (the rows' only corner)
    test: tests/test_crosscheck_adc_dynamic.py::test_fom_cin_latency_yield
    planted: [tests/test_crosscheck_adc_dynamic.py::test_planted_cin_factor_two_is_caught, tests/test_crosscheck_adc_dynamic.py::test_planted_latency_one_edge_late_is_caught]
  adc_pmeta:
    blocks: [adc]
    figures: [p_meta]
    views: [schematic]
    primary: the comparator's decision deck (comp_benches.decision_reduce, recorded in converter.yaml comp_record) - tau, the decision time against ln of the distance from the threshold the previous decision leaves, dv_meta unresolved at T/2 - carried to the sampling instant (adc_benches.p_meta_of)
    second: direct count - one transient of 44 copies of the same comparator, each deciding a grid input about the threshold after a +-20 mV input; the comparisons still undecided (|lp - ln| < VDD/2) at a time t give the unresolved window W(t); tau from W at two times; p_meta recomputed from the count
    tolerance: window at t1, t2 (and T/2) within a factor 1.4 (window edge +-1/2 grid step at >= 10 points; a x2 in p_meta shows as x2 there); tau within a factor 1.35; p_meta within exp(n_tau dtau)(1 + 1/k) (typ 33.6 over 45 tau, ss_cold 1.74)
    corners: typ + the row's worst corner (ss_cold, from the comparator's record)
    test: tests/test_crosscheck_adc_meta.py::test_window_and_p_meta_agree
    planted: [tests/test_crosscheck_adc_meta.py::test_planted_p_meta_x2_fails, tests/test_crosscheck_adc_meta.py::test_planted_tau_error_fails]
  lna_p1db_iip3:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [p1db_in_dbm, iip3_dbm]
    views: [schematic, extracted]
    primary: P1dB - single-tone transient sweep, fundamental by DFT, 1 dB compression interpolated (benches.p1db); IIP3 - two-tone transient, IM3 by DFT (benches.iip3)
    second: power series from single-tone gain at three small powers (benches/tran_lna_ps.cir at -42/-36/-30 dBm; on the extracted view and the chips the sweep's own -45/-33/-30 dBm runs), G = a1 + (3/4) a3 A^2; P1dB from |1 + c A^2| = 0.891, IIP3 from A^2 = (4/3)|a1/a3| (no two-tone run)
    tolerance: 1 dB abs each (fifth and higher orders and the second-order terms that reach IM3 through f2 - f1; measured 0.08-0.46 dB); a factor 2 in power is 3 dB
    corners: typ (the rows' only corner)
    test: tests/test_crosscheck_lna_large.py::test_p1db_iip3_power_series_schematic
    planted: [tests/test_crosscheck_lna_large.py::test_planted_p1db_input_power_caught, tests/test_crosscheck_lna_large.py::test_planted_iip3_error_caught]
  lna_mc:
    blocks: [lna]
    figures: [mc_s21_min_db_3s, mc_nf_max_db_3s, mc_s11_max_db_3s, mc_supply_current_a_3s, Monte Carlo table mean / sigma / worst run of the five figures]
    views: [schematic, extracted]
    primary: mc_lna, 20 runs, seed 12345, each run's worst in band; mean + or - 3 sigma on the worse side (benches.reduce_mc)
    second: the same bench with seed 12346, 20 runs, this module's own statistics (the listing read by the project's one print reader); and a second reducer on the primary's own mc.txt (mean, sigma, worst, bound to 1e-9)
    tolerance: bound and mean - 4 standard errors of the difference of two 20-run samples (bound SE = sigma sqrt(1/n1 + 9/(2(n1-1)) + 1/n2 + 9/(2(n2-1))), about 3 sigma); worst run - the pooled runs' median-to-extreme span; sigma within a factor 2.5 (the re-reduction catches x2)
    corners: typ + the three PVT corners of the rows (each row's worst among them)
    test: tests/test_crosscheck_lna_large.py::test_mc_rows_second_seed_schematic
    planted: [tests/test_crosscheck_lna_large.py::test_planted_mc_min_for_max_caught]
  lna_mc_bias:
    blocks: [lna, lna_wb, lna_gnss, lna_2g4]
    figures: [Monte Carlo (mismatch libraries) supply current and NF mean / sigma / worst (datasheet section)]
    views: [schematic]
    primary: mc_lna_bias, 20 runs, seed 12345 (benches.characterize 'mc')
    second: the same bench with seed 12346, this module's statistics; tolerances as lna_mc
    tolerance: as lna_mc
    corners: typ (the section's only corner)
    test: tests/test_crosscheck_lna_large.py::test_mc_bias_second_seed_schematic
  lna_match_parts:
    blocks: [lna]
    figures: ['real-parts network table: NF, S11, S21']
    views: [schematic]
    primary: the lossy cascade (ixla.blocks.lna.match_parts) - the ladder's real parts in front of the cell's measured two-port and noise parameters
    second: the same ladder with real resistors in front of the cell in ngspice, .sp (S11, S21) and .noise (NF at T0) (match_parts.validate_spice)
    tolerance: NF 0.02 dB, S21 0.02 dB, worst-in-band S11 0.1 dB abs (ngspice and the cascade differ by ~1e-4 per reactive part; 0.1 dB in a notch)
    corners: typ + the table's worst corner (slow_iref_lo), the stated network
    test: tests/test_crosscheck_lna_match.py::test_real_parts_table_by_ngspice
    planted: [tests/test_crosscheck_lna_match.py::test_real_parts_planted_errors_are_caught, tests/test_lna_match_parts.py::test_planted_fault_low_q_is_caught]
  adc_static:
    blocks: [adc]
    figures: [dnl_max_lsb, inl_max_lsb, missing_codes, resolution_bit, fs_msps, DNL and INL per corner (datasheet table)]
    views: [schematic]
    primary: code-transition search on the slice array (tran_adc_static - raw thresholds, calibration, bisection of every threshold; adc_benches.static_reduce / linearity, endpoint fit)
    second: ramp - a slow-ramp code histogram at transistor level on the same slice array and trim codes (benches/tran_adc_ramp.cir, 16 hits per LSB, two passes near each threshold, the sign rule elsewhere checked at each window's outer samples, the converter's encoder logic, its own code-density reducer); reducer - the same histogram reducer on an ideal-comparator ramp through the primary's levels (64 hits per LSB)
    tolerance: ramp - DNL 0.25 LSB, INL 0.12 LSB abs (histogram 1/16 LSB per width, bisection 0.1 LSB, kickback moving single levels by up to 0.18 LSB); reducer - DNL and INL 0.05 LSB; missing codes, resolution and fs must be equal
    corners: typ + the rows' worst corner of CI's (ff_hot); at ff_hot the static search leaves transitions undecided, so DNL, INL, missing codes and fs are not measured there and every pair at ff_hot fails; it stands in spec/unmet.yaml (unbuilt)
    test: tests/test_crosscheck_adc_static.py::test_ramp_histogram_agrees_at_typ
    planted: [tests/test_crosscheck_adc_static.py::test_planted_min_for_max_dnl_is_caught, tests/test_crosscheck_adc_static.py::test_planted_inl_factor_two_is_caught, tests/test_crosscheck_adc_static.py::test_planted_sign_flip_in_missing_codes_is_caught]
# views whose figures no check holds yet: each an `unbuilt` entry of spec/unmet.yaml (its item)
unbuilt:
  lna_wb: {views: [extracted], item: cross-checks of the chips' extracted views}
  lna_gnss: {views: [extracted], item: cross-checks of the chips' extracted views}
  lna_2g4: {views: [extracted], item: cross-checks of the chips' extracted views}
  adc: {views: [extracted], item: cross-checks of adc_b6's extracted view}
sections:
  docs/datasheet.md:
    Specification: rows
    "Monte Carlo: process and mismatch": [lna_mc]
    Monte Carlo (mismatch libraries, typical corner): [lna_mc_bias]
    External input network with real parts: [lna_match_parts]
    PVT matrix and worst corners: {none: 'the long-form record of the rows at their worst corners (spec/worst/lna.yaml); each row is cross-checked at the worst corner of the short form by its check'}
    Operating conditions: {none: 'supply and IREF the benches apply (inputs)'}
    External input network (ideal, fixed values, not part of the cell): {none: 'element values of the stated ideal network (inputs)'}
    Pinout: {none: pin list, no measured figure}
    Area: [area]
    Supply current against the reference current: [lna_iref]
    Plots: {none: 'plots of the figures above'}
  docs/adc_datasheet.md:
    Specification: rows
    Converter figures per corner (schematic, short form): [adc_static, adc_enob_sfdr, adc_power, adc_pmeta]
    Pinout: {none: pin list, no measured figure}
    Area per resolution: [area]
    Plots: {none: 'plots of the figures above'}
  docs/lna_wb_datasheet.md: &chip
    Specification: rows
    Monte Carlo (mismatch libraries, typical corner): [lna_mc_bias]
    Monte Carlo (mismatch libraries, typical corner) (extracted netlist): {unbuilt: cross-checks of the chips' extracted views}
    Design: {none: 'the design record (N, IC, RC, RF, hand NF of the DC-based noise method): inputs and hand analysis, no simulated figure'}
    Operating conditions: {none: 'supply and IREF the benches apply (inputs); VCC as solved is the supply_v row'}
    External input network (ideal, fixed values, not part of the cell): {none: 'element values of the stated ideal network (inputs)'}
    Pinout: {none: pin list, no measured figure}
    Area: [area]
    Supply current against the reference current: [lna_iref]
    Plots: {none: 'plots of the figures above'}
  docs/lna_gnss_datasheet.md: *chip
  docs/lna_2g4_datasheet.md: *chip
