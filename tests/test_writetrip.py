from pathlib import Path

import pytest

from nousel.analysis import writetrip
from tests.helpers import run_module

CASES = Path(__file__).parent / "cases" / "writetrip"
ROOT = Path(__file__).resolve().parents[1]

BL = [1.0, 0.6, 0.3, 0.0]


def run(*arguments, folder=None, supply=None):
    return run_module("nousel.analysis.writetrip", *arguments, folder=folder, supply=supply)


# dc sweep

def test_trip_between_two_points():
    # the node falls from 0.7 at BL 0.6 to 0.2 at BL 0.4, so it passes 0.5 at
    # 0.2 / 0.5 of the step, BL = 0.6 - 0.4 * 0.2 = 0.52
    result = writetrip.write_trip(*writetrip.read_sweep(CASES / "trip.txt"))
    assert result.margin == pytest.approx(0.52, abs=1e-12)
    assert result.written


def test_cell_that_is_not_written():
    result = writetrip.write_trip(*writetrip.read_sweep(CASES / "held.txt"))
    assert result == writetrip.WriteTrip(0.0, False)


def test_node_end_against_half_the_supply():
    # 1 uV below half the supply is reached at 0.1 / 0.100001 of the last step
    result = writetrip.write_trip(BL, [1.0, 0.8, 0.6, 0.499999])
    assert result.written
    assert result.margin == pytest.approx(0.3 - 0.3 * 0.1 / 0.100001, abs=1e-12)
    assert writetrip.write_trip(BL, [1.0, 0.8, 0.6, 0.500001]) == writetrip.WriteTrip(0.0, False)
    assert writetrip.write_trip(BL, [1.0, 0.8, 0.6, 0.5]) == writetrip.WriteTrip(0.0, False)


def test_node_start_against_half_the_supply():
    assert not writetrip.write_trip(BL, [0.500001, 0.500001, 0.6, 0.7]).written

    # only the written state exists under write bias, so the cell flips at the top of the sweep
    assert writetrip.write_trip(BL, [0.5, 0.4, 0.2, 0.0]) == writetrip.WriteTrip(1.0, True)


def test_node_rising_back_fails():
    assert writetrip.write_trip(BL, [1.0, 0.2, 0.499999, 0.0]).margin == pytest.approx(1.0 - 0.4 * 0.5 / 0.8, abs=1e-12)
    with pytest.raises(writetrip.WriteTripError, match="again at point 3"):
        writetrip.write_trip(BL, [1.0, 0.2, 0.500001, 0.0])


@pytest.mark.parametrize("start, fails", [(1.000999, False), (0.999001, False), (1.001001, True), (0.998999, True)])
def test_sweep_start_against_the_supply(start, fails):
    bl = [start] + BL[1:]
    if fails:
        with pytest.raises(writetrip.WriteTripError, match="starts at"):
            writetrip.write_trip(bl, [1.0, 0.8, 0.2, 0.0], 1.0)
    else:
        assert writetrip.write_trip(bl, [1.0, 0.8, 0.2, 0.0], 1.0).written


@pytest.mark.parametrize("end, fails", [(0.999e-3, False), (-0.999e-3, False), (1.001e-3, True), (-1.001e-3, True)])
def test_sweep_end(end, fails):
    bl = BL[:-1] + [end]
    if fails:
        with pytest.raises(writetrip.WriteTripError, match="ends at"):
            writetrip.write_trip(bl, [1.0, 0.8, 0.2, 0.0])
    else:
        assert writetrip.write_trip(bl, [1.0, 0.8, 0.2, 0.0]).written


@pytest.mark.parametrize("bl", [[1.0, 0.6, 0.6, 0.0], [1.0, 0.5, 0.6, 0.0]])
def test_sweep_must_fall(bl):
    with pytest.raises(writetrip.WriteTripError, match="does not fall at point 3"):
        writetrip.write_trip(bl, [1.0, 0.8, 0.2, 0.0])


def test_fewest_points():
    with pytest.raises(writetrip.WriteTripError, match="at least 4"):
        writetrip.write_trip([1.0, 0.5, 0.0], [1.0, 0.2, 0.0])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("three_columns.txt", ":2: expected two numbers"),
    ("letter.txt", ":2: not a number"),
    ("nan.txt", ":2: value is not finite"),
])
def test_garbled_sweep_fails(name, message):
    with pytest.raises(writetrip.WriteTripError, match=message):
        writetrip.read_sweep(CASES / name)


# pulse bisection, supply 0.6, so written means DN < 60 mV and DNB > 540 mV

def test_pulse_log():
    # written at 150, 187.5 and 206.25 mV, not at 225 and 300 mV
    probes = writetrip.read_probes(CASES / "pulse_log.txt")
    assert len(probes) == 5
    assert writetrip.pulse_margin(probes, 0.6) == writetrip.WriteTrip(0.20625, True)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_takes_the_highest_written_level(order):
    probes = [(0.1, 0.01, 0.59), (0.2, 0.01, 0.59), (0.3, 0.5, 0.1)][::order]
    assert writetrip.pulse_margin(probes, 0.6) == writetrip.WriteTrip(0.2, True)


@pytest.mark.parametrize("dn, dnb, written", [
    (0.059999, 0.59, True),
    (0.060001, 0.59, False),
    (0.01, 0.540001, True),
    (0.01, 0.539999, False),
])
def test_pulse_thresholds(dn, dnb, written):
    assert writetrip.pulse_margin([(0.2, dn, dnb)], 0.6).written is written


def test_pulse_never_written():
    assert writetrip.pulse_margin([(0.3, 0.5, 0.1), (0.1, 0.3, 0.3)], 0.6) == writetrip.WriteTrip(0.0, False)


@pytest.mark.parametrize("probes", [
    [(0.3, 0.01, 0.59), (0.2, 0.5, 0.1)],
    [(0.2, 0.5, 0.1), (0.3, 0.01, 0.59)],
    [(0.2, 0.01, 0.59), (0.2, 0.5, 0.1)],
])
def test_pulse_out_of_order_fails(probes):
    with pytest.raises(writetrip.WriteTripError, match="do not write more easily"):
        writetrip.pulse_margin(probes, 0.6)


def test_pulse_needs_probes():
    with pytest.raises(writetrip.WriteTripError, match="no probes"):
        writetrip.pulse_margin([], 0.6)


@pytest.mark.parametrize("name, message", [
    ("missing.log", "cannot read"),
    ("no_probe_log.txt", "no pulse_probe lines"),
    ("garbled_log.txt", ":3: expected pulse_probe LEVEL DN DNB"),
])
def test_garbled_log_fails(name, message):
    with pytest.raises(writetrip.WriteTripError, match=message):
        writetrip.read_probes(CASES / name)


@pytest.mark.parametrize("line, message", [
    ("pulse_probe 0.2 O.01 0.59", "not a number"),
    ("pulse_probe 0.2 nan 0.59", "value is not finite"),
])
def test_garbled_probe_fails(tmp_path, line, message):
    (tmp_path / "pulse_log.txt").write_text(f"pulse_probe 0.1 0.01 0.59\n{line}\n")
    with pytest.raises(writetrip.WriteTripError, match=f":2: {message}"):
        writetrip.read_probes(tmp_path / "pulse_log.txt")


# command line

def test_command_prints_the_margin():
    result = run(CASES / "trip.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "margin_mv = 520.000\n"


def test_command_reads_both_directions_from_the_run_folder(tmp_path):
    # trip.txt trips at 0.52 V; trip_b.txt falls from 0.7 to 0.3 between 0.4 and 0.2 V,
    # so it passes 0.5 at 0.4 - 0.2 * 0.5 = 0.3 V
    for first, second in (("trip.txt", "trip_b.txt"), ("trip_b.txt", "trip.txt")):
        (tmp_path / "write.txt").write_text((CASES / first).read_text())
        (tmp_path / "write_b.txt").write_text((CASES / second).read_text())
        result = run(folder=tmp_path, supply="1.0")
        assert result.returncode == 0, result.stderr
        assert result.stdout == "margin_mv = 300.000\n"


def test_command_needs_both_directions(tmp_path):
    (tmp_path / writetrip.SWEEP).write_text((CASES / "trip.txt").read_text())
    result = run(folder=tmp_path, supply="1.0")
    assert result.returncode == 1
    assert "write_b.txt" in result.stderr
    assert result.stdout == ""


def test_one_unwritten_direction_is_unwritten():
    result = writetrip.write_margin([CASES / "trip.txt", CASES / "held.txt"], 1.0)
    assert result == writetrip.WriteTrip(0.0, False)


def test_command_prints_zero_when_not_written():
    result = run(CASES / "held.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "margin_mv = 0.000\n"
    assert "not written" in result.stderr


def test_command_pulse():
    result = run("--pulse", CASES / "pulse_log.txt", supply="0.6")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "margin_mv = 206.250\n"


@pytest.mark.parametrize("arguments, supply", [
    (["missing.txt"], None),
    (["empty.txt"], None),
    (["header_only.txt"], None),
    (["letter.txt"], None),
    (["three_columns.txt"], None),
    (["nan.txt"], None),
    (["trip.txt"], "1.1"),
    (["--pulse", "pulse_log.txt"], None),
    (["--pulse", "no_probe_log.txt"], "0.6"),
    (["--pulse", "garbled_log.txt"], "0.6"),
    (["--pulse"], "0.6"),
])
def test_command_fails_without_a_figure(arguments, supply):
    arguments = [argument if argument.startswith("--") else CASES / argument for argument in arguments]
    result = run(*arguments, supply=supply)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("writetrip: ")


def test_command_needs_the_run_folder():
    result = run()
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


# trip against the other storage node

def test_trip_where_the_node_falls_below_the_other():
    # node - other is 0.4, 0.2, -0.2, -0.6: the crossing is halfway between 0.6 and 0.3 V
    result = writetrip.write_trip([1.0, 0.6, 0.3, 0.0], [0.9, 0.7, 0.5, 0.2], 1.0, other=[0.5, 0.5, 0.7, 0.8])
    assert result == writetrip.WriteTrip(pytest.approx(0.45, abs=1e-12), True)


@pytest.mark.parametrize("level, margin", [
    # 1 uV below the other node at 0.3 V trips between 0.6 and 0.3 V
    (0.499999, 0.6 - 0.3 * 0.5 / 0.500001),
    # 1 uV above it trips only between 0.3 and 0 V
    (0.500001, 0.3 - 0.3 * 0.000001 / 1.000001),
])
def test_node_just_below_and_above_the_other(level, margin):
    result = writetrip.write_trip([1.0, 0.6, 0.3, 0.0], [1.0, 0.6, level, 0.0], 1.0, other=[0.0, 0.1, 0.5, 1.0])
    assert result.written
    assert result.margin == pytest.approx(margin, abs=1e-9)


def test_node_rising_above_the_other_again_fails():
    with pytest.raises(writetrip.WriteTripError, match="above the other node again at point 3"):
        writetrip.write_trip([1.0, 0.6, 0.3, 0.0], [1.0, 0.2, 0.6, 0.0], 1.0, other=[0.0, 0.5, 0.5, 1.0])


def test_mismatched_sweep_that_hovers_at_half_the_supply():
    # seed 95 at tt: dnb falls to 0.294 V at BLB = 0.402 V, creeps back to 0.305 V and falls again,
    # which half the supply cannot judge but the node difference can
    bl, node, other = writetrip.read_sweep(CASES / "seed95_tt_write_b.txt")
    with pytest.raises(writetrip.WriteTripError, match="above half the supply again"):
        writetrip.write_trip(bl, node, 0.6)
    result = writetrip.write_trip(bl, node, 0.6, other=other)
    assert result.written
    assert 0.39 < result.margin < 0.42
