"""The LNA's external input match with real parts (ixla.blocks.lna.match_parts): the lossy
cascade against ngspice with real resistors, Q -> infinity gives the ideal cascade, the penalty
of real parts is positive and finite, and a planted fault (Q_L = 5, tests/faults/copies.py) is
caught.  Schematic, typ (the extracted view runs in `make lna-match-parts`)."""
import math

import numpy as np
import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import match as lm
from ixla.blocks.lna import match_parts as mp
from faults import copies


@pytest.fixture(scope="module")
def cfg():
    return mp.load()


@pytest.fixture(scope="module")
def typ():
    """The cell's two-port and noise parameters at typ on the schematic (ngspice .sp)."""
    return mp.cell_data(corners=["typ"], tag="test_match_parts")


def _lim(row):
    return next(r["limit"] for r in lb.spec()["rows"] if r["id"] == row)


def test_lossy_cascade_matches_ngspice(cfg):
    """The stated ladder with its real-part resistors (Q at 2 GHz, constant R) in front of the
    cell in ngspice (.sp and .noise) against the cascade: NF within 0.02 dB at every point,
    the band's worst S11 within 0.1 dB, S21 within 0.02 dB."""
    st = mp.networks(cfg)["stated"]
    v = mp.validate_spice(st["kinds"], st["values"], cfg["parts"], tag="test_match_parts_check")
    assert min(v["r_ohm"]) > 0.01                    # the resistors are really there
    assert v["nf_noise_db"] < 0.02 and v["nf_sp_db"] < 0.02
    assert v["s11_worst_db"] < 0.1 and v["s11_abs"] < 0.005
    assert v["s21_db"] < 0.02
    # the loss is visible: the check is not vacuous (ideal vs lossy NF differ by far more than the tolerance)
    assert min(np.array(v["model_nf_db"]) - mp.lossy_cascade(
        mp.cell_data(corners=["typ"], npts=11, tag="test_match_parts_check")[("sch", "typ")],
        st["kinds"], st["values"], None)["nf_db"]) > 0.1


def test_infinite_q_is_the_ideal_cascade(typ, cfg):
    """Q -> infinity reproduces match.cascade (the signed-off model) exactly, for every network."""
    d = typ[("sch", "typ")]
    for n in mp.networks(cfg).values():
        s11, s21, nf, _ = lm.cascade(d, n["kinds"], n["values"])
        r = mp.lossy_cascade(d, n["kinds"], n["values"], {**cfg["parts"], **mp.IDEAL})
        assert np.abs(r["s11_db"] - s11).max() < 1e-9
        assert np.abs(r["s21_db"] - s21).max() < 1e-9
        assert np.abs(r["nf_sp_db"] - nf).max() < 1e-9
        big = mp.lossy_cascade(d, n["kinds"], n["values"], {**cfg["parts"], "q_l": 1e12, "q_c": 1e12})
        assert np.abs(big["nf_sp_db"] - nf).max() < 1e-6
    # T0 against the circuit temperature: F0 - 1 = (F - 1) * T / T0
    f_sp, f0 = 10 ** (r["nf_sp_db"] / 10), 10 ** (r["nf_db"] / 10)
    assert np.allclose(f0 - 1, (f_sp - 1) * (27 + 273.15) / 290, rtol=1e-12)


def test_penalty_positive_and_real(typ, cfg):
    """Real parts cost NF at every frequency, within physical bounds; the tolerance's worst is no
    better than the nominal lossy network; every figure finite."""
    st = mp.networks(cfg)["stated"]
    ev = mp.evaluate(typ, st["kinds"], st["values"], cfg["parts"])
    e = ev["cases"]["sch/typ"]
    c = ev["curves"]["sch"]
    pen = np.array(c["nf_db_lossy"]) - np.array(c["nf_db_ideal"])
    assert pen.min() > 0.05 and pen.max() < 2.0
    assert e["lossy"]["nf_db"] > e["ideal"]["nf_db"] + 0.1
    assert e["tolerance"]["nf_db"] >= e["lossy"]["nf_db"] and e["tolerance"]["s11_db"] >= e["lossy"]["s11_db"]
    assert e["mc"]["nf_db"]["std"] > 0 and e["mc"]["nf_db"]["bound_3s"] > e["mc"]["nf_db"]["mean"]
    assert all(math.isfinite(x) for m in ("ideal", "lossy", "tolerance") for x in e[m].values())
    # the curves' tolerance envelope holds the nominal lossy curve
    assert np.all(np.array(c["nf_db_tol_lo"]) <= np.array(c["nf_db_lossy"]) + 1e-12)
    assert np.all(np.array(c["nf_db_tol_hi"]) >= np.array(c["nf_db_lossy"]) - 1e-12)
    assert len(mp.tolerance_sets(len(st["values"]), 0.02, 5, 1)[0]) == 2 ** len(st["values"])


def test_planted_fault_low_q_is_caught(typ, cfg):
    """Q_L = 5 in place of 50: the penalty grows about tenfold and the lossy NF breaks the NF rows'
    limits (a check of the lossy figures against them would fail)."""
    st = mp.networks(cfg)["stated"]
    d = typ[("sch", "typ")]
    ideal = mp.lossy_cascade(d, st["kinds"], st["values"], None)["nf_db"].max()
    good = mp.lossy_cascade(d, st["kinds"], st["values"], cfg["parts"])["nf_db"].max()
    bad = mp.lossy_cascade(d, st["kinds"], st["values"], copies.low_q_inductors(cfg["parts"]))["nf_db"].max()
    assert bad - ideal > 5 * (good - ideal)
    assert bad > _lim("nf_all") > _lim("nf_typ")


STALE = "real-parts alternatives fitted to the packaged lna_n64"     # spec/unmet.yaml unbuilt item


def test_recommended_network_saves_nf(typ, cfg):
    """The alternatives of match_parts.yaml have less series inductance than the stated ladder and
    a lower lossy NF at typ on the schematic.  Their values were fitted to the cell before its
    package model, ESD diodes and output snubber; while spec/unmet.yaml lists STALE, the test holds
    the listed miss (the recommended one, hp6, does not save NF on today's cell), and both
    properties of every alternative once the entry is gone."""
    from ixla.check import unmet
    nets = mp.networks(cfg)
    st = nets.pop("stated")
    assert nets, "no alternative network in match_parts.yaml"
    d = typ[("sch", "typ")]
    lossy_st = mp.lossy_cascade(d, st["kinds"], st["values"], cfg["parts"])["nf_db"].max()
    stale = STALE in {e["item"] for e in unmet.load_unbuilt()}
    for name, n in nets.items():
        shorter = mp.series_l_nh(n["kinds"], n["values"]) < mp.series_l_nh(st["kinds"], st["values"])
        saves = mp.lossy_cascade(d, n["kinds"], n["values"], cfg["parts"])["nf_db"].max() < lossy_st - 0.05
        if not stale:
            assert shorter and saves, name
        elif name == cfg["recommended"]:      # the listed miss: the alternatives are of the old cell
            assert not saves, f"{name} saves NF again: refit the alternatives and remove '{STALE}'"


def test_datasheet_section(tmp_path, cfg):
    """`make lna-match-parts`'s results (schematic only here, every corner) feed the datasheet
    section: a row per network with the measured figures, the per-corner tables and the plot; with
    no results the section says so in one line."""
    import json
    from types import SimpleNamespace
    from ixla.blocks.lna import datasheet as ds
    res = mp.run({"sch": None}, cfg)
    assert res["corners"] == list(lb.spec()["corners"])
    (tmp_path / mp.RESULTS.name).write_text(json.dumps(res))
    ctx = SimpleNamespace(spec={"block": "lna"}, results_dir=tmp_path, img=tmp_path / "img")
    text = "\n".join(ds.match_parts(ctx))
    st = res["networks"]["stated"]["summary"]
    assert f"| {st['lossy']['nf_typ_db']:.3f} |" in text
    assert all(f"| {name}: " in text for name in mp.networks(cfg))
    assert text.count("| slow_iref_lo |") == (1 if res["recommended"] == "stated" else 2)
    assert (tmp_path / "img" / "lna_match_parts.png").stat().st_size > 10_000
    empty = SimpleNamespace(spec={"block": "lna"}, results_dir=tmp_path / "none", img=tmp_path / "img")
    assert sum("Not measured yet" in line for line in ds.match_parts(empty)) == 1
