from nousel.tech.rules import RuleError, check_grid, rule
from nousel.templates.base import Drawing, make_template

STRIP = rule("Cnt.a") + 2 * rule("Cnt.c")


def least_hole():
    """Smallest side of a ptap ring's hole, set by the pSD notch inside the ring."""
    return max(rule("Act.b"), rule("pSD.b") + 2 * rule("pSD.c1"))


def enclosed_areas(width, height):
    """Areas enclosed by the ring's Activ and by its pSD, in nm2."""
    inset = 2 * rule("pSD.c1")
    return width * height, (width - inset) * (height - inset)


def hole_around(extents):
    """Hole of a ptap ring that clears the given layer extents (x0, y0, x1, y1 in nm)."""
    clearance = {
        "Activ": max(rule("Act.b"), rule("pSD.c1") + rule("pSD.d")),
        "GatPoly": rule("Gat.d"),
        "Metal1": rule("M1.b"),
        "Cont": rule("Cnt.c") + rule("Cnt.b"),
    }
    boxes = []
    for layer, box in extents.items():
        if layer not in clearance:
            raise ValueError(f"no ring clearance is known for layer {layer}")
        x0, y0, x1, y1 = box
        space = clearance[layer]
        boxes.append((x0 - space, y0 - space, x1 + space, y1 + space))
    if not boxes:
        raise ValueError("a ring needs the extent of what it encloses")
    x0, y0 = min(box[0] for box in boxes), min(box[1] for box in boxes)
    x1, y1 = max(box[2] for box in boxes), max(box[3] for box in boxes)
    grid = rule("grid")
    x0, y0 = x0 - x0 % grid, y0 - y0 % grid
    x1, y1 = x1 + (-x1) % grid, y1 + (-y1) % grid
    least = least_hole()
    if x1 - x0 < least:
        x1 = x0 + least
    if y1 - y0 < least:
        y1 = y0 + least

    # the shorter side grows a grid step at each end until the pSD hole is large enough
    while min(area - rule(name) for area, name in zip(enclosed_areas(x1 - x0, y1 - y0), ("Act.e", "pSD.l"))) < 0:
        if x1 - x0 <= y1 - y0:
            x0, x1 = x0 - grid, x1 + grid
        else:
            y0, y1 = y0 - grid, y1 + grid
    return x0, y0, x1, y1


def _contacts(low, high):
    """Centres of the contacts that fit between low and high at the tightest pitch."""
    contact, space = rule("Cnt.a"), rule("Cnt.b")
    count = (high - low + space) // (contact + space)
    if count < 1:
        return []
    used = count * contact + (count - 1) * space
    start = low + (high - low - used) // 2
    start -= start % rule("grid")
    return [start + contact // 2 + index * (contact + space) for index in range(count)]


def _check(params):
    width, height, strip = params["width"], params["height"], params["strip"]
    for value, what in ((width, "ring hole width"), (height, "ring hole height"), (strip, "ring strip")):
        check_grid(value, what)
    if strip < STRIP:
        raise RuleError("Cnt.c", f"ring strip of {strip} nm leaves less than {rule('Cnt.c')} nm of "
                        f"Activ around its {rule('Cnt.a')} nm contacts")
    least = least_hole()
    for value, what in ((width, "width"), (height, "height")):
        if value < least:
            raise RuleError("pSD.b", f"ring hole {what} of {value} nm is below {least} nm, which leaves "
                            f"a pSD notch under the {rule('pSD.b')} nm of pSD.b")
    for area, name, layer in zip(enclosed_areas(width, height), ("Act.e", "pSD.l"), ("Activ", "pSD")):
        if area < rule(name):
            raise RuleError(name, f"ring hole of {width} by {height} nm leaves {area} nm2 enclosed by its "
                            f"{layer}, below the {rule(name)} nm2 of {name}")
    return width, height, strip


def draw_tap_ring(drawing, x0, y0, x1, y1, strip, net, kind):
    """Closed tap ring whose diffusion hole is (x0, y0, x1, y1), Metal1 over its contacts."""
    outer = (x0 - strip, y0 - strip, x1 + strip, y1 + strip)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for box in sides:
        drawing.rect("Activ", *box)
        drawing.rect("Metal1", *box, netname=net)

    # contacts along the full top and bottom strips, then the sides between them
    half = rule("Cnt.a") // 2
    inset = rule("Cnt.c")
    middle = strip // 2
    centres = []
    for y in (y0 - middle, y1 + middle):
        centres += [(x, y) for x in _contacts(outer[0] + inset, outer[2] - inset)]
    corner = half + rule("Cnt.b") - middle
    for x in (x0 - middle, x1 + middle):
        centres += [(x, y) for y in _contacts(y0 + corner, y1 - corner)]
    for x, y in centres:
        drawing.rect("Cont", x - half, y - half, x + half, y + half)

    if kind == "ptap":
        enclosure = rule("pSD.c1")
        drawing.rect("pSD", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, y0 + enclosure)
        drawing.rect("pSD", outer[0] - enclosure, y1 - enclosure, outer[2] + enclosure, outer[3] + enclosure)
        drawing.rect("pSD", outer[0] - enclosure, y0, x0 + enclosure, y1)
        drawing.rect("pSD", x1 - enclosure, y0, outer[2] + enclosure, y1)
    drawing.pin(net, "Metal1", *sides[0])
    return outer


def draw_ptap_ring(params):
    width, height, strip = _check(params)
    drawing = Drawing()
    draw_tap_ring(drawing, 0, 0, width, height, strip, params["net"], "ptap")
    return drawing


def isolation_reach():
    """Distances outward from the ptap ring's outer diffusion edge: n-well inner edge, ntap, outer edge."""
    inner = rule("nmosi.c")
    tap = inner + rule("NW.e")
    outer = max(tap + STRIP + rule("NW.e"), rule("nmosi.b"))
    if outer - inner < rule("nmosi.d"):
        raise RuleError("nmosi.d", f"n-well ring of {outer - inner} nm is narrower than {rule('nmosi.d')} nm")
    return inner, tap, outer


def draw_isolated_well(params):
    width, height, strip = _check(params)
    drawing = Drawing()
    ring = draw_tap_ring(drawing, 0, 0, width, height, strip, params["body"], "ptap")

    # n-well ring with its ntap ring, nBuLay under the whole well
    inner, tap, outer = isolation_reach()
    x0, y0, x1, y1 = ring
    well_hole = (x0 - inner, y0 - inner, x1 + inner, y1 + inner)
    well = (x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    drawing.rect("NWell", well[0], well[1], well[2], well_hole[1])
    drawing.rect("NWell", well[0], well_hole[3], well[2], well[3])
    drawing.rect("NWell", well[0], well_hole[1], well_hole[0], well_hole[3])
    drawing.rect("NWell", well_hole[2], well_hole[1], well[2], well_hole[3])
    middle = tap - inner
    draw_tap_ring(drawing, well_hole[0] - middle, well_hole[1] - middle, well_hole[2] + middle,
                  well_hole[3] + middle, STRIP, params["isolation"], "ntap")
    drawing.rect("nBuLay", *well)
    return drawing


ptap_ring = make_template("ptap_ring", draw_ptap_ring, {"width": 1000, "height": 1000, "strip": STRIP,
                                                        "net": "vss"})
isolated_well = make_template("isolated_well", draw_isolated_well, {"width": 1000, "height": 1000,
                                                                    "strip": STRIP, "body": "vb",
                                                                    "isolation": "viso"})
