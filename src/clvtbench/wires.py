"""RC ladders between a stage and its load, and their SPICE subcircuits."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import kit
from .errors import BenchError

ROOT = Path(__file__).resolve().parents[2]
LADDERS = ROOT / "configs" / "ladders.toml"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SETTING = re.compile(r"\s*(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s(){}=]+)")
PARAM_NAME = re.compile(r"[a-z_]\w*", re.I)


class WireError(BenchError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Layer:
    name: str
    model: str
    file: str
    source: str = "configs/ladders.toml"


@dataclasses.dataclass(frozen=True)
class Ladder:
    name: str
    segments: int
    r_segment: float
    c_segment: float
    coupling: float
    layer: Layer
    source: str = "configs/ladders.toml"

    @property
    def coupled(self):
        return self.coupling > 0

    @property
    def capacitance(self):
        """pF to ground, with a coupled neighbour's taken to ground."""
        return self.segments * (self.c_segment + self.coupling) * 1e-3


# configuration

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


_RULES = {
    "segments": ("a whole number of at least 1", lambda value: isinstance(value, int)
                 and not isinstance(value, bool) and value >= 1),
    "r_segment": ("a positive number of ohms", lambda value: _is_number(value) and value > 0),
    "c_segment": ("a positive number of fF", lambda value: _is_number(value) and value > 0),
    "coupling": ("a number of fF, 0 or more", lambda value: _is_number(value) and value >= 0),
    "layer": ("the name of a [layer] table", lambda value: isinstance(value, str) and value != ""),
    "model": ("a model name", lambda value: isinstance(value, str) and value != ""),
    "file": ("a file path", lambda value: isinstance(value, str) and value != ""),
}


def _table(path, where, value, keys):
    if not isinstance(value, dict):
        raise WireError(f"{path}: {where} must be a table")
    unknown = sorted(set(value) - set(keys))
    if unknown:
        raise WireError(f"{path}: [{where}] has an unknown key {unknown[0]} (it takes {', '.join(keys)})")
    for key in keys:
        if key not in value:
            raise WireError(f"{path}: [{where}] has no {key}")
        wording, test = _RULES[key]
        if not test(value[key]):
            raise WireError(f"{path}: [{where}] {key} must be {wording}, not {value[key]!r}")
    return value


def ladders(path=LADDERS):
    """{name: Ladder} in file order."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise WireError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: {error}") from None

    unknown = sorted(set(document) - {"ladder", "layer"})
    if unknown:
        raise WireError(f"{path}: unknown table or key {unknown[0]} (the file holds [ladder.NAME] and [layer.NAME])")
    for group in ("ladder", "layer"):
        if not isinstance(document.get(group), dict) or not document[group]:
            raise WireError(f"{path}: no [{group}.NAME] table")

    try:
        source = path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = str(path)
    layers = {}
    for name, entry in document["layer"].items():
        entry = _table(path, f"layer.{name}", entry, ("model", "file"))
        layers[name] = Layer(name, entry["model"], entry["file"], source)
    found = {}
    for name, entry in document["ladder"].items():
        entry = _table(path, f"ladder.{name}", entry, ("segments", "r_segment", "c_segment", "coupling", "layer"))
        if entry["layer"] not in layers:
            raise WireError(f"{path}: [ladder.{name}] layer {entry['layer']} has no [layer.{entry['layer']}] table")
        found[name] = Ladder(name, entry["segments"], float(entry["r_segment"]), float(entry["c_segment"]),
                             float(entry["coupling"]), layers[entry["layer"]], source)
    return found


def ladder(found, name):
    """found[name], or an error that lists the ladders there are."""
    if name not in found:
        raise WireError(f"no ladder {name} in {next(iter(found.values())).source if found else LADDERS} "
                        f"(ladders: {', '.join(found) or 'none'})")
    return found[name]


# kit resistor models

def _cards(text):
    """(line number, card, inside a subcircuit) with continuations joined and comments dropped."""
    cards = []
    depth = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if cards:
                start, card, inner = cards[-1]
                cards[-1] = (start, f"{card} {line[1:].strip()}", inner)
            continue
        word = line.split()[0].lower()
        if word == ".ends":
            depth = max(depth - 1, 0)
        cards.append((number, line, depth > 0))
        if word == ".subckt":
            depth += 1
    return cards


def _settings(text):
    """{name: value text} from 'name = value' pairs, or None if anything else is in text."""
    found = {}
    position = 0
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    while position < len(text.rstrip()):
        match = SETTING.match(text, position)
        if not match:
            return None
        found[match[1].lower()] = match[2]
        position = match.end()
    return found


def _number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def _value(text, params, depth=0):
    """A model setting as a float, following {name} to .param lines. None if it is not one."""
    inner = text.strip()
    if len(inner) > 1 and inner[0] in "{'\"":
        inner = inner[1:-1].strip()
    number = _number(inner)
    if number is not None:
        return number
    if PARAM_NAME.fullmatch(inner) and inner.lower() in params and depth < 10:
        return _value(params[inner.lower()], params, depth + 1)
    return None


def coefficients(layer):
    """(tc1, tc2, tref) of the layer's kit resistor model, or None if it has neither tc1 nor tc2."""
    where = f"{layer.source}: [layer.{layer.name}] file"
    try:
        path = kit.expand(layer.file)
    except kit.KitError as error:
        raise WireError(f"{where}: {error}") from None
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise WireError(f"{where}: cannot read {path}: {error.strerror}") from None

    # top-level params and the model card
    params = {}
    cards = []
    for number, card, inner in _cards(text):
        if inner:
            continue
        words = card.split(None, 2)
        directive = words[0].lower()
        if directive == ".param":
            # a .param card we cannot read only matters if the model names one of its params
            params.update(_settings(card[len(words[0]):]) or {})
        elif directive == ".model" and len(words) > 1 and words[1].lower() == layer.model.lower():
            cards.append((number, card))
    if not cards:
        raise WireError(f"{layer.source}: [layer.{layer.name}] model: {path} has no .model {layer.model}")
    if len(cards) > 1:
        raise WireError(f"{path} defines .model {layer.model} twice, on lines {cards[0][0]} and {cards[1][0]}")

    number, card = cards[0]
    words = card.split(None, 3) + [""]
    where = f"{path} line {number}: .model {layer.model}"
    if words[2].lower() not in ("r", "res"):
        raise WireError(f"{where} is a {words[2]} model, not a resistor")
    settings = _settings(words[3])
    if settings is None:
        raise WireError(f"{where}: cannot read {words[3]!r}")
    if "tc1" not in settings and "tc2" not in settings:
        return None

    # SPICE takes 0 for a coefficient that is not given
    found = {}
    for key in ("tc1", "tc2", "tref", "tnom"):
        if key in settings:
            found[key] = _value(settings[key], params)
            if found[key] is None:
                raise WireError(f"{where}: cannot read {key} = {settings[key]}")
    if "tref" in found and "tnom" in found and found["tref"] != found["tnom"]:
        raise WireError(f"{where}: tref {found['tref']:g} and tnom {found['tnom']:g} disagree")
    tref = found.get("tref", found.get("tnom"))
    if tref is None:
        raise WireError(f"{where} has tc1 or tc2 but no tref, so its coefficients have no reference temperature")
    return found.get("tc1", 0.0), found.get("tc2", 0.0), tref


def resistance(r0, tc1, tc2, tref, temp):
    """Resistance at temp of a resistor that is r0 at tref."""
    rise = temp - tref
    return r0 * (1.0 + tc1 * rise + tc2 * rise * rise)


# SPICE text

def netlist(ladder, coefficients):
    """The ladder as a .subckt, coefficients as returned by coefficients(ladder.layer)."""
    model = f"{ladder.name}_{ladder.layer.name}"
    shape = f"{ladder.segments} segments of {ladder.r_segment:g} ohm and {ladder.c_segment:g} fF in {ladder.layer.name}"
    if ladder.coupled:
        shape += f", {ladder.coupling:g} fF to a quiet neighbour each"
    lines = [f"* generated by clvtbench from {ladder.source}; do not edit",
             f"* {ladder.name}: {shape}",
             "* L sections: each segment's capacitance sits at its far node"]

    # own resistor model
    if coefficients is None:
        lines.append(f"* {ladder.layer.model} has no tc1 or tc2, "
                     f"so the {ladder.layer.name} resistance is held constant")
        model_card = f".model {model} r (tc1=0 tc2=0)"
    else:
        tc1, tc2, tref = coefficients
        # ngspice ignores tref and refers tc1 and tc2 to tnom, so tnom carries the kit's tref
        model_card = f".model {model} r (tc1={float(tc1)!r} tc2={float(tc2)!r} tnom={float(tref)!r})"

    if ladder.coupled:
        lines.append(f".subckt {ladder.name} a_near a_far q_near q_far")
        lines.append(model_card)
        lines += _line(ladder, model, "a", "a_near", "a_far")
        lines += _line(ladder, model, "q", "q_near", "q_far")
        lines.append("* coupling")
        for segment in range(1, ladder.segments + 1):
            aggressor = "a_far" if segment == ladder.segments else f"a{segment}"
            neighbour = "q_far" if segment == ladder.segments else f"q{segment}"
            lines.append(f"cc{segment} {aggressor} {neighbour} {ladder.coupling:g}f")
    else:
        lines.append(f".subckt {ladder.name} near far")
        lines.append(model_card)
        lines += _line(ladder, model, "a", "near", "far")
    lines.append(f".ends {ladder.name}")
    return "\n".join(lines) + "\n"


def _line(ladder, model, prefix, near, far):
    nodes = [near] + [f"{prefix}{segment}" for segment in range(1, ladder.segments)] + [far]
    lines = [f"* line {prefix}"]
    for segment in range(1, ladder.segments + 1):
        lines.append(f"r{prefix}{segment} {nodes[segment - 1]} {nodes[segment]} {model} r={ladder.r_segment:g}")
    for segment in range(1, ladder.segments + 1):
        lines.append(f"c{prefix}{segment} {nodes[segment]} 0 {ladder.c_segment:g}f")
    return lines
