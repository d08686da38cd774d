import os
import subprocess
import sys

import pytest

from nousel.mc import samples
from nousel.mc.samples import CELLS, netlists
from nousel.netlist import ROOT


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    # as the Makefile sets them, so that plain pytest runs the simulations too
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="session")
def extracted():
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not all((samples.EXTRACTED / f"{cell}.spice").is_file() for cell in CELLS):
        if not all((ROOT / "build" / "gds" / f"{cell}.gds").is_file() for cell in CELLS):
            subprocess.run([sys.executable, "-m", "nousel.build", "--out", "build"], cwd=ROOT, env=environment,
                           check=True)
        subprocess.run(["signoff", "extract", "signoff/sram8t.toml", *CELLS], cwd=ROOT, env=environment,
                       check=True)
    return netlists(CELLS)
