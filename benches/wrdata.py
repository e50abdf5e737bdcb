import math
from pathlib import Path

import numpy as np


def read_columns(path: Path, columns: int, error: type[Exception]) -> np.ndarray:
    """Every line of an ngspice wrdata file as `columns` finite numbers, or `error` naming the first other line.

    A file without lines gives an array of no rows, which each caller judges against its own least count.
    """
    if not path.is_file():
        raise error(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise error(f"{path.name} line {number} is not {columns} finite numbers: {line!r}")
        rows.append(values)
    return np.array(rows)
