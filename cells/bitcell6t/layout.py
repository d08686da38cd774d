from nousel.bitcell import (CONTACT, FOOT, HALF, M1_END, M1_SPACE, MN_SPACE, MN_WIDTH, PAD,
                            STACK_PAD, bitline, bitline_contact, bottom_stack, check_aligned,
                            draw_taps, row_reach, snap, wl_stack, wordline)
from nousel.layout import CellLayout
from nousel.netlist import cell_sizes
from nousel.tech.rules import rule
from nousel.templates import geometry_of, least_spaces, nmos_row, pmos_row, poly_contact


def draw(sizes=None, labels=True):
    sizes = sizes or cell_sizes("bitcell6t")
    n1, n2, n3, n4 = (sizes[name] for name in ("n1", "n2", "n3", "n4"))
    p1, p2 = sizes["p1"], sizes["p2"]
    length = n1.l
    cell = CellLayout("bitcell6t", labels=labels)
    stack = bottom_stack()
    margin = rule("Act.b") // 2

    # nmos row: bl, dn, vss, dnb, blb
    # the inverter gates run through both rows, so each takes the wider space of its two devices
    n_widths = [n3.w, n1.w, n2.w, n4.w]
    n_least = least_spaces(n_widths)
    inverter = [max(pair) for pair in zip(n_least[1:3], least_spaces([p1.w, p2.w]))]
    n_spaces = [n_least[0], *inverter, n_least[3]]
    n_row = geometry_of({"w": n_widths, "l": length, "margin": margin, "spaces": n_spaces})
    width = n_row.width
    n_reach = row_reach(n_widths)
    n_center = stack.n_bottom + n_reach
    n_top = n_center + n_reach
    bl_x, dn_x, vss_x, dnb_x, blb_x = n_row.contacts
    wl_left, dnb_gate, dn_gate, wl_right = n_row.gates

    # pmos row: dn, vdd, dnb, under the same gate columns
    p_widths = [p1.w, p2.w]
    p_margin = dn_x - PAD // 2
    p_row = geometry_of({"w": p_widths, "l": length, "margin": p_margin, "spaces": inverter})
    check_aligned("pull-up and pull-down gates", p_row.gates, [dnb_gate, dn_gate])
    p_reach = row_reach(p_widths)

    # cross-coupling tracks: a takes dn to the dn gate, b takes dnb to the dnb gate
    line = CONTACT // 2
    a_bottom = max(n_top + rule("Cnt.e"), n_center + HALF + M1_SPACE)
    a_x = dnb_x - line - M1_SPACE - M1_END - HALF
    b_x = dn_x + line + M1_SPACE + M1_END + HALF
    pad = PAD // 2
    gap = (a_x - pad) - (b_x + pad)
    lift = snap(int(max(0, rule("Gat.b") ** 2 - max(gap, 0) ** 2) ** 0.5 + 0.999))
    b_bottom = max(a_bottom + CONTACT + M1_SPACE, a_bottom + CONTACT + rule("Cnt.d") + lift + rule("Cnt.d"))
    p_bottom = max(b_bottom + CONTACT + rule("Cnt.e"),
                   b_bottom + CONTACT + M1_SPACE - rule("Cnt.c"),
                   b_bottom + CONTACT + rule("Cnt.d") + rule("Gat.d"))
    p_center = p_bottom + p_reach
    p_strip_top = p_center + max(p_widths) // 2
    tap_bottom = max(p_strip_top + rule("pSD.i") + rule("pSD.d1"),
                     p_center + p_reach + rule("Act.b"))
    height = tap_bottom + PAD // 2

    # gate poly: access gates reach down to their contacts, the inverter gates run through
    poly_low = stack.wl_contact - pad - n_center
    shared_top = p_center + max(p_widths) // 2 + rule("Gat.c") - n_center
    n_poly = [(poly_low, n_widths[0] - n_widths[0] // 2 + rule("Gat.c")),
              (-n_widths[1] // 2 - rule("Gat.c"), shared_top),
              (-n_widths[2] // 2 - rule("Gat.c"), shared_top),
              (poly_low, n_widths[3] - n_widths[3] // 2 + rule("Gat.c"))]
    foot = (-FOOT // 2, -HALF, FOOT // 2, HALF)
    cell.place(nmos_row, (0, n_center), w=n_widths, l=length, margin=margin, spaces=n_spaces, poly=n_poly,
               sd_metal=[foot] * 5)
    p_poly = [(low + n_center - p_center, high + n_center - p_center) for low, high in n_poly[1:3]]
    cell.place(pmos_row, (0, p_center), w=p_widths, l=length, margin=p_margin, spaces=inverter, poly=p_poly,
               sd_metal=[None, foot, None])

    cell.rect("prBoundary", 0, 0, width, height)

    # taps, well and rails
    draw_taps(cell, width, height)
    cell.rect("NWell", 0, p_bottom - rule("NW.c"), width, height + PAD // 2 + rule("NW.e"))
    cell.rect("Metal1", vss_x - line, 0, vss_x + line, n_center + HALF)
    cell.rect("Metal1", vss_x - line, p_center - HALF, vss_x + line, height)

    # storage nodes straight up from the nmos to the pmos drains
    for x, net in ((dn_x, "dn"), (dnb_x, "dnb")):
        cell.rect("Metal1", x - line, n_center - HALF, x + line, p_center + HALF + M1_END)
        cell.label(net, "Metal1", x, (n_center + p_center) // 2)

    # cross-coupling
    a_y = a_bottom + HALF
    cell.place(poly_contact, (a_x, a_y))
    cell.rect("Metal1", dn_x - line, a_bottom, a_x + HALF + M1_END, a_bottom + CONTACT)
    b_y = b_bottom + HALF
    cell.place(poly_contact, (b_x, b_y))
    cell.rect("Metal1", b_x - HALF - M1_END, b_bottom, dnb_x + line, b_bottom + CONTACT)

    # wordline and bitlines
    for x, net in ((bl_x, "bl"), (blb_x, "blb")):
        bitline_contact(cell, x, n_center)
        bitline(cell, net, x, height)
    via_x = bl_x + MN_WIDTH // 2 + MN_SPACE + STACK_PAD // 2
    wl_stack(cell, stack, wl_left, via_x)
    wl_stack(cell, stack, wl_right, width - via_x)
    wordline(cell, stack, width)
    return cell, (width, height)


def build(path, sizes=None):
    cell, size = draw(sizes)
    return cell.export(path), size


if __name__ == "__main__":
    import sys
    build(sys.argv[1])
