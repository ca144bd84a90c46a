"""The LVS verdict's interface term (ixla.signoff.lvs.interface): the CDL's .SUBCKT ports against
the cell's declared pinout, name by name and in order, and the layout's pin labels against the
same names.  The kit's deck pairs pins by name, so without this term a CDL with two ports
swapped passes; with it, LVS fails and says which positions differ."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ixla.blocks.array.layout import PORTS
from ixla.blocks.array.views import write_array
from ixla.kit import KitError
from ixla.signoff import lvs

from faults import common as fc

PY = sys.executable
DECL = ["C", "B", "E", "SUB"]


# ---------------------------------------------------------------- the verdict on its own

def test_same_order_passes():
    v = lvs.interface(DECL, list(DECL), set(DECL))
    assert v["ok"] and v["problems"] == []


@pytest.mark.parametrize("sub", [["B", "C", "E", "SUB"], ["C", "B", "SUB", "E"], ["SUB", "B", "E", "C"]])
def test_any_two_swapped_fail_naming_the_positions(sub):
    v = lvs.interface(DECL, sub, set(DECL))
    assert not v["ok"] and len(v["problems"]) == 1 and v["problems"][0].startswith("order differs")
    moved = [i + 1 for i, (a, b) in enumerate(zip(DECL, sub)) if a != b]
    for i in moved:
        assert f"position {i} {sub[i - 1]} (declared {DECL[i - 1]})" in v["problems"][0]


@pytest.mark.parametrize("sub, words", [
    (["C", "B", "E"], "declared only: SUB"),
    (["C", "B", "E", "SUB", "X"], ".SUBCKT only: X"),
    (["C", "B", "E", "sub"], "declared only: SUB"),          # names are compared as written
    (["C", "B", "E", "E"], "declared only: SUB"),
    (None, "no .SUBCKT line"),
])
def test_other_names_or_no_line_fail(sub, words):
    v = lvs.interface(DECL, sub, set(DECL))
    assert not v["ok"] and any(words in p for p in v["problems"]), v["problems"]


@pytest.mark.parametrize("layout, words", [
    ({"C", "B", "E"}, "no label: SUB"),
    ({"C", "B", "E", "SUB", "X"}, "layout only: X"),
    (None, "could not be read"),
])
def test_layout_labels_must_be_the_declared_names(layout, words):
    v = lvs.interface(DECL, list(DECL), layout)
    assert not v["ok"] and any(words in p for p in v["problems"]), v["problems"]


@pytest.mark.parametrize("decl, words", [([], "no declared pinout"), (["C", "B", "C", "SUB"], "twice")])
def test_a_bad_declared_pinout_fails(decl, words):
    v = lvs.interface(decl, decl, set(decl))
    assert not v["ok"] and any(words in p for p in v["problems"]), v["problems"]


def test_cdl_ports_reads_the_cells_line():
    text = ("* x\n.SUBCKT other A B\n.ENDS\n.subckt HBT_ARRAY_N2 C B\n+ E SUB w=1\nQ1 C B E SUB npn13G2\n.ends\n")
    assert lvs.cdl_ports(text, "hbt_array_n2") == ["C", "B", "E", "SUB"]
    assert lvs.cdl_ports(text, "other") == ["A", "B"]
    assert lvs.cdl_ports(text, "missing") is None
    assert lvs.cdl_ports("", "hbt_array_n2") is None


def test_summary_prints_both_port_lists():
    v = lvs.interface(DECL, ["B", "C", "E", "SUB"], set(DECL))
    line = lvs.ports_line(v)
    assert ".SUBCKT B C E SUB | declared C B E SUB" in line and "DIFFER" in line
    assert lvs.ports_line({}) == "ports NOT CHECKED"


# ---------------------------------------------------------------- a run folder

def test_read_run_needs_the_log_and_the_verdict(tmp_path):
    ok, outcome, _, _ = lvs.read_run(tmp_path)
    assert not ok and "no LVS log" in outcome
    (tmp_path / "run_lvs.stdout").write_text("| Status | PASS |\n| Outcome | Comparison mode: PASS (netlists match). |\n"
                                             "| Errors | 0 |\n| Warnings | 0 |\n")
    ok, outcome, _, _ = lvs.read_run(tmp_path)
    assert not ok and "no interface verdict" in outcome
    (tmp_path / "interface.json").write_text(json.dumps(lvs.interface(DECL, list(DECL), set(DECL))))
    assert lvs.read_run(tmp_path)[0]
    (tmp_path / "interface.json").write_text(json.dumps(lvs.interface(DECL, ["B", "C", "E", "SUB"], set(DECL))))
    assert not lvs.read_run(tmp_path)[0]


# ---------------------------------------------------------------- the kit's deck and the interface together

@pytest.fixture(scope="module")
def n2(tmp_path_factory):
    root = tmp_path_factory.mktemp("lvs_itf")
    d = write_array(2, root / "cells")
    return root, d / "hbt_array_n2.gds", d / "hbt_array_n2.cdl"


@pytest.fixture(scope="module")
def n2_runs(n2):
    """The clean CDL, a copy with C and B swapped in its .SUBCKT line and a copy with Q1's le one
    grid step longer, each against the clean layout with the kit's full flow (extraction and
    comparison)."""
    root, gds, cdl = n2
    swap = fc.write_damaged(root / "swap" / cdl.name, fc.swap_ports(cdl.read_text(), "hbt_array_n2", "C", "B"),
                            "ports C and B swapped in the .SUBCKT line of hbt_array_n2", "LVS (interface)")
    text, rec = fc.size_step(cdl.read_text(), "Q1", "le", +1)
    step = fc.write_damaged(root / "step" / cdl.name, text, "Q1 le one grid step longer", "LVS")
    out = dict(cdls=dict(clean=cdl, swapped=swap, step=step), step_rec=rec)
    for k, c in out["cdls"].items():
        out[k] = lvs.run_lvs(gds, c, "hbt_array_n2", root / "runs" / k, ports=PORTS)
    return out


def test_hbt_array_n2_port_swap_fails_lvs(n2, n2_runs):
    """The issue's case: C and B swapped in the .SUBCKT line.  The kit's deck alone says
    'netlists match'; the LVS verdict fails, naming the two ports, and the clean CDL passes."""
    root = n2[0]
    clean, r = n2_runs["clean"], n2_runs["swapped"]
    assert clean.passed and clean.kit_match and clean.ports["ok"], clean.summary()
    assert fc.port_swap_problems(r, PORTS, "C", "B") == [], r.summary()
    assert "position 1 B (declared C)" in r.summary() and "position 2 C (declared B)" in r.summary()
    assert json.loads((root / "runs" / "swapped" / "interface.json").read_text())["ok"] is False


def _verdict(r) -> tuple:
    """An LVS result without the layout's device ids (the deck numbers extracted devices anew:
    a layout device's id, and the name of one without a schematic partner, is $<n>) and with
    device classes in one case (a netlist read back names its models in capitals; the deck
    compares classes without regard to case)."""
    def norm(k, v):
        return "$" if k == "device" and str(v).startswith("$") else v.lower() if k == "cls" else v
    devs = [{k: norm(k, v) for k, v in d.items() if k != "layout"} for d in r.devices]
    return r.passed, r.kit_match, r.errors, r.ports, devs


def test_the_netlist_flow_gives_the_full_flows_verdict(n2, n2_runs):
    """The damaged copies of the planted-fault tests change the CDL only: their LVS compares the
    clean run's extracted layout netlist with the copy (the kit deck's netlist-vs-netlist flow,
    run_lvs(layout_netlist=)).  Here each CDL gets the same verdict both ways, the size step's
    mismatch (Q1 le) and the port swap included."""
    root, gds, _ = n2
    ext = lvs.extracted_netlist(root / "runs" / "clean")
    rec = n2_runs["step_rec"]
    assert rec["new"] - rec["old"] == pytest.approx(0.005)
    assert fc.size_mismatch_problems(n2_runs["step"], rec) == [], n2_runs["step"].summary()
    for k, c in n2_runs["cdls"].items():
        r = lvs.run_lvs(gds, c, "hbt_array_n2", root / "runs" / f"netlist_flow_{k}", ports=PORTS, layout_netlist=ext)
        log = (root / "runs" / f"netlist_flow_{k}" / "run_lvs.stdout").read_text()
        assert "empty layout for netlist flow" in log, k
        assert _verdict(r) == _verdict(n2_runs[k]), (k, r.summary(), n2_runs[k].summary())


def test_the_netlist_flow_needs_a_finished_run(n2, tmp_path):
    with pytest.raises(KitError, match="expected one \\*_extracted.cir"):
        lvs.extracted_netlist(tmp_path)


def test_a_cdl_without_the_cells_subckt_fails(n2):
    root, gds, cdl = n2
    bad = fc.write_damaged(root / "nosub" / cdl.name, cdl.read_text().replace("hbt_array_n2", "hbt_array_nx"),
                           "the .SUBCKT line renamed", "LVS (interface)")
    r = lvs.run_lvs(gds, bad, "hbt_array_n2", root / "nosub_run", ports=PORTS)
    assert not r.passed and any("no .SUBCKT line" in p for p in r.ports["problems"]), r.summary()


@pytest.mark.parametrize("which", ["gds", "cdl", "layout_netlist"])
def test_a_missing_input_is_an_error(n2, which):
    root, gds, cdl = n2
    args = dict(gds=gds, cdl=cdl, layout_netlist=None)
    args[which] = root / "absent" / f"x.{which}"
    with pytest.raises(KitError, match="LVS input missing"):
        lvs.run_lvs(args["gds"], args["cdl"], "hbt_array_n2", root / f"miss_{which}", ports=PORTS,
                    layout_netlist=args["layout_netlist"])


def test_cli_reads_the_symbol_or_says_what_is_missing(n2, tmp_path):
    root, gds, cdl = n2
    r = subprocess.run([PY, "-m", "ixla.signoff.lvs", str(gds), str(cdl), "hbt_array_n2", str(tmp_path / "a")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "ports match: .SUBCKT C B E SUB | declared C B E SUB" in r.stdout, r.stdout + r.stderr
    r = subprocess.run([PY, "-m", "ixla.signoff.lvs", str(gds), str(cdl), "hbt_array_n2", str(tmp_path / "b"),
                        "--ports", "B,C,E,SUB"], capture_output=True, text=True)
    assert r.returncode == 1 and "ports DIFFER" in r.stdout, r.stdout + r.stderr
    lone = tmp_path / "lone"
    lone.mkdir()
    (lone / gds.name).write_bytes(gds.read_bytes())
    r = subprocess.run([PY, "-m", "ixla.signoff.lvs", str(lone / gds.name), str(cdl), "hbt_array_n2",
                        str(tmp_path / "c")], capture_output=True, text=True)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "no declared pinout" in r.stderr, r.stderr
