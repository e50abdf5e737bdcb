from dataclasses import dataclass, field

import klayout.db as db

from . import kit


@dataclass
class Port:
    layer: str
    box: db.Box

    def transformed(self, transform: db.Trans) -> "Port":
        return Port(self.layer, self.box.transformed(transform))


@dataclass
class Block:
    cell: db.Cell
    ports: dict[str, Port] = field(default_factory=dict)

    def bbox(self) -> db.Box:
        return self.cell.bbox()


def place(parent: db.Cell, block: Block, transform: db.Trans | None = None) -> dict[str, Port]:
    """Insert block into parent and return its ports in the parent's coordinates."""
    transform = transform or db.Trans()
    parent.insert(db.CellInstArray(block.cell.cell_index(), transform))
    return {name: port.transformed(transform) for name, port in block.ports.items()}


def label_ports(cell: db.Cell, ports: dict[str, Port], names: list[str] | None = None) -> None:
    """Write each port's name as text on its metal's label layer, at the centre of its box."""
    layout = cell.layout()
    for name in names if names is not None else ports:
        port = ports[name]
        if f"{port.layer}.label" not in kit.LAYERS:
            raise ValueError(f"port {name} is on {port.layer}, which has no label layer")
        cell.shapes(kit.layer(layout, f"{port.layer}.label")).insert(db.Text(name, db.Trans(port.box.center())))


def unique_name(layout: db.Layout, name: str) -> str:
    return layout.unique_cell_name(name) if layout.has_cell(name) else name
