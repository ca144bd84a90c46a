"""The flash converter's planted faults (tests/faults/adc.py), each on a copy of a clean cell in
this module's folder, each caught by the check named for it, the clean cell passing that check.

The clean adc_b4 (the kit's full DRC without density, deep LVS) and adc_b6 (deep LVS) are the
session's background run (tests/conftest.py: adc_layout); the damaged copies are made from them.
CDL damages on adc_b4 and adc_b6 (the layout the clean one, byte for byte, compared as the clean
run extracted it: the kit deck's netlist-vs-netlist flow): one device one grid
step off (adc_b4: the comparator's VIP input device 5 nm wider; adc_b6: a ladder segment 5 nm
narrower) and two ports swapped in the .SUBCKT line; LVS fails on exactly that and nothing else.
The fixed list on adc_b4: a slice left out of the column (LVS), th5 and th6 shorted beside the
column (LVS), th9 cut from its encoder track (LVS and the code test on the extracted wiring), th3
and th12 wired to each other's encoder input by a patched copy of the generator (LVS and the code
test), a Metal4 stub one grid step inside M4.b (DRC, M4.b alone), and the ladder's segment S4
shorted or twice as long in the slice array's netlist (the static transfer with the trims at 0:
raw DNL/INL above 0.5 LSB; the calibration absorbs both, so neither reaches a row of the table).
The kit jobs and the benches run two at a time.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from ixla.blocks.adc import adc_benches as A
from ixla.blocks.adc import converter as C
from ixla.blocks.adc import converter_layout as CL
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.sim.ngspice import run_bench

from faults import adc as fa
from faults import common as fc

B = fa.B_FAULT
CELL = fa.CONVERTERS[B]
GDS_FAULTS = ("drop_slice", "short_th", "open_th", "encoder_swap")
LADDER = ("short", "double")


def _static(netlist: tuple, tag: str) -> dict:
    """The static transfer of the B = 4 slice array at typ with the trims at 0 (raw thresholds:
    9 bisections over +-12 LSB, 0.05 LSB; no calibration)."""
    call = A.static_call(B, "typ", f"faults_adc_{tag}", netlist=netlist, calibrate=False, nbis=1, ncyc=1, nraw=9)
    sim = run_bench(call[0], call[1], **call[2])
    return A.static_reduce(sim, B, A.corner_of("typ")["vdd"], nbis=1)


@pytest.fixture(scope="module")
def res(adc_layout, tmp_path_factory):
    """The damaged copies of adc_b4 / adc_b6 and of the slice array's netlist, and every kit run
    and bench on them (the clean cells' runs are the background run's)."""
    root = tmp_path_factory.mktemp("adc_faults")
    clean = {b: adc_layout[b] for b in fa.CONVERTERS}
    dmg = root / "damaged"
    item3 = {b: fa.lvs_damages(x["gds"], x["cdl"], x["top"], dmg) for b, x in clean.items()}
    g4 = clean[B]["gds"]
    lay = {k: getattr(fa, k)(g4, dmg / k / g4.name) for k in GDS_FAULTS[:3] + ("spacing_cut",)}
    lay["encoder_swap"] = fa.encoder_swap(CL.__file__, dmg / "encoder_swap")    # builds adc_b4: not in a thread
    lad = {m: getattr(fa, f"ladder_{m}")(dmg / "ladder") for m in LADDER}
    runs = root / "runs"

    def lvs(gds, cdl, b, tag):
        return lambda: run_lvs(gds, cdl, fa.CONVERTERS[b], runs / tag, ports=C.ports(b), deep=True)
    jobs = {("static", m): (lambda m=m: _static(lad[m]["netlist"], m)) for m in LADDER}
    jobs[("static", "clean")] = lambda: _static(lad["short"]["clean"], "clean")
    jobs["drc"] = lambda: run_drc(lay["spacing_cut"]["gds"], CELL, runs / "drc_spacing_cut")
    for k in GDS_FAULTS:
        jobs[k] = lvs(lay[k]["gds"], clean[B]["cdl"], B, k)
    for b, m in item3.items():                 # the CDL copies: against the clean run's extraction
        for kind, d in m.items():
            jobs[(kind, b)] = (lambda d=d, b=b, kind=kind: fc.lvs_on_clean_layout(
                clean[b]["lvs"], d["gds"], d["cdl"], fa.CONVERTERS[b], runs / f"{kind}_b{b}", ports=C.ports(b),
                deep=True))
    with ThreadPoolExecutor(max_workers=2) as ex:
        fut = {k: ex.submit(f) for k, f in jobs.items()}
        out = {k: f.result() for k, f in fut.items()}
    return dict(out, clean=clean, item3=item3, lay=lay, lad=lad)


def _lvs_failed_inside(r):
    """The kit's comparison failed while the interface (ports, labels) passed: the damage is
    inside the cell."""
    assert not r.passed and not r.kit_match, r.summary()
    assert r.ports["ok"], r.summary()


# ---------------------------------------------------------------- item 3: LVS on exactly that damage

def _item3(res, cell, kind):
    b = next(k for k, v in fa.CONVERTERS.items() if v == cell)
    clean, r = res["clean"][b], res[(kind, b)]
    assert fa.item3_problems(clean["lvs"], r, res["item3"][b][kind], kind, C.ports(b), clean["gds"]) == [], r.summary()


@pytest.mark.parametrize("cell", list(fa.CONVERTERS.values()))
def test_size_step_fails_lvs_on_that_alone(res, cell):
    """adc_b4: the comparator's VIP input device 5 nm wider; adc_b6: ladder segment S20 5 nm
    narrower (copies of the CDL): LVS fails on that device and parameter alone."""
    _item3(res, cell, "size_step")


@pytest.mark.parametrize("cell", list(fa.CONVERTERS.values()))
def test_port_swap_fails_lvs_on_those_alone(res, cell):
    _item3(res, cell, "port_swap")


# ---------------------------------------------------------------- the fixed list on adc_b4

def test_unit_count_fails_lvs(res):
    """Slice 8 left out of the column: the extracted column holds 14 slices, the CDL 15 (the
    slices' VIP, VIN and CLK rails, which run through the slices, are split there too)."""
    assert res["clean"][B]["lvs"].passed
    r = res["drop_slice"]
    _lvs_failed_inside(r)
    assert res["lay"]["drop_slice"]["left"] == 2 ** B - 2

    def slices(text):
        body = text.replace("\n+ ", " ").split(f".SUBCKT {C.core_name(B)} ")[1].split(".ENDS")[0]
        return sum(1 for line in body.splitlines() if line.startswith("X") and line.split()[-1] == C.slice_name())
    assert slices(res["clean"][B]["lvs"].extracted) == 2 ** B - 1
    assert slices(r.extracted) == 2 ** B - 2
    assert fa.encoder_map(r.extracted)[fa.DROP] == 0          # and its th line reaches no encoder input


def test_net_short_fails_lvs(res):
    """th5 and th6 on one net: the extracted wiring takes both slices' outputs to one encoder input."""
    r = res["short_th"]
    _lvs_failed_inside(r)
    a, b = fa.SHORT
    m = fa.encoder_map(r.extracted)
    assert m[a] == m[b] and {k: j for k, j in m.items() if k not in (a, b)} == {k: k for k in m if k not in (a, b)}


def test_net_open_fails_lvs_and_the_code_test(res):
    """th9 reaches no encoder input: LVS fails, and the code test of the extracted wiring loses
    the codes at that step; the clean wiring passes both."""
    clean = res["clean"][B]["lvs"]
    assert clean.passed and fa.functional_codes(fa.encoder_map(clean.extracted)) == []
    r = res["open_th"]
    _lvs_failed_inside(r)
    m = fa.encoder_map(r.extracted)
    assert m[fa.OPEN] == 0 and all(m[k] == k for k in m if k != fa.OPEN), m
    assert fa.functional_codes(m), "th9 cut off: every code still right"


def test_encoder_swap_fails_lvs_and_the_code_test(res):
    """The generator patched in a copy (the checkout untouched): th3 and th12 drive each other's
    encoder input; LVS fails and the code test of the extracted wiring finds wrong codes."""
    made = res["lay"]["encoder_swap"]
    assert made["source"].read_text().startswith(f"# {fc.BANNER}") and fc.BANNER not in open(CL.__file__).read()
    clean = res["clean"][B]["lvs"]
    assert clean.passed and fa.functional_codes(fa.encoder_map(clean.extracted)) == []
    r = res["encoder_swap"]
    _lvs_failed_inside(r)
    i, j = fa.SWAP
    m = fa.encoder_map(r.extracted)
    assert (m[i], m[j]) == (j, i) and all(m[k] == k for k in m if k not in (i, j)), m
    assert fa.functional_codes(m), "swapped encoder inputs: every code still right"


def test_spacing_cut_fails_drc_on_m4b_alone(res):
    """The stub 5 nm inside M4.b: that rule alone fails; adc_b4 without it passes the same DRC
    (the background run's)."""
    clean = res["clean"][B]["drc"]
    assert clean.passed and clean.errors == 0, clean.summary()
    r = res["drc"]
    assert not r.passed and set(r.by_rule) == {"M4.b"}, r.summary()
    assert res["lay"]["spacing_cut"]["space_um"] == pytest.approx(0.205)


@pytest.mark.parametrize("mode", LADDER)
def test_ladder_faults_fail_the_raw_transfer(res, mode):
    """Segment S4 shorted or twice as long: with the trims at 0 the transfer's DNL or INL passes
    0.5 LSB, where the clean slice array's stays inside.  The foreground calibration trims the
    damage out (the error is inside the trim range), so the table's DNL and INL rows, which are
    taken after the calibration, do not catch it; this bench runs no calibration."""
    ref, bad = res[("static", "clean")], res[("static", mode)]
    assert ref["raw_dnl_max_lsb"] <= 0.5 and ref["raw_inl_max_lsb"] <= 0.5 and ref["raw_missing"] == 0, ref
    assert max(bad["raw_dnl_max_lsb"], bad["raw_inl_max_lsb"]) > 0.5, (bad["raw_dnl_max_lsb"], bad["raw_inl_max_lsb"])
    assert res["lad"][mode]["netlist"][0].read_text().startswith(f"* {fc.BANNER}")


def test_emitter_strap_does_not_apply():
    """The requirement's cut emitter strap needs an HBT: the converter has none (MOS devices and
    rsil resistors only), so that fault is not planted on it."""
    for b in fa.CONVERTERS:
        kinds = {line.split()[0][0].upper() for line in C.netlist(b, "cdl").splitlines()
                 if line.strip() and line.split()[0][0].upper() not in "*.+"}
        assert kinds == {"M", "R", "X"}, kinds
