import sys
from pathlib import Path

from nousel.benches import replace_block, write_or_check

DECK = Path(__file__).resolve().parents[2] / "benches" / "wordline.sp"
MARK = "* cell loads, written by python -m nousel.benches.wordline"
END = "* end of cell loads"
ROWS = 8
COLUMNS = 8
SELECTED = 3


def loads():
    lines = [MARK]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xc{row}_{column} bl bl wl{row} cal vdd vss bitcell8t")
    lines.append("* the selected row holds both values")
    for column in range(COLUMNS):
        high, low = ("dn", "dnb") if column % 2 == 0 else ("dnb", "dn")
        lines.append(f".ic v(xc{SELECTED}_{column}.{high})={{vdd}} v(xc{SELECTED}_{column}.{low})=0")
    lines.append(END)
    return lines


def render(text):
    return replace_block(text, MARK, END, loads())


def main(arguments=None):
    return write_or_check([DECK], render, "nousel.benches.wordline", arguments)


if __name__ == "__main__":
    sys.exit(main())
