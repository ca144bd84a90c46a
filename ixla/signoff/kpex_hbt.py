"""Run klayout-pex (kpex) with the two changes that let its RC mode take npn13G2 layouts
(and one that only saves time: change 3 below).

Runs under the Python 3.12 venv that holds kpex (.venv-pex), not the project venv:
    .venv-pex/bin/python ixla/signoff/kpex_hbt.py extract --pdk ihp_sg13g2 --2.5D --mode RC ...
It imports nothing from ixla. See docs/extraction.md for why each change is sound.

1. The emitter window (EmWind 33/0) is no conductor of the resistance network. kpex stops
   on it ("can't model emwind_drw"). Its resistance is the emitter contact resistance, which
   the kit's npn13G2 model already holds (RE), so it is left out of the network; the
   emitter terminal becomes a port on the Metal1 of the emitter net over the window
   (kpex's own rule for a terminal on a layer its tech info does not know).
2. A device terminal on a layer kpex's tech does not know (all three of npn13G2) is put
   where its bounding box overlaps the lowest conductor of its net. kpex takes the conductor
   the terminal shape overlaps most, which is a Metal2 strap when the array's straps run over
   the devices (skipping the device's own Metal1 bar and Via1), and for the collector, whose
   kit LVS terminal (npn13G2_tc) is a 1 nm frame on the device outline, often none at all
   (no node: no resistance of its bar). The bounding box of the frame is the device outline,
   whose lowest collector conductor is the collector's Metal1 bar; that of the base terminal
   gives the base bar, that of the emitter (the window) the Metal1 patch over it.
"""
import sys

KPEX_VERSION = "0.6.12"   # the internals patched below are those of this version

import klayout.db as kdb
import klayout_pex.klayout.lvsdb_extractor as le
import klayout_pex.rcx25.extraction_results as er
import klayout_pex.rcx25.capacitance_distributor as cd
from klayout_pex.version import __version__ as _kpex_version

if _kpex_version != KPEX_VERSION:
    sys.exit(f"kpex_hbt: klayout-pex {_kpex_version} installed, this wrapper is written for {KPEX_VERSION}")

UNMODELED_BUT_IN_DEVICE_MODEL = ("emwind_drw",)

_check_unnamed_layers = le.KLayoutExtractionContext.check_unnamed_layers


def _check_unnamed_layers_hbt(*args, **kwargs):
    return [u for u in _check_unnamed_layers(*args, **kwargs)
            if not u.startswith(UNMODELED_BUT_IN_DEVICE_MODEL)]


_terminal_region_on_net = le.KLayoutExtractionContext.terminal_region_on_net


def _lowest_conductor(self, area, net_name):
    """The part of `area` on the lowest conductor of net `net_name` that it overlaps
    (the device's own Metal1 bar or patch, not a strap of the same net running over the device)."""
    bbox = area.bbox()
    lvsdb_layer_indexes = self.lvsdb.layer_indexes()
    for gds_pair in self.tech.process_conductor_gds_pairs:      # bottom-up
        lyr = self.extracted_layers.get(gds_pair, None)
        if lyr is None:
            continue
        net_shapes = kdb.Region()
        for sl in lyr.source_layers:
            info = self.tech.computed_layer_info_by_name[sl.lvs_layer_name]
            if info.kind == le.tech_pb2.ComputedLayerInfo.Kind.KIND_PIN:
                continue
            idx = self.layer_index_map[lvsdb_layer_indexes[sl.index]]
            it = self.annotated_top_cell.begin_shapes_rec_touching(idx, bbox)
            while not it.at_end():
                shape = it.shape()
                if shape.property('net') == net_name and not shape.is_text():
                    net_shapes.insert(it.trans() * shape.polygon)
                it.next()
        overlap = area & net_shapes
        if overlap.area() > 0:
            return gds_pair, overlap
    return None


def _terminal_region_on_net_hbt(self, terminal_shapes, net_name):
    if terminal_shapes.is_empty():
        return _terminal_region_on_net(self, terminal_shapes, net_name)
    return _lowest_conductor(self, kdb.Region(terminal_shapes.bbox()), net_name)


# 3. (speed only, no change of result) kpex 0.6.12 calls ExtractionResults.summarize() three
#    times on the same results (CSV, SPICE expansion, RC netlist check); its capacitance
#    distribution is pure Python and takes minutes on an LNA (lna_n64: ~2.5 min each), so the
#    summary of one results object is computed once.  No caller modifies the summary.
_summarize = er.ExtractionResults.summarize


def _summarize_once(self):
    s = self.__dict__.get("_ixla_summary")
    if s is None:
        s = self.__dict__["_ixla_summary"] = _summarize(self)
    return s


er.ExtractionResults.summarize = _summarize_once

# 4. (speed only) Area.clipped_to_cell clips an area by the bisector half-plane of every other
#    candidate site: O(sites²) pure-Python polygon clips.  A site o at distance d from the cell's
#    site s cannot cut contours whose points all lie within R of s when d >= 2R
#    (|x-o| >= d-|x-s| >= R >= |x-s|): that clip would return its contour unchanged.  The other
#    sites are taken nearest first, so the contours shrink early and the loop ends at the first
#    site with d >= 2R.  The same half-planes cut the area, in another order: the same part,
#    its area equal up to floating-point rounding.
_clip = cd.clip


def _clipped_to_cell_fast(self, sites, index, origin):
    sx, sy = sites[index].x - origin.x, sites[index].y - origin.y
    contours = self.contours

    def reach2(cs):
        return max(((x - sx) ** 2 + (y - sy) ** 2 for c, _ in cs for x, y in c), default=0.0)

    others = sorted(((o.x - origin.x - sx) ** 2 + (o.y - origin.y - sy) ** 2, j)
                    for j, o in enumerate(sites) if j != index)
    r2 = reach2(contours)
    for d2, j in others:
        if not contours or d2 >= 4.0 * r2:
            break
        ox, oy = sites[j].x - origin.x, sites[j].y - origin.y
        nx, ny = ox - sx, oy - sy
        c = (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0
        contours = [(clipped, sign) for contour, sign in contours
                    if len(clipped := _clip(contour, nx, ny, c)) >= 3]
        r2 = reach2(contours)
    return cd.Area(contours)


cd.Area.clipped_to_cell = _clipped_to_cell_fast
le.KLayoutExtractionContext.check_unnamed_layers = staticmethod(_check_unnamed_layers_hbt)
le.KLayoutExtractionContext.terminal_region_on_net = _terminal_region_on_net_hbt

if __name__ == "__main__":
    from klayout_pex.__main__ import main
    sys.argv[0] = "kpex"
    main()
