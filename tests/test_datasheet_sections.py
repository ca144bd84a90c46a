"""The committed LNA datasheet against this run's results, section by section (issue 19): CI
regenerates docs/datasheet.md from its own short-form results of lna_n64 (schematic and extracted
at every corner of spec/lna.yaml, layout) and every section it has results for must equal the
committed one.  Sections made from results only the main job writes (the PVT long form, the IREF
sweep, the area table, the real-parts match) say "Not measured yet" here and are held by `make
check` (fresh build/docs/ against docs/); so are the generated chips' datasheets (on a clean
checkout CI signs off no chip: tests/test_lna_generator.py, DEFERRED).  The converter's
datasheet (docs/adc_datasheet.md) is held at the corners CI runs adc_b6 at (tests/ci_scope.py:
typ and ff_hot), figure by figure as printed (its specification table's schematic cells, its
converter table's rows): the rest of it needs the other corners, the extracted view and the
layout, `make check`'s."""
import json
import re

from ixla.check import datasheet as ds

SKIP = ("Plots",)        # images: the layout picture needs build/cells; the curves are in the table


def sections(text: str) -> dict[str, str]:
    """{'## ' heading: its text up to the next one, without its image links} (what comes before
    the first heading is left out; a histogram drawn from the main job's Monte Carlo files is an
    image, not a figure)."""
    parts = re.split(r"^## (.+)$", text, flags=re.M)
    def clean(t):
        return re.sub(r"\n{3,}", "\n\n", re.sub(r"^!\[.*\n?", "", t, flags=re.M)).strip()
    return {parts[i].strip(): clean(parts[i + 1]) for i in range(1, len(parts) - 1, 2)}


def test_lna_datasheet_sections_from_this_run(tmp_path, lna_sch, lna_pex, lna_layout):
    from ixla.blocks.lna import signoff as so
    lay = so.layout_summary(lna_layout["gds"], lna_layout["top"], lna_layout["drc"].run_dir,
                            lna_layout["lvs"].run_dir)
    res = tmp_path / "results"
    res.mkdir()
    for view, corners in (("sch", lna_sch), ("pex", lna_pex["corners"])):
        (res / f"lna_{view}.json").write_text(json.dumps({"form": "short", "cell": lay["cell"], "corners": corners}))
    (res / "lna_layout.json").write_text(json.dumps(lay))
    text, _ = ds.document("lna", res, img=tmp_path / "img")
    fresh, committed = sections(text), sections(ds.path_of("lna").read_text())
    held = [h for h, t in fresh.items() if h not in SKIP and "Not measured yet" not in t]
    assert "Specification" in held and len(held) >= 3, list(fresh)
    differ = [h for h in held if fresh[h] != committed.get(h)]
    assert not differ, (f"docs/datasheet.md sections {differ} are not what this run's results give "
                        f"(make datasheet publish after the main job, then commit): first: "
                        f"{fresh[differ[0]][:600]!r} against {str(committed.get(differ[0]))[:600]!r}")


def test_adc_datasheet_at_the_ci_corners(adc_sch):
    """docs/adc_datasheet.md against this run's adc_b6 at typ and ff_hot
    (ixla.blocks.adc.datasheet.stale_at, its unit tests in tests/test_gates_adc.py): the
    specification table's typ (sch) cells, its worst (sch) cells where that corner is one of
    CI's, no figure here worse than the printed worst, the failing checks it names at these
    corners, and the converter table's rows of these corners, cell by cell (the metastability
    column among them).  A datasheet left stale after a change of the converter, its comparator
    record or the reducers fails here, not only in the main job's make check."""
    import ci_scope
    from ixla.blocks.adc import datasheet as ads
    why = ads.stale_at(ds.path_of("adc").read_text(), adc_sch, ci_scope.ADC_CORNERS)
    assert not why, (f"docs/adc_datasheet.md is not what this run's results give at {ci_scope.ADC_CORNERS} "
                     f"(make datasheet publish after the main job, then commit): " + "; ".join(why[:6]))
