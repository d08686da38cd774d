import math
import os
import sys
from pathlib import Path

import numpy as np

CURVE_A = "vtc_a.txt"
CURVE_B = "vtc_b.txt"
MIN_POINTS = 4
SWEEP_TOLERANCE = 1e-3

COUNTS = {2: "two", 3: "three"}

# gaps under 1 uV, the simulator's vntol, count as curves that touch
CLOSED = 1e-6


class SnmError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def text_lines(path, error=SnmError):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except OSError as failure:
        raise error(f"{path}: cannot read: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def tagged_lines(path, widths, error=SnmError):
    """Fields of every log line whose first word is a tag of WIDTHS, with its place; each tag
    has the number of fields that WIDTHS gives it."""
    for number, line in enumerate(text_lines(path, error), 1):
        fields = line.split()
        if not fields or fields[0] not in widths:
            continue
        where = f"{path}:{number}"
        if len(fields) != widths[fields[0]]:
            raise error(f"{where}: expected {widths[fields[0]]} fields in {line.strip()!r}")
        yield fields, where, line


def numbers(fields, where, line, error=SnmError):
    """Finite numbers of a data line, or an error that names the line."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{where}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"{where}: value is not finite in {line.strip()!r}")
    return values


def read_columns(path, counts=(2,)):
    """Columns of a wrdata file, whose rows all hold one of the given numbers of values."""
    path = Path(path)
    lines = text_lines(path)
    words = " or ".join(COUNTS[count] for count in counts)

    # wrdata with wr_vecnames writes one line of vector names first
    if lines and lines[0].split() and not any(_is_number(field) for field in lines[0].split()):
        if len(lines[0].split()) not in counts:
            raise SnmError(f"{path}:1: expected {words} column names, found {lines[0].strip()!r}")
        start = 1
    else:
        start = 0

    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if len(fields) not in counts or (rows and len(fields) != len(rows[0])):
            raise SnmError(f"{path}:{number}: expected {COUNTS[len(rows[0])] if rows else words} numbers, "
                           f"found {line.strip()!r}")
        rows.append(numbers(fields, f"{path}:{number}", line))

    if not rows:
        raise SnmError(f"{path}: no data")
    return tuple(np.array(rows).T)


def read_curve(path):
    return read_columns(path)


def check_sweep(name, forced, supply, error=SnmError):
    """A forced voltage that rises strictly from 0 to the supply."""
    if len(forced) < MIN_POINTS:
        raise error(f"{name}: {len(forced)} points, at least {MIN_POINTS} are needed")
    steps = np.diff(forced)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise error(f"{name}: sweep does not rise at point {point + 1} ({forced[point]:.7g} V)")
    if abs(forced[0]) > SWEEP_TOLERANCE:
        raise error(f"{name}: sweep starts at {forced[0]:.6g} V, not at 0")
    if abs(forced[-1] - supply) > SWEEP_TOLERANCE:
        raise error(f"{name}: sweep ends at {forced[-1]:.6g} V, not at the supply of {supply:.6g} V")


def check_curve(name, curve, supply):
    forced, read = curve
    check_sweep(f"curve {name}", forced, supply)
    steps = np.diff(forced)
    if read[0] - read[-1] < supply / 2:
        raise SnmError(f"curve {name}: read node falls by {read[0] - read[-1]:.6g} V, "
                       f"less than half the supply, so it is not an inverter")

    # The read node may drift up by noise. A rise as steep as the sweep is refused
    # because a 45 degree line could then cut the curve twice.
    steep = np.diff(read) >= steps
    if np.any(steep):
        point = int(np.argmax(steep)) + 1
        raise SnmError(f"curve {name}: read node rises as fast as the sweep at point {point + 1} "
                       f"({forced[point]:.7g} V)")


def lobes(curve_a, curve_b):
    x_a, y_a = curve_a
    y_b, x_b = curve_b

    # Rotated by 45 degrees, the diagonal of an inscribed square lies on a line
    # y - x = c and its side is the x distance between the curves on that line.
    # The distance is piecewise linear in c with breaks at the vertices, so the
    # largest square of each lobe is found exactly at one of the breaks.
    c_a = y_a - x_a
    c_b = y_b - x_b
    low = max(c_a.min(), c_b.min())
    high = min(c_a.max(), c_b.max())
    c = np.union1d(c_a, c_b)
    c = c[(c >= low) & (c <= high)]
    if len(c) < 2:
        raise SnmError("the two curves do not overlap once rotated")
    gap = np.interp(c, c_a[::-1], x_a[::-1]) - np.interp(c, c_b, x_b)

    # runs of one sign, merged across points where the curves touch
    sign = np.where(gap > CLOSED, 1, np.where(gap < -CLOSED, -1, 0))
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1][0] == sign[index]:
            runs[-1][2] = index
        else:
            runs.append([sign[index], index, index])
    if len(runs) == 1 and np.all(sign != 0):
        raise SnmError("the two curves do not cross inside the sweep")

    # The metastable point is where the gap turns from negative to positive as c
    # rises. Without one the cell has lost bistability, and both lobes count as closed.
    metastable = [position for position in range(len(runs) - 1)
                  if runs[position][0] < 0 and runs[position + 1][0] > 0]
    if not metastable:
        return 0.0, 0.0
    if len(metastable) > 1:
        raise SnmError(f"the curves have {len(metastable)} metastable crossings, "
                       f"so the butterfly has more than two lobes")
    lower, upper = runs[metastable[0]], runs[metastable[0] + 1]
    upper_left = float(gap[upper[1]:upper[2] + 1].max())
    lower_right = float(-gap[lower[1]:lower[2] + 1].min())
    return upper_left, lower_right


def static_noise_margin(curve_a, curve_b, supply=None, names=("A", "B")):
    if supply is None:
        supply = float(curve_a[0][-1])
    check_curve(names[0], curve_a, supply)
    check_curve(names[1], curve_b, supply)
    return min(lobes(curve_a, curve_b))


def _supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SnmError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SnmError(f"SIGNOFF_VDD is not a supply: {text!r}")
    return value


def run_file(arguments, default, module, what, token, error=SnmError):
    """The file named on the command line, or the default one in the sign-off run folder."""
    if len(arguments) == 1:
        return Path(arguments[0])
    if arguments:
        raise error(f"usage: python -m nousel.analysis.{module} [{token}]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error(f"SIGNOFF_DIR is not set and no {what} was given")
    return Path(folder) / default


def signoff_supply(error=SnmError):
    try:
        supply = _supply()
    except SnmError as failure:
        raise error(str(failure)) from None
    if supply is None:
        raise error("SIGNOFF_VDD is not set")
    return supply


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if len(arguments) == 2:
            paths = arguments
        elif not arguments:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SnmError("SIGNOFF_DIR is not set and no curve files were given")
            paths = [Path(folder) / CURVE_A, Path(folder) / CURVE_B]
        else:
            raise SnmError("usage: python -m nousel.analysis.snm [CURVE_A CURVE_B]")
        supply = _supply()
        curve_a = read_curve(paths[0])
        curve_b = read_curve(paths[1])
        margin = static_noise_margin(curve_a, curve_b, supply, [f"A ({paths[0]})", f"B ({paths[1]})"])
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    if margin == 0:
        print("snm: the butterfly has no metastable crossing, so the cell is monostable", file=sys.stderr)
    print(f"snm_mv = {margin * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
