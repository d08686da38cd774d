8x8 tile
========

tile8x8 is the finished 8x8 tile: 64 bitcell8t in eight rows of eight columns, interleaved four
to one into 32 words of 2 bits, with wl_driver at the left, cal_driver above and the column block
below. Column k and column k+4 form group k and share the CAL line pair of group k. The generator
cells/tile8x8/layout.py places the blocks and routes every connection between them on grids made
from their own pin tracks (``join`` in nousel/floorplan.py). cells/tile8x8/circuit.py writes the
schematic, a subcircuit of instances of the four cells, so that LVS matches the whole tile with
no black box. ``python -m nousel.build`` then adds fill (nousel/fill.py) until every layer meets
the kit's density rules, and writes the well elements of vppn and of the isolated well into
build/netlist/tile8x8_wells.spice.

.. image:: images/tile8x8.png
   :width: 240

The picture is rendered from build/gds/tile8x8.gds, fill included, by
``python -m nousel.render build/gds/tile8x8.gds doc/images/tile8x8.png --width 480 --height 1600``
with the kit's layer properties.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - wl_en[7:0]
     - in
     - decoded row enable, one hot, active high (Metal2, left edge)
   * - boost
     - in
     - wordline boost; rises 1 ns after the row enable and falls with it (Metal2, left edge)
   * - col_en[3:0]
     - in
     - decoded column group, one hot, active high (Metal4 bus line at the left)
   * - pre_n
     - in
     - precharge of the selected group to VDD, active low (Metal3, left edge)
   * - rd
     - in
     - read: CAL of the selected group to VDD and the self-timed discharge of its bitlines
       (Metal4 bus line)
   * - wr
     - in
     - write: CAL of the selected group to NVGG after the CAL driver's setup, write drivers on
       (Metal4 bus line)
   * - sae
     - in
     - sense enable, the rising edge latches dout (Metal3, left edge)
   * - din[1:0]
     - in
     - write data (Metal3, left edge)
   * - dout[1:0]
     - out
     - read data, held until the next sae (Metal3, left edge)
   * - vppn, vn
     - inout
     - the boosted node of wl_driver and the negative node of cal_driver, for the well elements
       of a testbench only (Metal2 and Metal4 inside the drivers)
   * - vdd, vss
     - supply
     - Metal4 bus lines at the left, 1 um wide

Supply and power-up
-------------------

Every figure and timing table of the tile and its blocks holds at VDD = 0.6 V. At 0.54 V and SS
-40 C the documented timing fails, writes do not store and reads return wrong data: a scratch
run of the bench pattern with its supply at 0.54 V, on the extracted tile of the .ci/run of
commit 800d0dd, counts 55 errors and 4 half-select flips, from a wrong dout in cycle 1 and an
unwritten cell in cycle 2 on.

After power-up, vn returns to ground only through Mclamp, which is slowest at SS -40 C. While
VDD ramps, kick rises with it and lifts vn through Cb, and a write that starts before vn is back
at ground gets a weak CAL and may not store. The first write must therefore wait until vn is
back at ground. Every bench starts with VDD already at 0.6 V, so no project run has measured
the power-up or this wait.

Floorplan
---------

The array sits at the origin. wl_driver abuts its left edge, with its wordline outputs on the
array's wordline tracks and its vss rails on the array's vss rails. cal_driver abuts the top
edge with its eight CAL pins over the array's CAL tracks (group k over columns k and k+4), and
the column block hangs below with its bitline pins on the array's bitline tracks. Both are
placed by their first pin against the array's track, so that a block that moves its pins moves
with them. The generator checks that every pin lies on its track, that every block origin is on
the 5 nm placement grid and that no two block boundaries overlap, and names the blocks when one
of these fails.

The boost strips of wl_driver reach 7.165 um below the array, so the column block starts
below them. The gap between the array and the column block holds only the bitline wires.
The bottom rail of wl_driver and the top rail of the column are both vdd ntap rails. Abutted,
their contact bars merged into bars that the kit's rules refuse, so they are kept 600 nm apart
and joined by three Metal1 jumpers.

The inputs that the CAL driver and the column block share (rd, wr and col_en) run on Metal4 lines
left of wl_driver, one track (500 nm) apart, with Metal3 stubs to the left-edge pins of both
blocks. vdd and vss run beside them on 1 um Metal4 lines, with three Metal3 stubs and vias down
to the Metal2 supply line of each block and of wl_driver. The array's vss reaches the tile
through the rails of wl_driver. Its vdd strap at the right runs down to the top rail of the column
block on Metal1. The implant and well gaps that abutment leaves under pSD.b and NW.b are filled
as in the array placer.

Fill
----

The kit's density rules are global over the prBoundary: Activ 35 to 55 %, GatPoly at least
15 %, Metal1 to Metal5 35 to 60 % and TopMetal1 and TopMetal2 25 to 70 %. Unfilled, the tile has
14.6 % Activ, 4.7 % GatPoly, 5.4 to 19.7 % on Metal1 to Metal5, 18.1 % TopMetal1 and no
TopMetal2 (the build of commit b5e89fe). With 568 fill shapes every layer ends at 37.0 %, and
TopMetal1 and TopMetal2 at 27.1 %. ``fill`` raises each layer that is short to 2 % above its minimum and never past its
maximum, and raises an error naming a layer that cannot reach its minimum. Fill keeps off the
array, wl_driver and the isolated well of cal_driver on every layer, and stays 1 um from the
tile's wires where there is room, down to the filler rule spacing where there is not.

Activ and GatPoly fill are drawn on their filler datatypes, with the exclusions of the kit's
filler rules (AFil and GFil). Magic's extraction for this kit gives the metal filler datatypes
no capacitance, so metal fill is drawn as floating squares on the drawing layers (1 to 5 um,
TopMetal 5 to 10 um), kept MFil.c (0.42 um) or TM1Fil.c and TM2Fil.c (3 um) from other metal.
Extraction therefore sees the fill as floating nets with their coupling, and the benches
simulate the tile with it. Netgen drops the floating nets, so LVS is unchanged.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - part
     - um2
     - share
   * - tile (prBoundary, 41.415 um by 146.98 um)
     - 6087.2
     - 100 %
   * - array8x8 (64 bitcell8t)
     - 576.7
     - 9.5 %
   * - column
     - 2081.7
     - 34.2 %
   * - cal_driver
     - 1221.9
     - 20.1 %
   * - wl_driver
     - 382.3
     - 6.3 %
   * - bus, gaps and margins
     - 1824.6
     - 30.0 %
   * - cal_driver's Cb (MIM, over the driver)
     - 1043.2
     - 17.1 %
   * - wl_driver's Cb (MIM, over the driver)
     - 51.8
     - 0.9 %

The areas are those of the block boundaries in the layout that ``python -m nousel.build``
writes (commit b5e89fe), and signoff's figure tile8x8.area_um2, which counts the drawn extent,
reads 6119.5 um2 in a scratch drc run of that commit. The capacitors lie over their drivers, so their area is part of the drivers'
and not added. The bus region, 7.63 um wide over the whole height, is the largest overhead
after the column block, and it holds most of the Activ and GatPoly fill that the density rules
ask for.

The tile gives 95.1 um2 per bit, and the array alone 9.01 um2 per bit (2.67 um by 3.375 um).
The kit's own SRAM macros (sg13g2_sram) give at most 3.26 um2 per bit in their arrays: their
1024x64 and 2048x64 macros differ by 256 rows and 290.24 um of height (1.134 um a row), and their
256x32 and 256x64 macros by 128 columns and 367.84 um of width (2.874 um a column, including the
column circuits). bitcell8t thus takes at least 2.8 times the area of the kit's cell.

Smoke test
----------

The bench tile_smoke writes one word (row 3, group 1: cells xc3_1 and xc3_5) and reads it back
twice on the extracted tile with its own drivers and the well elements beside it: first bit 0
high and bit 1 low, then the complement. The word starts as the complement of the first write
and the other cells hold a checkerboard. The phases are those of the column block's timing table
at SS -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - phase
     - write (ns)
     - read (ns)
   * - pre_n rises (precharge off)
     - 1
     - 101
   * - wr or rd rises
     - 15
     - 115
   * - wl_en rises, boost 1 ns later
     - 41
     - 152
   * - wl_en and boost fall
     - 51
     - 202
   * - sae rises
     -
     - 172
   * - wr falls, or rd, sae and pre_n fall
     - 51 (pre_n at 71)
     - 272

The second pair repeats at 300 ns. nousel/analysis/tile.py checks the stored word when the next
read starts and dout when sae falls, and prints ``wrong`` (row tile_smoke, at most 0), the two
words read (read_1, read_2; -1 for an undecided dout) and ``run_s``, the time of one run from the
writing of the deck to the writing of its data, for the CI budget of the pattern bench.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - corner
     - wrong
     - read_1
     - read_2
     - run_s
   * - tt
     - 0
     - 1
     - 2
     - 121.5
   * - ss_cold
     - 0
     - 1
     - 2
     - 130.8
   * - ff_hot
     - 0
     - 1
     - 2
     - 115.5
   * - sf
     - 0
     - 1
     - 2
     - 108.4
   * - fs
     - 0
     - 1
     - 2
     - 101.5

The figures come from the .ci/run of commit 5730cad on the filled, extracted tile (8 cores,
make signoff 1199 s of 2060 s in all). Both writes store the word and both reads return it at
every corner, as in scratch runs of commit b5e89fe. With the first sense amplifier of the
column block (commit 009f313) the reads at SS -40 C gave 0: the data lines were 84 mV apart with
the right sign when sae rose, 20 ns after the wordline, but the latch did not regenerate within
the 100 ns of the read (oa0 at 186 mV and ob0 at 340 mV when sae fell). In that run the boosted
node reached 792 mV (1.32 VDD) during the read wordline.

The bench runs on ngspice's KLU solver. Each floating net of the metal fill couples many nets,
and Sparse's factorization of the filled tile took 17 times as long for the same 350 time points
(the first 60 ns at tt, 525 s against 30 s), so that a whole run did not end within signoff's
30 minutes. On the tile without fill, at tt with 50 ps steps, KLU and Sparse gave the same 12170
time points, the same words read, and stored and dout waves that agree to 0.1 mV (scratch runs of
commit fe88714).

Pattern
-------

The bench pattern runs 16 cycles of writes and reads on the four corner words of the extracted
tile with its own drivers and the well elements beside it, over a checkerboard in every cell
(dn high where row + column is odd). nousel/benches/pattern.py holds the pattern's table and
writes the sources, the initial levels and the measures of benches/pattern.sp from it
(``python -m nousel.benches.pattern``; ``--check`` fails when the deck differs).

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 14 42

   * - cycle
     - access
     - row
     - group
     - word
     - note
   * - 1
     - read
     - 0
     - 0
     - 0
     - the checkerboard
   * - 2
     - write
     - 0
     - 0
     - 1
     -
   * - 3
     - write
     - 0
     - 3
     - 1
     - row 0, group 0 half-selected just after its write (design review R13)
   * - 4
     - write
     - 0
     - 0
     - 2
     - the rewrite that would hide a loss in cycle 3
   * - 5
     - read
     - 0
     - 3
     - 1
     -
   * - 6
     - read
     - 0
     - 0
     - 2
     -
   * - 7
     - write
     - 7
     - 3
     - 2
     -
   * - 8
     - write
     - 7
     - 0
     - 2
     - row 7, group 3 half-selected just after its write
   * - 9
     - write
     - 7
     - 3
     - 1
     -
   * - 10
     - read
     - 7
     - 0
     - 2
     -
   * - 11
     - read
     - 7
     - 3
     - 1
     -
   * - 12
     - write
     - 0
     - 3
     - 2
     -
   * - 13
     - write
     - 7
     - 0
     - 1
     -
   * - 14
     - read
     - 0
     - 3
     - 2
     -
   * - 15
     - read
     - 7
     - 0
     - 1
     -
   * - 16
     - read
     - 0
     - 0
     - 2
     - row 0, group 0 again, after the accesses of row 7

A word is bit 0 (column k of group k) plus twice bit 1 (column k + 4). Each corner word is
written with both values of each bit and read after its last write, every write flips at least
one bit, and each dout is read with both values. The phases are those of tile_smoke (Smoke
test), the column block's timing table at SS -40 C: a write cycle is 100 ns and a read cycle
200 ns, 2400 ns in all. col_en of the group and, in a write, din change at the start of a
cycle, while the precharge is on. rd, and with it the CAL of the read group at VDD, stays high
for 157 ns, inside the least read window of 1.7 us that the row retention gives (design review
R12).

The deck samples dn and dnb of all 64 cells before the first cycle and 0.1 ns before the end of
each cycle, and dout0 and dout1 when sae starts to fall, with ngspice's ``meas`` in the control
section, and writes them to pattern_levels.txt. nousel/analysis/pattern.py decides each stored
bit where dn and dnb are both within 10 % of their rails and apart, and each dout bit the same
way, and compares them with the pattern's expected values:

- ``errors`` (row pattern_errors, at most 0) counts every wrong or undecided stored bit of
  every sample after a cycle and every wrong or undecided dout bit of every read, so a bit that
  stays wrong counts once in each cycle.
- ``half_select_flips`` (row half_select_flips, at most 0) counts, in each cycle, the cells of
  the accessed row outside the accessed word whose bit after the cycle differs from their bit
  before it or is undecided, whether or not a later cycle writes them again.
- ``first_cycle`` and ``first_bit`` name the first miss (bit row x 8 + column, 64 and 65 for
  dout0 and dout1), 0 and -1 when there is none; the post also prints every miss to its log.

From the waves of the accessed cells, the data lines and dout it prints the least stored level
20 ns after a write pulse and the least swing at sae, both signed toward the right value, over
the whole pattern and in its first write and first read; the slowest write (wordline enable to
the last written node within 10 % of its rail) and the slowest read (sae to both dout bits
within 10 % of their rails, 0 for a bit that holds its value already), each with its cycle; and
run_s.

A planted copy of the checker, tests/faults/pattern_end_only.patch, compares the stored bits
and judges the half-selected cells only after the last cycle. The case
tests/cases/pattern/half_select_rewrite.txt is the levels of a run at tt with one line changed:
xc0_0, written 1 in cycle 2, holds 0 after cycle 3 and is written 0 again in cycle 4, so every
read and every final level is right. tests/test_pattern.py runs both on it: the product checker
counts 1 error and 1 flip in cycle 3, the planted copy counts none.

``python -m nousel.crosscheck`` compares the first write (cycle 2) and the first read (cycle 1)
of the pattern with the column benches of one extracted cell at tt, in the run that .ci/run
makes: the stored level 20 ns after the pulse against column_write_stored, and the swing at sae
against column_read_swing. All access row 0, group 0 with the same phases. The step fails when
a ratio leaves 0.75 to 1.33 or a figure is not positive, so a factor of 2 or a swapped bitline
shows.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 12 16 16 12

   * - corner
     - errors
     - flips
     - swing (mV)
     - first read (mV)
     - slowest write (ns, cycle)
     - slowest read (ns, cycle)
     - run_s
   * - tt
     - 0
     - 0
     - 206.3
     - 214.9
     - 2.754 (13)
     - 4.151 (14)
     - 212.2
   * - ss_cold
     - 0
     - 0
     - 85.6
     - 92.3
     - 17.145 (13)
     - 14.767 (14)
     - 212.8
   * - ff_hot
     - 0
     - 0
     - 366.6
     - 373.6
     - 1.057 (8)
     - 2.221 (14)
     - 204.8
   * - sf
     - 0
     - 0
     - 182.8
     - 190.2
     - 3.056 (8)
     - 4.190 (11)
     - 193.6
   * - fs
     - 0
     - 0
     - 220.2
     - 229.7
     - 2.973 (13)
     - 4.740 (14)
     - 206.0

The figures come from the first .ci/run of commit 4c2c008 limited to two cores (3761 s, CI
budget); the run on an idle machine gave the same counts and run_s from 208.3 to 224.4 s.
Every write stores
its word, every read returns it, and no cell of the tile changes where it should not, at every
corner. Every written cell holds 600 mV between its nodes 20 ns after its pulse. The slowest
write at SS -40 C (cycle 13, row 7, group 0) settles 17.1 ns after its wordline enable, 7 ns
after the 10 ns pulse has ended, because the cell finishes its flip by itself once the wordline
is low. The least swing at sae is 85.6 mV at SS -40 C against the 50 mV that the sense
amplifier resolves. The cross-check in that run gave ratios of 1.000 (stored level) and 0.976
(first read, 214.9 mV against 220.1 mV).

CI budget
---------

CI must end within 60 minutes on a machine of two cores (design review R11). Before the
pattern was added, the .ci/run of commit d6a50ef took 4243 s with every process limited to two
cores of this machine (make test 727 s, make signoff 3487 s), so the pattern was not the only
bench to be made cheaper. Five block benches forced 20 ps steps through their whole runs,
because ngspice takes TSTEP as the largest step when no TMAX is given (design review N33).

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - bench
     - largest step
     - agreement with the former step, scratch runs at every corner
   * - pattern
     - 0.5 ns (0.2 ns)
     - same counts, stored levels within 2 uV, swing within 0.1 mV, times within 0.07 ns (tt
       and ss_cold)
   * - tile_smoke
     - 0.5 ns (0.2 ns)
     - same words, every crossing of dout and the stored nodes within 0.12 ns
   * - column_read
     - 0.15 ns (20 ps)
     - same counts and swings, every time within 0.04 ns
   * - column_write
     - 0.2 ns (20 ps)
     - same counts and stored levels, held_mv within 0.5 mV, drive_ns within 0.005 ns
   * - cal
     - 50 ps (20 ps)
     - levels within 0.5 mV, settle error within 0.002 points, times within 0.004 ns
   * - wordline
     - 0.1 ns (20 ps)
     - errors within 0.07 points, levels within 0.7 mV, times within 0.006 ns
   * - write_pulse_cal, driver run
     - 0.5 ns (20 ps)
     - same margin, CAL level within 0.21 mV
   * - vmin, hold, dummy read and read tests
     - stop/50 (stop/200)
     - every sample the same vmin (8 samples at tt and ss_cold, 4 elsewhere)

Each deck gives its own agreement and time saved beside its ``tran`` line. The sense bench keeps
its 200 ps, because with 0.3 ns its resolve time at FF 85 C moved by 3.5 % while every decision
stayed the same. The decks that tests/test_benches.py runs alone now run at once on the cores
given to the tests. With these changes the .ci/run of commit 4c2c008 took 3702 s limited to two
cores with the machine otherwise idle (make test 282 s, make signoff 3385 s), 102 s over the
budget, so the budget is not met yet (signoff/pending, nousel:unmet:ci_two_cores). In that run
the five pattern runs took 216.2, 221.4, 224.4, 208.3 and 209.1 s (tt, ss_cold, ff_hot, sf, fs)
and the bench sense took 205 runs of about 9 s, the largest share of make signoff. An earlier
.ci/run of the same commit, with a second limited run beside it for 50 minutes, took 3761 s.
