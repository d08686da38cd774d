import argparse
import csv
import json
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nousel.faults import catalogue
from nousel.faults.catalogue import CELLS, KINDS, DrawError, Edit, Geometry
from nousel.faults.record import RecordError, fault_results, load_report

PROGRAM = "python -m nousel.faults.draw"
PYTHON = ".venv/bin/python"
LIMITS = "signoff/sram8t.limits.toml"

# a redraw of an equal fault is tried this many times per fault before the draw gives up
ATTEMPTS = 200

COLUMNS = ("name", "kind", "cell", "mode", "layer", "change", "expected", "result", "caught_by", "class", "reason", "text")


def config_name(seed):
    return f"fault-draw-{seed}"


def default_out(seed):
    return Path("build") / "fault-draw" / f"seed-{seed}"


# drawing

def draw(seed, count, build):
    """count faults for seed, in order, with the geometry of each cell they were drawn from."""
    if count < 1:
        raise DrawError(f"the count must be at least 1, not {count}")
    geometries = {}
    for cell in CELLS:
        path = Path(build) / "gds" / f"{cell}.gds"
        for needed in (path, Path(build) / "netlist" / f"{cell}.spice"):
            if not needed.is_file():
                raise DrawError(f"{needed}: no such file; run make build first")
        geometries[cell] = Geometry(path, cell)

    candidates = {}
    for kind in KINDS.values():
        for cell in CELLS:
            for layer in kind.layers:
                found = kind.candidates(geometries[cell], layer)
                if found:
                    candidates[kind.name, cell, layer] = found
    pool = sorted({(kind, cell) for kind, cell, _ in candidates}, key=lambda pair: (list(KINDS).index(pair[0]), CELLS.index(pair[1])))

    rng = np.random.default_rng(seed)
    faults, seen = [], set()
    for index in range(1, count + 1):
        for _ in range(ATTEMPTS):
            kind, cell = pool[int(rng.integers(len(pool)))]
            layers = [layer for layer in KINDS[kind].layers if (kind, cell, layer) in candidates]
            layer = layers[int(rng.integers(len(layers)))]
            choices = candidates[kind, cell, layer]
            fault = KINDS[kind].make(geometries[cell], layer, choices[int(rng.integers(len(choices)))], rng)
            if (cell, fault.key) not in seen:
                seen.add((cell, fault.key))
                break
        else:
            raise DrawError(f"no new fault was found for fault {index} in {ATTEMPTS} draws")
        faults.append(fault)
    return geometries, faults


def build_command(cell, build, flatten, digest, edits=()):
    words = [PYTHON, "-m", "nousel.faults.draw", "apply", "--cell", cell, "--sha256", digest]
    if flatten:
        words.append("--flatten")
    words += [edit.argument() for edit in edits]
    words.append(str(Path(build) / "gds" / f"{cell}.gds"))
    return shlex.join(words)


def plan(seed, count, build, out):
    """Draw, damage a preview copy of each cell, judge what changed, and write faults.json and draw.toml."""
    out = Path(out)
    geometries, faults = draw(seed, count, build)
    previews = out / "preview"
    previews.mkdir(parents=True, exist_ok=True)
    for stale in previews.glob("*.gds"):
        stale.unlink()
    digests = {cell: catalogue.sha256(geometry.path) for cell, geometry in geometries.items()}

    records, groups = [], []
    for index, fault in enumerate(faults, 1):
        name = f"f{index:0{max(2, len(str(count)))}d}_{fault.kind}_{fault.cell}"
        before = geometries[fault.cell]
        mode = catalogue.mode(before, fault.edits)
        preview = previews / f"{name}.gds"
        catalogue.apply(before.path, fault.cell, fault.edits, mode == "flattened", digests[fault.cell], preview)
        effect = KINDS[fault.kind].effect(before, Geometry(preview, fault.cell), fault)
        check = KINDS[fault.kind].check
        records.append({
            "name": name, "kind": fault.kind, "cell": fault.cell, "layer": fault.layer, "mode": mode,
            "change": fault.change, "edits": [edit.record() for edit in fault.edits],
            "fails": f"{check}:{fault.cell}", "effect": {"changed": effect.changed, "text": effect.text},
            "build": build_command(fault.cell, build, mode == "flattened", digests[fault.cell], fault.edits),
            "preview": str(preview),
        })
        if (fault.cell, check, mode) not in groups:
            groups.append((fault.cell, check, mode))

    # one undamaged copy per cell, check and mode, to show that the rewrite alone fails nothing
    controls = [{
        "name": f"control_{mode.replace('-', '_')}_{cell}_{check}", "cell": cell, "mode": mode,
        "fails": f"{check}:{cell}", "build": build_command(cell, build, mode == "flattened", digests[cell]),
    } for cell, check, mode in sorted(groups)]

    name = config_name(seed)
    config = out / "draw.toml"
    config.write_text(config_text(seed, name, build, records + controls))
    tomllib.loads(config.read_text())
    result = {"seed": seed, "count": count, "name": name, "config": str(config), "build": str(build),
              "sources": {cell: {"gds": str(geometry.path), "sha256": digests[cell]} for cell, geometry in geometries.items()},
              "faults": records, "controls": controls}
    (out / "faults.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def config_text(seed, name, build, entries):
    quote = json.dumps
    lines = [
        f"# faults drawn by {PROGRAM} with seed {seed}; a score, never a gate",
        f"include = {quote(LIMITS)}",
        f"name = {quote(name)}",
        "",
        "[library]",
        f"cells = [{', '.join(quote(cell) for cell in CELLS)}]",
        f"layout = {quote(str(Path(build) / 'gds' / '{cell}.gds'))}",
        f"schematic = {quote(str(Path(build) / 'netlist' / '{cell}.spice'))}",
    ]
    for entry in entries:
        lines += ["", "[[fault]]", f"name = {quote(entry['name'])}", f"build = {quote(entry['build'])}",
                  f"fails = {quote(entry['fails'])}"]
    return "\n".join(lines) + "\n"


# results

@dataclass
class Outcome:
    result: str
    caught_by: str = ""
    text: str = ""
    reason: str = ""


def outcomes(names, report_path, failure=None):
    """The outcome of each named fault in report.json; every fault that the report does not judge is not run."""
    if failure:
        return {name: Outcome("not run", reason=failure) for name in names}
    try:
        report = load_report(report_path)
    except RecordError as failure:
        return {name: Outcome("not run", reason=str(failure)) for name in names}
    items = report["checks"]["faults"]["items"]

    # an item that could not be planted is an error, which fault_results refuses for the whole report
    judged, found = [], {}
    for item in items:
        if isinstance(item, dict) and item.get("status") == "error":
            found[item.get("name")] = Outcome("not run", text=str(item.get("text", "")),
                                              reason=f"signoff could not plant it: {item.get('text', '')}")
        else:
            judged.append(item)
    try:
        results = fault_results({"checks": {"faults": {"items": judged}}}, where=str(report_path))
    except RecordError as failure:
        return {name: Outcome("not run", reason=str(failure)) for name in names}
    for result in results:
        if result.caught:
            found[result.name] = Outcome("caught", f"{result.check}:{result.item}" if result.item else result.check, result.text)
        elif "without the fault too" in result.text or "without the fault either" in result.text:
            found[result.name] = Outcome("not run", text=result.text, reason=f"the check fails on the clean copy: {result.text}")
        else:
            found[result.name] = Outcome("survived", text=result.text)
    return {name: found.get(name, Outcome("not run", reason=f"{report_path} holds no item for it")) for name in names}


def judge(plan_record, report_path, failure=None):
    faults, controls = plan_record["faults"], plan_record["controls"]
    found = outcomes([entry["name"] for entry in faults + controls], report_path, failure)

    trusted = {}
    for control in controls:
        outcome = found[control["name"]]
        group = (control["cell"], control["fails"].split(":")[0], control["mode"])
        if outcome.result == "caught":
            trusted[group] = f"control {control['name']} is caught as well, so the rewrite alone fails {control['fails']}"
        elif outcome.result == "not run":
            trusted[group] = f"control {control['name']} was not run"
        else:
            trusted[group] = None

    rows = []
    for fault in faults:
        outcome = found[fault["name"]]
        group = (fault["cell"], fault["fails"].split(":")[0], fault["mode"])
        doubt = trusted.get(group, f"no control covers {group}")
        if outcome.result == "caught" and doubt:
            outcome = Outcome("not run", text=outcome.text, reason=doubt)
        row = {key: fault.get(key, "") for key in ("name", "kind", "cell", "mode", "layer", "change")}
        row.update(expected=fault["fails"], result=outcome.result, caught_by=outcome.caught_by, text=outcome.text)
        if outcome.result == "survived":
            changed = fault["effect"]["changed"]
            row["class"] = "real hole" if changed else "no electrical change"
            row["reason"] = fault["effect"]["text"]
        else:
            row["class"] = ""
            row["reason"] = outcome.reason
        rows.append(row)
    control_rows = [{"name": control["name"], "cell": control["cell"], "mode": control["mode"], "expected": control["fails"],
                     "result": found[control["name"]].result, "text": found[control["name"]].text or found[control["name"]].reason}
                    for control in controls]
    return rows, control_rows


def _cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def write_table(plan_record, rows, control_rows, out, report_path, run=None):
    out = Path(out)
    count = lambda **match: sum(all(row[key] == value for key, value in match.items()) for row in rows)
    caught = count(result="caught")
    figures = [
        ("seed", plan_record["seed"]),
        ("faults drawn", len(rows)),
        ("caught", caught),
        ("survived, real hole", count(result="survived", **{"class": "real hole"})),
        ("survived, no electrical change", count(result="survived", **{"class": "no electrical change"})),
        ("not run", count(result="not run")),
        ("controls caught or not run", sum(row["result"] != "survived" for row in control_rows)),
        ("report", report_path),
    ]
    if run:
        figures.append(("signoff run", f"{run['seconds']:.0f} s, exit {run['returncode']}"))

    lines = [f"# Fault draw, seed {plan_record['seed']}", "",
             f"The faults below were drawn from the built GDS of {' and '.join(CELLS)} and planted by "
             f"`signoff run {plan_record['config']} --only faults`. A survivor is classed by comparing the cell "
             "before and after the edit: the nets of every device terminal and pin label, as klayout.db extracts them, "
             "the width of a narrowed gate, and the Activ under a shrunk implant or well.", "",
             "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {_cell(value)} |" for name, value in figures]
    lines += ["", "| name | kind | cell | mode | change | expected | result | caught by | class | reason |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(_cell(row[key]) for key in ("name", "kind", "cell", "mode", "change", "expected", "result",
                                                             "caught_by", "class", "reason")) + " |" for row in rows]
    lines += ["", "## Catalogue", "", "| kind | fault | layers | expected check |", "|---|---|---|---|"]
    lines += [f"| {kind.name} | {kind.about} | {', '.join(kind.layers)} | {kind.check} |" for kind in KINDS.values()]
    lines += ["", "## Controls", "",
              "Each control rewrites a cell as its faults do, with no edit, and must survive.", "",
              "| name | cell | mode | check | result | text |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(_cell(row[key]) for key in ("name", "cell", "mode", "expected", "result", "text")) + " |"
              for row in control_rows]
    (out / "table.md").write_text("\n".join(lines) + "\n")

    with open(out / "table.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in COLUMNS})
    return caught


def report_and_table(plan_record, out, report_path, run=None, failure=None):
    rows, control_rows = judge(plan_record, report_path, failure)
    caught = write_table(plan_record, rows, control_rows, out, report_path, run)
    for row in rows:
        words = row["caught_by"] or (row["class"] + (": " if row["class"] else "") + row["reason"])
        print(f"{row['name']:40s} {row['result']:9s} {words}")
    missing = [row["name"] for row in rows if row["result"] == "not run"]
    doubtful = [row["name"] for row in control_rows if row["result"] != "survived"]
    print(f"seed {plan_record['seed']}: {caught} of {len(rows)} faults caught, {len(missing)} not run; table in {Path(out) / 'table.md'}")
    if doubtful:
        print(f"controls caught or not run: {', '.join(doubtful)}")
    return 1 if missing or doubtful else 0


# commands

def _load_plan(out):
    path = Path(out) / "faults.json"
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DrawError(f"{path}: no such plan; run {PROGRAM} plan first") from None
    except json.JSONDecodeError as failure:
        raise DrawError(f"{path}: not a JSON plan ({failure})") from None
    fault_keys = {"name", "kind", "cell", "layer", "mode", "change", "fails", "effect"}
    try:
        complete = ({"seed", "name", "config", "faults", "controls"} <= record.keys()
                    and all(fault_keys <= fault.keys() and {"changed", "text"} <= fault["effect"].keys() for fault in record["faults"])
                    and all({"name", "cell", "mode", "fails"} <= control.keys() for control in record["controls"])
                    and isinstance(record.get("run", {}), dict))
    except (AttributeError, TypeError):
        complete = False
    if not complete:
        raise DrawError(f"{path}: the plan lacks some of its fields; draw again")
    return record


def run_signoff(signoff, config, folder, jobs, log):
    folder = Path(folder)
    # a report left by an earlier run must not pass for this one's
    (folder / "report.json").unlink(missing_ok=True)
    argv = [signoff, "run", str(config), "--only", "faults", "--out", str(folder), "-j", str(jobs)]
    print("$ " + shlex.join(argv), flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as failure:
            stream.write(f"{signoff} did not start: {failure}\n")
            print(f"{signoff} did not start: {failure}", file=sys.stderr)
            return {"returncode": None, "seconds": 0.0}
        for line in process.stdout:
            stream.write(line)
            print(line, end="", flush=True)
        process.wait()
    return {"returncode": process.returncode, "seconds": time.monotonic() - start}


def run_failure(run, out):
    # a crash or a refused configuration leaves nothing that can be trusted
    if run and run.get("returncode") not in (0, 1):
        return f"signoff run exited with {run.get('returncode')} (see {Path(out) / 'signoff.log'})"
    return None


def validate(signoff, config):
    try:
        done = subprocess.run([signoff, "validate", str(config)], capture_output=True, text=True)
    except OSError as failure:
        raise DrawError(f"{signoff} did not start: {failure}") from None
    if done.returncode:
        raise DrawError(f"signoff refuses {config}: {(done.stdout + done.stderr).strip()}")


def command_plan(arguments):
    out = arguments.out or default_out(arguments.seed)
    record = plan(arguments.seed, arguments.count, arguments.build, out)
    for fault in record["faults"]:
        print(f"{fault['name']:40s} {fault['mode']:10s} {fault['change']}")
    print(f"wrote {record['config']} and {Path(out) / 'faults.json'}")
    return 0


def command_run(arguments):
    start = time.monotonic()
    out = Path(arguments.out or default_out(arguments.seed))
    record = plan(arguments.seed, arguments.count, arguments.build, out)
    validate(arguments.signoff, record["config"])
    folder = Path(arguments.report_folder or Path("build") / "signoff" / record["name"])
    run = run_signoff(arguments.signoff, record["config"], folder, arguments.jobs, out / "signoff.log")
    record["run"] = run
    (out / "faults.json").write_text(json.dumps(record, indent=1) + "\n")
    failure = run_failure(run, out)
    if failure:
        print(f"{failure}; every fault is reported as not run", file=sys.stderr)
    status = report_and_table(record, out, folder / "report.json", run, failure)
    print(f"wall time {time.monotonic() - start:.0f} s, signoff {run['seconds']:.0f} s")
    return status


def command_table(arguments):
    out = Path(arguments.out or default_out(arguments.seed))
    record = _load_plan(out)
    report_path = Path(arguments.report or Path("build") / "signoff" / record["name"] / "report.json")
    return report_and_table(record, out, report_path, record.get("run"), run_failure(record.get("run"), out))


def command_apply(arguments):
    edits = [Edit.parse(action, value) for action in ("remove", "subtract", "replace", "move_label")
             for value in getattr(arguments, action) or []]
    catalogue.apply(arguments.gds, arguments.cell, edits, arguments.flatten, arguments.sha256)
    print(f"{arguments.gds}: {len(edits)} edits in {arguments.cell}" + (", flattened" if arguments.flatten else ""))
    return 0


def _whole(least, what):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"the {what} must be at least {least}, not {value}")
        return value
    return parse


_count = _whole(1, "count")
_seed = _whole(0, "seed")


def parser():
    top = argparse.ArgumentParser(prog=PROGRAM)
    commands = top.add_subparsers(dest="command", required=True)

    def drawing(command):
        command.add_argument("--seed", type=_seed, required=True)
        command.add_argument("--count", type=_count, required=True)
        command.add_argument("--build", default="build", help="folder with gds/ and netlist/ (default build)")
        command.add_argument("--out", help="default build/fault-draw/seed-SEED")

    drawing(commands.add_parser("plan", help="draw the faults and write draw.toml, without signoff"))
    run = commands.add_parser("run", help="draw, run signoff on the faults once, and write the table")
    drawing(run)
    run.add_argument("--jobs", type=_count, default=4, help="cores for signoff (default 4)")
    run.add_argument("--signoff", default="signoff", help=argparse.SUPPRESS)
    run.add_argument("--report-folder", help="default build/signoff/fault-draw-SEED")

    table = commands.add_parser("table", help="rewrite the table from a finished signoff run")
    table.add_argument("--seed", type=_seed, required=True)
    table.add_argument("--out")
    table.add_argument("--report", help="default build/signoff/fault-draw-SEED/report.json")

    apply = commands.add_parser("apply", help="damage one built GDS in place")
    apply.add_argument("--cell", required=True)
    apply.add_argument("--sha256", help="refuse a file other than the one drawn from")
    apply.add_argument("--flatten", action="store_true", help="flatten the top cell before the edits")
    apply.add_argument("--remove", action="append", metavar="LAYER:BOX", help="every shape inside the box, in um")
    apply.add_argument("--subtract", action="append", metavar="LAYER:BOX", help="the box from every shape it overlaps")
    apply.add_argument("--replace", action="append", metavar="LAYER:BOX:BOX", help="one rectangle by another")
    apply.add_argument("--move-label", action="append", metavar="LAYER:TEXT:X,Y:X,Y", help="one label to another place")
    apply.add_argument("gds")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    command = {"plan": command_plan, "run": command_run, "table": command_table, "apply": command_apply}[arguments.command]
    try:
        return command(arguments)
    except DrawError as failure:
        print(f"{PROGRAM} {arguments.command}: {failure}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
