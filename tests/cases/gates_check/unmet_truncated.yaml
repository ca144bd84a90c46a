# DELIBERATE TEST BUG: spec/unmet.yaml (first three entries) cut inside the third entry's flow mapping, as a
# write stopped part-way leaves it; the unmet list's loader and ixla check must catch it.
unmet:
  - {block: adc, row: sample_rate, corner: ff_hot, view: schematic, value: 0.0, limit: 500.0, why: 'a transition not found within target +- 1/2 LSB at this corner (the static search''s bracket): the code is missing or out of place at 500 MS/s', plan: ladder tap resistance and reference-pair charge injection at ff (docs/adc_converter.md); retune VRP-VRN and the ladder R}
  - {block: adc, row: sample_rate, corner: typ, view: extracted, value: 0, limit: 500.0, why: 'extracted slice array (kpex leaves, column wiring by hand): the two 507 ohm Metal5 reference lines (0.2 x 1152 um) in series with the 320 ohm ladders put the slices'' references at +0.06...+0.44 V (gain 0.41, +16 LSB at mid-scale, typ): the lower slices'' transitions lie beyond the static search''s bracket, the calibration fits clipped values and up to 35 transitions end at the bracket edge; the comparator''s -23 mV systematic offset (asymmetric channel coupling) adds', plan: 'widen the reference lines (TopMetal1 >= 8 um, <= 2.5 ohm) or pin both column ends; symmetric track order in comparator_layout; then make adc-pex adc-pex-sim (docs/adc_converter.md Extracted view)'}
  - {block: adc, row: sample_rate, corner: ss_cold, view: extracted, value: 0, limit: 500.0, why: 'extrac