import csv
import math
import os
import shutil
import subprocess
import sys

import pytest

from nousel.mc import crosscheck, samples
from nousel.mc.__main__ import LIMIT_NAMES
from nousel.mc.report import write_report
from nousel.mc.samples import CELLS, Outcome, Sample, netlists, run_sample, run_samples, samples_of
from nousel.mc.summary import summarise
from nousel.netlist import ROOT
from nousel.sizing.cells import Corner, SizingError, load_spec
from nousel.sizing.simulate import models

CASES = ROOT / "tests" / "cases" / "mc"
TT = Corner("tt", "tt", 0.6, 27.0)
SS = Corner("ss_cold", "ss", 0.6, -40.0)




def outcome(seed, value=None, reason=None, bench="hold", corner=TT, cell="bitcell8t"):
    return Outcome(Sample(cell, bench, corner, seed, None), value, reason)


def outcomes_of(values):
    return [outcome(seed, value) for seed, value in enumerate(values, 1)]


# statistics

def test_statistics_by_hand():
    summary = summarise(outcomes_of([100.0, 110.0, 120.0, 130.0]), 50)
    sigma = math.sqrt((15 ** 2 + 5 ** 2 + 5 ** 2 + 15 ** 2) / 3)
    assert summary.count == 4
    assert summary.mean == pytest.approx(115.0)
    assert summary.sigma == pytest.approx(sigma)
    assert summary.sigma == pytest.approx(12.9099, abs=1e-4)
    assert summary.bound == pytest.approx(115.0 - 3 * sigma)
    assert summary.failing == 0 and summary.missing == 0


def test_limits_are_the_specification_rows():
    _, limits, _ = load_spec()
    for cell in CELLS:
        assert {bench: limits[cell][name] for bench, name in LIMIT_NAMES.items()} == \
            {"hold": 120, "dummy_read": 60, "write": 100}


@pytest.mark.parametrize("limit", [120.0, 60.0, 100.0])
def test_failing_count_at_and_past_the_limit(limit):
    summary = summarise(outcomes_of([limit, limit - 0.001, limit + 0.001]), limit)
    assert summary.failing == 1

    assert summarise(outcomes_of([limit, limit]), limit).failing == 0
    assert summarise(outcomes_of([limit - 0.001, limit - 0.001]), limit).failing == 2


@pytest.mark.parametrize("values, least, seed", [([150.0, 140.0, 160.0], 140.0, 2),
                                                 ([140.0, 150.0, 160.0], 140.0, 1),
                                                 ([160.0, 150.0, 140.0], 140.0, 3)])
def test_least_value_and_its_seed(values, least, seed):
    summary = summarise(outcomes_of(values), 100)
    assert (summary.least, summary.least_seed) == (least, seed)


def test_sample_without_figure_fails_and_is_kept():
    group = outcomes_of([150.0, 130.0]) + [outcome(3, reason="ngspice exited with 1")]
    summary = summarise(group, 100)
    assert summary.count == 2 and summary.missing == 1 and summary.failing == 1
    assert summary.mean == pytest.approx(140.0)

    only_missing = summarise([outcome(1, reason="no data")], 100)
    assert only_missing.count == 0 and only_missing.failing == 1 and math.isnan(only_missing.mean)


def test_report_lists_every_sample_without_figure(tmp_path):
    corners = [TT, SS]
    group = []
    for cell in CELLS:
        for bench in LIMIT_NAMES:
            for corner in corners:
                group += [outcome(seed, 150.0 + seed, cell=cell, bench=bench, corner=corner) for seed in (1, 2, 3)]
    group[4] = outcome(2, reason="run.log:12: Error: no such vector", bench="hold", corner=SS)
    group[-1] = outcome(3, reason="write.txt: no data", cell="bitcell6t", bench="write", corner=SS)
    limits = {cell: {"hold": 120.0, "dummy_read": 60.0, "write": 100.0} for cell in CELLS}
    run = {"date": "today", "commit": "abc1234", "dirty": True, "samples": 3, "runs": len(group),
           "workers": 2, "cores": 2, "load": "0.0", "minutes": "0.1"}
    path = write_report(group, corners, limits, run, None, "signoff was not run", tmp_path)

    text = path.read_text()
    assert "Error: no such vector" in text and "write.txt: no data" in text
    assert "signoff was not run" in text and "do not agree" in text
    with (tmp_path / "mc" / "no_figure.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["cell"], row["bench"], row["corner"], row["seed"]) for row in rows] == \
        [("bitcell8t", "hold", "ss_cold", "2"), ("bitcell6t", "write", "ss_cold", "3")]
    with (tmp_path / "mc" / "bitcell8t_hold.csv").open() as handle:
        values = list(csv.DictReader(handle))
    assert [row["ss_cold"] for row in values] == ["151.000", "", "153.000"]
    assert (tmp_path / "mc" / "bitcell6t_write.png").stat().st_size > 0


# one run

def test_broken_netlist_fails_the_sample(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt bitcell8t bl blb wl cal vdd vss\n"
                       "X0 vss dnb dn vss no_such_model w=0.15u l=0.13u\n.ends bitcell8t\n")
    sample = Sample("bitcell8t", "hold", TT, 1, tmp_path / "run")
    result = run_sample(sample, netlist, models())
    assert result.value is None and result.reason


@pytest.mark.parametrize("bench, files, message", [
    ("hold", {}, "cannot read"),
    ("hold", {"vtc_a.txt": "garbled_vtc.txt", "vtc_b.txt": "garbled_vtc.txt"}, "not a number"),
    ("write", {"write.txt": "cut_write.txt"}, "expected two numbers"),
])
def test_missing_or_garbled_output_fails_the_sample(tmp_path, monkeypatch, bench, files, message):
    def simulate(sample):
        for name, case in files.items():
            shutil.copy(CASES / case, sample.folder / name)

    monkeypatch.setattr(samples, "simulate", simulate)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    result = run_sample(Sample("bitcell8t", bench, TT, 1, tmp_path / "run"), netlist, models())
    assert result.value is None and message in result.reason


def test_unexpected_analysis_error_fails_the_sample(tmp_path, monkeypatch):
    def analyse(sample):
        raise ValueError("array of zero size")

    monkeypatch.setattr(samples, "simulate", lambda sample: None)
    monkeypatch.setattr(samples, "analyse", analyse)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    result = run_sample(Sample("bitcell8t", "hold", TT, 1, tmp_path / "run"), netlist, models())
    assert result.value is None and result.reason == "ValueError: array of zero size"


def test_stale_curves_are_cleared(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("vtc_a.txt", "vtc_b.txt"):
        (folder / name).write_text("0 0.6\n0.6 0\n")
    monkeypatch.setattr(samples, "simulate", lambda sample: None)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    result = run_sample(Sample("bitcell8t", "hold", TT, 1, folder), netlist, models())
    assert result.value is None and "cannot read" in result.reason


def test_another_kit_is_refused(tmp_path, monkeypatch, extracted):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SizingError, match="nokit"):
        run_samples(samples_of(tmp_path, ["bitcell8t"], ["hold"], [TT], [1]), extracted)


# ngspice

def test_two_seeds_of_the_extracted_8t(tmp_path, extracted):
    group = samples_of(tmp_path, ["bitcell8t"], ["hold"], [TT], [1, 2])
    results = run_samples(group, extracted, jobs=2)
    assert [result.seed for result in results] == [1, 2]
    assert all(result.reason is None for result in results)
    first, second = (result.value for result in results)
    assert 120 < first < 400 and 120 < second < 400 and first != second

    deck = (tmp_path / "bitcell8t" / "hold" / "tt" / "seed_2" / "run.sp").read_text()
    assert "mos_tt_mismatch" in deck and ".option seed=2" in deck
    assert "hold static noise margin of bitcell8t" in deck.splitlines()[0]


def test_seed_one_agrees_with_the_signoff_tool(tmp_path, extracted):
    sample = Sample(crosscheck.CELL, crosscheck.BENCH, TT, crosscheck.SEED, tmp_path / "run")
    result = run_sample(sample, extracted[crosscheck.CELL], models())
    comparison = crosscheck.compare(result.value, extracted[crosscheck.CELL])
    assert comparison.same_netlist
    assert abs(comparison.difference) <= 1.0

    # the header is the one the tool writes, but for its title line
    theirs = [line.strip() for line in (comparison.folder / "run.sp").read_text().splitlines()[1:12]]
    ours = [line.strip() for line in (sample.folder / "run.sp").read_text().splitlines()[1:12]]
    assert ours == theirs
