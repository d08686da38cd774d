import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm
from nousel.analysis.options import data_file, nanoseconds
from nousel.analysis.options import parser as options_parser
from nousel.analysis.wordline import window

DATA = "cal.txt"
GROUPS = 4
WRITTEN = 0
TIME = "time"
BODY = "v(vn)"
KICK = "v(kick)"
WRITE = "v(wr)"
READ = "v(rd)"
SUPPLY = "v(vdd)"

# the written CAL line aims at -0.9 VDD and has settled once it stays within 10 % of that
LEVEL = -0.9
BAND = 0.1

# The data must have been run at the supply of this corner, and rd and wr must switch where
# the arguments say. A deck whose timing changed without its post then fails.
SUPPLY_TOLERANCE = 1e-3
EDGE_TOLERANCE = 0.5e-9


class CalError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    settle_error: float
    write_level: float
    kick_settle: float
    setup: float
    kick_delay: float
    kick_return: float
    unwritten: float
    unwritten_group: int
    vn_rise: float
    vn_final: float
    forward_bias: float
    read_level: float
    standby: float


def line(group):
    return f"v(cal{group})"


COLUMNS = [*map(line, range(GROUPS)), BODY, KICK, WRITE, READ, SUPPLY]


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.cal", CalError)
    parser.add_argument("--read-start", type=nanoseconds, required=True, help="rise of rd, in ns")
    parser.add_argument("--read-length", type=nanoseconds, required=True, help="length of the read, in ns")
    parser.add_argument("--write-start", type=nanoseconds, required=True, help="rise of wr, in ns")
    parser.add_argument("--setup", type=nanoseconds, required=True,
                        help="from the rise of wr to the start of the write pulse, in ns")
    parser.add_argument("--pulse", type=nanoseconds, required=True, help="length of the write pulse, in ns")
    parser.add_argument("--data", type=Path, help=f"default $SIGNOFF_DIR/{DATA}")
    options = parser.parse_args(arguments)

    if options.read_start < 0 or options.write_start < 0:
        raise CalError(f"the read at {options.read_start:g} ns and the write at {options.write_start:g} ns "
                       f"must not start before the simulation")
    for name in ("read_length", "setup", "pulse"):
        if getattr(options, name) <= 0:
            raise CalError(f"--{name.replace('_', '-')} of {getattr(options, name):g} ns must be longer than 0")
    options.data = data_file(options.data, DATA, CalError)
    return options


def read_waves(path):
    """Columns of the deck's wrdata file by vector name, every column of COLUMNS among them."""
    lines = snm.text_lines(path, CalError)
    if not lines:
        raise CalError(f"{path}: empty file")

    # ngspice 45 writes the names in lower case, led by the scale
    names = lines[0].lower().split()
    if not names or names[0] != TIME:
        raise CalError(f"{path}:1: expected column names led by {TIME!r}, found {lines[0].strip()!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CalError(f"{path}:1: column {repeated[0]!r} is written twice")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise CalError(f"{path}:1: no column {', '.join(missing)}")

    rows = []
    for number, text in enumerate(lines[1:], 2):
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise CalError(f"{where}: expected {len(names)} numbers, found {text.strip()!r}")
        rows.append(snm.numbers(fields, where, text, CalError))
    if len(rows) < 2:
        raise CalError(f"{path}: {len(rows)} time points, at least 2 are needed")

    columns = np.array(rows).T
    time = columns[0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise CalError(f"{path}:{point + 2}: time {time[point]:.9g} s does not follow {time[point - 1]:.9g} s")
    return dict(zip(names, columns))


def crossing(time, level, threshold, rising, start):
    """First time at or after START at which the linear wave passes THRESHOLD in the given direction, or None."""
    if start >= time[-1]:
        return None
    times, levels = window(time, level, start, time[-1])
    if not rising:
        levels, threshold = -levels, -threshold
    before, after = levels[:-1], levels[1:]
    passing = (before <= threshold) & (after > threshold)
    if not np.any(passing):
        return None
    index = int(np.argmax(passing))
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def settled_from(times, levels, target):
    """Time from which the linear wave stays within BAND of TARGET to its end, or None if it ends outside."""
    errors = np.abs(levels - target) / abs(target)
    inside = errors <= BAND
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if not len(outside):
        return float(times[0])
    index = int(outside[-1])
    edge = target * (1 + BAND) if levels[index] < target else target * (1 - BAND)
    fraction = (edge - levels[index]) / (levels[index + 1] - levels[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def _edge(time, level, threshold, rising, start, expected, what, name):
    found = crossing(time, level, threshold, rising, start)
    if found is None:
        raise CalError(f"{name}: {what} never {'rises' if rising else 'falls'} through VDD/2")
    if abs(found - expected) > EDGE_TOLERANCE:
        raise CalError(f"{name}: {what} {'rises' if rising else 'falls'} through VDD/2 at {found * 1e9:.6g} ns, "
                       f"not within {EDGE_TOLERANCE * 1e9:g} ns of {expected * 1e9:.6g} ns as the arguments say")
    return found


def figures(waves, read_start, read_length, write_start, setup, pulse, supply, name="cal"):
    """Figures of one read and one write of group 0, with every time in seconds."""
    if not (math.isfinite(supply) and supply > 0):
        raise CalError(f"{name}: supply of {supply!r} V is not a supply")
    time = waves[TIME]
    read_end = read_start + read_length
    write_end = write_start + setup + pulse
    if min(read_start, write_start) < time[0]:
        raise CalError(f"{name}: the read or the write starts before the first time point, "
                       f"{time[0] * 1e9:.6g} ns")
    if max(read_end, write_end) >= time[-1]:
        raise CalError(f"{name}: the read or the write ends at or past the last time point, "
                       f"{time[-1] * 1e9:.6g} ns")
    departure = float(np.max(np.abs(waves[SUPPLY] - supply)))
    if departure > SUPPLY_TOLERANCE:
        raise CalError(f"{name}: {SUPPLY} departs by {departure * 1e3:.4g} mV from the supply of {supply:g} V")

    # the arguments give the start of each 100 ps ramp of rd and wr
    half = supply / 2
    _edge(time, waves[READ], half, True, time[0], read_start, "rd", name)
    _edge(time, waves[READ], half, False, read_start, read_end, "rd", name)
    write_rise = _edge(time, waves[WRITE], half, True, time[0], write_start, "wr", name)
    write_fall = _edge(time, waves[WRITE], half, False, write_rise, write_end, "wr", name)

    kick_fall = crossing(time, waves[KICK], half, False, write_rise)
    if kick_fall is None:
        raise CalError(f"{name}: the kick never falls through VDD/2 after wr rises")
    if kick_fall >= write_end:
        raise CalError(f"{name}: the kick falls at {kick_fall * 1e9:.6g} ns, after the end of the write pulse "
                       f"at {write_end * 1e9:.6g} ns")
    kick_return = crossing(time, waves[KICK], half, True, kick_fall)
    if kick_return is None:
        raise CalError(f"{name}: the kick never returns through VDD/2 after it falls")

    target = LEVEL * supply
    written = waves[line(WRITTEN)]
    level = float(np.interp(write_end, time, written))
    error = 100 * abs(level - target) / abs(target)
    # a line that never settled has no settling time to print, so the run fails and the
    # message carries the settle error instead
    entry = settled_from(*window(time, written, kick_fall, write_end), target)
    if entry is None:
        raise CalError(f"{name}: cal{WRITTEN} is at {level:.4f} V at the end of the write pulse, {error:.4f} % "
                       f"from {LEVEL:g} VDD, so it never settled within {BAND * 100:g} %")

    # worst idle group, the lowest one on a tie
    idle = [group for group in range(GROUPS) if group != WRITTEN]
    peaks = [float(np.max(np.abs(waves[line(group)]))) for group in idle]
    worst = int(np.argmax(peaks))

    # The isolated p-well is vn. Its junctions to the N+ of vss and of every CAL line are
    # forward biased by as much as vn stands above the lowest of them. The N+ nodes inside
    # the level shifters are not written by the deck, so they are left out.
    lowest = np.minimum.reduce([np.zeros(len(time)), *(waves[line(group)] for group in range(GROUPS))])
    after = window(time, waves[BODY], kick_return, time[-1])[1]

    return Figures(
        settle_error=error,
        write_level=level,
        kick_settle=entry - kick_fall,
        setup=entry - write_rise,
        kick_delay=kick_fall - write_rise,
        kick_return=kick_return - write_fall,
        unwritten=peaks[worst],
        unwritten_group=idle[worst],
        vn_rise=float(after.max()),
        vn_final=float(waves[BODY][-1]),
        forward_bias=float(np.max(waves[BODY] - lowest)),
        read_level=float(np.interp(read_end, time, written)),
        standby=float(np.interp(write_start, time, written)),
    )


def _millivolts(volts):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(volts * 1e3, 1) + 0.0:.1f}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        supply = snm.signoff_supply(CalError)
        waves = read_waves(options.data)
        result = figures(waves, *(value * 1e-9 for value in (options.read_start, options.read_length,
                                                             options.write_start, options.setup, options.pulse)),
                         supply, str(options.data))
    except CalError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1

    print(f"settle_error_pct = {result.settle_error:.4f}")
    print(f"write_level_v = {result.write_level:.4f}")
    print(f"kick_settle_ns = {result.kick_settle * 1e9:.3f}")
    print(f"setup_ns = {result.setup * 1e9:.3f}")
    print(f"kick_delay_ns = {result.kick_delay * 1e9:.3f}")
    print(f"kick_return_ns = {result.kick_return * 1e9:.3f}")
    print(f"unwritten_mv = {_millivolts(result.unwritten)}")
    print(f"unwritten_group = {result.unwritten_group}")
    print(f"vn_rise_mv = {_millivolts(result.vn_rise)}")
    print(f"vn_final_mv = {_millivolts(result.vn_final)}")
    print(f"forward_bias_mv = {_millivolts(result.forward_bias)}")
    print(f"read_level_v = {result.read_level:.4f}")
    print(f"standby_mv = {_millivolts(result.standby)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
