"""The flash converter adc_b<B> (issue 13), short form: its netlists, its layout signed off (adc_b4:
the kit's full DRC without density and deep LVS; adc_b6: deep LVS), and the table's figures of
adc_b6 on the schematic slice array at the corners CI holds, typical and the two extremes
(tests/ci_scope.py; tests/conftest.py: adc_sch, adc_layout; `make adc-sch` runs every corner).
Each figure asserted here is a measured one; the rows the design misses stand in
spec/unmet.yaml (tests/test_unmet.py holds the list to this run)."""
import math

import numpy as np
import pytest

from ixla.blocks.adc import adc_benches as ab
from ixla.blocks.adc import converter as C
from ixla.blocks.adc import encoder as E
import ci_scope
from faults import copies, reducers


def test_netlist_ports_and_hierarchy():
    for b in C.BITS:
        sp, cdl = C.spice(b), C.cdl(b)
        assert f".subckt {C.cell_name(b)} " + " ".join(C.ports(b)) in sp
        assert f".SUBCKT {C.cell_name(b)} " in cdl
        # every slice on its own taps, one encoder input each
        core = C.core_text(b)
        assert core.count(C.slice_name()) == 2 ** b - 1 + 0
        assert all(f" ta{k} tb{k} " in core for k in range(1, 2 ** b))
    n4, n6 = C.device_count(4), C.device_count(6)
    assert n6 > 3 * n4 > 0


def test_bad_resolution_is_one_clear_error():
    for bad in (3, 7, 6.0, True, "6"):
        with pytest.raises(ValueError, match=r"^b \(resolution\) must be one of"):
            C.cell_name(bad)


def test_comparator_record_is_of_this_comparator(monkeypatch):
    """The short form's p_meta and linearity yield come from converter.yaml's comp_record (the
    comparator's long form, too long for CI).  The record carries the digest of the netlist, the
    bench templates and the conditions it was measured on: it must be this comparator's, and any
    change of them must show in the digest (the changes: tests/faults/copies.py and reducers.py)."""
    from ixla.blocks.adc import comp_benches as CB
    from ixla.blocks.adc import comparator as comp
    rec = C.design()["comp_record"]
    assert rec["digest"] == CB.record_digest(), (
        "the comparator, its decision/MC benches or conditions changed since comp_record was measured: "
        "run make adc-comp-long, then python -m ixla.blocks.adc.adc_benches --record-comp")
    p = comp.design()
    assert CB.record_digest(copies.comparator_input_wider(p)) != rec["digest"]   # a grid step a finger
    monkeypatch.setattr(CB, "conditions", reducers.cload_doubled(CB.conditions))
    assert CB.record_digest() != rec["digest"]


def test_layout_signed_off(adc_layout):
    b4, b6 = adc_layout[4], adc_layout[6]
    assert b4["drc"].passed and b4["drc"].errors == 0, b4["drc"].by_rule
    assert b4["lvs"].passed, b4["lvs"].outcome
    assert b6["lvs"].passed, b6["lvs"].outcome
    # the extracted top holds the column, the control block and the encoder as own cells
    for name in (C.core_name(6), C.ctrl_name(6), E.cell_name(6)):
        assert f".SUBCKT {name}" in b6["lvs"].extracted
    a = adc_layout["results"]["area_mm2"]
    assert 0 < a[4] < a[6]
    assert adc_layout["results"]["corners"]["layout"]["area"] == a[6]


def test_static_transfer_at_the_ci_corners(adc_sch):
    """Every transition decided: DNL and INL are linearity()'s of the thresholds.  A transition
    whose search ended at its bracket's edge (ff_hot: 7 at present) is undecided: its threshold
    and the static figures are not measured (None, each with its reason), never the clipped
    levels' numbers."""
    q = ab.lsb(6)
    assert sorted(adc_sch["corners"]) == sorted(ci_scope.ADC_CORNERS)
    for co in ci_scope.ADC_CORNERS:
        f, d = adc_sch["corners"][co], adc_sch["detail"][co]
        lv = np.array(d["search_levels"])
        und = sorted(d["undecided"]["low"] + d["undecided"]["high"])
        assert len(lv) == 63 and np.all(np.isfinite(lv)) and len(und) == d["at_bracket_edge"]
        assert [k + 1 for k, x in enumerate(d["thresholds"]) if x is None] == und
        # levels in order over the (compressed) full scale
        assert np.all(np.diff(lv) > -q) and 0.4 * 63 * q < lv[-1] - lv[0] < 1.1 * 63 * q
        if und:
            for k in ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "fs_msps"):
                assert f[k] is None and "undecided" in d["not_measured"][k], (co, k)
        else:
            r = ab.linearity(np.array(d["thresholds"]), q)
            assert math.isclose(r["dnl_max_lsb"], f["dnl_max_lsb"]) and math.isclose(r["inl_max_lsb"], f["inl_max_lsb"])
        assert max(abs(c) for c in d["codes"]) <= 31
        assert 1e-3 < f["power_w"] < 0.05


def test_dynamic_and_typ_figures(adc_sch):
    t = adc_sch["corners"]["typ"]
    d = adc_sch["detail"]["typ"]
    assert 4.0 < t["enob_low_bit"] < 6.1 and 4.0 < t["enob_nyq_bit"] < 6.1
    assert t["sfdr_dbc"] > 25
    assert ("nyq_jitter" in d) == ci_scope.ADC_JITTER      # the jittered sine, when CI runs it (tests/ci_scope.py)
    if "nyq_jitter" in d:
        assert 4.0 < d["nyq_jitter"]["enob_bit"] <= t["enob_nyq_bit"] + 0.1
    assert t["resolution_bit"] == 6.0
    assert 0.5e-12 < t["cin_f"] < 5e-12
    assert t["latency_cycles"] == 2.0 and d["digital_mismatches"] == 0
    assert 0 <= t["lin_yield_pct"] <= 100
    assert math.isclose(t["fom_j"], t["power_w"] / (2 ** t["enob_low_bit"] * 500e6))


def test_jittered_clock_and_samples():
    """The jittered near-Nyquist sine (a datasheet figure; CI runs it at typ, tests/ci_scope.py): the
    bench clock's edges and the sine's sample instants move by a Gaussian of the stated rms, with
    a fixed seed (the same record every run), and without jitter the clock is an ideal pulse."""
    T, tr, ncyc, jit = 2e-9, 20e-12, 400, 1e-12
    assert ab.clock_source(T, tr, 1.2, ncyc).startswith("Vclk clk 0 pulse(")
    pwl = ab.clock_source(T, tr, 1.2, ncyc, jitter=jit)
    assert pwl == ab.clock_source(T, tr, 1.2, ncyc, jitter=jit)
    t = np.array([float(x) for x in pwl.split("pwl(")[1].rstrip(")").split()[0::2]][1:])
    mid = (t[0::2] + t[1::2]) / 2                               # each edge's centre
    ideal = np.array([T / 2 + n * T + k * T / 2 for n in range(ncyc + 1) for k in (0, 1)])
    err = mid - ideal
    assert 0.8 * jit < err.std() < 1.2 * jit and abs(err.mean()) < 0.2 * jit
    th = [ab.ideal_threshold(6, k) for k in range(1, 64)]
    a, b_ = ab.sine_plan(6, 64, 31, th, jitter=jit), ab.sine_plan(6, 64, 31, th)
    dt = (a["ph"] - b_["ph"]) / (2 * np.pi * a["fin"])
    assert 0 < dt.std() < 3 * jit
