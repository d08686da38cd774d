import importlib

from nousel.rules.base import CheckError, Result, Top, Violation
from nousel.rules.command import CHECKS
from nousel.rules.limits import LIMITS


def check(name, path, cell=None):
    """Runs one rule on a cell of a GDS file and returns its Result; CheckError if it cannot run."""
    if name not in CHECKS:
        raise ValueError(f"{name} is not a rule of nousel.rules (one of {', '.join(CHECKS)})")
    return importlib.import_module(f"nousel.rules.{name}").judge(Top(path, cell))


__all__ = ["CHECKS", "CheckError", "LIMITS", "Result", "Top", "Violation", "check"]
