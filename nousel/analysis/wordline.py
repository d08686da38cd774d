import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm
from nousel.analysis.options import data_file, nanoseconds
from nousel.analysis.options import parser as options_parser

DATA = "wordline.txt"
ROWS = 8
TIME = "time"
RAIL = "v(vppn)"
KICK = "v(kick)"

# the boosted wordline aims at 1.3 VDD and has risen once it is within 10 % of that
BOOST = 1.3
BAND = 0.1


class WordlineError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    boost_error: float
    write_error: float
    peak: float
    rise: float | None
    unselected: float
    rail_peak: float
    droop: float
    kick: float | None


def row(index):
    return f"v(wl{index})"


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.wordline", WordlineError)
    parser.add_argument("--selected", type=int, required=True, help="row whose wl_en rises")
    parser.add_argument("--enable", type=nanoseconds, required=True, help="rise of wl_en, in ns")
    parser.add_argument("--write", type=nanoseconds, required=True, help="length of the write pulse, in ns")
    parser.add_argument("--pulse", type=nanoseconds, required=True, help="length of the longest pulse, in ns")
    parser.add_argument("--data", type=Path, help=f"default $SIGNOFF_DIR/{DATA}")
    options = parser.parse_args(arguments)

    if options.selected not in range(ROWS):
        raise WordlineError(f"selected row {options.selected} is not one of 0 to {ROWS - 1}")
    if options.enable < 0:
        raise WordlineError(f"enable at {options.enable:g} ns lies before the start of the simulation")
    if options.write <= 0 or options.pulse <= 0:
        raise WordlineError(f"the write pulse of {options.write:g} ns and the pulse of {options.pulse:g} ns "
                            f"must both be longer than 0")
    if options.write > options.pulse:
        raise WordlineError(f"the write pulse of {options.write:g} ns is longer than the longest pulse "
                            f"of {options.pulse:g} ns")
    options.data = data_file(options.data, DATA, WordlineError)
    return options


def read_waves(path):
    """Columns of the deck's wrdata file by vector name, with every wordline, v(vppn) and v(kick)."""
    lines = snm.text_lines(path, WordlineError)
    if not lines:
        raise WordlineError(f"{path}: empty file")

    # ngspice 45 writes the names in lower case, led by the scale
    names = lines[0].lower().split()
    if not names or names[0] != TIME:
        raise WordlineError(f"{path}:1: expected column names led by {TIME!r}, found {lines[0].strip()!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WordlineError(f"{path}:1: column {repeated[0]!r} is written twice")
    missing = [name for name in [*map(row, range(ROWS)), RAIL, KICK] if name not in names]
    if missing:
        raise WordlineError(f"{path}:1: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise WordlineError(f"{where}: expected {len(names)} numbers, found {line.strip()!r}")
        rows.append(snm.numbers(fields, where, line, WordlineError))
    if len(rows) < 2:
        raise WordlineError(f"{path}: {len(rows)} time points, at least 2 are needed")

    columns = np.array(rows).T
    time = columns[0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise WordlineError(f"{path}:{point + 2}: time {time[point]:.9g} s does not follow "
                            f"{time[point - 1]:.9g} s")
    return dict(zip(names, columns))


def window(time, level, start, stop):
    """Corners of the piecewise linear wave from START to STOP, both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, level)


def first_entry(times, levels, low, high):
    """Earliest time at which the linear wave lies between LOW and HIGH, or None."""
    before, after = levels[:-1], levels[1:]
    entering = (np.minimum(before, after) <= high) & (np.maximum(before, after) >= low)
    if not np.any(entering):
        return None
    index = int(np.argmax(entering))
    start = levels[index]
    if low <= start <= high:
        return float(times[index])
    edge = low if start < low else high
    fraction = (edge - start) / (levels[index + 1] - start)
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def first_rise(times, levels, threshold):
    """Earliest time at which the linear wave stands above THRESHOLD, or None."""
    if levels[0] > threshold:
        return float(times[0])
    above = levels[1:] > threshold
    if not np.any(above):
        return None
    index = int(np.argmax(above))
    fraction = (threshold - levels[index]) / (levels[index + 1] - levels[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def figures(waves, selected, enable, write, pulse, supply, name="wordline"):
    """Figures of one boosted pulse, with ENABLE, WRITE and PULSE in seconds."""
    if not (math.isfinite(supply) and supply > 0):
        raise WordlineError(f"{name}: supply of {supply!r} V is not a supply")
    time = waves[TIME]
    stop = enable + pulse
    if enable < time[0]:
        raise WordlineError(f"{name}: enable at {enable * 1e9:.6g} ns lies before the first time point, "
                            f"{time[0] * 1e9:.6g} ns")
    if stop > time[-1]:
        raise WordlineError(f"{name}: the pulse ends at {stop * 1e9:.6g} ns, past the last time point, "
                            f"{time[-1] * 1e9:.6g} ns")

    target = BOOST * supply
    level = waves[row(selected)]

    def error_at(moment):
        return 100 * abs(float(np.interp(moment, time, level)) - target) / target

    times, levels = window(time, level, enable, stop)
    entry = first_entry(times, levels, (1 - BAND) * target, (1 + BAND) * target)
    others = [window(time, waves[row(index)], enable, stop)[1].max() for index in range(ROWS) if index != selected]
    rail = window(time, waves[RAIL], enable, stop)[1]
    kick = first_rise(*window(time, waves[KICK], enable, stop), supply / 2)

    return Figures(
        boost_error=error_at(stop),
        write_error=error_at(enable + write),
        peak=float(levels.max()),
        rise=None if entry is None else entry - enable,
        unselected=float(max(others)),
        rail_peak=float(rail.max()),
        droop=float(rail.max() - rail[-1]),
        kick=None if kick is None else kick - enable,
    )


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        supply = snm.signoff_supply(WordlineError)
        waves = read_waves(options.data)
        result = figures(waves, options.selected, options.enable * 1e-9, options.write * 1e-9,
                         options.pulse * 1e-9, supply, str(options.data))
    except WordlineError as error:
        print(f"wordline: {error}", file=sys.stderr)
        return 1

    print(f"boost_error_pct = {result.boost_error:.4f}")
    print(f"write_error_pct = {result.write_error:.4f}")
    print(f"peak_v = {result.peak:.4f}")
    if result.rise is None:
        print(f"wordline: the selected wordline never came within {BAND * 100:g} % of {BOOST:g} VDD")
    else:
        print(f"rise_ns = {result.rise * 1e9:.3f}")
    print(f"unselected_mv = {result.unselected * 1e3:.1f}")
    print(f"vppn_peak_v = {result.rail_peak:.4f}")
    print(f"droop_mv = {result.droop * 1e3:.1f}")
    if result.kick is None:
        print("wordline: the kick never rose above VDD/2")
    else:
        print(f"kick_ns = {result.kick * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
