import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from nousel.rules import CHECKS, LIMITS, CheckError, check
from nousel.rules import command, latchup
from nousel.rules.distance import farthest, segment_distances
from nousel.tech import RULES, gds_layer

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"


def write(path, shapes, name="TOP", extra_cells=(), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    scale = db.ICplxTrans(0.001 / dbu)
    cell = layout.create_cell(name)
    for other in extra_cells:
        layout.create_cell(other)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*gds_layer(layer))).insert(shape.transformed(scale))
    layout.write(str(path))
    return path


def moved(shapes, trans):
    return [(layer, shape.transformed(trans)) for layer, shape in shapes]


def run_rules(*arguments):
    return subprocess.run([sys.executable, "-m", "nousel.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# latch-up layouts

def tie(x=0, y=0, size=1000, margin=100):
    return [("Activ", db.Box(x, y, x + size, y + size)),
            ("pSD", db.Box(x - margin, y - margin, x + size + margin, y + size + margin))]


def nplus(left, bottom, right, top):
    return [("Activ", db.Box(left, bottom, right, top))]


def reach_case(far, x=0, y=0, length=300):
    """A tie and an N+ box to its right whose far edge is far nm from the tie."""
    return tie(x, y) + nplus(x + 1000 + far - length, y, x + 1000 + far, y + 1000)


def corner_case(dx, dy, x=0, y=0):
    """A tie and an N+ box whose far corner is (dx, dy) from the tie's top right corner."""
    corner = (x + 1000 + dx, y + 1000 + dy)
    return tie(x, y) + nplus(corner[0] - 300, corner[1] - 300, *corner)


ROTATIONS = [db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270, db.Trans.M0, db.Trans.M90]


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("far, fails", [(20005, True), (19995, False), (20000, False)])
def test_latchup_axis_aligned(tmp_path, rotation, far, fails):
    path = write(tmp_path / "lu.gds", moved(reach_case(far), db.Trans(rotation, 0, 0)))
    result = check("latchup", path)
    assert result.passed is not fails
    assert result.value == pytest.approx(far, abs=1e-6)
    assert f"{far / 1000:.3f} um" in result.figure
    assert len(result.violations) == int(fails)


@pytest.mark.parametrize("rotation", ROTATIONS)
@pytest.mark.parametrize("dx, dy, fails", [
    (12003, 16004, True),
    (11997, 15996, False),
    (14146, 14146, True),
    (14139, 14139, False),
])
def test_latchup_diagonal(tmp_path, rotation, dx, dy, fails):
    path = write(tmp_path / "lu.gds", moved(corner_case(dx, dy), db.Trans(rotation, 0, 0)))
    result = check("latchup", path)
    assert result.passed is not fails
    assert result.value == pytest.approx(math.hypot(dx, dy), abs=1e-6)


def test_latchup_judges_the_far_end_of_a_strip(tmp_path):
    # near end 5 um from the tie, far end 30 um
    path = write(tmp_path / "lu.gds", tie() + nplus(6000, 0, 31000, 1000))
    result = check("latchup", path)
    assert not result.passed
    assert result.value == pytest.approx(30000)
    assert "30.000 um" in result.violations[0].text


@pytest.mark.parametrize("length, fails", [(40010, True), (39990, False)])
def test_latchup_strip_between_two_ties(tmp_path, length, fails):
    # butted, so pSD must stop at the tie edge to leave the whole strip N+
    shapes = tie(margin=0) + nplus(1000, 200, 1000 + length, 800) + tie(1000 + length, 0, margin=0)
    path = write(tmp_path / "lu.gds", shapes)
    result = check("latchup", path)
    assert result.passed is not fails
    assert result.value == pytest.approx(length / 2, abs=1e-6)


@pytest.mark.parametrize("order", ["near first", "far first", "mirrored"])
def test_latchup_reports_the_larger_of_two_violations(tmp_path, order):
    near = reach_case(21000)
    far = reach_case(23000, x=200_000)
    shapes = near + far if order == "near first" else far + near
    if order == "mirrored":
        shapes = moved(shapes, db.Trans(db.Trans.M90, 0, 0))
    result = check("latchup", write(tmp_path / "lu.gds", shapes))
    assert not result.passed
    assert result.value == pytest.approx(23000)
    assert "23.000 um" in result.figure
    assert len(result.violations) == 2
    assert "23.000 um" in result.violations[0].text and "21.000 um" in result.violations[1].text


def test_latchup_without_tie_fails(tmp_path):
    result = check("latchup", write(tmp_path / "lu.gds", nplus(0, 0, 1000, 1000)))
    assert not result.passed
    assert "no pSD tie" in result.figure
    assert "no pSD tie" in result.violations[0].text


def test_latchup_without_nplus_passes(tmp_path):
    shapes = tie() + [("NWell", db.Box(5000, -1000, 9000, 2000))] + nplus(6000, 0, 8000, 1000)
    result = check("latchup", write(tmp_path / "lu.gds", shapes))
    assert result.passed
    assert result.figure == "no N+ Activ outside NWell"


def test_latchup_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie() + [("NWell", db.Box(-500, -500, 1500, 1500))] + nplus(3000, 0, 4000, 1000)
    result = check("latchup", write(tmp_path / "lu.gds", shapes))
    assert not result.passed
    assert "no pSD tie" in result.figure


def test_latchup_gate_poly_over_a_tie_is_no_tie(tmp_path):
    shapes = reach_case(19800)
    assert check("latchup", write(tmp_path / "bare.gds", shapes)).passed

    covered = shapes + [("GatPoly", db.Box(500, -200, 1200, 1200))]
    result = check("latchup", write(tmp_path / "covered.gds", covered))
    assert not result.passed
    assert result.value == pytest.approx(20300)


def test_farthest_point_against_dense_sampling():
    # the farthest point is inside, equally far from three ties, one of them turned
    def outline(corners):
        corners = np.array(corners, dtype=float)
        return np.stack([corners, np.roll(corners, -1, axis=0)], axis=1)

    ties = [outline([[-500, 26500], [500, 26500], [500, 27500], [-500, 27500]]),
            outline([[-24000, -14000], [-23000, -14000], [-23000, -13000], [-24000, -13000]]),
            outline([[22000, -15000], [24000, -13500], [23400, -12700], [21400, -14200]])]
    segments = np.vstack(ties)
    square = np.array([[-18000, -18000], [18000, -18000], [18000, 18000], [-18000, 18000]], dtype=float)
    distance, where = farthest([square], segments)

    steps = np.linspace(-18000, 18000, 721)
    grid = np.array(np.meshgrid(steps, steps)).reshape(2, -1).T
    sampled = segment_distances(grid, segments).min(axis=1).max()
    assert sampled <= distance + 1e-6
    assert distance <= sampled + 50 / math.sqrt(2)
    assert np.all(np.abs(where) < 17000)
    for outline_segments in ties:
        assert segment_distances(where[None, :], outline_segments).min() == pytest.approx(distance, abs=1e-6)


# wide-line layouts

def line_pair(layer, width, space, run=5000, length=5000, neighbour=200, x=0, y=0):
    """A line of the given width and a narrow neighbour above it that runs alongside for run nm."""
    start = x + length - run
    return [(layer, db.Box(x, y, x + length, y + width)),
            (layer, db.Box(start, y + width + space, start + length, y + width + space + neighbour))]


WIDE_CASES = [
    # layer, width, space, run, neighbour, rule that fails or None
    ("Metal2", 395, 235, 5000, 200, "Mn.e"),
    ("Metal2", 395, 245, 5000, 200, None),
    ("Metal2", 390, 235, 5000, 200, None),
    ("Metal2", 395, 235, 1000, 200, None),
    ("Metal2", 395, 235, 1005, 200, "Mn.e"),
    ("Metal3", 395, 235, 5000, 200, "Mn.e"),
    ("Metal4", 395, 245, 5000, 200, None),
    ("Metal5", 395, 235, 5000, 200, "Mn.e"),
    ("Metal1", 305, 215, 5000, 200, "M1.e"),
    ("Metal1", 305, 225, 5000, 200, None),
    ("Metal1", 300, 215, 5000, 200, None),
    ("Metal1", 305, 215, 1000, 200, None),
    ("Metal1", 305, 215, 1005, 200, "M1.e"),
    ("Metal1", 10005, 595, 20000, 200, "M1.f"),
    ("Metal1", 10005, 605, 20000, 200, None),
    ("Metal1", 10000, 595, 20000, 200, None),
    ("Metal1", 10005, 595, 10000, 200, None),
    ("Metal1", 10005, 595, 10005, 200, "M1.f"),
    ("Metal4", 10005, 595, 20000, 200, "Mn.f"),
    ("Metal3", 10005, 605, 20000, 200, None),
    ("TopMetal2", 5005, 4995, 60000, 2000, "TM2.bR"),
    ("TopMetal2", 5005, 5005, 60000, 2000, None),
    ("TopMetal2", 5000, 4995, 60000, 2000, None),
    ("TopMetal2", 5005, 4995, 50000, 2000, None),
    ("TopMetal2", 5005, 4995, 50005, 2000, "TM2.bR"),
]


def wide_case_id(case):
    layer, width, space, run, _, rule = case
    return f"{layer}-w{width}-s{space}-r{run}-{rule or 'pass'}"


@pytest.mark.parametrize("case", WIDE_CASES, ids=[wide_case_id(case) for case in WIDE_CASES])
def test_wide_spacing(tmp_path, case):
    layer, width, space, run, neighbour, rule = case
    path = write(tmp_path / "wide.gds", line_pair(layer, width, space, run, run + 5000, neighbour))
    result = check("wide_spacing", path)
    assert result.passed is (rule is None)
    assert [(violation.rule, violation.layer) for violation in result.violations] == ([(rule, layer)] if rule else [])
    if rule:
        assert result.value[rule, layer] == space
        assert f"{space / 1000:.3f} um" in result.violations[0].text
        assert LIMITS[rule].citation in result.violations[0].text


def test_wide_spacing_figure_when_passing(tmp_path):
    result = check("wide_spacing", write(tmp_path / "wide.gds", line_pair("Metal2", 395, 245)))
    assert result.passed
    assert result.value == {("Mn.e", "Metal2"): 245}
    assert "Metal2 0.245 um" in result.figure
    assert "Metal1 no wide line" in result.figure


def test_wide_spacing_far_neighbour_is_found(tmp_path):
    result = check("wide_spacing", write(tmp_path / "wide.gds", line_pair("Metal3", 800, 3100)))
    assert result.passed
    assert result.value == {("Mn.e", "Metal3"): 3100}


def test_wide_spacing_without_wide_line(tmp_path):
    result = check("wide_spacing", write(tmp_path / "wide.gds", line_pair("Metal2", 200, 210)))
    assert result.passed
    assert result.value == {}
    assert result.figure.startswith("no wide line on Metal1")


def test_wide_line_without_neighbour(tmp_path):
    result = check("wide_spacing", write(tmp_path / "wide.gds", [("Metal4", db.Box(0, 0, 5000, 400))]))
    assert result.passed
    assert result.value == {("Mn.e", "Metal4"): None}
    assert "Metal4 no neighbour" in result.figure


@pytest.mark.parametrize("order", ["narrow first", "wide first", "mirrored"])
def test_wide_spacing_reports_the_smaller_of_two_spaces(tmp_path, order):
    narrow = line_pair("Metal2", 395, 215)
    wider = line_pair("Metal2", 395, 230, x=50_000)
    shapes = narrow + wider if order == "narrow first" else wider + narrow
    if order == "mirrored":
        shapes = moved(shapes, db.Trans(db.Trans.M0, 0, 0))
    result = check("wide_spacing", write(tmp_path / "wide.gds", shapes))
    assert not result.passed
    assert result.value["Mn.e", "Metal2"] == 215
    assert "Metal2 0.215 um" in result.figure
    assert len(result.violations) == 2
    assert "0.215 um" in result.violations[0].text and "0.230 um" in result.violations[1].text


def test_wide_line_table_matches_the_rules():
    assert [limit.rule for limit in LIMITS.values()] == ["M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR", "LU.b"]
    for limit in LIMITS.values():
        assert limit.citation == f"SG13G2 Layout Rules, section {RULES[limit.rule].section}"
    assert [LIMITS[name].value for name in ("M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR", "LU.b")] == [
        220, 600, 240, 600, 5000, 20000]


@pytest.mark.parametrize("name, shapes, figure", [
    ("latchup", reach_case(20005), 20005),
    ("wide_spacing", line_pair("Metal2", 395, 235), {("Mn.e", "Metal2"): 235}),
])
def test_figures_do_not_depend_on_the_database_unit(tmp_path, name, shapes, figure):
    for dbu in (0.001, 0.0005):
        result = check(name, write(tmp_path / f"{dbu}.gds", shapes, dbu=dbu))
        assert not result.passed
        assert result.value == pytest.approx(figure)


# guard-ring layouts

def bars(outer, inner, gap=0):
    """Four bars between two boxes, as a closed ring, or with a gap in the right bar."""
    left, bottom, right, top = outer
    inner_left, inner_bottom, inner_right, inner_top = inner
    pieces = [db.Box(left, bottom, right, inner_bottom), db.Box(left, inner_top, right, top),
              db.Box(left, inner_bottom, inner_left, inner_top)]
    if gap:
        middle = (inner_bottom + inner_top) // 2
        pieces += [db.Box(inner_right, inner_bottom, right, middle - gap // 2),
                   db.Box(inner_right, middle + gap // 2, right, inner_top)]
    else:
        pieces.append(db.Box(inner_right, inner_bottom, right, inner_top))
    return pieces


def isolated_nmos(nwell_gap=0, tap_gap=0, nwell=True, tap=True, nbulay=(-8000, -8000, 8000, 8000)):
    shapes = []
    if nwell:
        shapes += [("NWell", piece) for piece in bars((-10000, -10000, 10000, 10000), (-6000, -6000, 6000, 6000),
                                                      nwell_gap)]
    if tap:
        shapes += [("Activ", piece) for piece in bars((-9000, -9000, 9000, 9000), (-7500, -7500, 7500, 7500),
                                                      tap_gap)]
    if nbulay:
        shapes.append(("nBuLay", db.Box(*nbulay)))
    # the device at (2.000, 1.000) and a ptap beside it
    shapes += [("Activ", db.Box(1000, 500, 3000, 1500)), ("GatPoly", db.Box(1935, 200, 2065, 1800)),
               ("Activ", db.Box(-4000, -4000, 4000, -3500)), ("pSD", db.Box(-4100, -4100, 4100, -3400))]
    return shapes


def test_guard_ring_closed_passes(tmp_path):
    result = check("guard_ring", write(tmp_path / "ring.gds", isolated_nmos()))
    assert result.passed
    assert result.value == 1


@pytest.mark.parametrize("shapes, message", [
    (isolated_nmos(nwell_gap=1000), "no closed NWell ring around it"),
    (isolated_nmos(tap_gap=1000), "no closed N+ tap ring inside the NWell ring"),
    (isolated_nmos(nwell=False, tap=False), "no closed NWell ring around it"),
    (isolated_nmos(nbulay=(-6000, -6000, 6000, 6000)), "nBuLay does not reach under the NWell ring"),
    (isolated_nmos(nbulay=(-5000, -8000, 8000, 8000)), "nBuLay does not cover the p-well inside the NWell ring"),
], ids=["nwell gap", "tap gap", "no ring", "nbulay short of the ring", "nbulay short of the hole"])
def test_guard_ring_faults(tmp_path, shapes, message):
    result = check("guard_ring", write(tmp_path / "ring.gds", shapes))
    assert not result.passed
    assert [violation.text for violation in result.violations] == [f"isolated NMOS at (2.000, 1.000): {message}"]
    assert "1 of 1 isolated NMOS" in result.figure


def test_guard_ring_ignores_a_device_off_nbulay(tmp_path):
    result = check("guard_ring", write(tmp_path / "ring.gds", isolated_nmos(nwell=False, tap=False, nbulay=None)))
    assert result.passed
    assert result.figure == "no isolated NMOS"


# files that cannot be checked

@pytest.fixture
def broken(tmp_path):
    random = np.random.default_rng(5).bytes(4000)
    (tmp_path / "random.gds").write_bytes(random)
    (tmp_path / "truncated.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + random)
    (tmp_path / "empty.gds").write_bytes(b"")
    write(tmp_path / "good.gds", reach_case(1000), name="GOOD")
    return tmp_path


UNREADABLE = [
    ("missing.gds", None, "no such file"),
    ("good.gds", "nokit", "no cell named nokit"),
    ("random.gds", None, "not a GDS file"),
    ("truncated.gds", None, "not a readable GDS file"),
    ("empty.gds", None, "not a GDS file"),
]


@pytest.mark.parametrize("name, cell, message", UNREADABLE)
@pytest.mark.parametrize("rule", CHECKS)
def test_unreadable_input_raises(broken, rule, name, cell, message):
    with pytest.raises(CheckError) as error:
        check(rule, broken / name, cell)
    assert message in str(error.value)


@pytest.mark.parametrize("rules", [None, ["latchup"], ["wide_spacing"], ["guard_ring"]])
@pytest.mark.parametrize("name, cell, message", UNREADABLE)
def test_unreadable_input_fails_the_command(broken, capsys, rules, name, cell, message):
    arguments = [str(broken / name)] + (["--cell", cell] if cell else [])
    assert command.main(arguments, rules=rules) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and message in lines[0] and str(broken / name) in lines[0]


def test_unreadable_input_fails_the_command_line(broken):
    result = run_rules(broken / "missing.gds", broken / "random.gds", broken / "truncated.gds", broken / "empty.gds")
    assert (result.returncode, result.stdout) == (2, "")
    lines = result.stderr.splitlines()
    assert len(lines) == 4
    assert lines[0] == f"rules: {broken / 'missing.gds'}: no such file"
    assert lines[1] == f"rules: {broken / 'random.gds'}: not a GDS file (it does not start with a GDSII header record)"
    assert lines[2].startswith(f"rules: {broken / 'truncated.gds'}: not a readable GDS file (")
    assert lines[3] == f"rules: {broken / 'empty.gds'}: not a GDS file (it does not start with a GDSII header record)"

    result = run_rules("--cell", "nokit", broken / "good.gds")
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr == f"rules: {broken / 'good.gds'}: no cell named nokit\n"


@pytest.mark.parametrize("rule", CHECKS)
def test_unreadable_input_fails_each_rule(broken, rule):
    result = run_rules("--rule", rule, broken / "missing.gds")
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr == f"rules: {broken / 'missing.gds'}: no such file\n"


def test_command_runs_every_rule_on_every_file(broken):
    result = run_rules(broken / "good.gds", broken / "missing.gds", broken / "good.gds")
    assert result.returncode == 2
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines] == [[name, "pass"] for name in CHECKS] * 2
    assert "no such file" in result.stderr


def test_command_exit_status(tmp_path, capsys):
    good = write(tmp_path / "good.gds", reach_case(1000))
    bad = write(tmp_path / "bad.gds", reach_case(20005))
    assert command.main([str(good)]) == 0
    capsys.readouterr()

    assert command.main(["--rule", "latchup", str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"latchup pass {good} TOP: N+ Activ reaches at most 1.000 um")
    assert lines[1].startswith(f"latchup FAIL {bad} TOP: N+ Activ reaches 20.005 um")
    assert lines[2].startswith("  LU.b: N+ Activ")
    assert len(lines) == 3


def test_command_needs_a_cell_name_for_several_top_cells(tmp_path, capsys):
    path = write(tmp_path / "two.gds", reach_case(1000), extra_cells=["SPARE"])
    assert command.main([str(path)]) == 2
    assert "has 2 top cells (SPARE, TOP)" in capsys.readouterr().err
    assert command.main(["--cell", "TOP", str(path)]) == 0


def test_crashed_check_fails(tmp_path, monkeypatch, capsys):
    def crash(top):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(latchup, "judge", crash)
    status = command.main([str(write(tmp_path / "good.gds", reach_case(1000)))])
    captured = capsys.readouterr()
    assert status == 2
    assert "latchup crashed" in captured.err and "ZeroDivisionError" in captured.err
    assert [line.split()[0] for line in captured.out.splitlines()] == ["wide_spacing", "guard_ring"]


# the kit's own deck on the same cases

PITCH = 150_000

# name, shapes, kit rule names expected. Left out on purpose: N+ that starts inside 20 um of its tie and
# ends beyond it (the kit only asks that the diffusion touch the sized tie), diagonal placements within a
# few nm of the limit (the kit sizes ties in 0.5 um octagon steps, which reach up to 21.6 um off the axes),
# and gate poly over a tie (the kit counts it as a tie).
def kit_cases():
    cases = [
        ("lu right past", reach_case(20305), {"LU.b"}),
        ("lu right inside", reach_case(19995), set()),
        ("lu up past", moved(reach_case(20305), db.Trans(db.Trans.R90, 0, 0)), {"LU.b"}),
        ("lu left inside", moved(reach_case(19995), db.Trans(db.Trans.R180, 0, 0)), set()),
        ("lu diagonal past", corner_case(14850, 14850), {"LU.b"}),
        ("lu diagonal inside", corner_case(13200, 13200), set()),
        ("lu no tie", nplus(0, 0, 1000, 1000), {"LU.b"}),
    ]
    for case in WIDE_CASES:
        layer, width, space, run, neighbour, rule = case
        if rule is None:
            expected = set()
        elif rule == "TM2.bR":
            expected = {rule}
        else:
            expected = {f"M{layer[-1]}.{rule[-1]}"}
        cases.append((wide_case_id(case), line_pair(layer, width, space, run, run + 5000, neighbour), expected))
    return cases


KIT_CASES = kit_cases()


NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def kit_flags(report):
    """(rule, x, y) for the centre of every item in a KLayout report database."""
    flags = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        for value in item.iter("value"):
            if "(" not in value.text:
                continue
            numbers = [float(number) for number in NUMBER.findall(value.text.split(":", 1)[1])]
            xs, ys = numbers[0::2], numbers[1::2]
            flags.append((rule, 500 * (min(xs) + max(xs)), 500 * (min(ys) + max(ys))))
    return flags


def own_flags(path):
    flags = []
    for name in ("latchup", "wide_spacing"):
        for violation in check(name, path).violations:
            left, bottom, right, top = violation.area
            rule = violation.rule
            if rule in ("Mn.e", "Mn.f", "M1.e", "M1.f"):
                rule = f"M{violation.layer[-1]}.{rule[-1]}"
            flags.append((rule, (left + right) / 2, (bottom + top) / 2))
    return flags


def by_case(flags, rules):
    found = {name: set() for name, _, _ in KIT_CASES}
    for rule, x, y in flags:
        if rule in rules:
            index = round(x / PITCH) + 4 * round(y / PITCH)
            found[KIT_CASES[index][0]].add(rule)
    return found


def test_kit_deck_flags_the_same_cases(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the path, so the kit deck cannot run"
    assert DECK.is_file(), f"no kit deck at {DECK}"

    shapes = []
    for index, (_, case, _) in enumerate(KIT_CASES):
        shapes += moved(case, db.Trans(PITCH * (index % 4), PITCH * (index // 4)))
    path = write(tmp_path / "cases.gds", shapes)
    report = tmp_path / "cases.lyrdb"

    start = time.monotonic()
    run = subprocess.run([klayout, "-b", "-r", str(DECK), "-rd", f"input={path}", "-rd", f"report={report}",
                          "-rd", "topcell=TOP", "-rd", "run_mode=flat", "-rd", "threads=1",
                          "-rd", "no_recommended=false", "-rd", "tables=latchup metal1 metaln topmetal2",
                          "-rd", "no_feol=true", "-rd", "no_beol=true", "-rd", "no_offgrid=true",
                          "-rd", "no_angle=true", "-rd", "no_pin=true", "-rd", "no_forbidden=true"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    elapsed = time.monotonic() - start
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    print(f"kit deck on {len(KIT_CASES)} cases: {elapsed:.1f} s")

    rules = {"LU.b", "TM2.bR"} | {f"M{metal}.{suffix}" for metal in range(1, 6) for suffix in "ef"}
    kit = by_case(kit_flags(report), rules)
    own = by_case(own_flags(path), rules)
    expected = {name: rules_expected for name, _, rules_expected in KIT_CASES}
    assert own == expected
    assert kit == expected


@pytest.mark.parametrize("space, fails", [(235, True), (240, False)])
def test_wide_spacing_between_two_wide_lines(tmp_path, space, fails):
    shapes = line_pair("Metal5", 2000, space, 5000, 10000, neighbour=2000)
    result = check("wide_spacing", write(tmp_path / "wide.gds", shapes))
    assert [(violation.rule, violation.layer) for violation in result.violations] == (
        [("Mn.e", "Metal5")] if fails else [])
    assert result.value["Mn.e", "Metal5"] == space
