import math
import os
import subprocess
import sys
import tomllib

import pytest

from nousel.analysis import readswing
from nousel.mc.samples import header
from nousel.netlist import ROOT
from nousel.sizing.cells import Corner
from nousel.sizing.simulate import models
from tests.helpers import assert_no_figure, run_module

CASES = ROOT / "tests" / "cases" / "column"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
LOG = CASES / "readswing_ss_cold.log"
CELL = CASES / "bitcell8t_extracted.spice"
COLUMN = CASES / "column_wire.spice"

with (CASES / "readswing.toml").open("rb") as handle:
    CASE = tomllib.load(handle)


def hand(corner, current=None, capacitance=None):
    row = CASE[corner]
    current = row["current_na"] * 1e-9 if current is None else current
    capacitance = row["line_ff"] * 1e-15 if capacitance is None else capacitance
    return readswing.hand_swing(current, capacitance, row["time_ns"] * 1e-9)


def hand_time(corner, current=None, capacitance=None):
    row = CASE[corner]
    current = row["current_na"] * 1e-9 if current is None else current
    capacitance = row["line_ff"] * 1e-15 if capacitance is None else capacitance
    return readswing.swing_time(current, capacitance)


def simulated(corner):
    return CASE[corner]["swing_mv"] * 1e-3


def simulated_time(corner):
    return CASE[corner]["swing_50mv_ns"] * 1e-9


# hand figures against the schematic

def test_swing_at_sae_at_ss_cold():
    # 6 ns leaves the line of the slowest corner well below the level where the cell stops
    # pulling it up, so the constant current holds
    assert readswing.agrees(hand("ss_cold"), simulated("ss_cold"))


@pytest.mark.parametrize("corner", CORNERS)
def test_time_to_50mv(corner):
    assert readswing.agrees(hand_time(corner), simulated_time(corner))


@pytest.mark.parametrize("scale", [2, 0.5])
@pytest.mark.parametrize("what", ["current", "capacitance"])
def test_twice_or_half_disagrees(scale, what):
    row = CASE["ss_cold"]
    value = {"current": row["current_na"] * 1e-9, "capacitance": row["line_ff"] * 1e-15}[what] * scale
    assert not readswing.agrees(hand("ss_cold", **{what: value}), simulated("ss_cold"))
    for corner in CORNERS:
        row = CASE[corner]
        value = {"current": row["current_na"] * 1e-9, "capacitance": row["line_ff"] * 1e-15}[what] * scale
        assert not readswing.agrees(hand_time(corner, **{what: value}), simulated_time(corner))


@pytest.mark.parametrize("corner", CORNERS)
def test_current_of_the_other_value_disagrees(corner):
    # the line that the cell does not pull up sees only the leakage of a cell holding the other
    # value; the two lines load alike, so the current tells them apart
    leakage = CASE[corner]["leakage_na"] * 1e-9
    assert not readswing.agrees(hand_time(corner, current=leakage), simulated_time(corner))
    if corner == "ss_cold":
        assert not readswing.agrees(hand(corner, current=leakage), simulated(corner))


@pytest.mark.parametrize("ratio, agreed", [(1.4, True), (1.401, False), (1 / 1.4, True), (0.714, False)])
def test_ratio_limits(ratio, agreed):
    assert readswing.agrees(ratio, 1.0) is agreed
    assert readswing.agrees(1.0, 1 / ratio) is agreed


@pytest.mark.parametrize("figures", [(1.0, 0.0), (0.0, 1.0), (1.0, math.nan), (-1.0, 1.0)])
def test_ratio_of_no_figure(figures):
    with pytest.raises(readswing.ReadSwingError):
        readswing.agrees(*figures)


def test_hand_swing():
    assert readswing.hand_swing(1e-6, 10e-15, 1e-9) == pytest.approx(0.1)
    assert readswing.swing_time(1e-6, 10e-15) == pytest.approx(0.5e-9)
    with pytest.raises(readswing.ReadSwingError, match="current of 0.0 is not above 0"):
        readswing.hand_swing(0.0, 10e-15, 1e-9)


# capacitance of the netlists

def test_capacitors_of_the_extracted_cell():
    # Cw0 to Cw5 of the bitcell8t extraction touch bl
    total = 9.535e-17 + 3.484e-17 + 3.1245e-16 + 1.689e-17 + 1.7809e-16 + 1.1032e-16
    assert readswing.capacitors(CELL, ["bl"]) == pytest.approx(total, rel=1e-9)
    assert readswing.capacitors(CELL, ["BL"]) == pytest.approx(total, rel=1e-9)


def test_capacitor_between_two_nets_counts_once():
    assert readswing.capacitors(COLUMN, ["bl[0]"]) == pytest.approx(3.5e-15)
    assert readswing.capacitors(COLUMN, ["bl[0]", "dbl0"]) == pytest.approx(8.0e-15)
    assert readswing.capacitors(COLUMN, ["dbl0"]) == pytest.approx(5.5e-15)


def test_wiring_of_the_line():
    cell = readswing.capacitors(CELL, ["bl"])
    assert readswing.wiring(CELL, COLUMN) == pytest.approx(8 * cell + 8.0e-15)


def test_schematic_has_no_wiring():
    assert readswing.capacitors(ROOT / "build" / "netlist" / "column.spice", readswing.COLUMN_NETS) == 0


@pytest.mark.parametrize("line, message", [("C9 bl[0] dbl0 f1", "not a capacitance"),
                                           ("C9 bl[0] dbl0", "expected C NAME A B VALUE"),
                                           ("C9 bl[0] dbl0 -1f", "capacitance of -1e-15 F")])
def test_garbled_capacitor(tmp_path, line, message):
    netlist = tmp_path / "line.spice"
    netlist.write_text(COLUMN.read_text() + line + "\n")
    with pytest.raises(readswing.ReadSwingError, match=message):
        readswing.capacitors(netlist, ["bl[0]"])


def test_missing_netlist(tmp_path):
    with pytest.raises(readswing.ReadSwingError, match="cannot read"):
        readswing.capacitors(tmp_path / "none.spice", ["bl"])


# log of the deck

def run(*arguments, log=LOG):
    return run_module("nousel.analysis.readswing", "--time", "6", "--column", COLUMN, "--cell", CELL,
                      *(("--log", log) if log else ()), *arguments)


def test_log_case():
    result = run()
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    row = CASE["ss_cold"]
    assert float(printed["current_na"]) == pytest.approx(row["current_na"], rel=1e-3)
    assert float(printed["line_ff"]) == pytest.approx(row["line_ff"], rel=1e-3)
    assert float(printed["swing_mv"]) == pytest.approx(hand("ss_cold") * 1e3, abs=0.1)
    assert float(printed["wire_ff"]) == pytest.approx(readswing.wiring(CELL, COLUMN) * 1e15, rel=1e-3)


def edited(tmp_path, old, new):
    text = LOG.read_text()
    assert old in text
    log = tmp_path / "readswing.log"
    log.write_text(text.replace(old, new))
    return log


@pytest.mark.parametrize("old, new, message", [
    ("readswing current_one", "readswing current_none", "unknown figure 'current_none'"),
    ("readswing line_admittance", "line_admittance", "no line_admittance"),
    ("readswing current_zero", "readswing current_one", "current_one is printed twice"),
    ("readswing current_one ", "readswing current_one x", "not a number"),
    ("readswing current_one ", "readswing current_one 1 ", "expected 3 fields"),
    ("readswing current_one ", "readswing current_one -", "drives"),
    ("readswing line_admittance -", "readswing line_admittance ", "is not capacitive"),
])
def test_garbled_log(tmp_path, old, new, message):
    assert_no_figure(run(log=edited(tmp_path, old, new)), message, "readswing")


def test_missing_log(tmp_path):
    assert_no_figure(run(log=tmp_path / "none.log"), "cannot read", "readswing")


def test_time_of_zero():
    result = run_module("nousel.analysis.readswing", "--time", "0", "--column", COLUMN, "--cell", CELL,
                        "--log", LOG)
    assert_no_figure(result, "--time of 0 ns must be longer than 0", "readswing")


def test_no_cell_netlist():
    result = run_module("nousel.analysis.readswing", "--time", "6", "--column", COLUMN, "--log", LOG)
    assert_no_figure(result, "SIGNOFF_NETLIST is not set", "readswing")


# the deck itself, at tt on the schematic

def test_simulation(tmp_path):
    corner = Corner("tt", "tt", 0.6, 27.0)
    lines = header("readswing", corner, None, models()).splitlines()
    (tmp_path / "header.spice").write_text("\n".join(lines[1:-1]) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(ROOT / "build" / "netlist" / "bitcell8t.spice"))
    result = run_module_with(environment, "--time", "6", "--column", ROOT / "build" / "netlist" / "column.spice")
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert 0.3 < printed["current_na"] / CASE["tt"]["current_na"] < 3
    assert 0.5 < printed["line_ff"] / CASE["tt"]["line_ff"] < 2
    assert printed["leakage_na"] < 1e-2 * printed["current_na"]
    assert printed["wire_ff"] == 0


def run_module_with(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "nousel.analysis.readswing", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
