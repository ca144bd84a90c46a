"""DELIBERATE TEST BUG: damaged copies of a design's figures, parameters, parts, models and bench
decks, each made from the clean one in the calling test (in memory, or written to the test's own
folder under the banner line `* DELIBERATE TEST BUG: ...` / `// ...`), to show that the check
named for it fails on the copy and passes on the clean one.  Nothing under ixla/ imports this
module and no file of the product is changed.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from faults import common as fc


# ---------------------------------------------------------------- figures
def adc_area_doubled(records: dict, bits=(4, 6)) -> dict:
    """DELIBERATE TEST BUG: copies of the converter layouts' records (adc_b4, adc_b6) with the
    reported area doubled (a reducer taking the bbox in the wrong unit or twice); the area
    cross-check (gdstk's reading of the same GDS, 1 µm² absolute) must catch it."""
    return {b: dict(records[b], area_mm2=2 * records[b]["area_mm2"]) for b in bits}


def iref_ends_swapped(sweep: dict) -> dict:
    """DELIBERATE TEST BUG: a copy of the IREF sweep with the supply currents in reverse order (the
    table's ends swapped: the current at 1.5 x IREF reported at 0.5 x IREF and back); the
    supply-current-against-IREF cross-check (settled power-up transient, 0.5 %) must catch it."""
    return {cn: dict(r, supply_current_a=r["supply_current_a"][::-1]) for cn, r in sweep.items()}


def cascade_s11_sign_flipped(s11_db):
    """DELIBERATE TEST BUG: the real-parts cascade's S11 in dB with its sign flipped; the real-parts
    S11 cross-check (the ladder in front of the cell in ngspice, 0.1 dB) must catch it."""
    return -s11_db


def cascade_nf_low(nf_db):
    """DELIBERATE TEST BUG: the real-parts cascade's NF 0.3 dB low; the real-parts NF cross-check
    (ngspice .noise, 0.02 dB) must catch it."""
    return nf_db - 0.3


# ---------------------------------------------------------------- parts and parameters
def low_q_inductors(parts: dict) -> dict:
    """DELIBERATE TEST BUG: a copy of the input network's real parts with the inductors' Q 5 in
    place of 50; the NF rows' limits (nf_all, nf_typ) held against the lossy cascade's NF must
    catch it."""
    return {**parts, "q_l": 5.0}


def comparator_input_wider(p):
    """DELIBERATE TEST BUG: a copy of the comparator's parameters with the input pair one
    manufacturing grid step (5 nm) wider per finger; the comparator record's digest
    (comp_benches.record_digest against converter.yaml's comp_record) must change."""
    return dataclasses.replace(p, w_in=p.w_in + p.ng_in * fc.GRID_UM)


NARROW_RC = ("lna_n64's collector load RC drawn 3 um wide instead of 13 um (over twice rppd's 1.2 mA/um "
             "rating)", "the resistor current-density rating (spec row res_current_density)")


def narrow_collector_load(params, outdir: Path):
    """DELIBERATE TEST BUG: lna_n64 with its collector load RC 3 µm wide in place of 13 µm (the input
    array's collector current through it: over twice rppd's 1.2 mA/µm rating); the resistor
    current-density rating (ixla.signoff.res_rating, spec row res_current_density) must catch
    it.  Writes the damaged netlists (.spice and .cdl, each under the banner line) to outdir;
    returns the damaged parameters and the .spice path."""
    from ixla.blocks.lna import netlist as nl
    q = dataclasses.replace(params, wrc=3e-6)
    kw = {k: v for k, v in dataclasses.asdict(q).items() if k not in ("n", "ic")}
    sp = nl.write(q.n, q.ic, outdir=outdir, **kw)
    for f in (sp, sp.with_suffix(".cdl")):
        f.write_text(fc.banner(*NARROW_RC) + f.read_text())
    return q, sp


# ---------------------------------------------------------------- models
def gm_low_model(extraction, path: Path) -> Path:
    """DELIBERATE TEST BUG: the array's Verilog-A model with the unit transconductance gm 20 % low,
    written to `path` under the banner line (`//`); the model check against the transistor-level
    array (ixla.blocks.array.va_check: S21 within 0.5 dB) must catch it."""
    from ixla.blocks.array import va
    bad = dataclasses.replace(extraction, unit=dict(extraction.unit, gm=0.8 * extraction.unit["gm"]))
    path = Path(path)
    path.write_text(fc.banner("hbt_array model with gm 20 % low", "the Verilog-A model check (S21 within 0.5 dB)",
                              "//") + va.va_text(bad))
    return path


# ---------------------------------------------------------------- bench decks
DECK_DAMAGES = {                  # name: (what the damaged deck does, the clean text, the damaged text)
    "mos_corner": ("the MOS corner mos_tt in place of mos_ss", ".lib cornerMOSlv.lib mos_ss", ".lib cornerMOSlv.lib mos_tt"),
    "temperature": ("27 C in place of 125 C", ".temp 125", ".temp 27"),
    "supply": ("a supply of 1.0 V in place of 0.9 V", "dc 0.9", "dc 1.0"),
    "bias": ("a bias reference of 125 uA in place of 106.25 uA", "dc 1.0625e-04", "dc 1.25e-04"),
    "cap_corner_missing": ("no capacitor corner loaded", ".lib cornerCAP.lib cap_wcs\n", ""),
}


def wrong_decks(good: str) -> dict:
    """DELIBERATE TEST BUG: copies of a bench deck that load another MOS corner, another
    temperature, supply or bias than the spec corner's, or no capacitor corner (DECK_DAMAGES),
    each under the banner line; the deck-against-spec comparison (tests/test_decks_vs_spec.py
    read_deck and check_deck) must catch each."""
    out = {}
    for name, (what, old, new) in DECK_DAMAGES.items():
        assert old in good, f"the clean deck has no {old!r}"
        out[name] = fc.banner(f"bench deck with {what}", "the deck-against-spec comparison") + good.replace(old, new)
    return out


# ---------------------------------------------------------------- the list docs/faults.md is made of
_IREF = "tests/test_crosscheck_lna_iref.py::test_iref_table_planted_swapped_ends_is_caught"
_MATCH = "tests/test_crosscheck_lna_match.py::test_real_parts_planted_errors_are_caught"
_DIGEST = "comparator record digest (comp_benches.record_digest against comp_record)"

FAULTS = [dict(zip(("cell", "fault", "damage", "check", "test"), row)) for row in [
    *[(f"adc_b{b}", "area_x2", "reported layout area doubled", "area cross-check (gdstk's reading of the GDS)",
       "tests/test_crosscheck_area.py::test_adc_area_planted_factor_two_is_caught") for b in (4, 6)],
    *[({"lna": "lna_n64"}.get(block, block), "iref_ends_swapped",
       "IREF sweep's supply currents in reverse order (the table's ends swapped)",
       "supply current against IREF cross-check (settled power-up transient)", f"{_IREF}[{block}]")
      for block in ("lna", "lna_wb", "lna_gnss", "lna_2g4")],
    ("lna_n64", "real_parts_s11_sign", "real-parts cascade's S11 (dB) with its sign flipped",
     "real-parts S11 cross-check (ngspice .sp)", _MATCH),
    ("lna_n64", "real_parts_nf_low", "real-parts cascade's NF 0.3 dB low", "real-parts NF cross-check (ngspice .noise)",
     _MATCH),
    ("lna_n64", "low_q_inductors", "input network's inductors with Q 5 in place of 50",
     "spec rows nf_all and nf_typ (the lossy cascade's NF)",
     "tests/test_lna_match_parts.py::test_planted_fault_low_q_is_caught"),
    ("lna_n64", "narrow_collector_load", "collector load RC 3 µm wide instead of 13 µm",
     "resistor current-density rating (spec row res_current_density)",
     "tests/test_lna_selfheat.py::test_rating_flags_the_planted_resistor_and_passes_the_design"),
    ("adc_comp_w6_l1", "w_in_plus_step", "comparator input pair one grid step wider per finger", _DIGEST,
     "tests/test_adc_converter.py::test_comparator_record_is_of_this_comparator"),
    ("hbt_array_n4", "va_gm_low", "Verilog-A model with the unit gm 20 % low",
     "Verilog-A model check against the transistor-level array (S21 within 0.5 dB)",
     "tests/test_va.py::test_check_fails_on_wrong_model"),
    *[("bench decks", f"deck_{name}", f"a bench deck with {what}", "deck-against-spec comparison (read_deck, check_deck)",
       "tests/test_decks_vs_spec.py::test_read_deck_sees_a_wrong_corner") for name, (what, _, _) in DECK_DAMAGES.items()],
]]
