"""Sign-off chain of the chosen LNA (design N from ixla/blocks/lna/design.yaml): layout DRC-clean on
the kit's full deck, LVS match, RC extraction with parasitic R and C on IN and OUT, the
post-layout netlist on the benches within sane deltas of the schematic, and a filled tile that
passes the kit's density rules.

All short form: about 2.5 min on this machine (layout + DRC/LVS ~30 s, filled tile ~45 s,
extraction ~50 s, benches at the slow and fast corners for schematic and extraction ~40 s).
"""
from pathlib import Path

import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import signoff as so
from ixla.layout import fill
from ixla.blocks.lna.netlist import LnaParams, cell_name, pins

PINS = list(pins(LnaParams(**lb.design()["params"])))      # the design's pins, in .subckt order
from ixla.signoff.drc import run_drc
from ixla.signoff.path_r import group_resistance, signal_paths


@pytest.fixture(scope="module")
def layout(lna_layout):
    return lna_layout


def test_layout_is_the_design(layout):
    assert layout["n"] == lb.design()["params"]["n"]
    assert layout["top"] == cell_name(layout["n"])
    cdl = layout["cdl"].read_text()
    assert "sub!" not in cdl                      # HBT substrate on GND, as the layout ties it
    assert sum(1 for l in cdl.splitlines() if l.startswith("QQ1_")) == layout["n"]


def test_layout_drc_clean_full_deck(layout):
    r = layout["drc"]
    assert r.passed and r.errors == 0, r.summary()


def test_layout_lvs_match(layout):
    r = layout["lvs"]
    assert r.passed, r.summary()
    ports = next(l for l in r.extracted.splitlines() if l.startswith(".SUBCKT")).split()[2:]
    assert sorted(ports) == sorted(PINS)


def test_layout_summary_json(layout):
    s = so.layout_summary(layout["gds"], layout["top"], layout["drc"].run_dir, layout["lvs"].run_dir)
    w, h = s["bbox_um"]
    assert s["n"] == layout["n"] and s["drc"]["errors"] == 0 and s["lvs"]["match"]
    assert s["corners"]["layout"]["area"] == pytest.approx(w * h * 1e-6)
    assert 0.005 < s["corners"]["layout"]["area"] < 0.2


def test_filled_tile_passes_density(layout):
    """The LNA alone fails the kit's density rules (no fill); the filled tile passes the full deck
    with density, and its densities (own count) are inside the kit's global windows."""
    bare = run_drc(layout["gds"], layout["top"], layout["root"] / "drc_bare_density",
                   extra=["--density_only"], density=True)
    assert not bare.passed and any(k.startswith(("AFil.g", "M1.j", "GFil.g")) for k in bare.by_rule), bare.summary()
    r = so.fill_and_check(layout["gds"], layout["top"], layout["root"] / "tile")
    assert r["drc"]["passed"] and r["drc"]["errors"] == 0, r["drc"]
    d = r["density"]
    assert 0.35 <= d["Activ"] <= 0.55 and d["GatPoly"] >= 0.15
    assert all(0.35 <= d[m] <= 0.60 for m in fill.METALS)
    assert all(0.25 <= d[m] <= 0.70 for m in fill.TOPMETALS)


def test_rename_nets_maps_kpex_unnamed_nets():
    raw = ("X$1 \\$24 GND.P0.Metal5 cap_cmim w=1e-05 l=1e-05 m=1\n"
           "R$2 \\$24.P0.Metal1 \\$240.P1.Metal1 0.5\n")
    out = so.rename_nets(raw, {"$24": "nb", "$240": "x1"})
    assert out.splitlines()[0].split()[1] == "nb"
    assert out.splitlines()[1].split()[1:3] == ["nb.P0.Metal1", "x1.P1.Metal1"]


def test_pex_simulates_near_schematic(layout, lna_sch, lna_pex):
    """Extract the design's LNA (~1 min), run the short benches at every corner and
    compare with the schematic: parasitic R and C on IN and OUT, same devices, figures within
    sane deltas.  (Whether the post-layout figures meet the spec is the datasheet's business.)"""
    out = lna_pex["netlist"]
    from ixla.signoff import pex
    nl = pex.read(out)
    assert nl.ports == PINS
    assert nl.device_count("npn13G2") == layout["n"] + lb.design()["params"]["nc"] + 2
    for net in ("IN", "OUT"):
        nr, nc, ct = so.parasitics_on(out, net)
        assert nr > 0 and nc > 0 and ct > 1e-15, (net, nr, nc, ct)
    r = so.input_path_resistance(out)
    assert r["units"] == layout["n"]
    # IN pin -> all Q1 bases (shorted) by a nodal solve: 5.4 ohm before the stacked base bus
    # with the pin on it, 0.22 ohm after (docs/lna_signoff.md); the array's rb/N is 1.7 ohm
    assert 0.01 < r["r_eff"] < 0.5, r
    assert r["r_unit_max"] < 10.0, r
    # the cascode's emitter/base and the emitter return (docs/lna_signoff.md, third fix):
    # x1 6.8 -> 2.0 ohm, vcas 14.3 -> 4.5 ohm, GND 0.30 -> 0.24 ohm
    paths = signal_paths(out)
    assert paths["x1: Q1 collectors -> Q2 emitters"] < 3.0, paths
    assert paths["vcas: Q2 bases -> decoupling cap"] < 6.0, paths
    gnd = "GNDRF" if lb.design()["params"].get("split_gnd") else "GND"
    assert paths[f"Q1 emitters -> {gnd} pin"] < 0.3, paths
    pre, post = lna_sch, lna_pex["corners"]
    for cn, row in so.deltas(pre, post).items():
        s21, _, d21 = row["s21_min_db"]
        assert abs(d21) < 2.0, (cn, row["s21_min_db"])
        assert abs(row["supply_current_a"][2]) < 0.05 * row["supply_current_a"][0]
        # the collector track (6.3 ohm) and the emitter return at up to 10 mA: 0.081 V at
        # wsbt_27C_1.1V (the highest current of the recorded worst corners), ~0.02 V at typ
        assert abs(row["vce_max_v"][2]) < 0.1
        assert -0.05 < row["nf_max_db"][2] < 1.5      # interconnect adds noise, never removes it


def test_group_resistance_hand_case(tmp_path):
    """Power-equivalent R on a hand-made network: two sources through 2 ohm each to a common
    node, 1 ohm to the sink -> P = 2*(0.5^2*2) + 1 = 2 W at 1 A -> 2 ohm; an open source raises."""
    f = tmp_path / "g.spice"
    f.write_text(".subckt g a b\nR1 s1 m 2\nR2 s2 m 2\nR3 m d 1\nR4 x y 1\n.ends g\n")
    from ixla.signoff import pex
    nl = pex.read(f)
    assert abs(group_resistance(nl, ["s1", "s2"], ["d"]) - 2.0) < 1e-9
    assert abs(group_resistance(nl, ["s1"], ["s2"]) - 4.0) < 1e-9
    with pytest.raises(ValueError):
        group_resistance(nl, ["s1"], ["x"])


def test_input_path_resistance_nodal_solve(tmp_path):
    """The nodal solve on a small hand-made netlist: 1 ohm common, then 2 ohm to each of two
    bases -> 2 ohm to both shorted, 3 ohm to each alone; a base off IN is not a Q1."""
    f = tmp_path / "t.spice"
    f.write_text(".subckt t IN GND\n"
                 "R1 IN IN.a 1\nR2 IN.a IN.b1 2\nR3 IN.a IN.b2 2\nR4 IN.b2 IN.x 5\n"
                 "X1 c IN.b1 GND GND npn13G2 le=9e-07 we=7e-08 Nx=1 m=1\n"
                 "X2 c IN.b2 GND GND npn13G2 le=9e-07 we=7e-08 Nx=1 m=1\n"
                 "X3 c nb GND GND npn13G2 le=9e-07 we=7e-08 Nx=1 m=1\n.ends t\n")
    r = so.input_path_resistance(f)
    assert r["units"] == 2
    assert abs(r["r_eff"] - 2.0) < 1e-6
    assert abs(r["r_unit_min"] - 3.0) < 1e-6 and abs(r["r_unit_max"] - 3.0) < 1e-6
