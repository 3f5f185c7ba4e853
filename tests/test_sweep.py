from types import SimpleNamespace

import pytest

from clvtbench import config, inversion, runner, session, stages, sweep, tables, wires
from clvtbench.arcs import START, ramp
from test_stages import CONVENTIONS, INV_4

COST_ROW = "| l200 |"


# time per point from the wires report

def test_the_committed_report_times_every_ladder():
    seconds = sweep.ladder_seconds()
    assert set(seconds) == set(wires.ladders()) == {"l200", "l200c", "l900", "l900c"}
    assert all(value > 0 for value in seconds.values())


def line_of(text, start):
    """The number of the first line of the cost section that begins with start; other sections have l200 rows too."""
    lines = text.splitlines()
    heading = lines.index(sweep.COST_HEADING)
    return next(number for number, line in enumerate(lines[heading:], heading + 1) if line.startswith(start))


def cost_row(text):
    return text.splitlines()[line_of(text, COST_ROW) - 1]


def with_time(value):
    def change(text):
        row = cost_row(text)
        cells = row.split("|")
        cells[3] = f" {value} "
        return text.replace(row, "|".join(cells))
    return change


def report_copy(tmp_path, change):
    path = tmp_path / "wires.md"
    path.write_text(change(sweep.WIRES_REPORT.read_text()))
    return path


def test_a_copy_of_the_report_reads_alike(tmp_path):
    assert sweep.ladder_seconds(report_copy(tmp_path, lambda text: text)) == sweep.ladder_seconds()


@pytest.mark.parametrize("value, passes", [("1e-9 s", True), ("0 s", False), ("-0.125 s", False)])
def test_a_time_per_point_must_be_positive(tmp_path, value, passes):
    path = report_copy(tmp_path, with_time(value))
    if passes:
        assert sweep.ladder_seconds(path)["l200"] == 1e-9
    else:
        with pytest.raises(sweep.SweepError, match=f"line {line_of(path.read_text(), COST_ROW)}: time per point"):
            sweep.ladder_seconds(path)


@pytest.mark.parametrize("change, message", [
    (with_time("fast"), "time per point 'fast' is not a number of seconds"),
    (with_time("0.125"), "time per point '0.125' is not a positive number of seconds"),
    (with_time("0.125 ms"), "time per point '0.125 ms' is not a number of seconds"),
    (lambda text: text.replace(cost_row(text), f"{cost_row(text)}\n{cost_row(text)}"), "ladder l200 appears twice"),
    (lambda text: text.replace(cost_row(text), cost_row(text) + " 1 |"), "8 columns, not 7"),
], ids=["garbled", "no-unit", "other-unit", "doubled", "extra-column"])
def test_a_bad_cost_row_names_its_line(tmp_path, change, message):
    path = report_copy(tmp_path, change)
    # a doubled row is caught on its second line
    number = line_of(path.read_text(), COST_ROW) + ("twice" in message)
    with pytest.raises(sweep.SweepError) as caught:
        sweep.ladder_seconds(path)
    assert str(caught.value) == f"{path} line {number}: {message}"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(sweep.COST_HEADING, "## Cost"), "no section 'Cost of a stage point'"),
    (lambda text: text.replace("| time per point |", "| time |"),
     "the section 'Cost of a stage point' holds no table with a column 'time per point'"),
], ids=["no-section", "no-column"])
def test_a_report_without_the_cost_table_fails(tmp_path, change, message):
    path = report_copy(tmp_path, change)
    with pytest.raises(sweep.SweepError) as caught:
        sweep.ladder_seconds(path)
    assert str(caught.value) == f"{path}: {message}"


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match=f"cannot read {tmp_path / 'wires.md'}"):
        sweep.ladder_seconds(tmp_path / "wires.md")


# order of sessions

def planned(name, ladder, points):
    return SimpleNamespace(name=name, ladder=SimpleNamespace(name=ladder), planned=lambda: points)


SECONDS = {"l200": 0.125, "l900c": 1.0}


@pytest.mark.parametrize("points, first", [(1000, "wide"), (600, "slow")])
@pytest.mark.parametrize("reverse", [False, True])
def test_longest_first_weighs_points_by_ladder(points, first, reverse):
    # l900c takes 1 s a point and 100 points are 100 s; l200 takes 0.125 s, so 1000 points are 125 s and 600 are 75 s
    sessions = [planned("slow", "l900c", 100), planned("wide", "l200", points)]
    ordered = sweep.longest_first(sessions[::-1] if reverse else sessions, SECONDS)
    assert ordered[0].name == first


@pytest.mark.parametrize("names", [("slow", "wide"), ("wide", "slow")])
def test_longest_first_keeps_the_order_of_a_tie(names):
    # 100 points at 1 s and 800 points at 0.125 s are 100 s each
    sessions = {"slow": planned("slow", "l900c", 100), "wide": planned("wide", "l200", 800)}
    ordered = sweep.longest_first([sessions[name] for name in names] + [planned("short", "l200", 1)], SECONDS)
    assert [one.name for one in ordered] == [*names, "short"]


def test_longest_first_needs_the_time_of_every_ladder():
    with pytest.raises(sweep.SweepError, match="gives no time per point on l900$"):
        sweep.longest_first([planned("a", "l200", 10), planned("b", "l900", 10)], SECONDS)


# crossings checked in CI

def found(ladder, output_edge, name):
    return SimpleNamespace(table=SimpleNamespace(ladder=ladder, output_edge=output_edge), name=name)


def test_ci_selection_takes_the_first_of_each_output_edge_on_l200():
    crossings = [found("l900", "rise", "far"), found("l200", "fall", "first fall"), found("l200c", "rise", "coupled"),
                 found("l200", "rise", "first rise"), found("l200", "fall", "second fall"),
                 found("l200", "rise", "second rise")]
    assert [one.name for one in sweep.ci_selection(crossings)] == ["first fall", "first rise"]


def test_ci_selection_without_a_crossing_on_l200():
    assert sweep.ci_selection([found("l900", "rise", "far"), found("l200c", "fall", "coupled")]) == []
    assert sweep.ci_selection([]) == []


# fresh points

def test_fresh_points_by_hand():
    # The bracket runs from 1.0 to 1.1 V. At -40 C its low end is the slower (0.30 + 0.10 ns against 0.25 + 0.08 ns)
    # and at 125 C its high end is (0.28 + 0.06 ns against 0.20 + 0.05 ns). The 0.9 V row is the slowest of all and
    # must be left out.
    table = tables.StageTable(INV_4, "A", "-", "rise", "fall", "l200", (0.9, 1.0, 1.1), (-40, 125),
                              ((0.9, 0.8), (0.30, 0.20), (0.25, 0.28)), ((0.5, 0.4), (0.10, 0.05), (0.08, 0.06)))
    crossing = inversion.Crossing(1.03, 1.0, 1.1, -1e-4, 2e-4)
    points = sweep.fresh_points(sweep.Found(table, crossing, 0.1, CONVENTIONS))

    # a 0.1 ns slew from 20 to 80 % is a 1/6 ns ramp
    edge = START + 0.1 / 0.6
    assert edge == pytest.approx(START + ramp(0.1, CONVENTIONS, "rise"))
    expected = [("below", 1.005, -40, edge + 4 * 0.40, 0.33), ("below", 1.005, 125, edge + 4 * 0.34, 0.25),
                ("above", 1.055, -40, edge + 4 * 0.40, 0.33), ("above", 1.055, 125, edge + 4 * 0.34, 0.25)]
    assert len(points) == len(expected)
    for (side, point), (name, vdd, temp, stop, scale) in zip(points, expected):
        assert (side, point.temp, point.table) == (name, temp, table)
        assert point.vdd == pytest.approx(vdd, abs=1e-12)
        assert point.stop == pytest.approx(stop, rel=1e-12)
        assert point.step == pytest.approx(session.STEP_FRACTION * scale, rel=1e-12)


# keys

def test_the_sweep_kind_keys_the_stage_deck_and_sweep(tmp_path):
    job = runner.prepare("sweep", build=tmp_path)
    assert {"decks/stage.sp", "configs/stages.toml", "configs/ladders.toml", "layer met1"} <= set(job.items)
    assert "configs/corners.toml" not in job.items
    assert job.key.endswith("-sweep") and "-stages-" not in job.key


def test_the_sample_has_a_key_of_its_own(tmp_path):
    sample, _ = sweep.prepare(sample=True, build=tmp_path)
    every, _ = sweep.prepare(build=tmp_path)
    assert sample.key.endswith("-sweep") and "-stages-" in sample.key
    assert sample.key != every.key and not every.subset
    assert sample.stages == stages.sweep().sample


def test_the_order_of_ladders_leaves_the_key_alone(tmp_path):
    keys_found = {sweep.prepare(cells=[INV_4], ladders=ladders, build=tmp_path)[0].key
                  for ladders in (["l200", "l900"], ["l900", "l200"])}
    assert len(keys_found) == 1 and "-stages-" in keys_found.pop()
    other = sweep.prepare(cells=[INV_4], ladders=["l200", "l200c"], build=tmp_path)[0]
    assert other.key != sweep.prepare(cells=[INV_4], ladders=["l200", "l900"], build=tmp_path)[0].key


def test_the_sample_takes_no_cells(tmp_path):
    with pytest.raises(sweep.SweepError, match="--sample"):
        sweep.prepare(cells=[INV_4], sample=True, build=tmp_path)


def test_an_unknown_ladder_is_named(tmp_path):
    with pytest.raises(config.ConfigError, match="no ladder l300 in ladders.toml"):
        sweep.prepare(ladders=["l200", "l300"], build=tmp_path)


@pytest.mark.parametrize("choice, command", [
    ({}, "clvtbench sweep"),
    ({"sample": True}, "clvtbench sweep --sample"),
    ({"cells": [INV_4], "ladders": ["l200", "l900"]}, f"clvtbench sweep --cells {INV_4} --ladders l200 l900"),
])
def test_a_missing_run_names_the_command_that_makes_it(tmp_path, choice, command):
    job, _ = sweep.prepare(build=tmp_path, **choice)
    assert f"`{command}` makes one" in job.missing()
