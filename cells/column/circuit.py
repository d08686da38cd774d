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
    nand: tuple
    nor: tuple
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
        nand=(nm(logic["nand"]["p"], "nand p width"), nm(logic["nand"]["n"], "nand n width")),
        nor=(nm(logic["nor"]["p"], "nor p width"), nm(logic["nor"]["n"], "nor n width")),
        pulse_stages=pulse["stages"],
        pulse=(nm(pulse["p"], "pulse p width"), nm(pulse["n"], "pulse n width"), nm(pulse["length"], "pulse length")),
        write=fingered(table["write"], "write driver"),
        sense={
            "tail": fingered(sense, "sense tail", ("tail",)),
            "input": fingered(sense, "sense input", ("input",)),
            "input_length": nm(sense["input_length"], "sense input length"),
            "reset": nm(sense["reset"], "sense reset width"),
            "release": fingered(sense, "sense release", ("release",)),
            "latch_p": nm(sense["latch_p"], "sense latch pmos width"),
            "latch_n": nm(sense["latch_n"], "sense latch nmos width"),
            "latch_tail": fingered(sense, "sense latch tail", ("latch_tail",)),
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

    # group decode
    for group in range(sizes.groups):
        enable = f"col_en[{group}]"
        net.inverter(f"iseln{group}", enable, f"seln{group}", inv_p, inv_n)
        net.inverter(f"isel{group}", f"seln{group}", f"sel{group}", inv_p, inv_n)
        net.nand(f"gpre{group}", "pre_n", enable, f"prex{group}", *sizes.nand)
        net.inverter(f"ipre{group}", f"prex{group}", f"pchn{group}", inv_p, inv_n)
        net.nor(f"gdis{group}", "pulsen", f"seln{group}", f"dis{group}", *sizes.nor)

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

    # Sense amplifiers of two stages. The pmos inputs charge fa and fb from ground, faster on the
    # lower data line, and the rising node releases its output of the nmos latch below, so ob falls
    # when dbl lies above dblb. Both outputs are held at VDD while sae is low.
    sense = sizes.sense
    enable_p, enable_n = sense["enable"][0] * sense["enable"][1], sense["enable"][2] * sense["enable"][3]
    net.inverter("isae", "sae", "saen", enable_p, enable_n)
    net.inverter("ilatch", "saen", "sab", enable_p, enable_n)
    tail = sense["tail"][0] * sense["tail"][1]
    width = sense["input"][0] * sense["input"][1]
    latch_tail = sense["latch_tail"][0] * sense["latch_tail"][1]
    release = sense["release"][0] * sense["release"][1]
    for bit in range(sizes.bits):
        t, fa, fb, oa, ob, s_node = (f"{node}{bit}" for node in ("tail", "fa", "fb", "oa", "ob", "latch"))
        net.mos(f"mtail{bit}", "pmos", t, "saen", "vdd", "vdd", tail)
        net.mos(f"mina{bit}", "pmos", fa, f"dbl{bit}", t, "vdd", width, sense["input_length"])
        net.mos(f"minb{bit}", "pmos", fb, f"dblb{bit}", t, "vdd", width, sense["input_length"])
        net.mos(f"mrstfa{bit}", "nmos", fa, "saen", "vss", "vss", sense["reset"])
        net.mos(f"mrstfb{bit}", "nmos", fb, "saen", "vss", "vss", sense["reset"])
        net.mos(f"mrela{bit}", "pmos", oa, fa, "vdd", "vdd", release)
        net.mos(f"mrelb{bit}", "pmos", ob, fb, "vdd", "vdd", release)
        net.mos(f"mlpa{bit}", "pmos", oa, ob, "vdd", "vdd", sense["latch_p"])
        net.mos(f"mlpb{bit}", "pmos", ob, oa, "vdd", "vdd", sense["latch_p"])
        net.mos(f"mlna{bit}", "nmos", oa, ob, s_node, "vss", sense["latch_n"])
        net.mos(f"mlnb{bit}", "nmos", ob, oa, s_node, "vss", sense["latch_n"])
        net.mos(f"mtailn{bit}", "nmos", s_node, "sab", "vss", "vss", latch_tail)

        # output latch, set by the falling output and holding dout while both are high
        net.nand(f"glatch{bit}", ob, f"doutn{bit}", f"dout[{bit}]", *sizes.nand)
        net.nand(f"glatchb{bit}", oa, f"dout[{bit}]", f"doutn{bit}", *sizes.nand)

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
