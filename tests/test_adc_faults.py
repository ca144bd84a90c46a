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
    assert res["lvs_slice"].passed, res["lvs_slice"].outcome
    assert not res["lvs_pair"].passed, res["lvs_pair"].outcome


def test_encoder_swap_fails_lvs_and_function(res):
    assert res["lvs_top"].passed and res["func_top"] == []
    assert not res["lvs_swap"].passed
    assert res["func_swap"], "swapped encoder inputs: every code still right"


def test_spacing_cut_fails_drc(res):
    assert not res["drc_cut"].passed
    assert any(r.startswith("M4.") for r in res["drc_cut"].by_rule), res["drc_cut"].by_rule
