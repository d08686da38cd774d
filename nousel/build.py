import argparse
from pathlib import Path

from cells.arrays import layout as arrays
from cells.bitcell6t import layout as bitcell6t
from cells.bitcell8t import layout as bitcell8t
from cells.cal_driver import circuit as cal_circuit
from cells.cal_driver import layout as cal_driver
from cells.column import circuit as column_circuit
from cells.column import layout as column
from cells.primitives import layout as primitives
from cells.tile8x8 import circuit as tile_circuit
from cells.tile8x8 import layout as tile8x8
from cells.wl_driver import layout as wl_driver
from nousel.fill import fill
from nousel.netlist import write_cell, write_hierarchy, write_table
from nousel.wells import (isolated_well_shapes, isolbox_element, nwell_shapes, well_element, write_isolbox_element,
                          write_well_element)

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
    write_table(wl_driver.table(), out / "netlist")
    gds = out / "gds" / "wl_driver.gds"
    driver = wl_driver.build(gds)
    wells = nwell_shapes(gds, "wl_driver", driver.well_probes)
    write_well_element(out / "netlist" / "wl_driver_wells.spice", "vppn", "vss", wells, name="nwell_vppn")
    print("built wl_driver")
    write_table(cal_circuit.table(), out / "netlist")
    gds = out / "gds" / "cal_driver.gds"
    driver = cal_driver.build(gds)
    shapes = isolated_well_shapes(gds, "cal_driver", driver.well_probe)
    write_isolbox_element(out / "netlist" / "cal_driver_wells.spice", "vn", "vdd", "vss", shapes, name="isobox_vn")
    print("built cal_driver")
    write_table(column_circuit.table(), out / "netlist")
    column.build(out / "gds" / "column.gds")
    print("built column")
    write_hierarchy(tile_circuit.hierarchy(), out / "netlist")
    gds = out / "gds" / "tile8x8.gds"
    tile = tile8x8.build(gds)
    report = fill(gds, gds, "tile8x8", tile.keepouts())
    print("\n".join(report.lines()))
    wells = nwell_shapes(gds, "tile8x8", tile.well_probes)
    shapes = isolated_well_shapes(gds, "tile8x8", tile.isolated_probe)
    (out / "netlist" / "tile8x8_wells.spice").write_text(
        well_element("vppn", "vss", wells, name="nwell_vppn")
        + isolbox_element("vn", "vdd", "vss", shapes, name="isobox_vn"))
    print("built tile8x8")


def main():
    parser = argparse.ArgumentParser(prog="python -m nousel.build")
    parser.add_argument("--out", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
