from dataclasses import dataclass

from nousel.tech.rules import RuleError, check_grid, check_min, rule
from nousel.templates.base import Drawing, make_template

PAD = rule("Cnt.a") + 2 * rule("Cnt.c")
HALF_CONTACT = rule("Cnt.a") // 2


def contact_gate_space(width):
    """Contact to gate edge; a pad wider than the gate strip must clear the poly by Gat.d."""
    if width >= PAD:
        return rule("Cnt.f")
    return max(rule("Cnt.f"), rule("Gat.d") + rule("Cnt.c"))


@dataclass(frozen=True)
class RowGeometry:
    contacts: list
    gates: list
    width: int
    pad: int


def least_spaces(widths):
    """Least contact to gate space of each gate of a row.

    A gate wider than the pads keeps its diffusion out to the pad edges, so the poly end of a
    narrower neighbour beside that pad must clear it by Gat.d as well.
    """
    least = []
    for index, width in enumerate(widths):
        neighbours = widths[max(index - 1, 0):index] + widths[index + 1:index + 2]
        if any(other > max(width, PAD) for other in neighbours):
            least.append(max(contact_gate_space(width), rule("Gat.d") + rule("Cnt.c")))
        else:
            least.append(contact_gate_space(width))
    return least


def gate_spaces(widths, spaces=None):
    """Contact to gate space of each gate, the rule value unless a wider one is asked for."""
    least = least_spaces(widths)
    if spaces is None:
        return least
    if len(spaces) != len(widths):
        raise ValueError(f"{len(spaces)} contact spaces given for {len(widths)} gates")
    for index, (space, limit) in enumerate(zip(spaces, least)):
        check_grid(space, f"gate {index} contact space")
        if space < limit:
            name = "Cnt.f" if limit == rule("Cnt.f") else "Gat.d"
            raise RuleError(name, f"gate {index} contact space of {space} nm is below {limit} nm")
    return list(spaces)


def row_geometry(widths, length, margin, spaces=None):
    x = margin + PAD // 2
    contacts, gates = [x], []
    for width, space in zip(widths, gate_spaces(widths, spaces)):
        gate = x + HALF_CONTACT + space + length // 2
        x = gate + length // 2 + space + HALF_CONTACT
        gates.append(gate)
        contacts.append(x)
    return RowGeometry(contacts, gates, x + PAD // 2 + margin, PAD)


def _default_extent(width, length):
    grid = rule("grid")
    reach = -(-rule("Gat.e") // length) // 2
    reach = max(reach + (-reach) % grid, width // 2 + rule("Gat.c"))
    return -reach, reach


def _check(params):
    widths = params["w"]
    if isinstance(widths, int):
        widths = [widths] * params["fingers"]
    if not widths:
        raise RuleError("Act.a", "a MOS row needs at least one gate")
    for index, width in enumerate(widths):
        check_grid(width, f"gate {index} width")
        check_min(width, "Act.a", f"gate {index} width")
    length = check_min(check_grid(params["l"], "gate length"), "Gat.a", "gate length")
    if length % (2 * rule("grid")):
        raise RuleError("grid", f"gate length of {length} nm puts the gate edges off the drawing grid")
    return list(widths), length


def draw_row(params):
    kind = params["kind"]
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"MOS row kind {kind} is neither nmos nor pmos")
    widths, length = _check(params)
    geometry = row_geometry(widths, length, params["margin"], params["spaces"])
    drawing = Drawing()
    half = PAD // 2
    top = max(max(widths) // 2, half)

    # diffusion
    for index, width in enumerate(widths):
        left, right = geometry.contacts[index], geometry.contacts[index + 1]
        # a gate wider than the pads keeps its full width out to the pad edges (Act.c)
        if width > PAD:
            left, right = left - half, right + half
        drawing.rect("Activ", left, -width // 2, right, width - width // 2)
    for x in geometry.contacts:
        drawing.rect("Activ", x - half, -half, x + half, half)

    # gates
    extents = params["poly"] or [None] * len(widths)
    if len(extents) != len(widths):
        raise ValueError(f"{len(extents)} poly extents given for {len(widths)} gates")
    for index, (gate, width) in enumerate(zip(geometry.gates, widths)):
        low, high = extents[index] or _default_extent(width, length)
        if -width // 2 - low < rule("Gat.c") or high - (width - width // 2) < rule("Gat.c"):
            raise RuleError("Gat.c", f"gate {index} extends less than {rule('Gat.c')} nm over Activ")
        if (high - low) * length < rule("Gat.e"):
            raise RuleError("Gat.e", f"gate {index} poly of {(high - low) * length} nm2 is below "
                            f"the minimum area of {rule('Gat.e')} nm2")
        x0, x1 = gate - length // 2, gate + length // 2
        drawing.rect("GatPoly", x0, low, x1, high)
        drawing.pin(f"g{index}", "GatPoly", x0, low, x1, high)

    # source and drain contacts
    metal = params["sd_metal"] or [None] * len(geometry.contacts)
    if len(metal) != len(geometry.contacts):
        raise ValueError(f"{len(metal)} contact metals given for {len(geometry.contacts)} contacts")
    for index, x in enumerate(geometry.contacts):
        c = HALF_CONTACT
        drawing.rect("Cont", x - c, -c, x + c, c)
        x0, y0, x1, y1 = metal[index] or (-c, -c - rule("M1.c1"), c, c + rule("M1.c1"))
        drawing.rect("Metal1", x + x0, y0, x + x1, y1)
        drawing.pin(f"sd{index}", "Metal1", x + x0, y0, x + x1, y1)

    # implants and well
    if kind == "pmos":
        left, right = geometry.contacts[0] - half, geometry.contacts[-1] + half
        reach = max(half + rule("pSD.c"), max(widths) // 2 + rule("pSD.i"))
        drawing.rect("pSD", left - rule("pSD.c"), -reach, right + rule("pSD.c"), reach)
        well = rule("NW.c")
        drawing.rect("NWell", left - well, -top - well, right + well, top + well)
    return drawing


MOS_DEFAULTS = {"kind": "nmos", "w": 150, "l": 130, "fingers": 1, "margin": rule("Act.b") // 2,
                "poly": None, "sd_metal": None, "spaces": None}

nmos_row = make_template("nmos_row", draw_row, dict(MOS_DEFAULTS, kind="nmos"))
pmos_row = make_template("pmos_row", draw_row, dict(MOS_DEFAULTS, kind="pmos"))


def geometry_of(params):
    merged = dict(MOS_DEFAULTS)
    merged.update(params)
    widths, length = _check(merged)
    return row_geometry(widths, length, merged["margin"], merged["spaces"])
