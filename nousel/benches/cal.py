import sys
from pathlib import Path

from nousel.benches import replace_block, write_or_check

BENCHES = Path(__file__).resolve().parents[2] / "benches"
DECKS = (BENCHES / "cal.sp", BENCHES / "write_pulse_cal.sp")
MARK = "* cell loads, written by python -m nousel.benches.cal"
END = "* end of cell loads"
GROUPS = 4
ROWS = 8
COLUMNS = 8


def group(column):
    """CAL line of a tile column: group k drives columns k and k + 4."""
    return column % GROUPS


def loads():
    lines = [MARK]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xc{row}_{column} load_bl load_bl load_wl cal{group(column)} vdd vss bitcell8t")
    lines.append("* every CAL line holds eight cells of each value")
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("dn", "dnb") if (row + column) % 2 == 0 else ("dnb", "dn")
            lines.append(f".ic v(xc{row}_{column}.{high})={{vdd}} v(xc{row}_{column}.{low})=0")
    lines.append(END)
    return lines


def render(text):
    return replace_block(text, MARK, END, loads())


def main(arguments=None):
    return write_or_check(DECKS, render, "nousel.benches.cal", arguments)


if __name__ == "__main__":
    sys.exit(main())
