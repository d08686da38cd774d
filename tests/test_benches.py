import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from nousel.analysis import retention
from nousel.mc.samples import BENCHES, Sample, render_deck, simulate
from nousel.netlist import ROOT
from nousel.sizing.cells import Corner
from nousel.sizing.simulate import SPICEINIT, models

TT = Corner("tt", "tt", 0.6, 27.0)
SS_COLD = Corner("ss_cold", "ss", 0.6, -40.0)
FF_HOT = Corner("ff_hot", "ff", 0.6, 85.0)
CELLS_ON_BITLINE = 16
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# A block deck runs for minutes, so a run counts as hung only after signoff's own 30 minutes; the
# guard of the cell decks cut column_read at 300 s on a loaded machine.
BLOCK_TIMEOUT = 1800


def run(text, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / "cells.spice")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    simulate(Sample("bitcell8t", folder.name, None, None, folder), BLOCK_TIMEOUT)
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def bench(name, corner, netlist, folder):
    return run(render_deck(BENCHES / name, corner, None, models()), netlist, folder / name)


def operating_point(corner, netlist, folder, body):
    deck = render_deck(BENCHES / "hold.sp", corner, None, models()).partition("xdut")[0] + body
    return run(deck, netlist, folder)


def wire_capacitance(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and net in fields[1:3]:
            total += float(fields[3])
    return total


def test_read_rate_is_read_current_over_bitline_capacitance(tmp_path, extracted):
    netlist = extracted["bitcell8t"]
    figures = bench("read.sp", SS_COLD, netlist, tmp_path)
    rate = figures["rate_one_mv_ns"] * 1e-3 / 1e-9

    # read current of the selected cell with its bitlines at their mid-interval levels
    point = operating_point(SS_COLD, netlist, tmp_path / "current", f"""
xdut bl blb wl cal vdd vss bitcell8t
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vwl wl 0 {{1.3*vdd}}
vcal cal 0 {{vdd}}
vbl bl 0 {figures['bl_mid_one_v']}
vblb blb 0 {figures['blb_mid_one_v']}
vdn dn 0 {{vdd}}
rdn dn xdut.dn 1m
vdnb dnb 0 0
rdnb dnb xdut.dnb 1m
.control
op
let read_a = i(vbl)
print read_a
.endc
.end
""")
    capacitance = CELLS_ON_BITLINE * wire_capacitance(netlist, "bl")
    hand = point["read_a"] / capacitance

    # the hand figure leaves out the junction and overlap capacitance of the 16 access
    # drains, so the simulated ramp is somewhat slower
    assert capacitance * 1e15 == pytest.approx(12, rel=0.2, abs=0)
    assert 0.6 < rate / hand < 1.1, (rate, hand)


def devices(netlist):
    found = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append((fields[0], fields[1:5], fields[5], " ".join(fields[6:])))
    return found


def off_current(corner, netlist, folder, terminals, model, parameters, levels):
    """Current that the higher of drain and source draws, from one device at the given levels."""
    drain, gate, source, bulk = terminals
    high = drain if levels[drain] >= levels[source] else source
    sources = "\n".join(f"v{index} t{index} 0 {levels[net]}" for index, net in enumerate(terminals))
    pick = terminals.index(high)
    point = operating_point(corner, netlist, folder, f"""
xdevice t0 t1 t2 t3 {model} {parameters}
{sources}
.control
op
let leak_a = -i(v{pick})
print leak_a
.endc
.end
""")
    return point["leak_a"]


def test_standby_leakage_is_the_sum_of_the_off_devices(tmp_path, extracted):
    netlist = extracted["bitcell8t"]
    supply = FF_HOT.vdd
    total = bench("leakage.sp", FF_HOT, netlist, tmp_path)["one_pa"] * 1e-12

    # node levels with dn high in standby
    point = operating_point(FF_HOT, netlist, tmp_path / "standby", """
xdut bl blb wl cal vdd vss bitcell8t
vvdd vdd 0 {vdd}
vvss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
vcal cal 0 0
.nodeset v(xdut.dn)={vdd} v(xdut.dnb)=0
.control
op
let dn_v = v(xdut.dn)
let dnb_v = v(xdut.dnb)
let pn_v = v(xdut.pn)
let pnb_v = v(xdut.pnb)
print dn_v dnb_v pn_v pnb_v
.endc
.end
""")
    levels = {"vdd": supply, "bl": supply, "blb": supply, "vss": 0.0, "wl": 0.0, "cal": 0.0}
    levels.update({net: point[f"{net}_v"] for net in ("dn", "dnb", "pn", "pnb")})

    # a device is off when its gate is within 0.15 V of its source, and it leaks when
    # more than 0.1 V lies across it
    leaking = []
    for name, terminals, model, parameters in devices(netlist):
        drain, gate, source, _ = (levels[net] for net in terminals)
        if model == "sg13_lv_nmos":
            drive = levels[terminals[1]] - min(drain, source)
        else:
            drive = max(drain, source) - levels[terminals[1]]
        if drive < 0.15 and abs(drain - source) > 0.1:
            leaking.append(off_current(FF_HOT, netlist, tmp_path / name, terminals, model, parameters, levels))

    # pull-down of dn, pull-up of pnb and access of pnb
    assert len(leaking) == 3
    assert sum(leaking) == pytest.approx(total, rel=0.1), (leaking, total)


def test_mismatched_cell_loses_its_data_in_a_read_that_a_matched_cell_survives(tmp_path, extracted):
    # second review case 1: seed 26 is the shortest read window of the 40 samples at ff_hot
    netlist = extracted["bitcell8t"]
    windows = {}
    for seed in (None, 26):
        folder = tmp_path / f"seed_{seed}"
        run(render_deck(BENCHES / "retention.sp", FF_HOT, seed, models()), netlist, folder)
        windows[seed] = min(result.kept for result in retention.windows(folder / "run.log", FF_HOT.vdd))

    assert windows[None] == 1e4
    assert windows[26] < 1e-5


def configuration():
    with open(ROOT / "signoff" / "sram8t.toml", "rb") as handle:
        project = tomllib.load(handle)
    with open(ROOT / "signoff" / "sram8t.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return project["bench"], limits["spec"] + project.get("spec", [])


BENCHES_LISTED, ROWS = configuration()

# figures that the fault report reads beside those of the rows
REPORTED = {"swing": {"swing_mv"}}


# benches of a block, with the cells that load it
LOADS = {"wordline": {"bitcell8t"}, "cal": {"bitcell8t"}, "write_pulse_cal": {"cal_driver"},
         "sense": {"bitcell8t"}, "column_write": {"bitcell8t"}, "column_read": {"bitcell8t"}}


@pytest.fixture(scope="session")
def extracted_driver(extracted):
    netlists = {}
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    for cell in ("wl_driver", "cal_driver", "column"):
        netlists[cell] = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not netlists[cell].is_file():
            subprocess.run(["signoff", "extract", "signoff/sram8t.toml", cell], cwd=ROOT, env=environment,
                           check=True)
    return dict(extracted, **netlists)


# The tile's decks simulate the whole extracted tile for several minutes, so they run only in
# signoff, each in its own run folder at every corner; here their instances are checked.
TILE_BENCHES = {"tile_smoke", "pattern"}
BENCHES_RUN = [listed for listed in BENCHES_LISTED if listed["name"] not in TILE_BENCHES]


def deck_cells(listed):
    deck = ROOT / listed["deck"]
    instances = {line.split()[-1] for line in deck.read_text().splitlines() if line.lower().startswith("x")}
    cells = {row["cell"] for row in ROWS if row["figure"].split(".", 1)[0] == listed["name"]}
    assert len(cells) == 1, cells
    assert instances - LOADS.get(listed["name"], set()) == cells, instances
    return deck, instances


def test_tile_decks_hold_only_the_tile():
    listed = [listed for listed in BENCHES_LISTED if listed["name"] in TILE_BENCHES]
    assert {bench["name"] for bench in listed} == TILE_BENCHES
    for bench in listed:
        assert deck_cells(bench)[1] == {"tile8x8"}


def run_alone(listed, folder, netlists):
    """Figures of one deck run at tt in its own folder with the extracted netlists of its instances, post included."""
    deck, instances = deck_cells(listed)
    folder.mkdir(parents=True)
    netlist = folder.parent / f"{listed['name']}.spice"
    netlist.write_text("".join(netlists[cell].read_text() for cell in sorted(instances)))
    text = render_deck(deck, TT, None, models()).replace("$ROOT", str(ROOT))
    figures = run(text, netlist, folder)
    if "post" in listed:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{TT.vdd:g}",
                           SIGNOFF_TEMP=f"{TT.temp:g}", SIGNOFF_CORNER="tt")
        post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", listed["post"]], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert post.returncode == 0, post.stderr
        for line in post.stdout.splitlines():
            match = FIGURE.match(line)
            figures[match[1]] = float(match[2])
    return figures


# the block decks take minutes each, so every deck runs at once on the cores given to the
# tests, the longest first
LONGEST = ["column_read", "column_write", "write_pulse_cal", "cal", "vmin", "wordline"]


@pytest.fixture(scope="session")
def decks_alone(tmp_path_factory, extracted_driver):
    root = tmp_path_factory.mktemp("alone")
    order = sorted(BENCHES_RUN, key=lambda listed: (listed["name"] not in LONGEST,
                                                    LONGEST.index(listed["name"]) if listed["name"] in LONGEST else 0))
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {listed["name"]: pool.submit(run_alone, listed, root / listed["name"], extracted_driver)
                   for listed in order}
    results = {}
    for name, future in futures.items():
        error = future.exception()
        results[name] = error if error is not None else future.result()
    return results


@pytest.mark.parametrize("listed", BENCHES_RUN, ids=[listed["name"] for listed in BENCHES_RUN])
def test_each_deck_runs_alone(listed, decks_alone):
    figures = decks_alone[listed["name"]]
    if isinstance(figures, BaseException):
        raise figures

    wanted = {row["figure"].split(".", 1)[1] for row in ROWS if row["figure"].split(".", 1)[0] == listed["name"]}
    wanted |= REPORTED.get(listed["name"], set())
    assert wanted, listed["name"]
    assert wanted <= set(figures), (wanted, figures)


# seeds 1 and 3 at tt give unequal values of the two stored data, one in each order
@pytest.mark.parametrize("deck, names, pick", [
    ("read.sp", ("swing_one_v", "swing_zero_v", "swing_mv"), min),
    ("leakage.sp", ("one_pa", "zero_pa", "cell_pa"), max),
])
def test_deck_prints_the_worst_stored_value(deck, names, pick, tmp_path, extracted):
    orders = set()
    for seed in (1, 3):
        figures = run(render_deck(BENCHES / deck, TT, seed, models()), extracted["bitcell8t"], tmp_path / f"seed_{seed}")
        one, zero, printed = (figures[name] for name in names)
        scale = 1e3 if deck == "read.sp" else 1.0
        assert printed == pytest.approx(scale * pick(one, zero), rel=1e-5)
        orders.add(one < zero)
    assert orders == {True, False}
