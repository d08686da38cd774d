from nousel.netlist import Device
from nousel.tech.rules import RuleError, check_grid


def nm(value, what):
    result = round(value * 1000)
    if abs(result - value * 1000) > 1e-6:
        raise RuleError("grid", f"{what} of {value} um is not a whole number of nm")
    return check_grid(result, what)


def fingered(entry, what, kinds=("p", "n")):
    """(finger width, fingers) of each kind in turn, in nm."""
    result = []
    for kind in kinds:
        fingers = entry.get(f"{kind}_fingers", 1)
        total = nm(entry[kind], f"{what} {kind} width")
        if fingers < 1 or total % fingers:
            raise ValueError(f"{what}: {kind} width of {total} nm does not split into {fingers} fingers")
        result += [check_grid(total // fingers, f"{what} {kind} finger width"), fingers]
    return tuple(result)


class Gates:
    """Devices of a block's schematic, with the stages of nousel.strip; widths are totals in nm."""

    def __init__(self, length):
        self.length = length
        self.devices = {}

    def mos(self, name, kind, d, g, s, b, w, l=None):
        if name in self.devices:
            raise ValueError(f"device {name} is drawn twice")
        self.devices[name] = Device(name, kind, d, g, s, b, w, l or self.length)

    def inverter(self, name, a, y, p, n, length=None):
        self.mos(f"p{name}", "pmos", y, a, "vdd", "vdd", p, length)
        self.mos(f"n{name}", "nmos", y, a, "vss", "vss", n, length)

    def nand(self, name, a, b, y, p, n):
        self.mos(f"p{name}a", "pmos", y, a, "vdd", "vdd", p)
        self.mos(f"p{name}b", "pmos", y, b, "vdd", "vdd", p)
        self.mos(f"n{name}a", "nmos", f"{name}_x", a, "vss", "vss", n)
        self.mos(f"n{name}b", "nmos", y, b, f"{name}_x", "vss", n)

    def nor(self, name, a, b, y, p, n):
        self.mos(f"p{name}a", "pmos", f"{name}_x", a, "vdd", "vdd", p)
        self.mos(f"p{name}b", "pmos", y, b, f"{name}_x", "vdd", p)
        self.mos(f"n{name}a", "nmos", y, a, "vss", "vss", n)
        self.mos(f"n{name}b", "nmos", y, b, "vss", "vss", n)
