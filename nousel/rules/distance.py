import heapq
import itertools

import numpy as np

# nm; candidates this far outside a cell still count as inside it
TOLERANCE = 1e-6
# a cell is solved once at most this many segments can be nearest inside it
EXACT_SEGMENTS = 6
# nm; a cell this small is solved whatever the count
SMALLEST = 1e-3


def segment_distances(points, segments):
    start = segments[:, 0]
    direction = segments[:, 1] - start
    length2 = np.einsum("ij,ij->i", direction, direction)
    offset = points[:, None, :] - start[None, :, :]
    along = np.einsum("psj,sj->ps", offset, direction) / np.where(length2 > 0, length2, 1.0)
    along = np.clip(along, 0.0, 1.0)
    gap = offset - along[..., None] * direction[None, :, :]
    return np.hypot(gap[..., 0], gap[..., 1])


def nearest_point(point, segments):
    distances = segment_distances(point[None, :], segments)[0]
    index = int(distances.argmin())
    start, end = segments[index]
    direction = end - start
    length2 = float(direction @ direction)
    along = 0.0 if length2 == 0 else min(1.0, max(0.0, float((point - start) @ direction) / length2))
    return start + along * direction


def counterclockwise(cell):
    x, y = cell[:, 0], cell[:, 1]
    area = float(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))
    return cell if area >= 0 else cell[::-1].copy()


def farthest(pieces, segments):
    """Largest distance from the union of convex pieces to the nearest segment, and the point that has it.

    The distance to the nearest segment is the lower envelope of convex functions, so over a convex
    cell it peaks at a vertex, at a point of an edge equally far from two sites, or at an inner point
    equally far from three (a site is the line of a segment or one of its end points). Cells are
    split, best bound first, until few segments can be nearest inside them, and those are solved
    exactly. Pieces are vertex arrays and segments an (n, 2, 2) array, both in nm.
    """
    pieces = [counterclockwise(np.asarray(piece, dtype=float)) for piece in pieces]
    segments = np.asarray(segments, dtype=float)

    # drop segments that are farther from every point than some other segment
    vertices = np.vstack(pieces)
    upper = segment_distances(vertices, segments).max(axis=0).min()
    low, high = vertices.min(axis=0), vertices.max(axis=0)
    gap = np.maximum(0.0, np.maximum(low - segments.max(axis=1), segments.min(axis=1) - high))
    segments = segments[np.hypot(gap[:, 0], gap[:, 1]) <= upper + TOLERANCE]

    best, where = -1.0, None
    queue = []
    order = itertools.count()
    for piece in pieces:
        lower, at, upper, near = bounds(piece, segments)
        if lower > best:
            best, where = lower, at
        heapq.heappush(queue, (-upper, next(order), piece, near))

    while queue:
        negative, _, cell, near = heapq.heappop(queue)
        if -negative <= best + TOLERANCE:
            break
        extent = cell.max(axis=0) - cell.min(axis=0)
        if len(near) <= EXACT_SEGMENTS or extent.max() <= SMALLEST:
            value, at = exact(cell, near)
            if value > best:
                best, where = value, at
            continue
        for half in split(cell, int(extent.argmax())):
            lower, at, upper, closer = bounds(half, near)
            if lower > best:
                best, where = lower, at
            if upper > best + TOLERANCE:
                heapq.heappush(queue, (-upper, next(order), half, closer))
    return best, where


def bounds(cell, segments):
    """Lower and upper bound of the distance over a cell, and the segments that can be nearest.

    Distance to one segment is convex, so its maximum over the cell is at a vertex, and the
    smallest of those maxima bounds the distance to the nearest segment from above.
    """
    to_vertices = segment_distances(cell, segments)
    nearest = to_vertices.min(axis=1)
    lower = float(nearest.max())
    at = cell[int(nearest.argmax())]
    upper = float(to_vertices.max(axis=0).min())

    edges = np.stack([cell, np.roll(cell, -1, axis=0)], axis=1)
    from_ends = segment_distances(segments.reshape(-1, 2), edges).min(axis=1).reshape(-1, 2).min(axis=1)
    reach = np.minimum(to_vertices.min(axis=0), from_ends)
    return lower, at, upper, segments[reach <= upper + TOLERANCE]


def split(cell, axis):
    middle = 0.5 * (cell[:, axis].min() + cell[:, axis].max())
    halves = []
    for sign in (1.0, -1.0):
        values = sign * (cell[:, axis] - middle)
        kept = []
        for index in range(len(cell)):
            following = (index + 1) % len(cell)
            here, there = values[index], values[following]
            if here <= 0:
                kept.append(cell[index])
            if (here < 0 < there) or (there < 0 < here):
                kept.append(cell[index] + here / (here - there) * (cell[following] - cell[index]))
        if len(kept) >= 3:
            halves.append(np.array(kept))
    return halves


def sites(segments):
    """Squared-distance forms p'Ap + b.p + e of the segment lines and end points."""
    lines, points = [], []
    for start, end in segments:
        direction = end - start
        length = float(np.hypot(*direction))
        if length > 0:
            normal = np.array([-direction[1], direction[0]]) / length
            offset = float(normal @ start)
            lines.append(("line", normal, offset, np.outer(normal, normal), -2 * offset * normal, offset * offset))
    for corner in np.unique(segments.reshape(-1, 2), axis=0):
        points.append(("point", corner, None, np.eye(2), -2 * corner, float(corner @ corner)))
    return lines + points


def difference(first, second):
    return first[3] - second[3], first[4] - second[4], first[5] - second[5]


def linear_parts(first, second):
    """Straight lines w.p + k = 0 on which two sites are equally far, where the set is straight."""
    if first[0] == "point" and second[0] == "point":
        _, b, e = difference(first, second)
        return [(b, e)]
    if first[0] == "line" and second[0] == "line":
        return [(first[1] - second[1], second[2] - first[2]), (first[1] + second[1], -(first[2] + second[2]))]
    return []


def roots(origin, step, form):
    """Parameters s at which origin + s * step lies on the zero set of a quadratic form."""
    matrix, b, e = form
    alpha = float(step @ matrix @ step)
    beta = float(2 * origin @ matrix @ step + b @ step)
    gamma = float(origin @ matrix @ origin + b @ origin + e)
    scale = max(abs(alpha), abs(beta), abs(gamma))
    if scale == 0:
        return []
    if abs(alpha) <= 1e-12 * scale:
        if abs(beta) <= 1e-12 * scale:
            return []
        return [-gamma / beta]
    discriminant = beta * beta - 4 * alpha * gamma
    if discriminant < 0:
        if discriminant < -1e-9 * beta * beta:
            return []
        discriminant = 0.0
    root = np.sqrt(discriminant)
    return [(-beta - root) / (2 * alpha), (-beta + root) / (2 * alpha)]


def exact(cell, segments):
    """Largest distance to the nearest segment over a convex cell, by its candidate points."""
    candidates = [point for point in cell]
    primitives = sites(segments)

    # on the cell edges, points equally far from two sites
    for index in range(len(cell)):
        origin = cell[index]
        step = cell[(index + 1) % len(cell)] - origin
        for first, second in itertools.combinations(primitives, 2):
            for parameter in roots(origin, step, difference(first, second)):
                if -TOLERANCE <= parameter <= 1 + TOLERANCE:
                    candidates.append(origin + min(1.0, max(0.0, parameter)) * step)

    # inside, points equally far from three sites
    for trio in itertools.combinations(primitives, 3):
        for first, second, third in ((trio[0], trio[1], trio[2]), (trio[1], trio[2], trio[0]),
                                     (trio[2], trio[0], trio[1])):
            straight = linear_parts(first, second)
            if straight:
                break
        for normal, constant in straight:
            length2 = float(normal @ normal)
            if length2 == 0:
                continue
            origin = -constant * normal / length2
            step = np.array([-normal[1], normal[0]])
            for parameter in roots(origin, step, difference(first, third)):
                point = origin + parameter * step
                if inside(cell, point):
                    candidates.append(point)

    candidates = np.array(candidates)
    distances = segment_distances(candidates, segments).min(axis=1)
    index = int(distances.argmax())
    return float(distances[index]), candidates[index]


def inside(cell, point):
    edges = np.roll(cell, -1, axis=0) - cell
    offsets = point - cell
    cross = edges[:, 0] * offsets[:, 1] - edges[:, 1] * offsets[:, 0]
    return bool(np.all(cross >= -TOLERANCE * np.hypot(edges[:, 0], edges[:, 1])))
