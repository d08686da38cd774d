from dataclasses import dataclass

from nousel.bitcell import CONTACT, HALF, M1_END, M1_SPACE, PAD, RAIL, VIA1_INSIDE, snap
from nousel.layout import CellLayout
from nousel.tech.rules import RuleError, rule
from nousel.templates import contact_gate_space, geometry_of, nmos_row, ntap, pmos_row, poly_contact, ptap, via1

# Metal1 under a poly contact that also carries Via1, wide enough for M1.d
INPUT_HEIGHT = rule("V1.a") + 2 * rule("V1.c")
INPUT_HALF = snap(-(-rule("M1.d") // INPUT_HEIGHT) // 2)
INPUT_PAD = (-INPUT_HALF, -INPUT_HEIGHT // 2, INPUT_HALF, INPUT_HEIGHT // 2)
LINE = rule("V1.a") + 2 * rule("V1.c")
MARGIN = rule("Act.b") // 2
STAGE_SPACE = 400
WIRE = rule("Mn.a")
HALF_WIRE = WIRE // 2
PAD_REACH = rule("V1.a") // 2 + rule("Mn.c1")

# Metal1 patch under a Via1 that lands on a tap rail
RAIL_VIA = (-rule("V1.a") // 2 - rule("V1.c1"), -rule("V1.a") // 2 - rule("V1.c"),
            rule("V1.a") // 2 + rule("V1.c1"), rule("V1.a") // 2 + rule("V1.c"))


@dataclass(frozen=True)
class Stage:
    """One CMOS stage: fingers of equal width, sources on the rails, drains joined on the drain line.

    The NMOS fingers, if any, lie under the first PMOS fingers and share their gates.
    """

    name: str
    gate: str
    out: str
    p_width: int
    p_fingers: int
    n_width: int = 0
    n_fingers: int = 0
    length: int = 130
    kind: str = "inverter"
    second: str = ""

    def __post_init__(self):
        if self.p_fingers < 1:
            raise ValueError(f"stage {self.name} has no PMOS finger")
        if self.n_fingers > self.p_fingers:
            raise ValueError(f"stage {self.name} has more NMOS than PMOS fingers")
        if self.kind not in ("inverter", "nand", "nor"):
            raise ValueError(f"stage {self.name} is of unknown kind {self.kind}")
        if self.kind != "inverter" and (self.p_fingers, self.n_fingers) != (2, 2):
            raise ValueError(f"{self.kind} stage {self.name} needs one PMOS and one NMOS finger per input")
        if self.kind != "inverter" and not self.second:
            raise ValueError(f"{self.kind} stage {self.name} has no second input")

    @property
    def inputs(self):
        return [self.gate, self.second] if self.second else [self.gate]


def nand(name, a, b, out, p_width, n_width, length=130):
    return Stage(name, a, out, p_width, 2, n_width, 2, length, "nand", b)


def nor(name, a, b, out, p_width, n_width, length=130):
    return Stage(name, a, out, p_width, 2, n_width, 2, length, "nor", b)


@dataclass(frozen=True)
class Placed:
    stage: Stage
    contacts: list
    gates: list
    input: tuple
    output: tuple
    left: int
    right: int
    inputs: tuple = ()


@dataclass(frozen=True)
class Levels:
    """Heights in a strip, in nm above its ptap rail."""

    n_center: int
    bar: tuple
    line: tuple
    p_center: int
    height: int


def _reach(widths):
    return max([PAD, *widths]) // 2


def levels(stages, height=None):
    n_widths = [stage.n_width for stage in stages if stage.n_fingers]
    p_widths = [stage.p_width for stage in stages]
    n_reach = _reach(n_widths)
    p_reach = _reach(p_widths)
    contact_top = HALF + M1_END
    n_wide = max(n_widths, default=0) // 2
    tap_top = PAD // 2
    n_center = max(tap_top + rule("pSD.c1") + rule("pSD.d") + n_reach,
                   tap_top + rule("pSD.c1") + rule("pSD.j") + n_wide,
                   tap_top + rule("Gat.d") + rule("Gat.c") + n_wide,
                   HALF + rule("Cnt.f") + rule("Gat.c") + n_wide)
    n_center = snap(n_center)
    n_top = n_center + n_reach

    # the input pad clears the source metal below and its contact keeps Cnt.e to the diffusion
    bar_center = max(n_top + rule("Cnt.e") + HALF, n_center + contact_top + M1_SPACE - INPUT_PAD[1],
                     n_top + rule("Gat.d") + PAD // 2)
    bar_center = snap(bar_center)
    bar = (bar_center - PAD // 2, bar_center + PAD // 2)
    line_bottom = bar_center + INPUT_PAD[3] + M1_SPACE
    line = (line_bottom, line_bottom + LINE)

    p_wide = max(p_widths) // 2
    p_center = max(line[1] + M1_SPACE + contact_top,
                   n_top + 2 * rule("NW.c") + p_reach,
                   bar[1] + rule("Gat.d") + p_reach,
                   n_top + rule("pSD.j") + max(p_wide + rule("pSD.i"), PAD // 2 + rule("pSD.c")))
    p_center = snap(p_center)
    least = p_center + max(p_wide + rule("pSD.i"), PAD // 2 + rule("pSD.c")) + rule("pSD.d1") + PAD // 2
    if height is None:
        height = snap(least)
    elif height < least:
        raise RuleError("pSD.d1", f"a strip of {height} nm is below the {least} nm that its stages need")
    return Levels(n_center, bar, line, p_center, height)


def _spaces(stage, space):
    # the second input pad of a nand sits between its gates and must clear the first by Gat.b
    if stage.kind == "nand":
        pad = rule("Cnt.a") // 2 + rule("Cnt.d")
        return [max(space, snap(pad + rule("Gat.b") - rule("Cnt.a") // 2 + rule("grid") - 1)), space]
    return [space] * stage.p_fingers


def stage_width(stage, space):
    return geometry_of({"w": [stage.p_width] * stage.p_fingers, "l": stage.length, "margin": MARGIN,
                        "spaces": _spaces(stage, space)}).width


def _space(stages):
    widths = [stage.p_width for stage in stages] + [stage.n_width for stage in stages if stage.n_fingers]
    return max(max(contact_gate_space(width), rule("Gat.d") + rule("Cnt.c")) for width in widths)


def _internal_pad(low_limit, high_limit, upward):
    """Metal1 over a contact of an internal series node, grown away from the bar until M1.d holds."""
    height = -(-rule("M1.d") // CONTACT)
    height += -height % rule("grid")
    if upward:
        top = min(high_limit, -HALF - M1_END + height)
        if top + HALF + M1_END < height:
            raise RuleError("M1.d", f"an internal node pad of {top + HALF + M1_END} nm is below {height} nm")
        return (-HALF, -HALF - M1_END, HALF, top)
    bottom = max(low_limit, HALF + M1_END - height)
    if HALF + M1_END - bottom < height:
        raise RuleError("M1.d", f"an internal node pad of {HALF + M1_END - bottom} nm is below {height} nm")
    return (-HALF, bottom, HALF, HALF + M1_END)


def draw_gate(cell, stage, x, lv, space, rail_top):
    """A two-input nand or nor, one finger per input; both input pads and the output via exit downward."""
    spaces = _spaces(stage, space)
    widths = [stage.p_width] * 2
    row = geometry_of({"w": widths, "l": stage.length, "margin": MARGIN, "spaces": spaces})
    contacts = [x + c for c in row.contacts]
    gates = [x + g for g in row.gates]
    end = rule("Gat.c")
    source = (-HALF, -HALF - M1_END, HALF, rail_top - lv.p_center + RAIL // 2)
    drain = (-HALF, lv.line[0] - lv.p_center, HALF, HALF + M1_END)
    n_source = (-HALF, -lv.n_center - RAIL // 2, HALF, HALF + M1_END)
    n_drain = (-HALF, -HALF - M1_END, HALF, lv.line[1] - lv.n_center)
    if stage.kind == "nand":
        low = -lv.n_center + RAIL // 2 + M1_SPACE
        p_metal = [source, drain, source]
        n_metal = [n_source, _internal_pad(low, None, False), n_drain]
        pads, output, drains = (contacts[0], contacts[1]), contacts[2], (contacts[1], contacts[2])
    else:
        high = rail_top - lv.p_center - RAIL // 2 - M1_SPACE
        p_metal = [source, _internal_pad(None, high, True), drain]
        n_metal = [n_source, n_drain, n_source]
        pads, output, drains = (contacts[0], contacts[2]), contacts[1], (contacts[1], contacts[2])
    p_top = stage.p_width - stage.p_width // 2 + end
    cell.place(pmos_row, (x, lv.p_center), w=widths, l=stage.length, margin=MARGIN, spaces=spaces,
               poly=[(lv.bar[0] - lv.p_center, p_top)] * 2, sd_metal=p_metal)
    n_low = -stage.n_width // 2 - end
    cell.place(nmos_row, (x, lv.n_center), w=[stage.n_width] * 2, l=stage.length, margin=MARGIN,
               spaces=spaces, poly=[(n_low, lv.bar[1] - lv.n_center)] * 2, sd_metal=n_metal)

    # one bar and pad per input
    half_length = stage.length // 2
    bar_center = (lv.bar[0] + lv.bar[1]) // 2
    pad = PAD // 2
    cell.rect("GatPoly", pads[0] - pad, lv.bar[0], gates[0] + half_length, lv.bar[1])
    if stage.kind == "nand":
        cell.rect("GatPoly", pads[1] - pad, lv.bar[0], gates[1] + half_length, lv.bar[1])
    else:
        cell.rect("GatPoly", gates[1] - half_length, lv.bar[0], pads[1] + pad, lv.bar[1])
    for pad_x in pads:
        cell.place(poly_contact, (pad_x, bar_center), metal=INPUT_PAD)
        cell.place(via1, (pad_x, bar_center), lower=VIA1_INSIDE)

    # drain line and the output via
    reach = max(HALF, snap(-(-rule("M1.d") // LINE) // 2))
    cell.rect("Metal1", min(drains[0] - HALF, output - reach), lv.line[0], max(drains[1] + HALF, output + reach),
              lv.line[1])
    line_center = (lv.line[0] + lv.line[1]) // 2
    cell.place(via1, (output, line_center), lower=VIA1_INSIDE)
    inputs = tuple((pad_x, bar_center) for pad_x in pads)
    return Placed(stage, contacts, gates, inputs[0], (output, line_center), x, x + row.width, inputs)


def draw_stage(cell, stage, x, lv, space, rail_top):
    """Draw one stage with its left edge at x; returns its contacts, gates and via points."""
    if stage.kind != "inverter":
        return draw_gate(cell, stage, x, lv, space, rail_top)
    spaces = [space] * stage.p_fingers
    p_row = geometry_of({"w": [stage.p_width] * stage.p_fingers, "l": stage.length, "margin": MARGIN,
                         "spaces": spaces})
    contacts = [x + c for c in p_row.contacts]
    gates = [x + g for g in p_row.gates]
    end = rule("Gat.c")
    source_metal = (-HALF, -HALF - M1_END, HALF, rail_top - lv.p_center + RAIL // 2)
    drain_metal = (-HALF, lv.line[0] - lv.p_center, HALF, HALF + M1_END)
    p_top = stage.p_width - stage.p_width // 2 + end
    cell.place(pmos_row, (x, lv.p_center), w=[stage.p_width] * stage.p_fingers, l=stage.length, margin=MARGIN,
               spaces=spaces, poly=[(lv.bar[0] - lv.p_center, p_top)] * stage.p_fingers,
               sd_metal=[source_metal if index % 2 == 0 else drain_metal for index in range(len(contacts))])

    if stage.n_fingers:
        n_spaces = [space] * stage.n_fingers
        n_source = (-HALF, -lv.n_center - RAIL // 2, HALF, HALF + M1_END)
        n_drain = (-HALF, -HALF - M1_END, HALF, lv.line[1] - lv.n_center)
        n_low = -stage.n_width // 2 - end
        cell.place(nmos_row, (x, lv.n_center), w=[stage.n_width] * stage.n_fingers, l=stage.length,
                   margin=MARGIN, spaces=n_spaces, poly=[(n_low, lv.bar[1] - lv.n_center)] * stage.n_fingers,
                   sd_metal=[n_source if index % 2 == 0 else n_drain for index in range(stage.n_fingers + 1)])

    # gate bar with the input contact over the first source
    half_length = stage.length // 2
    cell.rect("GatPoly", contacts[0] - PAD // 2, lv.bar[0], gates[-1] + half_length, lv.bar[1])
    bar_center = (lv.bar[0] + lv.bar[1]) // 2
    cell.place(poly_contact, (contacts[0], bar_center), metal=INPUT_PAD)
    cell.place(via1, (contacts[0], bar_center), lower=VIA1_INSIDE)

    # drain line, at least M1.d in area
    drains = contacts[1::2]
    reach = max(HALF, snap(-(-rule("M1.d") // LINE) // 2))
    line_left = min(drains[0] - HALF, drains[-1] - reach)
    line_right = max(drains[-1] + HALF, drains[-1] + reach)
    cell.rect("Metal1", line_left, lv.line[0], line_right, lv.line[1])
    line_center = (lv.line[0] + lv.line[1]) // 2
    cell.place(via1, (drains[-1], line_center), lower=VIA1_INSIDE)
    return Placed(stage, contacts, gates, (contacts[0], bar_center), (drains[-1], line_center),
                  x, x + p_row.width, ((contacts[0], bar_center),))


def draw_strip(name, stages, rails, width=None, well_right=None, height=None, stage_space=STAGE_SPACE, start=0):
    """A strip of stages between a ptap rail at y = 0 and an ntap rail at the top.

    rails names the nets of the ptap and the ntap. Returns the cell, its levels and the placed stages.
    """
    lv = levels(stages, height)
    space = _space(stages)
    cell = CellLayout(name, labels=False)
    placed = []
    x = start
    for stage in stages:
        placed.append(draw_stage(cell, stage, x, lv, space, lv.height))
        x = placed[-1].right + stage_space
    core = placed[-1].right
    width = core if width is None else width
    well_right = width if well_right is None else well_right
    if width < core or well_right > width:
        raise ValueError(f"strip {name} needs {core} nm but is {width} nm wide")

    # one pSD over every PMOS row, so that no notch is left between stages
    p_reach = max(max(PAD // 2 + rule("pSD.c"), stage.p_width // 2 + rule("pSD.i")) for stage in stages)
    cell.rect("pSD", placed[0].contacts[0] - PAD // 2 - rule("pSD.c"), lv.p_center - p_reach,
              placed[-1].contacts[-1] + PAD // 2 + rule("pSD.c"), lv.p_center + p_reach)

    # rails and well
    ptap_net, ntap_net = rails
    cell.place(ptap, (MARGIN, 0), length=width - 2 * MARGIN, rail=RAIL, net=ptap_net)
    well_tie = rule("NW.e")
    cell.place(ntap, (well_tie, lv.height), length=well_right - 2 * well_tie, rail=RAIL, net=ntap_net)
    well_bottom = lv.p_center - _reach([stage.p_width for stage in stages]) - rule("NW.c")
    cell.rect("NWell", 0, well_bottom, well_right, lv.height + PAD // 2 + well_tie)
    cell.rect("prBoundary", 0, 0, width, lv.height)
    return cell, lv, placed


def core_width(stages, stage_space=STAGE_SPACE):
    space = _space(stages)
    return sum(stage_width(stage, space) for stage in stages) + stage_space * (len(stages) - 1)


def wire(cell, layer, x0, y0, x1, y1):
    cell.rect(layer, min(x0, x1) - HALF_WIRE, min(y0, y1) - HALF_WIRE, max(x0, x1) + HALF_WIRE,
              max(y0, y1) + HALF_WIRE)


def vertical(cell, layer, x, y0, y1):
    cell.rect(layer, x - HALF_WIRE, min(y0, y1), x + HALF_WIRE, max(y0, y1))


def centres(lv):
    return (lv.bar[0] + lv.bar[1]) // 2, (lv.line[0] + lv.line[1]) // 2


def join(strip, lv, source, sink):
    """Metal2 from one stage's output on the drain line to the next stage's input on the bar."""
    bar, line = centres(lv)
    wire(strip, "Metal2", source.output[0], line, sink.input[0], line)
    vertical(strip, "Metal2", sink.input[0], bar - PAD_REACH, line + HALF_WIRE)


def strip_pins(placed, joins=()):
    """(net, x, y) of every input and output that leaves the strip, in the strip's own coordinates.

    A net in joins runs inside the strip from its driver to the first input of the next stage.
    """
    found = []
    for item in placed:
        for net, point in zip(item.stage.inputs, item.inputs):
            if net in joins and item.stage.inputs[0] == net:
                continue
            found.append((net, point[0], point[1]))
        if item.stage.out not in joins:
            found.append((item.stage.out, item.output[0], item.output[1]))
    return found


def join_all(strip, lv, placed, joins):
    for item in placed:
        if item.stage.out in joins:
            sink = next(other for other in placed if other.stage.inputs[0] == item.stage.out)
            join(strip, lv, item, sink)


def stubs(cell, placed, joins, origin, edge, mirrored=False):
    """Metal2 from every pin of a placed strip to the channel edge at y = edge."""
    for net, x, y in strip_pins(placed, joins):
        vertical(cell, "Metal2", x, origin - y if mirrored else origin + y, edge)
