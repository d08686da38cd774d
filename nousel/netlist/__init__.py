import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from nousel.tech.rules import RuleError, check_grid, check_min
from nousel.templates.mim import check_size

ROOT = Path(__file__).resolve().parents[2]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int

    terminals = ("d", "g", "s", "b")

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass(frozen=True)
class Capacitor:
    """A cap_cmim, plus on the top plate."""

    name: str
    kind: str
    plus: str
    minus: str
    w: int
    l: int

    terminals = ("plus", "minus")

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass(frozen=True)
class SizeTable:
    cell: str
    ports: list
    storage: list
    devices: dict
    source: str

    def __getitem__(self, name):
        return self.devices[name]


def _nm(value, what):
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise RuleError("grid", f"{what} of {value} um is not a whole number of nm")
    return check_grid(nm, what)


def _size(kind, name, w, l):
    if kind == "mim":
        return check_size(_nm(w, f"{name} width"), _nm(l, f"{name} length"), name)
    w_nm = check_min(_nm(w, f"{name} width"), "Act.a", f"{name} width")
    l_nm = check_min(_nm(l, f"{name} length"), "Gat.a", f"{name} length")
    return w_nm, l_nm


def _table(path, cell, table):
    devices = {}
    for name, row in table.get("device", {}).items():
        kind = row["kind"]
        if kind not in MODELS:
            raise ValueError(f"{path}: device {name} has unknown kind {kind}")
        pins = row["pins"]
        w, l = _size(kind, name, row["w"], row["l"])
        if kind == "mim":
            devices[name] = Capacitor(name, kind, pins["plus"], pins["minus"], w, l)
        else:
            devices[name] = Device(name, kind, pins["d"], pins["g"], pins["s"], pins["b"], w, l)
    try:
        source = path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = path.name
    return SizeTable(cell, list(table["ports"]), list(table.get("storage", [])), devices, source)


def resized(table, sizes):
    """Copy of a size table with new (w, l) in um for the named devices, checked like the file."""
    devices = dict(table.devices)
    for name, (w, l) in sizes.items():
        if name not in devices:
            raise KeyError(f"{table.cell} has no device {name}")
        w_nm, l_nm = _size(devices[name].kind, name, w, l)
        devices[name] = replace(devices[name], w=w_nm, l=l_nm)
    return replace(table, devices=devices, source=f"{table.source} with sizing changes")


def arrayed(table, name, rows, columns, row_ports, shared_ports):
    """Flat table of rows x columns copies of a cell, its inner nets renamed per copy.

    Ports in row_ports take the row index, those in shared_ports stay as they are, and the others
    take the column index.
    """
    row_ports, shared_ports = list(row_ports), list(shared_ports)
    column_ports = [port for port in table.ports if port not in row_ports + shared_ports]

    def net(pin, row, column):
        if pin in shared_ports:
            return pin
        if pin in row_ports:
            return f"{pin}[{row}]"
        if pin in column_ports:
            return f"{pin}[{column}]"
        return f"{pin}_r{row}_c{column}"

    devices = {}
    for row in range(rows):
        for column in range(columns):
            for device in table.devices.values():
                copy = replace(device, name=f"{device.name}_r{row}_c{column}",
                               **{pin: net(getattr(device, pin), row, column) for pin in device.terminals})
                devices[copy.name] = copy
    ports = [f"{port}[{column}]" for port in column_ports for column in range(columns)]
    ports += [f"{port}[{row}]" for port in row_ports for row in range(rows)]
    ports += [port for port in table.ports if port in shared_ports]
    source = f"{table.source}, {rows} rows by {columns} columns of {table.cell}"
    return SizeTable(name, ports, [], devices, source)


def load_sizes(path):
    path = Path(path)
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    return _table(path, table["cell"], table)


def load_library(path):
    path = Path(path)
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    return {name: _table(path, name, row) for name, row in table["cell"].items()}


def cell_sizes(cell):
    return load_sizes(ROOT / "cells" / cell / "sizes.toml")


_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def um(nm):
    return f"{nm / 1000:g}u"


def render_cell(table):
    return _env.get_template("cell.spice.j2").render(table=table, um=um)


@dataclass(frozen=True)
class Hierarchy:
    """A cell made of instances of other cells, each (name, nets in the subcircuit's port order, subcircuit)."""

    cell: str
    ports: list
    instances: list
    source: str


def render_hierarchy(block):
    names = [name for name, _, _ in block.instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{block.cell} names more than one instance {', '.join(repeated)}")
    return _env.get_template("block.spice.j2").render(cell=block.cell, ports=block.ports,
                                                      instances=block.instances, source=block.source)


def write_hierarchy(block, out_dir):
    out = Path(out_dir) / f"{block.cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_hierarchy(block))
    return out


def write_table(table, out_dir):
    out = Path(out_dir) / f"{table.cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_cell(table))
    return out


def write_cell(cell, out_dir):
    return write_table(cell_sizes(cell), out_dir)
