# LNA specification table: the one place each figure is written.  The checker and the
# datasheet read it.  `brief` is the figure the brief gave; `limit` is the one in use.  A limit
# differs from `brief` only with a `reason` pointing at docs/hand_analysis.md.  `measure` names the
# figure in the benches' results (build/results/lna_<view>.json, worst over the band), times `scale`.
block: lna
title: "single-stage cascode LNA, 0.5–3 GHz, IHP SG13G2"
corners:
  typ:  {hbt: hbt_typ, mos: mos_tt, res: res_typ, cap: cap_typ, temp: 27,  supply: 1.00, rc: typ}
  slow: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 125, supply: 0.90, rc: typ}
  fast: {hbt: hbt_bcs, mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: -40, supply: 1.10, rc: typ}
  # the IREF pin's accuracy window, 125 uA +-15 % at every temperature (docs/lna_design.md,
  # bias interface), at its ends where each end hurts: low IREF at the slow corner (gain, S11),
  # high IREF at the fast corner (supply current)
  slow_iref_lo: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs, temp: 125, supply: 0.90, bias: 0.85, rc: typ}
  fast_iref_hi: {hbt: hbt_bcs, mos: mos_ff, res: res_bcs, cap: cap_bcs, temp: -40, supply: 1.10, bias: 1.15, rc: typ}
# The full PVT matrix a designer signs off (ixla.check.spec): every combination of the device
# corners the cell uses (npn13G2; lv nmos in the bias mirror, which has no pmos, so mos_sf/mos_fs
# equal mos_ss/mos_ff for it; rppd/rhigh resistors; cmim) x temperature x supply: 729 corners.
# The long form (make lna-pvt) runs all of them on the schematic and the reduced extracted
# netlist and records the worst corner per row and view in spec/worst/lna.yaml; those corners
# join the named ones above, so the short form (CI) runs typ + them and the checker holds
# every `all` row there.
pvt:
  hbt: [hbt_typ, hbt_wcs, hbt_bcs]
  mos: [mos_tt, mos_ss, mos_ff]
  res: [res_typ, res_wcs, res_bcs]
  cap: [cap_typ, cap_wcs, cap_bcs]
  temp: [-40, 27, 125]
  supply: [0.9, 1.0, 1.1]
  rc: [typ]          # the kit ships one interconnect tech file (ITF): typical RC at every corner
  worst: worst/lna.yaml
band_hz: [0.5e+9, 3.0e+9]
# result files build/results/lna_<suffix>.json per view
views: {schematic: sch, extracted: pex, layout: layout}
pins:
  IN: "RF input (AC-coupled by the external network's series C)"
  OUT: "RF output, 50 Ω load, AC-coupled on chip"
  VCC: "supply (on-chip 8 pF decoupling to GNDB, damped by 9 ohm)"
  GNDRF: "RF ground: the input array's emitters only (down-bonded, 4 wires)"
  GNDB: "ground of the bias, feedback, output and ESD returns, and the substrate (down-bonded, 4 wires)"
  IREF: "bias reference current, sourced into the pin by the bias generator on the same die (not bonded)"
datasheet:
  path: docs/datasheet.md
  sections: [pvt, mc_stats, mc, operating, match, match_parts, pinout, area, iref]     # pinout, pvt generic; the rest ixla/blocks/lna/datasheet.py
  plots:
    - file: lna_sparams_nf.png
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
  - {id: iip3,          name: "input IP3 at 2 GHz",    unit: dBm, kind: min, limit: -15.0,
     condition: "two tones 1.95 + 2.05 GHz, -40 dBm each (available), typical", corners: [typ], bench: tran_lna_iip3, measure: iip3_dbm,
     reason: "the brief gives no IP3; docs/lna_design.md, tape-out rows: the P1dB limit + 9.6 dB of a third-order nonlinearity"}
  - {id: s12,           name: "reverse isolation S12", unit: dB,  kind: max, limit: -20.0,
     condition: "0.5-3 GHz, worst in band, through the stated match, every corner", corners: all, bench: sp_lna, measure: s12_max_db,
     reason: "the brief gives no isolation; docs/lna_design.md, tape-out rows: cascode C_mu path estimate with 10 dB margin"}
  - {id: s22,           name: "output return loss S22", unit: dB, kind: max, limit: -3.0,
     condition: "0.5-3 GHz, worst in band, 50 ohm load (stated, no output match in the cell)", corners: all, bench: sp_lna, measure: s22_max_db,
     reason: "the brief gives no output match; docs/lna_design.md, tape-out rows: the collector load sets Z_out, VSWR < 6 stated"}
  # kit resistors: current density against the process spec's rating and self-heating (sw_et=1,
  # docs/lna_design.md, resistor self-heating and current density)
  - {id: res_current_density, name: "resistor current density (of the kit rating)", unit: "%", kind: max, limit: 100.0,
     condition: "every kit resistor, DC current per um of drawn width against the process spec's rating (rppd 1.2 mA/um, rhigh 0.6 mA/um), every corner", corners: all, bench: op_lna, measure: res_j_ratio_max, scale: 100.0,
     reason: "the brief gives no figure; the rating is the kit's (SG13G2 Process Specification Rev. 1.2, IMRPPD/IMRHIGH, 11 years at 105 C); LNA design, \"Resistor self-heating and current density\""}
  - {id: res_temp_rise, name: "resistor self-heating rise (K)", unit: "", kind: max, limit: 25.0,
     condition: "largest thermal rise dt of any kit resistor (r3_cmc sw_et=1), every corner", corners: all, bench: op_lna, measure: res_dt_max_k,
     reason: "the brief gives no figure; the kit's temperature coefficients are extracted for -40..125 C only and the rating holds at 105 C: a resistor body at most 25 K above the die, docs/lna_design.md"}
  # Monte Carlo rows: at typ (process + mismatch) and at the row's worst PVT corner of
  # spec/worst/lna.yaml (mismatch around it)
  - {id: gain_s21_mc,   name: "gain S21, Monte Carlo mean - 3 sigma", unit: dB, kind: min, brief: 15.0, limit: 15.0,
     condition: "0.5-3 GHz worst per run; typ: process + mismatch, PVT corner: mismatch", corners: [typ, wsbb_27C_0.9V], bench: mc_lna, measure: mc_s21_min_db_3s}
  - {id: nf_mc,         name: "noise figure, Monte Carlo mean + 3 sigma", unit: dB, kind: max, brief: 1.8, limit: 1.8,
     condition: "0.5-3 GHz worst per run (.sp noise, offset to .noise at the nominal point)", corners: [typ, wsbb_27C_0.9V], bench: mc_lna, measure: mc_nf_max_db_3s}
  - {id: nf_typ_mc,     name: "noise figure (typical), Monte Carlo mean + 3 sigma", unit: dB, kind: max, brief: 1.0, limit: 1.0,
     condition: "0.5-3 GHz worst per run, typical corner, process + mismatch", corners: [typ], bench: mc_lna, measure: mc_nf_max_db_3s}
  - {id: s11_mc,        name: "S11, Monte Carlo mean + 3 sigma", unit: dB, kind: max, brief: -10.0, limit: -10.0,
     condition: "0.5-3 GHz worst per run", corners: [typ, wsww_27C_0.9V], bench: mc_lna, measure: mc_s11_max_db_3s}
  - {id: supply_current_mc, name: "supply current, Monte Carlo mean + 3 sigma", unit: mA, kind: max, brief: 10.0, limit: 10.0,
     condition: "VCC + IREF per run", corners: [typ, bfbt_-40C_1.1V], bench: mc_lna, measure: mc_supply_current_a_3s, scale: 1000.0}
