import argparse
import csv
import math
import sys
from pathlib import Path

DEFAULT_FOLDER = "build/signoff/sram8t"
VALUES = Path("spec") / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER = "tt"

# The first write and the first read of the pattern on the tile against the column benches of
# one extracted cell at the same corner: all access the cells of row 0, group 0, sample the
# written cells 20 ns after the pulse and raise sae 20 ns after the wordline. A factor of 2 or
# a swapped bitline falls outside.
PAIRS = [
    ("stored level 20 ns after a write", "pattern_first_write", "column_write_stored", "mV"),
    ("data line swing at sae", "pattern_first_read", "column_read_swing", "mV"),
]
LEAST_RATIO = 0.75


class CrossError(Exception):
    pass


def read_values(path, corner=CORNER):
    wanted = {row: unit for _, tile, column, unit in PAIRS for row in (tile, column)}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as failure:
        raise CrossError(f"{path}: cannot read: {failure.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as failure:
        raise CrossError(f"{path}: not a readable CSV file ({failure})") from None
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "an empty file"
        raise CrossError(f"{path}: header is {found!r}, expected {','.join(HEADER)!r}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise CrossError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        row, place, text, unit, netlist = fields
        if row not in wanted or place != corner:
            continue
        if unit != wanted[row]:
            raise CrossError(f"{where}: {row} is in {unit!r}, expected {wanted[row]}")
        if netlist != "layout":
            raise CrossError(f"{where}: {row} is a figure of the {netlist} netlist, not of the layout")
        if row in values:
            raise CrossError(f"{where}: {row} is given twice at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise CrossError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossError(f"{where}: value {text!r} is not finite")
        values[row] = value
    missing = [row for row in wanted if row not in values]
    if missing:
        raise CrossError(f"{path}: no {missing[0]} at {corner}")
    return values


def judge(values, corner=CORNER):
    """A line for each pair, and whether every pair agrees."""
    lines, agree = [], True
    for label, tile, column, unit in PAIRS:
        found, reference = values[tile], values[column]
        if reference <= 0:
            lines.append(f"FAIL {label}: {column} is {reference:g} {unit} at {corner}, not a positive reference")
            agree = False
            continue
        ratio = found / reference
        good = LEAST_RATIO <= ratio <= 1 / LEAST_RATIO
        agree &= good
        lines.append(f"{'PASS' if good else 'FAIL'} {label}: {tile} {found:g} {unit} against {column} "
                     f"{reference:g} {unit} at {corner}, ratio {ratio:.3f} "
                     f"(from {LEAST_RATIO:g} to {1 / LEAST_RATIO:.3f})")
    return lines, agree


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.crosscheck")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER)
    folder = Path(parser.parse_args(arguments).folder)
    try:
        values = read_values(folder / VALUES)
    except CrossError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    lines, agree = judge(values)
    print("\n".join(lines))
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
