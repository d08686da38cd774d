import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.analysis import snm

SWEEP = "swing.txt"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# a line is fitted to log10 of the current over 7 points, 30 mV at 0.6 V
WINDOW = 7

# a sweep that holds a subthreshold region spans at least this many decades of current
DECADES = 2

# the storage node must stay above 90 % of the supply, so that P1 holds the drain of N3
HELD = 0.9


class SwingError(Exception):
    pass


@dataclass(frozen=True)
class Swing:
    mv_per_decade: float
    slope_factor: float
    gate: float

    def shift(self, ratio):
        """Gate or source step in volts that changes the current by RATIO in weak inversion."""
        return self.mv_per_decade * 1e-3 * math.log10(ratio)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def read_sweep(path):
    try:
        return snm.read_columns(path, (3,))
    except snm.SnmError as error:
        raise SwingError(str(error)) from None


def subthreshold_swing(gate, current, celsius, supply, held=None, window=WINDOW, name="swing sweep"):
    """Least swing over every window of WINDOW points, in mV per decade, and its slope factor."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(gate) != len(current):
        raise SwingError(f"{name}: {len(gate)} gate levels against {len(current)} currents")
    if len(gate) < max(window, snm.MIN_POINTS):
        raise SwingError(f"{name}: {len(gate)} points, at least {max(window, snm.MIN_POINTS)} are needed")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise SwingError(f"{name}: value is not finite")
    if not (math.isfinite(celsius) and celsius > -273.15):
        raise SwingError(f"{name}: temperature of {celsius!r} C is not a temperature")
    if not (math.isfinite(supply) and supply > 0):
        raise SwingError(f"{name}: supply of {supply!r} V is not a supply")
    steps = np.diff(gate)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise SwingError(f"{name}: sweep does not rise at point {point + 1} ({gate[point]:.7g} V)")
    if abs(gate[0]) > snm.SWEEP_TOLERANCE:
        raise SwingError(f"{name}: sweep starts at {gate[0]:.6g} V, not at 0")
    if np.any(current <= 0):
        point = int(np.argmax(current <= 0))
        raise SwingError(f"{name}: current of {current[point]:.6g} A at {gate[point]:.6g} V does not flow "
                         f"into the bitline")

    # only the part of the sweep where the cell still holds the drain of N3 near VDD is fitted
    usable = len(gate)
    if held is not None:
        held = np.asarray(held, dtype=float)
        if len(held) != len(gate) or not np.all(np.isfinite(held)):
            raise SwingError(f"{name}: storage node levels do not match the sweep")
        if np.any(held < HELD * supply):
            usable = int(np.argmax(held < HELD * supply))
        if usable < window:
            raise SwingError(f"{name}: the storage node falls below {HELD:g} of the supply after {usable} "
                             f"points, fewer than the {window} of one fit")

    decades = np.log10(current)
    if decades[:usable].max() - decades[:usable].min() < DECADES:
        raise SwingError(f"{name}: the current spans less than {DECADES} decades, so the sweep holds no "
                         f"subthreshold region")
    best = None
    for start in range(usable - window + 1):
        part = slice(start, start + window)
        slope = np.polyfit(gate[part], decades[part], 1)[0]
        if slope <= 0:
            continue
        swing = 1e3 / slope
        if best is None or swing < best[0]:
            best = (swing, float(np.mean(gate[part])), start)
    if best is None:
        raise SwingError(f"{name}: the current never rises with the gate")
    if usable < len(gate) and best[2] == usable - window:
        raise SwingError(f"{name}: the least swing lies at the end of the held sweep, "
                         f"{gate[usable - 1]:.6g} V, so it may lie beyond it")

    factor = best[0] * 1e-3 / (thermal_voltage(celsius) * math.log(10))
    # a swing under ln(10) kT/q cannot come from a channel in weak inversion
    if factor < 1:
        raise SwingError(f"{name}: swing of {best[0]:.4g} mV per decade at {celsius:g} C is below the "
                         f"thermal limit of {thermal_voltage(celsius) * math.log(10) * 1e3:.4g}")
    return Swing(best[0], factor, best[1])


def signoff_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise SwingError("SIGNOFF_TEMP is not set")
    return snm.numbers([text], "SIGNOFF_TEMP", text, SwingError)[0]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = snm.run_file(arguments, SWEEP, "swing", "sweep file", "SWEEP", SwingError)
        supply = snm.signoff_supply(SwingError)
        gate, current, held = read_sweep(path)
        result = subthreshold_swing(gate, current, signoff_temperature(), supply, held, name=str(path))
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    print(f"swing_mv = {result.mv_per_decade:.3f}")
    print(f"slope_n = {result.slope_factor:.4f}")
    print(f"swing_gate_mv = {result.gate * 1e3:.1f}")
    print(f"shift4_mv = {result.shift(4) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
