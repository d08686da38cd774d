import shutil
import subprocess
import sys

import pytest

from cells.bitcell8t import layout as bitcell8t
from cells.cal_driver import circuit
from cells.cal_driver import layout as cal_driver
from nousel import rules
from nousel.netlist import ROOT
from nousel.strip import Stage, draw_strip, nand, nor
from nousel.tech import rule
from nousel.templates import STRIP
from nousel.wells import isolated_well_shapes

SIZES = circuit.SIZES.read_text()
PATCH = ROOT / "tests" / "faults" / "missing_guard_ring.patch"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("cal_driver") / "cal_driver.gds"
    driver = cal_driver.Driver()
    cell = driver.draw()
    cell.export(path)
    return driver, cell, path


def _sizes(tmp_path, old, new):
    assert old in SIZES
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.replace(old, new))
    return path


def test_cal_outputs_land_on_the_array_columns(built):
    driver, cell, _ = built
    pitch = bitcell8t.draw(labels=False)[1][0]
    track = next(box for net, layer, box in bitcell8t.draw(labels=False)[0].ports if net == "cal")
    centre = (track[0] + track[2]) // 2
    left = driver.width - 8 * pitch
    for group in range(4):
        boxes = sorted(box for net, layer, box in cell.ports if net == f"cal[{group}]")
        assert [layer for net, layer, box in cell.ports if net == f"cal[{group}]"] == ["Metal2", "Metal2"]
        assert [(box[0] + box[2]) // 2 for box in boxes] == [left + group * pitch + centre,
                                                             left + (group + 4) * pitch + centre]
        assert all(box[1] == 0 for box in boxes)


def test_every_port_is_labelled_on_metal(built):
    _, cell, _ = built
    labelled = {net for net, layer, box in cell.ports if layer.startswith("Metal")}
    assert labelled == set(circuit.table().ports)


def test_every_nmos_of_the_boost_domain_has_vn_as_body():
    table = circuit.table()
    domain = {"vn"} | {f"cal[{group}]" for group in range(4)}
    for device in table.devices.values():
        if device.kind == "nmos" and domain & {device.d, device.s}:
            assert device.b == "vn", device.name
    assert not [device.name for device in table.devices.values()
                if device.kind == "nmos" and device.s == "vn" and device.g in {"rd", "wr", "a", "an"}]


def test_guard_ring_rule_passes_on_the_driver(built):
    _, _, path = built
    result = rules.check("guard_ring", path)
    assert result.passed, result.figure
    assert result.value == 45


def test_guard_ring_rule_fails_without_the_ring(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("cells", "nousel", "tests/faults"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, check=True, capture_output=True)
    gds = tmp_path / "patched.gds"
    subprocess.run([sys.executable, "-m", "cells.cal_driver.layout", str(gds)], cwd=tree, check=True)
    result = rules.check("guard_ring", gds)
    assert not result.passed
    assert "no closed NWell ring" in result.violations[0].text


def test_isolated_well_matches_the_drawn_hole(built):
    driver, _, path = built
    pwell, box = isolated_well_shapes(path, "cal_driver", driver.well_probe)
    inner = STRIP + rule("nmosi.c")
    x0, y0, x1, y1 = driver.hole
    width, height = (x1 - x0 + 2 * inner) / 1000, (y1 - y0 + 2 * inner) / 1000
    assert pwell.area == pytest.approx(width * height, rel=1e-9)
    assert pwell.perimeter == pytest.approx(2 * (width + height), rel=1e-9)
    assert box.area > pwell.area


def test_delay_chain_must_be_even(tmp_path):
    path = _sizes(tmp_path, "stages = 6", "stages = 5")
    with pytest.raises(ValueError, match="even number of stages"):
        circuit.load(path)


def test_kick_chain_must_be_even(tmp_path):
    first = SIZES.index("[[kick]]")
    second = SIZES.index("[[kick]]", first + 1)
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES[:first] + SIZES[second:])
    with pytest.raises(ValueError, match="even number of inverters"):
        circuit.load(path)


def test_gate_stages_need_one_finger_per_input():
    with pytest.raises(ValueError, match="one PMOS and one NMOS finger per input"):
        Stage("bad", "a", "y", 800, 3, 800, 2, kind="nand", second="b")
    with pytest.raises(ValueError, match="no second input"):
        Stage("bad", "a", "y", 800, 2, 800, 2, kind="nor")


def test_gate_pins_leave_the_strip_apart():
    stages = [nand("n0", "a", "b", "y0", 1200, 1200), nor("r0", "c", "d", "y1", 2400, 1200),
              Stage("i0", "y1", "y2", 800, 1, 400, 1)]
    _, _, placed = draw_strip("pins", stages, ("vss", "vdd"), stage_space=200)
    xs = sorted([x for item in placed for x, _ in item.inputs] + [item.output[0] for item in placed])
    assert len(xs) == 8
    assert min(right - left for left, right in zip(xs, xs[1:])) >= rule("Mn.a") + rule("Mn.b")
    nand_stage, nor_stage = placed[0], placed[1]
    assert nand_stage.inputs[1][0] == nand_stage.contacts[1] and nand_stage.output[0] == nand_stage.contacts[2]
    assert nor_stage.inputs[1][0] == nor_stage.contacts[2] and nor_stage.output[0] == nor_stage.contacts[1]
