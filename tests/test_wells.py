import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from nousel import wells
from nousel.sizing.simulate import SPICEINIT
from nousel.tech import gds_layer
from tests.helpers import assert_no_figure, run_module

# L-shaped well in a subcell placed at (1, 2) um, from two overlapping rectangles (um)
ARM = (0, 0, 10, 4)
LEG = (0, 0, 4, 12)
L_AREA = 10 * 4 + 4 * 12 - 4 * 4
L_PERIMETER = 2 * (10 + 12)
LONE = (20, 0, 25, 5)
LONE_AREA = 25
LONE_PERIMETER = 20

IN_ARM = (9000, 3000)
IN_LEG = (3000, 13000)
IN_LONE = (22000, 2000)


def draw(path, nwell=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    sub = layout.create_cell("well")
    well = layout.layer(*gds_layer("NWell"))
    active = layout.layer(*gds_layer("Activ"))
    if nwell:
        for box in (ARM, LEG):
            sub.shapes(well).insert(db.DBox(*box))
        top.shapes(well).insert(db.DBox(*LONE))
    sub.shapes(active).insert(db.DBox(-5, -5, 30, 30))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(1, 2))))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return draw(tmp_path / "wells.gds")


def test_l_shaped_well_counts_once(gds):
    assert wells.nwell_shapes(gds, "top", [IN_ARM, IN_LEG]) == [(L_AREA, L_PERIMETER)]


def test_wells_come_in_probe_order(gds):
    shapes = wells.nwell_shapes(gds, "top", [IN_LONE, IN_ARM])
    assert shapes == [(LONE_AREA, LONE_PERIMETER), (L_AREA, L_PERIMETER)]


def test_probe_outside_every_well(gds):
    with pytest.raises(ValueError, match=r"probe \(500, 500\) nm lies in no NWell of cell top"):
        wells.nwell_shapes(gds, "top", [IN_ARM, (500, 500)])


def test_cell_without_nwell(tmp_path):
    with pytest.raises(ValueError, match="cell top of .* has no NWell"):
        wells.nwell_shapes(draw(tmp_path / "bare.gds", nwell=False), "top", [IN_ARM])


def test_missing_gds_and_cell(tmp_path, gds):
    with pytest.raises(FileNotFoundError):
        wells.nwell_shapes(tmp_path / "absent.gds", "top", [IN_ARM])
    with pytest.raises(ValueError, match="has no cell nocell"):
        wells.nwell_shapes(gds, "nocell", [IN_ARM])


def test_model_outside_the_kit():
    with pytest.raises(ValueError, match="nokit_diode is not a subcircuit of the kit models"):
        wells.well_element("vppn", "vss", [(L_AREA, L_PERIMETER)], model="nokit_diode")
    with pytest.raises(ValueError, match="isolbox has 3 ports"):
        wells.well_element("vppn", "vss", [(L_AREA, L_PERIMETER)], model="isolbox")


BENCH = """* n-well junction element against the hand formula
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.include element.spice
vbias vppn 0 dc {volts} ac 1
vvss vss 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = -imag(i(vbias)) / (2 * pi * 1meg)
print capacitance
.endc
.end
"""


@pytest.mark.parametrize("volts", [0.0, 0.6])
def test_element_matches_hand_figure(tmp_path, gds, volts):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shapes = wells.nwell_shapes(gds, "top", [IN_ARM, IN_LONE])
    text = wells.write_well_element(tmp_path / "element.spice", "vppn", "vss", shapes)
    assert text.count("Xnwell_") == 2
    (tmp_path / "run.sp").write_text(BENCH.format(models=wells.models_folder().as_posix(), volts=volts))
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), check=True).stdout
    simulated = 1e15 * float(re.search(r"^capacitance\s*=\s*(\S+)", log, re.MULTILINE).group(1))

    # in fF, because the default absolute tolerance of approx (1e-12) would pass any figure in F
    hand = 1e15 * (wells.junction_capacitance(L_AREA, L_PERIMETER, volts)
                   + wells.junction_capacitance(LONE_AREA, LONE_PERIMETER, volts))
    drawn = 1e15 * sum(wells.junction_capacitance(*shape, volts) for shape in shapes)
    assert simulated == pytest.approx(hand, rel=0.01)
    assert drawn == pytest.approx(hand, rel=0.01)


# isolated box in a subcell placed at (1, 2) um, an NWell ring of four overlapping sides over an nBuLay (um)
BOX = (0, 0, 10, 8)
RING = ((0, 0, 10, 2), (0, 6, 10, 8), (0, 0, 2, 8), (8, 0, 10, 8))
ASIDE = (20, 0, 25, 5)
PART = (0, 0, 5, 8)
HOLE_AREA = 6 * 4
HOLE_PERIMETER = 2 * (6 + 4)
BOX_AREA = 10 * 8
BOX_PERIMETER = 2 * (10 + 8)

IN_HOLE = (6000, 5000)
ON_RING = (2000, 5000)
OUTSIDE = (15000, 5000)

# reverse biases of the p-well to its n-well and of the n-well to the substrate
INNER_VOLTS = 1.7
OUTER_VOLTS = 1.2


def draw_isolated(path, buried=BOX):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    sub = layout.create_cell("box")
    well = layout.layer(*gds_layer("NWell"))
    for side in RING:
        sub.shapes(well).insert(db.DBox(*side))
    if buried:
        sub.shapes(layout.layer(*gds_layer("nBuLay"))).insert(db.DBox(*buried))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(1, 2))))
    layout.write(str(path))
    return path


def test_isolated_box_figures(tmp_path):
    shapes = wells.isolated_well_shapes(draw_isolated(tmp_path / "box.gds"), "top", IN_HOLE)
    assert shapes == ((HOLE_AREA, HOLE_PERIMETER), (BOX_AREA, BOX_PERIMETER))


@pytest.mark.parametrize("buried, probe, message", [
    (None, IN_HOLE, "cell top of .* has no nBuLay"),
    (ASIDE, IN_HOLE, r"NWell hole at probe \(6000, 5000\) nm in cell top has no nBuLay under it"),
    (PART, IN_HOLE, "lies only partly over nBuLay"),
    (BOX, ON_RING, r"probe \(2000, 5000\) nm lies on NWell of cell top"),
    (BOX, OUTSIDE, r"probe \(15000, 5000\) nm lies in no NWell hole of cell top"),
])
def test_isolated_box_faults(tmp_path, buried, probe, message):
    with pytest.raises(ValueError, match=message):
        wells.isolated_well_shapes(draw_isolated(tmp_path / "box.gds", buried), "top", probe)


def test_isolated_box_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        wells.isolated_well_shapes(tmp_path / "absent.gds", "top", IN_HOLE)
    (tmp_path / "text.gds").write_text("no layout")
    with pytest.raises(ValueError, match="cannot be read as a layout"):
        wells.isolated_well_shapes(tmp_path / "text.gds", "top", IN_HOLE)


def test_isolbox_outside_the_kit():
    shapes = ((HOLE_AREA, HOLE_PERIMETER), (BOX_AREA, BOX_PERIMETER))
    with pytest.raises(ValueError, match="nokit_box is not a subcircuit of the kit models"):
        wells.isolbox_element("vb", "viso", "vss", shapes, model="nokit_box")
    with pytest.raises(ValueError, match="ddnwpsub has 2 ports"):
        wells.isolbox_element("vb", "viso", "vss", shapes, model="ddnwpsub")


# body and substrate swing in opposite phase around a still n-well, so each source carries one junction
ISOLBOX_BENCH = """* isolbox element against the hand formula
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.include element.spice
vbody vb 0 dc {body} ac 1
viso viso 0 dc {isolation}
vsub vss 0 dc 0 ac 1 180
.control
set num_threads=1
ac lin 1 1meg 1meg
let inner = -imag(i(vbody)) / (2 * pi * 1meg)
let outer = imag(i(vsub)) / (2 * pi * 1meg)
print inner outer
.endc
.end
"""


def test_isolbox_matches_hand_figure(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shapes = wells.isolated_well_shapes(draw_isolated(tmp_path / "box.gds"), "top", IN_HOLE)
    text = wells.write_isolbox_element(tmp_path / "element.spice", "vb", "viso", "vss", shapes)
    assert "Xisobox vb viso vss isolbox aw=24p pw=20u ab=80p pb=36u" in text
    bench = ISOLBOX_BENCH.format(models=wells.models_folder().as_posix(), isolation=OUTER_VOLTS,
                                 body=f"{OUTER_VOLTS - INNER_VOLTS:g}")
    (tmp_path / "run.sp").write_text(bench)
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), check=True).stdout
    simulated = [1e15 * float(re.search(rf"^{junction}\s*=\s*(\S+)", log, re.MULTILINE).group(1))
                 for junction in ("inner", "outer")]

    # in fF, and a hand figure without its sidewall term must lie outside the tolerance
    tolerance = 0.01
    hand = [1e15 * value for value in wells.isolbox_capacitance(shapes, INNER_VOLTS, OUTER_VOLTS)]
    assert simulated == pytest.approx(hand, rel=tolerance)
    no_sidewall = [1e15 * wells.pwell_capacitance(HOLE_AREA, wells.PWELL_EDGE_OFFSET, INNER_VOLTS),
                   1e15 * wells.junction_capacitance(BOX_AREA, 0, OUTER_VOLTS)]
    assert all(abs(low / value - 1) > tolerance for low, value in zip(no_sidewall, hand))


def test_command_line(tmp_path, gds):
    out = tmp_path / "vppn_well.spice"
    result = run_module("nousel.wells", gds, "top", "--probe", "9000,3000", "--probe", "3000,13000",
                        "--net", "vppn", "--ground", "vss", "--out", out)
    assert result.returncode == 0, result.stderr
    assert "area 72 um2  perimeter 44 um" in result.stdout
    assert "Xnwell_0 vppn vss ddnwpsub ab=72p pb=44u" in out.read_text()

    result = run_module("nousel.wells", gds, "top", "--probe", "500,500", "--net", "vppn", "--ground", "vss",
                        "--out", out)
    assert_no_figure(result, "lies in no NWell", program="wells")
