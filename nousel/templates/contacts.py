from nousel.tech.rules import rule
from nousel.templates.base import Drawing, make_template


def _box(drawing, layer, box, cx=0, cy=0):
    x0, y0, x1, y1 = box
    return drawing.rect(layer, cx + x0, cy + y0, cx + x1, cy + y1)


def draw_poly_contact(params):
    drawing = Drawing()
    c = rule("Cnt.a") // 2
    pad = c + rule("Cnt.d")
    _box(drawing, "GatPoly", (-pad, -pad, pad, pad))
    _box(drawing, "Cont", (-c, -c, c, c))
    metal = params["metal"] or (-c - rule("M1.c1"), -c, c + rule("M1.c1"), c)
    _box(drawing, "Metal1", metal)
    drawing.pin("g", "Metal1", *metal)
    return drawing


VIA_RULES = {
    1: ("Metal1", "Metal2", "Via1", "V1.a", ("V1.c", "V1.c1"), ("Mn.c", "Mn.c1")),
    2: ("Metal2", "Metal3", "Via2", "Vn.a", ("Vn.c", "Vn.c1"), ("Mn.c", "Mn.c1")),
    3: ("Metal3", "Metal4", "Via3", "Vn.a", ("Vn.c", "Vn.c1"), ("Mn.c", "Mn.c1")),
    4: ("Metal4", "Metal5", "Via4", "Vn.a", ("Vn.c", "Vn.c1"), ("Mn.c", "Mn.c1")),
}


def draw_via(params):
    drawing = Drawing()
    lower, upper, via, size, low_rules, high_rules = VIA_RULES[params["level"]]
    v = rule(size) // 2
    low_side, low_end = (rule(name) for name in low_rules)
    high_side, high_end = (rule(name) for name in high_rules)
    _box(drawing, via, (-v, -v, v, v))
    _box(drawing, lower, params["lower"] or (-v - low_side, -v - low_end, v + low_side, v + low_end))
    _box(drawing, upper, params["upper"] or (-v - high_side, -v - high_end, v + high_side, v + high_end))
    drawing.pin("via", upper, -v, -v, v, v)
    return drawing


poly_contact = make_template("poly_contact", draw_poly_contact, {"metal": None})
via1 = make_template("via1", draw_via, {"level": 1, "lower": None, "upper": None})
via2 = make_template("via2", draw_via, {"level": 2, "lower": None, "upper": None})
via3 = make_template("via3", draw_via, {"level": 3, "lower": None, "upper": None})
via4 = make_template("via4", draw_via, {"level": 4, "lower": None, "upper": None})
