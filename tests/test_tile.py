import re
from dataclasses import replace

import klayout.db as db
import pytest

from cells.cal_driver import layout as cal_driver
from cells.tile8x8 import circuit
from cells.tile8x8 import layout as tile8x8
from cells.wl_driver import layout as wl_driver
from nousel.benches import tile as deck
from nousel.floorplan import check, free_spans, join
from nousel.layout import CellLayout
from nousel.netlist import render_hierarchy
from nousel.wells import isolated_well_shapes, isolbox_element, nwell_shapes, well_element

# bitcell8t: 2670 nm by 3375 nm, WL at 365 nm, CAL at 1335 nm; odd rows and columns mirrored
WORDLINES = {0: 365, 7: 7 * 3375 + 3375 - 365}
CAL_LINES = {"cal[0]": {1335, 4 * 2670 + 1335}, "cal[3]": {3 * 2670 + 1335, 7 * 2670 + 1335}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    tile = tile8x8.Tile()
    blocks = tile.place()
    cell = tile.draw(blocks)
    path = folder / "tile8x8.gds"
    cell.export(path)
    wl = wl_driver.build(folder / "wl_driver.gds")
    cal = cal_driver.build(folder / "cal_driver.gds")
    return tile, blocks, cell, folder, wl, cal


def _flat(folder, layer):
    layout = db.Layout()
    layout.read(str(folder / "tile8x8.gds"))
    top = layout.cell("tile8x8")
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _centres(boxes, axis):
    return {(box[axis] + box[axis + 2]) // 2 for box in boxes}


def test_wordlines_land_on_the_rows(built):
    tile, blocks, _, folder, _, _ = built
    wl = next(block for block in blocks if block.name == "wl_driver")
    metal3 = _flat(folder, (30, 0))
    for row, y in WORDLINES.items():
        assert _centres([wl.port(f"wl[{row}]")], 1) == {y}
        # one piece of Metal3 from the driver's output into the array
        reach = db.Region(db.Box(wl.port(f"wl[{row}]")[0], y - 50, 400, y + 50))
        assert (reach - metal3).is_empty()


def test_cal_lines_land_on_the_columns(built):
    tile, blocks, _, folder, _, _ = built
    cal = next(block for block in blocks if block.name == "cal_driver")
    metal2 = _flat(folder, (10, 0))
    for net, xs in CAL_LINES.items():
        assert _centres([box for _, box in cal.ports(net)], 0) == xs
        for x in xs:
            reach = db.Region(db.Box(x - 50, 27000 - 400, x + 50, cal.port(net)[3]))
            assert (reach - metal2).is_empty()


def test_block_off_the_grid_is_named(built):
    tile, blocks, _, _, _, _ = built
    moved = [replace(block, origin=(block.origin[0] + 1, block.origin[1])) if block.name == "column" else block
             for block in blocks]
    with pytest.raises(ValueError, match=r"block column at \(.*\) is off the placement grid of 5 nm"):
        check(moved)


def test_overlapping_blocks_are_named(built):
    tile, blocks, _, _, _, _ = built
    moved = [replace(block, origin=(block.origin[0], block.origin[1] - 1000)) if block.name == "cal_driver"
             else block for block in blocks]
    with pytest.raises(ValueError, match=r"blocks array8x8 .* and cal_driver .* overlap"):
        check(moved)
    with pytest.raises(ValueError, match="overlap"):
        tile8x8.Tile().draw(moved)


def _sums(text):
    """Area and perimeter of every well element, summed by model and terminal kind."""
    sums = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        model = line.split()[-5] if "isolbox" in line else line.split()[3]
        for key, value in re.findall(r"(\w+)=([\d.]+)", line):
            sums[(model, key)] = round(sums.get((model, key), 0) + float(value), 6)
    return sums


def _tile_wells(tile, folder):
    path = folder / "tile8x8.gds"
    return (well_element("vppn", "vss", nwell_shapes(path, "tile8x8", tile.well_probes), name="nwell_vppn")
            + isolbox_element("vn", "vdd", "vss", isolated_well_shapes(path, "tile8x8", tile.isolated_probe),
                              name="isobox_vn"))


def test_tile_wells_are_the_drivers_wells(built):
    tile, _, _, folder, wl, cal = built
    drivers = (well_element("vppn", "vss", nwell_shapes(folder / "wl_driver.gds", "wl_driver", wl.well_probes),
                            name="nwell_vppn")
               + isolbox_element("vn", "vdd", "vss",
                                 isolated_well_shapes(folder / "cal_driver.gds", "cal_driver", cal.well_probe),
                                 name="isobox_vn"))
    tile_text = _tile_wells(tile, folder)
    assert _sums(tile_text) == _sums(drivers)
    assert len(_sums(tile_text)) == 6

    # one element missing or doubled must show in the sums
    elements = [line for line in tile_text.splitlines() if line.startswith("Xnwell")]
    assert _sums(tile_text.replace(elements[0] + "\n", "")) != _sums(drivers)
    assert _sums(tile_text + elements[-1] + "\n") != _sums(drivers)


def test_netlist_holds_every_block_once():
    text = render_hierarchy(circuit.hierarchy())
    subcircuits = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert subcircuits.count("bitcell8t") == 64
    for block in ("wl_driver", "cal_driver", "column"):
        assert subcircuits.count(block) == 1
    assert "xc7_7 bl[7] blb[7] wl[7] cal[3] vdd vss bitcell8t" in text
    assert "xc3_5 bl[5] blb[5] wl[3] cal[1] vdd vss bitcell8t" in text


def test_repeated_instance_fails():
    block = circuit.hierarchy()
    twice = replace(block, instances=block.instances + [block.instances[-1]])
    with pytest.raises(ValueError, match="more than one instance c7_7"):
        render_hierarchy(twice)


def test_free_spans_keep_the_space():
    taken = db.Region([db.Box(0, 1000, 500, 1200), db.Box(0, 3000, 500, 3100)])
    spans = free_spans(taken, 0, 400, 0, 5000, 200, 210)
    # a 200 nm wire keeps 210 nm from both boxes
    assert spans == [(0, 1000 - 210 - 100), (1200 + 210 + 100, 3000 - 210 - 100), (3100 + 210 + 100, 5000)]
    assert free_spans(taken, 500 + 210, 900, 0, 5000, 200, 210) == [(0, 5000)]
    assert free_spans(taken, 500 + 205, 900, 0, 5000, 200, 210) != [(0, 5000)]


def test_deck_is_as_written():
    assert deck.main(["--check"]) == 0


def test_deck_without_loads_fails(tmp_path, monkeypatch):
    path = tmp_path / "tile_smoke.sp"
    path.write_text("title\n.end\n")
    monkeypatch.setattr(deck, "DECKS", [path])
    assert deck.main(["--check"]) == 1


def test_join_is_straight():
    cell = CellLayout("joins")
    route = join(cell, "Metal2", (0, 0), (0, 1000), 200, net="a")
    xs = sorted({int(value) for value in route.xy[:, 0]})
    assert xs == [0] and cell.ports == [("a", "Metal2", (-100, 0, 100, 1000))]
    with pytest.raises(ValueError, match="neither vertical nor horizontal"):
        join(cell, "Metal2", (0, 0), (10, 1000), 200)
    with pytest.raises(ValueError, match="no length"):
        join(cell, "Metal2", (5, 5), (5, 5), 200)
