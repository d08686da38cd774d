import math
import os
import shutil
import subprocess
import sys

import pytest

from nousel.analysis import column, readswing
from nousel.analysis.readswing import BY_NAME, CORNERS, LINES
from nousel.mc.samples import header
from nousel.netlist import ROOT
from nousel.sizing.cells import Corner
from nousel.sizing.simulate import models
from tests.helpers import assert_no_figure, run_module

CASES = ROOT / "tests" / "cases" / "column"
CASE_FILE = CASES / "readswing.toml"
CASE = readswing.read_case(CASE_FILE)
LOG = CASES / "readswing_ss_cold.log"
CELL = CASES / "bitcell8t_extracted.spice"
COLUMN = CASES / "column_wire.spice"

EVERY_LINE = [(corner, line.name) for corner in CORNERS for line in LINES]


def hand_time(corner, line, current=None, capacitance=None):
    row = CASE[corner]
    current = row["read_bar_na" if BY_NAME[line].bar else "read_na"] * 1e-9 if current is None else current
    capacitance = row[line]["line_ff"] * 1e-15 if capacitance is None else capacitance
    return readswing.swing_time(current, capacitance)


def hand_swing(corner, line):
    row = CASE[corner]
    current = row["read_bar_na" if BY_NAME[line].bar else "read_na"] * 1e-9
    return readswing.hand_swing(current, row[line]["line_ff"] * 1e-15, row["time_ns"] * 1e-9)


def simulated_time(corner, line):
    return CASE[corner][line]["swing_50mv_ns"] * 1e-9


# hand figures against column_read on the extracted netlists

@pytest.mark.parametrize("corner, line", EVERY_LINE)
def test_time_to_50mv(corner, line):
    assert readswing.agrees(hand_time(corner, line), simulated_time(corner, line))


@pytest.mark.parametrize("corner", CORNERS)
def test_slowest_line(corner):
    hand = max(hand_time(corner, line.name) for line in LINES)
    assert readswing.agrees(hand, CASE[corner]["swing_50mv_ns"] * 1e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_figure_is_the_slowest_line(corner):
    slowest = max(CASE[corner][line.name]["swing_50mv_ns"] for line in LINES)
    assert slowest == pytest.approx(CASE[corner]["swing_50mv_ns"], abs=1e-3)


LINEAR = [(corner, line) for corner, line in EVERY_LINE if CASE[corner][line]["linear"]]


@pytest.mark.parametrize("corner, line", LINEAR or [
    pytest.param(None, None, marks=pytest.mark.skip(reason="no line still rises linearly at sae"))])
def test_swing_at_sae(corner, line):
    assert readswing.agrees(hand_swing(corner, line), CASE[corner][line]["swing_mv"] * 1e-3)


@pytest.mark.parametrize("corner, line", EVERY_LINE)
@pytest.mark.parametrize("scale", [2, 0.5])
@pytest.mark.parametrize("what", ["current", "capacitance"])
def test_twice_or_half_disagrees(corner, line, scale, what):
    row = CASE[corner]
    if what == "current":
        changed = {"current": scale * row["read_bar_na" if BY_NAME[line].bar else "read_na"] * 1e-9}
    else:
        changed = {"capacitance": scale * row[line]["line_ff"] * 1e-15}
    assert not readswing.agrees(hand_time(corner, line, **changed), simulated_time(corner, line))


@pytest.mark.parametrize("corner, line", EVERY_LINE)
def test_current_of_the_other_value_disagrees(corner, line):
    # the other value leaves the bitline to the leakage of a pull-up that is off
    leakage = CASE[corner]["leakage_bar_na" if BY_NAME[line].bar else "leakage_na"] * 1e-9
    assert not readswing.agrees(hand_time(corner, line, current=leakage), simulated_time(corner, line))


@pytest.mark.xfail(strict=True, reason="blb[0] and dblb0 carry 0.84 fF less wiring than bl[0] and dbl0, 1.5 % "
                                       "of the line, and the same read current, while the hand times lie within "
                                       "0.77 to 1.32 of the simulated ones, so no usable ratio tells them apart")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("line, wrong", [("dbl0", "dblb0"), ("dblb0", "dbl0")])
def test_wrong_bitline_disagrees(corner, line, wrong):
    assert not readswing.agrees(hand_time(corner, wrong), simulated_time(corner, line))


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


@pytest.mark.parametrize("swing, linear", [(0.9 * 0.2, True), (0.9 * 0.2 - 1e-6, False)])
def test_linear_limit(swing, linear):
    # 50 mV after 1 ns makes 200 mV at 4 ns on a straight line
    assert readswing.Simulated(time=1e-9, swing=swing, span=4e-9).linear is linear


# capacitance of the netlists

def test_capacitors_of_the_extracted_cell():
    # Cw0 to Cw5 of the bitcell8t extraction touch bl
    total = 9.535e-17 + 3.484e-17 + 3.1245e-16 + 1.689e-17 + 1.7809e-16 + 1.1032e-16
    assert readswing.capacitors(CELL, ["bl"], "bitcell8t") == pytest.approx(total, rel=1e-9)
    assert readswing.capacitors(CELL, ["BL"], "BITCELL8T") == pytest.approx(total, rel=1e-9)


def test_capacitor_within_the_line_is_no_load():
    both = readswing.capacitors(COLUMN, ["bl[0]", "dbl0"], "column")
    apart = readswing.capacitors(COLUMN, ["bl[0]"], "column") + readswing.capacitors(COLUMN, ["dbl0"], "column")
    # Cw1 joins bl[0] and dbl0
    assert apart - both == pytest.approx(2 * 1.3438e-15, rel=1e-9)


@pytest.mark.parametrize("line", LINES, ids=lambda line: line.name)
def test_wiring_of_the_lines(line):
    assert readswing.wiring(CELL, COLUMN, line) * 1e15 == pytest.approx(CASE["tt"][line.name]["wire_ff"], rel=1e-5)


def test_lines_of_bit_0_differ_in_wiring():
    bl, blb = (readswing.wiring(CELL, COLUMN, BY_NAME[name]) for name in ("dbl0", "dblb0"))
    assert bl - blb == pytest.approx(0.84e-15, abs=0.01e-15)


def test_schematic_has_no_wiring():
    netlist = ROOT / "build" / "netlist" / "column.spice"
    assert readswing.capacitors(netlist, BY_NAME["dbl0"].nets, "column") == 0


def test_capacitors_of_another_subcircuit_are_left_out(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(COLUMN.read_text() + ".subckt other bl[0] vss\nC1 bl[0] vss 1p\n.ends other\nC2 bl[0] 0 1p\n")
    assert readswing.capacitors(netlist, ["bl[0]"], "column") == readswing.capacitors(COLUMN, ["bl[0]"], "column")


def test_no_subcircuit():
    with pytest.raises(readswing.ReadSwingError, match="no subcircuit column"):
        readswing.capacitors(CELL, ["bl"], "column")


@pytest.mark.parametrize("line, message", [("C9 bl[0] dbl0 f1", "not a capacitance"),
                                           ("C9 bl[0] dbl0", "expected C NAME A B VALUE"),
                                           ("C9 bl[0] dbl0 -1f", "capacitance of -1e-15 F")])
def test_garbled_capacitor(tmp_path, line, message):
    netlist = tmp_path / "line.spice"
    netlist.write_text(COLUMN.read_text().replace(".ends column", f"{line}\n.ends column"))
    with pytest.raises(readswing.ReadSwingError, match=message):
        readswing.capacitors(netlist, ["bl[0]"], "column")


def test_missing_netlist(tmp_path):
    with pytest.raises(readswing.ReadSwingError, match="cannot read"):
        readswing.capacitors(tmp_path / "none.spice", ["bl"], "bitcell8t")


# log of the deck

def run(*arguments, log=LOG):
    return run_module("nousel.analysis.readswing", "--time", "20", "--column", COLUMN, "--cell", CELL,
                      *(("--log", log) if log else ()), *arguments)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("corner", CORNERS)
def test_log_case(corner):
    figures = printed(run(log=CASES / f"readswing_{corner}.log"))
    row = CASE[corner]
    for name in ("read_na", "read_bar_na", "leakage_na", "leakage_bar_na"):
        assert figures[name] == pytest.approx(row[name], rel=1e-3)
    for line in LINES:
        assert figures[f"{line.name}_line_ff"] == pytest.approx(row[line.name]["line_ff"], rel=1e-3)
        assert figures[f"{line.name}_wire_ff"] == pytest.approx(row[line.name]["wire_ff"], rel=1e-3)
        assert figures[f"{line.name}_50mv_ns"] == pytest.approx(hand_time(corner, line.name) * 1e9, abs=1e-3)
    assert figures["swing_50mv_ns"] == pytest.approx(max(hand_time(corner, line.name) for line in LINES) * 1e9,
                                                     abs=1e-3)
    assert figures["swing_mv"] == pytest.approx(min(hand_swing(corner, line.name) for line in LINES) * 1e3, abs=0.1)


def test_worst_line_in_both_orders(edited):
    # the slowest line is dbl1 in the log case and dblb0 once dblb0 carries twice its capacitance
    figures = printed(run())
    assert figures["swing_50mv_ns"] == figures["dbl1_50mv_ns"]
    text = LOG.read_text()
    old = next(line for line in text.splitlines() if line.startswith("readswing admittance_dblb0"))
    value = float(old.split()[2])
    log = edited(LOG, old, f"readswing admittance_dblb0 {2 * value:.6E}")
    figures = printed(run(log=log))
    assert figures["swing_50mv_ns"] == figures["dblb0_50mv_ns"] > figures["dbl1_50mv_ns"]
    assert figures["swing_mv"] < printed(run())["swing_mv"]


@pytest.fixture
def edited(tmp_path):
    def edit(path, old, new):
        text = path.read_text()
        assert old in text
        log = tmp_path / "readswing.log"
        log.write_text(text.replace(old, new))
        return log
    return edit


@pytest.mark.parametrize("old, new, message", [
    ("readswing current_one", "readswing current_none", "unknown figure 'current_none'"),
    ("readswing admittance_dbl1", "admittance_dbl1", "no admittance_dbl1"),
    ("readswing current_zero", "readswing current_one", "current_one is printed twice"),
    ("readswing current_one ", "readswing current_one x", "not a number"),
    ("readswing current_one ", "readswing current_one 1 ", "expected 3 fields"),
    ("readswing current_bar_zero ", "readswing current_bar_zero -", "holding 0 drives"),
    ("readswing admittance_dblb1 -", "readswing admittance_dblb1 ", "admittance of dblb1"),
])
def test_garbled_log(edited, old, new, message):
    assert_no_figure(run(log=edited(LOG, old, new)), message, "readswing")


def test_missing_log(tmp_path):
    assert_no_figure(run(log=tmp_path / "none.log"), "cannot read", "readswing")


def test_time_of_zero():
    result = run_module("nousel.analysis.readswing", "--time", "0", "--column", COLUMN, "--cell", CELL,
                        "--log", LOG)
    assert_no_figure(result, "--time of 0 ns must be longer than 0", "readswing")


def test_no_cell_netlist():
    result = run_module("nousel.analysis.readswing", "--time", "20", "--column", COLUMN, "--log", LOG)
    assert_no_figure(result, "SIGNOFF_NETLIST is not set", "readswing")


def test_column_netlist_of_another_cell():
    result = run_module("nousel.analysis.readswing", "--time", "20", "--column", CELL, "--cell", CELL,
                        "--log", LOG)
    assert_no_figure(result, "no subcircuit column", "readswing")


# case file

def run_folders(tmp_path, post=None):
    """Run folders of column_read and of the hand figure at every corner, all from the ss_cold log and
    the waves of the column tests."""
    read, hand = tmp_path / "read", tmp_path / "hand"
    for corner in CORNERS:
        folder = read / "spec" / "column_read" / corner
        folder.mkdir(parents=True)
        for name in column.READ_DATA:
            shutil.copy(CASES / name, folder / name)
        (folder / "cells.spice").write_text(COLUMN.read_text() + CELL.read_text())
        if post is None:
            result = run_module("nousel.analysis.column", "read", folder=folder, supply="0.6")
            assert result.returncode == 0, result.stderr
            (folder / "post.log").write_text(result.stdout)
        else:
            (folder / "post.log").write_text(post)
        folder = hand / "spec" / "readswing" / corner
        folder.mkdir(parents=True)
        shutil.copy(LOG, folder / readswing.LOG)
        shutil.copy(CELL, folder / "cells.spice")
    return read, hand


def make(tmp_path, read, hand, note="runs of a test"):
    out = tmp_path / "out" / "readswing.toml"
    out.parent.mkdir(exist_ok=True)
    return run_module("nousel.analysis.readswing", "case", read, hand, "--note", note, "--out", out), out


def test_make_case(tmp_path):
    result, out = make(tmp_path, *run_folders(tmp_path))
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[0] == "# runs of a test"
    case = readswing.read_case(out)
    assert (out.parent / "readswing_fs.log").read_text() == LOG.read_text()

    # the waves of the column tests, WL 6 ns before sae
    row = case["fs"]
    assert row["time_ns"] == 6
    assert row["swing_50mv_ns"] == pytest.approx(max(row[line.name]["swing_50mv_ns"] for line in LINES), abs=1e-3)
    assert row["swing_mv"] == pytest.approx(min(row[line.name]["swing_mv"] for line in LINES), abs=0.1)
    assert row["read_na"] == CASE["ss_cold"]["read_na"]
    for line in LINES:
        assert row[line.name]["line_ff"] == CASE["ss_cold"][line.name]["line_ff"]
        assert row[line.name]["wire_ff"] == pytest.approx(CASE["ss_cold"][line.name]["wire_ff"], rel=1e-5)


def test_case_of_another_bench_run(tmp_path):
    post = "wrong = 0\nswing_mv = 101.5\nwl_to_sae_ns = 6.000\nswing_50mv_ns = 2.405\n"
    result, out = make(tmp_path, *run_folders(tmp_path, post))
    assert_no_figure(result, "the bench printed 2.405 ns", "readswing")
    assert not out.exists()


@pytest.mark.parametrize("post, message", [("swing_mv = 101.5\nwl_to_sae_ns = 6.000\n", "no swing_50mv_ns"),
                                           ("swing_mv = 1\nswing_mv = 1\n", "swing_mv is printed twice"),
                                           ("swing_mv = x\n", "not a number")])
def test_case_of_a_garbled_post_log(tmp_path, post, message):
    assert_no_figure(make(tmp_path, *run_folders(tmp_path, post))[0], message, "readswing")


def test_case_without_runs(tmp_path):
    assert_no_figure(make(tmp_path, tmp_path / "read", tmp_path / "hand")[0], "cannot read", "readswing")


def test_case_note_of_two_lines(tmp_path):
    read, hand = run_folders(tmp_path)
    assert_no_figure(make(tmp_path, read, hand, "one\ntwo")[0], "must be one line", "readswing")


def test_line_that_never_swings(tmp_path):
    read, hand = run_folders(tmp_path)
    folder = read / "spec" / "column_read" / "tt"
    for name in column.READ_DATA:
        lines = (folder / name).read_text().splitlines()
        names = lines[0].split()
        index = names.index("v(xcol.dbl0)"), names.index("v(xcol.dblb0)")
        rows = []
        for text in lines[1:]:
            fields = text.split()
            fields[index[0]] = fields[index[1]]
            rows.append(" ".join(fields))
        (folder / name).write_text("\n".join([lines[0], *rows]) + "\n")
    assert_no_figure(make(tmp_path, read, hand)[0], "v(xcol.dbl0) never rises 50 mV above v(xcol.dblb0)",
                     "readswing")


@pytest.mark.parametrize("old, new, message", [
    ("[fs.dblb1]", "[fs.dblb2]", "[fs] holds"),
    ("[sf]", "[nokit]", "corners"),
    ("linear = false", "linear = 0", "is not true or false"),
    ("time_ns = ", "time_ns = 'x' #", "time_ns = 'x' is not a finite number"),
    ("line_ff = ", "line_ff = nan #", "is not a finite number"),
    ("[tt.dbl0]\nline_ff", "[tt.dbl0]\n#line_ff", "[tt.dbl0] must hold"),
])
def test_garbled_case(tmp_path, old, new, message):
    text = CASE_FILE.read_text()
    assert old in text
    path = tmp_path / "readswing.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(readswing.ReadSwingError, match=message.replace("[", r"\[").replace("]", r"\]")):
        readswing.read_case(path)


def test_missing_case(tmp_path):
    with pytest.raises(readswing.ReadSwingError, match="cannot read"):
        readswing.read_case(tmp_path / "none.toml")


# the deck itself, at tt on the schematic

def test_simulation(tmp_path):
    corner = Corner("tt", "tt", 0.6, 27.0)
    lines = header("readswing", corner, None, models()).splitlines()
    (tmp_path / "header.spice").write_text("\n".join(lines[1:-1]) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(ROOT / "build" / "netlist" / "bitcell8t.spice"))
    result = subprocess.run([sys.executable, "-m", "nousel.analysis.readswing", "--time", "20", "--column",
                             str(ROOT / "build" / "netlist" / "column.spice")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = printed(result)
    row = CASE["tt"]
    assert 0.3 < figures["read_na"] / row["read_na"] < 3
    assert figures["leakage_na"] < 1e-2 * figures["read_na"]

    # the schematic has the devices of the line without its wiring
    for line in LINES:
        devices = row[line.name]["line_ff"] - row[line.name]["wire_ff"]
        assert 0.5 < figures[f"{line.name}_line_ff"] / devices < 2
        assert figures[f"{line.name}_wire_ff"] == 0
