import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm

SWEEP = "write.txt"
SWEEPS = ("write.txt", "write_b.txt")
PROBE = "pulse_probe"
MIN_POINTS = snm.MIN_POINTS
SWEEP_TOLERANCE = snm.SWEEP_TOLERANCE

# a pulse write must leave DN below 10 % and DNB above 90 % of the supply
LOW = 0.1
HIGH = 0.9


class WriteTripError(Exception):
    pass


@dataclass(frozen=True)
class WriteTrip:
    margin: float
    written: bool


def _checked(call, *arguments):
    try:
        return call(*arguments)
    except snm.SnmError as error:
        raise WriteTripError(str(error)) from None


def read_sweep(path):
    """BL and the overwritten node, and the other storage node where the sweep holds it."""
    return _checked(snm.read_columns, path, (2, 3))


def _check_supply(supply, name):
    if supply is None or not (math.isfinite(supply) and supply > 0):
        raise WriteTripError(f"{name}: supply of {supply!r} V is not a supply")


def check_sweep(bl, node, supply, name="write sweep"):
    if len(bl) != len(node):
        raise WriteTripError(f"{name}: {len(bl)} BL levels against {len(node)} node voltages")
    if len(bl) < MIN_POINTS:
        raise WriteTripError(f"{name}: {len(bl)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(bl)) and np.all(np.isfinite(node))):
        raise WriteTripError(f"{name}: value is not finite")
    _check_supply(supply, name)

    steps = np.diff(bl)
    if np.any(steps >= 0):
        point = int(np.argmax(steps >= 0)) + 1
        raise WriteTripError(f"{name}: sweep does not fall at point {point + 1} ({bl[point]:.7g} V)")
    if abs(bl[0] - supply) > SWEEP_TOLERANCE:
        raise WriteTripError(f"{name}: sweep starts at {bl[0]:.6g} V, not at the supply of {supply:.6g} V")
    if abs(bl[-1]) > SWEEP_TOLERANCE:
        raise WriteTripError(f"{name}: sweep ends at {bl[-1]:.6g} V, not at 0")


def write_trip(bl, node, supply=None, name="write sweep", other=None):
    """BL level at which the cell flips: the overwritten node falls through half the supply,
    or, where the other node is given, falls below it."""
    bl = np.asarray(bl, dtype=float)
    node = np.asarray(node, dtype=float)
    if supply is None and len(bl):
        supply = float(bl[0])
    check_sweep(bl, node, supply, name)
    if other is None:
        signal, words = node - supply / 2, "half the supply"
    else:
        other = np.asarray(other, dtype=float)
        check_sweep(bl, other, supply, name)
        signal, words = node - other, "the other node"

    # A mismatched cell can have only the written state under write bias with BL still
    # at VDD, so it flips at the top of the sweep and its margin is the whole supply.
    if not signal[0] > 0:
        return WriteTrip(float(bl[0]), True)

    below = signal < 0
    if not np.any(below):
        return WriteTrip(0.0, False)
    point = int(np.argmax(below))

    above = np.flatnonzero(signal[point:] > 0)
    if len(above):
        again = point + int(above[0])
        raise WriteTripError(f"{name}: node rises above {words} again at point {again + 1} "
                             f"({bl[again]:.7g} V), so the sweep is not a single write")

    fraction = signal[point - 1] / (signal[point - 1] - signal[point])
    trip = bl[point - 1] + fraction * (bl[point] - bl[point - 1])
    return WriteTrip(float(trip), True)


def write_margin(paths, supply, names=None):
    """Least margin over the sweeps of both directions; unwritten when one direction is."""
    if not paths:
        raise WriteTripError("no write sweep given")
    names = names or [str(path) for path in paths]
    results = []
    for path, name in zip(paths, names):
        bl, node, *other = read_sweep(path)
        results.append(write_trip(bl, node, supply, name, *other))
    if not all(result.written for result in results):
        return WriteTrip(0.0, False)
    return WriteTrip(min(result.margin for result in results), True)


def read_probes(path):
    path = Path(path)
    lines = snm.text_lines(path, WriteTripError)

    probes = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != PROBE:
            continue
        if len(fields) != 4:
            raise WriteTripError(f"{path}:{number}: expected {PROBE} LEVEL DN DNB, found {line.strip()!r}")
        probes.append(tuple(snm.numbers(fields[1:], f"{path}:{number}", line, WriteTripError)))

    if not probes:
        raise WriteTripError(f"{path}: no {PROBE} lines")
    return probes


def pulse_margin(probes, supply, name="pulse log"):
    _check_supply(supply, name)
    if not probes:
        raise WriteTripError(f"{name}: no probes")
    for probe in probes:
        if len(probe) != 3 or not all(math.isfinite(value) for value in probe):
            raise WriteTripError(f"{name}: probe {probe!r} is not three finite numbers")

    written = [level for level, dn, dnb in probes if dn < LOW * supply and dnb > HIGH * supply]
    failed = [level for level, dn, dnb in probes if not (dn < LOW * supply and dnb > HIGH * supply)]
    if not written:
        return WriteTrip(0.0, False)

    # A level that both writes and fails, or a write above a failure, means the
    # bisection did not narrow onto one trip, so its margin cannot be trusted.
    if failed and max(written) >= min(failed):
        raise WriteTripError(f"{name}: BL at {max(written):.6g} V writes but BL at {min(failed):.6g} V "
                             f"does not, so lower BL levels do not write more easily")
    return WriteTrip(float(max(written)), True)


def _supply():
    return _checked(snm._supply)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if len(arguments) == 2 and arguments[0] == "--pulse":
            supply = _supply()
            if supply is None:
                raise WriteTripError("SIGNOFF_VDD is not set, and a pulse log does not give the supply")
            result = pulse_margin(read_probes(arguments[1]), supply, arguments[1])
        elif "--pulse" not in arguments:
            if arguments:
                paths = [Path(argument) for argument in arguments]
            else:
                folder = os.environ.get("SIGNOFF_DIR")
                if not folder:
                    raise WriteTripError("SIGNOFF_DIR is not set and no sweep file was given")
                paths = [Path(folder) / sweep for sweep in SWEEPS]
            result = write_margin(paths, _supply())
        else:
            raise WriteTripError("usage: python -m nousel.analysis.writetrip [FILE ... | --pulse LOG]")
    except WriteTripError as error:
        print(f"writetrip: {error}", file=sys.stderr)
        return 1

    if not result.written:
        print("writetrip: the cell was not written at any BL level", file=sys.stderr)
    print(f"margin_mv = {result.margin * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
