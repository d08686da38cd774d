import re
from dataclasses import dataclass
from numbers import Integral

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin, Rect, Text

from nousel import gds
from nousel import layout as cell_layout
from nousel.tech import gds_layer, rule
from nousel.tech.grids import mirrored_tracks, track_grid

TRANSFORMS = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}

# least width and space of a supply strap, by layer
STRAP_RULES = {"Metal1": ("M1.a", "M1.b"), "Metal2": ("Mn.a", "Mn.b"), "Metal3": ("Mn.a", "Mn.b")}

# implants and wells that abutment can leave closer than their space rule
IMPLANT_SPACE = {"pSD": "pSD.b", "NWell": "NW.b"}


@dataclass(frozen=True)
class Track:
    """A port of the cell as a straight wire, measured from the lower left corner of its boundary."""

    net: str
    layer: str
    box: tuple
    kind: str

    @property
    def base(self):
        return re.sub(r"\[\d+\]$", "", self.net)

    @property
    def center(self):
        x0, y0, x1, y1 = self.box
        return (x0 + x1) // 2 if self.kind == "column" else (y0 + y1) // 2

    @property
    def ends(self):
        x0, y0, x1, y1 = self.box
        return (y0, y1) if self.kind == "column" else (x0, x1)

    @property
    def width(self):
        x0, y0, x1, y1 = self.box
        return x1 - x0 if self.kind == "column" else y1 - y0


def boundary(design):
    boxes = [np.asarray(item.xy) for item in design.elements.values()
             if type(item) is Rect and item.layer[0] == "prBoundary"]
    if not boxes:
        raise ValueError(f"cell {design.name} has no prBoundary, so it has no pitch to be placed on")
    low = np.min([box.min(axis=0) for box in boxes], axis=0)
    high = np.max([box.max(axis=0) for box in boxes], axis=0)
    return tuple(int(value) for value in (*low, *high))


def tracks_of(ports, size):
    """Column wires span the cell height, row wires its width, and rails lie on its bottom or top edge."""
    width, height = size
    tracks = []
    for net, layer, (x0, y0, x1, y1) in ports:
        if x1 - x0 < y1 - y0 and y0 <= 0 and y1 >= height:
            kind = "column"
        elif y0 + y1 in (0, 2 * height):
            kind = "rail"
        elif x1 - x0 > y1 - y0 and x0 <= 0 and x1 >= width:
            kind = "row"
        else:
            raise ValueError(f"port {net} on {layer} at {(x0, y0, x1, y1)} neither crosses the cell nor "
                             f"lies on its bottom or top edge, so an array cannot join it")
        tracks.append(Track(net, layer, (x0, y0, x1, y1), kind))
    return tracks


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TypeError(f"{what} must be a whole number, not {value!r}")
    if value < 1:
        raise ValueError(f"{what} must be at least 1, not {value}")
    return int(value)


def outline(route):
    (x0, y0), (x1, y1) = np.sort(np.asarray(route.xy), axis=0).tolist()
    h, v = int(route.hextension or 0), int(route.vextension or 0)
    return (x0 - h, y0 - v, x1 + h, y1 + v)


def flat(layout, layer):
    """Every shape of the layer in a CellLayout, flattened and merged."""
    built = gds.build_layout(layout.design, cell_name=layout.name, cells=layout.cells)
    top = built.cell(layout.name)
    region = db.Region(top.begin_shapes_rec(built.layer(*gds_layer(layer))))
    region.merge()
    return region


def fill_implants(layout):
    """Implant and well gaps under their space rule filled, for placed cells that are clean on their own."""
    # each cell is clean alone, so every gap under the rule lies between two cells
    for layer, name in IMPLANT_SPACE.items():
        gaps = flat(layout, layer).space_check(rule(name), False, db.Metrics.Projection)
        for gap in gaps.polygons().each():
            box = gap.bbox()
            layout.rect(layer, box.left, box.bottom, box.right, box.top)


class Array:
    """rows x columns copies of a drawn cell on its boundary pitch.

    Odd rows are mirrored about x and odd columns about y, so neighbouring rows share the taps on
    their common edge. The ports are joined by routes on grids of the cell's own port tracks.
    """

    def __init__(self, cell, rows, columns, name=None):
        self.rows = _count(rows, "rows")
        self.columns = _count(columns, "columns")
        if any(type(item) in (Pin, Text) for item in cell.design.elements.values()):
            raise ValueError(f"cell {cell.name} carries pins or labels, which would name the nets of "
                             f"every copy alike; draw it without labels")
        x0, y0, x1, y1 = boundary(cell.design)
        self.cell = cell
        self.origin = (x0, y0)
        self.pitch = (x1 - x0, y1 - y0)
        moved = [(net, layer, (a - x0, b - y0, c - x0, d - y0)) for net, layer, (a, b, c, d) in cell.ports]
        self.tracks = tracks_of(moved, self.pitch)
        self.layout = cell_layout.CellLayout(name or f"{cell.name}_{self.rows}x{self.columns}")
        self.routes = []
        self.straps = {}

        self._place()
        self._fill_implants()
        for kind in ("column", "row"):
            for layer in sorted({track.layer for track in self.tracks if track.kind == kind}):
                self._join_lines(kind, [track for track in self.tracks
                                        if track.kind == kind and track.layer == layer])
        for layer in sorted({track.layer for track in self.tracks if track.kind == "rail"}):
            self._join_rails([track for track in self.tracks if track.kind == "rail" and track.layer == layer])

    def x(self, x, column):
        width = self.pitch[0]
        return column * width + (width - x if column % 2 else x)

    def y(self, y, row):
        height = self.pitch[1]
        return row * height + (height - y if row % 2 else y)

    def box(self, box, row, column):
        x0, y0, x1, y1 = box
        xs = sorted((self.x(x0, column), self.x(x1, column)))
        ys = sorted((self.y(y0, row), self.y(y1, row)))
        return (xs[0], ys[0], xs[1], ys[1])

    def _place(self):
        for row in range(self.rows):
            for column in range(self.columns):
                xy = (self.x(-self.origin[0], column), self.y(-self.origin[1], row))
                self.layout.instance(self.cell, xy, TRANSFORMS[(bool(row % 2), bool(column % 2))])
        width, height = self.pitch
        self.layout.rect("prBoundary", 0, 0, self.columns * width, self.rows * height)

    def _flat(self, layer):
        return flat(self.layout, layer)

    def _fill_implants(self):
        fill_implants(self.layout)

    def _route(self, grid, start, end, net=None, layer=None):
        route = grid.route(mn=[grid.mn[list(start)], grid.mn[list(end)]], via_tag=[False, False])
        self.layout.design.append(route)
        self.routes.append(route)
        if net is not None:
            self.layout.port(net, layer, *outline(route))
        return route

    def _join_lines(self, kind, lines):
        """One route over every copy of each line, numbered from the left or from the bottom."""
        width, height = self.pitch
        layer = lines[0].layer
        centers = {line.center: line.width for line in lines}
        ends = {end: line.width for line in lines for end in line.ends}
        if kind == "column":
            count, place = self.columns, self.x
            xs, ys = mirrored_tracks(centers, width, self.columns), mirrored_tracks(ends, height, self.rows)
            low, high = min(ys), max(ys)
        else:
            count, place = self.rows, self.y
            xs, ys = mirrored_tracks(ends, width, self.columns), mirrored_tracks(centers, height, self.rows)
            low, high = min(xs), max(xs)
        grid = track_grid(layer, layer, xs, ys)

        for base in sorted({line.base for line in lines}):
            positions = sorted({place(line.center, index) for line in lines if line.base == base
                                for index in range(count)})
            for number, position in enumerate(positions):
                if kind == "column":
                    self._route(grid, (position, low), (position, high), f"{base}[{number}]", layer)
                else:
                    self._route(grid, (low, position), (high, position), f"{base}[{number}]", layer)

    def _join_rails(self, rails):
        """Rails joined along each row boundary, and the rows of a net joined by a strap at one side."""
        layer = rails[0].layer
        nets = list(dict.fromkeys(rail.net for rail in sorted(rails, key=lambda rail: rail.center)))
        if len(nets) > 2:
            raise ValueError(f"{layer} carries rails of {', '.join(nets)}, and an array straps two rail "
                             f"nets at most")
        pieces = {net: [self.box(rail.box, row, column) for rail in rails if rail.net == net
                        for row in range(self.rows) for column in range(self.columns)] for net in nets}

        # the bottom rail net is strapped at the left and the top one at the right. A strap keeps the
        # space rule from all metal of its layer except its own rails, which the rail routes reach.
        straps = self.straps
        strap_width, space = (rule(name) for name in STRAP_RULES[layer])
        step = rule("grid")
        metal = self._flat(layer)
        for net, side in zip(nets, ("left", "right")):
            if len({box[1] for box in pieces[net]}) < 2:
                continue
            low = min(box[1] for box in pieces[net]) - space
            high = max(box[3] for box in pieces[net]) + space
            own = db.Region([db.Box(*box) for box in pieces[net]])
            band = db.Region(db.Box(metal.bbox().left, low, metal.bbox().right, high))
            others = ((metal - own) & band).bbox()
            if side == "left":
                straps[net] = (others.left - space) // step * step - strap_width // 2
            else:
                straps[net] = -(-(others.right + space) // step) * step + strap_width // 2

        xs = {end: box[3] - box[1] for boxes in pieces.values() for box in boxes for end in (box[0], box[2])}
        xs.update({x: strap_width for x in straps.values()})
        ys = {(box[1] + box[3]) // 2: box[3] - box[1] for boxes in pieces.values() for box in boxes}
        grid = track_grid(layer, layer, xs, ys, vextension=max(rail.width for rail in rails) // 2)

        for net in nets:
            left = min(box[0] for box in pieces[net])
            right = max(box[2] for box in pieces[net])
            if net in straps:
                left, right = min(left, straps[net]), max(right, straps[net])
            levels = sorted({(box[1] + box[3]) // 2 for box in pieces[net]})
            for number, y in enumerate(levels):
                self._route(grid, (left, y), (right, y), net if number == 0 else None, layer)
            if net in straps:
                self._route(grid, (straps[net], levels[0]), (straps[net], levels[-1]))


def place_array(cell, rows, columns, name=None):
    """A CellLayout of the cell in rows and columns, with its ports joined and labelled once."""
    return Array(cell, rows, columns, name).layout
