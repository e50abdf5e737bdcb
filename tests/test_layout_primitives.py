import klayout.db as db
import pytest

from orchardcells.layout import kit, primitives, routing
from orchardcells.layout.block import Block, label_ports, place
from orchardcells.layout.rows import interdigitate


pytestmark = pytest.mark.usefixtures("pdk")


BUILDERS = {
    "nmos_mirror": lambda layout: primitives.mirror(layout, "nmos", 1, 0.5, {"A": 2, "B": 2}),
    "pmos_mirror": lambda layout: primitives.mirror(
        layout, "pmos", 0.6, 0.4, {"REF": 1, "OUT": 2}, fingers=1, dummies=2
    ),
    "nmos_cascode": lambda layout: primitives.cascode_mirror(layout, "nmos", 1, 0.5, {"A": 1, "B": 2}, cascode_l=0.45),
    "pmos_cascode": lambda layout: primitives.cascode_mirror(layout, "pmos", 0.6, 0.4, {"A": 1, "B": 1}, fingers=1),
    "resistor": lambda layout: primitives.resistor(layout, 0.5, 2, 3),
}

PORTS = {
    "nmos_mirror": {"G", "S", "D_A", "D_B", "VSS"},
    "pmos_mirror": {"G", "S", "D_REF", "D_OUT", "VDD"},
    "nmos_cascode": {"G", "GC", "S", "D_A", "D_B", "M_A", "M_B", "VSS"},
    "pmos_cascode": {"G", "GC", "S", "D_A", "D_B", "M_A", "M_B", "VDD"},
    "resistor": {"PLUS", "MINUS", "VSS"},
}

MIRRORS = ["nmos_mirror", "pmos_mirror", "nmos_cascode", "pmos_cascode"]


def flat(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def ring_net(block: Block) -> str:
    return next(name for name in block.ports if name in ("VSS", "VDD"))


# PORTS
@pytest.mark.parametrize("name", BUILDERS)
def test_every_port_sits_on_its_metal(layout, name):
    block = BUILDERS[name](layout)
    assert set(block.ports) == PORTS[name]
    for port_name, port in block.ports.items():
        assert not port.box.empty() and port.box.area() > 0, port_name
        assert (db.Region(port.box) - flat(block.cell, port.layer)).is_empty(), port_name


def test_place_moves_ports_with_the_block(layout):
    block = BUILDERS["nmos_mirror"](layout)
    parent = layout.create_cell("parent")
    turn = db.Trans(db.Trans.R90, 3000, -2000)
    ports = place(parent, block, turn)
    assert ports["G"].box == block.ports["G"].box.transformed(turn)
    assert (db.Region(ports["D_A"].box) - flat(parent, "Metal2")).is_empty()


def test_labels_sit_on_the_label_layer(layout):
    block = BUILDERS["resistor"](layout)
    label_ports(block.cell, block.ports)
    texts = {
        shape.text.string: shape.text.trans.disp
        for shape in block.cell.shapes(kit.layer(layout, "Metal2.label")).each()
    }
    assert texts == {"PLUS": block.ports["PLUS"].box.center(), "MINUS": block.ports["MINUS"].box.center()}


# GUARD RINGS
def tap_region(block: Block, name: str) -> db.Region:
    activ = flat(block.cell, "Activ")
    implant = flat(block.cell, "pSD")
    if name == "resistor":
        return activ
    return activ & implant if name.startswith("nmos") else activ - implant


@pytest.mark.parametrize("name", BUILDERS)
def test_guard_ring_is_one_closed_ring_around_the_devices(layout, name):
    block = BUILDERS[name](layout)
    taps = tap_region(block, name)
    assert taps.count() == 1
    ring = next(iter(taps.each()))
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (flat(block.cell, "GatPoly") - hole).is_empty()
    assert ((flat(block.cell, "Activ") - taps) - hole).is_empty()
    outer = ring.bbox()
    inner = hole.bbox()
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    contacts = flat(block.cell, "Cont")
    for side in sides:
        assert not (contacts & db.Region(side)).is_empty()
    assert (db.Region(ring) - flat(block.cell, "Metal1")).is_empty()


@pytest.mark.parametrize("maker", [primitives.ptap_ring, primitives.ntap_ring])
def test_tap_ring_keeps_its_inner_box_free(layout, maker):
    inner = db.Box(0, 0, 4000, 2000)
    block = maker(layout, inner, 0.5)
    activ = flat(block.cell, "Activ")
    assert (activ & db.Region(inner)).is_empty()
    assert activ.count() == 1 and next(iter(activ.each())).holes() == 1
    if maker is primitives.ntap_ring:
        assert (db.Region(inner) - flat(block.cell, "NWell")).is_empty()


# DUMMIES
def connectivity(cell: db.Cell):
    layout = cell.layout()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
    layers = {name: extraction.make_layer(kit.layer(layout, name), name) for name in names}
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    extraction.register(layers["diffusion"], "diffusion")
    chain = ["diffusion", "Cont", "Metal1", "Via1", "Metal2"]
    for name in chain + ["GatPoly"]:
        extraction.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.connect(layers["GatPoly"], layers["Cont"])
    extraction.extract_netlist()
    return extraction, layers


def net_at(extraction, layer, point: db.Point) -> int:
    net = extraction.probe_net(layer, point)
    assert net is not None, point
    return net.cluster_id


@pytest.mark.parametrize("name", MIRRORS)
def test_dummies_sit_at_both_ends_of_every_row(layout, name):
    block = BUILDERS[name](layout)
    extraction, layers = connectivity(block.cell)
    ring = net_at(extraction, layers["Metal1"], block.ports[ring_net(block)].box.center())
    channels = flat(block.cell, "GatPoly") & flat(block.cell, "Activ")
    rows = {}
    for channel in channels.each():
        rows.setdefault(channel.bbox().bottom, []).append(channel.bbox())
    assert len(rows) == (2 if "cascode" in name else 1)
    for index, bottom in enumerate(sorted(rows)):
        gates = sorted(rows[bottom], key=lambda box: box.left)
        gate_port = "GC" if index == 1 else "G"
        bias = net_at(extraction, layers["Metal2"], block.ports[gate_port].box.center())
        owner = [net_at(extraction, layers["GatPoly"], gate.center()) for gate in gates]
        ends = next(index for index, net in enumerate(owner) if net != ring)
        assert ends >= 1
        assert owner == [ring] * ends + [bias] * (len(gates) - 2 * ends) + [ring] * ends
        for gate in gates[:ends] + gates[-ends:]:
            for x in (gate.left - 100, gate.right + 100):
                assert net_at(extraction, layers["diffusion"], db.Point(x, gate.center().y)) == ring


def test_pattern_and_dummy_count_set_the_row(layout):
    block = primitives.mirror(layout, "nmos", 1, 0.5, {"A": 1, "B": 2}, pattern="BAB", dummies=2, fingers=2)
    channels = flat(block.cell, "GatPoly") & flat(block.cell, "Activ")
    assert channels.count() == 3 * 2 + 2 * 2


def test_default_order_interdigitates():
    assert interdigitate({"A": 2, "B": 2}) == list("ABBA")
    order = interdigitate({"REF": 2, "OUT": 4})
    assert order == order[::-1]
    assert order.count("REF") == 2 and order.count("OUT") == 4


# GARBLED ARGUMENTS
@pytest.mark.parametrize(
    "build",
    [
        lambda layout: primitives.mirror(layout, "nfet", 1, 0.5, {"A": 1}),
        lambda layout: primitives.mirror(layout, "nmos", 1, 0.5, {"A": 0, "B": 2}),
        lambda layout: primitives.mirror(layout, "nmos", 1, 0.5, {}),
        lambda layout: primitives.mirror(layout, "nmos", -1, 0.5, {"A": 1}),
        lambda layout: primitives.mirror(layout, "pmos", 1, 0.5, {"A": 1}, fingers=0),
        lambda layout: primitives.mirror(layout, "nmos", 1, 0.5, {"A": 2, "B": 2}, pattern="ABA"),
        lambda layout: primitives.mirror(layout, "nmos", 1, 0.5, {"A": 1}, dummies=-1),
        lambda layout: primitives.cascode_mirror(layout, "xmos", 1, 0.5, {"A": 1}),
        lambda layout: primitives.cascode_mirror(layout, "nmos", 1, 0.5, {"A": 1}, cascode_w=-2),
        lambda layout: primitives.resistor(layout, -1, 10, 2),
        lambda layout: primitives.resistor(layout, 1, 10, 0),
        lambda layout: primitives.via_stack(layout, "Metal1", "Metal2", -0.5, 0.5),
        lambda layout: primitives.via_stack(layout, "Metal2", "Metal1", 0.5, 0.5),
        lambda layout: primitives.ptap_ring(layout, db.Box(0, 0, 2000, 2000), -0.5),
    ],
)
def test_garbled_arguments_raise(layout, build):
    with pytest.raises(ValueError):
        build(layout)


# VIA STACKS AND ROUTING
def test_via_stack_lands_cuts_inside_both_metals(layout):
    block = primitives.via_stack(layout, "Metal1", "Metal3", 1, 0.5)
    for cut in ("Via1", "Via2"):
        cuts = flat(block.cell, cut)
        assert cuts.count() >= 2
        assert (cuts - db.Region(block.ports["Metal1"].box)).is_empty()


def test_routes_join_their_end_points(layout):
    cell = layout.create_cell("routes")
    start, end = db.Point(0, 0), db.Point(4000, 3000)
    legs = routing.l_route(cell, "Metal2", start, end, 0.4)
    assert legs[0].contains(start) and legs[1].contains(end)
    assert flat(cell, "Metal2").count() == 1
    boxes = routing.via_route(cell, "Metal1", db.Point(10000, 0), "Metal2", db.Point(14000, 3000), 0.4)
    assert boxes[1].contains(db.Point(14000, 0))
    assert not (flat(cell, "Via1") & db.Region(boxes[1])).is_empty()
    with pytest.raises(ValueError):
        routing.wire(cell, "Metal1", db.Point(0, 0), db.Point(1000, 1000), 0.2)
