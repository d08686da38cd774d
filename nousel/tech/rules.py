from dataclasses import dataclass


class RuleError(ValueError):
    def __init__(self, name, message):
        self.rule = name
        super().__init__(f"{name}: {message}")


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    section: str
    text: str


def _rules(*rows):
    return {name: Rule(name, value, section, text) for name, value, section, text in rows}


# values in nm, from SG13G2 Layout Rules Rev. 0.4
RULES = _rules(
    ("grid", 5, "3.1 Grid Rules", "drawing grid"),
    ("NW.a", 620, "5.1 NWell", "min. NWell width"),
    ("NW.b", 620, "5.1 NWell", "min. NWell space or notch, same net"),
    ("NW.b1", 1800, "5.1 NWell", "min. PWell width between NWell regions, different net"),
    ("NW.c", 310, "5.1 NWell", "min. NWell enclosure of P+Activ"),
    ("NW.d", 310, "5.1 NWell", "min. NWell space to external N+Activ"),
    ("NW.e", 240, "5.1 NWell", "min. NWell enclosure of NWell tie"),
    ("NW.f", 240, "5.1 NWell", "min. NWell space to substrate tie"),
    ("NBL.a", 1000, "5.3 nBuLay", "min. nBuLay width"),
    ("NBL.b", 1500, "5.3 nBuLay", "min. nBuLay space or notch, same net"),
    ("NBL.c", 3200, "5.3 nBuLay", "min. PWell width between nBuLay regions, different net"),
    ("NBL.d", 2200, "5.3 nBuLay", "min. PWell width between nBuLay and NWell, different net"),
    ("NBL.e", 1000, "5.3 nBuLay", "min. nBuLay space to unrelated N+Activ"),
    ("NBL.f", 500, "5.3 nBuLay", "min. nBuLay space to unrelated P+Activ"),
    ("Act.a", 150, "5.5 Activ", "min. Activ width"),
    ("Act.b", 210, "5.5 Activ", "min. Activ space or notch"),
    ("Act.c", 230, "5.5 Activ", "min. Activ drain/source extension"),
    ("Act.d", 122_000, "5.5 Activ", "min. Activ area (nm2)"),
    ("Act.e", 150_000, "5.5 Activ", "min. Activ enclosed area (nm2)"),
    ("Gat.a", 130, "5.8 GatPoly", "min. GatPoly width"),
    ("Gat.b", 180, "5.8 GatPoly", "min. GatPoly space or notch"),
    ("Gat.c", 180, "5.8 GatPoly", "min. GatPoly extension over Activ"),
    ("Gat.d", 70, "5.8 GatPoly", "min. GatPoly space to Activ"),
    ("Gat.e", 90_000, "5.8 GatPoly", "min. GatPoly area (nm2)"),
    ("pSD.a", 310, "5.10 pSD", "min. pSD width"),
    ("pSD.b", 310, "5.10 pSD", "min. pSD space or notch"),
    ("pSD.c", 180, "5.10 pSD", "min. pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 30, "5.10 pSD", "min. pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 180, "5.10 pSD", "min. pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1", 30, "5.10 pSD", "min. pSD space to N+Activ in NWell"),
    ("pSD.i", 300, "5.10 pSD", "min. pSD enclosure of PFET gate"),
    ("pSD.j", 300, "5.10 pSD", "min. pSD space to NFET gate"),
    ("pSD.l", 250_000, "5.10 pSD", "min. pSD enclosed area (nm2)"),
    ("Cnt.a", 160, "5.14 Cont", "min. and max. Cont width"),
    ("Cnt.b", 180, "5.14 Cont", "min. Cont space"),
    ("Cnt.c", 70, "5.14 Cont", "min. Activ enclosure of Cont"),
    ("Cnt.d", 70, "5.14 Cont", "min. GatPoly enclosure of Cont"),
    ("Cnt.e", 140, "5.14 Cont", "min. Cont on GatPoly space to Activ"),
    ("Cnt.f", 110, "5.14 Cont", "min. Cont on Activ space to GatPoly"),
    ("Cnt.g1", 90, "5.14 Cont", "min. pSD space to Cont on nSD-Activ"),
    ("Cnt.g2", 90, "5.14 Cont", "min. pSD overlap of Cont on pSD-Activ"),
    ("M1.a", 160, "5.16 Metal1", "min. Metal1 width"),
    ("M1.b", 180, "5.16 Metal1", "min. Metal1 space or notch"),
    ("M1.c1", 50, "5.16 Metal1", "min. Metal1 endcap enclosure of Cont"),
    ("M1.d", 90_000, "5.16 Metal1", "min. Metal1 area (nm2)"),
    ("M1.e", 220, "5.16 Metal1", "min. Metal1 space beside a line wider than 0.30 um over a parallel run above 1 um"),
    ("M1.f", 600, "5.16 Metal1", "min. Metal1 space beside a line wider than 10 um over a parallel run above 10 um"),
    ("Mn.a", 200, "5.17 Metal(n=2-5)", "min. Metal(n) width"),
    ("Mn.b", 210, "5.17 Metal(n=2-5)", "min. Metal(n) space or notch"),
    ("Mn.c", 5, "5.17 Metal(n=2-5)", "min. Metal(n) enclosure of Via(n-1)"),
    ("Mn.c1", 50, "5.17 Metal(n=2-5)", "min. Metal(n) endcap enclosure of Via(n-1)"),
    ("Mn.d", 144_000, "5.17 Metal(n=2-5)", "min. Metal(n) area (nm2)"),
    ("Mn.e", 240, "5.17 Metal(n=2-5)", "min. Metal(n) space beside a line wider than 0.39 um over a parallel run above 1 um"),
    ("Mn.f", 600, "5.17 Metal(n=2-5)", "min. Metal(n) space beside a line wider than 10 um over a parallel run above 10 um"),
    ("V1.a", 190, "5.19 Via1", "min. and max. Via1 width"),
    ("V1.b", 220, "5.19 Via1", "min. Via1 space"),
    ("V1.c", 10, "5.19 Via1", "min. Metal1 enclosure of Via1"),
    ("V1.c1", 50, "5.19 Via1", "min. Metal1 endcap enclosure of Via1"),
    ("Vn.a", 190, "5.20 Via(n=2-4)", "min. and max. Via(n) width"),
    ("Vn.b", 220, "5.20 Via(n=2-4)", "min. Via(n) space"),
    ("Vn.c", 5, "5.20 Via(n=2-4)", "min. Metal(n) enclosure of Via(n)"),
    ("Vn.c1", 50, "5.20 Via(n=2-4)", "min. Metal(n) endcap enclosure of Via(n)"),
    ("TV1.a", 420, "5.21 TopVia1", "min. and max. TopVia1 width"),
    ("TV1.b", 420, "5.21 TopVia1", "min. TopVia1 space"),
    ("TV1.c", 100, "5.21 TopVia1", "min. Metal5 enclosure of TopVia1"),
    ("TV1.d", 420, "5.21 TopVia1", "min. TopMetal1 enclosure of TopVia1"),
    ("TM1.a", 1640, "5.22 TopMetal1", "min. TopMetal1 width"),
    ("TM1.b", 1640, "5.22 TopMetal1", "min. TopMetal1 space or notch"),
    # MIM.a, b, e, f and g are missing from the rule document, and are taken from the kit's maximal deck
    ("MIM.a", 1140, "6.11 MIM", "min. MIM width"),
    ("MIM.b", 600, "6.11 MIM", "min. MIM space"),
    ("MIM.c", 600, "6.11 MIM", "min. Metal5 enclosure of MIM"),
    ("MIM.d", 360, "6.11 MIM", "min. MIM enclosure of TopVia1"),
    ("MIM.e", 600, "6.11 MIM", "min. TopMetal1 space to MIM"),
    ("MIM.f", 1_300_000, "6.11 MIM", "min. MIM area per device (nm2)"),
    ("MIM.g", 5_625_000_000, "6.11 MIM", "max. MIM area per device (nm2)"),
    # numbered as in Rev. 0.3 of the layout rules
    ("nmosi.b", 1240, "6.5 nmosi and nmosiHV", "min. nBuLay enclosure of isolated p-well Activ"),
    ("nmosi.c", 390, "6.5 nmosi and nmosiHV", "min. NWell space to isolated p-well Activ"),
    ("nmosi.d", 620, "6.5 nmosi and nmosiHV", "min. NWell and nBuLay width of the unbroken ring"),
    ("TM2.bR", 5000, "5.25 TopMetal2", "min. TopMetal2 space beside a line wider than 5 um over a parallel run above 50 um"),
    ("LU.b", 20_000, "7.2 Latch-up Guidelines", "max. space from N+Activ in PWell to a pSD-PWell tie"),
)


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"{name} is not a rule of the SG13G2 layout rules") from None


def check_grid(value, what):
    grid = rule("grid")
    if value % grid:
        raise RuleError("grid", f"{what} of {value} nm is off the {grid} nm drawing grid "
                        f"({RULES['grid'].section})")
    return value


def check_min(value, name, what):
    limit = rule(name)
    if value < limit:
        raise RuleError(name, f"{what} of {value} nm is below the minimum of {limit} nm "
                        f"({RULES[name].section}: {RULES[name].text})")
    return value
