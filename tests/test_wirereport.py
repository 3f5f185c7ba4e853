import dataclasses
import os
import types

import pytest

from clvtbench import cli, config, runner, stages, study, wirereport, wires
from clvtbench.arcs import StagePoint
from test_study import stale_work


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


class QuickStage(stages.StageSession):
    """Writes a stage result file whose delays grow as the supply falls, for every planned point, without ngspice."""

    def delay(self, point, corner):
        return 0.05 + 0.2 * (1.95 - corner.vdd) + 1e-4 * (corner.temp + 40)

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.point_done()
        corners = {corner.name: corner for corner in self.corners}
        for point in self.plan():
            corner = corners[point.corner]
            delay = self.delay(point, corner)
            row = dataclasses.asdict(point) | {
                "kind": "stage", "section": corner.section, "vdd": corner.vdd, "temp": corner.temp, "delay": delay,
                "transition": delay / 2, "supply_charge": -0.5e-12 * self.capacitance() * corner.vdd, "window": 4.0,
                "step": 0.005, "tries": 1, "timepoints": 800, "seconds": 0.1, "rss_kb": 1000, "peak_rss_kb": 2000}
            self.rows.append(row)
            self.measured[point] = row
            self.point_done()
        self.write()
        self.session, self.wall_seconds, self.fresh = types.SimpleNamespace(load_seconds=0.5), 1.0, {}
        self.write_summary()
        return self


@pytest.fixture
def quick_wires(monkeypatch, tmp_path):
    monkeypatch.setattr(stages, "StageSession", QuickStage)
    monkeypatch.setattr(wirereport.guard, "measure", lambda name, ladder, coefficients, temp, folder: (
        wirereport.hand_resistance(ladder, coefficients, temp), ladder.capacitance * 1e-12))
    return tmp_path / "build"


def wires_report(build, out, *extra):
    return cli.main(["wires-report", "--build", str(build), "--out", str(out), "--jobs", "2", *extra])


def test_the_report_command_exits_0_with_its_report_written(quick_wires, tmp_path, capsys):
    assert wires_report(quick_wires, tmp_path / "wires.md") == 0
    job = runner.prepare("wires", build=quick_wires)
    text = (tmp_path / "wires.md").read_text()
    assert text.startswith("# Wire loads") and f"from run {job.key} (build/runs/{job.key})" in text
    assert sorted(path.name for path in (quick_wires / "runs").iterdir()) == [job.key]
    out = capsys.readouterr().out
    assert f"  {wirereport.TIMED_CELL}.l900c: started, " in out and f"{wirereport.TIMED_CELL}.l900 (quarter): " in out

    assert wires_report(quick_wires, tmp_path / "again.md", "--reuse") == 0
    assert (tmp_path / "again.md").read_text() == text


def test_reuse_reads_the_finished_run_and_not_a_stale_work_folder(quick_wires, tmp_path, capsys):
    assert wires_report(quick_wires, tmp_path / "wires.md") == 0
    job = runner.prepare("wires", build=quick_wires)
    stale_work(job)
    assert wires_report(quick_wires, tmp_path / "again.md", "--reuse") == 0
    assert (tmp_path / "again.md").read_text() == (tmp_path / "wires.md").read_text()


def test_reuse_without_a_finished_run_names_the_command_that_makes_one(quick_wires, tmp_path, capsys):
    assert wires_report(quick_wires, tmp_path / "wires.md", "--reuse") == 1
    job = runner.prepare("wires", build=quick_wires)
    assert capsys.readouterr().err == (f"error: no finished run {job.key} in {os.path.relpath(quick_wires / 'runs')}; "
                                       "`clvtbench wires-report` makes one\n")
    assert not (tmp_path / "wires.md").exists() and not list((quick_wires / "runs").iterdir())


def test_a_dry_run_lists_the_sessions_and_runs_none(quick_wires, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(QuickStage, "run", lambda self: pytest.fail("a session ran"))
    assert wires_report(quick_wires, tmp_path / "wires.md", "--dry-run") == 0
    out = capsys.readouterr().out.splitlines()
    job = runner.prepare("wires", build=quick_wires)
    assert out[0] == f"run key {job.key} (wires)"
    # three side states of B1, two edges, 16 supplies at -40 C and 3 at 25 C
    assert out[2] == "5 sessions planned, 570 points:"
    assert out[3:] == [f"  {wirereport.TIMED_CELL}.{name}: 114 points" for name in ("l200", "l200c", "l900", "l900c")] + [
        f"  {wirereport.TIMED_CELL}.l900 (quarter): 114 points"]
    assert not quick_wires.exists() and not (tmp_path / "wires.md").exists()


def test_a_configuration_error_leaves_nothing_behind(quick_wires, tmp_path, capsys, monkeypatch):
    sweep = stages.sweep()
    monkeypatch.setattr(stages, "sweep", lambda: dataclasses.replace(sweep, receiver="sky130_fd_sc_hd__a21oi_1"))
    assert wires_report(quick_wires, tmp_path / "wires.md") == 1
    error = capsys.readouterr().err
    assert "receiver sky130_fd_sc_hd__a21oi_1 has inputs A1, A2, B1; a receiver must have one input" in error
    assert not quick_wires.exists()


def test_an_absent_resistor_file_leaves_nothing_behind(quick_wires, tmp_path, capsys, monkeypatch):
    ladders = tmp_path / "ladders.toml"
    ladders.write_text((config.CONFIGS / "ladders.toml").read_text().replace(
        "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice", str(tmp_path / "nokit.spice")))
    real = wires.ladders
    monkeypatch.setattr(wires, "ladders", lambda path=None: real(ladders))
    assert wires_report(quick_wires, tmp_path / "wires.md") == 1
    assert capsys.readouterr().err == (f"error: {ladders}: [layer.met1] file: cannot read {tmp_path / 'nokit.spice'}: "
                                       "No such file or directory\n")
    assert not quick_wires.exists()


def test_a_build_folder_that_is_a_file_fails_in_one_line(quick_wires, tmp_path, capsys):
    (tmp_path / "file").write_text("nokit\n")
    assert wires_report(tmp_path / "file", tmp_path / "wires.md") == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: cannot write the build folder {tmp_path / 'file'}: Not a directory")
    assert len(error.splitlines()) == 1


def test_a_report_that_cannot_be_written_fails_in_one_line(quick_wires, tmp_path, capsys):
    (tmp_path / "file").write_text("nokit\n")
    assert wires_report(quick_wires, tmp_path / "file" / "wires.md") == 1
    error = capsys.readouterr().err
    assert error == f"error: [Errno 20] Not a directory: '{tmp_path / 'file' / 'wires.md'}'\n"
