import argparse
import math
import re
import sys
from pathlib import Path

# Magic names the nodes of a net split by resistance extraction <net>__<node>; the substrate is its own node
SUBSTRATE = {"0", "untied_substrate", "gnd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class WiringError(ValueError):
    pass


def number(text: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def net_of(node: str) -> str:
    return "substrate" if node.lower() in SUBSTRATE else node.split("__", 1)[0]


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined and comments dropped, each with the number of its first line."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number_}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number_, line))
    return lines


def read_extraction(path: Path) -> tuple[list[str], set[str], dict[tuple[str, str], float]]:
    """The subcircuit's ports, every net named on an element, and the parasitic capacitance between each
    pair of nets in F, from a flat extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None
    ports, nets, coupling = None, set(), {}
    for line_number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise WiringError(f"{path}:{line_number}: a second subcircuit")
            if len(fields) < 2:
                raise WiringError(f"{path}:{line_number}: a subcircuit without a name")
            ports = fields[2:]
            continue
        if head.startswith("."):
            continue
        if head[0] == "c":
            if len(fields) != 4:
                raise WiringError(f"{path}:{line_number}: a capacitor needs two nodes and a value: {line}")
            try:
                value = number(fields[3])
            except ValueError:
                raise WiringError(f"{path}:{line_number}: '{fields[3]}' is no capacitance") from None
            if value < 0:
                raise WiringError(f"{path}:{line_number}: a negative capacitance {fields[3]}")
            first, second = net_of(fields[1]), net_of(fields[2])
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                coupling[key] = coupling.get(key, 0.0) + value
            continue
        if head[0] in "xr":
            # Devices and wire resistors name nets; the MIM devices are the array, not its wiring
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 3:
                raise WiringError(f"{path}:{line_number}: an element without its nodes: {line}")
            nodes = words[:-1] if head[0] == "x" else words[:2]
            nets.update(net_of(node) for node in nodes)
            continue
        raise WiringError(f"{path}:{line_number}: an element this reader does not know: {line}")
    if ports is None:
        raise WiringError(f"{path}: no subcircuit")
    return ports, nets, coupling


def wiring(path: Path, wanted: list[str] | None = None) -> dict[str, float]:
    """Parasitic capacitance on each net in fF, to every other net and the substrate. A net that the netlist
    names and no parasitic touches has zero; one it does not name at all is an error."""
    ports, nets, coupling = read_extraction(path)
    wanted = wanted if wanted is not None else [port for port in ports if net_of(port) != "substrate"]
    missing = [net for net in wanted if net not in nets and net not in ports]
    if missing:
        raise WiringError(f"{path}: no net {', '.join(missing)}")
    totals = {}
    for net in wanted:
        totals[net] = sum(value for pair, value in coupling.items() if net in pair) * 1e15
    return totals


def pairs(totals: dict[str, float]) -> list[dict]:
    """Each net ending _P whose _N partner is there too, with the partner's difference from it."""
    found = []
    for net, value in totals.items():
        if not net.upper().endswith("_P"):
            continue
        other = net[:-2] + ("_N" if net.endswith("_P") else "_n")
        if other not in totals:
            continue
        mean = (value + totals[other]) / 2
        # Keep a rounding residue of mirror-image halves from printing as -0.00
        difference = round(value - totals[other], 9) + 0.0
        found.append({"pair": net[:-2], "p": value, "n": totals[other], "difference": difference,
                      "percent": 100 * difference / mean if mean else 0.0})
    return found


def markdown(totals: dict[str, float]) -> str:
    lines = ["| net | wiring (fF) |", "|---|---|"]
    lines += [f"| {net} | {value:.1f} |" for net, value in totals.items()]
    found = pairs(totals)
    if found:
        lines += ["", "| pair | P (fF) | N (fF) | P - N (fF) | P - N (% of mean) |", "|---|---|---|---|---|"]
        lines += [f"| {entry['pair']} | {entry['p']:.1f} | {entry['n']:.1f} | {entry['difference']:+.2f} | "
                  f"{entry['percent']:+.2f} |" for entry in found]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="parasitic capacitance of each net of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nets", help="comma-separated nets; the subcircuit's ports without it")
    arguments = parser.parse_args(argv)
    wanted = [net for net in arguments.nets.split(",") if net] if arguments.nets else None
    try:
        totals = wiring(arguments.netlist, wanted)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
