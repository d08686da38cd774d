import klayout.db as db
import pytest

from cells.arrays import layout as arrays
from cells.bitcell6t import layout as bitcell6t
from cells.bitcell8t import layout as bitcell8t
from nousel.layout import CellLayout
from nousel.netlist import render_cell
from nousel.tech import LAYERS, gds_layer
from nousel.templates import Array, place_array

DRAWING = [name for name, purposes in LAYERS.items() if "drawing" in purposes]
GENERATORS = {"bitcell8t": bitcell8t, "bitcell6t": bitcell6t}


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _region(layout, top, layer, purpose="drawing"):
    index = layout.find_layer(*gds_layer(layer, purpose))
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def _labels(layout, cell, layer):
    index = layout.find_layer(*gds_layer(layer, "label"))
    if index is None:
        return []
    return sorted(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())


def _ports(layout):
    return {net: (layer, box) for net, layer, box in layout.ports}


@pytest.fixture(scope="module")
def array8t(tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "array4x4_8t.gds"
    layout = arrays.draw("array4x4_8t")
    layout.export(path)
    return layout, path


# ports under mirroring

def test_8t_ports_land_at_hand_computed_boxes(array8t):
    layout, _ = array8t
    ports = _ports(layout)

    # bitcell8t is 2670 x 3375, its bl and blb run at x = 255 and 2415 and its wl at y = 365, all 200 wide
    # bl[0]: column 0 as drawn, 255 -/+ 100, over 4 x 3375 = 13500
    assert ports["bl[0]"] == ("Metal2", (155, 0, 355, 13500))
    # blb[1]: column 1 mirrored about x = 2 x 2670 = 5340, so 5340 - 2415 = 2925
    assert ports["blb[1]"] == ("Metal2", (2825, 0, 3025, 13500))
    # wl[0]: row 0 as drawn, 365 -/+ 100, over 4 x 2670 = 10680
    assert ports["wl[0]"] == ("Metal3", (0, 265, 10680, 465))
    # wl[1]: row 1 mirrored about y = 2 x 3375 = 6750, so 6750 - 365 = 6385
    assert ports["wl[1]"] == ("Metal3", (0, 6285, 10680, 6485))

    # vss: the 160 wide rail at y = 0 runs from the centre of its strap to the end of the rail of
    # column 3, mirrored about 10680, so 10680 - 105 = 10575. The strap keeps 180 (M1.b) from the
    # bl contact pad at x = 125, so its right edge is at -55 and its centre at -135.
    assert ports["vss"] == ("Metal1", (-135, -80, 10575, 80))
    # vdd: the rail at y = 3375 runs from x = 240 to the centre of its strap. The strap keeps 180
    # from the end of the vss rails at 10575, so its left edge is at 10755 and its centre at 10835.
    assert ports["vdd"] == ("Metal1", (240, 3295, 10835, 3455))


def test_6t_ports_land_at_hand_computed_boxes():
    ports = _ports(arrays.draw("array4x4_6t"))

    # bitcell6t is 2670 x 2630, with the same bitline and wordline tracks as the 8T
    assert ports["bl[0]"] == ("Metal2", (155, 0, 355, 10520))
    # row 1 mirrored about y = 5260, so 5260 - 365 = 4895
    assert ports["wl[1]"] == ("Metal3", (0, 4795, 10680, 4995))
    # vdd rail at y = 2630
    assert ports["vdd"] == ("Metal1", (240, 2550, 10835, 2710))


def test_every_port_has_one_label_at_the_top(array8t):
    _, path = array8t
    layout, top = _read(path)
    expected = {
        "Metal1": ["vdd", "vss"],
        "Metal2": sorted(f"{net}[{index}]" for net in ("bl", "blb", "cal") for index in range(4)),
        "Metal3": [f"wl[{index}]" for index in range(4)],
    }
    for layer, names in expected.items():
        assert _labels(layout, top, layer) == names
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            assert not any(_labels(layout, cell, layer) for layer in expected), cell.name


def test_every_port_is_one_piece_of_metal(array8t):
    layout, path = array8t
    flat, top = _read(path)
    for net, layer, box in layout.ports:
        metal = _region(flat, top, layer)
        piece = metal.interacting(db.Region(db.Box(*box)))
        assert piece.count() == 1, net

    # every rail of a supply, in every row and column, lies in the piece that carries its pin
    for net, rows in (("vss", (0, 2, 4)), ("vdd", (1, 3))):
        piece = _region(flat, top, "Metal1").interacting(db.Region(db.Box(*_ports(layout)[net][1])))
        for row in rows:
            for column in range(4):
                x = column * 2670 + 1335
                assert piece.interacting(db.Region(db.Box(x - 5, row * 3375 - 5, x + 5, row * 3375 + 5))).count()


def test_bounding_box_and_area(array8t):
    _, path = array8t
    layout, top = _read(path)
    # x: strap edges at -215 and 10915; y: ptap implant 180 beyond the vss rails at 0 and 13500
    assert top.bbox() == db.Box(-215, -180, 10915, 13680)
    assert top.dbbox().area() == pytest.approx(11.13 * 13.86)


# counts and cells the placer refuses

@pytest.fixture(scope="module")
def bare6t():
    return bitcell6t.draw(labels=False)[0]


@pytest.mark.parametrize("rows,columns,message", [
    (0, 4, "rows must be at least 1"),
    (4, -1, "columns must be at least 1"),
])
def test_counts_below_one_fail(bare6t, rows, columns, message):
    with pytest.raises(ValueError, match=message):
        place_array(bare6t, rows, columns)


@pytest.mark.parametrize("rows,columns,message", [
    (2.5, 4, "rows must be a whole number"),
    (4, "4", "columns must be a whole number"),
    (True, 4, "rows must be a whole number"),
])
def test_counts_that_are_not_whole_numbers_fail(bare6t, rows, columns, message):
    with pytest.raises(TypeError, match=message):
        place_array(bare6t, rows, columns)


def test_cell_without_boundary_fails():
    cell = CellLayout("nokit_cell", labels=False)
    cell.rect("Metal1", 0, 0, 400, 160)
    with pytest.raises(ValueError, match="nokit_cell has no prBoundary"):
        place_array(cell, 2, 2)


def test_cell_with_labels_fails():
    cell, _ = bitcell6t.draw()
    with pytest.raises(ValueError, match="carries pins or labels"):
        place_array(cell, 2, 2)


# one cell

@pytest.mark.parametrize("name", GENERATORS)
def test_one_by_one_is_the_cell_and_its_routes(tmp_path, name):
    cell, _ = GENERATORS[name].draw(labels=False)
    array = Array(cell, 1, 1, f"{name}_1x1")
    array.layout.export(tmp_path / "array.gds")
    cell.export(tmp_path / "cell.gds")
    array_layout, array_top = _read(tmp_path / "array.gds")
    cell_layout, cell_top = _read(tmp_path / "cell.gds")

    routes = {}
    for route in array.routes:
        (x0, y0), (x1, y1) = sorted(map(tuple, route.xy.tolist()))
        h, v = int(route.hextension), int(route.vextension)
        routes.setdefault(route.layer[0], db.Region()).insert(db.Box(x0 - h, y0 - v, x1 + h, y1 + v))
    for layer in DRAWING:
        expected = _region(cell_layout, cell_top, layer) + routes.get(layer, db.Region())
        assert (_region(array_layout, array_top, layer) ^ expected).is_empty(), layer
    assert {net for net, _, _ in array.layout.ports} == {
        f"{net}[0]" if net not in ("vdd", "vss") else net for net, _, _ in cell.ports}


# the bitcell generators

@pytest.mark.parametrize("name", GENERATORS)
def test_label_free_bitcell_has_the_same_geometry(tmp_path, name):
    GENERATORS[name].build(tmp_path / "labelled.gds")
    GENERATORS[name].draw(labels=False)[0].export(tmp_path / "bare.gds")
    labelled, labelled_top = _read(tmp_path / "labelled.gds")
    bare, bare_top = _read(tmp_path / "bare.gds")

    for info in labelled.layer_infos():
        region = db.Region(labelled_top.begin_shapes_rec(labelled.find_layer(info)))
        if info.datatype == 0:
            other = db.Region(bare_top.begin_shapes_rec(bare.find_layer(info)))
            assert (region ^ other).is_empty(), info
        else:
            assert bare.find_layer(info) is None, info


# schematic

def test_array_netlist_is_flat_and_ordered():
    text = render_cell(arrays.table("array4x4_8t"))
    lines = text.splitlines()
    assert lines[0].startswith("* array4x4_8t: written by nousel.netlist from cells/bitcell8t/sizes.toml")
    ports = lines[1].split()[2:]
    assert ports == ([f"bl[{index}]" for index in range(4)] + [f"blb[{index}]" for index in range(4)]
                     + [f"cal[{index}]" for index in range(4)] + [f"wl[{index}]" for index in range(4)]
                     + ["vdd", "vss"])
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 16 * 8
    assert "Xn3_r1_c2 bl[2] wl[1] pn_r1_c2 vss sg13_lv_nmos" in text
    assert " m=" not in text
