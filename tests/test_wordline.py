import numpy as np
import pytest

from nousel.analysis import wordline
from tests.helpers import assert_no_figure, run_module

# 0 to 70 ns in 0.5 ns steps, so that every corner below is a time point
TIME = np.arange(0, 141) * 0.5e-9
NAMES = [wordline.row(index) for index in range(8)] + ["v(vppn)", "v(kick)"]
WINDOW = ["--selected", "3", "--enable", "2", "--write", "10", "--pulse", "50"]

# target 1.3 x 0.6 = 0.78 V, band 0.702 to 0.858 V
CLEAN = {
    "v(wl3)": [(0, 0), (2, 0), (6, 0.82), (20, 0.82), (52, 0.76), (54, 0), (70, 0)],
    "v(wl1)": [(0, 0), (25, 0), (30, 0.045), (35, 0), (70, 0)],
    "v(wl6)": [(0, 0), (35, 0), (40, 0.03), (45, 0), (70, 0)],
    "v(wl5)": [(0, 0), (55, 0), (60, 0.2), (65, 0), (70, 0)],
    "v(vppn)": [(0, 0.8), (3, 0.8), (5, 0.95), (52, 0.93), (60, 0.8), (70, 0.8)],
    "v(kick)": [(0, 0), (3, 0), (4, 0.6), (54, 0.6), (55, 0), (70, 0)],
}

# error 0.02 / 0.78 at 52 ns and 0.04 / 0.78 at 12 ns, the band entered at 0.702 / 0.205 ns after enable
CLEAN_FIGURES = {
    "boost_error_pct": "2.5641",
    "write_error_pct": "5.1282",
    "peak_v": "0.8200",
    "rise_ns": "3.424",
    "unselected_mv": "45.0",
    "vppn_peak_v": "0.9500",
    "droop_mv": "20.0",
    "kick_ns": "1.500",
}


def write(path, waves, names=NAMES, time=TIME):
    columns = [np.interp(time * 1e9, *zip(*waves[name])) if name in waves else np.zeros(len(time))
               for name in names]
    lines = [" ".join(f"{name:<15}" for name in ["time", *names])]
    lines += [" ".join(f"{value:.8e}" for value in values) for values in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(data, *arguments, supply="0.6"):
    return run_module("nousel.analysis.wordline", *(arguments or WINDOW), "--data", data, supply=supply)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = [line.split(" = ") for line in result.stdout.splitlines() if "=" in line]
    notes = [line for line in result.stdout.splitlines() if "=" not in line]
    return dict(figures), notes


# hand figures

def test_clean_pulse(tmp_path):
    figures, notes = printed(run(write(tmp_path / "wordline.txt", CLEAN)))
    assert figures == CLEAN_FIGURES
    assert notes == []


def test_data_file_in_the_run_folder(tmp_path):
    write(tmp_path / wordline.DATA, CLEAN)
    result = run_module("nousel.analysis.wordline", *WINDOW, folder=tmp_path, supply="0.6")
    assert printed(result)[0] == CLEAN_FIGURES


# edge of the band

@pytest.mark.parametrize("fraction, error, rise", [(0.899, "10.1000", None), (0.901, "9.9000", "3.996")])
def test_level_at_the_edge_of_the_band(tmp_path, fraction, error, rise):
    level = 0.78 * fraction
    waves = dict(CLEAN, **{"v(wl3)": [(0, 0), (2, 0), (6, level), (70, level)]})
    figures, notes = printed(run(write(tmp_path / "wordline.txt", waves)))
    assert figures["boost_error_pct"] == figures["write_error_pct"] == error
    assert figures.get("rise_ns") == rise
    assert (notes == ["wordline: the selected wordline never came within 10 % of 1.3 VDD"]) == (rise is None)


def test_selected_row_that_never_rises(tmp_path):
    waves = {name: wave for name, wave in CLEAN.items() if name != "v(wl3)"}
    figures, notes = printed(run(write(tmp_path / "wordline.txt", waves)))
    assert "rise_ns" not in figures
    assert figures["boost_error_pct"] == "100.0000"
    assert notes == ["wordline: the selected wordline never came within 10 % of 1.3 VDD"]


# the kick crosses 0.3 V at 0.3 / 0.3003 of its 2 ns ramp, which starts 1 ns after enable
@pytest.mark.parametrize("peak, kick", [(0.2997, None), (0.3003, "2.998")])
def test_kick_at_half_the_supply(tmp_path, peak, kick):
    waves = dict(CLEAN, **{"v(kick)": [(0, 0), (3, 0), (5, peak), (70, peak)]})
    figures, notes = printed(run(write(tmp_path / "wordline.txt", waves)))
    assert figures.get("kick_ns") == kick
    assert (notes == ["wordline: the kick never rose above VDD/2"]) == (kick is None)


# greatest unselected level

@pytest.mark.parametrize("row_one, row_six", [(0.045, 0.03), (0.03, 0.045)])
def test_unselected_level_in_both_orders(tmp_path, row_one, row_six):
    waves = dict(CLEAN, **{"v(wl1)": [(0, 0), (25, 0), (30, row_one), (35, 0), (70, 0)],
                           "v(wl6)": [(0, 0), (35, 0), (40, row_six), (45, 0), (70, 0)]})
    figures, _ = printed(run(write(tmp_path / "wordline.txt", waves)))
    assert figures["unselected_mv"] == "45.0"


def test_selected_row_is_not_counted_as_unselected(tmp_path):
    figures, _ = printed(run(write(tmp_path / "wordline.txt", CLEAN), "--selected", "1", *WINDOW[2:]))
    assert figures["unselected_mv"] == "820.0"


# failures

def test_missing_or_empty_file_fails(tmp_path):
    assert_no_figure(run(tmp_path / "wordline.txt"), "cannot read", "wordline")
    (tmp_path / "wordline.txt").write_text("")
    assert_no_figure(run(tmp_path / "wordline.txt"), "empty file", "wordline")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:], ":4: not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], ":4: expected 11 numbers"),
    (lambda lines: lines[:5] + [""] + lines[5:], ":6: expected 11 numbers"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], ":5: time"),
    (lambda lines: lines[1:], ":1: expected column names"),
    (lambda lines: lines[:1], "0 time points"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = write(tmp_path / "wordline.txt", CLEAN)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    assert_no_figure(run(path), message, "wordline")


@pytest.mark.parametrize("names, message", [
    (NAMES[:8] + ["v(kick)"], "no column v(vppn)"),
    (NAMES[:7] + ["v(vppn)", "v(kick)"], "no column v(wl7)"),
])
def test_missing_column_fails(tmp_path, names, message):
    assert_no_figure(run(write(tmp_path / "wordline.txt", CLEAN, names)), message, "wordline")


@pytest.mark.parametrize("arguments, message", [
    (["--selected", "8", *WINDOW[2:]], "selected row 8 is not one of 0 to 7"),
    (["--selected", "-1", *WINDOW[2:]], "selected row -1 is not one of 0 to 7"),
    (WINDOW[:-1] + ["68.001"], "past the last time point"),
    (WINDOW[:-1] + ["nan"], "'nan' is not a time in ns"),
    (WINDOW[:4] + ["--write", "51", "--pulse", "50"], "longer than the longest pulse"),
    (WINDOW[2:], "--selected"),
])
def test_bad_window_fails(tmp_path, arguments, message):
    assert_no_figure(run(write(tmp_path / "wordline.txt", CLEAN), *arguments), message, "wordline")


def test_window_to_the_last_time_point(tmp_path):
    figures, _ = printed(run(write(tmp_path / "wordline.txt", CLEAN), *WINDOW[:-1], "68"))
    assert figures["boost_error_pct"] == "100.0000"


@pytest.mark.parametrize("supply, message", [(None, "SIGNOFF_VDD is not set"),
                                             ("vdd", "SIGNOFF_VDD is not a number")])
def test_supply_fails(tmp_path, supply, message):
    path = write(tmp_path / "wordline.txt", CLEAN)
    assert_no_figure(run(path, supply=supply), message, "wordline")
