"""Configurations, corners, cells and their arcs, read from configs/."""

import dataclasses
import hashlib
import json
import math
import tomllib
from pathlib import Path

from . import arcs
from .errors import BenchError

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ROOT / "configs"
CONFIGURATION_KEYS = {"name": str, "model_file": str, "section": str, "method": str, "reltol": float}
METHODS = ("trap", "gear")
SENSES = ("negative_unate", "positive_unate", "non_unate")


class ConfigError(BenchError, ValueError):
    pass


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


_KINDS = {
    "a string": lambda value: isinstance(value, str),
    "a number": _is_number,
    "an integer": _is_integer,
    "a table": lambda value: isinstance(value, dict),
    "a list of numbers": lambda value: isinstance(value, list) and all(_is_number(item) for item in value),
    "a list of strings": lambda value: isinstance(value, list) and all(isinstance(item, str) for item in value),
    "a list of tables": lambda value: isinstance(value, list) and all(isinstance(item, dict) for item in value),
    "a list": lambda value: isinstance(value, list) and bool(value),
}
_POSITIVE = ("positive", lambda value: 0 < value < math.inf)
_MISSING = object()


def _described(value):
    """A TOML value as the file's reader would name it, for example "the string '8'"."""
    if isinstance(value, bool):
        return f"the boolean {str(value).lower()}"
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, (int, float)):
        return f"the number {value}"
    if isinstance(value, dict):
        return "a table"
    return f"the {type(value).__name__} {value!r}"


def _get(path, table, where, key, kind, unit="", rule=None, default=_MISSING):
    """table[key], which must be of a kind in _KINDS and pass rule, a (wording, test) pair."""
    if key not in table:
        if default is _MISSING:
            raise ConfigError(f"{path}: " + (f"{where} " if where else "") + f"has no {key} ({kind}{unit})")
        return default
    value = table[key]
    if not _KINDS[kind](value):
        expected = kind + unit
    elif rule and not rule[1](value):
        expected = rule[0]
    else:
        return value
    raise ConfigError(f"{path}: {f'{where} {key}'.strip()} must be {expected}, not {_described(value)}")


@dataclasses.dataclass(frozen=True)
class Configuration:
    """The things whose change the bench measures."""

    name: str
    model_file: str
    section: str
    method: str
    reltol: float

    @property
    def hash(self):
        """First 12 hex digits of the SHA-256 of the fields, name aside."""
        fields = {key: value for key, value in dataclasses.asdict(self).items() if key != "name"}
        text = json.dumps(fields, sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()[:12]

    @property
    def run_name(self):
        return f"{self.name}-{self.hash}"


def configuration(path=CONFIGS / "reference.toml"):
    table = _load(path)
    unknown = set(table) - set(CONFIGURATION_KEYS)
    missing = set(CONFIGURATION_KEYS) - set(table)
    if unknown or missing:
        raise ConfigError(f"{path}: " + "; ".join(
            [f"unknown key {key}" for key in sorted(unknown)] + [f"missing key {key}" for key in sorted(missing)]))
    for key, kind in CONFIGURATION_KEYS.items():
        if kind is float and isinstance(table[key], int):
            table[key] = float(table[key])
        if not isinstance(table[key], kind):
            raise ConfigError(f"{path}: {key} must be a {kind.__name__}")
    if table["method"] not in METHODS:
        raise ConfigError(f"{path}: method {table['method']} is not one of {', '.join(METHODS)}")
    if not 0 < table["reltol"] < 0.1:
        raise ConfigError(f"{path}: reltol {table['reltol']} is out of range")
    return Configuration(**table)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    kit_reference: str = ""
    use_case: str = ""


def corners(path=CONFIGS / "corners.toml"):
    found = []
    for number, entry in enumerate(_get(path, _load(path), "", "corner", "a list of tables", default=[]), 1):
        name = _get(path, entry, f"corner number {number}", "name", "a string")
        where = f"corner {name}"
        keys = [field.name for field in dataclasses.fields(Corner)]
        unknown = sorted(set(entry) - set(keys))
        if unknown:
            raise ConfigError(f"{path}: {where} has an unknown key {unknown[0]} (a corner takes {', '.join(keys)})")
        section = _get(path, entry, where, "section", "a string")
        vdd = _get(path, entry, where, "vdd", "a number", " of volts",
                   ("between 0.5 and 2.5 V", lambda value: 0.5 < value < 2.5))
        temp = _get(path, entry, where, "temp", "a number", " of degrees Celsius",
                    ("between -60 and 175 C", lambda value: -60 <= value <= 175))
        extras = [_get(path, entry, where, key, "a string", default="") for key in ("kit_reference", "use_case")]
        found.append(Corner(name, section, float(vdd), float(temp), *extras))
    if not found:
        raise ConfigError(f"{path}: no [[corner]]")
    return found


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    sides: tuple  # tuple of tuples of (pin, level)

    def side_names(self):
        return [arcs.side_name(dict(side)) for side in self.sides]


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    output: str
    function: str
    max_load: float
    arcs: tuple

    @property
    def netlist(self):
        return ROOT / "cells" / f"{self.name}.spice"


@dataclasses.dataclass(frozen=True)
class Grid:
    """The base grid (the slew index of every cell and each cell's load index) and the points that each cell's
    tables add to it. The use cases fit and judge on the base grid, and the NLDM tables take the cell's index."""

    slews: tuple
    loads: dict  # cell name: tuple of loads
    first_window: float
    added_slews: dict = dataclasses.field(default_factory=dict)  # cell name: tuple of slews
    added_loads: dict = dataclasses.field(default_factory=dict)  # cell name: tuple of loads

    def cell_slews(self, name):
        """The slew index of a cell's tables."""
        return tuple(sorted(self.slews + self.added_slews.get(name, ())))

    def cell_loads(self, name):
        """The load index of a cell's tables."""
        return tuple(sorted(self.loads[name] + self.added_loads.get(name, ())))

    @property
    def capacitance_slew(self):
        """The input slew at which pin capacitance is taken: the middle of the base slew index."""
        return self.slews[len(self.slews) // 2]


def geometric(first, last, points):
    if not _is_integer(points) or points < 2 or not 0 < first < last < math.inf:
        raise ConfigError(f"cannot space {points!r} points from {first} to {last}")
    ratio = (last / first) ** (1 / (points - 1))
    return tuple(float(f"{first * ratio ** index:.6g}") for index in range(points))


def cells(path=CONFIGS / "cells.toml", names=None):
    table = _get(path, _load(path), "", "cell", "a table", default={})
    found = []
    for name in table:
        if names and name not in names:
            continue
        entry = _get(path, table, "cell", name, "a table")
        where = f"cell {name}"
        ports = tuple(_get(path, entry, where, "ports", "a list of strings"))
        output = _get(path, entry, where, "output", "a string", rule=("one of its ports", lambda value: value in ports))
        function = _get(path, entry, where, "function", "a string")
        max_load = float(_get(path, entry, where, "max_load", "a number", " of pF", _POSITIVE))
        supplies = ("VGND", "VNB", "VPB", "VPWR")
        inputs = tuple(port for port in ports if port not in supplies and port != output)

        # arcs and their side states
        timing = []
        for number, arc in enumerate(_get(path, entry, where, "arc", "a list of tables"), 1):
            pin = _get(path, arc, f"{where} arc number {number}", "pin", "a string")
            arc_where = f"{where} arc {pin}"
            sense = _get(path, arc, arc_where, "sense", "a string",
                         rule=(f"one of {', '.join(SENSES)}", lambda value: value in SENSES))
            sides = []
            for side in _get(path, arc, arc_where, "sides", "a list of tables", rule=("a non-empty list", bool)):
                binary = all(_is_integer(level) and level in (0, 1) for level in side.values())
                if set(side) != set(inputs) - {pin} or not binary:
                    raise ConfigError(f"{path}: {arc_where} side state {side} in sides "
                                      "must set each other input to 0 or 1")
                sides.append(tuple(sorted(side.items())))
            try:
                derived = arcs.sense(function, pin, [dict(side) for side in sides])
            except arcs.ArcError as error:
                raise ConfigError(f"{path}: {arc_where}: {error}") from None
            if derived != sense:
                raise ConfigError(f"{path}: {arc_where} is {derived} by its function and side states, not {sense}")
            timing.append(Arc(pin, sense, tuple(sides)))
        if sorted(arc.pin for arc in timing) != sorted(inputs):
            raise ConfigError(f"{path}: cell {name}: every input needs exactly one arc to {output}")
        found.append(Cell(name, ports, inputs, output, function, max_load, tuple(timing)))
    if names and len(found) != len(set(names)):
        raise ConfigError(f"{path}: no cell {', '.join(sorted(set(names) - {cell.name for cell in found}))}")
    return found


def grid(cell_list, path=CONFIGS / "cells.toml"):
    table = _get(path, _load(path), "", "grid", "a table", default={})
    if not table:
        raise ConfigError(f"{path}: no [grid]")

    def number(key, unit):
        return float(_get(path, table, "[grid]", key, "a number", unit, _POSITIVE))

    def count(key):
        return _get(path, table, "[grid]", key, "an integer", rule=("at least 2", lambda value: value >= 2))

    slew_first, slew_last, slew_points = number("slew_first", " of ns"), number("slew_last", " of ns"), count("slew_points")
    load_first, load_points = number("load_first", " of pF"), count("load_points")
    first_window = number("first_window", " of ns")
    longest = number("max_slew_interval", " of ns")

    # ends of each axis
    if slew_last <= slew_first:
        raise ConfigError(f"{path}: [grid] slew_last must be above slew_first ({slew_first}), not {slew_last}")
    for cell in cell_list:
        if cell.max_load <= load_first:
            raise ConfigError(f"{path}: [grid] load_first must be below the max_load of cell {cell.name} "
                              f"({cell.max_load}), not {load_first}")

    slews = split_long(geometric(slew_first, slew_last, slew_points), longest)
    loads = {cell.name: geometric(load_first, cell.max_load, load_points) for cell in cell_list}

    # points a cell's tables add inside its base index
    cell_tables = _get(path, _load(path), "", "cell", "a table", default={})
    added_slews, added_loads = {}, {}
    for cell in cell_list:
        entry = cell_tables.get(cell.name, {})
        for key, base, found, unit in (("added_slews", slews, added_slews, " of ns"),
                                       ("added_loads", loads[cell.name], added_loads, " of pF")):
            values = tuple(float(value) for value in _get(path, entry, f"cell {cell.name}", key, "a list of numbers",
                                                          unit, default=[]))
            for value in values:
                if not base[0] < value < base[-1] or any(math.isclose(value, point, rel_tol=1e-6) for point in base):
                    raise ConfigError(f"{path}: cell {cell.name} {key} {value:g} is not inside its base index "
                                      f"({base[0]:g} to {base[-1]:g}) and off its points")
            if list(values) != sorted(set(values)):
                raise ConfigError(f"{path}: cell {cell.name} {key} must be ascending, each value once")
            if values:
                found[cell.name] = values
    return Grid(slews, loads, first_window, added_slews, added_loads)


def inside(values, fractions):
    """The points at each share of fractions inside every interval of values, to six digits, ascending."""
    return tuple(float(f"{lower + (upper - lower) * share:.6g}")
                 for lower, upper in zip(values, values[1:]) for share in fractions)


def split_long(values, longest):
    """values with every interval longer than longest split into equal parts no longer than it."""
    split = [values[0]]
    for lower, upper in zip(values, values[1:]):
        parts = math.ceil((upper - lower) / longest * (1 - 1e-12))
        split += [float(f"{lower + (upper - lower) * part / parts:.6g}") for part in range(1, parts)] + [upper]
    return tuple(split)
