from collections.abc import Callable
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .block import Block, Port, unique_name
from .rows import finish, rule, spread
from .vias import GRID, cut_array, draw_via_stack

TRACK = 0.6
TRACK_SPACE = 0.5
COLLECTOR = 0.6
COLLECTOR_SPACE = 0.6
BUS = 0.6
BUS_SPACE = 0.6
MARGIN = 1.0
AXIS_GAP = 0.6
WIRINGS = ("channels", "under_plates")
# Tracks and collectors under the plates at the least width that lands a Via3 or Via4
NARROW_TRACK = 0.3
NARROW_SPACE = 0.3
BUS_MARGIN = 0.6
# Stand the buses 1.5 um apart, since T_CI_P coupled 29 fF to B_CS_P with buses 0.3 um apart and 3.3 fF so
BUS_SPACE_UNDER = 1.5


@dataclass
class CapacitorArray(Block):
    port_order: list[str] = field(default_factory=list)


# ARGUMENT CHECKS
def check_unit(unit_w: float, unit_l: float) -> tuple[int, int]:
    rules = kit.rules()
    sizes = []
    for name, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} is a size in um, not {value!r}")
        size = value / kit.DBU
        # Keep the unit's centre on the grid, so that mirrored units land on the same points
        if abs(size - round(size)) > 1e-6 or round(size) % (2 * GRID):
            raise ValueError(f"{name} = {value} um is off the {2 * GRID} nm grid")
        if round(size) < kit.um(rules["Mim_a"]):
            raise ValueError(f"{name} = {value} um is below the kit's cap_cmim minimum of {rules['Mim_a']} um")
        sizes.append(round(size))
    # The kit's smallest square, 1.14 um on a side, is below MIM.f
    area = sizes[0] * sizes[1] * kit.DBU ** 2
    if not rules["Mim_f"] <= area <= rules["Mim_g"]:
        raise ValueError(f"a {unit_w} x {unit_l} um unit is outside the kit's MIM area of {rules['Mim_f']} "
                         f"to {rules['Mim_g']} um2")
    return sizes[0], sizes[1]


def check_groups(groups: dict[str, int]) -> None:
    if not groups:
        raise ValueError("a capacitor array needs at least one group")
    for name, count in groups.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"group name {name!r} cannot name a port")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name} needs a positive whole number of units, not {count!r}")
    for name in groups:
        if partner(name, groups) != name and groups[partner(name, groups)] != groups[name]:
            raise ValueError(f"the halves {name} and {partner(name, groups)} need equal unit counts")
    odd = [name for name in groups if partner(name, groups) == name and groups[name] % 2]
    if len(odd) > 1:
        raise ValueError(f"only one group without a partner can take the centre cell, not {odd}")


def check_wiring(wiring) -> None:
    if wiring not in WIRINGS:
        raise ValueError(f"wiring is one of {list(WIRINGS)}, not {wiring!r}")


def check_whole(name: str, value, least: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} is a whole number of at least {least}, not {value!r}")


def partner(name: str, groups: dict[str, int]) -> str:
    """The other half of a group named <stem>_p or <stem>_n, or the group itself."""
    for own, other in (("_p", "_n"), ("_n", "_p")):
        if name.endswith(own) and name[: -len(own)] + other in groups:
            return name[: -len(own)] + other
    return name


def lower_half(name: str, groups: dict[str, int]) -> bool:
    """Whether a group's wiring joins its two sides below the array; the _n half of a pair joins above."""
    return partner(name, groups) == name or name.endswith("_p")


# PLACEMENT
@dataclass(frozen=True)
class Orbits:
    quads: list[tuple[int, int]]
    column_pairs: list[tuple[int, int]]
    row_pairs: list[tuple[int, int]]
    centre: list[tuple[int, int]]


def orbits(rows: int, columns: int) -> Orbits:
    """Cells that mirror into each other about both centre lines, each named by its upper left member."""
    def distance(cell):
        return ((cell[0] - (rows - 1) / 2) ** 2 + (cell[1] - (columns - 1) / 2) ** 2, cell)

    quads = [(r, c) for r in range(rows // 2) for c in range(columns // 2)]
    column_pairs = [(r, columns // 2) for r in range(rows // 2)] if columns % 2 else []
    row_pairs = [(rows // 2, c) for c in range(columns // 2)] if rows % 2 else []
    centre = [(rows // 2, columns // 2)] if rows % 2 and columns % 2 else []
    return Orbits(*(sorted(kind, key=distance) for kind in (quads, column_pairs, row_pairs, centre)))


def demand(groups: dict[str, int]) -> dict[str, int]:
    pairs = [name for name in groups if partner(name, groups) != name and lower_half(name, groups)]
    single = [name for name in groups if partner(name, groups) == name]
    return {
        "quads": sum(groups[name] // 2 for name in pairs) + sum(groups[name] // 4 for name in single),
        "odd_pairs": sum(groups[name] % 2 for name in pairs),
        "twos": sum(groups[name] % 4 // 2 for name in single),
        "centre": sum(groups[name] % 2 for name in single),
    }


def fits(groups: dict[str, int], rows: int, columns: int) -> bool:
    need = demand(groups)
    have = orbits(rows, columns)
    return (need["quads"] <= len(have.quads) and need["odd_pairs"] <= len(have.row_pairs)
            and need["odd_pairs"] + need["twos"] <= len(have.row_pairs) + len(have.column_pairs)
            and need["centre"] <= len(have.centre))


def grid_shape(groups: dict[str, int], columns: int | None,
               footprint: Callable[[int, int], tuple[int, int]],
               holds: Callable[[dict[str, int], int, int], bool] = fits) -> tuple[int, int]:
    """The grid that holds every group symmetrically in the least area, among footprints no more than twice as
    long as wide where there are any."""
    total = sum(groups.values())
    reach = 2 * total + 4
    if columns is None:
        shapes = [(rows, cols) for rows in range(1, reach) for cols in range(-(-total // rows), reach // rows + 1)
                  if holds(groups, rows, cols)]
    else:
        shapes = [(rows, columns) for rows in range(1, reach) if holds(groups, rows, columns)]
    if not shapes:
        raise ValueError(f"no grid of {columns} columns holds the groups {groups} symmetrically")

    def cost(shape):
        width, height = footprint(*shape)
        return max(width, height) > 2 * min(width, height), width * height, shape

    return min(shapes, key=cost)


def place_groups(groups: dict[str, int], rows: int, columns: int) -> dict[tuple[int, int], str]:
    """Group of each active cell; cells left out are dummies."""
    have = orbits(rows, columns)
    cells = {}

    def mirror(cell):
        return cell[0], columns - 1 - cell[1]

    def turn(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    # quads spread over the groups from the centre out
    tokens = {}
    for name in groups:
        if partner(name, groups) == name:
            tokens[name] = groups[name] // 4
        elif lower_half(name, groups):
            tokens[name] = groups[name] // 2
    order = spread({name: count for name, count in tokens.items() if count})
    for cell, name in zip(have.quads, order):
        other = partner(name, groups)
        first, second = (name, other) if sum(cell) % 2 == 0 else (other, name)
        cells[cell] = cells[turn(cell)] = first
        cells[mirror(cell)] = cells[turn(mirror(cell))] = second

    # odd halves on the centre row, the _p half left of the centre
    pairs = iter(have.row_pairs)
    for name in groups:
        if partner(name, groups) != name and lower_half(name, groups) and groups[name] % 2:
            cell = next(pairs)
            cells[cell] = name
            cells[mirror(cell)] = partner(name, groups)

    # pairs and the centre cell for groups that are their own mirror image
    twos = iter(have.column_pairs + list(pairs))
    for name in groups:
        if partner(name, groups) == name and groups[name] % 4 >= 2:
            cell = next(twos)
            cells[cell] = cells[turn(cell)] = name
        if partner(name, groups) == name and groups[name] % 2:
            cells[have.centre[0]] = name
    return cells


def slot_table(groups: dict[str, int], cells: dict[tuple[int, int], str], rows: int, columns: int) -> list[list[str]]:
    """Nets of each row's tracks; the left half with the centre column decides, the right half takes their mirrors."""
    nets = [f"{plate}_{group}" for group in groups for plate in ("T", "B")]
    table = []
    for row in range(rows):
        present = {cells[row, col] for col in range((columns + 1) // 2) if (row, col) in cells}
        table.append([net for net in nets if net.split("_", 1)[1] in present])
    return table


# GRID
@dataclass(frozen=True)
class Grid:
    """The array's units around its centre, with the right half mirrored, and the cell they are drawn in."""
    cell: db.Cell
    groups: dict[str, int]
    cells: dict[tuple[int, int], str]
    dummy_ring: int
    total_rows: int
    total_columns: int
    pitch_x: int
    pitch_y: int
    w: int
    l: int

    def mirror_net(self, net: str) -> str:
        plate, group = net.split("_", 1)
        return f"{plate}_{partner(group, self.groups)}"

    def right_half(self, col: int) -> bool:
        return 2 * col > self.total_columns - 1

    def frame(self, row: int, col: int) -> db.Trans:
        """The unit's frame in the array, whose centre is the origin; the right half is mirrored."""
        x = (2 * col - self.total_columns + 1) * self.pitch_x // 2
        y = (self.total_rows - 1 - 2 * row) * self.pitch_y // 2
        if self.right_half(col):
            return db.Trans(db.Trans.M90, x + self.w // 2, y - self.l // 2)
        return db.Trans(x - self.w // 2, y - self.l // 2)

    def group_at(self, row: int, col: int) -> str | None:
        return self.cells.get((row - self.dummy_ring, col - self.dummy_ring))

    def draw(self, layer: str, box: db.Box) -> db.Box:
        self.cell.shapes(kit.layer(self.cell.layout(), layer)).insert(box)
        return box

    def collectors(self, net: str, left_nets: list[str], distance: Callable[[int], int]) -> list[int]:
        """x of a net's collectors, on the left where it has tracks and on the right where its mirror net has.
        distance gives a collector's distance from the centre line by its index in left_nets."""
        found = []
        if net in left_nets:
            found.append(-distance(left_nets.index(net)))
        if self.mirror_net(net) in left_nets:
            found.append(distance(left_nets.index(self.mirror_net(net))))
        return found

    def junction(self, x: int, half: int, band: tuple[int, int]) -> None:
        draw_via_stack(self.cell, "Metal3", "Metal4", db.Box(x - half, band[0], x + half, band[1]))


# UNIT GEOMETRY
def up(value: int) -> int:
    """Round up to an even number of grid steps, so that halves stay on the grid."""
    return -(-value // (2 * GRID)) * 2 * GRID


def lane_box(lane: tuple[int, int], bottom: int, top: int) -> db.Box:
    return db.Box(lane[0], bottom, lane[1], top)


@dataclass(frozen=True)
class Unit:
    """One cap_cmim and its stubs in the unit's own frame, MIM from (0, 0) to (w, l), top stub on the left."""
    cell: db.Cell
    plate: db.Box
    top: db.Box
    top_lane: tuple[int, int]
    bottom_lane: tuple[int, int]
    pitch_x: int
    pitch_y: int
    tracks: list[int]
    stub_end: int

    def band(self, slot: int) -> tuple[int, int]:
        half = kit.um(TRACK) // 2
        return self.tracks[slot] - half, self.tracks[slot] + half

    def landing(self, slot: int) -> tuple[int, int]:
        """TopVia1 needs TopMetal1 all round by TV1.d, so its landing is taller than a track."""
        half = (rule("TV1_a") + 2 * rule("TV1_d")) // 2
        return self.tracks[slot] - half, self.tracks[slot] + half

    def inset(self, box: db.Box) -> int:
        """How far a stub reaches into the plate it leaves."""
        return min(up(rule("TM1_a")), box.height())


def column_pitch(w: int, plate: db.Box, top: db.Box, lane: tuple[int, int]) -> int:
    """The unit's column pitch, from each layer's extent in both orientations, since the right half is mirrored."""
    def hull(left, right):
        return min(left, w - right), max(right, w - left)

    metal5 = hull(plate.left, plate.right)
    metal5_wide = min(plate.width(), plate.height()) > kit.um(kit.rules()["Mn_f_w"])
    topmetal = hull(min(top.left, lane[0]), max(top.right, lane[1]))
    return up(max(
        metal5[1] - metal5[0] + (rule("Mn_f") if metal5_wide else rule("Mn_e")),
        topmetal[1] - topmetal[0] + rule("TM1_b"),
        w + rule("Mim_b"),
        topmetal[1] + rule("Mim_e"),
    ))


def unit_geometry(layout: db.Layout, w: int, l: int, slots: int) -> Unit:
    cell = kit.pcell(layout, "cmim", w=f"{w * kit.DBU:g}u", l=f"{l * kit.DBU:g}u")
    plate = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal5"))).bbox()
    top = db.Region(cell.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox()
    stub = up(rule("TM1_a"))
    metal5_space = rule("Mn_e")
    top_lane = (top.left, top.left + stub)
    bottom_left = max(w - stub, top_lane[1] + metal5_space)
    bottom_lane = (bottom_left, bottom_left + stub)
    if bottom_lane[1] > plate.right:
        plate = db.Box(plate.left, plate.bottom, bottom_lane[1], plate.top)

    pitch_x = column_pitch(w, plate, top, top_lane)

    # channel below each row: landings from the plate down, then clearance to the row below
    landing = rule("TV1_a") + 2 * rule("TV1_d")
    first = plate.bottom - metal5_space - landing // 2
    pitch = kit.um(TRACK) + kit.um(TRACK_SPACE)
    tracks = [first - slot * pitch for slot in range(slots)]
    stub_end = tracks[-1] - landing // 2
    pitch_y = up(max(
        rule("TM1_b") + top.top - stub_end,
        rule("Mim_e") + l - stub_end,
        metal5_space + plate.top - stub_end,
        l + rule("Mim_b"),
    ))
    return Unit(cell, plate, top, top_lane, bottom_lane, pitch_x, pitch_y, tracks, stub_end)


# ARRAY
def capacitor_array(layout: db.Layout, unit_w: float, unit_l: float, groups: dict[str, int],
                    columns: int | None = None, dummy_ring: int = 1, name: str | None = None,
                    wiring: str = "channels") -> CapacitorArray:
    """A common-centroid array of equal cap_cmim units of unit_w x unit_l um in a ring of dummy units.

    Each group's units sit point-symmetric about the grid centre, so that its centroid is the centre. A
    group <stem>_p whose partner <stem>_n exists is the mirror image of its partner about the vertical
    centre line, and the two need equal counts. Their units fill quads of cells that mirror into each
    other about both centre lines, in a checkerboard, from the centre out. An odd count leaves one unit
    of each half on the centre row beside the centre column, the _p half on the left, so these halves'
    centroids lie off the centre by half a column pitch with an even number of columns and by one pitch
    with an odd number. A group without a partner is its own mirror image. A remainder of two of its
    units takes a pair of cells on the centre column or row, and an odd unit the centre cell, which only
    one such group can have. `columns` sets the number of active columns; without it we take the grid of
    least area whose footprint is no more than twice as long as wide. Cells of the grid left over are
    dummies, and `dummy_ring` rows and columns of dummies run around it. Every dummy ties its top plate
    to its bottom plate, and all dummies join on Metal5, port DUMMY.

    Below every row runs a channel with a Metal4 track for each plate net of the row's left half, and
    the right half has the mirror nets on the same tracks. Every unit drops a TopMetal1 stub from its top
    plate and a Metal5 stub from its bottom plate across the whole channel, so that all stubs have one
    length, and lands each on its own track. The tracks run out under the dummy ring to Metal3
    collectors on both sides, and a Metal4 bus joins a net's collectors below the array, or above it for
    the _n half of a pair. A net that has a collector on one side only runs its bus to the centre line.
    Each bus is its net's port.

    | port | layer | place |
    |---|---|---|
    | T_<group> | Metal4 | bus below the array, above it for an _n half |
    | B_<group> | Metal4 | bus below the array, above it for an _n half |
    | DUMMY | Metal5 | lower left dummy of the ring |

    The ports come in `port_order`, top plates first. The stubs and tracks of the _n half are the mirror
    image of those of the _p half about the vertical centre line. Its collectors and buses are those of
    the _p half turned by 180 degrees about the centre, since two mirror-image nets that each cross the
    centre line would meet on it.

    No wiring runs over another group's plates. The coupling left is beside and across: each stub crosses
    the other tracks of its channel, neighbouring tracks and collectors run side by side, tracks pass the
    plate edges of the rows above and below and the dummy straps over them in the ring, and collectors
    cross buses outside the ring. A group's own T and B tracks, collectors and buses lie next to each
    other, so the wiring adds a capacitance across each group that does not grow with its unit count,
    and the ratio of two groups of unequal counts reads high for the smaller one.

    `wiring = "under_plates"` draws the denser array of under_plate_array instead."""
    w, l = check_unit(unit_w, unit_l)
    check_groups(groups)
    check_whole("dummy_ring", dummy_ring, 1)
    if columns is not None:
        check_whole("columns", columns, 1)
    check_wiring(wiring)
    if wiring == "under_plates":
        return under_plate_array(layout, w, l, groups, columns, dummy_ring, name)
    nets = [f"{plate}_{group}" for group in groups for plate in ("T", "B")]
    lower = [net for net in nets if lower_half(net.split("_", 1)[1], groups)]

    def footprint(rows: int, cols: int) -> tuple[int, int]:
        slots = slot_table(groups, place_groups(groups, rows, cols), rows, cols)
        unit = unit_geometry(layout, w, l, max(len(row) for row in slots))
        collectors = len({net for row in slots for net in row})
        width = (cols + 2 * dummy_ring) * unit.pitch_x + 2 * collectors * kit.um(COLLECTOR + COLLECTOR_SPACE)
        height = (rows + 2 * dummy_ring) * unit.pitch_y + 2 * len(lower) * kit.um(BUS + BUS_SPACE)
        return width, height

    rows, columns = grid_shape(groups, columns, footprint)
    cells = place_groups(groups, rows, columns)
    slots = slot_table(groups, cells, rows, columns)
    unit = unit_geometry(layout, w, l, max(len(row) for row in slots))
    total_rows, total_columns = rows + 2 * dummy_ring, columns + 2 * dummy_ring
    cell = layout.create_cell(unique_name(layout, name or "capacitor_array"))

    grid = Grid(cell, groups, cells, dummy_ring, total_rows, total_columns, unit.pitch_x, unit.pitch_y, w, l)
    mirror_net, right_half, frame, group_at, draw = grid.mirror_net, grid.right_half, grid.frame, grid.group_at, grid.draw

    # UNITS AND STUBS
    top_root = unit.top.bottom + unit.inset(unit.top)
    plate_root = unit.plate.bottom + unit.inset(unit.plate)
    plates = {}
    for row in range(total_rows):
        for col in range(total_columns):
            place = frame(row, col)
            cell.insert(db.CellInstArray(unit.cell.cell_index(), place))
            plates[row, col] = draw("Metal5", unit.plate.transformed(place))
            group = group_at(row, col)
            if group is None:
                # tie the dummy's plates on the first landing
                landing = unit.landing(0)
                draw("TopMetal1", lane_box(unit.top_lane, landing[0], top_root).transformed(place))
                draw("Metal5", lane_box(unit.top_lane, landing[0], plate_root).transformed(place))
                draw_via_stack(cell, "Metal5", "TopMetal1", lane_box(unit.top_lane, *landing).transformed(place))
                continue
            row_slots = slots[row - dummy_ring]
            own = partner(group, groups) if right_half(col) else group
            top_slot = row_slots.index(f"T_{own}")
            bottom_slot = row_slots.index(f"B_{own}")
            draw("TopMetal1", lane_box(unit.top_lane, unit.stub_end, top_root).transformed(place))
            draw("Metal5", lane_box(unit.bottom_lane, unit.stub_end, plate_root).transformed(place))
            draw_via_stack(cell, "Metal4", "Metal5", lane_box(unit.top_lane, *unit.band(top_slot)).transformed(place))
            draw_via_stack(cell, "Metal5", "TopMetal1",
                           lane_box(unit.top_lane, *unit.landing(top_slot)).transformed(place))
            draw_via_stack(cell, "Metal4", "Metal5",
                           lane_box(unit.bottom_lane, *unit.band(bottom_slot)).transformed(place))

    # DUMMY STRAPS
    inset = unit.inset(unit.plate)
    for (row, col), plate in plates.items():
        if group_at(row, col) is not None:
            continue
        if (row, col + 1) in plates and group_at(row, col + 1) is None:
            draw("Metal5", db.Box(plate.right - inset, plate.bottom, plates[row, col + 1].left + inset, plate.top))
        if (row + 1, col) in plates and group_at(row + 1, col) is None:
            below = unit.plate.top - unit.pitch_y - inset
            draw("Metal5", lane_box(unit.bottom_lane, below, plate_root).transformed(frame(row, col)))

    # TRACKS AND COLLECTORS
    core = cell.bbox()
    left_nets = [net for net in nets if any(net in row for row in slots)]
    half = kit.um(COLLECTOR) // 2

    def distance(index: int) -> int:
        return -core.left + kit.um(MARGIN) + half + index * kit.um(COLLECTOR + COLLECTOR_SPACE)

    axis = kit.um(AXIS_GAP) // 2
    for row, row_slots in enumerate(slots):
        base = frame(row + dummy_ring, 0).disp.y
        for slot, net in enumerate(row_slots):
            band = (base + unit.band(slot)[0], base + unit.band(slot)[1])
            left = -distance(left_nets.index(net))
            if mirror_net(net) == net:
                draw("Metal4", db.Box(left - half, band[0], -left + half, band[1]))
            else:
                draw("Metal4", db.Box(left - half, band[0], -axis, band[1]))
                draw("Metal4", db.Box(axis, band[0], -left + half, band[1]))
            grid.junction(left, half, band)
            grid.junction(-left, half, band)

    # BUSES
    reach = max(core.top, -core.bottom)
    ports = {}
    for index, net in enumerate(lower):
        centre = reach + kit.um(MARGIN) + kit.um(BUS) // 2 + index * kit.um(BUS + BUS_SPACE)
        for own, side in ((net, -1), (mirror_net(net), 1)):
            if side == 1 and own == net:
                continue
            band = (side * centre - kit.um(BUS) // 2, side * centre + kit.um(BUS) // 2)
            xs = grid.collectors(own, left_nets, distance)
            ends = [x - half for x in xs] + [x + half for x in xs] + ([0] if len(xs) == 1 else [])
            ports[own] = Port("Metal4", draw("Metal4", db.Box(min(ends), band[0], max(ends), band[1])))
            # Run every collector over the whole array height, so that each has one length
            span = (band[0], reach) if side == -1 else (-reach, band[1])
            for x in xs:
                draw("Metal3", db.Box(x - half, span[0], x + half, span[1]))
                grid.junction(x, half, band)

    order = [f"T_{group}" for group in groups] + [f"B_{group}" for group in groups] + ["DUMMY"]
    ports["DUMMY"] = Port("Metal5", plates[total_rows - 1, 0])
    block = finish(cell, ports)
    return CapacitorArray(block.cell, {port: block.ports[port] for port in order}, order)


# WIRING UNDER THE PLATES
def check_halves(groups: dict[str, int]) -> None:
    for name, count in groups.items():
        if partner(name, groups) == name:
            raise ValueError(f"wiring under the plates places pairs only, and {name} has no partner")
        if count % 2:
            raise ValueError(f"wiring under the plates needs even unit counts, not {count} for {name}")


def halves_fit(groups: dict[str, int], rows: int, columns: int) -> bool:
    need = sum(count // 2 for name, count in groups.items() if lower_half(name, groups))
    return rows % 2 == 0 and columns % 2 == 0 and (rows // 2) * (columns // 2) >= need


def place_halves(groups: dict[str, int], rows: int, columns: int) -> dict[tuple[int, int], str]:
    """Group of each active cell, with every half row holding one side of each pair: the _p halves in the left
    half of even rows and the right half of odd rows. A cell of the upper left quadrant, its turn about the
    centre, and their mirrors about the vertical centre line hold two units of each side of one pair. Stems
    spread over the quadrant from the centre out, and cells left over are dummies at its outer corner."""
    order = spread({name: groups[name] // 2 for name in groups if lower_half(name, groups)})
    quadrant = [(row, col) for row in reversed(range(rows // 2)) for col in reversed(range(columns // 2))]
    cells = {}
    for (row, col), name in zip(quadrant, order):
        own = name if row % 2 == 0 else partner(name, groups)
        cells[row, col] = cells[rows - 1 - row, columns - 1 - col] = own
        cells[row, columns - 1 - col] = cells[rows - 1 - row, col] = partner(own, groups)
    return cells


@dataclass(frozen=True)
class PlateUnit:
    """One cap_cmim in the unit's own frame, MIM from (0, 0) to (w, l), top stub on the left, with the gap below
    its plate that holds the top plate's landing and tracks."""
    cell: db.Cell
    plate: db.Box
    top: db.Box
    mim: db.Box
    lane: tuple[int, int]
    island: tuple[int, int]
    top_via: tuple[int, int]
    stub_end: int
    top_tracks: list[int]
    bottom_tracks: list[int]
    track: int
    pitch: int
    pitch_x: int
    pitch_y: int

    def band(self, y: int) -> tuple[int, int]:
        return y - self.track // 2, y + self.track // 2

    def strips(self) -> list[tuple[int, int]]:
        """The plate's Metal5 beside the MIM, where the bottom plate's Via4 stays clear of the MIM."""
        return [(self.plate.left, self.mim.left), (self.mim.right, self.plate.right)]


def even_spread(low: int, high: int, count: int) -> list[int]:
    """count grid points from high down to low, evenly apart, or the middle for one."""
    if count == 1:
        return [(low + high) // 2 // GRID * GRID]
    step = (high - low) // (count - 1) // GRID * GRID
    return [high - index * step for index in range(count)]


def plate_unit_geometry(layout: db.Layout, w: int, l: int, top_slots: int, bottom_slots: int) -> PlateUnit:
    cell = kit.pcell(layout, "cmim", w=f"{w * kit.DBU:g}u", l=f"{l * kit.DBU:g}u")
    plate = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal5"))).bbox()
    top = db.Region(cell.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox()
    mim = db.Box(0, 0, w, l)
    stub = up(rule("TM1_a"))
    lane = (top.left, top.left + stub)
    metal5_space = rule("Mn_e")
    enclose = max(rule("Mn_c"), rule("Mn_c1"), rule("Vn_c"), rule("Vn_c1"))
    track = max(kit.um(NARROW_TRACK), up(rule("Vn_a") + 2 * enclose))
    pitch = track + kit.um(NARROW_SPACE)
    cut, metal5_enclose, top_enclose = rule("TV1_a"), rule("TV1_c"), rule("TV1_d")

    # gap between rows, the landing's stack below the plate and the TopMetal1 and MIM clearance to the row below
    landing = metal5_space + metal5_enclose + cut + top_enclose
    gap = up(max(
        landing + rule("TM1_b") - (plate.top - top.top),
        landing + rule("Mim_e") - (plate.top - l),
        2 * metal5_space + track + (top_slots - 1) * pitch,
        rule("Mn_f"),
    ))
    island = (plate.bottom - gap + metal5_space, plate.bottom - metal5_space)
    top_via = (island[1] - metal5_enclose - cut, island[1] - metal5_enclose)
    # Spread the tracks as far apart as the landing and the MIM allow, since side coupling falls with the space
    top_tracks = even_spread(island[0] + track // 2, island[1] - track // 2, top_slots)
    if bottom_slots * pitch > l:
        raise ValueError(f"{bottom_slots} bottom-plate tracks do not fit under a {l * kit.DBU:g} um unit")
    share = l // bottom_slots
    bottom_tracks = even_spread(share // 2, l - share // 2, bottom_slots)

    pitch_x = column_pitch(w, plate, top, lane)
    pitch_y = up(plate.height() + gap)
    return PlateUnit(cell, plate, top, mim, lane, island, top_via, top_via[0] - top_enclose, top_tracks,
                     bottom_tracks, track, pitch, pitch_x, pitch_y)


def under_plate_array(layout: db.Layout, w: int, l: int, groups: dict[str, int], columns: int | None,
                      dummy_ring: int, name: str | None) -> CapacitorArray:
    """A common-centroid array of pairs whose bottom-plate tracks run under the plates, and whose half rows
    each hold one side of every pair, so that no channel carries both top plates of a pair.

    place_halves puts the units. Every group's units are point-symmetric about the grid centre, which is
    each group's centroid, and the _n half is the mirror image of the _p half about the vertical centre line.
    Only pairs with even unit counts, on an even number of rows and columns, can be placed so.

    Rows and columns stand at one pitch each, with the same gap below every row. Each unit lands its bottom
    plate through Via4 in the plate's Metal5 beside the MIM, on both sides, onto a Metal4 track that runs under
    its row's plates. Its top plate drops a TopMetal1 stub into the gap below, down to a Metal5 landing that
    spans the gap, and from there a Via4 reaches the top plate's Metal4 track in the gap. Every stub and landing
    is the same; only the Via4 moves with the track. The gap holds the TopVia1's stack and the TopMetal1 and
    MIM clearances to the row below, and no more while a row has at most three top-plate nets. The tracks of
    a row spread over the gap and under the MIM, the larger groups' top-plate tracks nearest their row.

    The Metal3 collectors spread under the outer dummy columns, and the Metal4 buses lie below and above the
    ring as in capacitor_array, with the same port table and mirror and turn symmetry. The top-plate buses
    lie together in the middle, each beside its own group's bottom-plate bus, and all stand BUS_SPACE_UNDER
    apart. The dummies join their neighbours in the ring through a Metal5 and a TopMetal1 strap across each
    gap, with a TopVia1 in it between the MIMs, which ties every dummy's plates to DUMMY.

    Under a unit's bottom plate run the bottom-plate tracks of its row's other groups, which couple to that
    plate's driven net only, since the Metal5 plate shields its top plate. The top-plate tracks run in the
    gaps, beside the plate edges of the rows above and below and under the landings of the other nets."""
    check_halves(groups)
    nets = [f"{plate}_{group}" for group in groups for plate in ("T", "B")]
    # Top-plate buses together in the middle, each beside its own bottom plate
    stems = [group for group in groups if lower_half(group, groups)]
    inner, outer = stems[: len(stems) // 2], stems[len(stems) // 2:]
    lower = ([f"B_{group}" for group in reversed(inner)] + [f"T_{group}" for group in stems]
             + [f"B_{group}" for group in reversed(outer)])
    bus_pitch = kit.um(NARROW_TRACK + BUS_SPACE_UNDER)

    def split(row_slots: list[str]) -> tuple[list[str], list[str]]:
        top = sorted((net for net in row_slots if net.startswith("T_")), key=lambda net: -groups[net[2:]])
        return top, [net for net in row_slots if net.startswith("B_")]

    def shape_of(slots: list[list[str]]) -> PlateUnit:
        counts = [split(row) for row in slots]
        return plate_unit_geometry(layout, w, l, max(len(top) for top, _ in counts),
                                   max(len(bottom) for _, bottom in counts))

    def footprint(rows: int, cols: int) -> tuple[int, int]:
        unit = shape_of(slot_table(groups, place_halves(groups, rows, cols), rows, cols))
        width = (cols + 2 * dummy_ring) * unit.pitch_x
        height = (rows + 2 * dummy_ring) * unit.pitch_y + 2 * (kit.um(BUS_MARGIN) + len(lower) * bus_pitch)
        return width, height

    rows, columns = grid_shape(groups, columns, footprint, halves_fit)
    cells = place_halves(groups, rows, columns)
    slots = slot_table(groups, cells, rows, columns)
    unit = shape_of(slots)
    total_rows, total_columns = rows + 2 * dummy_ring, columns + 2 * dummy_ring
    cell = layout.create_cell(unique_name(layout, name or "capacitor_array"))

    grid = Grid(cell, groups, cells, dummy_ring, total_rows, total_columns, unit.pitch_x, unit.pitch_y, w, l)
    mirror_net, right_half, frame, group_at, draw = grid.mirror_net, grid.right_half, grid.frame, grid.group_at, grid.draw

    # UNITS AND LANDINGS
    inset = min(up(rule("TM1_a")), unit.top.height())
    top_root = unit.top.bottom + inset
    placed = {}
    for row in range(total_rows):
        for col in range(total_columns):
            place = frame(row, col)
            cell.insert(db.CellInstArray(unit.cell.cell_index(), place))
            placed[row, col] = tuple(box.transformed(place) for box in (unit.plate, unit.top, unit.mim))
            group = group_at(row, col)
            if group is None:
                continue
            top_slots, bottom_slots = split(slots[row - dummy_ring])
            own = partner(group, groups) if right_half(col) else group
            top_track = unit.top_tracks[top_slots.index(f"T_{own}")]
            bottom_track = unit.bottom_tracks[bottom_slots.index(f"B_{own}")]
            draw("TopMetal1", lane_box(unit.lane, unit.stub_end, top_root).transformed(place))
            draw("Metal5", lane_box(unit.lane, *unit.island).transformed(place))
            cut_array(cell, "TopVia1", lane_box(unit.lane, *unit.top_via).transformed(place), rule("TV1_d"), 0)
            draw_via_stack(cell, "Metal4", "Metal5", lane_box(unit.lane, *unit.band(top_track)).transformed(place))
            for strip in unit.strips():
                draw_via_stack(cell, "Metal4", "Metal5", lane_box(strip, *unit.band(bottom_track)).transformed(place))

    # DUMMY TIES
    strap = up(rule("TM1_a"))
    clear = max(rule("TV1_d"), rule("Mim_d"))
    for (row, col), (plate, top, mim) in placed.items():
        if group_at(row, col) is not None:
            continue
        beside = [(row, col + 1), (row + 1, col), (row, col - 1), (row - 1, col)]
        if not any(near in placed and group_at(*near) is None for near in beside):
            raise ValueError(f"the dummy in row {row} and column {col} has no dummy beside it to tie to")
        if (row, col + 1) in placed and group_at(row, col + 1) is None:
            other_plate, other_top, other_mim = placed[row, col + 1]
            y = mim.center().y
            band = (y - strap // 2, y + strap // 2)
            draw("Metal5", db.Box(plate.right - inset, band[0], other_plate.left + inset, band[1]))
            draw("TopMetal1", db.Box(top.right - inset, band[0], other_top.left + inset, band[1]))
            cut_array(cell, "TopVia1", db.Box(mim.right, band[0], other_mim.left, band[1]), clear, rule("TV1_d"))
        if (row + 1, col) in placed and group_at(row + 1, col) is None:
            other_plate, other_top, other_mim = placed[row + 1, col]
            x = mim.center().x
            band = (x - strap // 2, x + strap // 2)
            draw("Metal5", db.Box(band[0], other_plate.top - inset, band[1], plate.bottom + inset))
            draw("TopMetal1", db.Box(band[0], other_top.top - inset, band[1], top.bottom + inset))
            cut_array(cell, "TopVia1", db.Box(band[0], other_mim.top, band[1], mim.bottom), rule("TV1_d"), clear)

    # TRACKS AND COLLECTORS
    core = cell.bbox()
    left_nets = [net for net in nets if any(net in row for row in slots)]
    half = unit.track // 2
    outer = placed[0, 0][2]
    spots = even_spread(outer.left + half, outer.right - half, len(left_nets))[::-1]
    if len(left_nets) > 1 and spots[1] - spots[0] < unit.pitch:
        raise ValueError(f"{len(left_nets)} collectors do not fit under a {w * kit.DBU:g} um dummy")

    def distance(index: int) -> int:
        return -spots[index]

    axis = kit.um(AXIS_GAP) // 2
    for row, row_slots in enumerate(slots):
        base = frame(row + dummy_ring, 0).disp.y
        top_slots, bottom_slots = split(row_slots)
        tracks = list(zip(top_slots, unit.top_tracks)) + list(zip(bottom_slots, unit.bottom_tracks))
        for net, y in tracks:
            band = unit.band(base + y)
            left = -distance(left_nets.index(net))
            draw("Metal4", db.Box(left - half, band[0], -axis, band[1]))
            draw("Metal4", db.Box(axis, band[0], -left + half, band[1]))
            grid.junction(left, half, band)
            grid.junction(-left, half, band)

    # BUSES
    reach = max(core.top, -core.bottom)
    ports = {}
    for index, net in enumerate(lower):
        centre = reach + kit.um(BUS_MARGIN) + half + index * bus_pitch
        for own, side in ((net, -1), (mirror_net(net), 1)):
            band = (side * centre - half, side * centre + half)
            xs = grid.collectors(own, left_nets, distance)
            ends = [x - half for x in xs] + [x + half for x in xs]
            ports[own] = Port("Metal4", draw("Metal4", db.Box(min(ends), band[0], max(ends), band[1])))
            span = (band[0], reach) if side == -1 else (-reach, band[1])
            for x in xs:
                draw("Metal3", db.Box(x - half, span[0], x + half, span[1]))
                grid.junction(x, half, band)

    order = [f"T_{group}" for group in groups] + [f"B_{group}" for group in groups] + ["DUMMY"]
    ports["DUMMY"] = Port("Metal5", placed[total_rows - 1, 0][0])
    block = finish(cell, ports)
    return CapacitorArray(block.cell, {port: block.ports[port] for port in order}, order)
