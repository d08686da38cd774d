import sys
from pathlib import Path

from nousel.benches import replace_block, write_or_check

DECKS = [Path(__file__).resolve().parents[2] / "benches" / "tile_smoke.sp"]
MARK = "* checkerboard, written by python -m nousel.benches.tile"
END = "* end of checkerboard"
ROWS = COLUMNS = 8
WORD = ((3, 1), (3, 5))


def checkerboard(skip=WORD):
    """Initial levels of every cell of the tile but the accessed word, dn high where row + column is odd."""
    lines = [MARK]
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) in skip:
                continue
            high, low = ("dn", "dnb") if (row + column) % 2 else ("dnb", "dn")
            lines.append(f".ic v(xdut.xc{row}_{column}.{high})={{vdd}} v(xdut.xc{row}_{column}.{low})=0")
    lines.append(END)
    return lines


def render(text):
    return replace_block(text, MARK, END, checkerboard())


def main(arguments=None):
    return write_or_check(DECKS, render, "nousel.benches.tile", arguments)


if __name__ == "__main__":
    sys.exit(main())
