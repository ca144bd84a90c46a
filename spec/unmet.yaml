# The project's one list of figures not yet met (ixla/check/unmet.py).  Strict both ways: every
# FAIL that `ixla check` finds is listed here, and every entry here still fails; CI prints the
# list on every run and `make release` refuses while it holds an entry.  Entry keys:
#   {block, row, corner, view, value, limit, why, plan}
# The ADC (spec/adc.yaml) is specified but not yet assembled: every one of its checks is missing.
unmet:
  - {block: adc, row: resolution, corner: typ, view: schematic, value: null, limit: 6.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: resolution, corner: typ, view: extracted, value: null, limit: 6.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: typ, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ss_cold, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ss_hot, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ff_cold, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ff_hot, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: sf, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: fs, view: schematic, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: typ, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ss_cold, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ss_hot, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ff_cold, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: ff_hot, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: sf, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sample_rate, corner: fs, view: extracted, value: null, limit: 500.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_low, corner: typ, view: schematic, value: null, limit: 5.3, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_low, corner: typ, view: extracted, value: null, limit: 5.3, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: typ, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ss_cold, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ss_hot, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ff_cold, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ff_hot, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: sf, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: fs, view: schematic, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: typ, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ss_cold, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ss_hot, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ff_cold, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: ff_hot, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: sf, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: enob_nyq, corner: fs, view: extracted, value: null, limit: 5.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sfdr, corner: typ, view: schematic, value: null, limit: 40.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: sfdr, corner: typ, view: extracted, value: null, limit: 40.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: typ, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ss_cold, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ss_hot, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ff_cold, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ff_hot, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: sf, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: fs, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: typ, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ss_cold, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ss_hot, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ff_cold, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: ff_hot, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: sf, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: dnl, corner: fs, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: typ, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ss_cold, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ss_hot, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ff_cold, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ff_hot, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: sf, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: fs, view: schematic, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: typ, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ss_cold, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ss_hot, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ff_cold, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: ff_hot, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: sf, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: inl, corner: fs, view: extracted, value: null, limit: 0.5, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: typ, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ss_cold, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ss_hot, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ff_cold, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ff_hot, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: sf, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: fs, view: schematic, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: typ, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ss_cold, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ss_hot, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ff_cold, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: ff_hot, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: sf, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: missing_codes, corner: fs, view: extracted, value: null, limit: 0.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: lin_yield, corner: typ, view: schematic, value: null, limit: 95.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: lin_yield, corner: typ, view: extracted, value: null, limit: 95.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: typ, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ss_cold, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ss_hot, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ff_cold, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ff_hot, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: sf, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: fs, view: schematic, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: typ, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ss_cold, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ss_hot, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ff_cold, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: ff_hot, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: sf, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: power, corner: fs, view: extracted, value: null, limit: 20.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: fom, corner: typ, view: schematic, value: null, limit: 1.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: fom, corner: typ, view: extracted, value: null, limit: 1.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: cin, corner: typ, view: schematic, value: null, limit: 2.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: cin, corner: typ, view: extracted, value: null, limit: 2.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: latency, corner: typ, view: schematic, value: null, limit: 2.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: latency, corner: typ, view: extracted, value: null, limit: 2.0, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: typ, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ss_cold, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ss_hot, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ff_cold, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ff_hot, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: sf, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: fs, view: schematic, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: typ, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ss_cold, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ss_hot, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ff_cold, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: ff_hot, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: sf, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: p_meta, corner: fs, view: extracted, value: null, limit: 1.0e-06, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: adc, row: area, corner: layout, view: layout, value: null, limit: 0.15, why: 'adc_b6 not built yet: the leaf cells are signed off (issue 12), the converter is issue 13', plan: 'issue 13: tile comparator/ladder/trim/encoder slices into adc_b<B>, its benches write build/results/adc_<view>.json'}
  - {block: lna_gnss, row: s11, corner: slow, view: schematic, value: -9.157, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: s11, corner: fast, view: schematic, value: -8.86, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: s11, corner: slow, view: extracted, value: -8.891, limit: -10.0, why: 'NF typ 0.9 dB at 4 mA needs RF 2.6 kohm: Rin about 4x the source, so the six-element ladder is narrow and one stated ladder cannot hold S11 over 1.15-1.61 GHz on both netlists at every corner (refit: least worst shortfall; the post-layout search over RF, RC, COUT found none)', plan: 'issue 14: the extracted shift of every corner inside the search, a lower-Q input (lower RF, larger N) traded against the NF margin'}
  - {block: lna_gnss, row: stability, corner: fast, view: extracted, value: 0.9261, limit: 1.0, why: 'mu 0.93 at the fast corner (-40 C) of the extracted cell: the search does not evaluate stability (only the sign-off does); the schematic has mu 1.047 there', plan: 'issue 14: mu (0.05-20 GHz) of each candidate in the search and in the post-layout estimate; a stabilising series R in the cascode base if it stays below 1'}
  - {block: lna_gnss, row: p1db_in, corner: typ, view: schematic, value: -25.44, limit: -25.0, why: 'the input swing at compression (~0.92 VT (1 + gm rE/N)) at Rin about 4x the source: the hand model finds no N, RF, RC meeting P1dB with NF typ and the hot gain at 4 mA', plan: 'issue 14: trade NF margin for a lower Rin when the search has it; else the table needs more current'}
  - {block: lna_gnss, row: p1db_in, corner: typ, view: extracted, value: -25.78, limit: -25.0, why: 'the input swing at compression (~0.92 VT (1 + gm rE/N)) at Rin about 4x the source: the hand model finds no N, RF, RC meeting P1dB with NF typ and the hot gain at 4 mA', plan: 'issue 14: trade NF margin for a lower Rin when the search has it; else the table needs more current'}
  - {block: lna_2g4, row: p1db_in, corner: typ, view: schematic, value: -22.92, limit: -20.0, why: '-20 dBm needs Rin near the source (input swing ~0.92 VT (1 + gm rE/N) at Rin); the hand model finds no N, RF, RC meeting it with NF typ 1.1 dB and the hot gain at 6 mA', plan: 'issue 14: an emitter-degenerated input (series feedback) in the topology of the generator, or more current'}
  - {block: lna_2g4, row: p1db_in, corner: typ, view: extracted, value: -23.22, limit: -20.0, why: '-20 dBm needs Rin near the source (input swing ~0.92 VT (1 + gm rE/N) at Rin); the hand model finds no N, RF, RC meeting it with NF typ 1.1 dB and the hot gain at 6 mA', plan: 'issue 14: an emitter-degenerated input (series feedback) in the topology of the generator, or more current'}
