import itertools
import re

import pytest

from clvtbench import arcs

MUX = "(!A0&!S) | (!A1&S)"


@pytest.mark.parametrize("function, truth", [
    ("!((A1&A2) | B1)", lambda a, b, c: not ((a and b) or c)),
    ("(!A) | (!B) | (!C)", lambda a, b, c: not (a and b and c)),
    ("A B + C'", lambda a, b, c: (a and b) or not c),
    ("A ^ B * C", lambda a, b, c: a != (b and c)),
    ("!A ^ (B | 0) & 1", lambda a, b, c: (not a) != b),
    ("(A*B)' + !!C", lambda a, b, c: not (a and b) or c),
])
def test_functions_over_every_vector(function, truth):
    names = ("A", "B", "C") if "A1" not in function else ("A1", "A2", "B1")
    for levels in itertools.product((0, 1), repeat=3):
        assert arcs.evaluate(function, dict(zip(names, levels))) == int(bool(truth(*levels))), levels


@pytest.mark.parametrize("function, message", [
    ("A &", "ends too soon"), ("(A | B", "not closed"), ("A | B)", r"unexpected '\)'"), ("A % B", "cannot read"),
    ("A & D", "no level for D"), ("", "ends too soon"),
])
def test_garbled_functions_fail(function, message):
    with pytest.raises(arcs.ArcError, match=message):
        arcs.evaluate(function, {"A": 1, "B": 0})


@pytest.mark.parametrize("side, edge, out", [
    ({"A0": 1, "A1": 0}, "rise", "rise"), ({"A0": 1, "A1": 0}, "fall", "fall"),
    ({"A0": 0, "A1": 1}, "rise", "fall"), ({"A0": 0, "A1": 1}, "fall", "rise"),
])
def test_the_select_arc_edge_follows_the_data_state(side, edge, out):
    # S high picks A1, and Y is its complement
    assert arcs.output_edge(MUX, "S", side, edge) == out


def test_an_arc_that_does_not_switch_fails():
    with pytest.raises(arcs.ArcError, match="S rise does not switch .* with A0=1 A1=1"):
        arcs.output_edge(MUX, "S", {"A0": 1, "A1": 1}, "rise")
    with pytest.raises(arcs.ArcError, match="edge 'up'"):
        arcs.output_edge(MUX, "S", {"A0": 1, "A1": 0}, "up")


@pytest.mark.parametrize("function, pin, sides, sense", [
    (MUX, "S", [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}], "non_unate"),
    (MUX, "S", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}], "non_unate"),
    (MUX, "S", [{"A0": 1, "A1": 0}], "positive_unate"),
    (MUX, "A0", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], "negative_unate"),
    ("A", "A", [{}], "positive_unate"),
])
def test_sense_from_the_function(function, pin, sides, sense):
    assert arcs.sense(function, pin, sides) == sense


def test_pairs_of_each_output_edge():
    sides = [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]
    assert arcs.pairs(MUX, "S", sides, "rise") == [(sides[0], "rise"), (sides[1], "fall")]
    assert arcs.pairs(MUX, "S", sides, "fall") == [(sides[0], "fall"), (sides[1], "rise")]


def test_side_state_names_round_trip():
    assert arcs.side_levels(arcs.state_name({"A1": 0, "A2": 1})) == {"A1": 0, "A2": 1}
    assert arcs.side_levels("-") == {}
    with pytest.raises(arcs.ArcError, match="PIN=LEVEL"):
        arcs.side_levels("A1 0")


@pytest.mark.parametrize("function, passes", [("!(A&B 1 1)'^0 | B", True), ("!(A&B&1 1)'^0 | B", False)])
def test_reading_stops_at_the_step_limit(monkeypatch, function, passes):
    # at two steps a character, 17 characters and the extra one allow 36 steps: the first function takes exactly 36,
    # and the second one more for its added &
    monkeypatch.setattr(arcs, "STEPS_PER_CHARACTER", 2)
    if passes:
        assert arcs.evaluate(function, {"A": 1, "B": 0}) == 0
    else:
        with pytest.raises(arcs.ArcError, match=re.escape(f"function {function!r}: not read within 36 steps")):
            arcs.evaluate(function, {"A": 1, "B": 0})
