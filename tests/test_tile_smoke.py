import numpy as np
import pytest

from nousel.analysis import tile

VDD = 0.6
NS = 1e-9

# the schedule of benches/tile_smoke.sp: pairs of a write and a read 300 ns apart
WRITES = [(15, 51), (315, 351)]
READS = [(115, 272), (415, 572)]
SENSES = [(172, 272), (472, 572)]


def pulses(time, spans):
    level = np.zeros_like(time)
    for start, stop in spans:
        level[(time >= start * NS) & (time < stop * NS)] = VDD
    return level


def step(time, first, second, moment):
    return np.where(time < moment * NS, first, second)


def waves(dout=None, stored=None, din=None):
    """A clean run: bit 0 written 1 then 0, bit 1 the complement, each read back 3 ns after sae."""
    time = np.arange(0, 601) * NS
    din = din or [step(time, VDD, 0, 300), step(time, 0, VDD, 300)]
    dout = dout or [step(time, 0, VDD, 175) * (time < 475 * NS), step(time, 0, VDD, 475)]
    stored = stored or [step(time, 0, VDD, 45) * (time < 345 * NS), step(time, VDD, 0, 45) + step(time, 0, VDD, 345)]
    data = {
        "time": time,
        "v(pre_n)": pulses(time, [(1, 71), (101, 272), (301, 371), (401, 572)]),
        "v(wr)": pulses(time, WRITES),
        "v(rd)": pulses(time, READS),
        "v(sae)": pulses(time, SENSES),
        "v(vdd)": np.full_like(time, VDD),
        "v(din0)": din[0], "v(din1)": din[1],
        "v(dout0)": dout[0], "v(dout1)": dout[1],
    }
    for bit, level in zip(tile.WORD, stored):
        data[bit.storage[0]] = level
        data[bit.storage[1]] = VDD - level
    return data


def flat(data):
    return {name.replace(".xc3_1.", ".xc3_1_").replace(".xc3_5.", ".xc3_5_"): value for name, value in data.items()}


def write(path, data, drop=None, garble=None):
    names = [name for name in data if name != drop]
    lines = [" ".join(names)]
    for index in range(len(data["time"])):
        lines.append(" ".join(f"{data[name][index]:.9e}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = tile.main(["--data", str(path)])
    return status, capsys.readouterr()


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines())


def test_clean_run(tmp_path, capsys, monkeypatch):
    status, out = run(write(tmp_path / "d.txt", waves()), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out) == {"wrong": "0", "read_1": "1", "read_2": "2"}


def test_flat_names_of_the_extracted_tile(tmp_path, capsys, monkeypatch):
    status, out = run(write(tmp_path / "d.txt", flat(waves())), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out) == {"wrong": "0", "read_1": "1", "read_2": "2"}


def test_wrong_first_read(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    dout = [np.zeros_like(time), step(time, 0, VDD, 475)]
    status, out = run(write(tmp_path / "d.txt", waves(dout=dout)), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out) == {"wrong": "1", "read_1": "0", "read_2": "2"}


def test_wrong_last_read(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    dout = [step(time, 0, VDD, 175), np.zeros_like(time)]
    status, out = run(write(tmp_path / "d.txt", waves(dout=dout)), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out) == {"wrong": "2", "read_1": "1", "read_2": "1"}


def test_undecided_read_counts_both_bits(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    dout = [step(time, 0, VDD, 175) * (time < 475 * NS), step(time, 0, VDD / 2, 475)]
    status, out = run(write(tmp_path / "d.txt", waves(dout=dout)), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out) == {"wrong": "2", "read_1": "1", "read_2": "-1"}


def test_unwritten_cell_counts(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    # bit 0 never takes the second value, but dout still reads right
    stored = [step(time, 0, VDD, 45), step(time, VDD, 0, 45) + step(time, 0, VDD, 345)]
    status, out = run(write(tmp_path / "d.txt", waves(stored=stored)), capsys, monkeypatch)
    assert status == 0, out.err
    assert figures(out.out)["wrong"] == "1"


def test_stored_level_just_on_each_side_of_the_threshold(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    for level, wrong in ((0.901 * VDD, "0"), (0.899 * VDD, "2")):
        stored = [step(time, 0, level, 45) * (time < 345 * NS),
                  step(time, VDD, 0, 45) + step(time, 0, VDD, 345)]
        status, out = run(write(tmp_path / "d.txt", waves(stored=stored)), capsys, monkeypatch)
        assert status == 0, out.err
        # a cell between the thresholds holds no value, so both bits of that word count
        assert figures(out.out)["wrong"] == wrong


def test_one_value_only_fails(tmp_path, capsys, monkeypatch):
    time = np.arange(0, 601) * NS
    din = [np.full_like(time, VDD), step(time, 0, VDD, 300)]
    status, out = run(write(tmp_path / "d.txt", waves(din=din)), capsys, monkeypatch)
    assert status == 1
    assert "bit 0 (xc3_1) is written only with [1]" in out.err
    assert out.out == ""


def test_missing_column_fails(tmp_path, capsys, monkeypatch):
    status, out = run(write(tmp_path / "d.txt", waves(), drop="v(dout1)"), capsys, monkeypatch)
    assert status == 1
    assert "no column v(dout1)" in out.err


def test_garbled_line_fails(tmp_path, capsys, monkeypatch):
    status, out = run(write(tmp_path / "d.txt", waves(), garble=40), capsys, monkeypatch)
    assert status == 1
    assert out.out == ""


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    status, out = run(tmp_path / "none.txt", capsys, monkeypatch)
    assert status == 1
    assert out.out == ""


def test_run_time_needs_both_files(tmp_path):
    with pytest.raises(tile.TileError, match="no such file"):
        tile.run_seconds(tmp_path)
