import struct

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Path, PhysicalObject, Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate
from laygo2.util.transform import Mt

from nousel.gds import TRANSFORMS, export, placement

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)


# test template: an L of two Metal1 rects with pin A over the foot
def _pins(params):
    return {"A": Pin(xy=[[200, 0], [300, 100]], layer=["Metal1", "pin"], netname="A")}


def _generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    height = (params or {}).get("height", 400)
    elements = {
        "foot": Rect(xy=[[0, 0], [300, 100]], layer=["Metal1", "drawing"]),
        "post": Rect(xy=[[0, 100], [100, height]], layer=["Metal1", "drawing"]),
        "A": Pin(xy=[[200, 0], [300, 100]], layer=["Metal1", "pin"], netname="A"),
    }
    return VirtualInstance(
        xy=[0, 0],
        libname="nousel_test",
        cellname="ell",
        native_elements=elements,
        shape=shape,
        pitch=pitch,
        transform=transform,
        unit_size=[300, height],
        pins=_pins(params),
        name=name,
        params=params,
    )


ELL = UserDefinedTemplate(
    bbox_func=lambda params: np.array([[0, 0], [300, 400]]),
    pins_func=_pins,
    generate_func=_generate,
    name="ell",
)


def _placed(transform, xy, shape=None, pitch=None, name="I0", params=None):
    instance = ELL.generate(name=name, shape=shape, pitch=pitch, transform=transform, params=params)
    instance.xy = xy
    return instance


def _design(*objects, name="top"):
    design = Design(name=name, libname="nousel_test")
    for item in objects:
        design.append(item)
    return design


def _read_flat(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def _boxes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        assert shape.polygon.is_box()
        box = shape.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def _texts(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return sorted(
        (shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(index).each() if shape.is_text()
    )


# expected geometry per transform: drawing boxes, pin box, label point
PLACEMENTS = {
    "R0": (
        (1000, 2000),
        [(1000, 2000, 1300, 2100), (1000, 2100, 1100, 2400)],
        (1200, 2000, 1300, 2100),
        (1250, 2050),
    ),
    "MX": (
        (3000, 2000),
        [(3000, 1600, 3100, 1900), (3000, 1900, 3300, 2000)],
        (3200, 1900, 3300, 2000),
        (3250, 1950),
    ),
    "MY": (
        (5000, 2000),
        [(4700, 2000, 5000, 2100), (4900, 2100, 5000, 2400)],
        (4700, 2000, 4800, 2100),
        (4750, 2050),
    ),
    "R180": (
        (7000, 2000),
        [(6700, 1900, 7000, 2000), (6900, 1600, 7000, 1900)],
        (6700, 1900, 6800, 2000),
        (6750, 1950),
    ),
    "R90": (
        (9000, 2000),
        [(8600, 2000, 8900, 2100), (8900, 2000, 9000, 2300)],
        (8900, 2200, 9000, 2300),
        (8950, 2250),
    ),
    "R270": (
        (11000, 2000),
        [(11000, 1700, 11100, 2000), (11100, 1900, 11400, 2000)],
        (11000, 1700, 11100, 1800),
        (11050, 1750),
    ),
    "MXY": (
        (13000, 2000),
        [(13000, 2000, 13100, 2300), (13100, 2000, 13400, 2100)],
        (13000, 2200, 13100, 2300),
        (13050, 2250),
    ),
}


@pytest.mark.parametrize("transform", list(PLACEMENTS))
def test_instance_lands_at_hand_computed_boxes(tmp_path, transform):
    xy, drawing, pin, label = PLACEMENTS[transform]
    path = tmp_path / f"{transform}.gds"
    export(_design(_placed(transform, xy)), path)

    layout, top = _read_flat(path)
    assert _boxes(layout, top, METAL1) == drawing
    assert _boxes(layout, top, METAL1_PIN) == [pin]
    assert _texts(layout, top, METAL1_LABEL) == [("A", *label)]


@pytest.mark.parametrize("transform", list(PLACEMENTS))
def test_laygo2_pins_agree_with_export(tmp_path, transform):
    xy = PLACEMENTS[transform][0]
    instance = _placed(transform, xy)
    path = tmp_path / "pins.gds"
    export(_design(instance), path)

    layout, top = _read_flat(path)
    (x0, y0), (x1, y1) = np.sort(instance.pins["A"].xy, axis=0).tolist()
    assert _boxes(layout, top, METAL1_PIN) == [(x0, y0, x1, y1)]


@pytest.mark.parametrize("transform", ["R0", "MX", "MY", "R180", "R90"])
def test_laygo2_array_pins_agree_with_export(tmp_path, transform):
    instance = _placed(transform, (700, -300), shape=[3, 2], pitch=[500, 600])
    path = tmp_path / "array_pins.gds"
    export(_design(instance), path)

    layout, top = _read_flat(path)
    expected = []
    for member in instance.pins["A"].elements.flat:
        (x0, y0), (x1, y1) = np.sort(member.xy, axis=0).tolist()
        expected.append((x0, y0, x1, y1))
    assert len(expected) == 6
    assert _boxes(layout, top, METAL1_PIN) == sorted(expected)


def test_array_lands_at_pitch(tmp_path):
    path = tmp_path / "array.gds"
    layout = export(_design(_placed("R0", (1000, 2000), shape=[3, 2], pitch=[500, 600])), path)

    top = layout.cell("top")
    (array,) = list(top.each_inst())
    assert (array.na, array.nb) == (3, 2)
    assert (array.a.x, array.a.y, array.b.x, array.b.y) == (500, 0, 0, 600)

    layout, top = _read_flat(path)
    feet = [box for box in _boxes(layout, top, METAL1) if box[3] - box[1] == 100]
    assert feet == [
        (1000, 2000, 1300, 2100),
        (1000, 2600, 1300, 2700),
        (1500, 2000, 1800, 2100),
        (1500, 2600, 1800, 2700),
        (2000, 2000, 2300, 2100),
        (2000, 2600, 2300, 2700),
    ]
    assert _texts(layout, top, METAL1_LABEL)[:2] == [("A", 1250, 2050), ("A", 1250, 2650)]


def test_mirrored_array_steps_down(tmp_path):
    path = tmp_path / "array_mx.gds"
    export(_design(_placed("MX", (0, 0), shape=[2, 2], pitch=[500, 600])), path)

    layout, top = _read_flat(path)
    assert _boxes(layout, top, METAL1_PIN) == [
        (200, -700, 300, -600),
        (200, -100, 300, 0),
        (700, -700, 800, -600),
        (700, -100, 800, 0),
    ]


def test_identical_virtual_instances_share_one_cell(tmp_path):
    design = _design(
        _placed("R0", (0, 0), name="I0"),
        _placed("MX", (2000, 0), name="I1"),
        _placed("R180", (4000, 0), name="I2"),
        _placed("R0", (6000, 0), name="I3", params={"height": 600}),
    )
    layout = export(design, tmp_path / "shared.gds")

    names = sorted(cell.name for cell in layout.each_cell())
    assert names == ["ell", "ell_2", "top"]
    masters = [layout.cell(inst.cell_index).name for inst in layout.cell("top").each_inst()]
    assert sorted(masters) == ["ell", "ell", "ell", "ell_2"]


def test_placement_matches_laygo2_matrices():
    for transform in TRANSFORMS:
        moved = placement(transform, (11, -5)) * db.Point(3, 7)
        expected = np.array([11, -5]) + Mt(transform) @ np.array([3, 7])
        assert (moved.x, moved.y) == tuple(expected.tolist()), transform


def test_routing_rect_uses_extensions(tmp_path):
    wire = Rect(xy=[[1000, 0], [0, 0]], layer=["Metal2", "drawing"], hextension=50, vextension=100)
    path = tmp_path / "wire.gds"
    export(_design(wire), path)

    layout, top = _read_flat(path)
    assert _boxes(layout, top, METAL2) == [(-50, -100, 1050, 100)]


def test_path_written_with_width_and_extension(tmp_path):
    trace = Path(xy=[[0, 0], [0, 1000]], layer=["Metal2", "drawing"], width=200, extension=100)
    path = tmp_path / "path.gds"
    export(_design(trace), path)

    layout, top = _read_flat(path)
    shapes = list(top.shapes(layout.find_layer(*METAL2)).each())
    assert len(shapes) == 1
    box = shapes[0].bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-100, -100, 100, 1100)


def test_text_written_on_its_layer(tmp_path):
    path = tmp_path / "text.gds"
    export(_design(Text(xy=[40, 60], layer=["Metal1", "label"], text="VDD")), path)

    layout, top = _read_flat(path)
    assert _texts(layout, top, METAL1_LABEL) == [("VDD", 40, 60)]


def test_bare_pin_gets_drawing_box(tmp_path):
    pin = Pin(xy=[[0, 0], [400, 200]], layer=["Metal2", "pin"], name="Y", netname="Y")
    path = tmp_path / "bare_pin.gds"
    export(_design(pin), path)

    layout, top = _read_flat(path)
    assert _boxes(layout, top, METAL2) == [(0, 0, 400, 200)]
    assert _boxes(layout, top, (10, 2)) == [(0, 0, 400, 200)]
    assert _texts(layout, top, (10, 25)) == [("Y", 200, 100)]


def test_pin_over_instance_drawing_adds_no_box(tmp_path):
    pin = Pin(xy=[[1200, 2000], [1300, 2100]], layer=["Metal1", "pin"], name="A", netname="A")
    layout = export(_design(_placed("R0", (1000, 2000)), pin), tmp_path / "covered.gds")

    top = layout.cell("top")
    assert top.shapes(layout.find_layer(*METAL1)).size() == 0
    assert top.shapes(layout.find_layer(*METAL1_PIN)).size() == 1


def test_instance_of_other_design(tmp_path):
    child = _design(Rect(xy=[[0, 0], [300, 100]], layer=["Metal2", "drawing"]), name="child")
    instance = Instance(xy=[1000, 0], libname="nousel_test", cellname="child", transform="MY", unit_size=[300, 100])
    path = tmp_path / "hier.gds"
    export(_design(instance), path, cell_name="parent", cells={"child": child})

    layout, top = _read_flat(path)
    assert top.name == "parent"
    assert _boxes(layout, top, METAL2) == [(700, 0, 1000, 100)]


def test_gds_units(tmp_path):
    path = tmp_path / "units.gds"
    export(_design(Rect(xy=[[0, 0], [100, 100]], layer=["Metal1", "drawing"])), path)

    data = path.read_bytes()
    offset = 0
    units = None
    while offset < len(data):
        length, record = struct.unpack(">HH", data[offset : offset + 4])
        if record == 0x0305:
            units = [_gds_real(data[offset + 4 + 8 * n : offset + 12 + 8 * n]) for n in range(2)]
            break
        offset += length
    assert units is not None
    assert units[0] == pytest.approx(1e-3)
    assert units[1] == pytest.approx(1e-9)


def _gds_real(raw):
    value = int.from_bytes(raw, "big")
    sign = -1 if value >> 63 else 1
    exponent = (value >> 56) & 0x7F
    mantissa = value & ((1 << 56) - 1)
    return sign * mantissa / 2**56 * 16.0 ** (exponent - 64)


def test_unknown_layer_raises(tmp_path):
    with pytest.raises(KeyError, match="Metal9"):
        export(_design(Rect(xy=[[0, 0], [100, 100]], layer=["Metal9", "drawing"])), tmp_path / "bad.gds")


def test_pin_without_label_purpose_raises(tmp_path):
    pin = Pin(xy=[[0, 0], [100, 100]], layer=["Activ", "pin"], name="D", netname="D")
    with pytest.raises(KeyError, match="Activ/label"):
        export(_design(pin), tmp_path / "bad.gds")


def test_unsupported_object_raises(tmp_path):
    with pytest.raises(TypeError, match="PhysicalObject"):
        export(_design(PhysicalObject(xy=[[0, 0], [100, 100]], name="blob")), tmp_path / "bad.gds")


def test_unsupported_native_element_raises(tmp_path):
    instance = _placed("R0", (0, 0))
    instance.native_elements["blob"] = PhysicalObject(xy=[[0, 0], [100, 100]])
    with pytest.raises(TypeError, match="PhysicalObject"):
        export(_design(instance), tmp_path / "bad.gds")


def test_unsupported_transform_raises(tmp_path):
    # laygo2 itself refuses R45 while building the instance, so nothing reaches the file
    with pytest.raises((KeyError, ValueError), match="R45"):
        instance = VirtualInstance(
            xy=[0, 0],
            libname="nousel_test",
            cellname="skew",
            native_elements={"r": Rect(xy=[[0, 0], [100, 100]], layer=["Metal1", "drawing"])},
            transform="R45",
            name="I0",
        )
        export(_design(instance), tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


def test_transform_changed_after_construction_raises(tmp_path):
    instance = _placed("R0", (0, 0))
    instance.transform = "R45"
    with pytest.raises(ValueError, match="R45"):
        export(_design(instance), tmp_path / "bad.gds")


def test_empty_design_raises(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        export(Design(name="top"), tmp_path / "bad.gds")


def test_missing_referenced_cell_raises(tmp_path):
    instance = Instance(xy=[0, 0], libname="nousel_test", cellname="ghost", unit_size=[100, 100], name="I0")
    with pytest.raises(KeyError, match="ghost"):
        export(_design(instance), tmp_path / "bad.gds")


def test_zero_area_rect_raises(tmp_path):
    with pytest.raises(ValueError, match="without area"):
        export(_design(Rect(xy=[[0, 0], [100, 0]], layer=["Metal1", "drawing"])), tmp_path / "bad.gds")
