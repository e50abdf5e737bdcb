import klayout.db as db

from . import kit
from .vias import GRID, METALS, draw_via_stack, min_stack_size

MIN_WIDTH = {"GatPoly": "Gat_a", "Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a"}


def half_width(layer: str, width: float) -> int:
    """Half of a wire's width in dbu; the width must meet the layer's minimum and keep both edges on the grid."""
    if layer not in MIN_WIDTH:
        raise ValueError(f"we do not route on {layer}")
    full = kit.um(width)
    if full < kit.um(kit.rules()[MIN_WIDTH[layer]]):
        raise ValueError(f"{width} um is below the minimum width of {layer}")
    if full % (2 * GRID):
        raise ValueError(f"a {width} um wire puts its edges off the {GRID} nm grid")
    return full // 2


def wire(cell: db.Cell, layer: str, start: db.Point, end: db.Point, width: float) -> db.Box:
    """A straight wire from start to end, reaching half its width past both points so that wires meet in corners."""
    if start.x != end.x and start.y != end.y:
        raise ValueError("a wire runs straight along x or y")
    half = half_width(layer, width)
    box = db.Box(start, end).enlarged(half, half)
    cell.shapes(kit.layer(cell.layout(), layer)).insert(box)
    return box


def corner(start: db.Point, end: db.Point, horizontal_first: bool) -> db.Point:
    return db.Point(end.x, start.y) if horizontal_first else db.Point(start.x, end.y)


def l_route(cell: db.Cell, layer: str, start: db.Point, end: db.Point, width: float,
            horizontal_first: bool = True) -> list[db.Box]:
    bend = corner(start, end, horizontal_first)
    return [wire(cell, layer, start, bend, width), wire(cell, layer, bend, end, width)]


def via_route(cell: db.Cell, first: str, start: db.Point, second: str, end: db.Point, width: float,
              horizontal_first: bool = True) -> list[db.Box]:
    """An L route whose first leg runs on first and second leg on second, with a via stack in the bend."""
    if first not in METALS or second not in METALS or first == second:
        raise ValueError(f"no layer change from {first} to {second}")
    bend = corner(start, end, horizontal_first)
    boxes = [wire(cell, first, start, bend, width)]
    side = max(kit.um(width), min_stack_size(*sorted((first, second), key=METALS.index)))
    half = -(-side // (2 * GRID)) * GRID
    box = db.Box(bend.x - half, bend.y - half, bend.x + half, bend.y + half)
    draw_via_stack(cell, *sorted((first, second), key=METALS.index), box)
    boxes.append(box)
    boxes.append(wire(cell, second, bend, end, width))
    return boxes
