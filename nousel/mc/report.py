import csv
import math
from pathlib import Path

import jinja2
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nousel.mc.samples import BENCH_NAMES, CELLS, DECKS  # noqa: E402
from nousel.mc.summary import summarise  # noqa: E402

LABELS = {"hold": "hold SNM", "dummy_read": "dummy-read SNM", "write": "write margin"}
BINS = 40

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def number(value, digits=1):
    return "n/a" if value is None or math.isnan(value) else f"{value:.{digits}f}"


def table(headers, rows):
    """A simple reStructuredText table, every column as wide as its widest entry."""
    rows = [[str(entry) for entry in row] for row in rows]
    widths = [max(len(entry) for entry in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(entries):
        return "  ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()

    return "\n".join([rule, line(headers), rule, *map(line, rows), rule])


def grouped(outcomes):
    groups = {}
    for outcome in outcomes:
        sample = outcome.sample
        groups.setdefault((sample.cell, sample.bench, sample.corner.name), []).append(outcome)
    return groups


def statistics_table(groups, cell, corners, limits):
    rows = []
    for bench in BENCH_NAMES:
        for corner in corners:
            summary = summarise(groups[cell, bench, corner.name], limits[bench])
            least = f"{number(summary.least)} ({summary.least_seed})" if summary.count else "n/a"
            rows.append([bench, corner.name, summary.count, number(summary.mean), number(summary.sigma, 2),
                         number(summary.bound), least, summary.failing, summary.missing])
    headers = ["bench", "corner", "count", "mean", "sigma", "mean - 3 sigma", "least (seed)", "failing",
               "no figure"]
    return table(headers, rows)


def plot(groups, cell, bench, corners, limit, path):
    values = {corner.name: [outcome.value for outcome in groups[cell, bench, corner.name]
                            if outcome.value is not None] for corner in corners}
    every = [value for column in values.values() for value in column] + [limit]
    edges = np.linspace(min(every), max(every), BINS + 1)
    samples = len(groups[cell, bench, corners[0].name])
    with plt.rc_context({"font.size": 7, "axes.titlesize": 9}):
        figure, axis = plt.subplots(figsize=(6.0, 3.2), layout="tight")
        for corner in corners:
            axis.hist(values[corner.name], bins=edges, histtype="step", linewidth=1.2, label=corner.name)
        axis.axvline(limit, color="black", linestyle="--", linewidth=1.0, label=f"limit {limit:g} mV")
        axis.set(title=f"{cell}, {LABELS[bench]}, {samples} samples per corner",
                 xlabel=f"{LABELS[bench]} (mV)", ylabel="samples")
        axis.legend()
        figure.savefig(path, dpi=90)
    plt.close(figure)


def write_values(groups, cell, bench, corners, path):
    """One row a seed, the figure of each corner in mV, empty where a sample gave none."""
    columns = [groups[cell, bench, corner.name] for corner in corners]
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", *[corner.name for corner in corners]])
        for row in zip(*columns):
            writer.writerow([row[0].seed, *["" if outcome.value is None else f"{outcome.value:.3f}"
                                            for outcome in row]])


def write_missing(missing, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "bench", "corner", "seed", "reason"])
        for outcome in missing:
            sample = outcome.sample
            writer.writerow([sample.cell, sample.bench, sample.corner.name, sample.seed, outcome.reason])


def comparison_text(comparison, error):
    if comparison is None:
        return f"The comparison could not be made: {error}."
    rows = [["this run, seed 1", number(comparison.ours, 3)],
            ["signoff sim, sample 1", number(comparison.signoff, 3)],
            ["difference", number(comparison.difference, 3)],
            ["same extracted netlist", "yes" if comparison.same_netlist else "no"]]
    return table(["source", "dummy-read SNM (mV)"], rows)


def write_report(outcomes, corners, limits, run, comparison, comparison_error, doc):
    doc = Path(doc)
    folder = doc / "mc"
    folder.mkdir(parents=True, exist_ok=True)
    groups = grouped(outcomes)

    cells = []
    for cell in CELLS:
        plots = []
        for bench in BENCH_NAMES:
            name = f"{cell}_{bench}"
            plot(groups, cell, bench, corners, limits[cell][bench], folder / f"{name}.png")
            write_values(groups, cell, bench, corners, folder / f"{name}.csv")
            plots.append(f"mc/{name}.png")
        cells.append({"name": cell, "table": statistics_table(groups, cell, corners, limits[cell]),
                      "plots": plots})

    missing = [outcome for outcome in outcomes if outcome.value is None]
    write_missing(missing, folder / "no_figure.csv")
    missing_rows = [[outcome.sample.cell, outcome.sample.bench, outcome.sample.corner.name, outcome.seed,
                     outcome.reason] for outcome in missing]

    benches = table(["bench", "bitcell8t deck", "bitcell6t deck", "figure", "limit (mV)"],
                    [[bench, f"benches/{DECKS['bitcell8t'][bench]}", f"benches/{DECKS['bitcell6t'][bench]}",
                      LABELS[bench], f"{limits['bitcell8t'][bench]:g}"] for bench in BENCH_NAMES])
    corner_table = table(["corner", "process", "temperature (C)", "VDD (V)"],
                         [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}"]
                          for corner in corners])

    text = _env.get_template("report.rst.j2").render(
        run=run, cells=cells, benches=benches, corners=corner_table,
        comparison=comparison_text(comparison, comparison_error),
        agrees=comparison is not None and comparison.agrees,
        missing=table(["cell", "bench", "corner", "seed", "reason"], missing_rows) if missing_rows else None)
    path = doc / "mc.rst"
    path.write_text(text)
    return path
