import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from orchardcells import sizing
from orchardcells.layout import kit
from orchardcells.layout.block import Block, Port, label_ports, place
from orchardcells.layout.capacitors import capacitor_array
from orchardcells.layout.channel import PAD, RISER_WIDTH, Risers, draw_tracks, drop, end_pad, pad_box, track_layout
from orchardcells.layout.pair import common_centroid_pair
from orchardcells.layout.primitives import mirror, resistor
from orchardcells.layout.rows import rule
from orchardcells.layout.vias import draw_via_stack, snap

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "CMFB_OUT", "CMFB_IN", "ITAIL", "ILOAD", "ICMFB", "IPLOAD"]
PROBES = ["TAIL", "O1P", "O1N", "SENSE", "TGATE", "TAILM", "CTAIL", "CREF", "ZP", "ZN"]
# Channel tracks from the bottom up: nets of the lower tiers first, those of the upper tiers last
TRACKS = ["TAIL", "INP", "INN", "TAILM", "TGATE", "ITAIL", "CTAIL", "VCM", "CMFB_OUT", "CREF", "ICMFB", "ILOAD", "VSS",
          "O1P", "O1N", "SENSE", "OUTP", "OUTN", "ZP", "ZN", "CMFB_IN", "IPLOAD", "VDD"]
SUPPLIES = {"VDD", "VSS"}

# Tiers from the channel outward, each as (left of the centre outward, centre, right of the centre outward)
ABOVE = [
    (["null_p"], "drivers", ["null_n"]),
    ([], "cmfb_loads", []),
    ([], "fixed_loads", []),
    (["sense_p"], "capacitors", ["sense_n"]),
]
BELOW = [
    (["cmfb_pair", "cmfb_diodes"], "pair", ["tail_resistor"]),
    (["cmfb_tail"], "tail_cascode", []),
    ([], "tail_mirror", []),
    ([], "loads", []),
]
# The N half of a group drawn twice is the mirror image of its P half
MIRRORED = {"null_n", "sense_n"}

GAP = 3.0
CHANNEL_MARGIN = 2.0
# Widen the supply tracks to 4 um: the drivers' current along a 1.2 um VDD track dropped the CMFB loads'
# sources against the CMFB_OUT diode's and closed a positive common-mode loop (doc/ota.md, section Variants)
SUPPLY_WIDTH = 4.0
CAP_STUB = 1.0
RISER_SPACE = 1.0


@dataclass
class Group:
    block: Block
    nets: dict[str, str]


@dataclass
class Placed:
    name: str
    ports: dict[str, Port]
    nets: dict[str, str]
    outline: db.Box


def groups(layout: db.Layout, table: dict) -> dict[str, Group]:
    """Every device group of the OTA as its primitive and its port-to-net map."""
    pair, tail, n, p = table["pair"], table["tail"], table["nmos"], table["pmos"]
    driver, cmfb_pair, caps = table["driver"], table["cmfb_pair"], table["capacitors"]

    def rppd(name: str, key: str) -> Block:
        r = table[key]
        return resistor(layout, r["w"], r["segment_l"], r["segments"], name=f"ota_{name}")

    found = {
        "pair": Group(common_centroid_pair(layout, "nmos", pair["w"], pair["l"], pair["units"], pair["fingers"],
                                           name="ota_pair"),
                      {"G_A": "INP", "G_B": "INN", "D_A": "O1P", "D_B": "O1N", "S": "TAIL", "VSS": "VSS"}),
        "tail_mirror": Group(mirror(layout, "nmos", tail["w"], tail["l"],
                                    {"diode": tail["diode_units"], "tail": tail["tail_units"]},
                                    fingers=tail["fingers"], name="ota_tail_mirror"),
                             {"G": "TGATE", "S": "VSS", "D_diode": "TGATE", "D_tail": "TAILM", "VSS": "VSS"}),
        "tail_cascode": Group(mirror(layout, "nmos", tail["cascode_w"], tail["cascode_l"],
                                     {"cascode": tail["tail_units"]}, fingers=tail["fingers"],
                                     name="ota_tail_cascode"),
                              {"G": "ITAIL", "S": "TAILM", "D_cascode": "TAIL", "VSS": "VSS"}),
        "tail_resistor": Group(resistor(layout, tail["resistor"]["w"], tail["resistor"]["segment_l"],
                                        tail["resistor"]["segments"], name="ota_tail_resistor"),
                               {"PLUS": "ITAIL", "MINUS": "TGATE", "VSS": "VSS"}),
        "loads": Group(mirror(layout, "nmos", n["w"], n["l"],
                              {"load_diode": n["load_diode_units"], "load_p": n["load_units"],
                               "load_n": n["load_units"]}, fingers=n["fingers"], name="ota_loads"),
                       {"G": "ILOAD", "S": "VSS", "D_load_diode": "ILOAD", "D_load_p": "OUTP", "D_load_n": "OUTN",
                        "VSS": "VSS"}),
        "cmfb_tail": Group(mirror(layout, "nmos", n["w"], n["l"],
                                  {"cmfb_diode": n["cmfb_diode_units"], "cmfb_tail": n["cmfb_tail_units"]},
                                  fingers=n["fingers"], name="ota_cmfb_tail"),
                           {"G": "ICMFB", "S": "VSS", "D_cmfb_diode": "ICMFB", "D_cmfb_tail": "CTAIL",
                            "VSS": "VSS"}),
        "fixed_loads": Group(mirror(layout, "pmos", p["w"], p["l"],
                                    {"pload_diode": p["pload_diode_units"], "fixed_p": p["fixed_load_units"],
                                     "fixed_n": p["fixed_load_units"]}, fingers=p["fingers"],
                                    name="ota_fixed_loads"),
                             {"G": "IPLOAD", "S": "VDD", "D_pload_diode": "IPLOAD", "D_fixed_p": "O1P",
                              "D_fixed_n": "O1N", "VDD": "VDD"}),
        # Name the N half first, which puts O1N's track beside the gate bus here, as O1P's is beside
        # the IPLOAD diode's in the fixed loads, so that both halves see one bias track alongside
        "cmfb_loads": Group(mirror(layout, "pmos", p["w"], p["l"],
                                   {"cmfb_n": p["cmfb_load_units"], "cmfb_p": p["cmfb_load_units"]},
                                   fingers=p["fingers"], name="ota_cmfb_loads"),
                            {"G": "CMFB_IN", "S": "VDD", "D_cmfb_p": "O1P", "D_cmfb_n": "O1N", "VDD": "VDD"}),
        "cmfb_diodes": Group(common_centroid_pair(layout, "pmos", p["w"], p["l"], p["cmfb_diode_units"],
                                                  p["fingers"], name="ota_cmfb_diodes"),
                             {"G_A": "CMFB_OUT", "D_A": "CMFB_OUT", "G_B": "CREF", "D_B": "CREF", "S": "VDD",
                              "VDD": "VDD"}),
        "drivers": Group(common_centroid_pair(layout, "pmos", driver["w"], driver["l"], driver["units"],
                                              driver["fingers"], name="ota_drivers"),
                         {"G_A": "O1P", "D_A": "OUTP", "G_B": "O1N", "D_B": "OUTN", "S": "VDD", "VDD": "VDD"}),
        "cmfb_pair": Group(common_centroid_pair(layout, "nmos", cmfb_pair["w"], cmfb_pair["l"], cmfb_pair["units"],
                                                cmfb_pair["fingers"], name="ota_cmfb_pair"),
                           {"G_A": "SENSE", "D_A": "CMFB_OUT", "G_B": "VCM", "D_B": "CREF", "S": "CTAIL",
                            "VSS": "VSS"}),
        "capacitors": Group(capacitor_array(layout, caps["unit_w"], caps["unit_l"],
                                            {"miller_p": caps["miller_units"], "miller_n": caps["miller_units"],
                                             "shunt_p": caps["shunt_units"], "shunt_n": caps["shunt_units"]},
                                            name="ota_capacitors"),
                            {"T_miller_p": "ZP", "B_miller_p": "OUTP", "T_miller_n": "ZN", "B_miller_n": "OUTN",
                             "T_shunt_p": "SENSE", "B_shunt_p": "OUTP", "T_shunt_n": "SENSE", "B_shunt_n": "OUTN",
                             "DUMMY": "VSS"}),
    }
    for side in ("p", "n"):
        upper = side.upper()
        found[f"null_{side}"] = Group(rppd(f"null_{side}", "nulling_resistor"),
                                      {"PLUS": f"O1{upper}", "MINUS": f"Z{upper}", "VSS": "VSS"})
        found[f"sense_{side}"] = Group(rppd(f"sense_{side}", "sense_resistor"),
                                       {"PLUS": f"OUT{upper}", "MINUS": "SENSE", "VSS": "VSS"})
    return found


def orientation(name: str) -> db.Trans:
    """Turn the capacitor array so that its P buses run up its left side and its N buses up its right."""
    if name == "capacitors":
        return db.Trans(db.Trans.M45)
    if name in MIRRORED:
        return db.Trans(db.Trans.M90)
    return db.Trans()


def place_tiers(cell: db.Cell, found: dict[str, Group], tiers: list[tuple], start: int, upward: bool) -> list[Placed]:
    """Each tier centred on x = 0, its blocks flush with the tier's edge nearest the channel."""
    placed = []
    edge = start
    for left, centre, right in tiers:
        turned = {name: orientation(name) for name in left + [centre] + right}
        boxes = {name: found[name].block.bbox().transformed(turned[name]) for name in turned}
        xs = {centre: -(boxes[centre].width() // 2 - (boxes[centre].width() // 2) % 10)}
        x = xs[centre]
        for name in left:
            x -= kit.um(GAP) + boxes[name].width()
            xs[name] = x
        x = xs[centre] + boxes[centre].width()
        for name in right:
            xs[name] = x + kit.um(GAP)
            x = xs[name] + boxes[name].width()
        height = max(box.height() for box in boxes.values())
        for name, box in boxes.items():
            y = edge if upward else edge - box.height()
            shift = db.Trans(xs[name] - box.left, y - box.bottom) * turned[name]
            group = found[name]
            ports = place(cell, group.block, shift)
            placed.append(Placed(name, ports, group.nets, group.block.bbox().transformed(shift)))
        edge = edge + height + kit.um(GAP) if upward else edge - height - kit.um(GAP)
    return placed


@dataclass
class Landing:
    """Where a riser may stand over a port, the span it takes and how it lands on the port."""
    net: str
    left: int
    right: int
    start: int
    extent: tuple[int, int]
    half: int
    near: int
    connect: Callable[[int], None]
    key: tuple[str, str] = ("", "")

    def fixed(self) -> bool:
        return self.left == self.right


def second_half(key: tuple[str, str]) -> bool:
    return any(name[-2:] in ("_n", "_B") for name in key)


def twin(key: tuple[str, str]) -> tuple[str, str]:
    """The same port of the other half: _p and _n, and A and B of a pair, exchanged."""
    swaps = {"_p": "_n", "_n": "_p", "_A": "_B", "_B": "_A"}
    return tuple(name[:-2] + swaps[name[-2:]] if name[-2:] in swaps else name for name in key)


def landing(cell: db.Cell, port: Port, net: str, target: int) -> Landing:
    """A vertical strap lands at its end facing the channel, a band anywhere along its length."""
    if port.box.height() > port.box.width():
        x = port.box.center().x
        pad = end_pad(port, target > port.box.center().y)
        return Landing(net, x, x, pad.center().y, (pad.bottom, pad.top), kit.um(RISER_WIDTH) // 2, x,
                       lambda _: draw_via_stack(cell, port.layer, "Metal3", pad))
    half = max(kit.um(RISER_WIDTH), pad_box(port, 0).width()) // 2
    inset = half + (kit.um(PAD) if port.layer == "Metal1" else 0)
    # Start the riser on the grid, since a resistor terminal's centre may fall between grid points
    start = snap(port.box.center().y)
    return Landing(net, port.box.left + inset, port.box.right - inset, start,
                   (port.box.bottom, port.box.top), half, port.box.center().x,
                   lambda x: draw_via_stack(cell, port.layer, "Metal3", pad_box(port, x)))


def cap_stubs(cell: db.Cell, item: Placed) -> list[Landing]:
    """Carry the capacitor array's buses and dummy plate below the array, where risers can reach them."""
    layout = cell.layout()
    stub = item.outline.bottom - kit.um(CAP_STUB)
    half = kit.um(PAD) // 2
    extent = (stub - half, stub + half)

    def bus_stub(port: Port) -> Callable[[int], None]:
        def connect(x: int) -> None:
            cell.shapes(kit.layer(layout, "Metal4")).insert(
                db.Box(port.box.left, stub - half, port.box.right, port.box.bottom + kit.um(PAD)))
            draw_via_stack(cell, "Metal3", "Metal4", db.Box(x - half, stub - half, x + half, stub + half))
        return connect

    def plate_stub(port: Port) -> Callable[[int], None]:
        def connect(x: int) -> None:
            cell.shapes(kit.layer(layout, port.layer)).insert(
                db.Box(x - half, stub - half, x + half, port.box.bottom + kit.um(PAD)))
            draw_via_stack(cell, "Metal3", port.layer, db.Box(x - half, stub - half, x + half, stub + half))
        return connect

    found = []
    for name, net in item.nets.items():
        port = item.ports[name]
        if port.layer == "Metal4":
            x = port.box.center().x
            found.append(Landing(net, x, x, stub, extent, half, x, bus_stub(port)))
        else:
            # The dummy plate's strap may cross anywhere under the plate
            left, right = port.box.left + 2 * half, port.box.right - 2 * half
            found.append(Landing(net, left, right, stub, extent, half, port.box.center().x, plate_stub(port)))
    return found


def build(table: dict | None = None) -> db.Layout:
    table = table or sizing.load("ota")
    layout = kit.new_layout()
    top_cell = layout.create_cell("ota")
    found = groups(layout, table)

    # PLACEMENT
    track_y, last = track_layout(TRACKS, 0, SUPPLIES, SUPPLY_WIDTH)
    below = place_tiers(top_cell, found, BELOW, -kit.um(CHANNEL_MARGIN), False)
    above = place_tiers(top_cell, found, ABOVE, last + kit.um(CHANNEL_MARGIN), True)
    placed = below + above

    # LANDINGS
    wanted = []
    for item in placed:
        if item.name == "capacitors":
            wanted += cap_stubs(top_cell, item)
        else:
            wanted += [landing(top_cell, item.ports[name], net, track_y[net]) for name, net in item.nets.items()]
        for want, name in zip(wanted[len(wanted) - len(item.nets):], item.nets):
            want.key = (item.name, name)

    # RISERS TO THE CHANNEL
    # Fixed risers first, then the narrowest spans. A riser of one half takes the first place whose
    # mirror image is free for its twin, and the twin takes that image; a riser without a twin stands
    # near those its net already has.
    risers = Risers(space=RISER_SPACE)
    reach: dict[str, list[int]] = {net: [] for net in TRACKS}
    taken: dict[tuple[str, str], int] = {}
    wire_end = kit.um(RISER_WIDTH) // 2
    by_key = {want.key: want for want in wanted}

    def span(want: Landing) -> tuple[int, int]:
        target = track_y[want.net]
        return (min(want.extent[0], target - wire_end, want.start - wire_end),
                max(want.extent[1], target + wire_end, want.start + wire_end))

    def space(want: Landing) -> int | None:
        # Pair straps and capacitor buses stand at their own pitch, which is tighter than the riser space
        return rule("Mn_b") if want.fixed() and twin(want.key) in by_key else None

    def stand(want: Landing, x: int) -> None:
        taken[want.key] = x
        want.connect(x)
        drop(top_cell, x, want.start, track_y[want.net])
        reach[want.net].append(x)

    def mirrored(want: Landing, partner: Landing, near: int) -> bool:
        step = 10
        slots = sorted(range(-(-want.left // step) * step, want.right + 1, step), key=lambda x: (abs(x - near), x))
        for x in slots:
            if not partner.left <= -x <= partner.right or not risers.free(x, *span(want), want.half, space(want)):
                continue
            risers.take(x, *span(want), want.half, space(want))
            if risers.free(-x, *span(partner), partner.half, space(partner)):
                risers.take(-x, *span(partner), partner.half, space(partner))
                stand(want, x)
                stand(partner, -x)
                return True
            risers.used.pop()
        return False

    order = sorted(wanted, key=lambda entry: (not entry.fixed(), entry.right - entry.left, second_half(entry.key)))
    for want in order:
        if want.key in taken:
            continue
        near = want.near
        if want.net not in SUPPLIES and reach[want.net]:
            near = sorted(reach[want.net])[len(reach[want.net]) // 2]
        partner = by_key.get(twin(want.key))
        if partner is not None and partner is not want and not want.fixed() and mirrored(want, partner, near):
            continue
        stand(want, risers.claim_within(want.left, want.right, *span(want), near, want.half, space(want)))

    # CHANNEL TRACKS
    ports = draw_tracks(top_cell, track_y, reach, SUPPLIES, SUPPLY_WIDTH)
    label_ports(top_cell, ports, PORTS + PROBES)
    return layout


def main(argv: list[str]) -> int:
    target = Path(argv[1]) if len(argv) > 1 else Path("build/gds/ota.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
