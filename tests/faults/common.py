"""DELIBERATE TEST BUG: the netlist damages every design shares (size step, port swap), and the
readings of an LVS result that say it failed on that damage and on nothing else.

    size_step    one device's W or L (HBT le or we; resistor or MIM w or l) one manufacturing
                 grid step (5 nm) wider or narrower in a copy of a CDL: the kit's LVS deck
                 compares these with KLayout's default tolerance (relative 1e-6, absolute 0),
                 so one step is past it
    swap_ports   two ports exchanged in the cell's .SUBCKT line of a copy of a CDL: the deck
                 pairs pins by name and passes it; the interface check must fail it

Each damaged file starts with a comment line `* DELIBERATE TEST BUG: <what>; <check> must
catch it.`  The copies live in the calling test's folder; nothing here writes elsewhere.
"""
from __future__ import annotations

import re
from pathlib import Path

BANNER = "DELIBERATE TEST BUG:"
LIBNAME = BANNER.rstrip(":").replace(" ", "_")          # DELIBERATE_TEST_BUG, a damaged GDS's library name
GRID_UM = 0.005            # the kit's manufacturing grid (ixla.layout.tech.grid())


def banner(what: str, check: str, comment: str = "*") -> str:
    return f"{comment} {BANNER} {what}; {check} must catch it.\n"


def write_damaged(dst: Path, text: str, what: str, check: str, comment: str = "*") -> Path:
    """Write `text` to dst (a copy in a test's folder) under the banner line."""
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(banner(what, check, comment) + text)
    return dst


def save_gds(ly, dst: Path) -> Path:
    """A damaged layout (a klayout.db.Layout) written as GDS at dst: GDS has no comments, so the
    banner's words stand as its library name (the LIBNAME record, which no check reads)."""
    import klayout.db as db
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_libname = LIBNAME
    ly.write(str(dst), opt)
    return dst


_NUM = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)"


def size_step(text: str, device: str, param: str, sign: int, step_um: float = GRID_UM) -> tuple[str, dict]:
    """`text` with device `device`'s (its element name, as the CDL writes it: MN2, Q1, R3)
    `param` one step wider (sign +1) or narrower (-1).  Values in µm ('0.9u') or in metres
    ('0.9e-6').  Returns the new text and {device, param, old, new (µm), line}."""
    if sign not in (1, -1):
        raise ValueError("sign is +1 or -1")
    lines = text.splitlines()
    hits = [i for i, l in enumerate(lines) if l.split()[:1] and l.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise ValueError(f"expected one line of device {device}, found {len(hits)}")
    line = lines[hits[0]]
    m = list(re.finditer(rf"(?<![\w.])({re.escape(param)})={_NUM}(?!\w)", line, re.I))
    if len(m) != 1:
        raise ValueError(f"{device}: expected one {param}= on its line, found {len(m)}: {line}")
    m = m[0]
    v = float(m.group(2))
    old_um = v if m.group(3) else v * 1e6
    new_um = round(old_um + sign * step_um, 6)
    if new_um <= 0:
        raise ValueError(f"{device} {param} {old_um:g} um has no narrower step")
    val = f"{new_um:g}u" if m.group(3) else f"{new_um:g}e-6"
    lines[hits[0]] = line[:m.start()] + f"{m.group(1)}={val}" + line[m.end():]
    return "\n".join(lines) + "\n", dict(device=device, param=param, old=old_um, new=new_um, line=lines[hits[0]])


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """`text` with ports a and b exchanged in the .SUBCKT line of `cell` (continuation lines
    joined into that line)."""
    lines = text.splitlines()
    for i, l in enumerate(lines):
        w = l.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                w += lines[j][1:].split()
                j += 1
            if a not in w[2:] or b not in w[2:]:
                raise ValueError(f".SUBCKT {cell} has no port {a if a not in w[2:] else b}")
            ia, ib = w.index(a, 2), w.index(b, 2)
            w[ia], w[ib] = w[ib], w[ia]
            return "\n".join(lines[:i] + [" ".join(w)] + lines[j:]) + "\n"
    raise ValueError(f"no .SUBCKT {cell} line")


# ---------------------------------------------------------------- reading LVS results

def _names(x: str | None) -> set[str]:
    return {s.strip().upper() for s in re.split(r"[;,]", x or "") if s.strip()}


def _near(v: float, um: float) -> bool:
    return any(abs(x - um) <= 1e-6 * max(abs(um), 1e-12) + 1e-9 for x in (v, v * 1e6))


def _param(params: dict, name: str):
    hit = [v for k, v in params.items() if k.lower() == name.lower()]
    return hit[0] if hit else None


def size_mismatch_problems(r, fault: dict) -> list[str]:
    """What keeps LVS result `r` from being exactly the size step `fault` (size_step's record):
    the kit's comparison fails, the interface passes, and every device the deck could not match
    cleanly is that device (its schematic side at the new value) or its layout counterpart (at
    the old value, or paired to it with that one parameter differing).  Where the deck combines
    parallel devices (HBT units, multi-finger MOS), the damaged device's parallel partners
    come out unpaired too: schematic devices of the same class at the old value, whose
    multipliers with the damaged one's add up to the layout's.  Empty: exactly that."""
    out = []
    if r.passed or r.kit_match:
        out.append(f"the kit's comparison passed: {r.summary()}")
    if not r.ports.get("ok"):
        out.append(f"the interface failed too: {r.summary()}")
    if not r.devices:
        out.append("no device mismatch reported")
    want = r_name = fault["device"].upper()
    short = want[1:] if len(want) > 1 else want       # the deck drops the element letter
    cls = {d["cls"].lower() for d in r.devices if d.get("schematic") and {want, short} & _names(d["schematic"])}
    m_sch = m_lay = 0.0
    for d in r.devices:
        sch, lay = d.get("schematic"), d.get("layout")
        m = _param(d["params"], "m") or 1.0
        if sch and not lay:
            m_sch += m
        elif lay and not sch:
            m_lay += m
        if sch:
            if not ({want, short} & _names(sch)):
                v = _param(d["params"], fault["param"])
                if d["cls"].lower() not in cls or lay or v is None or not _near(v, fault["old"]):
                    out.append(f"another device reported: {d}")
                continue
            if lay:                                   # paired: exactly that parameter differs
                bad = [x for x in d["differ"] if not x.lower().startswith(fault["param"].lower() + " ")]
                if bad or not d["differ"]:
                    out.append(f"{r_name}: other parameters differ: {d['differ']}")
            else:
                v = _param(d["params"], fault["param"])
                if v is None or not _near(v, fault["new"]):
                    out.append(f"{r_name}: schematic {fault['param']} {v} is not the damaged {fault['new']:g}")
        elif lay:                                     # the layout's own device, left unpaired
            v = _param(d["params"], fault["param"])
            if v is None or not _near(v, fault["old"]):
                out.append(f"layout device {lay} reported with {fault['param']} {v}, not the drawn {fault['old']:g}")
    if abs(m_sch - m_lay) > 1e-9:
        out.append(f"unpaired devices: schematic m {m_sch:g} against layout m {m_lay:g}")
    return out


def port_swap_problems(r, declared, a: str, b: str) -> list[str]:
    """What keeps LVS result `r` from being exactly ports a and b swapped: the kit's comparison
    passes (it pairs pins by name), the interface fails with the .SUBCKT line equal to the
    declared pinout with a and b exchanged, and the layout's labels agree."""
    out = []
    declared = list(declared)
    want = [b if p == a else a if p == b else p for p in declared]
    if r.passed:
        out.append(f"LVS passed: {r.summary()}")
    if not r.kit_match:
        out.append(f"the kit's comparison failed too: {r.summary()}")
    p = r.ports
    if p.get("ok", True):
        out.append("the interface check passed")
    if p.get("subckt") != want:
        out.append(f".SUBCKT read as {p.get('subckt')}, expected {want}")
    if p.get("declared") != declared:
        out.append(f"declared read as {p.get('declared')}")
    if [x for x in p.get("problems", []) if not x.startswith("order differs")]:
        out.append(f"other interface problems: {p['problems']}")
    if r.devices:
        out.append(f"device mismatches reported: {r.devices}")
    return out


def lvs_on_clean_layout(clean, gds: Path, cdl: Path, top: str, run_dir: Path, *, ports, deep: bool = False):
    """LVS of a damaged CDL copy against the clean cell's layout (`gds`, the clean one byte for
    byte): the kit deck compares the layout netlist the clean cell's run extracted (`clean`: its
    LvsResult, or a future of one) with the copy, its netlist-vs-netlist flow
    (ixla.signoff.lvs.run_lvs(layout_netlist=)), so an unchanged layout is not extracted again
    for every copy; tests/test_lvs_interface.py shows the same verdict as the full flow."""
    from ixla.signoff.lvs import extracted_netlist, run_lvs
    if hasattr(clean, "result"):
        clean = clean.result()
    return run_lvs(gds, cdl, top, run_dir, ports=ports, deep=deep, layout_netlist=extracted_netlist(clean.run_dir))


def same_file(a: Path, b: Path) -> bool:
    """The damaged copy's layout is the clean cell's, byte for byte: DRC (and every check that
    reads the layout or the schematic) sees the clean cell, so it cannot be what caught it."""
    return Path(a).read_bytes() == Path(b).read_bytes()


def mim_step_problems(r, rec: dict, cdl_line: str) -> list[str]:
    """What keeps LVS result `r` from being exactly the MIM size step `rec` (size_step's record;
    cdl_line the device's clean CDL line).  The kit's deck does not compare a cap_cmim's w and l:
    it compares its area A (w*l, um2) and perimeter P (2(w+l), um), so one step of w or of l shows
    as exactly A and P differing on that device, layout at the drawn w, l and schematic at the
    damaged ones.  Empty: exactly that."""
    w = float(re.search(r"\bw=([0-9.]+)u", cdl_line).group(1))
    l = float(re.search(r"\bl=([0-9.]+)u", cdl_line).group(1))
    nw, nl_ = (rec["new"], l) if rec["param"] == "w" else (w, rec["new"])
    out = []
    if r.passed or r.kit_match:
        out.append(f"the kit's comparison passed: {r.summary()}")
    if not r.ports.get("ok"):
        out.append(f"the interface failed too: {r.summary()}")
    name = rec["device"][1:].upper()
    if [d["device"].upper() for d in r.devices] != [name]:
        return out + [f"devices reported {[d['device'] for d in r.devices]}, expected [{name}]"]
    d = r.devices[0]
    want = {"A": (w * l, nw * nl_), "P": (2 * (w + l), 2 * (nw + nl_))}
    got = {}
    for x in d["differ"]:
        k, a, _, b = x.split()
        got[k] = (float(a), float(b))
    if set(got) != set(want):
        out.append(f"{name}: {sorted(got)} differ, expected A and P: {d['differ']}")
    for k, (a, b) in want.items():
        if k in got and not (abs(got[k][0] - a) <= 1e-3 * abs(a) and abs(d["params"][k] - b) <= 1e-6 * abs(b)):
            out.append(f"{name} {k}: layout {got[k][0]:g} vs drawn {a:g}, schematic {d['params'][k]:g} vs damaged {b:g}")
    return out
