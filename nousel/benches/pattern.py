import sys
from dataclasses import dataclass
from pathlib import Path

from nousel.benches import replace_block, write_or_check

DECKS = [Path(__file__).resolve().parents[2] / "benches" / "pattern.sp"]
ROWS = COLUMNS = 8
GROUPS = 4
BITS = 2
EDGE = 0.1
LEVELS = "pattern_levels.txt"
WAVES = "pattern.txt"
# stored levels before the first cycle, at ns
START = 0.5
# each measure keeps its value as a vector for the levels file and prints nothing, so that the
# run's log holds no figure of its own
QUIET = "> /dev/null"


@dataclass(frozen=True)
class Cycle:
    kind: str
    row: int
    group: int
    word: int


# the pattern: each corner word is written with both values of each bit, every word is read
# after its last write, the first and last cycles are reads, and cycles 2 to 4 and 7 to 9 write
# a word, half-select it by a write of the other corner word of its row, and write it again
# (design review R13)
PATTERN = (
    Cycle("read", 0, 0, 0),
    Cycle("write", 0, 0, 1),
    Cycle("write", 0, 3, 1),
    Cycle("write", 0, 0, 2),
    Cycle("read", 0, 3, 1),
    Cycle("read", 0, 0, 2),
    Cycle("write", 7, 3, 2),
    Cycle("write", 7, 0, 2),
    Cycle("write", 7, 3, 1),
    Cycle("read", 7, 0, 2),
    Cycle("read", 7, 3, 1),
    Cycle("write", 0, 3, 2),
    Cycle("write", 7, 0, 1),
    Cycle("read", 0, 3, 2),
    Cycle("read", 7, 0, 1),
    Cycle("read", 0, 0, 2),
)

# phases in ns from the start of a cycle, those of the column timing table at SS -40 C as in
# tile_smoke: precharge off, then wr, the 10 ns wordline pulse 26 ns after wr, precharge on
# 20 ns after the pulse; for a read, rd 14 ns after precharge off, the 50 ns wordline 37 ns
# after rd, sae 20 ns after the wordline and held 100 ns
WRITE = {"pre_n": (1, 71), "wr": (15, 51), "wordline": (41, 51), "boost": (42, 51)}
READ = {"pre_n": (1, 172), "rd": (15, 172), "wordline": (52, 102), "boost": (53, 102), "sae": (72, 172)}
LENGTH = {"write": 100, "read": 200}
# after a write, where the written word is compared with the single-cell write bench: 20 ns
# after the wordline pulse, the end of the bench column_write
WRITTEN = 71


def cells(row, group):
    """Cells of the word of ROW and GROUP, bit 0 first."""
    return [(row, group + GROUPS * bit) for bit in range(BITS)]


def background(row, column):
    """Checkerboard: dn high where row + column is odd."""
    return (row + column) % 2


def starts(pattern=PATTERN):
    """Start of each cycle, ns, and the end of the pattern."""
    found, moment = [], 0
    for cycle in pattern:
        found.append(moment)
        moment += LENGTH[cycle.kind]
    return found, moment


def expected(pattern=PATTERN):
    """Stored bits of every cell before the pattern and after each cycle, by (row, column)."""
    state = {(row, column): background(row, column) for row in range(ROWS) for column in range(COLUMNS)}
    found = [dict(state)]
    for cycle in pattern:
        if cycle.kind == "write":
            for bit, cell in enumerate(cells(cycle.row, cycle.group)):
                state[cell] = cycle.word >> bit & 1
        found.append(dict(state))
    return found


def pwl(levels, end):
    """A pwl source of (time, level) steps with EDGE long edges, levels as text."""
    points = [f"0 {levels[0][1]}"]
    current = levels[0][1]
    for moment, level in levels[1:]:
        if level == current:
            continue
        points.append(f"{moment:g}n {current}")
        points.append(f"{moment + EDGE:g}n {level}")
        current = level
    points.append(f"{end:g}n {current}")
    return points


def pulses(spans, end):
    levels = [(0, "0")]
    for start, stop in spans:
        levels += [(start, "{vdd}"), (stop, "0")]
    return pwl(levels, end)


def source(name, node, points):
    lines, line = [], f"v{name} {node} 0 pwl("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def phase_spans(pattern, signal, where=None):
    spans = []
    for cycle, start in zip(pattern, starts(pattern)[0]):
        phases = WRITE if cycle.kind == "write" else READ
        if signal in phases and (where is None or where(cycle)):
            spans.append((start + phases[signal][0], start + phases[signal][1]))
    return spans


def held(pattern, value):
    """Steps of a level set at the start of each cycle by VALUE(cycle), kept where it gives None."""
    levels, current = [], None
    for cycle, start in zip(pattern, starts(pattern)[0]):
        level = value(cycle)
        if level is None:
            continue
        if level != current:
            levels.append((start, level))
            current = level
    return levels


def sources(pattern=PATTERN):
    _, end = starts(pattern)
    lines = ["* sources, written by python -m nousel.benches.pattern"]
    for name in ("pre_n", "wr", "rd", "sae", "boost"):
        lines += source(name, name, pulses(phase_spans(pattern, name), end))
    for row in range(ROWS):
        spans = phase_spans(pattern, "wordline", lambda cycle: cycle.row == row)
        lines += source(f"en{row}", f"en{row}", pulses(spans, end))
    for group in range(GROUPS):
        levels = held(pattern, lambda cycle: "{vdd}" if cycle.group == group else "0")
        if levels[0][0] != 0:
            levels.insert(0, (0, "0"))
        lines += source(f"col{group}", f"col{group}", pwl(levels, end))
    for bit in range(BITS):
        writes = [cycle for cycle in pattern if cycle.kind == "write"]
        first = "{vdd}" if writes[0].word >> bit & 1 else "0"
        levels = [(0, first)] + held(pattern, lambda cycle: None if cycle.kind != "write"
                                     else ("{vdd}" if cycle.word >> bit & 1 else "0"))
        lines += source(f"din{bit}", f"din{bit}", pwl(levels, end))
    lines.append("* end of sources")
    return lines


def checkerboard():
    lines = ["* checkerboard, written by python -m nousel.benches.pattern"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("dn", "dnb") if background(row, column) else ("dnb", "dn")
            lines.append(f".ic v(xdut.xc{row}_{column}.{high})={{vdd}} v(xdut.xc{row}_{column}.{low})=0")
    lines.append("* end of checkerboard")
    return lines


def measure_times(pattern=PATTERN):
    """The moment of each stored-level sample, ns: before the pattern, then the end of each cycle."""
    found, end = starts(pattern)
    return [START] + [moment - EDGE for moment in found[1:] + [end]]


def sense_times(pattern=PATTERN):
    """For each read cycle, its number and the moment sae starts to fall, ns."""
    return [(number, start + READ["sae"][1]) for number, (cycle, start)
            in enumerate(zip(pattern, starts(pattern)[0]), 1) if cycle.kind == "read"]


def measures(pattern=PATTERN):
    lines = ["* measures, written by python -m nousel.benches.pattern"]
    echoes = []
    for number, moment in enumerate(measure_times(pattern)):
        for row in range(ROWS):
            for column in range(COLUMNS):
                name = f"c{number:02d}_{row}_{column}"
                for node in ("dn", "dnb"):
                    lines.append(f"meas tran {name}_{node} find v(xdut.xc{row}_{column}.{node}) at={moment:g}n {QUIET}")
                echoes.append(f'echo "{number} xc{row}_{column} ${name}_dn ${name}_dnb" >> {LEVELS}'
                              .replace("$", "$&"))
    for number, moment in sense_times(pattern):
        for bit in range(BITS):
            lines.append(f"meas tran c{number:02d}_dout{bit} find v(dout{bit}) at={moment:g}n {QUIET}")
        echoes.append(f'echo "{number} dout $&c{number:02d}_dout0 $&c{number:02d}_dout1" >> {LEVELS}')
    echoes[0] = echoes[0].replace(">>", ">")
    lines += echoes
    lines.append("* end of measures")
    return lines


def word_nodes(pattern=PATTERN):
    """Storage nodes of the accessed words, for the wave file."""
    found = []
    for cycle in pattern:
        for row, column in cells(cycle.row, cycle.group):
            for node in ("dn", "dnb"):
                name = f"v(xdut.xc{row}_{column}.{node})"
                if name not in found:
                    found.append(name)
    return found


def render(text, pattern=PATTERN):
    blocks = [
        ("* sources, written by python -m nousel.benches.pattern", "* end of sources", sources(pattern)),
        ("* checkerboard, written by python -m nousel.benches.pattern", "* end of checkerboard", checkerboard()),
        ("* measures, written by python -m nousel.benches.pattern", "* end of measures", measures(pattern)),
    ]
    for mark, end, block in blocks:
        text = replace_block(text, mark, end, block)
    return text


def main(arguments=None):
    return write_or_check(DECKS, render, "nousel.benches.pattern", arguments)


if __name__ == "__main__":
    sys.exit(main())
