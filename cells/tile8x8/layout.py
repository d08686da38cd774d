import klayout.db as db

from cells.bitcell8t import layout as bitcell8t
from cells.cal_driver import layout as cal_driver
from cells.column import layout as column
from cells.wl_driver import layout as wl_driver
from nousel.floorplan import Block, check, free_spans, join
from nousel.layout import CellLayout
from nousel.route import HORIZONTAL_PAD, TRACK_PITCH, VERTICAL_PAD
from nousel.tech.rules import rule
from nousel.templates import Array, via2, via3
from nousel.templates.array import fill_implants

NAME = "tile8x8"
ROWS = COLUMNS = 8
GROUPS = 4

WIRE = rule("Mn.a")
SPACE = rule("Mn.b")
SUPPLY = 1000
JUMPER = 300
# the driver's bottom rail and the column's top rail are both vdd ntap rails, kept apart so that their
# contacts do not merge
RAIL_GAP = 600
MARGIN = 1000
STUBS = 3

# nets that the column block and the CAL driver share, on the bus at the left
SHARED = ["rd", "wr"] + [f"col_en[{group}]" for group in range(GROUPS)]
COLUMN_ONLY = ["pre_n", "sae", "din[0]", "din[1]", "dout[0]", "dout[1]"]
DRIVER_INPUTS = [f"wl_en[{row}]" for row in range(ROWS)] + ["boost"]


def _centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def _pick(spans, count, what):
    """count centres spread over the free spans, on the grid."""
    step = rule("grid")
    usable = [(-(-low // step) * step, high // step * step) for low, high in spans]
    usable = [(low, high) for low, high in usable if low <= high]
    if len(usable) < count:
        raise ValueError(f"{what}: {len(usable)} free spans for {count} stubs")
    chosen = [usable[round(index * (len(usable) - 1) / max(count - 1, 1))] for index in range(count)]
    return sorted({(low + high) // 2 // step * step for low, high in chosen})


class Tile:
    """The array with the wordline driver at its left, the CAL driver above and the column block below."""

    def __init__(self):
        cell, _ = bitcell8t.draw(labels=False)
        self.array = Array(cell, ROWS, COLUMNS, "array8x8")
        self.wl = wl_driver.Driver()
        self.cal = cal_driver.Driver()
        self.column = column.Column()

    def place(self):
        array = Block("array8x8", self.array.layout, (0, 0))
        wl_cell = self.wl.draw()
        wl = Block("wl_driver", wl_cell, (-self.wl.width, 0))
        cal_cell = self.cal.draw()
        column_cell = self.column.draw()

        # the column and the CAL driver on the array's bitline and CAL tracks
        column_x = array.port("bl[0]")[0] - Block("column", column_cell, (0, 0)).port("bl[0]")[0]
        cal_x = array.port("cal[0]")[0] - Block("cal_driver", cal_cell, (0, 0)).port("cal[0]")[0]
        column_top = Block("column", column_cell, (0, 0)).box[3]
        cal_bottom = Block("cal_driver", cal_cell, (0, 0)).box[1]
        column_block = Block("column", column_cell, (column_x, wl.box[1] - RAIL_GAP - column_top))
        cal_block = Block("cal_driver", cal_cell, (cal_x, array.box[3] - cal_bottom))
        return [array, wl, cal_block, column_block]

    def draw(self, blocks=None):
        blocks = blocks or self.place()
        check(blocks)
        self.blocks = {block.name: block for block in blocks}
        cell = CellLayout(NAME)
        for block in blocks:
            cell.instance(block.cell, block.origin)
        array, wl, cal, col = (self.blocks[name] for name in ("array8x8", "wl_driver", "cal_driver", "column"))

        self._bitlines(cell, array, col)
        self._cal_lines(cell, array, cal)
        self._wordlines(cell, array, wl)
        left = self._bus(cell, wl, cal, col)
        right = self._vdd_link(cell, array, wl, col)
        self._ports(cell, left, wl, cal, col)

        bottom, top = col.box[1], cal.box[3]
        cell.rect("prBoundary", left, bottom, right, top)
        fill_implants(cell)
        self.box = (left, bottom, right, top)
        self.well_probes = [(x + wl.origin[0], y + wl.origin[1]) for x, y in self.wl.well_probes]
        self.isolated_probe = (self.cal.well_probe[0] + cal.origin[0], self.cal.well_probe[1] + cal.origin[1])
        return cell

    def _bitlines(self, cell, array, col):
        for index in range(COLUMNS):
            for net in (f"bl[{index}]", f"blb[{index}]"):
                pin, track = col.port(net), array.port(net)
                if pin[0] != track[0] or pin[2] != track[2]:
                    raise ValueError(f"{net} of the column at {pin} is off the array's track at {track}")
                x = (pin[0] + pin[2]) // 2
                join(cell, "Metal2", (x, pin[1]), (x, track[1] + WIRE), pin[2] - pin[0])

    def _cal_lines(self, cell, array, cal):
        pins = [(net, box) for group in range(GROUPS) for net in [f"cal[{group}]"]
                for _, box in cal.ports(net)]
        for index in range(COLUMNS):
            track = array.port(f"cal[{index}]")
            x = (track[0] + track[2]) // 2
            net, pin = next(((net, box) for net, box in pins if box[0] <= x <= box[2]), (None, None))
            if net != f"cal[{index % GROUPS}]":
                raise ValueError(f"column {index} of the array has no pin of cal[{index % GROUPS}] above it")
            join(cell, "Metal2", (x, track[3] - WIRE), (x, pin[3]), track[2] - track[0])

    def _wordlines(self, cell, array, wl):
        for row in range(ROWS):
            pin, track = wl.port(f"wl[{row}]"), array.port(f"wl[{row}]")
            if (pin[1], pin[3]) != (track[1], track[3]):
                raise ValueError(f"wl[{row}] of the driver at {pin} is off the array's track at {track}")
            y = (pin[1] + pin[3]) // 2
            join(cell, "Metal3", (pin[0], y), (track[0] + 2 * WIRE, y), pin[3] - pin[1])

    def _bus(self, cell, wl, cal, col):
        """Metal4 lines left of the driver for the shared inputs and the supplies, with Metal3 stubs."""
        x = wl.box[0] - MARGIN - WIRE // 2
        lines = {}
        for net in SHARED:
            lines[net] = (x, WIRE)
            x -= TRACK_PITCH
        x -= SUPPLY // 2 - WIRE // 2 + SPACE
        for net in ("vdd", "vss"):
            lines[net] = (x, SUPPLY)
            x -= SUPPLY + 2 * SPACE
        left = min(x - width // 2 for x, width in lines.values()) - MARGIN
        self.lines = lines

        reach = {net: [] for net in lines}
        for block in (col, cal):
            for net in SHARED:
                pin = block.port(net, "Metal3")
                y = (pin[1] + pin[3]) // 2
                self._stub(cell, lines[net], (pin[0] + pin[2]) // 2, y)
                reach[net].append(y)

        # supply stubs land on the blocks' own Metal2 supply lines
        for block in (col, cal):
            taken = block.region("Metal3")
            for net in ("vdd", "vss"):
                line = block.port(net, "Metal2")
                target = (line[0] + line[2]) // 2
                spans = free_spans(taken, block.box[0], target + TRACK_PITCH, line[1] + TRACK_PITCH,
                                   line[3] - TRACK_PITCH, WIRE, SPACE)
                for y in _pick(spans, STUBS, f"{net} of {block.name}"):
                    self._stub(cell, lines[net], target, y, lower=True)
                    taken += self._taken(target, y, block.box[0])
                    reach[net].append(y)

        line = wl.port("vss", "Metal2")
        target = (line[0] + line[2]) // 2
        taken = wl.region("Metal3") + wl.region("Metal4")
        spans = free_spans(taken, wl.box[0], target + TRACK_PITCH, line[1] + TRACK_PITCH, line[3] - TRACK_PITCH,
                           WIRE, SPACE)
        for y in _pick(spans, STUBS, "vss of wl_driver"):
            self._stub(cell, lines["vss"], target, y, lower=True)
            reach["vss"].append(y)

        for net, (x, width) in lines.items():
            low, high = min(reach[net]), max(reach[net])
            join(cell, "Metal4", (x, low - width // 2), (x, high + width // 2), width, net=net)
        return left

    def _taken(self, x, y, left):
        return db.Region(db.Box(left, y - WIRE // 2, x + TRACK_PITCH, y + WIRE // 2))

    def _stub(self, cell, line, x, y, lower=False):
        bus_x, width = line
        join(cell, "Metal3", (bus_x, y), (x, y), WIRE)
        cell.place(via3, (bus_x, y), lower=HORIZONTAL_PAD)
        if lower:
            cell.place(via2, (x, y), lower=VERTICAL_PAD, upper=HORIZONTAL_PAD)

    def _vdd_link(self, cell, array, wl, col):
        """The array's vdd strap and the driver's bottom rail down to the column's top rail, all vdd."""
        top = col.box[3]
        rail = next(polygon.bbox() for polygon in col.region("Metal1").each()
                    if polygon.bbox().bottom <= top <= polygon.bbox().top)
        width = rule("M1.a")
        strap = self.array.straps["vdd"]
        rails = [box for layer, box in array.ports("vdd", "Metal1")]
        first = min((box[1] + box[3]) // 2 for box in rails)
        join(cell, "Metal1", (strap, first), (strap, top - width // 2), width)
        join(cell, "Metal1", (rail.right - width, top), (strap + width // 2, top), width)
        for x in (wl.box[0] + JUMPER, (wl.box[0] + wl.box[2]) // 2, wl.box[2] - JUMPER):
            x = max(x, col.box[0] + JUMPER)
            join(cell, "Metal1", (x, top), (x, wl.box[1]), JUMPER)
        return strap + width // 2 + MARGIN

    def _ports(self, cell, left, wl, cal, col):
        for net in DRIVER_INPUTS:
            pin = wl.port(net)
            y = (pin[1] + pin[3]) // 2
            join(cell, "Metal2", (left, y), (pin[2], y), pin[3] - pin[1], net=net)
        for net in COLUMN_ONLY:
            pin = col.port(net)
            y = (pin[1] + pin[3]) // 2
            join(cell, "Metal3", (left, y), (pin[2], y), pin[3] - pin[1], net=net)
        cell.port("vppn", "Metal2", *wl.port("vppn", "Metal2"))
        cell.port("vn", "Metal4", *cal.port("vn", "Metal4"))


    def keepouts(self):
        """Boxes in um that fill keeps off on every layer: the bitcells, the wordline driver and the isolated well."""
        boxes = [self.blocks["array8x8"].box, self.blocks["wl_driver"].box,
                 self.blocks["cal_driver"].region("nBuLay").bbox()]
        boxes = [box if isinstance(box, tuple) else (box.left, box.bottom, box.right, box.top) for box in boxes]
        return {"all": [[value / 1000 for value in box] for box in boxes]}


def build(path):
    tile = Tile()
    cell = tile.draw()
    cell.export(path)
    return tile


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
