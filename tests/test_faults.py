"""Planted faults (issue 5): each fault, made in a scratch copy by ixla.blocks.lna.faults, is caught by the
check named for it, and the un-faulted reference (the chosen design, its layout) passes that
same check, so the catch is due to the fault.  One reference layout build serves every layout
fault; the kit's DRC/LVS jobs run two at a time beside the benches (about 1 min on 2 cores)."""
import re

import pytest

from ixla.blocks.lna import faults


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    return faults.run_all(tmp_path_factory.mktemp("faults"), corners=("typ",), jobs=2)


def _row(rows, rid, corner="typ"):
    return faults.row_result(rows, rid, corner)


def _devices(extracted: str) -> list[str]:
    return [l for l in extracted.replace("\n+ ", " ").splitlines() if re.match(r"^[MQRC]\$", l)]


def test_unit_count_fails_noise_figure(res):
    f = res["faults"]["unit_count"]
    assert f["n"] == f["n_design"] // 4
    bad, ref = _row(res["spec_unit_count"], "nf_typ"), _row(res["spec_reference"], "nf_typ")
    assert ref["pass"], f"reference NF {ref['value']:.3f} dB should meet {ref['limit']} dB"
    assert not bad["pass"] and bad["value"] > bad["limit"], bad
    assert bad["value"] > ref["value"] + 0.3          # the fault, not noise of the run


def test_mirror_ratio_fails_a_spec_row(res):
    bad = [r for r in res["spec_mirror_ratio"] if not r["pass"]]
    assert bad, "mirror 2x: every spec row still passes"
    for r in bad:                                      # each row it fails, the reference meets
        assert _row(res["spec_reference"], r["row"], r["corner"])["pass"], r
    # the supply current is what a 2x mirror moves: the bias doubles towards it
    cur = _row(res["spec_mirror_ratio"], "supply_current")
    assert not cur["pass"] and cur["value"] > _row(res["spec_reference"], "supply_current")["value"] * 1.3


def test_mirror_ratio_fails_lvs(res):
    """Same layout (right mirror) against the CDL with N2 at 2x: LVS must fail."""
    assert res["lvs_reference"].passed, res["lvs_reference"].summary()
    r = res["lvs_mirror_ratio"]
    assert not r.passed, r.summary()
    assert "w=20u" in res["faults"]["mirror_ratio"]["cdl_line"]
    widths = {m.group(1) for m in re.finditer(r"sg13_lv_nmos .*?W=(\S+)", r.extracted.replace("\n+ ", " "))}
    assert widths == {"10u"}                           # the layout's mirror is unchanged


def test_emitter_cut_fails_lvs(res):
    n = res["faults"]["reference"]["params"].n
    r = res["lvs_emitter_cut"]
    assert res["lvs_reference"].passed and not r.passed, r.summary()
    assert res["faults"]["emitter_cut"]["removed_vias"] > 0
    q = [d for d in _devices(r.extracted) if "npn13G2" in d]
    assert any(d.endswith(f"m={n - 1}") for d in q)                  # N-1 units still joined
    assert any(d.split()[3] not in ("GND", "GNDRF") and d.split()[2] == "IN" for d in q)   # one floats


def test_net_short_fails_lvs(res):
    r = res["lvs_net_short"]
    assert res["lvs_reference"].passed and not r.passed, r.summary()
    ports = next(l for l in r.extracted.splitlines() if l.startswith(".SUBCKT")).split()[2:]
    a, b = res["faults"]["net_short"]["nets"]
    assert f"{a}|{b}" in ports or f"{b}|{a}" in ports, ports


def test_net_open_fails_lvs(res):
    r, ref = res["lvs_net_open"], res["lvs_reference"]
    assert ref.passed and not r.passed, r.summary()

    def on_vcc(text):
        return sum(" VCC " in f" {d} " for d in _devices(text))
    assert on_vcc(r.extracted) < on_vcc(ref.extracted)


def test_spacing_cut_fails_drc(res):
    ref, r = res["drc_reference"], res["drc_spacing_cut"]
    assert ref.passed and ref.errors == 0, ref.summary()
    assert not r.passed and set(r.by_rule) == {res["faults"]["spacing_cut"]["rule"]} == {"M4.b"}, r.summary()   # that rule, by name, alone
    f = res["faults"]["spacing_cut"]
    assert f["gap_um"] == pytest.approx(f["min_space_um"] - 0.005, abs=1e-9)   # one grid step below the rule


def test_size_step_fails_lvs_naming_the_device(res):
    """N2 one grid step (5 nm) wider in the CDL only: LVS fails with a property error on N2's W."""
    r, f = res["lvs_size_step"], res["faults"]["size_step"]
    assert res["lvs_reference"].passed and not r.passed, r.summary()
    assert f["step_um"] == 0.005 and f"w={f['w_um'] + 0.005:g}u" in f["cdl_line"]
    assert [(d["device"], d["status"]) for d in r.devices] == [("N2", "MatchWithWarning")], r.devices
    assert r.devices[0]["differ"] == [f"W {f['w_um']:g} vs {f['w_um'] + 0.005:g}"]
    assert "N2" in r.summary()


def test_report_says_every_fault_caught(res):
    text, ok = faults.report(res)
    assert ok, text
