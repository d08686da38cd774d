import argparse
import json
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nousel.rules.base import CheckError, read_gds

# gds numbers of every layer that the fill reads or draws
SOURCES = {
    "Activ": (1, 0),
    "Activ:mask": (1, 20),
    "Activ:filler": (1, 22),
    "Activ:nofill": (1, 23),
    "GatPoly": (5, 0),
    "GatPoly:filler": (5, 22),
    "GatPoly:nofill": (5, 23),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "PWell:block": (46, 21),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "NoMetFiller": (160, 0),
    "prBoundary": (189, 0),
}
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
PURPOSES = {"": 0, ":pin": 2, ":filler": 22, ":nofill": 23, ":slit": 24}
SOURCES.update({name + purpose: (number, datatype)
                for name, number in METALS.items() for purpose, datatype in PURPOSES.items()})

# rule values in nm (densities as fractions) as in the kit's deck values, sg13g2_tech_default.json, which are
# stricter than its rule table for AFil.b and MFil.b (1 um and 0.6 um against 0.42 um). MFil.a1 is 1 um as in
# the rule table and the kit's own metal filler, which draws 1 um squares, where the json has 2 um.
VALUES = {
    "AFil.a": 5000, "AFil.a1": 1000, "AFil.b": 1000, "AFil.c": 1100, "AFil.c1": 420, "AFil.d": 1000,
    "AFil.e": 1000, "AFil.i": 1500, "AFil.g": 0.35, "AFil.g1": 0.55,
    "GFil.a": 5000, "GFil.b": 700, "GFil.c": 800, "GFil.d": 1100, "GFil.e": 1100, "GFil.f": 1100,
    "GFil.g": 0.15,
    "MFil.a1": 1000, "MFil.a2": 5000, "MFil.b": 600, "MFil.c": 420, "MFil.d": 1000,
    "M1.f": 600, "M1.f.w": 10000, "Mn.f": 600, "Mn.f.w": 10000,
    "M1.j": 0.35, "M1.k": 0.60, "Mn.j": 0.35, "Mn.k": 0.60,
    "TM1Fil.a": 5000, "TM1Fil.a1": 10000, "TM1Fil.b": 3000, "TM1Fil.c": 3000, "TM1Fil.d": 4900,
    "TM2Fil.a": 5000, "TM2Fil.a1": 10000, "TM2Fil.b": 3000, "TM2Fil.c": 3000, "TM2Fil.d": 4900,
    "TM1.c": 0.25, "TM1.d": 0.70, "TM2.c": 0.25, "TM2.d": 0.70,
    "Mim.c": 600, "Mim.e": 600,
}
# end cap of GatPoly:filler over Activ:filler, from the kit's rule table (its json uses GFil.j for another value)
END_CAP = 180


class FillError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass(frozen=True)
class Keep:
    source: str
    distance: int = 0
    # grow takes the shapes grown by distance, edge a band of distance on either side of their edges,
    # and wide only the parts wider than the wide-line width, grown by distance
    kind: str = "grow"


@dataclass(frozen=True)
class Layer:
    name: str
    fill: str
    counted: tuple
    minimum: float
    maximum: float | None
    rules: str
    sizes: tuple
    space: int
    keep: tuple
    slit: str | None = None
    wiring: tuple = ()
    wide: int = 0


def _activ():
    return Layer(
        "Activ", "Activ:filler", ("Activ", "Activ:filler", "Activ:mask"), VALUES["AFil.g"], VALUES["AFil.g1"],
        "AFil.g, AFil.g1", _sizes(VALUES["AFil.a"], VALUES["AFil.a1"]), VALUES["AFil.b"],
        (Keep("Activ", VALUES["AFil.c1"]), Keep("Activ:mask", VALUES["AFil.c1"]),
         Keep("Activ:filler", VALUES["AFil.b"]), Keep("Activ:nofill"),
         Keep("Cont", VALUES["AFil.c"]), Keep("GatPoly", VALUES["AFil.c"]),
         Keep("NWell", VALUES["AFil.d"], "edge"), Keep("nBuLay", VALUES["AFil.d"], "edge"),
         Keep("TRANS", VALUES["AFil.e"]), Keep("PWell:block", VALUES["AFil.i"])))


def _gatpoly():
    blocking = ("Activ", "Activ:mask", "GatPoly", "Cont", "pSD", "nSD:block", "SalBlock")
    return Layer(
        "GatPoly", "GatPoly:filler", ("GatPoly", "GatPoly:filler"), VALUES["GFil.g"], None, "GFil.g",
        _sizes(VALUES["GFil.a"], VALUES["GFil.b"]), VALUES["GFil.c"],
        (*(Keep(source, VALUES["GFil.d"]) for source in blocking),
         Keep("Activ:filler", END_CAP), Keep("GatPoly:filler", VALUES["GFil.c"]), Keep("GatPoly:nofill"),
         Keep("NWell", VALUES["GFil.e"], "edge"), Keep("nBuLay", VALUES["GFil.e"], "edge"),
         Keep("TRANS", VALUES["GFil.f"])))


def _metal(number, below, above):
    name = f"Metal{number}"
    rule = "M1" if number == 1 else "Mn"
    space = VALUES["MFil.c"]
    keep = [Keep(name, space), Keep(name + ":pin", space), Keep(name + ":filler", VALUES["MFil.b"]),
            Keep(name, VALUES[f"{rule}.f"], "wide"), Keep(name + ":nofill"), Keep(name + ":slit"),
            Keep("NoMetFiller"), Keep("TRANS", VALUES["MFil.d"]), Keep(below, space), Keep(above, space)]
    if number == 5:
        keep += [Keep("MIM", VALUES["Mim.c"]), Keep("Vmim", VALUES["Mim.c"])]
    return Layer(
        name, name, (name, name + ":filler"), VALUES[f"{rule}.j"], VALUES[f"{rule}.k"],
        f"M{number}.j, M{number}.k", _sizes(VALUES["MFil.a2"], VALUES["MFil.a1"]), VALUES["MFil.b"],
        tuple(keep), slit=name + ":slit", wiring=(name, name + ":pin"), wide=VALUES[f"{rule}.f.w"])


def _top_metal(number, below, above):
    name = f"TopMetal{number}"
    rule = f"TM{number}"
    space = VALUES[f"{rule}Fil.c"]
    keep = [Keep(name, space), Keep(name + ":pin", space), Keep(name + ":filler", VALUES[f"{rule}Fil.b"]),
            Keep(name + ":nofill"), Keep(name + ":slit"), Keep("NoMetFiller"),
            Keep("TRANS", VALUES[f"{rule}Fil.d"]), Keep(below, space)]
    if above:
        keep.append(Keep(above, space))
    if number == 1:
        keep += [Keep("MIM", VALUES["Mim.e"]), Keep("Vmim", VALUES["Mim.e"])]
    return Layer(
        name, name, (name, name + ":filler"), VALUES[f"{rule}.c"], VALUES[f"{rule}.d"], f"{rule}.c, {rule}.d",
        _sizes(VALUES[f"{rule}Fil.a1"], VALUES[f"{rule}Fil.a"], (8000, 6000)), VALUES[f"{rule}Fil.b"],
        tuple(keep), slit=name + ":slit", wiring=(name, name + ":pin"))


def _sizes(largest, smallest, sides=(5000, 4000, 3000, 2500, 2000, 1500, 1000)):
    # rectangles of every pair of sides, largest first, so that narrow room still takes long pieces
    chosen = sorted({largest, smallest, *(side for side in sides if smallest < side < largest)}, reverse=True)
    pairs = [(width, height) for width in chosen for height in chosen]
    return tuple(sorted(pairs, key=lambda pair: (-pair[0] * pair[1], -pair[0])))


# GatPoly comes before Activ, because Activ fill may sit under GatPoly fill
LAYERS = {layer.name: layer for layer in (
    _gatpoly(), _activ(),
    _metal(1, "Cont", "Via1"), _metal(2, "Via1", "Via2"), _metal(3, "Via2", "Via3"), _metal(4, "Via3", "Via4"),
    _metal(5, "Via4", "TopVia1"), _top_metal(1, "TopVia1", "TopVia2"), _top_metal(2, "TopVia2", None))}
ALL = "all"


@dataclass
class LayerResult:
    name: str
    rules: str
    minimum: float
    maximum: float | None
    target: float
    before: float
    after: float
    shapes: int = 0
    area: float = 0.0

    @property
    def problem(self):
        if self.maximum is not None and self.before > self.maximum:
            return (f"{self.name} is at {self.before:.1%} before fill, above its maximum of "
                    f"{self.maximum:.0%} ({self.rules}), and fill cannot lower it")
        if self.after < self.minimum:
            return (f"{self.name} reached {self.after:.1%} with fill, short of its target of {self.target:.1%} "
                    f"(minimum {self.minimum:.0%}, {self.rules})")
        if self.maximum is not None and self.after > self.maximum:
            return f"{self.name} is at {self.after:.1%} after fill, above its maximum of {self.maximum:.0%}"
        return None


@dataclass
class Report:
    cell: str
    window: float
    layers: list = field(default_factory=list)
    fill_cell: str | None = None
    seconds: float = 0.0

    def layer(self, name):
        return next(result for result in self.layers if result.name == name)

    @property
    def shapes(self):
        return sum(result.shapes for result in self.layers)

    def lines(self):
        rows = [f"{self.cell}: prBoundary {self.window:.2f} um2",
                f"{'layer':<10} {'before':>8} {'after':>8} {'min':>5} {'max':>5} {'target':>7} {'shapes':>7}"]
        for result in self.layers:
            maximum = "-" if result.maximum is None else f"{result.maximum:.0%}"
            rows.append(f"{result.name:<10} {result.before:>8.1%} {result.after:>8.1%} {result.minimum:>5.0%} "
                        f"{maximum:>5} {result.target:>7.1%} {result.shapes:>7}")
        where = f" in cell {self.fill_cell}" if self.fill_cell else ""
        rows.append(f"{self.shapes} fill shapes{where}, {self.seconds:.1f} s")
        return rows


def fill(source, target, cell, keepouts=None, clearance=1.0, margin=0.02, layers=None):
    """Adds fill to cell of the GDS file source until every layer meets its density, and writes target."""
    start = time.monotonic()
    layout = read(source)
    top = layout.cell(cell)
    if top is None:
        raise FillError(f"{source}: no cell named {cell}")
    try:
        report = fill_layout(layout, top, keepouts, clearance, margin, layers, name=str(source))
    except FillError as error:
        if error.report is not None:
            error.report.seconds = time.monotonic() - start
        raise
    layout.write(str(target))
    report.seconds = time.monotonic() - start
    return report


def fill_layout(layout, top, keepouts=None, clearance=1.0, margin=0.02, layers=None, name=None):
    name = name or top.name
    if margin < 0 or clearance < 0:
        raise FillError(f"margin ({margin}) and clearance ({clearance} um) cannot be negative")
    chosen = _chosen_layers(layers)
    boxes = _keepouts(keepouts)
    sources = _Sources(layout, top)
    window, window_area = sources.window(name)
    units = sources.units

    report = Report(top.name, window_area * layout.dbu ** 2)
    drawn = {}
    for layer in chosen:
        counted = sources.counted(layer)
        before = counted.area() / window_area
        goal = layer.minimum + margin if layer.maximum is None else min(layer.minimum + margin, layer.maximum)
        result = LayerResult(layer.name, layer.rules, layer.minimum, layer.maximum, goal, before, before)
        report.layers.append(result)
        if before >= layer.minimum:
            continue

        limit = None if layer.maximum is None else layer.maximum * window_area - counted.area()
        need = goal * window_area - counted.area()
        # half the space off the prBoundary, so that two filled tiles can abut
        allowed = window.sized(-units(layer.space) // 2) - sources.keep(layer)
        allowed -= _keepout_region(boxes, layer.name, units)
        tiers = _tiers(layer, allowed, sources, units(clearance * 1000))
        first = []
        if layer.name == "Activ" and "GatPoly" in drawn:
            # Activ fill under GatPoly fill, a full end cap all round, then Activ fill clear of it
            poly = _region(drawn["GatPoly"])
            cap = units(END_CAP)
            first = [inner for inner in (box.enlarged(-cap, -cap) for box in drawn["GatPoly"])
                     if min(inner.width(), inner.height()) >= units(min(min(pair) for pair in layer.sizes))
                     and _inside(inner, allowed)]
            tiers = [tier - poly.sized(cap) for tier in tiers]
        picked = _pick(layer, first, tiers, need, limit, units)
        if picked:
            _verify(layer, picked, allowed, units)
            drawn[layer.name] = picked
            result.shapes = len(picked)
            result.area = sum(box.area() for box in picked) * layout.dbu ** 2
            result.after = (counted + _region(picked)).area() / window_area

    problems = [result.problem for result in report.layers if result.problem]
    if problems:
        raise FillError("; ".join(problems), report)

    if drawn:
        fill_cell = layout.create_cell(_unique(layout, f"{top.name}_fill"))
        for layer_name, picked in drawn.items():
            index = layout.layer(*SOURCES[LAYERS[layer_name].fill])
            for box in picked:
                fill_cell.shapes(index).insert(box)
        top.insert(db.CellInstArray(fill_cell.cell_index(), db.Trans()))
        report.fill_cell = fill_cell.name
    return report


def densities(layout, top, layers=None):
    """Density of each layer over the prBoundary, counted as the kit's density deck counts it."""
    sources = _Sources(layout, top)
    _, area = sources.window(top.name)
    return {layer.name: sources.counted(layer).area() / area for layer in _chosen_layers(layers)}


def read(path):
    try:
        return read_gds(path)
    except CheckError as error:
        raise FillError(str(error)) from None


def read_keepouts(path):
    path = Path(path)
    if not path.is_file():
        raise FillError(f"{path}: no such file")
    try:
        if path.suffix == ".json":
            data = json.loads(path.read_text())
        elif path.suffix == ".toml":
            data = tomllib.loads(path.read_text())
        else:
            raise FillError(f"{path}: keep-outs must be a .toml or .json file")
    except (json.JSONDecodeError, tomllib.TOMLDecodeError) as failure:
        raise FillError(f"{path}: cannot be parsed ({failure})") from None
    if not isinstance(data, dict) or set(data) != {"keepout"} or not isinstance(data["keepout"], dict):
        raise FillError(f"{path}: expected exactly one table, keepout, of layer names and boxes")
    return data["keepout"]


class _Sources:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cache = {}

    def units(self, nm):
        return round(nm * 0.001 / self.layout.dbu)

    def region(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*SOURCES[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.cache[name] = region
        return self.cache[name]

    def window(self, name):
        """The top cell's own prBoundary, where fill goes, and the area that the deck divides by."""
        index = self.layout.find_layer(*SOURCES["prBoundary"])
        if index is None or self.top.shapes(index).is_empty():
            raise FillError(f"{name}: cell {self.top.name} has no prBoundary (189/0)")
        own = db.Region(self.top.shapes(index))
        own.merge()
        # the deck takes every prBoundary shape of the hierarchy as the chip area
        area = self.region("prBoundary").area()
        if own.area() == 0:
            raise FillError(f"{name}: the prBoundary of cell {self.top.name} has no area")
        return own, area

    def counted(self, layer):
        # the deck counts the whole layer, also outside the prBoundary
        region = db.Region()
        for name in layer.counted:
            region += self.region(name)
        region.merge()
        if layer.slit:
            region -= self.region(layer.slit)
        return region

    def keep(self, layer):
        region = db.Region()
        for keep in layer.keep:
            shapes = self.region(keep.source)
            if shapes.is_empty():
                continue
            distance = self.units(keep.distance)
            if keep.kind == "edge":
                region += shapes.sized(distance) - shapes.sized(-distance)
            elif keep.kind == "wide":
                half = self.units(layer.wide) // 2
                wide = shapes.sized(-half).sized(half) & shapes
                region += wide.sized(distance)
            else:
                region += shapes.sized(distance) if distance else shapes
        region.merge()
        return region

    def wiring(self, layer):
        region = db.Region()
        for name in layer.wiring:
            region += self.region(name)
        return region


def _chosen_layers(layers):
    if layers is None:
        return list(LAYERS.values())
    unknown = [name for name in layers if name not in LAYERS]
    if unknown:
        raise FillError(f"no fill rules for layer {', '.join(unknown)} (known: {', '.join(LAYERS)})")
    return [layer for name, layer in LAYERS.items() if name in layers]


def _keepouts(keepouts):
    boxes = {}
    for name, entries in (keepouts or {}).items():
        if name != ALL and name not in LAYERS:
            known = ", ".join([*LAYERS, ALL])
            raise FillError(f"keep-out for layer {name}, which has no fill rules (known: {known})")
        if not isinstance(entries, (list, tuple)):
            raise FillError(f"keep-out for {name}: expected a list of boxes [x1, y1, x2, y2] in um")
        for entry in entries:
            if (not isinstance(entry, (list, tuple)) or len(entry) != 4
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in entry)):
                raise FillError(f"keep-out for {name}: {entry!r} is not a box [x1, y1, x2, y2] in um")
            left, bottom, right, top = entry
            if right <= left or top <= bottom:
                raise FillError(f"keep-out for {name}: {entry!r} has no area (x1 < x2 and y1 < y2 are needed)")
            boxes.setdefault(name, []).append(tuple(entry))
    return boxes


def _keepout_region(boxes, layer, units):
    region = db.Region()
    for left, bottom, right, top in boxes.get(layer, []) + boxes.get(ALL, []):
        region.insert(db.Box(units(left * 1000), units(bottom * 1000), units(right * 1000), units(top * 1000)))
    return region


def _tiers(layer, allowed, sources, clearance):
    # fill first where it keeps the larger clearance from wires of its own layer, then wherever the rules allow
    hard = max((keep.distance for keep in layer.keep if keep.source in layer.wiring), default=0)
    if not layer.wiring or clearance <= sources.units(hard):
        return [allowed]
    return [allowed - sources.wiring(layer).sized(clearance), allowed]


def _pick(layer, first, tiers, need, limit, units):
    picked = []
    added = 0
    space = units(layer.space)

    def take(candidates):
        nonlocal added
        waiting = list(candidates)
        while waiting and added < need:
            box = waiting[0]
            # near the target the smallest piece that still reaches it is taken, to keep the overshoot small
            if box.area() > need - added:
                box = min((other for other in waiting if other.area() >= need - added), key=lambda other: other.area())
            waiting.remove(box)
            if limit is not None and added + box.area() > limit:
                continue
            picked.append(box)
            added += box.area()

    take(first)
    for tier in tiers:
        if added >= need:
            break
        room = tier - _region(picked).sized(space) if picked else tier
        take(_order(_pack(room, [(units(width), units(height)) for width, height in layer.sizes], space)))
    return picked


def _pack(region, sizes, space):
    scratch = db.Layout()
    top = scratch.create_cell("pack")
    index = scratch.layer(1, 0)
    boxes = []
    for width, height in sizes:
        if region.is_empty():
            break
        tile = scratch.create_cell(f"tile{width}x{height}")
        tile.shapes(index).insert(db.Box(0, 0, width, height))
        remaining, unfilled = db.Region(), db.Region()
        top.fill_region(region, tile.cell_index(), db.Box(0, 0, width, height), db.Vector(width + space, 0),
                        db.Vector(0, height + space), None, remaining, db.Vector(space, space), unfilled)
        region = remaining + unfilled
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        boxes.append(shapes.shape().box.transformed(shapes.trans()))
        shapes.next()
    return _legal(boxes, space)


def _legal(boxes, space):
    # pieces in separate polygons of the room can come closer than the space, and the smaller one is dropped
    kept = []
    grid = {}
    step = 10 * space or 1
    for box in sorted(boxes, key=lambda box: (-box.area(), box.bottom, box.left)):
        grown = box.enlarged(space, space)
        cells = [(x, y) for x in range(grown.left // step, grown.right // step + 1)
                 for y in range(grown.bottom // step, grown.top // step + 1)]
        if any(grown.overlaps(other) for cell in cells for other in grid.get(cell, ())):
            continue
        kept.append(box)
        for cell in cells:
            grid.setdefault(cell, []).append(box)
    return kept


def _order(boxes):
    # largest first, and each size spread over the window, so that a partial pick is not packed into one corner
    ordered = []
    for size in sorted({box.area() for box in boxes}, reverse=True):
        group = sorted((box for box in boxes if box.area() == size), key=lambda box: (box.bottom, box.left))
        bits = max(1, (len(group) - 1).bit_length())
        ranks = sorted(range(len(group)), key=lambda index: int(f"{index:0{bits}b}"[::-1], 2))
        ordered += [group[index] for index in ranks]
    return ordered


def _verify(layer, picked, allowed, units):
    shapes = _region(picked)
    if not (shapes - allowed).is_empty():
        raise FillError(f"{layer.name}: fill left its room, which is a fault of the fill generator")
    raw = db.Region()
    raw.merged_semantics = False
    for box in picked:
        raw.insert(box)
    if shapes.merged().count() != len(picked) or not raw.space_check(units(layer.space)).is_empty():
        raise FillError(f"{layer.name}: fill shapes closer than {layer.space} nm, a fault of the fill generator")


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region


def _inside(box, region):
    return (db.Region(box) - region).is_empty()


def _unique(layout, base):
    name, count = base, 1
    while layout.cell(name) is not None:
        count += 1
        name = f"{base}_{count}"
    return name


# exit status
PASSED, SHORT, NOT_RUN = 0, 1, 2


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.fill")
    parser.add_argument("source", help="GDS file to fill")
    parser.add_argument("target", help="GDS file to write")
    parser.add_argument("--cell", required=True, help="top cell, whose prBoundary (189/0) bounds the fill")
    parser.add_argument("--keepout", help="TOML or JSON file with a table keepout of layer = [[x1, y1, x2, y2], ...] "
                                          "in um (layer all applies to every layer)")
    parser.add_argument("--clearance", type=float, default=1.0,
                        help="um kept from wires of the same metal where there is room (default 1.0)")
    parser.add_argument("--margin", type=float, default=2.0, help="percent above each minimum (default 2)")
    parser.add_argument("--layer", action="append", choices=list(LAYERS), help="a layer to fill, repeated for more")
    options = parser.parse_args(arguments)

    try:
        keepouts = read_keepouts(options.keepout) if options.keepout else None
        report = fill(options.source, options.target, options.cell, keepouts, options.clearance,
                      options.margin / 100, options.layer)
    except FillError as error:
        if error.report is None:
            print(f"fill: {error}", file=sys.stderr)
            return NOT_RUN
        print("\n".join(error.report.lines()))
        print(f"fill: {error}; {options.target} was not written", file=sys.stderr)
        return SHORT
    print("\n".join(report.lines()))
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
