"""Small conveniences the leaf-cell generators share, on top of ixla.layout.tech (layers and
rule values read from the kit) and ixla.layout.pcells (the kit's SG13_dev PCells).

Lengths are in µm; geometry is built in dbu (1 nm) on the 5 nm grid.
"""
from ixla.layout import pcells, tech

DBU = tech.DBU
_LIVE = []


def new_layout():
    """An empty layout for the kit's PCells.  A klayout Cell does not keep its Layout alive,
    so the layouts made here are kept for the life of the process."""
    ly = pcells.new_layout()
    _LIVE.append(ly)
    return ly


def pcell(layout, name: str, **params):
    """A kit device cell (SG13_dev) in `layout`."""
    return pcells.device(layout, name, **params)


def leaf_cell(layout, name: str):
    """(layout, cell, new) of the leaf `name`: `layout` (a new one when None) and its cell of
    that name, the one it already holds (new False: a leaf is built once per layout and
    reused) or a new empty one to build (new True)."""
    ly = layout or new_layout()
    if ly.has_cell(name):
        return ly, ly.cell(name), False
    return ly, ly.create_cell(name), True


def place_pcell(cell, name: str, **params):
    """The kit device `name` (SG13_dev PCell, its parameters as pcell()'s) placed at the origin
    of `cell`; returns the device cell."""
    import klayout.db as db
    dev = pcell(cell.layout(), name, **params)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    return dev


def L(name: str, purpose: str = "drawing"):
    """(layer, datatype) of a kit layer: L('Metal1'), L('Metal2', 'pin')."""
    return tech.layer(name, purpose)


def rules() -> dict:
    """The kit DRC deck's rule values (µm): rules()['M1_b']."""
    return tech.rules()


def snap(x: float) -> float:
    """A length in µm rounded to the manufacturing grid."""
    return round(tech.to_dbu(x) * DBU, 4)


def um(x: float) -> int:
    """µm -> dbu on the grid."""
    return tech.to_dbu(x)


def fmt_len(x: float) -> str:
    """A length in µm as a SPICE value: 2.5 -> '2.5u'."""
    return f"{snap(x):g}u"
