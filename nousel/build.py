import argparse
from pathlib import Path

from cells.arrays import layout as arrays
from cells.bitcell6t import layout as bitcell6t
from cells.bitcell8t import layout as bitcell8t
from cells.primitives import layout as primitives
from nousel.netlist import write_cell, write_table

BITCELLS = {"bitcell8t": bitcell8t, "bitcell6t": bitcell6t}


def build(out):
    out = Path(out)
    for name, generator in BITCELLS.items():
        write_cell(name, out / "netlist")
        generator.build(out / "gds" / f"{name}.gds")
        print(f"built {name}")
    for name, table in primitives.tables().items():
        write_table(table, out / "netlist")
        primitives.build(name, out / "gds" / f"{name}.gds")
        print(f"built {name}")
    for name in arrays.ARRAYS:
        write_table(arrays.table(name), out / "netlist")
        arrays.build(name, out / "gds" / f"{name}.gds")
        print(f"built {name}")


def main():
    parser = argparse.ArgumentParser(prog="python -m nousel.build")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
