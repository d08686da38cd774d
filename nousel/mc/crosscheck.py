import subprocess
from dataclasses import dataclass
from pathlib import Path

from nousel.mc.samples import McError
from nousel.netlist import ROOT
from nousel.sizing.cells import SizingError
from nousel.sizing.simulate import printed

CONFIG = "signoff/sram8t.toml"
CELL = "bitcell8t"
BENCH = "dummy_read"
CORNER = "tt"
SEED = 1
TOLERANCE_MV = 1.0


@dataclass(frozen=True)
class Comparison:
    ours: float
    signoff: float
    same_netlist: bool
    folder: Path

    @property
    def difference(self):
        return self.ours - self.signoff

    @property
    def agrees(self):
        return self.same_netlist and abs(self.difference) <= TOLERANCE_MV


def circuit_lines(path):
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def signoff_sample(seed=SEED):
    """Run folder of one dummy-read sample of bitcell8t at tt, as the sign-off tool leaves it."""
    # signoff sim takes no fewer than two samples
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(max(2, seed))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise McError(f"signoff did not start: {error.strerror}") from None
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:]
        raise McError(f"{' '.join(command)} exited with {result.returncode}: {' '.join(last)}")
    return ROOT / "build" / "signoff" / f"{Path(CONFIG).stem}.sim.{BENCH}" / "spec" / BENCH / f"{CORNER}_sample_{seed}"


def signoff_figure(folder):
    post = folder / "post.log"
    try:
        return printed(post.read_text(), "snm_mv", post)
    except OSError as error:
        raise McError(f"{post}: cannot read: {error.strerror}") from None
    except SizingError as error:
        raise McError(str(error)) from None


def compare(ours, netlist, seed=SEED):
    folder = signoff_sample(seed)
    same = circuit_lines(folder / "cells.spice") == circuit_lines(netlist)
    return Comparison(ours, signoff_figure(folder), same, folder)
