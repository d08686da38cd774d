import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import ndimage

from nousel.analysis import snm
from tests.helpers import run_module

CASES = Path(__file__).parent / "cases" / "snm"
ROOT = Path(__file__).resolve().parents[1]


def curve(name):
    return snm.read_curve(CASES / name)


def margin(name_a, name_b, supply=None):
    return snm.static_noise_margin(curve(name_a), curve(name_b), supply)


def run(*arguments, folder=None, supply=None):
    return run_module("nousel.analysis.snm", *arguments, folder=folder, supply=supply)


def run_folder(tmp_path, name_a, name_b, supply=None):
    if name_a is not None:
        shutil.copy(CASES / name_a, tmp_path / snm.CURVE_A)
    if name_b is not None:
        shutil.copy(CASES / name_b, tmp_path / snm.CURVE_B)
    return run(folder=tmp_path, supply=supply)


def brute_force(curve_a, curve_b, pitch=0.25e-3):
    # raster each lobe and find the largest square of inside pixels from the
    # chessboard distance, so no use is made of the 45 degree construction
    x_a, y_a = curve_a
    y_b, x_b = curve_b
    grid = np.arange(0.0, x_a[-1] + pitch / 2, pitch)
    x, y = np.meshgrid(grid, grid)
    below_a = y <= np.interp(x, x_a, y_a)
    right_of_b = x >= np.interp(y, y_b, x_b)
    sides = []
    for region in (below_a & right_of_b, ~below_a & ~right_of_b):
        labels, count = ndimage.label(region)
        sizes = ndimage.sum(region, labels, range(1, count + 1))
        lobe = labels == int(np.argmax(sizes)) + 1
        distance = ndimage.distance_transform_cdt(np.pad(lobe, 1), metric="chessboard")
        sides.append((2 * int(distance.max()) - 1) * pitch)
    return tuple(sides)


def tanh_inverter(trip, supply=0.6, gain=8.0, step=1e-3):
    forced = np.linspace(0.0, supply, round(supply / step) + 1)
    read = supply / 2 * (1 - np.tanh(gain * (forced - trip) / supply))
    return forced, read


# hand-computed butterflies

def test_step_inverters_give_half_the_supply():
    # the step falls over 1 uV at VDD/2 = 0.3 V, so each lobe holds the
    # square [0, 0.3 - 0.5u] x [0.3 + 0.5u, 0.6]
    assert snm.lobes(curve("step.txt"), curve("step.txt")) == pytest.approx((0.3 - 0.5e-6,) * 2, abs=1e-12)
    assert margin("step.txt", "step.txt") == pytest.approx(0.3, abs=1e-6)


def test_linear_slope_inverter():
    # VOH 0.9, VOL 0.1, slope -2 from x = 0.3 to 0.7, VDD 1.0, both inverters alike.
    # On the line y = x + c the ramps meet at x_a = (1.5 - c)/3 and x_b = (1.5 - 2c)/3,
    # so the side is c/3 for c <= 0.6. Above c = 0.6 the flat parts give
    # x_a = 0.9 - c and x_b = 0.1, so the side is 0.8 - c. The maximum is 0.2 at
    # c = 0.6, the square [0.1, 0.3] x [0.7, 0.9]. The curves cross at (0.1, 0.9),
    # and the open strip beyond that stable point (side up to 0.1) is no lobe.
    assert snm.lobes(curve("slope.txt"), curve("slope.txt")) == pytest.approx((0.2, 0.2), abs=1e-12)


def test_unequal_lobes_pick_the_smaller():
    # A: 1.0 to x = 0.3, ramp to 0 at 0.5. B: 1.0 to y = 0.4, ramp to 0 at 0.6. VDD 1.0.
    # Line y = x + c, A ramp x_a = (2.5 - c)/6, B ramp x_b = (3 - 5c)/6, so the
    # gap is (4c - 0.5)/6 on -0.5 <= c <= 0.6 and the metastable point is c = 0.125.
    # Upper-left lobe: at c = 0.6, x_a = 1.9/6 and x_b = 0, side 19/60 = 0.31667.
    # Lower-right lobe: at c = -0.5, x_a = 0.5 and x_b = 5.5/6, side 25/60 = 0.41667.
    assert snm.lobes(curve("skew_a.txt"), curve("skew_b.txt")) == pytest.approx((19 / 60, 25 / 60), abs=1e-12)
    assert margin("skew_a.txt", "skew_b.txt") == pytest.approx(19 / 60, abs=1e-12)


def test_swapped_curves_mirror_the_lobes():
    assert snm.lobes(curve("skew_b.txt"), curve("skew_a.txt")) == pytest.approx((25 / 60, 19 / 60), abs=1e-12)
    assert margin("skew_b.txt", "skew_a.txt") == pytest.approx(19 / 60, abs=1e-12)
    assert margin("step.txt", "fall_near.txt") == pytest.approx(margin("fall_near.txt", "step.txt", 0.6), abs=1e-12)


def test_monostable_cell_has_no_margin():
    # inverters of gain 0.6 cross once, at (0.5, 0.5), with no metastable point
    assert snm.lobes(curve("monostable.txt"), curve("monostable.txt")) == (0.0, 0.0)


def test_three_stable_points_fail():
    with pytest.raises(snm.SnmError, match="metastable"):
        margin("staircase.txt", "staircase.txt")


def test_curves_that_never_cross_fail():
    with pytest.raises(snm.SnmError, match="do not cross"):
        margin("apart_a.txt", "apart_b.txt")


# limits

def test_lobe_just_above_closed():
    # B steps down at y = 2 uV, so the lower-right lobe is about 2 uV wide
    upper_left, lower_right = snm.lobes(curve("step.txt"), curve("lobe_2uv.txt"))
    assert lower_right == pytest.approx(2e-6, abs=1e-9)
    assert upper_left == pytest.approx(0.3, abs=1e-6)


def test_lobe_just_below_closed():
    assert snm.lobes(curve("step.txt"), curve("lobe_05uv.txt")) == (0.0, 0.0)


def test_fewest_points():
    margin("step.txt", "step.txt")
    with pytest.raises(snm.SnmError, match="at least 4"):
        margin("three_points.txt", "step.txt")


def test_sweep_start():
    assert margin("start_near.txt", "step.txt") == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(snm.SnmError, match="starts at"):
        margin("start_late.txt", "step.txt")


def test_sweep_end():
    assert margin("step.txt", "end_near.txt") == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(snm.SnmError, match="ends at"):
        margin("step.txt", "end_short.txt")


def test_sweep_end_against_the_corner_supply():
    assert margin("step.txt", "step.txt", 0.6005) == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(snm.SnmError, match="ends at"):
        margin("step.txt", "step.txt", 0.6015)


def test_read_node_fall():
    # VOL of 0.29 V against a trip point of 0.3 V leaves a lobe of 10 mV
    assert margin("step.txt", "fall_near.txt") == pytest.approx(0.01, abs=1e-6)
    with pytest.raises(snm.SnmError, match="not an inverter"):
        margin("step.txt", "fall_short.txt")


def test_read_node_rise():
    assert margin("step.txt", "rise_near.txt") == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(snm.SnmError, match="rises as fast"):
        margin("step.txt", "rise_steep.txt")


@pytest.mark.parametrize("name", ["sweep_repeat.txt", "sweep_back.txt"])
def test_sweep_must_rise(name):
    with pytest.raises(snm.SnmError, match="does not rise"):
        margin(name, "step.txt")
    with pytest.raises(snm.SnmError, match="does not rise"):
        margin("step.txt", name)


# garbled and missing files

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("blank_line.txt", ":3: expected two numbers"),
    ("three_columns.txt", ":3: expected two numbers"),
    ("cut_line.txt", ":4: expected two numbers"),
    ("letter.txt", ":3: not a number"),
    ("nan.txt", ":3: value is not finite"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(snm.SnmError, match=message):
        curve(name)


# command line

def test_command_prints_one_figure(tmp_path):
    result = run_folder(tmp_path, "skew_a.txt", "skew_b.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 316.667\n"


def test_command_with_files():
    result = run(CASES / "step.txt", CASES / "step.txt", supply="0.6")
    assert result.returncode == 0, result.stderr
    name, equals, value = result.stdout.split()
    assert (name, equals) == ("snm_mv", "=")
    assert float(value) == pytest.approx(300 - 0.5e-3, abs=1e-3)


def test_command_prints_zero_for_a_monostable_cell(tmp_path):
    result = run_folder(tmp_path, "monostable.txt", "monostable.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 0.000\n"
    assert "monostable" in result.stderr


@pytest.mark.parametrize("name_a, name_b, supply", [
    (None, "step.txt", None),
    ("step.txt", None, None),
    ("empty.txt", "step.txt", None),
    ("step.txt", "letter.txt", None),
    ("step.txt", "nan.txt", None),
    ("staircase.txt", "staircase.txt", None),
    ("step.txt", "step.txt", "0.65"),
    ("step.txt", "step.txt", "vdd"),
])
def test_command_fails_without_a_figure(tmp_path, name_a, name_b, supply):
    result = run_folder(tmp_path, name_a, name_b, supply)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("snm: ")


def test_command_needs_the_run_folder():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# second method

@pytest.mark.parametrize("trips", [(0.27, 0.33), (0.33, 0.27)])
def test_brute_force_agrees_on_tanh_inverters(trips):
    curve_a = tanh_inverter(trips[0])
    curve_b = tanh_inverter(trips[1])
    fast = snm.lobes(curve_a, curve_b)
    slow = brute_force(curve_a, curve_b)
    assert abs(fast[0] - fast[1]) > 0.02
    assert fast == pytest.approx(slow, abs=1e-3)
