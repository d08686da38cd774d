import pytest

from nousel import crosscheck

HEADER = "row,where,value,unit,netlist"
CLEAN = {"pattern_first_write": 600.0, "column_write_stored": 600.0, "pattern_first_read": 206.3, "column_read_swing": 220.1}


def values_file(tmp_path, values=None, extra=(), unit="mV", netlist="layout"):
    values = dict(CLEAN, **(values or {}))
    lines = [HEADER]
    for row, value in values.items():
        if value is None:
            continue
        lines.append(f"{row},tt,{value},{unit},{netlist}")
        lines.append(f"{row},ss_cold,{value / 3},{unit},{netlist}")
    lines += list(extra)
    spec = tmp_path / "spec"
    spec.mkdir(exist_ok=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def run(capsys, folder):
    status = crosscheck.main([str(folder)])
    out = capsys.readouterr()
    return status, out.out, out.err


def test_agreeing_figures(tmp_path, capsys):
    status, out, _ = run(capsys, values_file(tmp_path))
    assert status == 0
    assert "PASS data line swing at sae: pattern_first_read 206.3 mV against column_read_swing 220.1 mV at tt, " \
           "ratio 0.937" in out


# a ratio just inside and just outside 0.75, with the tile's figure the smaller and the larger
@pytest.mark.parametrize("tile, column, status", [
    (149.9, 200.0, 1), (150.1, 200.0, 0), (200.0, 150.1, 0), (200.0, 149.9, 1),
])
def test_ratio_limit_in_both_orders(tmp_path, capsys, tile, column, status):
    folder = values_file(tmp_path, {"pattern_first_read": tile, "column_read_swing": column})
    assert run(capsys, folder)[0] == status


def test_factor_of_two_fails(tmp_path, capsys):
    status, out, _ = run(capsys, values_file(tmp_path, {"pattern_first_write": 300.0}))
    assert status == 1
    assert "FAIL stored level 20 ns after a write" in out


def test_swapped_bitline_fails(tmp_path, capsys):
    assert run(capsys, values_file(tmp_path, {"pattern_first_read": -206.3}))[0] == 1


def test_non_positive_reference_fails(tmp_path, capsys):
    status, out, _ = run(capsys, values_file(tmp_path, {"column_read_swing": -220.1, "pattern_first_read": -206.3}))
    assert status == 1
    assert "not a positive reference" in out


@pytest.mark.parametrize("values, extra, message", [
    ({"column_write_stored": None}, (), "no column_write_stored at tt"),
    ({}, ("pattern_first_read,tt,1.0,mV,layout",), "given twice"),
    ({"pattern_first_read": None}, ("pattern_first_read,tt,x,mV,layout",), "not a number"),
    ({"pattern_first_read": None}, ("pattern_first_read,tt,nan,mV,layout",), "not finite"),
    ({}, ("pattern_first_read,tt,1.0,mV",), "4 fields"),
])
def test_bad_values_fail(tmp_path, capsys, values, extra, message):
    status, _, err = run(capsys, values_file(tmp_path, values, extra))
    assert status == 1
    assert message in err


def test_wrong_unit_and_schematic_fail(tmp_path, capsys):
    assert "expected mV" in run(capsys, values_file(tmp_path, unit="V"))[2]
    assert "schematic netlist" in run(capsys, values_file(tmp_path, netlist="schematic"))[2]


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    status, _, err = run(capsys, tmp_path / "absent")
    assert status == 1 and "cannot read" in err
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,value\n")
    status, _, err = run(capsys, tmp_path)
    assert status == 1 and "header" in err
