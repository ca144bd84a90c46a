"""Views of lna_n<N> (issue 4): xschem symbol, LEF from the GDS, Verilog-A model against the
transistor-level LNA on the project's benches, xschem testbench netlisted in batch and run."""
import re

import numpy as np
import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import package
from ixla.blocks.lna.netlist import LnaParams, cell_name, pins
from ixla.sim.ngspice import run
from ixla.views import lef, sym
from ixla.blocks.lna import va as lna_va, views as lna_views

DESIGN_N = lb.design()["params"]["n"]
PINS = list(pins(LnaParams(**lb.design()["params"])))      # the design's pins, in .subckt order


@pytest.mark.parametrize("n", sorted({8, DESIGN_N}))
def test_symbol_pins_are_the_subckt_ports(n):
    text = lna_views.sym_text(n)
    ports = lna_views.spice_ports(lna_views.netlist(n), cell_name(n))
    assert sym.symbol_pins(text) == ports == PINS
    assert "spice_primitive=true" in text


def _layout(n, tmp_path, drop_label=None):
    from ixla.blocks.lna import layout as lna
    import klayout.db as db
    cell = lna.lna_layout(**dict(lb.design()["params"], n=n))
    if drop_label:
        ly = cell.layout()
        for li in ly.layer_indexes():
            for s in list(cell.shapes(li).each()):
                if s.is_text() and s.text_string == drop_label:
                    cell.shapes(li).erase(s)
    path = tmp_path / f"{cell.name}.gds"
    cell.layout().write(str(path))
    return path, cell.bbox()


@pytest.mark.parametrize("n", [8])
def test_lef_from_gds(n, tmp_path):
    gds, bb = _layout(n, tmp_path)
    text = lna_views.lef_text(gds, n)
    w, h = lef.lef_size(text)
    assert (w, h) == pytest.approx((bb.width() / 1000, bb.height() / 1000), abs=1e-3)
    assert set(lef.lef_pins(text)) == set(PINS)
    for pin in PINS:
        body = re.search(rf"PIN {pin}\n(.*?)END {pin}", text, re.S).group(1)
        rects = [list(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        assert rects and all(0 <= x1 < x2 <= w and 0 <= y1 < y2 <= h for x1, y1, x2, y2 in rects)
    assert "USE POWER" in text and "USE GROUND" in text
    obs = text.split("  OBS")[1]
    assert "LAYER Metal1" in obs and obs.count("RECT") > 50


def test_lef_refuses_missing_pin(tmp_path):
    gds, _ = _layout(8, tmp_path, drop_label="IREF")
    with pytest.raises(ValueError, match="IREF"):
        lna_views.lef_text(gds, 8)


@pytest.mark.parametrize("n", sorted({DESIGN_N, 32}))
def test_va_model_reproduces_lna(n, tmp_path):
    """S21 and NF within 0.5 dB, S11 within 2 dB over 0.5-3 GHz, same benches and stated match."""
    r = lna_va.check(n, workdir=tmp_path)
    d = r.dev()
    assert r.f.min() == pytest.approx(0.5e9) and r.f.max() == pytest.approx(3e9)
    assert r.ok, r.table()
    assert d["NFmin"] < 0.2 and d["Rn_rel"] < 0.1, r.table()
    # a real LNA as reference: gain and noise where a cascode at this bias lands
    assert r.ref["s21_db"].min() > 10 and 0.3 < r.ref["nf_db"].max() < 3, r.table()


def test_va_check_catches_wrong_model(tmp_path):
    ref = lna_va.reference(DESIGN_N, workdir=tmp_path / "ref")
    m = lna_va.fit(ref)
    m.coef[2] *= 0.8; m.d[2] *= 0.8; m.e[2] *= 0.8          # Y21 20 % low: S21 ~ -1.9 dB
    for term in m.noise["en"] + m.noise["iu"]:
        term[2] *= 2.0                                      # twice the noise power
    va = tmp_path / f"{cell_name(DESIGN_N)}.va"
    va.write_text(lna_va.va_text(m))
    r = lna_va.check(DESIGN_N, osdi=lna_va.compile_va(va), workdir=tmp_path / "chk")
    assert not r.ok and r.dev()["S21"] > 1.0 and r.dev()["NF"] > 0.5


def _meas(log, name):
    return float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.M).group(1))


def test_xschem_testbench_netlists_and_runs(tmp_path):
    tb = lna_views.write_tb(DESIGN_N, outdir=tmp_path / "xschem")
    text = tb.read_text()
    assert f"C {{{cell_name(DESIGN_N)}.sym}}" in text and "devices/ind.sym" in text
    net = lna_views.netlist_tb(tb, tmp_path / "net")
    deck = net.read_text()
    die = {p: package.die_net(p, lb.design().get("package")) for p in PINS}
    nets = " ".join("GND" if die[p] == "0" else die[p] for p in PINS)
    assert re.search(rf"^Xlna {nets} {cell_name(DESIGN_N)}$", deck, re.M | re.I)
    assert f".subckt {cell_name(DESIGN_N)}" not in deck            # no empty subckt over the cell
    for i, e in enumerate(lb.design()["match"]):
        assert re.search(rf"^[LC]m{i} \S+ \S+ {e['value']:.6g} ", deck, re.M)
    sim = run(deck, tmp_path / "run", "lna_tb")
    s21 = _meas(sim.log, "s21_2g")
    # the same figure from the project's bench (sp_lna.cir, stated match, the design's package
    # model as in the testbench) on the same cell
    r = lb.characterize(netlist=lna_views.netlist(DESIGN_N), corners=["typ"], benches=("sp_band",),
                        write_json=False, tag="views_tb_ref")["typ"]["curves"]
    ref = float(np.interp(2e9, r["f_hz"], r["s21_db"]))
    assert s21 == pytest.approx(ref, abs=0.05)
