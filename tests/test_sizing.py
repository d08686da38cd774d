import math
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from nousel.analysis import snm
from nousel.netlist import ROOT
from nousel.sizing import simulate, study
from nousel.sizing.cells import Corner, Point, SizingError, load_spec, point_of_table
from nousel.sizing.simulate import Job, levels, printed, render_deck
from nousel.tech import RuleError

CASES = Path(__file__).parent / "cases" / "sizing"
TT = Corner("tt", "tt", 0.6, 27.0)
SS = Corner("ss_cold", "ss", 0.6, -40.0)
FIRST_8T = {"pullup": (150, 130), "pass": (150, 130), "pulldown": (150, 130), "access": (300, 130)}



def test_width_below_the_kit_minimum_names_act_a():
    point = Point.of("bitcell8t", dict(FIRST_8T, access=(145, 130)))
    with pytest.raises(RuleError) as error:
        point.table
    assert error.value.rule == "Act.a"
    assert "access" not in str(error.value) and "n3 width of 145 nm" in str(error.value)


def test_width_off_grid_names_grid():
    with pytest.raises(RuleError) as error:
        Point.of("bitcell8t", dict(FIRST_8T, pullup=(152, 130))).table
    assert error.value.rule == "grid"


def test_point_needs_every_class():
    with pytest.raises(SizingError, match="pass"):
        Point.of("bitcell6t", FIRST_8T)


def test_committed_tables_are_points():
    assert point_of_table("bitcell8t").cell == "bitcell8t"
    assert dict(point_of_table("bitcell6t").sizes).keys() == {"pullup", "pulldown", "access"}


def test_spec_rows_give_the_limits():
    corners, limits, mismatch = load_spec()
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert limits["bitcell8t"] == {"hold": 120, "read": 60, "write": 100, "pulse": 100}
    assert mismatch["bitcell8t"] == (10, 40)


def test_spec_without_a_limit_fails():
    with pytest.raises(SizingError, match="write_6t.margin_mv"):
        load_spec(CASES / "no_limit.toml")


def test_levels_of_both_cells():
    assert levels("bitcell8t", 0.6)["write_wl"] == "0.78"
    assert levels("bitcell8t", 0.6)["nvgg"] == "-0.54"
    assert levels("bitcell6t", 0.6)["write_wl"] == "0.6"
    assert levels("bitcell6t", 0.6)["read_bl"] == "0.55"


def test_deck_takes_corner_and_seed(tmp_path):
    point = Point.of("bitcell8t", FIRST_8T)
    deck = render_deck(Job(point, SS, tmp_path, ("read",), seed=3))
    assert "cornerMOSlv.lib mos_ss_mismatch" in deck
    assert ".option seed=3" in deck and ".temp -40.0" in deck
    assert "xdut bl blb wl cal vdd vss bitcell8t" in deck
    assert "hold_a.txt" not in deck and "read_a.txt" in deck
    six = render_deck(Job(point_of_table("bitcell6t"), TT, tmp_path, ("hold",)))
    assert "xdut bl blb wl vdd vss bitcell6t" in six and "vcal" not in six and ".option seed" not in six


def test_deck_refuses_another_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SizingError, match="nokit"):
        render_deck(Job(point_of_table("bitcell8t"), TT, tmp_path, ("hold",)))


@pytest.mark.parametrize("text,message", [
    ("iread_ua = 1.5\n", None),
    ("nothing here\n", "0 times"),
    ("iread_ua = 1.5\niread_ua = 1.6\n", "2 times"),
    ("iread_ua = lots\n", "not a number"),
])
def test_printed_figure(text, message):
    if message is None:
        assert printed(text, "iread_ua", "log") == 1.5
    else:
        with pytest.raises(SizingError, match=message):
            printed(text, "iread_ua", "log")


def fake(figures, pitch=1.0):
    result = study.Result(Point.of("bitcell6t", {"pullup": (150, 130), "pulldown": (150, 130),
                                                  "access": (150, 130)}), figures)
    result.area = {"pitch_um2": pitch}
    return result


def corners_of(*values):
    return {name: dict(value) for name, value in zip(("a", "b"), values)}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_and_score_pick_the_least(order):
    low = {"hold": 130.0, "read": 90.0, "current": 1.0}
    high = {"hold": 250.0, "read": 70.0, "current": 2.0}
    pair = (low, high) if order == 0 else (high, low)
    result = fake(corners_of(*pair))
    assert result.worst("hold") == (130.0, "a" if order == 0 else "b")
    assert result.worst("read")[0] == 70.0
    assert result.score({"hold": 120, "read": 60}) == pytest.approx(130 / 120)


@pytest.mark.parametrize("current,feasible", [(0.0999, False), (0.1, True)])
def test_read_current_floor(current, feasible):
    figures = {"hold": 200.0, "read": 100.0, "current": current}
    assert fake(corners_of(figures, figures)).feasible() is feasible


def test_unmeasured_point_is_never_feasible():
    result = fake({"a": {"hold": 200.0, "read": 100.0, "current": 1.0}, "b": {"error": "ngspice exited with 1"}})
    assert not result.feasible()
    with pytest.raises(SizingError, match="not measured"):
        result.score({"hold": 120})


def test_choice_takes_the_smallest_area_in_the_band():
    limits = {"hold": 100}
    best = fake({"a": {"hold": 200.0, "current": 1.0}})
    near_small = fake({"a": {"hold": 191.0, "current": 1.0}})
    outside_smaller = fake({"a": {"hold": 189.0, "current": 1.0}})
    areas = {id(best): 9.0, id(near_small): 8.0, id(outside_smaller): 7.0}
    results = [outside_smaller, best, near_small]
    for result in results:
        result.point = Point.of("bitcell6t", {"pullup": (150, 130), "pulldown": (150, 130),
                                              "access": (150 + 50 * results.index(result), 130)})
    by_point = {result.point: areas[id(result)] for result in results}
    band = study.choose(results, limits, None, area=lambda point, folder: {"pitch_um2": by_point[point]})
    assert band == [near_small, best]


def schematic_job(tmp_path, point, corner, analyses):
    return Job(point, corner, tmp_path / corner.name, analyses)


def test_broken_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "render_cell", lambda table: ".subckt bitcell8t bl blb wl cal vdd vss\n"
                        "Xp1 pn dnb vdd vdd no_such_model w=0.15u l=0.13u\n.ends\n")
    with pytest.raises(SizingError):
        simulate.evaluate(schematic_job(tmp_path, point_of_table("bitcell8t"), TT, ("hold",)))


def test_hold_agrees_with_the_signoff_bench(tmp_path):
    point = point_of_table("bitcell8t")
    job = schematic_job(tmp_path, point, TT, ("hold",))
    hold = simulate.evaluate(job)["hold"]

    # the signoff deck, given the models that signoff would supply
    bench = (ROOT / "benches" / "hold.sp").read_text().splitlines()
    header = [bench[0], f".lib {simulate.models().as_posix()}/cornerMOSlv.lib mos_tt", ".temp 27",
              ".param vdd=0.6", ".include cell.spice"]
    (job.folder / "bench.sp").write_text("\n".join(header + bench[1:]) + "\n")
    subprocess.run(["ngspice", "-b", "bench.sp"], cwd=job.folder, check=True, capture_output=True)
    curves = snm.read_curve(job.folder / "vtc_a.txt"), snm.read_curve(job.folder / "vtc_b.txt")
    assert 1e3 * snm.static_noise_margin(*curves, 0.6) == pytest.approx(hold, abs=0.5)


TRANSIENT = """
vvdd vdd 0 0.6
vvss vss 0 0
vbl bl 0 {bl}
vblb blb 0 0.6
vwl wl 0 pwl(0 0 1n 0 1.05n 0.78)
vcal cal 0 pwl(0 0 1n 0 1.05n -0.54)
.nodeset v(xdut.dn)=0.6 v(xdut.dnb)=0
.control
set num_threads=1
tran 1n 2u
let dn_end = v(xdut.dn)[length(v(xdut.dn)) - 1]
print dn_end
.endc
.end
"""


def test_write_trip_agrees_with_a_transient_write(tmp_path):
    # the trip of the dc sweep, checked by a 2 us write either side of it
    point = point_of_table("bitcell8t")
    job = schematic_job(tmp_path, point, TT, ("write",))
    trip = simulate.evaluate(job)["write"] / 1e3
    assert 0.1 < trip < 0.5
    ends = {}
    for offset in (-0.015, 0.015):
        deck = (f"write transient\n.lib {simulate.models().as_posix()}/cornerMOSlv.lib mos_tt\n.temp 27\n"
                f".include cell.spice\nxdut bl blb wl cal vdd vss bitcell8t\n"
                + TRANSIENT.format(bl=f"{trip + offset:.4f}"))
        (job.folder / "transient.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "transient.sp"], cwd=job.folder, check=True,
                             capture_output=True, text=True).stdout
        ends[offset] = printed(log, "dn_end", "transient")
    # wl stays on, so a written dn rests at the ratio of n1 against the access path
    assert ends[-0.015] < 0.3 < ends[0.015]
    assert ends[0.015] > 0.55


@pytest.mark.parametrize("cell,sizes", [
    ("bitcell8t", dict(FIRST_8T, pulldown=(300, 130))),
    ("bitcell6t", {"pullup": (150, 130), "pulldown": (300, 130), "access": (150, 130)}),
])
def test_wide_pulldown_under_narrow_pullup_is_drawn(tmp_path, cell, sizes):
    # the shared inverter gates take the narrow pitch in both rows
    area = study.area_of(Point.of(cell, sizes), tmp_path)
    assert area["pitch_um2"] > 0 and area["bbox_um2"] > area["pitch_um2"]


def test_mixed_lengths_are_not_drawn(tmp_path):
    area = study.area_of(Point.of("bitcell8t", dict(FIRST_8T, access=(300, 160))), tmp_path)
    assert "one length" in area["reason"]


@pytest.mark.parametrize("cell", ["bitcell8t", "bitcell6t"])
def test_size_tables_carry_the_sizing_choice(cell):
    with (ROOT / "doc" / "sizing" / "choice.toml").open("rb") as handle:
        choice = tomllib.load(handle)[cell]
    sizes = {name: tuple(round(value * 1000) for value in pair) for name, pair in choice.items()}
    assert point_of_table(cell) == Point.of(cell, sizes)


def test_mismatch_bound_is_the_least_corner_and_a_lost_sample_rejects():
    from nousel.sizing.report import mismatch_bound
    low, high = {"bound": 20.0, "failed": 0}, {"bound": 80.0, "failed": 0}
    assert mismatch_bound({"a": low, "b": high}) == "20.0"
    assert mismatch_bound({"a": high, "b": low}) == "20.0"
    assert mismatch_bound({"a": high, "b": {"bound": -math.inf, "failed": 1}}).startswith("rejected")
    assert mismatch_bound(None) == "not run"


@pytest.mark.parametrize("order", [0, 1])
def test_sweep_table_names_the_best_point(order):
    from nousel.sizing.report import sweep_table
    base = {"pullup": (150, 130), "pulldown": (150, 130), "access": (300, 130)}
    narrow, wide = fake(corners_of({"hold": 150.0, "current": 1.0})), fake(corners_of({"hold": 240.0, "current": 1.0}))
    narrow.point = Point.of("bitcell6t", base)
    wide.point = Point.of("bitcell6t", dict(base, pullup=(200, 130)))
    pair = [narrow, wide] if order == 0 else [wide, narrow]
    chosen = study.CellStudy("bitcell6t", narrow, [], [], {}, narrow, {}, {})
    table = sweep_table(chosen, {"hold": 120}, {"pullup": pair}, 0)
    assert table["best"] == {"score": "2.00", "name": "pullup", "value": "0.20"}
    assert table["values"] == ["0.15", "0.20"]
    assert table["rows"][0]["scores"] == ["1.25*", "2.00"]
