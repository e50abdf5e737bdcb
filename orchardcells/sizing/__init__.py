import tomllib
from pathlib import Path

HERE = Path(__file__).parent


def load(name: str) -> dict:
    path = HERE / f"{name}.toml"
    with path.open("rb") as handle:
        return tomllib.load(handle)
