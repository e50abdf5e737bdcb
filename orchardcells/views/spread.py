import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class SpreadError(ValueError):
    pass


def read_samples(path: Path, row: str) -> dict:
    """Each corner's samples of one row from sign-off's values.csv, as {corner: {sample: value}}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"{path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise SpreadError(f"{path}: the header is not {','.join(HEADER)}")
    samples = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise SpreadError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        name, where, value = fields[:3]
        if name != row:
            continue
        match = SAMPLE.match(where)
        if not match:
            raise SpreadError(f"{path}:{number}: '{where}' is no mismatch sample")
        try:
            number_value = float(value)
        except ValueError:
            raise SpreadError(f"{path}:{number}: '{value}' is no number") from None
        if not math.isfinite(number_value):
            raise SpreadError(f"{path}:{number}: {value}")
        corner, index = match.group(1), int(match.group(2))
        if index in samples.setdefault(corner, {}):
            raise SpreadError(f"{path}:{number}: {corner} sample {index} appears twice")
        samples[corner][index] = number_value
    if not samples:
        raise SpreadError(f"{path}: no sample of row {row}")
    return samples


def spread(samples: dict, count: int, worst: str) -> list:
    """Per corner: the worst sample and its number, mean and standard deviation, for exactly count samples."""
    if worst not in ("least", "greatest"):
        raise SpreadError(f"worst must be least or greatest, not {worst!r}")
    pick = min if worst == "least" else max
    table = []
    for corner, values in samples.items():
        if sorted(values) != list(range(1, count + 1)):
            raise SpreadError(f"{corner} holds {len(values)} of samples 1 to {count}")
        index = pick(values, key=values.get)
        mean = sum(values.values()) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (count - 1)) if count > 1 else 0.0
        table.append({"corner": corner, "samples": count, "worst": values[index], "worst_sample": index,
                      "mean": mean, "sigma": sigma})
    return table


def markdown(table: list, row: str, unit: str) -> str:
    lines = [f"| corner | samples | worst {row} ({unit}) | worst sample | mean | sigma |", "|---|---|---|---|---|---|"]
    for entry in table:
        lines.append(f"| {entry['corner']} | {entry['samples']} | {entry['worst']:.1f} | {entry['worst_sample']} | "
                     f"{entry['mean']:.1f} | {entry['sigma']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="worst, mean and spread of a row's mismatch samples")
    parser.add_argument("values", type=Path)
    parser.add_argument("row")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--worst", choices=["least", "greatest"], required=True)
    parser.add_argument("--unit", default="dB")
    arguments = parser.parse_args(argv)
    try:
        table = spread(read_samples(arguments.values, arguments.row), arguments.samples, arguments.worst)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(table, arguments.row, arguments.unit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
