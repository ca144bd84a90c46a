"""lna_n<N> layout: one cell built from ixla.blocks.lna.netlist's device list, clean on the kit's
full DRC deck (density aside), LVS-matching the LNA CDL with its five pins, and within the
spec table's area limit.  Short form: N=8; long form (slow): more N."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from ixla.blocks.lna import netlist as nl
from ixla.blocks.lna import layout as lna
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs

SPEC = yaml.safe_load((Path(__file__).parents[1] / "spec" / "lna.yaml").read_text())
AREA_MM2 = next(r["limit"] for r in SPEC["rows"] if r["id"] == "area")


def _signoff(n, root):
    root.mkdir(parents=True, exist_ok=True)
    cell = lna.lna_layout(n)
    gds, cdl = root / f"{cell.name}.gds", root / f"{cell.name}.cdl"
    cell.write(str(gds))
    cdl.write_text(lna.layout_cdl(n))
    with ThreadPoolExecutor(max_workers=2) as ex:
        d = ex.submit(run_drc, gds, cell.name, root / "drc")
        v = ex.submit(run_lvs, gds, cdl, cell.name, root / "lvs", ports=nl.PINS)
        return cell, d.result(), v.result()


def _check(n, root):
    cell, drc, lvs = _signoff(n, root)
    assert cell.name == nl.cell_name(n)
    assert drc.passed and drc.errors == 0, drc.summary()
    assert lvs.passed, lvs.summary()
    ports = next(l for l in lvs.extracted.splitlines() if l.startswith(".SUBCKT")).split()[2:]
    assert sorted(ports) == sorted(nl.PINS)
    assert f"m={n}" in lvs.extracted.replace("\n+ ", " ")     # the input array, n units
    area = lna.area_um2(cell) * 1e-6
    assert area <= AREA_MM2, f"{cell.name}: {area:.4f} mm2 > {AREA_MM2} mm2"


def test_lna_n8_signoff(tmp_path):
    _check(8, tmp_path)


@pytest.mark.slow
@pytest.mark.parametrize("n", [1, 4, 16])
def test_lna_signoff_long(tmp_path, n):
    _check(n, tmp_path)


def test_cell_pins_reads_leaf_pins():
    from ixla.layout import resistor
    pins = lna.cell_pins(resistor.resistor("rppd", 1.0, 5.0))
    assert set(pins) == {"a", "b"} and all(m == "Metal2" for m, _ in pins.values())
    assert pins["a"][1][1] < pins["b"][1][1]
