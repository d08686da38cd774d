import math
import shutil
from pathlib import Path

import pytest

from nousel.analysis import retention
from tests.helpers import assert_no_figure, run_module

CASES = Path(__file__).parent / "cases" / "retention"

# kept means a high node above 0.54 V and a low node below 0.06 V
SUPPLY = 0.6

# value 0 is the shorter in run_log.txt, kept at 78.7924 us and lost at 80.0424 us
RUN_LOG_FIGURES = [
    "window_one_us = 496.923",
    "window_zero_us = 78.7924",
    "window_us = 78.7924",
    f"log_window_us = {math.log10(78.7924):.6g}",
]


def run(*arguments, folder=None, supply="0.6"):
    return run_module("nousel.analysis.retention", *arguments, folder=folder, supply=supply)


def write_log(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def two_windows(path, one, zero):
    # each value is kept at its window and lost at ten times it, printed as the deck does
    lines = []
    for value, kept in ((1, one), (0, zero)):
        lines += [f"retention_probe {value} {kept * 10:G} 0.00705 0.5931",
                  f"retention_probe {value} {kept:G} 0.595 0.001",
                  f"retention_kept {value} {kept:G}"]
    return write_log(path, lines)


# deck log

def test_run_log():
    probes, kept = retention.read_log(CASES / "run_log.txt")
    assert len(probes[1]) == len(probes[0]) == 12
    assert kept == {1: 496.923e-6, 0: 78.7924e-6}

    one, zero = retention.windows(CASES / "run_log.txt", SUPPLY)
    assert (one.value, one.kept, one.lost) == (1, pytest.approx(496.923e-6), pytest.approx(504.807e-6))
    assert (zero.value, zero.kept, zero.lost) == (0, pytest.approx(78.7924e-6), pytest.approx(80.0424e-6))


def test_command_prints_the_figures():
    result = run(CASES / "run_log.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == RUN_LOG_FIGURES
    assert result.stderr == ""


def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "run_log.txt", tmp_path / retention.LOG)
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == RUN_LOG_FIGURES


# thresholds

@pytest.mark.parametrize("high, low, kept", [
    (0.540001, 0.001, True),
    (0.54, 0.001, False),
    (0.595, 0.059999, True),
    (0.595, 0.06, False),
])
def test_node_thresholds(high, low, kept):
    reported = 1e-6 if kept else 0.0
    result = retention.window(1, [(1e-6, high, low)], reported, SUPPLY)
    assert result == retention.Window(1, reported, None if kept else 1e-6)


def test_thresholds_follow_the_supply():
    assert retention.window(1, [(1e-6, 0.55, 0.05)], 1e-6, SUPPLY).kept == 1e-6
    assert retention.window(1, [(1e-6, 0.55, 0.05)], 0.0, 0.62).lost == 1e-6


# least of the two values

@pytest.mark.parametrize("one, zero, printed", [
    (2e-5, 3e-4, ["window_one_us = 20", "window_zero_us = 300"]),
    (3e-4, 2e-5, ["window_one_us = 300", "window_zero_us = 20"]),
])
def test_window_is_the_shorter_value(tmp_path, one, zero, printed):
    result = run(two_windows(tmp_path / "run_log.txt", one, zero))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == printed + ["window_us = 20", f"log_window_us = {math.log10(20):.6g}"]


# ends of the search

def test_kept_at_the_longest_window(tmp_path):
    log = write_log(tmp_path / "run_log.txt", [
        "retention_probe 1 0.1 0.595 0.001",
        "retention_kept 1 0.1",
        "retention_probe 0 0.1 0.59 0.002",
        "retention_kept 0 0.1",
    ])
    result = run(log)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "window_one_us = 100000",
        "window_zero_us = 100000",
        "window_us = 100000",
        "log_window_us = 5",
    ]
    assert result.stderr.count("lower bound") == 2


def test_lost_at_the_shortest_window(tmp_path):
    log = write_log(tmp_path / "run_log.txt", [
        "retention_probe 1 0.1 0.595 0.001",
        "retention_kept 1 0.1",
        "retention_probe 0 0.1 0.00705 0.5931",
        "retention_probe 0 1E-08 0.0076 0.59205",
        "retention_kept 0 0",
    ])
    result = run(log)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["window_one_us = 100000", "window_zero_us = 0", "window_us = 0"]
    assert "log_window_us is not printed" in result.stderr


def test_kept_and_lost_at_one_window_fails():
    with pytest.raises(retention.RetentionError, match="kept at 1e-06 s but lost at 1e-06 s"):
        retention.window(1, [(1e-6, 0.595, 0.001), (1e-6, 0.00705, 0.5931)], 1e-6, SUPPLY)


# bad lines

@pytest.mark.parametrize("line, message", [
    ("retention_probe 2 1E-08 0.595 0.001", "stored value is not 0 or 1"),
    ("retention_kept one 1E-08", "stored value is not 0 or 1"),
    ("retention_probe 1 -1E-08 0.595 0.001", "negative window"),
    ("retention_kept 1 1E-08 1E-08", "expected 3 fields"),
    ("retention_kept 1 inf", "value is not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    log = write_log(tmp_path / "run_log.txt", ["retention_probe 1 1E-08 0.595 0.001", line])
    with pytest.raises(retention.RetentionError, match=f":2: {message}"):
        retention.read_log(log)


# failures from the command line

@pytest.mark.parametrize("name, supply, message", [
    ("missing_log.txt", "0.6", "cannot read"),
    ("empty_log.txt", "0.6", "no probe of stored value 1"),
    ("fields_log.txt", "0.6", ":3: expected 5 fields"),
    ("letter_log.txt", "0.6", ":3: not a number"),
    ("nan_log.txt", "0.6", ":3: value is not finite"),
    ("no_zero_log.txt", "0.6", "no probe of stored value 0"),
    ("no_kept_log.txt", "0.6", "no kept window of stored value 0"),
    ("second_kept_log.txt", "0.6", ":11: a second kept window for value 1"),
    ("disagree_log.txt", "0.6", "value 1 kept 3.16228e-05 s by its probes, but the deck says 1e-08 s"),
    ("out_of_order_log.txt", "0.6", "value 1 kept at 0.00177828 s but lost at 3.16228e-05 s"),
    ("run_log.txt", None, "SIGNOFF_VDD is not set"),
    ("run_log.txt", "vdd", "SIGNOFF_VDD is not a number"),
    ("run_log.txt", "0", "SIGNOFF_VDD is not a supply"),
])
def test_command_fails_without_a_figure(name, supply, message):
    assert_no_figure(run(CASES / name, supply=supply), message, "retention")


@pytest.mark.parametrize("empty_folder, message", [(False, "SIGNOFF_DIR is not set"), (True, "cannot read")])
def test_command_needs_the_run_folder(tmp_path, empty_folder, message):
    assert_no_figure(run(folder=tmp_path if empty_folder else None), message)
