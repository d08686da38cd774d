Column circuits
===============

column holds the circuits under the 8x8 array. Every bitline has a ground discharger and a VDD
precharger. The two bitlines of each column pass through a transmission gate onto the data lines
of their bit, dbl and dblb, so four columns share one pair of data lines (a 4:1 multiplexer). Each
bit has a write driver on its data lines and a latch sense amplifier with PMOS inputs, followed by
a NOR latch that holds dout until the next sae. Column k and column k+4 form group k and hold
bit 0 and bit 1 of its words. The generator cells/column/layout.py draws the layout and
cells/column/circuit.py writes the schematic, both from cells/column/sizes.toml. The block is
29.44 um wide, as wide as cal_driver, with the columns right-aligned to it, and its bitline pins
leave the top edge on Metal2 at the bitline tracks of the array above.

The 8T cell reads by charging a discharged bitline through its pull-up and access device, so a
read starts from ground and the sense amplifier resolves a small rise near ground. Its inputs
are PMOS, which are strongly on with their gates near 0 V. The unselected groups keep their
bitlines precharged to VDD, which the cells of a selected row need for their dummy read.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - col_en[3:0]
     - in
     - column group, one hot, active high (Metal3, left edge)
   * - pre_n
     - in
     - precharge of the selected group's bitlines to VDD, active low; the other groups are always
       precharged (Metal3, left edge)
   * - rd
     - in
     - read; its rising edge starts a self-timed discharge pulse of the selected group's bitlines
       (Metal3, left edge)
   * - wr
     - in
     - write; the write drivers drive the data lines of both bits while it is high (Metal3, left edge)
   * - sae
     - in
     - sense enable; the rising edge decides, and dout holds until the next rising edge (Metal3,
       left edge)
   * - din[1:0]
     - in
     - write data; din = 1 pulls blb low and stores dn = 1 (Metal3, left edge)
   * - dout[1:0]
     - out
     - read data, 1 for a cell with dn = 1 (Metal3, left edge)
   * - bl[7:0], blb[7:0]
     - inout
     - bitlines, Metal2 on the top edge; odd columns are mirrored like the array, so their bl lies
       on the right-hand track
   * - vdd, vss
     - supply
     - Metal2 lines at the left edge

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - part
     - devices
   * - bitline
     - precharge PMOS from VDD, gate pchn[k] = pre_n and col_en[k]; discharge NMOS to ground, gate
       dis[k]; pass gate of one NMOS (sel[k]) and one PMOS (seln[k]) to the data line
   * - group decode
     - inverters for seln[k] and sel[k], a nand and an inverter for pchn[k], and a nand of
       pulse and col_en[k] with an inverter for dis[k]
   * - discharge pulse
     - pulsen is the nand of rd and rd delayed and inverted by an odd chain of long inverters, so
       it is low for the delay of the chain after rd rises
   * - write driver
     - per data line a PMOS to VDD and an NMOS to ground; the PMOS gates are the nands of wr with
       din and with its inverse, and each NMOS gate is the inverse of the other line's nand, so
       both are off while wr is low and the data lines float during a read
   * - data line discharge
     - one NMOS on each data line, gate pulse (the inverse of pulsen), because the pass gates
       barely conduct once the data line is near ground
   * - sense amplifier
     - a PMOS tail on saen (4.0/0.13 in two fingers), the PMOS input pair on dbl and dblb
       (2.0/0.26) and a cross-coupled PMOS pair (1.0/0.26) side by side from the tail to the
       outputs oa and ob, a cross-coupled NMOS pair (2.0/0.13) from the outputs to ground, and
       three NMOS that hold oa, ob and the tail at ground while sae is low; the input on the
       lower data line conducts more, so ob rises when dbl lies above dblb
   * - output latch
     - two cross-coupled nor gates on oa and ob, which hold dout while both outputs are reset

Layout
------

The block is built only from the library: device rows (nousel/rows.py) for the bitline, pass,
sense and write devices, strips of CMOS stages (nousel/strip.py) for the logic, and channels
(nousel/route.py) between them. From the array down it holds:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - contents
   * - precharge row
     - PMOS, one on each bitline with its source contact inside the column and the bitline
       contact on the array's bitline track; the ntap rail on vdd is the top edge
   * - band AB
     - a channel with the pchn[k] and dis[k] gate lines of the four groups
   * - discharge and pass NMOS rows
     - back to back on one ptap rail, the pass devices between each bitline and its data line
       with both gates of a column on one pad at its centre
   * - band C
     - sel[k], seln[k] and the four data lines, each data line on one track over the four
       columns of its bit
   * - pass PMOS and sense PMOS rows
     - back to back on one ntap rail
   * - channels K3 and K3b
     - one above the other, so that the sense PMOS and NMOS rows, whose pins lie at the same
       places, share no channel edge
   * - sense NMOS and write NMOS rows
     - back to back on one ptap rail, the write NMOS moved along the row until channel K4
       below has no cyclic constraint
   * - logic strips s5 to s1 and channels K4, K2, K1
     - output latches and write PMOS (s5), sense enable and write gates (s4), discharge pulse
       and data inverters (s3), group decode (s2, s1)

A net that has pins in more than one channel drops between them on Metal4. The inputs and
outputs leave the left edge on Metal3, and vdd and vss run as Metal2 lines at the left edge
over every rail. The bitlines pass every bitline row on Metal2, so no bitline leaves its track
and none needs a Metal4 drop. The data lines stay above the logic, because they are the sense
nodes. Their drops and those of oa and ob keep a free Metal4 slot on each side, saen rises
from strip s4 so that it does not run beside a data line, and the devices of the sense rows
are ordered so that saen and the tail couple about equally to oa and ob.

Timing
------

A read runs pre_n high, then rd (which starts the discharge pulse and, in the tile, brings the
CAL of the group to VDD), the wordline once the pulse is over, and sae once the data lines have
parted. A write raises pre_n, then wr, and the write pulse of the wordline follows wr by the
setup of the CAL driver. The least separations at SS -40 C come from scratch runs of the benches
column_read and column_write (signoff sim) on the extracted column of commit fd1c4d1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - from, to
     - SS -40 C
     - note
   * - pre_n high, precharge of the group off
     - 4.4 ns
     - rd and wr must follow
   * - rd high, discharge on
     - 12.3 ns
     -
   * - rd high, discharge over
     - 32.6 ns
     - the wordline must rise after it
   * - wordline high, 50 mV between the data lines
     - 6.5 ns
     - the bench raises sae 20 ns after the wordline (108.8 mV)
   * - sae high, dout settled
     - 13.7 ns
     - dout unloaded, as in the bench; dout slows with its load. Scratch run of column_read
       with the amplifier of commit b5e89fe; sae stays high for 100 ns in the bench
   * - wr high, written bitline below the write level
     - 13.7 ns
     - the write pulse starts 26 ns after wr, the setup of the CAL driver

Results
-------

The bench column_write writes both bits of group 0 with wr 26 ns ahead of the 10 ns write
pulse. The written bitline is below the write level of the cell when the pulse starts and stays
below it at every corner (fall_ns 0, against at most 2.5 ns), in scratch runs on the extracted
column before commit fd1c4d1, whose write path is the same.

The bench column_read reads both stored values of one cell of each bit, and reads right at every
corner. The bench sense feeds 50 mV near ground to both sense amplifiers over 40 mismatch
samples, and no sample decides wrong at any corner. sae to dout takes 3.8 ns at tt and 13.7 ns
at SS -40 C with dout unloaded, and longer with a load on dout (column_read, sense_ns 3.816,
13.703, 1.814, 3.915 and 4.298 ns at tt, ss_cold, ff_hot, sf and fs), with 220.1, 109.9, 378.7,
194.7 and 237.6 mV between the data lines at sae, and column_write keeps fall_ns at 0 at every
corner, in the .ci/run of commit 5730cad.

The first amplifier had its input pair, cross-coupled PMOS and tail in series. At SS -40 C both
thresholds are near 0.5 V, so at 0.6 V the cross-coupled PMOS starved and the outputs stalled
near 0.14 V and 0.33 V for about 30 ns on the schematic, and in the tile they had not parted when
sae fell (8x8 tile, Smoke test).
The present amplifier puts the inputs beside the cross-coupled PMOS, so that at most two
devices lie in series, and resets the tail with the outputs, because charge left on the tail
otherwise feeds the last winner and repeats its decision. The hand estimate of its offset from
the kit's mismatch coefficients is about 8 mV sigma (input pair 4.3 mV, cross-coupled PMOS
about 3 mV, NMOS pair about 6 mV after the gain ahead of it), so 50 mV is about 6 sigma, and
in a scratch run of the bench sense with 25 mV, 3 of 40 samples decided wrong at ff_hot. A sampled latch isolated from the data lines
by NMOS switches passed on the schematic but decided wrong on the extracted layout, where its
floating 25 fF nodes took about 40 mV of unequal coupling from the switch and enable lines
(design review N29).

The bench sense starts its first decision 48 ns after rd, because on the extracted column at
SS -40 C the discharge ends 32.5 ns after rd (column_read, discharge_ns, in a scratch run of
commit b5e89fe's column), and a decision at 28 ns was taken while the discharge still pulled the
data lines down.
