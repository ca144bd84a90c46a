"""ngspice log triage: a recovered gmin step is not an error, an unrecovered one is."""
from pathlib import Path

from ixla.sim.ngspice import _fatal, _quote_error

LOGS = Path(__file__).parent / "cases" / "ngspice_logs"


def test_recovered_gmin_stepping_is_not_fatal():
    assert not _fatal((LOGS / "gmin_recovered.log").read_text())


def test_failed_operating_point_is_fatal_and_quoted():
    log = (LOGS / "gmin_failed.log").read_text()
    assert _fatal(log)
    assert "no convergence" in _quote_error(log)


def test_dynamic_gmin_failure_alone_is_fatal():
    assert _fatal("Warning: Dynamic gmin stepping failed\n")
