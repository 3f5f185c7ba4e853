"""Facts read from the sky130 kit at run time: Liberty conventions, cell sizes, model paths."""

import hashlib
import os
import re
import shlex
from pathlib import Path

from .errors import BenchError

HD = "sky130A/libs.ref/sky130_fd_sc_hd"
CONVENTION_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"

# header attributes copied into every Liberty we write
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


class KitError(BenchError, RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def expand(path):
    """A configured path with $PDK_ROOT and other variables filled in."""
    text = os.path.expandvars(str(path))
    if "$" in text:
        raise KitError(f"unset variable in path {path}")
    return Path(text)


def liberty_path(corner=CONVENTION_LIBRARY.split("__")[1]):
    return pdk_root() / HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def _header(text):
    """The library group's text up to its first cell."""
    start = text.find("library")
    end = text.find("cell (", start)
    if start < 0:
        raise KitError("no library group")
    return text[start:end if end > 0 else len(text)]


def conventions(path=None):
    """Thresholds, slew derate and units from the header of the kit's hd Liberty.

    Returns {attribute: value}, numbers as floats, units as strings, and
    capacitive_load_unit as (scale, unit)."""
    path = Path(path) if path else liberty_path()
    try:
        header = _header(path.read_text())
    except OSError as error:
        raise KitError(f"cannot read the kit's Liberty {path}: {error.strerror}") from None
    found = {}
    for name in THRESHOLDS:
        match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", header, re.M)
        if not match:
            raise KitError(f"{path.name}: header has no {name}")
        found[name] = float(match[1])
    for name in UNITS:
        match = re.search(rf'^\s*{name}\s*:\s*"([^"]+)"\s*;', header, re.M)
        if not match:
            raise KitError(f"{path.name}: header has no {name}")
        found[name] = match[1]
    match = re.search(r'^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', header, re.M)
    if not match:
        raise KitError(f"{path.name}: header has no capacitive_load_unit")
    found["capacitive_load_unit"] = (float(match[1]), match[2])
    _check_units(found, path.name)
    return found


def _check_units(found, name):
    """The bench computes in ns, pF, V, mA, nW and kohm, so other units stop the run."""
    expected = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW"}
    for key, unit in expected.items():
        if found[key] != unit:
            raise KitError(f"{name}: {key} is {found[key]}, the bench works in {unit}")
    scale, unit = found["capacitive_load_unit"]
    if scale != 1.0 or unit.lower() != "pf":
        raise KitError(f"{name}: capacitive_load_unit is {scale:g} {unit}, the bench works in 1 pf")


def cell_area(cell, lef=None):
    """Width times height of the cell's SIZE in the kit's hd LEF, in um2."""
    lef = Path(lef) if lef else pdk_root() / HD / "lef" / "sky130_fd_sc_hd.lef"
    try:
        text = lef.read_text()
    except OSError as error:
        raise KitError(f"cannot read {lef}: {error.strerror}") from None
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef.name} has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"{lef.name}: macro {cell} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


# .include FILE, .inc FILE, .lib FILE SECTION and the section opener .lib SECTION
_REFERENCE = re.compile(r"^\s*\.(include|inc|lib)(?:\s+(.*?))?\s*$", re.I)


def _references(path, text):
    """(line number, name) for every file named in a model file, in every section."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = _REFERENCE.match(line)
        if not match:
            continue
        directive = match[1].lower()
        try:
            words = shlex.split(match[2] or "")
        except ValueError as error:
            raise KitError(f"{path} line {number}: cannot read {line.strip()!r}: {error}") from None

        if directive == "lib" and len(words) == 1:
            continue
        expected = 2 if directive == "lib" else 1
        if len(words) != expected:
            raise KitError(f"{path} line {number}: cannot read {line.strip()!r}")
        found.append((number, words[0]))
    return found


def model_digest(path):
    """SHA-256 over a model file and every file it includes, and the sorted list of those files.

    Every file is hashed under its path relative to the top file's folder, so a
    copy of the kit elsewhere gives the same digest."""
    top = Path(os.path.normpath(os.path.abspath(path)))
    try:
        contents = {top: top.read_bytes()}
    except OSError as error:
        raise KitError(f"cannot read model file {top}: {error.strerror}") from None

    # walk the includes
    pending = [top]
    while pending:
        parent = pending.pop()
        text = contents[parent].decode("latin-1")
        for number, name in _references(parent, text):
            target = Path(os.path.normpath(parent.parent / name))
            if target in contents:
                continue
            try:
                contents[target] = target.read_bytes()
            except OSError as error:
                raise KitError(f"cannot read {target}, named in {parent} line {number}: "
                               f"{error.strerror}") from None
            pending.append(target)

    # hash in path order
    digest = hashlib.sha256()
    keyed = sorted((Path(os.path.relpath(file, top.parent)).as_posix(), data) for file, data in contents.items())
    for key, data in keyed:
        digest.update(f"{key}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest(), sorted(contents)
