"""The table of cross-checks (spec/crosschecks.yaml, issue 21) holds every figure a datasheet
reports: every row of every block's specification table is named by a check of that block;
every section of every committed datasheet says which checks hold its figures (or why it has
none: inputs, settings, pin lists); every check names a test that exists; docs/crosschecks.md
is the table as rendered."""
import re

import pytest
import yaml

from ixla import ROOT, SPEC
from ixla.check import crosscheck as xc

TABLE = xc.load_table()
BLOCKS = ("lna", "lna_wb", "lna_gnss", "lna_2g4", "adc")
DATASHEETS = {"lna": "docs/datasheet.md", "adc": "docs/adc_datasheet.md", "lna_wb": "docs/lna_wb_datasheet.md",
              "lna_gnss": "docs/lna_gnss_datasheet.md", "lna_2g4": "docs/lna_2g4_datasheet.md"}


@pytest.mark.parametrize("block", BLOCKS)
def test_every_spec_row_has_a_cross_check(block):
    """Each row of the block's table, in each view the datasheet reports it (the row's `views`,
    else the table's views but layout), is named by a check of that block and view, or the view
    stands in `unbuilt` with its entry in spec/unmet.yaml."""
    sp = yaml.safe_load((SPEC / f"{block}.yaml").read_text())
    left = TABLE.get("unbuilt", {}).get(block, {}).get("views", [])
    missing = []
    for r in sp["rows"]:
        for view in r.get("views") or [v for v in sp["views"] if v != "layout"]:
            if view in left:
                continue
            if not any(block in c["blocks"] and r["measure"] in c["figures"] and view in c["views"]
                       for c in TABLE["checks"].values()):
                missing.append(f"{r['id']} ({view})")
    assert not missing, f"{block}: rows without a cross-check in spec/crosschecks.yaml: {missing}"


def test_unbuilt_views_stand_in_the_unmet_list():
    from ixla.check import unmet
    items = {e["item"] for e in unmet.load_unbuilt()}
    for block, u in TABLE.get("unbuilt", {}).items():
        assert u["item"] in items, f"{block}: unbuilt cross-checks not in spec/unmet.yaml: {u['item']!r}"
    for doc, secs in TABLE["sections"].items():
        for h, v in secs.items():
            if isinstance(v, dict) and "unbuilt" in v:
                assert v["unbuilt"] in items, f"{doc} / {h}: {v['unbuilt']!r} not in spec/unmet.yaml"


@pytest.mark.parametrize("block", BLOCKS)
def test_every_datasheet_section_is_accounted_for(block):
    doc = DATASHEETS[block]
    heads = [h.strip() for h in re.findall(r"^## (.+)$", (ROOT / doc).read_text(), re.M)]
    secs = TABLE["sections"].get(doc, {})
    missing = [h for h in heads if h not in secs]
    assert not missing, f"{doc}: sections not in spec/crosschecks.yaml `sections`: {missing}"
    for h, v in secs.items():
        if v == "rows" or (isinstance(v, dict) and any(isinstance(v.get(k), str) and v[k] for k in ("none", "unbuilt"))):
            continue
        ids = v if isinstance(v, list) else [v]
        bad = [i for i in ids if i not in TABLE["checks"]]
        assert ids and not bad, f"{doc} / {h}: names no check or unknown checks {bad}"


@pytest.mark.parametrize("cid", sorted(TABLE["checks"]))
def test_each_check_names_a_test_that_exists(cid):
    c = TABLE["checks"][cid]
    for t in [c["test"], *c.get("planted", [])]:
        path, _, name = t.partition("::")
        f = ROOT / path
        assert f.is_file(), f"{cid}: {path} does not exist"
        assert re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M), f"{cid}: no test {name} in {path}"


def test_crosschecks_doc_is_the_table_rendered():
    assert (ROOT / "docs" / "crosschecks.md").read_text() == xc.render(TABLE), \
        "docs/crosschecks.md is stale: make crosschecks-doc"


def test_pair_tolerance_kinds():
    ok = xc.Pair("x", "typ", 1.0, 1.04, 0.05, "abs")
    assert ok.ok and not xc.Pair("x", "typ", 1.0, 1.06, 0.05, "abs").ok
    assert xc.Pair("x", "typ", 1.05, 1.0, 0.051, "rel").ok and not xc.Pair("x", "typ", 2.0, 1.0, 0.5, "rel").ok
    assert xc.Pair("x", "typ", 1e-8, 1.4e-8, 1.5, "ratio").ok and not xc.Pair("x", "typ", 2e-8, 1e-8, 1.5, "ratio").ok
    assert not xc.Pair("x", "typ", -1e-8, 1e-8, 1.5, "ratio").ok            # a sign flip of a rate
    assert not xc.Pair("x", "typ", float("nan"), 1.0, 1.0, "abs").ok
    with pytest.raises(AssertionError, match="compared no figures"):
        xc.assert_agree([])
    with pytest.raises(ValueError):
        xc.Pair("x", "typ", 1.0, 1.0, 0.0)
