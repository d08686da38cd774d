Bitcell stick diagrams
======================

Both bitcells are built from the same MOS row and tap templates on the same rules, so their
areas compare like with like. Gates run vertically, diffusions horizontally. WL is a Metal3
line across the cell, BL, BLB and CAL are Metal2 lines down the cell, and the supplies are
Metal1 rails over half-taps on the bottom (ptap, vss) and top (ntap, vdd) edges, shared by
mirrored rows.

Horizontal pitch
----------------

The width of a row is counted in contacted pitches, from contact centre to contact centre
across one gate, plus one edge pitch for the outer pads and the Activ space to the next cell.

========================  ========  =================================================
pitch                     um        made of
========================  ========  =================================================
wide gate (W >= 0.30)     0.51      Cnt.a + 2 Cnt.f + Gat.a
narrow gate (W < 0.30)    0.57      Cnt.a + 2 (Gat.d + Cnt.c) + Gat.a
edge, diffusion break     0.51      contact pad (Cnt.a + 2 Cnt.c) + Act.b
========================  ========  =================================================

A gate narrower than its 0.30 um contact pad needs the wider pitch, because the pad then
overhangs the gate strip and must clear the poly by Gat.d. At the first sizes the access
devices are wide and all other devices narrow.

6T reference
------------

::

    vdd  ====================== ntap ======================
    P            dn  |dnb|  vdd  |dn|  dnb
                  |    \________/    |        track b: dnb to gate dnb
                  |____/        \____|        track a: dn to gate dn
    N    bl |wl| dn  |dnb|  vss  |dn|  dnb |wl| blb
               WL contacts below the row, Via1 and Via2 up to Metal3 WL
    vss  ====================== ptap ======================

The NMOS row is one diffusion with five contacts and four gates (two wide, two narrow), the
PMOS row three contacts under the same two inverter gates. Width: 2 x 0.51 + 2 x 0.57 + 0.51
= 2.67 um. Bottom to top the cell holds the vss rail, the WL contact track, the NMOS contact
row, two cross-coupling tracks, the PMOS contact row and the vdd rail, seven Metal1 levels
in a cell pitch of 2.505 um.

8T candidates
-------------

The 8T adds the pass devices P3 and P4 between the access devices and the storage nodes.
The access devices sit on pn and pnb, the pull-downs on dn and dnb, so they share no
diffusion.

Two rows. The PMOS row is one diffusion, ``dn |cal| pn |dnb| vdd |dn| pnb |cal| dnb``, with
four narrow gates (2.79 um). The NMOS row needs three diffusions, ``bl |wl| pn``,
``dn |dnb| vss |dn| dnb`` and ``pnb |wl| blb``, with seven contacts: 2 x 0.51 + 2 x 0.57 + 2 breaks x 0.51 + 0.51 =
3.69 um, 1.38 times the 6T by width alone. The height equals the 6T's plus one CAL contact
track above the PMOS row, 2.71 um.

Three rows. The access devices move into a row of their own next to the ptap, with bl and
pn at the left edge and pnb and blb at the right, and the pull-down row keeps
``dn |dnb| vss |dn| dnb`` under the inverter gates. The PMOS row then sets the width, 4 x 0.57 + 0.51 = 2.79
um, 1.04 times the 6T. The access row adds one NMOS row (0.30 um) and its spacing to the
pull-downs, so the cell pitch grows to 3.20 um.

::

    vdd  ======================== ntap ========================
              cal contacts, Metal2 cal strap to the cal line
    P     dn |cal| pn |dnb| vdd |dn| pnb |cal| dnb
           |_______________     track e: dnb to gate dnb, P4
           |____  track d: dn to gate dn, P3
    N          dn |dnb| vss |dn| dnb
               pn, pnb: Metal2 straight up to the PMOS row
    A     bl |wl| pn                    pnb |wl| blb
               WL contacts below the access row, up to Metal3 WL
    vss  ======================== ptap ========================

================  ==========  ==========  ==============  ======================
topology          width, um   pitch, um   pitch area um2  ratio to 6T (pitch)
================  ==========  ==========  ==============  ======================
6T                2.67        2.505       6.69            1
8T, two rows      3.69        2.71        10.00           1.50
8T, three rows    2.79        3.20        8.93            1.34
================  ==========  ==========  ==============  ======================

The three-row topology is chosen, since it trades the two diffusion breaks of the wide NMOS
row for one access row and gives an 11 % smaller pitch area. In this topology pn and pnb
run straight up in Metal2 from the access sources to the PMOS row, so no Metal1 crossing is
needed between the rows.

The pitch figures are the cell boundaries of the generators (cells/bitcell6t and
cells/bitcell8t) at the first sizes. The area that signoff reports is the bounding box of the
lone cell, which also holds the outer halves of both taps and, for the 8T, the n-well and
pSD enclosure of the PMOS row at the cell sides (NW.c, pSD.c). In an array those overlap
their neighbours. The run ``signoff run signoff/sram8t.toml`` of 2026-12-23 at commit 90de849
(three-row 8T) gave 12.064 um2 for bitcell8t and 8.2103 um2 for bitcell6t, an
area_ratio_8t_6t of 1.469, under the goal of 1.6. The two-row 8T, drawn and checked first,
gave 12.103 um2 in ``signoff run signoff/sram8t.toml --only drc,lvs`` at commit fb20774, so
the lone-cell figure hardly separates the two and the pitch area decides.

The cells have since been resized by the sizing study (Bitcell sizing). The 8T now has pass
devices of 0.40 um and access devices of 0.15 um, which keeps the three-row topology but makes
the PMOS row taller than its contact pads. In the run ``signoff run signoff/sram8t.toml`` of
2026-12-23 at commit 75d907e, bitcell8t measured 12.151 um2 and bitcell6t 8.544 um2, an
area_ratio_8t_6t of 1.422. The pitch areas are 9.011 um2 and 7.022 um2 (ratio 1.283), from the
generators in the sizing run sizing-2026-12-23-34f3b25.

In an array the tap halves and the well overhang are shared, so the ratio of two mirrored
4 x 4 arrays is close to the pitch ratio. The .ci/run of commit c0abb66 gave 154.26 um2 for
array4x4_8t and 121.09 um2 for array4x4_6t, an area_ratio_array4x4 of 1.274, beside the
lone-cell area_ratio_8t_6t of 1.422. Both arrays carry the same supply straps at their sides
(Layout library, Arrays), which add about 7 % to the 8T array and 8 % to the 6T array over
sixteen pitch areas.
