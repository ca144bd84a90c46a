"""Flash-ADC reference ladder (ixla.blocks.adc.ladder): build, views, kit DRC (full deck, no
density; one run over a sheet of B = 4, 5, 6) and LVS for B = 4, 5, 6; the planted faults of
tests/faults/adc.py on copies of each CDL (one segment's w or l one grid step off, two ports swapped in the .SUBCKT line)
fail LVS on exactly that damage; tap voltages at res_typ;
Monte Carlo INL on res_typ_mismatch (fixed seed, 24 runs, reproducible); kickback settling of
the worst tap within half a period at the worst corner."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ixla.blocks.adc import ladder as L
from ixla.layout import sheet
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.views import lef, sym

from faults import adc as fa
from faults import common as fc

LVS_BS = (4, 5, 6)
SHEET = "adc_ladders_sheet"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("ladder")
    out = {b: L.write_views(root / "cells", b=b) for b in LVS_BS}
    made = {b: fa.lvs_damages(d / f"{d.name}.gds", d / f"{d.name}.cdl", d.name, root / "damaged") for b, d in out.items()}
    lad_sheet = sheet.merge([(d / f"{d.name}.gds", d.name) for d in out.values()], root / "sheet.gds", top=SHEET)
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs["drc"] = ex.submit(run_drc, lad_sheet, SHEET, root / "drc")     # one run over B = 4, 5, 6
        for b, d in out.items():
            n = d.name
            jobs[("lvs", b)] = ex.submit(run_lvs, d / f"{n}.gds", d / f"{n}.cdl", n, root / "lvs" / n,
                                         ports=L.ports(b))
            for kind, x in made[b].items():           # the clean run's extraction, submitted first
                jobs[(kind, b)] = ex.submit(fc.lvs_on_clean_layout, jobs[("lvs", b)], x["gds"], x["cdl"], n,
                                            root / "lvs" / f"{n}_{kind}", ports=L.ports(b))
        res = {k: f.result() for k, f in jobs.items()}
    res["damaged"], res["placed"] = made, sheet.placed(lad_sheet, SHEET)
    return out, res


@pytest.mark.parametrize("b", LVS_BS)
def test_drc_clean(built, b):
    """The ladder of B bits is one of the cells the sheet's DRC run covered, and that run is clean."""
    out, res = built
    assert out[b].name in res["placed"]
    r = res["drc"]
    assert r.passed and r.errors == 0, r.summary()


@pytest.mark.parametrize("b", LVS_BS)
def test_lvs_match_with_sizes(built, b):
    r = built[1][("lvs", b)]
    assert r.passed, r.summary()
    p = L.design_params(b)
    w, l = L.geometry(p["kind"], p["r_seg"], p["l"], p["pitch_um"])
    n_res = 2 ** b + 2 * p["n_dummy"]
    assert r.extracted.count(f"rsil w={w:g}u l={l:g}u") == n_res, r.extracted[:2000]


def _item3(built, b, kind):
    d, res = built[0][b], built[1]
    r = res[(kind, b)]
    assert fa.item3_problems(res[("lvs", b)], r, res["damaged"][b][kind], kind, L.ports(b), d / f"{d.name}.gds") == [], \
        r.summary()


@pytest.mark.parametrize("b", LVS_BS)
def test_size_step_fails_lvs_on_that_alone(built, b):
    """B = 4: segment S5's w one grid step wider; B = 5: S9's l one step shorter; B = 6: S33's l
    one step longer (copies of the CDL): LVS fails on that segment and parameter alone."""
    _item3(built, b, "size_step")


@pytest.mark.parametrize("b", LVS_BS)
def test_port_swap_fails_lvs_on_those_alone(built, b):
    _item3(built, b, "port_swap")


def test_views_agree(built):
    d = built[0][6]
    n = d.name
    ports = L.ports(6)
    assert sym.symbol_pins((d / f"{n}.sym").read_text()) == ports
    assert set(lef.lef_pins((d / f"{n}.lef").read_text())) == set(ports)
    assert f".subckt {n} {' '.join(ports)}" in (d / f"{n}.spice").read_text()
    wx, hy = lef.lef_size((d / f"{n}.lef").read_text())
    assert abs(hy - (2 ** 6 + 2) * L.design()["pitch_um"]) < 1.0       # one slot per segment


def test_tap_pins_on_pitch():
    """Tap k's pin sits at y = (n_dummy + k) * pitch: part 2 tiles comparator slices on it."""
    from ixla.views.pins import cell_pins
    for pitch in (10.0, 12.0):
        c = L.ladder(b=4, r_seg=60.0, l=6.0, pitch_um=pitch)
        pins = cell_pins(c)
        for k in (1, 8, 15):
            (metal, boxes) = pins[f"t{k}"]
            yc = (boxes[0].top + boxes[0].bottom) / 2 / 1000
            assert metal == "Metal2" and abs(yc - L.tap_y(4, k, pitch)) < 0.01


def test_taps_at_typical():
    """At res_typ every tap within 0.01 LSB of VRN + k LSB (endpoint fit), the ladder current
    within 3 % of the hand analysis."""
    for b in (4, 6):
        r = L.op(b)
        assert np.abs(r["inl_se"]).max() < 0.01, r["inl_se"]
        a = L.analysis(b, L.design_params(b)["r_seg"])
        i = float(r["iref"][0])
        d = L.design()
        i_hand = (d["references"]["vrp"] - d["references"]["vrn"]) / (a["r_tot"] + 2 * d["r_drv"])
        assert abs(i / i_hand - 1) < 0.03, (i, i_hand)


def test_mc_inl():
    """24 Monte Carlo runs of B = 6: the INL spreads (mismatch is on), stays far inside
    0.5 LSB, and the same seed gives the same numbers."""
    r = L.mc(6, runs=24, seed=12)
    assert r["runs"] == 24
    assert 1e-3 < r["sigma_inl_se"] < 0.1, r["sigma_inl_se"]
    assert r["max_inl_se"].max() < 0.25
    assert r["max_inl_diff"].max() < 0.25
    r2 = L.mc(6, runs=24, seed=12, tag="adc_ladder/mc_repeat")
    assert np.allclose(r["v"], r2["v"], atol=1e-9)
    r3 = L.mc(6, runs=24, seed=13, tag="adc_ladder/mc_other")
    assert not np.allclose(r["v"], r3["v"], atol=1e-6)


def test_kick_settles_at_worst_corner():
    """B = 6, every tap kicked through 20 fF by a 1.2 V step, mos_ss loads, res_wcs at 125 C,
    5 ohm drivers: every tap back within 1/4 LSB (3.9 mV) before the next edge (1 ns)."""
    k = L.kick(6, corner="mos_ss", reslib="res_wcs", temp=125.0)
    assert k["eps"] == pytest.approx(0.25 * 15.625e-3)
    assert all(e["peak"] > 0.1 for e in k["edges"])           # the kick is real
    assert k["t_settle"] < k["half"], k["edges"]
    assert all(e["err_end_max"] < k["eps"] for e in k["edges"])


def test_analysis_bounds():
    a = L.analysis(6, 2.5)
    assert a["r_tot"] == 160.0 and a["r_tot"] * L.design()["r_worst_factor"] < a["r_tot_max_worst"]
    assert a["t_settle_worst"] < 0.5 / L.design()["fs"]
    assert a["power_vdd"] <= L.design()["power_share_w"]
    # a ladder 2x too resistive fails the same bound
    assert 2 * a["r_tot"] * L.design()["r_worst_factor"] > a["r_tot_max_worst"]


def test_bad_parameters():
    with pytest.raises(ValueError, match="b "):
        L.ladder(b=1)
    with pytest.raises(ValueError, match="kind"):
        L.ladder(b=4, kind="metal")
    with pytest.raises(ValueError, match="pitch_um"):
        L.ladder(b=4, r_seg=60.0, l=9.0, pitch_um=10.0)
    with pytest.raises(ValueError, match="n_dummy"):
        L.ladder(b=4, r_seg=60.0, l=6.0, n_dummy=0)
    with pytest.raises(ValueError, match="r_seg"):
        L.ladder(b=4, r_seg=-1.0)
