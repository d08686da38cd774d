from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from nousel import gds
from nousel.templates.base import place


class CellLayout:
    """A top cell being drawn: template instances, wires, ports and labels, in nm."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname="nousel")
        self.count = 0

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

    def port(self, net, layer, x0, y0, x1, y1):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        self.design.append(Pin(xy=box, layer=[layer, "drawing"], name=self._name("p"), netname=net))

    def label(self, net, layer, x, y):
        self.design.append(Text(xy=np.array([x, y]), layer=[layer, "label"], text=net, name=self._name("t")))

    def export(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        return gds.export(self.design, path, cell_name=self.name)
