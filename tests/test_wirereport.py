import pytest

from clvtbench import config, stages, study, wirereport
from clvtbench.arcs import StagePoint


def test_schedule_by_hand():
    # longest first: 5 and 4 go to one worker each, then 3 to the 4, 3 to the 5 and 3 to the 7
    assert wirereport.schedule([5, 4, 3, 3, 3], 2) == 10
    assert wirereport.schedule([3, 3, 5, 3, 4], 2) == 10
    assert wirereport.schedule([5, 4, 3, 3, 3], 8) == 5
    assert wirereport.schedule([7, 1], 1) == 8


@pytest.mark.parametrize("costs, workers, message", [
    ([1.0], 0, "at least one worker"),
    ([1.0, -0.5], 2, "session cost"),
    ([1.0, float("nan")], 2, "session cost"),
])
def test_schedule_refuses(costs, workers, message):
    with pytest.raises(wirereport.WireReportError, match=message):
        wirereport.schedule(costs, workers)


def test_budget_by_hand():
    cells = config.cells(names=["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__a21oi_1"])
    points, core, wall, longest = wirereport.budget(cells, ["l200", "l900c"], {"l200": 0.2, "l900c": 1.5}, 8.0, 80)

    # inv_4 has 2 arc, edge and side combinations and a21oi_1 has 10, at 80 points each
    assert points == {"l200": 960, "l900c": 960}
    sessions = [8 + 162 * 0.2, 8 + 162 * 1.5, 8 + 802 * 0.2, 8 + 802 * 1.5]
    assert core == pytest.approx(sum(sessions))
    assert wall[2] == pytest.approx(8 + 802 * 1.5)
    assert wall[8] == pytest.approx(8 + 802 * 1.5)
    assert longest == (pytest.approx(8 + 802 * 1.5), "sky130_fd_sc_hd__a21oi_1 on l900c")


def test_budget_needs_every_ladder_timed():
    cells = config.cells(names=["sky130_fd_sc_hd__inv_4"])
    with pytest.raises(wirereport.WireReportError, match="no time per point measured on l900"):
        wirereport.budget(cells, ["l200", "l900"], {"l200": 0.2}, 8.0, 80)


def point(corner, edge="rise", side="A1=0 A2=0"):
    return StagePoint(corner, "l900", "B1", side, edge, 0.1)


def rows_of(delays):
    return {point(corner, edge): {"delay": delay, "transition": delay / 2} for (corner, edge), delay in delays.items()}


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_slowest_row_takes_the_largest_delay(first, second):
    rows = rows_of({("tt_n40C_0v90", "rise"): first, ("tt_n40C_0v90", "fall"): second, ("tt_025C_1v80", "rise"): 9.0})
    assert wirereport.slowest_row(rows, "tt_n40C_0v90")["delay"] == 5.0


def test_slowest_row_of_a_missing_corner_fails():
    with pytest.raises(wirereport.WireReportError, match="no row at tt_n40C_0v95"):
        wirereport.slowest_row(rows_of({("tt_n40C_0v90", "rise"): 1.0}), "tt_n40C_0v95")


@pytest.mark.parametrize("order", [1, -1])
def test_step_check_compares_the_slowest_and_fastest_corners(order):
    delays = {("tt_n40C_1v95", "rise"): 0.1, ("tt_n40C_1v95", "fall"): 0.15, ("tt_n40C_1v00", "rise"): 50.0,
              ("tt_n40C_1v00", "fall"): 40.0, ("tt_n40C_0v90", "rise"): 300.0, ("tt_n40C_0v90", "fall"): 100.0}
    rows = rows_of(dict(list(delays.items())[::order]))
    quarter = {key: dict(value) for key, value in rows.items()}

    # 0.1 ps off at 0.15 ns is exactly the bound there; 0.3 ns off at 300 ns is about twice 0.05 %
    quarter[point("tt_n40C_1v95", "fall")]["delay"] = 0.15 - 1e-4
    quarter[point("tt_n40C_0v90", "rise")]["delay"] = 300.3
    found = wirereport.step_check(rows, quarter)
    assert found["fastest"][0] == "tt_n40C_1v95" and found["fastest"][1] == pytest.approx(1.0)
    assert found["slowest"][0] == "tt_n40C_0v90" and found["slowest"][1] == pytest.approx(300.0 * 0.3 / 300.3 / 0.15, rel=1e-6)
    assert found["slowest"][3] == point("tt_n40C_0v90", "rise")


def test_step_check_without_the_quarter_point_fails():
    rows = rows_of({("tt_n40C_1v95", "rise"): 1.0, ("tt_n40C_0v90", "rise"): 300.0})
    quarter = {point("tt_n40C_1v95"): rows[point("tt_n40C_1v95")]}
    with pytest.raises(study.StudyError, match="same points"):
        wirereport.step_check(rows, quarter)


def test_timed_corners_reach_the_slowest_point_through_the_chain():
    sweep = stages.sweep()
    corners = wirereport.timed_corners("tt", sweep)
    names = [corner.name for corner in corners]
    assert names[:2] == ["tt_n40C_1v95", "tt_n40C_1v90"] and "tt_n40C_0v90" in names
    assert names[-3:] == ["tt_025C_1v95", "tt_025C_1v90", "tt_025C_1v80"]
    chain = stages.faster_corners(corners)
    assert chain["tt_n40C_0v90"] == "tt_n40C_0v95" and chain["tt_025C_1v95"] == "tt_n40C_1v95"
