from dataclasses import dataclass

from nousel.bitcell import HALF, M1_END, M1_SPACE, PAD, RAIL, VIA1_INSIDE, snap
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

    def __post_init__(self):
        if self.p_fingers < 1:
            raise ValueError(f"stage {self.name} has no PMOS finger")
        if self.n_fingers > self.p_fingers:
            raise ValueError(f"stage {self.name} has more NMOS than PMOS fingers")


@dataclass(frozen=True)
class Placed:
    stage: Stage
    contacts: list
    gates: list
    input: tuple
    output: tuple
    left: int
    right: int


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


def stage_width(stage, space):
    return geometry_of({"w": [stage.p_width] * stage.p_fingers, "l": stage.length, "margin": MARGIN,
                        "spaces": [space] * stage.p_fingers}).width


def _space(stages):
    widths = [stage.p_width for stage in stages] + [stage.n_width for stage in stages if stage.n_fingers]
    return max(max(contact_gate_space(width), rule("Gat.d") + rule("Cnt.c")) for width in widths)


def draw_stage(cell, stage, x, lv, space, rail_top):
    """Draw one stage with its left edge at x; returns its contacts, gates and via points."""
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
                  x, x + p_row.width)


def draw_strip(name, stages, rails, width=None, well_right=None, height=None):
    """A strip of stages between a ptap rail at y = 0 and an ntap rail at the top.

    rails names the nets of the ptap and the ntap. Returns the cell, its levels and the placed stages.
    """
    lv = levels(stages, height)
    space = _space(stages)
    cell = CellLayout(name, labels=False)
    placed = []
    x = 0
    for stage in stages:
        placed.append(draw_stage(cell, stage, x, lv, space, lv.height))
        x = placed[-1].right + STAGE_SPACE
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


def core_width(stages):
    space = _space(stages)
    return sum(stage_width(stage, space) for stage in stages) + STAGE_SPACE * (len(stages) - 1)
