import csv
import json
import os
import shutil
import types
from fractions import Fraction

import pytest

from clvtbench import arcs, cli, config, kit, runner, runs, session, study, tables
from test_cli import A21OI, Quick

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
    found = study.study_corners(corners, "tt")
    assert [corner.vdd for corner in found] == [1.5, 1.8]


@pytest.mark.parametrize("order", [1, -1])
def test_corners_of_another_section_are_passed_over(order):
    corners = [config.Corner("nokit_a", "tt", 1.8, 25.0), config.Corner("nokit_b", "ss", 1.4, 100.0),
               config.Corner("nokit_c", "tt", 1.5, 95.0), config.Corner("nokit_d", "ff", 1.95, 100.0)][::order]
    assert [corner.name for corner in study.study_corners(corners, "tt")] == ["nokit_c", "nokit_a"]


def test_a_section_without_corners_fails():
    with pytest.raises(study.StudyError, match="^no corner in model section ff$"):
        study.study_corners([config.Corner("nokit_a", "tt", 1.8, 25.0)], "ff")


def test_the_study_plans_its_sessions_on_the_committed_corners(tmp_path):
    job = runner.prepare(build=tmp_path)
    corners, planned = study.plan(job, tmp_path)
    assert {corner.section for corner in corners} == {job.configuration.section}
    assert [corner.name for corner in corners] == ["tt_095C_1v50", "tt_025C_1v80"]
    shares = {one.share for one in planned}
    assert shares == {None, *study.CANDIDATES, *(fraction / 4 for fraction in study.CANDIDATES)}
    assert len(planned) == len(job.cells) * len(shares)
    assert all(one.corners == corners for one in planned)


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
        found[share] = tables.read_timing(one.results, one.plan(), kit.conventions(), cell.max_load, [corner])
    for edge in arcs.EDGES:
        point = arcs.Point(corner.name, "A", "-", edge, slews[-1], loads[0])
        share, key = study.excess(found[session.STEP_FRACTION][point], found[session.STEP_FRACTION / 4][point])
        assert share <= 1, (edge, key, share)


# judging and the report, from hand-made results

SLEWS, LOADS = (0.1, 0.5, 1.5), (0.001, 0.01)
GRID = types.SimpleNamespace(slews=SLEWS, loads={"nokit_a": LOADS, "nokit_b": LOADS})
AT_CORNER = arcs.Point("tt_095C_1v50", "A", "-", "rise", 0.1, 0.001)
INSIDE = arcs.Point("tt_095C_1v50", "A", "-", "rise", 0.5, 0.001)


def results(cell, corner_delay, inside_delay):
    # 1/25 is off by the given delays from its quarter, and every other share sits at 1 ns
    shares = {None, *study.CANDIDATES, *(candidate / 4 for candidate in study.CANDIDATES)}
    found = []
    for share in shares:
        corner_value, inside_value = (corner_delay, inside_delay) if share == Fraction(1, 25) else (1.0, 1.0)
        rows = {AT_CORNER: values(corner_value, 0.5), INSIDE: values(inside_value, 0.5)}
        found.append(study.Result(cell, share, rows, 100, 1.0))
    return found


@pytest.mark.parametrize("worse", ["nokit_a", "nokit_b"])
def test_judge_names_the_worst_cell_in_both_orders(worse):
    better = "nokit_b" if worse == "nokit_a" else "nokit_a"
    worst = study.judge(results(worse, 1.0003, 1.0004) + results(better, 1.0001, 1.0002), GRID)
    at_corners, anywhere = worst[Fraction(1, 25)]
    assert at_corners == (pytest.approx(0.6), "delay", worse, AT_CORNER)
    assert anywhere == (pytest.approx(0.8), "delay", worse, INSIDE)


def test_report_time_per_simulation_by_hand():
    found = [study.Result("nokit_a", share, {}, simulations, seconds)
             for share in (None, *study.CANDIDATES) for seconds, simulations in ((2.0, 100), (1.0, 100))]
    worst = {candidate: corner(0.5) for candidate in study.CANDIDATES}
    text = study.render(types.SimpleNamespace(key="nokit0123"), [config.Corner("tt_095C_1v50", "tt", 1.5, 95.0)],
                        found, worst, Fraction(1, 25), True)
    # 3 s over 200 simulations at every share
    assert text.count(" | 15 ms |\n") == len(study.CANDIDATES)
    assert f"window over {session.STEPS} took 15 ms a simulation" in text and "1/25 took 15 ms." in text


# the command, on sessions that write their rows without ngspice

class Instant(Quick):
    """A session whose delays move by one ns times its step share, with a summary as a real session writes it."""

    moves = 0.0

    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        super().run()
        if self.moves:
            with open(self.results, newline="") as file:
                rows = list(csv.DictReader(file))
            for row in rows:
                row["delay"] = float(row["delay"]) + self.moves * (self.step_fraction or 0)
            with open(self.results, "w", newline="") as file:
                writer = csv.DictWriter(file, session.TIMING_FIELDS)
                writer.writeheader()
                writer.writerows(rows)
        self.summary_path.write_text(json.dumps({"simulations": len(self.rows), "wall_seconds": 1.5,
                                                 "load_seconds": 0.5}))
        return self


@pytest.fixture
def instant(monkeypatch, tmp_path):
    monkeypatch.setattr(session, "NldmSession", Instant)
    return tmp_path / "build"


def study_command(build, out, *extra):
    return cli.main(["step-study", "--build", str(build), "--out", str(out), "--jobs", "2", *extra])


def test_a_study_finishes_its_folder_and_reuse_reads_it_back(instant, tmp_path, capsys):
    assert study_command(instant, tmp_path / "first.md") == 0
    job = runner.prepare("step-study", build=instant)
    summary = json.loads((job.folder / "run.json").read_text())
    assert summary["chosen"] == "1/25" and summary["met"] and summary["inputs"] == job.inputs
    assert summary["kind"] == "step-study" and job.key.endswith("-step-study")
    assert not (instant / "runs" / f"{job.key}.work").exists()
    assert sorted(path.name for path in (instant / "runs").iterdir()) == [job.key]

    # each session's start and every tenth of its points
    out = capsys.readouterr().out
    assert f"{A21OI} 1/200: started, 2356 points planned" in out and f"{A21OI} window: 2356 of 2356 points" in out

    assert study_command(instant, tmp_path / "again.md", "--reuse") == 0
    assert (tmp_path / "again.md").read_text() == (tmp_path / "first.md").read_text()
    assert f"from run {job.key} (build/runs/{job.key})" in (tmp_path / "first.md").read_text()


def stale_work(job):
    """The work folder that an interrupted run of the job's key left, a copy of its finished run whose rows cannot
    be read."""
    stale = job.folder.with_name(f"{job.key}.work")
    shutil.copytree(job.folder, stale)
    for path in stale.rglob("*.csv"):
        path.write_text("garbled\n")
    return stale


def test_reuse_reads_the_finished_run_and_not_a_stale_work_folder(instant, tmp_path, capsys, monkeypatch):
    assert study_command(instant, tmp_path / "first.md") == 0
    job = runner.prepare("step-study", build=instant)

    stale = stale_work(job)
    finished = {path: path.read_bytes() for path in job.folder.rglob("*") if path.is_file()}
    assert study_command(instant, tmp_path / "again.md", "--reuse") == 0
    assert (tmp_path / "again.md").read_text() == (tmp_path / "first.md").read_text()
    assert {path: path.read_bytes() for path in job.folder.rglob("*") if path.is_file()} == finished

    # a fresh run of the same key clears it before its first session
    started = []
    real_run = Instant.run

    def run(self):
        started.append(sorted(path.name for path in stale.iterdir()))
        return real_run(self)

    monkeypatch.setattr(Instant, "run", run)
    assert study_command(instant, tmp_path / "third.md") == 0
    assert started[0] == []
    assert not stale.exists() and not list(job.folder.rglob("garbled*"))


def study_error(capsys):
    out, error = capsys.readouterr()
    assert len(error.splitlines()) == 1 and error.startswith("error: "), error
    return error


def test_a_study_without_a_run_to_reuse_fails(instant, tmp_path, capsys):
    assert study_command(instant, tmp_path / "report.md", "--reuse") == 1
    assert "error: no finished run reference-" in study_error(capsys)
    assert not (tmp_path / "report.md").exists()


def test_a_study_whose_folder_is_held_fails(instant, tmp_path, capsys):
    key = runner.prepare("step-study", build=instant).key
    with runs.RunFolder(instant, key).acquire("clvtbench step-study"):
        assert study_command(instant, tmp_path / "report.md") == 1
    assert f"is held by process {os.getpid()} (clvtbench step-study)" in study_error(capsys)


def test_a_study_without_ngspice_fails(instant, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert study_command(instant, tmp_path / "report.md") == 1
    assert study_error(capsys) == "error: ngspice not found on PATH\n"


def test_a_study_of_a_garbled_summary_fails(instant, tmp_path, capsys, monkeypatch):
    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        Quick.run(self)
        self.summary_path.write_text("{}")

    monkeypatch.setattr(Instant, "run", run)
    assert study_command(instant, tmp_path / "report.md") == 1
    assert "cannot be read: KeyError('simulations')" in study_error(capsys)


def test_a_study_of_a_garbled_row_fails(instant, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(Instant, "moves", float("nan"))
    assert study_command(instant, tmp_path / "report.md") == 1
    assert ": delay is nan" in study_error(capsys)


def test_a_study_where_no_share_meets_the_bound_fails(instant, tmp_path, capsys, monkeypatch):
    # one ns times the share moves a delay by 3.75 ps between 1/200 and its quarter
    monkeypatch.setattr(Instant, "moves", 1.0)
    assert study_command(instant, tmp_path / "report.md") == 1
    assert study_error(capsys) == ("error: no candidate share met the bound at every table corner; the miss belongs "
                                   "in signoff/pending\n")
    assert "No candidate keeps every table corner within the bound" in (tmp_path / "report.md").read_text()


def test_a_dry_run_lists_the_study_sessions_and_runs_none(instant, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(Instant, "run", lambda self: pytest.fail("a session ran"))
    assert study_command(instant, tmp_path / "report.md", "--dry-run") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"run key {runner.prepare('step-study', build=instant).key} (step-study)"
    # six cells at the window over 2000 and six distinct shares, the longest first: 8,172 points a share at two
    # corners (inv_4 732, a21oi_1 2,356, nand3_1 1,168, nor2_2 1,208, mux2i_1 2,320 and buf_8 388), each cell's
    # index with the points it adds
    assert out[2] == "42 sessions planned, 57,204 points:"
    assert out[3] == f"  {A21OI} window: 2,356 points"
    assert f"  {A21OI} 1/800: 2,356 points" in out
    assert not instant.exists()

    assert study_command(instant, tmp_path / "report.md", "--dry-run", "--reuse") == 1
    assert "`clvtbench step-study` makes one" in study_error(capsys)
    assert not instant.exists()
