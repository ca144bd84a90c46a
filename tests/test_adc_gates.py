"""Flash-ADC digital leaf cells (ixla.blocks.adc.gates) and the encoder built from them
(ixla.blocks.adc.encoder): every gate passes the kit's DRC (full deck, no density; one run
over a sheet of all cells) and LVS with device sizes; the B=4 encoder passes DRC and
hierarchical LVS, the B=5 and B=6 encoders hierarchical LVS; on copies of the CDL of every gate
cell and every encoder, the planted faults of tests/faults/adc.py (one device's W or L one grid
step off, two ports swapped in the .SUBCKT line) fail LVS on exactly that damage; the gate-level
model encodes every code and bounds bubble errors; the B=4 encoder at transistor level registers
every code, single and double bubble correctly at the worst corner (mos_ss, 125 C, 1.08 V) and
500 MS/s."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ixla.blocks.adc import digital_benches as DB
from ixla.blocks.adc import encoder as E
from ixla.blocks.adc import gates as G
from ixla.signoff.drc import run_drc
from ixla.signoff.lvs import run_lvs
from ixla.layout import sheet
from ixla.views import lef, sym

from faults import adc as fa
from faults import common as fc

SPECS, TMPL = G.library()
NAMES = [G.cell_name(s, TMPL) for s in SPECS]
PORTS = {G.cell_name(s, TMPL): s.ports for s in SPECS}
ENC_BS = (4, 5, 6)
PORTS.update({E.cell_name(b): E.ports(b) for b in ENC_BS})
DAMAGED = NAMES + [E.cell_name(b) for b in ENC_BS]        # the cells carrying the planted faults
SHEET = "adc_gates_enc_sheet"   # the gates' sheet and the B=4 encoder: one DRC run


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    root = tmp_path_factory.mktemp("gates")
    dirs = {G.cell_name(s, TMPL): G.write_views(s, TMPL, root / "cells") for s in SPECS}
    gates = G.sheet(SPECS, TMPL)                              # cell adc_gates_sheet
    gates_gds = root / "gates.gds"
    gates.layout().write(str(gates_gds))
    encs = {b: E.write_views(b, root / "cells") for b in ENC_BS}
    enc = encs[4]
    sheet_gds = sheet.merge([(gates_gds, gates.name), (enc / f"{enc.name}.gds", enc.name)], root / "sheet.gds",
                            top=SHEET)
    dirs.update({d.name: d for d in encs.values()})
    made = {n: fa.lvs_damages(d / f"{n}.gds", d / f"{n}.cdl", n, root / "damaged") for n, d in dirs.items()}
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs["drc"] = ex.submit(run_drc, sheet_gds, SHEET, root / "drc")      # every gate and adc_enc_b4
        for n, d in dirs.items():
            deep = n.startswith("adc_enc_")
            jobs[("lvs", n)] = ex.submit(run_lvs, d / f"{n}.gds", d / f"{n}.cdl", n, root / "lvs" / n,
                                         ports=PORTS[n], deep=deep)
            for kind, x in made[n].items():           # the clean run's extraction, submitted first
                jobs[(kind, n)] = ex.submit(fc.lvs_on_clean_layout, jobs[("lvs", n)], x["gds"], x["cdl"], n,
                                            root / "lvs" / f"{n}_{kind}", ports=PORTS[n], deep=deep)
        out = {k: f.result() for k, f in jobs.items()}
    out["lvs_enc"] = out[("lvs", enc.name)]
    out["dirs"], out["enc"], out["damaged"], out["placed"] = dirs, enc, made, sheet.placed(sheet_gds, SHEET)
    return out


def test_drc_every_gate(signoff):
    assert signoff["placed"] == ["adc_gates_sheet", signoff["enc"].name]
    r = signoff["drc"]
    assert r.passed and r.errors == 0, r.summary()


@pytest.mark.parametrize("name", NAMES)
def test_lvs_every_gate(signoff, name):
    r = signoff[("lvs", name)]
    assert r.passed, r.summary()
    # the layout's devices carry the sizes asked for: the extracted (model, W) list equals the
    # spec's after parallel devices are combined (as the LVS deck does)
    spec = SPECS[NAMES.index(name)]
    want = {}
    for f in spec.fets:
        key = (f.model, f.g, frozenset((f.d, f.s)), f.l)
        want[key] = want.get(key, 0.0) + f.w
    want = sorted((k[0], round(w, 3)) for k, w in want.items())
    got = sorted((m, round(float(w), 3)) for m, w in
                 re.findall(r"(sg13_lv_[np]mos) L=[\d.]+u W=([\d.]+)u", r.extracted))
    assert got == want, r.extracted


def _item3(signoff, name, kind):
    d, r = signoff["dirs"][name], signoff[(kind, name)]
    assert fa.item3_problems(signoff[("lvs", name)], r, signoff["damaged"][name][kind], kind, PORTS[name],
                             d / f"{name}.gds") == [], r.summary()


@pytest.mark.parametrize("name", DAMAGED)
def test_size_step_fails_lvs_on_that_alone(signoff, name):
    """One device's W or L one grid step off in a copy of the CDL (tests/faults/adc.py SIZE_STEPS;
    in the encoders, inside one gate cell's subckt): LVS fails on that device and parameter alone,
    the clean cell passes, the layout is the clean one."""
    _item3(signoff, name, "size_step")


@pytest.mark.parametrize("name", DAMAGED)
def test_port_swap_fails_lvs_on_those_alone(signoff, name):
    _item3(signoff, name, "port_swap")


def test_encoder_drc_lvs(signoff):
    assert signoff["enc"].name in signoff["placed"]
    assert signoff["drc"].passed, signoff["drc"].summary()
    assert signoff["lvs_enc"].passed, signoff["lvs_enc"].summary()
    for b in ENC_BS[1:]:
        r = signoff[("lvs", E.cell_name(b))]
        assert r.passed, r.summary()


def test_views_agree(signoff):
    for s in SPECS[:3] + SPECS[-2:]:
        d = signoff["dirs"][G.cell_name(s, TMPL)]
        n = d.name
        assert sym.symbol_pins((d / f"{n}.sym").read_text()) == s.ports
        assert set(lef.lef_pins((d / f"{n}.lef").read_text())) == set(s.ports)
        assert f".SUBCKT {n} {' '.join(s.ports)}" in (d / f"{n}.cdl").read_text()
    d = signoff["enc"]
    assert sym.symbol_pins((d / f"{d.name}.sym").read_text()) == E.ports(4)


def test_cells_abut_on_one_template():
    """Every cell of the library has the same height and rails: they abut into rows."""
    hs = set()
    for s in SPECS:
        c = G.compile_cell(s, TMPL)
        hs.add(round(c.dbbox().top, 3))
    assert len(hs) == 1


def test_gate_level_model():
    for b in (4, 5, 6):
        n = 2 ** b
        assert [E.code(b, E.thermometer(b, c)) for c in range(n)] == list(range(n))
        for x, c in E.bubble_patterns(b, "single"):
            assert E.code(b, x) == E.majority_count(x)
            assert abs(E.code(b, x) - c) <= 1
        for x, c in E.bubble_patterns(b, "double"):
            assert abs(E.code(b, x) - sum(x)) <= 2, (x, c, E.code(b, x))


def test_encoder_at_worst_corner():
    """Short form: every B = 4 code and 8 single and 8 double bubbles (fixed seed) at mos_ss,
    125 C, 1.08 V, 500 MS/s; every registered code equals the gate-level model; the
    combinational path leaves setup slack in the period.  All 108 patterns: the long form below."""
    r = DB.encoder_functional(4, **DB.WORST, fs=500e6, sample=8)
    assert r["patterns"] == 16 + 8 + 8
    _encoder_ok(r)


@pytest.mark.slow
def test_encoder_at_worst_corner_every_bubble():
    r = DB.encoder_functional(4, **DB.WORST, fs=500e6)
    assert r["patterns"] == 108
    _encoder_ok(r)


def _encoder_ok(r):
    assert r["fails"] == 0, r["failed"]
    assert 0.1e-9 < r["delay"] and r["setup_slack"] > 0.1e-9, (r["delay"], r["setup_slack"])
    assert 10e-6 < r["power"] < 1e-3


def test_bad_parameters():
    with pytest.raises(ValueError, match="wn"):
        G.inv(wn=0.05)
    with pytest.raises(ValueError, match="stages"):
        G.clkbuf(stages=(0,))
    with pytest.raises(ValueError, match="b "):
        E.netlist(2)
    with pytest.raises(ValueError, match="therm"):
        E.code(4, [1, 0])
