import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, *arguments, folder=None, supply=None):
    """A nousel command as signoff starts it, with only the SIGNOFF_ variables given here."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def assert_no_figure(result, message, program=None):
    """A command that failed, printed no figure and named the cause."""
    assert result.returncode == 1
    assert result.stdout == ""
    if program:
        assert result.stderr.startswith(f"{program}: ")
    assert message in result.stderr
