import numpy as np

from nousel.rules.base import Result, Violation, box, point, um
from nousel.rules.distance import farthest, nearest_point
from nousel.rules.limits import LIMITS

NAME = "latchup"
LIMIT = LIMITS["LU.b"]

# nm; a distance counts as beyond the limit only past this margin, which absorbs floating-point rounding
ROUNDING = 1e-6


def regions(top):
    activ = top.region("Activ")
    psd = top.region("pSD")
    nwell = top.region("NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell - top.region("GatPoly")
    return nplus, ties


def tie_segments(top, ties):
    edges = [[[top.nm(edge.p1.x), top.nm(edge.p1.y)], [top.nm(edge.p2.x), top.nm(edge.p2.y)]]
             for edge in ties.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 2, 2)


def pieces(top, polygon):
    return [[[top.nm(corner.x), top.nm(corner.y)] for corner in piece.each_point()]
            for piece in polygon.decompose_trapezoids()]


def judge(top):
    limit = LIMIT.value
    nplus, ties = regions(top)
    if nplus.is_empty():
        return Result(NAME, top.path, top.name, True, "no N+ Activ outside NWell")

    shapes = list(nplus.each())
    if ties.is_empty():
        violations = []
        for shape in shapes:
            area = top.area(shape.bbox())
            violations.append(Violation("LU.b", "Activ", area, f"LU.b: N+ Activ {box(area)} has no pSD tie "
                                        f"in the p-well ({LIMIT.citation})"))
        return Result(NAME, top.path, top.name, False,
                      f"N+ Activ in {len(shapes)} shape(s) but no pSD tie in the p-well", violations)

    segments = tie_segments(top, ties)
    reaches = []
    for shape in shapes:
        distance, where = farthest(pieces(top, shape), segments)
        reaches.append((distance, where, shape))
    reaches.sort(key=lambda reach: -reach[0])

    violations = []
    for distance, where, shape in reaches:
        if distance <= limit + ROUNDING:
            break
        tie = nearest_point(where, segments)
        area = top.area(shape.bbox())
        violations.append(Violation("LU.b", "Activ", area,
                                    f"LU.b: N+ Activ {box(area)} reaches {um(distance)} um from a pSD tie, "
                                    f"at {point(*where)} from the tie at {point(*tie)}, beyond {um(limit)} um "
                                    f"({LIMIT.citation})"))

    distance, where, shape = reaches[0]
    worst = f"at {point(*where)} in N+ Activ {box(top.area(shape.bbox()))}"
    if violations:
        figure = (f"N+ Activ reaches {um(distance)} um from a pSD tie {worst}, "
                  f"beyond {um(limit)} um in {len(violations)} of {len(shapes)} shape(s)")
    else:
        figure = f"N+ Activ reaches at most {um(distance)} um from a pSD tie {worst}, limit {um(limit)} um"
    return Result(NAME, top.path, top.name, not violations, figure, violations, distance)
