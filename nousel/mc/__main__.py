import argparse
import datetime
import os
import subprocess
import sys
import time

from nousel.mc import crosscheck
from nousel.mc.report import grouped, write_report
from nousel.mc.samples import BENCH_NAMES, CELLS, McError, netlists, run_samples, samples_of
from nousel.mc.summary import summarise
from nousel.netlist import ROOT
from nousel.sizing.cells import SizingError, load_spec

# names of the sizing study's limits for each bench
LIMIT_NAMES = {"hold": "hold", "dummy_read": "read", "write": "write"}


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def revision():
    try:
        return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain"))
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)", False


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.mc")
    parser.add_argument("--out", default="build/mc", help="folder of the run folders")
    parser.add_argument("--doc", default="doc", help="folder of mc.rst, its plots and CSV files")
    parser.add_argument("--samples", type=positive, default=500, help="seeds 1 to N at every corner")
    parser.add_argument("--jobs", type=positive, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time")
    options = parser.parse_args(arguments)
    if options.samples < 2:
        parser.error("--samples must be 2 or more, so that sigma is defined")

    start = time.monotonic()
    load = os.getloadavg()[0]
    date = datetime.date.today().isoformat()
    commit, dirty = revision()
    try:
        corners, spec_limits, _ = load_spec()
        paths = netlists(CELLS)
        samples = samples_of(options.out, CELLS, BENCH_NAMES, corners, range(1, options.samples + 1))
        outcomes = run_samples(samples, paths, options.jobs, progress=True)
    except (McError, SizingError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    limits = {cell: {bench: spec_limits[cell][name] for bench, name in LIMIT_NAMES.items()} for cell in CELLS}

    groups = grouped(outcomes)
    ours = next(outcome for outcome in groups[crosscheck.CELL, crosscheck.BENCH, crosscheck.CORNER]
                if outcome.seed == crosscheck.SEED)
    comparison, comparison_error = None, None
    try:
        if ours.value is None:
            raise McError(f"seed {crosscheck.SEED} of this run gave no figure ({ours.reason})")
        comparison = crosscheck.compare(ours.value, paths[crosscheck.CELL])
    except McError as error:
        comparison_error = str(error)

    run = {"date": date, "commit": commit, "dirty": dirty, "samples": options.samples, "runs": len(samples),
           "workers": options.jobs, "cores": os.cpu_count(), "load": f"{load:.1f}",
           "minutes": f"{(time.monotonic() - start) / 60:.1f}"}
    path = write_report(outcomes, corners, limits, run, comparison, comparison_error, options.doc)

    for cell in CELLS:
        for bench in BENCH_NAMES:
            for corner in corners:
                summary = summarise(groups[cell, bench, corner.name], limits[cell][bench])
                print(f"{cell} {bench} {corner.name}: mean {summary.mean:.1f} mV, sigma {summary.sigma:.2f} mV, "
                      f"mean - 3 sigma {summary.bound:.1f} mV, {summary.failing} failing "
                      f"({summary.missing} without a figure)")
    print(f"wrote {path} in {run['minutes']} minutes")
    if comparison is None:
        print(f"mc: no comparison with the sign-off tool: {comparison_error}", file=sys.stderr)
        return 1
    print(f"seed 1 against signoff sim sample 1: {comparison.ours:.3f} mV and {comparison.signoff:.3f} mV")
    if not comparison.agrees:
        print("mc: this run and the sign-off tool disagree by more than 1 mV or run different netlists",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
