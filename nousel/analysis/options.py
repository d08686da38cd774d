import argparse
import math
import os
from pathlib import Path


def nanoseconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in ns") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in ns")
    return value


def parser(prog, error):
    """An argument parser that raises the post script's own error instead of exiting."""

    class Parser(argparse.ArgumentParser):
        def error(self, message):
            usage = " ".join(self.format_usage().split()[1:])
            raise error(f"{message} (usage: {usage})")

    return Parser(prog=prog)


def data_file(given, name, error):
    """The data file given on the command line, or NAME in the run folder that signoff names."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("SIGNOFF_DIR is not set and no --data was given")
    return Path(folder) / name
