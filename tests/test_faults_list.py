"""The planted faults as one list: the product plants none, every fault module and patch says in
its first line that it is a deliberate test bug, the one-step size damages cover every device
kind on both sides and in both dimensions, every cell to be signed off carries both LVS damages
(a size step and a port swap), every design carries the fixed list of faults, and the document
"Planted faults" lists exactly the faults the modules define."""
import ast
import importlib
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ixla import ROOT

FAULTS_DIR = Path(__file__).parent / "faults"
DOC = ROOT / "docs" / "faults.md"
MODULES = sorted(p.stem for p in FAULTS_DIR.glob("*.py") if p.stem not in ("__init__", "common"))


def _registry(name: str) -> list[dict]:
    out = []
    for m in MODULES:
        out += [dict(e, module=m) for e in getattr(importlib.import_module(f"faults.{m}"), name, [])]
    return out


def test_product_plants_no_fault():
    """The issue's own grep, and no module under ixla/ named for faults or carrying the banner."""
    git = shutil.which("git")
    assert git, "git is needed for this check"
    r = subprocess.run([git, "grep", "-nE", "cut_emitter_strap|spacing_cut|swap_enc|seg_scale|invert=", "--",
                        "ixla", "Makefile", "mk"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == "", r.stdout + r.stderr      # 1: no match (2 would be an error)
    assert not [p for p in (ROOT / "ixla").rglob("*fault*")], "a fault module in the product"
    hits = [str(p) for p in (ROOT / "ixla").rglob("*.py") if "DELIBERATE TEST BUG" in p.read_text()]
    assert not hits, hits


def test_every_fault_module_and_patch_opens_with_the_banner():
    files = sorted(FAULTS_DIR.glob("*.py")) + sorted((FAULTS_DIR.parent / "cases").glob("*.patch"))
    assert len(files) >= 3, files
    for f in files:
        first = f.read_text().lstrip().splitlines()[0]
        assert first.lstrip('"').startswith("DELIBERATE TEST BUG:"), f"{f.name}: {first}"


def test_every_damaging_function_says_so():
    """Each function a FAULTS entry's test uses from a fault module is a deliberate test bug by
    its docstring; so is every public function of the modules but the readers they name."""
    for m in MODULES:
        tree = ast.parse((FAULTS_DIR / f"{m}.py").read_text())
        readers = set(getattr(importlib.import_module(f"faults.{m}"), "READERS", ()))
        for node in tree.body:
            if isinstance(node, ast.FunctionDef) and not node.name.startswith("_") and node.name not in readers:
                doc = ast.get_docstring(node) or ""
                assert doc.startswith("DELIBERATE TEST BUG:"), f"faults/{m}.py: {node.name}: {doc[:60]!r}"


KINDS = {"mos": ("w", "l"), "hbt": ("le", "we"), "res": ("w", "l"), "mim": ("w", "l")}


@pytest.mark.parametrize("kind, param, sign", [(k, p, s) for k, ps in KINDS.items() for p in ps for s in (1, -1)])
def test_size_steps_cover_each_kind_both_sides_both_dimensions(kind, param, sign):
    steps = _registry("SIZE_STEPS")
    assert all(s["kind"] in KINDS and s["param"] in KINDS[s["kind"]] and s["sign"] in (1, -1) for s in steps), steps
    assert any(s["kind"] == kind and s["param"] == param and s["sign"] == sign for s in steps), \
        f"no {kind} {param} {'+' if sign > 0 else '-'}1 step planted"


def _doc_rows() -> list[list[str]]:
    """The rows of the document's section "Every planted fault" (its last)."""
    text = DOC.read_text()
    assert "\n## Every planted fault\n" in text, "no section 'Every planted fault'"
    rows = []
    for line in text.split("\n## Every planted fault\n", 1)[1].splitlines():
        if line.startswith("| ") and not line.startswith("| cell ") and not set(line) <= set("|- "):
            rows.append([c.strip().strip("`") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))])
    return rows


def test_the_document_lists_exactly_the_planted_faults():
    want = {(e["cell"], e["fault"], e["test"]) for e in _registry("FAULTS")}
    got = {(r[0], r[1], r[-1]) for r in _doc_rows()}
    assert want, "no fault defined"
    assert want - got == set(), f"faults missing from the document: {sorted(want - got)}"
    assert got - want == set(), f"rows of the document no module defines: {sorted(got - want)}"


def test_every_test_named_exists():
    for e in _registry("FAULTS"):
        path, _, func = e["test"].partition("::")
        f = ROOT / path
        assert f.is_file(), e
        assert re.search(rf"^def {re.escape(func.split('[')[0])}\(", f.read_text(), re.M), e


# the fixed list of issue 37 on every design: fault of the list -> the fault id each design plants
# for it (None: not applicable, with the test that shows why)
FIXED = {
    "lna_n64": dict(unit_count="unit_count", emitter_strap="emitter_cut", mis_sized="mirror_ratio",
                    net_short="net_short", net_open="net_open", spacing_cut="spacing_cut"),
    "lna_2g4_n48": dict(unit_count="unit_count", emitter_strap="emitter_cut", mis_sized="mirror_ratio",
                        net_short="net_short", net_open="net_open", spacing_cut="spacing_cut"),
    "hbt_array_n4": dict(unit_count="unit_count", emitter_strap="emitter_cut", mis_sized="key_device_size",
                         net_short="net_short", net_open="net_open", spacing_cut="spacing_cut"),
    "adc_b4": dict(unit_count="unit_count", emitter_strap=None, mis_sized="size_step_w",
                   net_short="net_short", net_open="net_open", spacing_cut="spacing_cut"),
}
NOT_APPLICABLE = {("adc_b4", "emitter_strap"): "tests/test_faults_adc.py::test_emitter_strap_does_not_apply"}


@pytest.mark.parametrize("cell", sorted(FIXED))
def test_every_design_carries_the_fixed_list(cell):
    have = {e["fault"] for e in _registry("FAULTS") if e["cell"] == cell}
    for kind, fid in FIXED[cell].items():
        if fid is None:
            path, _, func = NOT_APPLICABLE[(cell, kind)].partition("::")
            assert re.search(rf"^def {func}\(", (ROOT / path).read_text(), re.M), (cell, kind)
        else:
            assert fid in have, f"{cell}: no {kind} fault ({fid}) planted"


def _signed_off_cells() -> list[str]:
    """Every cell that is or will be signed off, by the product's own names: the arrays at two N,
    lna_n64, each ADC leaf cell but the ladders (named by their parameters: the next test), adc_b4,
    adc_b6 and one generated chip."""
    from ixla.blocks.adc import comparator as comp, converter as C, encoder as E, gates as G
    cells = ["hbt_array_n2", "hbt_array_n16", "lna_n64", "lna_2g4_n48", comp.cell_name(comp.design())]
    specs, tmpl = G.library()
    cells += [G.cell_name(s, tmpl) for s in specs] + [E.cell_name(b) for b in (4, 5, 6)]
    cells += [C.cell_name(b) for b in (4, 6)]
    return cells


@pytest.mark.parametrize("cell", _signed_off_cells())
def test_every_signed_off_cell_has_a_size_step_and_a_port_swap(cell):
    faults = {e["fault"] for e in _registry("FAULTS") if e["cell"] == cell}
    assert any(f.startswith("size_step") for f in faults), f"{cell}: no one-step size damage"
    assert "port_swap" in faults, f"{cell}: no port swap"


def test_every_ladder_has_a_size_step_and_a_port_swap():
    cells = {e["cell"] for e in _registry("FAULTS") if e["cell"].startswith("adc_ladder_b")}
    for b in (4, 5, 6):
        mine = [c for c in cells if c.startswith(f"adc_ladder_b{b}_")]
        assert len(mine) == 1, (b, mine)
        faults = {e["fault"] for e in _registry("FAULTS") if e["cell"] == mine[0]}
        assert any(f.startswith("size_step") for f in faults) and "port_swap" in faults, (mine, faults)
