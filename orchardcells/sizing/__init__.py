import tomllib
from pathlib import Path

HERE = Path(__file__).parent


def load(name: str) -> dict:
    path = HERE / f"{name}.toml"
    with path.open("rb") as handle:
        return tomllib.load(handle)


# Each switch cell's section of switches.toml and its devices
SWITCH_CELLS = {
    "switch_tg": ("transmission_gate", ("nmos", "pmos")),
    "switch_refp": ("refp", ("pmos",)),
    "switch_refn": ("refn", ("nmos",)),
}


def switch_devices(name: str, table: dict | None = None) -> tuple[dict[str, tuple[float, float]], int]:
    """The (w, l) of each device of a switch cell, by polarity, and its finger count."""
    if name not in SWITCH_CELLS:
        raise ValueError(f"no switch cell {name!r}; the cells are {sorted(SWITCH_CELLS)}")
    table = load("switches") if table is None else table
    section, polarities = SWITCH_CELLS[name]
    if section not in table:
        raise ValueError(f"the switch table has no section [{section}] for {name}")
    entry = table[section]
    keys = [f"{polarity}_{size}" for polarity in polarities for size in ("w", "l")] + ["fingers"]
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ValueError(f"section [{section}] lacks {', '.join(missing)}")
    return {polarity: (entry[f"{polarity}_w"], entry[f"{polarity}_l"]) for polarity in polarities}, entry["fingers"]
