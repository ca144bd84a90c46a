"""Issue 21: the LNA's small-signal and DC datasheet figures, each measured a second way on the
same netlist, at the typical corner and at the row's worst corner (ixla.blocks.lna.crosscheck_linear):

  S21, S11, S12, S22 worst in band   .sp ports           vs  two .ac runs with 50 ohm terminations
  mu over 0.05-20 GHz                ES closed form      vs  the .ac S matrix and mu's geometric definition
  NF worst in band                   .noise, T0          vs  the primary's .sp noise vector, referred to T0
  supply current, VCE, VCC           .op                 vs  a settled power-up transient
  kit resistors' density, rise       r3_cmc op values    vs  transient voltages + the kit's equations by hand

on lna_n64's schematic (session fixture lna_sch) and extracted netlist (lna_pex), and on the
three generated chips' schematics (their primary benches run here, short form, typ/slow/fast).
The planted-error tests patch a primary reducer (S21 doubled, the sign of S12 flipped, NF's
minimum over the band taken for its maximum, the lowest VCE and resistor load over the devices
taken for the highest: the damaged reducers of tests/faults/reducers.py, put in place by
monkeypatch in this process only), re-reduce the primary's stored runs and show the cross-check
fails."""
import math

import numpy as np
import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import chip as chip_mod
from ixla.blocks.lna import crosscheck_linear as xl
from ixla.check import spec as spec_mod
from ixla.check.crosscheck import assert_agree
from ixla.signoff import res_rating
from faults import reducers as F

SCH_TAG = "lna_sch_test_short"      # tests/long_runs.py: characterize(view="sch_test"), short form
PEX_TAG = "lna_pex_test_short"      # tests/long_runs.py: characterize(..., view="pex_test")
CHIPS = ("lna_wb", "lna_gnss", "lna_2g4")
LNA_MEASURES = {"s21_min_db", "s11_max_db", "s12_max_db", "s22_max_db", "mu_min", "nf_max_db",
                "supply_current_a", "vce_max_v", "res_j_ratio_max", "res_dt_max_k"}
CHIP_MEASURES = {"s21_min_db", "s11_max_db", "mu_min", "nf_max_db", "supply_current_a", "vce_max_v", "vcc_v"}


def _schematic(chip):
    """The cell's schematic netlist as the primary run wrote it (written here only if absent)."""
    p = chip.cell_dir / f"{chip.cell}.spice"
    return p if p.is_file() else lb.write_cell(chip=chip)


def _holds(primary, second, chip, view, measures):
    """Every cross-checked row compared at typ and at its worst corner, the transients settled,
    and every pair within its tolerance."""
    ps = xl.pairs(primary, second, chip.spec, view)
    assert {p.figure for p in ps} == measures, f"{chip.block}: cross-checked figures {sorted({p.figure for p in ps})}"
    for r in xl.rows_of(chip.spec):
        cs = [c for c in spec_mod.row_corners(chip.spec, r) if c in primary]
        mine = [p for p in ps if p.figure == r["measure"]]
        assert any("worst" in p.extra["at"] for p in mine), f"{r['id']}: no pair at its worst corner"
        assert "typ" not in cs or any(p.corner == "typ" for p in mine), f"{r['id']}: no pair at typ"
    for cn, s in second.items():
        if "drift_supply_current" in s:
            assert s["drift_supply_current"] < xl.DRIFT_MAX, f"{cn}: power-up transient not settled"
    assert_agree(ps)
    return ps


# ------------------------------------------------------------------------- lna_n64

@pytest.fixture(scope="module")
def sch(lna_sch):
    chip = chip_mod.load("lna")
    nl = _schematic(chip)
    second = xl.run_second(nl, chip.cell, lna_sch, chip=chip, view="sch_test", primary_tag=SCH_TAG)
    return {"chip": chip, "primary": lna_sch, "second": second, "netlist": nl}


def test_lna_sch_linear_and_dc_cross_checks(sch):
    """lna_n64 schematic: every S-parameter, mu, NF, supply-current, VCE and resistor row agrees
    with its second measurement at typ and at the row's worst corner."""
    _holds(sch["primary"], sch["second"], sch["chip"], "sch", LNA_MEASURES)


def test_lna_pex_linear_and_dc_cross_checks(lna_pex):
    """lna_n64 extracted (reduced RC network): the same cross-checks on the post-layout netlist."""
    chip = chip_mod.load("lna")
    from ixla.blocks.lna.netlist import cell_name
    cell = cell_name(chip.n)
    second = xl.run_second(lna_pex["reduced"], cell, lna_pex["corners"], chip=chip, view="pex_test",
                           primary_tag=PEX_TAG)
    ps = _holds(lna_pex["corners"], second, chip, "pex", LNA_MEASURES)
    # the row's VCE is between nets; at the devices' own pins it is lower by the interconnect's IR drop
    for p in ps:
        if p.figure == "vce_max_v":
            assert second[p.corner]["vce_max_pin_v"] <= second[p.corner]["vce_max_v"] + 1e-4


@pytest.mark.parametrize("block", CHIPS)
def test_chip_linear_and_dc_cross_checks(block):
    """A generated chip's schematic: its primary AC, noise and DC benches (short form, typ/slow/
    fast) and the second measurements of its rows, supply voltage included."""
    chip = chip_mod.load(block)
    tag = f"{block}_sch_xc_short"
    primary = lb.characterize(form="short", view="sch", write_json=False, chip=chip, tag=tag,
                              benches=("sp_band", "sp_wide", "noise", "op"))
    second = xl.run_second(_schematic(chip), chip.cell, primary, chip=chip, view="sch", primary_tag=tag)
    _holds(primary, second, chip, "sch", CHIP_MEASURES)


# ------------------------------------------------------------------------- the method's own parts

def test_mu_geometric_is_edwards_sinsky():
    """The geometric mu (nearest |Gamma_in| = 1 load) equals the closed form on random
    two-ports with |S11| < 1, stable and unstable (fixed seed)."""
    rng = np.random.default_rng(21)
    for _ in range(200):
        s11 = 0.9 * rng.random() * np.exp(2j * math.pi * rng.random())
        s22, s12, s21 = (rng.random() * np.exp(2j * math.pi * rng.random()) for _ in range(3))
        s21 *= 1 + 10 * rng.random()
        s12 *= 0.3
        mu = lb.mu_k(s11, s12, s21, s22)[0]
        assert xl.mu_geometric(s11, s12, s21, s22) == pytest.approx(mu, abs=1e-6)


def test_s_from_ac_of_a_known_two_port():
    """S from node voltages of the two terminated runs: a 50 ohm through line, a 6 dB matched
    attenuator (pi of 150.5/37.35/150.5 ohm) and an open input give their textbook S."""
    f = np.array([1e9])

    def runs(v1f, v2f, v1r, v2r):
        return ({"frequency": f, "v(p1)": np.array([v1f]), "v(out)": np.array([v2f])},
                {"frequency": f, "v(p1)": np.array([v1r]), "v(out)": np.array([v2r])})
    s = xl.s_from_ac(*runs(0.5, 0.5, 0.5, 0.5))                 # through: V1 = V2 = Vs/2
    assert abs(s["s11"][0]) < 1e-12 and s["s21"][0] == pytest.approx(1.0)
    s = xl.s_from_ac(*runs(0.5, 0.25, 0.25, 0.5))               # matched 6 dB pad
    assert abs(s["s22"][0]) < 1e-12 and 20 * math.log10(abs(s["s12"][0])) == pytest.approx(-6.02, abs=0.01)
    s = xl.s_from_ac(*runs(1.0, 0.0, 0.0, 0.5))                 # open port 1: Gamma = +1
    assert s["s11"][0] == pytest.approx(1.0) and s["s21"][0] == 0


def test_nf_reference_temperature():
    """.sp's F at circuit temperature T referred to T0: unchanged at 290 K, larger above, smaller below."""
    nf = np.array([1.0])
    assert xl.nf_sp_t0(nf, xl.T0 - 273.15)[0] == pytest.approx(1.0, abs=1e-12)
    f = 10 ** 0.1
    assert xl.nf_sp_t0(nf, 125.0)[0] == pytest.approx(10 * math.log10(1 + (f - 1) * 398.15 / 290), abs=1e-12)
    assert xl.nf_sp_t0(nf, -40.0)[0] < 1.0 < xl.nf_sp_t0(nf, 27.0)[0]


def test_hand_resistor_at_typ_is_the_kit_sheet():
    """The hand resistance of a kit rppd at 27 C without self-heating is the sheet resistance
    times the squares plus the two heads (resistors_mod.lib, cornerRES.lib res_typ)."""
    dev = {"model": "rppd", "params": {"w": "1u", "l": "10u", "m": "1"}}
    r = xl.resistor_op(1e-3, dev, "res_typ", 27.0)
    assert r["r_ohm"] == pytest.approx(260.0 * 10 / (1.006 + 0.006) + 2 * 35e-6 / 1e-6, rel=1e-9)
    assert r["dt_k"] == 0.0
    hot = xl.resistor_op(1e-3, dict(dev, params=dict(dev["params"], sw_et="1")), "res_typ", 27.0)
    assert 0 < hot["dt_k"] < 1e-3


# ------------------------------------------------------------------------- planted reducer errors

def _rereduced(sch):
    """The primary re-reduced at test time from its stored runs, at the corners the second measured."""
    return {cn: xl.primary_from_runs(SCH_TAG, cn, sch["chip"], sch["netlist"]) for cn in sch["second"]}


def _cross(sch, primary):
    return xl.pairs(primary, sch["second"], sch["chip"].spec, "sch")


def test_rereduced_primary_is_the_datasheets(sch):
    """The re-reduction the planted tests patch is the primary's: it gives the fixture's figures
    exactly, and the cross-check holds on it."""
    re_ = _rereduced(sch)
    for cn, figs in re_.items():
        for k in LNA_MEASURES:
            assert figs[k] == sch["primary"][cn][k], (cn, k)
    assert_agree(_cross(sch, re_))


def test_planted_s21_doubled(sch, monkeypatch):
    """(a) S21 reducer x2 in dB: 17.3 dB reported as 34.6 dB."""
    monkeypatch.setattr(lb, "reduce_sp", F.s21_doubled(lb.reduce_sp))
    with pytest.raises(AssertionError, match=r"s21_min_db \(sch, typ\)"):
        assert_agree(_cross(sch, _rereduced(sch)))


def test_planted_s12_sign_flipped(sch, monkeypatch):
    """(b) S12 reducer with its sign flipped: -25.9 dB reported as +25.9 dB."""
    monkeypatch.setattr(lb, "reduce_sp", F.s12_sign_flipped(lb.reduce_sp))
    with pytest.raises(AssertionError, match=r"s12_max_db \(sch, typ\)"):
        assert_agree(_cross(sch, _rereduced(sch)))


def test_planted_nf_min_over_band(sch, monkeypatch):
    """(c) NF reducer taking the band's minimum for its maximum (0.1 dB lower at typ)."""
    monkeypatch.setattr(lb, "nf_from_noise", F.nf_band_minimum(lb.nf_from_noise))
    with pytest.raises(AssertionError, match=r"nf_max_db \(sch, typ\)"):
        assert_agree(_cross(sch, _rereduced(sch)))


def test_planted_vce_min_over_devices(sch, monkeypatch):
    """(d) VCE reducer taking the lowest device's VCE for the highest (every max() of
    ixla.blocks.lna.benches made a min, benches.reduce_op's over the npn13G2s among them)."""
    monkeypatch.setattr(lb, "max", F.benches_max_made_min(), raising=False)
    with pytest.raises(AssertionError, match=r"vce_max_v \(sch, typ\)"):
        assert_agree(_cross(sch, _rereduced(sch)))


def test_planted_resistor_min_over_devices(sch, monkeypatch):
    """(e) resistor reducer taking the least loaded resistor for the most (res_rating's max over
    the kit resistors made a min): both the density and the rise rows fail."""
    monkeypatch.setattr(res_rating, "max", F.res_rating_max_made_min(), raising=False)
    with pytest.raises(AssertionError, match=r"res_j_ratio_max \(sch, typ\)(.|\n)*res_dt_max_k \(sch, typ\)"):
        assert_agree(_cross(sch, _rereduced(sch)))
