import io
import json
import os

import pytest

from clvtbench import runs


def test_a_held_run_folder_names_its_holder(tmp_path):
    first = runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run")
    with pytest.raises(runs.RunError, match=rf"nokit-run is held by process {os.getpid()} \(clvtbench run\) since"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench liberty")
    first.release()
    runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench liberty").release()


def test_another_key_is_not_held(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run"):
        runs.RunFolder(tmp_path, "nokit-other").acquire("clvtbench run").release()


def test_a_lock_file_left_by_a_dead_process_does_not_hold(tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "nokit-run.lock").write_text("process 999999 (clvtbench run) since 2026-01-01T00:00:00\n")
    runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run").release()


def test_a_finished_run_replaces_the_last_one_whole(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        work = folder.start()
        (work / "old.csv").write_text("old\n")
        folder.finish({"cells": ["nokit_inv"]})
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        work = folder.start()
        assert list(work.iterdir()) == []
        (work / "new.csv").write_text("new\n")
        path = folder.finish({"cells": ["nokit_inv"]})
    assert sorted(file.name for file in path.iterdir()) == ["new.csv", "run.json"]
    assert sorted(file.name for file in (tmp_path / "runs").iterdir()) == ["nokit-run", "nokit-run.lock"]
    folder, summary = runs.finished(tmp_path, "nokit-run")
    assert folder == path and summary["cells"] == ["nokit_inv"] and summary["finished"]


def test_a_started_run_leaves_the_finished_one_alone(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        folder.start()
        folder.finish({})
    before = (tmp_path / "runs" / "nokit-run" / "run.json").read_text()
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        (folder.start() / "half.csv").write_text("partial\n")
    assert (tmp_path / "runs" / "nokit-run" / "run.json").read_text() == before
    assert not (tmp_path / "runs" / "nokit-run" / "half.csv").exists()


def test_work_needs_the_lock(tmp_path):
    with pytest.raises(runs.RunError, match="lock is not held"):
        runs.RunFolder(tmp_path, "nokit-run").start()


def test_no_finished_run(tmp_path):
    with pytest.raises(runs.RunError, match="no finished run nokit-run .* `clvtbench run` makes one"):
        runs.finished(tmp_path, "nokit-run")
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        folder.start()
    with pytest.raises(runs.RunError, match="no finished run"):
        runs.finished(tmp_path, "nokit-run")


def test_a_garbled_summary_fails(tmp_path):
    (tmp_path / "runs" / "nokit-run").mkdir(parents=True)
    (tmp_path / "runs" / "nokit-run" / "run.json").write_text('{"cells": ')
    with pytest.raises(runs.RunError, match="run.json cannot be read"):
        runs.finished(tmp_path, "nokit-run")


@pytest.mark.parametrize("planned, lines", [(20, 10), (7, 7), (3, 3)])
def test_progress_every_tenth(planned, lines):
    out = io.StringIO()
    progress = runs.Progress("nokit_inv", planned, out)
    for done in range(planned + 1):
        progress(done)
    shown = out.getvalue().splitlines()
    assert shown[0] == f"  nokit_inv: started, {planned} points planned"
    assert len(shown) == 1 + lines
    assert shown[-1].startswith(f"  nokit_inv: {planned} of {planned} points, ")


def test_progress_of_nothing_planned_fails():
    with pytest.raises(runs.RunError, match="no points planned"):
        runs.Progress("nokit_inv", 0)


def test_summary_is_json(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        folder.start()
        path = folder.finish({"wall_seconds": 1.5})
    assert json.loads((path / "run.json").read_text())["wall_seconds"] == 1.5
