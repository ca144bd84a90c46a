"""What the test suite (`make test`, CI) simulates itself and what it leaves to the main job's
`make check`, which holds the whole unmet list against complete results.  One place, read by the
fixtures (tests/conftest.py), the strict unmet test (tests/test_unmet.py) and the run's summary.

The suite must fit CI's budget on two cores, so it holds every figure at the typical corner and
at the extreme corners where the table's rows are worst; the other corners of a block, and the
views whose benches take hours, are the main job's (their make targets are named here and in
the summary)."""
from ixla.check import spec as spec_mod

# the flash converter's table in CI: typical and ff, 125 C, 1.1 VDD (fastest and hungriest: where
# DNL, INL, missing codes, the sample rate, ENOB near Nyquist and power are worst, and the
# cross-checks' worst corner); the other five corners run in `make adc-sch`.  ss_cold left CI with
# the cross-checks (issue 21: the suite took 62 min on two cores with it); its p_meta, the row's
# worst, is still cross-checked here by the count from the comparator's record
# (tests/test_crosscheck_adc_meta.py)
ADC_CORNERS = ("typ", "ff_hot")
# the jittered near-Nyquist sine at typ (a datasheet figure, no row) is `make adc-sch`'s, not CI's
# (~230 CPU-s); its ENOB's cross-check is listed unbuilt in spec/unmet.yaml
ADC_JITTER = False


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
