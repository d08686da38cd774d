import math
import sys
from dataclasses import dataclass

from nousel.analysis import snm

LOG = "run.log"
PROBE = "retention_probe"
KEPT = "retention_kept"
VALUES = (1, 0)

# a probe keeps the data when the high node ends above 90 % and the low node below 10 % of the supply
LOW = 0.1
HIGH = 0.9


class RetentionError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    value: int
    kept: float
    lost: float | None


def _value(text, where, line):
    if text not in ("0", "1"):
        raise RetentionError(f"{where}: stored value is not 0 or 1 in {line.strip()!r}")
    return int(text)


def read_log(path):
    """Probes and the deck's kept windows, by stored value."""
    probes = {value: [] for value in VALUES}
    kept = {}
    for fields, where, line in snm.tagged_lines(path, {PROBE: 5, KEPT: 3}, RetentionError):
        value = _value(fields[1], where, line)
        numbers = snm.numbers(fields[2:], where, line, RetentionError)
        if numbers[0] < 0:
            raise RetentionError(f"{where}: negative window in {line.strip()!r}")
        if fields[0] == PROBE:
            probes[value].append(tuple(numbers))
        elif value in kept:
            raise RetentionError(f"{where}: a second kept window for value {value}")
        else:
            kept[value] = numbers[0]
    for value in VALUES:
        if not probes[value]:
            raise RetentionError(f"{path}: no probe of stored value {value}")
        if value not in kept:
            raise RetentionError(f"{path}: no kept window of stored value {value}")
    return probes, kept


def window(value, probes, reported, supply, name="retention"):
    """Longest probed window that kept the data, checked against the deck's own verdict."""
    if not supply > 0:
        raise RetentionError(f"{name}: supply of {supply!r} V is not a supply")
    kept = [width for width, high, low in probes if high > HIGH * supply and low < LOW * supply]
    lost = [width for width, high, low in probes if not (high > HIGH * supply and low < LOW * supply)]
    longest = max(kept, default=0.0)
    shortest_lost = min(lost, default=None)
    if shortest_lost is not None and longest >= shortest_lost:
        raise RetentionError(f"{name}: value {value} kept at {longest:.6g} s but lost at {shortest_lost:.6g} s")
    if abs(longest - reported) > 1e-9 * max(longest, reported, 1e-12):
        raise RetentionError(f"{name}: value {value} kept {longest:.6g} s by its probes, but the deck says {reported:.6g} s")
    return Window(value, longest, shortest_lost)


def windows(path, supply):
    probes, kept = read_log(path)
    return [window(value, probes[value], kept[value], supply, str(path)) for value in VALUES]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = snm.run_file(arguments, LOG, "retention", "log", "LOG", RetentionError)
        supply = snm.signoff_supply(RetentionError)
        found = windows(path, supply)
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    for result in found:
        if result.lost is None:
            print(f"retention: value {result.value} kept at the longest window searched, "
                  f"{result.kept * 1e6:.6g} us, which is a lower bound", file=sys.stderr)
    for result in found:
        print(f"window_{'one' if result.value else 'zero'}_us = {result.kept * 1e6:.6g}")
    shortest = min(result.kept for result in found)
    print(f"window_us = {shortest * 1e6:.6g}")
    if shortest > 0:
        print(f"log_window_us = {math.log10(shortest * 1e6):.6g}")
    else:
        print("retention: the data was lost at the shortest window searched, so log_window_us is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
