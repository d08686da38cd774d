from dataclasses import dataclass

from nousel.tech import RULES


@dataclass(frozen=True)
class Limit:
    rule: str
    layers: tuple
    wider_than: int | None
    run_above: int | None
    citation: str

    @property
    def value(self):
        return RULES[self.rule].value


METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

# widths and runs in nm that a line must exceed before its wide-line space applies;
# the spaces and the LU.b distance themselves come from nousel.tech
LIMITS = {
    "M1.e": Limit("M1.e", ("Metal1",), 300, 1000, "SG13G2 Layout Rules, section 5.16 Metal1"),
    "M1.f": Limit("M1.f", ("Metal1",), 10_000, 10_000, "SG13G2 Layout Rules, section 5.16 Metal1"),
    "Mn.e": Limit("Mn.e", METALS, 390, 1000, "SG13G2 Layout Rules, section 5.17 Metal(n=2-5)"),
    "Mn.f": Limit("Mn.f", METALS, 10_000, 10_000, "SG13G2 Layout Rules, section 5.17 Metal(n=2-5)"),
    "TM2.bR": Limit("TM2.bR", ("TopMetal2",), 5000, 50_000, "SG13G2 Layout Rules, section 5.25 TopMetal2"),
    "LU.b": Limit("LU.b", (), None, None, "SG13G2 Layout Rules, section 7.2 Latch-up Guidelines"),
}

WIDE_LINE_RULES = [limit for limit in LIMITS.values() if limit.wider_than is not None]
