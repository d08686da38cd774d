import klayout.db as db

from nousel.rules.base import Result, Violation, point
from nousel.tech import rule

NAME = "guard_ring"


def holes(region):
    for polygon in region.each():
        for index in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(index)))


def enclosing(region, gate):
    """The innermost hole of a region that contains the gate, with its polygon."""
    found = [(hole.area(), ring, hole) for ring, hole in holes(region)
             if gate.bbox().inside(hole.bbox()) and (db.Region(gate) - db.Region(hole)).is_empty()]
    if not found:
        return None, None
    _, ring, hole = min(found, key=lambda item: item[0])
    return ring, hole


def faults(top, gate, nwell, nbulay, nactiv):
    ring, hole = enclosing(nwell, gate)
    if ring is None:
        return ["no closed NWell ring around it"]

    problems = []
    inner = db.Region(hole)
    # one drawing grid step past the hole edge is enough to put nBuLay under the ring
    reach = top.units(rule("grid"))
    if not (inner - nbulay).is_empty():
        problems.append("nBuLay does not cover the p-well inside the NWell ring")
    elif not (inner.sized(reach) - nbulay).is_empty():
        problems.append("nBuLay does not reach under the NWell ring")

    taps = nactiv & db.Region(ring)
    tap_ring, _ = enclosing(taps, gate)
    if tap_ring is None:
        problems.append("no closed N+ tap ring inside the NWell ring")
    return problems


def judge(top):
    activ = top.region("Activ")
    psd = top.region("pSD")
    nbulay = top.region("nBuLay")
    nwell = top.region("NWell")
    nactiv = activ - psd
    gates = ((top.region("GatPoly") & activ) - psd).overlapping(nbulay)
    if gates.is_empty():
        return Result(NAME, top.path, top.name, True, "no isolated NMOS", value=0)

    devices = sorted(gates.each(), key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y))
    violations = []
    failed = 0
    for gate in devices:
        center = gate.bbox().center()
        where = point(top.nm(center.x), top.nm(center.y))
        problems = faults(top, gate, nwell, nbulay, nactiv)
        failed += bool(problems)
        area = top.area(gate.bbox())
        violations += [Violation("guard ring", "NWell", area, f"isolated NMOS at {where}: {problem}")
                       for problem in problems]

    if violations:
        figure = f"{failed} of {len(devices)} isolated NMOS without a closed guard ring"
    else:
        figure = f"{len(devices)} isolated NMOS, each inside a closed NWell ring over nBuLay and a closed N+ tap ring"
    return Result(NAME, top.path, top.name, not violations, figure, violations, len(devices))
