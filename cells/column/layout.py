from collections import Counter

from cells.bitcell8t import layout as bitcell8t
from cells.column.circuit import NAME, SIZES, bit_of, group_of, load
from nousel.bitcell import snap
from nousel.layout import CellLayout
from nousel.route import ENDCAP, WIRE_PITCH, Pin, channel_height, route
from nousel.rows import POLY_HALF, Device, draw_rows
from nousel.strip import HALF_WIRE, RAIL_VIA, Stage, draw_strip, join_all, nand, nor, stubs, strip_pins, vertical
from nousel.tech.rules import rule
from nousel.templates import via1

COLUMNS = 8
WIDTH = 29440
STRIP_START = 1700
STAGE_SPACE = 200
DEVICE_GAP = 410
SLOT = WIRE_PITCH
PORT = 400
SUPPLY_X = {"vss": 300, "vdd": 800}
LEAST_CHANNEL = 1000

QUIET = {"dbl0", "dblb0", "dbl1", "dblb1", "oa0", "ob0", "oa1", "ob1"}

# nets that run inside a strip from a stage to the next
JOINS = {"rdd0", "rdd1", "rdd2", "rdd3", "rdl"}


def _bitcell():
    cell, (width, _) = bitcell8t.draw(labels=False)
    centre = {net: (box[0] + box[2]) // 2 for net, layer, box in cell.ports if net in ("bl", "blb")}
    return width, centre["bl"], centre["blb"]


def sides(column):
    """Bitlines of a tile column at its left and right track; odd columns are mirrored in the array."""
    bl, blb = f"bl[{column}]", f"blb[{column}]"
    return (blb, bl) if column % 2 else (bl, blb)


def data_line(bitline, groups=4):
    column = int(bitline[bitline.index("[") + 1:-1])
    return f"{'dbl' if bitline.startswith('bl[') else 'dblb'}{bit_of(column, groups)}"


class Column:
    """Floorplan from the array down: precharge pmos, band AB, discharge nmos and pass nmos back to
    back, band C, pass pmos and the sense pmos back to back, channels K3 and K3b one above the other,
    the sense and write nmos,
    then five logic strips around channels K4, K2 and K1. The data lines stay above the logic."""

    def __init__(self, path=SIZES):
        self.sizes = load(path)
        self.pitch, self.bl_x, self.blb_x = _bitcell()
        self.left = WIDTH - COLUMNS * self.pitch
        self.width = WIDTH

    # bitline strips

    def _columns(self, width, gate):
        """Left edge, bitlines, gate net and the left edge of the right-hand device of every column."""
        probe = Device("probe", gate, ("a", "b"), width, 0, 0).geometry()
        if probe.contacts[0] != self.bl_x or self.pitch - probe.width + probe.contacts[1] != self.blb_x:
            raise ValueError(f"{gate} devices do not land on the bitline tracks at {self.bl_x} and {self.blb_x} nm")
        for column in range(COLUMNS):
            x0 = self.left + column * self.pitch
            yield column, x0, sides(column), f"{gate}{group_of(column)}", x0 + self.pitch - probe.width, probe

    def _pair(self, prefix, rail, width, gate):
        """One device on each bitline of every column, with its rail contact inside the column."""
        devices = []
        for column, x0, (left, right), net, right_x, probe in self._columns(width, gate):
            devices.append(Device(f"{prefix}l{column}", net, (left, rail), width, x0, x0 + probe.contacts[1]))
            devices.append(Device(f"{prefix}r{column}", net, (rail, right), width, right_x, right_x + probe.contacts[0]))
        return devices

    def _pass(self, prefix, width, gate):
        """Pass devices from each bitline to its data line, both gates on one pad at the column centre."""
        devices = []
        for column, x0, (left, right), net, right_x, _ in self._columns(width, gate):
            pad = x0 + self.pitch // 2
            devices.append(Device(f"{prefix}l{column}", net, (left, data_line(left)), width, x0, pad))
            devices.append(Device(f"{prefix}r{column}", net, (data_line(right), right), width, right_x, pad))
        return devices

    def bitline_strips(self):
        sizes = self.sizes
        lines = {net for column in range(COLUMNS) for net in sides(column)}
        return {
            "a": draw_rows(f"{NAME}_precharge", "pmos", self._pair("pre", "vdd", sizes.precharge, "pchn"), "vdd",
                           self.width, through=lines),
            "b": draw_rows(f"{NAME}_discharge", "nmos", self._pair("dis", "vss", sizes.discharge, "dis"), "vss",
                           self.width, through=lines),
            "cn": draw_rows(f"{NAME}_pass_n", "nmos", self._pass("pn", sizes.pass_n, "sel"), "vss", self.width,
                            through=lines),
            "cp": draw_rows(f"{NAME}_pass_p", "pmos", self._pass("pp", sizes.pass_p, "seln"), "vdd", self.width),
        }

    # logic strips

    def stages(self):
        sizes = self.sizes
        length = sizes.length
        inv_p, inv_n = sizes.inverter

        def inverter(name, a, y):
            return Stage(name, a, y, inv_p, 1, inv_n, 1, length)

        def driver(name, a, y):
            return Stage(name, a, y, *sizes.driver, length)

        decode = []
        for group in range(sizes.groups):
            enable = f"col_en[{group}]"
            decode.append([driver(f"iseln{group}", enable, f"seln{group}"),
                           driver(f"isel{group}", f"seln{group}", f"sel{group}"),
                           nand(f"gpre{group}", "pre_n", enable, f"prex{group}", *sizes.nand, length),
                           driver(f"ipre{group}", f"prex{group}", f"pchn{group}"),
                           nand(f"gdis{group}", "pulse", enable, f"disn{group}", *sizes.nand, length),
                           driver(f"idis{group}", f"disn{group}", f"dis{group}")])
        p, n, delay = sizes.pulse
        pulse = []
        previous = "rd"
        for index in range(sizes.pulse_stages):
            out = "rdl" if index == sizes.pulse_stages - 1 else f"rdd{index}"
            pulse.append(Stage(f"idelay{index}", previous, out, p, 1, n, 1, delay))
            previous = out
        strong_p, p_fingers, strong_n, n_fingers = sizes.strong

        def strong(name, a, y):
            return Stage(name, a, y, strong_p, p_fingers, strong_n, n_fingers, length)

        pulse.append(nand("gpulse", "rdl", "rd", "pulsen", *sizes.nand, length))
        pulse.append(strong("ipulse", "pulsen", "pulse"))
        write = []
        for bit in range(sizes.bits):
            din = f"din[{bit}]"
            pulse.append(inverter(f"idin{bit}", din, f"dinn{bit}"))
            write += [nand(f"gup{bit}", "wr", din, f"upn{bit}", *sizes.nand, length),
                      strong(f"idownb{bit}", f"upn{bit}", f"downb{bit}"),
                      nand(f"gupb{bit}", "wr", f"dinn{bit}", f"upbn{bit}", *sizes.nand, length),
                      strong(f"idown{bit}", f"upbn{bit}", f"down{bit}")]
        # saen is kept out of channel K4, where the data lines run
        write.append(Stage("isae", "sae", "saen", *sizes.sense["enable"], length))
        latch = []
        write_p, write_fingers = sizes.write[:2]
        for bit in range(sizes.bits):
            latch += [Stage(f"mwup{bit}", f"upn{bit}", f"dbl{bit}", write_p, write_fingers, 0, 0, length),
                      Stage(f"mwupb{bit}", f"upbn{bit}", f"dblb{bit}", write_p, write_fingers, 0, 0, length)]
        for bit in range(sizes.bits):
            latch += [nor(f"glatch{bit}", f"oa{bit}", f"doutn{bit}", f"dout[{bit}]", *sizes.sense["latch"], length),
                      nor(f"glatchb{bit}", f"ob{bit}", f"dout[{bit}]", f"doutn{bit}", *sizes.sense["latch"], length)]
        return {"s1": decode[0] + decode[1], "s2": decode[2] + decode[3], "s3": pulse, "s4": write, "s5": latch}

    # sense and write devices

    def _packed(self, entries, start=STRIP_START):
        """Devices left to right from start; a gate without a rail contact gets its pad beyond the row."""
        devices = []
        x = start
        for name, gate, contacts, width, length, rail in entries:
            probe = Device(name, gate, contacts, width, 0, 0, length).geometry()
            if rail in contacts:
                pad = x + probe.contacts[contacts.index(rail)]
                right = x + probe.width
            else:
                pad = x + probe.contacts[-1] + DEVICE_GAP
                right = pad + POLY_HALF + rule("Gat.b")
            devices.append(Device(name, gate, contacts, width, x, pad, length))
            x = snap(right + DEVICE_GAP)
        if x > self.width:
            raise ValueError(f"the devices from {entries[0][0]} to {entries[-1][0]} need {x} nm of the {self.width}")
        return devices

    def device_strips(self):
        sizes = self.sizes
        sense = sizes.sense
        length = sizes.length
        sense_p, sense_n, write_n = [], [], []
        tail, tail_fingers = sense["tail"]
        width, fingers = sense["input"]
        n, n_fingers = sizes.write[2:]
        for bit in range(sizes.bits):
            t, oa, ob = (f"{name}{bit}" for name in ("tail", "oa", "ob"))
            dbl, dblb = f"dbl{bit}", f"dblb{bit}"
            # in this order saen and the tail couple nearly equally to oa and ob on the extracted layout
            sense_p += [(f"mxpa{bit}", ob, (oa, t), sense["cross_p"], sense["cross_length"], "vdd"),
                        (f"mxpb{bit}", oa, (t, ob), sense["cross_p"], sense["cross_length"], "vdd"),
                        (f"minb{bit}", dblb, _alternate(ob, t, fingers), width, sense["input_length"], "vdd"),
                        (f"mina{bit}", dbl, _alternate(oa, t, fingers), width, sense["input_length"], "vdd"),
                        (f"mtail{bit}", "saen", _alternate("vdd", t, tail_fingers), tail, length, "vdd")]
            sense_n += [(f"mrst{oa}", "saen", (oa, "vss"), sense["reset"], length, "vss"),
                        (f"mxna{bit}", ob, (oa, "vss"), sense["cross_n"], length, "vss"),
                        (f"mxnb{bit}", oa, ("vss", ob), sense["cross_n"], length, "vss"),
                        (f"mrst{t}", "saen", (t, "vss"), sense["reset"], length, "vss"),
                        (f"mrst{ob}", "saen", (ob, "vss"), sense["reset"], length, "vss")]
            write_n += [(f"mwdown{bit}", f"down{bit}", _alternate("vss", dbl, n_fingers), n, length, "vss"),
                        (f"mwdownb{bit}", f"downb{bit}", _alternate("vss", dblb, n_fingers), n, length, "vss"),
                        (f"mddt{bit}", "pulse", (dbl, "vss"), sizes.data_discharge, length, "vss"),
                        (f"mddc{bit}", "pulse", ("vss", dblb), sizes.data_discharge, length, "vss")]
        self.write_n = write_n
        devices = {"dp": (self._packed(sense_p), "vdd"), "dn": (self._packed(sense_n), "vss")}
        return {name: draw_rows(f"{NAME}_{name}", "pmos" if rail == "vdd" else "nmos", found, rail, self.width)
                for name, (found, rail) in devices.items()}

    def _write_rows(self, below):
        """The write nmos over channel K4, moved right until their pins and those of the strip below
        leave the channel free of cyclic constraints."""
        for start in range(STRIP_START, self.width, 10 * rule("grid")):
            try:
                rows = draw_rows(f"{NAME}_dw", "nmos", self._packed(self.write_n, start), "vss", self.width)
            except ValueError:
                break
            pins = [Pin(net, x, "top") for net, x in rows[2]] + below
            counts = Counter(pin.net for pin in pins)
            try:
                channel_height([pin for pin in pins if counts[pin.net] > 1])
            except ValueError as error:
                if "cycle" in str(error):
                    continue
                raise
            return rows
        raise ValueError("no place of the write nmos routes channel K4")

    # floorplan

    def draw(self):
        cell = CellLayout(NAME)
        rows = self.bitline_strips()
        rows.update(self.device_strips())
        strips = {}
        for name, stages in self.stages().items():
            strips[name] = draw_strip(f"{NAME}_{name}", stages, ("vss", "vdd"), width=self.width,
                                      stage_space=STAGE_SPACE, start=STRIP_START)
            join_all(*strips[name], JOINS)

        def row_pins(name, side):
            return [Pin(net, x, side) for net, x in rows[name][2]]

        def strip_side(name, side):
            return [Pin(net, x, side) for net, x, _ in strip_pins(strips[name][2], JOINS)]

        rows["dw"] = self._write_rows(strip_side("s5", "bottom"))
        lines = sorted({net for column in range(COLUMNS) for net in sides(column)})
        line_x = {}
        for column in range(COLUMNS):
            left, right = sides(column)
            line_x[left] = self.left + column * self.pitch + self.bl_x
            line_x[right] = self.left + column * self.pitch + self.blb_x
        channels = {
            "ab": row_pins("a", "top") + row_pins("b", "bottom")
            + [Pin(net, line_x[net], side) for net in lines for side in ("top", "bottom")],
            "c": row_pins("cn", "top") + row_pins("cp", "bottom")
            + [Pin(net, line_x[net], "top") for net in lines],
            "k3": row_pins("dp", "top"),
            "k3b": row_pins("dn", "bottom"),
            "k4": row_pins("dw", "top") + strip_side("s5", "bottom"),
            "k2": strip_side("s4", "top") + strip_side("s3", "bottom"),
            "k1": strip_side("s2", "top") + strip_side("s1", "bottom"),
        }
        slots = self._slots(channels)
        for name, pins in channels.items():
            nets = {pin.net for pin in pins}
            pins += [Pin(net, x, "through") for net, x in slots.items() if net in nets]
        ports = {"k1": ["pre_n"] + [f"col_en[{group}]" for group in range(self.sizes.groups)],
                 "k2": ["rd", "wr", "sae"] + [f"din[{bit}]" for bit in range(self.sizes.bits)],
                 "k4": [f"dout[{bit}]" for bit in range(self.sizes.bits)]}
        extents = {name: {net: (0, max(pin.x for pin in channels[name] if pin.net == net) + 200) for net in nets}
                   for name, nets in ports.items()}
        heights = {name: snap(max(channel_height(pins, extents.get(name)), LEAST_CHANNEL))
                   for name, pins in channels.items()}

        # heights from the bottom, where the ntap of s1 is the block edge
        level = {}
        y = strips["s1"][1].height
        level["s1"] = y
        level["k1"] = (y, y + heights["k1"])
        y += heights["k1"]
        level["s2"] = y
        y += strips["s2"][1].height + strips["s3"][1].height
        level["s3"] = y
        level["k2"] = (y, y + heights["k2"])
        y += heights["k2"]
        level["s4"] = y
        y += strips["s4"][1].height + strips["s5"][1].height
        level["s5"] = y
        level["k4"] = (y, y + heights["k4"])
        y += heights["k4"] + rows["dw"][1].top
        level["dw"] = level["dn"] = y
        y += rows["dn"][1].top
        level["k3b"] = (y, y + heights["k3b"])
        y += heights["k3b"]
        level["k3"] = (y, y + heights["k3"])
        y += heights["k3"] + rows["dp"][1].top
        level["dp"] = level["cp"] = y
        y += rows["cp"][1].top
        level["c"] = (y, y + heights["c"])
        y += heights["c"] + rows["cn"][1].top
        level["cn"] = level["b"] = y
        y += rows["b"][1].top
        level["ab"] = (y, y + heights["ab"])
        y += heights["ab"] + rows["a"][1].top
        level["a"] = y
        self.height = y
        self.level = level

        # strips and rows
        for name, transform in (("a", "MX"), ("b", "R0"), ("cn", "MX"), ("cp", "R0"), ("dp", "MX"), ("dn", "R0"),
                                ("dw", "MX")):
            cell.instance(rows[name][0], (0, level[name]), transform)
        for name, mirrored in (("s1", True), ("s2", False), ("s3", True), ("s4", False), ("s5", True)):
            cell.instance(strips[name][0], (0, level[name]), "MX" if mirrored else "R0")
            stubs(cell, strips[name][2], JOINS, level[name], level[name], mirrored)

        # channels and the metal4 drops between them
        tracks = {}
        for name, pins in channels.items():
            bottom, top = level[name]
            tracks[name] = route(cell, pins, bottom, top, extents.get(name))
        for net, x in slots.items():
            ys = [found[net] for found in tracks.values() if net in found]
            vertical(cell, "Metal4", x, min(ys) - ENDCAP, max(ys) + ENDCAP)

        # ports
        for name, nets in ports.items():
            for net in nets:
                y = tracks[name][net]
                cell.port(net, "Metal3", 0, y - HALF_WIRE, PORT, y + HALF_WIRE)
        for net, x in line_x.items():
            cell.port(net, "Metal2", x - HALF_WIRE, self.height - PORT, x + HALF_WIRE, self.height)
        self._supplies(cell, strips, rows)
        cell.rect("prBoundary", 0, 0, self.width, self.height)
        return cell

    def _slots(self, channels):
        """A Metal4 column for every net that has pins in more than one channel, near its pins.

        The bitlines pass every row on their Metal2 tracks, so they need none.
        """
        seen = {}
        for name, pins in channels.items():
            for pin in pins:
                seen.setdefault(pin.net, {}).setdefault(name, []).append(pin.x)
        lines = {net for column in range(COLUMNS) for net in sides(column)}
        wanted = {net: sum(sum(xs) for xs in found.values()) // sum(len(xs) for xs in found.values())
                  for net, found in seen.items() if len(found) > 1 and net not in lines}
        order = sorted(wanted, key=lambda net: (wanted[net], net))

        # the data lines and the amplifier outputs keep a free slot on each side, so no drop runs beside them
        def gap(index):
            quiet = {order[index], order[index + 1]} & QUIET
            return 2 * SLOT if quiet else SLOT

        xs = []
        for index, net in enumerate(order):
            x = snap(max(wanted[net], STRIP_START))
            if xs and x < xs[-1] + gap(index - 1):
                x = xs[-1] + gap(index - 1)
            xs.append(x)
        if xs:
            xs[-1] = min(xs[-1], self.width - SLOT)
            for index in range(len(xs) - 2, -1, -1):
                xs[index] = min(xs[index], xs[index + 1] - gap(index))
        if xs and xs[0] < STRIP_START:
            raise ValueError(f"{len(xs)} metal4 drops do not fit the block of {self.width} nm")
        return dict(zip(order, xs))

    def _supplies(self, cell, strips, rows):
        level = self.level
        rails = {"vss": [level["s1"], level["s2"], level["s3"], level["s4"], level["s5"], level["dn"], level["b"]],
                 "vdd": [0, level["s2"] + strips["s2"][1].height, level["s4"] + strips["s4"][1].height,
                         level["cp"], level["a"]]}
        for net, ys in rails.items():
            x = SUPPLY_X[net]
            vertical(cell, "Metal2", x, min(ys), max(ys))
            for y in ys:
                cell.place(via1, (x, y), lower=RAIL_VIA)
            cell.port(net, "Metal2", x - HALF_WIRE, min(ys), x + HALF_WIRE, max(ys))


def _alternate(rail, node, fingers):
    """Contacts of a fingered device with its outer contacts on the rail."""
    return tuple(rail if index % 2 == 0 else node for index in range(fingers + 1))


def build(path, sizes=SIZES):
    block = Column(sizes)
    cell = block.draw()
    cell.export(path)
    return block


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
