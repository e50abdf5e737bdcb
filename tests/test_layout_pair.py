import klayout.db as db
import pytest

from orchardcells.layout import kit
from orchardcells.layout.block import Block
from orchardcells.layout.pair import common_centroid_pair, lower_order
from orchardcells.layout.vias import GRID


pytestmark = pytest.mark.usefixtures("pdk")


CASES = {
    "ota": dict(polarity="nmos", w=5, l=2, units=4, fingers=2),
    "small": dict(polarity="nmos", w=2, l=1, units=2, fingers=1),
    "pmos": dict(polarity="pmos", w=4, l=1, units=4, fingers=2),
    "six": dict(polarity="nmos", w=2, l=0.5, units=6, fingers=2, dummies=2),
    "pmos_odd": dict(polarity="pmos", w=3, l=0.5, units=2, fingers=3),
}

SIGNALS = ["G_A", "G_B", "D_A", "D_B", "S"]


def build(layout, name: str) -> Block:
    return common_centroid_pair(layout, **CASES[name])


def ring_net(name: str) -> str:
    return "VSS" if CASES[name]["polarity"] == "nmos" else "VDD"


def flat(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


# CONNECTIVITY
class Nets:
    """Nets of the drawn layers, with the channels of every finger."""

    def __init__(self, block: Block):
        layout = block.cell.layout()
        self.block = block
        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, block.cell, []))
        names = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
        self.layers = {name: self.extraction.make_layer(kit.layer(layout, name), name) for name in names}
        self.layers["diffusion"] = self.layers["Activ"] - self.layers["GatPoly"]
        self.extraction.register(self.layers["diffusion"], "diffusion")
        chain = ["diffusion", "Cont", "Metal1", "Via1", "Metal2"]
        for name in chain + ["GatPoly"]:
            self.extraction.connect(self.layers[name])
        for lower, upper in zip(chain, chain[1:]):
            self.extraction.connect(self.layers[lower], self.layers[upper])
        self.extraction.connect(self.layers["GatPoly"], self.layers["Cont"])
        self.extraction.extract_netlist()
        self.ports = {name: self.at(port.layer, port.box.center()) for name, port in block.ports.items()}

    def probe(self, layer: str, point: db.Point):
        net = self.extraction.probe_net(self.layers[layer], point)
        assert net is not None, (layer, point)
        return net

    def at(self, layer: str, point: db.Point) -> int:
        return self.probe(layer, point).cluster_id

    def owner(self, layer: str, point: db.Point) -> str:
        found = self.at(layer, point)
        names = [name for name, net in self.ports.items() if net == found]
        assert len(names) == 1, (layer, point, names)
        return names[0]

    def rows(self) -> list[list[db.Box]]:
        """Channel boxes of each row from the bottom, left to right."""
        channels = flat(self.block.cell, "GatPoly") & flat(self.block.cell, "Activ")
        found = {}
        for channel in channels.each():
            found.setdefault(channel.bbox().bottom, []).append(channel.bbox())
        return [sorted(found[bottom], key=lambda box: box.left) for bottom in sorted(found)]

    def shapes(self, port: str, layer: str) -> db.Region:
        net = self.probe(self.block.ports[port].layer, self.block.ports[port].box.center())
        return self.extraction.shapes_of_net(net, self.layers[layer], True).merged()


def unit_channels(nets: Nets, ring: str) -> dict[str, list[db.Box]]:
    found = {"A": [], "B": []}
    for row in nets.rows():
        for channel in row:
            owner = nets.owner("GatPoly", channel.center())
            if owner != ring:
                found[owner[-1]].append(channel)
    return found


# PORTS
@pytest.mark.parametrize("name", CASES)
def test_every_port_sits_on_its_metal(layout, name):
    block = build(layout, name)
    assert set(block.ports) == set(SIGNALS) | {ring_net(name)}
    assert {block.ports[port].layer for port in SIGNALS} == {"Metal2"}
    assert block.ports[ring_net(name)].layer == "Metal1"
    for port_name, port in block.ports.items():
        assert not port.box.empty() and port.box.area() > 0, port_name
        assert (db.Region(port.box) - flat(block.cell, port.layer)).is_empty(), port_name


@pytest.mark.parametrize("name", CASES)
def test_ports_are_separate_nets(layout, name):
    nets = Nets(build(layout, name))
    assert len(set(nets.ports.values())) == len(nets.ports)


# GUARD RING
@pytest.mark.parametrize("name", CASES)
def test_one_closed_tap_ring_holds_every_gate_and_diffusion(layout, name):
    block = build(layout, name)
    activ = flat(block.cell, "Activ")
    implant = flat(block.cell, "pSD")
    taps = activ & implant if CASES[name]["polarity"] == "nmos" else activ - implant
    assert taps.count() == 1
    ring = next(iter(taps.each()))
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (flat(block.cell, "GatPoly") - hole).is_empty()
    assert ((activ - taps) - hole).is_empty()
    assert (db.Region(ring) - flat(block.cell, "Metal1")).is_empty()
    oxide = db.Region(ring).sized(kit.um(kit.rules()["TGO_a"]))
    assert (oxide - flat(block.cell, "ThickGateOx")).is_empty()
    nets = Nets(block)
    far_side = db.Point(ring.bbox().left + 100, ring.bbox().center().y)
    assert nets.at("Metal1", far_side) == nets.ports[ring_net(name)]


def test_ring_net_names_the_ring_port(layout):
    block = common_centroid_pair(layout, **CASES["small"], ring_net="AVSS")
    assert set(block.ports) == set(SIGNALS) | {"AVSS"}


# DUMMIES
@pytest.mark.parametrize("name", CASES)
def test_dummies_sit_at_both_ends_of_both_rows_on_the_ring_net(layout, name):
    nets = Nets(build(layout, name))
    ring = nets.ports[ring_net(name)]
    dummies = CASES[name].get("dummies", 1)
    rows = nets.rows()
    assert len(rows) == 2
    for row in rows:
        owner = [nets.at("GatPoly", channel.center()) for channel in row]
        assert owner[:dummies] == [ring] * dummies and owner[-dummies:] == [ring] * dummies
        assert ring not in owner[dummies:-dummies]
        for channel in row[:dummies] + row[-dummies:]:
            for x in (channel.left - 100, channel.right + 100):
                assert nets.at("diffusion", db.Point(x, channel.center().y)) == ring


# ORDER AND CONNECTIONS
@pytest.mark.parametrize("name", CASES)
def test_rows_read_back_abba_below_and_baab_above(layout, name):
    nets = Nets(build(layout, name))
    fingers = CASES[name]["fingers"]
    ring = ring_net(name)
    read = []
    for row in nets.rows():
        owners = [nets.owner("GatPoly", channel.center()) for channel in row]
        units = [owner[-1] for owner in owners if owner != ring]
        groups = [units[index : index + fingers] for index in range(0, len(units), fingers)]
        assert all(group == group[:1] * fingers for group in groups)
        read.append("".join(group[0] for group in groups))
    expected = "".join(lower_order(CASES[name]["units"]))
    assert read == [expected, expected.translate(str.maketrans("AB", "BA"))]


@pytest.mark.parametrize("name", CASES)
def test_each_channel_joins_the_source_and_its_own_drain(layout, name):
    nets = Nets(build(layout, name))
    for device, channels in unit_channels(nets, ring_net(name)).items():
        for channel in channels:
            y = channel.center().y
            sides = {nets.owner("diffusion", db.Point(x, y)) for x in (channel.left - 100, channel.right + 100)}
            assert sides == {"S", f"D_{device}"}, (device, channel)


# MATCHING
@pytest.mark.parametrize("name", CASES)
def test_both_centroids_sit_on_the_array_centre(layout, name):
    channels = unit_channels(Nets(build(layout, name)), ring_net(name))

    def centroid(boxes: list[db.Box]) -> tuple[float, float]:
        area = sum(box.area() for box in boxes)
        return (
            sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area,
        )

    a, b = centroid(channels["A"]), centroid(channels["B"])
    everything = db.Region()
    for box in channels["A"] + channels["B"]:
        everything.insert(box)
    centre = everything.bbox().center()
    for axis in (0, 1):
        assert abs(a[axis] - b[axis]) <= GRID
        assert abs(a[axis] - (centre.x, centre.y)[axis]) <= GRID


@pytest.mark.parametrize("name", CASES)
def test_channel_width_of_each_device_is_units_times_w(layout, name):
    case = CASES[name]
    channels = unit_channels(Nets(build(layout, name)), ring_net(name))
    for device in ("A", "B"):
        assert len(channels[device]) == case["units"] * case["fingers"]
        assert sum(box.height() for box in channels[device]) == kit.um(case["units"] * case["w"])
        assert {box.width() for box in channels[device]} == {kit.um(case["l"])}


@pytest.mark.parametrize("name", CASES)
def test_gate_and_drain_wiring_is_the_same_for_both_devices(layout, name):
    nets = Nets(build(layout, name))
    nets_of = {port: nets.shapes(port, "Metal2") for port in SIGNALS}
    lower = {port: nets.shapes(port, "Metal1") + nets.shapes(port, "GatPoly") for port in SIGNALS}

    def crossings(port: str) -> tuple[int, int]:
        others = [other for other in SIGNALS if other != port]
        over = sum((lower[port] & nets_of[other]).area() for other in others)
        under = sum((nets_of[port] & lower[other]).area() for other in others)
        return over, under

    for kind in ("G", "D"):
        a, b = f"{kind}_A", f"{kind}_B"
        for layer in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
            assert nets.shapes(a, layer).area() == nets.shapes(b, layer).area(), (a, layer)
        assert nets.shapes(a, "Via1").count() == nets.shapes(b, "Via1").count()
        assert crossings(a) == crossings(b), a


# GARBLED ARGUMENTS
def test_lower_row_order():
    assert lower_order(2) == list("AB")
    assert lower_order(4) == list("ABBA")
    assert lower_order(6) == list("ABBAAB")
    for units in range(2, 13, 2):
        order = lower_order(units)
        assert order.count("A") == order.count("B") == units // 2


@pytest.mark.parametrize(
    "arguments",
    [
        dict(units=3),
        dict(units=1),
        dict(units=0),
        dict(units=-2),
        dict(units=4.0),
        dict(polarity="nfet"),
        dict(w=-5),
        dict(l=0),
        dict(w=5.01),
        dict(fingers=0),
        dict(dummies=-1),
        dict(ring_width=0.1),
        dict(ring_net="S"),
        dict(ring_net="D_B"),
    ],
)
def test_garbled_arguments_raise(layout, arguments):
    with pytest.raises(ValueError):
        common_centroid_pair(layout, **{**CASES["ota"], **arguments})
