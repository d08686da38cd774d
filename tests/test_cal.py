import re
import subprocess
import sys

import numpy as np
import pytest

from nousel.analysis import cal
from nousel.benches import cal as deck
from tests.helpers import ROOT, assert_no_figure, run_module

CASES = ROOT / "tests" / "cases" / "cal"

# 0 to 80 ns in 0.5 ns steps, so that every corner below is a time point
TIME = np.arange(0, 161) * 0.5e-9
NAMES = cal.COLUMNS
TIMES = ["--read-start", "2", "--read-length", "10", "--write-start", "20", "--setup", "16", "--pulse", "10"]

# target -0.9 x 0.6 = -0.54 V, band -0.594 to -0.486 V
CLEAN = {
    "v(rd)": [(0, 0), (2, 0), (2.5, 0.6), (12, 0.6), (12.5, 0), (80, 0)],
    "v(wr)": [(0, 0), (20, 0), (20.5, 0.6), (46, 0.6), (46.5, 0), (80, 0)],
    "v(kick)": [(0, 0.6), (35, 0.6), (36, 0), (48, 0), (49, 0.6), (80, 0.6)],
    "v(cal0)": [(0, 0), (2, 0), (4, 0.5), (12, 0.58), (14, 0), (35, 0), (36, -0.5), (40, -0.53), (48, -0.53),
                (49, 0), (80, 0)],
    "v(cal1)": [(0, 0), (35, 0), (36, -0.006), (37, 0), (80, 0)],
    "v(cal3)": [(0, 0), (48, 0), (49, 0.004), (50, 0), (80, 0)],
    "v(vn)": [(0, 0), (35, 0), (36, -0.5), (40, -0.53), (48, -0.53), (49, 0.02), (55, 0.002), (80, 0.002)],
    "v(vdd)": [(0, 0.6), (80, 0.6)],
}

# wr rises at 20.25 ns and falls at 46.25 ns, the kick falls at 35.5 ns and returns at 48.5 ns,
# cal0 enters the band at 35.972 ns and ends the pulse 0.01 V from -0.54 V
CLEAN_FIGURES = {
    "settle_error_pct": "1.8519",
    "write_level_v": "-0.5300",
    "kick_settle_ns": "0.472",
    "setup_ns": "15.722",
    "kick_delay_ns": "15.250",
    "kick_return_ns": "2.250",
    "unwritten_mv": "6.0",
    "unwritten_group": "1",
    "vn_rise_mv": "20.0",
    "vn_final_mv": "2.0",
    "forward_bias_mv": "20.0",
    "read_level_v": "0.5800",
    "standby_mv": "0.0",
}


def write(path, waves, names=NAMES, time=TIME):
    columns = [np.interp(time * 1e9, *zip(*waves[name])) if name in waves else np.zeros(len(time))
               for name in names]
    lines = [" ".join(f"{name:<15}" for name in ["time", *names])]
    lines += [" ".join(f"{value:.8e}" for value in values) for values in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(data, *arguments, supply="0.6"):
    return run_module("nousel.analysis.cal", *(arguments or TIMES), "--data", data, supply=supply)


def printed(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def changed(**waves):
    return dict(CLEAN, **{f"v({name})": wave for name, wave in waves.items()})


# hand figures

def test_clean_write(tmp_path):
    assert printed(run(write(tmp_path / "cal.txt", CLEAN))) == CLEAN_FIGURES


def test_data_file_in_the_run_folder(tmp_path):
    write(tmp_path / cal.DATA, CLEAN)
    result = run_module("nousel.analysis.cal", *TIMES, folder=tmp_path, supply="0.6")
    assert printed(result) == CLEAN_FIGURES


# edge of the band

@pytest.mark.parametrize("fraction, error", [(0.901, "9.9000"), (1.099, "9.9000")])
def test_level_just_inside_the_band(tmp_path, fraction, error):
    level = -0.54 * fraction
    waves = changed(cal0=[(0, 0), (35, 0), (36, level), (48, level), (49, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["settle_error_pct"] == error
    assert float(figures["kick_settle_ns"]) <= 0.5


@pytest.mark.parametrize("fraction, error", [(0.899, "10.1000 %"), (1.101, "10.1000 %")])
def test_level_just_past_the_band_fails(tmp_path, fraction, error):
    level = -0.54 * fraction
    waves = changed(cal0=[(0, 0), (35, 0), (36, level), (48, level), (49, 0), (80, 0)])
    result = run(write(tmp_path / "cal.txt", waves))
    assert_no_figure(result, error, "cal")
    assert "never settled within 10 %" in result.stderr


def test_settling_counts_from_the_last_entry(tmp_path):
    # an overshoot to -0.6 V leaves the band, which is entered again at 38.171 ns
    waves = changed(cal0=[(0, 0), (35, 0), (36, -0.5), (38, -0.6), (40, -0.53), (48, -0.53), (49, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["kick_settle_ns"] == "2.671"
    assert figures["setup_ns"] == "17.921"


def test_level_that_leaves_the_band_before_the_end_fails(tmp_path):
    waves = changed(cal0=[(0, 0), (35, 0), (36, -0.53), (44, -0.53), (45, -0.4), (48, -0.4), (49, 0), (80, 0)])
    assert_no_figure(run(write(tmp_path / "cal.txt", waves)), "never settled", "cal")


# standby between the read and the write

def test_written_line_left_high_after_the_read(tmp_path):
    waves = changed(cal0=[(0, 0), (2, 0), (4, 0.5), (12, 0.58), (14, 0.285), (20, 0.285), (24, 0), (35, 0),
                          (36, -0.5), (40, -0.53), (48, -0.53), (49, 0), (80, 0)])
    assert printed(run(write(tmp_path / "cal.txt", waves)))["standby_mv"] == "285.0"


def test_small_negative_level_prints_as_zero(tmp_path):
    waves = changed(cal0=[(0, 0), (2, 0), (4, 0.5), (12, 0.58), (14, 0), (19, 0), (20, -0.00002), (21, 0),
                          (35, 0), (36, -0.5), (40, -0.53), (48, -0.53), (49, 0), (80, 0)])
    assert printed(run(write(tmp_path / "cal.txt", waves)))["standby_mv"] == "0.0"


# idle groups

@pytest.mark.parametrize("one, three, group", [(-0.006, 0.004, "1"), (0.004, -0.006, "3")])
def test_unwritten_level_in_both_orders(tmp_path, one, three, group):
    waves = changed(cal1=[(0, 0), (35, 0), (36, one), (37, 0), (80, 0)],
                    cal3=[(0, 0), (48, 0), (49, three), (50, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["unwritten_mv"] == "6.0"
    assert figures["unwritten_group"] == group


def test_written_group_is_not_counted_as_unwritten(tmp_path):
    figures = printed(run(write(tmp_path / "cal.txt", CLEAN)))
    assert float(figures["unwritten_mv"]) < 10


# forward bias of the isolated p-well

def test_forward_bias_from_an_idle_line_below_vn(tmp_path):
    # vn sits at ground while cal2 dips 45 mV below it, before the write
    waves = changed(cal2=[(0, 0), (24, 0), (25, -0.045), (26, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["forward_bias_mv"] == "45.0"
    assert figures["vn_rise_mv"] == "20.0"
    assert figures["unwritten_group"] == "2"


def test_forward_bias_from_vn_above_ground(tmp_path):
    waves = changed(vn=[(0, 0), (35, 0), (36, -0.5), (40, -0.53), (48, -0.53), (49, 0.035), (55, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["forward_bias_mv"] == "35.0"
    assert figures["vn_rise_mv"] == "35.0"
    assert figures["vn_final_mv"] == "0.0"


def test_forward_bias_from_vn_leading_the_written_line(tmp_path):
    # vn returns 1 ns ahead of cal0, so at 48.5 ns it stands 0.25 V above it
    waves = changed(vn=[(0, 0), (35, 0), (36, -0.5), (40, -0.53), (47.5, -0.53), (48.5, 0), (80, 0)])
    figures = printed(run(write(tmp_path / "cal.txt", waves)))
    assert figures["forward_bias_mv"] == "265.0"


# kick

@pytest.mark.parametrize("kick, message", [
    ([(0, 0.6), (80, 0.6)], "the kick never falls"),
    ([(0, 0.6), (35, 0.6), (36, 0), (80, 0)], "the kick never returns"),
    ([(0, 0.6), (46, 0.6), (47, 0), (48, 0), (49, 0.6), (80, 0.6)], "after the end of the write pulse"),
])
def test_kick_edges_fail(tmp_path, kick, message):
    assert_no_figure(run(write(tmp_path / "cal.txt", changed(kick=kick))), message, "cal")


# arguments against the data

@pytest.mark.parametrize("start, ok", [(20.74, True), (20.76, False)])
def test_write_edge_against_the_arguments(tmp_path, start, ok):
    # wr crosses VDD/2 at 20.25 ns, and the pulse of 10 ns is shortened to keep the end in place
    arguments = TIMES[:5] + [str(start), "--setup", "16", "--pulse", f"{10 - (start - 20):.2f}"]
    result = run(write(tmp_path / "cal.txt", CLEAN), *arguments)
    if ok:
        printed(result)
    else:
        assert_no_figure(result, "wr rises through VDD/2 at 20.25 ns, not within 0.5 ns", "cal")


@pytest.mark.parametrize("arguments, message", [
    (TIMES[:2] + ["--read-length", "12"] + TIMES[4:], "rd falls through VDD/2 at 12.25 ns"),
    (TIMES[:-1] + ["12"], "wr falls through VDD/2 at 46.25 ns"),
    (TIMES[:-1] + ["60"], "past the last time point"),
    (TIMES[:-1] + ["0"], "--pulse of 0 ns must be longer than 0"),
    (TIMES[:-1] + ["nan"], "'nan' is not a time in ns"),
    (["--read-start", "-1"] + TIMES[2:], "must not start before the simulation"),
    (TIMES[:6] + TIMES[8:], "--setup"),
])
def test_bad_arguments_fail(tmp_path, arguments, message):
    assert_no_figure(run(write(tmp_path / "cal.txt", CLEAN), *arguments), message, "cal")


@pytest.mark.parametrize("level, ok", [(0.6009, True), (0.6011, False)])
def test_supply_column_against_the_run(tmp_path, level, ok):
    result = run(write(tmp_path / "cal.txt", changed(vdd=[(0, 0.6), (60, 0.6), (61, level), (80, level)])))
    if ok:
        printed(result)
    else:
        assert_no_figure(result, "v(vdd) departs by 1.1 mV", "cal")


@pytest.mark.parametrize("supply, message", [(None, "SIGNOFF_VDD is not set"),
                                             ("vdd", "SIGNOFF_VDD is not a number")])
def test_supply_fails(tmp_path, supply, message):
    assert_no_figure(run(write(tmp_path / "cal.txt", CLEAN), supply=supply), message, "cal")


# missing and garbled files

def test_missing_or_empty_file_fails(tmp_path):
    assert_no_figure(run(tmp_path / "cal.txt"), "cannot read", "cal")
    (tmp_path / "cal.txt").write_text("")
    assert_no_figure(run(tmp_path / "cal.txt"), "empty file", "cal")


def test_missing_run_folder_fails(tmp_path):
    assert_no_figure(run_module("nousel.analysis.cal", *TIMES, supply="0.6"), "SIGNOFF_DIR is not set", "cal")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:], ":4: not a number"),
    (lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:], ":4: expected 10 numbers"),
    (lambda lines: lines[:5] + [""] + lines[5:], ":6: expected 10 numbers"),
    (lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[1], "inf", 1)] + lines[4:],
     ":4: value is not finite"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], ":5: time"),
    (lambda lines: lines[1:], ":1: expected column names"),
    (lambda lines: [lines[0].replace("v(rd)", "v(wr)")] + lines[1:], "column 'v(wr)' is written twice"),
    (lambda lines: lines[:1], "0 time points"),
    (lambda lines: [bytes([0xff, 0xfe]).decode("latin-1")], "not a text file"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = write(tmp_path / "cal.txt", CLEAN)
    text = "\n".join(change(path.read_text().splitlines())) + "\n"
    path.write_bytes(text.encode("latin-1"))
    assert_no_figure(run(path), message, "cal")


@pytest.mark.parametrize("missing", ["v(cal2)", "v(vn)", "v(kick)", "v(rd)", "v(vdd)"])
def test_missing_column_fails(tmp_path, missing):
    names = [name for name in NAMES if name != missing]
    assert_no_figure(run(write(tmp_path / "cal.txt", CLEAN, names)), f"no column {missing}", "cal")


# decks and their cell loads

def test_decks_are_as_written():
    result = subprocess.run([sys.executable, "-m", "nousel.benches.cal", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for path in deck.DECKS:
        assert deck.render(path.read_text()) == path.read_text()


def test_changed_loads_fail_the_check(tmp_path, monkeypatch, capsys):
    copies = []
    for path in deck.DECKS:
        copy = tmp_path / path.name
        copy.write_text(path.read_text().replace("load_wl cal1", "load_wl cal2", 1))
        copies.append(copy)
    monkeypatch.setattr(deck, "DECKS", tuple(copies))
    assert deck.main(["--check"]) == 1
    assert "write_pulse_cal.sp is not as written" in capsys.readouterr().err
    assert deck.main([]) == 0
    assert deck.main(["--check"]) == 0


def test_deck_without_loads_fails():
    with pytest.raises(ValueError, match="LOADS"):
        deck.render("title\n.end\n")


def test_loads_of_every_line():
    lines = deck.loads()
    cells = [line.split() for line in lines if line.startswith("xc")]
    values = [re.findall(r"v\((xc\d_\d)\.(dnb?)\)=\{vdd\}", line) for line in lines if line.startswith(".ic")]
    high = {name: node for [(name, node)] in values}
    assert len(cells) == 64
    for group in range(4):
        names = [fields[0] for fields in cells if fields[4] == f"cal{group}"]
        assert len(names) == 16
        assert sorted(high[name] for name in names) == ["dn"] * 8 + ["dnb"] * 8


# the write_pulse_cal log, an excerpt of its run on the schematic at ss_cold

def test_write_pulse_cal_log():
    log = CASES / "write_pulse_cal_ss_cold.log"
    figures = [line.split() for line in log.read_text().splitlines() if re.match(r"^\w+\s*=", line)]
    assert figures == [["cal_level_v", "=", "-5.346609e-01"]]
    result = run_module("nousel.analysis.writetrip", "--pulse", log, supply="0.6")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "margin_mv = 182.812\n"
