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


def draw_via(params):
    drawing = Drawing()
    lower, upper, via = {1: ("Metal1", "Metal2", "Via1"), 2: ("Metal2", "Metal3", "Via2")}[params["level"]]
    v = rule("V1.a" if params["level"] == 1 else "Vn.a") // 2
    low_side, low_end = (rule("V1.c"), rule("V1.c1")) if params["level"] == 1 else (rule("Mn.c"), rule("Mn.c1"))
    high_side, high_end = rule("Vn.c" if params["level"] == 2 else "Mn.c"), rule("Vn.c1" if params["level"] == 2 else "Mn.c1")
    _box(drawing, via, (-v, -v, v, v))
    _box(drawing, lower, params["lower"] or (-v - low_side, -v - low_end, v + low_side, v + low_end))
    _box(drawing, upper, params["upper"] or (-v - high_side, -v - high_end, v + high_side, v + high_end))
    drawing.pin("via", upper, -v, -v, v, v)
    return drawing


poly_contact = make_template("poly_contact", draw_poly_contact, {"metal": None})
via1 = make_template("via1", draw_via, {"level": 1, "lower": None, "upper": None})
via2 = make_template("via2", draw_via, {"level": 2, "lower": None, "upper": None})
