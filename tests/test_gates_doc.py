"""docs/gates.md ("Gates and the tests that make them fail") against the test files: every test
it names exists, and every gate row names a test that removes or garbles the gate's input."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "docs" / "gates.md"
NAME = re.compile(r"`(test_[a-z0-9_]+\.py)::(test_[A-Za-z0-9_]+)")


def _rows() -> list[list[str]]:
    """The table rows of the page (header and rule lines left out), cells split on unescaped |."""
    out = []
    for line in DOC.read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| gate |") or line.startswith("| change |"):
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        out.append(cells)
    return out


def _defined(file: str) -> set[str]:
    p = ROOT / "tests" / file
    return set(re.findall(r"^def (test_\w+)", p.read_text(), re.M)) if p.is_file() else set()


def test_every_named_test_exists():
    named = NAME.findall(DOC.read_text())
    assert len(named) > 50, "the page names fewer tests than it should: read it"
    missing = sorted({f"{f}::{t}" for f, t in named if t not in _defined(f)})
    assert not missing, f"docs/gates.md names tests that do not exist: {missing}"


def test_every_gate_names_a_test_that_garbles_its_input():
    rows = _rows()
    assert rows and all(len(r) == 3 for r in rows), [r for r in rows if len(r) != 3][:3]
    bare = [r[0] for r in rows if not NAME.search(r[1]) and not NAME.search(r[2])]
    assert not bare, f"docs/gates.md: rows that name no test: {bare}"
    gates = [r for r in rows if not r[0].startswith("survivor:")]
    no_garble = [r[0] for r in gates if not NAME.search(r[1])]
    assert not no_garble, f"docs/gates.md: gates without a test that removes or garbles their input: {no_garble}"


@pytest.mark.parametrize("broken", ["`test_gates_doc.py::test_no_such_test`", "`test_no_such_file.py::test_x`"])
def test_a_name_that_does_not_exist_is_found(broken):
    """The reader above finds a name that no test file defines (the check can fail)."""
    f, t = NAME.search(broken).groups()
    assert t not in _defined(f)
