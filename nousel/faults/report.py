import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import jinja2

from nousel.analysis.snm import numbers
from nousel.analysis.swing import thermal_voltage
from nousel.faults.record import RecordError, fault_results, load_report
from nousel.mc.report import table

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/sram8t.toml"
RUN = "build/signoff/sram8t"
DOC = "doc/faults.rst"
VALUES = Path("spec") / "values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PATCH_START = ("diff ", "--- ", "Index: ")
BUG = "deliberate test bug:"

# longest message of sign-off quoted on the page
SHORT = 240

DRAW_COLUMNS = {"name", "change", "result", "class"}

# the fourfold pull-up and the bench that measures the subthreshold swing of the access device
PULLUP_FAULT = "pullup_4x"
PULLUP_RATIO = 4
SWING_BENCH = "swing"

# the prediction holds where simulation and hand figure agree within this factor, which a
# doubled or halved prediction cannot meet at a corner where the two agree within 1.3
AGREEMENT = 1.5

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


class FaultReportError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class CornerFigure:
    corner: str
    clean: float
    faulted: float
    least: float
    greatest: float

    @property
    def moved(self):
        return self.faulted - self.clean

    @property
    def past(self):
        return (self.least is not None and self.faulted < self.least) or \
            (self.greatest is not None and self.faulted > self.greatest)


@dataclass(frozen=True)
class PullupCorner:
    corner: str
    temp: float
    swing_mv: float
    slope_n: float
    predicted_mv: float
    simulated_mv: float

    @property
    def ratio(self):
        return self.simulated_mv / self.predicted_mv

    @property
    def agrees(self):
        return 1 / AGREEMENT <= self.ratio <= AGREEMENT


def _load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise FaultReportError(f"{path}: no such configuration") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise FaultReportError(f"{path}: not a readable configuration ({failure})") from None


def read_config(path, root):
    """Faults, rows and corners of a sign-off configuration and the files it includes."""
    merged = {"fault": [], "spec": [], "corner": []}
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            raise FaultReportError(f"{current} is included twice")
        seen.add(current)
        data = _load_toml(current if current.is_absolute() else root / current)
        for key in merged:
            merged[key] += data.get(key, [])
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]

    corners = []
    for entry in merged["corner"]:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise FaultReportError(f"{path}: corner {entry!r} lacks a name, process, temp or vdd") from None
    if not corners:
        raise FaultReportError(f"{path}: no corners")
    rows = {entry["name"]: entry for entry in merged["spec"] if "name" in entry}
    for fault in merged["fault"]:
        if not isinstance(fault.get("name"), str) or not isinstance(fault.get("fails", ""), str):
            raise FaultReportError(f"{path}: fault {fault!r} has no name")
    return merged["fault"], rows, corners


def plants(patch, root):
    """What a fault plants: the words above the diff of its patch, after 'deliberate test bug:'."""
    path = root / patch
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise FaultReportError(f"{patch}: cannot read: {failure.strerror}") from None
    words = []
    for line in lines:
        if line.startswith(PATCH_START):
            break
        words.append(line.strip())
    text = " ".join(word for word in words if word)
    if not text.startswith(BUG):
        raise FaultReportError(f"{patch}: does not begin with '{BUG}'")
    text = text[len(BUG):].strip()
    if not text:
        raise FaultReportError(f"{patch}: says nothing of what it plants")
    return text[0].upper() + text[1:]


def _number(text, where):
    return numbers([text], where, text, FaultReportError)[0]


def read_values(path, rows):
    """Figures of the named rows in a sign-off run's spec/values.csv, by row and corner."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise FaultReportError(f"{path}: missing, so the clean figures are unknown") from None
    except (OSError, UnicodeDecodeError, csv.Error) as failure:
        raise FaultReportError(f"{path}: not a readable CSV file ({failure})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise FaultReportError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise FaultReportError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, corner, text = fields[:3]
        if row not in rows:
            continue
        if (row, corner) in values:
            raise FaultReportError(f"{where}: {row} is given twice at {corner}")
        values[row, corner] = _number(text, where)
    return values


def printed_figure(folder, name):
    """The value that a bench run printed under NAME, in its deck's or its post script's log."""
    found = []
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise FaultReportError(f"{folder}: no run.log, so the run did not happen")
    for log in logs:
        if not log.is_file():
            continue
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if match and match[1] == name:
                found.append(_number(match[2], f"{log}:{number}"))
    if not found:
        raise FaultReportError(f"{folder}: {name} was not printed")
    if len(set(found)) > 1:
        raise FaultReportError(f"{folder}: {name} was printed with {len(set(found))} different values")
    return found[0]


def spec_row(fault, rows):
    fails = fault.get("fails", "")
    if not fails.startswith("spec:"):
        return None
    name = fails.split(":", 1)[1]
    if name not in rows:
        raise FaultReportError(f"fault {fault['name']} fails the row {name}, which the specification lacks")
    row = rows[name]
    if not isinstance(row.get("figure"), str) or row["figure"].count(".") != 1:
        raise FaultReportError(f"row {name} has no figure of the form BENCH.NAME")
    return row


def spec_figures(run, fault, row, corners, clean):
    """The row's figure at every corner, clean and under the fault, with the limit."""
    bench, figure = row["figure"].split(".")
    folder = run / "faults" / fault["name"] / "run" / "spec" / bench
    least, greatest = row.get("min"), row.get("max")
    if least is None and greatest is None:
        raise FaultReportError(f"row {row['name']} has no limit, so a fault cannot move it past one")
    results = []
    for corner in corners:
        if (row["name"], corner.name) not in clean:
            raise FaultReportError(f"the clean run has no {row['name']} at {corner.name}")
        faulted = printed_figure(folder / corner.name, figure)
        results.append(CornerFigure(corner.name, clean[row["name"], corner.name], faulted, least, greatest))
    return results


def pullup_analysis(run, corners, figures):
    """Write trip shift of a fourfold pull-up from the access device's subthreshold swing, n kT/q ln 4."""
    by_corner = {figure.corner: figure for figure in figures}
    results = []
    for corner in corners:
        folder = run / "spec" / SWING_BENCH / corner.name
        swing = printed_figure(folder, "swing_mv")
        slope = printed_figure(folder, "slope_n")
        predicted = slope * thermal_voltage(corner.temp) * math.log(PULLUP_RATIO) * 1e3
        # the bench's own n and swing must tell the same story, or one of them is misread
        if abs(predicted - swing * math.log10(PULLUP_RATIO)) > 0.01 * predicted:
            raise FaultReportError(f"{folder}: swing {swing} mV per decade and n = {slope} disagree at "
                                   f"{corner.temp:g} C")
        figure = by_corner[corner.name]
        results.append(PullupCorner(corner.name, corner.temp, swing, slope, predicted, figure.clean - figure.faulted))
    return results


def read_draw(folder):
    """Counts and survivors of a random draw of layout faults, from its table.csv and faults.json."""
    folder = Path(folder)
    try:
        plan = json.loads((folder / "faults.json").read_text())
        seed = plan["seed"]
        sources = {entry["gds"]: entry["sha256"] for entry in plan["sources"].values()}
        with open(folder / "table.csv", newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError as failure:
        raise FaultReportError(f"{failure.filename}: missing, so the draw did not finish") from None
    except (OSError, ValueError, KeyError, TypeError, csv.Error) as failure:
        raise FaultReportError(f"{folder}: not a readable draw ({failure})") from None
    if not rows or not DRAW_COLUMNS <= set(rows[0]):
        raise FaultReportError(f"{folder / 'table.csv'}: lacks the columns {', '.join(sorted(DRAW_COLUMNS))}")
    results = [row["result"] for row in rows]
    unknown = sorted(set(results) - {"caught", "survived", "not run"})
    if unknown:
        raise FaultReportError(f"{folder / 'table.csv'}: unknown results {', '.join(unknown)}")
    survivors = [[row["name"], row["change"], row["class"], row.get("reason", "")]
                 for row in rows if row["result"] == "survived"]
    return {"seed": seed, "count": len(rows), "name": f"make fault-draw SEED={seed} COUNT={len(rows)}", "caught": results.count("caught"),
            "not_run": results.count("not run"), "survivors": survivors,
            "holes": [row for row in survivors if row[2] != "no electrical change"], "sources": sources}


def caught_text(result):
    if not result.caught:
        return "not caught"
    return f"{result.check}:{result.item}" if result.item else result.check


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def default_run_name(config, report):
    try:
        commit = git("rev-parse", "--short", "HEAD")
        dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", False
    state = " with uncommitted changes" if dirty else ""
    return f"signoff run {config} (signoff {report.get('version', 'unknown')}) at commit {commit}{state}"


def build_report(config, run, root, run_name=None, date=None, draw=None, draw_name=None):
    run = Path(run)
    report = load_report(run / "report.json")
    try:
        results = {result.name: result for result in fault_results(report, str(run / "report.json"))}
    except RecordError as error:
        raise FaultReportError(str(error)) from None
    faults, rows, corners = read_config(config, root)
    if not faults:
        raise FaultReportError(f"{config}: no [[fault]] entries")

    missing = [fault["name"] for fault in faults if fault["name"] not in results]
    if missing:
        raise FaultReportError(f"{run / 'report.json'}: no result for the faults {', '.join(missing)}")

    wanted = {fault["fails"].split(":", 1)[1] for fault in faults if fault.get("fails", "").startswith("spec:")}
    clean = read_values(run / VALUES, wanted) if wanted else {}
    entries = []
    pullup = None
    for fault in faults:
        result = results[fault["name"]]
        entry = {"name": fault["name"], "plants": plants(fault["patch"], root) if "patch" in fault else
                 fault.get("build", ""), "fails": fault.get("fails") or fault.get("command", ""),
                 "caught": caught_text(result), "text": result.text, "figures": None, "row": None}
        row = spec_row(fault, rows)
        if row is not None:
            figures = spec_figures(run, fault, row, corners, clean)
            entry.update(figures=figures, row=row)
            if fault["name"] == PULLUP_FAULT:
                pullup = pullup_analysis(run, corners, figures)
        entries.append(entry)
    if pullup is None:
        raise FaultReportError(f"{config}: no spec fault named {PULLUP_FAULT}, so the pull-up analysis has no figures")

    data = {"run": run_name or default_run_name(config, report), "verdict": report.get("verdict", "unknown"),
            "date": date or datetime.now(timezone.utc).strftime("%Y-%m-%d"), "config": config,
            "entries": entries, "pullup": pullup, "corners": corners,
            "draw": read_draw(draw) if draw else None, "draw_name": draw_name}
    if data["draw"]:
        inputs = report.get("inputs") or {}
        data["draw"]["same_layouts"] = all(inputs.get(path) == digest for path, digest in data["draw"]["sources"].items())
    return data


def shortened(text, length=SHORT):
    """The first words of a long message of sign-off, cut at a word."""
    if len(text) <= length:
        return text
    return text[:length].rsplit(" ", 1)[0] + " (shortened)"


_env.filters["shortened"] = shortened


def _mv(value):
    return f"{value:.1f}"


def limit_words(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def render(data):
    summary = table(["fault", "planted by", "should fail", "caught by"],
                    [[entry["name"], "patch" if entry["plants"] else "build", entry["fails"], entry["caught"]]
                     for entry in data["entries"]])
    spec_faults = []
    for entry in data["entries"]:
        if entry["figures"] is None:
            continue
        row = entry["row"]
        past = [figure.corner for figure in entry["figures"] if figure.past]
        rows = [[figure.corner, _mv(figure.clean), _mv(figure.faulted), f"{figure.moved:+.1f}",
                 "past" if figure.past else "inside"] for figure in entry["figures"]]
        spec_faults.append({
            "name": entry["name"], "row": row["name"], "figure": row["figure"], "limit": limit_words(row),
            "past": past, "table": table(["corner", "clean", "faulted", "moved", "limit"], rows)})

    pullup = data["pullup"]
    pullup_rows = [[item.corner, f"{item.temp:g}", f"{item.swing_mv:.1f}", f"{item.slope_n:.3f}",
                    _mv(item.predicted_mv), _mv(item.simulated_mv), f"{item.ratio:.2f}",
                    "yes" if item.agrees else "no"] for item in pullup]
    pullup_table = table(["corner", "T (C)", "S (mV/dec)", "n", "n kT/q ln 4 (mV)", "simulated (mV)",
                          "ratio", f"within {AGREEMENT:g}x"], pullup_rows)
    return _env.get_template("report.rst.j2").render(
        data=data, summary=summary, spec_faults=spec_faults, pullup_table=pullup_table,
        least_ratio=min(item.ratio for item in pullup), greatest_ratio=max(item.ratio for item in pullup),
        falls=all(item.simulated_mv > 0 for item in pullup),
        rises=[item.corner for item in pullup if item.simulated_mv <= 0],
        agreeing=[item.corner for item in pullup if item.agrees],
        disagreeing=[item.corner for item in pullup if not item.agrees],
        agreement=AGREEMENT, entries=data["entries"],
        draw=data["draw"], draw_name=data["draw_name"] or (data["draw"] or {}).get("name"), draw_table=table(["fault", "change", "class", "reason"], data["draw"]["survivors"])
        if data["draw"] and data["draw"]["survivors"] else None)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.faults.report")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN, help="the sign-off run folder")
    parser.add_argument("--name", help="how the report names the run (default: command and commit)")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--draw", help="a finished random draw, build/fault-draw/seed-N, to summarise")
    parser.add_argument("--draw-name", help="how the report names the draw's run")
    options = parser.parse_args(arguments)
    try:
        data = build_report(options.config, options.run, Path.cwd(), options.name, draw=options.draw,
                            draw_name=options.draw_name)
    except (FaultReportError, RecordError) as error:
        print(f"faults report: {error}", file=sys.stderr)
        return 1
    Path(options.doc).write_text(render(data))
    print(f"wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
