import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nousel.analysis import snm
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

# The hand figure must lie within this ratio of the simulation either way. Below the square
# root of 2, a figure that agrees no longer agrees at twice or half its value.
RATIO = 1.4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# the line of bit 0 in the column: bl[0] and, through the selected pass gate, dbl0
COLUMN_NETS = ("bl[0]", "dbl0")
CELL_NETS = ("bl",)

FIGURES = ("current_one", "current_zero", "line_admittance")


class ReadSwingError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    current: float
    leakage: float
    capacitance: float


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


def spice_number(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(path, nets):
    """Sum of the capacitors of a netlist with a terminal on one of NETS, each counted once, in F."""
    path = Path(path)
    wanted = {net.lower() for net in nets}
    total = 0.0
    for number, line in enumerate(snm.text_lines(path, ReadSwingError), 1):
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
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
        if {fields[1].lower(), fields[2].lower()} & wanted:
            total += value
    return total


def wiring(cell, column):
    """Wiring capacitance of the read line from extracted netlists, eight cells and the column."""
    return CELLS * capacitors(cell, CELL_NETS) + capacitors(column, COLUMN_NETS)


def deck(header, cell, column):
    """Lone cells holding one and zero for the read current, and the line of bit 0 for its capacitance,
    both at the read bias with the bitlines held at 25 mV.

    With CAL at VDD the storage nodes float and an operating point would lose them, so ideal
    sources hold every cell's dn and dnb at its stored value.
    """
    lines = [
        "Read current of bitcell8t and capacitance of the read line of the column",
        f".include {header}",
        f".include {cell}",
        f".include {column}",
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
        "vonet xone.dn 0 {vdd}",
        "vonec xone.dnb 0 0",
        "vzerot xzero.dn 0 0",
        "vzeroc xzero.dnb 0 {vdd}",
        "",
        "* line of bit 0, group 0 selected, precharge and discharge off",
        "xcol vdd 0 0 0 vdd 0 0 0 0 0 dout0 dout1 bl0 vdd vdd vdd vss vdd vdd vdd "
        "blb0 vdd vdd vdd vss vdd vdd vdd vdd vss column",
        f"vline bl0 0 dc {BITLINE} ac 1",
        f"vlineb blb0 0 dc {BITLINE}",
        "xr0 bl0 blb0 wl cal vdd vss bitcell8t",
    ]
    for row in range(1, CELLS):
        lines.append(f"xr{row} bl0 blb0 off cal vdd vss bitcell8t")
    lines += ["vr0t xr0.dn 0 {vdd}", "vr0c xr0.dnb 0 0"]
    for row in range(1, CELLS):
        lines += [f"vr{row}t xr{row}.dn 0 0", f"vr{row}c xr{row}.dnb 0 {{vdd}}"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let current_one = i(vone)",
        "let current_zero = i(vzero)",
        f"echo \"{TAG} current_one $&current_one\"",
        f"echo \"{TAG} current_zero $&current_zero\"",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let line_admittance = imag(i(vline))",
        f"echo \"{TAG} line_admittance $&line_admittance\"",
        ".endc",
        ".end",
    ]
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


def probe(figures, name="readswing"):
    """Read current, the other value's current and the line capacitance."""
    # the cell drives current into bl, out of the node and into the holding source
    current = figures["current_one"]
    if not current > 0:
        raise ReadSwingError(f"{name}: the cell holding one drives {current!r} A into bl")

    # a capacitance draws its current out of the source, so the admittance is negative
    capacitance = -figures["line_admittance"] / (2 * math.pi * FREQUENCY)
    if not capacitance > 0:
        raise ReadSwingError(f"{name}: line admittance of {figures['line_admittance']!r} S is not capacitive")
    return Probe(current=current, leakage=figures["current_zero"], capacitance=capacitance)


def parse_arguments(arguments):
    parser = options_parser("python -m nousel.analysis.readswing", ReadSwingError)
    parser.add_argument("--time", type=nanoseconds, required=True, help="from WL rising to sae, in ns")
    parser.add_argument("--column", type=Path, required=True, help="netlist of column")
    parser.add_argument("--cell", type=Path, help="netlist of bitcell8t, default $SIGNOFF_NETLIST")
    parser.add_argument("--log", type=Path, help="log of a run of the deck to read instead of running it")
    options = parser.parse_args(arguments)
    if not options.time > 0:
        raise ReadSwingError(f"--time of {options.time:g} ns must be longer than 0")
    return options


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ReadSwingError(f"{name} is not set")
    return value


def simulate(cell, column):
    folder = Path(environment("SIGNOFF_DIR"))
    (folder / DECK).write_text(deck(environment("SIGNOFF_HEADER"), Path(cell).resolve(), Path(column).resolve()))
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


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        options = parse_arguments(arguments)
        cell = options.cell or Path(environment("SIGNOFF_NETLIST"))
        log = options.log or simulate(cell, options.column)
        result = probe(read_log(log), str(log))
        swing = hand_swing(result.current, result.capacitance, options.time * 1e-9)
        wire = wiring(cell, options.column)
    except ReadSwingError as error:
        print(f"readswing: {error}", file=sys.stderr)
        return 1

    print(f"current_na = {result.current * 1e9:.4g}")
    print(f"leakage_na = {result.leakage * 1e9:.4g}")
    print(f"line_ff = {result.capacitance * 1e15:.4g}")
    print(f"wire_ff = {wire * 1e15:.4g}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"swing_50mv_ns = {swing_time(result.current, result.capacitance) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
