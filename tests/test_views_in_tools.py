"""Every view proven in the tool that consumes it, for a cell of each block: the LEF placed by
OpenROAD (kit tech LEF + the cell's LEF, a floorplan, the macro FIRM), the GDS opened by KLayout
with the kit's layer properties (every layer a named kit layer), the symbol netlisted by xschem
(pins in the subcircuit's order).  SPICE in ngspice and Verilog-A through openvaf + OSDI are
proven by the blocks' benches (test_array.py::test_spice_runs_in_ngspice_and_scales,
test_va.py, test_lna_views.py::test_va_model_reproduces_lna, test_lna_sim.py)."""
import re
from pathlib import Path

import pytest

from ixla.views import prove


def _array(tmp: Path) -> dict:
    from ixla.blocks.array.views import write_array
    d = write_array(4, tmp)
    name = "hbt_array_n4"
    return {"cell": name, **{v: d / f"{name}.{v}" for v in ("gds", "lef", "sym", "spice")}}


def _lna(tmp: Path) -> dict:
    from ixla.blocks.lna import benches as lb, views as lv
    from ixla.blocks.lna.netlist import cell_name
    n = lb.design()["params"]["n"]
    return {"cell": cell_name(n), "gds": lv.gds(n), "lef": lv.write_lef(n), "sym": lv.write_sym(n),
            "spice": lv.netlist(n)}


CELLS = {"array": _array, "lna": _lna}


@pytest.fixture(scope="module", params=sorted(CELLS))
def views(request, tmp_path_factory):
    v = CELLS[request.param](tmp_path_factory.mktemp(request.param))
    ports = re.search(rf"^\.subckt\s+{v['cell']}\s+(.*)$", Path(v["spice"]).read_text(), re.M | re.I)
    return dict(v, ports=ports.group(1).split(), tmp=tmp_path_factory.mktemp(f"{request.param}_tools"))


def test_lef_placed_by_openroad(views):
    r = prove.lef_in_openroad(views["lef"], views["cell"], views["ports"], views["tmp"] / "openroad")
    g = prove.gds_in_klayout(views["gds"], views["cell"])
    assert r["status"] == "FIRM"
    assert set(r["pins"]) == set(views["ports"])
    assert r["bbox"] == pytest.approx(g["bbox_um"], abs=0.0011)          # the placed macro is the GDS
    assert (r["w"], r["h"]) == pytest.approx(g["bbox_um"], abs=0.0011)


def test_gds_opens_in_klayout_with_kit_layers(views):
    g = prove.gds_in_klayout(views["gds"], views["cell"])
    assert not g["unknown"], f"layers the kit does not name: {g['unknown']}"
    assert "Metal1.drawing" in g["layers"] and g["bbox_um"][0] > 1


def test_symbol_netlisted_by_xschem(views):
    nets = prove.sym_in_xschem(views["sym"], views["cell"], views["tmp"] / "xschem")
    assert nets == [f"n_{p}" for p in views["ports"]]
