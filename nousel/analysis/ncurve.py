import math
import sys
from dataclasses import dataclass

import numpy as np

from nousel.analysis import snm

CURVE = "ncurve.txt"


class NCurveError(Exception):
    pass


@dataclass(frozen=True)
class NCurve:
    svnm: float
    sinm: float
    wtv: float
    wti: float
    bistable: bool


def _checked(call, *arguments):
    try:
        return call(*arguments)
    except snm.SnmError as error:
        raise NCurveError(str(error)) from None


def read_curve(path):
    return _checked(snm.read_curve, path)


def check_curve(voltage, current, supply, name="N-curve"):
    if len(voltage) != len(current):
        raise NCurveError(f"{name}: {len(voltage)} voltages against {len(current)} currents")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NCurveError(f"{name}: value is not finite")
    if not (math.isfinite(supply) and supply > 0):
        raise NCurveError(f"{name}: supply of {supply!r} V is not a supply")

    snm.check_sweep(name, voltage, supply, NCurveError)


def _crossing(voltage, current, start, rising):
    # Zero counts as negative, so a curve that rests at 0 A crosses where it
    # leaves zero and a touch from above ends the hump.
    positive = current > 0
    for index in range(start, len(voltage) - 1):
        if positive[index] != rising and positive[index + 1] == rising:
            fraction = current[index] / (current[index] - current[index + 1])
            crossing = voltage[index] + fraction * (voltage[index + 1] - voltage[index])
            return index, float(crossing)
    return None


def n_curve(voltage, current, supply=None, name="N-curve"):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if supply is None and len(voltage):
        supply = float(voltage[-1])
    check_curve(voltage, current, supply, name)

    # stable low point A
    if current[0] > 0:
        a_index, a_voltage = -1, 0.0
    else:
        found = _crossing(voltage, current, 0, rising=True)
        if found is None:
            return NCurve(0.0, 0.0, 0.0, 0.0, False)
        a_index, a_voltage = found

    # metastable point B
    found = _crossing(voltage, current, a_index + 1, rising=False)
    if found is None:
        return NCurve(0.0, 0.0, 0.0, 0.0, False)
    b_index, b_voltage = found

    # stable high point C
    found = _crossing(voltage, current, b_index + 1, rising=True)
    if found is None:
        c_index, c_voltage = len(voltage) - 1, float(voltage[-1])
    else:
        c_index, c_voltage = found

    hump = current[a_index + 1:b_index + 1]
    trough = current[b_index + 1:c_index + 1]
    return NCurve(svnm=b_voltage - a_voltage,
                  sinm=float(hump.max()),
                  wtv=c_voltage - b_voltage,
                  wti=max(0.0, -float(trough.min())),
                  bistable=True)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = snm.run_file(arguments, CURVE, "ncurve", "curve file", "FILE", NCurveError)
        supply = _checked(snm._supply)
        voltage, current = read_curve(path)
        result = n_curve(voltage, current, supply, str(path))
    except NCurveError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1

    if not result.bistable:
        print("ncurve: the N-curve has no falling crossing, so the cell is monostable", file=sys.stderr)
    print(f"svnm_mv = {result.svnm * 1e3:.3f}")
    print(f"sinm_ua = {result.sinm * 1e6:.3f}")
    print(f"wtv_mv = {result.wtv * 1e3:.3f}")
    print(f"wti_ua = {result.wti * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
