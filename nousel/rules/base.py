from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nousel.tech import gds_layer

# first record of every GDSII stream: length 6, HEADER, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A check that could not run, as opposed to one that found a violation."""


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    area: tuple
    text: str

    def __str__(self):
        return self.text


@dataclass
class Result:
    rule: str
    path: str
    cell: str
    passed: bool
    figure: str
    violations: list = field(default_factory=list)
    # the figure as a number (latchup, nm), a table (wide_spacing) or a count (guard_ring)
    value: object = None

    def lines(self):
        verdict = "pass" if self.passed else "FAIL"
        return [f"{self.rule} {verdict} {self.path} {self.cell}: {self.figure}",
                *(f"  {violation}" for violation in self.violations)]


class Top:
    """One cell of a GDS file, flattened on demand, with coordinates in nm."""

    def __init__(self, path, cell=None):
        self.path = str(path)
        self.layout = read_gds(path)
        self.cell = find_cell(self.layout, path, cell)
        self.name = self.cell.name
        # rule values are in nm, and the scale allows a file whose database unit is not 1 nm
        self.scale = 0.001 / self.layout.dbu

    def region(self, name):
        layer, datatype = gds_layer(name)
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def area(self, bbox):
        return tuple(self.nm(value) for value in (bbox.left, bbox.bottom, bbox.right, bbox.top))

    def units(self, nm):
        return round(nm * self.scale)

    def nm(self, units):
        return units / self.scale


def read_gds(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    if not path.is_file():
        raise CheckError(f"{path}: not a file")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file (it does not start with a GDSII header record)")

    layout = db.Layout()
    # reader warnings would go to stdout among the results; a broken file still raises
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as failure:
        reason = str(failure).split("\n")[0]
        raise CheckError(f"{path}: not a readable GDS file ({reason})") from None
    return layout


def find_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: has {len(tops)} top cells ({names}), so one must be named with --cell")
    return tops[0]


def um(nm):
    return f"{nm / 1000:.3f}"


def point(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f})"


def box(area):
    left, bottom, right, top = area
    return f"({um(left)}, {um(bottom)}; {um(right)}, {um(top)})"
