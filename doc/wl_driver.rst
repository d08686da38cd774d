Bootstrapped wordline driver
============================

wl_driver drives the eight wordlines of the 8x8 tile from a shared boosted rail, vppn. Each row
is an inverter driver whose PMOS source and n-well sit on vppn and whose NMOS source is at vss.
In standby a PMOS switch holds vppn at VDD. On an access the selected wordline rises to VDD
through its driver, then boost is asserted, the switch opens and the kick inverter lifts the
bottom plate of the boost capacitor Cb from 0 to VDD, so that vppn and the selected wordline
rise to about 1.3 VDD. The generator cells/wl_driver/layout.py builds the layout and the
schematic from cells/wl_driver/sizes.toml. The tile places the driver at the left of the array,
and every wordline leaves the right edge on Metal3 at the height of its array row, with no jog.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - wl_en[7:0]
     - in
     - row enable, VDD domain, one hot, active high (Metal2, left edge)
   * - boost
     - in
     - boost timing, VDD domain, active high (Metal2, left edge of the boost strip)
   * - wl[7:0]
     - out
     - wordlines, Metal3 at the right edge
   * - vppn
     - inout
     - the boosted rail, a Metal2 line for benches and probes
   * - kick
     - out
     - the bottom plate of Cb, a Metal4 line for benches
   * - vdd, vss
     - supply
     - Metal2 lines

Timing
------

boost must rise 0 to 3 ns after the selected wl_en, and it must stay high until wl_en falls.
The wordline bench raises boost 1 ns after wl_en, holds both for the 50 ns of the longest
wordline pulse (the 50 ns of the read swing row) and lowers them together. The selected
wordline then comes within 10 % of 1.3 VDD 4.98 ns after wl_en at SS -40 C (the .ci/run of
commit 4962d22), well inside a 10 ns write pulse.

An earlier boost gives a lower level, because the switch opens while the wordline still draws
its charge, which then comes from Cb and not from VDD. A later boost gives a slightly higher
level but a later one, and at 6 ns the 10 ns write pulse at SS -40 C ends only 8.6 % from the
target. The table gives the distance from 1.3 VDD at the end of the 50 ns pulse and, in
brackets, of the 10 ns write pulse, in % (``signoff sim`` of copies of the bench with boost
moved, in a scratch copy of the tree of commit 55fceba).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - boost after wl_en
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - 0 ns
     - 1.54 (1.49)
     - 0.76 (0.71)
     - 6.55 (3.62)
     - 0.81 (0.66)
     - 2.33 (2.31)
   * - 1 ns (the bench)
     - 1.71 (1.77)
     - 2.85 (2.80)
     - 2.44 (0.96)
     - 1.71 (1.88)
     - 1.26 (1.28)
   * - 3 ns
     - 2.71 (2.77)
     - 3.05 (2.99)
     - 1.93 (1.55)
     - 2.40 (2.59)
     - 2.75 (2.77)
   * - 6 ns
     - 2.78 (2.84)
     - 3.71 (8.63)
     - 1.68 (1.84)
     - 2.46 (2.65)
     - 2.90 (2.92)

At 0 ns the level at TT is below the target (0.768 V) and at 3 ns above it (0.802 V), so the
sign of the distance changes between them.

After wl_en and boost fall, the kick pulls vppn down to 0.560 to 0.584 V before the switch
brings it back within 5 mV of VDD, 4.6 ns after the falling edges at TT and 2.4 ns at FF 85 C
(the .ci/run of commit 4962d22). At SS -40 C the kick NMOS discharges kick slowly, and vppn is
still falling, at 0.582 V, when the bench ends 8 ns after the edges. The same bench run for
120 ns at SS -40 C (``signoff sim`` in a scratch copy of the tree of commit 12a1878) finds the
lowest level, 0.581 V, 8.9 ns after the edges, and vppn back within 5 mV of VDD 15.4 ns after
them. The PMOS junctions on vdd inside the vppn well therefore see at most 40 mV of forward
bias, and the next access of the tile must not boost within about 15 ns of the last one at
SS -40 C.

Circuit
-------

Each row has two stages. The input stage is supplied from vppn, so that an idle row holds the
gates of its driver PMOS at vppn and not at VDD (design review R5). At VDD they would see
0.18 V of source-gate voltage during the boost and drain vppn at FF 85 C. The same holds for the
gate of the switch, which is driven by an inverter on vppn. The boost input stage and the kick
inverter are in the VDD domain, in an n-well of their own on vdd. Every other PMOS, the
switch included, sits in an n-well on vppn.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 50

   * - stage
     - PMOS (W, fingers)
     - NMOS (W)
     - reason
   * - row input
     - 0.30 um, 1
     - 0.80 um
     - The NMOS pulls the 4.8 um driver gate low in about 1 ns at SS -40 C. The PMOS is small,
       because in the selected row it leaks from vppn with 0.18 V of source-gate voltage.
   * - row driver
     - 4.80 um, 6
     - 0.30 um
     - The PMOS charges a wordline of eight cells to VDD within 3 ns at SS -40 C, where the
       LV PMOS carries about 1 uA per um at 0.6 V. The NMOS only holds an idle wordline at
       ground, and its gate, which follows the boost in every idle row, is kept small.
   * - switch gate
     - 2.40 um, 3
     - 0.60 um
     - The switch must open before the kick rises, so this stage is faster than the kick.
   * - switch
     - 4.00 um, 5
     - none
     - It recharges vppn after an access and holds it at VDD in standby.
   * - boost input
     - 2.40 um, 3
     - 1.20 um
     - It drives both the switch gate stage and the kick inverter.
   * - kick
     - 9.60 um, 8
     - 1.20 um
     - It drives Cb in series with the boosted load, about 52 fF, within 2 ns at SS -40 C.

All gates are 0.13 um long. The first sizes (a 0.8 um driver PMOS and a four-stage kick chain
of small inverters) took 8 ns from wl_en to a wordline at 0.9 VDD at SS -40 C, and the kick
came 10 ns after boost, so the 10 ns write pulse ended unboosted. The row driver and the kick
were therefore sized at SS -40 C, on a schematic driver with extracted cells as its load. The
times in the table above and in this paragraph come from that study, ngspice runs in a scratch
folder that are not kept in the repository. The extracted figures are under Results.

Boost capacitor
---------------

Cb is a MIM capacitor (cap_cmim) of 7.2 x 7.2 um, 79 fF at the typical corner, with its top
plate on vppn. A PMOS capacitor with its n-well on the kick node was not chosen. Its gate on
vppn would sit above its channel by 0.18 to 0.6 V, so the P+ poly gate over the n-well is in
depletion for the whole boost, where the capacitance is a fraction of Cox and changes with the
level it produces. The MIM is linear, has its bottom plate on the driven node, and lies on
Metal5 and TopMetal1 over the rows, so it costs no area. The driver uses only Metal1 to Metal4
below it. The bottom plate is reached through a Metal5 tab, so that no Via4 lies within
0.81 um of the MIM.

The boost adds VDD x Cb / (Cb + Cvppn). Cvppn counts every node that follows the boost: the
selected wordline with its eight cells, the n-well of vppn, the drain junctions of the driver
PMOS and of the switch, and in every idle row the input stage output and the driver gates that
it holds at vppn (design review R15).

Boosted load
------------

The hand figure of the boost, nousel/analysis/boost.py, sums Cvppn from the extracted driver,
the extracted cells and the well element of the .ci/run of commit 4962d22
(tests/cases/wordline/boost_tt.toml, written by ``python -m nousel.analysis.boost case``). A wiring capacitor counts where it joins a following
net to one that stays put, gates and junctions are estimated from the kit's PSP constants, and
the wiring from the boosted nets to kick adds to Cb.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - part
     - fF
     - share of Cvppn (%)
   * - n-well junction of vppn (5 wells)
     - 80.2
     - 51.9
   * - gate overlap and fringe of the driver
     - 27.2
     - 17.6
   * - driver wiring
     - 17.5
     - 11.3
   * - wiring of the eight cells to wl[3]
     - 10.5
     - 6.8
   * - source and drain junctions of the driver
     - 10.1
     - 6.5
   * - channels of the devices that are on (idle driver NMOS)
     - 5.2
     - 3.4
   * - access gates of the eight cells
     - 4.0
     - 2.6
   * - Cvppn
     - 154.6
     - 100
   * - Cb (cap_cmim, 7.2 x 7.2 um) and the wiring to kick
     - 78.9 + 2.0
     -

VDD x (1 + Cb / (Cb + Cvppn)) gives 0.806 V against 0.794 V simulated at TT, a step over VDD of
206 mV against 194 mV. tests/test_boost.py holds that case and fails a step off by 30 % or more.
The well is half of the boosted load, and Cb is about half of Cvppn, not the 0.43 that a level
of exactly 1.3 VDD with no losses would need, because vppn sags while the selected wordline
charges and charge flows back through the switch while it opens.

The n-well of vppn
------------------

Magic's extraction for this kit gives no well capacitance (design review R3). The build
therefore reads every NWell polygon on vppn from the drawn layout and writes a bench element
for each in build/netlist/wl_driver_wells.spice (nousel/wells.py). The kit has no model of a
plain n-well to substrate junction. The nearest is ddnwpsub, the junction of an n-well over
nBuLay to the substrate that the kit's isolbox uses, with an area term, a perimeter term and a
fixed corner term for each well. It is likely to overstate a plain n-well, mostly through its
perimeter term. The four row-pair wells and the well of the switch strip are five polygons,
154.1 um2 and 130.0 um of edge in all in the build of commit 4962d22, 100 fF at 0 V and 80 fF at
0.6 V by the hand formula of nousel/wells.py. The element is a
bench element beside the extracted netlist, never part of the signed-off block, and Cb is
sized with it.

Results
-------

The figures below come from the .ci/run of commit 4962d22 (``signoff run signoff/sram8t.toml``,
signoff 1.6c), bench wordline on the extracted driver and cells with the well element.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 12 12 14 12

   * - corner
     - boost_error_pct at 50 ns
     - at 10 ns (wl_boost_write)
     - peak (V)
     - rise (ns)
     - idle wordline (mV)
     - vppn droop (mV)
   * - tt
     - 1.71
     - 1.77
     - 0.794
     - 2.04
     - 14.3
     - 0.5
   * - ss_cold
     - 2.85
     - 2.80
     - 0.802
     - 4.98
     - 12.7
     - 0.0
   * - ff_hot
     - 2.44
     - 0.96
     - 0.794
     - 1.48
     - 17.5
     - 32.6
   * - sf
     - 1.71
     - 1.88
     - 0.795
     - 2.25
     - 15.6
     - 1.6
   * - fs
     - 1.26
     - 1.28
     - 0.790
     - 1.97
     - 11.4
     - 0.2

The target is 1.3 VDD = 0.78 V. At FF 85 C vppn falls by 32.6 mV over the pulse, mostly through
the off current of the seven idle driver PMOS and the selected input stage, and still ends
2.4 % from the target.

Without the well element
------------------------

With the include of the well element removed from the bench, the same driver and Cb give the
levels below (``signoff sim`` of the bench wordline at the five corners, in a scratch copy of
the working tree that became commit 4962d22). This is what a check on the extraction alone would report, and a Cb trimmed to
1.3 VDD on it would be smaller than the one drawn and leave the wordline short of 1.3 VDD on
silicon.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - peak (V)
     - boost_error_pct at 50 ns
     - with the element
   * - tt
     - 0.899
     - 14.55
     - 1.71
   * - ss_cold
     - 0.905
     - 16.05
     - 2.85
   * - ff_hot
     - 0.899
     - 3.49
     - 2.44
   * - sf
     - 0.898
     - 13.23
     - 1.71
   * - fs
     - 0.897
     - 14.74
     - 1.26

At FF 85 C the level without the element falls by 92 mV over the pulse, so it ends near the
target only by chance.

Area
----

In the build of commit 4962d22 the driver is 11.19 um wide. A row is 11.19 x 3.375 um
(37.8 um2), and the two control strips under row 0 add 6.93 um of height, so the block is 395.8 um2 in signoff's figure (its bounding
box, in the .ci/run of commit 4962d22), 49.5 um2 for each row.
