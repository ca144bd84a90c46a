"""LNA schematic (lna_n<N>) on its benches, short form, every corner of spec/lna.yaml: the real
measured figures asserted against the spec limits.  One characterisation run is shared (~15 s)."""
import math
import re

import pytest
import yaml

from ixla import SPEC
from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import netlist as nl

ROWS = {r["id"]: r for r in yaml.safe_load((SPEC / "lna.yaml").read_text())["rows"]}
CORNERS = list(yaml.safe_load((SPEC / "lna.yaml").read_text())["corners"])


@pytest.fixture(scope="module")
def res(lna_sch):
    return lna_sch


def lim(rid):
    return float(ROWS[rid]["limit"])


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
    assert res[corner]["s21_min_db"] >= lim("gain_s21")


@pytest.mark.parametrize("corner", CORNERS)
def test_s11(res, corner):
    assert res[corner]["s11_max_db"] <= lim("s11")


@pytest.mark.parametrize("corner", CORNERS)
def test_nf_all_corners(res, corner):
    assert res[corner]["nf_max_db"] <= lim("nf_all")


def test_nf_typ(res):
    assert res["typ"]["nf_max_db"] <= lim("nf_typ")


def test_nf_benches_agree(res):
    """.noise (Rs at circuit temp, T0-corrected) and .sp noise agree at 27 C."""
    assert abs(res["typ"]["nf_max_db"] - res["typ"]["nf_sp_max_db"]) < 0.1


@pytest.mark.parametrize("corner", CORNERS)
def test_stability(res, corner):
    """Cell between 50 ohm ports, 0.05-20 GHz: mu (load plane) and mu' (source plane) > 1."""
    assert res[corner]["mu_min"] > lim("stability")
    assert res[corner]["mu_prime_min"] > 1.0


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current(res, corner):
    """Supply current counts the VCC current and the IREF reference current."""
    r = res[corner]
    assert r["supply_current_a"] > r["vcc_current_a"] > 1e-3
    assert r["supply_current_a"] * 1e3 <= lim("supply_current")


@pytest.mark.parametrize("corner", CORNERS)
def test_vce(res, corner):
    assert 0.3 < res[corner]["vce_max_v"] <= lim("vce_max")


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
