import argparse
import datetime
import subprocess
import sys
import time
from pathlib import Path

from nousel.netlist import ROOT
from nousel.sizing.cells import SizingError, load_spec
from nousel.sizing.report import write_report
from nousel.sizing.simulate import workers
from nousel.sizing.study import study_cell


def commit():
    try:
        text = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.sizing")
    parser.add_argument("--out", default="build/sizing", help="folder for the run folders")
    parser.add_argument("--doc", default="doc", help="folder of sizing.rst and its plots")
    options = parser.parse_args(arguments)

    today = datetime.date.today().isoformat()
    revision = commit()
    name = f"sizing-{today}-{revision}"
    folder = Path(options.out) / name
    start = time.monotonic()
    try:
        corners, limits, mismatch = load_spec()
        studies = [study_cell(cell, folder) for cell in ("bitcell8t", "bitcell6t")]
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    decks = sum(1 for _ in folder.rglob("run.sp"))
    run = {"name": name, "commit": revision, "date": today, "decks": decks, "workers": workers(),
           "minutes": f"{(time.monotonic() - start) / 60:.1f}"}
    path = write_report(studies, corners, limits, mismatch, run, options.doc)
    for study in studies:
        sizes = ", ".join(f"{name} {w / 1000:.2f}/{l / 1000:.2f}" for name, (w, l) in study.choice.point.sizes)
        print(f"{study.cell}: {sizes}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
