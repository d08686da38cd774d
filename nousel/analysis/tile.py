import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from nousel.analysis import snm
from nousel.analysis.cal import crossing
from nousel.analysis.column import ColumnError, check_supply, logic, read_waves
from nousel.analysis.options import parser as options_parser

TIME = "time"
DATA = "tile_smoke.txt"
DECK = "run.sp"


@dataclass(frozen=True)
class Bit:
    cell: str
    din: str
    dout: str
    joint: str = "."

    @property
    def storage(self):
        return f"v(xdut.{self.cell}{self.joint}dn)", f"v(xdut.{self.cell}{self.joint}dnb)"


WORD = (
    Bit("xc3_1", "v(din0)", "v(dout0)"),
    Bit("xc3_5", "v(din1)", "v(dout1)"),
)
SIGNALS = ["v(pre_n)", "v(wr)", "v(rd)", "v(sae)", "v(vdd)"]


def columns(word=WORD):
    return SIGNALS + [name for bit in word for name in (bit.din, bit.dout, *bit.storage)]


def spelled(path):
    """The word as the data names its cells: xc3_1.dn on the schematic, xc3_1_dn in the flat extracted tile."""
    lines = snm.text_lines(path, TileError)
    if not lines:
        raise TileError(f"{path}: empty file")
    names = lines[0].lower().split()
    flat = tuple(replace(bit, joint="_") for bit in WORD)
    return flat if flat[0].storage[0] in names else WORD


class TileError(ColumnError):
    pass


@dataclass(frozen=True)
class Cycle:
    kind: str
    end: float
    expected: int
    found: object


def edges(waves, column, threshold, rising):
    """Every crossing of the column through threshold in one direction, in s."""
    time, level = waves[TIME], waves[column]
    found, start = [], time[0]
    while True:
        moment = crossing(time, level, threshold, rising, start)
        if moment is None:
            return found
        found.append(moment)
        start = moment + 1e-15


def value_of(values):
    """The word of its bits, bit 0 first, or None when a bit is undecided."""
    if any(value is None for value in values):
        return None
    return sum(value << index for index, value in enumerate(values))


def level_at(waves, column, moment):
    return float(np.interp(moment, waves[TIME], waves[column]))


def stored_bit(waves, bit, moment, supply):
    dn = logic(level_at(waves, bit.storage[0], moment), supply)
    dnb = logic(level_at(waves, bit.storage[1], moment), supply)
    if dn is None or dnb is None or dn == dnb:
        return None
    return dn


def cycles(waves, supply, name="tile_smoke", word=WORD):
    """Each write checked by the word stored when the next read starts, each read by dout when sae falls."""
    check_supply(waves, supply, name)
    half = supply / 2
    writes = edges(waves, "v(wr)", half, False)
    reads = edges(waves, "v(rd)", half, True)
    senses = edges(waves, "v(sae)", half, False)
    if not writes:
        raise TileError(f"{name}: wr never falls, so the run holds no write")
    if not senses:
        raise TileError(f"{name}: sae never falls, so the run holds no read")

    found = []
    written = None
    events = sorted([(moment, "write") for moment in writes] + [(moment, "read") for moment in senses])
    for moment, kind in events:
        if kind == "write":
            written = value_of([logic(level_at(waves, bit.din, moment), supply) for bit in word])
            if written is None:
                raise TileError(f"{name}: din is undecided when wr falls at {moment * 1e9:.6g} ns")
            starts = [start for start in reads if start > moment]
            check = starts[0] if starts else waves[TIME][-1]
            held = value_of([stored_bit(waves, bit, check, supply) for bit in word])
            found.append(Cycle("write", check, written, held))
        else:
            if written is None:
                raise TileError(f"{name}: sae falls at {moment * 1e9:.6g} ns before any write")
            sample = moment - 1e-12
            value = value_of([logic(level_at(waves, bit.dout, sample), supply) for bit in word])
            found.append(Cycle("read", moment, written, value))

    for bit_index, bit in enumerate(word):
        values = {cycle.expected >> bit_index & 1 for cycle in found if cycle.kind == "write"}
        if values != {0, 1}:
            raise TileError(f"{name}: bit {bit_index} ({bit.cell}) is written only with {sorted(values)}, "
                            f"not with both values")
    return found


def wrong_bits(cycle):
    if cycle.found is None:
        return len(WORD)
    return bin(cycle.expected ^ cycle.found).count("1")


def run_seconds(folder, name=DATA):
    """From the writing of the deck to the writing of its data file NAME, in s."""
    deck, data = Path(folder) / DECK, Path(folder) / name
    for path in (deck, data):
        if not path.is_file():
            raise TileError(f"{path}: no such file, so the run time is unknown")
    seconds = data.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise TileError(f"{data} is older than {deck}")
    return seconds


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.tile", TileError)
    parser.add_argument("--data", type=Path, help=f"wrdata file of the run, default {DATA} in $SIGNOFF_DIR")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        supply = snm.signoff_supply(TileError)
        if options.data is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise TileError("SIGNOFF_DIR is not set and no --data was given")
            path = Path(folder) / DATA
        else:
            path, folder = options.data, None
        word = spelled(path)
        waves = read_waves(path, columns(word))
        found = cycles(waves, supply, str(path), word)
        reads = [cycle for cycle in found if cycle.kind == "read"]
        lines = [f"wrong = {sum(wrong_bits(cycle) for cycle in found)}"]
        for number, cycle in enumerate(reads, 1):
            lines.append(f"read_{number} = {-1 if cycle.found is None else cycle.found}")
        if folder is not None:
            lines.append(f"run_s = {run_seconds(folder):.1f}")
    except ColumnError as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
