"""What the test suite (`make test`, CI) simulates itself and what it leaves to the main job's
`make check`, which holds the whole unmet list against complete results.  One place, read by the
fixtures (tests/conftest.py), the strict unmet test (tests/test_unmet.py) and the run's summary.

The suite must fit CI's budget on two cores, so it holds every figure at the typical corner and
at two extreme corners of each table; the other corners of a block, and the views whose benches
take hours, are the main job's (their make targets are named here and in the summary)."""
from ixla.check import spec as spec_mod

# the flash converter's table in CI: typical and the two extremes (slowest: ss, -40 C, 0.9 VDD;
# fastest and hungriest: ff, 125 C, 1.1 VDD); the other four corners run in `make adc-sch`
ADC_CORNERS = ("typ", "ss_cold", "ff_hot")
# the jittered near-Nyquist sine at typ (a datasheet figure, no row): run so that its ENOB is
# cross-checked by the sine fit (tests/test_crosscheck_adc_dynamic.py); ~230 CPU-s
ADC_JITTER = True


def deferred() -> list[tuple[str, str, tuple[str, ...], str]]:
    """(block, view, corners, make target) of every check this run does not simulate."""
    adc = list(spec_mod.load("adc")["corners"])
    return [("adc", "schematic", tuple(c for c in adc if c not in ADC_CORNERS), "make adc-sch"),
            ("adc", "extracted", tuple(adc), "make adc-pex-sim")]


def is_deferred(block: str, view: str, corner: str) -> bool:
    return any(b == block and v == view and corner in cs for b, v, cs, _ in deferred())


def describe() -> list[str]:
    """One phrase per deferred group, for the run's summary."""
    return [f"{b} {v} at {', '.join(cs) if len(cs) < 7 else 'every corner'} ({t})" for b, v, cs, t in deferred()]
