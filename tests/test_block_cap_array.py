from functools import lru_cache

import klayout.db as db
import pytest

from orchardcells import sizing
from orchardcells.blocks import cap_array
from orchardcells.layout import kit
from orchardcells.schematic import cap_array as schematic


pytestmark = pytest.mark.usefixtures("pdk")


@lru_cache(maxsize=None)
def built():
    return cap_array.build()


def labels(cell: db.Cell) -> dict[str, tuple[str, db.Point]]:
    found = {}
    layout = cell.layout()
    for name in kit.LAYERS:
        if name.endswith(".label"):
            for shape in cell.shapes(kit.layer(layout, name)).each():
                found[shape.text.string] = (name[: -len(".label")], shape.text.trans.disp)
    return found


def test_layout_and_schematic_ports_agree():
    _, block = built()
    assert cap_array.ports(block) == schematic.PORTS


def test_every_port_is_labelled_on_its_metal_in_the_top_cell():
    layout, block = built()
    found = labels(block.cell)
    assert set(found) == set(schematic.PORTS)
    for name, (layer, point) in found.items():
        metal = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, layer)))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_unit_counts_follow_the_sizing():
    table = sizing.load("modulator")["integrator"]
    assert cap_array.groups() == {"cs_p": table["cs_units"], "cs_n": table["cs_units"],
                                  "ci_p": table["ci_units"], "ci_n": table["ci_units"]}
    text = schematic.netlist(schematic.build())
    assert text.count(f"m='{table['cs_units']}'") == 2
    assert text.count(f"m='{table['ci_units']}'") == 2


def test_outline_within_the_plans_20000_um2():
    _, block = built()
    assert block.cell.dbbox().area() <= 20000
