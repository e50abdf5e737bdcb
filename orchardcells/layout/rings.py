import klayout.db as db

from . import kit
from .block import Block, Port, unique_name
from .vias import GRID, cut_array, cut_rule, enclosure


def ring_sides(inner: db.Box, width: int) -> list[db.Box]:
    """Bottom, top, left and right bands of a ring; the bottom and top bands own the corners."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _tap_ring(layout: db.Layout, inner: db.Box, width: float, net: str, kind: str, thick: bool) -> Block:
    rules = kit.rules()
    band = kit.um(width)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("a tap ring needs a non-empty inner box")
    if band < kit.um(rules["Cnt_a"] + 2 * rules["Cnt_c"]):
        raise ValueError(f"a {width} um tap ring is too narrow for its contacts")
    if band % GRID or any(value % GRID for value in (inner.left, inner.bottom, inner.right, inner.top)):
        raise ValueError(f"a tap ring must sit on the {GRID} nm grid")
    cell = layout.create_cell(unique_name(layout, f"{kind}_ring_{net}"))
    outer = inner.enlarged(band, band)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(kit.layer(layout, "Activ")).insert(ring)
    cell.shapes(kit.layer(layout, "Metal1")).insert(ring)

    # contacts on all four sides
    margin = max(enclosure("Activ", "Cont"), enclosure("Metal1", "Cont"))
    along = max(margin, cut_rule("Cont").space - margin)
    bottom, top, left, right = ring_sides(inner, band)
    for side in (bottom, top):
        cut_array(cell, "Cont", side, margin)
    for side in (left, right):
        cut_array(cell, "Cont", side, margin, along)

    # implant, well and oxide
    if kind == "ptap":
        cell.shapes(kit.layer(layout, "pSD")).insert(ring.sized(kit.um(rules["pSD_c1"])))
        reach = kit.um(rules["TGO_a"]) if thick else 0
    else:
        well = kit.um(rules["NW_e1"] if thick else rules["NW_e"])
        cell.shapes(kit.layer(layout, "NWell")).insert(outer.enlarged(well, well))
        reach = well
    if thick:
        cell.shapes(kit.layer(layout, "ThickGateOx")).insert(outer.enlarged(reach, reach))
    return Block(cell, {net: Port("Metal1", bottom)})


def ptap_ring(layout: db.Layout, inner: db.Box, width: float, net: str = "VSS", thick: bool = False) -> Block:
    """A closed substrate tap ring of the given width (um) whose inner edge is inner (dbu).

    thick covers the ring and all it holds with ThickGateOx, for hv devices."""
    return _tap_ring(layout, inner, width, net, "ptap", thick)


def ntap_ring(layout: db.Layout, inner: db.Box, width: float, net: str = "VDD", thick: bool = False) -> Block:
    """A closed n-well tap ring; its NWell is one box over the ring and all it holds, so PMOS inside share it."""
    return _tap_ring(layout, inner, width, net, "ntap", thick)
