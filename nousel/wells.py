import argparse
import os
import re
import sys
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from nousel.tech import gds_layer

Well = namedtuple("Well", "area perimeter")
IsolatedBox = namedtuple("IsolatedBox", "pwell box")
Junctions = namedtuple("Junctions", "inner outer")

KIT = "ihp-sg13g2"
NODE = re.compile(r"^[^\s=(),]+$")
NAME = re.compile(r"^\w+$")

# ddnwpsub at xd = 0 and 27 C, kit diode models, isolbox section (doutcaparea_mod and doutcapcorner_mod)
AREA_CJ = 70.13e-18
AREA_MJ = 0.3874
AREA_VJ = 0.3357
EDGE_CJSW = 471.3008e-18
EDGE_MJSW = 0.2842892
EDGE_PHP = 0.6372219
CORNER_CJSW = 389.8354e-18
CORNER_MJSW = 0.3029153
CORNER_PHP = 0.51
CORNER_LENGTH = 14.4

# dpwdnw at 27 C, kit diode models, isolbox section (dincaparea_mod)
PWELL_CJ = 967.2e-18
PWELL_MJ = 0.3436
PWELL_VJ = 0.7312
PWELL_CJSW = 436e-18
PWELL_MJSW = 0.3234
PWELL_PHP = 0.7036

# the kit takes 3 um off the p-well perimeter before its sidewall term (pj = pw - 3u), so a p-well
# with less perimeter than this would get a negative sidewall capacitance
PWELL_EDGE_OFFSET = 3.0


# drawn wells

def nwell_shapes(gds_path, cell, probes):
    """Merged NWell polygons of the cell that hold a probe, as (um2, um), in the order the probes first hit them."""
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS file {path}")
    points = [_probe(probe) for probe in probes]
    if not points:
        raise ValueError("no probe given, so no n-well can be picked")

    layout, top = _read_cell(path, cell)
    region = _drawn(layout, top, "NWell", path, cell)

    dbu = layout.dbu
    polygons = [polygon.to_dtype(dbu) for polygon in region.merged().each()]
    picked = []
    for x, y in points:
        point = db.DPoint(x / 1000, y / 1000)
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not hits:
            raise ValueError(f"probe ({x:g}, {y:g}) nm lies in no NWell of cell {cell}")
        if hits[0] not in picked:
            picked.append(hits[0])
    return [Well(round(polygons[index].area(), 9), round(polygons[index].perimeter(), 9)) for index in picked]


def isolated_well_shapes(gds_path, cell, probe):
    """The isolated p-well that holds the probe and the n-well box around it, each as (um2, um).

    The p-well is the innermost NWell hole around the probe, less any NWell drawn inside that hole. The box
    is the merged NWell and nBuLay shape around the p-well, so its area includes the p-well over the nBuLay.
    """
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS file {path}")
    x, y = _probe(probe)
    where = f"probe ({x:g}, {y:g}) nm"

    layout, top = _read_cell(path, cell)
    nwell = _drawn(layout, top, "NWell", path, cell).merged()
    buried = _drawn(layout, top, "nBuLay", path, cell)
    point = db.DPoint(x / 1000, y / 1000).to_itype(layout.dbu)

    # innermost hole around the probe
    if any(polygon.inside(point) for polygon in nwell.each()):
        raise ValueError(f"{where} lies on NWell of cell {cell}, not in an isolated p-well")
    holes = []
    for polygon in nwell.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if hole.inside(point):
                holes.append(hole)
    if not holes:
        raise ValueError(f"{where} lies in no NWell hole of cell {cell}")
    hole = min(holes, key=lambda polygon: polygon.area())
    pwell = _holding(db.Region(hole) - nwell, point, where, cell)

    # nBuLay under the whole p-well
    if (db.Region(pwell) & buried).is_empty():
        raise ValueError(f"the NWell hole at {where} in cell {cell} has no nBuLay under it")
    if not (db.Region(pwell) - buried).is_empty():
        raise ValueError(f"the NWell hole at {where} in cell {cell} lies only partly over nBuLay")
    box = _holding((nwell + buried).merged(), point, where, cell)

    shapes = [polygon.to_dtype(layout.dbu) for polygon in (pwell, box)]
    return IsolatedBox(*(Well(round(shape.area(), 9), round(shape.perimeter(), 9)) for shape in shapes))


def _probe(probe):
    try:
        x, y = (float(value) for value in probe)
    except (TypeError, ValueError):
        raise ValueError(f"probe {probe!r} is not a point (x, y) in nm") from None
    return x, y


def _read_cell(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} cannot be read as a layout ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path} has no cell {cell}")
    return layout, top


def _drawn(layout, top, name, path, cell):
    number, datatype = gds_layer(name)
    layer = layout.find_layer(number, datatype)
    region = db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer))
    if region.is_empty():
        raise ValueError(f"cell {cell} of {path} has no {name} ({number}/{datatype})")
    return region


def _holding(region, point, where, cell):
    for polygon in region.merged().each():
        if polygon.inside(point):
            return polygon
    raise ValueError(f"{where} lies on an edge of the isolated p-well in cell {cell}")


# kit subcircuits

def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit models cannot be read")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not any(folder.glob("*.lib")):
        raise ValueError(f"no model libraries (.lib) in {folder}")
    return folder


@lru_cache(maxsize=None)
def kit_subcircuits(folder):
    """Ports and parameter names of every .subckt in the .lib files of the folder, by lower-case name."""
    found = {}
    for path in sorted(Path(folder).glob("*.lib")):
        stack = []
        for line in _logical_lines(path.read_text(errors="replace")):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                name = words[1].lower()
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
                found[name] = (tuple(ports), set(_assigned(" ".join(words[2:]))))
                stack.append(name)
            elif keyword == ".ends" and stack:
                stack.pop()
            elif keyword in (".param", ".params") and stack:
                found[stack[-1]][1].update(_assigned(" ".join(words[1:])))
    return found


def _logical_lines(text):
    # comment lines may sit between a line and its continuations, as in the kit diode models
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _assigned(text):
    return [name.lower() for name in re.findall(r"(\w+)\s*=(?!=)", text)]


def kit_subcircuit(model, nodes=("well", "substrate"), parameters=("ab", "pb")):
    folder = models_folder()
    found = kit_subcircuits(folder)
    entry = found.get(str(model).lower())
    if entry is None:
        raise ValueError(f"{model} is not a subcircuit of the kit models in {folder}")
    ports, known = entry
    if len(ports) != len(nodes):
        raise ValueError(f"subcircuit {model} has {len(ports)} ports, the element needs {len(nodes)} "
                         f"({', '.join(nodes)})")
    missing = [parameter for parameter in parameters if parameter not in known]
    if missing:
        raise ValueError(f"subcircuit {model} takes no {' or '.join(missing)} parameter, so it cannot be "
                         f"given a drawn well")
    return ports


# element

def well_element(net, ground, shapes, model="ddnwpsub", name="nwell"):
    """One instance of the kit junction per well, with the drawn area (ab) and perimeter (pb).

    The kit models no plain n-well to substrate junction, so the outer junction of its isolbox (ddnwpsub,
    n-well and nBuLay to substrate) stands in for it. Every instance carries the fixed corner term of that
    model, whatever the shape of the well.
    """
    _check_names({"net": net, "ground": ground}, name)
    wells = [Well(*shape) for shape in shapes]
    if not wells:
        raise ValueError(f"no n-well given for {net}")
    for well in wells:
        if not (well.area > 0 and well.perimeter > 0):
            raise ValueError(f"n-well of {well.area} um2 and {well.perimeter} um has no junction")
    kit_subcircuit(model)

    lines = [f"* n-well junction of {net} to {ground} ({model})"]
    for index, well in enumerate(wells):
        lines.append(f"* {name}_{index} area {well.area:.9g} um2 perimeter {well.perimeter:.9g} um")
        lines.append(f"X{name}_{index} {net} {ground} {model} ab={well.area:.9g}p pb={well.perimeter:.9g}u")
    return "\n".join(lines) + "\n"


def write_well_element(path, net, ground, shapes, model="ddnwpsub", name="nwell"):
    text = well_element(net, ground, shapes, model=model, name=name)
    Path(path).write_text(text)
    return text


def isolbox_element(body, isolation, ground, shapes, model="isolbox", name="isobox"):
    """One instance of the kit isolbox with the drawn p-well (aw, pw) and n-well box (ab, pb).

    In ngspice 45 instance values of aw, pw, ab and pb replace the defaults that the kit derives from w and
    l inside the subcircuit, so w and l are left at their defaults and play no part.
    """
    _check_names({"body": body, "isolation": isolation, "ground": ground}, name)
    if len({body, isolation, ground}) != 3:
        raise ValueError(f"body {body}, isolation {isolation} and ground {ground} must be three nodes")
    pwell, box = (Well(*shape) for shape in shapes)
    for what, well in (("p-well", pwell), ("n-well box", box)):
        if not (well.area > 0 and well.perimeter > 0):
            raise ValueError(f"{what} of {well.area} um2 and {well.perimeter} um has no junction")
    if pwell.perimeter <= PWELL_EDGE_OFFSET:
        raise ValueError(f"p-well perimeter of {pwell.perimeter} um is within the {PWELL_EDGE_OFFSET:g} um that "
                         f"the kit takes off its sidewall")
    if box.area <= pwell.area:
        raise ValueError(f"n-well box of {box.area} um2 cannot hold a p-well of {pwell.area} um2")
    kit_subcircuit(model, nodes=("p-well", "n-well", "substrate"), parameters=("aw", "pw", "ab", "pb"))

    return "\n".join([
        f"* isolated p-well {body} in n-well {isolation} over {ground} ({model})",
        f"* {name} p-well area {pwell.area:.9g} um2 perimeter {pwell.perimeter:.9g} um, "
        f"box area {box.area:.9g} um2 perimeter {box.perimeter:.9g} um",
        f"X{name} {body} {isolation} {ground} {model} aw={pwell.area:.9g}p pw={pwell.perimeter:.9g}u "
        f"ab={box.area:.9g}p pb={box.perimeter:.9g}u",
    ]) + "\n"


def write_isolbox_element(path, body, isolation, ground, shapes, model="isolbox", name="isobox"):
    text = isolbox_element(body, isolation, ground, shapes, model=model, name=name)
    Path(path).write_text(text)
    return text


def _check_names(nodes, name):
    for label, value in nodes.items():
        if not NODE.match(str(value)):
            raise ValueError(f"{label} {value!r} is not a SPICE node name")
    if not NAME.match(str(name)):
        raise ValueError(f"instance name {name!r} must be letters, digits and underscores")


# hand figure

def junction_capacitance(area_um2, perimeter_um, volts):
    """Small-signal capacitance in F of one ddnwpsub instance at a reverse bias, at 27 C."""
    if area_um2 < 0 or perimeter_um < 0:
        raise ValueError("area and perimeter must not be negative")
    if volts < 0:
        raise ValueError(f"{volts} V is a forward bias, the formula holds for reverse bias only")
    area = AREA_CJ * area_um2 / (1 + volts / AREA_VJ) ** AREA_MJ
    edge = EDGE_CJSW * perimeter_um / (1 + volts / EDGE_PHP) ** EDGE_MJSW
    corner = CORNER_CJSW * CORNER_LENGTH / (1 + volts / CORNER_PHP) ** CORNER_MJSW
    return area + edge + corner


def pwell_capacitance(area_um2, perimeter_um, volts):
    """Small-signal capacitance in F of an isolated p-well to its n-well (dpwdnw) at a reverse bias, at 27 C."""
    if area_um2 < 0 or perimeter_um < PWELL_EDGE_OFFSET:
        raise ValueError(f"area must not be negative and perimeter not below {PWELL_EDGE_OFFSET:g} um")
    if volts < 0:
        raise ValueError(f"{volts} V is a forward bias, the formula holds for reverse bias only")
    area = PWELL_CJ * area_um2 / (1 + volts / PWELL_VJ) ** PWELL_MJ
    edge = PWELL_CJSW * (perimeter_um - PWELL_EDGE_OFFSET) / (1 + volts / PWELL_PHP) ** PWELL_MJSW
    return area + edge


def isolbox_capacitance(shapes, inner_volts, outer_volts):
    """Both junctions of one isolbox in F, at the reverse bias of each (p-well to n-well, n-well to substrate)."""
    pwell, box = (Well(*shape) for shape in shapes)
    return Junctions(pwell_capacitance(*pwell, inner_volts), junction_capacitance(*box, outer_volts))


# command line

def _point(text):
    try:
        x, y = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a point X,Y in nm") from None
    return x, y


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.wells",
                                     description="n-well junction of a net as a bench element")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--probe", type=_point, action="append", required=True,
                        help="X,Y in nm in the coordinates of the cell, inside a well of the net")
    parser.add_argument("--net", required=True)
    parser.add_argument("--ground", required=True)
    parser.add_argument("--model", default="ddnwpsub")
    parser.add_argument("--name", default="nwell")
    parser.add_argument("--out", required=True, help="SPICE file of the element")
    options = parser.parse_args(arguments)

    try:
        shapes = nwell_shapes(options.gds, options.cell, options.probe)
        write_well_element(options.out, options.net, options.ground, shapes, model=options.model,
                           name=options.name)
    except (ValueError, OSError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    for index, well in enumerate(shapes):
        print(f"{options.name}_{index}  area {well.area:.6g} um2  perimeter {well.perimeter:.6g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
