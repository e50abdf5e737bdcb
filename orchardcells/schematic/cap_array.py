import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import primitives
from ihp_hdl21.pdk_data import IhpCapParams

from orchardcells import sizing
from orchardcells.schematic.bias import netlist as bias_netlist
from orchardcells.schematic.devices import add
from orchardcells.schematic.network import square_side

GROUPS = {"CS_P": "cs_units", "CS_N": "cs_units", "CI_P": "ci_units", "CI_N": "ci_units"}
# Top plates first, in the layout's port order
PORTS = [f"{plate}_{group}" for plate in ("T", "B") for group in GROUPS] + ["DUMMY"]


def build(table: dict | None = None) -> h.Module:
    table = table or sizing.load("modulator")["integrator"]
    side = square_side(table["unit_cap_ff"])
    module = h.Module(name="cap_array")
    nets = {port: module.add(h.Port(name=port)) for port in PORTS}
    # The dummies tie both plates to DUMMY, and LVS drops shorted devices, so the schematic has none
    for group, key in GROUPS.items():
        device = primitives.CAP_CMIM(IhpCapParams(w=side * µ, l=side * µ, m=table[key]))
        add(module, f"c_{group.lower()}", device, p=nets[f"T_{group}"], n=nets[f"B_{group}"])
    return module


def netlist(module: h.Module) -> str:
    return bias_netlist(module, "orchardcells.schematic.cap_array", "orchardcells/sizing/modulator.toml")


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path("netlist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cap_array.spice").write_text(netlist(build()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
