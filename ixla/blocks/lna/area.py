"""Layout area of lna_n<N> for each N: the generator's bounding box with the chosen design's
values and N replaced (as `python -m ixla.blocks.lna.layout N DIR` builds it).  Writes
build/results/lna_area.json: {"N": {"w_um", "h_um", "area_mm2"}}.

    python -m ixla.blocks.lna.area 8 16 32 64 128
"""
from __future__ import annotations

import json
import sys

from ixla import BUILD
from ixla.blocks.lna import layout as lna
from ixla.layout import tech
from ixla.blocks.array.layout import check_n


def areas(ns) -> dict:
    out = {}
    for n in ns:
        n = check_n(n)
        nn, ic, kw = lna.design_kw(n)
        cell = lna.lna_layout(nn, ic, **kw)
        b, a = cell.bbox(), lna.area_um2(cell) * 1e-6
        w, h = b.width() * tech.DBU, b.height() * tech.DBU
        out[str(n)] = {"w_um": round(w, 3), "h_um": round(h, 3), "area_mm2": round(a, 6)}
        print(f"lna_n{n}: {w:.2f} x {h:.2f} um = {a:.4f} mm2", flush=True)
    return out


def main(argv=None) -> int:
    a = sys.argv[1:] if argv is None else argv
    if not a:
        print("usage: python -m ixla.blocks.lna.area N [N ...]", file=sys.stderr)
        return 2
    try:
        out = areas(a)
    except ValueError as e:
        print(f"ixla.blocks.lna.area: {e}", file=sys.stderr)
        return 2
    res = BUILD / "results"
    res.mkdir(parents=True, exist_ok=True)
    (res / "lna_area.json").write_text(json.dumps(out, indent=1))
    print(f"-> {res / 'lna_area.json'}")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.blocks.lna.area", main))
