import dataclasses

import pytest

from clvtbench import config

PINNED = "23ac21e1e68b"


def test_reference_is_pinned():
    reference = config.configuration()
    assert reference.hash == PINNED
    assert reference.run_name == f"reference-{PINNED}"


@pytest.mark.parametrize("field, value", [("model_file", "/elsewhere/sky130.lib.spice"), ("section", "ss"),
                                          ("method", "gear"), ("reltol", 1e-4)])
def test_every_field_moves_the_hash(field, value):
    reference = config.configuration()
    assert dataclasses.replace(reference, **{field: value}).hash != reference.hash


def test_the_name_does_not_move_the_hash():
    reference = config.configuration()
    assert dataclasses.replace(reference, name="candidate").hash == reference.hash


def write(tmp_path, text):
    path = tmp_path / "configuration.toml"
    path.write_text(text)
    return path


GOOD = 'name = "x"\nmodel_file = "m"\nsection = "tt"\nmethod = "trap"\nreltol = 1e-3\n'


@pytest.mark.parametrize("text, message", [
    (GOOD + "temp = 25\n", "unknown key temp"),
    (GOOD.replace('section = "tt"\n', ""), "missing key section"),
    (GOOD.replace("trap", "euler"), "method euler"),
    (GOOD.replace("1e-3", "0.5"), "reltol"),
    (GOOD.replace('"tt"', "3"), "section must be"),
    (GOOD + "reltol =", "configuration.toml"),
])
def test_bad_configuration(tmp_path, text, message):
    with pytest.raises(config.ConfigError, match=message):
        config.configuration(write(tmp_path, text))


def test_missing_configuration(tmp_path):
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.configuration(tmp_path / "none.toml")


def test_cells_and_side_states():
    cells = {cell.name: cell for cell in config.cells()}
    a21oi = cells["sky130_fd_sc_hd__a21oi_1"]
    assert a21oi.inputs == ("A1", "A2", "B1")
    arcs = {arc.pin: arc for arc in a21oi.arcs}
    assert arcs["B1"].side_names() == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]
    assert arcs["A1"].side_names() == ["A2=1 B1=0"]
    assert cells["sky130_fd_sc_hd__inv_4"].arcs[0].side_names() == ["-"]


CELL = """
[cell.nokit_nand2]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
output = "Y"
function = "!(A&B)"
max_load = 0.1
[[cell.nokit_nand2.arc]]
pin = "A"
sense = "negative_unate"
sides = [SIDES]
[[cell.nokit_nand2.arc]]
pin = "B"
sense = "negative_unate"
sides = [{A = 1}]
"""


@pytest.mark.parametrize("sides", ["{}", "{B = 2}", "{B = 1, A = 1}", "{C = 1}"])
def test_side_state_must_set_each_other_input(tmp_path, sides):
    with pytest.raises(config.ConfigError, match="side state"):
        config.cells(write(tmp_path, CELL.replace("SIDES", sides)))


def test_good_side_state(tmp_path):
    (cell,) = config.cells(write(tmp_path, CELL.replace("SIDES", "{B = 1}")))
    assert cell.arcs[0].sides == ((("B", 1),),)


def test_unknown_cell_name():
    with pytest.raises(config.ConfigError, match="no cell nokit_inv"):
        config.cells(names=["nokit_inv"])


def test_geometric_grid():
    points = config.geometric(0.01, 1.5, 8)
    assert len(points) == 8 and points[0] == 0.01 and points[-1] == 1.5
    ratios = [second / first for first, second in zip(points, points[1:])]
    assert max(ratios) / min(ratios) < 1 + 1e-4


@pytest.mark.parametrize("first, last, points", [(0.01, 1.5, 1), (0, 1.5, 8), (1.5, 0.01, 8)])
def test_bad_grid(first, last, points):
    with pytest.raises(config.ConfigError):
        config.geometric(first, last, points)


def test_grid_of_each_cell():
    cells = config.cells()
    grid = config.grid(cells)
    for cell in cells:
        assert grid.loads[cell.name][-1] == cell.max_load
        assert grid.loads[cell.name][0] == 0.0005
    assert grid.slews[0] == 0.01 and grid.slews[-1] == 1.5


def test_corners():
    names = [corner.name for corner in config.corners()]
    assert names == ["tt_025C_1v80", "tt_100C_1v80", "tt_095C_1v50"]


def test_every_input_needs_one_arc(tmp_path):
    text = CELL.replace("SIDES", "{B = 1}")
    with pytest.raises(config.ConfigError, match="exactly one arc"):
        extra = text.replace('"A", "B", "VGND"', '"A", "B", "C", "VGND"').replace("{B = 1}", "{B = 1, C = 1}")
        config.cells(write(tmp_path, extra.replace("{A = 1}", "{A = 1, C = 1}")))
    first = text.index("[[cell.nokit_nand2.arc]]")
    doubled = text + text[first:text.index("[[cell.nokit_nand2.arc]]", first + 1)]
    with pytest.raises(config.ConfigError, match="exactly one arc"):
        config.cells(write(tmp_path, doubled))
