import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from nousel import fill
from nousel.fill import LAYERS, SOURCES, VALUES, FillError, densities

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fill"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
WINDOW = db.Box(0, 0, 40000, 40000)


def write(path, shapes, window=WINDOW, name="TOP", boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(*SOURCES["prBoundary"])).insert(window)
    for source, box in shapes:
        cell.shapes(layout.layer(*SOURCES[source])).insert(box)
    layout.write(str(path))
    return path


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, source):
    index = layout.find_layer(*SOURCES[source])
    shapes = db.Region()
    if index is not None and layout.cell(cell) is not None:
        # copied, because a region on the layout's own shapes goes empty with the layout
        shapes.insert(db.Region(layout.cell(cell).begin_shapes_rec(index)))
    return shapes


def fill_shapes(path, source, cell="TOP"):
    # one polygon for each shape of the fill cell
    shapes = region(load(path), f"{cell}_fill", source)
    shapes.merged_semantics = False
    return shapes


def block(source, fraction):
    # a full-height bar over the left part of the window, covering fraction of it on the 5 nm grid
    width = round(fraction * WINDOW.width() / 5) * 5
    assert width / WINDOW.width() == pytest.approx(fraction)
    return [(source, db.Box(0, 0, width, WINDOW.height()))]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "nousel.fill", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def command(capsys, *arguments):
    status = fill.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


# density threshold

@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Metal2", "TopMetal1"])
def test_just_under_the_minimum_gets_fill(tmp_path, layer):
    minimum = LAYERS[layer].minimum
    source = write(tmp_path / "in.gds", block(layer, minimum - 0.001))
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=[layer])

    result = report.layer(layer)
    assert result.before == pytest.approx(minimum - 0.001)
    assert result.shapes > 0
    assert result.after >= result.target == pytest.approx(minimum + 0.02)
    assert fill_shapes(tmp_path / "out.gds", LAYERS[layer].fill).count() == result.shapes
    out = load(tmp_path / "out.gds")
    assert densities(out, out.cell("TOP"), [layer])[layer] == pytest.approx(result.after)


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Metal2", "TopMetal1"])
def test_just_over_the_minimum_gets_none(tmp_path, layer):
    minimum = LAYERS[layer].minimum
    source = write(tmp_path / "in.gds", block(layer, minimum + 0.001))
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=[layer])

    result = report.layer(layer)
    assert result.shapes == 0
    assert result.after == result.before == pytest.approx(minimum + 0.001)
    assert report.fill_cell is None
    assert load(tmp_path / "out.gds").cell("TOP_fill") is None


def test_a_filled_layout_gets_no_more_fill(tmp_path):
    source = write(tmp_path / "in.gds", wires() + devices())
    fill.fill(source, tmp_path / "once.gds", "TOP")
    report = fill.fill(tmp_path / "once.gds", tmp_path / "twice.gds", "TOP")
    assert report.shapes == 0
    assert report.fill_cell is None
    assert sorted(cell.name for cell in load(tmp_path / "twice.gds").each_cell()) == ["TOP", "TOP_fill"]


# maximum

@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_fill_stops_at_the_maximum(tmp_path, layer):
    # a margin this large would carry the target past the maximum, which caps it
    source = write(tmp_path / "in.gds", block(layer, 0.05))
    report = fill.fill(source, tmp_path / "out.gds", "TOP", margin=0.5, layers=[layer])

    result = report.layer(layer)
    assert result.target == LAYERS[layer].maximum
    assert LAYERS[layer].maximum - 0.03 < result.after <= LAYERS[layer].maximum
    out = load(tmp_path / "out.gds")
    assert densities(out, out.cell("TOP"), [layer])[layer] <= LAYERS[layer].maximum


def test_small_margin_keeps_the_target_under_the_maximum(tmp_path):
    source = write(tmp_path / "in.gds", block("Metal1", 0.05))
    report = fill.fill(source, tmp_path / "out.gds", "TOP", margin=0.1, layers=["Metal1"])
    assert report.layer("Metal1").target == pytest.approx(0.45)
    assert 0.45 <= report.layer("Metal1").after < 0.50


def test_a_layer_over_its_maximum_fails(tmp_path):
    source = write(tmp_path / "in.gds", block("Metal1", 0.61))
    with pytest.raises(FillError, match=r"Metal1 is at 61\.0% before fill, above its maximum of 60%"):
        fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Metal1"])
    assert not (tmp_path / "out.gds").exists()


def test_a_layer_just_under_its_maximum_passes_unfilled(tmp_path):
    source = write(tmp_path / "in.gds", block("Metal1", 0.59))
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Metal1"])
    assert report.layer("Metal1").shapes == 0


# a layer that cannot reach its minimum

def test_a_layer_short_of_room_fails_with_its_figures(tmp_path):
    source = write(tmp_path / "in.gds", block("Metal3", 0.10))
    keepouts = {"Metal3": [[4.0, 0.0, 34.0, 40.0]]}
    with pytest.raises(FillError) as failure:
        fill.fill(source, tmp_path / "out.gds", "TOP", keepouts=keepouts, layers=["Metal3"])

    result = failure.value.report.layer("Metal3")
    assert 0.10 < result.after < 0.35
    message = str(failure.value)
    assert f"Metal3 reached {result.after:.1%} with fill, short of its target of 37.0%" in message
    assert "M3.j" in message
    assert not (tmp_path / "out.gds").exists()


def test_every_layer_short_is_named(tmp_path):
    # too small for the smallest piece of any layer once the edge margin is taken
    source = write(tmp_path / "in.gds", [], window=db.Box(0, 0, 1200, 1200))
    with pytest.raises(FillError) as failure:
        fill.fill(source, tmp_path / "out.gds", "TOP")
    for name in LAYERS:
        assert f"{name} reached 0.0% with fill" in str(failure.value)


# inputs that must fail

def test_unknown_layer_fails(tmp_path):
    source = write(tmp_path / "in.gds", [])
    with pytest.raises(FillError, match="no fill rules for layer Metal9"):
        fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Metal2", "Metal9"])


def test_keepout_on_unknown_layer_fails(tmp_path):
    source = write(tmp_path / "in.gds", [])
    with pytest.raises(FillError, match="keep-out for layer Poly, which has no fill rules"):
        fill.fill(source, tmp_path / "out.gds", "TOP", keepouts={"Poly": [[0, 0, 1, 1]]})


@pytest.mark.parametrize("box, message", [
    ([5, 0, 1, 1], "has no area"),
    ([0, 0, 1, 1, 2], "is not a box"),
    ([0, 0, "1", 1], "is not a box"),
])
def test_garbled_keepout_box_fails(tmp_path, box, message):
    source = write(tmp_path / "in.gds", [])
    with pytest.raises(FillError, match=message):
        fill.fill(source, tmp_path / "out.gds", "TOP", keepouts={"Metal1": [box]})


def test_missing_prboundary_fails(tmp_path):
    source = write(tmp_path / "in.gds", block("Metal1", 0.1), boundary=False)
    with pytest.raises(FillError, match=r"cell TOP has no prBoundary \(189/0\)"):
        fill.fill(source, tmp_path / "out.gds", "TOP")


def test_prboundary_only_in_a_subcell_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("TOP")
    child = layout.create_cell("CHILD")
    child.shapes(layout.layer(*SOURCES["prBoundary"])).insert(WINDOW)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "in.gds"))
    with pytest.raises(FillError, match="cell TOP has no prBoundary"):
        fill.fill(tmp_path / "in.gds", tmp_path / "out.gds", "TOP")


def test_fill_stays_in_the_top_cell_prboundary(tmp_path):
    # a subcell's larger prBoundary adds to the area, as in the deck, but fill stays in the top cell's own
    layout = db.Layout()
    top = layout.create_cell("TOP")
    child = layout.create_cell("CHILD")
    boundary = layout.layer(*SOURCES["prBoundary"])
    top.shapes(boundary).insert(WINDOW)
    child.shapes(boundary).insert(db.Box(0, 0, 60000, 40000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "in.gds"))
    report = fill.fill(tmp_path / "in.gds", tmp_path / "out.gds", "TOP", layers=["Metal3"])

    assert report.window == pytest.approx(2400.0)
    placed = fill_shapes(tmp_path / "out.gds", "Metal3")
    assert placed.count() > 0
    assert (placed - db.Region(WINDOW)).is_empty()


def test_missing_file_fails(tmp_path):
    with pytest.raises(FillError, match="no such file"):
        fill.fill(tmp_path / "none.gds", tmp_path / "out.gds", "TOP")


def test_missing_cell_fails(tmp_path):
    source = write(tmp_path / "in.gds", [])
    with pytest.raises(FillError, match="no cell named OTHER"):
        fill.fill(source, tmp_path / "out.gds", "OTHER")


def test_text_file_is_not_a_gds(tmp_path):
    (tmp_path / "in.gds").write_text("not a layout\n")
    with pytest.raises(FillError, match="not a GDS file"):
        fill.fill(tmp_path / "in.gds", tmp_path / "out.gds", "TOP")


@pytest.mark.parametrize("margin, clearance", [(-0.01, 1.0), (0.02, -1.0)])
def test_negative_margin_or_clearance_fails(tmp_path, margin, clearance):
    source = write(tmp_path / "in.gds", [])
    with pytest.raises(FillError, match="cannot be negative"):
        fill.fill(source, tmp_path / "out.gds", "TOP", margin=margin, clearance=clearance, layers=["Metal1"])


# spacing and keep-outs

def wires():
    shapes = [("Metal1", db.Box(0, y, 40000, y + 300)) for y in range(2000, 12000, 2000)]
    # a plate wider than 10 um, which needs 0.6 um (M1.f)
    shapes.append(("Metal1", db.Box(20000, 20000, 34000, 34000)))
    shapes.append(("Metal1:pin", db.Box(2000, 30000, 2600, 30600)))
    return shapes


def test_fill_keeps_its_space_from_metal_and_keepouts(tmp_path):
    shapes = wires()
    source = write(tmp_path / "in.gds", shapes)
    keepout = [6.0, 14.0, 16.0, 26.0]
    report = fill.fill(source, tmp_path / "out.gds", "TOP", keepouts={"Metal1": [keepout]}, layers=["Metal1"])
    assert report.layer("Metal1").after >= 0.37

    placed = fill_shapes(tmp_path / "out.gds", "Metal1")
    metal = db.Region([box for source, box in shapes if source == "Metal1"])
    pin = db.Region([box for source, box in shapes if source == "Metal1:pin"])
    plate = db.Region(db.Box(20000, 20000, 34000, 34000))
    merged = placed.dup()
    merged.merged_semantics = True

    assert (merged & (metal + pin)).is_empty()
    assert metal.separation_check(merged, 420).is_empty()
    assert pin.separation_check(merged, 420).is_empty()
    assert plate.separation_check(merged, 600).is_empty()
    assert (merged & db.Region(db.Box(6000, 14000, 16000, 26000))).is_empty()
    assert (merged - db.Region(WINDOW)).is_empty()
    assert placed.space_check(600).is_empty()
    assert merged.count() == placed.count()
    # the room far from wires was enough, so no fill comes within 1 um of one
    assert (metal + pin).separation_check(merged, 1000).is_empty()
    for polygon in placed.each():
        box = polygon.bbox()
        assert 1000 <= min(box.width(), box.height()) and max(box.width(), box.height()) <= 5000


def test_fill_keeps_its_space_in_a_half_nm_database(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(*SOURCES["prBoundary"])).insert(db.Box(0, 0, 80000, 80000))
    top.shapes(layout.layer(*SOURCES["Metal1"])).insert(db.Box(0, 0, 80000, 20000))
    layout.write(str(tmp_path / "in.gds"))
    report = fill.fill(tmp_path / "in.gds", tmp_path / "out.gds", "TOP", layers=["Metal1"])
    assert report.window == pytest.approx(1600.0)
    assert report.layer("Metal1").after >= 0.37

    out = load(tmp_path / "out.gds")
    assert out.dbu == 0.0005
    placed = region(out, "TOP_fill", "Metal1")
    placed.merged_semantics = False
    # 1 um from the wire and 0.6 um between pieces, in units of 0.5 nm
    assert db.Region(db.Box(0, 0, 80000, 20000)).separation_check(placed, 2000).is_empty()
    assert placed.space_check(1200).is_empty()


def test_fill_comes_closer_to_wires_only_when_it_must(tmp_path):
    # lines at a 3 um pitch leave 0.5 um beyond the 1 um clearance, too narrow for fill
    shapes = [("Metal2", db.Box(0, y, 40000, y + 500)) for y in range(0, 40000, 3000)]
    source = write(tmp_path / "in.gds", shapes)
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Metal2"])
    assert report.layer("Metal2").after >= 0.37

    placed = fill_shapes(tmp_path / "out.gds", "Metal2")
    merged = placed.dup()
    merged.merged_semantics = True
    metal = db.Region([box for _, box in shapes])
    assert metal.separation_check(merged, 420).is_empty()
    assert not metal.separation_check(merged, 1000).is_empty()


def test_clearance_is_a_parameter(tmp_path):
    source = write(tmp_path / "in.gds", wires())
    fill.fill(source, tmp_path / "out.gds", "TOP", clearance=2.5, layers=["Metal1"])
    merged = fill_shapes(tmp_path / "out.gds", "Metal1")
    merged.merged_semantics = True
    metal = db.Region([box for source, box in wires() if source == "Metal1"])
    assert metal.separation_check(merged, 2500).is_empty()


def test_keepout_for_all_layers(tmp_path):
    source = write(tmp_path / "in.gds", [])
    keepouts = {"all": [[0.0, 0.0, 20.0, 40.0]]}
    fill.fill(source, tmp_path / "out.gds", "TOP", keepouts=keepouts, layers=["Metal4", "TopMetal2"])
    for source_name in ("Metal4", "TopMetal2"):
        placed = fill_shapes(tmp_path / "out.gds", source_name)
        assert placed.count() > 0
        assert (placed & db.Region(db.Box(0, 0, 20000, 40000))).is_empty()


def test_metal5_and_topmetal1_fill_keep_off_the_mim(tmp_path):
    shapes = [("Metal5", db.Box(2000, 2000, 14000, 14000)), ("MIM", db.Box(2600, 2600, 13400, 13400)),
              ("Vmim", db.Box(7000, 7000, 7420, 7420)), ("TopMetal1", db.Box(6000, 6000, 9000, 9000))]
    source = write(tmp_path / "in.gds", shapes)
    fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Metal5", "TopMetal1"])
    mim = db.Region(db.Box(2600, 2600, 13400, 13400))
    for source_name in ("Metal5", "TopMetal1"):
        placed = fill_shapes(tmp_path / "out.gds", source_name)
        assert placed.count() > 0
        assert mim.separation_check(placed, 600).is_empty()
        assert (placed & mim).is_empty()
    top_metal = fill_shapes(tmp_path / "out.gds", "TopMetal1")
    assert db.Region(db.Box(6000, 6000, 9000, 9000)).separation_check(top_metal, 3000).is_empty()
    assert top_metal.space_check(3000).is_empty()


# Activ and GatPoly

def devices():
    return [("NWell", db.Box(20000, 0, 40000, 16000)),
            ("Activ", db.Box(4000, 4000, 8000, 5000)), ("GatPoly", db.Box(5900, 3000, 6100, 6000)),
            ("Cont", db.Box(4300, 4300, 4460, 4460)), ("pSD", db.Box(24000, 4000, 30000, 8000)),
            ("Activ", db.Box(25000, 5000, 29000, 7000))]


def test_activ_and_gatpoly_fill_follow_the_kit_exclusions(tmp_path):
    shapes = devices()
    source = write(tmp_path / "in.gds", shapes)
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Activ", "GatPoly"])
    assert report.layer("Activ").after >= 0.37
    assert report.layer("GatPoly").after >= 0.17

    def drawn(name):
        return db.Region([box for source, box in shapes if source == name])

    activ_fill = fill_shapes(tmp_path / "out.gds", "Activ:filler")
    poly_fill = fill_shapes(tmp_path / "out.gds", "GatPoly:filler")
    nwell = drawn("NWell")
    assert drawn("Activ").separation_check(activ_fill, 420).is_empty()
    assert (drawn("Cont") + drawn("GatPoly")).separation_check(activ_fill, 1100).is_empty()
    assert (activ_fill & (nwell.sized(1000) - nwell.sized(-1000))).is_empty()
    assert activ_fill.space_check(1000).is_empty()
    for name in ("Activ", "GatPoly", "Cont", "pSD"):
        assert drawn(name).separation_check(poly_fill, 1100).is_empty()
        assert (drawn(name) & poly_fill).is_empty()
    assert (poly_fill & (nwell.sized(1100) - nwell.sized(-1100))).is_empty()
    assert poly_fill.space_check(800).is_empty()

    # Activ fill lies under GatPoly fill with a full end cap, or clear of it
    poly_merged = poly_fill.dup()
    poly_merged.merged_semantics = True
    under = activ_fill.inside(poly_merged.sized(-180))
    clear = activ_fill.outside(poly_merged.sized(180))
    assert under.count() > 0
    assert under.count() + clear.count() == activ_fill.count()


def test_activ_alone_is_filled_without_gatpoly(tmp_path):
    shapes = devices() + [("GatPoly", db.Box(0, 30000, 40000, 37000))]
    source = write(tmp_path / "in.gds", shapes)
    report = fill.fill(source, tmp_path / "out.gds", "TOP", layers=["Activ", "GatPoly"])
    assert report.layer("GatPoly").shapes == 0
    assert report.layer("Activ").after >= 0.37


# helpers that pick

@pytest.mark.parametrize("order", [1, -1])
def test_legal_keeps_the_larger_of_two_close_shapes(order):
    large = db.Box(0, 0, 5000, 5000)
    small = db.Box(5300, 0, 6300, 1000)
    assert fill._legal([large, small][::order], 600) == [large]
    assert fill._legal([large, small][::order], 300) == [large, small]


def test_legal_allows_exactly_the_space():
    boxes = [db.Box(0, 0, 1000, 1000), db.Box(1600, 0, 2600, 1000), db.Box(1600, 1599, 2600, 2599)]
    assert fill._legal(boxes, 600) == boxes[:2]


def test_order_takes_larger_shapes_first_and_spreads_each_size():
    row = [db.Box(x, 0, x + 1000, 1000) for x in range(0, 16000, 2000)]
    large = db.Box(0, 5000, 5000, 10000)
    ordered = fill._order(row[::-1] + [large])
    assert ordered[0] == large
    assert [box.left for box in ordered[1:5]] == [0, 8000, 4000, 12000]
    assert sorted(ordered[1:], key=lambda box: box.left) == row


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_smallest_piece_that_reaches_the_target(order):
    large, small = db.Box(0, 0, 5000, 5000), db.Box(6000, 0, 8000, 2000)
    picked = fill._pick(LAYERS["Metal1"], [large, small][::order], [], 3_000_000, None, lambda nm: nm)
    assert picked == [small]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_skips_a_piece_that_would_pass_the_maximum(order):
    large, small = db.Box(0, 0, 5000, 5000), db.Box(6000, 0, 8000, 2000)
    picked = fill._pick(LAYERS["Metal1"], [large, small][::order], [], 30_000_000, 20_000_000, lambda nm: nm)
    assert picked == [small]


@pytest.mark.parametrize("gap, fails", [(599, True), (600, False)])
def test_verify_refuses_pieces_closer_than_the_space(gap, fails):
    pieces = [db.Box(0, 0, 1000, 1000), db.Box(1000 + gap, 0, 2000 + gap, 1000)]
    room = db.Region(db.Box(0, 0, 5000, 5000))
    if fails:
        with pytest.raises(FillError, match="closer than 600 nm"):
            fill._verify(LAYERS["Metal1"], pieces, room, lambda nm: nm)
    else:
        fill._verify(LAYERS["Metal1"], pieces, room, lambda nm: nm)


@pytest.mark.parametrize("second", [db.Box(500, 500, 1500, 1500), db.Box(1000, 0, 2000, 1000)])
def test_verify_refuses_overlapping_or_touching_pieces(second):
    room = db.Region(db.Box(0, 0, 5000, 5000))
    with pytest.raises(FillError, match="closer than"):
        fill._verify(LAYERS["Metal1"], [db.Box(0, 0, 1000, 1000), second], room, lambda nm: nm)


def test_verify_refuses_a_piece_out_of_its_room():
    room = db.Region(db.Box(0, 0, 5000, 5000))
    with pytest.raises(FillError, match="left its room"):
        fill._verify(LAYERS["Metal1"], [db.Box(4500, 0, 5500, 1000)], room, lambda nm: nm)


# density as the kit's deck counts it

def test_density_counts_mask_and_filler_and_takes_slits_off(tmp_path):
    shapes = [("Activ", db.Box(0, 0, 4000, 40000)), ("Activ:mask", db.Box(2000, 0, 8000, 40000)),
              ("Activ:filler", db.Box(10000, 0, 12000, 40000)),
              ("Metal1", db.Box(0, 0, 8000, 40000)), ("Metal1:slit", db.Box(1000, 1000, 3000, 39000)),
              ("Metal1:filler", db.Box(20000, 0, 24000, 40000))]
    layout = load(write(tmp_path / "in.gds", shapes))
    measured = densities(layout, layout.cell("TOP"), ["Activ", "Metal1"])
    assert measured["Activ"] == pytest.approx((8000 + 2000) / 40000)
    assert measured["Metal1"] == pytest.approx((8000 * 40000 - 2000 * 38000 + 4000 * 40000) / WINDOW.area())


def test_density_counts_shapes_outside_the_prboundary(tmp_path):
    # as the deck does, which divides the whole layer by the prBoundary area
    layout = load(write(tmp_path / "in.gds", [("Metal2", db.Box(-4000, 0, 4000, 40000))]))
    assert densities(layout, layout.cell("TOP"), ["Metal2"])["Metal2"] == pytest.approx(0.2)


# rule values

def test_rule_values_are_the_kit_deck_values():
    path = KIT / "rule_decks" / "sg13g2_tech_default.json"
    assert path.is_file(), f"no kit rule values at {path}"
    kit = json.loads(path.read_text())["drc_rules"]
    # the kit's rule table and its own metal filler use 1 um, the json 2 um
    own = {"MFil.a1"}
    for name, value in VALUES.items():
        key = name.replace(".", "_")
        assert key in kit, f"{name} is not in the kit's rule values"
        if name in own:
            continue
        expected = kit[key] if isinstance(value, float) else round(kit[key] * 1000)
        assert value == pytest.approx(expected), name
    assert VALUES["MFil.a1"] < round(kit["MFil_a1"] * 1000)


# command line

def test_command_prints_every_layer_before_and_after(tmp_path):
    source = write(tmp_path / "in.gds", wires() + devices())
    result = run(source, tmp_path / "out.gds", "--cell", "TOP")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "TOP: prBoundary 1600.00 um2"
    assert lines[1].split() == ["layer", "before", "after", "min", "max", "target", "shapes"]
    rows = {line.split()[0]: line.split() for line in lines[2:-1]}
    assert list(rows) == list(LAYERS)
    assert rows["Metal2"][1] == "0.0%"
    assert float(rows["Metal2"][2].rstrip("%")) >= 37.0
    assert re.fullmatch(r"\d+ fill shapes in cell TOP_fill, \d+\.\d s", lines[-1])
    assert (tmp_path / "out.gds").is_file()


@pytest.mark.parametrize("kind", ["toml", "json"])
def test_command_reads_keepouts(tmp_path, capsys, kind):
    keepouts = fill.read_keepouts(CASES / "keepout.toml")
    path = CASES / "keepout.toml"
    if kind == "json":
        path = tmp_path / "keepout.json"
        path.write_text(json.dumps({"keepout": keepouts}))
    source = write(tmp_path / "in.gds", [])
    status, _, error = command(capsys, source, tmp_path / "out.gds", "--cell", "TOP", "--layer", "Metal2",
                               "--keepout", path)
    assert status == 0, error
    placed = fill_shapes(tmp_path / "out.gds", "Metal2")
    for box in keepouts["Metal2"] + keepouts["all"]:
        left, bottom, right, top = (round(value * 1000) for value in box)
        assert (placed & db.Region(db.Box(left, bottom, right, top))).is_empty()


def test_command_fails_on_a_short_layer_and_prints_the_table(tmp_path, capsys):
    source = write(tmp_path / "in.gds", [], window=db.Box(0, 0, 3000, 3000))
    status, output, error = command(capsys, source, tmp_path / "out.gds", "--cell", "TOP", "--layer", "TopMetal1")
    assert status == 1
    assert "TopMetal1" in output
    assert "TopMetal1 reached 0.0% with fill, short of its target of 27.0%" in error
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("content, message", [
    ("[keepout\nMetal1 = 1", "cannot be parsed"),
    ("[other]\nMetal1 = []", "expected exactly one table, keepout"),
    ("[keepout]\nMetal1 = [[0, 0, 1]]", "is not a box"),
])
def test_command_refuses_a_garbled_keepout_file(tmp_path, capsys, content, message):
    source = write(tmp_path / "in.gds", [])
    (tmp_path / "keepout.toml").write_text(content)
    status, output, error = command(capsys, source, tmp_path / "out.gds", "--cell", "TOP",
                                    "--keepout", tmp_path / "keepout.toml")
    assert status == 2
    assert output == ""
    assert error.startswith("fill: ") and message in error
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("name, written, message", [
    ("keepout.yaml", True, "must be a .toml or .json file"),
    ("none.toml", False, "no such file"),
])
def test_command_refuses_a_keepout_file_it_cannot_read(tmp_path, capsys, name, written, message):
    source = write(tmp_path / "in.gds", [])
    if written:
        (tmp_path / name).write_text("keepout: {}\n")
    status, _, error = command(capsys, source, tmp_path / "out.gds", "--cell", "TOP", "--keepout", tmp_path / name)
    assert status == 2
    assert message in error


def test_command_refuses_a_missing_file(tmp_path, capsys):
    status, _, error = command(capsys, tmp_path / "none.gds", tmp_path / "out.gds", "--cell", "TOP")
    assert status == 2
    assert "no such file" in error


def test_command_needs_a_cell(tmp_path):
    source = write(tmp_path / "in.gds", [])
    result = run(source, tmp_path / "out.gds")
    assert result.returncode == 2
    assert "--cell" in result.stderr


# the kit's own decks on a filled case

def rdb_items(path):
    root = ElementTree.parse(path).getroot()
    return [item.findtext("category").strip("'") for item in root.iter("item")]


def test_kit_decks_pass_a_filled_case(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the path, so the kit deck cannot run"
    main, density = KIT / "ihp-sg13g2.drc", KIT / "rule_decks" / "density.drc"
    assert main.is_file() and density.is_file(), f"no kit decks under {KIT}"

    shapes = [("Metal1", db.Box(0, y, 40000, y + 300)) for y in range(2000, 12000, 2000)]
    shapes += [("Metal2", db.Box(x, 0, x + 400, 40000)) for x in range(3000, 15000, 3000)]
    shapes += [("NWell", db.Box(20000, 0, 40000, 16000)), ("TopMetal1", db.Box(1000, 20000, 12000, 30000))]
    source = write(tmp_path / "in.gds", shapes)
    report = fill.fill(source, tmp_path / "out.gds", "TOP")

    tables = ("activfiller gatpolyfiller metalnfiller topmetal1filler topmetal2filler "
              "metal1 metaln topmetal1 topmetal2")
    checks = subprocess.run(
        [klayout, "-b", "-r", str(main), "-rd", f"input={tmp_path / 'out.gds'}", "-rd",
         f"report={tmp_path / 'main.lyrdb'}", "-rd", "topcell=TOP", "-rd", "run_mode=flat", "-rd", "threads=1",
         "-rd", f"tables={tables}", "-rd", "no_feol=true", "-rd", "no_beol=true", "-rd", "no_offgrid=true",
         "-rd", "no_angle=true", "-rd", "no_pin=true", "-rd", "no_forbidden=true"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert checks.returncode == 0, checks.stdout[-2000:] + checks.stderr[-2000:]
    assert rdb_items(tmp_path / "main.lyrdb") == []

    log = tmp_path / "density.log"
    checks = subprocess.run(
        [klayout, "-b", "-r", str(density), "-rd", f"input={tmp_path / 'out.gds'}", "-rd",
         f"report={tmp_path / 'density.lyrdb'}", "-rd", "topcell=TOP", "-rd", "threads=1", "-rd", f"log={log}"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert checks.returncode == 0, checks.stdout[-2000:] + checks.stderr[-2000:]
    assert rdb_items(tmp_path / "density.lyrdb") == []

    # the deck's own figures agree with the report
    figures = dict(re.findall(r"(\w+)\s+Density % =\s+([\d.]+)%", log.read_text()))
    for result in report.layers:
        assert float(figures[result.name]) == pytest.approx(100 * result.after, abs=0.01), result.name
