import math

from nousel.bitcell import (CONTACT, FOOT, HALF, M1_END, M1_SPACE, MN_SPACE, MN_WIDTH, PAD, RAIL,
                            STACK_PAD, VIA, VIA1_INSIDE, VIA_HALF, bitline, bitline_contact, bottom_stack,
                            check_aligned, draw_taps, row_reach, snap, wl_stack, wordline)
from nousel.layout import CellLayout
from nousel.netlist import cell_sizes
from nousel.tech.rules import rule
from nousel.templates import geometry_of, least_spaces, nmos_row, pmos_row, poly_contact, via1


def draw(sizes=None, labels=True):
    sizes = sizes or cell_sizes("bitcell8t")
    n1, n2, n3, n4 = (sizes[name] for name in ("n1", "n2", "n3", "n4"))
    p1, p2, p3, p4 = (sizes[name] for name in ("p1", "p2", "p3", "p4"))
    length = n1.l
    cell = CellLayout("bitcell8t", labels=labels)
    stack = bottom_stack()
    margin = rule("Act.b") // 2
    line = CONTACT // 2
    pad = PAD // 2
    end = rule("Gat.c")
    half = MN_WIDTH // 2
    foot = (-FOOT // 2, -HALF, FOOT // 2, HALF)

    # pmos row sets the width: dn-cal-pn-dnb-vdd-dn-pnb-cal-dnb
    # the inverter gates run through both rows, so each takes the wider space of its two devices
    p_widths = [p3.w, p1.w, p2.w, p4.w]
    p_least = least_spaces(p_widths)
    inverter = [max(pair) for pair in zip(p_least[1:3], least_spaces([n1.w, n2.w]))]
    p_spaces = [p_least[0], *inverter, p_least[3]]
    p_row = geometry_of({"w": p_widths, "l": length, "margin": margin, "spaces": p_spaces})
    width = p_row.width
    p_dn_x, p_pn_x, vdd_x, p_pnb_x, p_dnb_x = p_row.contacts
    cal_left, dnb_gate, dn_gate, cal_right = p_row.gates
    p_reach = row_reach(p_widths)

    # access row at the bottom: bl-wl-pn at the left edge, pnb-wl-blb at the right
    access = geometry_of({"w": [n3.w], "l": length, "margin": margin})
    access_right = geometry_of({"w": [n4.w], "l": length, "margin": margin})
    right_x = width - access_right.width
    bl_x, pn_x = access.contacts
    pnb_x, blb_x = (right_x + x for x in access_right.contacts)
    wl_left, wl_right = access.gates[0], right_x + access_right.gates[0]
    a_reach = row_reach([n3.w, n4.w])
    a_center = stack.n_bottom + a_reach
    a_top = a_center + a_reach

    # pull-down row under the inverter gates: dn-vss-dnb
    bare = geometry_of({"w": [n1.w, n2.w], "l": length, "margin": 0, "spaces": inverter})
    pd_margin = dnb_gate - bare.gates[0]
    pd_row = geometry_of({"w": [n1.w, n2.w], "l": length, "margin": pd_margin, "spaces": inverter})
    check_aligned("pull-up and pull-down gates", pd_row.gates, [dnb_gate, dn_gate])
    dn_x, vss_x, dnb_x = pd_row.contacts
    pd_reach = row_reach([n1.w, n2.w])

    # the access source pads reach up so that the Metal2 jumpers clear the wordline pads
    source_top = snap(-(-rule("M1.d") // FOOT)) - HALF
    source_pad = (-FOOT // 2, -HALF, FOOT // 2, source_top)
    # wordline pads keep Mn.b to the mirrored row below
    wl_pad_bottom = max(snap(-(-MN_SPACE // 2)), stack.wl_via + VIA_HALF + rule("Vn.c") - STACK_PAD)
    wl_pad_top = wl_pad_bottom + STACK_PAD
    low_via = max(wl_pad_top + MN_SPACE + rule("Mn.c1"), a_center - HALF + rule("V1.c1"))
    if low_via + VIA + rule("V1.c1") > a_center + source_top:
        raise ValueError("the pn jumper via does not fit on its source pad")
    pd_bottom = max(a_top + rule("Act.b"),
                    a_center + source_top + M1_SPACE - rule("Cnt.c"),
                    a_center + HALF + rule("M1.c1") + M1_SPACE - rule("Cnt.c"))
    pd_center = pd_bottom + pd_reach
    pd_top = pd_center + pd_reach

    # cross-coupling tracks: d takes dn to the dn gate, e takes dnb to the dnb gate
    d_bottom = max(pd_top + rule("Cnt.e"), pd_center + HALF + M1_SPACE)
    d_x = dnb_x - line - M1_SPACE - M1_END - HALF
    e_x = d_x - pad - rule("Gat.b") - pad
    e_bottom = d_bottom + CONTACT + M1_SPACE
    p_bottom = max(e_bottom + CONTACT + rule("Cnt.e"), e_bottom + CONTACT + M1_SPACE,
                   e_bottom + CONTACT + rule("Cnt.d") + rule("Gat.d"))
    p_center = p_bottom + p_reach
    p_top = p_center + p_reach

    # cal gate contacts above the pmos row
    # the contacts sit inboard of their gates so that the cal strap clears the bitlines
    cal_contact = max(cal_left, bl_x + half + MN_SPACE + rule("Mn.c1") + VIA_HALF)
    if abs(cal_contact - cal_left) >= PAD // 2 + length // 2:
        raise ValueError("the cal contacts are too far from their gates")
    # their poly pads keep Gat.b to the inverter gates, which end Gat.c above P1 and P2
    inverter_top = p_center + max(p1.w, p2.w) // 2 + end
    beside = dnb_gate - length // 2 - (cal_contact + pad)
    clear = 0 if beside >= rule("Gat.b") else snap(math.ceil(math.sqrt(rule("Gat.b") ** 2 - max(beside, 0) ** 2)))
    cal_bottom = max(p_top + rule("Cnt.e"), p_top + M1_SPACE, inverter_top + clear + pad - HALF)
    cal_metal = (cal_bottom, cal_bottom + VIA + 2 * rule("V1.c") + 10)
    cal_y = cal_bottom + HALF
    tap_bottom = max(cal_bottom + CONTACT + rule("Cnt.e"),
                     cal_metal[1] + M1_SPACE - (pad - RAIL // 2),
                     p_center + max(p_widths) // 2 + rule("pSD.i") + rule("pSD.d1"))
    height = tap_bottom + pad

    # devices
    poly_low = stack.wl_contact - pad - a_center
    cell.place(nmos_row, (0, a_center), w=[n3.w], l=length, margin=margin,
               poly=[(poly_low, n3.w - n3.w // 2 + end)], sd_metal=[foot, source_pad])
    cell.place(nmos_row, (right_x, a_center), w=[n4.w], l=length, margin=margin,
               poly=[(poly_low, n4.w - n4.w // 2 + end)], sd_metal=[source_pad, foot])
    shared_top = inverter_top - pd_center
    shared = [(-w // 2 - end, shared_top) for w in (n1.w, n2.w)]
    cell.place(nmos_row, (0, pd_center), w=[n1.w, n2.w], l=length, margin=pd_margin,
               spaces=inverter, poly=shared, sd_metal=[foot] * 3)
    cal_top = cal_y + pad - p_center
    p_poly = [(-p3.w // 2 - end, cal_top)]
    p_poly += [(low + pd_center - p_center, high + pd_center - p_center) for low, high in shared]
    p_poly += [(-p4.w // 2 - end, cal_top)]
    lines = (-line, -HALF - M1_END, line, HALF + M1_END)
    cell.place(pmos_row, (0, p_center), w=p_widths, l=length, margin=margin, spaces=p_spaces, poly=p_poly,
               sd_metal=[lines, (-pad, -pad, pad, pad), foot, (-pad, -pad, pad, pad), lines])

    cell.rect("prBoundary", 0, 0, width, height)

    # taps, well and supplies
    draw_taps(cell, width, height)
    cell.rect("NWell", 0, p_bottom - rule("NW.c"), width, height + pad + rule("NW.e"))
    cell.rect("Metal1", vss_x - line, 0, vss_x + line, pd_center + HALF)
    cell.rect("Metal1", vdd_x - line, p_center - HALF, vdd_x + line, height)

    # dn: pull-down drain up to track d, over to the pass device and the dn gate
    d_top = d_bottom + CONTACT
    cell.rect("Metal1", dn_x - line, pd_center - HALF, dn_x + line, d_top)
    cell.rect("Metal1", p_dn_x - line, d_bottom, d_x + HALF + M1_END, d_top)
    cell.rect("Metal1", p_dn_x - line, d_bottom, p_dn_x + line, p_center + HALF + M1_END)
    cell.place(poly_contact, (d_x, d_bottom + HALF))
    cell.label("dn", "Metal1", (p_dn_x + d_x) // 2, d_bottom + HALF)

    # dnb: the same on track e
    e_top = e_bottom + CONTACT
    cell.rect("Metal1", dnb_x - line, pd_center - HALF, dnb_x + line, e_top)
    cell.rect("Metal1", e_x - HALF - M1_END, e_bottom, p_dnb_x + line, e_top)
    cell.rect("Metal1", p_dnb_x - line, e_bottom, p_dnb_x + line, p_center + HALF + M1_END)
    cell.place(poly_contact, (e_x, e_bottom + HALF))
    cell.label("dnb", "Metal1", (dnb_x + p_dnb_x) // 2, e_bottom + HALF)

    # pn and pnb: Metal2 from the access sources straight up to the pmos row
    high_via = p_center - pad + rule("V1.c")
    for n_x, p_x, net in ((pn_x, p_pn_x, "pn"), (pnb_x, p_pnb_x, "pnb")):
        cell.place(via1, (n_x, low_via + VIA_HALF), lower=VIA1_INSIDE)
        cell.place(via1, (p_x, high_via + VIA_HALF), lower=VIA1_INSIDE)
        cell.rect("Metal2", min(n_x, p_x) - half, low_via - rule("Mn.c1"),
                  max(n_x, p_x) + half, high_via + VIA + rule("Mn.c1"))
        cell.label(net, "Metal2", n_x, (d_bottom + e_top) // 2)

    # cal: both pass gates up to one Metal2 line down the middle of the cell
    metal_width = snap(-(-rule("M1.d") // (cal_metal[1] - cal_metal[0])) // 2) * 2
    cal_via = (cal_metal[0] + cal_metal[1]) // 2
    cal_contacts = (cal_contact, width - cal_contact)
    for x in cal_contacts:
        cell.place(poly_contact, (x, cal_y))
        cell.rect("Metal1", x - metal_width // 2, cal_metal[0], x + metal_width // 2, cal_metal[1])
        cell.place(via1, (x, cal_via), lower=VIA1_INSIDE,
                   upper=(-VIA_HALF - rule("Mn.c1"), -half, VIA_HALF + rule("Mn.c1"), half))
    cell.rect("Metal2", cal_contacts[0] - VIA_HALF - rule("Mn.c1"), cal_via - half,
              cal_contacts[1] + VIA_HALF + rule("Mn.c1"), cal_via + half)
    bitline(cell, "cal", vdd_x, height)

    # wordline and bitlines
    for x, net in ((bl_x, "bl"), (blb_x, "blb")):
        bitline_contact(cell, x, a_center)
        bitline(cell, net, x, height)
    via_x = bl_x + half + MN_SPACE + STACK_PAD // 2
    wl_stack(cell, stack, wl_left, via_x, pad_bottom=wl_pad_bottom)
    wl_stack(cell, stack, wl_right, width - via_x, pad_bottom=wl_pad_bottom)
    wordline(cell, stack, width)
    return cell, (width, height)


def build(path, sizes=None):
    cell, size = draw(sizes)
    return cell.export(path), size


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
