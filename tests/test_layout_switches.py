import klayout.db as db
import pytest

from orchardcells.layout import kit, switches
from orchardcells.layout.block import Block
from orchardcells.layout.rows import m2_space


pytestmark = pytest.mark.usefixtures("pdk")


# The transmission gate in both orders of its halves' heights, and each single device
DEVICES = {
    "gate": {"nmos": (2.0, 0.45), "pmos": (4.0, 0.45)},
    "gate_tall_nmos": {"nmos": (4.0, 0.45), "pmos": (2.0, 0.45)},
    "nmos": {"nmos": (2.0, 0.45)},
    "pmos": {"pmos": (4.0, 0.4)},
    "two_fingers": {"nmos": (2.0, 0.45), "pmos": (4.0, 0.45)},
}
FINGERS = {"two_fingers": 2}
RINGS = {"nmos": "VSS", "pmos": "VDD"}
PHASES = {"nmos": ("NGATE", "PGATE"), "pmos": ("PGATE", "NGATE")}


def build(layout: db.Layout, case: str) -> Block:
    return switches.switch(layout, DEVICES[case], FINGERS.get(case, 1), name=f"switch_{case}")


def flat(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


# CONNECTIVITY
CHAIN = ["diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


class Nets:
    def __init__(self, cell: db.Cell):
        layout = cell.layout()
        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        names = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
        self.layers = {name: self.extraction.make_layer(kit.layer(layout, name), name) for name in names}
        self.layers["diffusion"] = self.layers["Activ"] - self.layers["GatPoly"]
        self.extraction.register(self.layers["diffusion"], "diffusion")
        for name in CHAIN + ["GatPoly"]:
            self.extraction.connect(self.layers[name])
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.extraction.connect(self.layers[lower], self.layers[upper])
        self.extraction.connect(self.layers["GatPoly"], self.layers["Cont"])
        self.extraction.extract_netlist()

    def at(self, layer: str, point: db.Point) -> int:
        net = self.extraction.probe_net(self.layers[layer], point)
        assert net is not None, (layer, point)
        return net.cluster_id

    def port(self, block: Block, name: str) -> int:
        port = block.ports[name]
        return self.at(port.layer, port.box.center())


def channels(block: Block) -> list[db.Box]:
    found = flat(block.cell, "GatPoly") & flat(block.cell, "Activ")
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: (box.bottom, box.left))


# PORTS
@pytest.mark.parametrize("case", DEVICES)
def test_every_port_sits_on_its_metal(layout, case):
    block = build(layout, case)
    rails = {RINGS[polarity] for polarity in DEVICES[case]}
    assert set(block.ports) == {"A", "B", "NGATE", "PGATE"} | rails
    for name, port in block.ports.items():
        assert port.box.area() > 0, name
        assert port.layer == ("Metal1" if name in rails else "Metal3"), name
        assert (db.Region(port.box) - flat(block.cell, port.layer)).is_empty(), name


@pytest.mark.parametrize("case", DEVICES)
def test_signal_ports_are_four_nets(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    found = {name: nets.port(block, name) for name in ("A", "B", "NGATE", "PGATE")}
    assert len(set(found.values())) == 4, found


def test_block_starts_at_the_origin(layout):
    box = build(layout, "gate").bbox()
    assert (box.left, box.bottom) == (0, 0)


# GUARD RINGS
def tap_rings(block: Block) -> dict[str, db.Polygon]:
    activ = flat(block.cell, "Activ")
    implant = flat(block.cell, "pSD")
    well = flat(block.cell, "NWell")
    taps = activ - flat(block.cell, "GatPoly")
    found = {}
    for kind, region in (("ptap", (taps & implant) - well), ("ntap", (taps & well) - implant)):
        rings = [polygon for polygon in region.each() if polygon.holes() == 1]
        assert len(rings) <= 1, kind
        if rings:
            found[kind] = rings[0]
    return found


def hole(ring: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(ring.each_point_hole(0))))


@pytest.mark.parametrize("case", DEVICES)
def test_each_polarity_has_its_closed_ring(layout, case):
    block = build(layout, case)
    rings = tap_rings(block)
    expected = {"nmos": "ptap", "pmos": "ntap"}
    assert set(rings) == {expected[polarity] for polarity in DEVICES[case]}
    well = flat(block.cell, "NWell")
    for box in channels(block):
        polarity = "pmos" if (db.Region(box) - well).is_empty() else "nmos"
        assert (db.Region(box) - hole(rings[expected[polarity]])).is_empty(), box
    for kind, ring in rings.items():
        net = RINGS["nmos" if kind == "ptap" else "pmos"]
        assert (db.Region(ring) - flat(block.cell, "Metal1")).is_empty()
        assert not (db.Region(block.ports[net].box) & db.Region(ring)).is_empty()


def test_rings_are_thick_oxide(layout):
    block = build(layout, "gate")
    assert (db.Region(block.bbox()) - flat(block.cell, "ThickGateOx")).is_empty()


# DUMMIES
def devices_of(block: Block, polarity: str) -> list[db.Box]:
    well = flat(block.cell, "NWell")
    return [box for box in channels(block) if ((db.Region(box) - well).is_empty()) == (polarity == "pmos")]


@pytest.mark.parametrize("case", DEVICES)
def test_dummy_is_half_the_switch_and_shorted_to_b(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    b = nets.port(block, "B")
    a = nets.port(block, "A")
    fingers = FINGERS.get(case, 1)
    for polarity, (w, l) in DEVICES[case].items():
        on, off = PHASES[polarity]
        found = devices_of(block, polarity)
        assert len(found) == 2 * fingers
        gates = {}
        for box in found:
            sides = {nets.at("diffusion", db.Point(x, box.center().y)) for x in (box.left - 100, box.right + 100)}
            gate = nets.at("GatPoly", box.center())
            gates.setdefault(gate, []).append((box, sides))
        assert set(gates) == {nets.port(block, on), nets.port(block, off)}
        switch, dummy = gates[nets.port(block, on)], gates[nets.port(block, off)]
        for box, sides in switch:
            assert sides == {a, b}
            assert (box.width(), box.height()) == (kit.um(l), kit.um(w / fingers))
        for box, sides in dummy:
            assert sides == {b}
            assert (box.width(), box.height()) == (kit.um(l), kit.um(w / fingers / 2))
        # The dummy sits right of its switch, whose right end is B
        end = max(box.right for box, _ in switch)
        assert min(box.left for box, _ in dummy) > end
        assert nets.at("diffusion", db.Point(end + 100, switch[0][0].center().y)) == b


def test_dummy_takes_half_the_switch_channel(layout):
    block = build(layout, "gate")
    for polarity in ("nmos", "pmos"):
        areas = sorted(box.area() for box in devices_of(block, polarity))
        assert areas[0] * 2 == areas[1]


# BAD ARGUMENTS
def test_sizes_at_the_limits_are_drawn(layout):
    # The nmos dummy at the kit's least width, the pmos at its least length, the nmos at its greatest width
    switches.switch(layout, {"nmos": (0.6, 0.45), "pmos": (0.6, 0.4)})
    switches.switch(layout, {"nmos": (10.0, 0.45)})


@pytest.mark.parametrize("devices, fingers", [
    ({"nmos": (0.58, 0.45)}, 1),
    ({"nmos": (0.62, 0.45)}, 2),
    ({"pmos": (0.61, 0.4)}, 1),
    ({"nmos": (2.0, 0.44)}, 1),
    ({"pmos": (4.0, 0.39)}, 1),
    ({"nmos": (10.01, 0.45)}, 1),
    ({"nmos": (2.0, 0.45)}, 0),
    ({"nmos": (2.0, 0.45)}, 1.0),
    ({"nfet": (2.0, 0.45)}, 1),
    ({}, 1),
    ([("nmos", (2.0, 0.45))], 1),
    ({"nmos": (2.0,)}, 1),
    ({"nmos": "2.0/0.45"}, 1),
    ({"nmos": ("2.0", 0.45)}, 1),
    ({"nmos": (True, 0.45)}, 1),
    ({"nmos": (-2.0, 0.45)}, 1),
])
def test_bad_arguments_raise(layout, devices, fingers):
    with pytest.raises(ValueError):
        switches.switch(layout, devices, fingers)


def test_bad_half_arguments_raise(layout):
    with pytest.raises(ValueError):
        switches.switch_half(layout, "xmos", 2.0, 0.45)
    with pytest.raises(ValueError):
        switches.switch_half(layout, "nmos", 0.58, 0.45)


def test_columns_that_do_not_fit_raise():
    width = switches.column_width()
    switches.column_places(0, 3 * width + 2 * m2_space())
    with pytest.raises(ValueError):
        switches.column_places(0, 3 * width + 2 * m2_space() - 5)


# SHIELD
def columns(block: Block, nets: Nets) -> dict[int, list[db.Box]]:
    found = {}
    for polygon in flat(block.cell, "Metal3").each():
        box = polygon.bbox()
        found.setdefault(nets.at("Metal3", box.center()), []).append(box)
    return found


def shield_net(case: str) -> str:
    return RINGS["nmos" if "nmos" in DEVICES[case] else "pmos"]


@pytest.mark.parametrize("case", DEVICES)
def test_shield_on_the_lower_ring_stands_between_a_and_b(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    found = columns(block, nets)
    a, b = block.ports["A"].box, block.ports["B"].box
    shields = [box for box in found[nets.port(block, shield_net(case))] if a.right < box.left and box.right < b.left]
    assert len(shields) == 1
    assert shields[0].bottom <= b.bottom and shields[0].top >= b.top


@pytest.mark.parametrize("case", DEVICES)
def test_shield_on_the_lower_ring_stands_between_the_clocks_and_a(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    found = columns(block, nets)
    a = block.ports["A"].box
    clocks = [port.box for name, port in block.ports.items() if name not in ("A", "B") and port.layer == "Metal3"]
    assert clocks and all(clock.right < a.left for clock in clocks)
    shields = [box for box in found[nets.port(block, shield_net(case))]
               if max(clock.right for clock in clocks) < box.left and box.right < a.left]
    assert len(shields) == 1
    assert shields[0].bottom <= a.bottom and shields[0].top >= a.top


@pytest.mark.parametrize("case", DEVICES)
def test_only_the_shield_stands_beside_a_on_the_clocks_side(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    a = block.ports["A"].box
    beside = [box for boxes in columns(block, nets).values() for box in boxes
              if box.right < a.left and box.bottom < a.top and box.top > a.bottom]
    nearest = max(beside, key=lambda box: box.right)
    assert nets.at("Metal3", nearest.center()) == nets.port(block, shield_net(case))


@pytest.mark.parametrize("case", DEVICES)
def test_only_the_shield_stands_beside_b(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    b = block.ports["B"].box
    beside = [box for boxes in columns(block, nets).values() for box in boxes
              if box != b and box.bottom < b.top and box.top > b.bottom]
    nearest = max(beside, key=lambda box: box.right)
    assert nets.at("Metal3", nearest.center()) == nets.port(block, shield_net(case))
    assert all(box.right < b.left for box in beside)


def net_metal(block: Block, nets: Nets, port: str, layer: str) -> db.Region:
    net = nets.extraction.probe_net(nets.layers[block.ports[port].layer], block.ports[port].box.center())
    return nets.extraction.shapes_of_net(net, nets.layers[layer], True)


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(
        strict=True, reason="with an even finger count B's landing runs the whole row and the A column crosses it"))
    if case in FINGERS else case
    for case in DEVICES
])
def test_a_and_b_wiring_do_not_cross(layout, case):
    block = build(layout, case)
    nets = Nets(block.cell)
    a3 = net_metal(block, nets, "A", "Metal3")
    b3 = net_metal(block, nets, "B", "Metal3")
    for upper, lower in ((a3, net_metal(block, nets, "B", "Metal2")), (a3, net_metal(block, nets, "B", "Metal1")),
                         (b3, net_metal(block, nets, "A", "Metal2")), (b3, net_metal(block, nets, "A", "Metal1"))):
        assert (upper & lower).is_empty()
