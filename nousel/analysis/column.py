import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm
from nousel.analysis.cal import crossing
from nousel.analysis.options import parser as options_parser
from nousel.analysis.wordline import window

TIME = "time"
SUPPLY = "v(vdd)"
SUPPLY_TOLERANCE = 1e-3

# a logic level is decided above 90 % or below 10 % of VDD
HIGH = 0.9
LOW = 0.1

# WL swings to VPP = 1.3 VDD, so its edges are taken at half of that
WORDLINE_HALF = 0.65

# the two runs of each deck, the accessed cells holding one and then zero
WRITE_DATA = ("column_write_one.txt", "column_write_zero.txt")
READ_DATA = ("column_read_one.txt", "column_read_zero.txt")

# highest BL level that still writes the extracted bitcell8t within a 10 ns pulse, in mV:
# the write_pulse figure of each corner in the .ci/run of commit f4cee6b
WRITE_LEVELS = {"tt": 323.4, "ss_cold": 84.4, "ff_hot": 351.6, "sf": 271.9, "fs": 370.3}

# least differential swing on the data lines before sae counts
SWING = 50e-3


@dataclass(frozen=True)
class Bit:
    cell: str
    bl: str
    blb: str
    din: str
    dbl: str
    dblb: str
    dout: str

    @property
    def storage(self):
        return f"v({self.cell}.dn)", f"v({self.cell}.dnb)"


BITS = (
    Bit("xc0_0", "v(bl0)", "v(blb0)", "v(din0)", "v(xcol.dbl0)", "v(xcol.dblb0)", "v(dout0)"),
    Bit("xc0_4", "v(bl4)", "v(blb4)", "v(din1)", "v(xcol.dbl1)", "v(xcol.dblb1)", "v(dout1)"),
)

WRITE_COLUMNS = ["v(pre_n)", "v(xcol.pchn0)", "v(wr)", "v(wl0)", SUPPLY,
                 *(name for bit in BITS for name in (bit.din, bit.bl, bit.blb, *bit.storage))]
READ_COLUMNS = ["v(pre_n)", "v(rd)", "v(wl0)", "v(sae)", "v(xcol.pchn0)", "v(xcol.dis0)", SUPPLY,
                *(name for bit in BITS for name in (bit.dbl, bit.dblb, bit.dout, *bit.storage))]


class ColumnError(Exception):
    pass


@dataclass(frozen=True)
class Write:
    fall: float
    drive: float
    held: float
    unwritten: int
    stored: float


@dataclass(frozen=True)
class Read:
    wrong: int
    swing: float
    wordline_to_sense: float
    precharge_off: float
    discharge_start: float
    discharge: float
    discharge_to_wordline: float
    swing_time: float
    sense: float


def read_waves(path, columns):
    """Columns of a wrdata file by vector name, every one of COLUMNS among them."""
    lines = snm.text_lines(path, ColumnError)
    if not lines:
        raise ColumnError(f"{path}: empty file")

    names = lines[0].lower().split()
    if not names or names[0] != TIME:
        raise ColumnError(f"{path}:1: expected column names led by {TIME!r}, found {lines[0].strip()!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ColumnError(f"{path}:1: column {repeated[0]!r} is written twice")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ColumnError(f"{path}:1: no column {', '.join(missing)}")

    rows = []
    for number, text in enumerate(lines[1:], 2):
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise ColumnError(f"{where}: expected {len(names)} numbers, found {text.strip()!r}")
        rows.append(snm.numbers(fields, where, text, ColumnError))
    if len(rows) < 2:
        raise ColumnError(f"{path}: {len(rows)} time points, at least 2 are needed")

    table = np.array(rows).T
    steps = np.diff(table[0])
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise ColumnError(f"{path}:{point + 2}: time {table[0][point]:.9g} s does not follow "
                          f"{table[0][point - 1]:.9g} s")
    return dict(zip(names, table))


def logic(value, supply):
    """1 above 90 % of VDD, 0 below 10 %, None between."""
    if value > HIGH * supply:
        return 1
    if value < LOW * supply:
        return 0
    return None


def check_supply(waves, supply, name):
    if not (math.isfinite(supply) and supply > 0):
        raise ColumnError(f"{name}: supply of {supply!r} V is not a supply")
    departure = float(np.max(np.abs(waves[SUPPLY] - supply)))
    if departure > SUPPLY_TOLERANCE:
        raise ColumnError(f"{name}: {SUPPLY} departs by {departure * 1e3:.4g} mV from the supply of {supply:g} V")


def edge(waves, column, threshold, rising, start, name):
    found = crossing(waves[TIME], waves[column], threshold, rising, start)
    if found is None:
        direction = "rises" if rising else "falls"
        raise ColumnError(f"{name}: {column} never {direction} through {threshold * 1e3:.4g} mV "
                          f"after {start * 1e9:.6g} ns")
    return found


def stored(waves, bit, index, supply, name):
    """Value that the cell of BIT holds at time point INDEX, dn and dnb both decided and apart."""
    true, complement = bit.storage
    dn = logic(waves[true][index], supply)
    dnb = logic(waves[complement][index], supply)
    if dn is None or dnb is None or dn == dnb:
        moment = "at the start" if index == 0 else "at the end"
        raise ColumnError(f"{name}: {bit.cell} holds no value {moment}, dn at {waves[true][index]:.4g} V "
                          f"and dnb at {waves[complement][index]:.4g} V")
    return dn


def settled(time, level, low, high):
    """Time from which the linear wave stays between LOW and HIGH to its end, or None if it ends outside."""
    inside = (level >= low) & (level <= high)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if not len(outside):
        return float(time[0])
    index = int(outside[-1])
    border = low if level[index] < low else high
    fraction = (border - level[index]) / (level[index + 1] - level[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def write_level(corner):
    if corner not in WRITE_LEVELS:
        raise ColumnError(f"no write level for corner {corner!r}, only for {', '.join(WRITE_LEVELS)}")
    return WRITE_LEVELS[corner] * 1e-3


def write_run(waves, supply, level, name="column_write"):
    """Figures of one write of both bits, the worst of the two; every time in s."""
    check_supply(waves, supply, name)
    time = waves[TIME]
    start = edge(waves, "v(wr)", supply / 2, True, time[0], name)
    precharge = edge(waves, "v(pre_n)", supply / 2, True, time[0], name)
    off = edge(waves, "v(xcol.pchn0)", HIGH * supply, True, precharge, name)
    if off > start:
        raise ColumnError(f"{name}: wr rises at {start * 1e9:.6g} ns, before the precharge is off "
                          f"at {off * 1e9:.6g} ns")
    wordline = edge(waves, "v(wl0)", WORDLINE_HALF * supply, True, time[0], name)
    if wordline <= start:
        raise ColumnError(f"{name}: WL rises at {wordline * 1e9:.6g} ns, not after wr at {start * 1e9:.6g} ns")
    stop = edge(waves, "v(wl0)", WORDLINE_HALF * supply, False, wordline, name)
    if stop >= time[-1]:
        raise ColumnError(f"{name}: the run ends with the write pulse")

    falls, drives, helds, unwritten, levels = [], [], [], 0, []
    for bit in BITS:
        data = logic(float(np.interp(start, time, waves[bit.din])), supply)
        if data is None:
            raise ColumnError(f"{name}: {bit.din} is undecided when wr rises")
        if stored(waves, bit, 0, supply, name) == data:
            raise ColumnError(f"{name}: {bit.cell} already holds {data}, so the write does not flip it")

        # din high writes through blb, din low through bl
        written, other = (bit.blb, bit.bl) if data else (bit.bl, bit.blb)
        if np.interp(start, time, waves[written]) < level:
            raise ColumnError(f"{name}: {written} is below the write level of {level * 1e3:.4g} mV "
                              f"before wr rises")

        # the driver must bring the line down before WL opens the cell
        drive = crossing(time, waves[written], level, False, start)
        if drive is None:
            raise ColumnError(f"{name}: {written} never falls below the write level of {level * 1e3:.4g} mV "
                              f"after wr rises")
        if drive >= wordline:
            raise ColumnError(f"{name}: {written} falls below the write level of {level * 1e3:.4g} mV at "
                              f"{drive * 1e9:.6g} ns, after WL rises at {wordline * 1e9:.6g} ns")
        drives.append(drive - start)

        # The written cell fights the driver once WL is up and can lift the line over the level
        # again, so fall counts from WL until the line stays below the level to the pulse end.
        pulse_time, pulse_level = window(time, waves[written], wordline, stop)
        below = settled(pulse_time, pulse_level, -math.inf, level)
        if below is None:
            raise ColumnError(f"{name}: {written} ends the pulse at {pulse_level[-1] * 1e3:.4g} mV, above "
                              f"the write level of {level * 1e3:.4g} mV")
        falls.append(below - wordline)
        helds.append(float(window(time, waves[other], wordline, stop)[1].min()))

        true, complement = bit.storage
        if logic(waves[true][-1], supply) != data or logic(waves[complement][-1], supply) != 1 - data:
            unwritten += 1
        # dn - dnb at the end of the run, positive toward the written value
        levels.append((1 if data else -1) * float(waves[true][-1] - waves[complement][-1]))
    return Write(fall=max(falls), drive=max(drives), held=min(helds), unwritten=unwritten, stored=min(levels))


def write_figures(runs, supply, level, names=None):
    names = names or [f"run {index}" for index in range(len(runs))]
    if not runs:
        raise ColumnError("no write runs")
    results = [write_run(waves, supply, level, name) for waves, name in zip(runs, names)]
    return Write(fall=max(result.fall for result in results),
                 drive=max(result.drive for result in results),
                 held=min(result.held for result in results),
                 unwritten=sum(result.unwritten for result in results),
                 stored=min(result.stored for result in results))


def read_run(waves, supply, name="column_read"):
    """Figures of one read of both bits, the worst of the two; every time in s."""
    check_supply(waves, supply, name)
    time = waves[TIME]
    half = supply / 2
    precharge = edge(waves, "v(pre_n)", half, True, time[0], name)
    read = edge(waves, "v(rd)", half, True, time[0], name)
    wordline = edge(waves, "v(wl0)", WORDLINE_HALF * supply, True, time[0], name)
    sense = edge(waves, "v(sae)", half, True, wordline, name)

    # precharge off once pchn0 is above 90 %, discharge over once dis0 is back under 10 %
    off = edge(waves, "v(xcol.pchn0)", HIGH * supply, True, precharge, name)
    on = edge(waves, "v(xcol.dis0)", half, True, read, name)
    over = edge(waves, "v(xcol.dis0)", LOW * supply, False, on, name)
    if over > wordline:
        raise ColumnError(f"{name}: WL rises at {wordline * 1e9:.6g} ns, before the discharge ends "
                          f"at {over * 1e9:.6g} ns")

    wrong, swings, reaches, senses = 0, [], [], []
    for bit in BITS:
        value = stored(waves, bit, 0, supply, name)
        sign = 1 if value else -1
        difference = sign * (waves[bit.dbl] - waves[bit.dblb])
        swings.append(float(np.interp(sense, time, difference)))
        reach = crossing(time, difference, SWING, True, wordline)
        if reach is None:
            raise ColumnError(f"{name}: the swing of {bit.dbl} and {bit.dblb} never reaches "
                              f"{SWING * 1e3:g} mV after WL rises")
        reaches.append(reach - wordline)

        out = logic(waves[bit.dout][-1], supply)
        if out is None:
            raise ColumnError(f"{name}: {bit.dout} is undecided at the end, {waves[bit.dout][-1]:.4g} V")
        wrong += out != value
        band = (HIGH * supply, math.inf) if out else (-math.inf, LOW * supply)
        entry = settled(time, waves[bit.dout], *band)
        senses.append(max(0.0, entry - sense))

    return Read(wrong=wrong, swing=min(swings), wordline_to_sense=sense - wordline,
                precharge_off=off - precharge, discharge_start=on - read, discharge=over - read,
                discharge_to_wordline=wordline - over, swing_time=max(reaches), sense=max(senses))


def read_figures(runs, supply, names=None):
    names = names or [f"run {index}" for index in range(len(runs))]
    if not runs:
        raise ColumnError("no read runs")
    results = [read_run(waves, supply, name) for waves, name in zip(runs, names)]
    return Read(
        wrong=sum(result.wrong for result in results),
        swing=min(result.swing for result in results),
        wordline_to_sense=min(result.wordline_to_sense for result in results),
        precharge_off=max(result.precharge_off for result in results),
        discharge_start=min(result.discharge_start for result in results),
        discharge=max(result.discharge for result in results),
        discharge_to_wordline=min(result.discharge_to_wordline for result in results),
        swing_time=max(result.swing_time for result in results),
        sense=max(result.sense for result in results),
    )


def data_files(given, defaults):
    if given:
        return [Path(path) for path in given]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ColumnError("SIGNOFF_DIR is not set and no --data was given")
    return [Path(folder) / name for name in defaults]


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.column", ColumnError)
    parser.add_argument("bench", choices=("write", "read"))
    parser.add_argument("--data", nargs="+", type=Path,
                        help="wrdata files of the runs, default those of the bench in $SIGNOFF_DIR")
    return parser.parse_args(arguments)


def nanoseconds(seconds):
    return f"{seconds * 1e9:.3f}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        supply = snm.signoff_supply(ColumnError)
        if options.bench == "write":
            level = write_level(os.environ.get("SIGNOFF_CORNER", ""))
            paths = data_files(options.data, WRITE_DATA)
            runs = [read_waves(path, WRITE_COLUMNS) for path in paths]
            result = write_figures(runs, supply, level, [str(path) for path in paths])
            lines = [
                f"fall_ns = {nanoseconds(result.fall)}",
                f"drive_ns = {nanoseconds(result.drive)}",
                f"held_mv = {result.held * 1e3:.1f}",
                f"unwritten = {result.unwritten}",
                f"write_level_mv = {level * 1e3:.1f}",
                f"stored_mv = {result.stored * 1e3:.1f}",
            ]
        else:
            paths = data_files(options.data, READ_DATA)
            runs = [read_waves(path, READ_COLUMNS) for path in paths]
            result = read_figures(runs, supply, [str(path) for path in paths])
            lines = [
                f"wrong = {result.wrong}",
                f"swing_mv = {result.swing * 1e3:.1f}",
                f"wl_to_sae_ns = {nanoseconds(result.wordline_to_sense)}",
                f"precharge_off_ns = {nanoseconds(result.precharge_off)}",
                f"discharge_start_ns = {nanoseconds(result.discharge_start)}",
                f"discharge_ns = {nanoseconds(result.discharge)}",
                f"discharge_to_wl_ns = {nanoseconds(result.discharge_to_wordline)}",
                f"swing_50mv_ns = {nanoseconds(result.swing_time)}",
                f"sense_ns = {nanoseconds(result.sense)}",
            ]
    except ColumnError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
