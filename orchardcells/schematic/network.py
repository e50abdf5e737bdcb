import io
import math
import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import primitives
from ihp_hdl21.pdk_data import IhpCapParams

from orchardcells import sizing
from orchardcells.schematic.devices import add

# cap_cmim at cap_typ, the area and sidewall terms of the kit's cmim_core model
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04
# Twice the layout grid, so that a unit's centre stays on the grid
GRID_UM = 0.01

# Per side, from the plan's Verification section and the design review's R17
WIRING_FF = 170
NEXT_STAGE_FF = 500

HEADER = "* ota_bench: written by orchardcells.schematic.network from orchardcells/sizing/modulator.toml, do not edit"


def square_side(capacitance_ff: float) -> float:
    """Side in um of the square cap_cmim of that capacitance at cap_typ, on the layout grid."""
    area, edge = AREA_FF_PER_UM2, EDGE_FF_PER_UM
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance_ff)) / (2 * area)
    return round(round(side / GRID_UM) * GRID_UM, 2)


def unit_ff(w_um: float, l_um: float, area_factor: float = 1.0) -> float:
    """Capacitance in fF of one cap_cmim of w x l um, its area term scaled by a corner's factor."""
    return AREA_FF_PER_UM2 * area_factor * w_um * l_um + EDGE_FF_PER_UM * 2 * (w_um + l_um)


def capacitor(name: str, side_um: float, units: int = 1) -> h.Module:
    module = h.Module(name=name)
    plus, minus = module.add(h.Port(name="PLUS")), module.add(h.Port(name="MINUS"))
    device = primitives.CAP_CMIM(IhpCapParams(w=side_um * µ, l=side_um * µ, m=units))
    add(module, "c", device, p=plus, n=minus)
    return module


def build(modulator: dict | None = None) -> list[h.Module]:
    """The network's capacitors; its switches are the switch cells, which the benches instantiate."""
    integrator = (modulator or sizing.load("modulator"))["integrator"]
    unit = square_side(integrator["unit_cap_ff"])
    return [
        capacitor("network_cs", unit, integrator["cs_units"]),
        capacitor("network_ci", unit, integrator["ci_units"]),
        capacitor("network_wiring", square_side(WIRING_FF)),
        capacitor("network_load", square_side(NEXT_STAGE_FF)),
    ]


def levels(modulator: dict | None = None) -> list[str]:
    """The DAC references and the common mode that the benches apply, as the model chose them."""
    integrator = (modulator or sizing.load("modulator"))["integrator"]
    return [f".param {name}={integrator[name]:g}" for name in ("refp_v", "refn_v", "common_mode_v")]


def netlist(modules: list[h.Module], extra: list[str]) -> str:
    lines = [HEADER]
    for module in modules:
        buffer = io.StringIO()
        h.netlist(module, buffer, fmt="spice")
        lines += [line for line in buffer.getvalue().splitlines() if not line.startswith("*")]
    lines += [""] + extra
    return "\n".join(lines).strip() + "\n"


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path("netlist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ota_bench.spice").write_text(netlist(build(), levels()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
