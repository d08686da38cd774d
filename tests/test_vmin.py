import shutil
from pathlib import Path

import pytest

from nousel.analysis import vmin
from tests.helpers import assert_no_figure, run_module

CASES = Path(__file__).parent / "cases" / "vmin"

NOMINAL = 0.6


def run(*arguments, folder=None, supply="0.6"):
    return run_module("nousel.analysis.vmin", *arguments, folder=folder, supply=supply)


# deck log

def test_run_log():
    # passes at 0.6, 0.4, 0.35, 0.3375 and 0.33125 V, fails at 0.3, 0.325 and 0.328125 V
    probes = vmin.read_probes(CASES / "run_log.txt")
    assert [passed for level, passed in probes] == [True, True, False, True, False, True, True, False]
    assert vmin.vmin(probes, NOMINAL) == vmin.Vmin(0.33125, 0.328125)


def test_command_prints_the_figure():
    result = run(CASES / "run_log.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vmin_v = 0.33125\n"
    assert result.stderr == ""


def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "run_log.txt", tmp_path / vmin.LOG)
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vmin_v = 0.33125\n"


# search order

@pytest.mark.parametrize("probes", [
    [(0.6, True), (0.4, True), (0.3, False), (0.35, True)],
    [(0.6, True), (0.35, True), (0.3, False), (0.4, True)],
])
def test_lowest_passing_level_in_either_order(probes):
    assert vmin.vmin(probes, NOMINAL) == vmin.Vmin(0.35, 0.3)


@pytest.mark.parametrize("probes", [
    [(0.6, True), (0.5, True), (0.4, True)],
    [(0.6, True), (0.4, True), (0.5, True)],
])
def test_every_probe_passes(probes):
    assert vmin.vmin(probes, NOMINAL) == vmin.Vmin(0.4, None)


def probe(level, passed=True, failing=4):
    """The lines that the deck prints for one probe, failing at test FAILING when it fails."""
    lines = []
    for test in range(vmin.TESTS if passed else failing + 1):
        ok = passed or test < failing
        if test < 4:
            levels = (level, 0, 0) if ok else (level / 2, level / 2, 0)
        elif test < 6:
            levels = (0, level, 0) if ok else (level, 0, 0)
        else:
            levels = (level, 0, 0.1) if ok else (level, 0, 0.01)
        lines.append(f"vmin_test {level} {test} {' '.join(map(str, levels))} {int(ok)}")
    return "\n".join(lines + [f"vmin_probe {level} {int(passed)}"]) + "\n"


def test_command_notes_the_floor_of_the_search(tmp_path):
    (tmp_path / "run_log.txt").write_text(probe(0.6) + probe(0.4))
    result = run(tmp_path / "run_log.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vmin_v = 0.4\n"
    assert "floor of the search" in result.stderr


# nominal supply

@pytest.mark.parametrize("first", [0.599999, 0.600001])
def test_first_probe_off_the_nominal_supply_fails(first):
    assert vmin.vmin([(NOMINAL, True), (0.4, True)], NOMINAL).level == 0.4
    with pytest.raises(vmin.VminError, match="not at the nominal"):
        vmin.vmin([(first, True), (0.4, True)], NOMINAL)


def test_failing_at_a_passing_level_fails():
    with pytest.raises(vmin.VminError, match="fails at 0.4 V but passes at 0.4 V"):
        vmin.vmin([(0.6, True), (0.4, True), (0.4, False)], NOMINAL)


# bad lines

@pytest.mark.parametrize("line, message", [
    ("vmin_probe 0.4 2", "verdict is not 0 or 1"),
    ("vmin_probe 0.4 0.5", "verdict is not 0 or 1"),
    ("vmin_probe 0 1", "supply is not positive"),
    ("vmin_probe -0.4 1", "supply is not positive"),
    ("vmin_probe 0.4 1 1", "expected 3 fields"),
])
def test_garbled_line_fails(tmp_path, line, message):
    (tmp_path / "run_log.txt").write_text(probe(0.6) + f"{line}\n")
    with pytest.raises(vmin.VminError, match=f":10: {message}"):
        vmin.read_probes(tmp_path / "run_log.txt")


# test verdicts

@pytest.mark.parametrize("test, levels, passed", [
    (0, (0.540001, 0.059999, 0), True),
    (0, (0.54, 0.059999, 0), False),
    (2, (0.540001, 0.06, 0), False),
    (4, (0.059999, 0.540001, 0), True),
    (4, (0.06, 0.540001, 0), False),
    (5, (0.059999, 0.54, 0), False),
    (6, (0.6, 0, 0.05), True),
    (7, (0.6, 0, 0.049999), False),
])
def test_verdict_at_each_threshold(test, levels, passed):
    assert vmin.passes(test, NOMINAL, *levels) is passed


@pytest.mark.parametrize("text, message", [
    ("vmin_test 0.6 0 0.6 0 0 0\nvmin_probe 0.6 0\n", "the levels pass test 0, but the deck says it fails"),
    ("vmin_test 0.6 6 0.6 0 0.01 1\nvmin_probe 0.6 1\n", "the levels fail test 6, but the deck says it passes"),
    ("vmin_test 0.6 1 0.6 0 0 1\nvmin_probe 0.6 0\n", "test 1 at 0.6 V comes where test 0 belongs"),
    ("vmin_test 0.6 0 0.3 0.3 0 0\nvmin_test 0.6 1 0.6 0 0 1\nvmin_probe 0.6 0\n", "go on after test 0 failed"),
    ("vmin_test 0.4 0 0.4 0 0 1\nvmin_probe 0.6 0\n", "stands under the probe at 0.6 V"),
    ("vmin_test 0.6 0 0.6 0 0 1\nvmin_probe 0.6 1\n", "the tests at 0.6 V fail, but the probe says they pass"),
    ("vmin_test 0.6 8 0.6 0 0 1\nvmin_probe 0.6 1\n", "test number is not 0 to 7"),
    ("vmin_probe 0.6 1\n", "has no vmin_test line"),
    ("vmin_test 0.6 0 0.6 0 0 1\n", "lines after the last vmin_probe line"),
])
def test_tests_that_disagree_with_their_probe_fail(tmp_path, text, message):
    (tmp_path / "run_log.txt").write_text(text)
    with pytest.raises(vmin.VminError, match=message):
        vmin.read_probes(tmp_path / "run_log.txt")


def test_probe_failing_in_the_read_is_a_failing_level(tmp_path):
    (tmp_path / "run_log.txt").write_text(probe(0.6) + probe(0.3, False, failing=7) + probe(0.45))
    assert vmin.read_probes(tmp_path / "run_log.txt") == [(0.6, True), (0.3, False), (0.45, True)]


# failures from the command line

@pytest.mark.parametrize("name, supply, message", [
    ("missing_log.txt", "0.6", "cannot read"),
    ("empty_log.txt", "0.6", "no vmin_probe line"),
    ("fields_log.txt", "0.6", ":18: expected 3 fields"),
    ("letter_log.txt", "0.6", ":18: verdict is not 0 or 1"),
    ("nan_log.txt", "0.6", ":18: value is not finite"),
    ("out_of_order_log.txt", "0.6", "fails at 0.4 V but passes at 0.3 V"),
    ("fails_nominal_log.txt", "0.6", "fails at the nominal supply of 0.6 V"),
    ("run_log.txt", "0.600001", "not at the nominal"),
    ("run_log.txt", None, "SIGNOFF_VDD is not set"),
    ("run_log.txt", "vdd", "SIGNOFF_VDD is not a number"),
    ("run_log.txt", "-0.6", "SIGNOFF_VDD is not a supply"),
])
def test_command_fails_without_a_figure(name, supply, message):
    assert_no_figure(run(CASES / name, supply=supply), message, "vmin")


@pytest.mark.parametrize("empty_folder, message", [(False, "SIGNOFF_DIR is not set"), (True, "cannot read")])
def test_command_needs_the_run_folder(tmp_path, empty_folder, message):
    assert_no_figure(run(folder=tmp_path if empty_folder else None), message)
