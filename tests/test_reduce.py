"""RC parasitic reduction (ixla.signoff.reduce, docs/reduction.md): known answers on hand-made
RC networks, kept nodes, bad input, and the extracted LNA against its full netlist."""
import math

import numpy as np
import pytest

from ixla.signoff import reduce as rd

R1, R2, R3 = 10.0, 20.0, 30.0
C1, C2 = 1e-15, 2e-15
LADDER = """* hand-made RC ladder P - R1 - a - R2 - b - R3 - Q, C1 at a and C2 at b to G
.subckt ladder P Q
+ G
R1 P sig.n1.Metal1 {r1}
R2 sig.n1.Metal1 sig.n2.Metal2 {r2}
R3 sig.n2.Metal2 Q {r3}
C1 sig.n1.Metal1 G {c1}
C2 sig.n2.Metal2 G 2f
{extra}
.ends ladder
"""


def ladder(tmp_path, extra="", c1=C1, name="ladder.spice"):
    p = tmp_path / name
    p.write_text(LADDER.format(r1=R1, r2=R2, r3=R3, c1=c1, extra=extra))
    return p


def test_ladder_reduces_to_exact_low_frequency_admittance(tmp_path):
    src, out = ladder(tmp_path), tmp_path / "red.spice"
    rep = rd.reduce(src, out, tol=1e-2)
    net = rd.parse(out)
    assert rep.eliminated == 2 and rep.nodes_after == 3
    # one resistor R1+R2+R3 (DC exact), each node's C split by its DC voltage-divider weight
    assert len(net.resistors) == 1 and {net.resistors[0][0], net.resistors[0][1]} == {"P", "Q"}
    rt = R1 + R2 + R3
    assert net.resistors[0][2] == pytest.approx(rt, rel=1e-12)
    caps = {frozenset((a, b)): c for a, b, c in net.capacitors}
    assert set(caps) == {frozenset(("P", "G")), frozenset(("Q", "G"))}
    cp = C1 * (R2 + R3) / rt + C2 * R3 / rt           # 1.8333 fF
    cq = C1 * R1 / rt + C2 * (R1 + R2) / rt           # 1.1667 fF
    assert caps[frozenset(("P", "G"))] == pytest.approx(cp, rel=1e-9)
    assert caps[frozenset(("Q", "G"))] == pytest.approx(cq, rel=1e-9)
    # the full ladder's admittance seen at P, Q, G at 10 MHz equals G_red + jw C_red to first order
    f = 1e7
    w = 2 * math.pi * f
    g = 1 / rt
    expect = np.array([[g + 1j * w * cp, -g, -1j * w * cp],
                       [-g, g + 1j * w * cq, -1j * w * cq],
                       [-1j * w * cp, -1j * w * cq, 1j * w * (cp + cq)]])
    nodes = ["P", "Q", "G"]
    full = rd.port_admittance(rd.parse(src), nodes, f)
    red = rd.port_admittance(net, nodes, f)
    assert np.allclose(red, expect, rtol=1e-8, atol=0)
    # what TICER neglects (the -s g_a g_b C/G^2 terms) is below w * Rtot * Ctot of the conductance
    assert 0 < np.max(np.abs(full - red)) <= w * rt * (C1 + C2) * g
    # at 20 GHz the error stays within the stated bound omega*tau <= tol
    assert rd.admittance_error(src, out, freqs=(2e10,)) <= 1e-2


def test_header_ports_and_continuation_kept(tmp_path):
    src, out = ladder(tmp_path), tmp_path / "red.spice"
    rd.reduce(src, out, tol=1e-2)
    text = out.read_text()
    assert ".subckt ladder P Q G" in text                    # same ports, same order
    assert rd.parse(out).ports == ["P", "Q", "G"]
    assert text.rstrip().endswith(".ends ladder")


def test_device_terminal_is_not_eliminated(tmp_path):
    dev = "Xd1 sig.n1.Metal1 G sg13_lv_nmos w=1u l=1u"
    src, out = ladder(tmp_path, extra=dev), tmp_path / "red.spice"
    rep = rd.reduce(src, out, tol=1e-2)
    net = rd.parse(out)
    assert rep.eliminated == 1                                # only sig.n2 goes
    assert dev in net.other                                   # device line verbatim
    r = {frozenset((a, b)): v for a, b, v in net.resistors}
    assert r == {frozenset(("P", "sig.n1.Metal1")): pytest.approx(R1),
                 frozenset(("sig.n1.Metal1", "Q")): pytest.approx(R2 + R3)}
    # C2 split between sig.n1 and Q by conductance share (R3 : R2 weights)
    c = {frozenset((a, b)): v for a, b, v in net.capacitors}
    assert c[frozenset(("sig.n1.Metal1", "G"))] == pytest.approx(C1 + C2 * R3 / (R2 + R3))
    assert c[frozenset(("Q", "G"))] == pytest.approx(C2 * R2 / (R2 + R3))


def test_keep_list_and_bare_net_names_are_kept(tmp_path):
    src = ladder(tmp_path)
    out = tmp_path / "red.spice"
    rep = rd.reduce(src, out, tol=1e-2, keep=["sig.n2.Metal2"])
    assert rep.eliminated == 1 and "sig.n2.Metal2" in out.read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text(LADDER.format(r1=R1, r2=R2, r3=R3, c1=C1, extra="").replace("sig.n1.Metal1", "sig"))
    rep = rd.reduce(bare, tmp_path / "red2.spice", tol=1e-2)
    assert rep.eliminated == 1 and " sig " in (tmp_path / "red2.spice").read_text()


def test_slow_node_is_kept(tmp_path):
    """omega*tau of the node with 1 pF is ~0.25 at 20 GHz: above tol, it stays."""
    src, out = ladder(tmp_path, c1=1e-12), tmp_path / "red.spice"
    rep = rd.reduce(src, out, tol=1e-2)
    assert "sig.n1.Metal1" in out.read_text()
    assert rep.max_omega_tau <= 1e-2
    # the same with a low enough f_max eliminates it
    rep = rd.reduce(src, out, tol=1e-2, f_max=1e8)
    assert rep.eliminated == 2


@pytest.mark.parametrize("kw, word", [(dict(tol=0), "tol"), (dict(tol=2), "tol"), (dict(f_max=-1), "f_max"),
                                      (dict(max_fill=-1), "max_fill"), (dict(keep="a,b"), "keep"),
                                      (dict(cell="nope"), "netlist_in")])
def test_bad_input_one_line_error(tmp_path, kw, word):
    with pytest.raises(ValueError, match=word):
        rd.reduce(ladder(tmp_path), tmp_path / "x.spice", **kw)


def test_negative_resistor_rejected(tmp_path):
    p = tmp_path / "neg.spice"
    p.write_text(".subckt t A B\nR1 A x.n1 -5\nR2 x.n1 B 5\n.ends t\n")
    with pytest.raises(ValueError, match="netlist_in.*R1"):
        rd.reduce(p, tmp_path / "x.spice")


# ---- the extracted LNA: reduced vs full, same benches (shares the session's lna_pex fixture) ----

def test_lna_reduced_matches_full_extraction(lna_pex, tmp_path):
    """The flow's benches run on the reduced network (lna_pex["corners"]); the full extraction
    on the same benches at typ (all but the transient) gives the same figures."""
    from ixla.blocks.lna import benches as lb
    full, red = lna_pex["netlist"], lna_pex["reduced"]
    rep = rd.reduce(full, tmp_path / "again.spice")
    a, b = rd.parse(full), rd.parse(red)
    assert b.header == a.header and b.other == a.other           # ports, devices untouched
    assert rep.nodes_after < rep.nodes_before / 4 and rep.r_after < rep.r_before / 4
    assert rep.c_after < rep.c_before / 2
    assert rd.admittance_error(full, red) < 5e-3
    body = lambda f: [l for l in f.read_text().splitlines() if not l.startswith("*")]   # noqa: E731
    assert body(tmp_path / "again.spice") == body(red)                     # deterministic (times aside)
    ref = lb.characterize(full, a.header.split()[1], view="full_test", write_json=False,
                          benches=("sp_band", "sp_wide", "noise", "op"), corners=["typ"])["typ"]
    got = lna_pex["corners"]["typ"]
    for k in ("s21_min_db", "nf_max_db", "s11_max_db"):
        assert abs(got[k] - ref[k]) < 0.02, (k, got[k], ref[k])
    for k in ("mu_min", "supply_current_a", "vce_max_v"):
        assert abs(got[k] / ref[k] - 1) < 1e-3, (k, got[k], ref[k])
