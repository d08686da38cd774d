import argparse
import sys
from pathlib import Path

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
    lines = text.splitlines()
    if MARK in lines:
        start, stop = lines.index(MARK), lines.index(END)
        lines[start:stop + 1] = ["LOADS"]
    if lines.count("LOADS") != 1:
        raise ValueError("the deck has no single LOADS line or block of cell loads")
    index = lines.index("LOADS")
    lines[index:index + 1] = loads()
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m nousel.benches.wordline")
    parser.add_argument("--check", action="store_true", help="fail if the deck differs from what would be written")
    args = parser.parse_args(arguments)
    text = DECK.read_text()
    new = render(text)
    if args.check:
        if new != text:
            print(f"{DECK} is not as written by nousel.benches.wordline", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
