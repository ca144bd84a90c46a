"""make targets of the flash-ADC leaf cells (mk/adc_leaf.mk, issue 12): `make -n adc-leaves` names
every view, DRC and LVS run of every leaf cell (comparator, ladders B = 4, 5, 6, gates, encoders)
and the comparator's long form; an edit to a leaf's generator or design data rebuilds that leaf's
views and not another's; `make help` lists the targets.  Nothing is built (scratch BUILD)."""
import subprocess

import pytest

from ixla import ROOT
from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import encoder, gates, ladder


def _make(build, *args):
    return subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", *args], capture_output=True, text=True)


def _cells():
    specs, tmpl = gates.library()
    return dict(comp=[comp.cell_name(comp.design())],
                ladder=[ladder.ladder_name(**ladder.design_params(b)) for b in (4, 5, 6)],
                gates=[gates.cell_name(s, tmpl) for s in specs],
                enc=[encoder.cell_name(b) for b in (4, 5, 6)])


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("adcmk")
    r = _make(b, str(b / "deps.mk"), str(b / "adc_leaf_names.mk"))
    assert r.returncode == 0, r.stderr
    return b


def test_adc_leaves_explains_the_flow(build):
    r = _make(build, "-n", "adc-leaves")
    assert r.returncode == 0, r.stderr
    out = r.stdout
    for fam, cells in _cells().items():
        for c in cells:
            assert f"ixla.signoff.drc {build}/cells/{c}/{c}.gds {c}" in out, (fam, c)
            assert f"{build}/cells/{c}/{c}.cdl {c} {build}/lvs/{c}" in out, (fam, c)
    for cmd in ("ixla.blocks.adc.comparator_layout", "ixla.blocks.adc.gates", "ixla.blocks.adc.comp_benches long"):
        assert cmd in out
    for b in (4, 5, 6):
        assert f"ixla.blocks.adc.ladder views {b}" in out and f"ixla.blocks.adc.encoder {b}" in out
    for c in _cells()["enc"]:                    # the encoders are compared hierarchically
        assert f"{build}/lvs/{c} --deep" in out, c
    assert out.count(" --deep") == len(_cells()["enc"])
    db = _make(build, "-n", "-p", "help").stdout.splitlines()
    assert "adc-leaves" in next(l for l in db if l.startswith("all:")).split()   # part of the main job


GEN = dict(comp="ixla.blocks.adc.comparator_layout", ladder="ixla.blocks.adc.ladder views 6",
           enc="ixla.blocks.adc.encoder 6")


@pytest.mark.parametrize("src,rebuilt,kept", [
    ("ixla/blocks/adc/comparator.py", "comp", "ladder"),
    ("ixla/blocks/adc/gates.py", "enc", "comp"),
])
def test_edit_rebuilds_its_leaf_only(build, src, rebuilt, kept):
    cells = _cells()
    long_json = build / "results" / "adc_comp_long.json"
    views = [build / "cells" / c / f"{c}.{v}" for f in GEN for c in cells[f]
             for v in ("gds", "spice", "cdl", "sym", "lef")]
    for p in views + [long_json]:                    # everything up to date
        p.parent.mkdir(parents=True, exist_ok=True)
        p.touch()
    tgt = {f: build / "cells" / cells[f][-1] / f"{cells[f][-1]}.lef" for f in GEN}
    r = _make(build, "-n", "-W", src, str(tgt[rebuilt]), str(tgt[kept]), str(long_json))
    assert r.returncode == 0, r.stderr
    assert GEN[rebuilt] in r.stdout, r.stdout
    assert GEN[kept] not in r.stdout and f"'{tgt[kept]}' is up to date" in r.stdout, r.stdout
    assert ("comp_benches long" in r.stdout) == (rebuilt == "comp"), r.stdout


def test_help_lists_adc_targets():
    r = subprocess.run(["make", "-C", str(ROOT), "help"], capture_output=True, text=True)
    names = {w for l in r.stdout.splitlines() for w in l.split()[:4]}
    assert {"adc-leaves", "adc-comp", "adc-ladder", "adc-gates", "adc-enc", "adc-comp-short", "adc-comp-long",
            "adc-comp-doc", "drc-adc-leaves", "lvs-adc-leaves", "drc-adc-comp", "lvs-adc-enc"} <= names
