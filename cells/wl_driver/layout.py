import tomllib
from pathlib import Path

from cells.bitcell8t import layout as bitcell8t
from nousel.bitcell import snap
from nousel.layout import CellLayout
from nousel.netlist import Capacitor, Device, SizeTable, um
from nousel.strip import (HALF_WIRE, PAD_REACH, RAIL_VIA, Stage, core_width, draw_strip, levels)
from nousel.strip import centres as _centres
from nousel.strip import join as _join
from nousel.strip import vertical as _vertical
from nousel.strip import wire as _wire
from nousel.tech.rules import RuleError, check_grid, rule
from nousel.templates import mim, via1, via2, via3, via4

SIZES = Path(__file__).with_name("sizes.toml")
NAME = "wl_driver"

CONTROL_GAP = 800
TAB = 1000
STACK = 380
STUB = 440


def _nm(value, what):
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise RuleError("grid", f"{what} of {value} um is not a whole number of nm")
    return check_grid(nm, what)


def _stage(name, gate, out, entry, length):
    fingers = {"p": entry["p_fingers"], "n": entry.get("n_fingers", 0)}
    widths = {}
    for kind in ("p", "n"):
        if not fingers[kind]:
            widths[kind] = 0
            continue
        total = _nm(entry[kind], f"{name} {kind} width")
        if total % fingers[kind]:
            raise ValueError(f"{name}: {kind} width of {total} nm does not split into {fingers[kind]} fingers")
        widths[kind] = check_grid(total // fingers[kind], f"{name} {kind} finger width")
    return Stage(name, gate, out, widths["p"], fingers["p"], widths["n"], fingers["n"], length)


def load(path=SIZES):
    with Path(path).open("rb") as handle:
        table = tomllib.load(handle)
    length = _nm(table["length"], "gate length")
    row = table["row"]
    control = table["control"]
    stages = {
        "row": [_stage("input", "en", "g", row["input"], length),
                _stage("driver", "g", "wl", row["driver"], length)],
        "gate": [_stage("switch_gate", "bn", "sw", control["switch_gate"], length),
                 _stage("switch", "sw", "vdd", control["switch"], length)],
        "boost": [_stage("boost", "boost", "bn", control["boost"], length),
                  _stage("kick", "bn", "kick", control["kick"], length)],
    }
    cb = (_nm(table["cb"]["w"], "cb width"), _nm(table["cb"]["l"], "cb length"))
    return table["rows"], stages, cb


def table(path=SIZES):
    rows, stages, cb = load(path)
    devices = {}

    def add(name, kind, d, g, s, b, stage, side):
        fingers = stage.p_fingers if side == "p" else stage.n_fingers
        width = stage.p_width if side == "p" else stage.n_width
        devices[name] = Device(name, kind, d, g, s, b, width * fingers, stage.length)

    inp, drv = stages["row"]
    for index in range(rows):
        en, g, wl = f"wl_en[{index}]", f"g{index}", f"wl[{index}]"
        add(f"pin{index}", "pmos", g, en, "vppn", "vppn", inp, "p")
        add(f"nin{index}", "nmos", g, en, "vss", "vss", inp, "n")
        add(f"pdrv{index}", "pmos", wl, g, "vppn", "vppn", drv, "p")
        add(f"ndrv{index}", "nmos", wl, g, "vss", "vss", drv, "n")
    gate, switch = stages["gate"]
    add("psw_gate", "pmos", "sw", "bn", "vppn", "vppn", gate, "p")
    add("nsw_gate", "nmos", "sw", "bn", "vss", "vss", gate, "n")
    add("pswitch", "pmos", "vdd", "sw", "vppn", "vppn", switch, "p")
    boost, kick = stages["boost"]
    add("pboost", "pmos", "bn", "boost", "vdd", "vdd", boost, "p")
    add("nboost", "nmos", "bn", "boost", "vss", "vss", boost, "n")
    add("pkick", "pmos", "kick", "bn", "vdd", "vdd", kick, "p")
    add("nkick", "nmos", "kick", "bn", "vss", "vss", kick, "n")
    devices["cb"] = Capacitor("cb", "mim", "vppn", "kick", *cb)
    ports = [f"wl_en[{index}]" for index in range(rows)] + [f"wl[{index}]" for index in range(rows)]
    ports += ["boost", "kick", "vppn", "vdd", "vss"]
    source = Path(path).resolve()
    try:
        source = source.relative_to(SIZES.parents[2]).as_posix()
    except ValueError:
        source = source.name
    return SizeTable(NAME, ports, [], devices, source)


def _row_pitch():
    cell, (width, height) = bitcell8t.draw(labels=False)
    wl = next(box for net, layer, box in cell.ports if net == "wl")
    return height, (wl[1] + wl[3]) // 2


def _stub(strip, lv, stage):
    """Metal2 input pad of a stage out to the left edge, large enough for Mn.d."""
    bar, _ = _centres(lv)
    box = (0, bar - STUB // 2, stage.input[0] + HALF_WIRE, bar + STUB // 2)
    strip.rect("Metal2", *box)
    return box


class Driver:
    """Placement of the row strips, the two control strips and the boost capacitor."""

    def __init__(self, path=SIZES):
        self.rows, self.stages, self.cb = load(path)
        self.pitch, self.wl_y = _row_pitch()
        core = max(core_width(stages) for stages in self.stages.values())
        self.x_vdd = snap(core + 400)
        self.x_vppn = self.x_vdd + 700
        self.well_right = self.x_vppn + 600
        self.x_vss = self.well_right + 500
        # the array's n-well on vdd may abut the right edge
        self.width = self.well_right + rule("NW.b1")
        row_levels = levels(self.stages["row"])
        if row_levels.height > self.pitch:
            raise RuleError("pSD.d1", f"a driver row needs {row_levels.height} nm, over the row pitch of "
                            f"{self.pitch} nm")

    def row_y(self, index, y):
        return index * self.pitch + (self.pitch - y if index % 2 else y)

    def draw(self):
        cell = CellLayout(NAME)
        pitch = self.pitch
        top = self.rows * pitch

        # rows
        row, lv, (inp, drv) = draw_strip("wl_driver_row", self.stages["row"], ("vss", "vppn"), width=self.width,
                                         well_right=self.well_right, height=pitch)
        _, line = _centres(lv)
        en_stub = _stub(row, lv, inp)
        _join(row, lv, inp, drv)
        x_out = drv.output[0]
        _vertical(row, "Metal2", x_out, self.wl_y - PAD_REACH, line + PAD_REACH)
        row.place(via2, (x_out, self.wl_y))
        wl_box = (x_out - HALF_WIRE, self.wl_y - HALF_WIRE, self.width, self.wl_y + HALF_WIRE)
        row.rect("Metal3", *wl_box)
        for index in range(self.rows):
            if index % 2:
                cell.instance(row, (0, (index + 1) * pitch), "MX")
            else:
                cell.instance(row, (0, index * pitch))
            for net, layer, box in ((f"wl_en[{index}]", "Metal2", en_stub), (f"wl[{index}]", "Metal3", wl_box)):
                y0, y1 = sorted((self.row_y(index, box[1]), self.row_y(index, box[3])))
                cell.port(net, layer, box[0], y0, box[2], y1)

        # switch strip on vppn, mirrored under row 0
        gate, glv, (sw_gate, switch) = draw_strip("wl_driver_switch", self.stages["gate"], ("vss", "vppn"),
                                                  width=self.width, well_right=self.well_right)
        g_bar, g_line = _centres(glv)
        _join(gate, glv, sw_gate, switch)
        _wire(gate, "Metal2", switch.output[0], g_line, self.x_vdd, g_line)
        cell.instance(gate, (0, 0), "MX")
        gate_bottom = -glv.height

        # boost strip on vdd, mirrored under the switch strip
        boost, blv, (bst, kick) = draw_strip("wl_driver_boost", self.stages["boost"], ("vss", "vdd"),
                                             width=self.width, well_right=self.x_vdd + 600)
        _, b_line = _centres(blv)
        boost_stub = _stub(boost, blv, bst)
        _join(boost, blv, bst, kick)
        boost_top = gate_bottom - CONTROL_GAP
        cell.instance(boost, (0, boost_top), "MX")
        bottom = boost_top - blv.height
        cell.port("boost", "Metal2", 0, boost_top - boost_stub[3], boost_stub[2], boost_top - boost_stub[1])

        # bn up to the switch gate stage, through the gap between the control strips
        gap_y = gate_bottom - CONTROL_GAP // 2
        x_from, x_to = bst.output[0], sw_gate.input[0]
        _vertical(cell, "Metal2", x_from, boost_top - b_line - PAD_REACH, gap_y - HALF_WIRE)
        _wire(cell, "Metal2", x_from, gap_y, x_to, gap_y)
        _vertical(cell, "Metal2", x_to, gap_y - HALF_WIRE, -g_bar + PAD_REACH)

        # supply lines
        _vertical(cell, "Metal2", self.x_vdd, -g_line + HALF_WIRE, bottom - PAD_REACH)
        cell.place(via1, (self.x_vdd, bottom), lower=RAIL_VIA)
        cell.port("vdd", "Metal2", self.x_vdd - HALF_WIRE, bottom - PAD_REACH, self.x_vdd + HALF_WIRE, -g_line)
        _vertical(cell, "Metal2", self.x_vppn, gate_bottom - PAD_REACH, top)
        for y in [gate_bottom] + [index * pitch for index in range(1, self.rows, 2)]:
            cell.place(via1, (self.x_vppn, y), lower=RAIL_VIA)
        cell.port("vppn", "Metal2", self.x_vppn - HALF_WIRE, gate_bottom - PAD_REACH, self.x_vppn + HALF_WIRE, top)
        _vertical(cell, "Metal2", self.x_vss, boost_top - PAD_REACH, top + PAD_REACH)
        for y in [boost_top] + [index * pitch for index in range(0, self.rows + 1, 2)]:
            cell.place(via1, (self.x_vss, y), lower=RAIL_VIA)
        cell.port("vss", "Metal2", self.x_vss - HALF_WIRE, boost_top - PAD_REACH, self.x_vss + HALF_WIRE,
                  top + PAD_REACH)

        # boost capacitor over the rows, its plus pad over the vppn line
        w, l = self.cb
        drawing = mim.draw({"w": w, "l": l})
        plate = drawing.pins["minus"].xy
        pad = drawing.pins["plus"].xy
        pad_center = ((pad[0][0] + pad[1][0]) // 2, (pad[0][1] + pad[1][1]) // 2)
        origin = (0, snap(3 * pitch - pad_center[1]))
        if not pad[0][0] + PAD_REACH <= self.x_vppn <= pad[1][0] - PAD_REACH:
            raise ValueError(f"the plus pad of cb ({pad[0][0]} to {pad[1][0]} nm) does not lie over the vppn "
                             f"line at {self.x_vppn} nm")
        cell.place(mim, origin, w=w, l=l)
        stack = (self.x_vppn, origin[1] + pad_center[1])
        for via in (via2, via3, via4):
            cell.place(via, stack)
        for layer in ("Metal3", "Metal4"):
            cell.rect(layer, stack[0] - STACK // 2, stack[1] - STACK // 2, stack[0] + STACK // 2, stack[1] + STACK // 2)

        # kick up to a tab under the bottom plate
        plate_left, plate_bottom = origin[0] + plate[0][0], origin[1] + plate[0][1]
        plate_right = origin[0] + plate[1][0]
        kick_x, kick_y = kick.output[0], boost_top - b_line
        tab_x = min(max(kick_x, plate_left + TAB // 2), plate_right - TAB // 2)
        tab_y = plate_bottom - TAB // 2
        cell.rect("Metal5", tab_x - TAB // 2, plate_bottom - TAB, tab_x + TAB // 2, plate_bottom)
        cell.place(via4, (tab_x, tab_y))
        cell.place(via2, (kick_x, kick_y))
        cell.place(via3, (kick_x, kick_y))
        for layer in ("Metal2", "Metal3"):
            cell.rect(layer, kick_x - STACK // 2, kick_y - STACK // 2, kick_x + STACK // 2, kick_y + STACK // 2)
        _vertical(cell, "Metal4", kick_x, kick_y - PAD_REACH, tab_y + HALF_WIRE)
        _wire(cell, "Metal4", kick_x, tab_y, tab_x, tab_y)
        cell.port("kick", "Metal4", kick_x - HALF_WIRE, kick_y - PAD_REACH, kick_x + HALF_WIRE, tab_y)

        cell.rect("prBoundary", 0, bottom, self.width, top)
        self.bottom = bottom
        self.well_probes = [(self.x_vppn, gate_bottom)] + [(self.x_vppn, index * pitch)
                                                          for index in range(1, self.rows, 2)]
        return cell


def build(path, sizes=SIZES):
    driver = Driver(sizes)
    cell = driver.draw()
    cell.export(path)
    return driver


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
