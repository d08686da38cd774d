from dataclasses import dataclass, field

import klayout.db as db

from nousel.rules.base import Result, Violation, box, um
from nousel.rules.limits import WIDE_LINE_RULES

NAME = "wide_spacing"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


@dataclass
class Finding:
    limit: object
    layer: str
    wide: bool = False
    smallest: int | None = None
    pairs: list = field(default_factory=list)


def separation(metal, wide, distance, run):
    # as the kit deck does it: the space from any edge of the layer to the wide part,
    # counted only where the two edges project onto each other over more than the run.
    # That check skips a pair of wide lines, whose shapes lie on both layers, so the space
    # between two wide lines is checked on its own.
    pairs = metal.separation_check(wide, distance, False, db.Region.Euclidian, None, run + 1, None)
    pairs += wide.isolated_check(distance, False, db.Region.Euclidian, None, run + 1, None)
    return pairs


def measure(top, limit, layer, metal):
    finding = Finding(limit, layer)
    half = top.units(limit.wider_than / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return finding
    finding.wide = True

    space = top.units(limit.value)
    run = top.units(limit.run_above)
    finding.pairs = sorted(separation(metal, wide, space, run).each(), key=lambda pair: pair.distance())

    # widen the search until a neighbour turns up, so that the figure is the true smallest space
    reach = metal.bbox().width() + metal.bbox().height()
    distance = space
    pairs = finding.pairs
    while not pairs and distance <= reach:
        distance *= 2
        pairs = list(separation(metal, wide, distance, run).each())
    if pairs:
        finding.smallest = min(pair.distance() for pair in pairs)
    return finding


def findings(top):
    result = []
    for layer in LAYERS:
        metal = top.region(layer)
        for limit in WIDE_LINE_RULES:
            if layer in limit.layers:
                result.append(measure(top, limit, layer, metal))
    return result


def describe(top, finding):
    if finding.smallest is None:
        return "no neighbour"
    return f"{um(top.nm(finding.smallest))} um"


def summary(top, found):
    parts = []
    for layer in LAYERS:
        own = [finding for finding in found if finding.layer == layer and finding.wide]
        if not own:
            parts.append(f"{layer} no wide line")
            continue
        words = [describe(top, own[0])]
        for finding in own[1:]:
            words.append(f"{describe(top, finding)} beside lines wider than {um(finding.limit.wider_than)} um")
        parts.append(f"{layer} {', '.join(words)}")
    if all(part.endswith("no wide line") for part in parts):
        return f"no wide line on {', '.join(LAYERS)}"
    return "smallest space beside a wide line: " + "; ".join(parts)


def violation(top, finding, pair):
    limit = finding.limit
    area = top.area(pair.bbox())
    return Violation(limit.rule, finding.layer, area,
                     f"{limit.rule} on {finding.layer}: space {um(top.nm(pair.distance()))} um at {box(area)} "
                     f"beside a line wider than {um(limit.wider_than)} um over a run above {um(limit.run_above)} "
                     f"um, below {um(limit.value)} um ({limit.citation})")


def judge(top):
    found = findings(top)
    violations = [violation(top, finding, pair) for finding in found for pair in finding.pairs]
    smallest = {(finding.limit.rule, finding.layer): None if finding.smallest is None else top.nm(finding.smallest)
                for finding in found if finding.wide}
    return Result(NAME, top.path, top.name, not violations, summary(top, found), violations, smallest)
