"""Run klayout-pex (kpex) with the two changes that let its RC mode take npn13G2 layouts.

Runs under the Python 3.12 venv that holds kpex (.venv-pex), not the project venv:
    .venv-pex/bin/python ixla/signoff/kpex_hbt.py extract --pdk ihp_sg13g2 --2.5D --mode RC ...
It imports nothing from ixla. See docs/extraction.md for why each change is sound.

1. The emitter window (EmWind 33/0) is no conductor of the resistance network. kpex stops
   on it ("can't model emwind_drw"). Its resistance is the emitter contact resistance, which
   the kit's npn13G2 model already holds (RE), so it is left out of the network; the
   emitter terminal becomes a port on the Metal1 of the emitter net over the window
   (kpex's own rule for a terminal on a layer its tech info does not know).
2. The collector terminal of npn13G2 is a 1 nm frame on the device outline (kit LVS
   derivation npn13G2_tc), which overlaps no conductor, so kpex would leave the collector
   without a node, i.e. without the resistance of its Metal1 bar. When a terminal overlaps
   no conductor of its net, it is taken where its bounding box (the device outline)
   overlaps the conductor of its net most: the collector bar.
"""
import sys

KPEX_VERSION = "0.6.12"   # the internals patched below are those of this version

import klayout.db as kdb
import klayout_pex.klayout.lvsdb_extractor as le
from klayout_pex.version import __version__ as _kpex_version

if _kpex_version != KPEX_VERSION:
    sys.exit(f"kpex_hbt: klayout-pex {_kpex_version} installed, this wrapper is written for {KPEX_VERSION}")

UNMODELED_BUT_IN_DEVICE_MODEL = ("emwind_drw",)

_check_unnamed_layers = le.KLayoutExtractionContext.check_unnamed_layers


def _check_unnamed_layers_hbt(*args, **kwargs):
    return [u for u in _check_unnamed_layers(*args, **kwargs)
            if not u.startswith(UNMODELED_BUT_IN_DEVICE_MODEL)]


_terminal_region_on_net = le.KLayoutExtractionContext.terminal_region_on_net


def _terminal_region_on_net_hbt(self, terminal_shapes, net_name):
    found = _terminal_region_on_net(self, terminal_shapes, net_name)
    if found is None and not terminal_shapes.is_empty():
        found = _terminal_region_on_net(self, kdb.Region(terminal_shapes.bbox()), net_name)
    return found


le.KLayoutExtractionContext.check_unnamed_layers = staticmethod(_check_unnamed_layers_hbt)
le.KLayoutExtractionContext.terminal_region_on_net = _terminal_region_on_net_hbt

if __name__ == "__main__":
    from klayout_pex.__main__ import main
    sys.argv[0] = "kpex"
    main()
