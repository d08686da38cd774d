# Layout rule scripts

nousel.rules holds the project's own checks of GDS layouts, written on klayout.db alone. Each rule reads one cell of a file (its only top cell unless another is named), flattens it and judges the drawing layers of the SG13G2 layer map. A violation names the rule, the place in um and the section of the SG13G2 Layout Rules that sets the limit. The rule values come from nousel.tech, and the width and run thresholds of the wide-line rules are kept in limits.py.

## Rules

| rule | passes when | limit |
|---|---|---|
| latchup | every point of N+ Activ outside NWell (Activ not pSD) lies within the LU.b distance of a pSD tie in the p-well (Activ and pSD outside NWell, less any GatPoly over it) | LU.b, 20 um |
| wide_spacing | every edge of a metal keeps the wide-line space from a line wider than the width threshold where the two run in parallel over more than the run threshold | M1.e, M1.f, Mn.e, Mn.f, TM2.bR |
| guard_ring | every NMOS gate on nBuLay (GatPoly and Activ, not pSD) lies in a hole of an NWell polygon, nBuLay covers that hole and reaches under the ring, and a closed ring of N+ tap Activ in that NWell polygon surrounds the gate | project rule |

The latch-up distance is taken from the farthest point of each N+ shape, so an N+ strip that starts 5 um from its tie and ends 30 um from it fails. The distance is found exactly, up to floating-point rounding, by splitting each shape until few tie edges can be nearest and then solving for the points that are equally far from two or three of them. A shape exactly 20 um from its tie passes. A layout with N+ Activ and no tie fails, and one without N+ Activ passes.

| rule | layers | line wider than | run above | space at least | section |
|---|---|---|---|---|---|
| M1.e | Metal1 | 0.30 um | 1 um | 0.22 um | 5.16 Metal1 |
| M1.f | Metal1 | 10 um | 10 um | 0.60 um | 5.16 Metal1 |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um | 5.17 Metal(n=2-5) |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.60 um | 5.17 Metal(n=2-5) |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um | 5.25 TopMetal2 |

The wide part of a layer is found as in the kit deck, by sizing the layer down and up by half the width threshold, so a line exactly as wide as the threshold is not wide. A run counts when the two edges project onto each other over at least one database unit more than the run threshold. The kit deck's separation of the layer from its wide part skips two wide lines that face each other, so the space between wide lines is checked on its own as well, and this case is left out of the comparison with the deck below. The kit deck exempts TopMetal2 over IND from TM2.bR, but the layer map has no IND layer, so every TopMetal2 line is checked.

## Command

```
python -m nousel.rules [--rule latchup|wide_spacing|guard_ring ...] [--cell NAME] GDS [GDS ...]
```

Every chosen rule (all by default) is run on every file, and each prints one line, `RULE pass|FAIL FILE CELL: FIGURE`, followed by one indented line per violation. The figures are listed below. A file that is missing, is not a readable GDS file, or lacks the named cell is reported on standard error in one line and is never counted as a pass. `make test` runs the command on every file in build/gds before the unit tests.

| rule | figure |
|---|---|
| latchup | largest distance from N+ Activ to a pSD tie, with the point and the N+ shape that have it |
| wide_spacing | smallest space beside a wide line on each layer, or "no wide line", or "no neighbour" when a wide line has nothing beside it over a long enough run |
| guard_ring | number of isolated NMOS gates, or "no isolated NMOS" |

| exit status | meaning |
|---|---|
| 0 | every rule passed on every file |
| 1 | a rule found a violation |
| 2 | a file could not be checked or a check crashed, whatever else was found |

From Python, `nousel.rules.check(name, path, cell=None)` returns a Result with the verdict, the figure as text and as a value, and the violations, each with its rule, layer and place in nm. It raises CheckError when the file cannot be checked.

## Comparison with the kit deck

tests/test_rules.py runs the kit's DRC deck (tables latchup, metal1, metaln and topmetal2, flat, one thread) on the same small layouts as the rule scripts, and the LU.b and wide-line cases flagged by both must be the same. Some cases are left out of that comparison because the kit's LU.b check differs by design. It only asks that each N+ diffusion touch the tie sized by 20 um in 0.5 um octagon steps, so it passes an N+ strip that starts near its tie and runs far beyond 20 um, and the octagon reaches up to 21.6 um away from the axes. It also counts pSD Activ under GatPoly as a tie.
