# Flash ADC specification table (issue 12 milestone; part 2, issue 13, checks it).  The checker and
# the datasheet read it.  `brief` is the figure the brief gave; `limit` the one in use (no limit is
# revised: docs/adc_hand_analysis.md confirms each by hand from the leaf cells' measured figures).
# `measure` names the figure in build/results/adc_<view>.json (converter adc_b6; B = 4, 5 by
# parameter), times `scale`.
block: adc
title: "6-bit flash ADC, 500 MS/s, 1.0 Vpp differential, IHP SG13G2 1.2 V CMOS"
corners:
  typ:     {mos: mos_tt, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
  ss_cold: {mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: -40, supply: 0.90, rc: typ}
  ss_hot:  {mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 125, supply: 0.90, rc: typ}
  ff_cold: {mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: -40, supply: 1.10, rc: typ}
  ff_hot:  {mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: 125, supply: 1.10, rc: typ}
  sf:      {mos: mos_sf, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
  fs:      {mos: mos_fs, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
views: {schematic: sch, extracted: pex, layout: layout}
pins:
  VIP: "differential input +, 1.0 Vpp differential full scale around 0.6 V"
  VIN: "differential input -"
  VRP: "top reference, 0.85 V, driven from <= 5 ohm up to 1 GHz (docs/adc_ladder_encoder.md)"
  VRN: "bottom reference, 0.35 V, same driver requirement"
  CLK: "sampling clock, rising edge samples, 50 % duty"
  SDI: "trim-load serial data in (docs/adc_converter.md: 10 trim bits + B address bits, first bit first)"
  SCK: "trim-load shift clock, rising edge"
  SWE: "trim write enable: high writes the shifted trim word into the addressed slice"
  SDO: "trim-load serial data out (the last register stage)"
  D0: "output code, LSB (valid 2 clock edges after the sampling edge)"
  D1: "output code"
  D2: "output code"
  D3: "output code"
  D4: "output code"
  D5: "output code, MSB"
  VDD: "1.2 V supply"
  VSS: "ground and substrate"
rows:
  - {id: resolution, name: "resolution", unit: bit, kind: min, brief: 6, limit: 6,
     condition: "distinct output codes of a full-scale ramp, log2", corners: [typ], bench: dc_adc, measure: resolution_bit}
  - {id: sample_rate, name: "sample rate", unit: MS/s, kind: min, brief: 500, limit: 500,
     condition: "every code transition found at this clock rate, every corner", corners: all, bench: dc_adc, measure: fs_msps}
  - {id: enob_low, name: "ENOB, low input frequency", unit: bit, kind: min, brief: 5.3, limit: 5.3,
     condition: "coherent sine, 3 cycles in 128 samples (fs/43; long form 17 in 1024, fs/60), -0.5 dB of the measured full scale, typical", corners: [typ], bench: tran_adc_sine, measure: enob_low_bit}
  - {id: enob_nyq, name: "ENOB near Nyquist", unit: bit, kind: min, brief: 5.0, limit: 5.0,
     condition: "coherent sine, 31 cycles in 64 samples (0.484 fs; long form 509 in 1024), -0.5 dB of the measured full scale, every corner", corners: all, bench: tran_adc_sine, measure: enob_nyq_bit}
  - {id: sfdr, name: "SFDR", unit: dBc, kind: min, brief: 40, limit: 40,
     condition: "the low-frequency sine of the ENOB row, typical", corners: [typ], bench: tran_adc_sine, measure: sfdr_dbc}
  - {id: dnl, name: "DNL", unit: LSB, kind: max, brief: 0.5, limit: 0.5,
     condition: "code-transition search, endpoint fit, after calibration, every corner", corners: all, bench: dc_adc, measure: dnl_max_lsb}
  - {id: inl, name: "INL", unit: LSB, kind: max, brief: 0.5, limit: 0.5,
     condition: "code-transition search, endpoint fit, after calibration, every corner", corners: all, bench: dc_adc, measure: inl_max_lsb}
  - {id: missing_codes, name: "missing codes", unit: "", kind: max, brief: 0, limit: 0,
     condition: "every corner", corners: all, bench: dc_adc, measure: missing_codes}
  - {id: lin_yield, name: "linearity yield", unit: "%", kind: min, brief: 95, limit: 95,
     condition: "Monte Carlo on the mismatch libraries, P(|DNL| and |INL| <= 0.5 LSB), typical", corners: [typ], bench: mc_adc, measure: lin_yield_pct}
  - {id: power, name: "power", unit: mW, kind: max, brief: 20, limit: 20,
     condition: "ladder + comparators + clock + encoder + trim, at fs, every corner", corners: all, bench: tran_adc_sine, measure: power_w, scale: 1000.0}
  - {id: fom, name: "figure of merit P/(2^ENOB fs)", unit: pJ/conv-step, kind: max, brief: 1.0, limit: 1.0,
     condition: "Walden, ENOB at low input frequency, typical", corners: [typ], bench: tran_adc_sine, measure: fom_j, scale: 1.0e+12}
  - {id: cin, name: "input capacitance", unit: pF, kind: max, brief: 2.0, limit: 2.0,
     condition: "differential, at VIP/VIN, typical", corners: [typ], bench: tran_adc_cin, measure: cin_f, scale: 1.0e+12}
  - {id: latency, name: "latency", unit: cycles, kind: max, brief: 2, limit: 2,
     condition: "clock edges from sampling to valid D", corners: [typ], bench: tran_adc_sine, measure: latency_cycles}
  - {id: p_meta, name: "metastability error rate", unit: "per sample", kind: max, brief: 1.0e-6, limit: 1.0e-6,
     condition: "per sample, input uniform over full scale, from the comparators' regeneration tau, every corner", corners: all, bench: tran_adc_comp, measure: p_meta}
  - {id: area, name: "layout area", unit: mm2, kind: max, brief: 0.15, limit: 0.15,
     condition: "bounding box of adc_b6", corners: [layout], views: [layout], bench: layout, measure: area}
datasheet:
  path: docs/adc_datasheet.md
  sections: [pinout, converter]
