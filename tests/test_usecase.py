import dataclasses
import re

import pytest

from clvtbench import config, usecase
from clvtbench.config import ConfigError, Corner
from clvtbench.usecase import UseCaseError

HOT = Corner("tt_095C_1v50", "tt", 1.5, 95.0, use_case="hot_low_supply")
COLD = Corner("tt_n30C_1v80", "tt", 1.8, -30.0, use_case="cold_nominal")

WRITTEN = """
[written.hot_low_supply]
supply_half_width_mv = 40
temperature_half_width_c = 16
slew_cap_ns = 0.358
chosen_by = "window-study-nokit"
"""


def committed():
    return usecase.read(corner_list=config.corners())


def use_cases():
    return {use_case.name: use_case for use_case in committed()[1]}


def variant(tmp_path, edits, append=""):
    # the committed file without the windows that the study wrote in
    text = usecase.USE_CASES.read_text().split("\n[written.")[0]
    text = text[:text.rfind("\n#")] + "\n" if text.rstrip().splitlines()[-1].startswith("#") else text
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "use_cases.toml"
    path.write_text(text + append)
    return path


def read_variant(tmp_path, old="", new="", append="", corner_list=None, more=()):
    return usecase.read(variant(tmp_path, [(old, new), *more], append), corner_list or config.corners())


def fails(tmp_path, message, old="", new="", append="", corner_list=None):
    with pytest.raises(ConfigError, match=r"use_cases\.toml: " + message):
        read_variant(tmp_path, old, new, append, corner_list)


# the committed file

def test_committed_use_cases():
    study, found = committed()
    assert study == usecase.Study((20, 40, 60), (8, 16, 24), (None, 0.733, 0.358, 0.175), 20, 8)
    assert [use_case.name for use_case in found] == ["hot_low_supply", "cold_nominal"]
    hot, cold = found
    assert (hot.base.name, hot.base.vdd, hot.base.temp) == ("tt_095C_1v50", 1.5, 95.0)
    assert (cold.base.name, cold.base.vdd, cold.base.temp) == ("tt_n30C_1v80", 1.8, -30.0)
    assert hot.written == usecase.Written(20, 8, 0.358, "reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study")
    assert cold.written == usecase.Written(20, 24, 0.175, "reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study")


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        usecase.read(tmp_path / "none.toml", config.corners())
    path = tmp_path / "use_cases.toml"
    path.write_text("[study\n")
    with pytest.raises(ConfigError, match=r"use_cases\.toml"):
        usecase.read(path, config.corners())


# study table

def test_unknown_keys(tmp_path):
    fails(tmp_path, "unknown key widest", "[study]", "widest = 1\n\n[study]")
    fails(tmp_path, "study has an unknown key widest_mv", "[study]\n", "[study]\nwidest_mv = 80\n")


def test_no_study(tmp_path):
    path = tmp_path / "use_cases.toml"
    path.write_text('[[use_case]]\nname = "hot_low_supply"\n')
    with pytest.raises(ConfigError, match=r"use_cases\.toml: +has no study \(a table\)"):
        usecase.read(path, config.corners())


@pytest.mark.parametrize("widths, expected", [("[20, 40, 80]", (20, 40, 80)), ("[40]", (40,)),
                                               ("[60, 20]", (60, 20)), ("[40.0]", (40,))])
def test_supply_widths_on_the_20_mv_step(tmp_path, widths, expected):
    least = ("least_supply_half_width_mv = 20", f"least_supply_half_width_mv = {min(expected)}")
    study, _ = read_variant(tmp_path, "supply_half_widths_mv = [20, 40, 60]", f"supply_half_widths_mv = {widths}",
                            more=[least])
    assert study.supply_mv == expected


@pytest.mark.parametrize("widths", ["[20, 30, 60]", "[20, 50]", "[0, 20]", "[-20, 20]", "[20.5, 40]", "[]",
                                    "[20, 20, 60]"])
def test_bad_supply_widths(tmp_path, widths):
    fails(tmp_path, "study supply_half_widths_mv must be a list of distinct whole multiples of 20 mV, each above "
          f"0, not the list {re.escape(widths)}", "supply_half_widths_mv = [20, 40, 60]", f"supply_half_widths_mv = {widths}")


def test_temperature_widths_on_the_2_c_step(tmp_path):
    study, _ = read_variant(tmp_path, "temperature_half_widths_c = [8, 16, 24]", "temperature_half_widths_c = [8, 10]")
    assert study.temperature_c == (8, 10)


@pytest.mark.parametrize("widths", ["[8, 9]", "[7, 8]", "[8, 16, 8]", "[0, 8]"])
def test_bad_temperature_widths(tmp_path, widths):
    fails(tmp_path, rf"study temperature_half_widths_c must be a list of distinct whole multiples of 2 C, each "
          rf"above 0, not the list {re.escape(widths)}", "temperature_half_widths_c = [8, 16, 24]",
          f"temperature_half_widths_c = {widths}")


def test_numeric_caps_and_none(tmp_path):
    study, _ = read_variant(tmp_path, 'slew_caps_ns = ["none", 0.733, 0.358, 0.175]', 'slew_caps_ns = [1.5, "none"]')
    assert study.caps == (1.5, None)


@pytest.mark.parametrize("cap, shown", [('"all"', "'all'"), ("0", "0"), ("-0.175", "-0.175"), ("true", "True"),
                                        ("inf", "inf"), ("nan", "nan")])
def test_bad_cap(tmp_path, cap, shown):
    fails(tmp_path, rf'study slew_caps_ns entry 2 must be "none" or a positive number of ns, not {re.escape(shown)}',
          'slew_caps_ns = ["none", 0.733', f'slew_caps_ns = ["none", {cap}')


def test_cap_named_twice(tmp_path):
    fails(tmp_path, "study slew_caps_ns names a cap twice", '["none", 0.733, 0.358, 0.175]', '["none", 0.733, 0.733]')
    fails(tmp_path, "study slew_caps_ns names a cap twice", '["none", 0.733, 0.358, 0.175]', '["none", "none"]')
    fails(tmp_path, "study slew_caps_ns must be a list", '["none", 0.733, 0.358, 0.175]', "[]")


def test_least_window_must_be_a_candidate(tmp_path):
    fails(tmp_path, "study least_supply_half_width_mv must be one of supply_half_widths_mv, not the number 30",
          "least_supply_half_width_mv = 20", "least_supply_half_width_mv = 30")
    fails(tmp_path, "study least_temperature_half_width_c must be one of temperature_half_widths_c, not the number 10",
          "least_temperature_half_width_c = 8", "least_temperature_half_width_c = 10")
    fails(tmp_path, "study least_supply_half_width_mv must be an integer of mV, not the string '20'",
          "least_supply_half_width_mv = 20", 'least_supply_half_width_mv = "20"')
    study, _ = read_variant(tmp_path, "least_supply_half_width_mv = 20", "least_supply_half_width_mv = 60")
    assert study.least_supply_mv == 60


# use cases and their base corners

def test_base_must_be_a_corner(tmp_path):
    fails(tmp_path, "use case hot_low_supply base tt_094C_1v50 is not a configured corner",
          'base = "tt_095C_1v50"', 'base = "tt_094C_1v50"')


@pytest.mark.parametrize("old, new, message", [
    ('section = "tt"', 'section = "ss"', "section is 'ss', but its base corner tt_095C_1v50 has 'tt'"),
    ("vdd = 1.50", "vdd = 1.49", "vdd is 1.49, but its base corner tt_095C_1v50 has 1.5"),
    ("temp = 95", "temp = 96", "temp is 96, but its base corner tt_095C_1v50 has 95.0"),
    ("temp = 95", "temp = 94", "temp is 94, but its base corner tt_095C_1v50 has 95.0"),
])
def test_entry_must_match_its_base(tmp_path, old, new, message):
    fails(tmp_path, "use case hot_low_supply " + re.escape(message), old, new)


def test_entry_fields_are_required(tmp_path):
    fails(tmp_path, r"use case hot_low_supply has no vdd \(a number\)", "vdd = 1.50\n")
    fails(tmp_path, "use case hot_low_supply has an unknown key supply", "vdd = 1.50", "vdd = 1.50\nsupply = 1.5")


@pytest.mark.parametrize("owner, named", [("cold_nominal", "cold_nominal"), ("", "no use case")])
def test_base_must_name_its_use_case(tmp_path, owner, named):
    corner_list = [dataclasses.replace(HOT, use_case=owner), COLD]
    fails(tmp_path, f"use case hot_low_supply takes base corner tt_095C_1v50, which corners.toml gives to {named}",
          corner_list=corner_list)


def test_use_case_named_twice(tmp_path):
    entry = '\n[[use_case]]\nname = "cold_nominal"\nbase = "tt_n30C_1v80"\nsection = "tt"\nvdd = 1.80\ntemp = -30\n'
    fails(tmp_path, "use case cold_nominal is named twice", append=entry)


@pytest.mark.parametrize("temp, accepted", [(-38.0, True), (-40.0, False), (123.0, True), (125.0, False),
                                            (95.5, False)])
def test_base_temperature_inside_the_limits(tmp_path, temp, accepted):
    corner_list = [dataclasses.replace(HOT, temp=temp), COLD]
    text = f"temp = {temp:g}"
    if accepted:
        assert read_variant(tmp_path, "temp = 95", text, corner_list=corner_list)[1][0].base.temp == temp
    else:
        fails(tmp_path, f"use case hot_low_supply base temperature {temp:g} C is not a whole degree inside -40 to 125 C",
              "temp = 95", text, corner_list=corner_list)


def test_base_supply_on_the_10_mv_grid(tmp_path):
    corner_list = [dataclasses.replace(HOT, vdd=1.505), COLD]
    fails(tmp_path, "use case hot_low_supply base supply 1.505 V is not on the 10 mV grid", "vdd = 1.50", "vdd = 1.505",
          corner_list=corner_list)


# written windows

def test_written_window_is_returned(tmp_path):
    _, found = read_variant(tmp_path, append=WRITTEN)
    assert found[0].written == usecase.Written(40, 16, 0.358, "window-study-nokit")
    assert found[1].written is None
    _, found = read_variant(tmp_path, append=WRITTEN.replace("0.358", '"none"'))
    assert found[0].written.cap is None


@pytest.mark.parametrize("old, new, message", [
    ("[written.hot_low_supply]", "[written.warm_nominal]", "written.warm_nominal names no use case"),
    ("= 40", "= 30", "written.hot_low_supply supply_half_width_mv must be one of the study's supply half-widths, "
                     "not the number 30"),
    ("= 16", "= 12", "written.hot_low_supply temperature_half_width_c must be one of the study's temperature "
                     "half-widths, not the number 12"),
    ("0.358", "0.545", "written.hot_low_supply slew_cap_ns 0.545 is not one of the study's caps"),
    ("0.358", "0.359", "written.hot_low_supply slew_cap_ns 0.359 is not one of the study's caps"),
    ("0.358", '"fast"', "written.hot_low_supply slew_cap_ns must be \"none\" or a positive number of ns, not 'fast'"),
    ("slew_cap_ns = 0.358\n", "", "written.hot_low_supply has no slew_cap_ns"),
    ('"window-study-nokit"', '""', "written.hot_low_supply chosen_by must be the name of a run, not the string ''"),
    ('chosen_by = "window-study-nokit"\n', "", "written.hot_low_supply has no chosen_by"),
    ("chosen_by", "picked_by", "written.hot_low_supply has an unknown key picked_by"),
])
def test_bad_written_window(tmp_path, old, new, message):
    assert old in WRITTEN
    fails(tmp_path, re.escape(message), append=WRITTEN.replace(old, new, 1))


def test_written_window_outside_the_study(tmp_path):
    narrow = ("supply_half_widths_mv = [20, 40, 60]", "supply_half_widths_mv = [20, 60]")
    fails(tmp_path, "written.hot_low_supply supply_half_width_mv must be one of", *narrow, append=WRITTEN)
    fewer_caps = ('["none", 0.733, 0.358, 0.175]', '["none", 0.733, 0.175]')
    fails(tmp_path, "written.hot_low_supply slew_cap_ns 0.358 is not one of", *fewer_caps, append=WRITTEN)


# windows

@pytest.mark.parametrize("half_width, below, above", [(8, 8, 8), (16, 10, 16), (24, 10, 24)])
def test_cold_window_is_clipped_below(half_width, below, above):
    shape = usecase.window(COLD, 40, half_width)
    assert (shape.supply_mv, shape.temperature_c, shape.below, shape.above) == (40, half_width, below, above)


def test_window_clipped_above():
    shape = usecase.window(dataclasses.replace(HOT, temp=120.0), 40, 8)
    assert (shape.below, shape.above) == (8, 5)
    assert shape.label == "±40 mV, -8/+5 C"
    assert usecase.window(HOT, 20, 8).label == "±20 mV, ±8 C"


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_no_room_for_a_window(temp):
    with pytest.raises(UseCaseError, match="no window fits between -40 and 125 C"):
        usecase.window(dataclasses.replace(COLD, temp=temp), 20, 8)


@pytest.mark.parametrize("temp, below, above", [(-39.0, 1, 8), (124.0, 8, 1)])
def test_one_degree_of_room(temp, below, above):
    shape = usecase.window(dataclasses.replace(COLD, temp=temp), 20, 8)
    assert (shape.below, shape.above) == (below, above)


def test_written_window_needs_a_written_use_case():
    with pytest.raises(UseCaseError, match="use case hot_low_supply has no written window"):
        usecase.written_window(dataclasses.replace(use_cases()["hot_low_supply"], written=None))


# unseen points

@pytest.mark.parametrize("supply_mv", [20, 40, 60])
def test_cold_unseen_points_stay_inside(supply_mv):
    shape = usecase.window(COLD, supply_mv, 24)
    points = usecase.unseen_points(COLD, shape)
    for vdd, temp in points:
        assert 1.8 - supply_mv / 1000 - 1e-9 <= vdd <= 1.8 + supply_mv / 1000 + 1e-9
        assert -30 - shape.below <= temp <= -30 + shape.above
        assert -40 <= temp <= 125
    assert points[2] == (round(1.8 + supply_mv / 1000, 3), -35.0)


def test_hot_unseen_points():
    points = usecase.unseen_points(HOT, usecase.window(HOT, 40, 16))
    assert points == [(1.52, 111.0), (1.48, 79.0), (1.54, 87.0), (1.46, 103.0)]


def test_no_unseen_point_is_a_fit_point():
    study, found = committed()
    for use_case in found:
        for supply_mv in study.supply_mv:
            for temperature_c in study.temperature_c:
                shape = usecase.window(use_case.base, supply_mv, temperature_c)
                unseen = usecase.unseen_points(use_case.base, shape)
                fit = usecase.fit_points(use_case.base, shape)
                assert len(fit) == len(set(fit)) == 9
                assert len(set(unseen)) == 4
                assert not set(unseen) & set(fit)


@pytest.mark.parametrize("temp, accepted", [(101.0, True), (102.0, False), (-39.0, False), (-36.0, True)])
def test_a_base_that_clips_a_side_to_an_odd_width_is_refused(tmp_path, temp, accepted):
    name = f"tt_{temp:03.0f}C_1v50".replace("-", "n")
    base = Corner(name, "tt", 1.5, temp, use_case="hot_low_supply")
    edits = ('base = "tt_095C_1v50"\nsection = "tt"\nvdd = 1.50\ntemp = 95',
             f'base = "{name}"\nsection = "tt"\nvdd = 1.50\ntemp = {temp:g}')
    if not accepted:
        fails(tmp_path, ".*off the whole-degree grid", *edits, corner_list=[base, COLD])
        return
    study, found = read_variant(tmp_path, *edits, corner_list=[base, COLD])
    for use_case in found:
        for supply_mv in study.supply_mv:
            for temperature_c in study.temperature_c:
                shape = usecase.window(use_case.base, supply_mv, temperature_c)
                for vdd, temp_point in usecase.unseen_points(use_case.base, shape):
                    usecase.point_corner(use_case.base, vdd, temp_point)


# slew caps and subsets

SLEWS = config.grid(config.cells()).slews


def test_committed_slew_index():
    assert {0.175178, 0.358386, 0.733198} <= set(SLEWS)
    assert SLEWS[-1] == 1.5 and len(SLEWS) == 12


@pytest.mark.parametrize("cap, kept", [(0.175, 5), (0.358, 6), (0.733, 8), (1.5, 12), (None, 12),
                                       (0.1756, 5), (0.1748, 5)])
def test_cap_slews(cap, kept):
    assert usecase.cap_slews(SLEWS, cap) == SLEWS[:kept]


@pytest.mark.parametrize("cap", [0.1758, 0.1745, 1.6, 0.0001])
def test_cap_off_the_index(cap):
    with pytest.raises(ConfigError, match=rf"slew cap {cap:g} ns is not a point of the slew index \(0.01, "):
        usecase.cap_slews(SLEWS, cap)


def test_cap_between_two_close_points():
    with pytest.raises(ConfigError, match="slew cap 0.1002 ns is not a point"):
        usecase.cap_slews((0.05, 0.1, 0.1004, 0.2), 0.1002)


@pytest.mark.parametrize("count, indices", [(4, (0, 1, 2, 3)), (5, (0, 1, 3, 4)), (6, (0, 2, 3, 5)),
                                            (8, (0, 2, 5, 7)), (12, (0, 4, 7, 11))])
def test_subset(count, indices):
    values = tuple(10 * value for value in range(count))
    assert usecase.subset(values) == tuple(values[index] for index in indices)


def test_subset_too_short():
    with pytest.raises(UseCaseError, match="an index of 3 points has no subset of 4"):
        usecase.subset([1, 2, 3])


def test_study_slews():
    assert usecase.study_slews(committed()[0], SLEWS) == (0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386,
                                                          0.733198, 1.5)


# study, run and corner points

@pytest.mark.parametrize("name, count", [("hot_low_supply", 48), ("cold_nominal", 41)])
def test_study_points(name, count):
    study, _ = committed()
    use_case = use_cases()[name]
    points = usecase.study_points(study, use_case)
    assert len(points) == len(set(points)) == count
    assert (use_case.base.vdd, use_case.base.temp) not in points
    assert points == sorted(points, reverse=True)
    for vdd, temp in points:
        assert abs(vdd * 100 - round(vdd * 100)) < 1e-9
        assert float(temp).is_integer() and -40 <= temp <= 125


def test_study_point_axes():
    study, _ = committed()
    points = usecase.study_points(study, use_cases()["cold_nominal"])
    assert sorted({vdd for vdd, _ in points}) == [1.74, 1.76, 1.78, 1.8, 1.82, 1.84, 1.86]
    assert sorted({temp for _, temp in points}) == [-40.0, -38.0, -30.0, -22.0, -14.0, -6.0]


@pytest.mark.parametrize("vdd, temp, name", [(1.48, 87, "tt_087C_1v48"), (1.78, -38, "tt_n38C_1v78"),
                                             (1.8, 0.0, "tt_000C_1v80")])
def test_point_corner(vdd, temp, name):
    assert usecase.point_corner(HOT, vdd, temp) == Corner(name, "tt", vdd, float(temp))


@pytest.mark.parametrize("vdd, temp", [(1.485, 87), (1.48, 87.5)])
def test_point_off_the_grid(vdd, temp):
    with pytest.raises(UseCaseError, match=rf"point {vdd:g} V, {temp:g} C is off the 10 mV and whole-degree grid"):
        usecase.point_corner(HOT, vdd, temp)


def test_run_points():
    use_case = dataclasses.replace(use_cases()["hot_low_supply"], written=usecase.Written(40, 8, 0.175, "nokit-run"))
    points = usecase.run_points(use_case)
    assert points[:8] == [(1.46, 87.0), (1.46, 95.0), (1.46, 103.0), (1.5, 87.0), (1.5, 103.0),
                          (1.54, 87.0), (1.54, 95.0), (1.54, 103.0)]
    assert points[8:] == [(1.52, 103.0), (1.48, 87.0), (1.54, 91.0), (1.46, 99.0)]
    assert (1.5, 95.0) not in points


def test_run_points_need_a_written_window():
    with pytest.raises(UseCaseError, match="has no written window"):
        usecase.run_points(dataclasses.replace(use_cases()["cold_nominal"], written=None))


@pytest.mark.parametrize("least, accepted", [("least_supply_half_width_mv = 40", True),
                                             ("least_supply_half_width_mv = 60", False)])
def test_written_window_no_narrower_than_the_least(tmp_path, least, accepted):
    edits = ("least_supply_half_width_mv = 20", least)
    if accepted:
        assert read_variant(tmp_path, *edits, append=WRITTEN)[1][0].written.supply_mv == 40
    else:
        fails(tmp_path, r"written.hot_low_supply window ±40 mV and ±16 C is narrower than the least window ±60 mV",
              *edits, append=WRITTEN)
