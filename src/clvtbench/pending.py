"""The pending list: print it and fail when an accuracy gate stands in it."""

import re
import sys
from pathlib import Path

from .config import ROOT

PENDING = ROOT / "signoff" / "pending"
ROW = re.compile(r"(?P<key>\S+) {2,}(?P<reason>\S.*)")
GATE_CHECKS = ("reference", "arcs")
GATE_SPEC_ROWS = ("kit_median", "unseen", "timed_path", "playback")


def rows(path=PENDING):
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.rstrip()
        if not line or line.lstrip().startswith("#"):
            continue
        match = ROW.fullmatch(line)
        fields = match["key"].split(":") if match else []
        if not match or len(fields) < 2 or not all(fields) or not re.search("[A-Za-z]", match["reason"]):
            raise ValueError(f"{path}:{number}: not a row of a key, two spaces and a reason: {line!r}")
        found.append((match["key"], match["reason"]))
    return found


def gate(key):
    """The accuracy gate a key stands for, or None."""
    name, check, *item = key.split(":")
    check = check.lower()
    item = ":".join(item).lower()
    if name == "unbuilt":
        return None
    if check in GATE_CHECKS:
        return f"signoff check {check}"

    # A spec row with no item would hold every row of the spec, gates included.
    if check == "spec" and not item:
        return "every spec row"
    if check == "spec" and item.startswith(GATE_SPEC_ROWS):
        return f"spec row {item}"
    return None


def problems(found):
    messages = []
    for key, reason in found:
        what = gate(key)
        if what:
            messages.append(f"{key}: {what} is an accuracy gate and must never be pending")
    return messages


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else PENDING
    try:
        found = rows(path)
    except FileNotFoundError:
        print(f"FAIL {path}: no pending list")
        return 1
    except (OSError, ValueError) as error:
        print(f"FAIL {error}")
        return 1

    width = max((len(key) for key, reason in found), default=0)
    for key, reason in found:
        print(f"{key:<{width}}  {reason}")

    messages = problems(found)
    for message in messages:
        print(f"FAIL {message}")
    verdict = "FAIL" if messages else "ok"
    print(f"pending rows: {len(found)}, accuracy gates among them: {len(messages)}, {verdict}")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
