"""The tools Ixla drives must be installed: a missing one is a failure here, named, not a skip."""
import os
import shutil

import pytest

from ixla.kit import kit_python, kit_root

TOOLS = ("ngspice", "openvaf", "xschem", "klayout", "openroad")


@pytest.mark.parametrize("tool", TOOLS)
def test_tool_on_path(tool):
    assert shutil.which(tool), f"{tool} is not on PATH: Ixla needs it (README, 'What it needs')"


def test_kit_and_its_python():
    assert (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").is_file()
    assert os.access(kit_python(), os.X_OK)
