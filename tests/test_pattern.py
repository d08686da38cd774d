import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from nousel.analysis import pattern
from nousel.benches import pattern as bench
from nousel.netlist import ROOT

VDD = 0.6
NS = 1e-9
CASES = ROOT / "tests" / "cases" / "pattern"
PATCH = ROOT / "tests" / "faults" / "pattern_end_only.patch"


def clean_lines():
    """A levels file of a clean run: every cell at its expected rails, every dout right."""
    expected = bench.expected()
    lines = []
    for sample, state in enumerate(expected):
        for (row, column), value in sorted(state.items()):
            lines.append(f"{sample} xc{row}_{column} {value * VDD:.6g} {(1 - value) * VDD:.6g}")
    for number, cycle in enumerate(bench.PATTERN, 1):
        if cycle.kind == "read":
            word = [expected[number][cell] * VDD for cell in bench.cells(cycle.row, cycle.group)]
            lines.append(f"{number} dout {word[0]:.6g} {word[1]:.6g}")
    return lines


def edited(lines, start, new):
    """The lines with the one that starts with START replaced by NEW, or dropped if NEW is None."""
    found = [index for index, line in enumerate(lines) if line.startswith(start + " ")]
    assert len(found) == 1, start
    result = list(lines)
    if new is None:
        del result[found[0]]
    else:
        result[found[0]] = new
    return result


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def counted(path):
    return pattern.count(*pattern.read_levels(path), VDD)


def test_pattern_table():
    assert len(bench.PATTERN) == 16
    assert bench.PATTERN[0].kind == bench.PATTERN[-1].kind == "read"
    words = {(cycle.row, cycle.group) for cycle in bench.PATTERN}
    assert words == {(0, 0), (0, 3), (7, 0), (7, 3)}
    expected = bench.expected()
    for row, group in words:
        writes = [cycle.word for cycle in bench.PATTERN if (cycle.kind, cycle.row, cycle.group) == ("write", row, group)]
        for bit in range(bench.BITS):
            assert {word >> bit & 1 for word in writes} == {0, 1}, (row, group, bit)
        last = max(index for index, cycle in enumerate(bench.PATTERN)
                   if (cycle.kind, cycle.row, cycle.group) == ("write", row, group))
        assert any(cycle.kind == "read" and (cycle.row, cycle.group) == (row, group)
                   for cycle in bench.PATTERN[last + 1:]), (row, group)
    # each written word flips at least one bit, so each write cycle has a settling time
    for number, cycle in enumerate(bench.PATTERN, 1):
        if cycle.kind == "write":
            word = bench.cells(cycle.row, cycle.group)
            assert any(expected[number][cell] != expected[number - 1][cell] for cell in word), number


def test_pattern_holds_the_rewrite_of_design_review_r13():
    kinds = [(cycle.kind, cycle.row, cycle.group) for cycle in bench.PATTERN]
    assert kinds[1:4] == [("write", 0, 0), ("write", 0, 3), ("write", 0, 0)]
    assert kinds[6:9] == [("write", 7, 3), ("write", 7, 0), ("write", 7, 3)]


def test_deck_is_as_written():
    assert bench.main(["--check"]) == 0


def test_deck_runs_to_the_end_of_the_pattern():
    text = bench.DECKS[0].read_text()
    stop = re.search(r"^\.tran \S+ (\d+)n 0 0\.5n$", text, re.M)
    assert stop and int(stop[1]) == bench.starts()[1]
    assert text.count("meas tran") == (len(bench.PATTERN) + 1) * 128 + 2 * 8


def test_deck_without_blocks_fails(tmp_path, monkeypatch):
    path = tmp_path / "pattern.sp"
    path.write_text("title\n.end\n")
    monkeypatch.setattr(bench, "DECKS", [path])
    assert bench.main(["--check"]) == 1


def test_sources_follow_the_table():
    lines = bench.sources()
    text = " ".join(line.lstrip("+") for line in lines)
    # the first cycle reads row 0, group 0: its wordline enable opens 52 ns in, boost 1 ns later
    assert re.search(r"ven0 en0 0 pwl\(0 0 52n 0 52\.1n \{vdd\}", text)
    assert re.search(r"vboost boost 0 pwl\(0 0 53n 0 53\.1n \{vdd\}", text)
    assert re.search(r"vcol0 col0 0 pwl\(0 \{vdd\} 300n \{vdd\} 300\.1n 0", text)
    # the first write is of 1: bit 0 high, bit 1 low
    assert re.search(r"vdin0 din0 0 pwl\(0 \{vdd\} ", text)
    assert re.search(r"vdin1 din1 0 pwl\(0 0 ", text)
    assert "ven3 en3 0 pwl(0 0 2400n 0)" in text


def test_clean_run(tmp_path):
    result = counted(write(tmp_path / "levels.txt", clean_lines()))
    assert (result.errors, result.half_select_flips, result.first) == (0, 0, None)


def test_wrong_read_in_the_first_cycle(tmp_path):
    lines = edited(clean_lines(), "1 dout", f"1 dout {VDD} 0")
    result = counted(write(tmp_path / "levels.txt", lines))
    assert (result.errors, result.half_select_flips) == (1, 0)
    assert (result.first.cycle, result.first.what) == (1, "dout0")


def test_wrong_read_in_the_last_cycle(tmp_path):
    # cycle 16 reads 2 from row 0, group 0
    lines = edited(clean_lines(), "16 dout", f"16 dout 0 0")
    result = counted(write(tmp_path / "levels.txt", lines))
    assert (result.errors, result.half_select_flips) == (1, 0)
    assert (result.first.cycle, result.first.what, result.first.expected) == (16, "dout1", 1)


def test_undecided_dout_is_wrong(tmp_path):
    lines = edited(clean_lines(), "5 dout", f"5 dout {VDD / 2} 0")
    assert counted(write(tmp_path / "levels.txt", lines)).errors == 1


def test_half_select_loss_hidden_by_a_rewrite():
    """Design review R13: xc0_0, written 1 in cycle 2, loses it in cycle 3 and is rewritten in cycle 4."""
    stored, douts = pattern.read_levels(CASES / "half_select_rewrite.txt")
    result = pattern.count(stored, douts, VDD)
    assert (result.errors, result.half_select_flips) == (1, 1)
    assert (result.first.cycle, result.first.what, result.first.expected) == (3, "xc0_0", 1)
    # every read and every final level is right, so a check at the end alone sees nothing
    final = bench.expected()[-1]
    assert all(pattern.stored_bit(levels, VDD) == final[cell] for cell, levels in stored[-1].items())
    assert not [miss for miss in result.misses if miss.what.startswith("dout")]


def test_planted_end_only_copy_misses_the_rewrite_case(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "nousel", tree / "nousel", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": f"{VDD:g}"}

    def figures(root, case):
        run = subprocess.run([sys.executable, "-m", "nousel.analysis.pattern", "--levels", str(case)], cwd=root,
                             env=environment, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return dict(line.split(" = ") for line in run.stdout.splitlines())

    case = CASES / "half_select_rewrite.txt"
    product, planted = figures(ROOT, case), figures(tree, case)
    assert (product["errors"], product["half_select_flips"]) == ("1", "1")
    assert (planted["errors"], planted["half_select_flips"]) == ("0", "0")
    # the planted copy still counts a loss that lasts to the end
    lasting = write(tmp_path / "lasting.txt", [line if not re.match(r"1[56] xc0_1 ", line) else
                                              line.split()[0] + " xc0_1 0 0.6" for line in clean_lines()])
    assert figures(tree, lasting)["errors"] != "0"


@pytest.mark.parametrize("level, errors", [(0.9 * VDD + 1e-3, 0), (0.9 * VDD - 1e-3, 1)])
def test_stored_level_each_side_of_the_threshold(tmp_path, level, errors):
    # xc3_3 holds 0 (row 3 + column 3 is even): its dnb is high
    lines = edited(clean_lines(), "9 xc3_3", f"9 xc3_3 0 {level:.6g}")
    result = counted(write(tmp_path / "levels.txt", lines))
    assert (result.errors, result.half_select_flips) == (errors, 0)


@pytest.mark.parametrize("level, flips", [(0.9 * VDD + 1e-3, 0), (0.9 * VDD - 1e-3, 1)])
def test_half_selected_level_each_side_of_the_threshold(tmp_path, level, flips):
    # the last cycle reads row 0, group 0; xc0_1 is half-selected and holds 1 (0 + 1 is odd)
    lines = edited(clean_lines(), "16 xc0_1", f"16 xc0_1 {level:.6g} 0")
    result = counted(write(tmp_path / "levels.txt", lines))
    assert (result.errors, result.half_select_flips) == (flips, flips)


def test_first_miss_is_the_earliest_in_both_orders(tmp_path):
    lines = edited(clean_lines(), "3 xc5_5", f"3 xc5_5 {VDD} 0")
    lines = edited(lines, "9 xc2_2", f"9 xc2_2 {VDD} 0")
    result = counted(write(tmp_path / "levels.txt", list(reversed(lines))))
    assert (result.errors, result.first.cycle, result.first.what) == (2, 3, "xc5_5")
    assert pattern.bit_index(result.first.what) == 45
    assert pattern.bit_index("dout1") == 65


def test_a_flip_in_a_written_word_is_no_half_select(tmp_path):
    # cycle 4 writes row 0, group 0 with 2, and xc0_0 keeps 1 from there to the end
    lines = clean_lines()
    for sample in range(4, 17):
        lines = edited(lines, f"{sample} xc0_0", f"{sample} xc0_0 {VDD} 0")
    result = counted(write(tmp_path / "levels.txt", lines))
    assert (result.errors, result.half_select_flips) == (13, 0)
    assert (result.first.cycle, result.first.what) == (4, "xc0_0")


def test_start_off_the_checkerboard_fails(tmp_path):
    lines = edited(clean_lines(), "0 xc2_5", f"0 xc2_5 0 {VDD}")
    with pytest.raises(pattern.PatternError, match="checkerboard"):
        counted(write(tmp_path / "levels.txt", lines))


def test_missing_cycle_fails(tmp_path):
    lines = [line for line in clean_lines() if not line.startswith("7 ")]
    with pytest.raises(pattern.PatternError, match="sample 7 lacks 64"):
        counted(write(tmp_path / "levels.txt", lines))


def test_missing_bit_fails(tmp_path):
    lines = edited(clean_lines(), "12 xc4_6", None)
    with pytest.raises(pattern.PatternError, match="sample 12 lacks 1 .* xc4_6"):
        counted(write(tmp_path / "levels.txt", lines))


def test_missing_dout_fails(tmp_path):
    lines = edited(clean_lines(), "14 dout", None)
    with pytest.raises(pattern.PatternError, match="no dout for read cycle 14"):
        counted(write(tmp_path / "levels.txt", lines))


@pytest.mark.parametrize("line, message", [
    ("3 xc1_1 0.6 $&c03_1_1_dnb", "not a number"),
    ("3 xc1_1 0.6 nan", "not finite"),
    ("3 xc1_1 0.6", "3 fields"),
    ("3 xc9_1 0.6 0", "no cell"),
    ("x3 xc1_1 0.6 0", "not a number"),
    ("17 xc1_1 0.6 0", "16 cycles"),
    ("2 dout 0 0.6", "not a read"),
    ("3 xc1_2 0.6 0", "twice"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = clean_lines()
    if "twice" not in message and "not a read" not in message:
        lines = edited(lines, "3 xc1_1", line)
    else:
        lines.append(line)
    with pytest.raises(pattern.PatternError, match=message):
        counted(write(tmp_path / "levels.txt", lines))


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(pattern.PatternError, match="cannot read"):
        counted(tmp_path / "absent.txt")
    with pytest.raises(pattern.PatternError, match="empty"):
        counted(write(tmp_path / "empty.txt", []))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD:g}")
    path = write(tmp_path / "levels.txt", edited(clean_lines(), "10 dout", "10 dout 0.6 0.6"))
    assert pattern.main(["--levels", str(path)]) == 0
    out = capsys.readouterr()
    assert out.out.split("\n")[:4] == ["errors = 1", "half_select_flips = 0", "first_cycle = 10", "first_bit = 64"]
    assert "cycle 10, dout0: expected 0, found 1" in out.err


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD:g}")
    path = write(tmp_path / "levels.txt", edited(clean_lines(), "10 dout", "10 dout 0.6 x"))
    assert pattern.main(["--levels", str(path)]) == 1


def test_levels_of_a_run_at_tt():
    result = counted(CASES / "tt_levels.txt")
    assert (result.errors, result.half_select_flips, result.first) == (0, 0, None)


# timing: ideal waves of the pattern on a 0.05 ns grid, where each written node moves 0.5 ns
# after its wordline enable plus the cycle's delay, and dout 0.5 ns after sae plus the delay
STEP = 0.05


def timing_waves(write_delays=None, read_delays=None, swings=None, weak=None):
    write_delays, read_delays, swings = write_delays or {}, read_delays or {}, swings or {}
    starts, end = bench.starts()
    time = np.arange(0, end / STEP + 1) * STEP
    expected = bench.expected()
    waves = {"time": time * NS, "v(vdd)": np.full_like(time, VDD), "v(sae)": np.zeros_like(time),
             "v(en0)": np.zeros_like(time), "v(en7)": np.zeros_like(time)}
    for bit in range(bench.BITS):
        waves[f"v(dout{bit})"] = np.zeros_like(time)
        for name in pattern.data_lines(bit):
            waves[name] = np.zeros_like(time)
    for cycle in bench.PATTERN:
        for cell in bench.cells(cycle.row, cycle.group):
            true, complement = pattern.storage(*cell)
            waves[true] = np.full_like(time, expected[0][cell] * VDD)
            waves[complement] = VDD - waves[true]

    def ramp(name, moment, level):
        after = time >= moment
        waves[name][after] = level

    for number, (cycle, start) in enumerate(zip(bench.PATTERN, starts), 1):
        word = bench.cells(cycle.row, cycle.group)
        if cycle.kind == "write":
            rise, fall = (start + phase for phase in bench.WRITE["wordline"])
            waves[f"v(en{cycle.row})"][(time >= rise) & (time < fall)] = VDD
            moment = rise + 0.5 + write_delays.get(number, 0.0)
            for cell in word:
                value = expected[number][cell]
                true, complement = pattern.storage(*cell)
                ramp(true, moment, value * VDD)
                ramp(complement, moment, (1 - value) * VDD)
                if weak and weak[0] == number and weak[1] == cell:
                    waves[true][(time >= moment) & (time < start + bench.WRITTEN + 1)] = (0.5 + weak[2]) * VDD
        else:
            rise, fall = (start + phase for phase in bench.READ["sae"])
            waves["v(sae)"][(time >= rise) & (time < fall)] = VDD
            for bit, cell in enumerate(word):
                value = expected[number][cell]
                ramp(f"v(dout{bit})", rise + 0.5 + read_delays.get(number, 0.0), value * VDD)
                dbl, dblb = pattern.data_lines(bit)
                swing = swings.get(number, 0.2) * (1 if value else -1)
                inside = (time >= start) & (time < start + bench.LENGTH["read"])
                waves[dbl][inside] = VDD / 2 + swing / 2
                waves[dblb][inside] = VDD / 2 - swing / 2
    return waves


def test_timing_of_a_clean_pattern():
    found = pattern.timing(timing_waves(), VDD)
    assert found.stored == pytest.approx(VDD)
    assert found.swing == pytest.approx(0.2)
    # the ramps land on the grid point after their moment, one step at most
    assert found.write == pytest.approx(0.5 * NS, abs=STEP * NS)
    assert found.read == pytest.approx(0.5 * NS, abs=STEP * NS)


@pytest.mark.parametrize("delays, cycle", [({2: 3.0, 13: 1.0}, 2), ({2: 1.0, 13: 3.0}, 13)])
def test_slowest_write_in_both_orders(delays, cycle):
    found = pattern.timing(timing_waves(write_delays=delays), VDD)
    assert found.write_cycle == cycle
    assert found.write == pytest.approx(3.5 * NS, abs=STEP * NS)


@pytest.mark.parametrize("delays, cycle", [({5: 5.0, 16: 2.0}, 5), ({5: 2.0, 16: 5.0}, 16)])
def test_slowest_read_in_both_orders(delays, cycle):
    found = pattern.timing(timing_waves(read_delays=delays), VDD)
    assert found.read_cycle == cycle
    assert found.read == pytest.approx(5.5 * NS, abs=STEP * NS)


@pytest.mark.parametrize("swings", [{5: 0.08, 11: 0.15}, {5: 0.15, 11: 0.08}])
def test_least_swing_in_both_orders(swings):
    assert pattern.timing(timing_waves(swings=swings), VDD).swing == pytest.approx(0.08)


def test_swapped_data_lines_give_a_negative_swing():
    assert pattern.timing(timing_waves(swings={6: -0.1}), VDD).swing == pytest.approx(-0.1)


def test_weak_written_level():
    # xc0_4 (bit 1 of row 0, group 0) written 1 in cycle 4 sits at 0.65 VDD on dn 20 ns after the pulse
    found = pattern.timing(timing_waves(weak=(4, (0, 4), 0.15)), VDD)
    assert found.stored == pytest.approx(0.65 * VDD - 0.0)


def test_write_that_never_settles_fails():
    waves = timing_waves()
    waves["v(xdut.xc0_0.dn)"][:] = VDD / 2
    with pytest.raises(pattern.PatternError, match="not settled at the end of write cycle 2"):
        pattern.timing(waves, VDD)


def test_data_that_ends_early_fails():
    waves = {name: value[:-100] for name, value in timing_waves().items()}
    with pytest.raises(pattern.PatternError, match="before the pattern's end"):
        pattern.timing(waves, VDD)


def test_missing_wave_column_fails(tmp_path):
    waves = timing_waves()
    names = [name for name in waves if name != "v(xdut.xcol.dblb1)"]
    lines = [" ".join(names)] + [" ".join(f"{waves[name][index]:.6e}" for name in names)
                                 for index in range(0, len(waves["time"]), 400)]
    path = write(tmp_path / "pattern.txt", lines)
    with pytest.raises(pattern.ColumnError, match="no column v\\(xdut.xcol.dblb1\\)"):
        pattern.waves_of(path)


def test_flat_names_are_read(tmp_path):
    waves = timing_waves()
    names = list(waves)
    flat = pattern.spelled(names)
    lines = [" ".join(flat[name] for name in names)]
    lines += [" ".join(f"{waves[name][index]:.6e}" for name in names) for index in range(len(waves["time"]))]
    path = write(tmp_path / "pattern.txt", lines)
    assert "v(xdut.xc0_0_dn)" in lines[0] and "v(xdut.xcol_dbl0)" in lines[0]
    found = pattern.timing(pattern.waves_of(path), VDD)
    assert found.swing == pytest.approx(0.2, abs=1e-6)


def test_first_write_and_read_are_those_of_row_0_group_0():
    # the column benches column_write and column_read access the same word
    reads = [cycle for cycle in bench.PATTERN if cycle.kind == "read"]
    writes = [cycle for cycle in bench.PATTERN if cycle.kind == "write"]
    assert (reads[0].row, reads[0].group) == (writes[0].row, writes[0].group) == (0, 0)


def test_first_read_and_write_are_their_own_cycles():
    found = pattern.timing(timing_waves(swings={1: 0.15, 5: 0.08}, weak=(4, (0, 4), 0.15)), VDD)
    assert (found.first_swing, found.swing) == (pytest.approx(0.15), pytest.approx(0.08))
    assert (found.first_stored, found.stored) == (pytest.approx(VDD), pytest.approx(0.65 * VDD))
    found = pattern.timing(timing_waves(swings={1: 0.08, 5: 0.15}, weak=(2, (0, 0), 0.15)), VDD)
    assert (found.first_swing, found.swing) == (pytest.approx(0.08), pytest.approx(0.08))
    assert (found.first_stored, found.stored) == (pytest.approx(0.65 * VDD), pytest.approx(0.65 * VDD))
