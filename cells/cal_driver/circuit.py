import tomllib
from dataclasses import dataclass
from pathlib import Path

from nousel.netlist import Capacitor, SizeTable
from nousel.netlist.gates import Gates, fingered, nm

SIZES = Path(__file__).with_name("sizes.toml")
NAME = "cal_driver"


@dataclass(frozen=True)
class Sizes:
    groups: int
    length: int
    inverter: tuple
    nand: tuple
    strong: tuple
    strong_nand: tuple
    nor: tuple
    delay_stages: int
    delay: tuple
    shifter: dict
    ground_shifter: dict
    kick: list
    read: int
    read_fingers: int
    ground: int
    select: int
    clamp: int
    cb: tuple


def _pair(entry, what):
    return nm(entry["p"], f"{what} p width"), nm(entry["n"], f"{what} n width")


def load(path=SIZES):
    with Path(path).open("rb") as handle:
        table = tomllib.load(handle)
    delay = table["delay"]
    if len(table["kick"]) % 2:
        raise ValueError(f"the kick chain needs an even number of inverters, not {len(table['kick'])}")
    if delay["stages"] < 2 or delay["stages"] % 2:
        raise ValueError(f"the delay chain needs an even number of stages, not {delay['stages']}")
    return Sizes(
        groups=table["groups"],
        length=nm(table["length"], "gate length"),
        inverter=fingered(table["logic"]["inverter"], "inverter"),
        nand=_pair(table["logic"]["nand"], "nand"),
        strong=fingered(table["logic"]["strong_inverter"], "strong inverter"),
        strong_nand=_pair(table["logic"]["strong_nand"], "strong nand"),
        nor=_pair(table["logic"]["nor"], "nor"),
        delay_stages=delay["stages"],
        delay=(nm(delay["p"], "delay p width"), nm(delay["n"], "delay n width"), nm(delay["length"], "delay length")),
        shifter={key: nm(value, f"shifter {key} width") for key, value in table["shifter"].items()},
        ground_shifter={key: nm(value, f"ground shifter {key} width")
                        for key, value in table["ground_shifter"].items()},
        kick=[fingered(entry, f"kick stage {index}") for index, entry in enumerate(table["kick"])],
        read=nm(table["group"]["read"], "read width"),
        read_fingers=table["group"].get("read_fingers", 1),
        ground=nm(table["group"]["ground"], "ground width"),
        select=nm(table["group"]["select"], "select width"),
        clamp=nm(table["clamp"]["w"], "clamp width"),
        cb=(nm(table["cb"]["w"], "cb width"), nm(table["cb"]["l"], "cb length")),
    )


class Netlist(Gates):
    def __init__(self, sizes):
        super().__init__(sizes.length)
        self.sizes = sizes

    def inverter(self, name, a, y, sizes=None, length=None):
        p, p_fingers, n, n_fingers = sizes or self.sizes.inverter
        super().inverter(name, a, y, p * p_fingers, n * n_fingers, length)

    def nand(self, name, a, b, y, sizes=None):
        super().nand(name, a, b, y, *(sizes or self.sizes.nand))

    def nor(self, name, a, b, y):
        super().nor(name, a, b, y, *self.sizes.nor)

    def shifter(self, name, high, low, out_high, out_low, override=None):
        """Outputs swing from vn to vdd; out_high is at vdd while high is at 0."""
        size = dict(self.sizes.shifter, **(override or {}))
        for side, x, out, other in (("a", high, out_high, out_low), ("b", low, out_low, out_high)):
            self.mos(f"p{name}{side}", "pmos", out, x, "vdd", "vdd", size["p"])
            self.mos(f"nc{name}{side}", "nmos", out, x, f"{name}_m{side}", "vn", size["cut"])
            self.mos(f"nf{name}{side}", "nmos", f"{name}_m{side}", other, "vn", "vn", size["foot"])


def table(path=SIZES):
    sizes = load(path)
    net = Netlist(sizes)

    # delay chain, dn and d are its last two taps
    p, n, length = sizes.delay
    previous = "wr"
    for index in range(sizes.delay_stages):
        out = {sizes.delay_stages - 1: "d", sizes.delay_stages - 2: "dn"}.get(index, f"d{index}")
        net.inverter(f"idelay{index}", previous, out, (p, 1, n, 1), length)
        previous = out

    # phases: a is high from wr until the delayed wr falls, the kick while both are high
    net.nor("gphase", "wr", "d", "an")
    net.inverter("iphase", "an", "a", sizes.strong)
    net.inverter("iread", "rd", "rdn")
    net.nand("gaccess", "rdn", "an", "ra", sizes.strong_nand)
    net.nand("gkick", "wr", "d", "kn")
    previous = "kn"
    for index, stage in enumerate(sizes.kick):
        out = "kick" if index == len(sizes.kick) - 1 else f"k{index}"
        net.inverter(f"ikick{index}", previous, out, stage)
        previous = out

    # clamp of vn, off while a is high
    net.shifter("lclamp", "a", "an", "clamp", "clampn")
    net.mos("mclamp", "nmos", "vn", "clamp", "vss", "vn", sizes.clamp)

    for group in range(sizes.groups):
        column, cal = f"col_en[{group}]", f"cal[{group}]"
        net.nand(f"gsel{group}", column, "a", f"sn{group}")
        net.inverter(f"isel{group}", f"sn{group}", f"s{group}")
        net.nand(f"ggnd{group}", column, "ra", f"gn{group}")
        net.inverter(f"ignd{group}", f"gn{group}", f"g{group}")
        net.nand(f"gread{group}", "rd", column, f"rn{group}")
        net.shifter(f"lsel{group}", f"sn{group}", f"s{group}", f"sel{group}", f"seln{group}")
        net.shifter(f"lgnd{group}", f"g{group}", f"gn{group}", f"gnd{group}", f"gndn{group}", sizes.ground_shifter)
        net.mos(f"mread{group}", "pmos", cal, f"rn{group}", "vdd", "vdd", sizes.read)
        net.mos(f"msel{group}", "nmos", cal, f"sel{group}", "vn", "vn", sizes.select)
        net.mos(f"mgnd{group}", "nmos", cal, f"gnd{group}", "vss", "vn", sizes.ground)

    net.devices["cb"] = Capacitor("cb", "mim", "vn", "kick", *sizes.cb)
    ports = ["rd", "wr"] + [f"col_en[{group}]" for group in range(sizes.groups)]
    ports += [f"cal[{group}]" for group in range(sizes.groups)] + ["vn", "kick", "vdd", "vss"]
    source = Path(path).resolve()
    try:
        source = source.relative_to(SIZES.parents[2]).as_posix()
    except ValueError:
        source = source.name
    return SizeTable(NAME, ports, [], net.devices, source)
