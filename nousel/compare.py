import argparse
import csv
import json
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

DEFAULT_FOLDER = "build/signoff/sram8t"
VALUES = Path("spec") / "values.csv"
REPORT = "report.json"
HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]

# label, 8T row, 6T row (None where the 6T has no such row), unit
FIGURES = [
    ("hold SNM", "hold_snm", "hold_snm_6t", "mV"),
    ("dummy-read SNM", "dummy_read_snm", "dummy_read_snm_6t", "mV"),
    ("write margin", "write_margin", "write_margin_6t", "mV"),
    ("pulsed write margin, 10 ns", "write_pulse", None, "mV"),
    ("read swing", "read_swing", "read_swing_6t", "mV"),
    ("standby leakage", "leakage", "leakage_6t", "pA"),
]
AREA_8T = "bitcell8t.area_um2"
AREA_6T = "bitcell6t.area_um2"

PAPER = "A Subthreshold 8T SRAM Cell with a Column-Wise Assist Line"
PAPER_FIGURES = [
    ("dummy-read SNM", 147.0, 92.0, "mV", "Bit-Cell Performance, C. Dummy-Read Stability"),
    ("write margin", 180.0, 48.6, "mV", "Bit-Cell Performance, D. Write-Ability"),
]


class CompareError(Exception):
    pass


def expected_units():
    units = {}
    for _, row_8t, row_6t, unit in FIGURES:
        for row in (row_8t, row_6t):
            if row is not None:
                units[row] = unit
    return units


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: value {text!r} is not finite")
    return value


def read_values(path):
    units = expected_units()
    values = {}
    netlists = set()

    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (UnicodeDecodeError, csv.Error) as failure:
        raise CompareError(f"{path}: not a readable CSV file ({failure})") from None
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "an empty file"
        raise CompareError(f"{path}: header is {found!r}, expected {','.join(HEADER)!r}")

    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise CompareError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        row, corner, text, unit, netlist = fields
        if row not in units:
            continue

        if corner not in CORNERS:
            raise CompareError(f"{where}: {row} is given at {corner!r}, which is none of {', '.join(CORNERS)}")
        if unit != units[row]:
            raise CompareError(f"{where}: {row} is in {unit!r}, expected {units[row]}")
        if (row, corner) in values:
            raise CompareError(f"{where}: {row} is given twice at {corner}")
        values[row, corner] = finite(text, where)
        netlists.add(netlist)

    missing = []
    for row in units:
        corners = [corner for corner in CORNERS if (row, corner) not in values]
        if len(corners) == len(CORNERS):
            missing.append(f"no {row} row")
        elif corners:
            missing.append(f"{row} has no value at {', '.join(corners)}")
    if missing:
        raise CompareError("\n".join([f"{path} is incomplete", *missing]))

    # a row that has no layout yet is simulated on the schematic, and a
    # ratio of a schematic figure to an extracted one would mislead
    if len(netlists) > 1:
        raise CompareError(f"{path}: the compared rows mix netlists ({', '.join(sorted(netlists))})")
    return values, netlists.pop()


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as failure:
        raise CompareError(f"{path}: not valid JSON ({failure})") from None
    if not isinstance(report, dict):
        raise CompareError(f"{path}: not a sign-off report")

    for key in ("name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise CompareError(f"{path}: no {key}")

    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise CompareError(f"{path}: no figures")
    areas = []
    for key in (AREA_8T, AREA_6T):
        area = figures.get(key)
        if isinstance(area, bool) or not isinstance(area, (int, float)):
            raise CompareError(f"{path}: no figure {key}")
        if not math.isfinite(area) or area <= 0:
            raise CompareError(f"{path}: figure {key} is {area}, not a positive area")
        areas.append(float(area))
    return report, areas


def shown(value, unit):
    if unit == "mV":
        return f"{value:.1f}"
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def ratio(value_8t, value_6t):
    if value_6t == 0:
        return "undefined"
    return f"{value_8t / value_6t:.3f}"


def table_lines(values, areas):
    rows = [("figure", "unit", "corner", "8T", "6T", "8T/6T")]
    for label, row_8t, row_6t, unit in FIGURES:
        for corner in CORNERS:
            value_8t = values[row_8t, corner]
            if row_6t is None:
                rows.append((label, unit, corner, shown(value_8t, unit), "no row", "-"))
                continue
            value_6t = values[row_6t, corner]
            rows.append((label, unit, corner, shown(value_8t, unit), shown(value_6t, unit),
                         ratio(value_8t, value_6t)))
    rows.append(("area", "um2", "any", shown(areas[0], "um2"), shown(areas[1], "um2"), ratio(*areas)))

    # text columns left, numbers right
    widths = [max(len(row[column]) for row in rows) for column in range(6)]
    lines = []
    for row in rows:
        left = [text.ljust(width) for text, width in zip(row[:3], widths)]
        right = [text.rjust(width) for text, width in zip(row[3:], widths[3:])]
        lines.append("  ".join(left + right).rstrip())
    return lines


def comparison(folder):
    values, netlist = read_values(folder / VALUES)
    report, areas = read_report(folder / REPORT)

    written = datetime.fromtimestamp((folder / VALUES).stat().st_mtime, timezone.utc)
    lines = [
        f"6T against 8T comparison, sign-off run {report['name']} in {folder}, verdict {report['verdict']}",
        f"{folder / VALUES} written {written:%Y-%m-%d %H:%M:%S} UTC, figures on the {netlist} netlists",
        "",
        *table_lines(values, areas),
        "",
        f"For context only, the 180 nm figures of \"{PAPER}\" at 0.4 V and 25 C.",
        "They come from another process at another supply and set no limit for this cell.",
    ]
    for label, value_8t, value_6t, unit, section in PAPER_FIGURES:
        lines.append(f"  {label} {value_8t:g} {unit} (8T) against {value_6t:g} {unit} (6T), "
                     f"ratio {ratio(value_8t, value_6t)}, section {section}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.compare")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER)
    folder = Path(parser.parse_args(arguments).folder)

    # a fresh checkout has no run yet, and make must still pass there
    absent = [path for path in (folder / VALUES, folder / REPORT) if not path.is_file()]
    if absent:
        print(f"compare: no sign-off run exists yet in {folder} ({absent[0]} is missing), so no figure is printed")
        return 0

    try:
        lines = comparison(folder)
    except (CompareError, OSError) as error:
        for line in str(error).splitlines():
            print(f"compare: {line}", file=sys.stderr)
        print("compare: no figure is printed", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
