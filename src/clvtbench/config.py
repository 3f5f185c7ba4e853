"""Configurations, corners, cells and their arcs, read from configs/."""

import dataclasses
import hashlib
import json
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ROOT / "configs"
CONFIGURATION_KEYS = {"name": str, "model_file": str, "section": str, "method": str, "reltol": float}
METHODS = ("trap", "gear")
SENSES = ("negative_unate", "positive_unate", "non_unate")


class ConfigError(ValueError):
    pass


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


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
    for entry in _load(path).get("corner", []):
        try:
            corner = Corner(**entry)
        except TypeError as error:
            raise ConfigError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
        if not 0.5 < corner.vdd < 2.5 or not -60 <= corner.temp <= 175:
            raise ConfigError(f"{path}: corner {corner.name} is out of range")
        found.append(dataclasses.replace(corner, vdd=float(corner.vdd), temp=float(corner.temp)))
    if not found:
        raise ConfigError(f"{path}: no [[corner]]")
    return found


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    sides: tuple  # tuple of tuples of (pin, level)

    def side_names(self):
        return [side_name(side) for side in self.sides]


def side_name(side):
    """A side state as text, for example 'A1=0 A2=1', or '-' for none."""
    return " ".join(f"{pin}={level}" for pin, level in side) or "-"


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
    slews: tuple
    loads: dict  # cell name: tuple of loads
    first_window: float


def geometric(first, last, points):
    if points < 2 or first <= 0 or last <= first:
        raise ConfigError(f"cannot space {points} points from {first} to {last}")
    ratio = (last / first) ** (1 / (points - 1))
    return tuple(float(f"{first * ratio ** index:.6g}") for index in range(points))


def cells(path=CONFIGS / "cells.toml", names=None):
    table = _load(path)
    found = []
    for name, entry in table.get("cell", {}).items():
        if names and name not in names:
            continue
        try:
            ports, output = tuple(entry["ports"]), entry["output"]
            supplies = ("VGND", "VNB", "VPB", "VPWR")
            inputs = tuple(port for port in ports if port not in supplies and port != output)
            arcs = []
            for arc in entry["arc"]:
                if arc["sense"] not in SENSES:
                    raise ConfigError(f"{path}: {name} arc {arc['pin']}: sense {arc['sense']}")
                sides = []
                for side in arc["sides"]:
                    if set(side) != set(inputs) - {arc["pin"]} or any(level not in (0, 1) for level in side.values()):
                        raise ConfigError(f"{path}: {name} arc {arc['pin']}: side state {side} must set each other input to 0 or 1")
                    sides.append(tuple(sorted(side.items())))
                arcs.append(Arc(arc["pin"], arc["sense"], tuple(sides)))
            cell = Cell(name, ports, inputs, output, entry["function"], float(entry["max_load"]), tuple(arcs))
        except KeyError as error:
            raise ConfigError(f"{path}: cell {name} has no {error.args[0]}") from None
        if output not in ports or sorted(arc.pin for arc in cell.arcs) != sorted(inputs):
            raise ConfigError(f"{path}: cell {name}: every input needs exactly one arc to {output}")
        found.append(cell)
    if names and len(found) != len(set(names)):
        raise ConfigError(f"{path}: no cell {', '.join(sorted(set(names) - {cell.name for cell in found}))}")
    return found


def grid(cell_list, path=CONFIGS / "cells.toml"):
    table = _load(path).get("grid")
    if not table:
        raise ConfigError(f"{path}: no [grid]")
    try:
        slews = geometric(table["slew_first"], table["slew_last"], table["slew_points"])
        loads = {cell.name: geometric(table["load_first"], cell.max_load, table["load_points"]) for cell in cell_list}
        first_window = float(table["first_window"])
    except KeyError as error:
        raise ConfigError(f"{path}: [grid] has no {error.args[0]}") from None
    if not math.isfinite(first_window) or first_window <= 0:
        raise ConfigError(f"{path}: first_window must be positive")
    return Grid(slews, loads, first_window)
