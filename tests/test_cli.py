import csv
import dataclasses
import json
import os
import types

import pytest

from clvtbench import arcs, cli, config, runner, runs, session

INV = "sky130_fd_sc_hd__inv_4"
A21OI = "sky130_fd_sc_hd__a21oi_1"


class Quick(session.NldmSession):
    """Writes result files whose delays grow with slew and load, for every planned point, without ngspice."""

    def run(self):
        self.point_done()
        with open(self.results, "w", newline="") as file:
            writer = csv.DictWriter(file, session.TIMING_FIELDS)
            writer.writeheader()
            corners = {corner.name: corner for corner in self.corners}
            for point in self.plan():
                self.rows.append(point)
                corner = corners[point.corner]
                writer.writerow(dataclasses.asdict(point) | {
                    "kind": "timing", "section": corner.section, "vdd": corner.vdd, "temp": corner.temp,
                    "delay": 0.02 + point.slew / 4 + point.load * 3,
                    "transition": 0.01 + point.load * 4, "supply_charge": -1e-14,
                    "input_charge": -2e-15 if point.edge == "rise" else 2e-15,
                    "start_current": -1e-11, "window": 10.0, "step": 0.005, "tries": 1, "rss_kb": 1000})
                self.point_done()
        with open(self.leakage_results, "w", newline="") as file:
            writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
            writer.writeheader()
            for corner in self.corners:
                for levels in self.states():
                    writer.writerow({"kind": "leakage", "corner": corner.name, "section": corner.section,
                                     "vdd": corner.vdd, "temp": corner.temp, "state": arcs.state_name(levels),
                                     "supply_current": -1e-12})
                    self.leakage.append(levels)
                    self.point_done()
        self.simulations, self.wall_seconds = len(self.rows), 0.0
        self.session = types.SimpleNamespace(load_seconds=0.0)
        self.summary_path.write_text(json.dumps({"cell": self.cell.name, "section": self.section}))
        return self


@pytest.fixture
def quick(monkeypatch, tmp_path):
    monkeypatch.setattr(session, "NldmSession", Quick)
    monkeypatch.setattr(runner, "left_out", lambda: {})
    return tmp_path / "build"


def run(build, *extra):
    return cli.main(["run", "--build", str(build), "--jobs", "2", *extra])


def key(build, cells=None):
    return runner.prepare(cells=cells, build=build).key


def snapshot(folder):
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in folder.rglob("*") if path.is_file()}


def test_a_run_of_every_cell_writes_the_library(quick, capsys):
    assert run(quick) == 0
    out = capsys.readouterr().out
    name = key(quick)
    summary = json.loads((quick / "runs" / name / "run.json").read_text())
    assert summary["models"].startswith(name.split("-")[2]) and summary["inputs"].startswith(name.split("-")[3])
    assert summary["finished"] and not summary["subset"]
    for corner in config.corners():
        text = (quick / "liberty" / f"clvtbench__{corner.name}.lib").read_text()
        assert f"run {name};" in text.split("\n")[0]
        assert f"cell ({INV})" in text and f"cell ({A21OI})" in text
    # four tt corners of 14 slews, 13 loads and two edges, and two leakage states each; one ss corner
    assert f"{INV} tt: started, 1464 points planned" in out and f"{INV} tt: 1464 of 1464 points" in out
    assert f"{INV} ss: started, 366 points planned" in out and f"{INV} ss: 366 of 366 points" in out
    assert [one["section"] for one in summary["sessions"] if one["cell"] == INV] == ["tt", "ss"]


def test_the_key_holds_the_model_and_input_digests_and_the_cells(quick):
    full, subset = key(quick), key(quick, [INV])
    assert full.startswith("reference-23ac21e1e68b-") and [len(part) for part in full.split("-")[2:]] == [12, 12]
    assert subset.startswith(full + "-cells-") and subset != key(quick, [A21OI])


def test_a_subset_run_leaves_the_library_alone(quick, capsys):
    assert run(quick) == 0
    library = snapshot(quick / "liberty")
    full = snapshot(quick / "runs" / key(quick))
    assert run(quick, "--cells", INV) == 0
    assert "is left as it was" in capsys.readouterr().out
    assert snapshot(quick / "liberty") == library and snapshot(quick / "runs" / key(quick)) == full
    text = (quick / "runs" / key(quick, [INV]) / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text()
    assert f"Cells {INV} only, not the whole library" in text.split("\n")[0]
    assert A21OI not in text


def test_a_second_run_is_refused_while_the_first_holds_the_folder(quick, capsys):
    assert run(quick) == 0
    before = snapshot(quick / "runs" / key(quick))
    with runs.RunFolder(quick, key(quick)).acquire("clvtbench run"):
        assert run(quick) == 1
    assert f"is held by process {os.getpid()} (clvtbench run)" in capsys.readouterr().err
    assert snapshot(quick / "runs" / key(quick)) == before
    assert not (quick / "runs" / f"{key(quick)}.work").exists()


def test_no_ngspice_touches_nothing(quick, capsys, monkeypatch, tmp_path):
    assert run(quick) == 0
    before = snapshot(quick)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run(quick) == 1
    assert "error: ngspice not found on PATH" in capsys.readouterr().err
    assert snapshot(quick) == before


def test_a_missing_model_file_is_named(quick, capsys, tmp_path):
    candidate = tmp_path / "candidate.toml"
    candidate.write_text((config.CONFIGS / "reference.toml").read_text()
                         .replace("$PDK_ROOT/sky130A/libs.tech/combined", str(tmp_path / "nokit")))
    assert cli.main(["run", "--build", str(quick), "--config", str(candidate)]) == 1
    assert f"cannot read model file {tmp_path / 'nokit' / 'sky130.lib.spice'}" in capsys.readouterr().err
    assert not quick.exists()


def test_liberty_names_the_run_it_reads(quick, capsys):
    assert run(quick) == 0
    capsys.readouterr()
    library = (quick / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text()
    assert cli.main(["liberty", "--build", str(quick)]) == 0
    assert f"Liberty from run {key(quick)}, finished 20" in capsys.readouterr().out
    assert (quick / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text() == library


def test_liberty_without_a_finished_run_fails(quick, capsys):
    assert cli.main(["liberty", "--build", str(quick)]) == 1
    assert f"no finished run {key(quick)}" in capsys.readouterr().err


def test_liberty_refuses_a_delay_the_point_cannot_produce(quick, capsys):
    assert run(quick) == 0
    library = snapshot(quick / "liberty")
    results = quick / "runs" / key(quick) / f"{A21OI}.csv"
    lines = results.read_text().split("\n")
    fields = lines[1].split(",")
    fields[session.TIMING_FIELDS.index("delay")] = "-5"
    results.write_text("\n".join([lines[0], ",".join(fields), *lines[2:]]))
    assert cli.main(["liberty", "--build", str(quick)]) == 1
    assert f"{A21OI}.csv line 2: delay -5 ns is earlier than the input ramp" in capsys.readouterr().err
    assert snapshot(quick / "liberty") == library


def test_report_names_the_missing_signoff_report(quick, capsys, tmp_path):
    assert run(quick) == 0
    assert cli.main(["report", "--build", str(quick), "--out", str(tmp_path / "report.md")]) == 1
    error = capsys.readouterr().err
    assert "no signoff report" in error and "signoff/stages/report.json" in error
    assert "`signoff run signoff/stages.toml` makes it" in error


def test_report_refuses_a_signoff_report_older_than_the_run(quick, capsys, tmp_path):
    signoff_report = quick / "signoff" / "stages" / "report.json"
    signoff_report.parent.mkdir(parents=True)
    signoff_report.write_text("{}")
    assert run(quick) == 0
    os.utime(signoff_report, (1, 1))
    assert cli.main(["report", "--build", str(quick), "--out", str(tmp_path / "report.md")]) == 1
    assert f"is older than run {key(quick)}" in capsys.readouterr().err


def test_report_without_a_finished_run(quick, capsys, tmp_path):
    assert cli.main(["report", "--build", str(quick), "--out", str(tmp_path / "report.md")]) == 1
    assert "no finished run" in capsys.readouterr().err


def test_a_left_out_cell_is_not_written(quick, monkeypatch):
    monkeypatch.setattr(runner, "left_out", lambda: {(A21OI, "tt_100C_1v80"): "delay 7 % off"})
    assert run(quick) == 0
    assert A21OI not in (quick / "liberty" / "clvtbench__tt_100C_1v80.lib").read_text()
    assert f"cell ({A21OI})" in (quick / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text()


def test_a_missing_result_file_stops_the_liberty(quick, capsys):
    assert run(quick) == 0
    (quick / "runs" / key(quick) / f"{INV}.leakage.csv").unlink()
    assert cli.main(["liberty", "--build", str(quick)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_negative_jobs_are_refused(quick):
    with pytest.raises(SystemExit):
        run(quick, "--jobs", "-1")


@pytest.mark.parametrize("text, message", [
    ('[[left_out]]\ncell = "a"\ncorner = "b"\n', "cell, corner and error"),
    ('[[left_out]]\ncell = "a"\ncorner = "b"\nerror = "1 %"\nnote = "x"\n', "cell, corner and error"),
    ("left_out = [", "left_out.toml"),
])
def test_bad_left_out_list(tmp_path, text, message):
    path = tmp_path / "left_out.toml"
    path.write_text(text)
    with pytest.raises(config.ConfigError, match=message):
        runner.left_out(path)


def test_committed_left_out_list_reads():
    assert runner.left_out() == {}


def test_missing_left_out_list(tmp_path):
    with pytest.raises(config.ConfigError):
        runner.left_out(tmp_path / "none.toml")



def test_max_load_is_reached_from_the_command(capsys):
    assert cli.main(["max-load", "nokit_inv"]) == 1
    assert "no cell nokit_inv" in capsys.readouterr().err


def test_step_study_is_reached_from_the_command(capsys):
    with pytest.raises(SystemExit):
        cli.main(["step-study", "--jobs", "many"])
    assert "clvtbench step-study: error: argument --jobs" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["wires-report", "step-study", "max-load", "run"])
def test_an_empty_kit_folder_is_one_line(name, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "nokit").mkdir()
    assert cli.main([name, "--build", str(tmp_path / "build")]) == 1
    out, error = capsys.readouterr()
    assert error.startswith("error: cannot read ") and len(error.splitlines()) == 1, error
    assert not (tmp_path / "build").exists()


def test_an_unknown_ladder_is_one_line(capsys):
    assert cli.main(["ladder-guard", "nokit"]) == 1
    assert capsys.readouterr().err == ("error: no ladder nokit in configs/ladders.toml "
                                       "(ladders: l200, l200c, l900, l900c)\n")


def test_a_dry_run_plans_without_touching_anything(quick, capsys):
    assert run(quick, "--dry-run") == 0
    out = capsys.readouterr().out.splitlines()
    name = key(quick)
    assert out[0] == f"run key {name} (nldm)"
    assert out[1] == (f"{os.path.relpath(quick / 'runs' / name)}: the sessions below would run in "
                      f"{os.path.relpath(quick / 'runs' / name)}.work, 2 side by side, and replace it when done; no "
                      "finished run is there yet")
    assert out[2] == "12 sessions planned, 20,430 points:"
    assert out[3] == "  sky130_fd_sc_hd__a21oi_1 tt: 4,712 points"
    assert f"  {INV} ss: 366 points" in out and len(out) == 15
    assert not quick.exists()


def test_a_second_run_reuses_the_first(quick, capsys, monkeypatch):
    assert run(quick) == 0
    capsys.readouterr()
    assert run(quick, "--dry-run") == 0
    out = capsys.readouterr().out.splitlines()
    finished = json.loads((quick / "runs" / key(quick) / "run.json").read_text())["finished"]
    assert out[1] == f"{os.path.relpath(quick / 'runs' / key(quick))}: finished {finished}, would be reused"
    assert out[2] == "no session would run"

    library = (quick / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text()
    monkeypatch.setattr(Quick, "run", lambda self: pytest.fail("a session ran"))
    assert run(quick) == 0
    assert f"Liberty from run {key(quick)}, finished {finished}; no session runs" in capsys.readouterr().out
    assert (quick / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text() == library
    assert sorted(path.name for path in (quick / "runs").iterdir()) == [key(quick)]


def other_readers(build):
    """The finished run of build as if it had been read back by other readers."""
    path = build / "runs" / key(build) / "run.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"readers": "0" * 64}))


def garble_first_row(build):
    """The first row of a21oi_1's result file with a delay that no point can produce."""
    results = build / "runs" / key(build) / f"{A21OI}.csv"
    lines = results.read_text().split("\n")
    fields = lines[1].split(",")
    fields[session.TIMING_FIELDS.index("delay")] = "-5"
    results.write_text("\n".join([lines[0], ",".join(fields), *lines[2:]]))


def test_a_run_of_other_readers_is_checked_again_before_reuse(quick, capsys, tmp_path):
    assert run(quick) == 0
    other_readers(quick)
    capsys.readouterr()
    assert run(quick, "--dry-run") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].endswith(f", would be reused once its rows pass today's checks, because it was read back by other "
                           f"readers (digest 000000000000, now {runner.prepare(build=quick).readers[:12]})")

    # rows that pass today's checks are reused, by report as by run
    report = ["report", "--build", str(quick), "--out", str(tmp_path / "cells.md")]
    assert cli.main(report) == 1
    assert "no signoff report" in capsys.readouterr().err

    # a row that fails them stops both before anything is written
    garble_first_row(quick)
    for arguments in (report, ["run", "--build", str(quick)], ["liberty", "--build", str(quick)]):
        assert cli.main(arguments) == 1
        assert f"{A21OI}.csv line 2: delay -5 ns is earlier than the input ramp" in capsys.readouterr().err
    assert not (tmp_path / "cells.md").exists()


def test_report_reads_no_row_of_a_run_of_todays_readers(quick, capsys, tmp_path):
    assert run(quick) == 0
    garble_first_row(quick)
    assert cli.main(["report", "--build", str(quick), "--out", str(tmp_path / "cells.md")]) == 1
    assert "no signoff report" in capsys.readouterr().err


@pytest.mark.parametrize("command", [["liberty"], ["report"], ["run", "--dry-run"]])
def test_a_missing_run_names_the_newest_of_other_inputs(quick, capsys, command, monkeypatch):
    assert run(quick) == 0
    capsys.readouterr()
    old = key(quick)
    summary = json.loads((quick / "runs" / old / "run.json").read_text())
    summary["input_items"]["configs/corners.toml"] = "0" * 64
    (quick / "runs" / old / "run.json").write_text(json.dumps(summary))
    (quick / "runs" / old).rename(quick / "runs" / "reference-nokit")
    monkeypatch.setattr(Quick, "run", lambda self: pytest.fail("a session ran"))
    status = cli.main([*command, "--build", str(quick)])
    error = capsys.readouterr().err
    if command == ["run", "--dry-run"]:
        # a dry run of a key without a finished run plans a run
        assert status == 0 and error == "" and not (quick / "runs" / old).exists()
        return
    assert status == 1
    assert error == (f"error: no finished run {old} in {os.path.relpath(quick / 'runs')}; `clvtbench run` makes one. "
                     f"The newest finished run of reference-23ac21e1e68b is reference-nokit (finished "
                     f"{summary['finished']}), made from other inputs: configs/corners.toml\n")


@pytest.mark.parametrize("command", [["run"], ["liberty"], ["run", "--cells", INV]])
def test_a_build_folder_that_is_a_file_fails_in_one_line(quick, capsys, tmp_path, command):
    (tmp_path / "file").write_text("nokit\n")
    assert cli.main([*command, "--build", str(tmp_path / "file")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: cannot write the build folder {tmp_path / 'file'}: Not a directory")
    assert len(error.splitlines()) == 1


def test_a_fresh_run_runs_every_session_again(quick, capsys):
    assert run(quick) == 0
    first = json.loads((quick / "runs" / key(quick) / "run.json").read_text())
    assert run(quick, "--fresh", "--dry-run") == 0
    assert "the sessions below would run in" in capsys.readouterr().out
    assert run(quick, "--fresh") == 0
    out = capsys.readouterr().out
    assert f"{INV} tt: started, 1464 points planned" in out and "no session runs" not in out
    assert json.loads((quick / "runs" / key(quick) / "run.json").read_text())["finished"] >= first["finished"]


def test_a_bad_left_out_list_stops_the_run_before_its_first_session(quick, capsys, monkeypatch):
    def bad():
        raise config.ConfigError("configs/left_out.toml: each [[left_out]] has cell, corner and error, and no other key")

    monkeypatch.setattr(runner, "left_out", bad)
    monkeypatch.setattr(Quick, "run", lambda self: pytest.fail("a session ran"))
    assert run(quick) == 1
    assert capsys.readouterr().err == ("error: configs/left_out.toml: each [[left_out]] has cell, corner and error, "
                                       "and no other key\n")
    assert not quick.exists()
