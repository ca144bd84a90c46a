"""The flash converter's extracted view (issue 13 step 3; ixla/blocks/adc/pex.py,
docs/adc_converter.md "Extracted view"): the comparator leaf's kpex extraction against its
schematic, its reduction, one typical decision.  About 2 min (kpex ~20 s when the extraction is
not there yet, four short comparator decks)."""
from __future__ import annotations

from collections import defaultdict

import pytest

from ixla.blocks.adc import comparator as comp
from ixla.blocks.adc import pex as P


@pytest.fixture(scope="module")
def comp_pex():
    """(full, reduced) extracted netlists of the comparator leaf (made when missing or older than
    the layout)."""
    gds, cdl, cell = P.comp_files()
    full = P.WORK / f"{cell}.pex.spice"
    if not full.is_file() or full.stat().st_mtime < gds.stat().st_mtime:
        nets = sorted({n for d in comp.devices(comp.design()) for n in d.nets})
        full = P.extract_leaf(gds, cell, cdl, nets)
    red = full.with_name(full.name.replace(".pex.spice", ".pex_red.spice"))
    if not red.is_file() or red.stat().st_mtime < full.stat().st_mtime:
        red, _ = P.reduce_leaf(full)
    return full, red


def _by_connection(nl):
    """{(model, gate net, {drain, source} nets, bulk, L um): total W um} of a post-layout netlist
    (kpex splits each finger into its own device)."""
    out = defaultdict(float)
    for _, nodes, model, p in nl.devices:
        d, g, s, b = (nl.node_net(n) for n in nodes[:4])
        out[(model, g, tuple(sorted((d, s))), b, round(float(p["l"]) * 1e6, 3))] += float(p["w"]) * 1e6
    return out


def test_extracted_comparator_has_the_schematic_ports_and_devices(comp_pex):
    from ixla.signoff import pex
    full, _ = comp_pex
    p = comp.design()
    nl = pex.read(full)
    assert nl.ports == list(comp.pins(p.trim_bits))
    devs = comp.devices(p)
    # one extracted device per finger, same models
    assert len(nl.devices) == sum(d.ng for d in devs)
    for kind, model in comp.MODELS.items():
        assert nl.device_count(model) == sum(d.ng for d in devs if d.kind == kind)
    # total W per connection (gate, drain/source, bulk nets) and L: the schematic's, for every
    # device whose nets all carry schematic names (kpex's LVS cross reference names all but
    # the latch's tail net 'ls', which appears as an unnamed net on the same three pmos)
    sch = defaultdict(float)
    for d in devs:
        sch[(comp.MODELS[d.kind], d.g, tuple(sorted((d.d, d.s))), d.b, round(d.l, 3))] += d.w
    ext = _by_connection(nl)
    named = {k: v for k, v in ext.items() if not any(n.startswith("_") for n in (k[1], *k[2], k[3]))}
    unnamed = {k: v for k, v in ext.items() if k not in named}
    for k, w in named.items():
        assert sch.get(k) == pytest.approx(w, abs=1e-6), k
    missing = {k: w for k, w in sch.items() if k not in named}
    assert sorted(round(w, 6) for w in missing.values()) == sorted(round(w, 6) for w in unnamed.values())
    assert missing and all("ls" in (k[1], *k[2]) for k in missing)


def test_reduction_keeps_ports_devices_and_capacitance(comp_pex):
    from ixla.signoff import reduce as R
    full, red = comp_pex
    a, b = R.parse(full), R.parse(red)
    assert b.header == a.header and b.ports == a.ports
    assert sorted(b.other) == sorted(a.other)                  # device lines unchanged
    assert len(b.resistors) < len(a.resistors) / 3
    assert sum(c for *_, c in b.capacitors) == pytest.approx(sum(c for *_, c in a.capacitors), rel=1e-6)


def test_typical_decision_on_the_extracted_comparator(comp_pex):
    """Threshold, then four consecutive decisions at threshold +- 1 LSB, tt/27 C/1.2 V, on the
    schematic and the reduced extraction.  Measured (docs/adc_converter.md, "Extracted view"): the
    extraction's threshold sits at -23 mV (systematic: asymmetric coupling in the comparator's
    routing channel; the reduced netlist without its C has -0.16 mV), inside the trim range
    (+-31 codes of ~2.5 mV); consecutive decisions alternate right at +-1 LSB about it (at
    +-1/2 LSB the extraction sticks at 0 after a 0: a history-dependent threshold the schematic
    does not have) and the latch resolves in ~1.7x the schematic's time."""
    r = P.leaf_checks(views=("sch", "red"), func_views=("sch", "red"), tag="pexval", workers=2, dv_lsb=1.0)
    sch, red = r["sch"], r["red"]
    assert abs(sch["offset"]) < 0.5e-3
    assert -30e-3 < red["offset"] < -15e-3
    assert sch["bits"] == [1, 0, 1, 0] and red["bits"] == [1, 0, 1, 0]
    assert 1.0 < red["t_latch"] / sch["t_latch"] < 2.2
    assert red["t_out"] < 1e-9                                   # inside the evaluation half period
