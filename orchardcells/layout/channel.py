import klayout.db as db

from . import kit
from .block import Port
from .routing import wire
from .rows import shortest
from .vias import GRID, draw_via_stack

STUB_REACH = 0.8
RISER_WIDTH = 0.4
RISER_PITCH = 0.8
PAD = 0.4
TRACK_WIDTH = 0.6
SUPPLY_WIDTH = 1.2
TRACK_SPACE = 0.6


class Risers:
    """Vertical Metal3 wires from block ports to the channel, kept apart where their spans overlap.

    A riser may leave its port's box along the port's own band, up to STUB_REACH past the block, since
    every Metal2 band of a primitive belongs to one net. Each riser holds a half width, and two risers
    whose spans overlap keep `space` between their edges."""

    def __init__(self, space: float = RISER_PITCH - RISER_WIDTH):
        self.space = kit.um(space)
        self.used: list[tuple[int, int, int, int, int]] = []

    def free(self, x: int, low: int, high: int, half: int | None = None, space: int | None = None) -> bool:
        """Two risers keep the larger of their two spaces between their edges."""
        half = kit.um(RISER_WIDTH) // 2 if half is None else half
        space = self.space if space is None else space
        return all(abs(x - other) > half + other_half + max(space, other_space) - 1
                   or high < other_low or low > other_high
                   for other, other_low, other_high, other_half, other_space in self.used)

    def take(self, x: int, low: int, high: int, half: int | None = None, space: int | None = None) -> None:
        self.used.append((x, low, high, kit.um(RISER_WIDTH) // 2 if half is None else half,
                          self.space if space is None else space))

    def claim(self, port: Port, outline: db.Box, target: int) -> int:
        step = kit.um(RISER_PITCH)
        low, high = sorted((port.box.center().y, target))
        if port.layer == "Metal1":
            left, right = port.box.left + kit.um(PAD), port.box.right - kit.um(PAD)
        else:
            left, right = outline.left - kit.um(STUB_REACH), outline.right + kit.um(STUB_REACH)
        centre = port.box.center().x
        offsets = sorted(range(left - centre, right - centre + 1, step), key=abs)
        for offset in offsets:
            x = centre + offset
            x -= x % 10
            if self.free(x, low, high):
                self.take(x, low, high)
                return x
        raise RuntimeError(f"no free riser slot over the port at {port.box}")

    def claim_within(self, left: int, right: int, low: int, high: int, near: int, half: int,
                     space: int | None = None) -> int:
        """The free x on the grid from left to right nearest to `near`, for a riser of half width `half`."""
        step = 2 * GRID
        first = -(-left // step) * step
        slots = sorted(range(first, right + 1, step), key=lambda x: (abs(x - near), x))
        for x in slots:
            if self.free(x, low, high, half, space):
                self.take(x, low, high, half, space)
                return x
        raise RuntimeError(f"no free riser slot from {left} to {right} over {low} to {high}")


def pad_box(port: Port, x: int) -> db.Box:
    """A via landing on the port at x, no taller than the port so it keeps clear of the neighbouring tracks."""
    width = max(kit.um(PAD), shortest(port.layer, port.box.height()))
    half = width // 2 - (width // 2) % 5
    return db.Box(x - half, port.box.bottom, x + half, port.box.top)


def end_pad(port: Port, upward: bool) -> db.Box:
    """A via landing across the whole width of a vertical strap, at its end that faces the channel."""
    height = max(kit.um(PAD), shortest(port.layer, port.box.width()))
    height += height % (2 * GRID)
    if upward:
        return db.Box(port.box.left, port.box.top - height, port.box.right, port.box.top)
    return db.Box(port.box.left, port.box.bottom, port.box.right, port.box.bottom + height)


def track_layout(tracks: list[str], bottom: int, supplies: set[str],
                 supply_width: float = SUPPLY_WIDTH) -> tuple[dict[str, int], int]:
    """Centre y of each channel track from bottom up, and the y just above the last."""
    track_y = {}
    y = bottom
    for net in tracks:
        width = kit.um(supply_width if net in supplies else TRACK_WIDTH)
        track_y[net] = y + width // 2
        y += width + kit.um(TRACK_SPACE)
    return track_y, y - kit.um(TRACK_SPACE)


def drop(cell: db.Cell, x: int, start: int, target: int) -> None:
    """A riser from start to the channel track at target, with its via onto Metal4."""
    wire(cell, "Metal3", db.Point(x, start), db.Point(x, target), RISER_WIDTH)
    half = kit.um(PAD) // 2
    draw_via_stack(cell, "Metal3", "Metal4", db.Box(x - half, target - half, x + half, target + half))


def draw_tracks(cell: db.Cell, track_y: dict[str, int], reach: dict[str, list[int]],
                supplies: set[str], supply_width: float = SUPPLY_WIDTH) -> dict[str, Port]:
    """A Metal4 track for each net over the span of its risers; its port is the track's left end."""
    ports = {}
    for net, y in track_y.items():
        if not reach[net]:
            raise RuntimeError(f"net {net} has no connection")
        width = supply_width if net in supplies else TRACK_WIDTH
        left, right = min(reach[net]) - kit.um(1.0), max(reach[net]) + kit.um(1.0)
        box = wire(cell, "Metal4", db.Point(left, y), db.Point(right, y), width)
        label_box = db.Box(box.left, box.bottom, box.left + kit.um(width), box.top)
        ports[net] = Port("Metal4", label_box)
    return ports
