import argparse
import ast
import math
import operator
import re
import sys
import tomllib
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

from nousel.templates.mim import mim_capacitance
from nousel.wells import junction_capacitance, models_folder

CORNER_FILE = "cornerMOSlv.lib"
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
CORNER = "mos_tt"
MODELS = {"sg13_lv_nmos": ("n", "sg13g2_lv_nmos_psp"), "sg13_lv_pmos": ("p", "sg13g2_lv_pmos_psp")}
BOOST_CAPACITOR = "cap_cmim"
WELL_MODEL = "ddnwpsub"

EPSILON_0 = 8.8541878128e-12
LEN = 1e-6
FEMTO = 1e-15

# the case passes while the simulated step lies within 30 % of the hand step, so a factor of 2 fails
TOLERANCE = 0.30

WRITTEN_BY = "# written by python -m nousel.analysis.boost case"
LOAD_PARTS = ("driver_wiring", "driver_channels", "driver_overlaps", "driver_junctions", "wells",
              "cell_wiring", "cell_gates")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


class BoostError(Exception):
    pass


# spice text

def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise BoostError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BoostError(f"{where}: {text!r} is not finite")
    return value


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, as (line number, text), comments dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise BoostError(f"{path}: cannot read: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise BoostError(f"{path}: not a text file") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BoostError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


# extracted netlist

@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    fingers: int
    multiplier: int
    pre_layout: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    value: float


@dataclass(frozen=True)
class Mim:
    name: str
    plus: str
    minus: str
    w: float
    l: float


@dataclass(frozen=True)
class Netlist:
    transistors: tuple
    capacitors: tuple
    mims: tuple

    @property
    def nets(self):
        found = set()
        for transistor in self.transistors:
            found |= {transistor.drain, transistor.gate, transistor.source, transistor.body}
        for element in (*self.capacitors, *self.mims):
            found |= {element.plus, element.minus}
        return found


def require_nets(netlist, names, path):
    missing = sorted(set(names) - netlist.nets)
    if missing:
        raise BoostError(f"{path}: no net {', '.join(missing)}")


def _parameters(words, where):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise BoostError(f"{where}: {word!r} is not a parameter key=value")
        values[key.lower()] = spice_number(value, where)
    return values


def _count(values, key, where):
    value = values.get(key, 1)
    if value != int(value) or value < 1:
        raise BoostError(f"{where}: {key}={value:g} is not a count")
    return int(value)


def read_netlist(path):
    """Transistors, wiring capacitors and MIM capacitors of a flat netlist as Magic extracts it."""
    path = Path(path)
    transistors, capacitors, mims = [], [], []
    opened = 0
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            opened += 1
            if opened > 1:
                raise BoostError(f"{where}: a second .subckt, the netlist must hold one flat cell")
            continue
        if keyword in (".ends", ".end"):
            continue
        if keyword.startswith("c"):
            if len(words) != 4:
                raise BoostError(f"{where}: expected Cname net net value, found {line!r}")
            capacitors.append(Capacitor(words[0], words[1], words[2], spice_number(words[3], where)))
            continue
        if not keyword.startswith("x"):
            raise BoostError(f"{where}: cannot read {line!r}")

        # subcircuit instances: kit transistors and the boost capacitor
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2 or words[1:1 + len(nodes)] != nodes:
            raise BoostError(f"{where}: cannot read {line!r}")
        values = _parameters(words[1 + len(nodes):], where)
        model = nodes[-1].lower()
        if model == BOOST_CAPACITOR:
            if len(nodes) != 3 or not {"w", "l"} <= values.keys():
                raise BoostError(f"{where}: expected Xname plus minus cap_cmim w= l=, found {line!r}")
            mims.append(Mim(words[0], nodes[0], nodes[1], values["w"], values["l"]))
            continue
        if model not in MODELS:
            raise BoostError(f"{where}: model {nodes[-1]} is neither a low-voltage transistor nor {BOOST_CAPACITOR}")
        if len(nodes) != 5:
            raise BoostError(f"{where}: expected Xname drain gate source body {nodes[-1]}, found {line!r}")
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise BoostError(f"{where}: no {', '.join(missing)}, so the device cannot be estimated "
                             f"(give the extracted netlist)")
        kind, psp = MODELS[model]
        transistors.append(Transistor(
            words[0], kind, psp, *nodes[:4], values["w"], values["l"], values["ad"], values["as"], values["pd"],
            values["ps"], _count(values, "ng", where), _count(values, "m", where),
            int(values.get("pre_layout", 1))))

    if not (transistors or capacitors or mims):
        raise BoostError(f"{path}: no devices and no capacitors")
    return Netlist(tuple(transistors), tuple(capacitors), tuple(mims))


# kit model constants

_OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
               ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """Value of a model parameter expression made of numbers, names and + - * / **."""
    expression = text.strip().strip("'")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise BoostError(f"{node.id} in {expression!r} has no value")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATIONS:
            return _OPERATIONS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATIONS:
            return _OPERATIONS[type(node.op)](value(node.operand))
        raise BoostError(f"cannot evaluate {expression!r}")

    try:
        return value(ast.parse(expression, mode="eval"))
    except (SyntaxError, ZeroDivisionError, OverflowError):
        raise BoostError(f"cannot evaluate {expression!r}") from None


def corner_parameters(folder, corner=CORNER):
    path = Path(folder) / CORNER_FILE
    found, inside = {}, False
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) > 1 and words[1].lower() == corner:
            inside = True
        elif keyword == ".endl" and inside:
            return found
        elif inside and keyword == ".param":
            for name, text in ASSIGNMENT.findall(line):
                found[name.lower()] = spice_number(text, f"{path}:{number}")
    raise BoostError(f"{path}: no complete section .LIB {corner}")


def model_parameters(folder, model):
    path = Path(folder) / PARAMETER_FILE
    for _, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == model:
            return {name.lower(): text for name, text in ASSIGNMENT.findall(" ".join(words[2:]))}
    raise BoostError(f"{path}: no .model {model}")


@dataclass(frozen=True)
class Constants:
    """Constants of one PSP model, evaluated for one set of instance parameters, in SI units."""
    toxo: float
    epsroxo: float
    toxovo: float
    lov: float
    cfrw: float
    lap: float
    wot: float
    dlq: float
    dwq: float
    lvaro: float
    lvarl: float
    lvarw: float
    wvaro: float
    wvarl: float
    wvarw: float
    cjorbot: float
    cjorsti: float
    cjorgat: float
    vbirbot: float
    vbirsti: float
    vbirgat: float
    pbot: float
    psti: float
    pgat: float
    swjuncap: float
    swgeo: float

    def _offsets(self, w, l):
        length_offset = self.lvaro * (1 + self.lvarl * LEN / l) * (1 + self.lvarw * LEN / w)
        width_offset = self.wvaro * (1 + self.wvarl * LEN / l) * (1 + self.wvarw * LEN / w)
        return length_offset, width_offset

    def channel(self, w, l):
        """Cox over the channel of one finger, with the model's charge length and width (LEcv, WEcv)."""
        length_offset, width_offset = self._offsets(w, l)
        length = max(l + length_offset - 2 * self.lap + self.dlq, 1e-9)
        width = max(w + width_offset - 2 * self.wot + self.dwq, 1e-9)
        return EPSILON_0 * self.epsroxo / self.toxo * length * width

    def edge(self, w, l):
        """Overlap (CGOV) and outer fringe (CFR) of one side of one finger."""
        length_offset, width_offset = self._offsets(w, l)
        overlap_width = max(w + width_offset - 2 * self.wot + self.dwq, 1e-9)
        fringe_width = max(w + width_offset + self.dwq, 1e-9)
        return EPSILON_0 * self.epsroxo * overlap_width * self.lov / self.toxovo + self.cfrw * fringe_width / LEN

    def junction(self, area, perimeter, w, l, fingers, volts):
        """JUNCAP2 small-signal capacitance of one source or drain at a reverse bias, bottom, STI
        edge and gate edge, with the gate edge taken out of the drawn perimeter as swjuncap 3 does."""
        _, width_offset = self._offsets(w, l)
        gate_edge = fingers * max(w + width_offset - 2 * self.wot, 1e-9)
        bottom = self.cjorbot * area / (1 + volts / self.vbirbot) ** self.pbot
        sti = self.cjorsti * max(perimeter - gate_edge, 0.0) / (1 + volts / self.vbirsti) ** self.psti
        gate = self.cjorgat * gate_edge / (1 + volts / self.vbirgat) ** self.pgat
        return bottom + sti + gate


@lru_cache(maxsize=None)
def model_constants(folder, model, pre_layout, fingers, corner=CORNER):
    names = dict(corner_parameters(folder, corner), pre_layout=float(pre_layout), ng=float(fingers), rfmode=0.0)
    texts = model_parameters(folder, model)
    values = {}
    for field in fields(Constants):
        if field.name not in texts:
            raise BoostError(f"model {model} has no {field.name}")
        values[field.name] = evaluate(texts[field.name], names)
    constants = Constants(**values)
    if constants.swjuncap != 3 or constants.swgeo != 1:
        raise BoostError(f"model {model} has swjuncap {constants.swjuncap:g} and swgeo {constants.swgeo:g}, "
                         f"the estimate follows swjuncap 3 and swgeo 1")
    return constants


# boosted load

@dataclass(frozen=True)
class Load:
    """Capacitance in fF from the following nets to nets that hold still (wiring, channels, overlaps,
    junctions) and to the kick node (kick), which acts with the boost capacitor."""
    wiring: float = 0.0
    channels: float = 0.0
    overlaps: float = 0.0
    junctions: float = 0.0
    kick: float = 0.0

    @property
    def total(self):
        return self.wiring + self.channels + self.overlaps + self.junctions

    def scaled(self, factor):
        return Load(*(factor * getattr(self, field.name) for field in fields(Load)))


def _transistor_on(transistor, high):
    ends = (transistor.source in high, transistor.drain in high)
    if transistor.kind == "n":
        return transistor.gate in high and not all(ends)
    return transistor.gate not in high and any(ends)


def boosted_load(netlist, following, high=(), kick=None, supply=0.6, folder=None, rising=True):
    """Capacitance in fF that the boost must charge, from a netlist of read_netlist.

    Nets in FOLLOWING move with the boost and start from SUPPLY, or from 0 V when RISING is false. Nets in
    HIGH hold SUPPLY and every other net holds 0 V; these levels set the transistors on or off and the
    junction bias.
    """
    following, high = set(following), set(high)
    level_high = (following if rising else set()) | high
    folder = models_folder() if folder is None else folder
    parts = {field.name: 0.0 for field in fields(Load)}

    def add(part, capacitance, one, other):
        if (one in following) == (other in following):
            return
        if kick is not None and kick in (one, other):
            part = "kick"
        parts[part] += capacitance / FEMTO

    # wiring, where a capacitor between two following nets carries no charge and is left out
    for capacitor in netlist.capacitors:
        add("wiring", capacitor.value, capacitor.plus, capacitor.minus)

    for transistor in netlist.transistors:
        touched = {transistor.drain, transistor.gate, transistor.source, transistor.body}
        if not touched & following:
            continue
        constants = model_constants(str(folder), transistor.model, transistor.pre_layout, transistor.fingers)
        w, l = transistor.w / transistor.fingers, transistor.l
        count = transistor.fingers * transistor.multiplier

        # gate channel, counted only while the device conducts and split between source and drain.
        # An off channel is taken to add nothing, because its depletion layer is in series with the oxide.
        if _transistor_on(transistor, level_high):
            half = count * constants.channel(w, l) / 2
            add("channels", half, transistor.gate, transistor.source)
            add("channels", half, transistor.gate, transistor.drain)
        edge = count * constants.edge(w, l)
        add("overlaps", edge, transistor.gate, transistor.source)
        add("overlaps", edge, transistor.gate, transistor.drain)

        # source and drain junctions at their bias before the kick
        for terminal, area, perimeter in ((transistor.source, transistor.as_, transistor.ps),
                                          (transistor.drain, transistor.ad, transistor.pd)):
            volts = supply * abs((terminal in level_high) - (transistor.body in level_high))
            junction = transistor.multiplier * constants.junction(area, perimeter, w, l, transistor.fingers, volts)
            add("junctions", junction, terminal, transistor.body)

    return Load(**parts)


# wordline driver and its cells

def driver_nets(selected, rows):
    """Following and high nets of wl_driver while row SELECTED is boosted."""
    if selected not in range(rows):
        raise BoostError(f"selected row {selected} is not one of 0 to {rows - 1}")
    following = {"vppn", "sw", f"wl[{selected}]"} | {f"g{row}" for row in range(rows) if row != selected}
    high = {"vdd", "boost", f"wl_en[{selected}]"}
    return following, high


# the bench holds the bitlines at vdd. Both storage sides are taken low, so both access devices
# count as on, although in every cell one of them has vdd on both sides and sits near threshold.
CELL_FOLLOWING = {"wl"}
CELL_HIGH = {"bl", "blb", "vdd"}


def read_wells(path, following):
    """Area (um2) and perimeter (um) of every ddnwpsub instance of the well file."""
    path = Path(path)
    wells = []
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or len(nodes) != 3 or nodes[-1].lower() != WELL_MODEL:
            raise BoostError(f"{where}: expected Xname well substrate {WELL_MODEL} ab= pb=, found {line!r}")
        values = _parameters(words[1 + len(nodes):], where)
        if not {"ab", "pb"} <= values.keys():
            raise BoostError(f"{where}: no ab or pb in {line!r}")
        if nodes[0] not in following or nodes[1] in following:
            raise BoostError(f"{where}: well {nodes[0]} to {nodes[1]} does not lie between a following net "
                             f"and one that holds still")
        wells.append((values["ab"] * 1e12, values["pb"] * 1e6))
    if not wells:
        raise BoostError(f"{path}: no {WELL_MODEL} instance")
    return wells


def well_load(path, following, supply):
    # small-signal at the bias before the kick, which is a few percent above the charge average over the step
    wells = read_wells(path, following)
    return sum(junction_capacitance(area, perimeter, supply) for area, perimeter in wells) / FEMTO


def read_toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise BoostError(f"{path}: cannot read: {failure.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise BoostError(f"{path}: not {what} ({failure})") from None


def read_sizes(path):
    path = Path(path)
    sizes = read_toml(path, "a size table")
    try:
        rows, w, l = int(sizes["rows"]), float(sizes["cb"]["w"]), float(sizes["cb"]["l"])
    except (KeyError, TypeError, ValueError):
        raise BoostError(f"{path}: needs rows and a table cb with w and l in um") from None
    return rows, w, l


def check_mim(netlist, w, l, following, kick, boosted="vppn"):
    mims = [mim for mim in netlist.mims if {mim.plus, mim.minus} & following]
    if len(mims) != 1:
        raise BoostError(f"expected one {BOOST_CAPACITOR} on the following nets, found {len(mims)}")
    mim = mims[0]
    if (mim.plus, mim.minus) != (boosted, kick):
        raise BoostError(f"{mim.name} has plus on {mim.plus} and minus on {mim.minus}, not plus on {boosted} and "
                         f"minus on {kick}")
    if not (math.isclose(mim.w * 1e6, w, abs_tol=1e-6) and math.isclose(mim.l * 1e6, l, abs_tol=1e-6)):
        raise BoostError(f"{mim.name} is {mim.w * 1e6:g} by {mim.l * 1e6:g} um, the size table gives "
                         f"{w:g} by {l:g} um")


# case

def make_case(extracted, cell_netlist, wells, sizes, vppn, vdd, run, selected=3, cells=8, kick="kick"):
    if not run.strip() or any(ord(character) < 32 for character in run):
        raise BoostError(f"run name {run!r} must be one line of text")
    rows, w, l = read_sizes(sizes)
    following, high = driver_nets(selected, rows)
    driver = read_netlist(extracted)
    require_nets(driver, following | high | {kick}, extracted)
    check_mim(driver, w, l, following, kick)
    driver_load = boosted_load(driver, following, high, kick=kick, supply=vdd)
    cell = read_netlist(cell_netlist)
    require_nets(cell, CELL_FOLLOWING | CELL_HIGH, cell_netlist)
    cell_load = boosted_load(cell, CELL_FOLLOWING, CELL_HIGH, supply=vdd).scaled(cells)
    load = {
        "driver_wiring": driver_load.wiring,
        "driver_channels": driver_load.channels,
        "driver_overlaps": driver_load.overlaps,
        "driver_junctions": driver_load.junctions,
        "wells": well_load(wells, following, vdd),
        "cell_wiring": cell_load.wiring,
        "cell_gates": cell_load.channels + cell_load.overlaps + cell_load.junctions,
    }
    return {"run": run, "vdd": vdd, "vppn_peak_v": vppn, "cb_ff": mim_capacitance(w * 1000, l * 1000),
            "kick_ff": driver_load.kick + cell_load.kick, "load_ff": load}


def format_case(case, level="vppn_peak_v", parts=LOAD_PARTS, written_by=WRITTEN_BY):
    run = case["run"].replace("\\", "\\\\").replace('"', '\\"')
    lines = [
        written_by,
        f'run = "{run}"',
        f"vdd = {case['vdd']:.6g}",
        f"{level} = {case[level]:.6g}",
        f"cb_ff = {case['cb_ff']:.6g}",
        "# wiring from the boosted nets to kick, which adds to cb",
        f"kick_ff = {case['kick_ff']:.6g}",
        "",
        "[load_ff]",
    ]
    lines += [f"{part} = {case['load_ff'][part]:.6g}" for part in parts]
    return "\n".join(lines) + "\n"


def _finite(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BoostError(f"{path}: {name} = {value!r} is not a finite number")
    return float(value)


def read_case(path, level="vppn_peak_v", parts=LOAD_PARTS):
    path = Path(path)
    case = read_toml(path, "a case")

    expected = {"run", "vdd", level, "cb_ff", "kick_ff", "load_ff"}
    if set(case) != expected:
        missing, unknown = sorted(expected - set(case)), sorted(set(case) - expected)
        raise BoostError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    if not isinstance(case["run"], str) or not case["run"].strip():
        raise BoostError(f"{path}: run must name the simulation")
    load = case["load_ff"]
    if not isinstance(load, dict) or set(load) != set(parts):
        raise BoostError(f"{path}: load_ff must hold exactly {', '.join(parts)}")
    for name in ("vdd", level, "cb_ff", "kick_ff"):
        case[name] = _finite(case[name], name, path)
    for part in parts:
        load[part] = _finite(load[part], f"load_ff.{part}", path)
        if load[part] < 0:
            raise BoostError(f"{path}: load_ff.{part} is negative")
    if case["vdd"] <= 0 or case["cb_ff"] <= 0 or case["kick_ff"] < 0:
        raise BoostError(f"{path}: vdd and cb_ff must be positive and kick_ff not negative")
    if sum(load.values()) <= 0:
        raise BoostError(f"{path}: load_ff adds up to no load")
    return case


@dataclass(frozen=True)
class Comparison:
    hand_v: float
    simulated_v: float
    vdd: float

    @property
    def hand_step(self):
        return self.hand_v - self.vdd

    @property
    def simulated_step(self):
        return self.simulated_v - self.vdd

    @property
    def error(self):
        return self.simulated_step / self.hand_step - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE


def hand_vppn(vdd, cb, load):
    return vdd * (1 + cb / (cb + load))


def check(case):
    """Hand VPPN of a case against its simulated peak; passes within TOLERANCE of the step over VDD."""
    drive = case["cb_ff"] + case["kick_ff"]
    load = sum(case["load_ff"].values())
    return Comparison(hand_vppn(case["vdd"], drive, load), case["vppn_peak_v"], case["vdd"])


# command line

def print_shares(case, parts=LOAD_PARTS, total_name="cvppn"):
    load = case["load_ff"]
    total = sum(load.values())
    print(f"{'part':<18} {'fF':>9} {'share %':>8}")
    for part in parts:
        print(f"{part:<18} {load[part]:9.2f} {100 * load[part] / total:8.1f}")
    print(f"{total_name:<18} {total:9.2f} {100.0:8.1f}")
    print(f"{'cb':<18} {case['cb_ff']:9.2f}")
    print(f"{'kick':<18} {case['kick_ff']:9.2f}")


def _print_comparison(comparison):
    print(f"vppn_hand_v = {comparison.hand_v:.4f}")
    print(f"vppn_sim_v = {comparison.simulated_v:.4f}")
    print(f"step_error_pct = {100 * comparison.error:.1f}")
    print(f"tolerance_pct = {100 * TOLERANCE:g}")
    print(f"result = {'pass' if comparison.passed else 'fail'}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.analysis.boost")
    commands = parser.add_subparsers(dest="command", required=True)
    case = commands.add_parser("case", help="write a case of hand parts and the simulated VPPN")
    case.add_argument("--extracted", type=Path, required=True, help="extracted wl_driver netlist")
    case.add_argument("--cell-netlist", type=Path, required=True, help="extracted bitcell netlist")
    case.add_argument("--wells", type=Path, required=True, help="n-well element of vppn")
    case.add_argument("--sizes", type=Path, required=True, help="size table of wl_driver")
    case.add_argument("--vppn", type=float, required=True, help="simulated vppn_peak_v")
    case.add_argument("--vdd", type=float, required=True)
    case.add_argument("--run", required=True, help="name of the run that gave --vppn")
    case.add_argument("--selected", type=int, default=3, help="boosted row, 3 in benches/wordline.sp")
    case.add_argument("--cells", type=int, default=8, help="cells on the boosted wordline")
    case.add_argument("--out", type=Path, required=True)
    verify = commands.add_parser("check", help="compare the hand VPPN of a case with its simulation")
    verify.add_argument("case", type=Path)
    options = parser.parse_args(arguments)

    try:
        if options.command == "case":
            if not (math.isfinite(options.vdd) and options.vdd > 0 and math.isfinite(options.vppn)):
                raise BoostError("--vdd must be a positive supply and --vppn a finite voltage")
            if options.cells < 1:
                raise BoostError("--cells must be at least 1")
            made = make_case(options.extracted, options.cell_netlist, options.wells, options.sizes, options.vppn,
                             options.vdd, options.run, selected=options.selected, cells=options.cells)
            options.out.write_text(format_case(made))
            made = read_case(options.out)
            print_shares(made)
        else:
            made = read_case(options.case)
        comparison = check(made)
    except (BoostError, OSError, ValueError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    _print_comparison(comparison)
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())
