from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db
import pytest

from orchardcells.layout import kit, vias
from orchardcells.layout.block import label_ports
from orchardcells.layout.capacitors import CapacitorArray, capacitor_array, grid_shape, place_halves


pytestmark = pytest.mark.usefixtures("pdk")


OTA = {"miller_p": 8, "miller_n": 8, "shunt_p": 1, "shunt_n": 1}
CASES = {
    "ota": (8.16, 8.16, OTA, {}),
    "cap_array": (12.9, 12.9, {"cs_p": 4, "cs_n": 4, "ci_p": 16, "ci_n": 16}, {}),
    "centre": (5, 6, {"x": 5, "y_p": 2, "y_n": 2}, {}),
    "odd_columns": (5, 5, {"a_p": 1, "a_n": 1, "b_p": 2, "b_n": 2}, {"columns": 5, "dummy_ring": 2}),
    "under_plates": (12.86, 12.86, {"cs_p": 4, "cs_n": 4, "ci_p": 16, "ci_n": 16}, {"wiring": "under_plates"}),
    "under_plates_left_over": (5, 6, {"a_p": 2, "a_n": 2, "b_p": 4, "b_n": 4},
                               {"wiring": "under_plates", "columns": 4, "dummy_ring": 2}),
}
UNDER = [case for case in CASES if CASES[case][3].get("wiring") == "under_plates"]
CONNECTED = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


# BUILT ARRAYS
@dataclass
class Built:
    layout: db.Layout
    block: CapacitorArray
    groups: dict[str, int]
    extraction: db.LayoutToNetlist
    layers: dict[str, db.Region]
    units: list[db.Box]


def flat(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


@lru_cache(maxsize=None)
def built(case: str) -> Built:
    w, l, groups, options = CASES[case]
    layout = kit.new_layout()
    block = capacitor_array(layout, w, l, groups, name=case, **options)
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, block.cell, []))
    layers = {name: extraction.make_layer(kit.layer(layout, name), name) for name in CONNECTED}
    for name in CONNECTED:
        extraction.connect(layers[name])
    for lower, upper in zip(CONNECTED, CONNECTED[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.extract_netlist()
    units = sorted((polygon.bbox() for polygon in flat(block.cell, "MIM").each()),
                   key=lambda box: (box.center().y, box.center().x))
    return Built(layout, block, groups, extraction, layers, units)


def net_at(array: Built, layer: str, point: db.Point) -> db.Net:
    net = array.extraction.probe_net(array.layers[layer], point)
    assert net is not None, (layer, point)
    return net


def port_net(array: Built, port: str) -> db.Net:
    box = array.block.ports[port].box
    return net_at(array, array.block.ports[port].layer, box.center())


def owners(array: Built) -> dict[str, list[db.Box]]:
    """Units by the ports their plates reach: a group name, or DUMMY for both plates on DUMMY."""
    by_net = {port_net(array, port).cluster_id: port for port in array.block.ports}
    found = {}
    for unit in array.units:
        top = by_net.get(net_at(array, "TopMetal1", unit.center()).cluster_id)
        bottom = by_net.get(net_at(array, "Metal5", unit.center()).cluster_id)
        if top == bottom == "DUMMY":
            found.setdefault("DUMMY", []).append(unit)
            continue
        assert top is not None and top.startswith("T_"), (unit, top)
        assert bottom == f"B_{top[2:]}", (unit, top, bottom)
        found.setdefault(top[2:], []).append(unit)
    return found


def grid_of(array: Built) -> tuple[list[int], list[int]]:
    return sorted({unit.center().x for unit in array.units}), sorted({unit.center().y for unit in array.units})


def grid_centre(array: Built) -> db.Point:
    xs, ys = grid_of(array)
    return db.Point((xs[0] + xs[-1]) // 2, (ys[0] + ys[-1]) // 2)


def centroid(units: list[db.Box]) -> tuple[float, float]:
    return (sum(unit.center().x for unit in units) / len(units), sum(unit.center().y for unit in units) / len(units))


# PORTS
@pytest.mark.parametrize("case", CASES)
def test_ports_come_top_plates_first(case):
    array = built(case)
    groups = array.groups
    expected = [f"T_{group}" for group in groups] + [f"B_{group}" for group in groups] + ["DUMMY"]
    assert array.block.port_order == expected
    assert list(array.block.ports) == expected


@pytest.mark.parametrize("case", CASES)
def test_every_port_sits_on_its_metal(case):
    array = built(case)
    for name, port in array.block.ports.items():
        assert port.layer == ("Metal5" if name == "DUMMY" else "Metal4"), name
        assert port.box.area() > 0, name
        assert (db.Region(port.box) - flat(array.block.cell, port.layer)).is_empty(), name


def test_labels_reach_metal4_and_metal5(layout):
    block = capacitor_array(layout, 8.16, 8.16, OTA)
    label_ports(block.cell, block.ports)
    texts = {}
    for layer in ("Metal4.label", "Metal5.label"):
        for shape in block.cell.shapes(kit.layer(layout, layer)).each():
            texts[shape.text.string] = layer
    assert texts == {name: f"{port.layer}.label" for name, port in block.ports.items()}


# UNITS AND CONNECTIVITY
@pytest.mark.parametrize("case", CASES)
def test_every_unit_sits_on_its_groups_ports(case):
    array = built(case)
    found = owners(array)
    assert {group: len(units) for group, units in found.items() if group != "DUMMY"} == array.groups
    assert len({port_net(array, port).cluster_id for port in array.block.ports}) == len(array.block.ports)


@pytest.mark.parametrize("case", CASES)
def test_dummies_fill_the_ring_and_the_rest_of_the_grid(case):
    array = built(case)
    ring = CASES[case][3].get("dummy_ring", 1)
    xs, ys = grid_of(array)
    assert len(array.units) == len(xs) * len(ys)
    dummies = owners(array)["DUMMY"]
    assert len(dummies) == len(array.units) - sum(array.groups.values())
    outer = set(xs[:ring] + xs[-ring:]), set(ys[:ring] + ys[-ring:])
    on_ring = [unit for unit in array.units if unit.center().x in outer[0] or unit.center().y in outer[1]]
    assert all(unit in dummies for unit in on_ring)


def test_ota_case_takes_five_rows_of_four():
    xs, ys = grid_of(built("ota"))
    assert (len(ys), len(xs)) == (7, 6)
    assert len(owners(built("ota"))["DUMMY"]) == 7 * 6 - 18


# CENTROIDS
@pytest.mark.parametrize("case", CASES)
def test_even_groups_centre_on_the_array(case):
    array = built(case)
    centre = grid_centre(array)
    for group, units in owners(array).items():
        if group == "DUMMY" or array.groups[group] % 2:
            continue
        x, y = centroid(units)
        assert abs(x - centre.x) <= vias.GRID and abs(y - centre.y) <= vias.GRID, group


@pytest.mark.parametrize("case, pair, offset", [("ota", "shunt", 0.5), ("odd_columns", "a", 1)])
def test_odd_halves_sit_beside_the_centre_column(case, pair, offset):
    """Half a column pitch off the centre with an even column count, one pitch with an odd count."""
    array = built(case)
    centre = grid_centre(array)
    xs, _ = grid_of(array)
    pitch = xs[1] - xs[0]
    found = owners(array)
    (left,), (right,) = found[f"{pair}_p"], found[f"{pair}_n"]
    assert left.center().y == right.center().y == centre.y
    assert centre.x - left.center().x == right.center().x - centre.x == offset * pitch


def test_odd_group_takes_the_centre_cell():
    array = built("centre")
    centre = grid_centre(array)
    units = owners(array)["x"]
    assert centre in [unit.center() for unit in units]
    assert centroid(units) == (centre.x, centre.y)


# SYMMETRY AND COUPLING
def net_shapes(array: Built, port: str, layer: str) -> db.Region:
    return array.extraction.shapes_of_net(port_net(array, port), array.layers[layer], True).merged()


def plate_window(array: Built) -> db.Box:
    """The dummy ring's outline, plates and channels, without the collectors and buses outside it."""
    return flat(array.block.cell, "MIM").bbox().enlarged(kit.um(kit.rules()["Mim_c"]), kit.um(kit.rules()["Mim_c"]))


@pytest.mark.parametrize("case, stem", [("ota", "miller"), ("ota", "shunt"), ("cap_array", "ci"),
                                        ("under_plates", "ci"), ("under_plates", "cs"),
                                        ("under_plates_left_over", "a")])
def test_halves_mirror_inside_the_ring(case, stem):
    array = built(case)
    window = db.Region(plate_window(array))
    mirror = db.Trans(db.Trans.M90, 2 * grid_centre(array).x, 0)
    for plate in ("T", "B"):
        for layer in ("Metal4", "Metal5", "TopMetal1"):
            p_half = net_shapes(array, f"{plate}_{stem}_p", layer) & window
            n_half = net_shapes(array, f"{plate}_{stem}_n", layer) & window
            assert not p_half.is_empty() or (plate, layer) == ("B", "TopMetal1")
            assert (p_half.transformed(mirror) ^ n_half).is_empty(), (plate, layer)


@pytest.mark.parametrize("case, stem", [("ota", "miller"), ("ota", "shunt"), ("cap_array", "cs"),
                                        ("under_plates", "ci"), ("under_plates_left_over", "b")])
def test_collectors_and_buses_turn_into_each_other(case, stem):
    array = built(case)
    window = plate_window(array)
    centre = grid_centre(array)
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    outside = db.Region(array.block.bbox()) - db.Region(db.Box(array.block.bbox().left, window.bottom,
                                                                array.block.bbox().right, window.top))
    for plate in ("T", "B"):
        for layer, region in (("Metal3", None), ("Metal4", outside)):
            p_half = net_shapes(array, f"{plate}_{stem}_p", layer)
            n_half = net_shapes(array, f"{plate}_{stem}_n", layer)
            if region is not None:
                p_half, n_half = p_half & region, n_half & region
            assert not p_half.is_empty()
            assert (p_half.transformed(turn) ^ n_half).is_empty(), (plate, layer)


@pytest.mark.parametrize("case", CASES)
def test_every_unit_has_stubs_of_one_length(case):
    array = built(case)
    _, ys = grid_of(array)
    gap = ys[1] - ys[0] - array.units[0].height()
    lengths = set()
    for group, units in owners(array).items():
        if group == "DUMMY":
            continue
        top = net_shapes(array, f"T_{group}", "TopMetal1")
        bottom = net_shapes(array, f"B_{group}", "Metal5")
        for unit in units:
            channel = db.Region(db.Box(unit.left, unit.bottom - gap, unit.right, unit.bottom))
            lengths.add(((top & channel).bbox().height(), (bottom & channel).bbox().height()))
    assert len(lengths) == 1 and min(min(lengths)) > 0


@pytest.mark.parametrize("case", CASES)
def test_no_wiring_runs_over_another_groups_plates(case):
    array = built(case)
    for group in array.groups:
        wiring = net_shapes(array, f"T_{group}", "TopMetal1")
        for other in array.groups:
            if other != group:
                assert (wiring & net_shapes(array, f"B_{other}", "Metal5")).is_empty(), (group, other)


# GRID CHOICE
@pytest.mark.parametrize("footprint, expected", [
    (lambda rows, columns: (columns, rows), (4, 4)),
    (lambda rows, columns: (columns, 4 * rows), (2, 8)),
    (lambda rows, columns: (4 * columns, rows), (8, 2)),
])
def test_grid_takes_least_area_no_more_than_twice_as_long(footprint, expected):
    assert grid_shape({"a_p": 8, "a_n": 8}, None, footprint) == expected


def test_given_columns_are_kept_however_long_the_grid():
    assert grid_shape({"a": 2}, 1, lambda rows, columns: (columns, rows)) == (2, 1)


# GARBLED ARGUMENTS AND LIMITS
@pytest.mark.parametrize("unit_w, unit_l", [(1.14, 1.15), (75, 75)])
def test_units_at_the_kits_limits_build(layout, unit_w, unit_l):
    block = capacitor_array(layout, unit_w, unit_l, {"a": 1})
    assert flat(block.cell, "MIM").count() == 9


@pytest.mark.parametrize(
    "build",
    [
        lambda layout: capacitor_array(layout, 8.16, 8.16, {}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 0, "a_n": 0}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": -2}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": 2.0}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": True}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"miller p": 2}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"2a": 2}),
        lambda layout: capacitor_array(layout, 1.13, 2, {"a": 2}),
        lambda layout: capacitor_array(layout, 2, 1.13, {"a": 2}),
        lambda layout: capacitor_array(layout, 1.14, 1.14, {"a": 2}),
        lambda layout: capacitor_array(layout, 75, 75.01, {"a": 2}),
        lambda layout: capacitor_array(layout, 8.165, 8.16, {"a": 2}),
        lambda layout: capacitor_array(layout, 8.16, 8.1601, {"a": 2}),
        lambda layout: capacitor_array(layout, -8.16, 8.16, {"a": 2}),
        lambda layout: capacitor_array(layout, "8.16", 8.16, {"a": 2}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 2, "a_n": 3}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": 1, "b": 3}),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": 2}, dummy_ring=0),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": 2}, columns=0),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 2, "a_n": 2}, columns=1),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 2, "a_n": 2}, wiring="channel"),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 2, "a_n": 2}, wiring=None),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a": 4}, wiring="under_plates"),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 4, "a_n": 4, "b": 4}, wiring="under_plates"),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 3, "a_n": 3}, wiring="under_plates"),
        lambda layout: capacitor_array(layout, 8.16, 8.16, {"a_p": 2, "a_n": 2}, columns=5, wiring="under_plates"),
    ],
)
def test_garbled_arguments_raise(layout, build):
    with pytest.raises(ValueError):
        build(layout)


# VIA STACKS TO THE TOP METALS
def test_via_stack_reaches_topmetal1_with_the_kits_enclosures(layout):
    block = vias.via_stack(layout, "Metal4", "TopMetal1", 1.64, 1.64)
    rules = kit.rules()
    for cut, metals in (("Via4", {"Metal4": rules["Vn_c"], "Metal5": rules["Mn_c"]}),
                        ("TopVia1", {"Metal5": rules["TV1_c"], "TopMetal1": rules["TV1_d"]})):
        cuts = flat(block.cell, cut)
        assert cuts.count() >= 1, cut
        for metal, margin in metals.items():
            assert (cuts.sized(kit.um(margin)) - flat(block.cell, metal)).is_empty(), (cut, metal)
    assert set(block.ports) == {"Metal4", "TopMetal1"}


def test_via_stacks_keep_topmetal1_at_its_minimum_width(layout):
    assert vias.min_stack_size("Metal5", "TopMetal1") == kit.um(kit.rules()["TM1_a"])
    assert vias.stack_layers("Metal3", "TopMetal1") == ["Metal3", "Metal4", "Metal5", "TopMetal1"]
    with pytest.raises(ValueError):
        vias.via_stack(layout, "Metal5", "TopMetal1", 1.6, 1.64)
    with pytest.raises(ValueError):
        vias.via_stack(layout, "TopMetal1", "Metal5", 1.64, 1.64)


# WIRING UNDER THE PLATES
def rows_and_halves(array: Built) -> dict[tuple[int, bool], set[str]]:
    centre = grid_centre(array)
    found = {}
    for group, units in owners(array).items():
        if group == "DUMMY":
            continue
        for unit in units:
            found.setdefault((unit.center().y, unit.center().x > centre.x), set()).add(group)
    return found


@pytest.mark.parametrize("case", UNDER)
def test_each_half_row_holds_one_side_of_each_pair(case):
    for groups in rows_and_halves(built(case)).values():
        stems = [group[:-2] for group in groups]
        assert len(stems) == len(set(stems)), groups


def test_half_rows_alternate_sides():
    cells = place_halves({"cs_p": 4, "cs_n": 4, "ci_p": 16, "ci_n": 16}, 4, 10)
    assert [cells[row, 0] for row in range(4)] == ["ci_p", "ci_n", "ci_p", "ci_n"]
    assert [cells[row, 9] for row in range(4)] == ["ci_n", "ci_p", "ci_n", "ci_p"]
    assert sorted(col for (row, col), group in cells.items() if group == "cs_p") == [2, 2, 7, 7]


def test_left_over_cells_are_dummies_beside_the_ring():
    cells = place_halves({"a_p": 2, "a_n": 2, "b_p": 4, "b_n": 4}, 4, 4)
    assert set(cells) == {(row, col) for row in range(4) for col in range(4)} - {(0, 0), (0, 3), (3, 0), (3, 3)}


@pytest.mark.parametrize("case", UNDER)
def test_vias_stay_off_the_mim(case):
    array = built(case)
    for cut in ("Via4", "TopVia1"):
        assert (flat(array.block.cell, cut) & flat(array.block.cell, "MIM")).is_empty(), cut


@pytest.mark.parametrize("case", UNDER)
def test_bottom_plate_tracks_run_under_their_row(case):
    """Inside the ring, a bottom-plate net's Metal4 lies under Metal5 but for the gaps between the plates."""
    array = built(case)
    window = db.Region(plate_window(array))
    plates = flat(array.block.cell, "Metal5")
    xs, _ = grid_of(array)
    gap = xs[1] - xs[0] - array.units[0].width() - 2 * kit.um(kit.rules()["Mim_c"])
    for group in array.groups:
        tracks = net_shapes(array, f"B_{group}", "Metal4") & window
        assert not tracks.is_empty()
        assert all(piece.bbox().width() <= gap for piece in (tracks - plates).each()), group


@pytest.mark.parametrize("case", UNDER)
def test_rows_sit_at_the_topmetal1_and_metal5_spaces(case):
    """The gap below each row is the least that the stub's TopMetal1 and the landing's Metal5 allow."""
    cell = built(case).block.cell
    rules = kit.rules()
    topmetal, metal5 = flat(cell, "TopMetal1"), flat(cell, "Metal5")
    space = kit.um(rules["TM1_b"])
    assert topmetal.space_check(space).is_empty()
    assert not topmetal.space_check(space + vias.GRID).is_empty()
    assert metal5.space_check(kit.um(rules["Mn_e"])).is_empty()
    assert not metal5.space_check(kit.um(rules["Mn_e"]) + vias.GRID).is_empty()


def test_cap_array_stays_within_three_times_its_mim():
    array = built("under_plates")
    mim = flat(array.block.cell, "MIM")
    active = sum(array.groups.values()) * array.units[0].area()
    area = array.block.bbox().area()
    assert area <= kit.um(1) ** 2 * 20000
    assert area <= 3 * active
    assert mim.count() == 72


@pytest.mark.parametrize("unit_w, unit_l, fits", [(5, 1.2, True), (5, 1.19, False), (4.5, 5, True),
                                                  (4.49, 5, False)])
def test_tracks_and_collectors_at_their_limits(layout, unit_w, unit_l, fits):
    """Two bottom-plate tracks need 1.2 um of MIM height, and eight collectors 4.5 um of dummy width."""
    groups = {"a_p": 2, "a_n": 2, "b_p": 2, "b_n": 2}
    if fits:
        capacitor_array(layout, unit_w, unit_l, groups, wiring="under_plates")
    else:
        with pytest.raises(ValueError, match="fit"):
            capacitor_array(layout, unit_w, unit_l, groups, wiring="under_plates")
