"""The sign-off readers fail on a missing, cut-short or garbled input, with one line naming it:
the DRC result database (ixla.signoff.drc), the LNA's layout summary that sums several of them
(ixla.blocks.lna.signoff.layout_summary), the LVS log and interface verdict of a run folder
(ixla.signoff.lvs), the extracted netlist (ixla.signoff.pex, ixla.signoff.reduce) and the
resistors' operating-point listing (ixla.signoff.res_rating); and each judges its limit right
just inside and just past it.

Inputs in tests/cases/gates_signoff/ (the DRC ones named .xml: no check database is committed as
one): drc_clean_lyrdb.xml and drc_dirty_lyrdb.xml are the kit's DRC result databases of a clean and a dirty Metal1 test cell with the rule categories cut to five
(their first comment says how they were made); drc_nested_lyrdb.xml a nested report written by
KLayout's own report-database writer; lvs_clean.log and lvs_mismatch.log the last lines of the
kit's LVS log of hbt_array_n1 against its CDL and against a copy with Q1's le doubled, with
lvs_interface.json the clean run's interface verdict; res_show.txt ngspice's `show n : ibody
dt_et power` of two rppd resistors w = 1 µm at 1.2 V (RES_NET), the second with sw_et=1."""
import json
import sys
from collections import Counter
from pathlib import Path

import pytest

from ixla.kit import KitError
from ixla.signoff import drc, lvs, pex, res_rating
from ixla.signoff import reduce as rd
from gate_helpers import one_line

CASES = Path(__file__).parent / "cases" / "gates_signoff"


# ================================================================ DRC result database

def test_drc_clean_kit_database_is_no_violation():
    """The kit's deck writes an empty <items> section for a clean run: zero, and a pass."""
    assert drc.parse_lyrdb(CASES / "drc_clean_lyrdb.xml") == Counter()
    assert drc.read_results([CASES / "drc_clean_lyrdb.xml"]) == Counter()


def test_drc_dirty_kit_database_counts_each_rule():
    """Just past the limit of zero: the dirty cell's one violation each of three rules."""
    assert drc.parse_lyrdb(CASES / "drc_dirty_lyrdb.xml") == {"M1.a": 1, "M1.b": 1, "M1.e": 1}


def test_drc_nested_report_names_and_totals_agree_with_klayout():
    """A nested report: each item counted once under its category's path (parent/child, the
    kit's rule names keep their dots), the parent's own item under the parent; every
    category's total (its items and its sub-categories') as KLayout's reader gives it."""
    import klayout.rdb as rdb
    got = drc.parse_lyrdb(CASES / "drc_nested_lyrdb.xml")
    assert got == {"Metal1/M1.a": 2, "Metal1/M1.b": 1, "Metal1": 1, "NW.f1.digibnd": 1}
    ref = rdb.ReportDatabase("ref")
    ref.load(str(CASES / "drc_nested_lyrdb.xml"))
    assert sum(got.values()) == ref.num_items() == 5

    def walk(cats, parent=()):
        for c in cats:
            path = parent + (c.name(),)
            key = "/".join(path)
            assert sum(v for k, v in got.items() if k == key or k.startswith(key + "/")) == c.num_items(), key
            walk(c.each_sub_category(), path)
    walk(ref.each_category())
    totals = {c.name(): c.num_items() for c in ref.each_category()}
    assert totals == {"Metal1": 4, "NW.f1.digibnd": 1}


def test_drc_category_paths():
    cp = drc._category_path
    assert cp("'M1.a'") == ("M1.a",)
    assert cp("M1a") == ("M1a",)
    assert cp("Metal1.'M1.a'") == ("Metal1", "M1.a")
    assert cp("'P q'.'a\\'b'") == ("P q", "a'b")
    for bad in ("'M1.a", "M1..a", "M1 a", "", "Metal1.", "'M1.a'x"):
        assert cp(bad) is None, bad


def _clean():
    return (CASES / "drc_clean_lyrdb.xml").read_text()


def _dirty():
    return (CASES / "drc_dirty_lyrdb.xml").read_text()


def _cut_categories(instead: str) -> str:
    """The clean database with its <categories> section (all of it) replaced by `instead`."""
    t = _clean()
    return t[:t.index(" <categories>")] + instead + t[t.index(" <cells>"):]


GARBLED_DRC = {
    "no_items_section": (lambda: _clean().replace(" <items>\n </items>\n", ""), "no <items> section"),
    "no_categories_section": (lambda: _cut_categories(""), "no <categories> section"),
    "no_category_declared": (lambda: _cut_categories(" <categories>\n </categories>\n"), "declares no rule"),
    "unparsable": (lambda: _dirty().replace("<items>", "<items", 1), "not readable XML"),
    "truncated": (lambda: _dirty()[: len(_dirty()) * 2 // 3], "not readable XML"),
    "empty_file": (lambda: "", "not readable XML"),
    "item_without_category": (lambda: _dirty().replace("   <category>'M1.b'</category>\n", "", 1), "item 2 has no category"),
    "item_empty_category": (lambda: _dirty().replace("<category>'M1.b'</category>", "<category />", 1),
                            "item 2 has no category"),
    "item_undeclared_category": (lambda: _dirty().replace("'M1.e'</category>", "'M9.z'</category>"),
                                 "does not declare"),
    "item_category_not_a_path": (lambda: _dirty().replace("'M1.e'</category>", "'M1.e</category>"),
                                 "not a category path"),
    "not_an_item": (lambda: _dirty().replace("<item>", "<iten>", 1).replace("</item>", "</iten>", 1), "not <item>"),
    "other_root": (lambda: _clean().replace("report-database>", "report-databse>"), "not <report-database>"),
}


@pytest.mark.parametrize("case", GARBLED_DRC)
def test_drc_garbled_database_fails_in_one_line(tmp_path, case):
    make, words = GARBLED_DRC[case]
    f = tmp_path / f"{case}.lyrdb"
    f.write_text(make())
    with pytest.raises(KitError) as e:
        drc.parse_lyrdb(f)
    assert words in one_line(e) and str(f) in str(e.value)
    with pytest.raises(KitError):                       # the run's reader, the same
        drc.read_results(tmp_path)


def test_drc_missing_database_or_run_folder_fails(tmp_path):
    with pytest.raises(KitError, match="DRC result database missing") as e:
        drc.parse_lyrdb(tmp_path / "absent.lyrdb")
    one_line(e)
    with pytest.raises(KitError, match="no DRC result database") as e:
        drc.read_results(tmp_path)                       # a folder without *.lyrdb
    one_line(e)
    with pytest.raises(KitError, match="DRC run folder missing"):
        drc.read_results(tmp_path / "nowhere")
    with pytest.raises(KitError, match="no DRC result database"):
        drc.read_results([])


def test_drc_files_of_one_run_are_summed(tmp_path):
    """Two databases that both count M1.a: its count is the sum (not the last file's)."""
    for k in (1, 2):
        (tmp_path / f"r{k}.lyrdb").write_text(_dirty())
    one = _dirty()
    one = one.replace("'M1.b'</category>", "'M1.a'</category>")
    (tmp_path / "r3.lyrdb").write_text(one)
    assert drc.read_results(tmp_path) == {"M1.a": 4, "M1.b": 2, "M1.e": 3}


# ---------------------------------------------------------------- run_drc with a stand-in runner

FAKE_RUNNER = '''import pathlib, sys
a = dict(x[2:].split("=", 1) for x in sys.argv[1:] if "=" in x)
run = pathlib.Path(a["run_dir"])
src = pathlib.Path({src!r})
{body}
'''


def _run_fake(tmp_path, monkeypatch, body, src=""):
    fake = tmp_path / "run_drc.py"
    fake.write_text(FAKE_RUNNER.format(src=str(src), body=body))
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(drc, "drc_script", lambda: fake)
    monkeypatch.setattr(drc, "kit_python", lambda: sys.executable)
    return drc.run_drc(gds, "x", tmp_path / "drc")


@pytest.mark.process_state
def test_run_drc_clean_one_and_just_past(tmp_path, monkeypatch):
    """The gate's limit is zero violations: the kit's clean database passes, one item fails."""
    r = _run_fake(tmp_path, monkeypatch, '(run / "t_full.lyrdb").write_text(src.read_text())', CASES / "drc_clean_lyrdb.xml")
    assert r.passed and r.errors == 0
    one = tmp_path / "one.lyrdb"
    t = _dirty()
    start, end = t.index("  <item>"), t.index("  </item>") + len("  </item>\n")
    one.write_text(t[:t.index(" <items>\n") + len(" <items>\n")] + t[start:end] + " </items>\n</report-database>\n")
    assert drc.parse_lyrdb(one) == {"M1.a": 1}
    r = _run_fake(tmp_path, monkeypatch, '(run / "t_full.lyrdb").write_text(src.read_text())\nsys.exit(1)', one)
    assert not r.passed and r.errors == 1 and r.by_rule == {"M1.a": 1}


@pytest.mark.process_state
@pytest.mark.parametrize("body, words", [
    ("pass", "wrote no result database"),
    ('(run / "t_full.lyrdb").write_text(src.read_text().replace(" <items>\\n </items>\\n", ""))', "no <items> section"),
    ('(run / "t_full.lyrdb").write_text(src.read_text()[:400])', "not readable XML"),
    ('(run / "t_full.lyrdb").write_text(src.read_text())\n'
     'print("18-Dec-2026 | ERROR   | sg13g2_maximal generated an exception: Command returned non-zero exit status 1.")',
     "lost a part of the deck's results"),
    ('(run / "t_full.lyrdb").write_text(src.read_text())\nsys.exit(1)', "failed (exit 1) with no violations"),
])
def test_run_drc_without_a_whole_result_fails(tmp_path, monkeypatch, body, words):
    """The runner wrote no database, a database without its items or cut short, lost one deck's
    results (parallel mode logs it and goes on), or exits 1 on a clean database: one KitError."""
    with pytest.raises(KitError) as e:
        _run_fake(tmp_path, monkeypatch, body, CASES / "drc_clean_lyrdb.xml")
    assert words in one_line(e)


# ---------------------------------------------------------------- the LNA's layout summary

def _lvs_folder(d: Path, log="lvs_clean.log", itf=True) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    (d / "run_lvs.stdout").write_text((CASES / log).read_text())
    if itf:
        (d / "interface.json").write_text((CASES / "lvs_interface.json").read_text())
    return d


def _gds(tmp_path) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 3000))
    ly.write(str(tmp_path / "t.gds"))
    return tmp_path / "t.gds"


def test_layout_summary_sums_the_drc_files(tmp_path):
    """Two result databases both counting M1.a (and the others once each): the summary's count
    per rule and in all is the sum, as run_drc's."""
    from ixla.blocks.lna import signoff as so
    d = tmp_path / "drc"
    d.mkdir()
    (d / "a.lyrdb").write_text(_dirty())
    (d / "b.lyrdb").write_text(_dirty().replace("'M1.b'</category>", "'M1.a'</category>")
                               .replace("'M1.e'</category>", "'M1.a'</category>"))
    s = so.layout_summary(_gds(tmp_path), "t", d, _lvs_folder(tmp_path / "lvs"), n=1)
    assert s["drc"]["by_rule"] == {"M1.a": 4, "M1.b": 1, "M1.e": 1} and s["drc"]["errors"] == 6
    assert s["lvs"]["match"] and s["bbox_um"] == [2.0, 3.0]
    (d / "b.lyrdb").unlink()
    (d / "a.lyrdb").write_text(_clean())
    s = so.layout_summary(_gds(tmp_path), "t", d, _lvs_folder(tmp_path / "lvs"), n=1)
    assert s["drc"]["errors"] == 0 and s["drc"]["by_rule"] == {}


@pytest.mark.parametrize("case", ["empty_glob", "missing_folder", "garbled"])
def test_layout_summary_without_a_drc_result_fails(tmp_path, case):
    from ixla.blocks.lna import signoff as so
    d = tmp_path / "drc"
    if case != "missing_folder":
        d.mkdir()
    if case == "garbled":
        (d / "a.lyrdb").write_text(_clean())
        (d / "b.lyrdb").write_text(_dirty()[:300])
    with pytest.raises(KitError) as e:
        so.layout_summary(_gds(tmp_path), "t", d, _lvs_folder(tmp_path / "lvs"), n=1)
    one_line(e)


# ================================================================ LVS log and interface verdict

def test_lvs_kit_logs_read_right():
    """The kit's log of a match passes; of a mismatch (Errors 1, just past 0) fails."""
    ok = lvs.parse_log((CASES / "lvs_clean.log").read_text())
    assert ok == (True, "PASS", lvs.OUTCOME_PASS, 0, 0)
    bad = lvs.parse_log((CASES / "lvs_mismatch.log").read_text())
    assert bad == (False, "FAIL", lvs.OUTCOME_FAIL, 1, 0)


def _clean_log():
    return (CASES / "lvs_clean.log").read_text()


GARBLED_LVS = {
    "cut_before_outcome": (lambda: _clean_log()[:_clean_log().index("| Outcome")], "no Outcome line"),
    "cut_before_errors": (lambda: _clean_log()[:_clean_log().index("| Errors")], "no Errors line"),
    "outcome_garbled": (lambda: _clean_log().replace("(netlists match).", "(netlists matc)."), "Outcome line not understood"),
    "outcome_garbled_says_match": (lambda: _clean_log().replace("Comparison mode: PASS (netlists match).",
                                                                "Comparison mode: ?? (netlists match)"),
                                   "Outcome line not understood"),
    "outcome_other_mode": (lambda: _clean_log().replace("Comparison mode: PASS (netlists match).",
                                                        "Comparison mode: completed (no explicit PASS/FAIL signature found)."),
                           "Outcome line not understood"),
    "outcome_neither": (lambda: _clean_log().replace("Comparison mode: PASS (netlists match).",
                                                     "Comparison mode: PASS."), "Outcome line not understood"),
    "outcome_and_deck_neither": (lambda: _clean_log().replace("Comparison mode: PASS (netlists match).", "PASS")
                                 .replace("INFO : Congratulations! Netlists match.", "INFO :"),
                                 "Outcome line not understood"),
    "deck_says_both": (lambda: _clean_log() + "ERROR : Netlists don't match\n", "both"),
    "deck_says_mismatch": (lambda: _clean_log().replace("INFO : Congratulations! Netlists match.",
                                                        "ERROR : Netlists don't match"), "the opposite"),
    "status_garbled": (lambda: _clean_log().replace("| PASS  ", "| PA$S  "), "Status line not understood"),
    "status_disagrees": (lambda: _clean_log().replace("| PASS  ", "| FAIL  "), "disagree"),
    "errors_garbled": (lambda: _clean_log().replace("| Errors           | 0 ", "| Errors           | O "),
                       "Errors line not a count"),
    "empty_log": (lambda: "", "no Status line"),
}


@pytest.mark.parametrize("case", GARBLED_LVS)
def test_lvs_cut_or_garbled_log_fails_in_one_line(tmp_path, case):
    make, words = GARBLED_LVS[case]
    text = make()
    assert text != _clean_log()
    passed, _, outcome, _, _ = lvs.parse_log(text)
    assert not passed and words in one_line(outcome), outcome
    d = _lvs_folder(tmp_path / "run")
    (d / "run_lvs.stdout").write_text(text)
    passed, outcome, _, _ = lvs.read_run(d)
    assert not passed and words in one_line(outcome)


def test_lvs_errors_just_past_zero_fails():
    """Everything else a pass, Errors 1: a failure (the limit is zero errors)."""
    text = _clean_log().replace("| Errors           | 0 ", "| Errors           | 1 ")
    assert lvs.parse_log(text)[0] is False and lvs.parse_log(text)[3] == 1


def test_lvs_run_folder_reads_the_kit_logs(tmp_path):
    assert lvs.read_run(_lvs_folder(tmp_path / "a"))[0]
    passed, outcome, errors, ports = lvs.read_run(_lvs_folder(tmp_path / "b", "lvs_mismatch.log"))
    assert not passed and outcome == lvs.OUTCOME_FAIL and errors == 1 and ports["ok"]


def test_lvs_match_with_an_interface_mismatch_fails(tmp_path):
    """The deck says match; the interface verdict (C and B swapped) does not: a failure."""
    d = _lvs_folder(tmp_path / "run", itf=False)
    (d / "interface.json").write_text(json.dumps(lvs.interface(["C", "B", "E", "SUB"], ["B", "C", "E", "SUB"],
                                                               {"C", "B", "E", "SUB"})))
    passed, outcome, _, ports = lvs.read_run(d)
    assert not passed and outcome == lvs.OUTCOME_PASS and not ports["ok"]


def _itf():
    return json.loads((CASES / "lvs_interface.json").read_text())


GARBLED_ITF = {
    "not_json": (lambda: (CASES / "lvs_interface.json").read_text()[:40], "not readable JSON"),
    "empty": (lambda: "", "not readable JSON"),
    "no_ok": (lambda: json.dumps({k: v for k, v in _itf().items() if k != "ok"}), "lacks ok"),
    "not_a_dict": (lambda: "[]", "lacks declared"),
    "ok_with_problems": (lambda: json.dumps(dict(_itf(), problems=["order differs"])), "does not follow"),
    "ok_but_lists_differ": (lambda: json.dumps(dict(_itf(), subckt=["B", "C", "E", "SUB"])), "does not follow"),
    "ok_as_text": (lambda: json.dumps(dict(_itf(), ok="true")), "wrong type"),
}


@pytest.mark.parametrize("case", GARBLED_ITF)
def test_lvs_garbled_interface_verdict_fails_in_one_line(tmp_path, case):
    make, words = GARBLED_ITF[case]
    d = _lvs_folder(tmp_path / "run", itf=False)
    (d / "interface.json").write_text(make())
    passed, outcome, _, ports = lvs.read_run(d)
    assert not passed and ports == {} and words in one_line(outcome) and "interface.json" in outcome


def test_lvs_missing_log_or_verdict_fails(tmp_path):
    d = _lvs_folder(tmp_path / "run", itf=False)
    passed, outcome, _, _ = lvs.read_run(d)
    assert not passed and "no interface verdict" in one_line(outcome)
    (d / "run_lvs.stdout").unlink()
    (d / "interface.json").write_text((CASES / "lvs_interface.json").read_text())
    passed, outcome, errors, _ = lvs.read_run(d)
    assert not passed and "no LVS log" in one_line(outcome) and errors == -1
    passed, outcome, _, _ = lvs.read_run(tmp_path / "nowhere")
    assert not passed and "no LVS log" in outcome


# ================================================================ extracted netlist

RAW_KPEX = """* kpex-shaped RC netlist of a cell `t`: one HBT, interconnect R and C
.SUBCKT t C B E sub!
XQ1 C.n1.Metal1 B.n1.Metal1 E.n1.Metal1 sub! npn13G2 le=0.9u we=0.07u
+ Nx=1
R1 C C.n1.Metal1 1.5
R2 B B.n1.Metal1 2.25
R3 E E.$1.Metal1 0.5
R4 E.$1.Metal1 E.n1.Metal1 0.25
C1 C.n1.Metal1 sub! 1.2f
C2 B.n1.Metal1 E.$1.Metal1 0.3f
.ENDS t
"""


def _pex_file(tmp_path, text=None, name="t.pex.spice") -> Path:
    f = tmp_path / name
    f.write_text(pex.stitch(RAW_KPEX, "t", ["C", "B", "E"]) if text is None else text)
    return f


def test_pex_reads_a_stitched_netlist(tmp_path):
    nl = pex.read(_pex_file(tmp_path))
    assert nl.ports == ["C", "B", "E"] and nl.device_count("npn13G2") == 1
    assert len(nl.resistors) == 4 and len(nl.capacitors) == 2
    assert nl.cap_between("C", "0") == pytest.approx(1.2e-15)


def _good(tmp_path):
    return _pex_file(tmp_path, name="good.spice").read_text()


GARBLED_PEX = {
    "empty": (lambda t: "", "empty file"),
    "no_subckt": (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(".subckt")) + "\n",
                  "line before .subckt"),
    "no_ends": (lambda t: t.replace(".ends t\n", ""), "without .ends"),
    "cut_short": (lambda t: t[: t.index("R2")], "without .ends"),
    "cut_mid_line": (lambda t: t[: t.index("R2") + 5], "not an X, R or C element"),
    "garbled_value": (lambda t: t.replace(" 2.25", " 2.2?5"), "not a SPICE value"),
    "r_without_value": (lambda t: t.replace(" 2.25", ""), "not an X, R or C element"),
    "unknown_element": (lambda t: t.replace("R2 ", "Q2 ", 1), "not an X, R or C element"),
    "x_without_model": (lambda t: t.replace(".ends t", "Xlonely\n.ends t"), "nodes and a model"),
    "line_lost": (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("R3")) + "\n", "lines lost"),
    "second_subckt": (lambda t: t + ".subckt u A\nR1 A B 1\n.ends u\n", "a second .subckt"),
    "text_after_ends": (lambda t: t + "R9 a b 1\n", "after .ends"),
    "empty_subckt": (lambda t: "* nothing\n.subckt t C B E\n.ends t\n", "no element"),
}


@pytest.mark.parametrize("case", GARBLED_PEX)
def test_pex_cut_or_garbled_netlist_fails_in_one_line(tmp_path, case):
    make, words = GARBLED_PEX[case]
    good = _good(tmp_path)
    text = make(good)
    assert text != good
    f = _pex_file(tmp_path, text, name=f"{case}.spice")
    with pytest.raises(pex.PexError) as e:
        pex.read(f)
    assert words in one_line(e) and str(f) in str(e.value)


def test_pex_missing_netlist_fails(tmp_path):
    with pytest.raises(pex.PexError, match="post-layout netlist missing") as e:
        pex.read(tmp_path / "absent.spice")
    one_line(e)


@pytest.mark.parametrize("raw, words", [
    ("", "empty netlist"),
    (RAW_KPEX.replace(".ENDS t\n", ""), "without .ENDS"),
    (RAW_KPEX[: RAW_KPEX.index("R3")], "without .ENDS"),
    (RAW_KPEX.replace("2.25", "2.2x?"), "not a SPICE value"),
    (RAW_KPEX.replace("R2 B B.n1.Metal1 2.25", "R2 B B.n1.Metal1"), "line not understood"),
    (RAW_KPEX.replace("R2 ", "L2 "), "line not understood"),
    (".SUBCKT t C B E sub!\n.ENDS t\n", "no element"),
    (RAW_KPEX.replace(".SUBCKT t", ".SUBCKT u"), "no .SUBCKT t"),
])
def test_pex_stitch_refuses_a_cut_or_garbled_kpex_netlist(raw, words):
    with pytest.raises(pex.PexError) as e:
        pex.stitch(raw, "t", ["C", "B", "E"])
    assert words in one_line(e)


@pytest.mark.parametrize("case, words", [
    ("empty", "empty file"), ("no_ends", "has no .ends"), ("cut_short", "has no .ends"),
    ("garbled_value", "is not <name> <node> <node> <value>"), ("r_without_value", "is not <name>"),
    ("garbled_line", "line not understood"),
])
def test_reduce_cut_or_garbled_netlist_fails_in_one_line(tmp_path, case, words):
    good = _good(tmp_path)
    text = {"garbled_line": lambda t: t.replace("R2 ", "?2 ", 1)}.get(case, GARBLED_PEX.get(case, (None,))[0])(good)
    f = _pex_file(tmp_path, text, name=f"{case}.spice")
    with pytest.raises(ValueError) as e:
        rd.reduce(f, tmp_path / "out.spice")
    assert words in one_line(e) and "netlist_in" in str(e.value)
    assert not (tmp_path / "out.spice").exists()


def test_reduce_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="netlist_in: .* missing") as e:
        rd.reduce(tmp_path / "absent.spice", tmp_path / "out.spice")
    one_line(e)


def test_reduced_netlist_reads_back(tmp_path):
    """The reduction of a stitched netlist restates its counts; pex.read holds them."""
    out = tmp_path / "red.spice"
    rd.reduce(_pex_file(tmp_path), out, tol=1e-2)
    nl = pex.read(out)
    assert nl.device_count("npn13G2") == 1 and len(nl.resistors) < 4


# ================================================================ resistor rating

RES_NET = "XR1 a b 0 rppd w=1u l=5u m=1\nXR2 a b 0 rppd w=1u l=5u m=1 sw_et=1\n"


def _show():
    return (CASES / "res_show.txt").read_text()


def test_res_rating_reads_the_ngspice_listing():
    f = res_rating.figures(_show(), RES_NET)
    r1, r2 = f["resistors"]["XR1"], f["resistors"]["XR2"]
    assert r1["i_ma"] == pytest.approx(0.885828) and r1["dt_k"] == 0.0 and r1["sw_et"] == 0
    assert r2["dt_k"] == pytest.approx(19.5652) and r2["power_mw"] == pytest.approx(1.06051)
    assert f["res_dt_max_device"] == "XR2" and f["res_j_max_device"] == "XR1"


GARBLED_SHOW = {
    "garbled_dt": (lambda t: t.replace("19.5652", "19.56S2"), "dt_et '19.56S2' is not a finite number"),
    "garbled_ibody": (lambda t: t.replace("-0.000885828", "-0.00O885828"), "ibody"),
    "question_mark": (lambda t: t.replace("19.5652", "      ?"), "dt_et '?'"),
    "nan": (lambda t: t.replace("19.5652", "    nan"), "not a finite number"),
    "no_dt_et": (lambda t: "\n".join(l for l in t.splitlines() if "dt_et" not in l), "no dt_et"),
    "no_power": (lambda t: "\n".join(l for l in t.splitlines() if "power" not in l), "no power"),
    "no_ibody": (lambda t: "\n".join(l for l in t.splitlines() if "ibody" not in l), "no operating point"),
    "resistor_missing": (lambda t: t.replace("n.xdut.xr1.nr1", "n.xdut.xq1.nr1"), "no operating point of resistor xr1"),
    "empty": (lambda t: "", "the listing holds no device"),
}


@pytest.mark.parametrize("case", GARBLED_SHOW)
def test_res_rating_garbled_or_missing_figure_fails_in_one_line(case):
    make, words = GARBLED_SHOW[case]
    text = make(_show())
    assert text != _show()
    with pytest.raises(ValueError) as e:
        res_rating.figures(text, RES_NET)
    assert words in one_line(e)


def test_res_rating_every_netlist_resistor_needs_its_figures():
    """A third resistor the listing does not hold; one without w=: a failure."""
    with pytest.raises(ValueError, match="no operating point of resistor xr3"):
        res_rating.figures(_show(), RES_NET + "XR3 a b 0 rppd w=2u l=5u\n")
    with pytest.raises(ValueError, match="XR1 has no w="):
        res_rating.figures(_show(), RES_NET.replace("w=1u ", "", 1))


def _listing(rows: dict) -> str:
    """An ngspice `show` listing of resistors {instance: (ibody A, dt_et K, power W)}."""
    names = list(rows)
    col = lambda vals: "".join(f" {v:>21}" for v in vals)         # noqa: E731
    return ("r3_cmc: A simulator independent device loaded with OSDI\n"
            f"     device{col(f'n.xdut.{n}.nr1' for n in names)}\n"
            f"      model{col(f'xdut.{n}:res_rppd' for n in names)}\n"
            f"      ibody{col(repr(-rows[n][0]) for n in names)}\n"
            f"      dt_et{col(repr(rows[n][1]) for n in names)}\n"
            f"      power{col(repr(rows[n][2]) for n in names)}\n")


# rppd 1.2 mA/µm at w = 10 µm: 12 mA; rhigh 0.6 mA/µm at w = 2 µm: 1.2 mA; rsil 0.88 mA/µm at w = 1 µm
LIMIT_NET = ("XRA a b 0 rppd w=10u l=5u sw_et=1\nXRB a b 0 rppd w=10u l=5u sw_et=1\n"
             "XRH a b 0 rhigh w=2u l=5u sw_et=1\nXRS a b 0 rsil w=1u l=5u sw_et=1\n")
RSIL_MA = 0.3 / 0.34


# the current at each resistor's rating (A)
I_RATED = {"xra": 12e-3, "xrb": 12e-3, "xrh": 1.2e-3, "xrs": RSIL_MA * 1e-3}


@pytest.mark.parametrize("over_name", [None, "XRA", "XRH", "XRS"])
def test_res_rating_just_inside_and_just_past_each_rating(over_name):
    """Every resistor 0.1 % under its rating passes (XRB at half); one of four 0.1 % over
    (rppd, rhigh, rsil in turn) is the one line of over() and of report()'s failures, the
    rest pass."""
    share = {"xra": 0.999, "xrb": 0.5, "xrh": 0.999, "xrs": 0.999}
    if over_name:
        share[over_name.lower()] = 1.001
    rows = {n: (I_RATED[n] * share[n], 3.0, 1e-4) for n in I_RATED}
    f = res_rating.figures(_listing(rows), LIMIT_NET)
    bad = res_rating.over(f["resistors"])
    if over_name is None:
        assert bad == [] and f["res_j_ratio_max"] == pytest.approx(0.999, rel=1e-9)
    else:
        assert len(bad) == 1 and bad[0].startswith(over_name + " "), bad
        assert f["res_j_max_device"] == over_name and f["res_j_ratio_max"] == pytest.approx(1.001, rel=1e-9)
    lines, fails = res_rating.report({"typ": f})
    assert len(lines) == 4 and len(fails) == (0 if over_name is None else 1)


@pytest.mark.parametrize("order", [("xra", "xrb"), ("xrb", "xra")])
def test_res_rating_worst_is_the_greatest_in_either_order(order):
    """Two unequal resistors, listed in both orders: the worst current density and the worst rise
    are the greater ones (a least-for-greatest swap reports XRB's / XRA's)."""
    vals = {"xra": (11e-3, 2.0, 1e-3), "xrb": (3e-3, 20.0, 1e-4)}
    f = res_rating.figures(_listing({n: vals[n] for n in order}),
                           "".join(l + "\n" for l in LIMIT_NET.splitlines()[:2]))
    assert f["res_j_max_device"] == "XRA" and f["res_j_ratio_max"] == pytest.approx(11 / 12)
    assert f["res_dt_max_device"] == "XRB" and f["res_dt_max_k"] == 20.0


@pytest.mark.parametrize("j_ratio, dt, bad_rows", [
    (0.999, 24.99, set()), (1.001, 24.99, {"res_current_density"}), (0.999, 25.01, {"res_temp_rise"}),
])
def test_res_spec_rows_just_inside_and_just_past(j_ratio, dt, bad_rows):
    """The spec rows res_current_density (100 % of the rating) and res_temp_rise (25 K) on the
    figures of a listing: just inside passes, just past fails that row only."""
    from ixla.blocks.lna import benches as lb
    sp = lb.spec()
    rows = [r for r in sp["rows"] if r["id"] in ("res_current_density", "res_temp_rise")]
    assert {r["id"]: r["limit"] for r in rows} == {"res_current_density": 100.0, "res_temp_rise": 25.0}
    f = res_rating.figures(_listing({"xra": (12e-3 * j_ratio, 3.0, 1e-3), "xrb": (1e-3, dt, 1e-4)}),
                           "".join(l + "\n" for l in LIMIT_NET.splitlines()[:2]))
    got = lb.check({"typ": f}, dict(sp, rows=[dict(r, corners=["typ"]) for r in rows]))   # the figures at typ
    assert {line.split()[0] for line in got} == bad_rows, got
