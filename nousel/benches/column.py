import sys
from pathlib import Path

from nousel.benches import replace_block, write_or_check

BENCHES = Path(__file__).resolve().parents[2] / "benches"
COLUMNS = 8
# The sense bench loads only the sensed columns. The pass gates of the other groups are off, so
# their cells do not reach the data lines, and each of its 200 mismatch runs holds 16 cells, not 64.
DECKS = {BENCHES / "sense.sp": (0, 4), BENCHES / "column_write.sp": tuple(range(COLUMNS)),
         BENCHES / "column_read.sp": tuple(range(COLUMNS))}
MARK = "* cell loads, written by python -m nousel.benches.column"
END = "* end of cell loads"
GROUPS = 4
ROWS = 8
ACCESSED = 0


def group(column):
    return column % GROUPS


def stored_high(row, column):
    """Checkerboard of the cells that the deck does not set: dn high where True."""
    return (row + column) % 2 == 0


def loads(columns=tuple(range(COLUMNS))):
    """Eight cells on the bitline pair of each listed column; row 0 takes wl0 and the others wlu,
    and every cell the CAL line of its group.

    The deck sets row 0 of columns 0 and 4 and defines the parameter one: xc0_0 holds one and
    xc0_4 its complement. The other cells of each of both columns hold the complement of the
    accessed cell there, which leaks against a read.
    """
    lines = [MARK]
    for row in range(ROWS):
        wordline = "wl0" if row == ACCESSED else "wlu"
        for column in columns:
            lines.append(f"xc{row}_{column} bl{column} blb{column} {wordline} cal{group(column)} vdd vss bitcell8t")
    lines.append("* the complement of the accessed cells in their columns, a checkerboard elsewhere")
    for row in range(ROWS):
        for column in columns:
            if column in (0, GROUPS):
                if row != ACCESSED:
                    cell = f"xc{row}_{column}"
                    high, low = ("(1-one)", "one") if column == 0 else ("one", "(1-one)")
                    lines.append(f".ic v({cell}.dn)={{{high}*vdd}} v({cell}.dnb)={{{low}*vdd}}")
                continue
            high, low = ("dn", "dnb") if stored_high(row, column) else ("dnb", "dn")
            lines.append(f".ic v(xc{row}_{column}.{high})={{vdd}} v(xc{row}_{column}.{low})=0")
    lines.append(END)
    return lines


def render(columns):
    return lambda text: replace_block(text, MARK, END, loads(columns))


def main(arguments=None):
    renders = {deck: render(columns) for deck, columns in DECKS.items()}
    return write_or_check(list(DECKS), renders, "nousel.benches.column", arguments)


if __name__ == "__main__":
    sys.exit(main())
