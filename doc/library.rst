Layout library
==============

Every cell is drawn from the laygo2 templates of nousel/templates, with the rule values of
nousel/tech. Each value there names its section of the SG13G2 Layout Rules, and a template
asked for a size below its rules, or off the 5 nm drawing grid, raises an error that names
the rule. Every template has a stand-alone instance in signoff/primitives.toml, which goes
through the kit's DRC and LVS on every sign-off run.

Templates
---------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - template
     - draws
     - instance
   * - nmos_row, pmos_row
     - one diffusion with its gates, source and drain contacts and, for the PMOS, its pSD and
       n-well
     - prim_nmos, prim_pmos
   * - ptap, ntap
     - a tap strip with its contacts and Metal1 rail, the bitcells' half-taps
     - prim_ptap, prim_ntap
   * - ptap_ring
     - a closed ptap ring around a given hole, Metal1 over its contacts
     - prim_ptap_ring (one NMOS of 0.30/0.13 in the ring)
   * - isolated_well
     - an isolated p-well for NMOS: a ptap ring (the body net) inside an n-well ring with an
       ntap ring (the isolation net), nBuLay under the whole well
     - prim_iso_nmos (one NMOS of 0.30/0.13, its bulk on the port vb, the well on viso,
       inside a substrate ring on vss)
   * - mim
     - a cap_cmim: the Metal5 bottom plate (minus), the MIM layer of the given w and l, the
       TopVia1 array and TopMetal1 top plate, and a Metal5 pad beside the plate that carries the
       top plate down (plus), so that both terminals are on Metal5
     - prim_mim (5 x 5 um)
   * - poly_contact, via1, via2, via3, via4
     - a gate contact and the Via1 to Via4 stacks
     - inside every other instance

MOS rows
--------

A row is one diffusion with a contact between every two gates. The contact pad is Cnt.a plus
twice Cnt.c (300 nm) tall, and a gate wider than the pad keeps its full width out to the pad
edges (Act.c). The space from a contact to a gate is Cnt.f (110 nm) for a gate at least as wide
as the pad. A narrower gate takes Gat.d plus Cnt.c (140 nm), so that its poly end clears the pad,
and it takes the same 140 nm beside a wider neighbour whose diffusion reaches past both, because
the poly end then faces that neighbour's diffusion (``least_spaces``). A row asked for a smaller
space raises an error naming Cnt.f or Gat.d. The bitcells give each inverter gate the larger
space of its PMOS and its NMOS, so that both rows line up.

Rings
-----

A ring is placed by the lower left corner of its hole, the area left free for what it
encloses. ``hole_around`` gives the hole that clears a set of drawn extents by Act.b and pSD.d
(Activ), Gat.d (GatPoly), M1.b (Metal1) and Cnt.b (Cont). The ring strip is the contact pad,
Cnt.a plus twice Cnt.c (300 nm), and its Metal1 covers the whole strip. Contacts run at the
tightest pitch along the top and bottom strips and between them on the sides. Each side of
the hole is at least 370 nm, because the pSD ring must leave a notch of pSD.b (310 nm) after
its pSD.c1 enclosure on both sides. The pSD ring must also enclose 0.25 um2 (pSD.l), so a
square hole is at least 560 nm, and ``hole_around`` grows the shorter side until it does.
tests/test_ring.py draws every width from 370 nm to two contact pitches beyond 560 nm, in
5 nm steps, each with its lowest legal height and also turned on its side, and the kit's main
and maximal DRC decks find nothing in them.

The isolated well is built outward from the outer edge of its ptap ring.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - edge
     - distance (nm)
     - rule
   * - n-well ring, inner edge
     - 390
     - nmosi.c, NWell space to isolated p-well Activ
   * - ntap ring, inner edge
     - 630
     - NW.e, NWell enclosure of its tie
   * - n-well ring and nBuLay, outer edge
     - 1240
     - nmosi.b, nBuLay enclosure of isolated p-well Activ

The n-well ring is therefore 850 nm wide, over the 620 nm of nmosi.d, and lies wholly on the
nBuLay. The isolated well of a 1 um hole thus takes a square of 4.08 um on a side.

prim_iso_nmos also carries a ptap ring on vss in the substrate, NBL.f (500 nm) clear of the
nBuLay. Magic extracts the body as its own net, apart from the substrate, so the NMOS bulk
matches the port vb in LVS, and a body merged into the substrate would short vb to vss there.
With the nBuLay removed from a copy of the layout, signoff's lvs reports exactly that short.

Extraction sees no well junction, so a bench that needs the isolated well's capacitance takes
the kit's isolbox beside the extracted netlist. ``isolated_well_shapes`` in nousel/wells.py reads
the drawn p-well (the NWell hole around a probe point, which must lie wholly over nBuLay) and the
merged NWell and nBuLay box around it from the GDS, and ``write_isolbox_element`` writes one
isolbox instance with their areas and perimeters (aw, pw, ab, pb), which replace the defaults the
kit derives from w and l. ``isolbox_capacitance`` gives both junctions by hand from the model
constants at 27 C, and tests/test_wells.py compares the two in ngspice within 1 %. The kit's
p-well junction takes 3 um off the drawn perimeter, so a p-well of 3 um perimeter or less is
refused.

Strips
------

The wordline and CAL drivers are built from strips (nousel/strip.py). A strip is a row of CMOS stages
between a ptap rail at its bottom edge and an ntap rail at its top edge, so that strips can be
stacked and mirrored like bitcell rows. A stage has PMOS fingers of one width and, under its
first fingers, NMOS fingers of one width that share their gates. Sources run to the rails, and
drains to one Metal1 drain line between the two diffusions. The gates meet a poly bar below
the PMOS diffusion, whose contact over the first source carries Via1, and the drain line
carries Via1 at its last drain, so that each stage has its input and output on Metal2. One
pSD covers every PMOS diffusion of a strip, to leave no notch between stages.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - level
     - set by
   * - NMOS centre
     - pSD.d and pSD.j from the ptap's pSD, Gat.d and Cnt.f of the poly end to the ptap
   * - poly bar
     - Cnt.e of its contact to the NMOS diffusion, M1.b of the input pad to the source metal
   * - drain line
     - M1.b above the input pad, 210 nm tall for Via1
   * - PMOS centre
     - M1.b of the source metal above the drain line, NW.c and NW.d between the diffusions
   * - ntap rail
     - pSD.i above the PMOS gates and pSD.d1 to the tap

Besides inverters, a strip holds two-input nand and nor stages, one PMOS and one NMOS finger
per input, each input with its own poly bar and pad. The second pad of a nand sits between its
gates, over the PMOS drain, so the first gate keeps a wider contact space (Gat.b from that pad).
The second pad of a nor sits over its last contact. The output via of a nand lies on its NMOS
drain and that of a nor on its NMOS drain at the middle contact, so that every pad and the
output of a stage lie at least a Metal2 pitch apart and a Metal2 wire can leave each of them
straight down out of the strip. The internal node of a series pair keeps its contact, with
Metal1 grown away from the bar until M1.d holds. Stages are placed ``stage_space`` apart (400 nm
by default, 200 nm in the CAL driver) from a given ``start``.

Channels
--------

nousel/route.py routes a horizontal channel between two strips, or between a strip and any row
whose wires reach the channel's edge on Metal2. Every net gets one Metal3 track, drawn from its
leftmost to its rightmost pin, and every pin a Metal2 stub from the channel edge to the track
with a Via2. A pin may also be a Metal4 drop onto the track (a feedthrough across a strip), which
gets a Via3. Tracks are assigned by the left-edge algorithm under the vertical constraints: a
net with a pin on the top edge lies above every net with a bottom pin less than a Metal2 pitch
away. Pins of one net closer than that pitch share one Via2 and a Metal2 bridge at the track. A
cycle of constraints, two nets' pins on one edge closer than the pitch, a net with a single pin
and no extent, and a channel too low for its tracks all raise an error that names the nets. A
net with an extent (an input port that reaches the block's edge on Metal3) may have a single pin.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - quantity
     - value
   * - pin pitch on Metal2 and Metal4
     - 410 nm, Mn.a plus Mn.b and Vn.a plus Vn.b
   * - track pitch
     - 500 nm, so that two stub ends meeting at one x on adjacent tracks keep Mn.b
   * - first track
     - half a pitch inside the top edge
   * - least track length
     - 720 nm, for Mn.d

Device rows
-----------

Devices that are not CMOS stages, such as pass gates, bitline switches and the parts of a sense
amplifier, are drawn as device rows (nousel/rows.py). A row strip has one tap rail at y = 0 (a
ptap for NMOS, an ntap with its n-well for PMOS) and any number of devices above it, each a MOS
row of equal fingers with one gate net, placed at a given x. Every contact names its net. A
contact on the rail net is strapped to the rail on Metal1. Any other contact carries Via1 and a
Metal2 wire up to the strip's top edge, where a channel takes it, or a Metal2 wire over the whole
strip height for a net that passes through (a bitline). The gates of a device meet a poly bar
above the diffusion, whose contact sits at a given pad x, often over the device's own rail
contact, and leaves upward on Metal2 as well. Two devices of one gate net may share a pad.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - level
     - set by
   * - row centre
     - pSD.d, pSD.j and Gat.d from the ptap, or pSD.i and pSD.d1 to the ntap, and M1.b of the
       contact pads to the rail
   * - poly bar
     - M1.b of the gate pad above the 430 nm contact pads, Gat.d and Cnt.e to the diffusion
   * - top edge
     - Gat.b above the poly pad

A device placed over another, outside the strip, two pins closer than the Metal2 pitch of the
channel router, or two gate bars of different nets closer than Gat.b raise an error that names
them. The strip is drawn with the rail at the bottom and mirrored about x where its pins must
face down.

Arrays
------

``place_array`` places a drawn cell in rows and columns on the pitch of its prBoundary. Every
other row is mirrored about x, so neighbouring rows share the ptap or ntap half-tap on their
common edge, and every other column is mirrored about y. The cell is drawn without labels for
this, and the array labels its own ports once at the top level.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - port
     - layer
     - joined by
   * - bl[j], blb[j], cal[j]
     - Metal2
     - one route per column over the full array height
   * - wl[i]
     - Metal3
     - one route per row over the full array width
   * - vss
     - Metal1
     - a route along every ptap rail, and a strap at the left side that joins the rows
   * - vdd
     - Metal1
     - a route along every ntap rail, and a strap at the right side that joins the rows

The routes are laid on routing grids whose tracks are the cell's own port tracks, repeated on
the pitch and mirrored (``track_grid`` and ``mirrored_tracks`` in nousel/tech). The straps sit
M1.b outside the nearest other Metal1, with the least width M1.a. Every port is therefore one
piece of metal, since the kit's LVS would also join the vss rails through the substrate and
hide a missing strap. Every port stays on the layer of its cell track, so no via is needed.
Abutted cells leave the ptap pSD pieces 150 nm apart, so the placer
fills every pSD and NWell gap under pSD.b and NW.b. The port numbering counts from the left and
from the bottom.

The instances array4x4_8t and array4x4_6t are built with their flat schematics, in which the
inner nets of each copy carry its row and column (for example dn_r1_c2). Both are listed in
signoff/primitives.toml and in signoff/sram8t.toml, where the goal area_ratio_array4x4 prints
their area ratio beside the lone-cell ratio area_ratio_8t_6t.

Floorplans
----------

A block of a larger cell is a ``Block`` (nousel/floorplan.py): a drawn CellLayout and the origin
at which it is placed unrotated. It gives its pins and boundary moved to that origin, and the
flattened shapes of one layer. ``check`` fails for a block whose origin is off the 5 nm placement
grid and for two blocks whose boundaries overlap, naming them. ``join`` draws a straight wire
between two points on a routing grid made of their own two tracks, and fails for a wire that is
neither vertical nor horizontal or that has no length. ``free_spans`` gives the spans of centre y
where a horizontal wire keeps its space from the shapes of a layer, from which a generator picks
the rows of its stubs into a block. ``fill_implants`` (nousel/templates/array.py) fills the pSD
and NWell gaps under their space rule that abutted blocks leave, as the array placer does
between its cells. CellLayout.instance takes a placed cell's own subcells with it and fails when
two different cells share a name.

Fill
----

``fill`` (nousel/fill.py) adds fill to a built cell until each layer's density over the
prBoundary meets the kit's minimum with 2 % to spare, never passing its maximum, and fails naming
the layer when it cannot. Activ and GatPoly fill lie on their filler datatypes with the kit's
AFil and GFil exclusions, and GatPoly fill may cover Activ fill. Metal fill is drawn as floating
squares on the drawing layers, because Magic's extraction for this kit gives the filler datatypes
no capacitance. Fill goes first where it keeps 1 um from the cell's wires and only then down to
the filler spacing, and never into the keep-out boxes that the caller gives per layer.

Rule scripts
------------

Three checks that the kit's deck makes differently or not at all are the project's own
(nousel.rules, described in Layout rule scripts). ``make test`` runs them on every layout in
build/gds before the unit tests, and any violation fails it.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - rule
     - passes when
   * - latchup
     - every point of N+ Activ outside NWell lies within 20 um of a pSD tie (LU.b)
   * - wide_spacing
     - the space beside a wide line meets M1.e, M1.f, Mn.e, Mn.f and TM2.bR
   * - guard_ring
     - every NMOS on nBuLay lies inside a closed n-well ring on the nBuLay, with a closed
       ntap ring in it
