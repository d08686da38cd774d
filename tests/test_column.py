import numpy as np
import pytest

from nousel.analysis import column
from tests.helpers import ROOT, assert_no_figure, run_module

CASES = ROOT / "tests" / "cases" / "column"

# 0 to 30 ns in 10 ps steps
TIME = np.arange(0, 3001) * 10e-12
SUPPLY = 0.6


def wave(corners):
    times, levels = zip(*corners)
    return np.interp(TIME * 1e9, times, levels)


def write_file(path, waves):
    names = list(waves)
    lines = [" ".join(f"{name:<18}" for name in ["time", *names])]
    lines += [" ".join(f"{value:.10e}" for value in values) for values in zip(TIME, *waves.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def flip(start, stop, before):
    """A node that moves from BEFORE to its complement between START and STOP ns."""
    after = SUPPLY - before
    return [(0, before), (start, before), (stop, after), (30, after)]


def held(level):
    return [(0, level), (30, level)]


# write: pchn0 passes 90 % at 1.82 ns, wr rises through its half at 2.05 ns, WL at 8.05 ns, and
# both fall at 18.05 ns; bit 0 is written low through bl0 and bit 1 high through blb4, each written
# line falling at 1 V/ns from FALL ns. A bump (peak in V, top and end in ns after WL) lifts a
# written line again once WL is up.
def write_waves(one=1, fall=(3.0, 3.0), bumps=(None, None), dips=(0.55, 0.5), end=None):
    data = (1 - one, one)
    waves = {
        "v(pre_n)": wave([(0, 0), (1, 0), (1.1, SUPPLY), (30, SUPPLY)]),
        "v(xcol.pchn0)": wave([(0, 0), (1.1, 0), (1.9, SUPPLY), (30, SUPPLY)]),
        "v(wr)": wave([(0, 0), (2, 0), (2.1, SUPPLY), (18, SUPPLY), (18.1, 0), (30, 0)]),
        "v(wl0)": wave([(0, 0), (8, 0), (8.1, 1.3 * SUPPLY), (18, 1.3 * SUPPLY), (18.1, 0), (30, 0)]),
        "v(vdd)": wave(held(SUPPLY)),
    }
    for index, bit in enumerate(column.BITS):
        value = data[index]
        waves[bit.din] = wave(held(value * SUPPLY))
        written, other = (bit.blb, bit.bl) if value else (bit.bl, bit.blb)
        start = fall[index]
        waves[written] = wave([(0, SUPPLY), (start, SUPPLY), (start + 0.6, 0), (18.2, 0), (19, SUPPLY),
                               (30, SUPPLY)])
        if bumps[index]:
            peak, top, stop = bumps[index]
            waves[written] += wave([(0, 0), (8.05, 0), (8.05 + top, peak), (8.05 + stop, 0), (30, 0)])
        waves[other] = wave([(0, SUPPLY), (8.2, SUPPLY), (8.5, dips[index]), (10, SUPPLY), (30, SUPPLY)])
        true, complement = bit.storage
        waves[true] = wave(flip(9, 9.5, (1 - value) * SUPPLY))
        waves[complement] = wave(flip(9, 9.5, value * SUPPLY))
    if end:
        for name, level in end.items():
            waves[name] = np.where(TIME > 20e-9, level, waves[name])
    return waves


# read: pre_n at 1.05 ns, pchn0 above 90 % at 2 ns, rd at 2.05 ns, dis0 from 4.1 ns to below 10 %
# at 10.54 ns, WL at 12.05 ns, sae at 18.05 ns; the read line rises by SLOPES in mV/ns from WL
def read_waves(one=1, slopes=(20, 25), outs=None, finals=None):
    stored = (one, 1 - one)
    waves = {
        "v(pre_n)": wave([(0, 0), (1, 0), (1.1, SUPPLY), (30, SUPPLY)]),
        "v(xcol.pchn0)": wave([(0, 0), (1.1, 0), (2.1, SUPPLY), (30, SUPPLY)]),
        "v(rd)": wave([(0, 0), (2, 0), (2.1, SUPPLY), (30, SUPPLY)]),
        "v(xcol.dis0)": wave([(0, 0), (4, 0), (4.2, SUPPLY), (10, SUPPLY), (10.6, 0), (30, 0)]),
        "v(wl0)": wave([(0, 0), (12, 0), (12.1, 1.3 * SUPPLY), (30, 1.3 * SUPPLY)]),
        "v(sae)": wave([(0, 0), (18, 0), (18.1, SUPPLY), (30, SUPPLY)]),
        "v(vdd)": wave(held(SUPPLY)),
    }
    outs = outs or ((2.0, 1.0), (1.0, 1.0))
    for index, bit in enumerate(column.BITS):
        value = stored[index]
        line, other = (bit.dbl, bit.dblb) if value else (bit.dblb, bit.dbl)
        rise = slopes[index] * 1e-3
        waves[line] = wave([(0, 0), (12.05, 0), (18.05, 6 * rise), (30, 6 * rise)])
        waves[other] = wave(held(0))
        # dout starts at the wrong value and ramps over LENGTH ns to SHARE of the way to its final one
        length, share = outs[index]
        final = value if finals is None else finals[index]
        target = SUPPLY * (share if final else 1 - share)
        waves[bit.dout] = wave([(0, (1 - value) * SUPPLY), (18.05, (1 - value) * SUPPLY),
                                (18.05 + length, target), (30, target)])
        true, complement = bit.storage
        waves[true] = wave(held(value * SUPPLY))
        waves[complement] = wave(held((1 - value) * SUPPLY))
    return waves


def run_main(monkeypatch, capsys, *arguments, corner="tt", supply="0.6"):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    status = column.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(monkeypatch, capsys, *arguments, **options):
    status, out, err = run_main(monkeypatch, capsys, *arguments, **options)
    assert status == 0, err
    assert err == ""
    return dict(line.split(" = ") for line in out.splitlines())


def failure(monkeypatch, capsys, *arguments, **options):
    status, out, err = run_main(monkeypatch, capsys, *arguments, **options)
    assert status == 1
    assert out == ""
    assert err.startswith("column: ")
    return err


def write_pair(folder, one=None, zero=None):
    first = write_file(folder / "one.txt", one or write_waves(1))
    second = write_file(folder / "zero.txt", zero or write_waves(0))
    return first, second


def read_pair(folder, one=None, zero=None):
    first = write_file(folder / "one.txt", one or read_waves(1))
    second = write_file(folder / "zero.txt", zero or read_waves(0))
    return first, second


# write figures

def test_clean_write(monkeypatch, capsys, tmp_path):
    # the written lines pass 323.4 mV 0.2766 ns into their fall at 3 ns, 0.95 ns after wr
    assert figures(monkeypatch, capsys, "write", "--data", *write_pair(tmp_path)) == {
        "fall_ns": "0.000", "drive_ns": "1.227", "held_mv": "500.0", "unwritten": "0",
        "write_level_mv": "323.4", "stored_mv": "600.0"}


# the stored level is the least dn - dnb at the end, signed toward the written value
@pytest.mark.parametrize("order", [0, 1])
def test_stored_is_the_least_written_level(monkeypatch, capsys, tmp_path, order):
    weak = write_waves(1, end={"v(xc0_0.dnb)": 0.25})
    runs = [write_waves(0), weak]
    paths = write_pair(tmp_path, *(runs if order == 0 else runs[::-1]))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["stored_mv"] == "250.0"


def test_stored_of_a_cell_written_the_wrong_way_is_negative(monkeypatch, capsys, tmp_path):
    # bit 0 of the first run is written 0: dn low, dnb high
    swapped = write_waves(1, end={"v(xc0_0.dn)": 0.6, "v(xc0_0.dnb)": 0.0})
    result = figures(monkeypatch, capsys, "write", "--data", *write_pair(tmp_path, one=swapped))
    assert (result["stored_mv"], result["unwritten"]) == ("-600.0", "1")


def test_write_level_follows_the_corner(monkeypatch, capsys, tmp_path):
    result = figures(monkeypatch, capsys, "write", "--data", *write_pair(tmp_path), corner="ss_cold")
    assert result["write_level_mv"] == "84.4"
    assert result["drive_ns"] == f"{0.95 + (0.6 - 0.0844):.3f}"


@pytest.mark.parametrize("falls", [(4.0, 3.0), (3.0, 4.0)])
def test_drive_is_the_slowest_bit(monkeypatch, capsys, tmp_path, falls):
    paths = write_pair(tmp_path, one=write_waves(1, fall=falls))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["drive_ns"] == "2.227"


@pytest.mark.parametrize("order", [0, 1])
def test_drive_is_the_slowest_run(monkeypatch, capsys, tmp_path, order):
    runs = [write_waves(1), write_waves(0, fall=(3.0, 4.0))]
    paths = write_pair(tmp_path, *(runs if order == 0 else runs[::-1]))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["drive_ns"] == "2.227"


# bl0 falling from 7.75 ns passes 323.4 mV at 8.0266 ns, before WL at 8.05 ns, and from 7.8 ns after it
@pytest.mark.parametrize("start", [7.75, 7.8])
def test_drive_just_before_the_wordline(monkeypatch, capsys, tmp_path, start):
    paths = write_pair(tmp_path, one=write_waves(1, fall=(start, 3.0)))
    if start < 7.77:
        assert figures(monkeypatch, capsys, "write", "--data", *paths)["drive_ns"] == "5.977"
    else:
        err = failure(monkeypatch, capsys, "write", "--data", *paths)
        assert "v(bl0) falls below the write level of 323.4 mV at 8.0766 ns, after WL rises at 8.05 ns" in err


def test_written_line_that_stays_up(monkeypatch, capsys, tmp_path):
    waves = write_waves(1)
    waves["v(blb4)"] = wave(held(SUPPLY))
    paths = write_pair(tmp_path, one=waves)
    assert "v(blb4) never falls below the write level" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_written_line_low_before_wr(monkeypatch, capsys, tmp_path):
    waves = write_waves(0)
    waves["v(blb0)"] = wave(held(0.0))
    paths = write_pair(tmp_path, zero=waves)
    err = failure(monkeypatch, capsys, "write", "--data", *paths)
    assert "v(blb0) is below the write level of 323.4 mV before wr rises" in err


# a bump to 500 mV falling at 0.5 V/ns passes 323.4 mV 0.3532 ns after its top
def test_fall_is_the_return_below_the_level(monkeypatch, capsys, tmp_path):
    paths = write_pair(tmp_path, one=write_waves(1, bumps=((0.5, 0.5, 1.5), None)))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == "0.853"


@pytest.mark.parametrize("bumps", [((0.5, 0.5, 1.5), (0.5, 1.0, 2.0)), ((0.5, 1.0, 2.0), (0.5, 0.5, 1.5))])
def test_fall_is_the_slowest_bit(monkeypatch, capsys, tmp_path, bumps):
    paths = write_pair(tmp_path, one=write_waves(1, bumps=bumps))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == "1.353"


@pytest.mark.parametrize("order", [0, 1])
def test_fall_is_the_slowest_run(monkeypatch, capsys, tmp_path, order):
    runs = [write_waves(1, bumps=((0.5, 0.5, 1.5), None)), write_waves(0, bumps=(None, (0.5, 1.0, 2.0)))]
    paths = write_pair(tmp_path, *(runs if order == 0 else runs[::-1]))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == "1.353"


# from a top 2 ns after WL the bump passes 323.4 mV again after 0.3532 of its fall, so one that
# falls over 1.4128 or 1.4185 ns puts fall_ns either side of the 2.5 ns limit
@pytest.mark.parametrize("length, figure", [(1.4128, "2.499"), (1.4185, "2.501")])
def test_fall_around_the_limit(monkeypatch, capsys, tmp_path, length, figure):
    paths = write_pair(tmp_path, zero=write_waves(0, bumps=(None, (0.5, 2.0, 2.0 + length))))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == figure


# a bump to 300 mV stays below 323.4 mV, one to 330 mV passes it again 0.02 ns after its top
@pytest.mark.parametrize("peak, figure", [(0.3, "0.000"), (0.33, "0.520")])
def test_bump_just_over_the_level(monkeypatch, capsys, tmp_path, peak, figure):
    paths = write_pair(tmp_path, one=write_waves(1, bumps=(None, (peak, 0.5, 1.5))))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == figure


# a bump with its top at 17.05 ns is back at 323.4 mV by 17.4209 ns if it ends at 18.1 ns, and
# still at 333.3 mV when WL falls at 18.05 ns if it ends at 20.05 ns
@pytest.mark.parametrize("stop", [10.05, 12.0])
def test_line_above_the_level_at_the_pulse_end(monkeypatch, capsys, tmp_path, stop):
    paths = write_pair(tmp_path, one=write_waves(1, bumps=((0.5, 9.0, stop), None)))
    if stop < 11:
        assert figures(monkeypatch, capsys, "write", "--data", *paths)["fall_ns"] == "9.371"
    else:
        err = failure(monkeypatch, capsys, "write", "--data", *paths)
        assert "v(bl0) ends the pulse at 333.3 mV, above the write level of 323.4 mV" in err


@pytest.mark.parametrize("dips", [(0.45, 0.5), (0.5, 0.45)])
def test_held_is_the_lowest_other_line(monkeypatch, capsys, tmp_path, dips):
    paths = write_pair(tmp_path, zero=write_waves(0, dips=dips))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["held_mv"] == "450.0"


@pytest.mark.parametrize("order", [0, 1])
def test_held_is_the_lowest_run(monkeypatch, capsys, tmp_path, order):
    runs = [write_waves(1, dips=(0.52, 0.55)), write_waves(0, dips=(0.55, 0.48))]
    paths = write_pair(tmp_path, *(runs if order == 0 else runs[::-1]))
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["held_mv"] == "480.0"


def test_held_counts_only_the_pulse(monkeypatch, capsys, tmp_path):
    # bl4 dips to 200 mV between wr and WL
    waves = write_waves(1)
    waves["v(bl4)"] = np.minimum(waves["v(bl4)"], wave([(0, SUPPLY), (3, SUPPLY), (3.5, 0.2), (4, SUPPLY),
                                                       (30, SUPPLY)]))
    paths = write_pair(tmp_path, one=waves)
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["held_mv"] == "500.0"


def test_unwritten_counts_cells(monkeypatch, capsys, tmp_path):
    # bit 0 of the first run falls back, bit 1 of the second ends undecided
    one = write_waves(1, end={"v(xc0_0.dn)": SUPPLY, "v(xc0_0.dnb)": 0.0})
    zero = write_waves(0, end={"v(xc0_4.dn)": 0.3})
    paths = write_pair(tmp_path, one, zero)
    assert figures(monkeypatch, capsys, "write", "--data", *paths)["unwritten"] == "2"


def test_cell_that_holds_din_already(monkeypatch, capsys, tmp_path):
    waves = write_waves(1)
    waves["v(din0)"] = wave(held(SUPPLY))
    paths = write_pair(tmp_path, one=waves)
    assert "xc0_0 already holds 1" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_undecided_din(monkeypatch, capsys, tmp_path):
    waves = write_waves(1)
    waves["v(din1)"] = wave(held(0.3))
    paths = write_pair(tmp_path, one=waves)
    assert "v(din1) is undecided" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_write_before_the_precharge_is_off(monkeypatch, capsys, tmp_path):
    # pchn0 passes 90 % at 2.06 ns, after wr at 2.05 ns
    waves = write_waves(0)
    waves["v(xcol.pchn0)"] = wave([(0, 0), (1.16, 0), (2.16, SUPPLY), (30, SUPPLY)])
    paths = write_pair(tmp_path, zero=waves)
    assert "before the precharge is off at 2.06 ns" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_wordline_before_wr(monkeypatch, capsys, tmp_path):
    waves = write_waves(1)
    waves["v(wl0)"] = wave([(0, 0), (1.9, 0), (2.0, 1.3 * SUPPLY), (18, 1.3 * SUPPLY), (18.1, 0), (30, 0)])
    paths = write_pair(tmp_path, one=waves)
    assert "WL rises at 1.95 ns, not after wr at 2.05 ns" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_wordline_that_never_falls(monkeypatch, capsys, tmp_path):
    waves = write_waves(0)
    waves["v(wl0)"] = wave([(0, 0), (8, 0), (8.1, 1.3 * SUPPLY), (30, 1.3 * SUPPLY)])
    paths = write_pair(tmp_path, zero=waves)
    assert "v(wl0) never falls" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_unknown_corner(monkeypatch, capsys, tmp_path):
    err = failure(monkeypatch, capsys, "write", "--data", *write_pair(tmp_path), corner="nokit_tt")
    assert "no write level for corner 'nokit_tt'" in err


def test_write_levels_of_every_corner():
    assert column.WRITE_LEVELS == {"tt": 323.4, "ss_cold": 84.4, "ff_hot": 351.6, "sf": 271.9, "fs": 370.3}


# read figures

def test_clean_read(monkeypatch, capsys, tmp_path):
    assert figures(monkeypatch, capsys, "read", "--data", *read_pair(tmp_path)) == {
        "wrong": "0", "swing_mv": "120.0", "wl_to_sae_ns": "6.000", "precharge_off_ns": "0.950",
        "discharge_start_ns": "2.050", "discharge_ns": "8.490", "discharge_to_wl_ns": "1.510",
        "swing_50mv_ns": "2.500", "sense_ns": "1.800"}


@pytest.mark.parametrize("slopes", [(20, 30), (30, 20)])
def test_swing_is_the_least_bit(monkeypatch, capsys, tmp_path, slopes):
    paths = read_pair(tmp_path, read_waves(1, slopes), read_waves(0, (40, 40)))
    result = figures(monkeypatch, capsys, "read", "--data", *paths)
    assert result["swing_mv"] == "120.0"
    assert result["swing_50mv_ns"] == "2.500"


@pytest.mark.parametrize("order", [0, 1])
def test_swing_is_the_least_run(monkeypatch, capsys, tmp_path, order):
    runs = [read_waves(1, (40, 40)), read_waves(0, (40, 15))]
    paths = read_pair(tmp_path, *(runs if order == 0 else runs[::-1]))
    result = figures(monkeypatch, capsys, "read", "--data", *paths)
    assert result["swing_mv"] == "90.0"
    assert result["swing_50mv_ns"] == "3.333"


def test_swing_of_the_wrong_sign(monkeypatch, capsys, tmp_path):
    # bit 1 of the zero run lifts dbl1 instead of dblb1, so its swing is negative
    waves = read_waves(0)
    waves["v(xcol.dbl1)"], waves["v(xcol.dblb1)"] = waves["v(xcol.dblb1)"], waves["v(xcol.dbl1)"]
    paths = read_pair(tmp_path, zero=waves)
    assert "never reaches 50 mV" in failure(monkeypatch, capsys, "read", "--data", *paths)


@pytest.mark.parametrize("order", [0, 1])
def test_sense_is_the_slowest(monkeypatch, capsys, tmp_path, order):
    outs = ((3.0, 1.0), (1.0, 1.0))
    paths = read_pair(tmp_path, read_waves(1, outs=outs if order == 0 else outs[::-1]))
    assert figures(monkeypatch, capsys, "read", "--data", *paths)["sense_ns"] == "2.700"


def test_one_wrong_bit(monkeypatch, capsys, tmp_path):
    # bit 0 of the zero run stays at the wrong value it starts from
    paths = read_pair(tmp_path, zero=read_waves(0, finals=(1, 1)))
    result = figures(monkeypatch, capsys, "read", "--data", *paths)
    assert result["wrong"] == "1"


# bit 0 reads one, decided above 540 mV, and bit 1 zero, decided below 60 mV
@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("share", [0.901, 0.899])
def test_dout_just_decided(monkeypatch, capsys, tmp_path, bit, share):
    outs = [(2.0, 1.0), (1.0, 1.0)]
    outs[bit] = (2.0, share)
    paths = read_pair(tmp_path, read_waves(1, outs=outs))
    if share > 0.9:
        assert figures(monkeypatch, capsys, "read", "--data", *paths)["wrong"] == "0"
    else:
        err = failure(monkeypatch, capsys, "read", "--data", *paths)
        assert f"v(dout{bit}) is undecided at the end" in err


def test_wordline_before_the_discharge_ends(monkeypatch, capsys, tmp_path):
    waves = read_waves(1)
    waves["v(xcol.dis0)"] = wave([(0, 0), (4, 0), (4.2, SUPPLY), (12, SUPPLY), (12.6, 0), (30, 0)])
    paths = read_pair(tmp_path, one=waves)
    assert "before the discharge ends" in failure(monkeypatch, capsys, "read", "--data", *paths)


def test_cell_without_a_value(monkeypatch, capsys, tmp_path):
    waves = read_waves(1)
    waves["v(xc0_4.dnb)"] = wave(held(0.0))
    paths = read_pair(tmp_path, one=waves)
    assert "xc0_4 holds no value at the start" in failure(monkeypatch, capsys, "read", "--data", *paths)


def test_discharge_that_never_ends(monkeypatch, capsys, tmp_path):
    waves = read_waves(1)
    waves["v(xcol.dis0)"] = wave([(0, 0), (4, 0), (4.2, SUPPLY), (30, SUPPLY)])
    paths = read_pair(tmp_path, one=waves)
    assert "v(xcol.dis0) never falls" in failure(monkeypatch, capsys, "read", "--data", *paths)


# inputs

def test_missing_file(monkeypatch, capsys, tmp_path):
    one, _ = read_pair(tmp_path)
    assert "cannot read" in failure(monkeypatch, capsys, "read", "--data", one, tmp_path / "none.txt")


def test_missing_write_file(monkeypatch, capsys, tmp_path):
    _, zero = write_pair(tmp_path)
    assert "cannot read" in failure(monkeypatch, capsys, "write", "--data", tmp_path / "none.txt", zero)


def test_missing_column(monkeypatch, capsys, tmp_path):
    waves = write_waves(1)
    del waves["v(blb4)"]
    paths = write_pair(tmp_path, one=waves)
    assert "no column v(blb4)" in failure(monkeypatch, capsys, "write", "--data", *paths)


def test_garbled_number(monkeypatch, capsys, tmp_path):
    one, zero = read_pair(tmp_path)
    lines = one.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    one.write_text("\n".join(lines) + "\n")
    assert f"{one}:6: not a number" in failure(monkeypatch, capsys, "read", "--data", one, zero)


def test_short_row(monkeypatch, capsys, tmp_path):
    one, zero = write_pair(tmp_path)
    lines = one.read_text().splitlines()
    lines[9] = " ".join(lines[9].split()[:-1])
    one.write_text("\n".join(lines) + "\n")
    assert f"{one}:10: expected" in failure(monkeypatch, capsys, "write", "--data", one, zero)


def test_time_that_goes_back(monkeypatch, capsys, tmp_path):
    one, zero = read_pair(tmp_path)
    lines = one.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    one.write_text("\n".join(lines) + "\n")
    assert "does not follow" in failure(monkeypatch, capsys, "read", "--data", one, zero)


def test_empty_file(monkeypatch, capsys, tmp_path):
    one, _ = read_pair(tmp_path)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert "empty file" in failure(monkeypatch, capsys, "read", "--data", one, empty)


def test_wrong_supply(monkeypatch, capsys, tmp_path):
    err = failure(monkeypatch, capsys, "read", "--data", *read_pair(tmp_path), supply="0.7")
    assert "departs by 100 mV" in err


def test_data_in_the_run_folder(tmp_path):
    write_file(tmp_path / column.READ_DATA[0], read_waves(1))
    write_file(tmp_path / column.READ_DATA[1], read_waves(0))
    result = run_module("nousel.analysis.column", "read", folder=tmp_path, supply="0.6")
    assert result.returncode == 0, result.stderr
    assert "wrong = 0" in result.stdout.splitlines()


def test_no_run_folder():
    assert_no_figure(run_module("nousel.analysis.column", "read", supply="0.6"), "SIGNOFF_DIR is not set", "column")


def test_no_supply(tmp_path):
    assert_no_figure(run_module("nousel.analysis.column", "read", folder=tmp_path), "SIGNOFF_VDD is not set",
                     "column")


def test_unknown_bench(tmp_path):
    assert_no_figure(run_module("nousel.analysis.column", "sense", folder=tmp_path, supply="0.6"),
                     "invalid choice", "column")


# both reads of the schematic at ss_cold, thinned to the rows where a wave moved by 40 mV or
# 2 ns passed

def test_read_case():
    paths = [CASES / name for name in column.READ_DATA]
    result = run_module("nousel.analysis.column", "read", "--data", *paths, supply="0.6")
    assert result.returncode == 0, result.stderr
    assert dict(line.split(" = ") for line in result.stdout.splitlines()) == {
        "wrong": "0", "swing_mv": "101.5", "wl_to_sae_ns": "6.000", "precharge_off_ns": "3.151",
        "discharge_start_ns": "6.323", "discharge_ns": "16.655", "discharge_to_wl_ns": "10.345",
        "swing_50mv_ns": "2.305", "sense_ns": "24.935"}


# both writes of the extracted column at ss_cold, thinned to the rows where a wave moved by 10 mV
# or 1 ns passed; the written lines bump to 46 mV when WL opens, below the 84.4 mV write level

def test_write_case(monkeypatch, capsys):
    paths = [CASES / name for name in column.WRITE_DATA]
    assert figures(monkeypatch, capsys, "write", "--data", *paths, corner="ss_cold") == {
        "fall_ns": "0.000", "drive_ns": "13.652", "held_mv": "556.0", "unwritten": "0",
        "write_level_mv": "84.4", "stored_mv": "600.0"}
