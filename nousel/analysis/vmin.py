import sys
from dataclasses import dataclass

from nousel.analysis import snm

LOG = "run.log"
PROBE = "vmin_probe"
TEST = "vmin_test"
TESTS = 8

# hold and dummy read (tests 0 to 3), write (4, 5) and read (6, 7), as the deck judges them
LOW = 0.1
HIGH = 0.9
SWING = 0.05


class VminError(Exception):
    pass


@dataclass(frozen=True)
class Vmin:
    level: float
    failing: float | None


def passes(test, level, high, low, swing):
    """A test's verdict from the node levels and the read swing that the deck printed."""
    if test < 4:
        return high > HIGH * level and low < LOW * level
    if test < 6:
        return high < LOW * level and low > HIGH * level
    return swing >= SWING


def _verdict(text, where, line):
    if text not in ("0", "1"):
        raise VminError(f"{where}: verdict is not 0 or 1 in {line.strip()!r}")
    return text == "1"


def _level(text, where, line):
    level = snm.numbers([text], where, line, VminError)[0]
    if level <= 0:
        raise VminError(f"{where}: supply is not positive in {line.strip()!r}")
    return level


def _check_probe(level, passed, tests, where):
    """The tests of one probe run in order and stop at the first that fails."""
    if not tests:
        raise VminError(f"{where}: probe at {level:.6g} V has no {TEST} line")
    for index, (test_level, test, ok) in enumerate(tests):
        if test_level != level:
            raise VminError(f"{where}: test {test} at {test_level:.6g} V stands under the probe at {level:.6g} V")
        if test != index:
            raise VminError(f"{where}: test {test} at {level:.6g} V comes where test {index} belongs")
        if not ok and index != len(tests) - 1:
            raise VminError(f"{where}: tests at {level:.6g} V go on after test {test} failed")
    complete = len(tests) == TESTS and all(ok for _, _, ok in tests)
    if complete != passed:
        raise VminError(f"{where}: the tests at {level:.6g} V {'pass' if complete else 'fail'}, "
                        f"but the probe says they {'pass' if passed else 'fail'}")


def read_probes(path):
    probes = []
    tests = []
    for fields, where, line in snm.tagged_lines(path, {PROBE: 3, TEST: 7}, VminError):
        level = _level(fields[1], where, line)
        if fields[0] == TEST:
            test, high, low, swing = snm.numbers(fields[2:6], where, line, VminError)
            if test not in range(TESTS):
                raise VminError(f"{where}: test number is not 0 to {TESTS - 1} in {line.strip()!r}")
            ok = _verdict(fields[6], where, line)
            if passes(int(test), level, high, low, swing) != ok:
                raise VminError(f"{where}: the levels {'fail' if ok else 'pass'} test {int(test)}, "
                                f"but the deck says it {'passes' if ok else 'fails'}")
            tests.append((level, int(test), ok))
        else:
            passed = _verdict(fields[2], where, line)
            _check_probe(level, passed, tests, where)
            probes.append((level, passed))
            tests = []
    if tests:
        raise VminError(f"{path}: {len(tests)} {TEST} lines after the last {PROBE} line")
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
