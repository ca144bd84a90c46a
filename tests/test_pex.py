"""Known-answer checks of the RC extraction (ixla.signoff.pex, docs/extraction.md).

Layouts from tests/cases/pex_cases.py: straps whose R follows from the kit's sheet
resistance x squares (+ vias), plates whose C follows from the kit's area capacitances,
an npn13G2 row and one each of npn13G2/nmos/rppd/cmim. Each extraction takes ~6 s.
"""
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ixla.sim import ngspice
from ixla.signoff import pex

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import pex_cases  # noqa: E402

# The kit's SG13G2 Process Specification, section 2.17 "Parasitic Capacitances",
# min / max in aF/µm²:
CAMET1_2 = (54.0, 82.0)     # Metal1 - Metal2 area capacitance
CAMET1SUB = (31.0, 43.0)    # Metal1 - substrate area capacitance
# Upper bound for the fringe per µm of plate edge, aF/µm: a 0.9 µm oxide (εr 4.1) gives
# ε·(2/π)·ln(1 + 2t/d) ≈ 25-40 aF/µm per edge for t ≈ 0.5 µm; kpex's tech (from the kit)
# uses 35-40 aF/µm for Metal1/2 to substrate. 60 aF/µm leaves room for both sides.
FRINGE_MAX = 60.0


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("pex_cases")
    built = {
        "m1": pex_cases.strap(out, length=100.0, width=1.0, layer="Metal1"),
        "m2": pex_cases.strap(out, length=200.0, width=2.0, layer="Metal2"),
        "plates": pex_cases.plates(out, bottom=40.0, top_size=30.0),
        "row": pex_cases.hbt_array(out, n=4),
        "mixed": pex_cases.mixed(out),
    }
    return {k: (gds, top, cdl, pex.read(pex.extract(gds, top, cdl))) for k, (gds, top, cdl) in built.items()}


def _vias_in(gds, top, layer=(19, 0)):
    ly = kdb.Layout()
    ly.read(str(gds))
    return kdb.Region(ly.cell(top).begin_shapes_rec(ly.layer(*layer))).count()


def _emitter_node(nl):
    """The node the npn13G2 emitter (3rd terminal) sits on."""
    (dev,) = [d for d in nl.devices if d[2] == "npn13G2"]
    return dev[1][2]


def test_metal1_strap_resistance(cases):
    """100 µm x 1 µm Metal1: R = RPSQ(Metal1) x squares. Square counting is exact on a straight
    rectangle; what is left is the junction with the emitter's Metal1 patch (< 0.05 Ω): 1 %."""
    _, _, _, nl = cases["m1"]
    rs = pex.itf_resistances()["Metal1"]
    hand = rs * (100.0 - pex_cases.PIN_INSET) / 1.0
    r = nl.r_between("E", _emitter_node(nl))
    assert r == pytest.approx(hand, rel=0.01), f"R {r:.3f} Ω vs hand {hand:.3f} Ω"


def test_metal2_strap_and_via_resistance(cases):
    """200 µm x 2 µm Metal2 onto the emitter pad, down through the pad's Via1 to the Metal1
    patch: R = RPSQ(Metal2) x 100 squares + RPV(Via1) / n_via (8 vias in the pad, 1.125 Ω).
    The via array and pad spreading (Metal2 pad and Metal1 patch, ~0.05 Ω) are the rest: 2 %."""
    gds, top, _, nl = cases["m2"]
    t = pex.itf_resistances()
    n_via = _vias_in(gds, top)
    assert n_via == 8
    hand = t["Metal2"] * (200.0 - pex_cases.PIN_INSET) / 2.0 + t["Via1"] / n_via
    r = nl.r_between("E", _emitter_node(nl))
    assert r == pytest.approx(hand, rel=0.02), f"R {r:.3f} Ω vs hand {hand:.3f} Ω"
    # the strap is one resistor of the network, at its sheet resistance x 100 squares
    strap = t["Metal2"] * 100.0
    assert min(abs(v - strap) for _, _, v in nl.resistors) < 0.01 * strap


def test_plate_capacitance(cases):
    """30 x 30 µm Metal2 plate (net E) over a 40 x 40 µm Metal1 plate (net B): coupling within
    the kit's CAMET1/2 band x area (+ fringe of the 120 µm edge); B to substrate within
    CAMET1SUB x 1600 µm² (+ fringe of the 160 µm edge)."""
    _, _, _, nl = cases["plates"]
    a_top, p_top = 30.0 ** 2, 4 * 30.0
    c_be = nl.cap_between("B", "E") * 1e18      # aF
    assert CAMET1_2[0] * a_top <= c_be <= CAMET1_2[1] * a_top + FRINGE_MAX * p_top, f"C_BE {c_be/1e3:.1f} fF"
    a_bot, p_bot = 40.0 ** 2, 4 * 40.0
    c_b0 = nl.cap_between("B", "0") * 1e18
    assert CAMET1SUB[0] * a_bot <= c_b0 <= CAMET1SUB[1] * a_bot + FRINGE_MAX * p_bot, f"C_B0 {c_b0/1e3:.1f} fF"


def test_hbt_row_devices_and_nodes(cases):
    """A row of 4 npn13G2 extracts as 4 kit devices, each emitter on its own network node."""
    _, _, _, nl = cases["row"]
    assert nl.ports == ["C", "B", "E"]
    assert nl.device_count("npn13G2") == 4
    emitters = {d[1][2] for d in nl.devices}
    assert len(emitters) == 4 and all(e.startswith("E.") for e in emitters)
    # every emitter reaches pin E through the strap: finite, sub-10 Ω (Metal2 strap + 6 Via1)
    for e in emitters:
        assert 0.1 < nl.r_between("E", e) < 10.0
    # the collector terminals sit on the devices' own Metal1 bars, below the Metal2 strap
    # (0.26 µm wide) that runs over them, so unit i's collector path is the strap from the pin
    # (x = -0.8 µm) to x = 6.3 i µm plus one Via1: hand RPSQ(Metal2) * (6.3 i + 0.8) / 0.26 + RPV
    t = pex.itf_resistances()
    for (name, (c, _, _, _), _, _) in nl.devices:
        assert c.endswith(".Metal1"), (name, c)
    measured = sorted(nl.r_between("C", d[1][0]) for d in nl.devices)
    hand = [t["Metal2"] * (6.3 * i + 0.8) / 0.26 + t["Via1"] for i in range(4)]
    assert measured == pytest.approx(hand, rel=0.05), (measured, hand)


def test_mixed_devices_and_port_order(cases):
    _, _, cdl, nl = cases["mixed"]
    assert nl.ports == pex.subckt_ports(cdl, "pex_mixed")
    for model in ("npn13G2", "sg13_lv_nmos", "rppd", "cap_cmim"):
        assert nl.device_count(model) == 1, model
    assert nl.resistors and nl.capacitors


def test_post_layout_netlist_simulates(cases, tmp_path):
    """The post-layout HBT row runs in ngspice with the kit models, and its collector current
    at a fixed VBE is a little below the schematic's (emitter interconnect degenerates)."""
    _, top, _, _ = cases["row"]
    post = Path(pex.extract(*cases["row"][:3])).resolve()
    sch = tmp_path / "sch.spice"
    sch.write_text(f".subckt {top} C B E\n" + "".join(
        f"XQ{i} C B E 0 npn13G2 le=0.9u we=0.07u Nx=1\n" for i in range(4)) + ".ends\n")
    ic = {}
    for tag, net in (("post", post), ("sch", sch)):
        deck = (f"* op {tag}\n.lib cornerHBT.lib hbt_typ\n.include {net}\n"
                f"Vc c 0 1.2\nVb b 0 0.85\nXd c b 0 {top}\n"
                ".control\nop\nset wr_vecnames\nwrdata op.dat i(Vc)\n.endc\n.end\n")
        ic[tag] = -ngspice.run(deck, tmp_path / tag, "op").data("op")["i(Vc)"][0]
    assert ic["sch"] > 1e-4
    assert 0.8 * ic["sch"] < ic["post"] < ic["sch"], ic


def test_stitch_rejects_missing_port():
    raw = ".SUBCKT t A sub!\nR1 A A.$1.Metal1 1\n.ENDS t\n"
    with pytest.raises(pex.PexError, match="B"):
        pex.stitch(raw, "t", ["A", "B"])
    text = pex.stitch(raw, "t", ["A"])
    assert ".subckt t A" in text and "A.n1.Metal1" in text
