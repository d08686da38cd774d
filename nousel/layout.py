from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text

from nousel import gds
from nousel.tech import gds_layer
from nousel.templates.base import place


class CellLayout:
    """A top cell being drawn: template instances, wires, ports and labels, in nm."""

    def __init__(self, name, labels=True):
        self.name = name
        self.design = Design(name=name, libname="nousel")
        self.count = 0
        self.labels = labels
        self.ports = []
        self.cells = {}

    def _name(self, stem):
        self.count += 1
        return f"{stem}{self.count}"

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing", netname=None):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        rect = Rect(xy=box, layer=[layer, purpose], name=self._name("r"), netname=netname)
        self.design.append(rect)
        return rect

    def place(self, template, xy, transform="R0", **params):
        instance = place(template, xy, transform=transform, name=self._name("i"), **params)
        self.design.append(instance)
        return instance

    def instance(self, cell, xy, transform="R0"):
        """Another CellLayout placed as a subcell, which the export writes once, with its own subcells."""
        for name, design in {**cell.cells, cell.name: cell.design}.items():
            if self.cells.get(name, design) is not design:
                raise ValueError(f"two different cells are named {name} under {self.name}")
            self.cells[name] = design
        instance = Instance(xy=np.asarray(xy), libname="nousel", cellname=cell.name, transform=transform,
                            name=self._name("c"))
        self.design.append(instance)
        return instance

    def port(self, net, layer, x0, y0, x1, y1):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        self.ports.append((net, layer, (box[0][0], box[0][1], box[1][0], box[1][1])))
        if self.labels:
            self.design.append(Pin(xy=box, layer=[layer, "drawing"], name=self._name("p"), netname=net))

    def label(self, net, layer, x, y):
        if self.labels:
            self.design.append(Text(xy=np.array([x, y]), layer=[layer, "label"], text=net, name=self._name("t")))

    def extents(self, layers):
        """Bounding box in nm of each named layer drawn so far, subcells included."""
        layout = gds.build_layout(self.design, cell_name=self.name, cells=self.cells)
        top = layout.cell(self.name)
        boxes = {}
        for name in layers:
            box = top.bbox_per_layer(layout.layer(*gds_layer(name)))
            if not box.empty():
                boxes[name] = (box.left, box.bottom, box.right, box.top)
        return boxes

    def export(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        return gds.export(self.design, path, cell_name=self.name, cells=self.cells)
