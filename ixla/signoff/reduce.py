"""Model-order reduction of an extracted RC parasitic netlist (docs/reduction.md).

`reduce(netlist_in, netlist_out, keep=..., tol=...)` reads a post-layout subckt (as written by
ixla.signoff.pex: kit devices as X lines, interconnect as R and C), eliminates internal nodes of
the RC network and writes a subckt with the same .SUBCKT line, the device lines unchanged and
fewer R and C.

Method: TICER-style node elimination (Sheehan, "TICER: Realizable reduction of extracted RC
circuits", ICCAD 1999).  An internal node n with conductances g_k and capacitances c_j to its
neighbours has the time constant tau_n = sum(c)/sum(g).  Eliminating it (Gaussian elimination
of its row of Y(s) = G + sC) gives between neighbours k, l the admittance
y_k y_l / (G_n + s C_n); to first order in s tau_n:
  - conductance g_k g_l / G_n between every pair of resistive neighbours (exact at DC: the
    resistive part is a Y-Delta / star-mesh transform, so every DC operating point is exact),
  - capacitance c_j g_k / G_n between each capacitive neighbour j and resistive neighbour k
    (sum over k = c_j: the node's capacitance is redistributed, total charge kept).
The neglected terms are of relative size omega * tau_n (and (omega tau_n)^2), so a node is
eliminated only if omega_max * tau_n <= tol.  Series resistors (a node with two resistors and
no capacitor) merge exactly; parallel elements merge exactly.  Elimination never touches a
kept node: every port, every device terminal, every net's bare-name node (the names benches
probe, e.g. xdut.col) and any node in `keep`.  A node is eliminated only when it does not grow
the element count by more than `max_fill` (fill-in control; minimum-fill order).

No capacitor is dropped: every capacitor's charge goes to the eliminated node's neighbours
(total capacitance between nets is conserved), so no threshold has to be argued.  Error
bounds, measurements and what was tried and rejected: docs/reduction.md.
"""
from __future__ import annotations

import heapq
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
       "t": 1e12, "a": 1e-18, "mil": 25.4e-6}
_VAL = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[fpnumkgta])?[a-z]*")


def spice_value(s: str) -> float | None:
    """A SPICE number ('1.5k', '0.26f', '3e-15') as float, or None if it is not a plain number."""
    m = _VAL.fullmatch(s.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


@dataclass
class RCNet:
    """One subckt split into its RC network and everything else (kept verbatim)."""
    before: list[str]                  # lines before the .SUBCKT line (comments, other subckts)
    header: str                        # the .SUBCKT line, continuation lines joined
    ports: list[str]
    other: list[str]                   # device and other element lines, verbatim (joined)
    pinned: set[str]                   # nodes used by `other` lines (never eliminated)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)
    after: list[str] = field(default_factory=list)   # .ends and whatever follows


def parse(path: str | Path, cell: str | None = None) -> RCNet:
    """Read a SPICE file; split subckt `cell` (default: the only/first one) into R, C and the rest.
    An R or C line with anything beyond two nodes and a plain value is kept verbatim.  A missing
    file, no .SUBCKT or no .ends (a netlist cut short), an R or C line without two nodes and a
    value or whose value does not parse, and a line that is no element is a ValueError (one line)."""
    if not Path(path).is_file():
        raise ValueError(f"netlist_in: {path} missing")
    raw = Path(path).read_text(errors="replace").splitlines()
    lines: list[str] = []
    for line in raw:                                   # join '+' continuation lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = None
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and (cell is None or w[1] == cell):
            start = i
            break
    if start is None:
        raise ValueError(f"netlist_in: {path} has no .SUBCKT{' ' + cell if cell else ''}"
                         + (" (empty file)" if not any(l.strip() for l in lines) else ""))
    hw = lines[start].split()
    net = RCNet(before=lines[:start], header=lines[start], ports=[p for p in hw[2:] if "=" not in p],
                other=[], pinned=set())
    for j in range(start + 1, len(lines)):
        line = lines[j]
        w = line.split()
        if not w or w[0].startswith("*"):
            if line.strip():
                net.other.append(line)
            continue
        if w[0].lower() == ".ends":
            net.after = lines[j:]
            break
        kind = w[0][0].upper()
        if not (kind.isalpha() or kind == "."):
            raise ValueError(f"netlist_in: {path}: line not understood: {line.strip()[:80]}")
        if kind in "RC" and (len(w) < 4 or len(w) == 4 and spice_value(w[3]) is None):
            raise ValueError(f"netlist_in: {path}: {w[0]} is not <name> <node> <node> <value>: {line.strip()[:80]}")
        if kind in "RC" and len(w) == 4:
            v = spice_value(w[3])
            if v is not None:
                a, b = w[1], w[2]
                if kind == "R":
                    if v <= 0:
                        raise ValueError(f"netlist_in: {w[0]} has a non-positive resistance {w[3]}")
                    net.resistors.append((a, b, v))
                elif a != b and v != 0:
                    net.capacitors.append((a, b, v))
                continue
        net.other.append(line)
        if w[0].startswith("."):
            continue
        # conservative: every token without '=' after the name may be a node
        net.pinned.update(t for t in w[1:] if "=" not in t)
    else:
        raise ValueError(f"netlist_in: {path}: .SUBCKT {hw[1]} has no .ends")
    return net


@dataclass
class Report:
    nodes_before: int
    nodes_after: int
    r_before: int
    r_after: int
    c_before: int
    c_after: int
    eliminated: int
    max_omega_tau: float          # largest omega_max * tau of an eliminated node
    seconds: float = 0.0

    def line(self) -> str:
        return (f"nodes {self.nodes_before} -> {self.nodes_after}, R {self.r_before} -> {self.r_after}, "
                f"C {self.c_before} -> {self.c_after} (eliminated {self.eliminated}, "
                f"max omega*tau {self.max_omega_tau:.2e}, {self.seconds:.1f} s)")


def default_keep(net: RCNet) -> set[str]:
    """Nodes never eliminated: ports, device terminals, '0', and every node whose name has no '.'
    (kpex names internal nodes <net>.<n>.<layer>; the bare <net> is the net's named node)."""
    nodes = {n for a, b, _ in net.resistors + net.capacitors for n in (a, b)}
    return set(net.ports) | net.pinned | {"0"} | {n for n in nodes if "." not in n}


class _Graph:
    def __init__(self, net: RCNet):
        names = sorted({n for a, b, _ in net.resistors + net.capacitors for n in (a, b)})
        self.names = names
        self.idx = {n: i for i, n in enumerate(names)}
        self.g = [dict() for _ in names]
        self.c = [dict() for _ in names]
        for a, b, r in net.resistors:
            if a != b:
                self._add(self.g, self.idx[a], self.idx[b], 1.0 / r)
        for a, b, c in net.capacitors:
            self._add(self.c, self.idx[a], self.idx[b], c)

    @staticmethod
    def _add(d, i, j, v):
        d[i][j] = d[i].get(j, 0.0) + v
        d[j][i] = d[j].get(i, 0.0) + v

    def tau(self, n: int) -> float:
        gs = sum(self.g[n].values())
        return math.inf if gs <= 0 else sum(self.c[n].values()) / gs

    def fill(self, n: int) -> int:
        """Elements added minus elements removed if n is eliminated."""
        A = list(self.g[n])
        J = [j for j in self.c[n]]
        new = 0
        for x in range(len(A)):
            ga = self.g[A[x]]
            for y in range(x + 1, len(A)):
                if A[y] not in ga:
                    new += 1
            ca = self.c[A[x]]
            new += sum(1 for j in J if j != A[x] and j not in ca)
        return new - len(A) - len(J)

    def eliminate(self, n: int) -> None:
        A = list(self.g[n].items())
        J = list(self.c[n].items())
        G = sum(v for _, v in A)
        for k, _ in A:
            del self.g[k][n]
        for j, _ in J:
            del self.c[j][n]
        self.g[n], self.c[n] = {}, {}
        for x in range(len(A)):
            a, ga = A[x]
            for y in range(x + 1, len(A)):
                b, gb = A[y]
                self._add(self.g, a, b, ga * gb / G)
            for j, cj in J:
                if j != a:
                    self._add(self.c, a, j, cj * ga / G)


def _eliminate(gr: _Graph, kept_i: set, alive: list, w: float, tol: float, max_fill: int):
    """Eliminate internal nodes in minimum-fill order while fill <= max_fill and w*tau <= tol."""
    heap = [(gr.fill(i), i) for i in range(len(alive)) if alive[i] and i not in kept_i]
    heapq.heapify(heap)
    eliminated, worst, done = 0, 0.0, set()
    while heap:
        f, n = heapq.heappop(heap)
        if not alive[n] or n in done:
            continue
        fnow = gr.fill(n)
        if fnow != f:                      # stale entry: requeue with the current fill
            heapq.heappush(heap, (fnow, n))
            continue
        if f > max_fill:
            break
        wt = w * gr.tau(n)
        if not gr.g[n] or wt > tol:        # no resistive neighbour, or too slow: keep
            done.add(n)
            continue
        nbrs = set(gr.g[n]) | set(gr.c[n])
        gr.eliminate(n)
        alive[n] = False
        eliminated += 1
        worst = max(worst, wt)
        for m in nbrs:
            if alive[m] and m not in kept_i:
                done.discard(m)
                heapq.heappush(heap, (gr.fill(m), m))
    return eliminated, worst


def reduce(netlist_in: str | Path, netlist_out: str | Path, keep=(), tol: float = 1e-3,
           f_max: float = 20e9, max_fill: int = 2, cell: str | None = None) -> Report:
    """Reduce the RC network of subckt `cell` (default: the first) in netlist_in; write netlist_out.

    keep: extra node names never eliminated (ports, device terminals, '0' and bare net names
    always are).  tol: largest omega*tau (omega = 2 pi f_max) of an eliminated node, the relative
    size of the terms each elimination step neglects.  f_max: highest frequency of interest (Hz).
    max_fill: largest growth of the element count one elimination may cause (fill-in control).
    Returns the counts before/after and the largest omega*tau eliminated."""
    if not (isinstance(tol, (int, float)) and 0 < tol < 1):
        raise ValueError(f"tol must be in (0, 1) (got {tol!r})")
    if not (isinstance(f_max, (int, float)) and f_max > 0):
        raise ValueError(f"f_max must be > 0 Hz (got {f_max!r})")
    if not isinstance(max_fill, int) or max_fill < 0:
        raise ValueError(f"max_fill must be an integer >= 0 (got {max_fill!r})")
    if isinstance(keep, str):
        raise ValueError("keep must be a list of node names, not a string")
    t0 = time.monotonic()
    net = parse(netlist_in, cell)
    kept = default_keep(net) | set(keep)
    gr = _Graph(net)
    n_nodes = len(gr.names)
    w = 2 * math.pi * f_max
    kept_i = {gr.idx[n] for n in kept if n in gr.idx}
    alive = [True] * n_nodes
    eliminated, worst = _eliminate(gr, kept_i, alive, w, tol, max_fill)
    res = {(i, j): v for i in range(n_nodes) for j, v in gr.g[i].items() if i < j}
    cap = {(i, j): v for i in range(n_nodes) for j, v in gr.c[i].items() if i < j}
    rep = Report(n_nodes, sum(alive), len(net.resistors), len(res), len(net.capacitors), len(cap),
                 eliminated, worst, time.monotonic() - t0)
    counts = re.compile(r"^\* (\d+) devices, \d+ resistors, \d+ capacitors")
    out = [counts.sub(lambda m: f"* {m.group(1)} devices, {len(res)} resistors, {len(cap)} capacitors", l)
           for l in net.before]
    out.append(f"* reduced by ixla.signoff.reduce (TICER, omega*tau <= {tol:g} at {f_max:g} Hz, "
               f"max_fill {max_fill}): {rep.line()}")
    out.append(net.header)
    out += net.other
    nm = gr.names
    for k, ((i, j), g) in enumerate(sorted(res.items())):
        out.append(f"Rr{k} {nm[i]} {nm[j]} {1.0 / g:.9g}")
    for k, ((i, j), c) in enumerate(sorted(cap.items())):
        out.append(f"Cr{k} {nm[i]} {nm[j]} {c:.9g}")
    out += net.after
    dest = Path(netlist_out)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(dest)
    return rep


# ---- checking a reduction: admittance at the kept nodes, full vs reduced ----

def port_admittance(net: RCNet, nodes: list[str], f: float) -> np.ndarray:
    """Y(j 2 pi f) of the RC network seen at `nodes` (every other node eliminated exactly:
    Schur complement), nodes referred to the network's own common mode (no ground needed).
    '0' is treated as one of the nodes if listed."""
    import scipy.sparse as sp
    import scipy.sparse.linalg as sla
    names = sorted({n for a, b, _ in net.resistors + net.capacitors for n in (a, b)} | set(nodes))
    idx = {n: i for i, n in enumerate(names)}
    s = 2j * math.pi * f
    rows, cols, vals = [], [], []
    for a, b, v in [(a, b, 1 / r) for a, b, r in net.resistors] + [(a, b, s * c) for a, b, c in net.capacitors]:
        i, j = idx[a], idx[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [v, v, -v, -v]
    y = sp.csr_matrix((np.array(vals, complex), (rows, cols)), shape=(len(names), len(names))).tocsc()
    k = [idx[n] for n in nodes]
    inner = sorted(set(range(len(names))) - set(k))
    ykk = y[k][:, k].toarray()
    if not inner:
        return ykk
    yki, yik, yii = y[k][:, inner], y[inner][:, k], y[inner][:, inner]
    x = sla.splu(yii.tocsc()).solve(yik.toarray())
    return ykk - yki @ x


def admittance_error(full: str | Path, reduced: str | Path, freqs=(1e8, 2e9, 2e10), cell=None) -> float:
    """Largest |Y_red - Y_full|_ij / sqrt(|Y_full_ii Y_full_jj|) over the reduced netlist's nodes
    and the given frequencies: the scale-free error of the reduction itself (no devices)."""
    a, b = parse(full, cell), parse(reduced, cell)
    nodes = sorted({n for x, y, _ in b.resistors + b.capacitors for n in (x, y)})
    worst = 0.0
    for f in freqs:
        ya, yb = port_admittance(a, nodes, f), port_admittance(b, nodes, f)
        d = np.sqrt(np.abs(np.outer(np.diag(ya), np.diag(ya))))
        d[d == 0] = np.inf
        worst = max(worst, float(np.max(np.abs(yb - ya) / d)))
    return worst


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m ixla.signoff.reduce",
                                 description="Reduce the RC parasitics of a post-layout subckt (TICER)")
    ap.add_argument("netlist_in")
    ap.add_argument("netlist_out")
    ap.add_argument("--keep", default="", help="comma-separated extra nodes to keep")
    ap.add_argument("--tol", type=float, default=1e-3, help="largest omega*tau eliminated (default 1e-3)")
    ap.add_argument("--fmax", type=float, default=20e9, help="highest frequency of interest, Hz (default 20e9)")
    ap.add_argument("--max-fill", type=int, default=2,
                    help="largest element growth per elimination (default 2)")
    ap.add_argument("--cell", help="subckt to reduce (default: the first)")
    ap.add_argument("--check", action="store_true", help="also print the admittance error at 0.1/2/20 GHz")
    a = ap.parse_args(argv)
    rep = reduce(a.netlist_in, a.netlist_out, keep=[k for k in a.keep.split(",") if k], tol=a.tol,
                 f_max=a.fmax, max_fill=a.max_fill, cell=a.cell)
    print(f"{a.netlist_out}: {rep.line()}")
    if a.check:
        print(f"admittance error (max |dY_ij|/sqrt|Y_ii Y_jj|): "
              f"{admittance_error(a.netlist_in, a.netlist_out, cell=a.cell):.2e}")
    return 0


if __name__ == "__main__":
    from ixla.entry import run_main
    raise SystemExit(run_main("python -m ixla.signoff.reduce", main))
