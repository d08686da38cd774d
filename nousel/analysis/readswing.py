import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import column, snm
from nousel.analysis.cal import crossing
from nousel.analysis.options import nanoseconds
from nousel.analysis.options import parser as options_parser
from nousel.sizing.simulate import SPICEINIT

DECK = "readswing.sp"
LOG = "readswing.log"
TAG = "readswing"
CELLS = 8
BITLINE = 25e-3
FREQUENCY = 10e3
SWING = 50e-3
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")

# The hand figure must lie within this ratio of the simulation either way. Below the square
# root of 2, a figure that agrees no longer agrees at twice or half its value.
RATIO = 1.4

# a line still rises linearly at sae while its swing there is at least this share of the
# straight line through its 50 mV point
LINEAR = 0.9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

WRITTEN_BY = "# written by python -m nousel.analysis.readswing case"
BENCH_FIGURES = ("swing_mv", "swing_50mv_ns", "wl_to_sae_ns")
CORNER_KEYS = ("time_ns", "swing_mv", "swing_50mv_ns", "read_na", "read_bar_na", "leakage_na", "leakage_bar_na")
LINE_KEYS = ("line_ff", "wire_ff", "swing_mv", "swing_50mv_ns", "linear")


class ReadSwingError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """Data line NAME of BIT and the bitline behind it, pulled up by a cell holding VALUE."""
    name: str
    bit: int
    bar: bool

    @property
    def bitline(self):
        return f"{'blb' if self.bar else 'bl'}[{4 * self.bit}]"

    @property
    def nets(self):
        return self.bitline, self.name

    @property
    def cell_net(self):
        return "blb" if self.bar else "bl"

    @property
    def value(self):
        return 0 if self.bar else 1

    @property
    def current(self):
        return "current_bar_zero" if self.bar else "current_one"

    @property
    def leakage(self):
        return "current_bar_one" if self.bar else "current_zero"

    @property
    def admittance(self):
        return f"admittance_{self.name}"


LINES = (Line("dbl0", 0, False), Line("dblb0", 0, True), Line("dbl1", 1, False), Line("dblb1", 1, True))
BY_NAME = {line.name: line for line in LINES}
FIGURES = ("current_one", "current_zero", "current_bar_one", "current_bar_zero",
           *(line.admittance for line in LINES))


@dataclass(frozen=True)
class Probe:
    current: float
    leakage: float
    capacitance: float


@dataclass(frozen=True)
class Simulated:
    time: float
    swing: float
    span: float

    @property
    def linear(self):
        return self.swing >= LINEAR * SWING * self.span / self.time


def hand_swing(current, capacitance, time):
    """Swing of a line of CAPACITANCE charged by a constant CURRENT for TIME, in V."""
    for name, value in (("current", current), ("capacitance", capacitance), ("time", time)):
        if not (math.isfinite(value) and value > 0):
            raise ReadSwingError(f"{name} of {value!r} is not above 0")
    return current * time / capacitance


def swing_time(current, capacitance, swing=SWING):
    """Time for a constant CURRENT to charge a line of CAPACITANCE by SWING, in s."""
    return swing / hand_swing(current, capacitance, 1.0)


def agrees(hand, simulated, ratio=RATIO):
    for name, value in (("hand", hand), ("simulated", simulated)):
        if not (math.isfinite(value) and value > 0):
            raise ReadSwingError(f"{name} figure of {value!r} is not above 0")
    return 1 / ratio <= hand / simulated <= ratio


# wiring of the netlists

def spice_number(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(path, nets, subcircuit):
    """Sum of the capacitors of SUBCIRCUIT from one of NETS to a net outside them, in F."""
    path = Path(path)
    wanted = {net.lower() for net in nets}
    total, found, inside = 0.0, False, False
    for number, line in enumerate(snm.text_lines(path, ReadSwingError), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == subcircuit.lower()
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        values = [field for field in fields[3:] if "=" not in field]
        if len(fields) < 4 or not values:
            raise ReadSwingError(f"{path}:{number}: expected C NAME A B VALUE, found {line.strip()!r}")
        try:
            value = spice_number(values[0])
        except ValueError:
            raise ReadSwingError(f"{path}:{number}: not a capacitance in {line.strip()!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise ReadSwingError(f"{path}:{number}: capacitance of {value!r} F in {line.strip()!r}")
        # a capacitor with both ends on the line moves with it and is no load
        if len({fields[1].lower(), fields[2].lower()} & wanted) == 1:
            total += value
    if not found:
        raise ReadSwingError(f"{path}: no subcircuit {subcircuit}")
    return total


def wiring(cell, column_netlist, line):
    """Wiring capacitance of LINE from the netlists of bitcell8t and column, eight cells on the bitline."""
    return (CELLS * capacitors(cell, [line.cell_net], "bitcell8t")
            + capacitors(column_netlist, line.nets, "column"))


# deck

def column_ports(line):
    """Nets of a column instance whose group 0 is selected with precharge, discharge and sae off.

    The bitline pair of LINE gets its own nets, the other bit of group 0 sits at ground and the
    unselected groups at VDD, where their precharge holds them.
    """
    bitlines = []
    for side in ("bl", "blb"):
        for index in range(8):
            if index == 4 * line.bit:
                bitlines.append(f"{line.name}_{side}")
            else:
                bitlines.append("vss" if index % 4 == 0 else "vdd")
    return ["vdd", "0", "0", "0", "vdd", "0", "0", "0", "0", "0", f"{line.name}_dout0", f"{line.name}_dout1",
            *bitlines, "vdd", "vss"]


def hold(instance, value):
    true, complement = ("{vdd}", "0") if value else ("0", "{vdd}")
    return [f"v{instance}t {instance}.dn 0 {true}", f"v{instance}c {instance}.dnb 0 {complement}"]


def line_lines(line):
    rising, other = (f"{line.name}_blb", f"{line.name}_bl") if line.bar else (f"{line.name}_bl", f"{line.name}_blb")
    lines = [
        f"* line {line.name}, pulled up through {line.bitline} by a cell holding {line.value}",
        f"x{line.name} {' '.join(column_ports(line))} column",
        f"v{line.name} {rising} 0 dc {BITLINE} ac 1",
        f"v{line.name}_other {other} 0 dc 0",
    ]
    for row in range(CELLS):
        instance = f"x{line.name}_{row}"
        wordline = "wl" if row == 0 else "off"
        lines.append(f"{instance} {line.name}_bl {line.name}_blb {wordline} cal vdd vss bitcell8t")
    for row in range(CELLS):
        lines += hold(f"x{line.name}_{row}", line.value if row == 0 else 1 - line.value)
    return lines + [""]


def deck(header, cell, column_netlist):
    """Lone cells for the read currents and each data line with its bitline for its capacitance,
    at the read bias with the rising bitline held at 25 mV.

    With CAL at VDD the storage nodes float and an operating point would lose them, so ideal
    sources hold every cell's dn and dnb at its stored value.
    """
    lines = [
        "Read current of bitcell8t and capacitance of the read lines of the column",
        f".include {header}",
        f".include {cell}",
        f".include {column_netlist}",
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vwl wl 0 {1.3*vdd}",
        "vcal cal 0 {vdd}",
        "voff off 0 0",
        "",
        "* lone cells",
        "xone blone blbone wl cal vdd vss bitcell8t",
        "xzero blzero blbzero wl cal vdd vss bitcell8t",
        f"vone blone 0 {BITLINE}",
        f"vzero blzero 0 {BITLINE}",
        f"vonebar blbone 0 {BITLINE}",
        f"vzerobar blbzero 0 {BITLINE}",
        *hold("xone", 1),
        *hold("xzero", 0),
        "",
    ]
    for line in LINES:
        lines += line_lines(line)
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name, source in (("current_one", "vone"), ("current_zero", "vzero"), ("current_bar_one", "vonebar"),
                         ("current_bar_zero", "vzerobar")):
        lines += [f"let {name} = i({source})", f"echo \"{TAG} {name} $&{name}\""]
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for line in LINES:
        lines += [f"let {line.admittance} = imag(i(v{line.name}))",
                  f"echo \"{TAG} {line.admittance} $&{line.admittance}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(path):
    """The tagged figures of the deck's log, each exactly once."""
    path = Path(path)
    found = {}
    for fields, where, line in snm.tagged_lines(path, {TAG: 3}, ReadSwingError):
        name = fields[1]
        if name not in FIGURES:
            raise ReadSwingError(f"{where}: unknown figure {name!r}")
        if name in found:
            raise ReadSwingError(f"{where}: {name} is printed twice")
        found[name] = snm.numbers(fields[2:], where, line, ReadSwingError)[0]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReadSwingError(f"{path}: no {', '.join(missing)}")
    return found


def probe(figures, line, name="readswing"):
    """Read current, the other value's current and the capacitance of LINE."""
    # the cell drives current into its bitline, out of the node and into the holding source
    current = figures[line.current]
    if not current > 0:
        raise ReadSwingError(f"{name}: the cell holding {line.value} drives {current!r} A into {line.cell_net}")

    # a capacitance draws its current out of the source, so the admittance is negative
    admittance = figures[line.admittance]
    capacitance = -admittance / (2 * math.pi * FREQUENCY)
    if not capacitance > 0:
        raise ReadSwingError(f"{name}: admittance of {line.name} of {admittance!r} S is not capacitive")
    return Probe(current=current, leakage=figures[line.leakage], capacitance=capacitance)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ReadSwingError(f"{name} is not set")
    return value


def simulate(cell, column_netlist):
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(environment("SIGNOFF_HEADER"), Path(cell).resolve(), Path(column_netlist).resolve())
    (folder / DECK).write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    log = folder / LOG
    with log.open("w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
        except OSError as error:
            raise ReadSwingError(f"ngspice did not start: {error.strerror}") from None
    if status:
        raise ReadSwingError(f"ngspice failed on {folder / DECK} with status {status}, see {log}")
    return log


def hand_figures(figures, cell, column_netlist, time, name="readswing"):
    """Printed figures: the currents, each line's capacitance, wiring and time to 50 mV, and the
    least swing at TIME and greatest time to 50 mV over the lines."""
    probes = {line.name: probe(figures, line, name) for line in LINES}
    printed = {
        "read_na": figures["current_one"] * 1e9,
        "read_bar_na": figures["current_bar_zero"] * 1e9,
        "leakage_na": figures["current_zero"] * 1e9,
        "leakage_bar_na": figures["current_bar_one"] * 1e9,
    }
    swings, times = [], []
    for line in LINES:
        result = probes[line.name]
        times.append(swing_time(result.current, result.capacitance))
        swings.append(hand_swing(result.current, result.capacitance, time))
        printed[f"{line.name}_line_ff"] = result.capacitance * 1e15
        printed[f"{line.name}_wire_ff"] = wiring(cell, column_netlist, line) * 1e15
        printed[f"{line.name}_50mv_ns"] = times[-1] * 1e9
    printed["swing_mv"] = min(swings) * 1e3
    printed["swing_50mv_ns"] = max(times) * 1e9
    return printed


def format_figures(printed):
    digits = {"swing_mv": ".1f", "swing_50mv_ns": ".3f"}
    lines = []
    for name, value in printed.items():
        form = digits.get(name, ".3f" if name.endswith("_ns") else ".4g")
        lines.append(f"{name} = {value:{form}}")
    return "\n".join(lines)


# case of the hand figure against column_read

def bench_figures(path):
    """Figures that the post script of column_read printed, the needed ones each exactly once."""
    path = Path(path)
    found = {}
    for number, text in enumerate(snm.text_lines(path, ReadSwingError), 1):
        match = FIGURE.match(text.strip())
        if not match or match.group(1) not in BENCH_FIGURES:
            continue
        where = f"{path}:{number}"
        if match.group(1) in found:
            raise ReadSwingError(f"{where}: {match.group(1)} is printed twice")
        found[match.group(1)] = snm.numbers([match.group(2)], where, text, ReadSwingError)[0]
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise ReadSwingError(f"{path}: no {', '.join(missing)}")
    return found


def simulated_line(runs, supply, line):
    """Time from WL rising to 50 mV between the data lines, and the swing at sae, of LINE in the
    run whose cell of its bit holds the value that pulls LINE up."""
    bit = column.BITS[line.bit]
    for waves, name in runs:
        if column.stored(waves, bit, 0, supply, name) == line.value:
            break
    else:
        raise ReadSwingError(f"no run in which {bit.cell} holds {line.value}")

    time = waves[column.TIME]
    wordline = column.edge(waves, "v(wl0)", column.WORDLINE_HALF * supply, True, time[0], name)
    sense = column.edge(waves, "v(sae)", supply / 2, True, wordline, name)
    rising, other = (bit.dblb, bit.dbl) if line.bar else (bit.dbl, bit.dblb)
    difference = waves[rising] - waves[other]
    reach = crossing(time, difference, SWING, True, wordline)
    if reach is None:
        raise ReadSwingError(f"{name}: {rising} never rises {SWING * 1e3:g} mV above {other} after WL rises")
    return Simulated(time=reach - wordline, swing=float(np.interp(sense, time, difference)), span=sense - wordline)


def simulated_lines(folder, bench):
    paths = [Path(folder) / name for name in column.READ_DATA]
    runs = [(column.read_waves(path, column.READ_COLUMNS), str(path)) for path in paths]
    supply = float(np.median(runs[0][0][column.SUPPLY]))
    for waves, name in runs:
        column.check_supply(waves, supply, name)
    lines = {line.name: simulated_line(runs, supply, line) for line in LINES}

    # the bench takes the slowest line, so the lines read here must give its figure
    slowest = max(result.time for result in lines.values()) * 1e9
    if abs(slowest - bench["swing_50mv_ns"]) > 1e-3:
        raise ReadSwingError(f"{folder}: the slowest line reaches 50 mV after {slowest:.4f} ns, the bench "
                             f"printed {bench['swing_50mv_ns']:.3f} ns")
    return lines


def corner_case(read, hand):
    """Case of one corner from the run folders of column_read and of the hand figure."""
    bench = bench_figures(read / "post.log")
    try:
        simulated = simulated_lines(read, bench)
    except column.ColumnError as error:
        raise ReadSwingError(str(error)) from None
    figures = read_log(hand / LOG)
    case = {
        "time_ns": bench["wl_to_sae_ns"],
        "swing_mv": bench["swing_mv"],
        "swing_50mv_ns": bench["swing_50mv_ns"],
        "read_na": figures["current_one"] * 1e9,
        "read_bar_na": figures["current_bar_zero"] * 1e9,
        "leakage_na": figures["current_zero"] * 1e9,
        "leakage_bar_na": figures["current_bar_one"] * 1e9,
    }
    for line in LINES:
        result = probe(figures, line, str(hand / LOG))
        case[line.name] = {
            "line_ff": result.capacitance * 1e15,
            "wire_ff": wiring(hand / "cells.spice", read / "cells.spice", line) * 1e15,
            "swing_mv": simulated[line.name].swing * 1e3,
            "swing_50mv_ns": simulated[line.name].time * 1e9,
            "linear": simulated[line.name].linear,
        }
    return case


def format_case(cases, note):
    lines = [f"# {note}", WRITTEN_BY,
             "# the figures of a corner come from column_read, the currents and line_ff from the readswing deck,",
             "# and swing_mv and swing_50mv_ns of a line from that line in the column_read waves"]
    for corner, case in cases.items():
        lines += ["", f"[{corner}]"]
        lines += [f"{key} = {case[key]:.6g}" for key in CORNER_KEYS]
        for line in LINES:
            row = case[line.name]
            lines += ["", f"[{corner}.{line.name}]"]
            lines += [f"{key} = {row[key]:.6g}" for key in LINE_KEYS if key != "linear"]
            lines.append(f"linear = {'true' if row['linear'] else 'false'}")
    return "\n".join(lines) + "\n"


def read_case(path):
    """A case of every corner and line, each figure a finite number."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            case = tomllib.load(handle)
    except OSError as error:
        raise ReadSwingError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReadSwingError(f"{path}: not a case: {error}") from None

    if sorted(case) != sorted(CORNERS):
        raise ReadSwingError(f"{path}: corners {', '.join(case)}, expected {', '.join(CORNERS)}")
    for corner in CORNERS:
        expected = [*CORNER_KEYS, *BY_NAME]
        if sorted(case[corner]) != sorted(expected):
            raise ReadSwingError(f"{path}: [{corner}] holds {', '.join(case[corner])}, expected {', '.join(expected)}")
        rows = [(corner, key, case[corner][key]) for key in CORNER_KEYS]
        for name in BY_NAME:
            row = case[corner][name]
            if not isinstance(row, dict) or sorted(row) != sorted(LINE_KEYS):
                raise ReadSwingError(f"{path}: [{corner}.{name}] must hold {', '.join(LINE_KEYS)}")
            if not isinstance(row["linear"], bool):
                raise ReadSwingError(f"{path}: {corner}.{name}.linear = {row['linear']!r} is not true or false")
            rows += [(f"{corner}.{name}", key, row[key]) for key in LINE_KEYS if key != "linear"]
        for table, key, value in rows:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReadSwingError(f"{path}: {table}.{key} = {value!r} is not a finite number")
    return case


def make_case(read, hand, note, out):
    if not note.strip() or "\n" in note:
        raise ReadSwingError(f"note {note!r} must be one line of text")
    read, hand, out = Path(read), Path(hand), Path(out)
    cases = {}
    for corner in CORNERS:
        cases[corner] = corner_case(read / "spec" / "column_read" / corner, hand / "spec" / "readswing" / corner)
    out.write_text(format_case(cases, note))
    for corner in CORNERS:
        shutil.copy(hand / "spec" / "readswing" / corner / LOG, out.parent / f"readswing_{corner}.log")
    return read_case(out)


# command line

def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.readswing", ReadSwingError)
    parser.epilog = "The sub-command case writes the case of the tests (python -m nousel.analysis.readswing case -h)."
    parser.add_argument("--time", type=nanoseconds, required=True, help="from WL rising to sae, in ns")
    parser.add_argument("--column", type=Path, required=True, help="netlist of column")
    parser.add_argument("--cell", type=Path, help="netlist of bitcell8t, default $SIGNOFF_NETLIST")
    parser.add_argument("--log", type=Path, help="log of a run of the deck to read instead of running it")
    options = parser.parse_args(arguments)
    if not options.time > 0:
        raise ReadSwingError(f"--time of {options.time:g} ns must be longer than 0")
    return options


def parse_case_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.readswing case", ReadSwingError)
    parser.add_argument("read", type=Path, help="--out folder of signoff sim column_read at the five corners")
    parser.add_argument("hand", type=Path, help="--out folder of signoff sim readswing at the five corners")
    parser.add_argument("--note", required=True, help="first comment line, naming the runs and the commit")
    parser.add_argument("--out", type=Path, required=True, help="case file; the deck logs go beside it")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments[:1] == ["case"]:
            options = parse_case_arguments(arguments[1:])
            case = make_case(options.read, options.hand, options.note, options.out)
            print(f"wrote {options.out} with {', '.join(case)}")
            return 0

        options = parse_arguments(arguments)
        cell = options.cell or Path(environment("SIGNOFF_NETLIST"))
        log = options.log or simulate(cell, options.column)
        printed = hand_figures(read_log(log), cell, options.column, options.time * 1e-9, str(log))
    except ReadSwingError as error:
        print(f"readswing: {error}", file=sys.stderr)
        return 1

    print(format_figures(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
