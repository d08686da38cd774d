import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from cells.primitives import layout as primitives
from nousel.gds import build_layout
from nousel.layout import CellLayout
from nousel.rules import check
from nousel.tech import RuleError, gds_layer
from nousel.templates import STRIP, hole_around, isolated_well, isolation_reach, least_hole, ptap_ring
from nousel.templates.ring import enclosed_areas

TEMPLATES = [ptap_ring, isolated_well]
DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"

# the main deck, and the maximal one that also holds the nmosi rules of the isolated well
DECKS = [DRC / "ihp-sg13g2.drc", DRC / "rule_decks/sg13g2_maximal.drc"]


def region(template, layer, **params):
    cell = CellLayout("ring")
    cell.place(template, (0, 0), **params)
    layout = build_layout(cell.design, "ring")
    top = layout.cell("ring")
    return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(layer)))).merged()


@pytest.mark.parametrize("template", TEMPLATES)
def test_hole_just_under_the_pSD_notch_names_pSD_b(template):
    least = least_hole()
    assert least == 370
    with pytest.raises(RuleError) as error:
        template.draw({"width": least - 5, "height": 1000})
    assert error.value.rule == "pSD.b"
    with pytest.raises(RuleError) as error:
        template.draw({"width": 1000, "height": least - 5})
    assert error.value.rule == "pSD.b"


@pytest.mark.parametrize("template", TEMPLATES)
def test_narrow_strip_names_cnt_c(template):
    with pytest.raises(RuleError) as error:
        template.draw({"strip": STRIP - 5})
    assert error.value.rule == "Cnt.c"


@pytest.mark.parametrize("template", TEMPLATES)
def test_off_grid_hole_names_grid(template):
    with pytest.raises(RuleError) as error:
        template.draw({"width": 1002})
    assert error.value.rule == "grid"


@pytest.mark.parametrize("template", TEMPLATES)
def test_small_enclosed_areas_name_act_e_and_psd_l(template):
    # 370 x 400 encloses 148000 nm2 of Activ, 560 x 555 encloses 500 x 495 nm2 of pSD
    with pytest.raises(RuleError) as error:
        template.draw({"width": 370, "height": 400})
    assert error.value.rule == "Act.e"
    with pytest.raises(RuleError) as error:
        template.draw({"width": 560, "height": 555})
    assert error.value.rule == "pSD.l"


@pytest.mark.parametrize("template", TEMPLATES)
def test_least_holes_pass(template):
    assert template.draw({"width": 560, "height": 560}).elements
    assert template.draw({"width": least_hole(), "height": 1310}).elements


def least_height(width):
    """Lowest legal hole height for a width, on the drawing grid."""
    height = least_hole()
    while min(area - limit for area, limit in zip(enclosed_areas(width, height), (150_000, 250_000))) < 0:
        height += 5
    return height


@pytest.mark.parametrize("layer", ["Activ", "Metal1", "pSD"])
def test_ptap_ring_is_closed(layer):
    ring = region(ptap_ring, layer, width=1200, height=800)
    assert ring.count() == 1
    assert ring[0].holes() == 1


def test_isolated_well_layers_by_hand():
    # hole 1000 x 600 at the origin, strip 300: ptap ring outer edge at -300
    # n-well inner edge 390 further out (nmosi.c), ntap 240 inside the well (NW.e),
    # n-well and nBuLay outer edge 1240 from the ptap diffusion (nmosi.b)
    assert isolation_reach() == (390, 630, 1240)
    well = region(isolated_well, "NWell", width=1000, height=600)
    assert well.count() == 1 and well[0].holes() == 1
    assert well.bbox() == db.Box(-1540, -1540, 2540, 2140)
    hole = db.Polygon(list(well[0].each_point_hole(0)))
    assert hole.bbox() == db.Box(-690, -690, 1690, 1290)
    assert region(isolated_well, "nBuLay", width=1000, height=600).bbox() == well.bbox()
    activ = region(isolated_well, "Activ", width=1000, height=600)
    assert sorted(polygon.bbox().width() for polygon in activ.each()) == [1600, 3460]


def test_hole_around_clears_each_layer():
    # Activ grown by 210 sets the sides, Metal1 grown by 180 the bottom, poly grown by 70 the top
    hole = hole_around({"Activ": (0, -150, 570, 150), "GatPoly": (220, -330, 350, 600),
                        "Metal1": (30, -300, 540, 450)})
    assert hole == (-210, -480, 780, 670)


def test_hole_around_grows_a_small_extent_to_the_least_hole():
    # a point grows to 370 on each side by Gat.d and pSD.b, then both sides to 560 by pSD.l
    assert hole_around({"GatPoly": (0, 0, 0, 0)}) == (-165, -165, 395, 395)
    # a line 1 um long: 1140 by 370 already encloses 1080 x 310 nm2 of pSD
    assert hole_around({"GatPoly": (0, 0, 1000, 0)}) == (-70, -70, 1070, 300)
    # a line 0.66 um long grows its short side only, to 800 by 400, which encloses 740 x 340 nm2
    # of pSD where 390 would enclose 740 x 330
    assert hole_around({"GatPoly": (0, 0, 660, 0)}) == (-70, -85, 730, 315)


def test_hole_around_refuses_an_unknown_layer():
    with pytest.raises(ValueError):
        hole_around({"nokit": (0, 0, 10, 10)})


def _kit_drc(gds, top, workdir):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed, so the kit deck cannot judge the rings")
    found = []
    for deck in DECKS:
        report = workdir / f"{top}_{deck.stem}.lyrdb"
        subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                        "-rd", f"topcell={top}", "-rd", "run_mode=flat", "-rd", "threads=1",
                        "-rd", "no_recommended=false"],
                       cwd=workdir, check=True, capture_output=True, timeout=600)
        root = ElementTree.parse(report).getroot()
        found += [item.findtext("category").strip("'") for item in root.iter("item")]
    return found


def test_rings_along_the_edge_of_the_legal_sizes_pass_the_kit_deck(tmp_path):
    # every width from the least to two contact pitches beyond 560, each with its lowest legal
    # height, then the same turned on its side
    widths = list(range(least_hole(), 560 + 2 * 340 + 5, 5))
    sizes = [(width, least_height(width)) for width in widths]
    sizes += [(height, width) for width, height in sizes]
    cell = CellLayout("rings")
    x = 0
    for width, height in sizes:
        cell.place(ptap_ring, (x, 0), width=width, height=height)
        x += width + 2 * STRIP + 400
    gds = tmp_path / "rings.gds"
    cell.export(gds)
    assert _kit_drc(gds, "rings", tmp_path) == []


def test_isolated_wells_pass_the_kit_deck(tmp_path):
    cell = CellLayout("wells")
    x = 0
    for width, height in ((560, 560), (1310, least_hole()), (2210, 1345)):
        cell.place(isolated_well, (x, 0), width=width, height=height)
        x += width + 2 * (STRIP + isolation_reach()[2]) + 3300
    gds = tmp_path / "wells.gds"
    cell.export(gds)
    assert _kit_drc(gds, "wells", tmp_path) == []


def _cut(path, layer, box):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.layer(*gds_layer(layer))
    region = db.Region(top.begin_shapes_rec(index)) - db.Region(box)
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(path))


@pytest.mark.parametrize("layer", ["NWell", "Activ"])
def test_guard_ring_rule_fails_the_isolated_nmos_with_a_gap_in_its_ring(tmp_path, layer):
    path = tmp_path / "prim_iso_nmos.gds"
    primitives.build("prim_iso_nmos", path)
    assert check("guard_ring", path).passed

    # a 400 nm gap across the left side of the n-well ring and of the ntap ring inside it,
    # clear of the substrate ring further out
    _, tap, outer = isolation_reach()
    layout = db.Layout()
    layout.read(str(path))
    nbulay = layout.top_cell().bbox_per_layer(layout.layer(*gds_layer("nBuLay")))
    middle = (nbulay.bottom + nbulay.top) // 2
    _cut(path, layer, db.Box(nbulay.left, middle - 200, nbulay.left + outer - tap + STRIP, middle + 200))
    assert not check("guard_ring", path).passed
