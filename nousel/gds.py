import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Path, Pin, Rect, Text, VirtualInstance

from nousel.tech import gds_layer

# database unit in um, so one laygo2 coordinate step is 1 nm
DBU = 0.001

# laygo2 lands the local point p of an instance at xy + Mt(transform) @ p and array element [i, j]
# at xy + Mt @ (pitch * [i, j]), so the array vectors turn with the instance. MX negates y, MY
# negates x and R90 turns counterclockwise, which are KLayout m0, m90 and r90.
TRANSFORMS = {
    "R0": db.Trans.R0,
    "R90": db.Trans.R90,
    "R180": db.Trans.R180,
    "R270": db.Trans.R270,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
    "MXY": db.Trans.M45,
}


def placement(transform, xy=(0, 0)):
    try:
        code = TRANSFORMS[transform]
    except (KeyError, TypeError):
        raise ValueError(f"transform {transform!r} has no GDS equivalent") from None
    x, y = _point(xy)
    return db.Trans(code, x, y)


def build_layout(design, cell_name=None, cells=None):
    objects = _design_objects(design)
    name = cell_name or design.cellname
    if not name:
        raise ValueError("the design has no cell name and no cell_name was given")
    cells = {} if cells is None else {str(key): value for key, value in cells.items()}

    layout = db.Layout()
    layout.dbu = DBU
    builder = _Builder(layout, cells, reserved={name, *cells})
    builder.open.add(name)
    builder.write(name, builder.collect(objects))
    return layout


def export(design, path, cell_name=None, cells=None):
    layout = build_layout(design, cell_name=cell_name, cells=cells)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return layout


class _Builder:
    def __init__(self, layout, cells, reserved):
        self.layout = layout
        self.cells = cells
        self.names = set(reserved)
        self.open = set()
        self.virtual = {}
        self.referenced = {}

    def collect(self, objects):
        content = []
        for item in objects:
            if isinstance(item, (list, tuple)):
                content += self.collect(item)
            elif isinstance(item, np.ndarray):
                content += self.collect(item.flat)
            elif type(item) is Rect:
                content.append(("box", _layer(item.layer), _rect_box(item)))
            elif type(item) is Path:
                content.append(_path(item))
            elif type(item) is Pin:
                content += _pins(item)
            elif type(item) is Text:
                content.append(_text(item))
            elif type(item) is VirtualInstance:
                content.append(_instance(item, self.virtual_cell(item)))
            elif type(item) is Instance:
                content.append(_instance(item, self.referenced_cell(item)))
            else:
                name = getattr(item, "name", None)
                raise TypeError(f"{type(item).__name__} object {name!r} cannot be written to GDS")
        return content

    def virtual_cell(self, instance):
        elements = instance.native_elements
        if not elements:
            raise ValueError(f"virtual instance {instance.name!r} has no native elements")
        content = self.collect(elements.values())

        # equal geometry under the same cell name shares one GDS cell, whatever the placement
        key = (instance.cellname, tuple(sorted(content, key=repr)))
        if key not in self.virtual:
            name = self.unique(str(instance.cellname or "virtual"))
            self.virtual[key] = self.write(name, content)
        return self.virtual[key]

    def referenced_cell(self, instance):
        name = str(instance.cellname)
        if name in self.referenced:
            return self.referenced[name]
        if name in self.open:
            raise ValueError(f"cell {name!r} instantiates itself")
        if name not in self.cells:
            raise KeyError(f"instance {instance.name!r} refers to cell {name!r}, which is not in cells")

        self.open.add(name)
        content = self.collect(_design_objects(self.cells[name]))
        self.open.discard(name)
        self.referenced[name] = self.write(name, content)
        return self.referenced[name]

    def unique(self, base):
        name, count = base, 1
        while name in self.names:
            count += 1
            name = f"{base}_{count}"
        self.names.add(name)
        return name

    def layer(self, pair):
        return self.layout.layer(*pair)

    def write(self, name, content):
        cell = self.layout.create_cell(name)
        pins = []
        for item in content:
            kind = item[0]
            if kind == "box":
                cell.shapes(self.layer(item[1])).insert(db.Box(*item[2]))
            elif kind == "path":
                _, pair, points, width, extension = item
                path = db.Path([db.Point(x, y) for x, y in points], width, extension, extension)
                cell.shapes(self.layer(pair)).insert(path)
            elif kind == "text":
                _, pair, (x, y), string = item
                cell.shapes(self.layer(pair)).insert(db.Text(string, db.Trans(x, y)))
            elif kind == "cell":
                cell.insert(_cell_array(*item[1:]))
            else:
                pins.append(item)

        # pin shapes and labels
        for _, pin_pair, _, label_pair, box, netname in pins:
            x0, y0, x1, y1 = box
            cell.shapes(self.layer(pin_pair)).insert(db.Box(*box))
            # odd pin sizes put the label on the 1 nm grid, half a step below and left of centre
            label = db.Text(netname, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
            cell.shapes(self.layer(label_pair)).insert(label)

        # a pin gets its own drawing box only where the drawing shapes of this cell and its
        # subcells do not already cover it completely
        drawing = {}
        for _, _, drawing_pair, _, box, _ in pins:
            index = self.layer(drawing_pair)
            if index not in drawing:
                drawing[index] = db.Region(cell.begin_shapes_rec(index))
            pin_region = db.Region(db.Box(*box))
            if not (pin_region - drawing[index]).is_empty():
                cell.shapes(index).insert(db.Box(*box))
                drawing[index] += pin_region

        return cell.cell_index()


def _design_objects(design):
    if not isinstance(design, Design):
        raise TypeError(f"expected a laygo2 Design, got {type(design).__name__}")
    if not design.elements:
        raise ValueError(f"design {design.name!r} is empty")
    return list(design.elements.values())


def _layer(layer, purpose=None):
    if layer is None or len(layer) != 2:
        raise ValueError(f"layer {layer!r} is not a [name, purpose] pair")
    name = str(layer[0])
    return gds_layer(name, str(layer[1]) if purpose is None else purpose)


def _point(xy):
    point = np.asarray(xy)
    if point.shape != (2,):
        raise ValueError(f"{xy!r} is not an x, y point")
    return int(point[0]), int(point[1])


def _box(xy, hextension=0, vextension=0):
    corners = np.asarray(xy)
    if corners.shape != (2, 2):
        raise ValueError(f"{xy!r} is not a pair of corners")
    (x0, y0), (x1, y1) = np.sort(corners, axis=0).tolist()
    box = (x0 - hextension, y0 - vextension, x1 + hextension, y1 + vextension)
    if box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"corners {corners.tolist()} give a box without area")
    return tuple(int(value) for value in box)


def _rect_box(rect):
    # routing rects are centre lines, the extensions give the real outline
    return _box(rect.xy, int(rect.hextension or 0), int(rect.vextension or 0))


def _path(path):
    points = np.asarray(path.xy)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 2:
        raise ValueError(f"path {path.name!r} needs at least two x, y points")
    width = int(path.width or 0)
    if width <= 0:
        raise ValueError(f"path {path.name!r} has no width")
    points = tuple((int(x), int(y)) for x, y in points)
    return ("path", _layer(path.layer), points, width, int(path.extension or 0))


def _pins(pin):
    members = [pin] if pin.elements is None else list(np.asarray(pin.elements).flat)
    content = []
    for member in members:
        if member.layer is None or len(member.layer) != 2:
            raise ValueError(f"pin {member.name!r} layer {member.layer!r} is not a [name, purpose] pair")
        purpose = str(member.layer[1])
        if purpose not in ("drawing", "pin"):
            raise ValueError(f"pin {member.name!r} is on purpose {purpose!r}, not drawing or pin")
        if not member.netname:
            raise ValueError(f"pin {member.name!r} has no net name for its label")
        content.append(
            (
                "pin",
                _layer(member.layer, "pin"),
                _layer(member.layer, "drawing"),
                _layer(member.layer, "label"),
                _box(member.xy),
                str(member.netname),
            )
        )
    return content


def _text(text):
    if not text.text:
        raise ValueError(f"text {text.name!r} is empty")
    return ("text", _layer(text.layer), _point(text.xy), str(text.text))


def _instance(instance, cell_index):
    placement(instance.transform)
    if instance.shape is None:
        shape, pitch = (1, 1), (0, 0)
    else:
        shape = tuple(int(count) for count in instance.shape)
        pitch = tuple(int(step) for step in instance.pitch)
        if len(shape) != 2 or min(shape) < 1 or len(pitch) != 2:
            raise ValueError(f"instance {instance.name!r} has array shape {shape} and pitch {pitch}")
    return ("cell", cell_index, instance.transform, _point(instance.xy), shape, pitch)


def _cell_array(cell_index, transform, xy, shape, pitch):
    trans = placement(transform, xy)
    if shape == (1, 1):
        return db.CellInstArray(cell_index, trans)
    rotation = placement(transform)
    column = rotation * db.Vector(pitch[0], 0)
    row = rotation * db.Vector(0, pitch[1])
    return db.CellInstArray(cell_index, trans, column, row, shape[0], shape[1])
