import sys
from dataclasses import dataclass

from nousel.analysis import snm

LOG = "run.log"
PROBE = "vmin_probe"


class VminError(Exception):
    pass


@dataclass(frozen=True)
class Vmin:
    level: float
    failing: float | None


def read_probes(path):
    probes = []
    for number, line in enumerate(snm.text_lines(path, VminError), 1):
        fields = line.split()
        if not fields or fields[0] != PROBE:
            continue
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise VminError(f"{where}: expected 3 fields in {line.strip()!r}")
        level, verdict = snm.numbers(fields[1:], where, line, VminError)
        if verdict not in (0, 1):
            raise VminError(f"{where}: verdict is not 0 or 1 in {line.strip()!r}")
        if level <= 0:
            raise VminError(f"{where}: supply is not positive in {line.strip()!r}")
        probes.append((level, bool(verdict)))
    if not probes:
        raise VminError(f"{path}: no {PROBE} line")
    return probes


def vmin(probes, nominal, name="vmin"):
    """Lowest passing probe level, for a search that starts at the nominal supply."""
    first, passed = probes[0]
    if abs(first - nominal) > 1e-9:
        raise VminError(f"{name}: the first probe is at {first:.6g} V, not at the nominal {nominal:.6g} V")
    if not passed:
        raise VminError(f"{name}: the sample fails at the nominal supply of {nominal:.6g} V")
    passing = [level for level, ok in probes if ok]
    failing = [level for level, ok in probes if not ok]
    lowest = min(passing)
    highest_failing = max(failing, default=None)
    if highest_failing is not None and highest_failing >= lowest:
        raise VminError(f"{name}: fails at {highest_failing:.6g} V but passes at {lowest:.6g} V")
    return Vmin(lowest, highest_failing)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = snm.run_file(arguments, LOG, "vmin", "log", "LOG", VminError)
        nominal = snm.signoff_supply(VminError)
        result = vmin(read_probes(path), nominal, str(path))
    except VminError as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1

    if result.failing is None:
        print(f"vmin: every probe passed, so {result.level:.6g} V is the floor of the search", file=sys.stderr)
    print(f"vmin_v = {result.level:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
