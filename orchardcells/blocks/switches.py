import sys
from pathlib import Path

import klayout.db as db

from orchardcells import sizing
from orchardcells.layout import kit
from orchardcells.layout.block import label_ports
from orchardcells.layout.switches import switch
from orchardcells.schematic.switches import PORTS, RENAMED


def build(name: str, table: dict | None = None) -> db.Layout:
    devices, fingers = sizing.switch_devices(name, table)
    layout = kit.new_layout()
    block = switch(layout, devices, fingers, name=name)
    renamed = RENAMED.get(name, {})
    ports = {renamed.get(port, port): box for port, box in block.ports.items()}
    label_ports(block.cell, ports, PORTS[name])
    return layout


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    table = sizing.load("switches")
    for name in PORTS:
        build(name, table).write(str(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
