import sys
from pathlib import Path

import hdl21 as h

from orchardcells import sizing
from orchardcells.schematic.bias import netlist as bias_netlist
from orchardcells.schematic.devices import add, nmos, pmos

PORTS = {
    "switch_tg": ["A", "B", "NGATE", "PGATE", "VDD", "VSS"],
    "switch_refp": ["A", "B", "GATE", "GATE_BAR", "VDD"],
    "switch_refn": ["A", "B", "GATE", "GATE_BAR", "VSS"],
}
# Per polarity the device, its bulk, the gate of the switch and the gate of its dummy
KINDS = {
    "nmos": ("mn", nmos, "VSS", "NGATE", "PGATE"),
    "pmos": ("mp", pmos, "VDD", "PGATE", "NGATE"),
}
# A DAC cell names its device's gate GATE and its dummy's GATE_BAR
RENAMED = {
    "switch_refp": {"PGATE": "GATE", "NGATE": "GATE_BAR"},
    "switch_refn": {"NGATE": "GATE", "PGATE": "GATE_BAR"},
}


def build(name: str, table: dict | None = None) -> h.Module:
    devices, fingers = sizing.switch_devices(name, table)
    module = h.Module(name=name)
    ports = {port: module.add(h.Port(name=port)) for port in PORTS[name]}
    nets = {phase: ports[RENAMED.get(name, {}).get(phase, phase)] for phase in ("NGATE", "PGATE")}
    nets.update(ports)
    for polarity, (w, l) in devices.items():
        prefix, device, bulk, gate, dummy_gate = KINDS[polarity]
        add(module, f"{prefix}_switch", device(w, l, fingers),
            d=nets["B"], g=nets[gate], s=nets["A"], b=nets[bulk])
        # The dummy's source and drain are both on B, so it takes back charge from B alone
        add(module, f"{prefix}_dummy", device(w / 2, l, fingers),
            d=nets["B"], g=nets[dummy_gate], s=nets["B"], b=nets[bulk])
    return module


def netlist(module: h.Module) -> str:
    return bias_netlist(module, "orchardcells.schematic.switches", "orchardcells/sizing/switches.toml")


def main(argv: list[str]) -> int:
    folder = Path(argv[1]) if len(argv) > 1 else Path("netlist")
    folder.mkdir(parents=True, exist_ok=True)
    table = sizing.load("switches")
    for name in PORTS:
        (folder / f"{name}.spice").write_text(netlist(build(name, table)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
