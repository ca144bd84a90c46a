"""Flash-ADC comparator leaf cell (issue 12), short form: the cell builds on its slice pitch with
its pins, passes the kit's DRC (full deck, density aside) and LVS against its CDL (the planted
faults of tests/faults/adc.py, on copies of the CDL: the VRP input device one grid step shorter,
VIP and VIN swapped in the .SUBCKT line; LVS fails on exactly each), resolves +-1/4 LSB at the
typical corner, its Monte Carlo offset (20 runs, kit mismatch libraries, fixed seed) stays inside
the trim range and below the stated limit after calibration, and it decides within half a clock
period at the slow corner.
Long form: `python -m ixla.blocks.adc.comp_benches long` (docs/adc_comparator.md)."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ixla import ROOT
from ixla.blocks.adc import comp_benches as cb
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import comparator_layout as cl
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.sim.ngspice import run_many
from ixla.views import cdl as cdlv
from ixla.views import lef, pins, sym

from faults import adc as fa
from faults import common as fc

SLOW = ("mos_ss", -40, 1.08)
LIMITS = comp.design_data()["limits"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("adc_comp")
    return root, cl.write_views(root=root / "cells")


@pytest.fixture(scope="module")
def results(built):
    """DRC, LVS (the clean CDL and the two damaged copies) and the benches, two jobs at a time."""
    root, folder = built
    p = comp.design()
    name = comp.cell_name(p)
    gds, cdl = folder / f"{name}.gds", folder / f"{name}.cdl"
    made = fa.lvs_damages(gds, cdl, name, root / "damaged")
    net = cb.write_netlist(p, path=root / "comp.spice")
    q = cb.lsb()
    vids = [q / 4, -q / 4, q / 4, -q / 4]
    calls = [cb.functional_calls(net, p, cb.TYP, vids, name="t_func"),
             cb.functional_calls(net, p, SLOW, vids, name="t_slow")]
    calls += [cb.offset_calls(net, p, cb.TYP, 10, cb.MC_SEED + k, name="t_mc") for k in (0, 10)]
    with ThreadPoolExecutor(max_workers=2) as ex:
        drc = ex.submit(run_drc, gds, name, root / "drc")
        lvs = ex.submit(run_lvs, gds, cdl, name, root / "lvs", ports=cl.ports(p))
        damaged = {k: ex.submit(fc.lvs_on_clean_layout, lvs, d["gds"], d["cdl"], name, root / f"lvs_{k}",
                                ports=cl.ports(p)) for k, d in made.items()}
        sims = run_many(calls, workers=2)
        out = dict(drc=drc.result(), lvs=lvs.result(), damaged={k: (made[k], f.result()) for k, f in damaged.items()},
                   gds=gds)
    out["func"] = cb.functional_reduce(sims[0], cb.TYP, vids)
    out["slow"] = cb.functional_reduce(sims[1], SLOW, vids)
    mc = [cb.offset_reduce(s) for s in sims[2:]]
    out["mc"] = {k: sum((m[k] for m in mc), []) for k in ("raw", "trimmed", "codes")}
    return out


def test_cell_builds_on_its_pitch(built):
    _, folder = built
    p = comp.design()
    name = comp.cell_name(p)
    for ext in cl.VIEWS:
        assert (folder / f"{name}.{ext}").is_file(), ext
    cell = cl.comparator_cell(p)
    pitch = float(comp.design_data()["layout"]["slice_pitch"])
    bb = cell.dbbox()
    assert abs(bb.height() - pitch) < 1e-6 and bb.bottom == 0 and bb.left == 0
    got = pins.cell_pins(cell)
    assert set(got) == set(comp.pins(p.trim_bits))
    # VIP/VIN/CLK rails run the full height; VDD/VSS at the top/bottom edge; VRP/VRN on the
    # left edge, outputs and trim bits on the right edge
    for n in ("VIP", "VIN", "CLK"):
        b = got[n][1][0]
        assert got[n][0] == "Metal4" and b.bottom == 0 and abs(b.top * 0.001 - pitch) < 1e-6
    assert got["VSS"][1][0].bottom == 0 and abs(got["VDD"][1][0].top * 0.001 - pitch) < 1e-6
    assert all(got[n][1][0].left == 0 for n in ("VRP", "VRN"))
    right = cell.bbox().right
    assert all(got[n][1][0].right == right for n in ("OUTP", "OUTN", "TP0", "TN4"))
    text = (folder / f"{name}.lef").read_text()
    assert abs(lef.lef_size(text)[1] - pitch) < 1e-3
    assert sym.symbol_pins((folder / f"{name}.sym").read_text()) == list(comp.pins(p.trim_bits))
    # the CDL holds the same devices as the SPICE netlist, M-elements for the kit's LVS
    c = cdlv.parse_devices((folder / f"{name}.cdl").read_text())
    s = cdlv.parse_devices((folder / f"{name}.spice").read_text())
    assert len(c) == len(s) == len(comp.devices(p)) and all(d[0].startswith("M") for d in c)


def test_drc_clean(results):
    r = results["drc"]
    assert r.passed and r.errors == 0, r.summary()


def test_lvs_match(results):
    r = results["lvs"]
    assert r.passed, r.summary()
    p = comp.design()
    assert f"W={p.w_in:g}u" in r.extracted and f"L={p.l_in:g}u" in r.extracted, r.extracted[:400]


def test_size_step_fails_lvs_on_that_alone(results):
    """The VRP input device (M3) one grid step shorter in a copy of the CDL: LVS fails on that
    device's L alone, the clean CDL passes, the layout is the clean one."""
    made, r = results["damaged"]["size_step"]
    assert fa.item3_problems(results["lvs"], r, made, "size_step", cl.ports(comp.design()), results["gds"]) == [], \
        r.summary()
    assert made["record"]["device"] == "M3" and made["record"]["new"] == pytest.approx(comp.design().l_in - 0.005)


def test_port_swap_fails_lvs_on_those_alone(results):
    made, r = results["damaged"]["port_swap"]
    assert fa.item3_problems(results["lvs"], r, made, "port_swap", cl.ports(comp.design()), results["gds"]) == [], \
        r.summary()


def test_resolves_quarter_lsb_at_tt(results):
    rows = results["func"]
    assert [r["bit"] for r in rows] == [1, 0, 1, 0]
    assert all(r["full_swing"] for r in rows)


def test_offset_monte_carlo(results):
    """20 runs at mos_tt_mismatch: the raw offset stays inside the trim range (no run clips at
    the end code) and the calibrated offset is below the stated limit."""
    mc = results["mc"]
    raw, trim, codes = np.array(mc["raw"]), np.array(mc["trimmed"]), mc["codes"]
    cmax = 2 ** comp.design().trim_bits - 1
    assert len(raw) == 20
    assert raw.std(ddof=1) > 1e-3                      # mismatch is really drawn
    assert raw.std(ddof=1) < LIMITS["sigma_raw"], raw.std(ddof=1)
    assert max(abs(c) for c in codes) < cmax, codes
    assert trim.std(ddof=1) < LIMITS["sigma_trim"], trim.std(ddof=1)
    assert np.max(np.abs(trim - trim.mean())) < 4 * LIMITS["sigma_trim"]


def test_decides_within_half_period_at_slow_corner(results):
    rows = results["slow"]
    half = 0.5 / cb.conditions()["fs"]
    assert [r["bit"] for r in rows] == [1, 0, 1, 0]
    touts = [r["t_out"] for r in rows[1:]]             # outputs toggle from the 2nd period on
    assert all(t is not None and t < half for t in touts), touts


def test_bad_parameters_rejected():
    with pytest.raises(ValueError, match="w_in"):
        comp.design(w_in=6.01)
    with pytest.raises(ValueError, match="l_in"):
        comp.design(l_in=0.1)
    with pytest.raises(ValueError, match="unknown"):
        comp.design(w_foo=1.0)
    with pytest.raises(ValueError, match="pitch"):
        cl.comparator_cell(comp.design(), pitch=10.0)


def test_linearity_yield_model():
    """The yield model behind the offset target: sigma = 0.1 LSB gives ~97 %, 3 sigma = 0.5 LSB
    (sigma 0.167 LSB) gives ~10 % (the kit notes, "Mismatch")."""
    assert 0.95 < cb.linearity_yield(0.10, n=40_000) < 0.99
    assert cb.linearity_yield(0.167, n=40_000) < 0.15


def test_threshold_fit_recovers_memory():
    """decision_reduce measures every small-input decision against the threshold the previous
    decision left: from the decision deck's inputs (1 mV .. 10 uV after +-20 mV), decided by a
    comparator whose threshold sits at -156 uV after a positive and +157 uV after a negative large
    input (as measured at ss/-40 C) with decision times t = c - tau ln|vid - th|, fit_thresholds
    recovers both thresholds and tau; with every input decided one way after a sign (the
    threshold beyond the inputs) it finds none (bracketed False, tau_in nan)."""
    vids = cb.decision_vids(cb.lsb())
    v = np.array([x for i, x in enumerate(vids) if i >= 4 and abs(x) < cb.BIG])
    prev = np.array([np.sign(vids[i - 1]) for i, x in enumerate(vids) if i >= 4 and abs(x) < cb.BIG])
    th = np.where(prev > 0, -156e-6, 157e-6)
    t = 0.3e-9 - 111e-12 * np.log(np.abs(v - th))
    bit = (v > th).astype(int)
    assert bit.tolist() != (v > 0).astype(int).tolist()          # the memory flips some decisions
    f = cb.fit_thresholds(v, prev, bit, t)
    assert f["bracketed"] and f["rms"] < 1e-15
    assert f["th_pos"] == pytest.approx(-156e-6, abs=0.01e-6) and f["th_neg"] == pytest.approx(157e-6, abs=0.01e-6)
    assert f["tau_in"] == pytest.approx(111e-12, rel=1e-4, abs=0)
    none = cb.fit_thresholds(v, prev, np.ones_like(bit), t)
    assert not none["bracketed"] and np.isnan(none["tau_in"])


def _fake_corner(p_meta, p_fs, settle):
    kick = dict(peak=5e-3, q_edge=2e-14, c_kb=2e-14, at_sample=2e-5, settle_0p1mV=settle)
    return dict(decision=dict(correct_qlsb=True, t_latch_qlsb=3e-10, t_out_qlsb=4.5e-10, tau=3e-11, tau_in=3e-11,
                              dv_meta=1e-9, p_meta=p_meta, wrong_small=0, n_small=12, t_latch_small={"1e-05": 6e-10}),
                functional={"+0.0000": True}, power=dict(e_conv=p_fs / 5e8, p_fs=p_fs, e_clk=5e-15, p_total_fs=p_fs),
                kick=dict(vrp=kick, vrn=kick), noise=dict(sigma_n=4e-4, gamma=0.8), cin={"+0.0000": 2.5e-14})


def test_doc_tables_from_results(tmp_path):
    """The long form's doc tables are generated from its JSON: the worst case of each figure is
    found over the corners and held against its limit (the metastability row of spec/adc.yaml,
    the comparators' share of the power row, kickback settled before the next edge), and the
    generated parts of docs/adc_comparator.md are replaced between their markers, repeatably."""
    rng = np.random.default_rng(3)
    raw, tr = list(rng.normal(0, 0.011, 40)), list(rng.normal(0, 7e-4, 40))
    mc = dict(raw=raw, trimmed=tr, codes=[int(x / 2.5e-3) for x in raw], n=40, sigma_raw=float(np.std(raw, ddof=1)),
              mean_raw=0.0, sigma_trim=float(np.std(tr, ddof=1)), mean_trim=0.0, max_code=10, code_range_sigma=6.0,
              shapiro_p_raw=0.5, shapiro_p_trim=0.4, yield_trim=0.999)
    res = dict(form="long", cell="adc_comp_x", lsb=cb.lsb(), conditions=cb.conditions(), mc={"mos_tt/27/1.2@+0.0000": mc},
               corners={"mos_tt/27/1.2": _fake_corner(2e-9, 1.9e-4, 9e-10),
                        "mos_ss/-40/1.08": _fake_corner(1.7e-4, 2.6e-4, 1e-9)}, errors={}, run={})
    s = cb.summary(res)
    assert s["p_meta"]["corner"] == "mos_ss/-40/1.08" and s["p_meta"]["ok"] is False
    assert s["power"]["value"] == 2.6e-4 and s["power"]["ok"] is False        # > (20 - 6.05) mW / 63
    assert s["kick_settle"]["ok"] is False                                     # = T/2: not settled
    assert s["sigma_trim"]["ok"] is True and s["cin"]["ok"] is True
    md = tmp_path / "adc_comparator.md"
    md.write_text((ROOT / "docs" / "adc_comparator.md").read_text())
    once = cb.write_doc(res, md).read_text()
    assert "| mos_ss/-40/1.08 |" in once and "metastability error rate at 500 MS/s: 0.00017" in once
    assert cb.write_doc(res, md).read_text() == once
