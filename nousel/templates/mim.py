import math

from nousel.tech.rules import RuleError, check_grid, check_min, rule
from nousel.templates.base import Drawing, make_template

# cmim_core at the typical corner (cap_carea and CJSW)
AREA_CAPACITANCE = 1.5
PERIMETER_CAPACITANCE = 0.04


def check_size(w, l, what="MIM"):
    """Raise RuleError unless a MIM of w by l nm can be drawn."""
    check_grid(w, f"{what} width")
    check_grid(l, f"{what} length")
    check_min(w, "MIM.a", f"{what} width")
    check_min(l, "MIM.a", f"{what} length")
    area = w * l
    if area < rule("MIM.f"):
        raise RuleError("MIM.f", f"{what} of {w} nm by {l} nm is below the minimum MIM area of "
                        f"{rule('MIM.f')} nm2")
    if area > rule("MIM.g"):
        raise RuleError("MIM.g", f"{what} of {w} nm by {l} nm is above the maximum MIM area of "
                        f"{rule('MIM.g')} nm2")
    return w, l


def mim_capacitance(w_nm, l_nm):
    """Capacitance in fF of a cap_cmim of w by l nm at the typical corner."""
    w, l = w_nm / 1000, l_nm / 1000
    return AREA_CAPACITANCE * w * l + PERIMETER_CAPACITANCE * 2 * (w + l)


def _least_side():
    """Smallest side in nm of a square MIM."""
    grid = rule("grid")
    side = max(rule("MIM.a"), math.isqrt(rule("MIM.f") - 1) + 1)
    return side + (-side) % grid


def least_mim_side(capacitance):
    """Side in nm of the smallest square MIM on the grid that holds at least capacitance fF."""
    grid = rule("grid")
    a, b = AREA_CAPACITANCE, 4 * PERIMETER_CAPACITANCE
    side = round(1000 * (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a))
    side = max(side - side % grid, _least_side())
    while mim_capacitance(side, side) < capacitance:
        side += grid
    check_size(side, side)
    return side


def _centred(low, high, size):
    """Span of size nm centred on low..high, its start on the grid."""
    grid = rule("grid")
    start = low + (high - low - size) // 2
    start -= start % grid
    return start, start + size


def _via_starts(low, high):
    """Starts of the TopVia1 row that fits between low and high with MIM.d at both ends."""
    pitch = rule("TV1.a") + rule("TV1.b")
    count = (high - low - 2 * rule("MIM.d") + rule("TV1.b")) // pitch
    start, _ = _centred(low, high, count * pitch - rule("TV1.b"))
    return [start + index * pitch for index in range(count)]


def draw_mim(params):
    w, l = check_size(params["w"], params["l"])
    drawing = Drawing()

    # bottom plate and MIM
    rim = rule("MIM.c")
    plate = (0, 0, w + 2 * rim, l + 2 * rim)
    drawing.rect("Metal5", *plate, netname="minus")
    core = (rim, rim, rim + w, rim + l)
    drawing.rect("MIM", *core)

    # top plate contacts
    via = rule("TV1.a")
    columns, rows = _via_starts(core[0], core[2]), _via_starts(core[1], core[3])
    for x in columns:
        for y in rows:
            drawing.rect("TopVia1", x, y, x + via, y + via)

    # top plate, at least TM1.a across
    reach, least = rule("TV1.d"), rule("TM1.a")
    x0, x1 = min(core[0], columns[0] - reach), max(core[2], columns[-1] + via + reach)
    y0, y1 = min(core[1], rows[0] - reach), max(core[3], rows[-1] + via + reach)
    if x1 - x0 < least:
        x0, x1 = _centred(x0, x1, least)
    if y1 - y0 < least:
        y0, y1 = _centred(y0, y1, least)
    drawing.rect("TopMetal1", x0, y0, x1, y1, netname="plus")

    # return via down to the plus pad beside the bottom plate. The pad runs beside the wide plate
    # over more than 1 um, so it keeps Mn.e rather than Mn.b.
    band = _centred(y0, y1, least)
    pad_x = plate[2] + rule("Mn.e")
    via_x = pad_x + rule("TV1.c")
    via_y, _ = _centred(*band, via)
    drawing.rect("TopVia1", via_x, via_y, via_x + via, via_y + via)
    end = via_x + via + reach
    drawing.rect("TopMetal1", x0, band[0], end, band[1], netname="plus")
    pad = (pad_x, band[0], end, band[1])
    drawing.rect("Metal5", *pad, netname="plus")

    drawing.pin("plus", "Metal5", *pad)
    drawing.pin("minus", "Metal5", *plate)
    return drawing


mim = make_template("mim", draw_mim, {"w": 5000, "l": 5000})
