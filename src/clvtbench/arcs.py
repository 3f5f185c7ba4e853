"""Points, side states and output edges of an arc, from the cell's Liberty function."""

import dataclasses
import itertools
import re

from .errors import BenchError

EDGES = ("rise", "fall")
START = 0.01  # ns before the input edge starts
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])|(?P<mark>[!'&*|+^()]))")


class ArcError(BenchError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    pin: str
    side: str
    edge: str  # edge of the input: rise or fall
    slew: float  # ns, the input_net_transition index
    load: float  # pF

    def __str__(self):
        return (f"{self.corner} {self.pin} {self.edge} side {self.side} "
                f"slew {self.slew:g} ns load {self.load:g} pF")


@dataclasses.dataclass(frozen=True)
class StagePoint:
    corner: str
    ladder: str
    pin: str
    side: str
    edge: str  # edge of the input: rise or fall
    slew: float  # ns, 20 to 80 % time of the input ramp

    def __str__(self):
        return f"{self.corner} {self.ladder} {self.pin} {self.edge} side {self.side} slew {self.slew:g} ns"


def ramp(slew, conventions, edge):
    """Rail-to-rail time of an input ramp whose transition index is slew."""
    lower = conventions[f"slew_lower_threshold_pct_{edge}"]
    upper = conventions[f"slew_upper_threshold_pct_{edge}"]
    return slew / conventions["slew_derate_from_library"] / ((upper - lower) / 100)


def input_states(inputs):
    """Every input vector, as {pin: level}."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_name(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def side_name(levels):
    """A side state as text, for example 'A1=0 A2=1', or '-' for none."""
    return state_name(levels) or "-"


def side_levels(name):
    """{pin: level} of a side state's name, such as 'A1=0 A2=1', or {} for '-'."""
    if name == "-":
        return {}
    try:
        return {pin: int(level) for pin, level in (part.split("=") for part in name.split())}
    except ValueError:
        raise ArcError(f"side state {name!r} is not of the form PIN=LEVEL ...") from None


# Liberty function: ! and ' negate, & * or a space is AND, ^ is XOR, | + is OR, in rising order of binding

# Tokenizing and parsing a function take fewer than 3 x (length + 1) steps, so we stop a reader that no longer
# advances at 8 x (length + 1) instead of letting it loop. The + 1 lets an empty function reach "ends too soon".
STEPS_PER_CHARACTER = 8


class _Steps:
    def __init__(self, function):
        self.function = function
        self.limit = STEPS_PER_CHARACTER * (len(function) + 1)
        self.taken = 0

    def take(self):
        self.taken += 1
        if self.taken > self.limit:
            raise ArcError(f"function {self.function!r}: not read within {self.limit} steps")


def _tokens(steps):
    function = steps.function
    tokens, position = [], 0
    while position < len(function.rstrip()):
        steps.take()
        match = TOKEN.match(function, position)
        if not match:
            raise ArcError(f"function {function!r}: cannot read {function[position:].strip()!r}")
        tokens.append((match.lastgroup, match[match.lastgroup]))
        position = match.end()
    return tokens


def evaluate(function, levels):
    """The value, 0 or 1, of a Liberty function at the given input levels."""
    steps = _Steps(function)
    tokens = _tokens(steps)
    value, position = _either(tokens, 0, levels, steps)
    if position != len(tokens):
        raise ArcError(f"function {function!r}: unexpected {tokens[position][1]!r}")
    return int(value)


def _next(tokens, position, steps):
    if position >= len(tokens):
        raise ArcError(f"function {steps.function!r} ends too soon")
    return tokens[position]


def _either(tokens, position, levels, steps):
    steps.take()
    value, position = _exclusive(tokens, position, levels, steps)
    while position < len(tokens) and tokens[position][1] in ("|", "+"):
        steps.take()
        other, position = _exclusive(tokens, position + 1, levels, steps)
        value = value or other
    return value, position


def _exclusive(tokens, position, levels, steps):
    steps.take()
    value, position = _both(tokens, position, levels, steps)
    while position < len(tokens) and tokens[position][1] == "^":
        steps.take()
        other, position = _both(tokens, position + 1, levels, steps)
        value = value != other
    return value, position


def _both(tokens, position, levels, steps):
    steps.take()
    value, position = _negated(tokens, position, levels, steps)
    while position < len(tokens) and (tokens[position][1] in ("&", "*") or tokens[position][0] != "mark"
                                      or tokens[position][1] in ("!", "(")):
        steps.take()
        if tokens[position][1] in ("&", "*"):
            position += 1
        other, position = _negated(tokens, position, levels, steps)
        value = value and other
    return value, position


def _negated(tokens, position, levels, steps):
    steps.take()
    function = steps.function
    kind, text = _next(tokens, position, steps)
    if text == "!":
        value, position = _negated(tokens, position + 1, levels, steps)
        return not value, position
    if kind == "name":
        if text not in levels:
            raise ArcError(f"function {function!r}: no level for {text}")
        value, position = bool(levels[text]), position + 1
    elif kind == "constant":
        value, position = text == "1", position + 1
    elif text == "(":
        value, position = _either(tokens, position + 1, levels, steps)
        if position >= len(tokens) or tokens[position][1] != ")":
            raise ArcError(f"function {function!r}: a parenthesis is not closed")
        position += 1
    else:
        raise ArcError(f"function {function!r}: unexpected {text!r}")
    while position < len(tokens) and tokens[position][1] == "'":
        steps.take()
        value, position = not value, position + 1
    return value, position


def output_edge(function, pin, side, edge):
    """The output's edge when pin makes edge with the other inputs at side, {pin: level}."""
    if edge not in EDGES:
        raise ArcError(f"edge {edge!r} is not rise or fall")
    start, end = (0, 1) if edge == "rise" else (1, 0)
    before = evaluate(function, {**side, pin: start})
    after = evaluate(function, {**side, pin: end})
    if before == after:
        raise ArcError(f"{pin} {edge} does not switch {function} with {state_name(side) or 'no side inputs'}")
    return "rise" if after else "fall"


def sense(function, pin, sides):
    """negative_unate, positive_unate or non_unate, from the output edges over every side state and input edge."""
    found = {output_edge(function, pin, side, edge) == edge for side in sides for edge in EDGES}
    if found == {True}:
        return "positive_unate"
    if found == {False}:
        return "negative_unate"
    return "non_unate"


def pairs(function, pin, sides, out):
    """(side, input edge) of every transition of an arc whose output makes edge out."""
    return [(side, edge) for side in sides for edge in EDGES if output_edge(function, pin, side, edge) == out]
