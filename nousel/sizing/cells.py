import tomllib
from dataclasses import dataclass
from pathlib import Path

from nousel.netlist import ROOT, cell_sizes, resized

SPEC = ROOT / "signoff" / "sram8t.limits.toml"

# devices that a sizing point sets together, so both halves of the cell stay alike
CLASSES = {
    "bitcell8t": {"pullup": ("p1", "p2"), "pass": ("p3", "p4"), "pulldown": ("n1", "n2"),
                  "access": ("n3", "n4")},
    "bitcell6t": {"pullup": ("p1", "p2"), "pulldown": ("n1", "n2"), "access": ("n3", "n4")},
}

# the plan's first sizes, W and L in nm, where the study starts
FIRST = {
    "bitcell8t": {"pullup": (150, 130), "pass": (150, 130), "pulldown": (150, 130), "access": (300, 130)},
    "bitcell6t": {"pullup": (150, 130), "pulldown": (150, 130), "access": (300, 130)},
}

# figure of each specification row that sizing judges, by the bench name of the cell
FIGURES = {
    "bitcell8t": {"hold": "hold.snm_mv", "read": "dummy_read.snm_mv", "write": "write.margin_mv",
                  "pulse": "write_pulse.margin_mv"},
    "bitcell6t": {"hold": "hold_6t.snm_mv", "read": "dummy_read_6t.snm_mv", "write": "write_6t.margin_mv"},
}
MISMATCH = {"bitcell8t": "dummy_read_snm_mc", "bitcell6t": "dummy_read_snm_6t_mc"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    """Width and length in nm of each device class."""

    cell: str
    sizes: tuple

    @classmethod
    def of(cls, cell, sizes):
        classes = CLASSES[cell]
        if set(sizes) != set(classes):
            raise SizingError(f"{cell} is sized by {', '.join(classes)}, not by {', '.join(sorted(sizes))}")
        return cls(cell, tuple((name, tuple(sizes[name])) for name in classes))

    @property
    def table(self):
        changes = {}
        for name, (w, l) in self.sizes:
            for device in CLASSES[self.cell][name]:
                changes[device] = (w / 1000, l / 1000)
        return resized(cell_sizes(self.cell), changes)

    @property
    def name(self):
        return "_".join(f"{name}{w}x{l}" for name, (w, l) in self.sizes)

    def size(self, name):
        return dict(self.sizes)[name]

    def with_size(self, name, w=None, l=None):
        sizes = dict(self.sizes)
        old_w, old_l = sizes[name]
        sizes[name] = (old_w if w is None else w, old_l if l is None else l)
        return Point.of(self.cell, sizes)


def point_of_table(cell):
    """The point that the committed size table holds."""
    table = cell_sizes(cell)
    sizes = {}
    for name, devices in CLASSES[cell].items():
        found = {(table[device].w, table[device].l) for device in devices}
        if len(found) != 1:
            raise SizingError(f"{cell}: the {name} devices {', '.join(devices)} differ in size")
        sizes[name] = found.pop()
    return Point.of(cell, sizes)


def load_spec(path=SPEC):
    with Path(path).open("rb") as handle:
        spec = tomllib.load(handle)
    corners = [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
               for row in spec["corner"]]
    rows = {row["figure"]: row for row in spec["spec"] if "samples" not in row}
    rows_by_name = {row["name"]: row for row in spec["spec"]}
    limits = {}
    for cell, figures in FIGURES.items():
        limits[cell] = {}
        for bench, figure in figures.items():
            row = rows.get(figure)
            if row is None or "min" not in row:
                raise SizingError(f"{path}: no lower limit for {figure}")
            limits[cell][bench] = float(row["min"])
    mismatch = {}
    for cell, name in MISMATCH.items():
        row = rows_by_name.get(name)
        if row is None or "min" not in row or "samples" not in row:
            raise SizingError(f"{path}: row {name} gives no limit or sample count")
        mismatch[cell] = (float(row["min"]), int(row["samples"]))
    return corners, limits, mismatch
