from collections.abc import Sequence

import klayout.db as db

from . import kit
from .block import Block, Port, unique_name
from .rings import ntap_ring, ptap_ring
from .rows import (
    BUS,
    TRACK,
    band_box,
    bands,
    build_row,
    check_dummies,
    check_transistor,
    column_pitch,
    finish,
    gate_bus,
    insert,
    landing,
    m1_space,
    m2_space,
    merged_boxes,
    polarity_of,
    rule,
    shortest,
    source_bus,
    surround,
    tie_dummy,
    track,
    transistor,
    unit_order,
)
from .vias import GRID, draw_via_stack, via_stack

__all__ = ["cascode_mirror", "mirror", "ntap_ring", "ptap_ring", "resistor", "via_stack"]

RING_WIDTH = 0.5


# MIRRORS
def mirror(layout: db.Layout, polarity: str, w: float, l: float, units: dict[str, int],
           pattern: Sequence[str] | None = None, dummies: int = 1, fingers: int = 2,
           ring_width: float = RING_WIDTH, ring_net: str | None = None, name: str | None = None) -> Block:
    """An interdigitated current mirror in one row inside its own tap ring.

    Each unit is one kit transistor of width w and length l (um) in `fingers` fingers. Sources run down
    to the S bus, gates up to the G bus, and each device's drains up to its own Metal2 track."""
    kind = polarity_of(polarity)
    check_transistor(polarity, w, l, fingers)
    order = unit_order(units, pattern)
    check_dummies(dummies)
    names = list(dict.fromkeys(order))
    cell = layout.create_cell(unique_name(layout, name or f"mirror_{polarity}"))
    device = transistor(layout, polarity, w, l, fingers)
    # Share end strips between neighbours only with an even finger count, which puts sources at both ends
    pitch = None if fingers % 2 == 0 else column_pitch(device)
    row = build_row(cell, polarity, w, l, fingers, order, dummies, 0, pitch)
    gate_end = max(gate.top for gate in row.gates())

    # sources and gates
    source_band = (row.bottom - m1_space() - kit.um(BUS), row.bottom - m1_space())
    source = source_bus(cell, row.strips(0), source_band)
    gate_band = (gate_end, gate_end + kit.um(BUS))
    gate = gate_bus(cell, row.gates(), row.strips(0), gate_band)

    # drains
    tracks = dict(zip(names, bands(gate_band[1] + m2_space(), len(names), kit.um(TRACK), m2_space())))
    for unit in row.units:
        landing(cell, unit.strips[1::2], tracks[unit.name])
    drains = {name: track(cell, row, band) for name, band in tracks.items()}

    # dummies and ring
    bars = [tie_dummy(cell, dummy, source_band) for dummy in row.dummies]
    ring = surround(cell, kind.ring, ring_net or kind.ring_net, ring_width, True, bars)

    ports = {"G": Port("Metal2", gate), "S": Port("Metal2", source)}
    ports.update({f"D_{name}": Port("Metal2", box) for name, box in drains.items()})
    ports.update(ring.ports)
    return finish(cell, ports)


def cascode_mirror(layout: db.Layout, polarity: str, w: float, l: float, units: dict[str, int],
                   pattern: Sequence[str] | None = None, dummies: int = 1, fingers: int = 2,
                   cascode_w: float | None = None, cascode_l: float | None = None,
                   ring_width: float = RING_WIDTH, ring_net: str | None = None, name: str | None = None) -> Block:
    """A cascoded mirror: each mirror unit has its cascode unit in series straight above it.

    From the bottom up run the S bus, the mirror row (w, l), the G bus, one Metal2 track per device for
    the middle nodes M_<name>, the GC bus, the cascode row (cascode_w, cascode_l) and one drain track
    per device."""
    kind = polarity_of(polarity)
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    check_transistor(polarity, w, l, fingers)
    check_transistor(polarity, cascode_w, cascode_l, fingers)
    order = unit_order(units, pattern)
    check_dummies(dummies)
    names = list(dict.fromkeys(order))
    cell = layout.create_cell(unique_name(layout, name or f"cascode_mirror_{polarity}"))
    # Split the diffusion between all units, since no strip of a cascode unit is common to its neighbours
    pitch = column_pitch(
        transistor(layout, polarity, w, l, fingers), transistor(layout, polarity, cascode_w, cascode_l, fingers)
    )
    lower = build_row(cell, polarity, w, l, fingers, order, dummies, 0, pitch)
    endcap = max(gate.top for gate in lower.gates()) - lower.top

    # bands between the rows
    gate_band = (lower.top + endcap, lower.top + endcap + kit.um(BUS))
    middle_bands = dict(zip(names, bands(gate_band[1] + m2_space(), len(names), kit.um(TRACK), m2_space())))
    cascode_gate_band = bands(middle_bands[names[-1]][1] + m2_space(), 1, kit.um(BUS), 0)[0]
    upper_bottom = cascode_gate_band[1] + endcap
    upper = build_row(cell, polarity, cascode_w, cascode_l, fingers, order, dummies, upper_bottom, pitch)

    # sources and gates
    source_band = (lower.bottom - m1_space() - kit.um(BUS), lower.bottom - m1_space())
    source = source_bus(cell, lower.strips(0), source_band)
    gate = gate_bus(cell, lower.gates(), lower.strips(0), gate_band)
    cascode_gate = gate_bus(cell, upper.gates(), upper.strips(0), cascode_gate_band)

    # middle nodes
    for below, above in zip(lower.units, upper.units):
        strips = sorted(below.strips[1::2] + above.strips[1::2], key=lambda box: box.left)
        landing(cell, strips, middle_bands[below.name])
    middles = {name: track(cell, lower, band) for name, band in middle_bands.items()}

    # cascode drains
    drain_bands = dict(zip(names, bands(upper.top + m1_space(), len(names), kit.um(TRACK), m2_space())))
    for unit in upper.units:
        landing(cell, unit.strips[0::2], drain_bands[unit.name])
    drains = {name: track(cell, upper, band) for name, band in drain_bands.items()}

    # dummies and ring
    top_band = (upper.top + m1_space(), upper.top + m1_space() + kit.um(BUS))
    bars = [tie_dummy(cell, dummy, source_band) for dummy in lower.dummies]
    bars += [tie_dummy(cell, dummy, top_band) for dummy in upper.dummies]
    ring = surround(cell, kind.ring, ring_net or kind.ring_net, ring_width, True, bars)

    ports = {"G": Port("Metal2", gate), "GC": Port("Metal2", cascode_gate), "S": Port("Metal2", source)}
    ports.update({f"D_{name}": Port("Metal2", box) for name, box in drains.items()})
    ports.update({f"M_{name}": Port("Metal2", box) for name, box in middles.items()})
    ports.update(ring.ports)
    return finish(cell, ports)


# RESISTOR
def check_resistor(w: float, segment_length: float, segments: int, dummies: int) -> None:
    rules = kit.rules()
    if w <= 0 or segment_length <= 0:
        raise ValueError(f"w = {w} and segment_length = {segment_length} must be positive")
    if kit.um(w) < kit.um(rules["Rppd_a"]) or kit.um(segment_length) < kit.um(rules["Rppd_e"]):
        raise ValueError(f"an rppd segment is at least {rules['Rppd_a']} um wide and {rules['Rppd_e']} um long")
    if kit.um(w) % (2 * GRID) or kit.um(segment_length) % GRID:
        raise ValueError("rppd sizes must sit on the grid")
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"a resistor needs a whole number of segments, at least one, not {segments!r}")
    check_dummies(dummies)


def resistor(layout: db.Layout, w: float, segment_length: float, segments: int, dummies: int = 1,
             ring_width: float = RING_WIDTH, net: str = "VSS", name: str | None = None) -> Block:
    """Straight rppd segments side by side, joined in series by Metal1 straps, in a substrate ring.

    PLUS is the bottom head of the first segment and MINUS the free head of the last, both landed on
    Metal2. Each end of the array holds `dummies` dummy segments whose heads are tied to the ring."""
    check_resistor(w, segment_length, segments, dummies)
    cell = layout.create_cell(unique_name(layout, name or "resistor"))
    body = kit.pcell(layout, "rppd", w=f"{w:g}u", l=f"{segment_length:g}u", b=0)
    heads = sorted(merged_boxes(body, "Metal1"), key=lambda box: box.bottom)
    inset = heads[0].left - merged_boxes(body, "GatPoly")[0].left
    # Keep the heads M1.b apart as well as the bodies Gat.b
    pitch = kit.um(w) + max(rule("Gat_b"), rule("M1_b") - 2 * inset)
    count = segments + 2 * dummies
    for index in range(count):
        cell.insert(db.CellInstArray(body.cell_index(), db.Trans(index * pitch, 0)))

    # implant and blocks across the gaps
    for layer in ("pSD", "EXTBlock", "SalBlock"):
        for span in merged_boxes(body, layer):
            insert(cell, layer, db.Box(span.left, span.bottom, span.right + (count - 1) * pitch, span.top))

    def head(index: int, end: int) -> db.Box:
        return heads[end].moved(index * pitch, 0)

    # series straps
    first = dummies
    last = dummies + segments - 1
    for index in range(first, last):
        end = 1 - (index - first) % 2
        insert(cell, "Metal1", head(index, end) + head(index + 1, end))
    free_end = 1 - (last - first) % 2

    # terminals
    def terminal(box: db.Box, end: int) -> db.Box:
        height = max(box.height(), shortest("Metal2", box.width()))
        if end == 0:
            pad = db.Box(box.left, box.top - height, box.right, box.top)
        else:
            pad = db.Box(box.left, box.bottom, box.right, box.bottom + height)
        insert(cell, "Metal1", pad)
        draw_via_stack(cell, "Metal1", "Metal2", pad)
        return pad

    plus = terminal(head(first, 0), 0)
    minus = terminal(head(last, free_end), free_end)

    # dummies and ring
    groups = [(0, dummies - 1), (count - dummies, count - 1)] if dummies else []
    bars = [insert(cell, "Metal1", head(left, end) + head(right, end)) for left, right in groups for end in (0, 1)]
    ring = surround(cell, ptap_ring, net, ring_width, False, bars)

    ports = {"PLUS": Port("Metal2", plus), "MINUS": Port("Metal2", minus)}
    ports.update(ring.ports)
    return finish(cell, ports)
