import csv
import json
import shlex
import shutil
import tomllib

import klayout.db as db
import numpy as np
import pytest

from cells.arrays import layout as arrays
from cells.bitcell8t import layout as bitcell8t
from nousel.faults import catalogue, draw
from nousel.faults.catalogue import KINDS, MAX_GAP, DrawError, Edit, Geometry
from nousel.netlist import write_cell, write_table
from nousel.tech import gds_layer


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    (folder / "gds").mkdir()
    bitcell8t.build(folder / "gds" / "bitcell8t.gds")
    arrays.build("array4x4_8t", folder / "gds" / "array4x4_8t.gds")
    write_cell("bitcell8t", folder / "netlist")
    write_table(arrays.table("array4x4_8t"), folder / "netlist")
    return folder


def flat(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    regions, labels = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        regions[info.layer, info.datatype] = db.Region(shapes).merged()
        labels |= {(info.layer, info.datatype, shape.text_string, shape.text_pos.x, shape.text_pos.y)
                   for shape in shapes.each() if shape.is_text()}
    return regions, labels


def region_of(edit):
    if edit.action == "replace":
        return db.Region(db.Box(*edit.box)) + db.Region(db.Box(*edit.new_box))
    return db.Region(db.Box(*edit.box))


# drawing

def test_same_seed_gives_the_same_faults(build):
    _, first = draw.draw(5, 6, build)
    _, again = draw.draw(5, 6, build)
    assert [(fault.cell, fault.change) for fault in first] == [(fault.cell, fault.change) for fault in again]


def test_two_seeds_give_different_faults(build):
    _, first = draw.draw(5, 6, build)
    _, other = draw.draw(6, 6, build)
    assert [fault.change for fault in first] != [fault.change for fault in other]


def test_a_draw_holds_no_fault_twice(build):
    _, faults = draw.draw(2, 30, build)
    keys = [(fault.cell, fault.key) for fault in faults]
    assert len(set(keys)) == 30


@pytest.mark.parametrize("count", [0, -3])
def test_a_count_below_one_fails(build, count):
    with pytest.raises(DrawError, match="at least 1"):
        draw.draw(1, count, build)


@pytest.mark.parametrize("arguments", [
    ["plan", "--count", "4"],
    ["plan", "--seed", "1", "--count", "0"],
    ["plan", "--seed", "1", "--count", "-2"],
    ["plan", "--seed", "1"],
    ["run", "--seed", "x", "--count", "3"],
])
def test_the_command_refuses_a_missing_seed_or_a_bad_count(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        draw.main(arguments)
    assert stop.value.code == 2


def test_a_missing_build_fails(tmp_path):
    assert draw.main(["plan", "--seed", "1", "--count", "2", "--build", str(tmp_path), "--out", str(tmp_path / "out")]) == 2


# the catalogue

@pytest.mark.parametrize("cell", catalogue.CELLS)
@pytest.mark.parametrize("kind", list(KINDS))
def test_each_kind_changes_the_gds_where_it_says(build, tmp_path, kind, cell):
    source = build / "gds" / f"{cell}.gds"
    before = Geometry(source, cell)
    layers = [layer for layer in KINDS[kind].layers if KINDS[kind].candidates(before, layer)]
    assert layers, f"{kind} finds nothing in {cell}"
    for layer in layers:
        found = KINDS[kind].candidates(before, layer)
        fault = KINDS[kind].make(before, layer, found[len(found) // 2], np.random.default_rng(0))
        mode = catalogue.mode(before, fault.edits)
        damaged = tmp_path / f"{layer}.gds"
        shutil.copy(source, damaged)
        # the command line that signoff runs in its copy
        words = shlex.split(draw.build_command(cell, build, mode == "flattened", catalogue.sha256(source), fault.edits))
        assert words[:4] == [".venv/bin/python", "-m", "nousel.faults.draw", "apply"]
        assert draw.main(words[3:-1] + [str(damaged)]) == 0

        old_regions, old_labels = flat(source, cell)
        new_regions, new_labels = flat(damaged, cell)
        (edit,) = fault.edits
        if edit.action == "move_label":
            pair = gds_layer(layer, "label")
            assert old_labels - new_labels == {(*pair, edit.text, *edit.origin)}
            assert new_labels - old_labels == {(*pair, edit.text, *edit.target)}
            assert all((old_regions[key] ^ new_regions[key]).is_empty() for key in old_regions)
            continue
        assert old_labels == new_labels
        pair = gds_layer(layer)
        for key in set(old_regions) | set(new_regions):
            difference = old_regions.get(key, db.Region()) ^ new_regions.get(key, db.Region())
            if key != pair:
                assert difference.is_empty(), f"{kind} changed layer {key}"
        difference = old_regions[pair] ^ new_regions[pair]
        if difference.is_empty():
            # only a shrink may hide under another shape, and its effect must say so
            assert kind == "implant_shrunk"
            assert not KINDS[kind].effect(before, Geometry(damaged, cell), fault).changed
            continue
        assert (difference - region_of(edit)).is_empty(), f"{kind} changed {layer} outside {edit.record()}"


def test_a_removed_contact_splits_a_net_or_says_it_does_not(build, tmp_path):
    source = build / "gds" / "bitcell8t.gds"
    before = Geometry(source, "bitcell8t")
    kind = KINDS["cut_removed"]
    results = set()
    for box in kind.candidates(before, "Via1"):
        fault = kind.make(before, "Via1", box, None)
        catalogue.apply(source, "bitcell8t", fault.edits, True, out=tmp_path / "cut.gds")
        results.add(kind.effect(before, Geometry(tmp_path / "cut.gds", "bitcell8t"), fault).changed)
    assert True in results


def test_a_tap_without_its_contacts_is_an_electrical_change(build, tmp_path):
    source = build / "gds" / "bitcell8t.gds"
    before = Geometry(source, "bitcell8t")
    one = Edit("remove", "Cont", next(box for box in KINDS["cut_removed"].candidates(before, "Cont") if box[1] < 0))
    every = Edit("remove", "Cont", (-1000, -1000, 4000, 100))
    found = []
    for edit in (one, every):
        catalogue.apply(source, "bitcell8t", [edit], True, out=tmp_path / "tap.gds")
        found.append(catalogue.connectivity(before, Geometry(tmp_path / "tap.gds", "bitcell8t")))
    assert not found[0].changed
    assert found[1].changed and found[1].text == "splits vss"


def test_a_label_moved_back_onto_its_own_net_changes_nothing(build, tmp_path):
    source = build / "gds" / "bitcell8t.gds"
    before = Geometry(source, "bitcell8t")
    label = next(label for label in before.labels if label.text == "vss")
    edit = Edit("move_label", "Metal1", None, text="vss", origin=label.origin, target=(label.origin[0] + 100, label.origin[1]))
    catalogue.apply(source, "bitcell8t", [edit], False, out=tmp_path / "moved.gds")
    assert not catalogue.connectivity(before, Geometry(tmp_path / "moved.gds", "bitcell8t")).changed


def test_apply_refuses_another_file(build, tmp_path):
    source = build / "gds" / "bitcell8t.gds"
    copy = tmp_path / "bitcell8t.gds"
    shutil.copy(source, copy)
    edit = Edit("remove", "Via2", (-10, -10, 10, 10))
    with pytest.raises(DrawError, match="sha256 differs"):
        catalogue.apply(copy, "bitcell8t", [edit], True, "0" * 64)


def test_apply_fails_when_an_edit_finds_nothing(build, tmp_path):
    copy = tmp_path / "bitcell8t.gds"
    shutil.copy(build / "gds" / "bitcell8t.gds", copy)
    arguments = ["apply", "--cell", "bitcell8t", "--flatten", "--remove=Via2:-0.01,-0.01,0.01,0.01", str(copy)]
    assert draw.main(arguments) == 2
    assert draw.main(["apply", "--cell", "bitcell8t", "--remove=nolayer:0,0,1,1", str(copy)]) == 2
    assert draw.main(["apply", "--cell", "bitcell8t", "--replace=pSD:0,0,1,1", str(copy)]) == 2
    assert draw.main(["apply", "--cell", "nocell", str(copy)]) == 2
    assert draw.main(["apply", "--cell", "bitcell8t", str(tmp_path / "none.gds")]) == 2


def test_apply_writes_one_top_cell_when_flattened(build, tmp_path):
    copy = tmp_path / "array.gds"
    shutil.copy(build / "gds" / "array4x4_8t.gds", copy)
    assert draw.main(["apply", "--cell", "array4x4_8t", "--flatten", str(copy)]) == 0
    layout = db.Layout()
    layout.read(str(copy))
    assert [cell.name for cell in layout.each_cell()] == ["array4x4_8t"]


@pytest.mark.parametrize("edit", [
    Edit("remove", "Cont", (-80, -80, 80, 80)),
    Edit("subtract", "GatPoly", (-205, 10, -100, 60)),
    Edit("replace", "pSD", (-75, 1940, 2745, 2940), new_box=(-75, 1940, 2645, 2940)),
    Edit("move_label", "Metal2", None, text="bl[0]", origin=(-255, 6750), target=(5595, -845)),
])
def test_an_edit_reads_back_from_its_command_line_with_negative_coordinates(edit):
    option, value = edit.argument().split("=", 1)
    assert option == "--" + edit.action.replace("_", "-")
    assert Edit.parse(edit.action, value) == edit


@pytest.mark.parametrize("text", ["0.0005", "x", "1,2,3"])
def test_a_coordinate_off_the_grid_or_garbled_fails(text):
    with pytest.raises(DrawError):
        catalogue.parse_box(text if "," in text else f"{text},0,1,1")


def test_a_box_without_area_fails():
    with pytest.raises(DrawError, match="no area"):
        catalogue.parse_box("1,0,1,1")


@pytest.mark.parametrize("order", [1, -1])
def test_a_stretch_reaches_the_nearest_shape(order):
    box = (0, 0, 100, 100)
    boxes = [(300, 0, 400, 100), (200, 20, 250, 80)][::order]
    assert boxes[catalogue.nearest(np.array(boxes), box, "right")] == (200, 20, 250, 80)


def test_a_stretch_reaches_a_shape_exactly_at_the_gap_limit_and_no_farther():
    box = (0, 0, 100, 100)
    assert catalogue.nearest(np.array([(100 + MAX_GAP, 0, 2000, 100)]), box, "right") == 0
    assert catalogue.nearest(np.array([(100 + MAX_GAP + 5, 0, 2000, 100)]), box, "right") is None
    assert catalogue.nearest(np.array([(100, 0, 200, 100)]), box, "right") is None


def test_stretched_overlaps_its_target():
    assert catalogue.stretched((0, 0, 100, 100), "top", (0, 300, 100, 320)) == (0, 0, 100, 320)
    assert catalogue.stretched((0, 0, 100, 100), "left", (-500, 0, -200, 100)) == (-250, 0, 100, 100)


# results

def fake_plan(tmp_path):
    fault = lambda name, changed, text: {
        "name": name, "kind": "cut_removed", "cell": "bitcell8t", "layer": "Via1", "mode": "flattened",
        "change": "Via1 (0.705,0.785,0.865,0.945) removed (1 shape)", "fails": "lvs:bitcell8t",
        "effect": {"changed": changed, "text": text}}
    return {
        "seed": 9, "count": 3, "name": "fault-draw-9", "config": str(tmp_path / "draw.toml"),
        "faults": [fault("f01_cut_removed_bitcell8t", True, "splits pnb"),
                   fault("f02_cut_removed_bitcell8t", True, "splits dn"),
                   fault("f03_cut_removed_bitcell8t", False, "every device terminal and label stays on its net")],
        "controls": [{"name": "control_flattened_bitcell8t_lvs", "cell": "bitcell8t", "mode": "flattened",
                      "fails": "lvs:bitcell8t"}],
    }


def item(name, status, text):
    return {"name": name, "status": status, "text": text}


CAUGHT = item("f01_cut_removed_bitcell8t", "pass",
              "caught by lvs:bitcell8t: 9 nets in the layout, 10 in the schematic")
SURVIVED = item("f02_cut_removed_bitcell8t", "fail", "no item of lvs:bitcell8t went from pass to fail; see faults/f02")
QUIET = item("f03_cut_removed_bitcell8t", "fail", "no item of lvs:bitcell8t went from pass to fail; see faults/f03")
CONTROL = item("control_flattened_bitcell8t_lvs", "fail", "no item of lvs:bitcell8t went from pass to fail; see x")


def write_report(path, items, checks=True):
    report = {"verdict": "FAIL", "checks": {"faults": {"status": "fail", "items": items}} if checks else {}}
    path.write_text(json.dumps(report))
    return path


def results(tmp_path, report):
    rows, controls = draw.judge(fake_plan(tmp_path), report)
    return {row["name"]: row for row in rows}, controls


def test_the_table_holds_caught_and_surviving_faults(tmp_path):
    plan = fake_plan(tmp_path)
    report = write_report(tmp_path / "report.json", [CAUGHT, SURVIVED, QUIET, CONTROL])
    assert draw.report_and_table(plan, tmp_path, report) == 0

    rows = {row["name"]: row for row in csv.DictReader(open(tmp_path / "table.csv"))}
    assert rows["f01_cut_removed_bitcell8t"]["result"] == "caught"
    assert rows["f01_cut_removed_bitcell8t"]["caught_by"] == "lvs:bitcell8t"
    assert rows["f02_cut_removed_bitcell8t"]["result"] == "survived"
    assert rows["f02_cut_removed_bitcell8t"]["class"] == "real hole"
    assert rows["f03_cut_removed_bitcell8t"]["class"] == "no electrical change"
    table = (tmp_path / "table.md").read_text()
    assert "| caught | 1 |" in table
    assert "| survived, real hole | 1 |" in table
    assert "| not run | 0 |" in table


def test_a_missing_report_is_not_run(tmp_path):
    rows, controls = results(tmp_path, tmp_path / "report.json")
    assert {row["result"] for row in rows.values()} == {"not run"}
    assert {row["result"] for row in controls} == {"not run"}
    assert draw.report_and_table(fake_plan(tmp_path), tmp_path, tmp_path / "report.json") == 1


def test_a_garbled_report_is_not_run(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"faults": {"items": [')
    rows, _ = results(tmp_path, report)
    assert {row["result"] for row in rows.values()} == {"not run"}


def test_a_report_without_the_faults_check_is_not_run(tmp_path):
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [], checks=False))
    assert {row["result"] for row in rows.values()} == {"not run"}


def test_a_fault_missing_from_the_items_is_not_run(tmp_path):
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, QUIET, CONTROL]))
    assert rows["f01_cut_removed_bitcell8t"]["result"] == "caught"
    assert rows["f02_cut_removed_bitcell8t"]["result"] == "not run"
    assert "holds no item" in rows["f02_cut_removed_bitcell8t"]["reason"]


def test_a_fault_that_could_not_be_planted_is_not_run(tmp_path):
    failed = item("f02_cut_removed_bitcell8t", "error", "the fault's build failed, which is no catch")
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, failed, QUIET, CONTROL]))
    assert rows["f01_cut_removed_bitcell8t"]["result"] == "caught"
    assert rows["f02_cut_removed_bitcell8t"]["result"] == "not run"


def test_a_fault_whose_check_fails_without_it_is_not_run(tmp_path):
    dirty = item("f02_cut_removed_bitcell8t", "fail", "lvs:bitcell8t fails without the fault too, so it can catch nothing")
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, dirty, QUIET, CONTROL]))
    assert rows["f02_cut_removed_bitcell8t"]["result"] == "not run"


def test_a_caught_control_voids_the_catches_of_its_group(tmp_path):
    control = item("control_flattened_bitcell8t_lvs", "pass", "caught by lvs:bitcell8t: the rewrite alone")
    rows, controls = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, SURVIVED, QUIET, control]))
    assert rows["f01_cut_removed_bitcell8t"]["result"] == "not run"
    assert rows["f02_cut_removed_bitcell8t"]["result"] == "survived"
    assert controls[0]["result"] == "caught"


def test_a_missing_control_voids_the_catches_of_its_group(tmp_path):
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, SURVIVED, QUIET]))
    assert rows["f01_cut_removed_bitcell8t"]["result"] == "not run"


def test_a_report_that_says_caught_for_a_failed_item_is_not_run(tmp_path):
    liar = item("f02_cut_removed_bitcell8t", "fail", "caught by lvs:bitcell8t: but failed")
    rows, _ = results(tmp_path, write_report(tmp_path / "report.json", [CAUGHT, liar, QUIET, CONTROL]))
    assert {row["result"] for row in rows.values()} == {"not run"}


# a whole run with a stand-in for signoff

def stand_in(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\nif [ \"$1\" = validate ]; then exit 0; fi\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def run(tmp_path, build, signoff):
    folder = tmp_path / "signoff-out"
    folder.mkdir(exist_ok=True)
    arguments = ["run", "--seed", "3", "--count", "2", "--build", str(build), "--out", str(tmp_path / "out"),
                 "--report-folder", str(folder), "--signoff", signoff]
    return draw.main(arguments), folder


def table_results(tmp_path):
    return [row["result"] for row in csv.DictReader(open(tmp_path / "out" / "table.csv"))]


def test_a_run_that_leaves_no_report_is_not_run(tmp_path, build):
    status, _ = run(tmp_path, build, stand_in(tmp_path, "exit 1"))
    assert status == 1
    assert table_results(tmp_path) == ["not run", "not run"]


def test_a_crashed_run_is_not_run_even_beside_an_old_report(tmp_path, build):
    folder = tmp_path / "signoff-out"
    folder.mkdir()
    names = [fault["name"] for fault in draw.plan(3, 2, build, tmp_path / "out")["faults"]]
    old = [item(name, "pass", f"caught by lvs:{name.split('_', 3)[-1]}: old") for name in names]
    stale = write_report(folder / "report.json", old)
    body = f"cp {tmp_path / 'stale.json'} {folder / 'report.json'}\nexit 139"
    shutil.copy(stale, tmp_path / "stale.json")
    status, _ = run(tmp_path, build, stand_in(tmp_path, body))
    assert status == 1
    assert table_results(tmp_path) == ["not run", "not run"]


def test_the_generated_configuration_lists_only_the_drawn_cells(tmp_path, build):
    record = draw.plan(4, 3, build, tmp_path / "out")
    config = tomllib.loads((tmp_path / "out" / "draw.toml").read_text())
    assert config["library"]["cells"] == ["bitcell8t", "array4x4_8t"]
    assert config["include"] == "signoff/sram8t.limits.toml"
    assert config["name"] == "fault-draw-4"
    names = [entry["name"] for entry in config["fault"]]
    assert names[:3] == [fault["name"] for fault in record["faults"]]
    assert all(entry["fails"].split(":")[0] in ("drc", "lvs") for entry in config["fault"])
    assert all(entry["build"].startswith(".venv/bin/python -m nousel.faults.draw apply ") for entry in config["fault"])


def test_the_table_command_reads_a_plan_and_a_report(tmp_path):
    (tmp_path / "faults.json").write_text(json.dumps(fake_plan(tmp_path)))
    report = write_report(tmp_path / "report.json", [CAUGHT, SURVIVED, QUIET, CONTROL])
    assert draw.main(["table", "--seed", "9", "--out", str(tmp_path), "--report", str(report)]) == 0
    assert "f02_cut_removed_bitcell8t" in (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("text", [None, "{", '{"seed": 9}', '{"seed": 9, "name": "x", "config": "x", "faults": [3], "controls": []}'])
def test_the_table_command_refuses_a_missing_or_garbled_plan(tmp_path, text):
    if text is not None:
        (tmp_path / "faults.json").write_text(text)
    report = write_report(tmp_path / "report.json", [CAUGHT])
    assert draw.main(["table", "--seed", "9", "--out", str(tmp_path), "--report", str(report)]) == 2


def test_the_table_command_keeps_a_crashed_run_not_run(tmp_path):
    plan = fake_plan(tmp_path) | {"run": {"returncode": -9, "seconds": 12.0}}
    (tmp_path / "faults.json").write_text(json.dumps(plan))
    report = write_report(tmp_path / "report.json", [CAUGHT, SURVIVED, QUIET, CONTROL])
    assert draw.main(["table", "--seed", "9", "--out", str(tmp_path), "--report", str(report)]) == 1
    assert {row["result"] for row in csv.DictReader(open(tmp_path / "table.csv"))} == {"not run"}
