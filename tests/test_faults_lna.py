"""Planted faults of the LNAs (tests/faults/lna.py): lna_n64, the chosen design, and the generated
chip lna_2g4_n48, built from its design record (ixla/blocks/lna/designs/lna_2g4.yaml) and checked
against its own table (spec/lna_2g4.yaml).  Each fault, a damaged copy in this module's folder, is
caught by the check named for it, and the clean cell passes that same check, so the catch is due
to the fault.  The size steps and port swaps fail LVS alone, with exactly that mismatch, on the
clean layout (byte for byte), which the kit's DRC passes; the deck compares each damaged CDL with
the layout netlist the clean run extracted (its netlist-vs-netlist flow).

lna_n64's clean layout, DRC and LVS are the session's (tests/long_runs.py, lna_layout); the chip is
built once here.  The kit's DRC/LVS jobs run two at a time beside the benches (spec rows at typ)."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ixla.blocks.lna import chip as chip_mod, netlist as nl, signoff as so
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs

from faults import common as fc
from faults import lna as fl

CELLS = [fl.N64, fl.G4]
STEPS = [s for s in fl.SIZE_STEPS if s["cell"] in CELLS]
LAYOUT_FAULTS = ("emitter_cut", "net_short", "net_open", "spacing_cut")


def _n64(lay: dict, root) -> dict:
    """lna_n64's views: the session's layout GDS and layout CDL, the schematic written here."""
    from ixla.blocks.lna.layout import design_kw
    p = so.params()
    n, ic, kw = design_kw()
    return dict(dir=lay["root"], gds=lay["gds"], cdl=lay["cdl"], cell=lay["top"], params=p, pins=list(nl.pins(p)),
                spice=nl.write(n, ic, outdir=root, **kw))


def _design(cell: str, ref: dict, root, chip, clean_run, drc=None, lvs=None) -> dict:
    """Every damaged copy of `ref` (the clean views) under root, and the jobs that check them.
    The CDL copies are compared with the clean run's extraction (clean_run(): the clean cell's
    LVS result, waited for); the GDS copies are extracted anew."""
    f = dict(ref=ref, chip=chip, steps={})
    kit = {}
    if drc is None:
        kit["drc_clean"] = lambda: run_drc(ref["gds"], ref["cell"], root / "runs" / "drc_clean")
        kit["lvs_clean"] = lambda: run_lvs(ref["gds"], ref["cdl"], ref["cell"], root / "runs" / "lvs_clean",
                                           ports=ref["pins"])

    def on_clean(gds, cdl, tag):
        return lambda: fc.lvs_on_clean_layout(clean_run(), gds, cdl, ref["cell"], root / "runs" / tag,
                                              ports=ref["pins"])
    for s in (s for s in STEPS if s["cell"] == cell):
        k = fl.step_id(s)
        d = root / "size_step" / k
        bad, rec = fl.size_step(ref["cdl"], d, ref["cell"], s["device"], s["param"], s["sign"])
        gds = fl.copy_layout(ref, d)
        f["steps"][k] = dict(cdl=bad, gds=gds, rec=rec, kind=s["kind"])
        kit[f"lvs_{k}"] = on_clean(gds, bad, k)
    a, b = fl.PORT_SWAPS[cell]
    d = root / "port_swap"
    f["port_swap"] = dict(cdl=fl.port_swap(ref["cdl"], d, ref["cell"], a, b), gds=fl.copy_layout(ref, d), ports=(a, b))
    kit["lvs_port_swap"] = on_clean(f["port_swap"]["gds"], f["port_swap"]["cdl"], "port_swap")
    f["mirror_ratio"] = fl.mirror_ratio(ref, root)
    kit["lvs_mirror_ratio"] = on_clean(ref["gds"], f["mirror_ratio"]["cdl"], "mirror_ratio")
    for k in LAYOUT_FAULTS:
        f[k] = getattr(fl, k)(ref, root)
        run = run_drc if k == "spacing_cut" else (lambda g, c, d: run_lvs(g, ref["cdl"], c, d, ports=ref["pins"]))
        kit[("drc_" if k == "spacing_cut" else "lvs_") + k] = (lambda g=f[k]["gds"], k=k, run=run:
                                                                 run(g, ref["cell"], root / "runs" / k))
    f["unit_count"] = fl.unit_count(ref, root, chip)
    uc = f["unit_count"]
    tag = f"faults_{cell}"
    sims = {"sim_clean": lambda: so.run_spec_benches(ref["spice"], ref["cell"], ref["params"], ["typ"],
                                                     f"{tag}_clean", chip),
            "sim_unit_count": lambda: so.run_spec_benches(uc["spice"], uc["cell"], uc["params"], ["typ"],
                                                          f"{tag}_unit_count", chip),
            "sim_mirror_ratio": lambda: so.run_spec_benches(f["mirror_ratio"]["spice"], ref["cell"], ref["params"],
                                                            ["typ"], f"{tag}_mirror_ratio", chip)}
    if drc is not None:
        f["drc_clean"], f["lvs_clean"] = drc, lvs
    return f, kit, sims


@pytest.fixture(scope="module")
def res(lna_layout, tmp_path_factory):
    root = tmp_path_factory.mktemp("faults_lna")
    g4_chip = chip_mod.load("lna_2g4")
    n64 = _n64(lna_layout, root / fl.N64 / "views")
    g4 = so.write_design_views(root / fl.G4 / "views", chip=g4_chip)
    out, kit, sims, futs = {}, {}, {}, {}
    clean_runs = {fl.N64: lambda: lna_layout["lvs"], fl.G4: lambda: futs[(fl.G4, "lvs_clean")].result()}
    for cell, ref, chip, drc, lvs in ((fl.N64, n64, None, lna_layout["drc"], lna_layout["lvs"]),
                                      (fl.G4, g4, g4_chip, None, None)):
        assert ref["cell"] == cell, f"the design's cell is {ref['cell']}, the fault list names {cell}"
        out[cell], k, s = _design(cell, ref, root / cell, chip, clean_runs[cell], drc, lvs)
        kit.update({(cell, n): fn for n, fn in k.items()})
        sims.update({(cell, n): fn for n, fn in s.items()})
    with ThreadPoolExecutor(max_workers=2) as kx, ThreadPoolExecutor(max_workers=1) as sx:
        for k, fn in kit.items():                  # in order: the chip's clean run before its copies
            futs[k] = kx.submit(fn)
        futs.update({k: sx.submit(fn) for k, fn in sims.items()})
        for (cell, name), fu in futs.items():
            out[cell][name] = fu.result()
    for cell in CELLS:
        blk = fl.BLOCK[cell]
        for k in ("clean", "unit_count", "mirror_ratio"):
            out[cell][f"spec_{k}"] = fl.spec_rows(out[cell][f"sim_{k}"], blk)
    return out


def _clean_passes(r: dict):
    assert r["drc_clean"].passed and r["drc_clean"].errors == 0, r["drc_clean"].summary()
    assert r["lvs_clean"].passed, r["lvs_clean"].summary()
    assert not fl.failed(r["spec_clean"]), fl.failed(r["spec_clean"])


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes_every_check(res, cell):
    """DRC, LVS (the kit's comparison and the interface) and every spec row the benches measure
    at typ: the clean cell passes each check a fault below must fail."""
    _clean_passes(res[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_unit_count_fails_noise_figure(res, cell):
    r = res[cell]
    f = r["unit_count"]
    assert f["n"] == f["n_design"] // 4
    assert f["spice"].read_text().startswith(f"* {fc.BANNER}")
    bad, ref = fl.row(r["spec_unit_count"], "nf_typ"), fl.row(r["spec_clean"], "nf_typ")
    assert ref["pass"], f"clean NF {ref['value']:.3f} dB should meet {ref['limit']} dB"
    assert not bad["pass"] and bad["value"] > bad["limit"], bad
    assert bad["value"] > ref["value"] + 0.3          # the fault, not noise of the run


@pytest.mark.parametrize("cell", CELLS)
def test_mirror_ratio_fails_a_spec_row(res, cell):
    r = res[cell]
    assert r["mirror_ratio"]["spice"].read_text().startswith(f"* {fc.BANNER}")
    bad = [x for x in r["spec_mirror_ratio"] if not x["pass"]]
    assert bad, "mirror 2x: every spec row still passes"
    for x in bad:                                      # each row it fails, the clean cell meets
        assert fl.row(r["spec_clean"], x["row"], x["corner"])["pass"], x
    # the supply current is what a 2x mirror moves: the bias doubles towards it
    cur = fl.row(r["spec_mirror_ratio"], "supply_current")
    assert not cur["pass"] and cur["value"] > fl.row(r["spec_clean"], "supply_current")["value"] * 1.3, cur


@pytest.mark.parametrize("cell", CELLS)
def test_mirror_ratio_fails_lvs(res, cell):
    """The clean layout (right mirror) against the CDL with N2 at 2x: LVS fails on N2's W."""
    r = res[cell]
    assert r["lvs_clean"].passed, r["lvs_clean"].summary()
    x = r["lvs_mirror_ratio"]
    assert r["mirror_ratio"]["cdl"].read_text().startswith(f"* {fc.BANNER}")
    assert "w=20u" in r["mirror_ratio"]["cdl_line"]
    assert not x.passed and x.ports["ok"], x.summary()
    assert [(d["device"], d["differ"]) for d in x.devices] == [("N2", ["W 10 vs 20"])], x.devices


def _devices(extracted: str) -> list[str]:
    return [l for l in extracted.replace("\n+ ", " ").splitlines() if re.match(r"^[MQRC]\$", l)]


@pytest.mark.parametrize("cell", CELLS)
def test_emitter_cut_fails_lvs(res, cell):
    r = res[cell]
    n = r["ref"]["params"].n
    x = r["lvs_emitter_cut"]
    assert r["lvs_clean"].passed and not x.passed, x.summary()
    assert r["emitter_cut"]["removed_vias"] > 0
    q = [d for d in _devices(x.extracted) if "npn13G2" in d]
    assert any(d.endswith(f"m={n - 1}") for d in q), q                                  # N-1 units still joined
    assert any(d.split()[3] not in ("GND", "GNDRF") and d.split()[2] == "IN" for d in q), q   # one floats


@pytest.mark.parametrize("cell", CELLS)
def test_net_short_fails_lvs(res, cell):
    r = res[cell]
    x = r["lvs_net_short"]
    assert r["lvs_clean"].passed and not x.passed, x.summary()
    ports = next(l for l in x.extracted.splitlines() if l.startswith(".SUBCKT")).split()[2:]
    a, b = r["net_short"]["nets"]
    assert f"{a}|{b}" in ports or f"{b}|{a}" in ports, ports


@pytest.mark.parametrize("cell", CELLS)
def test_net_open_fails_lvs(res, cell):
    r = res[cell]
    x, ref = r["lvs_net_open"], r["lvs_clean"]
    assert ref.passed and not x.passed, x.summary()

    def on_vcc(text):
        return sum(" VCC " in f" {d} " for d in _devices(text))
    assert on_vcc(x.extracted) < on_vcc(ref.extracted)


@pytest.mark.parametrize("cell", CELLS)
def test_spacing_cut_fails_drc_m4b_alone(res, cell):
    r = res[cell]
    ref, x, f = r["drc_clean"], r["drc_spacing_cut"], r["spacing_cut"]
    assert ref.passed and ref.errors == 0, ref.summary()
    assert not x.passed and set(x.by_rule) == {f["rule"]} == {"M4.b"}, x.summary()     # that rule, by name, alone
    assert f["gap_um"] == pytest.approx(f["min_space_um"] - 0.005, abs=1e-9)             # one grid step below it


def _not_drc_or_spec(r: dict, gds):
    """The damaged copy's layout is the clean one (so DRC, which passes it, saw no fault), and the
    benches' schematic is not the damaged file (the spec rows, met, saw none either)."""
    assert fc.same_file(gds, r["ref"]["gds"])
    _clean_passes(r)


@pytest.mark.parametrize("step", STEPS, ids=fl.step_id)
def test_size_step_fails_lvs_alone(res, step):
    """One device's W or L one grid step off in the layout CDL: LVS fails naming that device and
    parameter and nothing else (a MIM: its area and perimeter, the deck's parameters)."""
    r = res[step["cell"]]
    f = r["steps"][fl.step_id(step)]
    x = r[f"lvs_{fl.step_id(step)}"]
    assert f["cdl"].read_text().startswith(f"* {fc.BANNER}")
    assert abs(f["rec"]["new"] - f["rec"]["old"]) == pytest.approx(0.005, abs=1e-9)
    if step["kind"] == "mim":
        clean_line = next(l for l in r["ref"]["cdl"].read_text().splitlines() if l.split()[:1] == [step["device"]])
        assert fc.mim_step_problems(x, f["rec"], clean_line) == [], x.summary()
    else:
        assert fc.size_mismatch_problems(x, f["rec"]) == [], x.summary()
    _not_drc_or_spec(r, f["gds"])


@pytest.mark.parametrize("cell", CELLS)
def test_port_swap_fails_lvs_alone(res, cell):
    r = res[cell]
    f = r["port_swap"]
    x = r["lvs_port_swap"]
    assert f["cdl"].read_text().startswith(f"* {fc.BANNER}")
    assert fc.port_swap_problems(x, r["ref"]["pins"], *f["ports"]) == [], x.summary()
    _not_drc_or_spec(r, f["gds"])


def test_fault_lists_name_these_tests():
    """Every entry of FAULTS names a test that exists, every size step has its entry, and every
    damage opens with the banner."""
    import sys
    here = sys.modules[__name__]
    for e in fl.FAULTS:
        path, fn = e["test"].split("::")
        if path == "tests/test_faults_lna.py":
            assert callable(getattr(here, fn, None)), e
        assert e["check"] and e["damage"] and e["cell"] in CELLS + [fl.RPPD], e
    named = {(e["cell"], e["fault"]) for e in fl.FAULTS}
    assert all((s["cell"], f"size_step_{s['device']}_{s['param']}") in named for s in fl.SIZE_STEPS)
    for fn in (fl.size_step, fl.port_swap, fl.unit_count, fl.mirror_ratio, fl.emitter_cut, fl.net_short,
               fl.net_open, fl.spacing_cut):
        assert fn.__doc__.startswith(fc.BANNER), fn.__name__
    assert fl.__doc__.startswith(fc.BANNER)
