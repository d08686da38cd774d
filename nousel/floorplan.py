from dataclasses import dataclass

import klayout.db as db

from nousel import gds
from nousel.tech import gds_layer
from nousel.tech.grids import track_grid
from nousel.tech.rules import rule
from nousel.templates.array import boundary


@dataclass(frozen=True)
class Block:
    """A drawn cell placed unrotated at origin, in the coordinates of the level above."""

    name: str
    cell: object
    origin: tuple

    def moved(self, box):
        x, y = self.origin
        return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    @property
    def box(self):
        return self.moved(boundary(self.cell.design))

    def ports(self, net, layer=None):
        found = [(found_layer, self.moved(box)) for name, found_layer, box in self.cell.ports
                 if name == net and layer in (None, found_layer)]
        if not found:
            raise KeyError(f"block {self.name} has no port {net}{'' if layer is None else ' on ' + layer}")
        return found

    def port(self, net, layer=None):
        return self.ports(net, layer)[0][1]

    def region(self, layer):
        """Every shape of the layer in the block, flattened and moved."""
        layout = gds.build_layout(self.cell.design, cell_name=self.cell.name, cells=self.cell.cells)
        top = layout.cell(self.cell.name)
        region = db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(layer))))
        return region.moved(*self.origin).merged()


def check(blocks, grid=None):
    """Every block on the placement grid and no two boundaries overlapping."""
    grid = grid or rule("grid")
    for block in blocks:
        if any(int(value) % grid for value in block.origin):
            raise ValueError(f"block {block.name} at {tuple(block.origin)} is off the placement grid of {grid} nm")
    for index, first in enumerate(blocks):
        for second in blocks[index + 1:]:
            a, b = first.box, second.box
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise ValueError(f"blocks {first.name} {a} and {second.name} {b} overlap")


def join(layout, layer, start, end, width, net=None):
    """A straight wire from start to end on a grid of its own two end tracks, ending exactly there."""
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError(f"a join on {layer} from {start} to {end} is neither vertical nor horizontal")
    if (x0, y0) == (x1, y1):
        raise ValueError(f"a join on {layer} at {start} has no length")
    grid = track_grid(layer, layer, {x: width for x in (x0, x1)}, {y: width for y in (y0, y1)})
    route = grid.route(mn=[grid.mn[[x0, y0]], grid.mn[[x1, y1]]], via_tag=[False, False])
    layout.design.append(route)
    if net is not None:
        half = width // 2
        box = (min(x0, x1) - half, min(y0, y1), max(x0, x1) + half, max(y0, y1)) if x0 == x1 else \
            (min(x0, x1), min(y0, y1) - half, max(x0, x1), max(y0, y1) + half)
        layout.port(net, layer, *box)
    return route


def free_spans(taken, x0, x1, y0, y1, width, space):
    """Spans of centre y, from y0 to y1, where a horizontal wire from x0 to x1 keeps space from the taken region."""
    half = width // 2
    lane = db.Region(db.Box(x0 - space, y0 - half - space, x1 + space, y1 + half + space))
    spans, low = [], y0
    for box in sorted(((taken & lane).merged().each()), key=lambda polygon: polygon.bbox().bottom):
        bottom, top = box.bbox().bottom - space - half, box.bbox().top + space + half
        if bottom > low:
            spans.append((low, min(bottom, y1)))
        low = max(low, top)
    if low <= y1:
        spans.append((low, y1))
    return [(a, b) for a, b in spans if a <= b]
