# The project's one list of figures not yet met (ixla/check/unmet.py).  Strict both ways: every
# FAIL that `ixla check` finds is listed here, and every entry here still fails; CI prints the
# list on every run and `make release` refuses while it holds an entry.  Entry keys:
#   {block, row, corner, view, value, limit, why, plan}
# Below it, `unbuilt:`: what the briefs ask for and is not built yet, one entry per row, cell,
# size, view, corner, bench or planted fault, {item, kind, missing, brief, done_when}; done_when
# is the sign that it exists ({path: GLOB} of a tracked file, {spec_row: BLOCK/ROW},
# {text_gone: 'FILE: TEXT'}, {text_in: 'FILE: TEXT'}), and tests/test_unmet.py fails when a sign
# shows while its entry stands.  `make release` refuses while it holds an entry too.
# The ADC (spec/adc.yaml, adc_b6): schematic short form at every corner; extracted slice array (make adc-pex-sim,
# adc-pex-meta): full short form at every corner, run to its end (entries without a value say why).
unmet:
  - {block: adc, row: sample_rate, corner: ff_hot, view: schematic, value: 0.0, limit: 500.0, why: 'a transition not found within target +- 1/2 LSB at this corner (the static search''s bracket): the code is missing or out of place at 500 MS/s', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: sample_rate, corner: typ, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: ss_cold, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: ss_hot, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: ff_cold, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: ff_hot, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: sf, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: fs, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: enob_low, corner: typ, view: extracted, value: 4.4475, limit: 5.3, why: 'extracted slice array, low-frequency sine: the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: enob_nyq, corner: ff_hot, view: schematic, value: 4.925, limit: 5.0, why: 'ff, 125 C, 1.32 V: the per-(sample, slice) transistor-level sine near fs/2 (idle slices take the nearest active slice''s sample) gives 4.93 bit; the static thresholds at ff_hot alone give 5.0 (DNL 1.5 LSB, 2 missing codes): the ff_hot static error is most of it', plan: 'the ff corners'' threshold compression (ladder tap R and reference-pair charge injection, docs/adc_converter.md), then the sine again'}
  - {block: adc, row: enob_nyq, corner: typ, view: extracted, value: 3.2363, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: enob_nyq, corner: ss_cold, view: extracted, value: 3.353, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: enob_nyq, corner: ff_cold, view: extracted, value: 3.1853, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: enob_nyq, corner: ff_hot, view: extracted, value: 3.3817, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: enob_nyq, corner: sf, view: extracted, value: 3.2306, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: enob_nyq, corner: fs, view: extracted, value: 3.2367, limit: 5.0, why: 'extracted slice array, short-form sine (64 samples, 31 cycles): the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line; the column''s clock skew (276 ps) and input-line delay (397 ps) are not in this bench and would lower it further (behavioural ENOB near fs/2 1.6 bit, docs/adc_converter.md)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); clock and input rails on wide top metal fed from the same end'}
  - {block: adc, row: sfdr, corner: typ, view: extracted, value: 34.041, limit: 40.0, why: 'extracted slice array, low-frequency sine: the 507 ohm Metal5 reference lines put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at typ), so the static search clips 9 transitions and the calibration fits a wrong line', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: ff_cold, view: schematic, value: 0.60726, limit: 0.5, why: 'ff corners: the comparators'' threshold compression and kickback at ff leave a non-linear residue beyond the trim''s reach / resolution of the short search', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: dnl, corner: ff_hot, view: schematic, value: 1.508, limit: 0.5, why: 'ff corners: the comparators'' threshold compression and kickback at ff leave a non-linear residue beyond the trim''s reach / resolution of the short search', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: dnl, corner: typ, view: extracted, value: 0.77489, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: ss_cold, view: extracted, value: 0.92015, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: ss_hot, view: extracted, value: 1.0616, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: ff_cold, view: extracted, value: 1.2241, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: ff_hot, view: extracted, value: 1.425, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: sf, view: extracted, value: 0.6447, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: dnl, corner: fs, view: extracted, value: 0.76779, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: ff_cold, view: schematic, value: 0.67065, limit: 0.5, why: 'ff corners: the comparators'' threshold compression and kickback at ff leave a non-linear residue beyond the trim''s reach / resolution of the short search', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: inl, corner: ff_hot, view: schematic, value: 1.2128, limit: 0.5, why: 'ff corners: the comparators'' threshold compression and kickback at ff leave a non-linear residue beyond the trim''s reach / resolution of the short search', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: inl, corner: typ, view: extracted, value: 0.74508, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: ss_cold, view: extracted, value: 1.1765, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: ss_hot, view: extracted, value: 0.8702, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: ff_cold, view: extracted, value: 1.1164, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: ff_hot, view: extracted, value: 1.0221, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: sf, view: extracted, value: 0.75143, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: inl, corner: fs, view: extracted, value: 0.61083, limit: 0.5, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: missing_codes, corner: ff_hot, view: schematic, value: 2.0, limit: 0.0, why: 'ff corners: the comparators'' threshold compression and kickback at ff leave a non-linear residue beyond the trim''s reach / resolution of the short search', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: missing_codes, corner: ss_hot, view: extracted, value: 1, limit: 0.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: missing_codes, corner: ff_cold, view: extracted, value: 3, limit: 0.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: missing_codes, corner: ff_hot, view: extracted, value: 1, limit: 0.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: lin_yield, corner: typ, view: schematic, value: 82.62, limit: 95.0, why: 'linearity model (the comparator long form''s 160 runs at tt: raw sigma 11.5 mV, calibrated 0.72 mV, trim step 2.52 mV; this run''s nominal thresholds and codes): 8 % of the samples run out of the +-31 trim range (nominal codes already reach +-23 at typ)', plan: more trim range (6 bits per side) or less systematic trim (the reference pair's compression); the transistor-level Monte Carlo (long form)}
  - {block: adc, row: lin_yield, corner: typ, view: extracted, value: 0, limit: 95.0, why: 'linearity model fed with the extracted nominal thresholds and codes: 26 of 63 slices already at the trim range''s end (the reference offset and the comparator''s -23 mV systematic offset), so no sample calibrates', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view); symmetric channel in comparator_layout (the -23 mV)'}
  - {block: adc, row: power, corner: ff_hot, view: schematic, value: 21.78, limit: 20.0, why: 'ff, 125 C, 1.32 V: analog 18.9 mW (63 comparators and the two 320 ohm ladders) + digital 2.9 mW', plan: 'ladder current (R per ladder up to the settling limit), clock the slice flip-flops only where needed'}
  - {block: adc, row: power, corner: ff_cold, view: extracted, value: 24.772, limit: 20.0, why: 'extracted slice array at ff_cold (ff, 1.1 VDD): analog 20.7 mW (the comparators'' clock load and wiring, 2.8x the schematic''s at typ) + digital 4.1 mW', plan: 'shorter comparator clock and channel wiring (comparator_layout), ladder current; then make adc-pex adc-pex-sim'}
  - {block: adc, row: power, corner: ff_hot, view: extracted, value: 27.214, limit: 20.0, why: 'extracted slice array at ff_hot (ff, 1.1 VDD): analog 23.1 mW (the comparators'' clock load and wiring, 2.8x the schematic''s at typ) + digital 4.2 mW', plan: 'shorter comparator clock and channel wiring (comparator_layout), ladder current; then make adc-pex adc-pex-sim'}
  - {block: adc, row: fom, corner: typ, view: extracted, value: 1.6924, limit: 1.0, why: 'Walden FoM from the extracted ENOB at low frequency (4.45 bit) and 18.5 mW (analog 15.2 mW: the comparators'' 2.8x clock load and wiring)', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: p_meta, corner: typ, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: ss_cold, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: ss_hot, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: ff_cold, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: ff_hot, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: sf, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: p_meta, corner: fs, view: extracted, value: null, limit: 1.0e-06, why: 'the extracted comparator''s decision deck (make adc-pex-meta, every corner) saw no metastable decision: its decision time does not grow as the input shrinks (tau_in -0.5 ... -1.6 ps), because the deck''s small inputs (1 mV ... 10 uV about 0 V) miss this comparator''s threshold (-23 mV systematic offset, a history effect at +1/2 LSB): no p_meta can be derived from it', plan: 'centre the decision deck''s small inputs on the threshold found after each preceding decision (offset bisection per history), or remove the offset (symmetric track order in comparator_layout); then make adc-pex-meta adc-pex-sim'}
  - {block: adc, row: area, corner: layout, view: layout, value: 0.78801, limit: 0.15, why: adc_b6's control row (640 um) and encoder row (1132 um) are single gate rows beside a 1.2 mm column; the trim store (630 bits) and its channel make each slice 192 um wide, plan: 'fold the encoder and the control block into the column''s height, narrow the slice''s channel (two gate rows), reconsider 5+5 trim bits'}
  - {block: lna_gnss, row: s11, corner: slow, view: schematic, value: -9.157, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: s11, corner: fast, view: schematic, value: -8.86, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: s11, corner: slow, view: extracted, value: -8.891, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: stability, corner: fast, view: extracted, value: 0.9261, limit: 1.0, why: 'mu 0.93 at the fast corner (-40 C) of the extracted cell: the search does not evaluate stability (only the sign-off does); the schematic has mu 1.047 there', plan: 'issue 14: mu (0.05-20 GHz) of each candidate in the search and in the post-layout estimate; a stabilising series R in the cascode base if it stays below 1'}
  - {block: lna_gnss, row: p1db_in, corner: typ, view: schematic, value: -25.44, limit: -25.0, why: 'the input swing at compression (~0.92 VT (1 + gm rE/N)) at Rin about 4x the source: the hand model finds no N, RF, RC meeting P1dB with NF typ and the hot gain at 4 mA', plan: 'issue 14: trade NF margin for a lower Rin when the search has it; else the table needs more current'}
  - {block: lna_gnss, row: p1db_in, corner: typ, view: extracted, value: -25.78, limit: -25.0, why: 'the input swing at compression (~0.92 VT (1 + gm rE/N)) at Rin about 4x the source: the hand model finds no N, RF, RC meeting P1dB with NF typ and the hot gain at 4 mA', plan: 'issue 14: trade NF margin for a lower Rin when the search has it; else the table needs more current'}
  - {block: lna_2g4, row: p1db_in, corner: typ, view: schematic, value: -22.92, limit: -20.0, why: '-20 dBm needs Rin near the source (input swing ~0.92 VT (1 + gm rE/N) at Rin); the hand model finds no N, RF, RC meeting it with NF typ 1.1 dB and the hot gain at 6 mA', plan: 'issue 14: an emitter-degenerated input (series feedback) in the topology of the generator, or more current'}
  - {block: lna_2g4, row: p1db_in, corner: typ, view: extracted, value: -23.22, limit: -20.0, why: '-20 dBm needs Rin near the source (input swing ~0.92 VT (1 + gm rE/N) at Rin); the hand model finds no N, RF, RC meeting it with NF typ 1.1 dB and the hot gain at 6 mA', plan: 'issue 14: an emitter-degenerated input (series feedback) in the topology of the generator, or more current'}
  # lna_n64 (issue 11): the IREF window's ends, S22 (stated, no output match) and Monte Carlo at the worst PVT corner;
  # values measured with resistor self-heating on (sw_et=1) and RC at w = 13 um (docs/lna_design.md)
  - {block: lna, row: supply_current, corner: 'fast_iref_hi', view: schematic, value: 10.19, limit: 10.0, why: "1.15 x IREF at the fast corner (the window's high end): the input array follows IREF, 1.15 x 8.8 mA", plan: "IC 7.5 mA (NF re-checked) or a +-10 % window; or an on-chip reference with its own spread"}
  - {block: lna, row: supply_current, corner: 'fast_iref_hi', view: extracted, value: 10.14, limit: 10.0, why: "1.15 x IREF at the fast corner (the window's high end): the input array follows IREF, 1.15 x 8.8 mA", plan: "IC 7.5 mA (NF re-checked) or a +-10 % window; or an on-chip reference with its own spread"}
  - {block: lna, row: s11, corner: 'slow_iref_lo', view: schematic, value: -9.221, limit: -10.0, why: "0.85 x IREF at the slow corner (the IREF window's low end): gm falls and Rin of the shunt-feedback stage leaves the match's range", plan: "fit the match over the window's ends too (match.py cases incl. slow_iref_lo), or state a +-10 % window"}
  - {block: lna, row: s11, corner: 'slow_iref_lo', view: extracted, value: -9.183, limit: -10.0, why: "0.85 x IREF at the slow corner (the IREF window's low end): gm falls and Rin of the shunt-feedback stage leaves the match's range", plan: "fit the match over the window's ends too (match.py cases incl. slow_iref_lo), or state a +-10 % window"}
  - {block: lna, row: s22, corner: 'fast', view: schematic, value: -2.600, limit: -3.0, why: "the cell has no output match: COUT 4 pF in series with ~36 ohm at the collector gives |S22| ~ -3.2 dB at 0.5 GHz by hand (docs/lna_design.md); at -40 C / fast process the collector impedance drops further", plan: "COUT 6-8 pF (area) or an output L-match stated like the input match; then make lna-pvt"}
  - {block: lna, row: s22, corner: 'fast_iref_hi', view: schematic, value: -2.478, limit: -3.0, why: "the cell has no output match: COUT 4 pF in series with ~36 ohm at the collector gives |S22| ~ -3.2 dB at 0.5 GHz by hand (docs/lna_design.md); at -40 C / fast process the collector impedance drops further", plan: "COUT 6-8 pF (area) or an output L-match stated like the input match; then make lna-pvt"}
  - {block: lna, row: s22, corner: 'bfbt_-40C_1.1V', view: schematic, value: -2.952, limit: -3.0, why: "the cell has no output match: COUT 4 pF in series with ~36 ohm at the collector gives |S22| ~ -3.2 dB at 0.5 GHz by hand (docs/lna_design.md); at -40 C / fast process the collector impedance drops further", plan: "COUT 6-8 pF (area) or an output L-match stated like the input match; then make lna-pvt"}
  - {block: lna, row: s22, corner: 'bfbb_-40C_1.1V', view: schematic, value: -2.600, limit: -3.0, why: "the cell has no output match: COUT 4 pF in series with ~36 ohm at the collector gives |S22| ~ -3.2 dB at 0.5 GHz by hand (docs/lna_design.md); at -40 C / fast process the collector impedance drops further", plan: "COUT 6-8 pF (area) or an output L-match stated like the input match; then make lna-pvt"}
  - {block: lna, row: supply_current_mc, corner: 'bfbt_-40C_1.1V', view: extracted, value: 10.05, limit: 10.0, why: "mismatch around the fast cold corner (9.0 mA nominal): sigma ~0.33 mA, mostly RB against RBREF and the nmos mirror pair (docs/lna_design.md); mean + 3 sigma just above 10 mA post-layout", plan: "larger RB/RBREF and mirror devices (area) or IC 7.5 mA (NF re-checked)"}
  - {block: lna, row: nf_typ_mc, corner: 'typ', view: extracted, value: 1.02, limit: 1.0, why: "NF typ has 0.054 dB of margin post-layout at nominal; process + mismatch spread (sigma 0.021 dB, the process part on gm and rbb) puts mean + 3 sigma at 1.02 dB", plan: "the issue's 0.1 dB margin target: RF/N trade or a lower-loss match (docs/lna_design.md), re-run the MC"}
unbuilt:
  - {item: lna_n64 ESD strike bench and active rail clamp, kind: bench, missing: 'the ESD diodes are sized from the kit''s 2 kV reference (docs/lna_design.md, ESD) and the VCC-GNDB path is a string of six p+/n-well diodes; no bench discharges an HBM pulse into a pin (the kit''s antenna-diode models are fitted in reverse only and model no high current), and no RC-triggered clamp holds VCC during a positive strike, so the 1 kV target is stated, not shown (issue 22)', brief: 'release 1: lna_n64 signed off for tape-out', done_when: {path: benches/tran_lna_esd.cir}}
  - {item: lna_n64 PVT matrix at 125 C (schematic), kind: corner, missing: 'the recorded worst corners come from 486 of the 729 corners of spec/lna.yaml (temperatures -40 and 27 C only) (issue 23)', brief: 'a block counts when it meets its table at typical and extreme corners', done_when: {text_gone: 'spec/worst/lna.yaml: INCOMPLETE'}}
  - {item: lna_n64 PVT matrix on the extracted view, kind: corner, missing: 'no corner of the PVT matrix has run on the extracted netlist; spec/worst/lna.yaml records the schematic only (issue 23)', brief: 'a block counts when it still meets its table after RC extraction of the whole cell', done_when: {text_in: 'spec/worst/lna.yaml: extracted: {corner:'}}
  - {item: adc full-scale row, kind: row, missing: 'spec/adc.yaml has no row showing the differential input range the codes span (brief 1.0 Vpp differential) (issue 24)', brief: 'release 2: a 4-6 bit flash ADC that digitises the LNA''s downconverted output', done_when: {spec_row: adc/full_scale}}
  - {item: adc_b<B> measured through its own pins, kind: bench, missing: 'every figure comes from the slice array or per-sample runs, not from the laid-out adc_b<B> cell through CLK, VIP/VIN, VRP/VRN, the trim port and D (benches/tran_adc.cir has no caller) (issue 24)', brief: 'release 2: the ADC measured as built, not on a reduced array', done_when: {text_in: 'spec/adc.yaml: bench: tran_adc_pins'}}
  - {item: adc_b4 table, kind: size, missing: 'no table and no figures for the 4-bit converter; only adc_b6 has spec/adc.yaml (issue 27)', brief: 'release 2: a 4-6 bit flash ADC', done_when: {path: spec/adc_b4.yaml}}
  - {item: adc_b5 table, kind: size, missing: 'no table and no figures for the 5-bit converter (issue 27)', brief: 'release 2: a 4-6 bit flash ADC', done_when: {path: spec/adc_b5.yaml}}
  - {item: adc_b6 whole-cell extraction, kind: view, missing: 'the extracted view is the slice array with kpex leaves and the column''s wiring added by hand, not an extraction of the whole adc_b6 (issue 28)', brief: 'a block counts when it still meets its table after RC extraction of the whole cell', done_when: {text_gone: 'docs/adc_converter.md: wiring added by hand'}}
  - {item: lna_wb with the tape-out conditions, kind: cell, missing: 'the generated chip has one GND, no ESD, no decap and no package model, as lna_n64 before issue 22 (issue 29)', brief: 'an LNA generated per receiver chip from its requirement table', done_when: {text_gone: 'spec/lna_wb.yaml: GND: "ground and substrate"'}}
  - {item: lna_gnss with the tape-out conditions, kind: cell, missing: 'as lna_wb (issue 29)', brief: 'an LNA generated per receiver chip from its requirement table', done_when: {text_gone: 'spec/lna_gnss.yaml: GND: "ground and substrate"'}}
  - {item: lna_2g4 with the tape-out conditions, kind: cell, missing: 'as lna_wb (issue 29)', brief: 'an LNA generated per receiver chip from its requirement table', done_when: {text_gone: 'spec/lna_2g4.yaml: GND: "ground and substrate"'}}
  - {item: xschem schematic of lna_n64, kind: view, missing: 'only the symbol and a test bench (xschem/lna_tb.sch); no schematic a designer can open, proven equal to the netlist (issue 32)', brief: 'write as the field does: xschem or SPICE', done_when: {path: xschem/lna_n64.sch}}
  - {item: xschem schematic of adc_b6, kind: view, missing: 'no schematic of the converter or its leaf cells (issue 32)', brief: 'write as the field does: xschem or SPICE', done_when: {path: xschem/adc_b6.sch}}
  - {item: cross-checks of the chips' extracted views, kind: bench, missing: 'the datasheets of lna_wb, lna_gnss and lna_2g4 report extracted-view figures (their rows'' pex columns, the extracted Monte Carlo section) that no second method checks: CI extracts no chip, and the cross-check tests run the chips'' schematics only (issue 21)', brief: 'every figure a datasheet reports checked against an independent simulation', done_when: {text_gone: 'spec/crosschecks.yaml: item: cross-checks of the chips'' extracted views'}}
  - {item: cross-checks of adc_b6's extracted view, kind: bench, missing: 'docs/adc_datasheet.md reports the extracted slice array''s figures (pex columns) that no second method checks: CI runs the converter on its schematic only (issue 21)', brief: 'every figure a datasheet reports checked against an independent simulation', done_when: {text_gone: 'spec/crosschecks.yaml: item: cross-checks of adc_b6''s extracted view'}}
  - {item: "adc_b6 static figures at ff_hot by the converter's decision pattern", kind: bench, missing: 'at ff_hot the code-transition search (every comparator decided near its own threshold at once, a pattern the converter never has) gives INL 1.21 LSB where the ramp histogram decided with the converter''s kickback pattern gives 1.79 (end slices'' levels move +0.63 / -1.06 LSB); and linearity() counts two out-of-order level pairs as missing codes where the encoder''s bubble correction leaves every code (DNL 1.33): the ff_hot figures of docs/adc_datasheet.md are the search''s (issue 21; tests/test_crosscheck_adc_static.py)', brief: 'every figure a datasheet reports checked against an independent simulation', done_when: {text_gone: 'tests/test_crosscheck_adc_static.py: KNOWN = '}}
  - {item: cross-check of the jittered near-Nyquist ENOB in make test, kind: bench, missing: 'docs/adc_datasheet.md reports ENOB near fs/2 with 1 ps rms clock jitter (typ); its sine-fit cross-check (tests/test_crosscheck_adc_dynamic.py) runs only when the suite runs the jittered sine, which left CI with the cross-checks (62 min on two cores; tests/ci_scope.py); the same reducers are cross-checked on the three other sine records (issue 21)', brief: 'every figure a datasheet reports checked against an independent simulation', done_when: {text_gone: 'tests/ci_scope.py: ADC_JITTER = False'}}
