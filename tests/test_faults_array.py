"""The npn13G2 arrays' planted faults (tests/faults/array.py), each on a copy of a clean cell in
this module's folder, each caught by the check named for it, the clean cell passing that check.

GDS faults on hbt_array_n4 (2 rows x 2 columns): an emitter strap cut, a unit left out, a unit
with a mis-sized emitter, C shorted to B, a row's collectors cut off the C bus (LVS each, and
the extracted netlist shows that damage), a Metal2 spacing one grid step short (DRC, M2.b
alone).  CDL faults (the layout is the clean one, byte for byte, compared as the clean run
extracted it: the kit deck's netlist-vs-netlist flow): one unit's le one grid step
longer on hbt_array_n2, one unit's we one grid step narrower on hbt_array_n16, and two ports
swapped in the .SUBCKT line of each; LVS fails on exactly that mismatch and nothing else.
The kit jobs run two at a time.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
from pathlib import Path

import pytest

from ixla.blocks.array.layout import PORTS
from ixla.blocks.array.views import write_array
from ixla.layout import tech
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.views import cdl

from faults import array as fa
from faults import common as fc

N = fa.FAULT_N
CELL = f"hbt_array_n{N}"
GDS_FAULTS = ("cut_emitter_strap", "drop_unit", "long_emitter", "short_buses", "open_bus")


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    """The clean cells (N = 2, 4, 16), the damaged copies, and every kit run on them."""
    root = tmp_path_factory.mktemp("array_faults")
    cells = {n: write_array(n, root / "cells", views=("gds", "cdl")) for n in sorted({N, *fa.STEP, *fa.SWAP})}
    gds = {n: d / f"{d.name}.gds" for n, d in cells.items()}
    cdls = {n: d / f"{d.name}.cdl" for n, d in cells.items()}
    dmg = root / "damaged"
    made = {k: getattr(fa, k)(gds[N], CELL, dmg / k / f"{CELL}.gds") for k in GDS_FAULTS + ("spacing_cut",)}
    steps, swaps = {}, {}
    for n, (dev, param, sign) in fa.STEP.items():
        name = f"hbt_array_n{n}"
        c, rec = fa.size_step_cdl(cdls[n], name, dmg / f"step_n{n}" / f"{name}.cdl", dev, param, sign)
        steps[n] = dict(cdl=c, rec=rec, gds=shutil.copy(gds[n], c.with_suffix(".gds")))
    for n, (a, b) in fa.SWAP.items():
        name = f"hbt_array_n{n}"
        c = fa.port_swap_cdl(cdls[n], name, dmg / f"swap_n{n}" / f"{name}.cdl", a, b)
        swaps[n] = dict(cdl=c, gds=shutil.copy(gds[n], c.with_suffix(".gds")))
    runs = root / "runs"

    def lvs(g, c, n, tag):
        return lambda: run_lvs(g, c, f"hbt_array_n{n}", runs / tag, ports=PORTS)
    jobs = {("drc", "clean"): lambda: run_drc(gds[N], CELL, runs / "drc_clean"),
            ("drc", "spacing_cut"): lambda: run_drc(made["spacing_cut"]["gds"], CELL, runs / "drc_spacing_cut")}
    for n in cells:
        jobs[("lvs", "clean", n)] = lvs(gds[n], cdls[n], n, f"lvs_clean_n{n}")
    for k in GDS_FAULTS:
        jobs[("lvs", k)] = lvs(made[k]["gds"], cdls[N], N, f"lvs_{k}")
    futs = {}

    def on_clean(x, n, tag):                   # a CDL copy: against the clean run's extraction
        return lambda: fc.lvs_on_clean_layout(futs[("lvs", "clean", n)], x["gds"], x["cdl"], f"hbt_array_n{n}",
                                              runs / tag, ports=PORTS)
    for n, s in steps.items():
        jobs[("lvs", "step", n)] = on_clean(s, n, f"lvs_step_n{n}")
    for n, s in swaps.items():
        jobs[("lvs", "swap", n)] = on_clean(s, n, f"lvs_swap_n{n}")
    with ThreadPoolExecutor(max_workers=2) as ex:
        for k, f in jobs.items():              # in order: each clean run before its copies
            futs[k] = ex.submit(f)
        out = {k: f.result() for k, f in futs.items()}
    return dict(root=root, gds=gds, cdl=cdls, made=made, steps=steps, swaps=swaps, r=out)


def _clean_lvs(res, n=N):
    r = res["r"][("lvs", "clean", n)]
    assert r.passed and r.kit_match and r.ports["ok"], r.summary()
    return r


def _caught(res, fault):
    """The LVS result of a GDS fault: the kit's comparison failed on it, the interface did not
    (the pins are the clean cell's), the clean cell passed; its extracted npn13G2 devices as
    (C, B, E, S nets, m), sorted."""
    _clean_lvs(res)
    r = res["r"][("lvs", fault)]
    assert not r.passed and not r.kit_match and r.status == "FAIL", r.summary()
    assert r.ports["ok"], r.summary()
    devs = [(tuple(nets), int(p["m"])) for _, nets, model, p in cdl.parse_devices(r.extracted) if model == "npn13G2"]
    assert devs, f"nothing extracted: {r.summary()}"
    return r, sorted(devs)


CBES = ("C", "B", "E", "SUB")


def test_cut_emitter_strap_fails_lvs(res):
    """Unit 3's emitter Via2 cuts gone: the deck extracts the other three units in parallel and the
    cut one with its emitter on a net of its own."""
    assert res["made"]["cut_emitter_strap"]["cuts"] == 12
    _, devs = _caught(res, "cut_emitter_strap")
    assert len(devs) == 2 and (CBES, N - 1) in devs, devs
    (c, b, e, s), m = next(d for d in devs if d != (CBES, N - 1))
    assert (c, b, s, m) == ("C", "B", "SUB", 1) and e not in CBES, devs


def test_unit_count_fails_lvs(res):
    """The tile holds N-1 units against a CDL of N."""
    _, devs = _caught(res, "drop_unit")
    assert devs == [(CBES, N - 1)]


def test_mis_sized_unit_fails_lvs(res):
    """Unit 2's emitter window 0.905 µm long: the kit's npn13G2 is a fixed 0.07 x 0.9 µm device,
    so the deck does not extract that unit as an npn13G2 at all; LVS sees N-1 units against N."""
    m = res["made"]["long_emitter"]
    assert (m["le_um"], m["we_um"]) == pytest.approx((0.9 + tech.grid(), 0.07), abs=1e-9)
    _, devs = _caught(res, "long_emitter")
    assert devs == [(CBES, N - 1)]


def test_net_short_fails_lvs(res):
    """A Metal2 bridge joins the B bus to a C strap: the deck extracts all N units with collector and
    base on one net."""
    _, devs = _caught(res, "short_buses")
    assert len(devs) == 1 and devs[0][1] == N, devs
    (c, b, e, s), _ = devs[0]
    assert c == b and set(c.split("|")) == {"B", "C"} and (e, s) == ("E", "SUB"), devs


def test_net_open_fails_lvs(res):
    """Row 1's C strap cut off the bus: its two units' collectors are on a net of their own."""
    _, devs = _caught(res, "open_bus")
    assert len(devs) == 2 and (CBES, N // 2) in devs, devs
    (c, b, e, s), m = next(d for d in devs if d != (CBES, N // 2))
    assert (b, e, s, m) == ("B", "E", "SUB", N // 2) and c not in CBES, devs


def test_spacing_cut_fails_drc_on_m2b_alone(res):
    """A Metal2 stub one grid step (5 nm) inside M2.b of the C bus: DRC fails on that rule alone,
    once; the clean cell is DRC clean; the smallest Metal2 space of the copy is M2.b less 5 nm."""
    clean, r = res["r"][("drc", "clean")], res["r"][("drc", "spacing_cut")]
    assert clean.passed and clean.errors == 0, clean.summary()
    assert not r.passed and r.by_rule == {"M2.b": 1}, r.summary()
    ly = db.Layout()
    ly.read(str(res["made"]["spacing_cut"]["gds"]))
    m2 = db.Region(ly.cell(CELL).begin_shapes_rec(ly.find_layer(*tech.layer("Metal2"))))
    gap = min(p.distance() for p in m2.space_check(round(1.0 / ly.dbu)).each()) * ly.dbu
    assert gap == pytest.approx(tech.rule("Mn_b") - tech.grid(), abs=1e-9)


@pytest.mark.parametrize("n", sorted(fa.STEP), ids=lambda n: f"n{n}")
def test_size_step_fails_lvs_on_that_alone(res, n):
    """One unit's le (N=2, +5 nm) or we (N=16, -5 nm) in a copy of the CDL: LVS fails on that device
    and parameter and nothing else; the layout is the clean one byte for byte, so DRC and every
    check that reads the layout cannot be what caught it; the clean CDL passes."""
    _clean_lvs(res, n)
    s = res["steps"][n]
    dev, param, sign = fa.STEP[n]
    assert (s["rec"]["device"], s["rec"]["param"]) == (dev, param)
    assert s["rec"]["new"] == pytest.approx(s["rec"]["old"] + sign * tech.grid(), abs=1e-9)
    assert fc.same_file(s["gds"], res["gds"][n])
    r = res["r"][("lvs", "step", n)]
    assert fc.size_mismatch_problems(r, s["rec"]) == [], r.summary()


@pytest.mark.parametrize("n", sorted(fa.SWAP), ids=lambda n: f"n{n}")
def test_port_swap_fails_lvs_on_those_alone(res, n):
    """Two ports swapped in the .SUBCKT line of a copy of the CDL (N=2: E and SUB; N=16: B and E):
    the kit's deck pairs pins by name and matches; LVS fails on the interface, naming those two
    ports and nothing else; the layout is the clean one byte for byte; the clean CDL passes."""
    _clean_lvs(res, n)
    a, b = fa.SWAP[n]
    s = res["swaps"][n]
    assert fc.same_file(s["gds"], res["gds"][n])
    r = res["r"][("lvs", "swap", n)]
    assert fc.port_swap_problems(r, PORTS, a, b) == [], r.summary()
    ia, ib = PORTS.index(a) + 1, PORTS.index(b) + 1
    assert f"position {ia} {b} (declared {a})" in r.summary() and f"position {ib} {a} (declared {b})" in r.summary()


def test_damaged_copies_say_so(res):
    """Every damaged CDL opens with the banner line; every damaged GDS carries the banner's words as
    its library name (GDS has no comments); the clean cells carry neither."""
    for s in list(res["steps"].values()) + list(res["swaps"].values()):
        assert s["cdl"].read_text().startswith(f"* {fc.BANNER} "), s["cdl"]
        assert not res["cdl"][2].read_text().startswith(f"* {fc.BANNER}")

    def libname(p):
        ly = db.Layout()
        ly.read(str(p))
        return ly.meta_info_value("libname")
    for k, m in res["made"].items():
        assert libname(m["gds"]) == fa.LIBNAME == "DELIBERATE_TEST_BUG", k
    assert libname(res["gds"][N]) != fa.LIBNAME


def test_fault_lists_match_the_tests():
    """FAULTS names a test of this file for each entry (or, for the C/B swap of hbt_array_n2, the
    LVS interface's own test); SIZE_STEPS are the le/we steps planted here."""
    import sys
    mod = sys.modules[__name__]
    for f in fa.FAULTS:
        path, func = f["test"].split("::")
        if path == "tests/test_lvs_interface.py":
            assert f"def {func}(" in (Path(__file__).parent / "test_lvs_interface.py").read_text(), f
            continue
        assert path == "tests/test_faults_array.py" and hasattr(mod, func.split("[")[0]), f
    assert {(s["cell"], s["kind"], s["param"], s["sign"]) for s in fa.SIZE_STEPS} == {
        ("hbt_array_n2", "hbt", "le", 1), ("hbt_array_n16", "hbt", "we", -1)}
