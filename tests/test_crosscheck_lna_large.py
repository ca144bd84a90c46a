"""Issue 21, LNA large-signal, Monte Carlo and area figures, each measured a second way on the
same netlist (ixla.blocks.lna.crosscheck_large says how; ixla.check.crosscheck compares):

  input P1dB   compression sweep (tran_lna_p1db)  vs  cubic power series from three small
               powers: its own bench (tran_lna_ps) on the lna_n64 schematic; the sweep's own
               small-power runs on the extracted lna_n64 and the three chips' schematics
  input IP3    two-tone IM3 (tran_lna_iip3)       vs  the same power series' intercept
  MC rows      mc_lna, seed s, mean -/+ 3 sigma    vs  mc_lna, seed s + 1, same runs; and a second
               reducer on the primary's runs       (typ and every PVT corner of the mc_lna rows)
  MC bias      mc_lna_bias (datasheet section)     vs  the same, second seed; second reducer
  area         KLayout bbox of the signed-off GDS  vs  gdstk's bbox of the same file

and planted reducer errors (input power off by 3 dB, IIP3 sign and slope, mean - 3 sigma for a
max row, twice the width: the damaged reducers of tests/faults/reducers.py, put in place by
monkeypatch in this process only) that the cross-checks must catch.  Short form only (the
session's runs)."""
import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import chip as chip_mod
from ixla.blocks.lna import crosscheck_large as xl
from ixla.check import crosscheck as xc
from ixla.check.crosscheck import assert_agree, worst_corner
from faults import reducers as F

LNA = chip_mod.load("lna")
CHIPS = ("lna_wb", "lna_gnss", "lna_2g4")
SCH, PEX = "sch_test", "pex_test"      # the views tests/long_runs.py's lna_sch and lna_pex run under
MC_CORNERS = lb.mc_corners(LNA.spec)


def _mc_rows(spec):
    return [r for r in spec["rows"] if r["bench"] == lb.MC_BENCH]


def _checked_worst(figs, spec, corners):
    """Every mc_lna row's worst corner (crosscheck.worst_corner over the row's corners) is among
    the checked corners: the rows are cross-checked at typ and at their worst corner."""
    for r in _mc_rows(spec):
        wc = worst_corner(figs, r["measure"], r["kind"], r["corners"])
        assert wc in corners, f"{r['id']}: worst corner {wc} not cross-checked"


# ------------------------------------------------------------------ second-method runs

@pytest.fixture(scope="module")
def ps_sch():
    """The power-series bench on lna_n64's schematic, typical corner."""
    return xl.run_power_series(LNA, view=SCH)


@pytest.fixture(scope="module")
def mc2_sch():
    """mc_lna with the second seed at typ and the mc_lna rows' PVT corners; mc_lna_bias at typ."""
    return {"mcp": xl.run_mc_seed(LNA, view=SCH, corners=MC_CORNERS),
            "mc": xl.run_mc_seed(LNA, view=SCH, corners=("typ",), bench="mc_lna_bias")["typ"]}


@pytest.fixture(scope="module", params=CHIPS)
def chip_run(request):
    """A chip's primary P1dB and mismatch Monte Carlo (its benches, short form, typ; CI runs no
    other bench of the chips) and the second methods on the same schematic."""
    ch = chip_mod.load(request.param)
    figs = lb.characterize(form="short", view="sch_xchk", corners=["typ"], benches=("p1db", "mc"),
                           chip=ch, write_json=False)["typ"]
    ps = xl.sweep_power_series(ch, xl.primary_sim_dir(ch, "sch_xchk", "typ", "p1db"))
    return {"chip": ch, "figs": figs, "ps": ps,
            "mc2": xl.run_mc_seed(ch, view="sch_xchk", corners=("typ",), bench="mc_lna_bias")["typ"]}


# ------------------------------------------------------------------ P1dB and IIP3

def test_p1db_iip3_power_series_schematic(lna_sch, ps_sch):
    """lna_n64 schematic, typ: P1dB and IIP3 of the sweep and the two-tone bench against the
    cubic power series from three small powers."""
    pairs = xl.large_signal_pairs(lna_sch["typ"], ps_sch, SCH)
    assert [p.figure for p in pairs] == ["p1db_in_dbm", "iip3_dbm"]
    assert_agree(pairs)


def test_p1db_iip3_power_series_extracted(lna_pex):
    """The same on the reduced extracted netlist the session's post-layout benches ran on; the
    power series from the compression sweep's own small-power runs (a run of tran_lna_ps on
    the extracted netlist costs 60 CPU-s)."""
    ps = xl.sweep_power_series(LNA, xl.primary_sim_dir(LNA, PEX, "typ", "p1db"))
    pairs = xl.large_signal_pairs(lna_pex["corners"]["typ"], ps, PEX)
    assert [p.figure for p in pairs] == ["p1db_in_dbm", "iip3_dbm"]
    assert_agree(pairs)


def test_chip_p1db_power_series(chip_run):
    """Each chip's P1dB (at its own tone, spec/<chip>.yaml) against the power series of its
    compression sweep's small-power runs."""
    pairs = xl.large_signal_pairs(chip_run["figs"], chip_run["ps"], "sch")
    assert chip_run["figs"]["compressed_in_sweep"]
    assert_agree(pairs)


# ------------------------------------------------------------------ Monte Carlo

def test_mc_rows_second_seed_schematic(lna_sch, mc2_sch):
    """mc_lna rows (mean, sigma, worst run, mean -/+ 3 sigma of every figure) at typ and each
    row's PVT corner: a second seed within its sampling error, and a second reducer on the
    primary's own runs exactly."""
    _checked_worst(lna_sch, LNA.spec, MC_CORNERS)
    pairs = []
    for cn in MC_CORNERS:
        cols1 = xl.stored_columns(xl.primary_sim_dir(LNA, SCH, cn, "mcp"))
        pairs += xl.mc_pairs(lna_sch[cn], cols1, mc2_sch["mcp"][cn], cn, SCH)
    assert {p.figure for p in pairs} >= {r["measure"] for r in _mc_rows(LNA.spec)}
    assert_agree(pairs)


def test_mc_rows_second_seed_extracted(lna_pex):
    """The same on the reduced extracted netlist."""
    figs = lna_pex["corners"]
    _checked_worst(figs, LNA.spec, MC_CORNERS)
    mc2 = xl.run_mc_seed(LNA, netlist=lna_pex["reduced"], cell=LNA.cell, view=PEX, corners=MC_CORNERS)
    pairs = []
    for cn in MC_CORNERS:
        cols1 = xl.stored_columns(xl.primary_sim_dir(LNA, PEX, cn, "mcp"))
        pairs += xl.mc_pairs(figs[cn], cols1, mc2[cn], cn, PEX)
    assert_agree(pairs)


def test_mc_bias_second_seed_schematic(lna_sch, mc2_sch):
    """The datasheet's mismatch Monte Carlo section (supply current and NF: mean, sigma, worst)."""
    cols1 = xl.stored_columns(xl.primary_sim_dir(LNA, SCH, "typ", "mc"), "mc_lna_bias")
    assert_agree(xl.mc_bias_pairs(lna_sch["typ"], cols1, mc2_sch["mc"], SCH))


def test_chip_mc_bias_second_seed(chip_run):
    """The chips' mismatch Monte Carlo section (their datasheets report it)."""
    ch = chip_run["chip"]
    cols1 = xl.stored_columns(xl.primary_sim_dir(ch, "sch_xchk", "typ", "mc"), "mc_lna_bias")
    assert_agree(xl.mc_bias_pairs(chip_run["figs"], cols1, chip_run["mc2"], "sch"))


# ------------------------------------------------------------------ area

def test_area_second_gds_reader(lna_layout):
    """The signed-off cell's area (ixla.blocks.lna.signoff.layout_summary, KLayout) against
    gdstk's reading of the same GDS.  (The LEF placed by OpenROAD against the GDS:
    tests/test_views_in_tools.py::test_lef_placed_by_openroad.)"""
    from ixla.blocks.lna import signoff as so
    s = so.layout_summary(lna_layout["gds"], lna_layout["top"], lna_layout["drc"].run_dir, lna_layout["lvs"].run_dir)
    assert_agree(xc.area_pairs(s["corners"]["layout"]["area"], lna_layout["gds"], lna_layout["top"]))


@pytest.mark.parametrize("block", CHIPS)
def test_chip_area_second_gds_reader(block):
    """Each chip's cell (built from its design record, as its sign-off builds it): the area its
    sign-off reports (signoff.bbox_um, the core of layout_summary; CI runs no DRC/LVS of the
    chips) against gdstk's reading of the same GDS."""
    from ixla.blocks.lna import signoff as so
    from ixla.blocks.lna import views as lv
    ch = chip_mod.load(block)
    gds = lv.gds(ch.n, chip=ch)
    w, h = so.bbox_um(gds, ch.cell)
    assert_agree(xc.area_pairs(w * h * 1e-6, gds, ch.cell))


def test_planted_area_factor_caught(lna_layout, monkeypatch):
    """A reducer reporting twice the width: the second reader disagrees."""
    from ixla.blocks.lna import signoff as so
    monkeypatch.setattr(so, "bbox_um", F.bbox_width_doubled(so.bbox_um))
    s = so.layout_summary(lna_layout["gds"], lna_layout["top"], lna_layout["drc"].run_dir, lna_layout["lvs"].run_dir)
    with pytest.raises(AssertionError, match="area"):
        assert_agree(xc.area_pairs(s["corners"]["layout"]["area"], lna_layout["gds"], lna_layout["top"]))


# ------------------------------------------------------------------ planted reducer errors

@pytest.mark.parametrize("power_factor", [2.0, 0.5])
def test_planted_p1db_input_power_caught(lna_sch, ps_sch, monkeypatch, power_factor):
    """(b) The P1dB reducer's input power off by a factor 2 (+-3 dB): re-reducing the primary's
    stored sweep with it must fail the power-series cross-check (the unpatched re-reduction
    is the session's figure and passes)."""
    d = xl.primary_sim_dir(LNA, SCH, "typ", "p1db")
    clean = xl.rereduce_p1db(LNA, d)
    assert clean["p1db_in_dbm"] == pytest.approx(lna_sch["typ"]["p1db_in_dbm"], abs=1e-9)
    assert_agree(xl.large_signal_pairs({"p1db_in_dbm": clean["p1db_in_dbm"]}, ps_sch, SCH))
    monkeypatch.setattr(lb, "p1db", F.p1db_input_power_scaled(lb.p1db, power_factor))
    bad = xl.rereduce_p1db(LNA, d)
    assert abs(bad["p1db_in_dbm"] - clean["p1db_in_dbm"]) == pytest.approx(3.01, abs=0.01)
    with pytest.raises(AssertionError, match="p1db_in_dbm"):
        assert_agree(xl.large_signal_pairs({"p1db_in_dbm": bad["p1db_in_dbm"]}, ps_sch, SCH))


@pytest.mark.parametrize("how", ["sign", "slope"])
def test_planted_iip3_error_caught(lna_sch, ps_sch, monkeypatch, how):
    """(c) The IIP3 reducer with a sign error or the wrong IM3 slope: re-reducing the primary's
    stored two-tone run with it must fail the power-series cross-check."""
    d = xl.primary_sim_dir(LNA, SCH, "typ", "iip3")
    clean = xl.rereduce_iip3(LNA, d)
    assert clean["iip3_dbm"] == pytest.approx(lna_sch["typ"]["iip3_dbm"], abs=1e-9)
    monkeypatch.setattr(lb, "iip3", F.iip3_wrong(lb.iip3, how))
    bad = xl.rereduce_iip3(LNA, d)
    pairs = [p for p in xl.large_signal_pairs(dict(bad, p1db_in_dbm=lna_sch["typ"]["p1db_in_dbm"]), ps_sch, SCH)
             if p.figure == "iip3_dbm"]
    with pytest.raises(AssertionError, match="iip3_dbm"):
        assert_agree(pairs)


@pytest.mark.parametrize("fig", ["supply_current_a", "nf_max_db", "s11_max_db", "s21_min_db"])
def test_planted_mc_min_for_max_caught(lna_sch, mc2_sch, monkeypatch, fig):
    """(a) The Monte Carlo bound on the wrong side (mean - 3 sigma for a max row, mean + 3 sigma
    for the min row): re-reducing the primary's stored runs with it must fail the second-seed
    cross-check of the row's bound (that pair alone, not the second reducer), at typ and at the
    row's worst corner; the unpatched re-reduction is the session's figure and passes."""
    row = next(r for r in _mc_rows(LNA.spec) if r["measure"] == f"mc_{fig}_3s")
    wc = worst_corner(lna_sch, row["measure"], row["kind"], row["corners"])
    for cn in sorted({"typ", wc}):
        d = xl.primary_sim_dir(LNA, SCH, cn, "mcp")
        cols1 = xl.stored_columns(d)
        clean = xl.rereduce_mcp(d, lna_sch[cn])
        assert clean["mcp"][fig]["bound_3s"] == pytest.approx(lna_sch[cn][row["measure"]], abs=1e-12)
        with monkeypatch.context() as m:
            m.setattr(lb, "MC_FIGS", F.mc_bound_wrong_side(lb.MC_FIGS, fig))
            bad = xl.rereduce_mcp(d, lna_sch[cn])

        def bound_pair(figs):
            pick = [p for p in xl.mc_pairs(figs, cols1, mc2_sch["mcp"][cn], cn, SCH) if p.figure == row["measure"]]
            assert len(pick) == 1
            return pick
        assert_agree(bound_pair(clean))
        with pytest.raises(AssertionError, match=row["measure"]):
            assert_agree(bound_pair(bad))
