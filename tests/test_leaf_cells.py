"""Leaf cells (nmos mirror, poly resistors, MIM cap): every registered case passes the kit's
full DRC deck (density aside; one run over a sheet of all cases) and LVS against the CDL
generated from the same parameters; a CDL with the resistor one grid step wider
(tests/faults/lna.py) fails LVS on exactly that."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from ixla.layout import capacitor, leaves, nmos_mirror, resistor, sheet
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs

from faults import common as fc
from faults import lna as fl

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "leaf_cells.yaml").read_text())
IDS = [leaves.GENERATORS[c["leaf"]][2](**c["params"]) for c in CASES]
STEP = next(s for s in fl.SIZE_STEPS if s["cell"] == fl.RPPD)
SHEET = "leaf_cells_sheet"


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    """Build every case, then one DRC run over a sheet of them all (ixla.layout.sheet) and each
    case's LVS, two jobs at a time."""
    root = tmp_path_factory.mktemp("leaf")
    built, pins = {}, {}
    for c in CASES:
        gds, cdl, name = leaves.write_leaf(c["leaf"], root / "cells", **c["params"])
        built[name] = (gds, cdl)
        pins[name] = leaves.ports(c["leaf"], **c["params"])
    rppd_gds, rppd_cdl = built[fl.RPPD]
    bad, rec = fl.size_step(rppd_cdl, root / "size_step", fl.RPPD, STEP["device"], STEP["param"], STEP["sign"])
    leaf_sheet = sheet.merge([(gds, name) for name, (gds, _) in built.items()], root / "sheet.gds", top=SHEET)
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs["drc"] = ex.submit(run_drc, leaf_sheet, SHEET, root / "drc")
        for name, (gds, cdl) in built.items():
            jobs[("lvs", name)] = ex.submit(run_lvs, gds, cdl, name, root / "lvs" / name, ports=pins[name])
        jobs[("lvs", "bad")] = ex.submit(fc.lvs_on_clean_layout, jobs[("lvs", fl.RPPD)], rppd_gds, bad, fl.RPPD,
                                         root / "lvs" / "bad", ports=pins[fl.RPPD])
        out = {k: f.result() for k, f in jobs.items()}
    out["step"] = dict(cdl=bad, rec=rec)
    out["placed"] = sheet.placed(leaf_sheet, SHEET)
    return out


@pytest.mark.parametrize("name", IDS)
def test_drc_clean(signoff, name):
    """The case is one of the cells the sheet's DRC run covered, and that run is clean."""
    assert name in signoff["placed"]
    r = signoff["drc"]
    assert r.passed and r.errors == 0, r.summary()


@pytest.mark.parametrize("name", IDS)
def test_lvs_match(signoff, name):
    r = signoff[("lvs", name)]
    assert r.passed, r.summary()


def test_lvs_catches_one_grid_step(signoff):
    """rppd_w1_l5's CDL with the resistor 5 nm wider (1.005 um) against its layout: LVS fails on
    R1's w alone; the clean CDL passes (test_lvs_match) and the layout passes DRC."""
    f, r = signoff["step"], signoff[("lvs", "bad")]
    assert f["cdl"].read_text().startswith(f"* {fc.BANNER}")
    assert (f["rec"]["old"], f["rec"]["new"]) == (1.0, 1.005)
    assert fc.size_mismatch_problems(r, f["rec"]) == [], r.summary()
    assert signoff[("lvs", fl.RPPD)].passed and signoff["drc"].passed


def test_extracted_sizes(signoff):
    """The layout's devices carry the sizes asked for (read from the extracted netlist)."""
    ext = signoff[("lvs", "nmos_mirror_r4_w2_l0p5_nf2")].extracted
    assert "W=2u" in ext and "W=8u" in ext and ext.count("L=0.5u") == 2, ext
    ext = signoff[("lvs", "cmim_w10_l10")].extracted
    assert "w=10u l=10u" in ext and "cap_cmim" in ext, ext


def test_names_follow_parameters():
    assert nmos_mirror.mirror_name(ratio=3, w=1.5, l=0.13, nf=3) == "nmos_mirror_r3_w1p5_l0p13_nf3"
    assert resistor.resistor_name("rsil", 0.5, 2.25) == "rsil_w0p5_l2p25"
    assert capacitor.cap_name(7.5, 7.5) == "cmim_w7p5_l7p5"


def test_kit_formulas():
    """Nominal values by the kit's PCell formulas, and their inverses."""
    r = resistor.resistance("rppd", 2.0, resistor.length_for("rppd", 500.0, 2.0))
    assert abs(r - 500.0) < 5.0
    c = capacitor.capacitance(10.0, 10.0)
    assert 1.4e-13 < c < 1.6e-13          # 1.5 fF/µm² plus edge
    s = capacitor.side_for(2e-12)
    assert abs(capacitor.capacitance(s, s) - 2e-12) < 0.01e-12


def test_rejects_bad_parameters():
    with pytest.raises(ValueError):
        nmos_mirror.nmos_mirror(ratio=2, w=4.0, l=1.0, nf=3)      # 1.333 µm fingers: off grid
    with pytest.raises(ValueError):
        resistor.resistor("rppd", 0.2, 5.0)
    with pytest.raises(ValueError):
        capacitor.capacitor(0.5, 10.0)


def test_route_helpers_geometry():
    from ixla.layout import route
    from ixla.layout.leafkit import new_layout
    c = new_layout().create_cell("t")
    assert route.straight(c, "Metal2", (0, 1), (5, 1), 0.4) == (0, 0.8, 5, 1.2)
    segs = route.l_route(c, "Metal3", (0, 0), (3, 2), 0.5)
    assert segs == [(-0.25, -0.25, 3.25, 0.25), (2.75, -0.25, 3.25, 2.25)]
    plate = route.via_stack(c, "Metal1", "Metal3", 0, 0, 0.1, 0.1)    # grows to fit one via
    assert plate[2] - plate[0] >= 0.29 - 1e-9
    n = route.via_array(c, "Via1", 0, 0, 2.0, 0.29)
    assert n == 5                        # (2.0 - 2*0.05 + 0.22) // (0.19 + 0.22), one row
