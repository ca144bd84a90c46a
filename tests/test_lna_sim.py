"""LNA schematic (lna_n<N>) on its benches, short form, every corner of spec/lna.yaml: the real
measured figures asserted against the spec limits.  One characterisation run is shared (~15 s)."""
import math
import re

import pytest
import yaml

from ixla import SPEC
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import netlist as nl
from ixla.check import unmet

ROWS = {r["id"]: r for r in yaml.safe_load((SPEC / "lna.yaml").read_text())["rows"]}
CORNERS = list(yaml.safe_load((SPEC / "lna.yaml").read_text())["corners"])


@pytest.fixture(scope="module")
def res(lna_sch):
    return lna_sch


def lim(rid):
    return float(ROWS[rid]["limit"])


LISTED = unmet.keys(unmet.load(), ["lna"])       # spec/unmet.yaml's lna checks, read once


def holds(rid, corner, ok: bool) -> bool:
    """A schematic check meets its row, or it stands in spec/unmet.yaml and does not (the list is
    strict both ways: tests/test_unmet.py); the IREF window's ends and the recorded worst PVT
    corners hold rows that are listed there."""
    return ok != (("lna", rid, corner, "schematic") in LISTED)


def test_netlist_only_kit_devices():
    n = lb.design()["params"]["n"]
    text = nl.lna_netlist(n, 8e-3)
    body = [l for l in text.splitlines() if l and not l.startswith(("*", ".subckt", ".ends"))]
    assert all(l.startswith("X") for l in body), "no ideal element inside the cell"
    used = {[t for t in l.split() if "=" not in t][-1] for l in body}
    assert used <= {"npn13G2", "sg13_lv_nmos", "rppd", "rhigh", "rsil", "cap_cmim"}
    q1 = [l for l in body if l.startswith("XNQ1_")]
    assert len(q1) == n and all("le=0.9u we=0.07u Nx=1" in l for l in q1)
    cdl = nl.lna_cdl(n, 8e-3)
    # HBT substrate on GND (the layout's substrate is the GND net; a separate sub! fails LVS)
    assert len([l for l in cdl.splitlines() if re.match(r"^QQ1_\d+ \S+ IN GND GND npn13G2", l)]) == n
    assert "sub!" not in cdl


def test_bias_resistors_fit_the_row():
    """Long rhigh bias resistors are split into series pieces no longer than 60 um."""
    p = nl.LnaParams(**lb.design()["params"])
    pieces = [d for d in nl.devices(p) if d.name.startswith(("RBR1", "RBREF"))]
    assert len(pieces) >= 2
    assert all(float(d.params["l"].rstrip("u")) <= 60.0 for d in pieces)
    total = sum(d.value for d in pieces if d.name.startswith("RBREF"))
    assert abs(total - p.rb * p.n) / (p.rb * p.n) < 1e-9


def test_area_of_chosen_design():
    """Bounding box of the chosen design's layout (the area row; DRC/LVS are the layout tests)."""
    from ixla.blocks.lna.layout import lna_layout
    prm = dict(lb.design()["params"])
    cell = lna_layout(prm.pop("n"), prm.pop("ic"), **prm)
    b, dbu = cell.bbox(), cell.layout().dbu
    area_mm2 = b.width() * b.height() * dbu * dbu * 1e-6
    assert 0.005 < area_mm2 <= lim("area")


@pytest.mark.parametrize("corner", CORNERS)
def test_gain(res, corner):
    assert holds("gain_s21", corner, res[corner]["s21_min_db"] >= lim("gain_s21"))


@pytest.mark.parametrize("corner", CORNERS)
def test_s11(res, corner):
    assert holds("s11", corner, res[corner]["s11_max_db"] <= lim("s11"))


@pytest.mark.parametrize("corner", CORNERS)
def test_nf_all_corners(res, corner):
    assert holds("nf_all", corner, res[corner]["nf_max_db"] <= lim("nf_all"))


def test_nf_typ(res):
    assert res["typ"]["nf_max_db"] <= lim("nf_typ")


def test_nf_benches_agree(res):
    """.noise (Rs at circuit temp, T0-corrected) and .sp noise agree at 27 C."""
    assert abs(res["typ"]["nf_max_db"] - res["typ"]["nf_sp_max_db"]) < 0.1


@pytest.mark.parametrize("corner", CORNERS)
def test_stability(res, corner):
    """Cell between 50 ohm ports, 0.05-20 GHz: mu (load plane) and mu' (source plane) > 1."""
    assert holds("stability", corner, res[corner]["mu_min"] > lim("stability"))
    assert res[corner]["mu_prime_min"] > 1.0


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current(res, corner):
    """Supply current counts the VCC current and the IREF reference current."""
    r = res[corner]
    assert r["supply_current_a"] > r["vcc_current_a"] > 1e-3
    assert holds("supply_current", corner, r["supply_current_a"] * 1e3 <= lim("supply_current"))


@pytest.mark.parametrize("corner", CORNERS)
def test_vce(res, corner):
    assert 0.3 < res[corner]["vce_max_v"]
    assert holds("vce_max", corner, res[corner]["vce_max_v"] <= lim("vce_max"))


def test_p1db(res):
    r = res["typ"]
    assert r["compressed_in_sweep"] and not math.isnan(r["p1db_in_dbm"])
    assert r["p1db_in_dbm"] >= lim("p1db_in")


def test_mc_bias_spread(res):
    mc = res["typ"]["mc"]
    assert mc["runs"] >= 20 and mc["icc_std_a"] > 0          # mismatch really varied
    assert mc["icc_max_a"] * 1e3 <= lim("supply_current")
    assert mc["nf_max_db"] <= lim("nf_all")


def test_match_model_reproduces_ngspice(res):
    """The cascade model the match was designed with (cell two-port + ideal ladder) gives the
    benches' S11/S21 and NF(.sp) at the typical corner."""
    from ixla.blocks.lna import match as lm
    dsg = lb.design()
    d = lm.cell_twoport(nl.LnaParams(**dsg["params"]), dsg["vcc"], corners=["typ"], npts=11, tag="test")["typ"]
    kinds = [e["kind"] for e in dsg["match"]]
    vals = [e["value"] for e in dsg["match"]]
    s11, s21, nf, _ = lm.cascade(d, kinds, vals)
    r = res["typ"]
    assert abs(s11.max() - r["s11_max_db"]) < 0.3
    assert abs(s21.min() - r["s21_min_db"]) < 0.1
    assert abs(nf.max() - r["nf_sp_max_db"]) < 0.03


def test_monte_carlo_is_reproducible_with_its_seed():
    """Two runs of the mismatch bench with the design's seed give the same runs, the first one
    included (the values drawn while ngspice parses the deck are unseeded: the bench redraws)."""
    a, b = (lb.characterize(view=f"mc_repro_{k}", write_json=False, corners=["typ"], benches=("mc",),
                            tag=f"mc_repro_{k}")["typ"]["mc"] for k in (1, 2))
    assert a == b
    assert a["icc_std_a"] > 0          # mismatch is on: the runs differ from each other


# ---- issue 11: new rows, Monte Carlo with process statistics, the PVT matrix ----

def _ok_or_listed(rid, corner, value, view="schematic"):
    """The row's limit holds, or the (row, corner, view) stands in spec/unmet.yaml."""
    from ixla.check import unmet
    r = ROWS[rid]
    v = value * r.get("scale", 1.0)
    ok = v >= r["limit"] if r["kind"] == "min" else v <= r["limit"]
    return ok or ("lna", rid, corner, view) in unmet.keys(unmet.load())


def test_iip3_two_tone(res):
    r = res["typ"]
    assert 2.6 < r["ip3_im3_slope"] < 3.4, r["ip3_sweep"]          # third-order products, 3:1
    assert abs(r["ip3_sweep"][0]["iip3_dbm"] - r["ip3_sweep"][-1]["iip3_dbm"]) < 0.5
    assert 5.0 < r["iip3_dbm"] - r["p1db_in_dbm"] < 14.0           # ~9.6 dB for a cubic
    assert _ok_or_listed("iip3", "typ", r["iip3_dbm"])


def test_s12_s22_every_corner(res):
    for cn, r in res.items():
        assert -60 < r["s12_max_db"] < -10 and -30 < r["s22_max_db"] < 0, (cn, r["s12_max_db"], r["s22_max_db"])
        assert _ok_or_listed("s12", cn, r["s12_max_db"]) and _ok_or_listed("s22", cn, r["s22_max_db"])


def test_mc_process_and_mismatch(res):
    """typ: the kit's _stat process sections with its mismatch models; each figure the worst over
    the band per run; the rows read mean +- 3 sigma.  Process statistics widen the spread of the
    supply current beyond mismatch alone."""
    from ixla.blocks.lna.benches import MC_FIGS, mc_corners
    assert "typ" in mc_corners(lb.spec())
    for cn in mc_corners(lb.spec()):
        m = res[cn]["mcp"]
        assert m["runs"] == lb.FORMS["short"]["mc_runs"]
        for _, fig, sgn in MC_FIGS:
            x = m[fig]
            assert x["std"] > 0, (cn, fig)
            assert x["bound_3s"] == pytest.approx(x["mean"] + sgn * 3 * x["std"])
            assert res[cn][f"mc_{fig}_3s"] == x["bound_3s"]
    m, mm = res["typ"]["mcp"], res["typ"]["mc"]
    # process statistics move the gain and NF as well as the bias (measured: S21 sigma 0.30 dB,
    # NF sigma 0.02 dB, supply current sigma 0.32 mA vs 0.31 mA of mismatch alone)
    assert m["s21_min_db"]["std"] > 0.1 and m["nf_max_db"]["std"] > 0.005
    assert m["supply_current_a"]["std"] > 0.9 * mm["icc_std_a"]
    # worst over the band per run: the band's S21 minimum lies below the one at 1.7-1.8 GHz
    assert m["s21_min_db"]["mean"] < mm["s21_min_db"]


def test_pvt_matrix_and_worst_record():
    """The matrix is the full cartesian product; every recorded worst corner is a point of it,
    has joined the spec's corners (so the short form and the checker run it), and round-trips
    through its name."""
    from ixla.check import spec as spec_mod
    sp = lb.spec()
    m = spec_mod.pvt_matrix(sp)
    assert len(m) == 3 ** 6
    assert all(spec_mod.pvt_name(c) == n for n, c in m.items())
    worst = spec_mod.worst_corners(sp)
    assert worst and set(worst) <= set(m) and set(worst) <= set(sp["corners"])
    assert m["wsww_125C_0.9V"] == {k: v for k, v in sp["corners"]["slow"].items()}


def test_pvt_deck_reproduces_the_benches(res, tmp_path):
    """pvt_lna.cir (three copies of the cell in one run) gives the figures of the separate
    sp/noise/op benches at the typical corner."""
    from ixla.blocks.lna.chip import Chip, load
    ch = load("lna")
    sp = dict(ch.spec, pvt={**ch.spec["pvt"], **{k: [v] for k, v in ch.spec["corners"]["typ"].items()
                                                 if k in ("hbt", "mos", "res", "cap")}, "temp": [27.0], "supply": [1.0]})
    out = lb.pvt_run(view="test_pvt", chip=Chip("lna", sp, ch.design, ch.design_path))
    (name, r), = out.items()
    t = res["typ"]
    for k, tol in (("s21_min_db", 1e-3), ("s11_max_db", 1e-3), ("s12_max_db", 1e-3), ("s22_max_db", 1e-3),
                   ("nf_max_db", 1e-3), ("mu_min", 1e-3), ("supply_current_a", 1e-7), ("vce_max_v", 1e-4)):
        assert r[k] == pytest.approx(t[k], abs=tol), (k, r[k], t[k])
