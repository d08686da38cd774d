Design review
=============

This table follows every finding of the plan's design review (Design review of the plan,
findings R1 to R15, where R12 and R13 are also the two cases of the second review of the plan)
and the findings made while building the project (N1 onwards). Each row
gives the case that fails, its severity, the fix or the reason there is none, and the test or
run that covers it. Where that test does not exist yet, the row names the step of the order
of work (Nousel architecture, Order of work) that builds it, and signoff/pending lists the
missing part.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - In a write of group k the three other groups keep Mgnd on, so a plain inverter with its
       NMOS source on VN sees 0.54 V of gate drive and drains VN out of its band.
     - serious
     - Every gate in the VN domain is driven by a cross-coupled level shifter whose low
       output is VN.
     - cal_driver drives every gate in the VN domain from a level shifter with a cut device
       (Capacitive negative CAL driver, Circuit). The bench cal writes group 0 with the other
       three groups at ground and prints cal_settle, the rise of vn after the kick (row
       cal_vn_rise) and the largest forward bias of the isolated well (row cal_forward_bias),
       in the .ci/run of commit f4cee6b. tests/test_cal_driver.py checks that no NMOS on vn has a VDD-domain gate. The
       bench pattern writes groups 0 and 3 of the tile with its own drivers at every corner,
       FF 85 C included, with no error and no flip (8x8 tile, Pattern).
   * - R2
     - With CAL at ground a 10 ns pulse does not write the cell at TT or SS -40 C, although
       the DC write margin with VPP alone is 203 mV.
     - serious
     - Both assists are used and the CAL level is the one that must hold in a timed write;
       stretch row write_pulse.
     - The sizing study scores every point with a 10 ns write at all five corners on the
       schematic (Bitcell sizing), and the chosen 8T sizes were picked with it. The
       write_pulse bench measures the extracted cell at all five corners in
       ``signoff run signoff/sram8t.toml`` (stretch row write_pulse), and
       tests/test_benches.py runs the deck alone. The extracted figure at SS -40 C is 84.4 mV
       in the .ci/run of commit b6e9da5 and stays listed as nousel:unmet:write_pulse (N6). The
       bench write_pulse_cal repeats it with CAL at the level that cal_driver reaches at the
       same corner (row write_pulse_cal, N28).
   * - R3
     - Magic's extraction for this kit gives no well capacitance, so a boost capacitor sized
       on the extracted netlist alone reaches only 1.15 VDD.
     - serious
     - The generators write the well junctions beside the extracted netlist in the driver and
       tile benches.
     - Wordline driver: the build writes a ddnwpsub element for every n-well polygon on vppn
       (build/netlist/wl_driver_wells.spice), the bench wordline includes it, and Cb is sized
       with it. tests/test_wells.py compares the area and perimeter of a drawn L-shaped well
       and the element's capacitance at 0 V and 0.6 V with a hand calculation from the model's
       constants. Without the element the bench reads the wordline 13 to 16 % above 1.3 VDD at
       four corners, in a scratch copy of the tree of commit 4962d22 (Bootstrapped wordline
       driver, Without the well element). CAL driver: the build writes the kit's isolbox for
       the drawn isolated p-well and its n-well box (build/netlist/cal_driver_wells.spice),
       the bench cal includes it and Cb is sized with it. tests/test_wells.py compares the
       element's two junctions in ngspice with a hand calculation from the model constants and
       tests/test_cal_driver.py the p-well area and perimeter with the drawn hole (N26). Tile:
       the build writes both elements for the tile (build/netlist/tile8x8_wells.spice), the
       bench tile_smoke includes them, and tests/test_tile.py checks that their areas and
       perimeters add up to the drivers' own, and that a missing or doubled element shows.
   * - R4
     - The 8T NMOS row needs seven contacts in three diffusions, so a two-row 8T is 1.38
       times the 6T by width alone.
     - serious
     - Both cells are counted from stick diagrams and the 8T is drawn in three rows, which
       brings its width to 1.04 times the 6T (Bitcell stick diagrams).
     - Goal area_ratio_8t_6t in signoff/sram8t.toml, met at 1.469 at the first sizes in the
       run ``signoff run signoff/sram8t.toml`` of 2026-12-23 at commit 90de849, and at 1.422
       at the chosen sizes in the same command at commit 75d907e; the counted widths and
       pitches in Bitcell stick diagrams.
   * - R5
     - Unselected WL driver PMOS gates at VDD leak at FF 85 C and VPPN droops out of its
       band within 50 ns.
     - minor
     - The unselected driver PMOS gates and the switch gate are driven to VPPN.
     - Bench wordline at FF 85 C (row wl_boost): vppn falls by 32.6 mV over the 50 ns pulse
       and the wordline ends 2.44 % from 1.3 VDD, in the .ci/run of commit 4962d22
       (Bootstrapped wordline driver, Results).
   * - R6
     - The access leakage of 15 unselected cells was budgeted four times low (334 pA a cell
       at FF 85 C).
     - minor
     - Budget corrected.
     - The read and read_6t benches put 15 unselected cells on the bitline pair, each storing
       the value that leaks against the read, and read both stored values. Row read_swing
       holds at every corner in ``signoff run signoff/sram8t.toml`` (472 mV at FF 85 C, least
       228 mV at SS -40 C, in the .ci/run of commit b6e9da5). tests/test_benches.py compares the bitline ramp with the read
       current over the extracted bitline capacitance, and the standby current with a hand
       sum of the off devices.
   * - R7
     - Any ngspice error voids a run, so a broken 6T deck would void binding 8T rows printed by
       the same deck.
     - minor
     - The 6T and 8T have separate benches.
     - Every figure of the two cells comes from its own deck, each its own [[bench]] in
       signoff/sram8t.toml. tests/test_benches.py (test_each_deck_runs_alone) checks that each
       deck instantiates one cell only, and runs it alone with its post script on the
       extracted netlist until it prints the figure of its rows.
   * - R8
     - A cut tap-to-diffusion spacing cannot show on a lone tap.
     - minor
     - The fault is planted in the tap template and judged by DRC in the sram8t
       configuration, where the half-taps meet the MOS rows.
     - [[fault]] tap_spacing_cut in signoff/sram8t.toml: the patch tests/faults/tap_spacing_cut.patch
       draws the tap strip 500 nm taller with its enclosures kept, and the drc of
       ``signoff run signoff/sram8t.toml`` turns from pass to fail (.ci/run of commit c0abb66,
       which names Gat.c in array4x4_6t first). The kit's deck, run by hand on both bitcells
       of a patched scratch copy, finds Act.b in each, beside Gat.c, pSD.d and pSD.j where the
       taller strip reaches the gates.
   * - R9
     - The fourfold pull-up fault survives (write margin about 258 mV with it) and its
       pending row blocks a release.
     - minor
     - Confirmed as a listed miss with its figure and the analysis in the fault report. The
       design is not weakened.
     - [[fault]] pullup_4x in signoff/sram8t.toml is not caught: the write margin with it is
       254.6 mV at sf against 283.6 mV clean in the signoff run of signoff/sram8t.toml at
       commit 1ac2e00 (Planted faults, Specification faults), and it
       stays listed as sram8t:faults:pullup_4x. The shift against n kT/q ln 4 at each corner
       is in Planted faults, Fourfold pull-up, and tests/test_fault_report.py compares the two
       at tt. nousel:doc:fault_report stays until the driver and tile faults are planted.
   * - R10
     - Cvn counted one CAL line, although a group drives columns k and k+4.
     - minor
     - Cvn counts both lines and the isolated well; Cb budget about 0.5 pF.
     - The bench cal loads every group with two CAL lines of eight extracted bitcell8t, and
       the hand figure of vn counts both (tests/cases/cal/boost_tt.toml).
   * - R11
     - The extracted 16-cycle pattern at five corners may not fit 60 minutes of CI on 2
       cores.
     - minor
     - The pattern runs at a largest step of 0.5 ns. The rest of CI did not fit either (4243 s
       on two cores for the .ci/run of commit d6a50ef, before the pattern), so tile_smoke, the
       column, driver and vmin benches take larger steps that give the same figures (N33, 8x8
       tile, CI budget), and the decks of tests/test_benches.py run at once.
     - Rows tile_smoke_time and pattern_time print the time of each run. The .ci/run of
       commit 4c2c008 limited to two cores took 3702 s, 102 s over 60 minutes, so the budget
       stays listed as nousel:unmet:ci_two_cores (8x8 tile, CI budget).
   * - R12
     - A column half-selected cell storing dn = 1 leaks dn down while rd holds CAL at VDD, and
       when CAL returns the latch decides on what is left of dn minus dnb. A matched cell at
       FF 85 C still decides right after a long read, but a cell with tens of millivolts of
       threshold mismatch against its data flips much earlier, so a read window taken from a
       matched cell destroys data in unselected rows.
     - serious
     - retention runs 40 mismatch samples at every corner, for both stored values and the
       worst bitline levels, and every sample must keep its data for the 50 ns of the read
       (N9 gives why every sample is judged in place of mean minus three sigma).
     - Project row retention in ``signoff run signoff/sram8t.toml``: least window 1.7 us, at
       FF 85 C for seed 26, in the .ci/run of commit b6e9da5, against 10000 s for the matched
       cell.
       tests/test_benches.py (test_mismatched_cell_loses_its_data_in_a_read_that_a_matched_cell_survives)
       holds that case. The datasheet figure waits for step 9 (nousel:view:datasheet).
   * - R13
     - Cycle 1 writes row 0, group 0 and leaves a weak level, cycle 2 writes row 0, group 3
       and the half-selected group 0 cell loses its bit, cycle 3 writes group 0 again. Every
       later read and the final nodes are right, so a bench that checks only at the end prints
       no error and no flip.
     - serious
     - The pattern bench compares all 64 stored bits with their expected values after every
       cycle and counts every row half-selected cell that changed, even when a later cycle
       rewrites it.
     - Rows pattern_errors and half_select_flips of the bench pattern (8x8 tile, Pattern),
       whose cycles 2 to 4 and 7 to 9 are this sequence on the corner words of rows 0 and 7.
       tests/test_pattern.py runs the checker and its planted copy
       tests/faults/pattern_end_only.patch, which checks only after the last cycle, on
       tests/cases/pattern/half_select_rewrite.txt: the checker counts 1 error and 1 flip in
       cycle 3, the copy none.
   * - R14
     - The CAL budget left out the level shifters, which are the largest part of the load on
       VN.
     - serious
     - Cvn counts the shifters, and Cb is 0.6 pF or more, sized with them at the worst corner.
     - Row cal_settle of the bench cal at the five corners (in the .ci/run of commit f4cee6b) and
       tests/test_calboost.py, which compares vn after the kick with -VDD x Cb / (Cb + Cvn),
       Cvn summed from the extracted netlists and the isolbox element, at tt. Each shifter was
       simulated at SS -40 C before the layout was drawn. Cvn came out at 262 fF, not 115
       fF, and Cb is 1.57 pF (N26).
   * - R15
     - The WL budget left out the nodes that follow vppn, and at SS -40 C the boost came too
       late for a 10 ns write.
     - serious
     - Cvppn counts every following node, Cb was sized with them and with the well element
       (7.2 x 7.2 um, 79 fF), and the row driver and the kick were sized at SS -40 C.
     - Rows wl_boost and wl_boost_write of the bench wordline at the five corners (at most
       2.85 % and 2.80 %, both at SS -40 C, where the wordline is within 10 % of 1.3 VDD
       4.98 ns after the row enable, in the .ci/run of commit 4962d22). tests/test_boost.py compares vppn after the kick with
       VDD x (1 + Cb / (Cb + Cvppn)), Cvppn summed from the extracted netlists and the well
       element, at tt (Bootstrapped wordline driver, Boosted load).
   * - N1
     - signoff's analog kind refuses signoff/primitives.toml, which holds only stretch rows
       because the primitives specification has no binding row ("no binding row is measured
       by a bench").
     - minor
     - None in the project: the configuration keeps its stretch rows and the item stays open
       as a tool row.
     - Pending row primitives:spec (tool). The stretch rows are printed on every run.
   * - N2
     - signoff's lvs refuses the lone ptap and ntap instances because their schematics hold
       no device.
     - minor
     - None in the project: the taps are matched inside prim_nmos and prim_pmos, whose bulk
       and n-well they tie.
     - lvs of prim_nmos and prim_pmos in signoff/primitives.toml; pending rows
       primitives:lvs:prim_ptap and primitives:lvs:prim_ntap (tool).
   * - N3
     - laygo2 0.6.9 writes instances without their transform, drops paths and texts without
       an error, and its transform combination gives MXY for MX after MY.
     - serious
     - nousel/gds.py writes the design through klayout.db with the transform of every
       instance and raises on any object it does not handle.
     - tests/test_gds.py: hand-computed coordinates under R0, MX, MY, R180 and the other
       transforms, arrays, shared cells and the error cases.
   * - N4
     - The area that signoff reports is the bounding box of the lone cell, which holds the
       outer tap halves and, for the 8T, the n-well and pSD enclosure of the PMOS row beyond
       the cell sides, so it overstates the array area of the 8T more than that of the 6T.
     - minor
     - None: the goal is judged on signoff's figure. Bitcell stick diagrams gives the cell
       pitch areas beside it.
     - Goal area_ratio_8t_6t (1.469) and the pitch ratio (1.34) in Bitcell stick diagrams.
   * - N5
     - The bitcell generators had only been drawn at the first sizes. At the sizes chosen by
       the sizing study the kit's DRC found a wide gate whose full width stopped at its
       contact centre (Act.c), a pn jumper via that left its pad once the PMOS row grew
       (V1.c1), and cal contact pads beside the inverter poly (Gat.b). A pull-up and a
       pull-down of different pitch class could not be drawn at all.
     - serious
     - The MOS row keeps a wide gate's full width out to the pad edges, the via lands on the
       pad, the cal contacts rise until they clear the inverter poly, and a shared inverter
       gate takes the wider contact space of its two devices in both rows.
     - ``signoff run signoff/sram8t.toml``: drc and lvs of both cells at the chosen sizes;
       tests/test_templates.py (contact spaces) and tests/test_sizing.py (mixed pitch
       classes drawn).
   * - N6
     - At SS -40 C a 10 ns write does not finish within the pulse. dnb can rise only through
       the access NMOS (VPP less a threshold) and through P2, so at the end of the pulse both
       storage nodes sit a few hundred millivolts above ground and the latch resolves in
       standby through subthreshold currents, over hundreds of nanoseconds. At the first
       sizes the highest BL level that writes within 100 ns of the pulse is 103 mV, just
       over the 100 mV of the stretch row.
     - serious
     - The sizing study scores every point with the pulsed write, and the chosen 8T carries
       wide pass devices and narrow access devices, which raise that figure to 187.5 mV at
       SS -40 C on the schematic (Bitcell sizing, run sizing-2026-12-23-34f3b25).
     - make sizing (Bitcell sizing). On the extracted cell the write_pulse bench gives
       84.4 mV at SS -40 C in the .ci/run of commit b6e9da5, because the extracted node capacitance slows the resolution after
       the pulse further. The row stays listed as nousel:unmet:write_pulse with that figure.
   * - N7
     - At FS the 6T read transfer curve, with a weak pull-up, has a segment of slope near -1
       where it crosses the diagonal, so its read butterfly has three crossings close
       together. The SNM analysis refuses such a butterfly, and in the run
       sizing-2026-12-23-34f3b25 13 of the 64 6T grid points and one mismatch sample of a 6T
       candidate gave no figure.
     - minor
     - The refusal is kept. Such a point is left out of the sizing choice, and a candidate
       with a sample that gives no margin is rejected, since its cell is close to losing
       its read state. The 6T is chosen from the points that were measured.
     - make sizing (Bitcell sizing lists the points and their reasons in
       sizing/bitcell6t_grid.csv); tests/test_sizing.py (an unmeasured point is never
       feasible).
   * - N8
     - The write benches swept only BL, so a mismatched cell was judged in one direction. In
       a 500-sample run of make mc on the tree of commit 041e199 with the first benches not
       yet committed, 15 samples of the 8T had only the written state under write bias with
       both bitlines at VDD and were refused as cells that did not hold.
     - serious
     - write and write_6t sweep BL with dn high and then BLB with dnb high and print the
       smaller trip. A sweep that starts in the written state gives the whole supply for its
       direction, because the other direction then limits the cell. The cell flips where the
       overwritten node falls below the other storage node, not through VDD/2, because in 7
       samples of the next such run, with both directions, the overwritten node settled
       within 10 mV of VDD/2 after the flip and crossed it again, and the sweep was refused.
       In the run that Monte Carlo of the bitcells names every 8T sample gives a figure.
     - tests/test_writetrip.py (both directions in both orders, one unwritten direction, a
       sweep that starts written, the sweep of seed 95 at tt); make mc (Monte Carlo of the
       bitcells).
   * - N9
     - The read window spreads over eight decades. Most samples keep their data through
       10000 s, because pn and pnb still hold the data when dn has leaked away, while a few
       lose it within microseconds. Mean minus three sigma of such a spread is negative in
       linear scale and above the worst sample in log scale.
     - serious
     - Row retention takes log10 of the window, searched from 10 ns to 10000 s, and requires
       every one of the 40 samples at every corner to keep its data for 50 ns.
     - Project row retention in ``signoff run signoff/sram8t.toml``; tests/test_retention.py.
   * - N10
     - The retention deck first judged a probe by its state at a stop time that ngspice
       rounds to six digits, so for windows over a few seconds the run ended before CAL fell,
       and its CAL pulse period of 1 s cut every window above 1 s.
     - serious
     - The pulse period is twice the window plus 1 s, and the time after CAL falls is at
       least 2e-4 of the window, which the rounding cannot cut.
     - tests/test_benches.py (the matched cell at FF 85 C keeps its data for the whole
       10000 s).
   * - N11
     - The Vmin search bisects on one pass or fail per level, so a level that fails between
       two passing levels would go unseen.
     - minor
     - None. Each probe logs which of its eight tests failed first, and the post script
       refuses a log in which a failing level lies above a passing one.
     - tests/test_vmin.py.
   * - N12
     - On the extracted 8T the 10 ns write at SS -40 C misses its stretch row (84.4 mV against
       100 mV). The sizing study scores the pulsed write on the schematic, where a wider
       pull-up fights the write and lowers the figure (1.78 against 1.875 for pull-up 0.20).
       On the extracted cell the wiring capacitance of dn and dnb makes the resolution after
       the pulse the slow part, and a wider P2 speeds it, so the two netlists disagree in
       direction.
     - minor
     - None yet. Attempts in a clone of commit b6e9da5, each with ``signoff sim
       signoff/sram8t.toml write_pulse --corner ss_cold`` on the extracted cell: pull-up 0.20
       gives 93.8 mV, pull-up 0.30 gives 117.2 mV, access 0.20, pull-down 0.20 and pass 0.30
       each give 84.4 mV, pull-up 0.30 with pull-down 0.20 gives 112.5 mV. Pull-up 0.30 passes
       DRC and LVS at 12.382 um2 (ratio 1.449), and its hold SNM, dummy-read SNM and write
       margin stay met at all five corners in the same clone (the read, mismatch, Vmin and
       retention rows were not run for it), but the sizes stay those of the sizing study until the study takes
       the pulsed write from extracted candidates.
     - Pending nousel:unmet:write_pulse and nousel:study:extracted_pulse.
   * - N13
     - Magic joins every ptap of an array through the substrate, so LVS of a 4 x 4 array
       passes with the vss rails of its rows left apart in metal. A missing vss strap would
       be seen only as a substrate resistance on silicon.
     - serious
     - The array placer joins each supply with a Metal1 strap at one side, and a unit test
       checks that every port is one piece of metal.
     - tests/test_array.py (every port is one piece of metal, which fails with the strap
       left out); drc and lvs of array4x4_8t and array4x4_6t in both configurations.
   * - N14
     - Cells placed side by side leave the pSD pieces of their ptaps 150 nm apart, under
       pSD.b (310 nm), although each cell is clean alone.
     - minor
     - The array placer fills every pSD and NWell gap under its space rule.
     - drc of array4x4_8t and array4x4_6t in ``signoff run signoff/primitives.toml``.
   * - N15
     - The kit's LU.b check sizes the ties in 0.5 um octagon steps and asks only that each
       N+ diffusion touch the sized tie. An N+ strip that starts within 20 um of its tie and
       runs beyond it passes, and the octagon reaches up to 21.6 um off the axes.
     - minor
     - The own latchup rule measures the farthest point of every N+ shape exactly. The
       comparison with the kit deck leaves out the cases where the two differ by design.
     - tests/test_rules.py (cases at 20.005 um and 19.995 um, axis-aligned and diagonal, and
       the comparison with the kit deck on the same layouts).
   * - N16
     - A lone isolated NMOS with no other substrate tie passes LVS even when its body is
       merged into the substrate, because the substrate then is the body net.
     - minor
     - prim_iso_nmos carries a ptap ring on vss outside the isolated well, so a merged body
       shorts vb to vss.
     - lvs of prim_iso_nmos in ``signoff run signoff/primitives.toml``. A copy of the layout
       with its nBuLay removed, run by hand with ``signoff run signoff/primitives.toml --only
       lvs``, fails with "the ports vb and vss are shorted".
   * - N17
     - A ptap ring with a hole of 370 by 370 nm passes the kit's main DRC deck, but its Activ
       encloses 0.137 um2 and its pSD 0.096 um2, under Act.e (0.15 um2) and pSD.l (0.25 um2),
       which only the maximal deck checks.
     - minor
     - The ring templates refuse a hole under either enclosed area, naming the rule, and
       ``hole_around`` grows the shorter side until both hold.
     - tests/test_ring.py (holes just under each area, and rings along the edge of the legal
       sizes through both kit decks).
   * - N18
     - A PMOS row with a 0.40 um pass gate beside a 0.60 um pull-up, the sizes of the pullup_4x
       fault, put the poly ends of the pass gate 40 nm from the wide diffusion, under Gat.d
       (70 nm). The kit's deck found Gat.d in bitcell8t and array4x4_8t of the faulted copy.
     - minor
     - A gate beside a wider neighbour whose diffusion reaches past the pad takes the 140 nm
       contact space of a narrow gate (``least_spaces``), and a smaller space asked of the
       template names Gat.d. The chosen sizes draw the same GDS as before.
     - tests/test_templates.py (both orders of unequal widths, a space 5 nm under the rule, the
       old spacing measured with a Gat.d sizing check, the fourfold pull-up bitcell); drc of a
       patched scratch copy with ``signoff run signoff/sram8t.toml --only drc,lvs`` passes.
   * - N19
     - The hand estimate of the fourfold pull-up's write trip shift, n kT/q ln 4 with n from the
       swing of the extracted access device, misses the simulated shift by more than a factor
       of 1.5 at ss_cold, ff_hot and sf. The ratio lies between 0.62 and 1.56 at the five corners
       in the signoff run of signoff/sram8t.toml at commit 1ac2e00.
     - minor
     - None yet. The estimate leaves out that P2 widens with P1 and that N3 is not in weak
       inversion at the trip. The shares of both are not separated, and the row
       nousel:study:pullup_shift stays listed.
     - Planted faults, Fourfold pull-up (generated by ``make fault-report``); tests/test_fault_report.py
       compares estimate and shift at tt, where they agree (ratio 0.79).
   * - N20
     - The bitcells label their inner nodes (dn, dnb, pn, pnb) with text alone. A label placed on
       the wrong net passes LVS, which matches by connectivity, so a bench that probes
       ``xdut.dnb`` could read another node if the extracted netlist took its names from labels.
     - minor
     - None needed: the extracted netlist that signoff simulates takes the schematic's net names
       from the LVS match, not from the labels.
     - A scratch copy with the dnb label moved onto the pnb Metal2, run with ``signoff run
       signoff/sram8t.toml --only lvs`` and ``signoff sim`` of hold, dummy_read, write and read at
       tt, passes LVS, extracts the same netlist and prints the same four figures as the clean
       cell. The random draw moves only pin labels.
   * - N21
     - A test of the bitline capacitance compared farads with ``pytest.approx``, whose default
       absolute tolerance of 1e-12 passes any value within 1 pF, so it could not fail.
     - minor
     - The comparison is made in fF with no absolute tolerance.
     - tests/test_benches.py (test_read_rate_is_read_current_over_bitline_capacitance).
   * - N22
     - The own wide-line check, like the kit's deck, separated the layer from its wide part,
       which skips two wide lines that face each other: two 2 um Metal5 lines 220 nm apart
       passed, where Mn.e asks 240 nm.
     - minor
     - The space between the wide parts is checked on its own as well. The MIM's plus pad keeps
       exactly Mn.e from its plate and passes, and no other drawn layout has two wide lines
       side by side.
     - tests/test_rules.py (test_wide_spacing_between_two_wide_lines, 235 nm fails and 240 nm
       passes); ``make test`` runs the check on every built layout.
   * - N23
     - The kit has no model of a plain n-well to substrate junction. ddnwpsub, the nearest,
       models an n-well over nBuLay, and it adds a fixed corner term of about 5.6 fF to every
       well, so the element likely overstates the vppn well, mostly through its perimeter term.
     - minor
     - Cb is sized with the element, so a smaller real well lifts the level. The five vppn
       wells are kept as five polygons, because a bridge that merged them would add more
       perimeter than the corner terms it saves.
     - Bootstrapped wordline driver, The n-well of vppn; tests/test_wells.py.
   * - N24
     - At the first sizes the wordline driver (0.8 um driver PMOS, a four-stage kick chain of
       small inverters) reached 0.9 VDD 8 ns after the row enable at SS -40 C, and the kick came
       10 ns after boost, so a 10 ns write pulse ended unboosted (a schematic study with
       extracted cell loads).
     - serious
     - The driver PMOS is 4.8 um, the kick is two stages from boost with a 9.6 um PMOS, and the
       switch gate is driven faster than the kick.
     - Row wl_boost_write (at most 10 %, a project row, met at every corner) and the printed
       row wl_rise.
   * - N25
     - After an access vppn dips below VDD while kick falls, and at SS -40 C it comes back
       within 5 mV of VDD only 15.4 ns after wl_en and boost fall, because the kick NMOS
       discharges kick slowly. A boost within that time starts from a lower vppn.
     - minor
     - None in the driver yet. The tile's cycle must leave that time, or the kick NMOS must be
       widened when the tile's timing is set.
     - Bootstrapped wordline driver, Timing (a 120 ns run of the bench at SS -40 C). In the
       tile's cycles the next wordline enable comes at least 90 ns after one falls (8x8 tile,
       Pattern), and the bench pattern has no error and no flip at SS -40 C.
   * - N26
     - The isolated p-well of the CAL driver is about half of Cvn (135 fF of 262 fF at tt),
       four times the plan's 30 fF. The hole holding the 45 NMOS with their contacts and the
       cross-coupled wiring is 23.2 by 4.5 um, and the kit's p-well junction is about 1 fF per
       um2. With the first Cb of 0.83 pF the written CAL ended 15 % short of -0.9 VDD (a scratch
       ngspice run of a write on an earlier extraction of the driver).
     - serious
     - Cb fills the block over the logic (26.75 x 39.0 um, 1.57 pF), so the written CAL ends
       within 6 %. The MIM is 1.81 times the area of the 8x8 array. A smaller well needs
       fewer or smaller shifters, which the next release may try.
     - Row cal_settle (in the .ci/run of commit f4cee6b) and tests/test_calboost.py (Capacitive negative CAL driver, Boost
       and Cvn).
   * - N27
     - At 0.6 V and SS -40 C the logic of the CAL driver takes several ns per stage, so the
       written CAL is within 10 % of -0.9 VDD only 22.6 ns after wr rises, and a read brings
       CAL to VDD only 15.4 ns after rd, because Mread works against Mgnd until the level
       shifter has released Mgnd. A first bench with a 10 ns read saw CAL at 0.17 V at its end, on the
       schematic at SS -40 C.
     - serious
     - The write pulse starts 26 ns after wr (the bench's setup), reads last 30 ns in the
       bench, Mread is 3 um, and the delay chain keeps the kick after the shifters at every
       corner. An interlock that held Mread off until Mgnd's shifter had switched was tried
       and dropped, because the shifter outputs of the idle groups follow vn during a write
       and their wires added 21 fF to Cvn. The tile's timing table takes these times.
     - Rows cal_setup, cal_read and cal_standby of the bench cal (in the .ci/run of commit f4cee6b).
   * - N28
     - With CAL at the level that the real driver reaches, the 10 ns pulsed write still misses
       100 mV at SS -40 C (79.7 mV, against 84.4 mV with the ideal -0.9 VDD).
     - serious
     - None in the driver: the level is within 6 % of the ideal, and the miss comes from the
       cell's slow resolution at SS -40 C (N6).
     - Row write_pulse_cal (stretch), listed as nousel:unmet:write_pulse_cal.
   * - N29
     - The sense amplifier of the column block does not decide 50 mV reliably. In scratch runs
       on the extracted column, 40 mismatch samples gave 0 to 2 wrong decisions of 6 at tt and
       6 of 6 at SS -40 C, and a whole read at SS -40 C read wrong with 108.8 mV at sae. The
       data lines couple to saen and to the outputs through the channel wiring (3.9 fF from
       dbl0 to saen before the Metal4 drops of the data lines were kept a slot apart), and
       the kickback leaves 15 to 35 mV of the input.
     - serious
     - The data line drops keep a free slot on each side. A two-stage amplifier (PMOS input
       stage releasing an NMOS latch) was tried and dropped, because its offset made it repeat
       one decision, and a sampled latch behind NMOS switches was dropped because its floating
       nodes took about 40 mV of unequal coupling on the extracted layout. The amplifier now has
       its inputs beside the cross-coupled PMOS on one tail, so that at most two devices lie in
       series, resets its tail with its outputs, and drives a nor latch; saen rises from another
       strip and the sense rows are ordered for equal coupling to both outputs. The bench sense
       also decided before the discharge had ended at SS -40 C, and now starts 48 ns after rd.
     - Rows sense_decisions and column_read, binding since both are met at every corner on the
       extracted column (Column circuits, Results), and row tile_smoke on the tile.
   * - N30
     - The pass gates barely conduct once a data line nears ground at SS -40 C, so the
       bitline discharge left the data lines near 325 mV and charge sharing lifted the
       bitline again after the pulse (scratch run of column_read on the extracted column).
     - serious
     - Each data line has its own discharge NMOS on the same pulse.
     - Bench column_read (figure discharge_ns) and tests/test_readswing.py.
   * - N31
     - The bottom rail of wl_driver and the top rail of the column block are both vdd ntap
       rails. Abutted, their contact bars overlapped into bars of the wrong length and space
       (CntB.a1, CntB.b, CntB.h1 in the first drc run of the tile).
     - minor
     - The column block sits 600 nm lower and three Metal1 jumpers join the two rails.
     - drc of tile8x8 in signoff/sram8t.toml.
   * - N32
     - The tile must pass the kit's global density rules, which the blocks alone miss by far
       (Activ 14.4 %, GatPoly 4.6 %, no TopMetal2), and Magic's extraction for this kit gives
       the metal filler datatypes no capacitance, so kit-style fill would leave its coupling out
       of the benches.
     - serious
     - nousel/fill.py fills each short layer to 2 % over its minimum, off the array, wl_driver
       and the isolated well. Metal fill is drawn as floating drawing-layer squares, which
       extraction sees.
     - drc of tile8x8 with density = true in signoff/sram8t.toml; tests/test_fill.py; bench
       tile_smoke on the filled, extracted tile.
   * - N33
     - ngspice takes TSTEP as the largest step when a ``tran`` gives no TMAX, so ``tran 20p``
       forced 20 ps steps through the whole runs of column_read, column_write, cal, wordline
       and write_pulse_cal, up to 8632 time points where 1187 give the same figures, and CI
       took 4243 s on two cores before the pattern was added.
     - serious
     - Each of these decks gives an explicit largest step, chosen from scratch runs at every
       corner against the 20 ps runs, with the agreement written beside its ``tran`` line.
     - 8x8 tile, CI budget; .ci/run limited to two cores.
   * - N34
     - The documents gave a col_en hold shorter than the kick return, and no supply
       tolerance, power-up wait or dout load.
     - minor
     - Stated in the documents; circuit unchanged.
     - bench cal (kick_return_ns); scratch pattern run at 0.54 V.
