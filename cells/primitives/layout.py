from pathlib import Path

from nousel.bitcell import CONTACT, HALF, M1_SPACE, PAD, RAIL, snap
from nousel.layout import CellLayout
from nousel.netlist import load_library
from nousel.tech.rules import rule
from nousel.templates import (STRIP, geometry_of, hole_around, isolated_well, isolation_reach, mim, nmos_row,
                              ntap, pmos_row, poly_contact, ptap, ptap_ring)

SIZES = Path(__file__).with_name("sizes.toml")
TAP_LENGTH = 1000


def _gate_metal():
    width = snap(-(-rule("M1.d") // CONTACT) // 2) * 2
    return (-width // 2, -HALF, width // 2, HALF)


def _mos(cell, table, kind):
    device = next(iter(table.devices.values()))
    margin = rule("Act.b") // 2
    row = geometry_of({"w": [device.w], "l": device.l, "margin": margin})
    width = row.width
    reach = max(PAD, device.w) // 2
    metal_length = snap(-(-rule("M1.d") // CONTACT))
    gate_metal = _gate_metal()
    pad = PAD // 2
    tap_y, tap_template, tap_net = (0, ptap, "vss") if kind == "nmos" else (None, ntap, "vdd")

    if kind == "nmos":
        # drain and source metal reaches down, the gate contact sits above the row
        center = RAIL // 2 + M1_SPACE + metal_length - HALF - rule("M1.c1")
        sd = (-HALF, HALF + rule("M1.c1") - metal_length, HALF, HALF + rule("M1.c1"))
        contact_bottom = max(center + reach + rule("Cnt.e"), center + sd[3] + M1_SPACE)
        gate_y = contact_bottom + HALF
        poly = (-device.w // 2 - rule("Gat.c"), gate_y + pad - center)
        row_template = nmos_row
    else:
        # the mirror image: metal reaches up to the ntap, the gate contact sits below
        sd = (-HALF, -HALF - rule("M1.c1"), HALF, metal_length - HALF - rule("M1.c1"))
        contact_top_local = min(-reach - rule("Cnt.e"), sd[1] - M1_SPACE)
        center = -contact_top_local + CONTACT + pad + rule("grid")
        gate_y = center + contact_top_local - HALF
        poly = (gate_y - pad - center, device.w - device.w // 2 + rule("Gat.c"))
        pvalue = max(pad + rule("pSD.c"), device.w // 2 + rule("pSD.i"))
        tap_y = max(center + pvalue + rule("pSD.d1") + pad, center + sd[3] + M1_SPACE + RAIL // 2)
        row_template = pmos_row

    cell.place(row_template, (0, center), w=[device.w], l=device.l, margin=margin,
               poly=[poly], sd_metal=[sd, sd])
    cell.place(poly_contact, (row.gates[0], gate_y), metal=gate_metal)
    cell.place(tap_template, (margin, tap_y), length=width - 2 * margin, rail=RAIL, net=tap_net)
    cell.port(tap_net, "Metal1", margin, tap_y - RAIL // 2, width - margin, tap_y + RAIL // 2)
    x0, y0, x1, y1 = gate_metal
    cell.port(device.g, "Metal1", row.gates[0] + x0, gate_y + y0, row.gates[0] + x1, gate_y + y1)
    for x, net in zip(row.contacts, (device.d, device.s)):
        cell.port(net, "Metal1", x - HALF, center + sd[1], x + HALF, center + sd[3])
    if kind == "pmos":
        bottom = center - reach - rule("NW.c")
        cell.rect("NWell", 0, bottom, width, tap_y + pad + rule("NW.e"))


def _ringed(cell, table, kind):
    """One NMOS inside a closed ptap ring, alone or in its isolated well."""
    device = next(iter(table.devices.values()))
    margin = rule("Act.b") // 2
    row = geometry_of({"w": [device.w], "l": device.l, "margin": margin})
    reach = max(PAD, device.w) // 2
    metal_length = snap(-(-rule("M1.d") // CONTACT))
    gate_metal = _gate_metal()
    pad = PAD // 2

    # drain and source metal reaches down, the gate contact sits above the row
    sd = (-HALF, HALF + rule("M1.c1") - metal_length, HALF, HALF + rule("M1.c1"))
    contact_bottom = max(reach + rule("Cnt.e"), sd[3] + M1_SPACE)
    gate_y = contact_bottom + HALF
    poly = (-device.w // 2 - rule("Gat.c"), gate_y + pad)
    cell.place(nmos_row, (0, 0), w=[device.w], l=device.l, margin=margin, poly=[poly], sd_metal=[sd, sd])
    cell.place(poly_contact, (row.gates[0], gate_y), metal=gate_metal)
    x0, y0, x1, y1 = gate_metal
    cell.port(device.g, "Metal1", row.gates[0] + x0, gate_y + y0, row.gates[0] + x1, gate_y + y1)
    for x, net in zip(row.contacts, (device.d, device.s)):
        cell.port(net, "Metal1", x - HALF, sd[1], x + HALF, sd[3])

    # ring around the drawn extent
    left, bottom, right, top = hole_around(cell.extents(["Activ", "GatPoly", "Metal1", "Cont"]))
    width, height = right - left, top - bottom
    cell.port(device.b, "Metal1", left - STRIP, bottom - STRIP, right + STRIP, bottom)
    if kind == "ptap_ring":
        cell.place(ptap_ring, (left, bottom), width=width, height=height, net=device.b)
        return

    # isolated well, then a substrate ring NBL.f clear of its nBuLay, so that a body merged
    # into the substrate would short vb to vss in LVS
    cell.place(isolated_well, (left, bottom), width=width, height=height, body=device.b, isolation="viso")
    _, tap, outer = isolation_reach()
    low = bottom - STRIP - tap
    cell.port("viso", "Metal1", left - STRIP - tap - STRIP, low - STRIP, right + STRIP + tap + STRIP, low)
    reach = STRIP + outer + rule("NBL.f")
    ring = (left - reach, bottom - reach, right + reach, top + reach)
    cell.place(ptap_ring, ring[:2], width=ring[2] - ring[0], height=ring[3] - ring[1], net="vss")
    cell.port("vss", "Metal1", ring[0] - STRIP, ring[1] - STRIP, ring[2] + STRIP, ring[1])


def _tap(cell, table, kind):
    template, net = (ptap, "vss") if kind == "ptap" else (ntap, "vdd")
    cell.place(template, (0, 0), length=TAP_LENGTH, rail=RAIL, net=net)
    cell.port(net, "Metal1", 0, -RAIL // 2, TAP_LENGTH, RAIL // 2)


def _mim(cell, table):
    device = next(iter(table.devices.values()))
    cell.place(mim, (0, 0), w=device.w, l=device.l)
    pins = mim.draw({"w": device.w, "l": device.l}).pins
    (x0, y0), (x1, y1) = pins["plus"].xy.tolist()
    cell.port(device.plus, "Metal5", x0, y0, x1, y1)

    # the minus label sits on the rim of the bottom plate, clear of the MIM
    (x0, y0), (x1, y1) = pins["minus"].xy.tolist()
    cell.port(device.minus, "Metal5", x0, y0, x0 + rule("MIM.c"), y1)


DRAW = {"prim_nmos": lambda c, t: _mos(c, t, "nmos"), "prim_pmos": lambda c, t: _mos(c, t, "pmos"),
        "prim_ptap": lambda c, t: _tap(c, t, "ptap"), "prim_ntap": lambda c, t: _tap(c, t, "ntap"),
        "prim_ptap_ring": lambda c, t: _ringed(c, t, "ptap_ring"),
        "prim_iso_nmos": lambda c, t: _ringed(c, t, "isolated"), "prim_mim": _mim}


def tables():
    return load_library(SIZES)


def build(name, path):
    table = tables()[name]
    cell = CellLayout(name)
    DRAW[name](cell, table)
    return cell.export(path)
