Capacitive negative CAL driver
==============================

cal_driver drives the four CAL line pairs of the 8x8 tile. Group k drives the CAL lines of
columns k and k+4 through one output, cal[k]. In standby and in a dummy read every CAL line is
held at ground. A read of group k pulls its CAL to VDD. A write of group k connects its CAL to
the boost node vn and then kicks the bottom plate of the boost capacitor Cb from VDD to 0, so
that vn and the written CAL fall to about -0.9 VDD while the three other groups stay at ground.
The generator cells/cal_driver/layout.py draws the layout and cells/cal_driver/circuit.py writes
the schematic, both from cells/cal_driver/sizes.toml. The tile places the driver above the
array with its right edge on the array's right edge, and every cal output leaves the bottom
edge on Metal2 at the centre of its column's CAL track.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - rd
     - in
     - read, VDD domain, active high (Metal3, left edge)
   * - wr
     - in
     - write, VDD domain, active high (Metal3, left edge)
   * - col_en[3:0]
     - in
     - column group, VDD domain, one hot, active high (Metal3, left edge)
   * - cal[3:0]
     - out
     - CAL of group k, two Metal2 pins on the bottom edge at columns k and k+4
   * - vn
     - inout
     - the boost node and body of the isolated p-well, a Metal4 line for benches
   * - kick
     - out
     - the bottom plate of Cb, a Metal4 line for benches
   * - vdd, vss
     - supply
     - Metal2 lines at the left edge

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - phase
     - devices
   * - standby
     - Mgnd of every group on, Mclamp on, so every CAL line and vn are at ground and kick at
       VDD.
   * - read of group k
     - Mgnd of group k off, Mread of group k on, CAL of group k at VDD. Mread turns on with rd,
       so it works against Mgnd until the level shifter has turned Mgnd off.
   * - write of group k
     - Msel of group k on, Mgnd of group k off and Mclamp off, then the kick inverter pulls
       kick from VDD to 0. vn and the CAL of group k fall to -VDD x Cb / (Cb + Cvn).
   * - end of a write
     - kick returns to VDD with wr, which brings vn back to ground, and only then does the
       delayed phase turn Mclamp on and Msel off and Mgnd on again.

The order of a write comes from one delayed copy d of wr, taken from a chain of six inverters.
The phase a = wr or d switches the level shifters, and the kick k = wr and d follows through a
tapered chain of four inverters. When wr rises, the shifters switch at once and the kick waits
for d and its chain. When wr falls, the kick returns at once and the shifters wait for d. The
chain was sized so that the kick follows the shifters at every corner. Its relative delay is
largest at SS -40 C, and the closest corner is FF 85 C. A scratch ngspice deck of a write alone,
run on the extracted driver and cells of the .ci/run of commit f4cee6b, gives 0.51 ns there
from the ground gate of the written group falling through VDD/2 to kick falling through 0.5 V,
and 6.7 ns at SS -40 C.

Timing
------

At 0.6 V and SS -40 C an NMOS carries 5.4 uA per um at full gate drive, so the logic of the
driver takes several ns per stage there. The tile must therefore give the driver a setup time
before the wordline pulse of a write, keep wr high to the end of that pulse, and hold col_en
until the delayed phase has fallen and Msel of the group is off again.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - parameter
     - value
   * - write setup (wr rising to the start of the wordline pulse)
     - 26 ns, the bench's setup, set by SS -40 C
   * - kick back through VDD/2 after wr falls through VDD/2
     - 8.9 ns
   * - hold of col_en after wr falls, and recovery before the next wr (Msel of the group off
       again)
     - 39.2 ns
   * - read setup (rd rising to CAL at 0.9 VDD)
     - 15.4 ns
   * - recovery after a read (rd falling to CAL below 60 mV)
     - 20.1 ns

The write setup is the bench's, and the bench measures 22.6 ns from wr to the written CAL in its
band at SS -40 C (row cal_setup, the .ci/run of commit f4cee6b, with every corner under
Figures). The kick return is kick_return_ns of the bench cal, from wr falling through VDD/2 to
kick rising through VDD/2, in the .ci/run of commit 800d0dd (2.3 ns at tt and 1.0 ns at FF 85
C). The bench pattern holds col_en at least 49 ns after wr falls, and no project run has tried a
shorter hold. The other values are SS -40 C figures of two scratch ngspice decks, one with a
read alone and one with a write alone, run on the extracted driver and cells of the .ci/run of
commit f4cee6b. At TT they are 9.0 ns after a write, 3.5 ns for the read setup and 5.3 ns after
a read, and at FF 85 C 3.7, 1.5 and 2.4 ns. The bench cal starts its write 18 ns after its read
ends, which leaves CAL at 206 mV when wr rises at SS -40 C (row cal_standby). Msel then shares
that charge with vn before the kick, and the write still ends 4.8 % from -0.9 VDD there.

Circuit
-------

Every gate in the VN domain (Mgnd, Msel and Mclamp of every group) is driven by a level shifter
whose low output is vn and whose high output is VDD (design review R1). An off device then has
its gate on vn, whatever vn does, and no inverter has its NMOS source on vn. Each side of a
shifter is a PMOS from VDD and a series pair of NMOS to vn: a cut device with the same input
as the PMOS, and a foot whose gate is the other side's output. The cut device opens the pull-down
the moment the PMOS turns on, so the shifter is not ratioed and switches at SS -40 C (design
review R14). With vn at -0.54 V the off foot has its gate on vn and its source on vn, so no
current flows from VDD into vn through an idle shifter.

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - stage
     - W/L (um)
     - reason
   * - Msel (per group)
     - 0.8/0.13
     - its gate sees VDD minus vn, 1.14 V, so a narrow device passes the kick
   * - Mgnd (per group)
     - 1.2/0.13
     - discharges the CAL pair after a read at SS -40 C and holds the idle lines during a kick
   * - Mread (per group)
     - 3.0/0.13, three fingers
     - charges the CAL pair to VDD at SS -40 C once Mgnd has let go
   * - Mclamp
     - 0.8/0.13
     - only returns vn to ground after a write
   * - level shifters
     - PMOS 1.0, cut and foot 0.5 (0.8 in the ground shifters)
     - the ground shifters pull the wider Mgnd gates down on the slowest edge of a write
   * - nand gates
     - 1.6 and 1.6 per input
     - drive the channel tracks and the shifter inputs
   * - phase inverter and access nand
     - 3.2/1.6 and 3.2 per input
     - drive every group of the strip below
   * - delay chain
     - six inverters of 0.8/0.4
     - the kick follows the shifters at FF 85 C
   * - kick chain
     - 2.4/1.2, 4.8/2.4, 9.6/6.0, 12/30
     - a taper of about three, the last NMOS pulls Cb down in about 1 ns at SS -40 C
   * - Cb
     - 26.75 x 39.0 um cap_cmim
     - fills the block over the logic, see below

The boost capacitor is a cap_cmim with its top plate on vn, drawn by the library's mim template
over the whole block on Metal5 and TopMetal1. The kick reaches the bottom plate through a
Metal5 tab above it, and vn leaves the plus pad on Metal4 down to the body ring of the
isolated well.

Layout
------

From the bottom edge up, the block holds the cal bus, the isolated well, the PMOS of the
level shifters, a routing channel, two strips of logic back to back, a second channel and the
strip of the delay and kick chains. Every NMOS that touches vn or a CAL line sits in one
isolated p-well on nBuLay, the library's isolated well, whose body ring is vn and whose NWell
ring with its N+ tap ring is on vdd. A ptap ring on vss surrounds the nBuLay at NBL.f. Inside
the well the nine shifters stand in columns of 2.55 um, each a single diffusion of four gates
(output, cut, foot, vn, foot, cut, output), with the inputs contacted above the diffusion and
the cross-coupled feet below it. The PMOS pair of each shifter sits straight above, over the
rings, with its drains on the shifter's output columns and its gates on the input columns, so
that every connection is one Metal2 line. Msel and Mgnd of each group, and Mclamp, lie in a
row under their shifters. The cal bus on Metal3 below the well joins each group's two columns.

The logic is built from the library's strips (inverters, nands and a nor) and the channels
are routed by nousel/route.py. The nets that cross a strip (a, an, the access phase, col_en and
the four CAL outputs on their way to Mread) drop on Metal4.

The own rule script guard_ring checks that each of the 45 isolated NMOS lies in a closed NWell
ring over nBuLay with a closed N+ tap ring, and the planted fault missing_guard_ring (a patch
that leaves out the NWell ring and its tap ring) is caught by it (Planted faults).

Boost and Cvn
-------------

vn reaches -VDD x Cb / (Cb + Cvn) after the kick. nousel/analysis/calboost.py sums Cvn from the
extracted netlists of the driver and the cells and from the isolbox element, and
tests/test_calboost.py compares the level with the simulated one (tests/cases/cal/boost_tt.toml).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - part of Cvn at tt
     - fF
     - share
   * - isolated p-well (isolbox, dpwdnw)
     - 135.2
     - 51.6 %
   * - driver wiring
     - 43.5
     - 16.6 %
   * - cell wiring (two CAL lines)
     - 27.7
     - 10.6 %
   * - driver gate overlaps
     - 22.4
     - 8.6 %
   * - driver junctions
     - 13.7
     - 5.2 %
   * - cell gates (32 pass gates)
     - 12.4
     - 4.7 %
   * - driver channels
     - 7.2
     - 2.7 %
   * - Cvn
     - 262.1
     -
   * - Cb (with 8.9 fF of wiring to kick)
     - 1570.1
     -

The hand figure gives vn = -0.5146 V against -0.5134 V simulated (row cal_level at tt, the
written CAL at the end of the pulse, the .ci/run of commit f4cee6b), a loss 1.4 % larger than the hand loss.

The isolated p-well is half of Cvn. Its hole is 23.2 by 4.5 um, because 45 NMOS with their
contacts and the cross-coupled wiring need it, and the kit's p-well junction (dpwdnw of the
isolbox) is about 1 fF per um2, so the well is four times the plan's 30 fF (design review
N26). Cb was therefore made as large as the block allows, and the written CAL still ends within
6 % of -0.9 VDD.

The MIM of Cb is 26.75 by 39.0 um, 1043 um2, 1.81 times the 577 um2 that the 8x8 array
covers on the placer's pitch (21.36 by 27.0 um). The whole block is 1234.6 um2 (signoff's
figure, the .ci/run of commit f4cee6b).

Figures
-------

The figures below come from the bench cal on the extracted driver and cells with the isolbox
element, the .ci/run of commit f4cee6b.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - settle error, % (cal_settle)
     - 5.01
     - 4.83
     - 5.38
     - 5.02
     - 4.98
   * - written CAL, V (cal_level)
     - -0.513
     - -0.515
     - -0.511
     - -0.513
     - -0.513
   * - wr to CAL in band, ns (cal_setup)
     - 5.49
     - 22.60
     - 2.40
     - 6.00
     - 5.78
   * - kick to CAL in band, ns (cal_kick_settle)
     - 0.37
     - 0.96
     - 0.27
     - 0.43
     - 0.34
   * - largest unwritten CAL, mV (cal_unwritten)
     - 36.9
     - 34.9
     - 36.6
     - 37.4
     - 34.5
   * - vn after the kick returns, mV (cal_vn_rise)
     - 10.9
     - 9.7
     - 13.0
     - 10.2
     - 11.2
   * - largest forward bias, mV (cal_forward_bias)
     - 38.8
     - 36.3
     - 62.5
     - 55.8
     - 26.6
   * - CAL at the end of the read, V (cal_read)
     - 0.600
     - 0.600
     - 0.600
     - 0.600
     - 0.600

The forward bias is that of the p-well (vn) to vss and to the four CAL lines. The internal nodes
of the shifters are not probed. The largest values come just before the kick, when kick rises
by a few tens of mV as its predriver switches and lifts vn with it while the clamp is already
off.

write_pulse_cal repeats the 10 ns pulsed write of the cell with CAL at the level that the driver
reaches at the same corner, in place of the ideal -0.9 VDD of write_pulse.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - margin, mV
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - CAL at -0.9 VDD (write_pulse)
     - 323.4
     - 84.4
     - 351.6
     - 271.9
     - 370.3
   * - CAL from the driver (write_pulse_cal)
     - 323.4
     - 79.7
     - 346.9
     - 271.9
     - 365.6

Both miss the 100 mV of the stretch row at SS -40 C, where the cell resolves slowly after the
pulse (design review N6 and N28), and are listed on signoff/pending.
