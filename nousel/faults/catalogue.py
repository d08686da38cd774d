import hashlib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import gdstk
import klayout.db as db
import numpy as np

from nousel.tech import gds_layer

CELLS = ("bitcell8t", "array4x4_8t")

CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")

# every edit lands on the 5 nm grid of the kit, so that no catch comes from an off-grid edge
GRID = 5

# a stretch reaches at most this far to a shape of another net, and overlaps it by up to STRETCH_OVERLAP
MAX_GAP = 1000
STRETCH_OVERLAP = 50

CUT_MARGIN = 10
MIN_CUT = 40
NARROW_FRACTIONS = (0.25, 0.33, 0.5)
SHRINK_DEPTHS = (100, 200, 300)

SIDES = ("left", "bottom", "right", "top")


class DrawError(Exception):
    pass


def nm(text):
    """A coordinate in um, as written in a record or a command line, in integer nm."""
    try:
        value = Decimal(str(text)) * 1000
    except InvalidOperation:
        raise DrawError(f"{text!r} is not a coordinate in um") from None
    if not value.is_finite():
        raise DrawError(f"{text!r} is not a coordinate in um")
    if value != value.to_integral_value():
        raise DrawError(f"{text} um is not on the 1 nm grid")
    return int(value)


def um(value):
    return f"{Decimal(value) / 1000:f}".rstrip("0").rstrip(".") if value % 1000 else str(value // 1000)


def box_text(box):
    return ",".join(um(value) for value in box)


def parse_box(text):
    parts = str(text).split(",")
    if len(parts) != 4:
        raise DrawError(f"{text!r} is not a box x0,y0,x1,y1 in um")
    box = tuple(nm(part) for part in parts)
    if box[0] >= box[2] or box[1] >= box[3]:
        raise DrawError(f"box {text} has no area")
    return box


def parse_point(text):
    parts = str(text).split(",")
    if len(parts) != 2:
        raise DrawError(f"{text!r} is not a point x,y in um")
    return tuple(nm(part) for part in parts)


def snap(value):
    return int(round(value / GRID)) * GRID


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


# edits

@dataclass(frozen=True)
class Edit:
    action: str
    layer: str
    box: tuple
    new_box: tuple = None
    text: str = None
    origin: tuple = None
    target: tuple = None

    def argument(self):
        # one word joined by '=', because argparse takes a separate word such as -0.08,... for an option
        if self.action == "move_label":
            value = f"{self.layer}:{self.text}:{','.join(map(um, self.origin))}:{','.join(map(um, self.target))}"
        elif self.action == "replace":
            value = f"{self.layer}:{box_text(self.box)}:{box_text(self.new_box)}"
        else:
            value = f"{self.layer}:{box_text(self.box)}"
        return f"--{self.action.replace('_', '-')}={value}"

    @classmethod
    def parse(cls, action, value):
        layer, _, rest = str(value).partition(":")
        try:
            gds_layer(layer, "label" if action == "move_label" else "drawing")
        except KeyError as failure:
            raise DrawError(failure.args[0]) from None
        if action == "move_label":
            parts = rest.rsplit(":", 2)
            if len(parts) != 3 or not parts[0]:
                raise DrawError(f"{value!r} is not LAYER:TEXT:X,Y:X,Y")
            return cls(action, layer, None, text=parts[0], origin=parse_point(parts[1]), target=parse_point(parts[2]))
        if action == "replace":
            parts = rest.split(":")
            if len(parts) != 2:
                raise DrawError(f"{value!r} is not LAYER:BOX:BOX")
            return cls(action, layer, parse_box(parts[0]), new_box=parse_box(parts[1]))
        if action not in ("remove", "subtract"):
            raise DrawError(f"unknown edit {action!r}")
        return cls(action, layer, parse_box(rest))

    def record(self):
        record = {"action": self.action, "layer": self.layer}
        if self.action == "move_label":
            record.update(text=self.text, origin=[um(v) for v in self.origin], target=[um(v) for v in self.target])
        else:
            record["box"] = box_text(self.box)
            if self.new_box:
                record["new_box"] = box_text(self.new_box)
        return record

    def touches(self, geometry):
        """The flattened shapes, and those of them that the top cell holds itself, that this edit changes."""
        if self.action == "move_label":
            found = [label for label in geometry.labels if (label.text, label.layer, label.origin) == (self.text, self.layer, self.origin)]
            return len(found), sum(label.own for label in found)
        shapes = geometry.shapes[self.layer]
        if self.action == "remove":
            chosen = [shape for shape in shapes if _inside(shape.box, self.box)]
        elif self.action == "subtract":
            chosen = [shape for shape in shapes if _overlaps(shape.box, self.box)]
        else:
            chosen = [shape for shape in shapes if shape.box == self.box and shape.rectangle]
            own = [shape for shape in chosen if shape.own]
            return (1, 1) if own else (min(len(chosen), 1), 0)
        return len(chosen), sum(shape.own for shape in chosen)


def _polygon_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))


def _is_rectangle(polygon):
    points = np.round(np.asarray(polygon.points) * 1000).astype(int)
    if len(points) != 4:
        return False
    xs, ys = set(points[:, 0]), set(points[:, 1])
    return len(xs) == 2 and len(ys) == 2


def _rectangle(box, pair):
    return gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000), layer=pair[0], datatype=pair[1])


def _on(polygon, pair):
    return (polygon.layer, polygon.datatype) == pair


def _edit_cell(cell, edit):
    if edit.action == "move_label":
        pair = gds_layer(edit.layer, "label")
        for label in cell.labels:
            origin = tuple(int(round(value * 1000)) for value in label.origin)
            if label.text == edit.text and (label.layer, label.texttype) == pair and origin == edit.origin:
                label.origin = (edit.target[0] / 1000, edit.target[1] / 1000)
                return
        raise DrawError(f"no label {edit.text} on {edit.layer} at ({','.join(map(um, edit.origin))})")

    pair = gds_layer(edit.layer)
    polygons = [polygon for polygon in cell.polygons if _on(polygon, pair)]
    if edit.action == "remove":
        gone = [polygon for polygon in polygons if _inside(_polygon_box(polygon), edit.box)]
        if not gone:
            raise DrawError(f"no {edit.layer} shape lies inside ({box_text(edit.box)})")
        cell.remove(*gone)
    elif edit.action == "subtract":
        cutter = _rectangle(edit.box, pair)
        changed = 0
        for polygon in polygons:
            if not _overlaps(_polygon_box(polygon), edit.box):
                continue
            pieces = gdstk.boolean(polygon, cutter, "not", precision=1e-3, layer=pair[0], datatype=pair[1])
            if abs(sum(piece.area() for piece in pieces) - polygon.area()) < 1e-9:
                continue
            cell.remove(polygon)
            cell.add(*pieces)
            changed += 1
        if not changed:
            raise DrawError(f"no {edit.layer} shape overlaps ({box_text(edit.box)})")
    elif edit.action == "replace":
        old = next((polygon for polygon in polygons if _is_rectangle(polygon) and _polygon_box(polygon) == edit.box), None)
        if old is None:
            raise DrawError(f"no {edit.layer} rectangle ({box_text(edit.box)})")
        cell.remove(old)
        cell.add(_rectangle(edit.new_box, pair))
    else:
        raise DrawError(f"unknown edit {edit.action!r}")


def apply(path, cell_name, edits, flatten, digest=None, out=None):
    """Damage the built GDS of one cell in place (or into out), in its top cell."""
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no such GDS file")
    if digest and sha256(path) != digest:
        raise DrawError(f"{path} is not the file that the fault was drawn from (sha256 differs); draw again")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as failure:
        raise DrawError(f"{path}: not a readable GDS file ({failure})") from None
    tops = library.top_level()
    if [cell.name for cell in tops] != [cell_name]:
        raise DrawError(f"{path}: the top cells are {[cell.name for cell in tops]}, not only {cell_name}")
    top = tops[0]
    if flatten:
        top.flatten()
        # keep the flattened top alone, so that no orphaned subcell becomes a second top cell
        flat = gdstk.Library(library.name, unit=library.unit, precision=library.precision)
        flat.add(top)
        library = flat
    for edit in edits:
        _edit_cell(top, edit)
    library.write_gds(str(out or path))


# geometry and connectivity

@dataclass(frozen=True)
class Shape:
    box: tuple
    rectangle: bool
    own: bool


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    origin: tuple
    own: bool
    pin: bool = False


class Geometry:
    """One cell of a GDS file, flattened with klayout.db, with its nets.

    A net is what LayoutToNetlist finds over Activ less GatPoly (source and drain), GatPoly, Metal1 to Metal3
    and the Cont, Via1 and Via2 between them. Wells, implants and labels take no part in it.
    """

    def __init__(self, path, cell_name):
        self.path = Path(path)
        self.cell = cell_name
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as failure:
            raise DrawError(f"{path}: not a readable GDS file ({failure})") from None
        if abs(layout.dbu - 0.001) > 1e-9:
            raise DrawError(f"{path}: the database unit is {layout.dbu} um, not 0.001")
        tops = [cell.name for cell in layout.top_cells()]
        if tops != [cell_name]:
            raise DrawError(f"{path}: the top cells are {tops}, not only {cell_name}")
        top = layout.cell(cell_name)
        names = [*CONDUCTORS, "pSD", "NWell"]
        indexes = {name: layout.layer(*gds_layer(name)) for name in names}
        label_indexes = {name: layout.layer(*gds_layer(name, "label")) for name in LABELLED}

        own = {name: {shape.bbox().to_s() for shape in top.shapes(index).each()} for name, index in indexes.items()}
        own_labels = {(shape.text_string, name, shape.text_pos.x, shape.text_pos.y)
                      for name, index in label_indexes.items() for shape in top.shapes(index).each() if shape.is_text()}
        layout.flatten(top.cell_index(), -1, True)

        self.shapes = {}
        for name, index in indexes.items():
            shapes = set()
            for shape in top.shapes(index).each():
                if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                    continue
                bbox = shape.bbox()
                rectangle = shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())
                shapes.add(Shape((bbox.left, bbox.bottom, bbox.right, bbox.top), rectangle, bbox.to_s() in own[name]))
            self.shapes[name] = sorted(shapes, key=lambda shape: (shape.box, not shape.own, shape.rectangle))

        # a pin label sits on a shape of the pin purpose, and the other labels only name internal nodes
        pins = {name: db.Region(top.shapes(layout.layer(*gds_layer(name, "pin")))) for name in LABELLED}
        on_pin = lambda name, point: not pins[name].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
        self.labels = sorted(
            {Label(shape.text_string, name, (shape.text_pos.x, shape.text_pos.y),
                   (shape.text_string, name, shape.text_pos.x, shape.text_pos.y) in own_labels, on_pin(name, shape.text_pos))
             for name, index in label_indexes.items() for shape in top.shapes(index).each() if shape.is_text()},
            key=lambda label: (label.text, label.layer, label.origin))

        self.regions = {name: db.Region(top.shapes(index)).merged() for name, index in indexes.items()}
        self.gates = (self.regions["Activ"] & self.regions["GatPoly"]).merged()

        # connectivity
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {name: self.netlist.make_layer(indexes[name], name) for name in CONDUCTORS if name != "Activ"}
        layers["sd"] = self.netlist.make_layer(indexes["Activ"], "activ") - layers["GatPoly"]
        self.netlist.register(layers["sd"], "sd")
        for name in ("sd", "GatPoly", "Metal1", "Metal2", "Metal3"):
            self.netlist.connect(layers[name])
        for lower, cut, upper in (("sd", "Cont", "Metal1"), ("GatPoly", "Cont", "Metal1"),
                                  ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
            self.netlist.connect(layers[lower], layers[cut])
            self.netlist.connect(layers[cut], layers[upper])
        self.netlist.extract_netlist()
        self.layers = layers
        # the netlist probes this layout, so it must live as long as the geometry
        self._layout = layout

    def net(self, layer, point):
        found = self.netlist.probe_net(self.layers[layer], db.Point(*point))
        return None if found is None else found.cluster_id

    def net_of_box(self, layer, box):
        return self.net(layer, ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    def gate_boxes(self):
        boxes = []
        for polygon in self.gates.each():
            if polygon.is_box():
                bbox = polygon.bbox()
                boxes.append((bbox.left, bbox.bottom, bbox.right, bbox.top))
        return sorted(boxes)

    def poly_direction(self, gate):
        """vertical where the gate's GatPoly runs on past the Activ at top or bottom, horizontal at left or right."""
        x0, y0, x1, y1 = gate
        poly = self.regions["GatPoly"]
        beyond = lambda box: not (poly & db.Region(db.Box(*box))).is_empty()
        vertical = beyond((x0, y1, x1, y1 + GRID)) or beyond((x0, y0 - GRID, x1, y0))
        horizontal = beyond((x0 - GRID, y0, x0, y1)) or beyond((x1, y0, x1 + GRID, y1))
        if vertical == horizontal:
            return None
        return "vertical" if vertical else "horizontal"

    def terminals(self):
        """Probe points of every gate, source and drain, as (name, layer, point)."""
        found = []
        for gate in self.gate_boxes():
            direction = self.poly_direction(gate)
            if direction is None:
                continue
            x0, y0, x1, y1 = gate
            xc, yc = (x0 + x1) // 2, (y0 + y1) // 2
            where = f"({um(xc)}, {um(yc)})"
            found.append((f"gate of the device at {where}", "GatPoly", (xc, yc)))
            sides = [(x0 - 1, yc), (x1 + 1, yc)] if direction == "vertical" else [(xc, y0 - 1), (xc, y1 + 1)]
            for number, point in enumerate(sides, 1):
                found.append((f"diffusion {number} of the device at {where}", "sd", point))

        # taps: diffusion that touches no gate
        diffusion = self.regions["Activ"] - self.regions["GatPoly"]
        for polygon in diffusion.merged().not_interacting(self.gates).each():
            bbox = polygon.bbox()
            xc, yc = bbox.center().x, bbox.center().y
            if polygon.inside(db.Point(xc, yc)):
                found.append((f"tap at ({um(xc)}, {um(yc)})", "sd", (xc, yc)))
        return found


# effects

@dataclass(frozen=True)
class Effect:
    changed: bool
    text: str


def _groups(geometry, points):
    groups = {}
    for name, layer, point in points:
        net = geometry.net(layer, point)
        if net is not None:
            groups.setdefault(net, set()).add(name)
    return {name: frozenset(group) for group in groups.values() for name in group}


def connectivity(before, after):
    """What moved between nets: device terminals first, then labels."""
    terminals = before.terminals()
    labels_before = [(f"label {label.text}", label.layer, label.origin) for label in before.labels]
    labels_after = [(f"label {label.text}", label.layer, label.origin) for label in after.labels]
    old = _groups(before, terminals + labels_before)
    new = _groups(after, terminals + labels_after)
    devices = [name for name, _, _ in terminals if name in old]

    def called(group):
        names = sorted(name[6:] for name in group if name.startswith("label "))
        if names:
            return "/".join(names)
        return "the net of the " + min(group)

    device_old = {name: frozenset(member for member in old[name] if not member.startswith("label ")) for name in devices}
    device_new = {name: frozenset(member for member in new.get(name, ()) if not member.startswith("label ")) for name in devices}
    if device_old != device_new:
        lost = sorted(name for name in devices if name not in new)
        joined, split = set(), set()
        for name in devices:
            if name not in new:
                continue
            sources = {device_old[member] for member in device_new[name] if member in device_old}
            if len(sources) > 1:
                joined.add(" and ".join(sorted(called(old[next(iter(source))]) for source in sources)))
            parts = {device_new[member] for member in device_old[name] if device_new[member]}
            if len(parts) > 1:
                split.add(called(old[name]))
        words = [f"joins {text}" for text in sorted(joined)] + [f"splits {text}" for text in sorted(split)]
        words += [f"leaves the {name} on no conductor" for name in lost[:2]]
        return Effect(True, "; ".join(words) or "moves device terminals between nets")

    moved = []
    for label in before.labels:
        if not label.pin:
            continue
        name = f"label {label.text}"
        was = {member for member in old.get(name, ()) if not member.startswith("label ")}
        now = {member for member in new.get(name, ()) if not member.startswith("label ")}
        if was != now:
            target = new.get(name, frozenset())
            others = sorted(member[6:] for member in target if member.startswith("label ") and member != name)
            where = "/".join(others) if others else ("a net with no device" if not now else "the net of the " + min(now))
            moved.append(f"label {label.text} now names {where}")
    if moved:
        return Effect(True, "; ".join(moved))
    return Effect(False, "every device terminal and pin label stays on its net")


def gate_width(geometry, gate, direction):
    x0, y0, x1, y1 = gate
    found = geometry.gates & db.Region(db.Box(*gate))
    length = (x1 - x0) if direction == "vertical" else (y1 - y0)
    return found.area() // length if length else 0


def narrowing(before, after, gate):
    direction = before.poly_direction(gate)
    old, new = gate_width(before, gate, direction), gate_width(after, gate, direction)
    if old == new:
        return Effect(False, f"W stays {um(old)} um: other Activ shapes still cover the gate")
    return Effect(True, f"W {um(old)} to {um(new)} um")


def shrinking(before, after, layer, old_box, new_box):
    band = db.Region(db.Box(*old_box)) - db.Region(db.Box(*new_box))
    lost = band - after.regions[layer]
    if lost.is_empty():
        return Effect(False, f"other {layer} shapes still cover the band, so the merged {layer} is unchanged")
    activ = (lost & before.regions["Activ"]).area()
    if activ:
        return Effect(True, f"{activ / 1e6:.4f} um2 of Activ leaves {layer}")
    # the well conducts and the implant does not, so only a split well can cut a body from its tap
    holding = lambda geometry: sum(1 for polygon in geometry.regions[layer].each()
                                   if not (db.Region(polygon) & geometry.regions["Activ"]).is_empty())
    if layer == "NWell" and holding(after) > holding(before):
        return Effect(True, "NWell splits into more pieces over Activ")
    return Effect(False, f"{layer} loses {lost.area() / 1e6:.4f} um2 with no Activ under it")


# kinds

@dataclass
class Fault:
    kind: str
    cell: str
    layer: str
    edits: list
    change: str
    key: tuple
    extra: dict = field(default_factory=dict)


class Kind:
    name = ""
    layers = ()
    check = "lvs"
    about = ""

    def candidates(self, geometry, layer):
        raise NotImplementedError

    def make(self, geometry, layer, candidate, rng):
        raise NotImplementedError

    def effect(self, before, after, fault):
        return connectivity(before, after)


class CutRemoved(Kind):
    name = "cut_removed"
    layers = ("Cont", "Via1", "Via2")
    about = "a contact or via removed"

    def candidates(self, geometry, layer):
        boxes = {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in geometry.regions[layer].each()}
        return sorted(boxes)

    def make(self, geometry, layer, box, rng):
        count = sum(1 for shape in geometry.shapes[layer] if _inside(shape.box, box))
        change = f"{layer} ({box_text(box)}) removed ({count} shape{'s' * (count > 1)})"
        return Fault(self.name, geometry.cell, layer, [Edit("remove", layer, box)], change, (self.name, layer, box))


class MetalStretched(Kind):
    name = "metal_stretched"
    layers = ("Metal1", "Metal2")
    about = "a metal shape stretched into a shape of another net"

    def candidates(self, geometry, layer):
        rectangles = sorted({shape.box for shape in geometry.shapes[layer] if shape.rectangle})
        if not rectangles:
            return []
        boxes = np.array(rectangles)
        nets = [geometry.net_of_box(layer, box) for box in rectangles]
        found = []
        for index, box in enumerate(rectangles):
            for side in SIDES:
                target = nearest(boxes, box, side)
                if target is None or nets[target] == nets[index] or nets[target] is None:
                    continue
                found.append((box, side, rectangles[target]))
        return found

    def make(self, geometry, layer, candidate, rng):
        box, side, target = candidate
        new = stretched(box, side, target)
        change = (f"{layer} ({box_text(box)}) stretched {side} to ({box_text(new)}), "
                  f"into the shape ({box_text(target)}) of another net")
        return Fault(self.name, geometry.cell, layer, [Edit("replace", layer, box, new_box=new)], change,
                     (self.name, layer, box, side))


def nearest(boxes, box, side):
    """Index of the first shape that box meets when its side edge is pushed outwards, within MAX_GAP."""
    x0, y0, x1, y1 = box
    if side in ("left", "right"):
        across = (boxes[:, 1] < y1) & (boxes[:, 3] > y0)
        gap = x0 - boxes[:, 2] if side == "left" else boxes[:, 0] - x1
    else:
        across = (boxes[:, 0] < x1) & (boxes[:, 2] > x0)
        gap = y0 - boxes[:, 3] if side == "bottom" else boxes[:, 1] - y1
    usable = across & (gap > 0) & (gap <= MAX_GAP)
    if not usable.any():
        return None
    candidates = np.flatnonzero(usable)
    return int(candidates[np.argmin(gap[candidates])])


def stretched(box, side, target):
    x0, y0, x1, y1 = box
    if side == "left":
        return (target[2] - min(STRETCH_OVERLAP, target[2] - target[0]), y0, x1, y1)
    if side == "right":
        return (x0, y0, target[0] + min(STRETCH_OVERLAP, target[2] - target[0]), y1)
    if side == "bottom":
        return (x0, target[3] - min(STRETCH_OVERLAP, target[3] - target[1]), x1, y1)
    return (x0, y0, x1, target[1] + min(STRETCH_OVERLAP, target[3] - target[1]))


class GateCut(Kind):
    name = "gate_cut"
    layers = ("GatPoly",)
    about = "a gate poly cut across its Activ"

    def candidates(self, geometry, layer):
        return [(gate, geometry.poly_direction(gate)) for gate in geometry.gate_boxes()
                if geometry.poly_direction(gate) is not None]

    def make(self, geometry, layer, candidate, rng):
        gate, direction = candidate
        x0, y0, x1, y1 = gate
        width = (y1 - y0) if direction == "vertical" else (x1 - x0)
        gap = min(max(MIN_CUT, snap(width / 3)), width - 2 * GRID)
        position = float(rng.uniform(0.3, 0.7))
        start = min(max(snap(position * width - gap / 2), GRID), width - GRID - gap)
        if direction == "vertical":
            cut = (x0 - CUT_MARGIN, y0 + start, x1 + CUT_MARGIN, y0 + start + gap)
        else:
            cut = (x0 + start, y0 - CUT_MARGIN, x0 + start + gap, y1 + CUT_MARGIN)
        change = f"GatPoly cut by ({box_text(cut)}) across the gate ({box_text(gate)})"
        return Fault(self.name, geometry.cell, layer, [Edit("subtract", layer, cut)], change, (self.name, gate))


class DiffusionNarrowed(Kind):
    name = "diffusion_narrowed"
    layers = ("Activ",)
    about = "the Activ of a device made narrower"

    def candidates(self, geometry, layer):
        found = []
        for gate in geometry.gate_boxes():
            direction = geometry.poly_direction(gate)
            if direction is None:
                continue
            sides = ("bottom", "top") if direction == "vertical" else ("left", "right")
            found += [(gate, direction, side) for side in sides]
        return found

    def make(self, geometry, layer, candidate, rng):
        gate, direction, side = candidate
        x0, y0, x1, y1 = gate
        width = (y1 - y0) if direction == "vertical" else (x1 - x0)
        fraction = NARROW_FRACTIONS[int(rng.integers(len(NARROW_FRACTIONS)))]
        depth = min(max(GRID, snap(width * fraction)), width - GRID)
        notch = {"bottom": (x0, y0, x1, y0 + depth), "top": (x0, y1 - depth, x1, y1),
                 "left": (x0, y0, x0 + depth, y1), "right": (x1 - depth, y0, x1, y1)}[side]
        change = (f"Activ notched by ({box_text(notch)}) at the {side} of the gate ({box_text(gate)}), "
                  f"W {um(width)} to {um(width - depth)} um")
        return Fault(self.name, geometry.cell, layer, [Edit("subtract", layer, notch)], change,
                     (self.name, gate, side), {"gate": gate})

    def effect(self, before, after, fault):
        return narrowing(before, after, fault.extra["gate"])


class LabelMoved(Kind):
    name = "label_moved"
    layers = LABELLED
    about = "a pin label moved onto another net"

    def candidates(self, geometry, layer):
        labels = [label for label in geometry.labels if label.layer == layer and label.pin]
        rectangles = sorted({shape.box for shape in geometry.shapes[layer] if shape.rectangle})
        nets = {box: geometry.net_of_box(layer, box) for box in rectangles}
        found = []
        for label in labels:
            own = geometry.net(layer, label.origin)
            for box in rectangles:
                if nets[box] is not None and nets[box] != own:
                    found.append((label, box))
        return found

    def make(self, geometry, layer, candidate, rng):
        label, box = candidate
        target = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        change = (f"label {label.text} on {layer} moved from ({','.join(map(um, label.origin))}) to "
                  f"({','.join(map(um, target))}), on the shape ({box_text(box)}) of another net")
        edit = Edit("move_label", layer, None, text=label.text, origin=label.origin, target=target)
        return Fault(self.name, geometry.cell, layer, [edit], change, (self.name, label, box))


class ImplantShrunk(Kind):
    name = "implant_shrunk"
    layers = ("pSD", "NWell")
    check = "drc"
    about = "an implant or well shape shrunk"

    def candidates(self, geometry, layer):
        rectangles = sorted({shape.box for shape in geometry.shapes[layer] if shape.rectangle})
        return [(box, side) for box in rectangles for side in SIDES]

    def make(self, geometry, layer, candidate, rng):
        box, side = candidate
        x0, y0, x1, y1 = box
        extent = (x1 - x0) if side in ("left", "right") else (y1 - y0)
        depth = SHRINK_DEPTHS[int(rng.integers(len(SHRINK_DEPTHS)))]
        depth = min(depth, snap(extent / 2))
        new = {"left": (x0 + depth, y0, x1, y1), "right": (x0, y0, x1 - depth, y1),
               "bottom": (x0, y0 + depth, x1, y1), "top": (x0, y0, x1, y1 - depth)}[side]
        change = f"{layer} ({box_text(box)}) shrunk to ({box_text(new)}), its {side} edge {um(depth)} um inwards"
        return Fault(self.name, geometry.cell, layer, [Edit("replace", layer, box, new_box=new)], change,
                     (self.name, layer, box, side, depth), {"old": box, "new": new})

    def effect(self, before, after, fault):
        return shrinking(before, after, fault.layer, fault.extra["old"], fault.extra["new"])


KINDS = {kind.name: kind for kind in (CutRemoved(), MetalStretched(), GateCut(), DiffusionNarrowed(), LabelMoved(), ImplantShrunk())}


def mode(geometry, edits):
    """top-level where every shape or label that the edits change lies in the top cell itself, else flattened."""
    for edit in edits:
        count, own = edit.touches(geometry)
        if count == 0:
            raise DrawError(f"the edit {edit.record()} changes nothing in {geometry.cell}")
        if own < count:
            return "flattened"
    return "top-level"
