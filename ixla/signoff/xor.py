"""Layout XOR of two GDS files: every (layer, datatype) of the flattened top cell compared as
polygons, and the labels compared as (text, layer, position).  A regression check for changes
that must not move geometry (a refactor, a tidy).

    python -m ixla.signoff.xor A.gds B.gds TOPCELL     exit 0 identical, 1 different
"""
from __future__ import annotations

import sys

import klayout.db as db


def _texts(ly, top, li):
    out = set()
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.add((t.string, t.x, t.y))
        it.next()
    return out


def xor(a: str, b: str, top: str) -> dict:
    """{(layer, datatype): number of XOR polygons or differing labels} for every layer that differs."""
    la, lb = db.Layout(), db.Layout()
    la.read(str(a))
    lb.read(str(b))
    if not la.has_cell(top) or not lb.has_cell(top):
        raise ValueError(f"top cell {top} missing in {a if not la.has_cell(top) else b}")
    ta, tb = la.cell(top), lb.cell(top)
    keys = ({(i.layer, i.datatype) for i in la.layer_infos()} | {(i.layer, i.datatype) for i in lb.layer_infos()})
    diff = {}
    for l, d in sorted(keys):
        ia, ib = la.find_layer(l, d), lb.find_layer(l, d)
        ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        n = (ra ^ rb).count()
        ta_t = _texts(la, ta, ia) if ia is not None else set()
        tb_t = _texts(lb, tb, ib) if ib is not None else set()
        n += len(ta_t ^ tb_t)
        if n:
            diff[(l, d)] = n
    return {"layers": len(keys), "diff": diff}


def main(argv=None) -> int:
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 3:
        print("usage: python -m ixla.signoff.xor A.gds B.gds TOPCELL", file=sys.stderr)
        return 2
    r = xor(*a)
    if r["diff"]:
        print(f"{a[2]}: XOR differs on {len(r['diff'])} of {r['layers']} layers: {r['diff']}")
        return 1
    print(f"{a[2]}: XOR empty on all {r['layers']} layers (polygons and labels)")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    sys.exit(run_main("python -m ixla.signoff.xor", main))
