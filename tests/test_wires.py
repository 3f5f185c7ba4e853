import re
from pathlib import Path

import pytest

from clvtbench import wires

CASES = Path(__file__).parent / "cases" / "wires"
MODELS = CASES / "nokit_resistors.spice"


def layer(model, file=MODELS):
    return wires.Layer("nokit_m1", model, str(file))


# coefficient reader on made-up models

@pytest.mark.parametrize("model, expected", [
    ("nokit_res_params", (2.5e-3, -4.0e-7, 30.0)),
    ("nokit_res_inline", (1.2e-3, 5e-7, 25.0)),
    ("nokit_res_via", (1.5e-3, 0.0, 30.0)),
])
def test_coefficients(model, expected):
    assert wires.coefficients(layer(model)) == pytest.approx(expected, rel=1e-12)


def test_a_model_without_coefficients_gives_none():
    assert wires.coefficients(layer("nokit_res_plain")) is None


@pytest.mark.parametrize("model, message", [
    ("nokit_res_garbled", "cannot read tc1 = 3.1x9e-3"),
    ("nokit_res_garbled_param", "cannot read tc2 = {tc2nokit_garbled}"),
    ("nokit_res_undefined", "cannot read tc1 = {tc1nokit_none}"),
    ("nokit_res_expression", "cannot read tc1"),
    ("nokit_res_no_tref", "no tref"),
    ("nokit_res_unreadable", "nokit_res_unreadable: cannot read"),
    ("nokit_res_twice", "twice"),
    ("nokit_res_diode", "not a resistor"),
    ("nokit_res_commented", "has no .model nokit_res_commented"),
    ("nokit_res_local", "has no .model nokit_res_local"),
])
def test_bad_model(model, message):
    with pytest.raises(wires.WireError, match=re.escape(message)):
        wires.coefficients(layer(model))


def test_missing_model_file():
    with pytest.raises(wires.WireError, match="cannot read .*nokit_missing.spice"):
        wires.coefficients(layer("nokit_res_params", CASES / "nokit_missing.spice"))


def test_a_missing_kit_file_is_named_with_its_key_and_expanded(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = wires.ladders()["l200"].layer
    with pytest.raises(wires.WireError) as caught:
        wires.coefficients(found)
    path = found.file.replace("$PDK_ROOT", str(tmp_path))
    assert str(caught.value) == (f"configs/ladders.toml: [layer.met1] file: cannot read {path}: "
                                 "No such file or directory")


def test_a_missing_kit_model_is_named_with_its_key_and_expanded(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = wires.ladders()["l200"].layer
    path = Path(found.file.replace("$PDK_ROOT", str(tmp_path)))
    path.parent.mkdir(parents=True)
    path.write_text("* nokit\n.model nokit_res_other r tc1 = 1e-3 tref = 30\n")
    with pytest.raises(wires.WireError) as caught:
        wires.coefficients(found)
    assert str(caught.value) == f"configs/ladders.toml: [layer.met1] model: {path} has no .model {found.model}"


def test_unset_variable_in_the_model_path():
    with pytest.raises(wires.WireError, match=r"^configs/ladders.toml: \[layer.nokit_m1\] file: unset variable in "
                                              r"path \$NOKIT_ROOT/models_resistors.spice$"):
        wires.coefficients(layer("nokit_res_params", "$NOKIT_ROOT/models_resistors.spice"))


@pytest.mark.parametrize("name, found, message", [
    ("nokit", {"l200": None, "l900": None}, "no ladder nokit in configs/ladders.toml (ladders: l200, l900)"),
    ("nokit", {}, f"no ladder nokit in {wires.LADDERS} (ladders: none)")])
def test_an_unknown_ladder_lists_the_ladders_there_are(name, found, message):
    found = {key: wires.Ladder(key, 1, 1.0, 1.0, 0.0, wires.Layer("m1", "r", "f")) for key in found}
    with pytest.raises(wires.WireError) as caught:
        wires.ladder(found, name)
    assert str(caught.value) == message


# the kit's met1 model

def test_kit_met1_coefficients():
    met1 = wires.ladders()["l200"].layer
    assert met1.model == "sky130_fd_pr__res_generic_m1"
    assert wires.coefficients(met1) == pytest.approx((3.179e-3, 3.094e-7, 30.0), rel=1e-12)


# configuration

def test_reference_ladders():
    ladders = wires.ladders()
    assert list(ladders) == ["l200", "l200c", "l900", "l900c"]
    assert [ladder.segments for ladder in ladders.values()] == [200, 200, 900, 900]
    assert [ladder.coupled for ladder in ladders.values()] == [False, True, False, True]
    assert {(ladder.r_segment, ladder.c_segment) for ladder in ladders.values()} == {(3.5, 2.0)}
    # 200 x 2 fF, and 200 x (2 + 1) fF with the neighbour grounded
    assert [ladder.capacitance for ladder in ladders.values()] == pytest.approx([0.4, 0.6, 1.8, 2.7], rel=1e-12)


GOOD = """
[ladder.nokit_l4]
segments = 4
r_segment = 3.5
c_segment = 2.0
coupling = 0
layer = "nokit_m1"

[layer.nokit_m1]
model = "nokit_res_params"
file = "nokit_resistors.spice"
"""


def write(tmp_path, text):
    path = tmp_path / "ladders.toml"
    path.write_text(text)
    return path


def test_good_configuration(tmp_path):
    ladder = wires.ladders(write(tmp_path, GOOD))["nokit_l4"]
    assert (ladder.segments, ladder.coupling, ladder.layer.name) == (4, 0.0, "nokit_m1")
    assert ladder.source.endswith("ladders.toml")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("segments = 4\n", ""), r"\[ladder.nokit_l4\] has no segments"),
    (GOOD.replace('file = "nokit_resistors.spice"\n', ""), r"\[layer.nokit_m1\] has no file"),
    (GOOD.replace("segments = 4", 'segments = "4"'), r"\[ladder.nokit_l4\] segments must be a whole number"),
    (GOOD.replace("segments = 4", "segments = 4.0"), "segments must be"),
    (GOOD.replace("segments = 4", "segments = 0"), "segments must be"),
    (GOOD.replace("r_segment = 3.5", "r_segment = 0"), "r_segment must be"),
    (GOOD.replace("c_segment = 2.0", "c_segment = -2.0"), "c_segment must be"),
    (GOOD.replace("coupling = 0", "coupling = -0.001"), "coupling must be"),
    (GOOD.replace("coupling = 0", "coupling = true"), "coupling must be"),
    (GOOD.replace('layer = "nokit_m1"', "layer = 1"), "layer must be"),
    (GOOD.replace("layer = ", "width = 0.14\nlayer = "), r"\[ladder.nokit_l4\] has an unknown key width"),
    (GOOD + 'tref = 30\n', r"\[layer.nokit_m1\] has an unknown key tref"),
    ("temp = 25\n" + GOOD, "unknown table or key temp"),
    (GOOD.replace('layer = "nokit_m1"', 'layer = "nokit_m2"'), "no \\[layer.nokit_m2\\]"),
    (GOOD.split("[layer.")[0], r"no \[layer.NAME\]"),
    (GOOD + "segments =", "ladders.toml"),
])
def test_bad_configuration(tmp_path, text, message):
    with pytest.raises(wires.WireError, match=message):
        wires.ladders(write(tmp_path, text))


def test_missing_configuration(tmp_path):
    with pytest.raises(wires.WireError, match="cannot read"):
        wires.ladders(tmp_path / "nokit.toml")


def test_the_smallest_limits_pass(tmp_path):
    text = GOOD.replace("segments = 4", "segments = 1").replace("r_segment = 3.5", "r_segment = 1e-6")
    assert wires.ladders(write(tmp_path, text))["nokit_l4"].segments == 1


# generator

def cards(text, letter):
    return [line.split() for line in text.splitlines() if line[:1].lower() == letter]


@pytest.mark.parametrize("name", ["l200", "l200c", "l900", "l900c"])
def test_ladder_netlist(name):
    ladder = wires.ladders()[name]
    segments = ladder.segments
    text = wires.netlist(ladder, (3.179e-3, 3.094e-7, 30.0))
    lines = text.splitlines()
    assert lines[0] == "* generated by clvtbench from configs/ladders.toml; do not edit"

    ports = ["a_near", "a_far", "q_near", "q_far"] if ladder.coupled else ["near", "far"]
    assert f".subckt {name} {' '.join(ports)}" in lines
    assert lines[-1] == f".ends {name}"
    lines_of_wire = [("a", ports[0], ports[1])] + ([("q", ports[2], ports[3])] if ladder.coupled else [])

    # resistors, one chain per line
    resistors = cards(text, "r")
    assert len(resistors) == segments * len(lines_of_wire)
    for prefix, near, far in lines_of_wire:
        chain = [card for card in resistors if card[0].startswith(f"r{prefix}")]
        nodes = [near] + [f"{prefix}{segment}" for segment in range(1, segments)] + [far]
        assert [card[1:3] for card in chain] == [nodes[index:index + 2] for index in range(segments)]
        assert {card[3] for card in chain} == {f"{name}_met1"}
        assert {card[4] for card in chain} == {"r=3.5"}

    # grounded and coupling capacitors
    capacitors = cards(text, "c")
    grounded = [card for card in capacitors if card[2] == "0"]
    coupling = [card for card in capacitors if card[2] != "0"]
    assert len(grounded) == segments * len(lines_of_wire)
    assert {card[3] for card in grounded} == {"2f"}
    for prefix, near, far in lines_of_wire:
        at = [card[1] for card in grounded if card[0].startswith(f"c{prefix}")]
        assert at == [f"{prefix}{segment}" for segment in range(1, segments)] + [far]
    if ladder.coupled:
        assert len(coupling) == segments
        pairs = [[f"a{segment}", f"q{segment}"] for segment in range(1, segments)] + [["a_far", "q_far"]]
        assert [card[1:3] for card in coupling] == pairs
        assert {card[3] for card in coupling} == {"1f"}
    else:
        assert coupling == []


def test_the_model_carries_tnom_at_tref():
    text = wires.netlist(wires.ladders()["l200"], (3.179e-3, 3.094e-7, 30.0))
    models = [line for line in text.splitlines() if line.startswith(".model")]
    assert models == [".model l200_met1 r (tc1=0.003179 tc2=3.094e-07 tnom=30.0)"]


def test_a_layer_without_coefficients_is_held_constant():
    text = wires.netlist(wires.ladders()["l200"], None)
    assert ".model l200_met1 r (tc1=0 tc2=0)" in text
    assert "met1 resistance is held constant" in text


# hand formula

def test_resistance_at_tref_is_r0():
    assert wires.resistance(3.5, 3.179e-3, 3.094e-7, 30, 30) == 3.5


@pytest.mark.parametrize("temp, segment, total", [
    # 1 - 70 x 3.179e-3 + 4900 x 3.094e-7 = 0.77898606, so 200 x 3.5 ohm becomes 545.290 ohm
    (-40, 2.72645121, 545.290),
    # 1 + 95 x 3.179e-3 + 9025 x 3.094e-7 = 1.304797335, so 200 x 3.5 ohm becomes 913.358 ohm
    (125, 4.5667906725, 913.358),
])
def test_resistance_by_hand(temp, segment, total):
    found = wires.resistance(3.5, 3.179e-3, 3.094e-7, 30, temp)
    assert found == pytest.approx(segment, rel=1e-12)
    assert 200 * found == pytest.approx(total, abs=5e-4)


def test_a_model_without_tc1_takes_it_as_zero(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* nokit\n.model nokit_res_square r tc2 = 4e-7 tref = 30\n")
    assert wires.coefficients(layer("nokit_res_square", path)) == (0.0, pytest.approx(4e-7, rel=1e-12), 30.0)


def test_a_model_after_a_subcircuit_is_found(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* nokit\n.subckt nokit_res_block a b\nr1 a b 1\n.ends nokit_res_block\n"
                    ".model nokit_res_after r tc1 = 1e-3 tref = 30\n")
    assert wires.coefficients(layer("nokit_res_after", path)) == pytest.approx((1e-3, 0.0, 30.0), rel=1e-12)
