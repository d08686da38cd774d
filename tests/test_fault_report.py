import json
import math
import tomllib
from pathlib import Path

import pytest

from nousel.analysis import swing
from nousel.faults import record, report
from nousel.faults.report import FaultReportError, build_report, render
from tests.helpers import ROOT

CASES = Path(__file__).parent / "cases" / "faults"
CORNERS = [("tt", "tt", 27), ("ss_cold", "ss", -40)]

CONFIG = """include = "limits.toml"

[[fault]]
name = "shorted"
patch = "shorted.patch"
fails = "lvs"

[[fault]]
name = "missed"
patch = "missed.patch"
fails = "drc"

[[fault]]
name = "past"
patch = "past.patch"
fails = "spec:margin"

[[fault]]
name = "pullup_4x"
patch = "pullup.patch"
fails = "spec:margin"
"""

LIMITS = """kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.6
temp = -40
[[spec]]
name = "margin"
figure = "write.margin_mv"
min = 100
unit = "mV"
"""

CLEAN = {"tt": 300.0, "ss_cold": 320.0}


def swing_log(slope, celsius):
    mv = slope * swing.thermal_voltage(celsius) * math.log(10) * 1e3
    return f"swing_mv = {mv:.4f}\nslope_n = {slope}\nshift4_mv = {mv * math.log10(4):.4f}\n"


def make_run(root, faulted=None, items=None, report_text=None):
    """A sign-off run folder as signoff leaves it, and the configuration and patches it names."""
    (root / "sram8t.toml").write_text(CONFIG)
    (root / "limits.toml").write_text(LIMITS)
    for name, words in (("shorted", "a metal strap joins two nets"), ("missed", "a shape grows into space"),
                        ("past", "the pull-down is weakened"), ("pullup", "the pull-up is four times as wide")):
        (root / f"{name}.patch").write_text(f"deliberate test bug: {words}\n\n--- a/x\n+++ b/x\n")

    run = root / "run"
    run.mkdir()
    if items is None:
        items = [
            {"name": "shorted", "status": "pass", "text": "caught by lvs:cellx: the ports a and b are shorted"},
            {"name": "missed", "status": "fail", "text": "no item of drc went from pass to fail"},
            {"name": "past", "status": "pass", "text": "caught by spec:margin: 99.9 mV (at least 100) at tt"},
            {"name": "pullup_4x", "status": "fail", "text": "no item of spec:margin went from pass to fail"},
        ]
    text = report_text if report_text is not None else json.dumps(
        {"name": "sram8t", "verdict": "OPEN", "version": "test", "not_run": [],
         "checks": {"faults": {"status": "fail", "items": items}}})
    (run / "report.json").write_text(text)

    lines = ["row,where,value,unit,netlist"] + [f"margin,{corner},{value},mV,layout" for corner, value in CLEAN.items()]
    (run / "spec").mkdir()
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    faulted = faulted or {"past": {"tt": 99.9, "ss_cold": 100.0}, "pullup_4x": {"tt": 260.0, "ss_cold": 290.0}}
    for fault, values in faulted.items():
        for corner, value in values.items():
            folder = run / "faults" / fault / "run" / "spec" / "write" / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("ngspice\n")
            (folder / "post.log").write_text(f"margin_mv = {value}\n")
    for corner, _, celsius in CORNERS:
        folder = run / "spec" / "swing" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("ngspice\n")
        (folder / "post.log").write_text(swing_log(1.35, celsius))
    return run


def build(tmp_path, **changes):
    run = make_run(tmp_path, **changes)
    return build_report("sram8t.toml", run, tmp_path, run_name="test run", date="2026-01-01")


def test_caught_and_uncaught_faults_are_named(tmp_path):
    entries = {entry["name"]: entry for entry in build(tmp_path)["entries"]}
    assert entries["shorted"]["caught"] == "lvs:cellx"
    assert entries["missed"]["caught"] == "not caught"
    assert entries["past"]["caught"] == "spec:margin"
    assert entries["shorted"]["plants"] == "A metal strap joins two nets"


def test_spec_fault_just_past_and_just_inside_the_limit(tmp_path):
    entries = {entry["name"]: entry for entry in build(tmp_path)["entries"]}
    figures = {figure.corner: figure for figure in entries["past"]["figures"]}
    # 99.9 mV is just under the least of 100, 100.0 meets it
    assert figures["tt"].past and not figures["ss_cold"].past
    assert figures["tt"].moved == pytest.approx(99.9 - 300.0)
    assert not any(figure.past for figure in entries["pullup_4x"]["figures"])


def test_a_maximum_is_judged_the_other_way():
    high = report.CornerFigure("tt", 1.0, 0.0101, None, 0.01)
    low = report.CornerFigure("tt", 1.0, 0.0099, None, 0.01)
    assert high.past and not low.past


def test_page_states_whether_each_spec_fault_passes_its_limit(tmp_path):
    text = render(build(tmp_path))
    assert "test run" in text
    assert "The fault takes the figure past its limit at tt." in text
    assert "past its limit at no corner, so the row does not catch it" in text
    for name in ("shorted", "missed", "past", "pullup_4x"):
        assert f"``{name}``" in text


def test_pullup_hand_figure_against_the_shift(tmp_path):
    pullup = {item.corner: item for item in build(tmp_path)["pullup"]}
    # n = 1.35 at 27 C: 1.35 x 25.865 mV x ln 4 = 48.40 mV, against 300 - 260 = 40 mV
    assert pullup["tt"].predicted_mv == pytest.approx(48.40, abs=0.01)
    assert pullup["tt"].simulated_mv == pytest.approx(40.0)
    assert pullup["tt"].agrees
    # at -40 C the same n gives 1.35 x 20.091 mV x ln 4 = 37.60 mV, against 30 mV
    assert pullup["ss_cold"].predicted_mv == pytest.approx(37.60, abs=0.01)


@pytest.mark.parametrize("shift, agrees", [(48.40 * 1.5 * 1.001, False), (48.40 * 1.5 * 0.999, True),
                                           (48.40 / 1.5 * 0.999, False), (48.40 / 1.5 * 1.001, True),
                                           (-48.40, False)])
def test_agreement_band_edges_and_sign(tmp_path, shift, agrees):
    faulted = {"past": {"tt": 99.9, "ss_cold": 100.0}, "pullup_4x": {"tt": 300.0 - shift, "ss_cold": 290.0}}
    pullup = {item.corner: item for item in build(tmp_path, faulted=faulted)["pullup"]}
    assert pullup["tt"].agrees == agrees


def test_swing_and_slope_factor_that_disagree_fail(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "swing" / "tt" / "post.log"
    log.write_text(log.read_text().replace("slope_n = 1.35", "slope_n = 2.7"))
    with pytest.raises(FaultReportError, match="disagree"):
        build_report("sram8t.toml", run, tmp_path, run_name="test run")


@pytest.mark.parametrize("text, message", [
    (None, "no such report"),
    ("{not json", "not a JSON report"),
    (json.dumps({"checks": {"drc": {"items": []}}}), "holds no faults check"),
    (json.dumps({"not_run": ["faults"], "checks": {"faults": {"items": []}}}), "faults check was not run"),
    (json.dumps({"verdict": "OPEN"}), "holds no checks"),
])
def test_missing_or_garbled_report_fails(tmp_path, text, message):
    run = make_run(tmp_path, report_text=text or "")
    if text is None:
        (run / "report.json").unlink()
    with pytest.raises((FaultReportError, record.RecordError), match=message):
        build_report("sram8t.toml", run, tmp_path, run_name="test run")


def test_fault_missing_from_the_report_fails(tmp_path):
    items = [{"name": "shorted", "status": "pass", "text": "caught by lvs:cellx: short"}]
    with pytest.raises(FaultReportError, match="no result for the faults missed, past, pullup_4x"):
        build(tmp_path, items=items)


def test_caught_text_that_disagrees_with_its_status_fails(tmp_path):
    for index, (status, text, message) in enumerate([("pass", "went well", "does not say what caught it"),
                                                     ("fail", "caught by lvs:cellx: short", "says it was caught"),
                                                     ("skipped", "no run", "unknown status")]):
        folder = tmp_path / str(index)
        folder.mkdir()
        with pytest.raises(FaultReportError, match=message):
            build(folder, items=[{"name": "shorted", "status": status, "text": text}])


def test_faulted_figure_missing_at_a_corner_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "faults" / "past" / "run" / "spec" / "write" / "ss_cold" / "post.log").write_text("margin_mv = nan\n")
    with pytest.raises(FaultReportError, match="not finite"):
        build_report("sram8t.toml", run, tmp_path, run_name="test run")
    (run / "faults" / "past" / "run" / "spec" / "write" / "ss_cold" / "post.log").unlink()
    with pytest.raises(FaultReportError, match="margin_mv was not printed"):
        build_report("sram8t.toml", run, tmp_path, run_name="test run")


def test_patch_without_its_warning_fails(tmp_path):
    run = make_run(tmp_path)
    (tmp_path / "missed.patch").write_text("--- a/x\n+++ b/x\n")
    with pytest.raises(FaultReportError, match="does not begin with 'deliberate test bug:'"):
        build_report("sram8t.toml", run, tmp_path, run_name="test run")


def test_record_reads_the_catching_check_and_item():
    results = record.fault_results({"checks": {"faults": {"items": [
        {"name": "a", "status": "pass", "text": "caught by drc:array4x4_6t/Gat.c: KLayout: 64 of"},
        {"name": "b", "status": "pass", "text": "caught by lvs"},
        {"name": "c", "status": "open", "text": "no item of spec:x went from pass to fail", "pending": "why"}]}}})
    assert [(result.check, result.item) for result in results] == [("drc", "array4x4_6t/Gat.c"), ("lvs", None),
                                                                   (None, None)]
    assert results[2].pending == "why" and not results[2].caught


def test_record_reads_a_fault_caught_by_its_own_command():
    text = "the command exited with 1 and printed 'isolated NMOS without a closed guard ring'"
    results = record.fault_results({"checks": {"faults": {"items": [
        {"name": "ring", "status": "pass", "text": text}]}}})
    assert (results[0].check, results[0].item) == ("command", "exit 1, printed 'isolated NMOS without a closed "
                                                              "guard ring'")
    with pytest.raises(record.RecordError, match="says it was caught"):
        record.fault_results({"checks": {"faults": {"items": [{"name": "ring", "status": "fail", "text": text}]}}})
    with pytest.raises(record.RecordError, match="does not say what caught"):
        record.fault_results({"checks": {"faults": {"items": [
            {"name": "ring", "status": "pass", "text": "the command exited with 0 and printed 'x'"}]}}})


# the committed case: the swing sweep of the extracted access device at tt and both write margins
# of that corner, from the sign-off run that doc/faults.rst names

def test_pullup_shift_by_hand_at_tt():
    case = tomllib.loads((CASES / "pullup_tt.toml").read_text())
    gate, current, held = swing.read_sweep(CASES / "pullup_tt_swing.txt")
    result = swing.subthreshold_swing(gate, current, case["temp"], case["vdd"], held)
    predicted = result.slope_factor * swing.thermal_voltage(case["temp"]) * math.log(4) * 1e3
    simulated = case["clean_mv"] - case["faulted_mv"]
    assert simulated > 0
    assert 1 / report.AGREEMENT <= simulated / predicted <= report.AGREEMENT
    # a doubled or halved hand figure falls outside the band here
    assert not 1 / report.AGREEMENT <= simulated / (2 * predicted) <= report.AGREEMENT
    assert not 1 / report.AGREEMENT <= simulated / (predicted / 2) <= report.AGREEMENT


def test_every_planted_fault_is_in_the_committed_report():
    with open(ROOT / "signoff" / "sram8t.toml", "rb") as stream:
        faults = tomllib.load(stream)["fault"]
    text = (ROOT / "doc" / "faults.rst").read_text()
    for fault in faults:
        assert f"``{fault['name']}``" in text, fault["name"]
        patch = (ROOT / fault["patch"]).read_text()
        assert patch.startswith("deliberate test bug:"), fault["patch"]


def write_draw(folder, rows, seed=7):
    folder.mkdir()
    (folder / "faults.json").write_text(json.dumps({"seed": seed, "sources": {
        "cellx": {"gds": "build/gds/cellx.gds", "sha256": "0123"}}}))
    lines = ["name,change,result,class,reason"] + [",".join(row) for row in rows]
    (folder / "table.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_draw_counts_and_survivors(tmp_path):
    folder = write_draw(tmp_path / "draw", [("f01", "cut", "caught", "", ""),
                                            ("f02", "tap contact", "survived", "no electrical change", "spare"),
                                            ("f03", "label", "survived", "real hole", "dn moved"),
                                            ("f04", "via", "not run", "", "")])
    draw = report.read_draw(folder)
    assert (draw["seed"], draw["count"], draw["caught"], draw["not_run"]) == (7, 4, 1, 1)
    assert [row[0] for row in draw["survivors"]] == ["f02", "f03"]
    assert [row[0] for row in draw["holes"]] == ["f03"]
    run = make_run(tmp_path)
    data = build_report("sram8t.toml", run, tmp_path, run_name="test run", draw=folder)
    text = render(data)
    assert "make fault-draw SEED=7 COUNT=4" in text
    assert "1 of the survivors are real holes" in text
    assert "layouts other than those of the sign-off run above" in text


def test_unfinished_or_garbled_draw_fails(tmp_path):
    with pytest.raises(FaultReportError, match="did not finish"):
        report.read_draw(tmp_path)
    folder = write_draw(tmp_path / "odd", [("f01", "cut", "maybe", "", "")])
    with pytest.raises(FaultReportError, match="unknown results maybe"):
        report.read_draw(folder)
    (folder / "table.csv").write_text("name,result\nf01,caught\n")
    with pytest.raises(FaultReportError, match="lacks the columns"):
        report.read_draw(folder)
    (folder / "faults.json").write_text("{seed")
    with pytest.raises(FaultReportError, match="not a readable draw"):
        report.read_draw(folder)
