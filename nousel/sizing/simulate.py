import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nousel.analysis import ncurve, snm, writetrip
from nousel.netlist import ROOT, _env, render_cell
from nousel.sizing.cells import SizingError

SPICEINIT = ROOT / "benches" / ".spiceinit"
ANALYSES = {
    "bitcell8t": ("hold", "read", "ncurve", "write", "current", "pulse"),
    "bitcell6t": ("hold", "read", "ncurve", "write", "current"),
}
PULSE_ROUNDS = 8
READ_BL_SWING = 0.05
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Job:
    point: object
    corner: object
    folder: Path
    analyses: tuple
    seed: int = None


def models():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK")
    if not root or kit != "ihp-sg13g2":
        raise SizingError(f"PDK_ROOT must be set and PDK must be ihp-sg13g2 (PDK is {kit!r})")
    folder = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerMOSlv.lib").is_file():
        raise SizingError(f"no cornerMOSlv.lib in {folder}")
    return folder


def levels(cell, vdd):
    assist = cell == "bitcell8t"
    vpp = 1.3 * vdd
    values = {
        "vdd": vdd,
        "nvgg": -0.9 * vdd,
        "step": vdd / 600,
        "read_wl": vpp if assist else vdd,
        "write_wl": vpp if assist else vdd,
        # the 8T reads onto discharged bitlines from the high side, the 6T from precharged ones
        "read_bl": READ_BL_SWING if assist else vdd - READ_BL_SWING,
        "read_dn": vdd if assist else 0.0,
        "read_dnb": 0.0 if assist else vdd,
        "read_sign": 1 if assist else -1,
        "written_low": writetrip.LOW * vdd,
        "written_high": writetrip.HIGH * vdd,
    }
    text = {name: f"{value:.6g}" for name, value in values.items()}
    text["rounds"] = PULSE_ROUNDS
    return text


def render_deck(job):
    cell = job.point.cell
    template = _env.get_template("sizing.sp.j2")
    return template.render(point=job.point.name, cell=cell, corner=job.corner, seed=job.seed,
                           models=models().as_posix(), assist=cell == "bitcell8t",
                           level=levels(cell, job.corner.vdd), analyses=job.analyses)


def prepare(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "cell.spice").write_text(render_cell(job.point.table))
    (job.folder / "run.sp").write_text(render_deck(job))
    shutil.copy(SPICEINIT, job.folder / ".spiceinit")


def simulate(job):
    prepare(job)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with (job.folder / "run.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=job.folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (job.folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise SizingError(f"{job.folder}: ngspice exited with {status}")
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise SizingError(f"{job.folder}/run.log:{number}: {line.strip()}")
    return text


def printed(text, name, where):
    values = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise SizingError(f"{where}: {name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise SizingError(f"{where}: {name} = {values[0]} is not a number") from None


def measure(job, text):
    folder = job.folder
    vdd = job.corner.vdd
    figures = {}
    try:
        if "hold" in job.analyses:
            curves = snm.read_curve(folder / "hold_a.txt"), snm.read_curve(folder / "hold_b.txt")
            figures["hold"] = 1e3 * snm.static_noise_margin(*curves, vdd)
        if "read" in job.analyses:
            curves = snm.read_curve(folder / "read_a.txt"), snm.read_curve(folder / "read_b.txt")
            figures["read"] = 1e3 * snm.static_noise_margin(*curves, vdd)
        if "ncurve" in job.analyses:
            result = ncurve.n_curve(*ncurve.read_curve(folder / "ncurve.txt"), vdd)
            figures.update(svnm=1e3 * result.svnm, sinm=1e6 * result.sinm,
                           wtv=1e3 * result.wtv, wti=1e6 * result.wti)
        if "write" in job.analyses:
            bl, node, *other = writetrip.read_sweep(folder / "write.txt")
            result = writetrip.write_trip(bl, node, vdd, "write.txt", *other)
            figures["write"] = 1e3 * result.margin
        if "current" in job.analyses:
            current = printed(text, "iread_ua", folder / "run.log")
            if current <= 0:
                raise SizingError(f"{folder}: read current of {current} uA flows the wrong way")
            figures["current"] = current
        if "pulse" in job.analyses:
            result = writetrip.pulse_margin(writetrip.read_probes(folder / "run.log"), vdd)
            figures["pulse"] = 1e3 * result.margin
    except (snm.SnmError, ncurve.NCurveError, writetrip.WriteTripError) as error:
        raise SizingError(f"{folder}: {error}") from None
    return figures


def evaluate(job):
    return measure(job, simulate(job))


def evaluate_or_reason(job):
    """Figures of a job, or the reason it gave none, so one bad point does not stop a sweep."""
    try:
        return evaluate(job)
    except SizingError as error:
        return {"error": str(error)}


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_jobs(jobs, count=None, keep_going=False):
    """Every job in its own folder, one ngspice thread each, as many at once as there are cores."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(evaluate_or_reason if keep_going else evaluate, jobs))
