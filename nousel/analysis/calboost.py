import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from nousel.analysis import boost
from nousel.analysis.boost import (FEMTO, BoostError, boosted_load, check_mim, logical_lines, read_netlist,
                                   read_toml, require_nets, spice_number)
from nousel.templates.mim import mim_capacitance
from nousel.wells import isolbox_capacitance

WELL_MODEL = "isolbox"

# the case passes while the simulated loss of vn against -VDD lies within 30 % of the hand loss, so a
# factor of 2 in Cvn fails while Cvn stays below Cb, and a vn at or above 0 V fails outright
TOLERANCE = 0.30

WRITTEN_BY = "# written by python -m nousel.analysis.calboost case"
LOAD_PARTS = ("cell_gates", "cell_wiring", "driver_wiring", "driver_junctions", "driver_overlaps",
              "driver_channels", "well")


# cal driver and its cells

def driver_nets(selected, groups):
    """Following and high nets of cal_driver during a write of group SELECTED.

    The following nets sit at vn, the high nets at VDD and every other net at 0 V.
    """
    if selected not in range(groups):
        raise BoostError(f"selected group {selected} is not one of 0 to {groups - 1}")

    # the shifter outputs that are low, and the inner node of each shifter on its conducting side
    following = {"vn", "clamp", "lclamp_ma", f"cal[{selected}]", f"seln{selected}", f"lsel{selected}_mb",
                 f"gnd{selected}", f"lgnd{selected}_ma"}
    high = {"vdd", "a", "clampn", f"s{selected}", f"sel{selected}", f"g{selected}", f"gndn{selected}"}
    for group in range(groups):
        high.add(f"rn{group}")
        if group != selected:
            following |= {f"sel{group}", f"lsel{group}_ma", f"gndn{group}", f"lgnd{group}_mb"}
            high |= {f"sn{group}", f"seln{group}", f"gn{group}", f"gnd{group}"}

    # the inner node on the off side of a shifter is taken to hold still. Its cut device holds it so that
    # it falls by 50 to 60 % of the step of vn (tt 27 C), and each carries about 0.2 fF to vn.
    return following, high


# the cells alternate in state, so half of them hold dn high. The pull-up on the low side (p3 or p4)
# has its gate and both ends at 0 V before the kick, so it counts as off.
CELL_FOLLOWING = {"cal"}
CELL_STATES = ({"bl", "blb", "vdd", "dn", "pn"}, {"bl", "blb", "vdd", "dnb", "pnb"})


def cell_load(netlist, path, cells, supply):
    require_nets(netlist, CELL_FOLLOWING.union(*CELL_STATES), path)
    loads = [boosted_load(netlist, CELL_FOLLOWING, high, supply=supply, rising=False) for high in CELL_STATES]
    return [load.scaled(cells / len(loads)) for load in loads]


# isolated p-well

def read_isolbox(path, following, high):
    """The drawn p-well and n-well box of every isolbox instance of the well file, as ((um2, um), (um2, um))."""
    path = Path(path)
    boxes = []
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if (not words[0].lower().startswith("x") or len(nodes) != 4 or words[1:5] != nodes
                or nodes[-1].lower() != WELL_MODEL):
            raise BoostError(f"{where}: expected Xname body isolation substrate {WELL_MODEL} aw= pw= ab= pb=, "
                             f"found {line!r}")
        values = {}
        for word in words[1 + len(nodes):]:
            key, _, text = word.partition("=")
            values[key.lower()] = spice_number(text, where)
        if set(values) != {"aw", "pw", "ab", "pb"}:
            raise BoostError(f"{where}: expected exactly aw, pw, ab and pb in {line!r}")
        body, isolation, substrate = nodes[:3]
        if body not in following or isolation in following or substrate in following:
            raise BoostError(f"{where}: p-well {body} in n-well {isolation} is not a following well in a "
                             f"fixed n-well")
        if isolation not in high:
            raise BoostError(f"{where}: n-well {isolation} is not held at VDD")
        boxes.append(((values["aw"] * 1e12, values["pw"] * 1e6), (values["ab"] * 1e12, values["pb"] * 1e6)))
    if not boxes:
        raise BoostError(f"{path}: no {WELL_MODEL} instance")
    return boxes


def well_load(path, following, high, supply):
    # only the p-well to n-well junction loads vn, at its bias before the kick
    boxes = read_isolbox(path, following, high)
    return sum(isolbox_capacitance(shapes, supply, supply).inner for shapes in boxes) / FEMTO


# boost capacitor

def read_sizes(path):
    path = Path(path)
    sizes = read_toml(path, "a size table")
    try:
        groups, w, l = int(sizes["groups"]), float(sizes["cb"]["w"]), float(sizes["cb"]["l"])
    except (KeyError, TypeError, ValueError):
        raise BoostError(f"{path}: needs groups and a table cb with w and l in um") from None
    return groups, w, l


# case

def make_case(extracted, cell_netlist, wells, sizes, vn, vdd, run, selected=0, cells=16, kick="kick"):
    if not run.strip() or any(ord(character) < 32 for character in run):
        raise BoostError(f"run name {run!r} must be one line of text")
    groups, w, l = read_sizes(sizes)
    following, high = driver_nets(selected, groups)

    driver = read_netlist(extracted)
    require_nets(driver, following | high | {kick}, extracted)
    check_mim(driver, w, l, following, kick, boosted="vn")
    driver_load = boosted_load(driver, following, high, kick=kick, supply=vdd, rising=False)
    cell_loads = cell_load(read_netlist(cell_netlist), cell_netlist, cells, vdd)

    load = {
        "cell_gates": sum(part.channels + part.overlaps + part.junctions for part in cell_loads),
        "cell_wiring": sum(part.wiring for part in cell_loads),
        "driver_wiring": driver_load.wiring,
        "driver_junctions": driver_load.junctions,
        "driver_overlaps": driver_load.overlaps,
        "driver_channels": driver_load.channels,
        "well": well_load(wells, following, high, vdd),
    }
    return {"run": run, "vdd": vdd, "vn_v": vn, "cb_ff": mim_capacitance(round(w * 1000), round(l * 1000)),
            "kick_ff": driver_load.kick, "load_ff": load}


def format_case(case):
    return boost.format_case(case, "vn_v", LOAD_PARTS, WRITTEN_BY)


def read_case(path):
    return boost.read_case(path, "vn_v", LOAD_PARTS)


@dataclass(frozen=True)
class Comparison:
    hand_v: float
    simulated_v: float
    vdd: float

    @property
    def hand_loss(self):
        return self.hand_v + self.vdd

    @property
    def simulated_loss(self):
        return self.simulated_v + self.vdd

    @property
    def error(self):
        return self.simulated_loss / self.hand_loss - 1

    @property
    def passed(self):
        return self.simulated_v < 0 and abs(self.error) <= TOLERANCE


def hand_vn(vdd, cb, load):
    return -vdd * cb / (cb + load)


def check(case):
    """Hand VN of a case against its simulated level; passes within TOLERANCE of the loss against -VDD."""
    drive = case["cb_ff"] + case["kick_ff"]
    load = sum(case["load_ff"].values())

    # once Cvn passes 1.17 Cb a factor of 2 in Cvn moves the loss by less than the tolerance, so stop at Cb
    if load >= drive:
        raise BoostError(f"Cvn of {load:.1f} fF is not below Cb of {drive:.1f} fF, so the tolerance cannot "
                         f"tell a factor of 2 in Cvn")
    return Comparison(hand_vn(case["vdd"], drive, load), case["vn_v"], case["vdd"])


# command line

def _print_comparison(comparison):
    print(f"vn_hand_v = {comparison.hand_v:.4f}")
    print(f"vn_sim_v = {comparison.simulated_v:.4f}")
    print(f"loss_error_pct = {100 * comparison.error:.1f}")
    print(f"tolerance_pct = {100 * TOLERANCE:g}")
    print(f"result = {'pass' if comparison.passed else 'fail'}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.analysis.calboost")
    commands = parser.add_subparsers(dest="command", required=True)
    case = commands.add_parser("case", help="write a case of hand parts and the simulated VN")
    case.add_argument("--extracted", type=Path, required=True, help="extracted cal_driver netlist")
    case.add_argument("--cell-netlist", type=Path, required=True, help="extracted bitcell8t netlist")
    case.add_argument("--wells", type=Path, required=True, help="isolbox element of vn")
    case.add_argument("--sizes", type=Path, required=True, help="size table of cal_driver")
    case.add_argument("--vn", type=float, required=True, help="simulated vn after the kick, in V")
    case.add_argument("--vdd", type=float, required=True)
    case.add_argument("--run", required=True, help="name of the run that gave --vn")
    case.add_argument("--group", type=int, default=0, help="written group")
    case.add_argument("--cells", type=int, default=16, help="cells on the written cal line")
    case.add_argument("--out", type=Path, required=True)
    verify = commands.add_parser("check", help="compare the hand VN of a case with its simulation")
    verify.add_argument("case", type=Path)
    options = parser.parse_args(arguments)

    try:
        if options.command == "case":
            if not (math.isfinite(options.vdd) and options.vdd > 0 and math.isfinite(options.vn)):
                raise BoostError("--vdd must be a positive supply and --vn a finite voltage")
            if options.cells < 1:
                raise BoostError("--cells must be at least 1")
            made = make_case(options.extracted, options.cell_netlist, options.wells, options.sizes, options.vn,
                             options.vdd, options.run, selected=options.group, cells=options.cells)
            options.out.write_text(format_case(made))
            made = read_case(options.out)
        else:
            made = read_case(options.case)
        comparison = check(made)
    except (BoostError, OSError, ValueError) as error:
        print(f"calboost: {error}", file=sys.stderr)
        return 1
    boost.print_shares(made, LOAD_PARTS, "cvn")
    _print_comparison(comparison)
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
