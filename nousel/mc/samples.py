import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from nousel.analysis import snm, writetrip
from nousel.netlist import ROOT
from nousel.sizing.simulate import ERROR_LINE, SPICEINIT, models

BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("bitcell8t", "bitcell6t")
DECKS = {
    "bitcell8t": {"hold": "hold.sp", "dummy_read": "dummy_read.sp", "write": "write.sp"},
    "bitcell6t": {"hold": "hold_6t.sp", "dummy_read": "dummy_read_6t.sp", "write": "write_6t.sp"},
}
BENCH_NAMES = ("hold", "dummy_read", "write")

# header libraries other than the MOS ones, as the sign-off tool selects them for a mismatch sample
OTHER_LIBRARIES = (("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
                   ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt"))

NOMINAL_LIBRARIES = (("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"))

# a hold or write deck takes well under a second, so a run still going after this has hung
TIMEOUT = 300


class McError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    cell: str
    bench: str
    corner: object
    seed: int
    folder: Path


@dataclass(frozen=True)
class Outcome:
    sample: Sample
    value: float = None
    reason: str = None

    @property
    def seed(self):
        return self.sample.seed


def header(title, corner, seed, folder):
    """The sign-off tool's header, with mismatch for a seed and without for None."""
    if seed is None:
        lines = [f"* {title}, {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
        lines += [f".lib {folder / name} mos_{corner.process}" for name in ("cornerMOSlv.lib", "cornerMOShv.lib")]
        lines += [f".lib {folder / name} {section}" for name, section in NOMINAL_LIBRARIES]
        lines += [f".lib {folder / 'cornerDIO.lib'} dio_{corner.process}"]
    else:
        lines = [f"* {title}, {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, seed {seed}"]
        lines += [f".lib {folder / name} mos_{corner.process}_mismatch" for name in ("cornerMOSlv.lib", "cornerMOShv.lib")]
        lines += [f".lib {folder / name} {section}" for name, section in OTHER_LIBRARIES]
    lines += [f".include {folder / 'sg13g2_bondpad.lib'}",
              f".option seed={1 if seed is None else seed}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}",
              ".include cells.spice"]
    return "\n".join(lines) + "\n"


def render(sample, model_folder):
    return render_deck(BENCHES / DECKS[sample.cell][sample.bench], sample.corner, sample.seed, model_folder)


def render_deck(path, corner, seed, model_folder):
    title, _, body = Path(path).read_text().partition("\n")
    return header(title.strip(), corner, seed, model_folder) + body


def prepare(sample, netlist, model_folder):
    # start from an empty folder, so a curve left by an earlier run is never read as this run's
    if sample.folder.exists():
        shutil.rmtree(sample.folder)
    sample.folder.mkdir(parents=True)
    shutil.copy(netlist, sample.folder / "cells.spice")
    shutil.copy(SPICEINIT, sample.folder / ".spiceinit")
    (sample.folder / "run.sp").write_text(render(sample, model_folder))


def simulate(sample, timeout=TIMEOUT):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = sample.folder / "run.log"
    try:
        with log.open("w") as handle:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sample.folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise McError(f"ngspice ran longer than {timeout} s") from None
    except OSError as error:
        raise McError(f"ngspice did not start: {error.strerror}") from None
    lines = log.read_text(errors="replace").splitlines()
    errors = [f"run.log:{number}: {line.strip()}" for number, line in enumerate(lines, 1) if ERROR_LINE.search(line)]
    if status != 0:
        raise McError(f"ngspice exited with {status}" + (f", {errors[0]}" if errors else ""))
    if errors:
        raise McError(errors[0])


def analyse(sample):
    folder = sample.folder
    supply = sample.corner.vdd
    if sample.bench == "write":
        paths = [folder / sweep for sweep in writetrip.SWEEPS]
        return 1e3 * writetrip.write_margin(paths, supply, list(writetrip.SWEEPS)).margin
    curves = snm.read_curve(folder / snm.CURVE_A), snm.read_curve(folder / snm.CURVE_B)
    return 1e3 * snm.static_noise_margin(*curves, supply)


def run_sample(sample, netlist, model_folder):
    try:
        prepare(sample, netlist, model_folder)
        simulate(sample)
    except (McError, OSError) as error:
        return Outcome(sample, reason=str(error))

    # any exception of an analysis fails the sample instead of ending the whole run
    try:
        value = analyse(sample)
    except (snm.SnmError, writetrip.WriteTripError) as error:
        return Outcome(sample, reason=str(error))
    except Exception as error:
        return Outcome(sample, reason=f"{type(error).__name__}: {error}")
    return Outcome(sample, value=value)


def samples_of(out, cells, benches, corners, seeds):
    return [Sample(cell, bench, corner, seed, Path(out) / cell / bench / corner.name / f"seed_{seed}")
            for cell in cells for bench in benches for corner in corners for seed in seeds]


def netlists(cells, folder=EXTRACTED):
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in cells}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise McError(f"no extracted netlist {', '.join(missing)} (run signoff extract first)")
    return paths


def run_samples(samples, netlist_paths, jobs=None, progress=False):
    """Outcomes in the order of the samples, each run in its own folder on one ngspice thread."""
    model_folder = models()
    outcomes = [None] * len(samples)
    step = max(1, len(samples) // 20)
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(run_sample, sample, netlist_paths[sample.cell], model_folder): index
                   for index, sample in enumerate(samples)}
        for done, future in enumerate(as_completed(futures), 1):
            outcomes[futures[future]] = future.result()
            if progress and (done % step == 0 or done == len(samples)):
                print(f"mc: {done} of {len(samples)} runs", file=sys.stderr, flush=True)
    return outcomes
