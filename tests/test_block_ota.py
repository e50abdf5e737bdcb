import copy
from functools import lru_cache

import klayout.db as db
import pytest

from orchardcells import sizing
from orchardcells.blocks import ota
from orchardcells.layout import kit

LABELS = ota.PORTS + ota.PROBES
PLATES = ["Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


pytestmark = pytest.mark.usefixtures("pdk")


def fewer_miller_units() -> dict:
    table = sizing.load("ota")
    table["capacitors"]["miller_units"] = 3
    return table


TABLES = {"committed": lambda: sizing.load("ota"), "fewer_miller_units": fewer_miller_units}


@lru_cache(maxsize=None)
def built(case: str) -> tuple[db.Layout, dict]:
    table = TABLES[case]()
    return ota.build(copy.deepcopy(table)), table


def top(layout: db.Layout) -> db.Cell:
    return layout.cell("ota")


def flat(cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), layer))).merged()


def instances(layout: db.Layout) -> dict[str, list[db.Box]]:
    """Outlines of the primitives placed in the top cell, by cell name."""
    found = {}
    for instance in top(layout).each_inst():
        found.setdefault(instance.cell.name, []).append(instance.bbox())
    return found


def devices(cell: db.Cell, pcell: str, **params) -> int:
    """Kit PCell instances in the cell whose parameters hold the given values."""
    count = 0
    for instance in cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() == pcell:
            values = child.pcell_parameters_by_name()
            if all(values[key] == value for key, value in params.items()):
                count += 1
    return count


# LABELS
@pytest.mark.parametrize("name", LABELS)
def test_every_port_label_sits_on_metal_of_its_layer(name):
    layout, _ = built("committed")
    cell = top(layout)
    found = []
    for layer in [key for key in kit.LAYERS if key.endswith(".label")]:
        for text in db.Texts(cell.shapes(kit.layer(layout, layer))).each():
            if text.string == name:
                found.append((layer.split(".")[0], text.position()))
    assert len(found) == 1, found
    metal, point = found[0]
    assert flat(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_labels_name_only_ports_and_probes():
    layout, _ = built("committed")
    cell = top(layout)
    names = [text.string for layer in kit.LAYERS if layer.endswith(".label")
             for text in db.Texts(cell.shapes(kit.layer(layout, layer))).each()]
    assert sorted(names) == sorted(LABELS)


# PRIMITIVES
@pytest.mark.parametrize("case", TABLES)
def test_every_group_is_placed_once(case):
    layout, _ = built(case)
    placed = instances(layout)
    expected = ["ota_pair", "ota_tail_mirror", "ota_tail_cascode", "ota_tail_resistor", "ota_loads", "ota_cmfb_tail",
                "ota_fixed_loads", "ota_cmfb_loads", "ota_cmfb_diodes", "ota_drivers", "ota_cmfb_pair",
                "ota_capacitors", "ota_null_p", "ota_null_n", "ota_sense_p", "ota_sense_n"]
    assert {name: len(placed.get(name, [])) for name in expected} == dict.fromkeys(expected, 1)


def test_transistor_groups_hold_the_tables_units():
    layout, table = built("committed")
    pair, tail, n, p = table["pair"], table["tail"], table["nmos"], table["pmos"]
    driver, cmfb_pair = table["driver"], table["cmfb_pair"]

    def unit(w, l, fingers):
        return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)}

    counts = {
        ("ota_pair", "nmosHV", "pair"): 2 * pair["units"],
        ("ota_tail_mirror", "nmosHV", "tail"): tail["diode_units"] + tail["tail_units"],
        ("ota_loads", "nmosHV", "nmos"): n["load_diode_units"] + 2 * n["load_units"],
        ("ota_cmfb_tail", "nmosHV", "nmos"): n["cmfb_diode_units"] + n["cmfb_tail_units"],
        ("ota_fixed_loads", "pmosHV", "pmos"): p["pload_diode_units"] + 2 * p["fixed_load_units"],
        ("ota_cmfb_loads", "pmosHV", "pmos"): 2 * p["cmfb_load_units"],
        ("ota_cmfb_diodes", "pmosHV", "pmos"): 2 * p["cmfb_diode_units"],
        ("ota_drivers", "pmosHV", "driver"): 2 * driver["units"],
        ("ota_cmfb_pair", "nmosHV", "cmfb_pair"): 2 * cmfb_pair["units"],
    }
    for (cell, pcell, key), count in counts.items():
        sizes = table[key]
        assert devices(layout.cell(cell), pcell, **unit(sizes["w"], sizes["l"], sizes["fingers"])) == count, cell
    cascode = unit(tail["cascode_w"], tail["cascode_l"], tail["fingers"])
    assert devices(layout.cell("ota_tail_cascode"), "nmosHV", **cascode) == tail["tail_units"]


def test_resistors_hold_the_tables_segments():
    layout, table = built("committed")
    # Each resistor has one dummy segment at either end
    for cell, key in (("ota_tail_resistor", None), ("ota_null_p", "nulling_resistor"),
                      ("ota_null_n", "nulling_resistor"), ("ota_sense_p", "sense_resistor"),
                      ("ota_sense_n", "sense_resistor")):
        sizes = table["tail"]["resistor"] if key is None else table[key]
        segment = {"w": f"{sizes['w']:g}u", "l": f"{sizes['segment_l']:g}u"}
        assert devices(layout.cell(cell), "rppd", **segment) == sizes["segments"] + 2, cell


@pytest.mark.parametrize("case", TABLES)
def test_capacitor_groups_hold_the_tables_units(case):
    """Units whose plates sit on two nets, counted by the net of their top plate."""
    layout, table = built(case)
    cell = layout.cell("ota_capacitors")
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extraction.make_layer(kit.layer(layout, name), name) for name in PLATES}
    for name in PLATES:
        extraction.connect(layers[name])
    for lower, upper in zip(PLATES, PLATES[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.extract_netlist()
    by_top = {}
    for unit in flat(cell, "MIM").each():
        centre = unit.bbox().center()
        top_net = extraction.probe_net(layers["TopMetal1"], centre)
        bottom_net = extraction.probe_net(layers["Metal5"], centre)
        if top_net.cluster_id != bottom_net.cluster_id:
            by_top[top_net.cluster_id] = by_top.get(top_net.cluster_id, 0) + 1
    caps = table["capacitors"]
    assert sorted(by_top.values()) == sorted([caps["miller_units"]] * 2 + [caps["shunt_units"]] * 2)


# SYMMETRY
@pytest.mark.parametrize("name", ["ota_pair", "ota_drivers", "ota_fixed_loads", "ota_cmfb_loads", "ota_loads",
                                  "ota_tail_cascode", "ota_tail_mirror", "ota_capacitors"])
def test_matched_groups_centre_on_the_axis(name):
    layout, _ = built("committed")
    box = instances(layout)[name][0]
    assert abs(box.left + box.right) <= 20


@pytest.mark.parametrize("stem", ["ota_null", "ota_sense"])
def test_p_and_n_resistors_mirror_about_the_axis(stem):
    layout, _ = built("committed")
    placed = instances(layout)
    left, right = placed[f"{stem}_p"][0], placed[f"{stem}_n"][0]
    assert (left.left, left.bottom, left.right, left.top) == (-right.right, right.bottom, -right.left, right.top)


def test_p_and_n_resistors_are_drawn_as_mirror_images():
    layout, _ = built("committed")
    turns = {instance.cell.name: instance.trans for instance in top(layout).each_inst()}
    assert not turns["ota_null_p"].is_mirror() and turns["ota_null_n"].is_mirror()
    assert not turns["ota_sense_p"].is_mirror() and turns["ota_sense_n"].is_mirror()


def test_first_stage_risers_mirror_about_the_axis():
    """Via3 landings of the risers on the O1P and O1N tracks."""
    layout, _ = built("committed")
    cell = top(layout)
    metal4 = db.Region(cell.shapes(kit.layer(layout, "Metal4")))
    cuts = flat(cell, "Via3")
    texts = {text.string: text.position() for text in db.Texts(cell.shapes(kit.layer(layout, "Metal4.label"))).each()}
    xs = {}
    for net in ("O1P", "O1N"):
        track = metal4.interacting(db.Region(db.Box(texts[net], texts[net]).enlarged(1, 1)))
        landings = db.Region([polygon.bbox() for polygon in (cuts & track).each()]).merged()
        xs[net] = sorted({polygon.bbox().center().x // 10 * 10 for polygon in landings.sized(400).each()})
    assert len(xs["O1P"]) >= 5
    assert [-x for x in reversed(xs["O1N"])] == pytest.approx(xs["O1P"], abs=20)


# GARBLED TABLES
def garbled(edit) -> dict:
    table = sizing.load("ota")
    edit(table)
    return table


@pytest.mark.parametrize("edit, error", [
    (lambda table: table["pair"].pop("units"), KeyError),
    (lambda table: table.pop("sense_resistor"), KeyError),
    (lambda table: table["tail"].update(tail_units=0), ValueError),
    (lambda table: table["capacitors"].update(miller_units=0), ValueError),
    (lambda table: table["driver"].update(units=0), ValueError),
    (lambda table: table["nulling_resistor"].update(segments=0), ValueError),
    (lambda table: table["pmos"].update(fixed_load_units=-1), ValueError),
])
def test_garbled_table_raises(edit, error):
    with pytest.raises(error):
        ota.build(garbled(edit))
