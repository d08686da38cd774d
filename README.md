# Nousel

Nousel is a Python library of layout primitives for the IHP SG13G2 process, built on the templates and grids of laygo2. Its first product is an 8T SRAM cell with a column-wise assist line (CAL) after "A Subthreshold 8T SRAM Cell with a Column-Wise Assist Line", section Proposed Subthreshold SRAM Bit-Cell, drawn with the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos for a 0.6 V supply. Every figure and timing table holds at VDD = 0.6 V (the vmin row alone lowers the supply of the cell); at 0.54 V and SS -40 C the documented timing fails, writes do not store and reads return wrong data (8x8 tile, Supply and power-up). A 6T cell is drawn as a reference with the same templates, grids and rules, so that the two can be compared in area and margin.

## Building

`make` builds every layout and netlist from source. It creates the Python environment `.venv` with `python3.11 -m venv` when it is missing (the Makefile names python3.11, because the first `python3` on the path may be another version), installs the pinned packages of requirements.txt, and then runs `python -m nousel.build --out build`. The environment is reinstalled whenever requirements.txt or pyproject.toml is newer than the stamp in `.venv`, and the cells are rebuilt whenever a source under nousel/ or cells/ changes.

| cell | layout | schematic |
|---|---|---|
| bitcell8t | build/gds/bitcell8t.gds | build/netlist/bitcell8t.spice |
| bitcell6t | build/gds/bitcell6t.gds | build/netlist/bitcell6t.spice |
| prim_nmos, prim_pmos, prim_ptap, prim_ntap, prim_ptap_ring, prim_iso_nmos, prim_mim | build/gds/CELL.gds | build/netlist/CELL.spice |
| array4x4_8t, array4x4_6t | build/gds/CELL.gds | build/netlist/CELL.spice |
| wl_driver | build/gds/wl_driver.gds | build/netlist/wl_driver.spice, with the n-well element of vppn in build/netlist/wl_driver_wells.spice |
| cal_driver | build/gds/cal_driver.gds | build/netlist/cal_driver.spice, with the isolbox element of its isolated p-well in build/netlist/cal_driver_wells.spice |
| column | build/gds/column.gds | build/netlist/column.spice |
| tile8x8 | build/gds/tile8x8.gds, with its density fill | build/netlist/tile8x8.spice (instances of the four cells), with the n-well element of vppn and the isolbox element of vn in build/netlist/tile8x8_wells.spice |

| command | does |
|---|---|
| `make` | creates the environment and builds every cell into build/ |
| `make compare` | prints the 6T against 8T comparison at every corner from the last sign-off run in build/signoff/sram8t, and is also run by `make`, which carries on when that run lacks a row |
| `make test` | builds, runs the project's own rule scripts (`python -m nousel.rules`: latch-up tie distance, wide-line spacing, guard rings of isolated NMOS) on every layout in build/gds, then runs the unit tests with `.venv/bin/python -m pytest -q` |
| `make signoff` | builds, then runs `signoff run` on both sign-off configurations |
| `make sizing` | reruns the sizing study of both bitcells (3.3 minutes on 8 cores in the run that doc/sizing.rst names, outside CI) and rewrites doc/sizing.rst, its plots and doc/sizing/choice.toml |
| `make mc` | builds, extracts both bitcells with `signoff extract` and runs the 500-sample Monte Carlo of their hold SNM, dummy-read SNM and write margin at the five corners (10.0 minutes on 8 cores in the run that doc/mc.rst names, outside CI), then rewrites doc/mc.rst, its plots and its CSV files |
| `make fault-report` | rewrites doc/faults.rst from the last sign-off run of signoff/sram8t.toml in build/signoff/sram8t (its report.json, spec/values.csv and the run folders of the faults and of the bench swing) and, with DRAW=build/fault-draw/seed-N, from a finished draw; it fails when that run lacks the faults check, a fault or a figure |
| `make fault-draw SEED=N COUNT=K` | builds, draws K layout faults with seed N from a fixed catalogue, plants each in a copy of the built GDS of bitcell8t or array4x4_8t, runs them with `signoff run build/fault-draw/seed-N/draw.toml --only faults` and writes build/fault-draw/seed-N/table.md and table.csv with the catching check or the class of each survivor (outside CI, a score that gates nothing; about a minute for 24 faults on 8 cores in the draw that doc/faults.rst names); it fails when signoff did not judge every fault |
| `make clean` | removes build/ |
| `python -m nousel.fill IN.gds OUT.gds --cell NAME` | adds density fill to a built cell until every layer meets the kit's density rules, and prints each layer's density before and after (the build runs it on tile8x8) |
| `python -m nousel.render GDS PNG` | renders a layout with the kit's layer properties, as for the picture in doc/tile.rst |

The Makefile exports `PDK_ROOT` (default /opt/pdk) and sets `PDK=ihp-sg13g2` for every recipe. `PDK` is assigned, not defaulted, because a machine may carry another kit in its environment. The project is not installed into the environment. Every command runs from the root of the checkout, where `python -m` finds nousel and cells, and plain `pytest` in the environment runs the same tests because pyproject.toml sets the test path and the import path.

## Sign-off

`make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/sram8t.toml`, each whole and each with its full output. The second configuration is run even when the first fails, and the target fails when either ends in SIGNOFF FAIL (exit 1) or SIGNOFF ERROR (exit 2).

| configuration | covers |
|---|---|
| signoff/primitives.toml | one stand-alone instance of each laygo2 template (prim_nmos, prim_pmos, prim_ptap, prim_ntap, prim_ptap_ring, prim_iso_nmos, prim_mim) and the mirrored 4 x 4 arrays of both bitcells through DRC and LVS |
| signoff/sram8t.toml | bitcell8t and bitcell6t against the locked specification in signoff/sram8t.limits.toml, with the cell benches of benches/ and the project rows retention and access_slope (printed, no limit); the 4 x 4 arrays with the goal area_ratio_array4x4 (no bound), printed beside the locked area_ratio_8t_6t; the bootstrapped wordline driver wl_driver with the bench wordline (the stretch row wl_boost, the project row wl_boost_write and printed rows of its levels and timing); the capacitive negative CAL driver cal_driver with the bench cal (the stretch row cal_settle and printed rows of its timing, excursions and forward bias) and the bench write_pulse_cal (the project stretch row write_pulse_cal); the column block column with the benches sense, column_write and column_read (the project rows column_write_fall, sense_decisions and column_read); the 8x8 tile tile8x8, judged with the kit's density rules, with the bench tile_smoke (the project row tile_smoke and its printed words and run time) and the bench pattern (the locked rows pattern_errors and half_select_flips, and printed rows of the first miss, levels, timing and run time); the planted faults tap_spacing_cut (drc), p4_short and cal_wl_short (lvs) and pullup_4x (row write_margin), each a patch in tests/faults, and missing_guard_ring, a patch caught by the own guard_ring rule script |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is an open item, and open items remain on signoff/pending, a row each with its reason. Each run leaves its report and the logs of every tool in build/signoff/NAME/.

## Cell benches

Each bench is a plain ngspice deck in benches/ that instantiates one cell by name and is fed from `{vdd}`. signoff runs it on the extracted netlist at the five corners of the specification, and for mismatch rows with fixed seeds 1 to 40. A bench whose figure needs more than ngspice prints is followed by a post script from nousel.analysis, which reads the run folder and prints the figure.

| bench | cell | figure | method |
|---|---|---|---|
| hold, hold_6t | 8T, 6T | snm_mv | butterfly with WL and CAL at ground, each storage node forced in turn, largest square (nousel.analysis.snm) |
| dummy_read, dummy_read_6t | 8T, 6T | snm_mv | the same butterfly with WL at 1.3 VDD (8T) or VDD (6T), BL and BLB at VDD, CAL at ground |
| write, write_6t | 8T, 6T | margin_mv | BL swept down from VDD with dn high, then BLB with dnb high, WL at 1.3 VDD and CAL at -0.9 VDD (8T) or WL at VDD (6T); the smaller trip level (nousel.analysis.writetrip) |
| write_pulse | 8T | margin_mv | highest BL level that writes within a 10 ns pulse of WL at 1.3 VDD and CAL at -0.9 VDD, judged 100 ns after the pulse, eight rounds of bisection |
| read, read_6t | 8T, 6T | swing_mv | 16 cells on one bitline pair, the 15 unselected ones storing the value that leaks against the read; BL minus BLB 50 ns after WL rises, the smaller of both stored values (8T from discharged bitlines with CAL at VDD, 6T from precharged ones) |
| leakage, leakage_6t | 8T, 6T | cell_pa | standby current drawn from VDD, BL and BLB, the larger of both stored values |
| vmin | 8T | vmin_v | bisection on VDD from 0.6 V towards 0.2 V; a level passes when the sample holds and survives a dummy read for 1 us, writes in 10 ns and reads 50 mV in 50 ns, each with both values (nousel.analysis.vmin) |
| retention | 8T | log_window_us | longest read (CAL at VDD, WL at ground) after which a column half-selected cell still holds its data, bisection in log scale from 10 ns to 10000 s, both values (nousel.analysis.retention) |
| wordline | wl_driver | boost_error_pct (row wl_boost), write_error_pct (row wl_boost_write) | the extracted driver with eight extracted bitcell8t on every wordline and the n-well element of vppn beside it; row 3 enabled for 50 ns, boost 1 ns later; the distance of the wordline from 1.3 VDD at the end of the 50 ns pulse and of a 10 ns write pulse, the peak, the rise time, the highest idle wordline and the droop of vppn (nousel.analysis.wordline); the cell lines are written by `python -m nousel.benches.wordline` |
| cal | cal_driver | settle_error_pct (row cal_settle) | the extracted driver with two CAL lines of eight extracted bitcell8t on every group and the isolbox element of its isolated p-well beside it; a 30 ns read of group 0, then a write of group 0 whose 10 ns pulse starts 26 ns after wr rises, the other groups at ground; the distance of cal[0] from -0.9 VDD at the end of the pulse, the setup and kick times, the largest excursion of an unwritten CAL line, the rise of vn after the kick returns and the largest forward bias of the isolated well (nousel.analysis.cal); the cell lines are written by `python -m nousel.benches.cal` |
| write_pulse_cal | 8T | margin_mv (row write_pulse_cal), cal_level_v | the cal bench's driver and loads write first and its CAL level at the end of the pulse is read; then the bisection of write_pulse runs on a separate cell with CAL at that level |
| sense | column | wrong_decisions (row sense_decisions), resolve_ns | both sense amplifiers fed 50 mV near ground through floating bitlines with eight extracted bitcell8t, three sae cycles of alternating sign, 40 mismatch samples (nousel.analysis.sense) |
| column_write | column | fall_ns (row column_write_fall), drive_ns, held_mv, stored_mv | a write of both bits of group 0 through the pass gates, wr 26 ns ahead of a 10 ns pulse of WL at 1.3 VDD and CAL at -0.9 VDD; the time for the written bitline to stay below the write_pulse level of the cell (nousel.analysis.column write) |
| column_read | column | wrong (row column_read), swing_mv and the phase times | a whole read of one cell of each bit, both values, through precharge, discharge, wordline and sense amplifier (nousel.analysis.column read) |
| tile_smoke | tile8x8 | wrong (row tile_smoke), read_1, read_2, run_s | two writes and two reads of one word of the extracted tile with its own drivers and the well elements beside it, the stored word checked before each read and dout after each sae (nousel.analysis.tile) |
| pattern | tile8x8 | errors (row pattern_errors), half_select_flips (row half_select_flips), first_cycle, first_bit, stored_mv, swing_mv, write_ns, read_ns and their cycles, run_s | 16 cycles of writes and reads on the corner words of the extracted tile with its own drivers over a checkerboard; all 64 stored bits sampled after every cycle and compared with the pattern's values, every changed row half-selected cell counted even when a later cycle rewrites it (nousel.analysis.pattern); the sources, initial levels and measures are written by `python -m nousel.benches.pattern` from the pattern's table |
| swing | 8T | slope_n (row access_slope, printed), swing_mv | subthreshold swing of the access device N3: WL swept from 0 to 0.75 VDD with BL at ground and pn held near VDD by P1, least slope of log10 of the BL current over 30 mV windows (nousel.analysis.swing); read by the fault report |

Every bench prints more than its figure (the read benches the time to 50 mV and the bitline ramp rate, for example), and signoff lists those values in its run folder. `make` prints the 6T against 8T comparison of the last run at every corner, and `make mc` runs the Monte Carlo of doc/mc.rst.

## Continuous integration

`.ci/run` is the CI entry point. It installs the Debian packages it needs (make, ca-certificates, python3.11 and python3.11-venv), stops with the name of any preinstalled tool that is missing, runs `make`, `make test` and `make signoff`, prints the 6T against 8T comparison of that sign-off run (failing when a compared row is missing), compares one cycle of the pattern with the column benches of one cell in that run (`python -m nousel.crosscheck`, failing outside a ratio of 0.75 to 1.33 or on a missing figure), prints signoff/pending, and prints the wall time of each step and of the whole run. It exits non-zero when any step failed. Nothing is read from HOME, so the script passes with an empty one. CI must end within 60 minutes on a machine of two cores; doc/tile.rst (CI budget) gives the measured times and the simulation steps chosen for them.

## Tools

| tool | version | use |
|---|---|---|
| Python | 3.11, with the packages pinned in requirements.txt | layout generators, netlists, analysis and tests |
| ngspice | 45 | benches, with benches/.spiceinit loading the kit's models |
| Magic | 8.3 | extraction |
| Netgen | 1.5 | LVS |
| KLayout | 0.30, with the kit's DRC decks | DRC |
| IHP SG13G2 process kit | ihp-sg13g2 under PDK_ROOT | models, rule decks and device definitions |
| signoff | preinstalled on the machine | the project's sign-off command |

The project imports laygo2, klayout (the PyPI module `klayout.db`), numpy, scipy, jinja2, matplotlib (the plots of the sizing and Monte Carlo reports) and pytest, and gdstk (the GDS edits of the random fault draw, nousel/faults/catalogue.py). pyyaml is pinned as well, because laygo2 imports it and matplotlib without declaring them. Every other line of requirements.txt is a dependency of these packages.

## Repository

| path | contents |
|---|---|
| nousel/ | the library: technology (layers, rules, grids), laygo2 templates (MOS rows, taps, guard rings, the isolated well, the MIM capacitor, the array placer), the strip of CMOS stages (nousel/strip.py), the device rows (nousel/rows.py), the channel router (nousel/route.py), block placement and straight joins on pin-track grids (nousel/floorplan.py), density fill (nousel/fill.py), layout pictures (nousel/render.py), the n-well and isolated-well junction elements (nousel/wells.py), the own rule scripts (nousel/rules), GDS export, netlist rendering and the gate helpers of the block schematics (nousel/netlist/gates.py), the post scripts of the benches (SNM, N-curve, write trip, read window, Vmin, subthreshold swing), the sizing study, the Monte Carlo, the hand figures of both boosts (nousel/analysis/boost.py, calboost.py), the fault report (nousel/faults), the 6T against 8T comparison and the build entry point |
| cells/ | one generator for each cell, each with the size table (sizes.toml) that both its layout and its schematic are made from |
| benches/ | ngspice testbenches and their .spiceinit |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests and their cases, and the planted faults in tests/faults |
| doc/ | design documents (layout library, stick diagrams, sizing, Monte Carlo, wordline driver, CAL driver, column circuits, 8x8 tile, planted faults, design review) |
| build/ | everything that is built, never committed |
| .ci/run | CI entry point |
