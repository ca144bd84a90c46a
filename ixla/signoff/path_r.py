"""Series resistance of the LNA's signal paths in a post-layout netlist (ixla.signoff.pex form).

`group_resistance(nl, src, dst)`: the power-equivalent resistance between two groups of device
terminals: 1 A enters spread equally over the `src` nodes and leaves spread equally over the
`dst` nodes; R = P / I² = mean V(src) − mean V(dst), by a nodal solve over the extracted R.
`signal_paths(netlist)`: that resistance for the paths whose R the post-layout NF and S11 feel
(docs/lna_signoff.md), found by the devices' nodes (kit models, net = node name before '.').
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as sla

from ixla.signoff import pex


def _net(node: str) -> str:
    return node.split(".")[0]


def conductance(nl: "pex.Netlist", extra=()) -> tuple:
    """(G, {node: index}): the nodal conductance matrix (CSR) of the netlist's resistors; nodes
    in `extra` get an index even when no resistor touches them."""
    idx: dict[str, int] = {}

    def ix(n):
        return idx.setdefault(n, len(idx))
    rows, cols, vals = [], [], []
    for a, b, r in nl.resistors:
        g = 1.0 / max(float(r), 1e-9)
        i, j = ix(a), ix(b)
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    for n in extra:
        ix(n)
    n = len(idx)
    return sp.csr_matrix((vals, (rows, cols)), shape=(n, n)), idx


def group_resistance(nl: "pex.Netlist", src: list[str], dst: list[str]) -> float:
    """Power-equivalent R (Ω) from the src terminal nodes to the dst terminal nodes."""
    if not src or not dst:
        raise ValueError("group_resistance: empty terminal group")
    G, idx = conductance(nl, src + dst)
    ncomp, lab = sp.csgraph.connected_components(G, directed=False)
    comp = lab[idx[src[0]]]
    if any(lab[idx[x]] != comp for x in src + dst):
        raise ValueError(f"terminals {src[:2]}… and {dst[:2]}… are not joined by resistors")
    ids = np.flatnonzero(lab == comp)
    pos = {k: i for i, k in enumerate(ids)}
    ref = pos[idx[dst[0]]]                    # reference node: potential 0
    keep = [i for i in range(len(ids)) if i != ref]
    rhs = np.zeros(len(ids))
    for x in src:
        rhs[pos[idx[x]]] += 1.0 / len(src)
    for x in dst:
        rhs[pos[idx[x]]] -= 1.0 / len(dst)
    Gc = G[ids][:, ids].tocsc()[keep][:, keep]
    v = np.zeros(len(ids))
    v[keep] = sla.splu(Gc.tocsc()).solve(rhs[keep])
    return float(np.mean([v[pos[idx[x]]] for x in src]) - np.mean([v[pos[idx[x]]] for x in dst]))


def signal_paths(netlist: str | Path, pins=("IN", None)) -> dict[str, float]:
    """{path: Ω} of the LNA's extracted netlist: IN pin → Q1 bases, Q1 emitters → their ground
    pin (pins[1]; by default GNDRF where the cell splits its grounds, else GND),
    x1 (Q1 collectors → Q2 emitters), vcas (Q2 bases → the cascode-base decoupling cap),
    col (Q2 collectors → the output coupling cap).  Q1: the npn13G2 with base on IN; Q2: those
    with collector on col; caps: cap_cmim with a plate on vcas / col."""
    nl = pex.read(netlist)
    npn = [nodes for _, nodes, mdl, _ in nl.devices if mdl == "npn13G2"]
    caps = [nodes for _, nodes, mdl, _ in nl.devices if mdl == "cap_cmim"]
    q1 = [d for d in npn if _net(d[1]) == pins[0]]
    gnd = pins[1] or ("GNDRF" if any(_net(d[2]) == "GNDRF" for d in q1) else "GND")
    q2 = [d for d in npn if _net(d[0]) == "col"]
    if not q1 or not q2:
        raise ValueError(f"{netlist}: input (base on {pins[0]}) or cascode (collector on col) array not found")

    def plate(net):
        hit = [n for c in caps for n in c[:2] if _net(n) == net]
        if not hit:
            raise ValueError(f"{netlist}: no cap_cmim on {net}")
        return hit[:1]
    return {"IN pin -> Q1 bases": group_resistance(nl, [pins[0]], [d[1] for d in q1]),
            f"Q1 emitters -> {gnd} pin": group_resistance(nl, [d[2] for d in q1], [gnd]),
            "x1: Q1 collectors -> Q2 emitters": group_resistance(nl, [d[0] for d in q1], [d[2] for d in q2]),
            "vcas: Q2 bases -> decoupling cap": group_resistance(nl, [d[1] for d in q2], plate("vcas")),
            "col: Q2 collectors -> output cap": group_resistance(nl, [d[0] for d in q2], plate("col"))}
