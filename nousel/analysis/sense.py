import re
import sys
from dataclasses import dataclass

from nousel.analysis import snm

LOG = "run.log"
RECORD = "sense_decision"
FIELDS = 8
CYCLES = 3
BITS = 2

# the deck writes -1 where dout did not cross its full level between sae and the read
NO_CROSSING = -1.0

# dout is full at or past 90 % of the supply for a one, at or below 10 % for a zero
HIGH = 0.9
LOW = 0.1

FAILED_MEASURE = re.compile(r"^\s*(\.?meas\w*\s.*\bfailed!|error: measure\b)", re.IGNORECASE)


class SenseError(Exception):
    pass


@dataclass(frozen=True)
class Decision:
    cycle: int
    bit: int
    expected: int
    sae: float
    read: float
    level: float
    crossing: float | None

    def full(self, supply):
        """dout at the read is at the expected full level."""
        return self.level >= HIGH * supply if self.expected else self.level <= LOW * supply

    def right(self, supply):
        """dout reached the expected full level after sae and held it to the read."""
        return self.crossing is not None and self.full(supply)

    @property
    def resolve(self):
        return self.crossing - self.sae


def _whole(text, allowed, what, where, line):
    if not re.fullmatch(r"\d+", text) or int(text) not in allowed:
        raise SenseError(f"{where}: {what} {text!r} is not one of {', '.join(map(str, allowed))} in {line.strip()!r}")
    return int(text)


def _decision(fields, where, line):
    cycle = _whole(fields[1], range(1, CYCLES + 1), "cycle", where, line)
    bit = _whole(fields[2], range(BITS), "bit", where, line)
    expected = _whole(fields[3], (0, 1), "expected value", where, line)
    sae, read, level, crossing = snm.numbers(fields[4:], where, line, SenseError)
    if not 0 < sae < read:
        raise SenseError(f"{where}: sae at {sae:.6g} s and the read at {read:.6g} s are out of order in {line.strip()!r}")
    if crossing == NO_CROSSING:
        crossing = None
    elif not sae < crossing <= read:
        raise SenseError(f"{where}: crossing at {crossing:.6g} s is not between sae and the read in {line.strip()!r}")
    return Decision(cycle, bit, expected, sae, read, level, crossing)


def read_log(path):
    """Every decision of the run, by cycle and then bit, each exactly once."""
    for number, line in enumerate(snm.text_lines(path, SenseError), 1):
        if FAILED_MEASURE.match(line):
            raise SenseError(f"{path}:{number}: a measure failed: {line.strip()!r}")

    found = {}
    for fields, where, line in snm.tagged_lines(path, {RECORD: FIELDS}, SenseError):
        decision = _decision(fields, where, line)
        key = (decision.cycle, decision.bit)
        if key in found:
            raise SenseError(f"{where}: a second record of cycle {decision.cycle} bit {decision.bit}")
        found[key] = decision

    missing = [f"cycle {cycle} bit {bit}" for cycle in range(1, CYCLES + 1) for bit in range(BITS)
               if (cycle, bit) not in found]
    if missing:
        raise SenseError(f"{path}: {len(found)} of {CYCLES * BITS} decision records, none of {', '.join(missing)}")
    decisions = [found[key] for key in sorted(found)]

    # every bit must flip in every cycle, or a sense amplifier that sticks would pass
    for decision in decisions:
        if decision.cycle == 1:
            continue
        before = found[(decision.cycle - 1, decision.bit)]
        if decision.expected == before.expected:
            raise SenseError(f"{path}: bit {decision.bit} expects {decision.expected} in cycles {before.cycle} "
                             f"and {decision.cycle}, so a decision that sticks is not caught")
        if decision.sae <= before.sae:
            raise SenseError(f"{path}: sae of cycle {decision.cycle} at {decision.sae:.6g} s does not follow "
                             f"that of cycle {before.cycle} at {before.sae:.6g} s")
    return decisions


def check(decisions, supply, name="sense"):
    """The wrong decisions, and the longest time from sae to a full dout or None where any is wrong."""
    if not supply > 0:
        raise SenseError(f"{name}: supply of {supply!r} V is not a supply")
    for decision in decisions:
        if decision.crossing is not None and not decision.full(supply):
            raise SenseError(f"{name}: cycle {decision.cycle} bit {decision.bit} crossed its full level, "
                             f"but dout is {decision.level:.6g} V at the read")
    wrong = [decision for decision in decisions if not decision.right(supply)]
    if wrong:
        return wrong, None
    return wrong, max(decision.resolve for decision in decisions)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = snm.run_file(arguments, LOG, "sense", "log", "LOG", SenseError)
        supply = snm.signoff_supply(SenseError)
        wrong, resolve = check(read_log(path), supply, str(path))
    except SenseError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1

    for decision in wrong:
        print(f"sense: cycle {decision.cycle} bit {decision.bit} expects {decision.expected}, but dout did not "
              f"cross to its full level after sae and is {decision.level:.4g} V at the read", file=sys.stderr)
    print(f"wrong_decisions = {len(wrong)}")
    if resolve is None:
        print("sense: resolve_ns is not printed, because a wrong decision never reaches full swing", file=sys.stderr)
    else:
        print(f"resolve_ns = {resolve * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
