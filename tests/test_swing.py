import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from nousel.analysis import swing
from nousel.mc.samples import Sample, render_deck, simulate
from nousel.netlist import ROOT, cell_sizes, um
from nousel.sizing.cells import Corner
from nousel.sizing.simulate import SPICEINIT, models
from tests.helpers import assert_no_figure

TT = Corner("tt", "tt", 0.6, 27.0)
GATE = np.arange(0, 0.4501, 0.005)
HELD = np.full(len(GATE), 0.6)


def exponential(mv_per_decade, start=1e-12):
    return start * 10 ** (GATE / (mv_per_decade * 1e-3))


def write(path, gate, current, held):
    lines = [" v-sweep i(vbl) v(xdut.dn)"]
    lines += [f" {v:.10e} {i:.10e} {h:.10e}" for v, i, h in zip(gate, current, held)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, temp="27", supply="0.6"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "nousel.analysis.swing"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# hand figures

def test_pure_exponential_gives_its_swing_and_slope_factor():
    # 80 mV per decade at 300.15 K: kT/q ln 10 = 59.56 mV, so n = 1.3432
    result = swing.subthreshold_swing(GATE, exponential(80), 27.0, 0.6, HELD)
    assert result.mv_per_decade == pytest.approx(80, rel=1e-6)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(10) * 1e3
    assert result.slope_factor == pytest.approx(80 / thermal, rel=1e-6)
    assert result.slope_factor == pytest.approx(1.3432, abs=1e-4)
    # a fourfold current needs log10(4) decades: 0.60206 x 80 = 48.16 mV
    assert result.shift(4) * 1e3 == pytest.approx(48.165, abs=1e-3)


def test_least_swing_is_taken_in_both_orders():
    steep, shallow = 70, 120
    knee = len(GATE) // 2
    for first, second in ((steep, shallow), (shallow, steep)):
        decades = np.where(np.arange(len(GATE)) < knee, GATE / (first * 1e-3),
                           GATE[knee] / (first * 1e-3) + (GATE - GATE[knee]) / (second * 1e-3))
        result = swing.subthreshold_swing(GATE, 1e-12 * 10 ** decades, 27.0, 0.6, HELD)
        assert result.mv_per_decade == pytest.approx(steep, rel=1e-6)
        assert (result.gate < GATE[knee]) == (first == steep)


def test_swing_just_under_the_thermal_limit_fails():
    limit = swing.thermal_voltage(27.0) * math.log(10) * 1e3
    with pytest.raises(swing.SwingError, match="thermal limit"):
        swing.subthreshold_swing(GATE, exponential(limit * 0.999), 27.0, 0.6, HELD)
    result = swing.subthreshold_swing(GATE, exponential(limit * 1.001), 27.0, 0.6, HELD)
    assert result.slope_factor == pytest.approx(1.001, rel=1e-6)


# the held storage node

def test_fit_stops_where_the_storage_node_falls():
    current = exponential(80)
    bent = current.copy()
    bent[60:] = current[60] * 10 ** ((GATE[60:] - GATE[60]) / 0.05)
    held = HELD.copy()
    held[60:] = 0.5
    result = swing.subthreshold_swing(GATE, bent, 27.0, 0.6, held)
    assert result.mv_per_decade == pytest.approx(80, rel=1e-6)


def test_node_just_under_the_held_level_ends_the_fit():
    held = HELD.copy()
    held[5:] = 0.9 * 0.6 * 0.9999
    with pytest.raises(swing.SwingError, match="fewer than the 7 of one fit"):
        swing.subthreshold_swing(GATE, exponential(80), 27.0, 0.6, held)
    held[5:] = 0.9 * 0.6
    assert swing.subthreshold_swing(GATE, exponential(80), 27.0, 0.6, held).mv_per_decade == pytest.approx(80)


def test_least_swing_at_the_end_of_the_held_part_is_undecided():
    decades = GATE / 0.09
    decades[40:] = GATE[39] / 0.09 + (GATE[40:] - GATE[39]) / 0.07
    held = HELD.copy()
    held[46:] = 0.3
    with pytest.raises(swing.SwingError, match="may lie beyond it"):
        swing.subthreshold_swing(GATE, 1e-12 * 10 ** decades, 27.0, 0.6, held)


# refused sweeps

@pytest.mark.parametrize("change, message", [
    (lambda g, i: (g[::-1], i), "does not rise"),
    (lambda g, i: (g + 0.01, i), "not at 0"),
    (lambda g, i: (g, -i), "does not flow into the bitline"),
    (lambda g, i: (g, np.where(np.arange(len(i)) == 3, np.nan, i)), "not finite"),
    (lambda g, i: (g[:5], i[:5]), "points, at least"),
    (lambda g, i: (g, np.full(len(i), 1e-12)), "less than 2 decades"),
    (lambda g, i: (g, 1e-12 * 10 ** (1.999 * g / g[-1])), "less than 2 decades"),
    (lambda g, i: (g, 1e-12 * 10 ** (2 * (1 - g / g[-1]))), "never rises"),
])
def test_bad_sweep_fails(change, message):
    gate, current = change(GATE.copy(), exponential(80))
    with pytest.raises(swing.SwingError, match=message):
        swing.subthreshold_swing(gate, current, 27.0, 0.6, HELD[:len(gate)])


def test_command_prints_the_figures(tmp_path):
    write(tmp_path / swing.SWEEP, GATE, exponential(80), HELD)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["swing_mv"]) == pytest.approx(80, abs=1e-3)
    assert float(figures["shift4_mv"]) == pytest.approx(48.165, abs=1e-3)


def test_command_without_temperature_fails(tmp_path):
    write(tmp_path / swing.SWEEP, GATE, exponential(80), HELD)
    assert_no_figure(run(tmp_path, temp=None), "SIGNOFF_TEMP is not set", "swing")
    assert_no_figure(run(tmp_path, temp="warm"), "SIGNOFF_TEMP: not a number", "swing")


def test_missing_or_garbled_sweep_fails(tmp_path):
    assert_no_figure(run(tmp_path), "cannot read", "swing")
    (tmp_path / swing.SWEEP).write_text(" v-sweep i(vbl) v(xdut.dn)\n 0.0 1e-12\n")
    assert_no_figure(run(tmp_path), "expected three numbers", "swing")


# second simulation: the access device of the extracted cell against a lone device of the kit

def test_in_cell_swing_matches_a_lone_access_device(tmp_path, extracted):
    cell = tmp_path / "cell"
    cell.mkdir()
    shutil.copy(extracted["bitcell8t"], cell / "cells.spice")
    shutil.copy(SPICEINIT, cell / ".spiceinit")
    (cell / "run.sp").write_text(render_deck(ROOT / "benches" / "swing.sp", TT, None, models()))
    simulate(Sample("bitcell8t", "cell", None, None, cell))
    gate, current, held = swing.read_sweep(cell / swing.SWEEP)
    in_cell = swing.subthreshold_swing(gate, current, 27.0, 0.6, held)

    access = cell_sizes("bitcell8t")["n3"]
    lone = tmp_path / "lone"
    lone.mkdir()
    shutil.copy(SPICEINIT, lone / ".spiceinit")
    (lone / "run.sp").write_text(
        "lone access device at tt\n"
        f".lib {models()}/cornerMOSlv.lib mos_tt\n.temp 27\n"
        "vd d 0 0.6\nvg g 0 0\n"
        f"xn d g 0 0 sg13_lv_nmos w={um(access.w)} l={um(access.l)}\n"
        ".control\nset wr_singlescale\nset wr_vecnames\ndc vg 0 0.45 0.005\n"
        "let id = -i(vd)\nlet held = v(d)\nwrdata swing.txt id held\n.endc\n.end\n")
    simulate(Sample("lone", "lone", None, None, lone))
    gate, current, held = swing.read_sweep(lone / swing.SWEEP)
    alone = swing.subthreshold_swing(gate, current, 27.0, 0.6, held)

    # the cell's wiring and its P1 load change the curve only a little, never by a factor of 2
    assert in_cell.mv_per_decade == pytest.approx(alone.mv_per_decade, rel=0.1)

