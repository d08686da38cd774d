import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm, tile
from nousel.analysis.cal import crossing
from nousel.analysis.column import HIGH, LOW, ColumnError, check_supply, logic, read_waves, settled
from nousel.analysis.options import parser as options_parser
from nousel.benches import pattern as bench

TIME = "time"
NS = 1e-9
CELL = re.compile(r"xc(\d+)_(\d+)$")


class PatternError(ColumnError):
    pass


@dataclass(frozen=True)
class Miss:
    cycle: int
    what: str
    expected: int
    found: object


@dataclass(frozen=True)
class Count:
    errors: int
    half_select_flips: int
    misses: tuple

    @property
    def first(self):
        return self.misses[0] if self.misses else None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PatternError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PatternError(f"{where}: {text!r} is not finite")
    return value


def read_levels(path, pattern=bench.PATTERN):
    """Stored levels of each sample and dout of each read from the levels file of a run.

    Sample 0 is taken before the pattern and sample k at the end of cycle k. Every line must be
    'SAMPLE CELL DN DNB' or 'CYCLE dout DOUT0 DOUT1', or a note that starts with #; a missing,
    repeated or garbled line fails.
    """
    lines = snm.text_lines(path, PatternError)
    if not lines:
        raise PatternError(f"{path}: empty file")
    samples = len(pattern) + 1
    reads = {index for index, cycle in enumerate(pattern, 1) if cycle.kind == "read"}
    stored = [dict() for _ in range(samples)]
    douts = {}
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4:
            raise PatternError(f"{where}: {len(fields)} fields, expected 4: {line.strip()!r}")
        if not fields[0].isdigit():
            raise PatternError(f"{where}: sample {fields[0]!r} is not a number")
        sample = int(fields[0])
        if sample >= samples:
            raise PatternError(f"{where}: sample {sample}, but the pattern has {len(pattern)} cycles")
        first, second = number(fields[2], where), number(fields[3], where)
        if fields[1] == "dout":
            if sample not in reads:
                raise PatternError(f"{where}: dout of cycle {sample}, which is not a read")
            if sample in douts:
                raise PatternError(f"{where}: dout of cycle {sample} is given twice")
            douts[sample] = (first, second)
            continue
        match = CELL.match(fields[1])
        if not match or int(match[1]) >= bench.ROWS or int(match[2]) >= bench.COLUMNS:
            raise PatternError(f"{where}: {fields[1]!r} is no cell of the tile")
        cell = (int(match[1]), int(match[2]))
        if cell in stored[sample]:
            raise PatternError(f"{where}: {fields[1]} is given twice in sample {sample}")
        stored[sample][cell] = (first, second)

    every = bench.ROWS * bench.COLUMNS
    for sample, levels in enumerate(stored):
        if len(levels) != every:
            missing = sorted(set(bench.expected(pattern)[0]) - set(levels))
            row, column = missing[0]
            raise PatternError(f"{path}: sample {sample} lacks {len(missing)} of the {every} cells, "
                               f"first xc{row}_{column}")
    missing = sorted(reads - set(douts))
    if missing:
        raise PatternError(f"{path}: no dout for read cycle {missing[0]}")
    return stored, douts


def stored_bit(levels, supply):
    """1 or 0 where dn and dnb are both decided and apart, None otherwise."""
    dn, dnb = (logic(level, supply) for level in levels)
    if dn is None or dnb is None or dn == dnb:
        return None
    return dn


def count(stored, douts, supply, pattern=bench.PATTERN):
    """Wrong stored bits after every cycle, wrong dout bits of every read, and changed row half-selected cells."""
    expected = bench.expected(pattern)
    bits = [{cell: stored_bit(levels, supply) for cell, levels in sample.items()} for sample in stored]
    wrong_start = [cell for cell, value in expected[0].items() if bits[0][cell] != value]
    if wrong_start:
        row, column = wrong_start[0]
        raise PatternError(f"xc{row}_{column} does not hold the checkerboard before the pattern, so the run "
                           f"did not start as written")

    misses, flips = [], 0
    for index, cycle in enumerate(pattern, 1):
        word = bench.cells(cycle.row, cycle.group)
        if cycle.kind == "read":
            for bit, level in enumerate(douts[index]):
                value = expected[index][word[bit]]
                found = logic(level, supply)
                if found != value:
                    misses.append(Miss(index, f"dout{bit}", value, found))
        for cell in sorted(expected[index]):
            value = expected[index][cell]
            if bits[index][cell] != value:
                misses.append(Miss(index, f"xc{cell[0]}_{cell[1]}", value, bits[index][cell]))
        for column in range(bench.COLUMNS):
            cell = (cycle.row, column)
            if cell in word:
                continue
            after = bits[index][cell]
            if after is None or after != bits[index - 1][cell]:
                flips += 1
    return Count(errors=len(misses), half_select_flips=flips, misses=tuple(misses))


def bit_index(what):
    """Stored bits are numbered row * 8 + column, dout bits 64 and 65."""
    if what.startswith("dout"):
        return bench.ROWS * bench.COLUMNS + int(what[4:])
    row, column = CELL.match(what).groups()
    return int(row) * bench.COLUMNS + int(column)


def storage(row, column):
    return f"v(xdut.xc{row}_{column}.dn)", f"v(xdut.xc{row}_{column}.dnb)"


def data_lines(bit):
    return f"v(xdut.xcol.dbl{bit})", f"v(xdut.xcol.dblb{bit})"


def enable(row):
    return f"v(en{row})"


def columns(pattern=bench.PATTERN):
    rows = sorted({cycle.row for cycle in pattern})
    found = ["v(vdd)", "v(sae)", *(enable(row) for row in rows)]
    found += [f"v(dout{bit})" for bit in range(bench.BITS)]
    found += [name for bit in range(bench.BITS) for name in data_lines(bit)]
    for cycle in pattern:
        for cell in bench.cells(cycle.row, cycle.group):
            for name in storage(*cell):
                if name not in found:
                    found.append(name)
    return found


def spelled(names):
    """Vector names as the data spells them: xdut.xc0_0.dn in a schematic, xdut.xc0_0_dn when flat."""
    flat = {name: re.sub(r"\.(xc\d+_\d+|xcol)\.", r".\1_", name) for name in names}
    return flat


@dataclass(frozen=True)
class Timing:
    stored: float
    swing: float
    first_stored: float
    first_swing: float
    write: float
    write_cycle: int
    read: float
    read_cycle: int


def timing(waves, supply, pattern=bench.PATTERN, name="pattern"):
    """Least stored level after a write, least swing at sae, and the slowest write and read, in V and s.

    A write takes from its wordline enable to the last written node settled, a read from sae to
    both dout bits settled, where a dout bit that holds its value already takes 0; stored levels
    and swings are signed, positive toward the right value. The first write and the first read
    also give their own least level and swing, for the comparison with the column benches.
    """
    check_supply(waves, supply, name)
    time = waves[TIME]
    half = supply / 2
    expected = bench.expected(pattern)
    found_starts, end = bench.starts(pattern)
    if time[-1] < end * NS * (1 - 1e-6):
        raise PatternError(f"{name}: the data ends at {time[-1] / NS:.6g} ns, before the pattern's end at {end} ns")
    stored, swings, writes, reads = [], [], [], []
    for index, (cycle, start) in enumerate(zip(pattern, found_starts), 1):
        begin, stop = start * NS, (start + bench.LENGTH[cycle.kind]) * NS
        word = bench.cells(cycle.row, cycle.group)
        inside = (time >= begin) & (time <= stop)
        if cycle.kind == "write":
            moment = crossing(time, waves[enable(cycle.row)], half, True, begin)
            if moment is None or moment > stop:
                raise PatternError(f"{name}: en{cycle.row} does not rise in write cycle {index}")
            settles, levels = [], []
            for cell in word:
                value = expected[index][cell]
                sign = 1 if value else -1
                true, complement = storage(*cell)
                at = (start + bench.WRITTEN) * NS
                levels.append(sign * float(np.interp(at, time, waves[true]) - np.interp(at, time, waves[complement])))
                if value == expected[index - 1][cell]:
                    continue
                for node, level in ((true, value), (complement, 1 - value)):
                    band = (HIGH * supply, math.inf) if level else (-math.inf, LOW * supply)
                    entry = settled(time[inside], waves[node][inside], *band)
                    if entry is None:
                        raise PatternError(f"{name}: {node} is not settled at the end of write cycle {index}")
                    settles.append(entry - moment)
            if not settles:
                raise PatternError(f"{name}: write cycle {index} flips no bit")
            writes.append((max(settles), index))
            stored.append(min(levels))
        else:
            moment = crossing(time, waves["v(sae)"], half, True, begin)
            if moment is None or moment > stop:
                raise PatternError(f"{name}: sae does not rise in read cycle {index}")
            settles, levels = [], []
            for bit, cell in enumerate(word):
                value = expected[index][cell]
                sign = 1 if value else -1
                dbl, dblb = data_lines(bit)
                levels.append(sign * float(np.interp(moment, time, waves[dbl]) - np.interp(moment, time, waves[dblb])))
                fall = crossing(time, waves["v(sae)"], half, False, moment)
                window = inside & (time <= (fall if fall is not None else stop))
                band = (HIGH * supply, math.inf) if value else (-math.inf, LOW * supply)
                entry = settled(time[window], waves[f"v(dout{bit})"][window], *band)
                if entry is None:
                    raise PatternError(f"{name}: dout{bit} does not settle to {value} in read cycle {index}")
                settles.append(max(0.0, entry - moment))
            reads.append((max(settles), index))
            swings.append(min(levels))
    if not writes or not reads:
        raise PatternError(f"{name}: the pattern needs a write and a read")
    write, write_cycle = max(writes)
    read, read_cycle = max(reads)
    return Timing(stored=min(stored), swing=min(swings), first_stored=stored[0], first_swing=swings[0],
                  write=write, write_cycle=write_cycle, read=read, read_cycle=read_cycle)


def waves_of(path, pattern=bench.PATTERN):
    wanted = columns(pattern)
    lines = snm.text_lines(path, PatternError)
    if not lines:
        raise PatternError(f"{path}: empty file")
    names = lines[0].lower().split()
    flat = spelled(wanted)
    if all(flat[name] in names for name in wanted) and flat != {name: name for name in wanted}:
        waves = read_waves(path, [flat[name] for name in wanted])
        for name in wanted:
            waves[name] = waves[flat[name]]
        return waves
    return read_waves(path, wanted)


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.pattern", PatternError)
    parser.add_argument("--levels", type=Path, help=f"levels file of the run, default {bench.LEVELS} in $SIGNOFF_DIR")
    parser.add_argument("--waves", type=Path, help=f"wrdata file of the run, default {bench.WAVES} in $SIGNOFF_DIR; "
                                                   f"without either, only the counts are printed")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        supply = snm.signoff_supply(PatternError)
        folder = None
        if options.levels is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PatternError("SIGNOFF_DIR is not set and no --levels was given")
            levels = Path(folder) / bench.LEVELS
            waves = Path(folder) / bench.WAVES
        else:
            levels, waves = options.levels, options.waves
        result = count(*read_levels(levels), supply)
        first = result.first
        lines = [f"errors = {result.errors}",
                 f"half_select_flips = {result.half_select_flips}",
                 f"first_cycle = {first.cycle if first else 0}",
                 f"first_bit = {bit_index(first.what) if first else -1}"]
        if waves is not None:
            found = timing(waves_of(waves), supply, name=str(waves))
            lines += [f"stored_mv = {found.stored * 1e3:.1f}",
                      f"swing_mv = {found.swing * 1e3:.1f}",
                      f"first_write_mv = {found.first_stored * 1e3:.1f}",
                      f"first_read_mv = {found.first_swing * 1e3:.1f}",
                      f"write_ns = {found.write / NS:.3f}",
                      f"write_cycle = {found.write_cycle}",
                      f"read_ns = {found.read / NS:.3f}",
                      f"read_cycle = {found.read_cycle}"]
        if folder is not None:
            lines.append(f"run_s = {tile.run_seconds(folder, bench.LEVELS):.1f}")
    except ColumnError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1

    for miss in result.misses:
        found = "undecided" if miss.found is None else miss.found
        print(f"pattern: cycle {miss.cycle}, {miss.what}: expected {miss.expected}, found {found}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
