"""What the benches run, held against the spec tables (issue 20).

Every bench deck of every block, at every corner of its spec (named and recorded PVT worst) and
for each simulated view, is rendered exactly as the runner would run it (the block's own call
list, caught before ngspice; the template filled by ixla.sim.ngspice.render), and read back as
text: the `.lib` sections of the kit's corner files, `.temp`, the supply source's voltage and the
bias reference's current.  Each must be the spec corner's device corners, temperature, supply
factor times the design's nominal supply, and bias factor times the design's reference.  Every
device corner the spec states must be loaded by some deck at that corner, unless the cell has no
device of that kind.

The extracted view's interconnect RC: every corner states `rc`; it must be the extraction's
(ixla.signoff.pex.RC_CORNER), whose kit ITF must exist, and kpex's own process data must carry
that ITF's sheet and via resistances (so the RC that extraction puts in is the one the spec
names).  A corner naming another RC is refused before any deck runs."""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import pytest

from ixla.check import spec as spec_mod
from ixla.errors import UsageError
from ixla.sim.ngspice import render
from faults import copies

KIT_LIB = {"hbt": "cornerHBT.lib", "mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
DEVICE_OF = {"hbt": "npn13G2", "mos": "sg13_lv_", "res": ("rppd", "rsil", "rhigh"), "cap": "cap_cmim"}
LNA_BLOCKS = [b for b in spec_mod.blocks() if spec_mod.load(b).get("family", b) == "lna"]


class _Caught(Exception):
    def __init__(self, calls):
        self.calls = calls


def read_deck(text: str) -> dict:
    """The conditions a deck sets, read from its text."""
    libs = {}
    for m in re.finditer(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I):
        libs.setdefault(m.group(1), set()).add(re.sub(r"_mismatch$", "", m.group(2)))
    for m in re.finditer(r"^\* (corner\w+\.lib) (\w+)_stat with the mismatch models", text, re.M):
        libs.setdefault(m.group(1), set()).add(m.group(2))          # process + mismatch at typ
    params = {}
    for m in re.finditer(r"^\.param\s+(.*)$", text, re.M | re.I):
        params.update(dict(re.findall(r"(\w+)=(\S+)", m.group(1))))

    def value(v):
        v = v.strip("{}")
        return float(params.get(v, v))
    return dict(libs=libs,
                temp=[float(x) for x in re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)],
                supply=[value(x) for x in re.findall(r"^V(?:cc|dd)\w*\s+\S+\s+0\s+dc\s+(\S+)", text, re.M | re.I)],
                bias=[value(x) for x in re.findall(r"^Iref\w*\s+0\s+\S+\s+dc\s+(\S+)", text, re.M | re.I)])


def check_deck(got: dict, corner: dict, vnom: float, iref: float | None, where: str) -> set:
    """Assert the deck's conditions are the corner's; return the device kinds it loaded."""
    kinds = set()
    for lib, sections in got["libs"].items():
        kind = next((k for k, f in KIT_LIB.items() if f == lib), None)
        assert kind is not None, f"{where}: loads {lib}, a corner file the spec has no key for"
        assert sections == {corner.get(kind)}, f"{where}: {lib} {sorted(sections)}, spec {kind}: {corner.get(kind)}"
        kinds.add(kind)
    assert got["temp"] == [float(corner["temp"])], f"{where}: .temp {got['temp']}, spec {corner['temp']}"
    assert got["supply"] and all(v == pytest.approx(vnom * corner["supply"], abs=1e-6) for v in got["supply"]), \
        f"{where}: supply {got['supply']}, spec {corner['supply']} x {vnom} V"
    if iref is not None:
        assert got["bias"] and all(v == pytest.approx(iref * corner.get("bias", 1.0), rel=1e-9) for v in got["bias"]), \
            f"{where}: bias reference {got['bias']}, spec {corner.get('bias', 1.0)} x {iref} A"
    return kinds


def uses(netlist_text: str, kind: str) -> bool:
    d = DEVICE_OF[kind]
    return any(x in netlist_text for x in ((d,) if isinstance(d, str) else d))


@pytest.mark.parametrize("block", LNA_BLOCKS)
@pytest.mark.parametrize("view", ["sch", "pex"])
def test_lna_decks_run_the_spec_corners(block, view, monkeypatch):
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna import chip as chip_mod

    def catch(calls, workers=None):
        raise _Caught(calls)
    monkeypatch.setattr(lb, "run_many", catch)
    ch = chip_mod.load(block)
    with pytest.raises(_Caught) as e:
        lb.characterize(view=view, chip=ch, form="short", write_json=False, tag="deckcheck")
    calls = e.value.calls
    corners = ch.spec["corners"]
    vnom, iref = float(ch.design["vcc"]), ch.params.iref
    loaded: dict = {}
    for bench, tag, params in calls:
        cn = next(c for c in sorted(corners, key=len, reverse=True) if tag.startswith(f"deckcheck_{c}_"))
        text = render(bench, **params)
        loaded.setdefault(cn, set()).update(check_deck(read_deck(text), corners[cn], vnom, iref, f"{block} {view} {tag}"))
    assert set(loaded) == set(corners), f"{block}: no deck at {set(corners) - set(loaded)}"
    net = Path(calls[0][2]["netlist"]).read_text()
    for cn, c in corners.items():
        missing = {k for k in KIT_LIB if k in c and uses(net, k)} - loaded[cn]
        assert not missing, f"{block} {view} {cn}: the spec states {missing} corners that no deck loads"


@pytest.fixture(scope="module")
def adc_decks():
    """Every deck of the converter's table at every spec corner (static, both sines, Cin, digital)."""
    import numpy as np
    from ixla.blocks.adc import adc_benches as AB
    b = 6
    sp = spec_mod.load("adc")
    th = [AB.ideal_threshold(b, k) for k in range(1, 2 ** b)]
    codes = [0] * (2 ** b - 1)
    out = []
    for co in sp["corners"]:
        calls = [AB.static_call(b, co, f"deckcheck_{co}")]
        for kind in ("nyq", "low"):
            n, m, mg = AB.FORMS["short"][kind]
            plan = AB.sine_plan(b, n, m, th, margin_lsb=mg)
            calls.append(AB.sine_call(b, co, plan, codes, f"deckcheck_{co}_{kind}"))
        calls.append(AB.cin_call(b, co, codes, f"deckcheck_{co}_cin"))
        calls.append(AB.digital_call(b, co, [int(np.sum(0.0 > np.asarray(th)))] * 4, 1e-13, f"deckcheck_{co}_dig"))
        out += [(co, bench, render(bench, **params), params) for bench, _, params in calls]
    return sp, out


def test_adc_decks_run_the_spec_corners(adc_decks):
    from ixla.blocks.adc import adc_benches as AB
    from ixla.blocks.adc import converter as C
    sp, decks = adc_decks
    vnom = float(C.design()["vdd"])
    loaded: dict = {}
    for co, bench, text, _ in decks:
        loaded.setdefault(co, set()).update(check_deck(read_deck(text), sp["corners"][co], vnom, None, f"adc {bench} {co}"))
    assert set(loaded) == set(sp["corners"])
    net = AB.slice_netlist(6, "sch")[0].read_text() + C.netlist(6, "spice")
    for co, c in sp["corners"].items():
        missing = {k for k in KIT_LIB if k in c and uses(net, k)} - loaded[co]
        assert not missing, f"adc {co}: the spec states {missing} corners that no deck loads"
        # the converter has no capacitor or HBT: the spec's cap corner loads nothing, and may not
        assert not uses(net, "cap") and not uses(net, "hbt")


def test_read_deck_sees_a_wrong_corner():
    """The reader and the comparison catch a deck that loads another corner, temperature, supply
    or bias than the spec's (the test above is not vacuous; the damaged decks: tests/faults/copies.py)."""
    c = {"hbt": "hbt_wcs", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125, "supply": 0.9, "bias": 0.85}
    good = ("\n".join(f".lib {KIT_LIB[k]} {c[k]}" for k in KIT_LIB) + "\n.temp 125\nVcc vcc 0 dc 0.9\n"
            "Iref 0 iref dc 1.0625e-04\n")
    assert check_deck(read_deck(good), c, 1.0, 125e-6, "good") == set(KIT_LIB)
    for bad in copies.wrong_decks(good).values():
        with pytest.raises(AssertionError):
            got = check_deck(read_deck(bad), c, 1.0, 125e-6, "bad")
            assert got == set(KIT_LIB)


# ---- the interconnect RC of the extracted view ----

def test_every_extracted_corner_states_the_extractions_rc():
    from ixla.kit import kit_root
    from ixla.signoff import pex
    itf = kit_root() / "libs.tech" / "parasitics" / "itf" / f"sg13g2_{pex.RC_CORNER}.itf"
    assert itf.is_file(), itf
    for b in spec_mod.blocks():
        sp = spec_mod.load(b)
        if "extracted" not in sp["views"]:
            continue
        corners = dict(sp["corners"], **spec_mod.pvt_matrix(sp))
        assert {c["rc"] for c in corners.values()} == {pex.RC_CORNER}, b
        pex.check_rc(sp, corners)                      # does not refuse


def test_a_corner_with_another_rc_is_refused(monkeypatch):
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna import chip as chip_mod
    from ixla.signoff import pex
    ch = chip_mod.load("lna")
    sp = dict(ch.spec, corners={**ch.spec["corners"], "slow": dict(ch.spec["corners"]["slow"], rc="wcs")})
    with pytest.raises(UsageError, match=r"extracted view at slow \(rc: wcs\): the extraction gives typ RC only"):
        pex.check_rc(sp, {"slow": sp["corners"]["slow"]})
    monkeypatch.setattr(lb, "run_many", lambda *a, **k: pytest.fail("a deck ran"))
    with pytest.raises(UsageError, match="rc: wcs"):
        lb.characterize(view="pex", chip=chip_mod.Chip("lna", sp, ch.design, ch.design_path), write_json=False)
    bad = dict(ch.spec)
    bad["corners"] = {k: {kk: vv for kk, vv in v.items() if kk != "rc"} for k, v in ch.spec["corners"].items()}
    with pytest.raises(UsageError, match="no 'rc'"):
        spec_mod.validate({k: v for k, v in bad.items() if not k.startswith("_")}, "spec/lna.yaml")


def test_kpex_extracts_with_the_kits_itf_resistances():
    """kpex's own ihp_sg13g2 process data (what `kpex --pdk ihp_sg13g2` extracts with) has the
    sheet resistance of every metal and the resistance of every via of the kit's ITF at
    RC_CORNER (kpex in mOhm, the ITF in Ohm)."""
    from ixla.signoff import pex
    code = ("import json, pathlib, klayout_pex_protobuf as m; "
            "print(json.dumps(json.loads((pathlib.Path(m.__file__).parent / 'ihp-sg13g2_tech.pb.json').read_text())"
            "['process_parasitics']['resistance']))")
    r = json.loads(subprocess.run([str(pex.kpex_python()), "-c", code], capture_output=True, text=True, check=True).stdout)
    itf = pex.itf_resistances(pex.RC_CORNER)
    metals = {x["layer_name"]: x["resistance"] / 1000 for x in r["layers"]}
    vias = {x["via_name"]: x["resistance"] / 1000 for x in r["vias"]}
    checked = 0
    for name, ohm in {**metals, **vias}.items():
        if name in itf:
            assert ohm == pytest.approx(itf[name], rel=1e-6), (name, ohm, itf[name])
            checked += 1
    assert {"Metal1", "Metal2", "Metal5", "TopMetal1", "TopMetal2", "Via1", "TopVia2"} <= set(metals) | set(vias)
    assert checked >= 12, checked
