import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orchardcells import sizing
from orchardcells.layout import kit as layout_kit

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "bias_stand_in.spice"
VDD = 3.3
TEMP = 27

# Stand-in settings of a healthy cell, each in the units of tests/cases/bias_stand_in.spice
HEALTHY = {
    "core_v": 0.1,
    "leakage": 0.01,
    "start_supply": 0.9 * VDD,
    "settle_us": 5.0,
    "approach_us": 0.01,
    "residual": 0.0,
    "residual_from": 0.0,
    "residual_until": 0.0,
    "core_supply_min": 1.0,
    "tail_error": 0.0,
    "load_error": 0.0,
    "cmfb_error": 0.0,
    "pload_error": 0.0,
    "tail_supply_min": 1.0,
    "pload_supply_min": 1.0,
    "tail_top": 3.0,
    "pload_bottom": 0.2,
}

# Kit rppd at res_typ: the drawn width grows by 12 nm, and each end adds a 35 ohm um head
SHEET_OHMS = 260.0
WIDTH_GROWTH_UM = 0.012
HEAD_OHM_UM = 35.0

FIGURE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(.*?)[ \t]*$", re.M)


class BenchError(RuntimeError):
    pass


# KIT AND DECKS
def kit_root() -> Path:
    try:
        return layout_kit.kit_root()
    except layout_kit.KitMissing as error:
        raise BenchError(str(error)) from error


def replica_ohms() -> float:
    """Core resistor computed from the sizing table and the kit's sheet and head resistance, apart from ngspice."""
    resistor = sizing.load("bias")["resistor"]
    body = SHEET_OHMS * resistor["segment_l"] / (resistor["w"] + WIDTH_GROWTH_UM)
    return resistor["segments"] * (body + 2 * HEAD_OHM_UM / resistor["w"])


def deck(name: str) -> str:
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: str(ROOT), text)


def with_servo_corner(name: str, hertz: float) -> str:
    """A servo bench's deck with its servo corner moved from 0.1 Hz."""
    text = deck(name)
    moved = text.replace(".param servo_hz=0.1\n", f".param servo_hz={hertz:g}\n")
    if moved == text and hertz != 0.1:
        raise BenchError(f"benches/{name}.sp sets no servo_hz=0.1")
    return moved


def header(params: dict) -> str:
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/cornerRES.lib res_typ", f".temp {TEMP}", f".param vdd={VDD}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    lines.append(f".include {STAND_IN}")
    return "\n".join(lines) + "\n"


# OUTPUT
def figures(output: str) -> dict:
    """Every 'name = value' line, the value kept as printed."""
    found = {}
    for name, value in FIGURE.findall(output):
        found.setdefault(name.lower(), []).append(value)
    return found


def figure(output: str, name: str) -> float:
    values = figures(output).get(name.lower())
    if not values:
        raise BenchError(f"no line '{name} = ...' in the output")
    if len(values) > 1:
        raise BenchError(f"{name} is printed {len(values)} times: {values}")
    try:
        number = float(values[0].split()[0])
    except (ValueError, IndexError):
        raise BenchError(f"{name} = '{values[0]}' is no number") from None
    if not math.isfinite(number):
        raise BenchError(f"{name} = {values[0]}")
    return number


# RUN
@dataclass
class Run:
    output: str
    returncode: int

    def figure(self, name: str) -> float:
        return figure(self.output, name)

    def prints(self, name: str) -> bool:
        return name.lower() in figures(self.output)

    def gives(self, name: str) -> bool:
        """A figure with a number, as sign-off would judge it; ngspice echoes an empty one after an error."""
        try:
            self.figure(name)
        except BenchError:
            return False
        return True

    def errors(self) -> list:
        return [line.strip() for line in self.output.splitlines() if re.match(r"\s*error\b", line, re.I)]


def run(text: str, params: dict, folder: Path) -> Run:
    """Run a deck as sign-off does, with the stand-in as the cell and params setting its behaviour."""
    if unknown := set(params) - set(HEALTHY):
        raise BenchError(f"the stand-in has no param {sorted(unknown)}")
    return simulate(text, header(HEALTHY | params), folder)


# OTA STAND-IN
OTA_STAND_IN = ROOT / "tests" / "cases" / "ota_stand_in.spice"
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix, such as 10meg or 4p; an expression is no value."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"'{text}' is no SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


# Stand-in settings of a healthy OTA, each in the units of tests/cases/ota_stand_in.spice
OTA_HEALTHY = {
    "gain_db": 70.0,
    "gm": 100e-6,
    "second_gain": 30.0,
    "pole1_hz": 4e3,
    "pole2_hz": 30e6,
    "pole3_hz": 1e12,
    "offset_v": 0.0,
    "drop_high_db": 0.0,
    "drop_low_db": 0.0,
    "cm_gain_db": 40.0,
    "cm_pole_hz": 1e6,
    "cm_offset_v": 0.0,
    "output_ohms": 1.0,
    "output_floor": 0.0,
    "output_ceiling": VDD,
    "supply_dm": 0.0,
    "supply_cm": 0.0,
    "cm_to_dm": 0.0,
}


def ota_models() -> list:
    """The kit's tt libraries of devices, capacitors and resistors as sign-off lists them, at 27 C and 3.3 V."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerRES.lib res_typ", f".temp {TEMP}", f".param vdd={VDD}"]


# The switch cells of the integration network, which sign-off supplies as cells
SWITCH_CELLS = [ROOT / "netlist" / f"{name}.spice" for name in ("switch_tg", "switch_refp", "switch_refn")]


def ota_header(params: dict, stand_in: Path) -> str:
    lines = ota_models() + [f".param {name}={value:.9g}" for name, value in params.items()]
    lines += [f".include {cell}" for cell in [stand_in] + SWITCH_CELLS]
    return "\n".join(lines) + "\n"


def simulate(text: str, header: str, folder: Path) -> Run:
    kit = kit_root()
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    (folder / "deck.sp").write_text(title + "\n" + header + body)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = os.environ | {"PDK_ROOT": str(kit.parent), "PDK": layout_kit.KIT}
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    (folder / "output.txt").write_text(output)
    return Run(output, done.returncode)


def run_ota(text: str, params: dict, folder: Path, stand_in: Path = OTA_STAND_IN) -> Run:
    """Run an OTA deck as sign-off does, with the bias and OTA stand-ins as the cells."""
    if unknown := set(params) - set(OTA_HEALTHY):
        raise BenchError(f"the OTA stand-in has no param {sorted(unknown)}")
    return simulate(text, ota_header(OTA_HEALTHY | params, stand_in), folder)


# SCHEMATIC OTA
SCHEMATIC_CELLS = [ROOT / "netlist" / "bias.spice", ROOT / "netlist" / "ota.spice"] + SWITCH_CELLS
SIGNOFF_CONFIGURATION = ROOT / "signoff" / "first_integrator.toml"


def signoff_options() -> str:
    """The ngspice options line that sign-off puts in every deck."""
    return ".option " + tomllib.loads(SIGNOFF_CONFIGURATION.read_text())["spice"]["options"]


def with_signoff_options(text: str) -> str:
    title, _, body = text.partition("\n")
    return f"{title}\n{signoff_options()}\n{body}"


def run_schematic_ota(text: str, folder: Path) -> Run:
    """Run an OTA deck at tt on the committed bias and OTA netlists, with sign-off's ngspice options."""
    lines = ota_models() + [signoff_options()] + [f".include {cell}" for cell in SCHEMATIC_CELLS]
    return simulate(text, "\n".join(lines) + "\n", folder)
