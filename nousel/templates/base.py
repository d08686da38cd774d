import hashlib

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

LIBRARY = "nousel"


class Drawing:
    """Shapes of one template instance, in its own coordinates (nm)."""

    def __init__(self):
        self.elements = {}
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing", netname=None):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        name = f"{layer}_{len(self.elements)}"
        self.elements[name] = Rect(xy=box, layer=[layer, purpose], name=name, netname=netname)
        return self.elements[name]

    def pin(self, name, layer, x0, y0, x1, y1, netname=None):
        box = [[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]
        self.pins[name] = Pin(xy=box, layer=[layer, "drawing"], name=name, netname=netname or name)
        return self.pins[name]

    def bbox(self):
        boxes = [np.asarray(element.xy) for element in self.elements.values()]
        if not boxes:
            raise ValueError("template drew no shapes")
        low = np.min([box[0] for box in boxes], axis=0)
        high = np.max([box[1] for box in boxes], axis=0)
        return np.array([low, high])


def cell_name(template, params):
    digest = hashlib.sha1(repr(sorted(params.items())).encode()).hexdigest()[:8]
    return f"{template}_{digest}"


def make_template(name, draw, defaults):
    """laygo2 template whose shapes come from draw(params) -> Drawing."""

    def full(params):
        merged = dict(defaults)
        merged.update(params or {})
        return merged

    def bbox_func(params):
        return draw(full(params)).bbox()

    def pins_func(params):
        return draw(full(params)).pins

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = full(params)
        drawing = draw(params)
        bbox = drawing.bbox()
        return VirtualInstance(
            name=name,
            libname=LIBRARY,
            cellname=cell_name(template.name, params),
            xy=np.array([0, 0]),
            native_elements=drawing.elements,
            shape=shape,
            pitch=pitch,
            transform=transform,
            unit_size=bbox[1] - bbox[0],
            pins=drawing.pins,
            params=params,
        )

    template = UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func,
                                   generate_func=generate_func, name=name)
    template.draw = lambda params=None: draw(full(params))
    return template


def place(template, xy, transform="R0", name=None, **params):
    instance = template.generate(name=name, transform=transform, params=params)
    instance.xy = np.asarray(xy)
    return instance
