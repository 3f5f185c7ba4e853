import dataclasses

import pytest

from clvtbench import between, betweencheck, config, runner, session, usecase

INV = "sky130_fd_sc_hd__inv_4"
PLAN = """fractions = [0.25, 0.5, 0.75]
[sample]
cells = ["sky130_fd_sc_hd__inv_4"]
corners = ["tt_025C_1v80"]
"""


def plan(tmp_path, text):
    path = tmp_path / "between.toml"
    path.write_text(text)
    return between.read(path)


def test_the_committed_plan():
    found = between.read()
    assert found.fractions == (0.25, 0.5, 0.75)
    assert set(found.sample_cells) <= {cell.name for cell in config.cells()}


def test_a_plan(tmp_path):
    assert plan(tmp_path, PLAN) == between.Plan((0.25, 0.5, 0.75), (INV,), ("tt_025C_1v80",))


@pytest.mark.parametrize("old, new, message", [
    ("[0.25, 0.5, 0.75]", "[0.25, 0.75]", "fractions must be ascending shares between 0 and 1, 0.5 among them"),
    ("[0.25, 0.5, 0.75]", "[0.5, 1.0]", "fractions must be ascending shares"),
    ("[0.25, 0.5, 0.75]", "[0.0, 0.5]", "fractions must be ascending shares"),
    ("[0.25, 0.5, 0.75]", "[0.75, 0.5]", "fractions must be ascending shares"),
    ("[0.25, 0.5, 0.75]", '["0.5"]', "fractions must be a list of numbers"),
    ('corners = ["tt_025C_1v80"]', 'corners = ["nokit_025C_1v80"]', "sample corners names nokit_025C_1v80"),
    ('cells = ["sky130_fd_sc_hd__inv_4"]', 'cells = ["nokit_inv"]', "sample cells names nokit_inv"),
    ('cells = ["sky130_fd_sc_hd__inv_4"]', 'cells = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_4"]',
     "sample cells names one twice"),
    ('cells = ["sky130_fd_sc_hd__inv_4"]', "cells = []", "sample cells must be a non-empty list"),
    ("[sample]", "[sample]\nladders = []", "sample has an unknown key ladders"),
    ("fractions", "shares = 1\nfractions", "unknown key shares"),
])
def test_a_bad_plan_fails(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=message):
        plan(tmp_path, PLAN.replace(old, new))


def test_a_plan_without_its_sample_fails(tmp_path):
    with pytest.raises(config.ConfigError, match=r"has no sample \(a table\)"):
        plan(tmp_path, "fractions = [0.5]\n")


def test_points_inside_every_interval():
    assert config.inside((1.0, 2.0, 4.0), (0.25, 0.5)) == (1.25, 1.5, 2.5, 3.0)


def test_judged_entries_of_a_small_index():
    entries = usecase.judged_entries((1.0, 2.0, 4.0), (10.0, 20.0), (0.25, 0.5, 0.75))
    rows = {}
    for slew, load in entries:
        rows.setdefault(slew, []).append(load)
    lines = [10.0, 12.5, 15.0, 17.5, 20.0]
    assert rows == {1.0: lines, 1.25: [10.0, 20.0], 1.5: [10.0, 15.0, 20.0], 1.75: [10.0, 20.0], 2.0: lines,
                    2.5: [10.0, 20.0], 3.0: [10.0, 15.0, 20.0], 3.5: [10.0, 20.0], 4.0: lines}
    assert entries == sorted(entries)


def test_every_interval_of_both_axes_is_judged_inside():
    grid = config.grid(config.cells())
    slews, loads = grid.cell_slews(INV), grid.cell_loads(INV)
    entries = usecase.judged_entries(slews, loads, (0.25, 0.5, 0.75))
    for lower, upper in zip(slews, slews[1:]):
        assert {share for share in (0.25, 0.5, 0.75)
                if any(abs(slew - (lower + share * (upper - lower))) < 1e-5 * upper for slew, _ in entries)} \
            == {0.25, 0.5, 0.75}
    for lower, upper in zip(loads, loads[1:]):
        centre = lower + (upper - lower) / 2
        assert sum(abs(load - centre) < 1e-5 * upper for _, load in entries) == len(slews) + len(slews) - 1


def entry_session(entries, corners):
    cell = config.cells(names=[INV])[0]
    grid = config.Grid((0.01, 0.1), {INV: (0.001, 0.01)}, 1.0)
    return session.EntrySession(cell, config.configuration(), corners, grid, {}, "/tmp/clvtbench-test",
                                entries, "test")


def test_an_entry_session_chains_each_row_and_each_row_start():
    corner = config.corners()[0]
    one = entry_session({corner.name: [(0.1, 0.01), (0.01, 0.001), (0.01, 0.005), (0.1, 0.002)]}, [corner])
    plan = list(one.plan())
    assert [(point.slew, point.load) for point in plan[:4]] == [(0.01, 0.001), (0.01, 0.005), (0.1, 0.002),
                                                                (0.1, 0.01)]
    assert len(plan) == 8 and one.planned() == 8
    arc = one.cell.arcs[0]
    for point in plan[:4]:
        one.measured[point] = {"at": (point.slew, point.load)}
    one.seeds[corner.name] = {"at": "seed"}
    assert one.neighbours(corner, arc, plan[0]) == ({"at": "seed"}, None)
    assert one.neighbours(corner, arc, plan[1]) == ({"at": (0.01, 0.001)},) * 2
    assert one.neighbours(corner, arc, plan[2]) == ({"at": (0.01, 0.001)},) * 2
    assert one.neighbours(corner, arc, plan[3]) == ({"at": (0.1, 0.002)},) * 2


def test_an_entry_session_holds_each_corner_to_its_own_entries():
    first, second = config.corners()[:2]
    one = entry_session({first.name: [(0.01, 0.001)], second.name: [(0.1, 0.01)]}, [first, second])
    assert {(point.corner, point.slew, point.load) for point in one.plan()} == {
        (first.name, 0.01, 0.001), (second.name, 0.1, 0.01)}
    assert one.states() == []


def test_between_sessions_plan_every_entry_of_each_side_state_and_edge():
    job, plan_found, corners, _ = between.prepare()
    cell = next(cell for cell in job.cells if cell.name == "sky130_fd_sc_hd__a21oi_1")
    one = between.corner_session(cell, job.configuration, corners[0], job.grid, job.conventions, "/tmp/x",
                                 plan_found.fractions)
    entries = usecase.judged_entries(job.grid.cell_slews(cell.name), job.grid.cell_loads(cell.name),
                                     plan_found.fractions)
    assert one.planned() == len(entries) * 2 * sum(len(arc.sides) for arc in cell.arcs)
    middle = one.middle_point(corners[0], cell.arcs[0])
    assert middle in set(one.plan())
    assert middle.slew not in job.grid.cell_slews(cell.name) and middle.load not in job.grid.cell_loads(cell.name)


def test_the_use_case_views_are_judged_at_their_unseen_points_up_to_the_cap():
    job, plan_found, corners, use_cases = between.prepare()
    assert [use_case.name for use_case in use_cases] == ["hot_low_supply", "cold_nominal"]
    cell = next(cell for cell in job.cells if cell.name == INV)
    for use_case in use_cases:
        one = between.view_session(cell, job.configuration, use_case, job.grid, job.conventions, "/tmp/x",
                                   plan_found.fractions)
        slews = usecase.cap_slews(job.grid.cell_slews(INV), use_case.written.cap)
        assert [(corner.vdd, corner.temp) for corner in one.corners] == usecase.unseen_points(
            use_case.base, usecase.written_window(use_case))
        entries = usecase.judged_entries(slews, job.grid.cell_loads(INV), plan_found.fractions)
        assert all(one.entries(corner) == entries for corner in one.corners)
        assert max(slew for slew, _ in entries) == slews[-1] < 0.36
        assert one.middle_point(one.corners[-1], cell.arcs[0]) in set(one.plan())
    names = [one.name for one in between.sessions(job, plan_found, corners, use_cases, "/tmp/x")]
    assert len(names) == len(set(names)) == len(job.cells) * (len(corners) + len(use_cases))


def test_the_sample_narrows_cells_and_corners():
    job, found, corners, use_cases = between.prepare(sample=True)
    assert use_cases == []
    assert [cell.name for cell in job.cells] == [name for name in (cell.name for cell in config.cells())
                                                 if name in found.sample_cells]
    assert [corner.name for corner in corners] == [corner.name for corner in config.corners()
                                                   if corner.name in found.sample_corners]
    assert job.key.endswith("-between-sample") and between.prepare()[0].key.endswith("-between")


# use cases

def test_every_entry_up_to_the_cap_is_fitted_at_one_fit_point_and_judged_at_one_unseen_point():
    job, _, use_cases = usecase.prepare("use-cases")
    for use_case in use_cases:
        shape = usecase.written_window(use_case)
        base = (use_case.base.vdd, float(use_case.base.temp))
        fit_points = [point for point in usecase.fit_points(use_case.base, shape) if point != base]
        unseen = usecase.unseen_points(use_case.base, shape)
        for cell in job.cells:
            found = usecase.between_entries(use_case, job.grid, cell.name)
            assert list(found) == fit_points + unseen
            slews = usecase.cap_slews(job.grid.cell_slews(cell.name), use_case.written.cap)
            index = usecase.judged_entries(slews, job.grid.cell_loads(cell.name), (0.5,))
            fit = usecase.fit_entries(use_case, job.grid, cell.name)
            assert len(fit) == 16 and set(fit) <= set(index)
            for points in (fit_points, unseen):
                dealt = [entry for point in points for entry in found[point]]
                assert len(dealt) == len(set(dealt)) and sorted(dealt) == sorted(set(index) - set(fit))
            assert all(slew <= use_case.written.cap + usecase.CAP_MATCH for slew, _ in index)


def test_the_rows_are_dealt_to_the_points_in_turn():
    entries = [(slew, load) for slew in (1.0, 1.5, 2.0, 3.0, 4.0) for load in (10.0, 20.0)][1:]
    assert usecase.deal(entries, ["a", "b", "c", "d"]) == {
        "a": [(1.0, 20.0), (4.0, 10.0), (4.0, 20.0)], "b": [(1.5, 10.0), (1.5, 20.0)],
        "c": [(2.0, 10.0), (2.0, 20.0)], "d": [(3.0, 10.0), (3.0, 20.0)]}
    assert usecase.deal([(1.0, 10.0)], ["a", "b"]) == {"a": [(1.0, 10.0)], "b": []}


def test_the_judged_entries_of_an_index_line_and_a_block():
    entries = usecase.judged_entries((1.0, 2.0, 4.0), (10.0, 20.0), (0.5,))
    assert entries == [(1.0, 10.0), (1.0, 15.0), (1.0, 20.0), (1.5, 10.0), (1.5, 15.0), (1.5, 20.0),
                       (2.0, 10.0), (2.0, 15.0), (2.0, 20.0), (3.0, 10.0), (3.0, 15.0), (3.0, 20.0),
                       (4.0, 10.0), (4.0, 15.0), (4.0, 20.0)]


def test_the_use_case_run_takes_the_fit_entries_and_a_share_of_the_others_at_every_point():
    job, _, use_cases = usecase.prepare("use-cases")
    cell = next(cell for cell in job.cells if cell.name == INV)
    for use_case in use_cases:
        one = usecase.run_session(job, use_case, cell, "/tmp/x")
        fit = set(usecase.fit_entries(use_case, job.grid, INV))
        dealt = usecase.between_entries(use_case, job.grid, INV)
        for corner in one.corners:
            assert set(one.entries(corner)) == fit | set(dealt[corner.vdd, corner.temp]), corner.name
        unseen = usecase.unseen_points(use_case.base, usecase.written_window(use_case))
        assert [(corner.vdd, corner.temp) for corner in one.corners][-len(unseen):] == unseen
        assert one.middle_point(one.corners[-1], cell.arcs[0]) in set(one.plan())


def test_the_gate_marks_the_place_of_each_entry():
    from clvtbench import windows

    job, _, use_cases = usecase.prepare("use-cases")
    use_case = use_cases[0]
    fit_slew = usecase.subset(usecase.cap_slews(job.grid.slews, use_case.written.cap))[1]
    fit_load = usecase.subset(job.grid.loads[INV])[2]
    index_load = next(load for load in job.grid.cell_loads(INV) if load not in usecase.subset(job.grid.loads[INV]))
    inside = config.inside(job.grid.cell_loads(INV), (0.5,))[0]
    judged = [item(0.5, slew=fit_slew) | {"load": load} for load in (fit_load, index_load, inside)]
    assert [entry["place"] for entry in windows.mark_places(judged, job, use_case)] == ["fit", "index", "between"]
    entries = windows.unseen_entries(job, use_case, next(cell for cell in job.cells if cell.name == INV))
    dealt = usecase.between_entries(use_case, job.grid, INV)
    assert {point: len(found) for point, found in entries.items()} == {
        point: 16 + len(dealt[point]) for point in usecase.unseen_points(use_case.base,
                                                                          usecase.written_window(use_case))}
    assert all((fit_slew, fit_load) in found for found in entries.values())


# judging

def item(share, cell=INV, slew=0.1):
    return {"cell": cell, "pin": "A", "when": "", "kind": "cell_fall", "slew": slew, "load": 0.01, "vdd": 1.8,
            "temp": 25.0, "sta": 0.05, "ngspice": 0.05, "share": share}


@pytest.mark.parametrize("shares", [(0.4, 1.02), (1.02, 0.4)])
def test_the_worst_in_either_order(shares):
    found = betweencheck.summary_of({"tt": [item(shares[0], slew=0.1), item(shares[1], slew=0.2)]})["tt"]
    assert found["worst"]["share"] == 1.02 and found["worst"]["slew"] == (0.2 if shares[1] == 1.02 else 0.1)
    assert [miss["share"] for miss in found["misses"]] == [1.02]
    assert found["by_cell"][INV]["share"] == 1.02


def test_a_share_at_the_bound_is_no_miss_and_just_past_it_is():
    found = betweencheck.summary_of({"tt": [item(1.0), item(1.0 + 1e-9, cell="other")]})["tt"]
    assert [miss["cell"] for miss in found["misses"]] == ["other"]
    assert found["by_cell"][INV]["share"] == 1.0


def test_a_corner_with_nothing_judged_fails():
    with pytest.raises(betweencheck.BetweenError, match="tt: no table was judged"):
        betweencheck.summary_of({"tt": []})


def test_a_missing_liberty_fails(tmp_path):
    job, found, corners, _ = between.prepare(sample=True)
    with pytest.raises(betweencheck.BetweenError, match="clvtbench run` writes it"):
        betweencheck.judge_run(job, found, corners, [], tmp_path, tmp_path, 1)
    job, found, corners, use_cases = between.prepare()
    with pytest.raises(betweencheck.BetweenError, match="clvtbench__hot_low_supply.lib: `clvtbench use-cases` writes"):
        betweencheck.judge_run(job, found, [], use_cases, tmp_path, tmp_path, 1)


# OpenSTA's lookup between index points, which the check takes as the table's value

def test_opensta_reads_between_index_points_as_bilinear(tmp_path):
    from test_use_case_liberty import BASE_TEMP, BASE_VDD, LOADS, SLEWS, build_library, cells

    from clvtbench import liberty, windows

    library = build_library(scaled=False)
    path = liberty.write(library, tmp_path / "clvtbench__test.lib")
    # off the index in both axes in the first and last interval, and off it in one axis only
    entries = [(0.03, 0.002), (0.127589, 0.0275), (0.01, 0.0275), (0.127589, 0.005)]
    found = windows.sta_values(path, cells(), BASE_VDD, BASE_TEMP, (), (), tmp_path / "sta", entries)
    models = {cell.name: cell for cell in library.cells}
    for (cell, pin, when, kind, slew, load), value in found.items():
        (arc,) = [arc for arc in models[cell].arcs if arc.related_pin == pin and (arc.when or "") == when]
        table = getattr(arc, kind).values
        row = 0 if slew < SLEWS[1] else 1
        column = 0 if load < LOADS[1] else 1
        across = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
        down = (load - LOADS[column]) / (LOADS[column + 1] - LOADS[column])
        expected = ((1 - across) * (1 - down) * table[row][column] + across * (1 - down) * table[row + 1][column]
                    + (1 - across) * down * table[row][column + 1] + across * down * table[row + 1][column + 1])
        assert value == pytest.approx(expected, abs=1e-6), (cell, pin, when, kind, slew, load)
    # inv_4 cell_rise is the first table, 0.0317 (1 + 1/997) (1 + 0.7 r + 0.13 c + 0.011 r c): at the middle of the
    # last interval of both axes the mean of 1.841, 2.552, 1.982 and 2.704 is 2.26975, so 0.0720232 ns
    assert found["sky130_fd_sc_hd__inv_4", "A", "", "cell_rise", 0.127589, 0.0275] == pytest.approx(0.0720232, abs=1e-6)


# the commands, with the sessions and OpenSTA replaced

def run_between(tmp_path, monkeypatch, judged, *extra):
    import argparse

    monkeypatch.setattr(usecase, "run_or_reuse", lambda job, planned, jobs, fresh, command, extra: tmp_path)
    monkeypatch.setattr(betweencheck, "judge_run", lambda job, plan, corners, use_cases, path, folder, jobs: judged)
    arguments = argparse.Namespace(sample="--sample" in extra, config=config.CONFIGS / "reference.toml",
                                   build=tmp_path / "build", jobs=1, dry_run=False, fresh=True)
    return betweencheck.run_command(arguments)


def test_a_run_within_the_bound_passes_and_keeps_its_judgement(tmp_path, monkeypatch, capsys):
    assert run_between(tmp_path, monkeypatch, {"tt_025C_1v80": [item(0.4), item(1.0, slew=0.2)]}) == 0
    assert "tt_025C_1v80: 2 values, worst" in capsys.readouterr().out
    assert (tmp_path / betweencheck.JUDGED).is_file()


def test_a_value_just_past_the_bound_fails_and_is_named(tmp_path, monkeypatch, capsys):
    assert run_between(tmp_path, monkeypatch, {"tt_025C_1v80": [item(0.4), item(1.001, slew=0.2)]}) == 1
    assert (f"error: tt_025C_1v80: {INV} A cell_fall at 0.2 ns and 10 fF, 1.80 V and 25 C, 1.00 of the bound"
            in capsys.readouterr().err)


def test_the_check_prints_each_corner_of_the_sample(tmp_path, monkeypatch, capsys):
    import argparse

    job, found, corners, _ = between.prepare(sample=True)
    monkeypatch.setattr(runner.Job, "finished", lambda self, recheck=None: (tmp_path, {}))
    monkeypatch.setattr(betweencheck, "judge_run", lambda job, plan, corners, use_cases, path, folder, jobs: {
        corner.name: [item(0.25 + number / 10)] for number, corner in enumerate(corners)})
    arguments = argparse.Namespace(config=config.CONFIGS / "reference.toml", build=tmp_path / "build", jobs=1)
    assert betweencheck.check_command(arguments) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"worst_share_{corner.name} = {0.25 + number / 10:g}" for number, corner in enumerate(corners)]
