# A fourth LNA table, written as a user would (issue 14): a 2.0-2.4 GHz sensor front end with
# two corners only (typical and hot-slow), a small area (a small array: the short form stays quick),
# served by the lna family.  tests/test_lna_generator.py
# runs `ixla lna --spec tests/cases/lna_user.yaml` end to end on it (short form, small search).
block: lna_user
family: lna
title: "cascode LNA for a 2.0–2.4 GHz sensor, IHP SG13G2"
corners:
  typ:  {hbt: hbt_typ, mos: mos_tt, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
  slow: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 125, supply: 0.90, rc: typ}
band_hz: [2.0e+9, 2.4e+9]
views: {schematic: sch, extracted: pex, layout: layout}
pins:
  IN: "RF input"
  OUT: "RF output, 50 Ω"
  VCC: "supply"
  GND: "ground"
  IREF: "bias reference current"
rows:
  - {id: gain_s21,      name: "gain S21",              unit: dB,  kind: min, brief: 12.0,  limit: 12.0,
     condition: "2.0-2.4 GHz", corners: all, bench: sp_lna, measure: s21_min_db}
  - {id: nf_typ,        name: "noise figure (typical)", unit: dB, kind: max, brief: 1.6,   limit: 1.6,
     condition: "2.0-2.4 GHz, typical", corners: [typ], bench: sp_lna, measure: nf_max_db}
  - {id: nf_all,        name: "noise figure (all corners)", unit: dB, kind: max, brief: 2.5, limit: 2.5,
     condition: "2.0-2.4 GHz, every corner", corners: all, bench: sp_lna, measure: nf_max_db}
  - {id: supply_current, name: "supply current",       unit: mA,  kind: max, brief: 4.0,   limit: 4.0,
     condition: "VCC + IREF, every corner", corners: all, bench: op_lna, measure: supply_current_a, scale: 1000.0}
  - {id: supply_v,      name: "supply voltage (nominal)", unit: V, kind: max, brief: 2.5, limit: 2.5,
     condition: "nominal VCC", corners: [typ], bench: op_lna, measure: vcc_v}
  - {id: area,          name: "layout area",           unit: mm2, kind: max, brief: 0.016, limit: 0.016,
     condition: "bounding box", corners: [layout], views: [layout], bench: layout, measure: area}
  - {id: s11,           name: "input return loss S11", unit: dB,  kind: max, brief: -10.0, limit: -10.0,
     condition: "2.0-2.4 GHz", corners: all, bench: sp_lna, measure: s11_max_db}
  - {id: stability,     name: "stability mu",          unit: "",  kind: min, brief: 1.0,   limit: 1.0,
     condition: "0.05-20 GHz", corners: all, bench: sp_lna, measure: mu_min, strict: true}
  - {id: vce_max,       name: "breakdown VCE",         unit: V,   kind: max, brief: 1.5,   limit: 1.5,
     condition: "every npn13G2", corners: all, bench: op_lna, measure: vce_max_v}
  - {id: p1db_in,       name: "input P1dB at 2 GHz",   unit: dBm, kind: min, brief: -25.0, limit: -25.0,
     condition: "typical", corners: [typ], bench: tran_lna_p1db, measure: p1db_in_dbm}
