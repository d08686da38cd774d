import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cells.bitcell6t import layout as bitcell6t_layout
from cells.bitcell8t import layout as bitcell8t_layout
from nousel.sizing.cells import CLASSES, FIRST, Point, SizingError, load_spec
from nousel.sizing.simulate import ANALYSES, Job, run_jobs

GENERATORS = {"bitcell8t": bitcell8t_layout, "bitcell6t": bitcell6t_layout}
GRID_WIDTHS = (150, 200, 300, 400)
SWEEP_WIDTHS = (150, 200, 250, 300, 350, 400, 450, 500)
SWEEP_LENGTHS = (130, 160, 200, 260)
LENGTH = 130

# choice: the smallest pitch area within this share of the best score, then mismatch
SCORE_BAND = 0.05
CANDIDATES = 4

# 50 mV in 50 ns on about 15 fF of bitline takes 15 nA; five times that, with leakage on top
READ_CURRENT_UA = 0.1


@dataclass
class Result:
    point: Point
    figures: dict
    area: dict = field(default_factory=dict)

    @property
    def error(self):
        for corner, values in self.figures.items():
            if "error" in values:
                return f"{corner}: {values['error']}"
        return None

    def worst(self, name):
        if self.error:
            raise SizingError(f"{self.point.name} was not measured ({self.error})")
        return min((values[name], corner) for corner, values in self.figures.items())

    def score(self, limits):
        return min(self.worst(name)[0] / limit for name, limit in limits.items())

    def feasible(self):
        return self.error is None and "pitch_um2" in self.area and self.worst("current")[0] >= READ_CURRENT_UA


@dataclass
class CellStudy:
    cell: str
    start: Point
    grid: list
    band: list
    mismatch: dict
    choice: Result
    widths: dict
    lengths: dict


def area_of(point, folder):
    """Boundary (pitch) and bounding-box area of the drawn cell, or a reason it cannot be drawn."""
    generator = GENERATORS[point.cell]
    if len({length for _, (_, length) in point.sizes}) != 1:
        return {"reason": "the generator draws every gate at one length"}
    path = Path(folder) / f"{point.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        layout, (width, height) = generator.build(path, point.table)
    except ValueError as error:
        return {"reason": str(error)}
    box = layout.top_cell().dbbox()
    return {"pitch_um2": width * height / 1e6, "width_um": width / 1e3, "height_um": height / 1e3,
            "bbox_um2": box.width() * box.height()}


def evaluate(points, corners, folder, keep_going=False):
    points = list(dict.fromkeys(points))
    jobs = [Job(point, corner, Path(folder) / point.cell / point.name / corner.name, ANALYSES[point.cell])
            for point in points for corner in corners]
    results = {point: Result(point, {}) for point in points}
    for job, values in zip(jobs, run_jobs(jobs, keep_going=keep_going)):
        results[job.point].figures[job.corner.name] = values
    return [results[point] for point in points]


def grid_points(cell, widths=GRID_WIDTHS):
    names = list(CLASSES[cell])
    for combination in itertools.product(widths, repeat=len(names)):
        yield Point.of(cell, {name: (width, LENGTH) for name, width in zip(names, combination)})


def mismatch_statistics(point, corners, folder, samples):
    """Mean and sigma of the dummy-read SNM over fixed seeds 1..samples at every corner."""
    seeds = range(1, samples + 1)
    jobs = [Job(point, corner, Path(folder) / point.cell / point.name / corner.name / f"sample{seed}",
                ("read",), seed) for corner in corners for seed in seeds]
    margins, failed = {}, {}
    for job, figures in zip(jobs, run_jobs(jobs, keep_going=True)):
        if "error" in figures:
            failed.setdefault(job.corner.name, []).append(figures["error"])
        else:
            margins.setdefault(job.corner.name, []).append(figures["read"])

    # a sample that gives no margin rejects the point, since its cell may not hold data
    table = {}
    for corner in corners:
        values = np.array(margins.get(corner.name, []))
        lost = len(failed.get(corner.name, []))
        if lost or len(values) < 2:
            table[corner.name] = {"mean": math.nan, "sigma": math.nan, "bound": -math.inf,
                                  "least": math.nan, "failed": lost}
            continue
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        table[corner.name] = {"mean": mean, "sigma": sigma, "bound": mean - 3 * sigma,
                              "least": float(values.min()), "failed": 0}
    return table


def choose(results, limits, area_folder, area=area_of):
    for result in results:
        result.area = area(result.point, area_folder)
    feasible = [result for result in results if result.feasible()]
    if not feasible:
        raise SizingError("no grid point is drawable and reads fast enough")
    best = max(result.score(limits) for result in feasible)
    band = [result for result in feasible if result.score(limits) >= (1 - SCORE_BAND) * best]
    band.sort(key=lambda result: (result.area["pitch_um2"], -result.score(limits)))
    return band


def sensitivity(choice, corners, folder):
    cell = choice.point.cell
    width_points = {name: [choice.point.with_size(name, w=width) for width in SWEEP_WIDTHS]
                    for name in CLASSES[cell]}
    length_points = {name: [choice.point.with_size(name, l=length) for length in SWEEP_LENGTHS]
                     for name in CLASSES[cell]}
    everything = [point for points in (*width_points.values(), *length_points.values()) for point in points]
    results = {result.point: result for result in evaluate(everything, corners, folder, keep_going=True)}
    widths = {name: [results[point] for point in points] for name, points in width_points.items()}
    lengths = {name: [results[point] for point in points] for name, points in length_points.items()}
    return widths, lengths


def study_cell(cell, folder):
    corners, limits, mismatch_rows = load_spec()
    limits = limits[cell]
    bound, samples = mismatch_rows[cell]
    folder = Path(folder)

    start = evaluate([Point.of(cell, FIRST[cell])], corners, folder / "start")[0]
    start.area = area_of(start.point, folder / "layout")
    grid = evaluate(list(grid_points(cell)), corners, folder / "grid", keep_going=True)
    band = choose(grid, limits, folder / "layout")

    mismatch = {}
    choice = None
    for result in band[:CANDIDATES]:
        table = mismatch_statistics(result.point, corners, folder / "mismatch", samples)
        mismatch[result.point] = table
        if choice is None and all(row["bound"] >= bound for row in table.values()):
            choice = result
    if choice is None:
        choice = max(band[:CANDIDATES], key=lambda result: min(row["bound"] for row in mismatch[result.point].values()))

    widths, lengths = sensitivity(choice, corners, folder / "sensitivity")
    for results in (*widths.values(), *lengths.values()):
        for result in results:
            result.area = area_of(result.point, folder / "layout")
    return CellStudy(cell, start, grid, band, mismatch, choice, widths, lengths)

