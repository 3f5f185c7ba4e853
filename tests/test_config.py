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


def write(tmp_path, text, name="configuration.toml"):
    path = tmp_path / name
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


@pytest.mark.parametrize("sides", ["{}", "{B = 2}", "{B = true}", "{B = 1, A = 1}", "{C = 1}"])
def test_side_state_must_set_each_other_input(tmp_path, sides):
    with pytest.raises(config.ConfigError, match="side state"):
        config.cells(write(tmp_path, CELL.replace("SIDES", sides)))


def test_a_sense_the_function_contradicts_fails(tmp_path):
    text = CELL.replace("SIDES", "{B = 1}").replace('sense = "negative_unate"', 'sense = "positive_unate"', 1)
    path = write(tmp_path, text, "cells.toml")
    with pytest.raises(config.ConfigError) as caught:
        config.cells(path)
    assert str(caught.value) == (f"{path}: cell nokit_nand2 arc A is negative_unate by its function and side states, "
                                 "not positive_unate")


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


@pytest.mark.parametrize("first, last, points", [(0.01, 1.5, 1), (0.01, 1.5, "8"), (0, 1.5, 8), (1.5, 0.01, 8)])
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
    assert names == ["tt_025C_1v80", "tt_100C_1v80", "tt_095C_1v50", "ss_100C_1v40", "tt_n30C_1v80"]


def test_every_input_needs_one_arc(tmp_path):
    text = CELL.replace("SIDES", "{B = 1}")
    with pytest.raises(config.ConfigError, match="exactly one arc"):
        extra = text.replace('"A", "B", "VGND"', '"A", "B", "C", "VGND"').replace("{B = 1}", "{B = 1, C = 1}")
        config.cells(write(tmp_path, extra.replace("{A = 1}", "{A = 1, C = 1}")))
    first = text.index("[[cell.nokit_nand2.arc]]")
    doubled = text + text[first:text.index("[[cell.nokit_nand2.arc]]", first + 1)]
    with pytest.raises(config.ConfigError, match="exactly one arc"):
        config.cells(write(tmp_path, doubled))


GRID = """
[grid]
slew_first = 0.01
slew_last = 1.5
slew_points = 8
load_first = 0.0005
load_points = 8
first_window = 2.0
max_slew_interval = 10.0
"""


@pytest.mark.parametrize("old, new, message", [
    ("slew_points = 8", 'slew_points = "8"', r"\[grid\] slew_points must be an integer, not the string '8'"),
    ("load_points = 8", "load_points = true", r"\[grid\] load_points must be an integer, not the boolean true"),
    ("slew_first = 0.01", 'slew_first = "0.01"', r"\[grid\] slew_first must be a number of ns, not the string"),
    ("slew_points = 8", "slew_points = 1", r"\[grid\] slew_points must be at least 2, not the number 1"),
    ("load_first = 0.0005\n", "", r"\[grid\] has no load_first \(a number of pF\)"),
    ("first_window = 2.0", "first_window = 0", r"\[grid\] first_window must be positive"),
    ("slew_last = 1.5", "slew_last = 0.005", r"\[grid\] slew_last must be above slew_first"),
    ("max_load = 0.1", "max_load = -0.1", "cell nokit_nand2 max_load must be positive, not the number -0.1"),
    ("max_load = 0.1", 'max_load = "0.1"', "cell nokit_nand2 max_load must be a number of pF"),
    ('"A", "B", "VGND"', '"A", 2, "VGND"', "cell nokit_nand2 ports must be a list of strings"),
    ('output = "Y"', 'output = "Z"', "cell nokit_nand2 output must be one of its ports, not the string 'Z'"),
    ('function = "!(A&B)"\n', "", r"cell nokit_nand2 has no function \(a string\)"),
    ('pin = "A"', "pin = 1", "cell nokit_nand2 arc number 1 pin must be a string"),
    ('sense = "negative_unate"', 'sense = "unate"', "cell nokit_nand2 arc A sense must be one of negative_unate"),
    ("sides = [{B = 1}]", "sides = []", "cell nokit_nand2 arc A sides must be a non-empty list"),
    ("sides = [{B = 1}]", "sides = {B = 1}", "cell nokit_nand2 arc A sides must be a list of tables, not a table"),
])
def test_bad_cells_file(tmp_path, old, new, message):
    text = (GRID + CELL.replace("SIDES", "{B = 1}")).replace(old, new, 1)
    path = write(tmp_path, text, "cells.toml")
    with pytest.raises(config.ConfigError, match=f"cells.toml: {message}"):
        config.grid(config.cells(path), path)


def test_two_points_are_enough(tmp_path):
    text = (GRID + CELL.replace("SIDES", "{B = 1}")).replace("slew_points = 8", "slew_points = 2")
    path = write(tmp_path, text, "cells.toml")
    assert config.grid(config.cells(path), path).slews == (0.01, 1.5)


CORNER = """
[[corner]]
name = "nokit_hot"
section = "tt"
vdd = 1.8
temp = 100
"""


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.8\n", "", r"corner nokit_hot has no vdd \(a number of volts\)"),
    ("temp = 100\n", "", r"corner nokit_hot has no temp \(a number of degrees Celsius\)"),
    ("vdd = 1.8", 'vdd = "1.8"', "corner nokit_hot vdd must be a number of volts, not the string '1.8'"),
    ("temp = 100", "temp = true", "corner nokit_hot temp must be a number of degrees Celsius, not the boolean true"),
    ("vdd = 1.8", "vdd = 3.3", "corner nokit_hot vdd must be between 0.5 and 2.5 V, not the number 3.3"),
    ("temp = 100", "temp = 100\nvdd_max = 2.0", "corner nokit_hot has an unknown key vdd_max"),
    ('name = "nokit_hot"', "name = 3", "corner number 1 name must be a string, not the number 3"),
    ('section = "tt"', "section = 3", "corner nokit_hot section must be a string"),
    ("temp = 100", 'temp = 100\nuse_case = ["hot"]', "corner nokit_hot use_case must be a string, not the list"),
])
def test_bad_corner(tmp_path, old, new, message):
    path = write(tmp_path, CORNER.replace(old, new), "corners.toml")
    with pytest.raises(config.ConfigError, match=f"corners.toml: {message}"):
        config.corners(path)


def test_good_corner(tmp_path):
    (corner,) = config.corners(write(tmp_path, CORNER, "corners.toml"))
    assert corner == config.Corner("nokit_hot", "tt", 1.8, 100.0)
    assert isinstance(corner.temp, float)


@pytest.mark.parametrize("longest, expected", [
    (10.0, (0.01, 0.1, 1.0, 1.5)),
    (0.5, (0.01, 0.1, 0.55, 1.0, 1.5)),
    (0.45, (0.01, 0.1, 0.55, 1.0, 1.25, 1.5)),
    (0.4499, (0.01, 0.1, 0.4, 0.7, 1.0, 1.25, 1.5)),
    (0.25, (0.01, 0.1, 0.325, 0.55, 0.775, 1.0, 1.25, 1.5)),
])
def test_long_slew_intervals_are_split(longest, expected):
    assert config.split_long((0.01, 0.1, 1.0, 1.5), longest) == pytest.approx(expected)


@pytest.mark.parametrize("value, message", [
    ("0", r"max_slew_interval must be positive, not the number 0"),
    ('"0.2"', r"max_slew_interval must be a number of ns, not the string '0.2'"),
])
def test_bad_max_slew_interval(tmp_path, value, message):
    text = (GRID + CELL.replace("SIDES", "{B = 1}")).replace("max_slew_interval = 10.0", f"max_slew_interval = {value}")
    path = write(tmp_path, text, "cells.toml")
    with pytest.raises(config.ConfigError, match=message):
        config.grid(config.cells(path), path)


def test_committed_grid_has_no_slew_interval_over_its_limit():
    slews = config.grid(config.cells()).slews
    assert max(upper - lower for lower, upper in zip(slews, slews[1:])) <= 0.2 * (1 + 1e-5)
    assert slews[0] == 0.01 and slews[-1] == 1.5 and len(slews) == 12


def added(tmp_path, lines):
    text = (GRID + CELL.replace("SIDES", "{B = 1}")).replace("max_load = 0.1\n", "max_load = 0.1\n" + lines)
    path = write(tmp_path, text, "cells.toml")
    return config.grid(config.cells(path), path)


def test_added_points_join_the_cell_index(tmp_path):
    grid = added(tmp_path, "added_slews = [0.5]\nadded_loads = [0.003, 0.004]\n")
    assert grid.slews == config.geometric(0.01, 1.5, 8)
    assert grid.cell_slews("nokit_nand2") == tuple(sorted(grid.slews + (0.5,)))
    base = config.geometric(0.0005, 0.1, 8)
    assert grid.loads["nokit_nand2"] == base
    assert grid.cell_loads("nokit_nand2") == tuple(sorted(base + (0.003, 0.004)))
    assert grid.capacitance_slew == grid.slews[4]


def test_no_added_points_keep_the_base_index(tmp_path):
    grid = added(tmp_path, "")
    assert grid.cell_slews("nokit_nand2") == grid.slews
    assert grid.cell_loads("nokit_nand2") == grid.loads["nokit_nand2"]


@pytest.mark.parametrize("lines, message", [
    ("added_loads = [0.1]\n", "added_loads 0.1 is not inside its base index"),
    ("added_loads = [0.0005]\n", "added_loads 0.0005 is not inside its base index"),
    ("added_loads = [0.00049]\n", "added_loads 0.00049 is not inside its base index"),
    ("added_slews = [1.5001]\n", "added_slews 1.5001 is not inside its base index"),
    ("added_slews = [0.01]\n", "added_slews 0.01 is not inside its base index"),
    ("added_slews = [0.5, 0.4]\n", "added_slews must be ascending, each value once"),
    ("added_loads = [0.003, 0.003]\n", "added_loads must be ascending, each value once"),
    ('added_loads = ["0.003"]\n', "added_loads must be a list of numbers of pF"),
    ("added_slews = 0.5\n", "added_slews must be a list of numbers of ns"),
])
def test_bad_added_points(tmp_path, lines, message):
    with pytest.raises(config.ConfigError, match=f"cell nokit_nand2 {message}"):
        added(tmp_path, lines)


def test_an_added_point_on_a_base_point_fails(tmp_path):
    point = config.geometric(0.0005, 0.1, 8)[3]
    with pytest.raises(config.ConfigError, match="off its points"):
        added(tmp_path, f"added_loads = [{point}]\n")
