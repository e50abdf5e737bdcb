import re
from pathlib import Path

import klayout.db as db
import pytest

from orchardcells import sizing
from orchardcells.blocks import bias, ota
from orchardcells.layout import kit
from orchardcells.rules import rings

ROOT = Path(__file__).resolve().parents[1]


# DRAWING
def draw(cell: db.Cell, name: str, box: db.Box | db.Region) -> None:
    cell.shapes(kit.layer(cell.layout(), name)).insert(box)


def um_box(left: float, bottom: float, right: float, top: float) -> db.Box:
    return db.Box(kit.um(left), kit.um(bottom), kit.um(right), kit.um(top))


def ring(cell: db.Cell, kind: str, inner: db.Box, widths: tuple[float, ...] = (0.5,), gap: db.Box | None = None):
    """A tap ring round inner; widths are one for all sides or bottom, top, left, right."""
    bottom, top, left, right = (kit.um(width) for width in (widths * 4 if len(widths) == 1 else widths))
    outer = db.Box(inner.left - left, inner.bottom - bottom, inner.right + right, inner.top + top)
    band = db.Region(outer) - db.Region(inner)
    if gap is not None:
        band -= db.Region(gap)
    draw(cell, "Activ", band)
    if kind == "ptap":
        draw(cell, "pSD", band.sized(kit.um(0.1)))
    else:
        draw(cell, "NWell", band.sized(kit.um(0.3)))


def device(cell: db.Cell, kind: str, x: float, y: float) -> None:
    """A 1 um by 0.5 um transistor with its Activ's lower left corner at (x, y)."""
    draw(cell, "Activ", um_box(x, y, x + 1, y + 0.5))
    draw(cell, "GatPoly", um_box(x + 0.4, y - 0.2, x + 0.6, y + 0.7))
    if kind == "pmos":
        draw(cell, "pSD", um_box(x - 0.2, y - 0.2, x + 1.2, y + 0.7))
        draw(cell, "NWell", um_box(x - 0.5, y - 0.5, x + 1.5, y + 1))


def write(layout: db.Layout, folder: Path, name: str) -> Path:
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def block(folder: Path, name: str, draw_block) -> Path:
    layout = db.Layout()
    layout.dbu = kit.DBU
    draw_block(layout.create_cell(name))
    return write(layout, folder, name)


def good(cell: db.Cell) -> None:
    ring(cell, "ptap", um_box(0, 0, 4, 3))
    device(cell, "nmos", 1.5, 1.25)
    ring(cell, "ntap", um_box(10, 0, 14, 3))
    device(cell, "pmos", 11.5, 1.25)


def run(capsys, *paths: Path) -> tuple[int, str]:
    code = rings.main(["rings", *map(str, paths)])
    return code, capsys.readouterr().out


def misses(out: str) -> list[str]:
    return [line for line in out.splitlines() if line.startswith(rings.MISSING)]


# GOOD RINGS
def test_good_rings_pass(tmp_path, capsys):
    code, out = run(capsys, block(tmp_path, "good", good))
    assert code == 0, out
    assert "good     ptap ring at (-0.500, -0.500) um, width 0.500 um, 1 devices" in out
    assert "good     ntap ring at (9.500, -0.500) um, width 0.500 um, 1 devices" in out
    assert out.splitlines()[-1].startswith("guard rings pass: 2 devices")


def test_width_is_the_narrowest_side(tmp_path, capsys):
    def wide(cell):
        ring(cell, "ptap", um_box(0, 0, 4, 3), (0.8, 0.8, 0.6, 0.8))
        device(cell, "nmos", 1.5, 1.25)
        ring(cell, "ptap", um_box(10, 0, 14, 3), (0.8,))
        device(cell, "nmos", 11.5, 1.25)

    code, out = run(capsys, block(tmp_path, "wide", wide))
    assert code == 0, out
    assert "ring at (-0.600, -0.800) um, width 0.600 um, 1 devices" in out
    assert "ring at (9.200, -0.800) um, width 0.800 um, 1 devices" in out


def test_nested_rings_give_the_device_to_the_inner_ring(tmp_path, capsys):
    def nested(cell):
        ring(cell, "ntap", um_box(-3, -3, 7, 6))
        ring(cell, "ptap", um_box(0, 0, 4, 3))
        device(cell, "nmos", 1.5, 1.25)

    code, out = run(capsys, block(tmp_path, "nested", nested))
    assert code == 0, out
    assert "ntap ring at (-3.500, -3.500) um, width 0.500 um, 0 devices" in out
    assert "ptap ring at (-0.500, -0.500) um, width 0.500 um, 1 devices" in out


def test_finer_database_unit_reads_the_same(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = kit.DBU
    good(layout.create_cell("fine"))
    options = db.SaveLayoutOptions()
    options.dbu = kit.DBU / 2
    path = tmp_path / "fine.gds"
    layout.write(str(path), options)
    code, out = run(capsys, path)
    assert code == 0, out
    assert "fine     ptap ring at (-0.500, -0.500) um, width 0.500 um, 1 devices" in out


# BROKEN RINGS
@pytest.mark.parametrize("widths", [(0.495,), (0.5, 0.5, 0.495, 0.5)], ids=["all_sides", "left_side"])
def test_ring_one_step_too_narrow_fails(tmp_path, capsys, widths):
    def narrow(cell):
        ring(cell, "ptap", um_box(0, 0, 4, 3), widths)
        device(cell, "nmos", 1.5, 1.25)

    code, out = run(capsys, block(tmp_path, "narrow", narrow))
    assert code == 1
    assert misses(out) == [
        "guard ring missing: block narrow, nmos at (2.000, 1.500) um is in no closed ptap ring of 0.500 um"
    ]


def test_ring_with_a_one_step_gap_fails(tmp_path, capsys):
    def gapped(cell):
        ring(cell, "ptap", um_box(0, 0, 4, 3), gap=um_box(4, 1.5, 4.5, 1.505))
        device(cell, "nmos", 1.5, 1.25)

    code, out = run(capsys, block(tmp_path, "gapped", gapped))
    assert code == 1
    assert len(misses(out)) == 1 and "block gapped, nmos at (2.000, 1.500)" in out


def test_device_half_outside_its_ring_fails(tmp_path, capsys):
    def outside(cell):
        ring(cell, "ptap", um_box(0, 0, 4, 3))
        device(cell, "nmos", 1.5, 1.25)
        device(cell, "nmos", 4.0, 1.25)

    code, out = run(capsys, block(tmp_path, "outside", outside))
    assert code == 1
    assert any("block outside, " in line and "at (4.500, 1.500)" in line for line in misses(out)), out


@pytest.mark.parametrize("kind, tap", [("nmos", "ntap"), ("pmos", "ptap")])
def test_device_in_a_ring_of_the_other_kind_fails(tmp_path, capsys, kind, tap):
    def crossed(cell):
        ring(cell, tap, um_box(0, 0, 4, 3))
        device(cell, kind, 1.5, 1.25)

    code, out = run(capsys, block(tmp_path, "crossed", crossed))
    assert code == 1
    assert len(misses(out)) == 1
    assert f"block crossed, {kind} at (2.000, 1.500) um has a {tap} ring innermost" in out


def test_inner_ring_of_the_other_kind_fails_inside_a_right_one(tmp_path, capsys):
    def nested(cell):
        ring(cell, "ptap", um_box(-3, -3, 7, 6))
        ring(cell, "ntap", um_box(0, 0, 4, 3))
        device(cell, "nmos", 1.5, 1.25)

    code, out = run(capsys, block(tmp_path, "nested", nested))
    assert code == 1
    assert misses(out) == ["guard ring missing: block nested, nmos at (2.000, 1.500) um has a ntap ring innermost, "
                           "not ptap"]


@pytest.mark.parametrize("broken_last", [True, False])
def test_broken_block_is_named_in_either_order(tmp_path, capsys, broken_last):
    def broken(cell):
        ring(cell, "ptap", um_box(0, 0, 4, 3), gap=um_box(-0.5, 1.5, 0, 1.505))
        device(cell, "nmos", 1.5, 1.25)

    paths = [block(tmp_path, "intact", good), block(tmp_path, "broken", broken)]
    code, out = run(capsys, *(paths if broken_last else paths[::-1]))
    assert code == 1
    assert len(misses(out)) == 1 and "block broken, nmos" in misses(out)[0]
    assert "intact   ptap ring" in out and "intact   ntap ring" in out


# INPUTS
def test_empty_files_fail(tmp_path, capsys):
    no_bytes = tmp_path / "no_bytes.gds"
    no_bytes.write_bytes(b"")
    no_cell = write(db.Layout(), tmp_path, "no_cell")
    code, out = run(capsys, no_bytes, no_cell, block(tmp_path, "no_shape", lambda cell: None))
    assert code == 1
    assert f"empty GDS {no_bytes}: the file has no bytes" in out
    assert f"empty GDS {no_cell}: no cell" in out
    assert f"empty GDS {tmp_path / 'no_shape.gds'}: cell no_shape holds no shapes" in out


def test_block_without_devices_fails(tmp_path, capsys):
    path = block(tmp_path, "bare", lambda cell: ring(cell, "ptap", um_box(0, 0, 4, 3)))
    code, out = run(capsys, path)
    assert code == 1
    assert f"empty GDS {path}: cell bare holds no device (GatPoly over Activ)" in out


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"these bytes are no GDS\n" * 8)
    missing = tmp_path / "missing.gds"
    code, out = run(capsys, garbled, missing)
    assert code == 1
    assert f"unreadable GDS {garbled}" in out
    assert f"no GDS at {missing}" in out


def test_several_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    good(layout.create_cell("first"))
    good(layout.create_cell("second"))
    path = write(layout, tmp_path, "two")
    code, out = run(capsys, path)
    assert code == 1
    assert f"GDS {path} holds 2 top cells, not one block" in out


def test_no_arguments_is_a_usage_error(capsys):
    assert rings.main(["rings"]) == 2


# BUILT BLOCKS
# Each group's primitive has one row (mirror) or two (cascode mirror, pair) with one dummy finger at each end
ROWS = {"bias": {"nmos": 7, "pmos": 4}, "ota": {"nmos": 8, "pmos": 6}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    try:
        kit.kit_root()
    except kit.KitMissing as missing:
        pytest.fail(f"the built blocks need the kit under $PDK_ROOT: {missing}")
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, generator in (("bias", bias), ("ota", ota)):
        paths[name] = folder / f"{name}.gds"
        generator.build().write(str(paths[name]))
    return paths


def fingers(netlist: Path) -> dict[str, int]:
    """Gate fingers of each polarity over the netlist's transistors, from their ng."""
    counts = {"nmos": 0, "pmos": 0}
    for card in netlist.read_text().split("\n\n"):
        model = re.search(r"sg13_hv_(nmos|pmos)", card)
        if model:
            counts[model.group(1)] += int(re.search(r"ng='(\d+)'", card).group(1))
    return counts


def test_built_blocks_pass(built, capsys):
    code, out = run(capsys, built["bias"], built["ota"])
    assert code == 0, out
    assert out.splitlines()[-1] == "guard rings pass: 351 devices in closed rings of at least 0.500 um"


@pytest.mark.parametrize("name", ["bias", "ota"])
def test_built_device_counts_match_the_netlist(built, name):
    block_name, _, found, missed = rings.check_block(built[name])
    assert block_name == name and not missed
    counted = {"nmos": 0, "pmos": 0}
    for found_ring in found:
        counted["pmos" if found_ring.kind == "ntap" else "nmos"] += len(found_ring.devices)
    expected = fingers(ROOT / "netlist" / f"{name}.spice")
    assert counted == {kind: expected[kind] + 2 * ROWS[name][kind] for kind in counted}


def test_built_ring_counts_match_the_generators(built):
    layout = kit.new_layout()
    bottom, top = bias.blocks(layout, sizing.load("bias"))
    groups = ota.groups(layout, sizing.load("ota"))
    expected = {
        "bias": {"ptap": len(bottom), "ntap": len(top)},
        "ota": {
            "ptap": sum(1 for group in groups.values() if "VSS" in group.block.ports),
            "ntap": sum(1 for group in groups.values() if "VDD" in group.block.ports),
        },
    }
    for name in ("bias", "ota"):
        _, _, found, _ = rings.check_block(built[name])
        counted = {kind: sum(1 for found_ring in found if found_ring.kind == kind) for kind in ("ptap", "ntap")}
        assert counted == expected[name], name
