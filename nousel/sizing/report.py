import csv
from pathlib import Path

import jinja2
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nousel.sizing.cells import CLASSES  # noqa: E402

LABELS = {
    "hold": ("hold SNM", "mV"),
    "read": ("dummy-read SNM", "mV"),
    "write": ("write margin", "mV"),
    "pulse": ("10 ns write margin", "mV"),
    "svnm": ("SVNM", "mV"),
    "sinm": ("SINM", "uA"),
    "wtv": ("WTV", "mV"),
    "wti": ("WTI", "uA"),
    "current": ("read current", "uA"),
}
DIGITS = {"mV": 1, "uA": 3}
CLASS_DEVICES = {cell: {name: ", ".join(devices).upper() for name, devices in classes.items()}
                 for cell, classes in CLASSES.items()}

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def um(nm):
    return f"{nm / 1000:.2f}"


def limiting(result, limits):
    return min(limits, key=lambda name: result.worst(name)[0] / limits[name])


def figure_rows(study, limits):
    rows = []
    for name, (label, unit) in LABELS.items():
        if name not in study.choice.figures[next(iter(study.choice.figures))]:
            continue
        start, start_corner = study.start.worst(name)
        chosen, chosen_corner = study.choice.worst(name)
        limit = limits.get(name)
        digits = DIGITS[unit]
        rows.append({"label": label, "unit": unit, "limit": "" if limit is None else f"{limit:g}",
                     "start": f"{start:.{digits}f} ({start_corner})",
                     "chosen": f"{chosen:.{digits}f} ({chosen_corner})"})
    return rows


def corner_rows(result, corners, limits):
    rows = []
    for corner in corners:
        values = result.figures[corner.name]
        rows.append({"corner": corner.name,
                     "figures": [f"{values[name]:.{DIGITS[LABELS[name][1]]}f}" for name in LABELS
                                 if name in values]})
    return rows


def sweep_table(study, limits, sweep, key):
    """Score and pitch area of each class at each swept size, the others at the chosen sizes."""
    chosen = dict(study.choice.point.sizes)
    values = sorted({dict(result.point.sizes)[name][key] for name, results in sweep.items() for result in results})
    rows = []
    for name, results in sweep.items():
        by_value = {dict(result.point.sizes)[name][key]: result for result in results}
        scores, areas = [], []
        for value in values:
            result = by_value.get(value)
            mark = "*" if value == chosen[name][key] else ""
            if result is None:
                scores.append("")
            elif result.error:
                scores.append("none")
            else:
                scores.append(f"{result.score(limits):.2f}{mark}")
            pitch = result.area.get("pitch_um2") if result is not None else None
            areas.append("" if pitch is None else f"{pitch:.3f}")
        rows.append({"name": name, "scores": scores, "areas": areas})
    measured = [(result.score(limits), name, dict(result.point.sizes)[name][key])
                for name, results in sweep.items() for result in results if result.error is None]
    best_score, best_name, best_value = max(measured)
    return {"values": [um(value) for value in values], "rows": rows,
            "best": {"score": f"{best_score:.2f}", "name": best_name, "value": um(best_value)},
            "limits": sorted({LABELS[limiting(result, limits)][0] for results in sweep.values()
                              for result in results if result.error is None})}


def reason(study, limits, name):
    """One sentence from the width sweep about the neighbours of the chosen width."""
    chosen_width = dict(study.choice.point.sizes)[name][0]
    results = study.widths[name]
    widths = [dict(result.point.sizes)[name][0] for result in results]
    index = widths.index(chosen_width)
    score = results[index].score(limits)
    parts = [f"limited by {LABELS[limiting(results[index], limits)][0]} at a score of {score:.2f}"]
    for neighbour, word in ((index - 1, "narrower"), (index + 1, "wider")):
        if 0 <= neighbour < len(results):
            other = results[neighbour]
            if other.error:
                parts.append(f"{um(widths[neighbour])} um {word} could not be measured")
                continue
            pitch = other.area.get("pitch_um2")
            cost = "" if pitch is None else f", {pitch:.3f} um2 of pitch area"
            parts.append(f"{um(widths[neighbour])} um {word} scores {other.score(limits):.2f}{cost}")
    return "; ".join(parts)


def mismatch_bound(table):
    if table is None:
        return "not run"
    lost = sum(row["failed"] for row in table.values())
    if lost:
        return f"rejected, {lost} sample{'s' if lost > 1 else ''} gave no margin"
    return f"{min(row['bound'] for row in table.values()):.1f}"


def plot_widths(study, limits, path):
    names = [name for name in LABELS if name in limits]
    figure, axes = plt.subplots(1, len(names), figsize=(3.2 * len(names), 3.0), squeeze=False)
    for axis, figure_name in zip(axes[0], names):
        for name, results in study.widths.items():
            results = [result for result in results if result.error is None]
            widths = [dict(result.point.sizes)[name][0] / 1000 for result in results]
            axis.plot(widths, [result.worst(figure_name)[0] for result in results], marker="o", label=name)
        axis.axhline(limits[figure_name], color="black", linestyle="--", linewidth=0.8)
        axis.set_title(LABELS[figure_name][0], fontsize=9)
        axis.set_xlabel("W (um)", fontsize=8)
        axis.set_ylabel("worst corner (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(f"{study.cell}: one device class swept, the others at the chosen sizes", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_grid(studies, limits, path):
    figure, axes = plt.subplots(1, len(studies), figsize=(5.0 * len(studies), 3.4), squeeze=False)
    for axis, study in zip(axes[0], studies):
        cell_limits = limits[study.cell]
        drawn = [result for result in study.grid if "pitch_um2" in result.area and result.error is None]
        axis.scatter([result.area["pitch_um2"] for result in drawn],
                     [result.score(cell_limits) for result in drawn], s=8, color="gray", label="grid point")
        axis.scatter([study.choice.area["pitch_um2"]], [study.choice.score(cell_limits)], s=40,
                     color="red", label="chosen")
        axis.scatter([study.start.area["pitch_um2"]], [study.start.score(cell_limits)], s=40,
                     color="blue", marker="x", label="first sizes")
        axis.set_title(study.cell, fontsize=9)
        axis.set_xlabel("pitch area (um2)", fontsize=8)
        axis.set_ylabel("score (worst figure / limit)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_points(study, limits, corners, path):
    names = [name for name in LABELS if name in study.choice.figures[corners[0].name]]
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", *CLASSES[study.cell], "score", "pitch_um2", "bbox_um2",
                         *[f"{name}_worst" for name in names], "not_measured"])
        for result in study.grid:
            widths = [um(dict(result.point.sizes)[name][0]) for name in CLASSES[study.cell]]
            pitch = result.area.get("pitch_um2")
            bbox = result.area.get("bbox_um2")
            area = ["" if pitch is None else f"{pitch:.4f}", "" if bbox is None else f"{bbox:.4f}"]
            if result.error:
                writer.writerow([result.point.name, *widths, "", *area, *[""] * len(names), result.error])
                continue
            writer.writerow([result.point.name, *widths, f"{result.score(limits):.4f}", *area,
                             *[f"{result.worst(name)[0]:.3f}" for name in names], ""])


def write_choice(studies, run, path):
    lines = [f"# written by python -m nousel.sizing, run {run['name']}"]
    for study in studies:
        lines += ["", f"[{study.cell}]"]
        lines += [f"{name} = [{w / 1000:.2f}, {l / 1000:.2f}]" for name, (w, l) in study.choice.point.sizes]
    Path(path).write_text("\n".join(lines) + "\n")


def write_report(studies, corners, limits, bounds, run, doc):
    doc = Path(doc)
    folder = doc / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for study in studies:
        cell_limits = limits[study.cell]
        plot_widths(study, cell_limits, folder / f"{study.cell}_widths.png")
        write_points(study, cell_limits, corners, folder / f"{study.cell}_grid.csv")
        choice_sizes = dict(study.choice.point.sizes)
        start_sizes = dict(study.start.point.sizes)
        cells.append({
            "name": study.cell,
            "sizes": [{"name": name, "devices": CLASS_DEVICES[study.cell][name],
                       "w": um(choice_sizes[name][0]), "l": um(choice_sizes[name][1]),
                       "first": f"{um(start_sizes[name][0])}/{um(start_sizes[name][1])}",
                       "reason": reason(study, cell_limits, name)} for name in CLASSES[study.cell]],
            "figures": figure_rows(study, cell_limits),
            "labels": [LABELS[name] for name in LABELS if name in study.choice.figures[corners[0].name]],
            "corners": corner_rows(study.choice, corners, cell_limits),
            "band": [{"point": result.point.name, "score": f"{result.score(cell_limits):.3f}",
                      "limit": LABELS[limiting(result, cell_limits)][0],
                      "pitch": f"{result.area['pitch_um2']:.3f}", "bbox": f"{result.area['bbox_um2']:.3f}",
                      "bound": mismatch_bound(study.mismatch.get(result.point))}
                     for result in study.band[:8]],
            "mismatch": [{"corner": corner.name, **{key: f"{value:.1f}" for key, value in
                                                    study.mismatch[study.choice.point][corner.name].items()
                                                    if key != "failed"},
                          "failed": study.mismatch[study.choice.point][corner.name]["failed"]}
                         for corner in corners],
            "bound": bounds[study.cell],
            "widths": sweep_table(study, cell_limits, study.widths, 0),
            "lengths": sweep_table(study, cell_limits, study.lengths, 1),
            "start_area": study.start.area, "choice_area": study.choice.area,
            "grid_count": len(study.grid),
            "unmeasured": [result for result in study.grid if result.error],
            "score": f"{study.choice.score(cell_limits):.3f}",
            "best": f"{max(result.score(cell_limits) for result in study.band):.3f}",
        })
    plot_grid(studies, limits, folder / "grid.png")
    write_choice(studies, run, folder / "choice.toml")
    by_name = {cell["name"]: cell for cell in cells}
    ratio = {key: by_name["bitcell8t"][key]["bbox_um2"] / by_name["bitcell6t"][key]["bbox_um2"]
             for key in ("start_area", "choice_area")}
    pitch_ratio = {key: by_name["bitcell8t"][key]["pitch_um2"] / by_name["bitcell6t"][key]["pitch_um2"]
                   for key in ("start_area", "choice_area")}
    text = _env.get_template("report.rst.j2").render(cells=cells, run=run, corners=corners, ratio=ratio,
                                                      pitch_ratio=pitch_ratio, by_name=by_name)
    (doc / "sizing.rst").write_text(text)
    return doc / "sizing.rst"
