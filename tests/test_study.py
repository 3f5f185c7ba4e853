from fractions import Fraction

import pytest

from clvtbench import arcs, config, kit, session, study, tables

POINT = arcs.Point("tt_095C_1v50", "A", "-", "rise", 1.5, 0.0005)


def values(delay, transition):
    return {"delay": delay, "transition": transition}


@pytest.mark.parametrize("delay, passes", [(1.0004999, True), (1.0005001, False)])
def test_relative_bound_of_a_long_delay(delay, passes):
    # 0.05 % of 1 ns is 0.5 ps, above the 0.1 ps floor
    share, key = study.excess(values(delay, 0.5), values(1.0, 0.5))
    assert (share <= 1) is passes and key == "delay"


@pytest.mark.parametrize("transition, passes", [(0.0200999, True), (0.0201001, False)])
def test_absolute_floor_of_a_short_transition(transition, passes):
    # 0.05 % of 20 ps is 0.01 ps, so the 0.1 ps floor holds
    share, key = study.excess(values(0.03, transition), values(0.03, 0.02))
    assert (share <= 1) is passes and key == "transition"


def test_a_garbled_value_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.excess(values(float("nan"), 0.02), values(0.03, 0.02))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_in_both_orders(order):
    other = arcs.Point("tt_095C_1v50", "A", "-", "fall", 1.5, 0.0005)
    reference = dict([(POINT, values(1.0, 0.5)), (other, values(1.0, 0.5))][::order])
    rows = {POINT: values(1.0002, 0.5), other: values(1.0004, 0.5)}
    share, key, point = study.compare(rows, reference)
    assert point == other and share == pytest.approx(0.8)


def test_runs_of_other_points_fail():
    with pytest.raises(study.StudyError, match="same points"):
        study.compare({POINT: values(1.0, 0.5)}, {})


def corner(share):
    return ((share, "delay", "nokit_inv", POINT), (share, "delay", "nokit_inv", POINT))


def test_the_largest_passing_share_is_chosen():
    worst = {Fraction(1, 25): corner(3.1), Fraction(1, 50): corner(1.0), Fraction(1, 100): corner(0.4)}
    assert study.choose(worst) == (Fraction(1, 50), True)
    worst[Fraction(1, 50)] = corner(1.0001)
    assert study.choose(worst) == (Fraction(1, 100), True)


def mixed(at_corners, anywhere):
    return ((at_corners, "delay", "nokit_inv", POINT), (anywhere, "delay", "nokit_inv", POINT))


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_passing_share_the_smallest_worst_over_every_point(order):
    worst = dict([(Fraction(1, 100), mixed(1.39, 2.41)), (Fraction(1, 200), mixed(1.40, 1.40))][::order])
    assert study.choose(worst) == (Fraction(1, 200), False)


def test_nothing_judged_fails():
    with pytest.raises(study.StudyError, match="no candidate was judged"):
        study.choose({})


@pytest.mark.parametrize("order", [1, -1])
def test_corners_of_lowest_and_highest_supply(order):
    corners = [config.Corner("nokit_a", "tt", 1.8, 25.0), config.Corner("nokit_b", "tt", 1.5, 95.0),
               config.Corner("nokit_c", "tt", 1.8, 100.0)][::order]
    found = study.study_corners(corners)
    assert [corner.vdd for corner in found] == [1.5, 1.8]


def test_the_session_uses_the_chosen_share():
    assert Fraction(session.STEP_FRACTION).limit_denominator(1000) == study.chosen_in_report()


def test_a_report_without_a_choice_fails(tmp_path):
    (tmp_path / "report.md").write_text("# Step study\n")
    with pytest.raises(study.StudyError, match="no chosen share"):
        study.chosen_in_report(tmp_path / "report.md")


@pytest.mark.ngspice
def test_the_chosen_step_holds_at_a_slow_light_point(tmp_path):
    # inv_4 at its slowest slew and lightest load at 1.50 V and 95 C, behind the next faster slew
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    corner = next(corner for corner in config.corners() if corner.name == "tt_095C_1v50")
    grid = config.grid([cell])
    slews, loads = grid.slews[-2:], grid.loads[cell.name][:2]
    found = {}
    for share in (session.STEP_FRACTION, session.STEP_FRACTION / 4):
        one = session.NldmSession(cell, config.configuration(), [corner], grid, kit.conventions(),
                                  tmp_path / f"{share:g}", slews=slews, loads=loads)
        one.step_fraction = share
        one.run()
        found[share] = tables.read_timing(one.results, one.plan(), kit.conventions())
    for edge in arcs.EDGES:
        point = arcs.Point(corner.name, "A", "-", edge, slews[-1], loads[0])
        share, key = study.excess(found[session.STEP_FRACTION][point], found[session.STEP_FRACTION / 4][point])
        assert share <= 1, (edge, key, share)
