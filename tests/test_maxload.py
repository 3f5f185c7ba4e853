import json
import math
import os

import pytest

from clvtbench import cli, config, maxload, runner, runs, session, tables
from test_cli import Quick


def row(load, transition, pin="A", side="-", edge="rise"):
    return {"corner": maxload.CORNER, "pin": pin, "side": side, "edge": edge, "slew": maxload.SLEW,
            "load": load, "transition": transition}


def sweep(pairs, **fields):
    return [row(load, transition, **fields) for load, transition in pairs]


def test_crossing_between_two_loads():
    # 1.5 ns lies halfway from 1.0 ns at 0.2 pF to 2.0 ns at 0.4 pF, so the crossing is
    # the geometric mean sqrt(0.2 * 0.4) = 0.28284 pF (halfway in load would be 0.3)
    pick = maxload.pick(sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 2.0), (0.8, 4.0)]))
    assert pick.crossing == pytest.approx(math.sqrt(0.08), rel=1e-12)
    assert pick.max_load == 0.28
    assert pick.below == (0.2, 1.0) and pick.above == (0.4, 2.0)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_transition_of_every_row(slow_first):
    fast = sweep([(0.1, 0.4), (0.2, 0.8), (0.4, 1.2)], pin="A", edge="fall")
    slow = sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 2.0)], pin="B", side="A=1", edge="rise")
    rows = slow + fast if slow_first else fast + slow
    pick = maxload.pick(rows)
    assert pick.max_load == 0.28
    assert pick.below == (0.2, 1.0) and pick.above == (0.4, 2.0)


@pytest.mark.parametrize("worst, crossing, max_load", [
    # within the limit at 0.2 pF: 0.2 * 2 ** (0.0001 / 1.5001)
    (1.4999, 0.2000092, 0.2),
    (1.5, 0.2, 0.2),
    # past the limit at 0.2 pF: 0.1 * 2 ** (0.5 / 0.5001)
    (1.5001, 0.1999723, 0.19),
])
def test_worst_transition_at_the_limit(worst, crossing, max_load):
    pick = maxload.pick(sweep([(0.1, 1.0), (0.2, worst), (0.4, 3.0)]))
    assert pick.crossing == pytest.approx(crossing, rel=1e-6)
    assert pick.max_load == max_load


@pytest.mark.parametrize("value, rounded", [
    (0.5634, 0.56), (0.07291, 0.072), (1.234, 1.2), (0.0999, 0.099), (12.5, 12.0),
    # exact two-digit values stay as they are, although 0.29 * 100 is 28.999999999999996
    (0.29, 0.29), (0.07, 0.07), (0.56, 0.56),
])
def test_round_down(value, rounded):
    assert maxload.round_down(value) == rounded


def test_lightest_load_past_the_limit():
    with pytest.raises(maxload.MaxLoadError, match="lightest load 0.1 pF"):
        maxload.pick(sweep([(0.1, 1.5001), (0.2, 2.0), (0.4, 3.0)]))


def test_no_load_reaches_the_limit():
    with pytest.raises(maxload.MaxLoadError, match="heaviest load 0.4 pF"):
        maxload.pick(sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 1.5)]))


@pytest.mark.parametrize("transition", [math.nan, -0.3, 0.0, math.inf, None, "1.2"])
def test_garbled_transition(transition):
    rows = sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 2.0)]) + [row(0.2, transition, pin="B")]
    with pytest.raises(maxload.MaxLoadError, match="transition .* is not a positive number"):
        maxload.pick(rows)


def test_missing_row_at_one_load():
    rows = sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 2.0)]) + sweep([(0.1, 0.6), (0.4, 2.2)], pin="B")
    with pytest.raises(maxload.MaxLoadError, match="no row of B rise side - at load 0.2 pF"):
        maxload.pick(rows)


def test_rows_of_two_slews():
    rows = sweep([(0.1, 0.5), (0.2, 1.0), (0.4, 2.0)])
    rows[1]["slew"] = 0.75
    with pytest.raises(maxload.MaxLoadError, match="more than one slew"):
        maxload.pick(rows)


def test_one_load_is_not_a_sweep():
    with pytest.raises(maxload.MaxLoadError, match="two loads or more"):
        maxload.pick(sweep([(0.1, 2.0)]))


INV = "sky130_fd_sc_hd__inv_4"
A21OI = "sky130_fd_sc_hd__a21oi_1"


def measured(values, failing=()):
    """A stand-in for maxload.measure whose sweep crosses 1.5 ns half a percent above the given load."""

    def measure(one):
        if one.cell.name in failing:
            raise maxload.MaxLoadError("the heaviest load 5 pF has a worst transition of 1.2 ns")
        load = values[one.cell.name]
        return maxload.pick(sweep([(load, 1.4), (load * 1.01, 1.6)]))

    return measure


def test_command_fails_when_one_cell_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(maxload, "measure", measured({INV: 0.56}, failing=(A21OI,)))
    assert cli.main(["max-load", INV, A21OI, "--jobs", "1", "--build", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert f"error: {A21OI}: the heaviest load 5 pF" in error
    assert f"{INV}: measured 0.56 pF, configured 0.56 pF, difference +0 pF" in out
    assert not list((tmp_path / "runs").glob("*/run.json"))


def test_summary_line_of_a_cell():
    cell = config.cells(names=[INV])[0]
    result = maxload.Pick(max_load=0.28, crossing=0.28284, below=(0.2, 1.25), above=(0.4, 1.75))
    assert maxload.summary_line(cell, result) == (
        f"{INV}: measured 0.28 pF, configured 0.56 pF, difference -0.28 pF (crossing 0.2828 pF, worst transition "
        "1.25 ns at 0.2 pF, 1.75 ns at 0.4 pF)")


def test_command_unknown_cell(capsys, tmp_path):
    assert cli.main(["max-load", "sky130_fd_sc_hd__nocell", "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


@pytest.mark.parametrize("value, status", [(0.56, 0), (0.5649, 0), (0.55, 1), (0.57, 1), (0.30, 1)])
def test_configured_max_load_must_be_the_measured_one(monkeypatch, capsys, tmp_path, value, status):
    # inv_4 is configured at 0.56 pF, and a crossing rounds down to two digits
    monkeypatch.setattr(maxload, "measure", measured({INV: value}))
    assert cli.main(["max-load", INV, "--build", str(tmp_path)]) == status
    error = capsys.readouterr().err
    if status:
        assert error == f"error: {INV}: max_load is 0.56 pF in configs/cells.toml, but measures {value:g} pF\n"
    else:
        assert error == ""
    summary = json.loads(next((tmp_path / "runs").glob("*-max-load/run.json")).read_text())
    assert summary["max_load"][INV]["max_load"] == maxload.round_down(value)


@pytest.mark.parametrize("cores, arguments, expected", [
    ({0, 1, 2}, [], 2), ({0, 1, 2}, [INV], 1), ({0}, [], 1), ({0, 1, 2, 3}, ["--jobs", "3"], 3),
    ({0, 1}, ["--jobs", "1"], 1)])
def test_workers_are_one_a_core_and_at_most_one_a_cell(monkeypatch, tmp_path, cores, arguments, expected):
    pools = []
    pool = maxload.ngspice.worker_pool

    def recorded(jobs):
        pools.append(jobs)
        return pool(jobs)

    monkeypatch.setattr(maxload.ngspice, "worker_pool", recorded)
    monkeypatch.setattr(maxload.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(maxload, "measure", measured({INV: 0.56, A21OI: 0.9}))
    cells = [name for name in arguments if not name.startswith("-") and not name.isdigit()]
    options = [name for name in arguments if name not in cells]
    cli.main(["max-load", *(cells or [INV, A21OI]), *options, "--build", str(tmp_path)])
    assert pools == [expected]


def test_a_second_max_load_is_refused_while_the_first_holds_the_folder(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(maxload, "measure", measured({INV: 0.56}))
    job = runner.prepare("max-load", cells=[INV], build=tmp_path)
    with runs.RunFolder(tmp_path, job.key).acquire("clvtbench max-load"):
        assert cli.main(["max-load", INV, "--build", str(tmp_path)]) == 1
    assert f"is held by process {os.getpid()} (clvtbench max-load)" in capsys.readouterr().err
    assert not job.folder.exists()


def test_max_load_without_ngspice_leaves_the_last_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(maxload, "measure", measured({INV: 0.56}))
    assert cli.main(["max-load", INV, "--build", str(tmp_path)]) == 0
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(["max-load", INV, "--build", str(tmp_path)]) == 1
    assert "error: ngspice not found on PATH" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()} == before


class OffSupply(Quick):
    """Quick's rows, the first of them at 1.5 V."""

    def run(self):
        super().run()
        lines = self.results.read_text().split("\n")
        lines[1] = lines[1].replace(",1.8,", ",1.5,", 1)
        self.results.write_text("\n".join(lines))
        return self


def test_measure_picks_from_the_rows_read_back(monkeypatch, tmp_path):
    # Quick's transition is 0.01 ns plus 4 ns a pF, and it keeps no rows of its own in memory
    cell = config.cells(names=[INV])[0]
    monkeypatch.setattr(session, "NldmSession", Quick)
    pick = maxload.measure(maxload.sweep_session(cell, tmp_path, (0.2, 0.3, 0.4, 0.5)))
    assert pick.below == (0.3, pytest.approx(1.21)) and pick.above == (0.4, pytest.approx(1.61))

    monkeypatch.setattr(session, "NldmSession", OffSupply)
    with pytest.raises(tables.ResultError) as caught:
        maxload.measure(maxload.sweep_session(cell, tmp_path, (0.2, 0.3, 0.4, 0.5)))
    assert str(caught.value) == f"{INV}.tt.csv line 2: vdd is 1.5 V, not the 1.8 V of tt_025C_1v80"


@pytest.mark.ngspice
def test_inv_4_measures_its_configured_max_load(tmp_path):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    loads = [load for load in config.geometric(*maxload.SWEEP) if 0.45 < load < 0.62]
    pick = maxload.measure(maxload.sweep_session(cell, tmp_path, loads))
    assert pick.max_load == cell.max_load == 0.56, pick


def test_a_dry_run_lists_each_cell_sweep_and_runs_none(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(maxload, "measure", lambda *arguments: pytest.fail("a sweep ran"))
    assert cli.main(["max-load", INV, A21OI, "--build", str(tmp_path / "build"), "--dry-run"]) == 0
    out = capsys.readouterr().out.splitlines()
    job = runner.prepare("max-load", cells=[INV, A21OI], build=tmp_path / "build")
    assert out[0] == f"run key {job.key} (max-load)" and job.key.endswith("-max-load")
    # inv_4: two edges at 73 loads and two leakage states; a21oi_1: five arcs and side states, and eight states
    assert out[2:] == ["2 sessions planned, 886 points:", f"  {INV} at tt_025C_1v80: 148 points",
                       f"  {A21OI} at tt_025C_1v80: 738 points"]
    assert not (tmp_path / "build").exists()


def test_each_sweep_prints_its_progress(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(session, "NldmSession", Quick)
    assert cli.main(["max-load", INV, "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"  {INV} at tt_025C_1v80: started, 148 points planned" in out
    assert f"  {INV} at tt_025C_1v80: 148 of 148 points" in out


def test_a_build_folder_that_is_a_file_fails_in_one_line(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(maxload, "measure", measured({INV: 0.56}))
    (tmp_path / "file").write_text("nokit\n")
    assert cli.main(["max-load", INV, "--build", str(tmp_path / "file")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: cannot write the build folder {tmp_path / 'file'}: Not a directory")
    assert len(error.splitlines()) == 1
