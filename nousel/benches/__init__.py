import argparse
import sys


def replace_block(text, mark, end, block):
    """The deck with its marked block, or its single LOADS line, replaced by BLOCK (a list of lines)."""
    lines = text.splitlines()
    if mark in lines and end in lines:
        start, stop = lines.index(mark), lines.index(end)
        if start < stop:
            lines[start:stop + 1] = ["LOADS"]
    if lines.count("LOADS") != 1:
        raise ValueError("the deck has no single LOADS line or block of cell loads")
    index = lines.index("LOADS")
    lines[index:index + 1] = block
    return "\n".join(lines) + "\n"


def write_or_check(decks, render, prog, arguments=None):
    """Rewrite each deck, or with --check fail when one differs from what would be written.

    render turns a deck's text into the new text, or maps each deck to its own such function.
    """
    parser = argparse.ArgumentParser(prog=f"python -m {prog}")
    parser.add_argument("--check", action="store_true", help="fail if a deck differs from what would be written")
    options = parser.parse_args(arguments)

    status = 0
    for deck in decks:
        try:
            text = deck.read_text()
            new = render[deck](text) if isinstance(render, dict) else render(text)
        except (OSError, ValueError) as error:
            print(f"{deck}: {error}", file=sys.stderr)
            status = 1
            continue
        if options.check:
            if new != text:
                print(f"{deck} is not as written by {prog}", file=sys.stderr)
                status = 1
        else:
            deck.write_text(new)
    return status
