import copy
import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from orchardcells import sizing
from orchardcells.blocks import switches as blocks
from orchardcells.layout import kit
from orchardcells.rules import rings
from orchardcells.schematic import switches as schematic

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(schematic.PORTS)
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
ORDER = {
    "switch_tg": ["A", "B", "NGATE", "PGATE", "VDD", "VSS"],
    "switch_refp": ["A", "B", "GATE", "GATE_BAR", "VDD"],
    "switch_refn": ["A", "B", "GATE", "GATE_BAR", "VSS"],
}
BULKS = {"nmos": "VSS", "pmos": "VDD"}
# Per cell and polarity the switch's gate and the dummy's gate
GATES = {
    "switch_tg": {"nmos": ("NGATE", "PGATE"), "pmos": ("PGATE", "NGATE")},
    "switch_refp": {"pmos": ("GATE", "GATE_BAR")},
    "switch_refn": {"nmos": ("GATE", "GATE_BAR")},
}


pytestmark = pytest.mark.usefixtures("pdk")


@lru_cache(maxsize=None)
def built(name: str) -> db.Layout:
    return blocks.build(name)


def flat(cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), layer))).merged()


def um(value: float) -> str:
    return f"{value:g}u"


# NETLIST
def subcircuit(text: str) -> tuple[str, list[str], dict[str, tuple]]:
    """Name, ports and devices of the one subcircuit of a netlist; a device is (nodes, model, w, l, ng, m)."""
    cards = [card for card in text.split("\n\n") if card.strip()]
    header = re.match(r"\.SUBCKT (\S+)\n\+ ([^\n]*)", cards[1])
    devices = {}
    for card in cards[2:]:
        found = re.match(r"(x\S+)\n\+ ([^\n]*)\n\+ (\S+)\n\+ w='([^']*)' l='([^']*)' ng='(\d+)' m='(\d+)'", card.strip())
        if found:
            name, nodes, model, w, l, ng, m = found.groups()
            devices[name] = (nodes.split(), model, w, l, int(ng), int(m))
    return header.group(1), header.group(2).split(), devices


def expected_devices(name: str, table: dict) -> dict[str, tuple]:
    devices, fingers = sizing.switch_devices(name, table)
    found = {}
    for polarity, (w, l) in devices.items():
        prefix = "xmn" if polarity == "nmos" else "xmp"
        bulk = BULKS[polarity]
        gate, dummy_gate = GATES[name][polarity]
        found[f"{prefix}_switch"] = (["B", gate, "A", bulk], MODELS[polarity], um(w), um(l), fingers, 1)
        found[f"{prefix}_dummy"] = (["B", dummy_gate, "B", bulk], MODELS[polarity], um(w / 2), um(l), fingers, 1)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_netlist_ports_come_in_order(name):
    cell, ports, _ = subcircuit(schematic.netlist(schematic.build(name)))
    assert cell == name
    assert ports == ORDER[name] == schematic.PORTS[name] == blocks.PORTS[name]


@pytest.mark.parametrize("name", CELLS)
def test_netlist_holds_each_switch_and_its_half_width_dummy(name):
    table = sizing.load("switches")
    _, _, devices = subcircuit(schematic.netlist(schematic.build(name, table)))
    assert devices == expected_devices(name, table)


@pytest.mark.parametrize("name", CELLS)
def test_committed_netlist_is_the_generators(name):
    committed = (ROOT / "netlist" / f"{name}.spice").read_text()
    assert committed == schematic.netlist(schematic.build(name))


def test_main_writes_every_netlist(tmp_path):
    assert schematic.main(["switches", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.spice" for name in CELLS)


# LAYOUT
def pcells(layout: db.Layout) -> list[tuple[str, str, str, str]]:
    found = []
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            child = instance.cell
            if child.is_pcell_variant():
                values = child.pcell_parameters_by_name()
                found.append((child.pcell_declaration().name(), values["w"], values["l"], values["ng"]))
    return sorted(found)


def expected_pcells(name: str, table: dict) -> list[tuple[str, str, str, str]]:
    devices, fingers = sizing.switch_devices(name, table)
    found = []
    for polarity, (w, l) in devices.items():
        found += [(PCELLS[polarity], um(w), um(l), str(fingers)), (PCELLS[polarity], um(w / 2), um(l), str(fingers))]
    return sorted(found)


@pytest.mark.parametrize("name", CELLS)
def test_layout_holds_the_tables_devices(name):
    assert pcells(built(name)) == expected_pcells(name, sizing.load("switches"))


def wider_gate() -> dict:
    table = copy.deepcopy(sizing.load("switches"))
    table["transmission_gate"].update(nmos_w=3.0, pmos_w=5.0)
    return table


def test_both_views_follow_a_new_size():
    table = wider_gate()
    assert pcells(blocks.build("switch_tg", table)) == expected_pcells("switch_tg", table)
    _, _, devices = subcircuit(schematic.netlist(schematic.build("switch_tg", table)))
    assert devices["xmn_dummy"][2:4] == ("1.5u", "0.45u")
    assert devices["xmp_dummy"][2:4] == ("2.5u", "0.45u")


@pytest.mark.parametrize("name", CELLS)
def test_every_port_label_sits_on_metal_of_its_layer(name):
    layout = built(name)
    cell = layout.top_cells()[0]
    found = {}
    for layer in [key for key in kit.LAYERS if key.endswith(".label")]:
        for text in db.Texts(cell.shapes(kit.layer(layout, layer))).each():
            found.setdefault(text.string, []).append((layer.split(".")[0], text.position()))
    assert sorted(found) == sorted(blocks.PORTS[name])
    for port, places in found.items():
        assert len(places) == 1, port
        metal, point = places[0]
        assert not flat(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), port


def label_nets(layout: db.Layout) -> tuple[db.LayoutToNetlist, dict, dict[str, int]]:
    cell = layout.top_cells()[0]
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    chain = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    layers = {name: extraction.make_layer(kit.layer(layout, name), name) for name in chain}
    for name in chain:
        extraction.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.extract_netlist()
    nets = {}
    for metal in ("Metal1", "Metal3"):
        for text in db.Texts(cell.shapes(kit.layer(layout, f"{metal}.label"))).each():
            nets[text.string] = extraction.probe_net(layers[metal], text.position()).cluster_id
    return extraction, layers, nets


@pytest.mark.parametrize("name", CELLS)
def test_gate_labels_reach_the_switch_and_its_dummy(name):
    layout = built(name)
    cell = layout.top_cells()[0]
    extraction, layers, nets = label_nets(layout)
    well = flat(cell, "NWell")
    channels = flat(cell, "GatPoly") & flat(cell, "Activ")
    for polarity, (gate, dummy_gate) in GATES[name].items():
        found = sorted((polygon.bbox() for polygon in channels.each()
                        if (db.Region(polygon) - well).is_empty() == (polarity == "pmos")),
                       key=lambda box: box.height())
        assert len(found) == 2, polarity
        dummy, device = found
        assert extraction.probe_net(layers["GatPoly"], device.center()).cluster_id == nets[gate]
        assert extraction.probe_net(layers["GatPoly"], dummy.center()).cluster_id == nets[dummy_gate]


@pytest.mark.parametrize("name", CELLS)
def test_outline_stays_small(name):
    box = built(name).top_cells()[0].bbox()
    assert box.area() * kit.DBU ** 2 < 200


def test_main_writes_one_gds_for_each_cell(tmp_path):
    assert blocks.main(["switches", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.gds" for name in CELLS)
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", CELLS)
def test_built_cells_pass_the_ring_check(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    built(name).write(str(path))
    block, _, found, misses = rings.check_block(path)
    assert block == name and not misses
    devices, fingers = sizing.switch_devices(name)
    assert sorted((ring.kind, len(ring.devices)) for ring in found) == sorted(
        ({"nmos": "ptap", "pmos": "ntap"}[polarity], 2 * fingers) for polarity in devices
    )


# GARBLED TABLES
def garbled(edit) -> dict:
    table = copy.deepcopy(sizing.load("switches"))
    edit(table)
    return table


GARBLED = [
    lambda table: table.pop("transmission_gate"),
    lambda table: table["transmission_gate"].pop("pmos_l"),
    lambda table: table["transmission_gate"].pop("fingers"),
    lambda table: table["transmission_gate"].update(nmos_w=0.58),
    lambda table: table["transmission_gate"].update(fingers=0),
    lambda table: table["transmission_gate"].update(pmos_w="4.0"),
]


@pytest.mark.parametrize("edit", GARBLED)
def test_garbled_table_stops_the_layout(edit):
    with pytest.raises(ValueError):
        blocks.build("switch_tg", garbled(edit))


@pytest.mark.parametrize("edit", GARBLED[:3])
def test_garbled_table_stops_the_schematic(edit):
    with pytest.raises(ValueError):
        schematic.build("switch_tg", garbled(edit))


def test_unknown_cell_raises():
    with pytest.raises(ValueError):
        sizing.switch_devices("switch_tgx")
