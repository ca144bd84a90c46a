"""make tracks what each target uses (issue 10, item 4): the prerequisites come from the imports
of the module a rule runs (ixla.deps -> build/deps.mk), so an edit to any module it imports, a
bench it runs or its design data rebuilds it, and an edit elsewhere does not.  The targets are
made up-to-date in a scratch BUILD folder, then `make -n -W <source>` tells what an edit to that
source would rebuild (nothing is built)."""
import subprocess

import pytest

from ixla import ROOT

CASES = {   # target (under BUILD) -> sources whose edit must rebuild it
    "cells/lna_n64/lna_n64.gds": ["ixla/layout/route.py", "ixla/layout/capacitor.py", "ixla/layout/resistor.py",
                                  "ixla/layout/nmos_mirror.py", "ixla/layout/leafkit.py", "ixla/layout/tech.py",
                                  "ixla/layout/pcells.py", "ixla/blocks/lna/benches.py",
                                  "ixla/blocks/lna/design.yaml", "ixla/layout/tiler.py"],
    "results/lna_sch.json": ["ixla/sim/ngspice.py", "ixla/kit.py", "benches/sp_lna.cir", "spec/lna.yaml"],
    "results/lna_iref_sch.json": ["ixla/sim/ngspice.py", "ixla/kit.py", "ixla/blocks/lna/netlist.py"],
    "cells/hbt_array_n16/hbt_array_n16.va": ["ixla/sim/ngspice.py", "ixla/kit.py", "benches/op_hbt_array.cir"],
    "cells/hbt_array_n16/hbt_array_n16.lef": ["ixla/views/lef.py", "ixla/layout/tiler.py", "ixla/layout/em_rules.yaml"],
}
UNRELATED = {"cells/lna_n64/lna_n64.gds": "ixla/device/sizing.py",
             "cells/hbt_array_n16/hbt_array_n16.lef": "ixla/blocks/lna/match.py"}


def _make(build, *args):
    return subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", *args], capture_output=True, text=True)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("mkbuild")
    assert _make(b, str(b / "deps.mk")).returncode == 0
    arr = [f"cells/hbt_array_n16/hbt_array_n16.{v}" for v in ("gds", "spice", "cdl", "sym", "lef")]
    for rel in arr + list(CASES):         # every target (and what it is built from) newer than its sources
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        (b / rel).touch()
    for t in CASES:
        r = _make(b, "-q", str(b / t))
        assert r.returncode == 0, f"{t} not up to date after touching it: {r.stdout}{r.stderr}"
    return b


@pytest.mark.parametrize("target,src", [(t, s) for t, srcs in CASES.items() for s in srcs])
def test_edit_rebuilds(build, target, src):
    assert (ROOT / src).is_file()
    r = _make(build, "-n", "-W", src, str(build / target))
    assert r.returncode == 0, r.stderr
    cmds = [l for l in r.stdout.splitlines() if "ixla.deps" not in l]
    assert cmds and "up to date" not in r.stdout, f"editing {src} does not rebuild {target}"


@pytest.mark.parametrize("target,src", sorted(UNRELATED.items()))
def test_unrelated_edit_rebuilds_nothing(build, target, src):
    r = _make(build, "-n", "-W", src, str(build / target))
    assert "is up to date" in r.stdout, r.stdout


def test_make_help_lists_targets():
    r = subprocess.run(["make", "-C", str(ROOT), "help"], capture_output=True, text=True)
    assert r.returncode == 0
    names = {l.split()[0] for l in r.stdout.splitlines() if l.strip()}
    assert {"all", "test", "check", "datasheet", "release", "array", "lna-gds", "sim-lna", "help"} <= names
