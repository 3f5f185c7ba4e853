import csv
import json
import os

import pytest

from clvtbench import cli, inversion, ngspice, runner, stages, sweep, tables
from test_wirereport import QuickStage

INV_4, A21OI_1 = "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__a21oi_1"
TURN = 1.12  # V where the slope of an inverting table changes sign, between the grid supplies 1.10 and 1.15 V
# 16 supplies at 5 temperatures; inv_4 has 2 arc, side state and edge tables a ladder, a21oi_1 has 10
POINTS = {INV_4: 160, A21OI_1: 800}
# inv_4 A rise on each of its 4 ladders, and on l200 the 5 rising inputs of a21oi_1 and its B1 fall with A1=0 A2=0
CROSSINGS = 10


# delays of the fake stages

def slope(cell, side, edge, ladder, vdd, quiet=()):
    """ns/C at one supply. A rising input, and a21oi_1 B1 with A1=0 A2=0 on either edge, turn from slower when cold
    to slower when hot at TURN, except on the quiet ladders. Every other table keeps its sign."""
    if ladder not in quiet and (edge == "rise" or side == "A1=0 A2=0"):
        return 1e-3 * (vdd - TURN)
    return 2e-4 if cell == INV_4 else -2e-4


def delay(cell, side, edge, ladder, vdd, temp, quiet=()):
    return 0.05 + 0.2 * (1.95 - vdd) + slope(cell, side, edge, ladder, vdd, quiet) * temp


class FakeStage(QuickStage):
    """Writes every planned row of its stage at once from delay(), without ngspice, and notes that it ran."""

    ran = []
    quiet = ()

    def delay(self, point, corner):
        return delay(self.cell.name, point.side, point.edge, point.ladder, corner.vdd, corner.temp, self.quiet)

    def run(self):
        self.ran.append(self.name)
        return super().run()


def fresh(wrong=lambda table: False):
    """A stand-in for sweep.fresh_delay that takes the fake formula at the fresh point's supply and temperature, with
    the temperature slope turned over on the tables that wrong picks."""

    def fresh_delay(job, plan, point, folder):
        table = point.table
        temp = -point.temp if wrong(table) else point.temp
        return delay(table.cell, table.side, table.edge, table.ladder, point.vdd, temp, FakeStage.quiet)

    return fresh_delay


def no_fresh_deck(*arguments):
    raise AssertionError("a fresh deck was about to run ngspice")


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setattr(stages, "StageSession", FakeStage)
    monkeypatch.setattr(FakeStage, "ran", [])
    monkeypatch.setattr(runner, "require_tools", lambda: None)
    monkeypatch.setattr(sweep, "fresh_delay", no_fresh_deck)
    return tmp_path / "build"


def sample_sweep(build, *extra):
    return cli.main(["sweep", "--sample", "--build", str(build), "--jobs", "2", *extra])


def inversion_check(build):
    return cli.main(["inversion-check", "--build", str(build), "--jobs", "2"])


def sample_job(build):
    return sweep.prepare(sample=True, build=build)


# the sample run

def test_the_sample_sweep_finishes_a_run_of_every_planned_row(build, capsys):
    assert sample_sweep(build) == 0
    job, plan = sample_job(build)
    sample = stages.sweep().sample
    assert sorted(path.name for path in (build / "runs").iterdir()) == [job.key]
    summary = json.loads((job.folder / "run.json").read_text())
    assert summary["kind"] == "sweep"
    assert summary["stages"] == [f"{cell}.{ladder}" for cell, ladder in sample]
    assert sorted(path.name for path in job.folder.glob("*.stages.csv")) == [f"{A21OI_1}.stages.csv",
                                                                           f"{INV_4}.stages.csv"]

    # read_run fails on a missing, doubled or unplanned row, so the counts only guard against an empty plan
    found = sweep.read_run(job, plan, job.folder)
    for cell, ladders in ((INV_4, 4), (A21OI_1, 1)):
        with open(job.folder / f"{cell}.stages.csv", newline="") as file:
            assert len(list(csv.DictReader(file))) == ladders * POINTS[cell]
        assert len(found[cell]) == ladders * POINTS[cell] // 80
    table = found[A21OI_1]["B1", "A1=1 A2=0", "fall", "l200"]
    assert table.supplies[0] == 0.9 and table.temperatures[0] == -40
    assert table.delay[0][0] == pytest.approx(delay(A21OI_1, "A1=1 A2=0", "fall", "l200", 0.9, -40))


def test_a_second_sweep_reuses_the_finished_run(build, capsys):
    assert sample_sweep(build) == 0
    assert sorted(FakeStage.ran) == sorted(f"{cell}.{ladder}" for cell, ladder in stages.sweep().sample)
    capsys.readouterr()

    assert sample_sweep(build) == 0
    assert len(FakeStage.ran) == 5
    job, _ = sample_job(build)
    out = capsys.readouterr().out
    assert out.startswith(f"sweep {job.key}, finished ") and out.endswith(", reused; no session runs\n")


def test_a_dry_run_lists_the_sessions_longest_first(build, capsys):
    assert sample_sweep(build, "--dry-run") == 0
    job, _ = sample_job(build)
    seconds = sweep.ladder_seconds()
    sample = stages.sweep().sample
    expected = sorted(sample, key=lambda stage: -POINTS[stage[0]] * seconds[stage[1]])
    assert expected != list(sample)

    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"run key {job.key} (sweep)"
    assert out[2] == "5 sessions planned, 1,440 points:"
    assert out[3:] == [f"  {cell}.{ladder}: {POINTS[cell]} points" for cell, ladder in expected]
    assert FakeStage.ran == [] and not build.exists()


@pytest.mark.parametrize("words, message", [
    (["--sample", "--cells", INV_4], "error: --sample takes its cells and ladders from the sample, so --cells and "
                                     "--ladders cannot go with it"),
    (["--ladders", "l200", "l300"], "error: no ladder l300 in ladders.toml (l200, l200c, l900, l900c)"),
], ids=["sample-and-cells", "unknown-ladder"])
def test_a_bad_choice_of_stages_fails_in_one_line(build, capsys, words, message):
    assert cli.main(["sweep", "--build", str(build), *words]) == 1
    assert capsys.readouterr().err == message + "\n"
    assert FakeStage.ran == [] and not build.exists()


def test_a_failed_session_fails_the_sweep_and_keeps_its_work(build, capsys, monkeypatch):
    quick = FakeStage.run

    def run(self):
        if self.name == f"{INV_4}.l900":
            raise ngspice.SimulationError("ngspice exited with code 1")
        return quick(self)

    monkeypatch.setattr(FakeStage, "run", run)
    assert sample_sweep(build) == 1
    job, _ = sample_job(build)
    assert not job.folder.exists() and job.work.is_dir()
    assert list((build / "runs").iterdir()) == [job.work]
    assert capsys.readouterr().err.splitlines() == [
        f"error: {INV_4}.l900: ngspice exited with code 1",
        f"error: the sweep failed; its sessions' logs are in {os.path.relpath(job.work)}, and the last finished run is "
        "as it was"]


# inversions checked with the sweep

def test_checked_inversions_that_agree(build, capsys, monkeypatch):
    monkeypatch.setattr(sweep, "fresh_delay", fresh())
    assert sample_sweep(build, "--check-inversions") == 0
    job, _ = sample_job(build)
    stored = json.loads((job.folder / sweep.CHECKS).read_text())["checked"]
    assert len(stored) == CROSSINGS and all(result["agrees"] for result in stored)
    assert all(result["voltage"] == pytest.approx(TURN) for result in stored)
    assert "\n10 inversions checked by fresh decks, 0 with a slope sign that disagrees\n" in capsys.readouterr().out


def test_a_check_that_cannot_run_fails_and_keeps_the_finished_sweep(build, capsys, monkeypatch):
    def broken(job, plan, point, folder):
        raise ngspice.SimulationError(f"fresh deck at {point.vdd:.4f} V: ngspice exited with code 1")

    monkeypatch.setattr(sweep, "fresh_delay", broken)
    assert sample_sweep(build, "--check-inversions") == 1
    job, _ = sample_job(build)
    assert (job.folder / "run.json").is_file() and not (job.folder / sweep.CHECKS).exists()
    assert capsys.readouterr().err.startswith("error: fresh deck at ")

    # the rows are reused and only the check runs again
    monkeypatch.setattr(sweep, "fresh_delay", fresh())
    assert sample_sweep(build, "--check-inversions") == 0
    assert FakeStage.ran.count(f"{INV_4}.l200") == 1
    stored = json.loads((job.folder / sweep.CHECKS).read_text())
    assert len(stored["checked"]) == CROSSINGS and stored["workers"] == 2 and stored["seconds"] >= 0


def test_checked_inversions_that_disagree_fail_the_sweep(build, capsys, monkeypatch):
    monkeypatch.setattr(sweep, "fresh_delay", fresh(wrong=lambda table: table.cell == A21OI_1))
    assert sample_sweep(build, "--check-inversions") == 1
    job, _ = sample_job(build)
    stored = json.loads((job.folder / sweep.CHECKS).read_text())["checked"]
    assert [result["cell"] for result in stored if not result["agrees"]] == [A21OI_1] * 6

    captured = capsys.readouterr()
    assert "\n10 inversions checked by fresh decks, 6 with a slope sign that disagrees\n" in captured.out
    errors = captured.err.splitlines()
    assert len(errors) == 6
    assert all(line.startswith(f"error: {A21OI_1} ") and line.endswith(", SIGNS DISAGREE") for line in errors)


# the CI check

def figures(out):
    """stdout less the indented progress lines."""
    return [line for line in out.splitlines() if not line.startswith("  ")]


@pytest.mark.parametrize("wrong, mismatches", [(lambda table: False, 0), (lambda table: True, 2)],
                         ids=["agree", "disagree"])
def test_the_ci_check_counts_one_crossing_of_each_output_edge(build, capsys, monkeypatch, wrong, mismatches):
    assert sample_sweep(build) == 0
    monkeypatch.setattr(sweep, "fresh_delay", fresh(wrong))
    capsys.readouterr()
    assert inversion_check(build) == 0

    # Y falls first on inv_4 A rise and rises only on a21oi_1 B1 fall with A1=0 A2=0
    captured = capsys.readouterr()
    assert figures(captured.out) == [f"sign_mismatches = {mismatches}", "checked = 2"]
    described = captured.err.splitlines()
    assert [line.split(": V_inv ")[0] for line in described] == [
        f"{INV_4} A rise on l200", f"{A21OI_1} B1 fall side A1=0 A2=0 on l200"]
    assert sum(line.endswith("SIGNS DISAGREE") for line in described) == mismatches


def test_the_ci_check_without_a_sample_run_names_the_sample_sweep(build, capsys):
    assert inversion_check(build) == 1
    job, _ = sample_job(build)
    assert capsys.readouterr().err == (f"error: no finished run {job.key} in {os.path.relpath(build / 'runs')}; "
                                       "`clvtbench sweep --sample` makes one\n")


def test_the_ci_check_with_nothing_inverting_on_l200(build, capsys, monkeypatch):
    monkeypatch.setattr(FakeStage, "quiet", ("l200",))
    assert sample_sweep(build) == 0
    job, plan = sample_job(build)
    found = sweep.every_crossing(job, plan, sweep.read_run(job, plan, job.folder))
    assert {one.table.ladder for one in found} == {"l200c", "l900", "l900c"}
    capsys.readouterr()

    assert inversion_check(build) == 0
    assert figures(capsys.readouterr().out) == ["sign_mismatches = 0", "checked = 0"]


def test_the_fake_slopes_by_hand():
    temperatures = (-40, 0, 25, 85, 125)
    delays = tuple(tuple(delay(INV_4, "-", "rise", "l200", vdd, temp) for temp in temperatures) for vdd in (1.10, 1.15))
    table = tables.StageTable(INV_4, "A", "-", "rise", "fall", "l200", (1.10, 1.15), temperatures, delays,
                              ((1.0,) * 5,) * 2)
    found = inversion.inversion(table)
    assert found.slopes == pytest.approx((-2e-5, 3e-5), rel=1e-6)
    assert [crossing.voltage for crossing in found.crossings] == [pytest.approx(TURN)]
