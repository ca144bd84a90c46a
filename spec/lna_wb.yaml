# Broadband 0.5-3 GHz front end generated from its requirement (issue 14): the rows of spec/lna.yaml
# (the hand-set lna_n64) with the supply it runs from; served by the lna family, designed by the
# generator (`ixla lna --spec spec/lna_wb.yaml`; design record ixla/blocks/lna/designs/lna_wb.yaml).
# LNA specification table: the one place each figure is written.  The checker and the
# datasheet read it.  `brief` is the figure the brief gave; `limit` is the one in use.  A limit
# differs from `brief` only with a `reason` pointing at docs/hand_analysis.md.  `measure` names the
# figure in the benches' results (build/results/lna_<view>.json, worst over the band), times `scale`.
block: lna_wb
family: lna
title: "cascode LNA, 0.5–3 GHz, generated from its requirement, IHP SG13G2"
corners:
  typ:  {hbt: hbt_typ, mos: mos_tt, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
  slow: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 125, supply: 0.90, rc: typ}
  fast: {hbt: hbt_bcs, mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: -40, supply: 1.10, rc: typ}
band_hz: [0.5e+9, 3.0e+9]
# result files build/results/lna_wb_<suffix>.json per view
views: {schematic: sch, extracted: pex, layout: layout}
pins:
  IN: "RF input (AC-coupled by the external network's series C)"
  OUT: "RF output, 50 Ω load, AC-coupled on chip"
  VCC: "supply"
  GND: "ground and substrate"
  IREF: "bias reference current, sourced into the pin"
datasheet:
  path: docs/lna_wb_datasheet.md
  sections: [generator, mc, operating, match, pinout, area, iref]     # pinout generic; the rest ixla/blocks/lna/datasheet.py
  plots:
    - file: lna_wb_sparams_nf.png
      size: [13, 3.8]
      colours: {typ: tab:blue, slow: tab:red, fast: tab:green}
      panels:
        - {curves: curves, x: f_hz, y: s21_db, x_scale: 1.0e-9, xlabel: GHz, title: "S21 (dB)", limit_rows: [gain_s21]}
        - {curves: curves, x: f_hz, y: s11_db, x_scale: 1.0e-9, xlabel: GHz, title: "S11 (dB)", limit_rows: [s11]}
        - {curves: curves_nf, x: f_hz, y: nf_db, x_scale: 1.0e-9, xlabel: GHz, title: "NF (dB), .noise, T0 = 290 K",
           limit_rows: [nf_typ, nf_all], legend: true}
rows:
  - {id: gain_s21,      name: "gain S21",              unit: dB,  kind: min, brief: 15.0,  limit: 15.0,
     condition: "0.5-3 GHz, 50 ohm source through the stated match, 50 ohm load", corners: all, bench: sp_lna, measure: s21_min_db}
  - {id: nf_typ,        name: "noise figure (typical)", unit: dB, kind: max, brief: 1.0,   limit: 1.0,
     condition: "0.5-3 GHz, typical corner, 27 C", corners: [typ], bench: sp_lna, measure: nf_max_db}
  - {id: nf_all,        name: "noise figure (all corners)", unit: dB, kind: max, brief: 1.8, limit: 1.8,
     condition: "0.5-3 GHz, every corner", corners: all, bench: sp_lna, measure: nf_max_db}
  - {id: supply_current, name: "supply current",       unit: mA,  kind: max, brief: 10.0,  limit: 10.0,
     condition: "nominal supply, every corner", corners: all, bench: op_lna, measure: supply_current_a, scale: 1000.0}
  - {id: supply_v,      name: "supply voltage (nominal)", unit: V, kind: max, brief: 2.5, limit: 2.5,
     condition: "nominal VCC the design runs from (corners scale it)", corners: [typ], bench: op_lna, measure: vcc_v}
  - {id: area,          name: "layout area",           unit: mm2, kind: max, brief: 0.030, limit: 0.030,
     condition: "bounding box of the LNA cell", corners: [layout], views: [layout], bench: layout, measure: area}
  - {id: s11,           name: "input return loss S11", unit: dB,  kind: max, brief: -10.0, limit: -10.0,
     condition: "0.5-3 GHz with the stated match", corners: all, bench: sp_lna, measure: s11_max_db}
  - {id: stability,     name: "stability mu",          unit: "",  kind: min, brief: 1.0,   limit: 1.0,
     condition: "0.05-20 GHz, every corner (mu > 1)", corners: all, bench: sp_lna, measure: mu_min, strict: true}
  - {id: vce_max,       name: "breakdown VCE",         unit: V,   kind: max, brief: 1.5,   limit: 1.5,
     condition: "VCE of every npn13G2, every corner", corners: all, bench: op_lna, measure: vce_max_v}
  - {id: p1db_in,       name: "input P1dB at 2 GHz",   unit: dBm, kind: min, brief: -25.0, limit: -25.0,
     condition: "input-referred 1 dB compression at 2 GHz, typical", corners: [typ], bench: tran_lna_p1db, measure: p1db_in_dbm}
