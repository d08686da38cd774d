from dataclasses import dataclass

from nousel.tech.rules import RuleError, rule
from nousel.templates import ntap, poly_contact, ptap, via1, via2

PAD = rule("Cnt.a") + 2 * rule("Cnt.c")
CONTACT = rule("Cnt.a")
HALF = CONTACT // 2
RAIL = rule("M1.a")
M1_SPACE = rule("M1.b")
M1_END = rule("M1.c1")
MN_WIDTH = rule("Mn.a")
MN_SPACE = rule("Mn.b")
VIA = rule("V1.a")
VIA_HALF = VIA // 2
FOOT = CONTACT + 2 * M1_END

# Metal2 landing pad of a via stack, square and just over the minimum area
STACK_PAD = 380

# Metal1 under a Via1 that lands on a larger Metal1 shape
VIA1_INSIDE = (-VIA_HALF - rule("V1.c"), -VIA_HALF - rule("V1.c"), VIA_HALF + rule("V1.c"), VIA_HALF + rule("V1.c"))


def snap(value):
    grid = rule("grid")
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Stack:
    """Vertical positions shared by both bitcells, in nm above the bottom edge."""

    wl_metal: tuple
    wl_contact: int
    wl_via: int
    n_bottom: int


def bottom_stack():
    # the WL gate contact sits between the ptap rail and the NMOS row, and its Metal1 must
    # also carry Via1, so it is set by the rail spacing rather than by Cnt.e alone
    metal_bottom = RAIL // 2 + M1_SPACE
    metal_top = metal_bottom + VIA + 2 * rule("V1.c")
    contact_bottom = max(PAD // 2 + rule("Cnt.e"), metal_bottom)
    contact_top = contact_bottom + CONTACT
    n_bottom = contact_top + rule("Cnt.e")
    foot_bottom = n_bottom + rule("Cnt.c")
    if foot_bottom - metal_top < M1_SPACE:
        n_bottom += M1_SPACE - (foot_bottom - metal_top)
    return Stack((metal_bottom, metal_top), (contact_bottom + contact_top) // 2,
                 (metal_bottom + metal_top) // 2, n_bottom)


def draw_taps(cell, width, height):
    # the ntap stops NW.e inside the cell edge, so its well ends at the cell boundary
    p_margin, n_margin = rule("Act.b") // 2, rule("NW.e")
    cell.place(ptap, (p_margin, 0), length=width - 2 * p_margin, rail=RAIL, net="vss")
    cell.place(ntap, (n_margin, height), length=width - 2 * n_margin, rail=RAIL, net="vdd")
    cell.port("vss", "Metal1", p_margin, -RAIL // 2, width - p_margin, RAIL // 2)
    cell.port("vdd", "Metal1", n_margin, height - RAIL // 2, width - n_margin, height + RAIL // 2)


def wl_stack(cell, stack, gate_x, via_x, pad_bottom=None):
    """Access gate contact below the NMOS row, up to the Metal3 wordline."""
    cell.place(poly_contact, (gate_x, stack.wl_contact))
    low, high = stack.wl_metal
    left = min(gate_x - HALF, via_x - VIA_HALF) - M1_END
    right = max(gate_x + HALF, via_x + VIA_HALF) + M1_END
    cell.rect("Metal1", left, low, right, high)
    half = STACK_PAD // 2
    bottom = -half if pad_bottom is None else pad_bottom - stack.wl_via
    landing = (-half, bottom, half, bottom + STACK_PAD)
    cell.place(via1, (via_x, stack.wl_via), lower=VIA1_INSIDE, upper=landing)
    cell.place(via2, (via_x, stack.wl_via), lower=landing)


def wordline(cell, stack, width):
    y = stack.wl_via
    low, high = y - VIA_HALF - rule("Vn.c"), y + VIA_HALF + rule("Vn.c")
    high = max(high, low + MN_WIDTH)
    cell.rect("Metal3", 0, low, width, high)
    cell.port("wl", "Metal3", 0, low, width, high)


def bitline(cell, net, x, height):
    half = MN_WIDTH // 2
    cell.rect("Metal2", x - half, 0, x + half, height)
    cell.port(net, "Metal2", x - half, 0, x + half, height)


def bitline_contact(cell, x, n_center):
    """Via1 on a bitline contact, with a Metal1 pad of the minimum area."""
    width = FOOT
    height = snap(-(-rule("M1.d") // width))
    bottom = n_center - HALF
    cell.rect("Metal1", x - width // 2, bottom, x + width // 2, bottom + height)
    via_bottom = bottom + rule("V1.c1") + 40
    cell.place(via1, (x, via_bottom + VIA_HALF))
    return bottom + height


def check_aligned(what, first, second):
    if first != second:
        raise RuleError("grid", f"{what} at {first} nm and {second} nm do not line up, so the "
                        f"shared gate poly cannot be drawn straight")


def row_reach(widths):
    return max(PAD, max(widths)) // 2

