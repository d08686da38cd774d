import json
import re
from dataclasses import dataclass
from pathlib import Path

CAUGHT = re.compile(r"^caught by (?P<check>[A-Za-z_]+)(?::(?P<item>[^:\s][^:]*?))?(?::\s|$)")
# a fault with its own command is caught when that command fails and prints what the fault names
COMMAND = re.compile(r"^the command exited with (?P<code>[1-9]\d*) and printed '(?P<said>.+)'$")


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class FaultResult:
    name: str
    status: str
    text: str
    check: str = None
    item: str = None
    pending: str = None

    @property
    def caught(self):
        return self.check is not None


def load_report(path):
    """report.json of a sign-off run, which must hold a faults check that ran."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such report; run signoff first") from None
    except OSError as failure:
        raise RecordError(f"{path}: cannot read: {failure.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise RecordError(f"{path}: not a JSON report ({failure})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise RecordError(f"{path}: the report holds no checks")
    if "faults" in (report.get("not_run") or []):
        raise RecordError(f"{path}: the faults check was not run")
    faults = report["checks"].get("faults")
    if not isinstance(faults, dict) or not isinstance(faults.get("items"), list):
        raise RecordError(f"{path}: the report holds no faults check")
    return report


def fault_results(report, where="report"):
    """Every fault item of the report, with the check that caught it where one did."""
    results = []
    for index, item in enumerate(report["checks"]["faults"]["items"]):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise RecordError(f"{where}: fault item {index + 1} lacks a name, status or text")
        match = CAUGHT.match(item["text"])
        command = COMMAND.match(item["text"])
        if command:
            match = {"check": "command", "item": f"exit {command['code']}, printed '{command['said']}'"}
        status = item["status"]
        if status == "pass" and not match:
            raise RecordError(f"{where}: fault {item['name']} passed, but its text does not say what caught "
                              f"it: {item['text']!r}")
        if status != "pass" and match:
            raise RecordError(f"{where}: fault {item['name']} is {status}, but its text says it was caught")
        if status not in ("pass", "fail", "open"):
            raise RecordError(f"{where}: fault {item['name']} has the unknown status {status!r}")
        check, found = (match["check"], match["item"]) if match else (None, None)
        results.append(FaultResult(item["name"], status, item["text"], check, found, item.get("pending")))
    return results
