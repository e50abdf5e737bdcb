import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from orchardcells.layout import kit
from orchardcells.layout.primitives import RING_WIDTH
from orchardcells.layout.vias import GRID

MISSING = "guard ring missing"
TAPS = {"nmos": "ptap", "pmos": "ntap"}


class Unreadable(RuntimeError):
    pass


@dataclass
class Ring:
    kind: str
    tap: db.Polygon
    hole: db.Region
    devices: list[db.Polygon] = field(default_factory=list)
    width: int = 0


@dataclass
class Device:
    kind: str
    gate: db.Polygon


def microns(point: db.Point, dbu: float) -> str:
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# READING
def read(path: Path) -> tuple[str, db.Layout, db.Cell]:
    if not path.is_file():
        raise Unreadable(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise Unreadable(f"empty GDS {path}: the file has no bytes")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"unreadable GDS {path}: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"empty GDS {path}: no cell")
    if len(tops) > 1:
        raise Unreadable(f"GDS {path} holds {len(tops)} top cells, not one block")
    if tops[0].bbox().empty():
        raise Unreadable(f"empty GDS {path}: cell {tops[0].name} holds no shapes")
    return tops[0].name, layout, tops[0]


def flat(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# RINGS
def opened(region: db.Region, width: int) -> db.Region:
    """Erode by just under half the width and grow back, so that a narrower band or a gap opens a ring."""
    step = (width - 1) // 2
    return region.sized(-step).sized(step)


def holes(polygon: db.Polygon) -> list[db.Region]:
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def survives(tap: db.Polygon, hole: db.Region, width: int) -> bool:
    for polygon in opened(db.Region(tap), width).each():
        if any((hole - found).is_empty() for found in holes(polygon)):
            return True
    return False


def measured_width(ring: Ring, least: int, step: int) -> int:
    """Widest opening, in steps, under which the ring still closes round its hole."""
    low = least
    high = least + -(-min(ring.tap.bbox().width(), ring.tap.bbox().height()) // (2 * step)) * step
    while high - low > step:
        middle = low + (high - low) // (2 * step) * step
        if survives(ring.tap, ring.hole, middle):
            low = middle
        else:
            high = middle
    return low


def rings(taps: db.Region, kind: str, width: int) -> list[Ring]:
    found = []
    for tap in taps.each():
        for polygon in opened(db.Region(tap), width).each():
            found += [Ring(kind, tap, hole) for hole in holes(polygon)]
    return found


# CHECK
def check_block(path: Path, ring_width: float = RING_WIDTH) -> tuple[str, float, list[Ring], list[str]]:
    block, layout, top = read(path)
    dbu = layout.dbu
    width = round(ring_width / dbu)
    activ = flat(layout, top, "Activ")
    poly = flat(layout, top, "GatPoly")
    implant = flat(layout, top, "pSD")
    well = flat(layout, top, "NWell")

    # devices and taps
    gates = activ & poly
    if gates.is_empty():
        raise Unreadable(f"empty GDS {path}: cell {block} holds no device (GatPoly over Activ)")
    pmos = gates.inside(implant)
    devices = [Device("pmos", gate) for gate in pmos.each()]
    devices += [Device("nmos", gate) for gate in (gates - pmos).each()]
    diffusion = activ - poly
    found = rings((diffusion & implant) - well, "ptap", width) + rings((diffusion & well) - implant, "ntap", width)

    # innermost ring of each device
    misses = []
    for device in devices:
        gate = db.Region(device.gate)
        centre = device.gate.bbox().center()
        holders = [ring for ring in found if (gate - ring.hole).is_empty()]
        if not holders:
            misses.append(f"{MISSING}: block {block}, {device.kind} at {microns(centre, dbu)} um "
                          f"is in no closed {TAPS[device.kind]} ring of {ring_width:.3f} um")
            continue
        ring = min(holders, key=lambda candidate: candidate.hole.area())
        if ring.kind != TAPS[device.kind]:
            misses.append(f"{MISSING}: block {block}, {device.kind} at {microns(centre, dbu)} um "
                          f"has a {ring.kind} ring innermost, not {TAPS[device.kind]}")
            continue
        ring.devices.append(device.gate)
    for ring in found:
        ring.width = measured_width(ring, width, max(1, round(GRID * kit.DBU / dbu)))
    return block, dbu, found, misses


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: python -m orchardcells.rules.rings GDS...", file=sys.stderr)
        return 2
    failures = []
    total = 0
    for name in argv[1:]:
        try:
            block, dbu, found, misses = check_block(Path(name))
        except Unreadable as error:
            failures.append(str(error))
            print(error)
            continue
        for ring in sorted(found, key=lambda ring: (ring.tap.bbox().bottom, ring.tap.bbox().left)):
            print(f"{block:8} {ring.kind} ring at {microns(ring.tap.bbox().p1, dbu)} um, "
                  f"width {ring.width * dbu:.3f} um, {len(ring.devices)} devices")
            total += len(ring.devices)
        for miss in misses:
            print(miss)
        failures += misses
    if failures:
        print(f"guard rings FAIL: {len(failures)} failures")
        return 1
    print(f"guard rings pass: {total} devices in closed rings of at least {RING_WIDTH:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
