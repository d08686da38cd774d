from dataclasses import dataclass

from cells.bitcell8t import layout as bitcell8t
from cells.cal_driver.circuit import NAME, SIZES, load
from nousel.bitcell import CONTACT, HALF, M1_END, PAD, RAIL, snap
from nousel.layout import CellLayout
from nousel.route import Pin, channel_height, route
from nousel.strip import (HALF_WIRE, MARGIN, RAIL_VIA, Stage, draw_strip, join_all, nand, nor, strip_pins,
                          stubs, vertical, wire)
from nousel.templates import (STRIP, geometry_of, isolated_well, isolation_reach, mim, nmos_row, ntap, pmos_row,
                              poly_contact, ptap_ring, via1, via2, via3, via4)
from nousel.tech.rules import RuleError, rule

GROUPS = 4
STAGE_SPACE = 200
LINE = rule("M1.a")
M1_SPACE = rule("M1.b")
POLY_PAD = rule("Cnt.a") // 2 + rule("Cnt.d")
GATE_PAD = (-HALF - rule("M1.c1") - 30, -rule("V1.a") // 2 - rule("V1.c1"), HALF + rule("M1.c1") + 30,
            rule("V1.a") // 2 + rule("V1.c1"))
STACK = 380
TAB = 1000
SLOT = 700

# shifter column, heights from the centre of its nmos row: the input contacts above, the
# cross-coupled feet below, and the jogs of the main devices' gates under them
INPUT_LEAST = 780
CROSS_HIGH = -720
CROSS_LOW = -1080
JOG = -1560
BUS_FOOT = 600
BUS_GAP = 110
CONTACT_PAD = (-rule("V1.a") // 2 - rule("V1.c"), -215, rule("V1.a") // 2 + rule("V1.c"), 215)
STRIP_START = 1700
SUPPLY_VSS = 150


@dataclass(frozen=True)
class Column:
    name: str
    high: str
    low: str
    out_high: str
    out_low: str


def columns():
    order = []
    for group in range(GROUPS):
        if group == 2:
            order.append(Column("lclamp", "a", "an", "clamp", "clampn"))
        order.append(Column(f"lsel{group}", f"sn{group}", f"s{group}", f"sel{group}", f"seln{group}"))
        order.append(Column(f"lgnd{group}", f"g{group}", f"gn{group}", f"gnd{group}", f"gndn{group}"))
    return order


def _inverter(name, a, y, size, length):
    p, p_fingers, n, n_fingers = size
    return Stage(name, a, y, p, p_fingers, n, n_fingers, length)


def strips(sizes):
    """The three logic strips: L1 feeds the shifters, L2 and L3 face the upper channel."""
    length = sizes.length
    inv = sizes.inverter
    lower = []
    for group in range(GROUPS):
        column = f"col_en[{group}]"
        lower += [nand(f"gsel{group}", column, "a", f"sn{group}", *sizes.nand, length),
                  _inverter(f"isel{group}", f"sn{group}", f"s{group}", inv, length),
                  nand(f"ggnd{group}", column, "ra", f"gn{group}", *sizes.nand, length),
                  _inverter(f"ignd{group}", f"gn{group}", f"g{group}", inv, length)]
    middle = [nor("gphase", "wr", "d", "an", *sizes.nor, length),
              _inverter("iphase", "an", "a", sizes.strong, length),
              _inverter("iread", "rd", "rdn", inv, length),
              nand("gaccess", "rdn", "an", "ra", *sizes.strong_nand, length),
              nand("gkick", "wr", "d", "kn", *sizes.nand, length)]
    for group in range(GROUPS):
        middle += [nand(f"gread{group}", "rd", f"col_en[{group}]", f"rn{group}", *sizes.nand, length),
                   Stage(f"mread{group}", f"rn{group}", f"cal[{group}]", sizes.read // sizes.read_fingers,
                         sizes.read_fingers, 0, 0, length)]
    p, n, delay_length = sizes.delay
    upper = []
    previous = "wr"
    for index in range(sizes.delay_stages):
        out = {sizes.delay_stages - 1: "d", sizes.delay_stages - 2: "dn"}.get(index, f"d{index}")
        upper.append(Stage(f"idelay{index}", previous, out, p, 1, n, 1, delay_length))
        previous = out
    previous = "kn"
    for index, stage in enumerate(sizes.kick):
        out = "kick" if index == len(sizes.kick) - 1 else f"k{index}"
        upper.append(_inverter(f"ikick{index}", previous, out, stage, length))
        previous = out
    return lower, middle, upper


# joined stages: the net has no other load, so it stays inside the strip
JOINS = {"d0", "d1", "dn", "k0", "k1", "k2", "rdn"} | {f"rn{group}" for group in range(GROUPS)}


def _column_pitch():
    cell, (width, height) = bitcell8t.draw(labels=False)
    cal = next(box for net, layer, box in cell.ports if net == "cal")
    return width, (cal[0] + cal[2]) // 2


def _via_stack(cell, x, y, low, high):
    """Vias from Metal(low) up to Metal(high) at one point, with square pads between."""
    vias = {1: via1, 2: via2, 3: via3, 4: via4}
    for level in range(low, high):
        cell.place(vias[level], (x, y))
    for level in range(low + 1, high):
        layer = f"Metal{level}"
        cell.rect(layer, x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2)


class Driver:
    """Floorplan: cal bus, isolated well with the shifters' nmos and the main devices, the shifters'
    pmos, channel C1, strips L1 and L2 back to back, channel C2, strip L3; cb over the whole block."""

    def __init__(self, path=SIZES):
        self.sizes = load(path)
        self.columns = columns()
        self.array_pitch, self.cal_x = _column_pitch()
        shifter = self.sizes.shifter
        self.stack = geometry_of({"w": [shifter["cut"], shifter["foot"], shifter["foot"], shifter["cut"]],
                                  "l": self.sizes.length, "margin": MARGIN})
        self.pitch = self.stack.width
        widest = max(max(self.widths(column)) for column in self.columns)
        self.input_y = max(INPUT_LEAST, widest // 2 + rule("Gat.c") + rule("Gat.b") + POLY_PAD)
        contacts = self.stack.contacts
        if contacts[2] - contacts[0] != contacts[4] - contacts[2]:
            raise ValueError("the shifter nmos stack is not symmetric, so its pmos cannot share its columns")
        _, _, outer = isolation_reach()
        self.reach = STRIP + outer + rule("NBL.f")
        self.x_columns = MARGIN + self.reach + STRIP
        self.iso_width = 2 * self.x_columns + len(self.columns) * self.pitch

    # geometry of one shifter column

    def widths(self, column):
        size = dict(self.sizes.shifter)
        if column.name.startswith("lgnd"):
            size.update(self.sizes.ground_shifter)
        return [size["cut"], size["foot"], size["foot"], size["cut"]]

    def k(self, column, index):
        return self.x_columns + column * self.pitch + self.stack.contacts[index]

    def g(self, column, index):
        return self.x_columns + column * self.pitch + self.stack.gates[index]

    def draw(self):
        cell = CellLayout(NAME)
        sizes = self.sizes
        lower, middle, upper = strips(sizes)

        # strips first, since their widths set the block width
        strip_cells = {}
        for name, stages in (("l1", lower), ("l2", middle), ("l3", upper)):
            strip_cells[name] = draw_strip(f"{NAME}_{name}", stages, ("vss", "vdd"), stage_space=STAGE_SPACE,
                                           start=STRIP_START)
        core = max(placed[-1].right for _, _, placed in strip_cells.values())
        self.width = snap(max(self.iso_width, core + 800))
        for name, stages in (("l1", lower), ("l2", middle), ("l3", upper)):
            strip_cells[name] = draw_strip(f"{NAME}_{name}", stages, ("vss", "vdd"), width=self.width,
                                           stage_space=STAGE_SPACE, start=STRIP_START)
        for name in ("l2", "l3"):
            join_all(*strip_cells[name], JOINS)

        # columns of the array below and the cal bus pins
        array_left = self.width - 2 * GROUPS * self.array_pitch
        self.array_left = array_left
        self.cal_columns = [array_left + column * self.array_pitch + self.cal_x for column in range(2 * GROUPS)]

        # main device positions (row M) under their shifters
        self.main = {}
        for index, column in enumerate(self.columns):
            if column.name.startswith("lsel"):
                group = int(column.name[4:])
                self.main[group] = (self.k(index, 0), self.k(index + 1, 0))
            elif column.name == "lclamp":
                self.clamp_x = self.k(index, 0)

        # feedthroughs on Metal4
        slots = self._slots()

        # bus channel pins
        bus_pins = []
        for group, (x_sel, x_gnd) in self.main.items():
            bus_pins.append(Pin(f"cal[{group}]", (x_sel + x_gnd) // 2, "top"))
            bus_pins.append(Pin(f"cal[{group}]", slots[f"cal[{group}]"], "through"))
        for column, x in enumerate(self.cal_columns):
            bus_pins.append(Pin(f"cal[{column % GROUPS}]", x, "bottom"))
        bus_height = snap(channel_height(bus_pins))

        # heights
        y_bus = BUS_FOOT
        y_sub = y_bus + bus_height + BUS_GAP
        hole_bottom = y_sub + STRIP + self.reach
        # the gates of the main devices keep pSD.j from the body ring's implant
        main_y = hole_bottom + rule("pSD.j") + rule("pSD.c1") + max(sizes.select, sizes.ground, sizes.clamp) // 2
        jog_y = main_y + max(sizes.select, sizes.ground, sizes.clamp) // 2 + rule("Cnt.e") + HALF
        shifter_y = jog_y - JOG
        hole_top = snap(shifter_y + self.input_y + GATE_PAD[3] + M1_SPACE)
        sub_top = hole_top + self.reach + STRIP
        p_half = sizes.shifter["p"] // 2
        pmos_y = sub_top + rule("NW.f") + rule("NW.c") + p_half
        p_tap = max(PAD // 2 + rule("pSD.c"), p_half + rule("pSD.i")) + rule("pSD.d1") + PAD // 2
        rail_y = pmos_y + p_tap
        self.levels = dict(bus=y_bus, sub=y_sub, hole_bottom=hole_bottom, main=main_y, jog=jog_y,
                           shifter=shifter_y, hole_top=hole_top, pmos=pmos_y, rail=rail_y)

        # channel C1 and the strips
        c1_pins, c1_extents = self._c1_pins(strip_cells, slots)
        c1_height = snap(channel_height(c1_pins, c1_extents))
        l1_y = rail_y + max(c1_height, 1000)
        _, lv1, _ = strip_cells["l1"]
        _, lv2, _ = strip_cells["l2"]
        _, lv3, _ = strip_cells["l3"]
        l2_top = l1_y + lv1.height + lv2.height
        c2_pins, c2_extents = self._c2_pins(strip_cells, slots)
        c2_height = snap(channel_height(c2_pins, c2_extents))
        l3_y = l2_top + c2_height
        top = l3_y + lv3.height
        self.levels.update(l1=l1_y, l2_top=l2_top, l3=l3_y, top=top)
        self.l1_height = lv1.height

        cell.instance(strip_cells["l1"][0], (0, l1_y))
        cell.instance(strip_cells["l2"][0], (0, l2_top), "MX")
        cell.instance(strip_cells["l3"][0], (0, l3_y))

        # pin stubs out of the strips to the channels
        stubs(cell, strip_cells["l1"][2], JOINS, l1_y, l1_y)
        stubs(cell, strip_cells["l2"][2], JOINS, l2_top, l2_top, mirrored=True)
        stubs(cell, strip_cells["l3"][2], JOINS, l3_y, l3_y)

        # channels
        c1 = route(cell, c1_pins, rail_y, l1_y, c1_extents)
        c2 = route(cell, c2_pins, l2_top, l3_y, c2_extents)
        bus = route(cell, bus_pins, y_bus, y_sub - BUS_GAP)

        self._isolated(cell)
        self._shifters(cell)
        self._main_devices(cell, y_sub)

        # cal drops to the array and the Metal4 feedthroughs
        for column, x in enumerate(self.cal_columns):
            vertical(cell, "Metal2", x, 0, y_bus)
            cell.port(f"cal[{column % GROUPS}]", "Metal2", x - HALF_WIRE, 0, x + HALF_WIRE, y_bus)
        for net, x in slots.items():
            if net.startswith("cal"):
                vertical(cell, "Metal4", x, bus[net], c2[net])
            elif net in self._feedthroughs():
                vertical(cell, "Metal4", x, c1[net], c2[net])

        ports = [(net, c2[net]) for net in ("rd", "wr")] + [(f"col_en[{group}]", c1[f"col_en[{group}]"])
                                                           for group in range(GROUPS)]
        for net, y in ports:
            cell.port(net, "Metal3", 0, y - HALF_WIRE, 2 * HALF_WIRE + 300, y + HALF_WIRE)

        self._supplies(cell)
        self._capacitor(cell, c2["kick"], slots["kick"])
        cell.rect("prBoundary", 0, 0, self.width, top)
        self.height = top
        return cell

    # pins

    def _pins_of(self, placed):
        return strip_pins(placed, JOINS)

    def _c1_pins(self, strip_cells, slots):
        pins = []
        for index, column in enumerate(self.columns):
            pins.append(Pin(column.high, self.k(index, 1), "bottom"))
            pins.append(Pin(column.low, self.k(index, 3), "bottom"))
        _, _, placed = strip_cells["l1"]
        pins += [Pin(net, x, "top") for net, x, _ in self._pins_of(placed)]
        for net in self._feedthroughs():
            pins.append(Pin(net, slots[net], "through"))
        extents = {f"col_en[{group}]": (0, max(pin.x for pin in pins if pin.net == f"col_en[{group}]") + 200)
                   for group in range(GROUPS)}
        return pins, extents

    def _c2_pins(self, strip_cells, slots):
        pins = []
        _, _, placed = strip_cells["l2"]
        pins += [Pin(net, x, "bottom") for net, x, _ in self._pins_of(placed)]
        _, _, placed = strip_cells["l3"]
        pins += [Pin(net, x, "top") for net, x, _ in self._pins_of(placed)]
        for net in self._feedthroughs() + [f"cal[{group}]" for group in range(GROUPS)] + ["kick"]:
            pins.append(Pin(net, slots[net], "through"))
        extents = {}
        for net in ("rd", "wr"):
            extents[net] = (0, max(pin.x for pin in pins if pin.net == net) + 200)
        return pins, extents

    def _feedthroughs(self):
        return ["a", "an", "ra"] + [f"col_en[{group}]" for group in range(GROUPS)]

    def _slots(self):
        """Metal4 columns of the nets that cross a strip, near the pins they serve."""
        wanted = {"a": self.clamp_x + SLOT, "an": self.clamp_x + 2 * SLOT, "ra": self.clamp_x - SLOT,
                  "kick": self._plate_x()[1] - TAB}
        for group, (x_sel, x_gnd) in self.main.items():
            wanted[f"cal[{group}]"] = (x_sel + x_gnd) // 2 + SLOT
            wanted[f"col_en[{group}]"] = x_gnd + 3 * SLOT
        taken = {}
        for net, x in sorted(wanted.items(), key=lambda item: item[1]):
            x = snap(x)
            while any(abs(x - other) < SLOT for other in taken.values()):
                x += 100
            taken[net] = x
        return taken

    # isolated well

    def _isolated(self, cell):
        lv = self.levels
        left = self.x_columns + MARGIN - rule("Act.b")
        right = self.x_columns + len(self.columns) * self.pitch - MARGIN + rule("Act.b")
        width, height = right - left, lv["hole_top"] - lv["hole_bottom"]
        self.hole = (left, lv["hole_bottom"], right, lv["hole_top"])
        self.well_probe = (left + rule("Act.b") // 2, lv["hole_bottom"] + rule("Act.b") // 2)
        cell.place(isolated_well, (left, lv["hole_bottom"]), width=width, height=height, body="vn",
                   isolation="vdd")
        reach = self.reach
        ring = (left - reach, lv["hole_bottom"] - reach, right + reach, lv["hole_top"] + reach)
        cell.place(ptap_ring, ring[:2], width=ring[2] - ring[0], height=ring[3] - ring[1], net="vss")
        self.guard = ring

    def _shifters(self, cell):
        lv = self.levels
        sizes = self.sizes
        shifter = sizes.shifter
        y = lv["shifter"]
        height = -(-rule("M1.d") // CONTACT)
        internal = (-HALF, HALF + M1_END - height - (-height) % rule("grid"), HALF, HALF + M1_END)
        ring_mid = lv["hole_top"] + STRIP // 2 - y
        p_half = shifter["p"] // 2
        gate_y = lv["pmos"] - p_half - rule("Cnt.e") - HALF
        for index, column in enumerate(self.columns):
            x0 = self.x_columns + index * self.pitch
            widths = self.widths(column)
            top = max(widths) // 2 + rule("Gat.c")
            k = [self.k(index, i) for i in range(5)]
            g = [self.g(index, i) for i in range(4)]
            low_line = (-HALF, CROSS_HIGH - LINE // 2, HALF, HALF + M1_END)
            low_line_b = (-HALF, CROSS_LOW - LINE // 2, HALF, HALF + M1_END)
            vn_strap = (-HALF, -HALF - M1_END, HALF, ring_mid)
            cell.place(nmos_row, (x0, y), w=widths, l=sizes.length, margin=MARGIN,
                       poly=[(-top, self.input_y + POLY_PAD), (CROSS_LOW - POLY_PAD, top),
                             (CROSS_HIGH - POLY_PAD, top), (-top, self.input_y + POLY_PAD)],
                       sd_metal=[low_line, internal, vn_strap, internal, low_line_b])

            # inputs jog over the internal nodes
            cell.rect("GatPoly", g[0] - sizes.length // 2, y + self.input_y - POLY_PAD, k[1] + POLY_PAD,
                      y + self.input_y + POLY_PAD)
            cell.rect("GatPoly", k[3] - POLY_PAD, y + self.input_y - POLY_PAD, g[3] + sizes.length // 2,
                      y + self.input_y + POLY_PAD)
            for x in (k[1], k[3]):
                cell.place(poly_contact, (x, y + self.input_y), metal=GATE_PAD)
                cell.place(via1, (x, y + self.input_y))

            # cross-coupled feet
            cell.place(poly_contact, (g[2], y + CROSS_HIGH))
            cell.rect("Metal1", k[0] - HALF, y + CROSS_HIGH - LINE // 2, g[2] + POLY_PAD - rule("Cnt.d"),
                      y + CROSS_HIGH + LINE // 2)
            cell.place(poly_contact, (g[1], y + CROSS_LOW))
            cell.rect("Metal1", g[1] - POLY_PAD + rule("Cnt.d"), y + CROSS_LOW - LINE // 2, k[4] + HALF,
                      y + CROSS_LOW + LINE // 2)

            # pmos pair over the ring
            space = (k[2] - k[0] - 2 * HALF - sizes.length) // 2
            vdd_strap = (-HALF, -HALF - M1_END, HALF, lv["rail"] - lv["pmos"] + RAIL // 2)
            cell.place(pmos_row, (x0, lv["pmos"]), w=[shifter["p"]] * 2, l=sizes.length, margin=MARGIN,
                       spaces=[space, space], poly=[(gate_y - POLY_PAD - lv["pmos"], p_half + rule("Gat.c"))] * 2,
                       sd_metal=[CONTACT_PAD, vdd_strap, CONTACT_PAD])
            for x in (k[1], k[3]):
                cell.place(poly_contact, (x, gate_y), metal=GATE_PAD)
                cell.place(via1, (x, gate_y))

            # vertical wires: outputs between the rows, inputs up into C1
            for x in (k[0], k[4]):
                cell.place(via1, (x, y))
                cell.place(via1, (x, lv["pmos"]))
            vertical(cell, "Metal2", k[0], lv["jog"], lv["pmos"])
            vertical(cell, "Metal2", k[4], y, lv["pmos"])
            for x in (k[1], k[3]):
                vertical(cell, "Metal2", x, y + self.input_y, lv["rail"])

        # pmos well and its tap rail
        left = self.x_columns
        right = self.x_columns + len(self.columns) * self.pitch
        tap_left = 2 * MARGIN + STRIP
        cell.rect("NWell", tap_left - rule("NW.e"), lv["pmos"] - p_half - rule("NW.c"), right + rule("NW.c"),
                  lv["rail"] + PAD // 2 + rule("NW.e"))
        cell.place(ntap, (tap_left, lv["rail"]), length=right - tap_left, rail=RAIL, net="vdd")

        # pSD over the gap between the guard ring and the pmos, too narrow for pSD.b
        ring_top = self.guard[3] + STRIP
        cell.rect("pSD", self.guard[0] - STRIP - rule("pSD.c1"), ring_top, self.guard[2] + STRIP + rule("pSD.c1"),
                  lv["pmos"] - max(PAD // 2 + rule("pSD.c"), p_half + rule("pSD.i")))

    def _main_devices(self, cell, y_sub):
        lv = self.levels
        sizes = self.sizes
        y = lv["main"]
        jog = lv["jog"]
        ring_mid = lv["hole_bottom"] - STRIP // 2 - y
        vn_strap = (-HALF, ring_mid, HALF, HALF + M1_END)
        sub_mid = y_sub + STRIP // 2

        def gate_jog(x_drop, x_gate):
            cell.place(poly_contact, (x_gate, jog), metal=GATE_PAD)
            cell.place(via1, (x_drop, jog))
            cell.rect("Metal1", min(x_drop, x_gate) - HALF, jog - LINE // 2, max(x_drop, x_gate) + HALF,
                      jog + LINE // 2)

        def drop(x, y_to):
            cell.place(via1, (x, y))
            vertical(cell, "Metal2", x, y, y_to)

        for group, (x_sel, x_gnd) in self.main.items():
            widths = [sizes.select, sizes.ground]
            geometry = geometry_of({"w": widths, "l": sizes.length, "margin": MARGIN})
            centre = (x_sel + x_gnd) // 2
            x0 = centre - geometry.contacts[1]
            top = jog + POLY_PAD - y
            cell.place(nmos_row, (x0, y), w=widths, l=sizes.length, margin=MARGIN,
                       poly=[(-max(widths) // 2 - rule("Gat.c"), top)] * 2,
                       sd_metal=[vn_strap, CONTACT_PAD, CONTACT_PAD])
            jog_reach = x0 + geometry.gates[0] - x_sel
            gate_jog(x_sel, x0 + geometry.gates[0])
            gate_jog(x_gnd, x0 + geometry.gates[1])
            drop(centre, y_sub - BUS_GAP)
            drop(x0 + geometry.contacts[2], sub_mid)
            cell.place(via1, (x0 + geometry.contacts[2], sub_mid), lower=RAIL_VIA)

        geometry = geometry_of({"w": [sizes.clamp], "l": sizes.length, "margin": MARGIN})
        x0 = self.clamp_x + jog_reach - geometry.gates[0]
        cell.place(nmos_row, (x0, y), w=[sizes.clamp], l=sizes.length, margin=MARGIN,
                   poly=[(-sizes.clamp // 2 - rule("Gat.c"), jog + POLY_PAD - y)], sd_metal=[vn_strap, CONTACT_PAD])
        gate_jog(self.clamp_x, x0 + geometry.gates[0])
        drop(x0 + geometry.contacts[1], sub_mid)
        cell.place(via1, (x0 + geometry.contacts[1], sub_mid), lower=RAIL_VIA)

    # supplies and the capacitor

    def _supplies(self, cell):
        lv = self.levels
        guard = self.guard
        x_vss = guard[0] - STRIP // 2
        y_low = guard[1] - STRIP // 2
        vertical(cell, "Metal2", x_vss, y_low, lv["l3"])
        for y in (y_low, lv["l1"], lv["l2_top"], lv["l3"]):
            cell.place(via1, (x_vss, y), lower=RAIL_VIA)
        cell.port("vss", "Metal2", x_vss - HALF_WIRE, y_low, x_vss + HALF_WIRE, lv["l3"])

        _, tap, _ = isolation_reach()
        x_vdd = self.hole[0] - STRIP - tap - STRIP // 2
        y_vdd = snap((self.hole[1] + self.hole[3]) // 2)
        vertical(cell, "Metal2", x_vdd, y_vdd, lv["top"])
        cell.place(via1, (x_vdd, y_vdd), lower=RAIL_VIA)
        l1_top = lv["l1"] + self.l1_height
        for y in (lv["rail"], lv["top"]):
            cell.place(via1, (x_vdd, y), lower=RAIL_VIA)
        cell.place(via1, (x_vdd, l1_top), lower=RAIL_VIA)
        cell.port("vdd", "Metal2", x_vdd - HALF_WIRE, y_vdd, x_vdd + HALF_WIRE, lv["top"])
        self.supply_x = (x_vss, x_vdd)

    def _plate_x(self):
        """Left and right edge of the bottom plate, with the plus pad against the right edge of the block."""
        w, l = self.sizes.cb
        drawing = mim.draw({"w": w, "l": l})
        plate = drawing.pins["minus"].xy
        pad = drawing.pins["plus"].xy
        left = snap(self.width - pad[1][0] - 200)
        return left, left + plate[1][0]

    def _capacitor(self, cell, kick_y, kick_x):
        lv = self.levels
        w, l = self.sizes.cb
        drawing = mim.draw({"w": w, "l": l})
        plate = drawing.pins["minus"].xy
        pad = drawing.pins["plus"].xy
        origin = (self._plate_x()[0], snap(lv["top"] - TAB - 200 - plate[1][1]))
        if origin[0] < 0 or origin[1] < 0:
            raise RuleError("MIM.g", f"cb of {w} by {l} nm does not fit the block of {self.width} by {lv['top']} nm")
        cell.place(mim, origin, w=w, l=l)

        # kick through a tab above the bottom plate
        plate_top = origin[1] + plate[1][1]
        cell.rect("Metal5", kick_x - TAB // 2, plate_top, kick_x + TAB // 2, plate_top + TAB)
        tab_y = plate_top + TAB // 2
        cell.place(via4, (kick_x, tab_y))
        vertical(cell, "Metal4", kick_x, kick_y, tab_y + HALF_WIRE)
        cell.port("kick", "Metal4", kick_x - HALF_WIRE, kick_y, kick_x + HALF_WIRE, tab_y)

        # vn from the plus pad down to the body ring
        pad_x = origin[0] + (pad[0][0] + pad[1][0]) // 2
        pad_y = origin[1] + (pad[0][1] + pad[1][1]) // 2
        _via_stack(cell, pad_x, pad_y, 4, 5)
        ring_x = self.hole[2] + STRIP // 2
        ring_y = self.hole[3] - 1000
        vertical(cell, "Metal4", pad_x, ring_y, pad_y)
        wire(cell, "Metal4", ring_x, ring_y, pad_x, ring_y)
        _via_stack(cell, ring_x, ring_y, 1, 4)
        cell.port("vn", "Metal4", pad_x - HALF_WIRE, ring_y, pad_x + HALF_WIRE, pad_y)
        self.cb_origin = origin


def build(path, sizes=SIZES):
    driver = Driver(sizes)
    cell = driver.draw()
    cell.export(path)
    return driver


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
