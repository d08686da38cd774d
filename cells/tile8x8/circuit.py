from cells.cal_driver import circuit as cal_circuit
from cells.column import circuit as column_circuit
from cells.wl_driver import layout as wl_driver
from nousel.netlist import Hierarchy, cell_sizes

NAME = "tile8x8"
ROWS = COLUMNS = 8
GROUPS = 4

PORTS = ([f"wl_en[{row}]" for row in range(ROWS)] + [f"col_en[{group}]" for group in range(GROUPS)]
         + ["pre_n", "rd", "wr", "sae", "boost", "din[0]", "din[1]", "dout[0]", "dout[1]", "vppn", "vn", "vdd", "vss"])


def _nets(ports, renamed):
    return [renamed.get(port, port) for port in ports]


def hierarchy():
    instances = []
    wl_ports = wl_driver.table().ports
    instances.append(("wl", _nets(wl_ports, {"kick": "wl_kick"}), "wl_driver"))
    cal_ports = cal_circuit.table().ports
    instances.append(("cal", _nets(cal_ports, {"kick": "cal_kick"}), "cal_driver"))
    instances.append(("col", column_circuit.table().ports, "column"))
    cell_ports = cell_sizes("bitcell8t").ports
    for row in range(ROWS):
        for column in range(COLUMNS):
            renamed = {"bl": f"bl[{column}]", "blb": f"blb[{column}]", "wl": f"wl[{row}]",
                       "cal": f"cal[{column % GROUPS}]"}
            instances.append((f"c{row}_{column}", _nets(cell_ports, renamed), "bitcell8t"))
    source = "cells/tile8x8/circuit.py: wl_driver, cal_driver, column and 8 x 8 bitcell8t"
    return Hierarchy(NAME, PORTS, instances, source)
