from dataclasses import dataclass

from cells.bitcell6t import layout as bitcell6t
from cells.bitcell8t import layout as bitcell8t
from nousel.netlist import arrayed, cell_sizes
from nousel.templates import place_array


@dataclass(frozen=True)
class ArraySpec:
    cell: str
    generator: object
    rows: int
    columns: int


ARRAYS = {
    "array4x4_8t": ArraySpec("bitcell8t", bitcell8t, 4, 4),
    "array4x4_6t": ArraySpec("bitcell6t", bitcell6t, 4, 4),
}

ROW_PORTS = ["wl"]
SHARED_PORTS = ["vdd", "vss"]


def draw(name):
    spec = ARRAYS[name]
    cell, _ = spec.generator.draw(labels=False)
    return place_array(cell, spec.rows, spec.columns, name)


def build(name, path):
    return draw(name).export(path)


def table(name):
    spec = ARRAYS[name]
    return arrayed(cell_sizes(spec.cell), name, spec.rows, spec.columns, ROW_PORTS, SHARED_PORTS)
