from nousel.tech.rules import RuleError, check_grid, check_min, rule
from nousel.templates.base import Drawing, make_template

PAD = rule("Cnt.a") + 2 * rule("Cnt.c")


def draw_tap(params):
    kind = params["kind"]
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind {kind} is neither ptap nor ntap")
    length = check_min(check_grid(params["length"], "tap length"), "Act.a", "tap length")
    if length * PAD < rule("Act.d"):
        raise RuleError("Act.d", f"tap of {length} nm by {PAD} nm is below the minimum Activ "
                        f"area of {rule('Act.d')} nm2")
    rail = params["rail"]
    check_min(check_grid(rail, "rail width"), "M1.a", "rail width")
    drawing = Drawing()
    half = PAD // 2
    drawing.rect("Activ", 0, -half, length, half)

    # contacts at the tightest pitch that leaves the Activ enclosure at both ends
    contact, space = rule("Cnt.a"), rule("Cnt.b")
    room = length - 2 * rule("Cnt.c")
    count = max(1, (room + space) // (contact + space))
    start = (length - (count * contact + (count - 1) * space)) // 2
    start -= start % rule("grid")
    for index in range(count):
        x = start + index * (contact + space)
        drawing.rect("Cont", x, -contact // 2, x + contact, contact // 2)

    # rail reaches the endcap of the outer contacts
    end = rule("M1.c1")
    x0, x1 = min(start - end, 0), max(start + count * contact + (count - 1) * space + end, length)
    if (x1 - x0) * rail < rule("M1.d"):
        raise RuleError("M1.d", f"tap rail of {(x1 - x0) * rail} nm2 is below the minimum Metal1 "
                        f"area of {rule('M1.d')} nm2")
    net = params["net"]
    drawing.rect("Metal1", x0, -rail // 2, x1, rail - rail // 2, netname=net)
    drawing.pin(net, "Metal1", x0, -rail // 2, x1, rail - rail // 2)

    if kind == "ptap":
        enclosure = rule("pSD.c1")
        drawing.rect("pSD", -enclosure, -half - enclosure, length + enclosure, half + enclosure)
    else:
        enclosure = rule("NW.e")
        drawing.rect("NWell", -enclosure, -half - enclosure, length + enclosure, half + enclosure)
    return drawing


ptap = make_template("ptap", draw_tap, {"kind": "ptap", "length": 600, "rail": 160, "net": "vss"})
ntap = make_template("ntap", draw_tap, {"kind": "ntap", "length": 600, "rail": 160, "net": "vdd"})
