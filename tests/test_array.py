"""npn13G2 array tiler (issue 3): views, the kit's DRC and LVS, bad N.

Short form (make test): N = 1, 4, 16, 64 through DRC (full deck minus density) and LVS, the
merged GDS of those N through DRC.  The kit jobs run in parallel.  Long form (-m slow): every N
of the area table plus odd N through DRC and LVS.  The planted faults (an emitter-strap cut,
a spacing fault and the others) are planted on copies in tests/test_faults_array.py.
"""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from ixla.sim import ngspice
from ixla.blocks.array import layout as arr
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.blocks.array import views as array_views
from ixla.views import cdl, lef, pins, sym
from ixla.blocks.array.lib import merge_all, merge_gds, cell_dirs
from ixla.layout import sheet

SHORT_NS = (1, 4, 16, 64)
LONG_NS = (2, 3, 5, 7, 8, 12, 32, 100, 128)


def _jobs(tasks):
    with ThreadPoolExecutor(max_workers=max(2, ngspice.jobs())) as ex:
        futs = {k: ex.submit(f) for k, f in tasks.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Views of the short-form N, and every kit run on them: LVS of each cell, one DRC run over
    the merged GDS that places them all (the library's own GDS, ixla.layout.sheet)."""
    root = tmp_path_factory.mktemp("arrays")
    cells, runs = root / "cells", root / "runs"
    dirs = {n: array_views.write_array(n, cells) for n in SHORT_NS}
    merged = merge_gds(cell_dirs(SHORT_NS, cells), root / "merged.gds", top="hbt_arrays_top")
    tasks = {"merged": lambda: run_drc(merged, "hbt_arrays_top", runs / "drc" / "merged")}
    for n, d in dirs.items():
        tasks[("lvs", n)] = (lambda d=d: run_lvs(d / f"{d.name}.gds", d / f"{d.name}.cdl", d.name,
                                                 runs / "lvs" / d.name, ports=arr.PORTS))
    return dict(root=root, cells=cells, dirs=dirs, merged=merged, res=_jobs(tasks),
                placed=sheet.placed(merged, "hbt_arrays_top"))


@pytest.mark.parametrize("n", SHORT_NS)
def test_drc_clean(built, n):
    """hbt_array_n<n> is one of the cells the merged DRC run covered, and that run is clean."""
    assert f"hbt_array_n{n}" in built["placed"]
    r = built["res"]["merged"]
    assert r.passed and r.errors == 0, r.summary()


@pytest.mark.parametrize("n", SHORT_NS)
def test_lvs_match(built, n):
    r = built["res"][("lvs", n)]
    assert r.passed, r.summary()
    # the deck combined the N parallel units into one device of multiplicity N
    m = re.search(r"npn13G2\b.*\bm=(\d+)", r.extracted)
    mult = int(m.group(1)) if m else len(re.findall(r"^Q\S* .*npn13G2", r.extracted, re.M))
    assert mult == n
    assert "le=900n" in r.extracted and "we=70n" in r.extracted


def test_merged_gds_drc_clean(built):
    r = built["res"]["merged"]
    assert r.passed, r.summary()


def _subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I)
    return m.group(1).split()


@pytest.mark.parametrize("n", SHORT_NS)
def test_views_agree(built, n):
    d = built["dirs"][n]
    name = d.name
    sp = (d / f"{name}.spice").read_text()
    cd = (d / f"{name}.cdl").read_text()
    gds_p = pins.gds_pins(d / f"{name}.gds", name)
    ports = _subckt_ports(sp, name)
    assert ports == _subckt_ports(cd, name) == list(arr.PORTS)
    assert set(gds_p) == set(ports)
    assert all(boxes for _, boxes in gds_p.values()), "a label without a pin rectangle"
    assert sym.symbol_pins((d / f"{name}.sym").read_text()) == ports
    lt = (d / f"{name}.lef").read_text()
    assert lef.lef_pins(lt) == {p: gds_p[p][0] for p in ports}
    # SIZE is the GDS bounding box
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(d / f"{name}.gds"))
    bb = ly.cell(name).dbbox()
    assert lef.lef_size(lt) == pytest.approx((bb.width(), bb.height()), abs=1e-3)
    # .spice and .cdl describe the same devices (model, count, le, we, Nx)
    def norm(devs):
        out = []
        for inst, nets, model, ps in devs:
            if model != "npn13G2":
                continue
            out.append((model, round(_si(ps["le"]) * 1e9), round(_si(ps["we"]) * 1e9), int(ps["Nx"])))
        return sorted(out)
    a, b = norm(cdl.parse_devices(sp)), norm(cdl.parse_devices(cd))
    assert a == b and len(a) == n


def _si(v: str) -> float:
    v = v.strip().lower()
    for suf, m in (("n", 1e-9), ("u", 1e-6), ("m", 1e-3)):
        if v.endswith(suf):
            return float(v[:-1]) * m
    return float(v)


def test_spice_runs_in_ngspice_and_scales(built):
    """The .spice view runs with the kit's models; the collector current of N=4 is four times
    that of N=1 within the small drop over the strap resistance."""
    ics = {}
    for n in (1, 4):
        d = built["dirs"][n]
        deck = (f"* op {d.name}\n.lib cornerHBT.lib hbt_typ\n.include {d / (d.name + '.spice')}\n"
                f"Vc c 0 dc 1.0\nVb b 0 dc 0.80\nX1 c b 0 0 {d.name}\n.control\nset wr_vecnames\n"
                f"op\nlet ic = -i(vc)\nwrdata op.dat ic\n.endc\n.end\n")
        sim = ngspice.run(deck, built["root"] / "sim" / d.name, "op")
        ics[n] = float(sim.data("op")["ic"][-1])
    assert ics[1] > 1e-6
    assert ics[4] / ics[1] == pytest.approx(4.0, rel=0.03)


@pytest.mark.parametrize("bad", ["0", "-3", "2.5", "129", "abc", "1e1"])
def test_bad_n_rejected_without_files(tmp_path, bad):
    p = subprocess.run([sys.executable, "-m", "ixla.cli", "array", "--n", bad, "--out", str(tmp_path)],
                       capture_output=True, text=True)
    err = [l for l in p.stderr.splitlines() if "psutil" not in l]
    assert p.returncode == 2
    assert len(err) == 1 and err[0].startswith("ixla array: error: N must be an integer"), p.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("bad", [0, -1, 2.5, 129, True, None, "x"])
def test_check_n_api(bad):
    with pytest.raises(arr.ArrayError):
        arr.check_n(bad)


def test_arrangement_least_area():
    """The chosen rows x cols has the least bounding box among all feasible arrangements."""
    p = arr.array_plan(16)
    areas = []
    for cols in range(1, 17):
        try:
            areas.append(arr.plan(16, cols, p.unit, quick=True).bbox.area())
        except arr._Infeasible:
            pass
    assert p.bbox.area() == min(areas)
    assert (p.rows, p.cols) == (4, 4)


def test_straps_carry_design_current():
    """Every row strap and bus meets the EM width rule at the design current."""
    from ixla.layout import tech
    for n in (1, 16, 64):
        p = arr.array_plan(n)
        i = p.currents["total"]
        assert p.widths["c_bus"] >= tech.em_width(i, "Metal2") - 1e-9
        assert p.widths["e_bus"] >= tech.em_width(i, "Metal3") - 1e-9
        assert p.widths["c_row"] >= tech.em_width(i * p.cols / n, "Metal2") - 1e-9
        assert p.currents["unit"] <= p.currents["unit_max"] + 1e-12


def test_library_merge(built):
    out = merge_all(SHORT_NS, built["cells"], built["root"] / "lib")
    import gdstk
    lib = gdstk.read_gds(str(out["gds"]))
    names = [c.name for c in lib.cells]
    assert len(names) == len(set(names))
    assert {f"hbt_array_n{n}" for n in SHORT_NS} <= {c.name for c in lib.top_level()}
    lt = out["lef"].read_text()
    assert lt.count("MACRO ") == len(SHORT_NS) and lt.count("END LIBRARY") == 1
    assert out["spice"].read_text().count(".subckt hbt_array_n") == len(SHORT_NS)
    assert len(list(out["symbols"].glob("*.sym"))) == len(SHORT_NS)


@pytest.mark.slow
def test_long_sweep(tmp_path):
    dirs = {n: array_views.write_array(n, tmp_path / "cells") for n in LONG_NS}
    tasks = {}
    for n, d in dirs.items():
        tasks[("drc", n)] = (lambda d=d: run_drc(d / f"{d.name}.gds", d.name, tmp_path / "drc" / d.name))
        tasks[("lvs", n)] = (lambda d=d: run_lvs(d / f"{d.name}.gds", d / f"{d.name}.cdl", d.name,
                                                 tmp_path / "lvs" / d.name, ports=arr.PORTS))
    res = _jobs(tasks)
    bad = {k: r.summary() for k, r in res.items() if not r.passed}
    assert not bad, bad
