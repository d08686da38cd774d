import argparse
import sys
from pathlib import Path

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
    lines = text.splitlines()
    if MARK in lines and END in lines:
        start, stop = lines.index(MARK), lines.index(END)
        if start < stop:
            lines[start:stop + 1] = ["LOADS"]
    if lines.count("LOADS") != 1:
        raise ValueError("the deck has no single LOADS line or block of cell loads")
    index = lines.index("LOADS")
    lines[index:index + 1] = loads()
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.benches.cal")
    parser.add_argument("--check", action="store_true", help="fail if a deck differs from what would be written")
    args = parser.parse_args(arguments)

    status = 0
    for deck in DECKS:
        try:
            text = deck.read_text()
            new = render(text)
        except (OSError, ValueError) as error:
            print(f"cal: {deck}: {error}", file=sys.stderr)
            status = 1
            continue
        if args.check:
            if new != text:
                print(f"cal: {deck} is not as written by nousel.benches.cal", file=sys.stderr)
                status = 1
        else:
            deck.write_text(new)
    return status


if __name__ == "__main__":
    sys.exit(main())
