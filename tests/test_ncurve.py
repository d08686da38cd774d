from pathlib import Path

import pytest

from nousel.analysis import ncurve
from tests.helpers import run_module

CASES = Path(__file__).parent / "cases" / "ncurve"
ROOT = Path(__file__).resolve().parents[1]

# bistable.txt as arrays, supply 1.0
VOLTAGE = [0.0, 0.2, 0.3, 0.5, 0.7, 0.8, 0.95, 1.0]
CURRENT = [-20e-6, 20e-6, 30e-6, -10e-6, -40e-6, -20e-6, 10e-6, 10e-6]


def figures(voltage, current, supply=None):
    result = ncurve.n_curve(voltage, current, supply)
    return result.svnm, result.sinm, result.wtv, result.wti


def run(*arguments, folder=None, supply=None):
    return run_module("nousel.analysis.ncurve", *arguments, folder=folder, supply=supply)


# hand-computed curves

def test_piecewise_linear_curve():
    # A on -20u..20u over 0..0.2 is 0.1, B on 30u..-10u over 0.3..0.5 is 0.45,
    # C on -20u..10u over 0.8..0.95 is 0.9. Peak 30u at 0.3, trough -40u at 0.7.
    # SVNM 0.35 V, SINM 30 uA, WTV 0.45 V, WTI 40 uA.
    result = ncurve.n_curve(*ncurve.read_curve(CASES / "bistable.txt"))
    assert (result.svnm, result.sinm, result.wtv, result.wti) == pytest.approx((0.35, 30e-6, 0.45, 40e-6), abs=1e-12)
    assert result.bistable


def test_positive_start_puts_a_at_zero():
    current = [5e-6] + CURRENT[1:]
    assert figures(VOLTAGE, current) == pytest.approx((0.45, 30e-6, 0.45, 40e-6), abs=1e-12)


def test_no_rising_crossing_after_b_puts_c_at_the_end():
    current = CURRENT[:6] + [-5e-6, -1e-6]
    assert figures(VOLTAGE, current) == pytest.approx((0.35, 30e-6, 0.55, 40e-6), abs=1e-12)


def test_monostable_curve_gives_zeros():
    result = ncurve.n_curve(*ncurve.read_curve(CASES / "monostable.txt"))
    assert result == ncurve.NCurve(0.0, 0.0, 0.0, 0.0, False)
    assert ncurve.n_curve([0.0, 0.3, 0.6, 1.0], [1e-6, 2e-6, 3e-6, 1e-6]).bistable is False


# worst and first picks

@pytest.mark.parametrize("peaks", [(30e-6, 25e-6), (25e-6, 30e-6)])
def test_sinm_takes_the_higher_peak(peaks):
    voltage = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0]
    current = [-10e-6, peaks[0], 5e-6, peaks[1], -10e-6, -20e-6, -10e-6, 10e-6]
    assert ncurve.n_curve(voltage, current).sinm == pytest.approx(30e-6, abs=1e-12)


@pytest.mark.parametrize("troughs", [(-40e-6, -35e-6), (-35e-6, -40e-6)])
def test_wti_takes_the_deeper_trough(troughs):
    voltage = [0.0, 0.2, 0.3, 0.5, 0.6, 0.7, 0.8, 1.0]
    current = [-10e-6, 10e-6, -10e-6, troughs[0], -5e-6, troughs[1], -10e-6, 10e-6]
    assert ncurve.n_curve(voltage, current).wti == pytest.approx(40e-6, abs=1e-12)


def test_c_is_the_first_rising_crossing():
    # C at 0.75 between -10u and 10u, and the deeper dip beyond C is not counted
    voltage = [0.0, 0.2, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0]
    current = [-10e-6, 10e-6, -10e-6, -30e-6, -10e-6, 10e-6, -50e-6, 10e-6]
    assert figures(voltage, current) == pytest.approx((0.2, 10e-6, 0.45, 30e-6), abs=1e-12)


# limits

def test_hump_just_above_zero():
    voltage = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert ncurve.n_curve(voltage, [-1e-6, 1e-12, -1e-6, -2e-6, 1e-6]).bistable
    assert not ncurve.n_curve(voltage, [-1e-6, 0.0, -1e-6, -2e-6, 1e-6]).bistable


def test_fewest_points():
    ncurve.n_curve([0.0, 0.3, 0.6, 1.0], [-1e-6, 1e-6, -1e-6, 1e-6])
    with pytest.raises(ncurve.NCurveError, match="at least 4"):
        ncurve.n_curve([0.0, 0.5, 1.0], [-1e-6, 1e-6, -1e-6])


@pytest.mark.parametrize("start, fails", [(0.999e-3, False), (1.001e-3, True), (-1.001e-3, True)])
def test_sweep_start(start, fails):
    voltage = [start] + VOLTAGE[1:]
    if fails:
        with pytest.raises(ncurve.NCurveError, match="starts at"):
            ncurve.n_curve(voltage, CURRENT)
    else:
        assert ncurve.n_curve(voltage, CURRENT).bistable


@pytest.mark.parametrize("supply, fails", [(1.000999, False), (0.999001, False), (1.001001, True), (0.998999, True)])
def test_sweep_end_against_the_supply(supply, fails):
    if fails:
        with pytest.raises(ncurve.NCurveError, match="ends at"):
            ncurve.n_curve(VOLTAGE, CURRENT, supply)
    else:
        assert ncurve.n_curve(VOLTAGE, CURRENT, supply).bistable


@pytest.mark.parametrize("voltage", [[0.0, 0.5, 0.5, 1.0], [0.0, 0.6, 0.5, 1.0]])
def test_sweep_must_rise(voltage):
    with pytest.raises(ncurve.NCurveError, match="does not rise at point 3"):
        ncurve.n_curve(voltage, [-1e-6, 1e-6, -1e-6, 1e-6])


# garbled and missing files

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("three_columns.txt", ":3: expected two numbers"),
    ("cut_line.txt", ":4: expected two numbers"),
    ("letter.txt", ":3: not a number"),
    ("nan.txt", ":3: value is not finite"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(ncurve.NCurveError, match=message):
        ncurve.read_curve(CASES / name)


def test_binary_file_fails(tmp_path):
    (tmp_path / "ncurve.txt").write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(ncurve.NCurveError, match="not a text file"):
        ncurve.read_curve(tmp_path / "ncurve.txt")


# command line

def test_command_prints_four_figures():
    result = run(CASES / "bistable.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "svnm_mv = 350.000\nsinm_ua = 30.000\nwtv_mv = 450.000\nwti_ua = 40.000\n"


def test_command_reads_the_run_folder(tmp_path):
    (tmp_path / ncurve.CURVE).write_text((CASES / "bistable.txt").read_text())
    result = run(folder=tmp_path, supply="1.0")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("svnm_mv = 350.000\n")


def test_command_prints_zeros_for_a_monostable_cell():
    result = run(CASES / "monostable.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "svnm_mv = 0.000\nsinm_ua = 0.000\nwtv_mv = 0.000\nwti_ua = 0.000\n"
    assert "monostable" in result.stderr


@pytest.mark.parametrize("name, supply", [
    ("missing.txt", None),
    ("empty.txt", None),
    ("header_only.txt", None),
    ("letter.txt", None),
    ("three_columns.txt", None),
    ("nan.txt", None),
    ("bistable.txt", "1.1"),
    ("bistable.txt", "vdd"),
])
def test_command_fails_without_a_figure(name, supply):
    result = run(CASES / name, supply=supply)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("ncurve: ")


def test_command_needs_the_run_folder():
    result = run()
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
