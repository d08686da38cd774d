import re
import shutil
from pathlib import Path

import pytest

from tests.helpers import run_module

CASES = Path(__file__).parent / "cases" / "compare"


def run_case(tmp_path, values="complete.csv", report="report.json"):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / report, folder / "report.json")
    return run_module("nousel.compare", folder)


def table_row(output, label, corner):
    for line in output.splitlines():
        fields = re.split(r"\s{2,}", line.strip())
        if fields[0] == label and len(fields) == 6 and fields[2] == corner:
            return fields[1:]
    raise AssertionError(f"no line for {label} at {corner}")


def test_complete_run(tmp_path):
    result = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    output = result.stdout

    # 260.351 / 257.464 and 231.094 / 234.668, so either column order is caught
    assert table_row(output, "hold SNM", "tt") == ["mV", "tt", "260.4", "257.5", "1.011"]
    assert table_row(output, "hold SNM", "fs") == ["mV", "fs", "231.1", "234.7", "0.985"]
    assert table_row(output, "write margin", "tt") == ["mV", "tt", "250.0", "100.0", "2.500"]
    assert table_row(output, "standby leakage", "ff_hot") == ["pA", "ff_hot", "612.3", "415.8", "1.473"]
    assert table_row(output, "pulsed write margin, 10 ns", "sf") == ["mV", "sf", "190.3", "no row", "-"]
    assert table_row(output, "area", "any") == ["um2", "any", "12.15", "8.544", "1.422"]

    labels = ["hold SNM", "dummy-read SNM", "write margin", "pulsed write margin, 10 ns",
              "read swing", "standby leakage"]
    for label in labels:
        for corner in ["tt", "ss_cold", "ff_hot", "sf", "fs"]:
            table_row(output, label, corner)

    assert "sram8t" in output and "OPEN" in output
    assert "A Subthreshold 8T SRAM Cell with a Column-Wise Assist Line" in output
    assert "147 mV (8T) against 92 mV (6T)" in output
    assert "180 mV (8T) against 48.6 mV (6T)" in output


@pytest.mark.parametrize("values, report, words", [
    ("missing_corner.csv", "report.json", "read_swing_6t has no value at ss_cold"),
    ("missing_row.csv", "report.json", "no leakage row"),
    ("garbled.csv", "report.json", "values.csv:15: 4 fields"),
    ("letter.csv", "report.json", "'12B.3' is not a number"),
    ("nan.csv", "report.json", "'nan' is not finite"),
    ("wrong_unit.csv", "report.json", "leakage_6t is in 'nA'"),
    ("duplicate.csv", "report.json", "hold_snm is given twice at tt"),
    ("header.csv", "report.json", "header"),
    ("schematic.csv", "report.json", "mix netlists"),
    ("complete.csv", "no_area.json", "no figure bitcell6t.area_um2"),
])
def test_incomplete_run(tmp_path, values, report, words):
    result = run_case(tmp_path, values, report)
    assert result.returncode == 1
    assert words in result.stderr
    assert result.stdout == ""


def test_no_run(tmp_path):
    folder = tmp_path / "missing"
    result = run_module("nousel.compare", folder)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert "no sign-off run exists yet" in lines[0]
    assert not re.search(r"\d", lines[0].replace(str(folder), ""))
