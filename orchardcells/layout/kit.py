import json
import os
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.label": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
}


class KitMissing(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitMissing(f"{path} does not exist")
    return path


@lru_cache(maxsize=None)
def load_pcells():
    """Register the kit's SG13_dev PCell library in this process and return it."""
    python = kit_root() / "libs.tech" / "klayout" / "python"
    # The pypreprocessor folder itself must not be on sys.path, or its inner package shadows the outer one
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # Import with a temporary folder of this process's own. The kit writes and then removes a
    # preprocessed module under a fixed name in the temporary folder, and parallel builds (the
    # fault builds of signoff, two CI runs) collide on it with FileNotFoundError.
    with tempfile.TemporaryDirectory(prefix="sg13g2_pcells_") as private:
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitMissing(f"the PCell library {LIBRARY} did not register")
    return library


@lru_cache(maxsize=None)
def rules() -> dict:
    """The kit's design-rule values in um, keyed as in its rule manual (M1_b, Cnt_a, ...)."""
    path = kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def new_layout() -> db.Layout:
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def pcell(layout: db.Layout, name: str, **params) -> db.Cell:
    """A variant of a kit PCell; the kit wants its parameters as strings such as '2u'."""
    load_pcells()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitMissing(f"the kit has no PCell {name}")
    return cell


def um(value: float) -> int:
    return int(round(value / DBU))
