"""The flash-ADC leaf cells' sixth view, Verilog-A (issue 12; docs/adc_va.md): every model has its
cell's pins; compiled by openvaf and run in ngspice on the same bench as the transistor-level
cell at the typical corner it agrees with it (ixla.blocks.adc.va_check): ladder taps within
0.1 % and DC resistance within 1 % (B = 4, 5, 6); comparator decisions at +-1, 2, 3 LSB about
three thresholds, output time within 15 %, energy per conversion and input capacitance within
15 %, and its trim pins at full code; every gate cell's truth table; the B = 4 encoder's registered codes over every code and its
single and double bubbles (and B = 6 against the gate-level model).  The planted faults of
tests/faults/adc.py, each on a copy of the generated model text (a ladder segment at 2x, the
comparator's outputs swapped), must fail the proof.  A few minutes in all."""
import subprocess

import pytest
import yaml

from ixla import ROOT
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.blocks.adc import ladder as L
from ixla.blocks.adc import va_check as VC
from ixla.blocks.adc.va import subckt_pins
from ixla.blocks.adc.va_comp import comp_figures, comp_va
from ixla.blocks.adc.va_ladder import ladder_segment, ladder_va
from ixla.blocks.adc.va_logic import enc_va, gate_va

from faults import adc as fa


def _module_pins(text: str) -> list[str]:
    head = text[text.index("module "):]
    return [x.strip() for x in head[head.index("(") + 1:head.index(")")].split(",")]


# ---------------------------------------------------------------- ladder
@pytest.mark.parametrize("b", [4, 5, 6])
def test_ladder_model_matches_netlist(b):
    r = VC.ladder_check(b)
    assert r["max_tap_rel"] <= VC.TAP_TOL and abs(r["rdc_rel"]) <= VC.R_TOL, VC.ladder_table([r])
    # the reference is the real ladder: 2^B segments of the design's nominal value (ladder.yaml)
    assert r["rdc_ref"] == pytest.approx(2 ** b * L.design()["design"][b]["r_seg"], rel=0.01)
    # and the model is written from the kit's card, not fitted to the run: R per segment as written
    assert ladder_segment(b)["r"] * 2 ** b == pytest.approx(r["rdc_va"], rel=1e-6)


def test_ladder_fault_is_caught(tmp_path):
    """Segment S5 (t4-t5) of the B = 4 model at 2x, in a copy of the generated text: the taps move
    by far more than 0.1 % and the check fails; the generated model passes the same check."""
    assert VC.ladder_check(4)["ok"]
    text = fa.ladder_va_segment_2x(ladder_va(4), "t4", "t5")
    assert text.startswith("// DELIBERATE TEST BUG:")
    r = VC.ladder_check(4, VC.model(text, L.ladder_name(**L.design_params(4)), tmp_path))
    assert not r["ok"] and r["max_tap_rel"] > 10 * VC.TAP_TOL, VC.ladder_table([r])
    assert r["rdc_rel"] == pytest.approx(1 / 16, rel=0.01)


# ---------------------------------------------------------------- comparator
@pytest.fixture(scope="module")
def comp_result():
    return VC.comp_check()


def test_comparator_model_matches_cell(comp_result):
    r = comp_result
    assert len(r["rows"]) == 2 * len(VC.COMP_LSB) * len(VC.COMP_VRD)
    assert r["agree"], VC.comp_table(r)
    assert r["max_t_rel"] <= VC.T_OUT_TOL, VC.comp_table(r)
    assert r["max_e_rel"] <= VC.E_TOL and abs(r["cin_rel"]) <= VC.CIN_TOL, VC.comp_table(r)
    # full-swing outputs held by the model at every decision
    assert min(x["swing_va"] for x in r["rows"]) > 0.9 * VC.TYP["vdd"]
    # the cell's own figures: decisions in 300-500 ps at typ, tens of fF at the input
    assert 300e-12 < min(x["t_ref"] for x in r["rows"]) and max(x["t_ref"] for x in r["rows"]) < 500e-12
    assert 10e-15 < r["cin"]["spice"] < 60e-15


def test_comparator_fault_is_caught(comp_result, tmp_path):
    """Outputs swapped in a copy of the generated text: every decision disagrees and the check
    fails, where the generated model passes it."""
    assert comp_result["ok"], VC.comp_table(comp_result)
    text = fa.comp_va_outputs_swapped(comp_va())
    assert text.startswith("// DELIBERATE TEST BUG:")
    r = VC.comp_check(VC.model(text, comp.cell_name(comp.design()), tmp_path))
    assert not r["agree"] and not r["ok"]
    assert all(x["bit_va"] != x["bit_ref"] for x in r["rows"])


def test_comparator_trim_pins():
    """Full trim code +31 (TP high) raises the threshold above +3 LSB on cell and model alike,
    -31 (TN high) lowers it below -3 LSB."""
    r = VC.comp_trim_check()
    assert r["ok"], r["codes"]
    assert set(r["codes"][31]["model"]) == {0} and set(r["codes"][-31]["model"]) == {1}


def test_comparator_model_from_record():
    """The model's regeneration time constant and trim step are the record's, its pins the
    subckt's, in order."""
    rec = yaml.safe_load((ROOT / "ixla/blocks/adc/converter.yaml").read_text())["comp_record"]
    fig = comp_figures()
    assert fig["tau_in"] == rec["decision"]["mos_tt/27/1.2"]["tau_in"]
    assert fig["trim_step"] == rec["mc"]["step"]
    text = comp_va(fig=fig)
    p = comp.design()
    assert _module_pins(text) == subckt_pins(comp.spice(p)) == list(comp.pins(p.trim_bits))
    assert f"parameter real tau = {fig['tau_in']:.6e}" in text


# ---------------------------------------------------------------- gates and encoder
@pytest.fixture(scope="module")
def gates_result():
    return VC.gates_check()


def test_gate_truth_tables(gates_result):
    r = gates_result
    specs, tmpl = G.library()
    assert {x["cell"] for x in r["rows"]} == {G.cell_name(s, tmpl) for s in specs}
    for x in r["rows"]:
        assert x["ref_ok"] and x["va_ok"] and x["same"], VC.gates_table(r)
        # timing written from the cell's measurement: the model's delay within 10 %
        assert abs(x["tpd"][1] / x["tpd"][0] - 1) < 0.1, VC.gates_table(r)
    for s in specs:
        t = gate_va(s, tmpl, r["timing"][G.cell_name(s, tmpl)])
        assert _module_pins(t) == s.ports


def test_encoder_b4_transistor_level(gates_result):
    """Short form: every B = 4 code and 8 single and 8 double bubbles (fixed seed) against the
    transistor-level encoder at typ; every bubble is the long form's (below), and every one at the
    worst corner is tests/test_adc_gates.py's transistor-level check."""
    r = VC.enc_check(4, timing=gates_result["timing"]["enc"], sample=8)
    assert r["patterns"] == 16 + 8 + 8 and r["mismatches"] == 0 and r["ref_vs_logic"] == 0, VC.enc_table([r])
    assert abs(r["t_cq"][1] / r["t_cq"][0] - 1) < 0.2, VC.enc_table([r])


@pytest.mark.slow
def test_encoder_b4_transistor_level_every_bubble(gates_result):
    r = VC.enc_check(4, timing=gates_result["timing"]["enc"])
    assert r["patterns"] == 108 and r["mismatches"] == 0 and r["ref_vs_logic"] == 0, VC.enc_table([r])


def test_encoder_b6_logic(gates_result):
    r = VC.enc_check(6, reference="logic", timing=gates_result["timing"]["enc"])
    assert r["patterns"] > 400 and r["mismatches"] == 0, VC.enc_table([r])
    assert _module_pins(enc_va(6, gates_result["timing"]["enc"])) == E.ports(6)


def test_ladder_pins():
    for b in (4, 5, 6):
        assert _module_pins(ladder_va(b)) == L.ports(b)


# ---------------------------------------------------------------- make
def test_make_va_targets(tmp_path):
    def make(*a):
        return subprocess.run(["make", "-C", str(ROOT), f"BUILD={tmp_path}", *a], capture_output=True, text=True)
    r = make(str(tmp_path / "deps.mk"), str(tmp_path / "adc_leaf_names.mk"))
    assert r.returncode == 0, r.stderr
    out = make("-n", "adc-leaves").stdout
    c = comp.cell_name(comp.design())
    assert "ixla.blocks.adc.va_comp" in out and f"ixla.views.va {tmp_path}/cells/{c}/{c}.va -o {tmp_path}/cells/{c}/{c}.osdi" in out
    for b in (4, 5, 6):
        assert f"va_ladder {b}" in out and f"va_logic enc {b}" in out
    assert "va_logic gates" in out
    # a ladder's model is remade when the ladder changes, the comparator's is not
    n = L.ladder_name(**L.design_params(6))
    for f in (tmp_path / "cells" / c / f"{c}.va", tmp_path / "cells" / n / f"{n}.va"):
        f.parent.mkdir(parents=True, exist_ok=True)
        f.touch()
    r = make("-n", "-W", "ixla/blocks/adc/ladder.py", str(tmp_path / "cells" / n / f"{n}.va"),
             str(tmp_path / "cells" / c / f"{c}.va"))
    assert "va_ladder 6" in r.stdout and "va_comp" not in r.stdout, r.stdout
