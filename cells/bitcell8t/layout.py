from nousel.bitcell import (CONTACT, FOOT, HALF, M1_END, M1_SPACE, MN_WIDTH, MN_SPACE, PAD, RAIL,
                            STACK_PAD, VIA, VIA_HALF, bitline, bitline_contact, bottom_stack,
                            check_aligned, draw_taps, row_reach, wl_stack, wordline)
from nousel.layout import CellLayout
from nousel.netlist import cell_sizes
from nousel.tech.rules import rule
from nousel.templates import geometry_of, nmos_row, pmos_row, poly_contact, via1


def build(path):
    sizes = cell_sizes("bitcell8t")
    n1, n2, n3, n4 = (sizes[name] for name in ("n1", "n2", "n3", "n4"))
    p1, p2, p3, p4 = (sizes[name] for name in ("p1", "p2", "p3", "p4"))
    length = n1.l
    cell = CellLayout("bitcell8t")
    stack = bottom_stack()
    margin = rule("Act.b") // 2
    line = CONTACT // 2
    pad = PAD // 2
    end = rule("Gat.c")

    # nmos row in three diffusions: bl-pn, dn-vss-dnb, pnb-blb
    left = geometry_of({"w": [n3.w], "l": length, "margin": margin})
    middle = geometry_of({"w": [n1.w, n2.w], "l": length, "margin": margin})
    right = geometry_of({"w": [n4.w], "l": length, "margin": margin})
    middle_x = left.width
    right_x = left.width + middle.width
    width = right_x + right.width
    bl_x, pn_x = left.contacts
    dn_x, vss_x, dnb_x = (middle_x + x for x in middle.contacts)
    pnb_x, blb_x = (right_x + x for x in right.contacts)
    wl_left = left.gates[0]
    dnb_gate, dn_gate = (middle_x + x for x in middle.gates)
    wl_right = right_x + right.gates[0]
    n_widths = [n3.w, n1.w, n2.w, n4.w]
    n_reach = row_reach(n_widths)
    n_center = stack.n_bottom + n_reach
    n_top = n_center + n_reach

    # pmos row: dn-cal-pn-dnb-vdd-dn-pnb-cal-dnb, its inverter gates over the pull-downs
    p_widths = [p3.w, p1.w, p2.w, p4.w]
    bare = geometry_of({"w": p_widths, "l": length, "margin": 0})
    p_margin = dnb_gate - bare.gates[1]
    p_row = geometry_of({"w": p_widths, "l": length, "margin": p_margin})
    check_aligned("pull-up and pull-down gates", p_row.gates[1:3], [dnb_gate, dn_gate])
    if p_row.width != width:
        raise ValueError(f"pmos row of {p_row.width} nm and nmos row of {width} nm differ")
    p_dn_x, p_pn_x, vdd_x, p_pnb_x, p_dnb_x = p_row.contacts
    cal_left, _, _, cal_right = p_row.gates
    p_reach = row_reach(p_widths)

    # cross-coupling tracks: d takes dn to the dn gate, e takes dnb to the dnb gate
    d_bottom = max(n_top + rule("Cnt.e"), n_top + M1_SPACE)
    d_x = dnb_x - line - M1_SPACE - M1_END - HALF
    e_x = d_x - pad - rule("Gat.b") - pad
    e_bottom = d_bottom + CONTACT + M1_SPACE
    p_bottom = max(e_bottom + CONTACT + rule("Cnt.e"), e_bottom + CONTACT + M1_SPACE,
                   e_bottom + CONTACT + rule("Cnt.d") + rule("Gat.d"))
    p_center = p_bottom + p_reach
    p_top = p_center + p_reach

    # cal gate contacts above the pmos row, clear of its contact metal
    cal_bottom = max(p_top + rule("Cnt.e"), p_top + M1_SPACE)
    cal_metal = (cal_bottom, cal_bottom + VIA + 2 * rule("V1.c") + 10)
    cal_y = cal_bottom + HALF
    tap_bottom = max(cal_bottom + CONTACT + rule("Cnt.e"),
                     cal_metal[1] + M1_SPACE - (pad - RAIL // 2),
                     p_center + max(p_widths) // 2 + rule("pSD.i") + rule("pSD.d1"))
    height = tap_bottom + pad

    # gate poly
    poly_low = stack.wl_contact - pad - n_center
    shared = [(-w // 2 - end, p_center + max(p_widths) // 2 + end - n_center) for w in (n1.w, n2.w)]
    foot = (-FOOT // 2, -HALF, FOOT // 2, HALF)
    source_pad = (-200, -HALF, 200, pad)
    cell.place(nmos_row, (0, n_center), w=[n3.w], l=length, margin=margin,
               poly=[(poly_low, n3.w - n3.w // 2 + end)], sd_metal=[foot, source_pad])
    cell.place(nmos_row, (middle_x, n_center), w=[n1.w, n2.w], l=length, margin=margin,
               poly=shared, sd_metal=[foot] * 3)
    cell.place(nmos_row, (right_x, n_center), w=[n4.w], l=length, margin=margin,
               poly=[(poly_low, n4.w - n4.w // 2 + end)], sd_metal=[source_pad, foot])
    cal_top = cal_y + pad - p_center
    p_poly = [(-p3.w // 2 - end, cal_top)]
    p_poly += [(low + n_center - p_center, high + n_center - p_center) for low, high in shared]
    p_poly += [(-p4.w // 2 - end, cal_top)]
    lines = (-line, -HALF - M1_END, line, HALF + M1_END)
    cell.place(pmos_row, (0, p_center), w=p_widths, l=length, margin=p_margin, poly=p_poly,
               sd_metal=[lines, (-pad, -pad, pad, pad), foot, (-pad, -pad, pad, pad), lines])

    # taps, well and rails
    draw_taps(cell, width, height)
    cell.rect("NWell", 0, p_bottom - rule("NW.c"), width, height + pad + rule("NW.e"))
    cell.rect("Metal1", vss_x - line, 0, vss_x + line, n_center + HALF)
    cell.rect("Metal1", vdd_x - line, p_center - HALF, vdd_x + line, height)

    # dn: nmos drain up to track d, over to the pmos pass device and the dn gate
    d_top = d_bottom + CONTACT
    cell.rect("Metal1", dn_x - line, n_center - HALF, dn_x + line, d_top)
    cell.rect("Metal1", p_dn_x - line, d_bottom, d_x + HALF + M1_END, d_top)
    cell.rect("Metal1", p_dn_x - line, d_bottom, p_dn_x + line, p_center + HALF + M1_END)
    cell.place(poly_contact, (d_x, d_bottom + HALF))
    cell.label("dn", "Metal1", (p_dn_x + d_x) // 2, d_bottom + HALF)

    # dnb: the mirror image on track e
    e_top = e_bottom + CONTACT
    cell.rect("Metal1", dnb_x - line, n_center - HALF, dnb_x + line, e_top)
    cell.rect("Metal1", e_x - HALF - M1_END, e_bottom, p_dnb_x + line, e_top)
    cell.rect("Metal1", p_dnb_x - line, e_bottom, p_dnb_x + line, p_center + HALF + M1_END)
    cell.place(poly_contact, (e_x, e_bottom + HALF))
    cell.label("dnb", "Metal1", (dnb_x + p_dnb_x) // 2, e_bottom + HALF)

    # pn and pnb: Metal2 jumpers from the access sources to the pmos, across tracks d and e
    via_low = n_center + pad - rule("V1.c") - VIA
    via_high = p_bottom + rule("V1.c")
    jog = (d_bottom + e_top) // 2
    half = MN_WIDTH // 2
    for n_x, p_x, net in ((pn_x, p_pn_x, "pn"), (pnb_x, p_pnb_x, "pnb")):
        enclosed = VIA_HALF + rule("V1.c")
        inside = (-enclosed, -enclosed, enclosed, enclosed)
        cell.place(via1, (n_x, via_low + VIA_HALF), lower=inside)
        cell.place(via1, (p_x, via_high + VIA_HALF), lower=inside)
        cell.rect("Metal2", n_x - half, via_low - rule("Mn.c1"), n_x + half, jog + half)
        cell.rect("Metal2", min(n_x, p_x) - half, jog - half, max(n_x, p_x) + half, jog + half)
        cell.rect("Metal2", p_x - half, jog - half, p_x + half, via_high + VIA + rule("Mn.c1"))
        cell.label(net, "Metal2", (n_x + p_x) // 2, jog)

    # cal: both pass gates up to one Metal2 line down the middle of the cell
    cal_x = width // 2
    metal_width = -(-rule("M1.d") // (cal_metal[1] - cal_metal[0]))
    metal_width += metal_width % 10
    for x in (cal_left, cal_right):
        cell.place(poly_contact, (x, cal_y))
        cell.rect("Metal1", x - metal_width // 2, cal_metal[0], x + metal_width // 2, cal_metal[1])
        enclosed = VIA_HALF + rule("V1.c")
        cell.place(via1, (x, (cal_metal[0] + cal_metal[1]) // 2), lower=(-enclosed, -enclosed, enclosed, enclosed),
                   upper=(-VIA_HALF - rule("Mn.c1"), -half, VIA_HALF + rule("Mn.c1"), half))
    cal_via = (cal_metal[0] + cal_metal[1]) // 2
    cell.rect("Metal2", cal_left - VIA_HALF - rule("Mn.c1"), cal_via - half,
              cal_right + VIA_HALF + rule("Mn.c1"), cal_via + half)
    bitline(cell, "cal", cal_x, height)

    # wordline and bitlines
    for x, net in ((bl_x, "bl"), (blb_x, "blb")):
        bitline_contact(cell, x, n_center)
        bitline(cell, net, x, height)
    via_x = max(pn_x + half + MN_SPACE, bl_x + half + MN_SPACE) + STACK_PAD // 2
    wl_stack(cell, stack, wl_left, via_x)
    wl_stack(cell, stack, wl_right, width - via_x)
    wordline(cell, stack, width)
    return cell.export(path), (width, height)


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
