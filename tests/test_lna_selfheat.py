"""Issue 11: the kit's resistor self-heating (r3_cmc sw_et=1) in lna_n64's benches, and every
resistor's current density against the process spec's rating (ixla.signoff.res_rating).

The operating-point bench (benches/op_lna.cir) runs at typ on the design and on a planted
variant whose collector load RC is 3 µm wide (7.8 mA: 2.6 mA/µm against rppd's 1.2 mA/µm;
tests/faults/copies.py writes its netlist under the banner line)."""
import re
from dataclasses import asdict

import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import chip as chip_mod
from ixla.blocks.lna import netlist as nl
from ixla.blocks.lna.layout import layout_cdl
from ixla.signoff import res_rating
from faults import copies

KIT_RES = re.compile(r"^X\S+\s.*\s(rppd|rhigh|rsil)\s", re.M)


def _design_params() -> nl.LnaParams:
    return nl.LnaParams(**lb.design()["params"])


def _kw(p: nl.LnaParams) -> dict:
    return {k: v for k, v in asdict(p).items() if k not in ("n", "ic")}


def _row(rid):
    return next(r for r in lb.spec()["rows"] if r["id"] == rid)


def test_sw_et_on_every_kit_resistor_in_spice_never_in_cdl():
    p = _design_params()
    assert p.res_self_heating is True
    sp = nl.lna_netlist(p.n, p.ic, **_kw(p))
    lines = [l for l in sp.splitlines() if KIT_RES.match(l + " ")]
    assert len(lines) == sum(1 for d in nl.devices(p) if d.kind == "res") >= 10
    assert all(l.endswith(" sw_et=1") for l in lines), [l for l in lines if "sw_et" not in l]
    for cdl in (nl.lna_cdl(p.n, p.ic, **_kw(p)), layout_cdl(p.n, p.ic, **_kw(p))):
        assert "sw_et" not in cdl
        assert len(re.findall(r"^R\S+ .* (rppd|rhigh|rsil) w=", cdl, re.M)) == len(lines)
    # the generated chips' records do not set the switch: their netlists stay as signed off
    wb = chip_mod.load("lna_wb")
    assert wb.params.res_self_heating is False
    assert "sw_et" not in nl.lna_netlist(wb.params.n, wb.params.ic, **_kw(wb.params))


def test_extracted_netlist_gets_sw_et_once():
    text = ("XRn1 VCC col 0 rppd w=13u l=4.73u m=1\nXQ1_0 x1 IN 0 0 npn13G2 le=0.9u\n+ we=0.07u Nx=1\n"
            "XRn2 nb\n+ IN 0 rhigh w=0.5u l=2u sw_et=1\nRp1 a b 1.5\n")
    out = res_rating.with_self_heating(text)
    assert res_rating.with_self_heating(out) == out
    r = res_rating.resistors(out)
    assert set(r) == {"xrn1", "xrn2"} and all(x["sw_et"] == 1 for x in r.values())
    assert "npn13G2 le=0.9u\n+ we=0.07u Nx=1\n" in out and out.count("sw_et") == 2


def test_listing_with_a_cut_device_name():
    """ngspice's `show` cuts a device name to its 21-character column: the resistor is still found."""
    net = "XRlong_collector_load VCC col 0 rppd w=13u l=4.73u m=1 sw_et=1\n"
    show = ("r3_cmc: A simulator independent device loaded with OSDI\n"
            "     device n.xdut.xrlong_collect\n      model xdut.xrlong_col:res_r\n"
            "      ibody -0.0078\n      dt_et 13.8\n      power 0.00608\n")
    f = res_rating.figures(show, net)
    r = f["resistors"]["XRLONG_COLLECTOR_LOAD"]
    assert r["i_ma"] == pytest.approx(7.8) and r["j_ma_per_um"] == pytest.approx(0.6) and r["dt_k"] == 13.8
    with pytest.raises(ValueError, match="no operating point"):
        res_rating.figures(show.replace("xrlong_collect", "xrother_collect"), net)


@pytest.fixture(scope="module")
def op_typ(tmp_path_factory):
    """Op bench at typ on the design and on the planted RC at w = 3 µm."""
    p = _design_params()
    nets = {"design": (p, nl.write(p.n, p.ic, outdir=tmp_path_factory.mktemp("design"), **_kw(p))),
            "planted": copies.narrow_collector_load(p, tmp_path_factory.mktemp("planted"))}
    out = {}
    for name, (q, netlist) in nets.items():
        out[name] = lb.characterize(netlist, view="sch", corners=["typ"], params=q, write_json=False,
                                    benches=("op",), tag=f"test_selfheat_{name}")["typ"]
    return out


def test_rating_flags_the_planted_resistor_and_passes_the_design(op_typ):
    d, pl = op_typ["design"], op_typ["planted"]
    rc_d, rc_p = d["resistors"]["XRRC"], pl["resistors"]["XRRC"]
    assert rc_d["model"] == "rppd" and rc_d["w_um"] == 13.0 and rc_p["w_um"] == 3.0
    assert 6.5 < rc_d["i_ma"] < 9.0           # the input array's collector current flows through RC
    assert rc_p["j_ma_per_um"] == pytest.approx(rc_p["i_ma"] / 3.0)
    assert rc_p["j_ratio"] > 2.0 and pl["res_j_max_device"] == "XRRC"
    bad = res_rating.over(pl["resistors"])
    assert len(bad) == 1 and bad[0].startswith("XRRC (rppd, w = 3 µm)")
    assert res_rating.over(d["resistors"]) == []
    assert d["res_j_ratio_max"] * 100 <= _row("res_current_density")["limit"]
    lines, fails = res_rating.report({"typ": pl})
    assert len(lines) == len(pl["resistors"]) and len(fails) == 1
    # every kit resistor has its figures, rhigh against its own rating
    rb = d["resistors"]["XRRB"]
    assert rb["model"] == "rhigh" and rb["rating_ma_per_um"] == 0.6


def test_rc_rise_at_typ_below_the_stated_limit(op_typ):
    d = op_typ["design"]
    limit = _row("res_temp_rise")["limit"]
    rc = d["resistors"]["XRRC"]
    assert d["res_self_heating"] and d["res_dt_max_device"] == "XRRC"
    assert 1.0 < rc["dt_k"] < limit               # self-heating is on (not 0) and within the limit
    # the r3_cmc thermal conductance at this size: dt = P / (gthp p + gtha a), a = l w, p = 2 (l + w)
    w, l = 13.006, 4.73
    gth = 2e-6 * 2 * (l + w) + 6e-6 * l * w
    assert rc["dt_k"] == pytest.approx(rc["power_mw"] * 1e-3 / gth, rel=0.02)
    # the planted 3 µm load dissipates the same power in a quarter of the area
    assert op_typ["planted"]["resistors"]["XRRC"]["dt_k"] > 3 * rc["dt_k"]
