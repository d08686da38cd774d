import argparse
import importlib
import sys

from nousel.rules.base import CheckError, Top

CHECKS = ("latchup", "wide_spacing", "guard_ring")

# exit status
PASSED, VIOLATION, NOT_RUN = 0, 1, 2


def judge(name, top):
    return importlib.import_module(f"nousel.rules.{name}").judge(top)


def main(arguments=None, rules=None, program="rules"):
    parser = argparse.ArgumentParser(prog=f"python -m nousel.rules{'' if rules is None else '.' + rules[0]}")
    if rules is None:
        parser.add_argument("--rule", action="append", choices=CHECKS,
                            help="a rule to run, repeated for more (default: all)")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell of each file)")
    parser.add_argument("gds", nargs="+", help="GDS files")
    options = parser.parse_args(arguments)
    names = list(dict.fromkeys(rules or options.rule or CHECKS))

    status = PASSED
    for path in options.gds:
        try:
            top = Top(path, options.cell)
        except CheckError as error:
            print(f"{program}: {error}", file=sys.stderr)
            status = NOT_RUN
            continue
        except Exception as error:
            print(f"{program}: {path}: could not be read ({type(error).__name__}: {error})", file=sys.stderr)
            status = NOT_RUN
            continue

        for name in names:
            # a check that crashes has not passed, and the other checks still run
            try:
                result = judge(name, top)
            except Exception as error:
                print(f"{program}: {name} crashed on {path} {top.name} ({type(error).__name__}: {error})",
                      file=sys.stderr)
                status = NOT_RUN
                continue
            print("\n".join(result.lines()), flush=True)
            if not result.passed and status == PASSED:
                status = VIOLATION
    return status
