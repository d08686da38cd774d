import re
import shutil
from pathlib import Path

import pytest

from nousel.analysis import sense
from nousel.benches import column
from tests.helpers import ROOT, assert_no_figure, run_module

CASES = Path(__file__).parent / "cases" / "sense"
DECK = ROOT / "benches" / "sense.sp"

# full levels at 0.6 V: a one at or above 0.54 V, a zero at or below 0.06 V
SUPPLY = 0.6

KEYS = [(cycle, bit) for cycle in range(1, 4) for bit in range(2)]


def run(*arguments, folder=None, supply="0.6"):
    return run_module("nousel.analysis.sense", *arguments, folder=folder, supply=supply)


def printed(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def record(cycle, bit, level=None, resolve=5e-9, expected=None):
    """A record as the deck echoes it, sae 60 ns apart from 28.05 ns; resolve None for no crossing."""
    expected = (cycle + bit) % 2 if expected is None else expected
    sae = 28.05e-9 + (cycle - 1) * 60e-9
    read = 28e-9 + cycle * 60e-9 - 1e-9
    level = (0.6 if expected else 0.0) if level is None else level
    crossing = -1 if resolve is None else sae + resolve
    return f"sense_decision {cycle} {bit} {expected} {sae:.6G} {read:.6G} {level:.6G} {crossing:.6G}"


def write_log(path, changes=None, drop=(), extra=()):
    """A log of all six records; changes maps (cycle, bit) to the record's keyword arguments."""
    changes = changes or {}
    lines = ["No. of Data Rows : 1306"]
    lines += [record(*key, **changes.get(key, {})) for key in KEYS if key not in drop]
    lines += [*extra, "Note: Simulation executed from .control section "]
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# run logs of the single-stage sense amplifier on the schematic

def test_run_log():
    decisions = sense.read_log(CASES / "ss_cold_sample_1.txt")
    assert [(decision.cycle, decision.bit, decision.expected) for decision in decisions] == [
        (1, 0, 1), (1, 1, 0), (2, 0, 0), (2, 1, 1), (3, 0, 1), (3, 1, 0)]
    wrong, resolve = sense.check(decisions, SUPPLY)
    assert wrong == []
    # bit 1 of cycle 3 crosses 10 % at 174.123 ns, sae at 148.05 ns
    assert resolve == pytest.approx(26.073e-9)


def test_command_prints_the_figures():
    result = run(CASES / "ss_cold_sample_1.txt")
    assert printed(result) == {"wrong_decisions": "0", "resolve_ns": "26.073"}
    assert result.stderr == ""


def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "ss_cold_sample_1.txt", tmp_path / sense.LOG)
    assert printed(run(folder=tmp_path)) == {"wrong_decisions": "0", "resolve_ns": "26.073"}


def test_undecided_bit():
    # bit 1 of this mismatch sample never leaves 1 within the 40 ns of sae: cycles 1 and 3
    # stay short of 0, and cycle 2 finds it at 1 already
    result = run(CASES / "ss_cold_sample_28.txt")
    assert printed(result) == {"wrong_decisions": "3"}
    assert "resolve_ns is not printed" in result.stderr
    for cycle in range(1, 4):
        assert f"cycle {cycle} bit 1 expects {cycle % 2 == 0:d}" in result.stderr
    assert "bit 0" not in result.stderr


def test_sticking_decisions():
    # the deck with period=45n leaves sae low for 5 ns, too short for that sense amplifier to
    # reset at ss_cold, so every decision after the first sticks
    result = run(CASES / "short_reset_ss_cold.txt")
    assert printed(result) == {"wrong_decisions": "4"}
    assert "cycle 1" not in result.stderr


# counting

@pytest.mark.parametrize("key", [(1, 0), (2, 1), (3, 1)], ids=["first", "middle", "last"])
@pytest.mark.parametrize("level", [0.3, None], ids=["undecided", "stuck"])
def test_one_wrong_decision(tmp_path, key, level):
    # a stuck dout is already at its level when sae rises, so it has no crossing
    expected = sum(key) % 2
    if level is None:
        level = 0.6 if expected else 0.0
    path = write_log(tmp_path / "run.log", {key: {"level": level, "resolve": None}})
    result = run(path)
    assert printed(result) == {"wrong_decisions": "1"}
    assert f"cycle {key[0]} bit {key[1]} expects {expected}" in result.stderr


def test_every_decision_wrong(tmp_path):
    changes = {key: {"level": 0.0 if sum(key) % 2 else 0.6, "resolve": None} for key in KEYS}
    assert printed(run(write_log(tmp_path / "run.log", changes))) == {"wrong_decisions": "6"}


@pytest.mark.parametrize("expected, level, right", [
    (1, 0.5401, True),
    (1, 0.5399, False),
    (0, 0.0599, True),
    (0, 0.0601, False),
])
def test_level_just_past_each_threshold(tmp_path, expected, level, right):
    key = (1, 1 - expected)
    # the deck measures a crossing only where dout ends past the threshold
    path = write_log(tmp_path / "run.log", {key: {"level": level, "resolve": 5e-9 if right else None}})
    assert printed(run(path))["wrong_decisions"] == ("0" if right else "1")

    decision = sense.Decision(1, 0, expected, 28.05e-9, 87e-9, level, 33.05e-9)
    assert decision.full(SUPPLY) == right


# worst time

@pytest.mark.parametrize("first, last", [(7e-9, 5e-9), (5e-9, 7e-9)])
def test_worst_resolve_in_both_orders(tmp_path, first, last):
    path = write_log(tmp_path / "run.log", {(1, 0): {"resolve": first}, (3, 1): {"resolve": last}})
    assert printed(run(path)) == {"wrong_decisions": "0", "resolve_ns": "7.000"}


def test_worst_resolve_in_the_middle(tmp_path):
    path = write_log(tmp_path / "run.log", {(2, 1): {"resolve": 9.25e-9}, (3, 0): {"resolve": 9.5e-9}})
    assert printed(run(path))["resolve_ns"] == "9.500"


# missing and garbled logs

def test_missing_or_empty_log_fails(tmp_path):
    assert_no_figure(run(tmp_path / "run.log"), "cannot read", "sense")
    (tmp_path / "run.log").write_text("")
    assert_no_figure(run(tmp_path / "run.log"), "0 of 6 decision records", "sense")


def test_missing_run_folder_fails():
    assert_no_figure(run(), "SIGNOFF_DIR is not set", "sense")


@pytest.mark.parametrize("supply, message", [(None, "SIGNOFF_VDD is not set"),
                                             ("vdd", "SIGNOFF_VDD is not a number")])
def test_supply_fails(supply, message):
    assert_no_figure(run(CASES / "ss_cold_sample_1.txt", supply=supply), message, "sense")


@pytest.mark.parametrize("key", [(1, 0), (2, 1), (3, 1)])
def test_missing_record_fails(tmp_path, key):
    result = run(write_log(tmp_path / "run.log", drop=[key]))
    assert_no_figure(result, f"5 of 6 decision records, none of cycle {key[0]} bit {key[1]}", "sense")


def test_second_record_fails(tmp_path):
    result = run(write_log(tmp_path / "run.log", extra=[record(2, 0)]))
    assert_no_figure(result, ":8: a second record of cycle 2 bit 0", "sense")


@pytest.mark.parametrize("line, message", [
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 0.6", "expected 8 fields"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 0.6 5.3E-08 0", "expected 8 fields"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 O.6 5.3E-08", "not a number"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 nan 5.3E-08", "value is not finite"),
    ("sense_decision 4 0 1 2.805E-08 8.7E-08 0.6 5.3E-08", "cycle '4' is not one of 1, 2, 3"),
    ("sense_decision 1 2 1 2.805E-08 8.7E-08 0.6 5.3E-08", "bit '2' is not one of 0, 1"),
    ("sense_decision 1 0 1.0 2.805E-08 8.7E-08 0.6 5.3E-08", "expected value '1.0' is not one of 0, 1"),
    ("sense_decision 1 0 1 8.7E-08 2.805E-08 0.6 5.3E-08", "out of order"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 0.6 2.8E-08", "is not between sae and the read"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 0.6 8.8E-08", "is not between sae and the read"),
    ("sense_decision 1 0 1 2.805E-08 8.7E-08 0.6 -2", "is not between sae and the read"),
])
def test_garbled_record_fails(tmp_path, line, message):
    path = write_log(tmp_path / "run.log")
    text = path.read_text().replace(record(1, 0), line)
    assert text != path.read_text()
    path.write_text(text)
    assert_no_figure(run(path), message, "sense")


@pytest.mark.parametrize("line", [
    " meas tran sae_at when v(sae)=0.3 rise=5 failed!",
    "Error: measure  sae_at  when(WHEN) : out of interval",
])
def test_failed_measure_fails(tmp_path, line):
    result = run(write_log(tmp_path / "run.log", extra=[line]))
    assert_no_figure(result, ":8: a measure failed", "sense")


def test_binary_log_fails(tmp_path):
    (tmp_path / "run.log").write_bytes(bytes([0xff, 0xfe, 0x00]))
    assert_no_figure(run(tmp_path / "run.log"), "not a text file", "sense")


def test_repeated_expectation_fails(tmp_path):
    # bit 0 expecting 1 twice running would let a sense amplifier that sticks at 1 pass
    path = write_log(tmp_path / "run.log", {(2, 0): {"expected": 1}})
    assert_no_figure(run(path), "bit 0 expects 1 in cycles 1 and 2", "sense")


def test_cycles_out_of_order_fail(tmp_path):
    path = write_log(tmp_path / "run.log")
    text = path.read_text().replace("sense_decision 3 0 1 1.4805E-07", "sense_decision 3 0 1 8.805E-08")
    path.write_text(text)
    assert_no_figure(run(path), "sae of cycle 3 at 8.805e-08 s does not follow that of cycle 2", "sense")


def test_crossing_without_full_level_fails(tmp_path):
    path = write_log(tmp_path / "run.log", {(2, 1): {"level": 0.3}})
    assert_no_figure(run(path), "cycle 2 bit 1 crossed its full level, but dout is 0.3 V", "sense")


# deck

def test_deck_matches_the_post():
    text = DECK.read_text()
    assert re.search(r"(?m)^\.param .*\bcycles=3\b", text)
    assert sense.CYCLES == 3
    echoes = [line.split() for line in text.splitlines() if line.strip().startswith(f'echo "{sense.RECORD}')]
    assert len(echoes) == 1
    assert len(echoes[0]) - 1 == sense.FIELDS


def test_deck_loads_are_as_written():
    text = DECK.read_text()
    assert column.render(column.DECKS[DECK])(text) == text
