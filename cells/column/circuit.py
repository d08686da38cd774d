import tomllib
from dataclasses import dataclass
from pathlib import Path

from nousel.netlist import SizeTable
from nousel.netlist.gates import Gates, fingered, nm

SIZES = Path(__file__).with_name("sizes.toml")
NAME = "column"


@dataclass(frozen=True)
class Sizes:
    groups: int
    bits: int
    length: int
    precharge: int
    discharge: int
    pass_n: int
    pass_p: int
    data_discharge: int
    inverter: tuple
    strong: tuple
    driver: tuple
    nand: tuple
    pulse_stages: int
    pulse: tuple
    write: tuple
    sense: dict


def load(path=SIZES):
    with Path(path).open("rb") as handle:
        table = tomllib.load(handle)
    pulse = table["pulse"]
    if pulse["stages"] < 1 or pulse["stages"] % 2 == 0:
        raise ValueError(f"the pulse chain needs an odd number of stages, not {pulse['stages']}")
    if table["groups"] * table["bits"] != 8:
        raise ValueError(f"{table['groups']} groups of {table['bits']} bits do not make the 8 columns of the tile")
    line = table["bitline"]
    logic = table["logic"]
    sense = table["sense"]
    return Sizes(
        groups=table["groups"],
        bits=table["bits"],
        length=nm(table["length"], "gate length"),
        precharge=nm(line["precharge"], "precharge width"),
        discharge=nm(line["discharge"], "discharge width"),
        pass_n=nm(line["pass_n"], "pass nmos width"),
        pass_p=nm(line["pass_p"], "pass pmos width"),
        data_discharge=nm(line["data_discharge"], "data line discharge width"),
        inverter=(nm(logic["inverter"]["p"], "inverter p width"), nm(logic["inverter"]["n"], "inverter n width")),
        strong=fingered(logic["strong_inverter"], "strong inverter"),
        driver=fingered(logic["driver"], "group line driver"),
        nand=(nm(logic["nand"]["p"], "nand p width"), nm(logic["nand"]["n"], "nand n width")),
        pulse_stages=pulse["stages"],
        pulse=(nm(pulse["p"], "pulse p width"), nm(pulse["n"], "pulse n width"), nm(pulse["length"], "pulse length")),
        write=fingered(table["write"], "write driver"),
        sense={
            "tail": fingered(sense, "sense tail", ("tail",)),
            "input": fingered(sense, "sense input", ("input",)),
            "input_length": nm(sense["input_length"], "sense input length"),
            "reset": nm(sense["reset"], "sense reset width"),
            "cross_p": nm(sense["cross_p"], "sense cross pmos width"),
            "cross_length": nm(sense["cross_length"], "sense cross pmos length"),
            "cross_n": nm(sense["cross_n"], "sense cross nmos width"),
            "latch": (nm(sense["latch"]["p"], "output latch p width"), nm(sense["latch"]["n"], "output latch n width")),
            "enable": fingered(sense["enable"], "sense enable inverter"),
        },
    )


def bitlines(column):
    """(bl, blb) ports of a tile column."""
    return f"bl[{column}]", f"blb[{column}]"


def group_of(column, groups=4):
    return column % groups


def bit_of(column, groups=4):
    return column // groups


def table(path=SIZES):
    sizes = load(path)
    net = Gates(sizes.length)
    inv_p, inv_n = sizes.inverter
    strong_p = sizes.strong[0] * sizes.strong[1]
    strong_n = sizes.strong[2] * sizes.strong[3]

    # bitline devices of every column
    for column in range(sizes.groups * sizes.bits):
        group, bit = group_of(column, sizes.groups), bit_of(column, sizes.groups)
        for side, line, data in (("t", f"bl[{column}]", f"dbl{bit}"), ("c", f"blb[{column}]", f"dblb{bit}")):
            net.mos(f"mpre{side}{column}", "pmos", line, f"pchn{group}", "vdd", "vdd", sizes.precharge)
            net.mos(f"mdis{side}{column}", "nmos", line, f"dis{group}", "vss", "vss", sizes.discharge)
            net.mos(f"mpn{side}{column}", "nmos", line, f"sel{group}", data, "vss", sizes.pass_n)
            net.mos(f"mpp{side}{column}", "pmos", line, f"seln{group}", data, "vdd", sizes.pass_p)

    # discharge pulse, low while rd is high and its delayed copy has not fallen
    p, n, length = sizes.pulse
    previous = "rd"
    for index in range(sizes.pulse_stages):
        out = "rdl" if index == sizes.pulse_stages - 1 else f"rdd{index}"
        net.inverter(f"idelay{index}", previous, out, p, n, length)
        previous = out
    net.nand("gpulse", "rdl", "rd", "pulsen", *sizes.nand)
    net.inverter("ipulse", "pulsen", "pulse", strong_p, strong_n)

    # group decode, whose lines run up to the bitline rows
    driver_p, driver_n = sizes.driver[0] * sizes.driver[1], sizes.driver[2] * sizes.driver[3]
    for group in range(sizes.groups):
        enable = f"col_en[{group}]"
        net.inverter(f"iseln{group}", enable, f"seln{group}", driver_p, driver_n)
        net.inverter(f"isel{group}", f"seln{group}", f"sel{group}", driver_p, driver_n)
        net.nand(f"gpre{group}", "pre_n", enable, f"prex{group}", *sizes.nand)
        net.inverter(f"ipre{group}", f"prex{group}", f"pchn{group}", driver_p, driver_n)
        net.nand(f"gdis{group}", "pulse", enable, f"disn{group}", *sizes.nand)
        net.inverter(f"idis{group}", f"disn{group}", f"dis{group}", driver_p, driver_n)

    # write drivers: wr with din high pulls dbl up and dblb down
    write_p = sizes.write[0] * sizes.write[1]
    write_n = sizes.write[2] * sizes.write[3]
    for bit in range(sizes.bits):
        din = f"din[{bit}]"
        net.inverter(f"idin{bit}", din, f"dinn{bit}", inv_p, inv_n)
        net.nand(f"gup{bit}", "wr", din, f"upn{bit}", *sizes.nand)
        net.nand(f"gupb{bit}", "wr", f"dinn{bit}", f"upbn{bit}", *sizes.nand)
        net.inverter(f"idown{bit}", f"upbn{bit}", f"down{bit}", strong_p, strong_n)
        net.inverter(f"idownb{bit}", f"upn{bit}", f"downb{bit}", strong_p, strong_n)
        net.mos(f"mwup{bit}", "pmos", f"dbl{bit}", f"upn{bit}", "vdd", "vdd", write_p)
        net.mos(f"mwdown{bit}", "nmos", f"dbl{bit}", f"down{bit}", "vss", "vss", write_n)
        net.mos(f"mwupb{bit}", "pmos", f"dblb{bit}", f"upbn{bit}", "vdd", "vdd", write_p)
        net.mos(f"mwdownb{bit}", "nmos", f"dblb{bit}", f"downb{bit}", "vss", "vss", write_n)

        # the pass gates barely conduct near ground, so the data lines get their own dischargers
        net.mos(f"mddt{bit}", "nmos", f"dbl{bit}", "pulse", "vss", "vss", sizes.data_discharge)
        net.mos(f"mddc{bit}", "nmos", f"dblb{bit}", "pulse", "vss", "vss", sizes.data_discharge)

    # Latch sense amplifiers with pmos inputs on the tail beside the cross-coupled pmos, so that no
    # more than two devices lie in series at 0.6 V. The input on the lower data line conducts more,
    # so ob rises when dbl lies above dblb.
    sense = sizes.sense
    enable_p, enable_n = sense["enable"][0] * sense["enable"][1], sense["enable"][2] * sense["enable"][3]
    net.inverter("isae", "sae", "saen", enable_p, enable_n)
    tail = sense["tail"][0] * sense["tail"][1]
    width = sense["input"][0] * sense["input"][1]
    for bit in range(sizes.bits):
        t, oa, ob = (f"{node}{bit}" for node in ("tail", "oa", "ob"))
        net.mos(f"mtail{bit}", "pmos", t, "saen", "vdd", "vdd", tail)
        net.mos(f"mina{bit}", "pmos", oa, f"dbl{bit}", t, "vdd", width, sense["input_length"])
        net.mos(f"minb{bit}", "pmos", ob, f"dblb{bit}", t, "vdd", width, sense["input_length"])
        net.mos(f"mxpa{bit}", "pmos", oa, ob, t, "vdd", sense["cross_p"], sense["cross_length"])
        net.mos(f"mxpb{bit}", "pmos", ob, oa, t, "vdd", sense["cross_p"], sense["cross_length"])
        net.mos(f"mxna{bit}", "nmos", oa, ob, "vss", "vss", sense["cross_n"])
        net.mos(f"mxnb{bit}", "nmos", ob, oa, "vss", "vss", sense["cross_n"])
        # the tail is reset too, or its charge would feed the last winner through its cross pmos
        for node in (oa, ob, t):
            net.mos(f"mrst{node}", "nmos", node, "saen", "vss", "vss", sense["reset"])

        # nor latch on the outputs, which holds dout while both are reset
        net.nor(f"glatch{bit}", oa, f"doutn{bit}", f"dout[{bit}]", *sense["latch"])
        net.nor(f"glatchb{bit}", ob, f"dout[{bit}]", f"doutn{bit}", *sense["latch"])

    columns = sizes.groups * sizes.bits
    ports = [f"col_en[{group}]" for group in range(sizes.groups)] + ["pre_n", "rd", "wr", "sae"]
    ports += [f"din[{bit}]" for bit in range(sizes.bits)] + [f"dout[{bit}]" for bit in range(sizes.bits)]
    ports += [f"bl[{column}]" for column in range(columns)] + [f"blb[{column}]" for column in range(columns)]
    ports += ["vdd", "vss"]
    source = Path(path).resolve()
    try:
        source = source.relative_to(SIZES.parents[2]).as_posix()
    except ValueError:
        source = source.name
    return SizeTable(NAME, ports, [], net.devices, source)
