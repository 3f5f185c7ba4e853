"""The pending list: print it and fail when an accuracy gate stands in it."""

import argparse
import json
import re
import sys
from pathlib import Path

from . import config
from .config import ROOT

PENDING = ROOT / "signoff" / "pending"
KNOWN_OMISSIONS = ROOT / "configs" / "known_omissions.toml"
# a cell that a Liberty leaves out, as signoff's liberty check names it
PRESENT = re.compile(r"(?P<cell>[^/:]+)/(?P<corner>[^/:]+)/present")
ROW = re.compile(r"(?P<key>\S+) {2,}(?P<reason>\S.*)")
GATE_CHECKS = ("reference", "arcs")
GATE_SPEC_ROWS = ("kit_median", "unseen", "timed_path", "playback", "between")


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


def known_omissions(path=KNOWN_OMISSIONS):
    """{(use case, cell): (arc, error)} of the accepted misses of the unseen-point gate."""
    path = Path(path)
    entries = config._load(path)  # a ConfigError is a ValueError
    if unknown := sorted(set(entries) - {"omission"}):
        raise ValueError(f"{path}: unknown key {unknown[0]}")
    if not isinstance(entries.get("omission", []), list):
        raise ValueError(f"{path}: omission must be a list of tables")
    found = {}
    for number, entry in enumerate(entries.get("omission", []), 1):
        if not isinstance(entry, dict) or set(entry) != {"use_case", "cell", "arc", "error"} or not all(
                isinstance(value, str) and value for value in entry.values()):
            raise ValueError(f"{path}: omission number {number} must have use_case, cell, arc and error, each a "
                             "non-empty string, and no other key")
        if (entry["use_case"], entry["cell"]) in found:
            raise ValueError(f"{path}: {entry['cell']} in {entry['use_case']} is listed twice")
        found[entry["use_case"], entry["cell"]] = (entry["arc"], entry["error"])
    return found


def present_rows(found):
    """{(corner, cell): key} of the rows of cells that a Liberty leaves out: NAME:liberty:CELL/CORNER/present."""
    present = {}
    for key, _ in found:
        name, check, *item = key.split(":")
        match = PRESENT.fullmatch(":".join(item))
        if check == "liberty" and match:
            present[match["corner"], match["cell"]] = key
    return present


def omission_problems(found, omissions):
    """A message for each left-out cell's row without a known omission, and each known omission without its row."""
    present = present_rows(found)
    messages = [f"{key}: no known omission of {cell} in {corner}"
                for (corner, cell), key in sorted(present.items()) if (corner, cell) not in omissions]
    messages += [f"known omission of {cell} in {use_case} ({arc}) has no pending row "
                 f"NAME:liberty:{cell}/{use_case}/present"
                 for (use_case, cell), (arc, _) in sorted(omissions.items()) if (use_case, cell) not in present]
    return messages


def open_problems(report_path, omissions):
    """Why a signoff report may not stand as CI's verdict: every failed item must be a left-out cell's liberty item
    that is pending and matches a known omission, one for one. A PASS report has none."""
    try:
        report = json.loads(Path(report_path).read_text())
        verdict, checks = report["verdict"], report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return [f"{report_path}: cannot read the signoff report ({error})"]
    if verdict == "PASS":
        return []
    if verdict != "OPEN":
        return [f"{report_path}: signoff ended {verdict}, which CI never accepts"]
    if not isinstance(checks, dict) or not all(isinstance(check, dict) and isinstance(check.get("items", []), list)
                                               and all(isinstance(item, dict) for item in check.get("items", []))
                                               for check in checks.values()):
        return [f"{report_path}: the signoff report's checks are not a table of checks with lists of items"]
    messages, matched = [], set()
    for name, check in checks.items():
        for item in check.get("items", []):
            if item.get("status") in ("pass", "na", "n/a"):
                continue
            match = PRESENT.fullmatch(str(item.get("name", "")))
            if name != "liberty" or not match or not item.get("pending"):
                messages.append(f"{name} {item.get('name')}: {item.get('status')}, and not a left-out cell's pending "
                                f"liberty item")
            elif (match["corner"], match["cell"]) not in omissions:
                messages.append(f"{name} {item.get('name')}: {match['cell']} is left out of {match['corner']} but is "
                                "no known omission")
            else:
                matched.add((match["corner"], match["cell"]))
    messages += [f"known omission of {cell} in {use_case} ({arc}) is not open in the signoff report"
                 for (use_case, cell), (arc, _) in sorted(omissions.items()) if (use_case, cell) not in matched]
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clvtbench pending")
    parser.add_argument("path", nargs="?", default=PENDING)
    parser.add_argument("--omissions", default=KNOWN_OMISSIONS)
    parser.add_argument("--signoff", help="a signoff report.json whose OPEN verdict must rest on known omissions only")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = Path(arguments.path)
    try:
        found = rows(path)
        omissions = known_omissions(arguments.omissions)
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
    omitted = omission_problems(found, omissions)
    opened = open_problems(arguments.signoff, omissions) if arguments.signoff else []
    for message in messages + omitted + opened:
        print(f"FAIL {message}")
    verdict = "FAIL" if messages or omitted or opened else "ok"
    print(f"pending rows: {len(found)}, accuracy gates among them: {len(messages)}, left-out cells without their known "
          f"omission or the reverse: {len(omitted)}" + (f", signoff report items not accepted: {len(opened)}"
                                                        if arguments.signoff else "") + f", {verdict}")
    return 1 if messages or omitted or opened else 0


if __name__ == "__main__":
    sys.exit(main())
