# Nousel

Nousel is a Python library of layout primitives for the IHP SG13G2 process, built on the templates and grids of laygo2. Its first product is an 8T SRAM cell with a column-wise assist line (CAL) after "A Subthreshold 8T SRAM Cell with a Column-Wise Assist Line", section Proposed Subthreshold SRAM Bit-Cell, drawn with the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos for a 0.6 V supply. A 6T cell is drawn as a reference with the same templates, grids and rules, so that the two can be compared in area and margin.

## Building

`make` builds every layout and netlist from source. It creates the Python environment `.venv` with `python3.11 -m venv` when it is missing (the Makefile names python3.11, because the first `python3` on the path may be another version), installs the pinned packages of requirements.txt, and then runs `python -m nousel.build --out build`. The environment is reinstalled whenever requirements.txt or pyproject.toml is newer than the stamp in `.venv`, and the cells are rebuilt whenever a source under nousel/ or cells/ changes.

| cell | layout | schematic |
|---|---|---|
| bitcell8t | build/gds/bitcell8t.gds | build/netlist/bitcell8t.spice |
| bitcell6t | build/gds/bitcell6t.gds | build/netlist/bitcell6t.spice |
| prim_nmos, prim_pmos, prim_ptap, prim_ntap | build/gds/CELL.gds | build/netlist/CELL.spice |

| command | does |
|---|---|
| `make` | creates the environment and builds every cell into build/ |
| `make test` | runs the unit tests with `.venv/bin/python -m pytest -q` |
| `make signoff` | builds, then runs `signoff run` on both sign-off configurations |
| `make sizing` | reruns the sizing study of both bitcells (3.3 minutes on 8 cores in the run that doc/sizing.rst names, outside CI) and rewrites doc/sizing.rst, its plots and doc/sizing/choice.toml |
| `make clean` | removes build/ |

The Makefile exports `PDK_ROOT` (default /opt/pdk) and sets `PDK=ihp-sg13g2` for every recipe. `PDK` is assigned, not defaulted, because a machine may carry another kit in its environment. The project is not installed into the environment. Every command runs from the root of the checkout, where `python -m` finds nousel and cells, and plain `pytest` in the environment runs the same tests because pyproject.toml sets the test path and the import path.

## Sign-off

`make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/sram8t.toml`, each whole and each with its full output. The second configuration is run even when the first fails, and the target fails when either ends in SIGNOFF FAIL (exit 1) or SIGNOFF ERROR (exit 2).

| configuration | covers |
|---|---|
| signoff/primitives.toml | one stand-alone instance of each laygo2 template (prim_nmos, prim_pmos, prim_ptap, prim_ntap) through DRC and LVS |
| signoff/sram8t.toml | bitcell8t and bitcell6t against the locked specification in signoff/sram8t.limits.toml, with the hold benches of benches/ |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is an open item, and open items remain on signoff/pending, a row each with its reason. Each run leaves its report and the logs of every tool in build/signoff/NAME/.

## Continuous integration

`.ci/run` is the CI entry point. It installs the Debian packages it needs (make, ca-certificates, python3.11 and python3.11-venv), stops with the name of any preinstalled tool that is missing, runs `make`, `make test` and `make signoff`, prints signoff/pending, and prints the wall time of each step and of the whole run. It exits non-zero when any step failed. Nothing is read from HOME, so the script passes with an empty one.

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

The project imports laygo2, klayout (the PyPI module `klayout.db`), numpy, scipy, jinja2 and pytest, and gdstk is pinned with them although no module imports it yet. matplotlib and pyyaml are pinned as well, because laygo2 imports them without declaring them. Every other line of requirements.txt is a dependency of these packages.

## Repository

| path | contents |
|---|---|
| nousel/ | the library: technology (layers, rules, grids), laygo2 templates, GDS export, netlist rendering, SNM, N-curve and write-trip analysis, the sizing study and the build entry point |
| cells/ | one generator for each cell, each with the size table (sizes.toml) that both its layout and its schematic are made from |
| benches/ | ngspice testbenches and their .spiceinit |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests and their cases |
| doc/ | design documents (stick diagrams, sizing, design review) |
| build/ | everything that is built, never committed |
| .ci/run | CI entry point |
