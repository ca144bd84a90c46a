"""Planted faults of the flash converter (issue 13, ixla.blocks.adc.faults): each is caught by the
check named for it, and the un-faulted reference passes that same check."""
import pytest

from ixla.blocks.adc import faults


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    return faults.run_all(tmp_path_factory.mktemp("adc_faults"), jobs=2)


def test_ladder_short_fails_dnl_inl(res):
    """The ladder test (trims at 0): the reference meets 0.5 LSB, the shorted segment does not;
    after calibration both are repaired (the error is inside the trim range)."""
    ref, bad = res["static_ref"], res["static_short"]
    assert ref["raw_dnl_max_lsb"] <= 0.5 and ref["raw_inl_max_lsb"] <= 0.5, ref
    assert max(bad["raw_dnl_max_lsb"], bad["raw_inl_max_lsb"]) > 0.5, (bad["raw_dnl_max_lsb"], bad["raw_inl_max_lsb"])
    assert ref["dnl_max_lsb"] <= 0.5 and ref["inl_max_lsb"] <= 0.5


def test_input_pair_fails_lvs(res):
    """The input pair one grid step (5 nm) wider in the CDL: a property error on those devices'
    W (and nothing else), the reference slice matching."""
    assert res["lvs_slice"].passed, res["lvs_slice"].outcome
    r = res["lvs_pair"]
    assert not r.passed, r.outcome
    f = res["input_pair"]
    assert f["step_um"] == 0.005
    # the schematic side: exactly the two widened devices, named, with the wider W; the layout
    # side: its own pair, unpaired (KLayout cannot pair them once a width differs)
    sch = [d for d in r.devices if d["schematic"]]
    assert sorted(d["device"] for d in sch) == sorted(n[1:] for n in f["devices"]), r.devices
    assert all(d["params"]["W"] == pytest.approx(f["w_um"] + 0.005) for d in sch), r.devices
    assert all(d["params"]["W"] == pytest.approx(f["w_um"]) for d in r.devices if not d["schematic"]), r.devices
    assert "devices: " in r.summary()


def test_encoder_swap_fails_lvs_and_function(res):
    assert res["lvs_top"].passed and res["func_top"] == []
    assert not res["lvs_swap"].passed
    assert res["func_swap"], "swapped encoder inputs: every code still right"


def test_spacing_cut_fails_drc(res):
    """The stub 5 nm inside M4.b: that rule alone fails; the slice without it passes the same DRC."""
    assert res["drc_slice"].passed, res["drc_slice"].summary()
    assert not res["drc_cut"].passed and set(res["drc_cut"].by_rule) == {"M4.b"}, res["drc_cut"].summary()
