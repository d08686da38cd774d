from dataclasses import dataclass

from nousel.bitcell import HALF, M1_END, PAD, RAIL, VIA1_INSIDE, snap
from nousel.layout import CellLayout
from nousel.route import WIRE_PITCH
from nousel.strip import HALF_WIRE, INPUT_PAD, MARGIN, vertical
from nousel.tech.rules import RuleError, rule
from nousel.templates import geometry_of, nmos_row, ntap, pmos_row, poly_contact, ptap, via1

# Metal1 over a source or drain contact that carries Via1
CONTACT_PAD = (-rule("V1.a") // 2 - rule("V1.c"), -215, rule("V1.a") // 2 + rule("V1.c"), 215)
POLY_HALF = rule("Cnt.a") // 2 + rule("Cnt.d")
VIA_REACH = rule("V1.a") // 2 + rule("Mn.c1")
PIN_PITCH = WIRE_PITCH


@dataclass(frozen=True)
class Device:
    """One MOS row of equal fingers with one gate net.

    contacts names the net of every source or drain contact from left to right, x is the left edge
    of the row and pad the x of the gate's poly contact on the bar above the row.
    """

    name: str
    gate: str
    contacts: tuple
    width: int
    x: int
    pad: int
    length: int = 130

    @property
    def fingers(self):
        return len(self.contacts) - 1

    def geometry(self):
        if self.fingers < 1:
            raise ValueError(f"device {self.name} needs at least two contacts")
        return geometry_of({"w": [self.width] * self.fingers, "l": self.length, "margin": MARGIN})


@dataclass(frozen=True)
class Levels:
    """Heights above the rail centre: row centre, gate bar centre and the pin edge."""

    row: int
    bar: int
    top: int


def levels(kind, widths):
    wide = max(widths) // 2
    reach = max(PAD, max(widths)) // 2
    contact_clear = RAIL // 2 + rule("M1.b") - CONTACT_PAD[1]
    if kind == "nmos":
        row = max(PAD // 2 + rule("pSD.c1") + rule("pSD.d") + reach, PAD // 2 + rule("pSD.c1") + rule("pSD.j") + wide,
                  PAD // 2 + rule("Gat.d") + rule("Gat.c") + wide, HALF + rule("Cnt.f") + rule("Gat.c") + wide)
    else:
        row = max(wide + rule("pSD.i"), PAD // 2 + rule("pSD.c")) + rule("pSD.d1") + PAD // 2
    row = snap(max(row, contact_clear))
    bar = snap(row + max(CONTACT_PAD[3] + rule("M1.b") - INPUT_PAD[1], wide + rule("Gat.d") + POLY_HALF,
                         wide + rule("Cnt.e") + rule("Cnt.a") // 2))
    top = snap(bar + POLY_HALF + rule("Gat.b"))
    return Levels(row, bar, top)


def _check_pins(pins, name):
    xs = sorted(pins, key=lambda pin: pin[1])
    for (net, x), (other, other_x) in zip(xs, xs[1:]):
        if other_x - x < PIN_PITCH and not (net == other and other_x == x):
            raise RuleError("Mn.b", f"pins of {net} and {other} at x = {x} and {other_x} nm in {name} are closer "
                            f"than {PIN_PITCH} nm")


def draw_rows(name, kind, devices, rail_net, width, through=()):
    """A strip of devices over a tap rail at y = 0, with every gate and every contact that is not on
    the rail leaving upward on Metal2 at the strip's top.

    Contacts of the nets in through get a Metal2 wire over the whole strip instead of a pin.
    Returns the cell, its levels and the pins as (net, x).
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"row kind {kind} is neither nmos nor pmos")
    if not devices:
        raise ValueError(f"strip {name} holds no device")
    lv = levels(kind, [device.width for device in devices])
    cell = CellLayout(name, labels=False)
    template = nmos_row if kind == "nmos" else pmos_row
    pins = []
    through_x = []
    pads = set()
    spans = []
    bars = []

    for device in devices:
        geometry = device.geometry()
        contacts = [device.x + x for x in geometry.contacts]
        gates = [device.x + x for x in geometry.gates]
        if contacts[0] - PAD // 2 - MARGIN < 0 or contacts[-1] + PAD // 2 + MARGIN > width:
            raise ValueError(f"device {device.name} at x = {device.x} nm leaves the strip of {width} nm")
        for left, right in spans:
            if device.x < right and device.x + geometry.width > left:
                raise ValueError(f"device {device.name} at x = {device.x} nm overlaps another row in {name}")
        spans.append((device.x, device.x + geometry.width))

        metal = []
        for net, x in zip(device.contacts, contacts):
            if net == rail_net:
                metal.append((-HALF, -lv.row - RAIL // 2, HALF, HALF + M1_END))
                continue
            metal.append(CONTACT_PAD)
            cell.place(via1, (x, lv.row))
            if net in through:
                through_x.append((net, x))
            else:
                vertical(cell, "Metal2", x, lv.row - VIA_REACH, lv.top)
                pins.append((net, x))
        high = lv.bar + POLY_HALF - lv.row
        low = -device.width // 2 - rule("Gat.c")
        cell.place(template, (device.x, lv.row), w=[device.width] * device.fingers, l=device.length,
                   margin=MARGIN, poly=[(low, high)] * device.fingers, sd_metal=metal)

        # gate bar out to the pad
        left = min(gates[0] - device.length // 2, device.pad - POLY_HALF)
        right = max(gates[-1] + device.length // 2, device.pad + POLY_HALF)
        for other, (other_left, other_right) in bars:
            if other != device.gate and left < other_right + rule("Gat.b") and other_left < right + rule("Gat.b"):
                raise RuleError("Gat.b", f"the gate bars of {device.gate} and {other} in {name} are closer than "
                                f"{rule('Gat.b')} nm")
        bars.append((device.gate, (left, right)))
        cell.rect("GatPoly", left, lv.bar - POLY_HALF, right, lv.bar + POLY_HALF)
        if device.pad in pads:
            continue
        pads.add(device.pad)
        cell.place(poly_contact, (device.pad, lv.bar), metal=INPUT_PAD)
        cell.place(via1, (device.pad, lv.bar), lower=VIA1_INSIDE)
        vertical(cell, "Metal2", device.pad, lv.bar - VIA_REACH, lv.top)
        pins.append((device.gate, device.pad))

    _check_pins(pins + through_x, name)
    for net, x in through_x:
        vertical(cell, "Metal2", x, 0, lv.top)

    # rail, implant and well over the whole strip
    if kind == "nmos":
        cell.place(ptap, (MARGIN, 0), length=width - 2 * MARGIN, rail=RAIL, net=rail_net)
    else:
        tie = rule("NW.e")
        cell.place(ntap, (tie, 0), length=width - 2 * tie, rail=RAIL, net=rail_net)
        wide = max(device.width for device in devices) // 2
        reach = max(PAD // 2 + rule("pSD.c"), wide + rule("pSD.i"))
        first = min(span[0] for span in spans) + MARGIN
        last = max(span[1] for span in spans) - MARGIN
        cell.rect("pSD", first - rule("pSD.c"), lv.row - reach, last + rule("pSD.c"), lv.row + reach)
        cell.rect("NWell", 0, -PAD // 2 - tie, width, lv.row + wide + rule("NW.c"))
    cell.rect("prBoundary", 0, 0, width, lv.top)
    return cell, lv, pins
