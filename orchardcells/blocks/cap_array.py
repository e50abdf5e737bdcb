import sys
from pathlib import Path

import klayout.db as db

from orchardcells import sizing
from orchardcells.layout import kit
from orchardcells.layout.block import label_ports
from orchardcells.layout.capacitors import CapacitorArray, capacitor_array
from orchardcells.schematic.network import square_side

# Cs and Ci of both halves, the P half's units mirrored into the N half's
STEMS = {"cs": "cs_units", "ci": "ci_units"}


def groups(table: dict | None = None) -> dict[str, int]:
    table = table or sizing.load("modulator")["integrator"]
    return {f"{stem}_{side}": table[key] for stem, key in STEMS.items() for side in ("p", "n")}


def ports(block: CapacitorArray) -> list[str]:
    return [name.upper() for name in block.port_order]


def build(table: dict | None = None) -> tuple[db.Layout, CapacitorArray]:
    table = table or sizing.load("modulator")["integrator"]
    side = square_side(table["unit_cap_ff"])
    layout = kit.new_layout()
    block = capacitor_array(layout, side, side, groups(table), name="cap_array", wiring="under_plates")
    label_ports(block.cell, {name.upper(): port for name, port in block.ports.items()})
    return layout, block


def main(argv: list[str]) -> int:
    target = Path(argv[1]) if len(argv) > 1 else Path("build/gds/cap_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout, block = build()
    layout.write(str(target))
    box = block.cell.dbbox()
    print(f"cap_array: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
