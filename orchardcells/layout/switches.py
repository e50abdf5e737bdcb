from numbers import Real

import klayout.db as db

from . import kit
from .block import Block, Port, place, unique_name
from .rows import (
    BUS,
    RING_WIDTH,
    TRACK,
    check_transistor,
    finish,
    gate_bus,
    insert,
    landing,
    m2_space,
    place_device,
    polarity_of,
    rule,
    shortest,
    surround,
    transistor,
    widen,
)
from .vias import GRID, draw_via_stack, min_stack_size, snap

__all__ = ["switch", "switch_half"]

# The nmos half sits below the pmos half
POLARITY_ORDER = ("nmos", "pmos")
# NGATE is high while the switch conducts and PGATE is its complement
PHASES = {"nmos": ("NGATE", "PGATE"), "pmos": ("PGATE", "NGATE")}
# Metal3 columns from left to right. The clocks stand left of the row, A over its left end and B over its
# right end, with shields on the lower ring's net between the clocks and A and between A and B
COLUMNS = ["NGATE", "PGATE", "CLOCK_SHIELD", "A", "SHIELD", "B"]
# Gap from the lower half's outline, its oxide TGO.a past the ptap ring, to the NWell above, which keeps
# the ring 0.77 um from the well, past NW.f1
HALF_GAP = 0.5


# ARGUMENT CHECKS
def check_switch(devices: dict, fingers: int) -> dict[str, tuple[float, float]]:
    if not isinstance(devices, dict) or not devices:
        raise ValueError(f"a switch needs an nmos, a pmos or both, not {devices!r}")
    checked = {}
    for polarity, size in devices.items():
        polarity_of(polarity)
        if not isinstance(size, tuple | list) or len(size) != 2:
            raise ValueError(f"the {polarity} of a switch takes (w, l) in um, not {size!r}")
        w, l = size
        if not all(isinstance(value, Real) and not isinstance(value, bool) for value in (w, l)):
            raise ValueError(f"the {polarity} of a switch takes numbers for w and l, not {size!r}")
        check_transistor(polarity, w, l, fingers)
        try:
            check_transistor(polarity, w / 2, l, fingers)
        except ValueError as error:
            raise ValueError(f"the half-width dummy of a {w:g} um {polarity} cannot be drawn: {error}") from None
        checked[polarity] = (float(w), float(l))
    return checked


# ONE POLARITY
def switch_half(layout: db.Layout, polarity: str, w: float, l: float, fingers: int = 1,
                ring_width: float = RING_WIDTH, name: str | None = None) -> Block:
    """One switch device and its dummy of half its width in one tap ring.

    The switch's strips alternate between A and B with B at the right end, where the dummy sits with
    every strip on B. From the bottom up run the A band, the DUMMY_GATE band, the row, the GATE band
    and the B band. The ports A, B, GATE and DUMMY_GATE are each net's Metal2 over its band, no longer
    than its landing, so that the caller draws each track only as far as its column. ROW is the row's
    Activ and RING_TOP the Metal1 of the ring's top side."""
    kind = polarity_of(polarity)
    check_switch({polarity: (w, l)}, fingers)
    cell = layout.create_cell(unique_name(layout, name or f"switch_{polarity}"))
    device = place_device(cell, transistor(layout, polarity, w, l, fingers), "switch", 0, 0)
    dummy_cell = transistor(layout, polarity, w / 2, l, fingers)
    dummy = place_device(cell, dummy_cell, "dummy", device.activ.right + rule("Act_b"), 0)
    left, right = device.activ.left, dummy.activ.right

    # bands
    top = max(gate.top for gate in device.gates)
    foot = min(gate.bottom for gate in device.gates + dummy.gates)
    gate_band = (top, top + kit.um(BUS))
    b_band = (gate_band[1] + m2_space(), gate_band[1] + m2_space() + kit.um(TRACK))
    dummy_band = (foot - kit.um(BUS), foot)
    a_band = (dummy_band[0] - m2_space() - kit.um(TRACK), dummy_band[0] - m2_space())

    # terminals and gates
    a_strips = device.strips[1 - fingers % 2::2]
    b_strips = device.strips[fingers % 2::2]
    ports = {
        "A": Port("Metal2", landing(cell, a_strips, a_band)),
        "B": Port("Metal2", landing(cell, b_strips + dummy.strips, b_band)),
        "GATE": Port("Metal2", gate_bus(cell, device.gates, a_strips, gate_band)),
        # Contact the dummy's gate over its first strip, which keeps its Metal2 out from under the B column
        "DUMMY_GATE": Port("Metal2", gate_bus(cell, dummy.gates, dummy.strips[:1], dummy_band)),
        "ROW": Port("Activ", db.Box(left, device.activ.bottom, right, device.activ.top)),
    }

    ring = surround(cell, kind.ring, kind.ring_net, ring_width, True, [])
    outer = ring.cell.bbox(kit.layer(layout, "Metal1"))
    ports["RING_TOP"] = Port("Metal1", db.Box(outer.left, outer.top - kit.um(ring_width), outer.right, outer.top))
    ports.update(ring.ports)
    return Block(cell, ports)


# SWITCH
def column_width() -> int:
    return -(-min_stack_size("Metal2", "Metal3") // (2 * GRID)) * 2 * GRID


def column_places(left: int, right: int) -> dict[str, int]:
    """Left edge of each column for a row that runs from left to right."""
    width = column_width()
    pitch = width + m2_space()
    if right - left < 2 * pitch + width:
        raise ValueError(f"A, the shield and B do not fit in {(right - left) * kit.DBU:.3f} um")
    a = snap(left)
    b = snap(right - width)
    return {
        "NGATE": a - 3 * pitch,
        "PGATE": a - 2 * pitch,
        "CLOCK_SHIELD": a - pitch,
        "A": a,
        "SHIELD": snap((a + width + b) // 2 - width // 2),
        "B": b,
    }


def switch(layout: db.Layout, devices: dict[str, tuple[float, float]], fingers: int = 1,
           ring_width: float = RING_WIDTH, name: str | None = None) -> Block:
    """A switch of one device, or a transmission gate of an nmos and a pmos, each with its half-width dummy.

    devices maps "nmos" and "pmos" to (w, l) in um, w over all fingers. Each device sits in its own ring,
    the nmos below, and Metal3 columns join the halves' tracks into the ports A, B, NGATE and PGATE,
    beside the ring nets. The nmos takes NGATE and its dummy PGATE, and the pmos PGATE and its dummy NGATE.
    Metal3 shields on the lower ring's net run beside B over B's whole length, between B and A, and beside A
    over A's whole length, between A and the clocks."""
    checked = check_switch(devices, fingers)
    cell = layout.create_cell(unique_name(layout, name or "switch"))

    # halves
    tracks: dict[str, list[db.Box]] = {net: [] for net in ("NGATE", "PGATE", "A", "B")}
    rows: list[db.Box] = []
    ring_tops: list[tuple[str, db.Box]] = []
    ports: dict[str, Port] = {}
    bottom = 0
    for polarity in [polarity for polarity in POLARITY_ORDER if polarity in checked]:
        w, l = checked[polarity]
        half = switch_half(layout, polarity, w, l, fingers, ring_width, f"{cell.name}_{polarity}")
        shift = db.Trans(0, bottom - half.bbox().bottom)
        placed = place(cell, half, shift)
        bottom = half.bbox().transformed(shift).top + kit.um(HALF_GAP)
        on, off = PHASES[polarity]
        for net, port in (("A", "A"), ("B", "B"), (on, "GATE"), (off, "DUMMY_GATE")):
            tracks[net].append(placed[port].box)
        rows.append(placed["ROW"].box)
        ring_net = polarity_of(polarity).ring_net
        ring_tops.append((ring_net, placed["RING_TOP"].box))
        ports[ring_net] = placed[ring_net]
    # Fill the gap between the rings with oxide, since the two rings' ThickGateOx edges there sit closer than TGO.e
    insert(cell, "ThickGateOx", cell.bbox())

    # columns
    places = column_places(max(row.left for row in rows), min(row.right for row in rows))
    width = column_width()
    for net, boxes in tracks.items():
        x = places[net]
        for box in boxes:
            left, right = widen(min(box.left, x), max(box.right, x + width), shortest("Metal2", box.height()))
            insert(cell, "Metal2", db.Box(left, box.bottom, right, box.top))
            draw_via_stack(cell, "Metal2", "Metal3", db.Box(x, box.bottom, x + width, box.top))
        low, high = widen(min(box.bottom for box in boxes), max(box.top for box in boxes), shortest("Metal3", width))
        ports[net] = Port("Metal3", insert(cell, "Metal3", db.Box(x, low, x + width, high)))

    # shields
    # Shield A from the clocks as well, since the PGATE column beside it alone put 1.5 fF more on A than
    # NGATE did, a charge of one sign at every edge that moved the summing nodes' common mode
    _, edge = ring_tops[0]
    for name, guarded in (("SHIELD", "B"), ("CLOCK_SHIELD", "A")):
        x = places[name]
        pad = db.Box(x, edge.bottom, x + width, edge.top)
        draw_via_stack(cell, "Metal1", "Metal3", pad)
        left, right = widen(pad.left, pad.right, shortest("Metal2", pad.height()))
        insert(cell, "Metal2", db.Box(left, pad.bottom, right, pad.top))
        span = ports[guarded].box
        insert(cell, "Metal3", db.Box(x, min(span.bottom, pad.bottom), x + width, max(span.top, pad.top)))
    return finish(cell, ports)
