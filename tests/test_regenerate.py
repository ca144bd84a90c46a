"""Tracked generated files regenerate byte for byte (issue 19): each generator that CI can afford
runs into a scratch folder and its output equals the committed copy.  The datasheets are held by
`make check` (fresh build/docs/ against docs/, tests/test_datasheet_fresh.py); the main job's
other tracked outputs by `git status` after `make` (docs/bench.md "Main job")."""
import subprocess
import sys

import pytest

from ixla import ROOT

# tracked file -> how to write it into the scratch folder OUT
CHEAP = {
    "xschem/lna_tb.sch": "from ixla.blocks.lna import views; views.write_tb(outdir=OUT)",
    "xschem/xschemrc": "from ixla.blocks.lna import views; views.write_tb(outdir=OUT)",
    "docs/array_area.md": "from ixla.blocks.array import cmd; (OUT / 'array_area.md').write_text(cmd.area_table())",
}
# the device characterisation (make char, ~40 CPU-s): its report and its three plots from one run
CHAR = ("docs/characterization.md", "docs/img/beta_gm.png", "docs/img/nfmin_ropt.png", "docs/img/nf50_vs_n.png")


@pytest.mark.parametrize("tracked", sorted(CHEAP))
def test_regenerates_byte_for_byte(tmp_path, tracked):
    code = f"from pathlib import Path; OUT = Path({str(tmp_path)!r}); " + CHEAP[tracked]
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-1500:]
    new = tmp_path / (ROOT / tracked).name
    assert new.read_bytes() == (ROOT / tracked).read_bytes(), \
        f"{tracked} regenerates differently: the generator changed (commit its new output) or is not deterministic"


def test_characterisation_regenerates_byte_for_byte(tmp_path):
    r = subprocess.run([sys.executable, "-m", "ixla", "char", "--out", str(tmp_path)], capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-1500:]
    differ = [t for t in CHAR if (tmp_path / t.removeprefix("docs/")).read_bytes() != (ROOT / t).read_bytes()]
    assert not differ, f"{differ} regenerate differently (make char, then commit them, if the change is meant)"
