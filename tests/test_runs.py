import io
import json
import os
import select
import subprocess
import sys

import pytest

from clvtbench import config, runs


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
    assert sorted(file.name for file in (tmp_path / "runs").iterdir()) == ["nokit-run"]
    summary = runs.summary(path)
    assert summary["cells"] == ["nokit_inv"] and summary["finished"]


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
    assert runs.summary(tmp_path / "runs" / "nokit-run") is None
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        folder.start()
    assert runs.summary(tmp_path / "runs" / "nokit-run") is None


@pytest.mark.parametrize("text", ['{"cells": ', '["nokit"]'])
def test_a_garbled_summary_fails(tmp_path, text):
    (tmp_path / "runs" / "nokit-run").mkdir(parents=True)
    (tmp_path / "runs" / "nokit-run" / "run.json").write_text(text)
    with pytest.raises(runs.RunError, match="run.json cannot be read"):
        runs.summary(tmp_path / "runs" / "nokit-run")


def test_a_released_lock_leaves_no_file(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run"):
        assert (tmp_path / "runs" / "nokit-run.lock").is_file()
    assert list((tmp_path / "runs").iterdir()) == []
    runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run").release()
    assert list((tmp_path / "runs").iterdir()) == []


def test_a_lock_on_a_removed_file_is_taken_again(tmp_path, monkeypatch):
    # Another process releases and removes the lock file between our open and our flock: the lock we then take is on
    # a file nobody else can see, so it is dropped and the lock taken on the new file.
    folder = runs.RunFolder(tmp_path, "nokit-run")
    opened = []
    real_open = open

    def racing_open(path, *arguments):
        handle = real_open(path, *arguments)
        if not opened:
            os.unlink(path)
            real_open(path, "a").close()
        opened.append(handle)
        return handle

    monkeypatch.setattr("builtins.open", racing_open)
    folder.acquire("clvtbench run")
    monkeypatch.undo()
    assert len(opened) == 2 and opened[0].closed and not opened[1].closed
    assert os.fstat(folder.handle.fileno()).st_ino == os.stat(folder.lock_path).st_ino
    with pytest.raises(runs.RunError, match="is held by process"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench liberty")
    folder.release()


def test_a_lock_removed_every_time_fails(tmp_path, monkeypatch):
    real_open = open

    def removing_open(path, *arguments):
        handle = real_open(path, *arguments)
        os.unlink(path)
        return handle

    monkeypatch.setattr("builtins.open", removing_open)
    with pytest.raises(runs.RunError, match=f"was removed under this process {runs.LOCK_TRIES} times in a row"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run")


@pytest.mark.parametrize("build", ["a file", "under a file"])
def test_a_build_folder_that_cannot_be_written_fails(tmp_path, build):
    (tmp_path / "file").write_text("nokit\n")
    path = tmp_path / "file" if build == "a file" else tmp_path / "file" / "build"
    with pytest.raises(runs.RunError, match=f"^cannot write the build folder {path}: Not a directory"):
        runs.RunFolder(path, "nokit-run").acquire("clvtbench run")


def test_a_read_only_build_folder_fails(tmp_path, monkeypatch):
    def read_only(self, *arguments, **options):
        raise OSError(30, "Read-only file system", str(self))

    monkeypatch.setattr(runs.Path, "mkdir", read_only)
    with pytest.raises(runs.RunError, match=f"^cannot write the build folder {tmp_path}: Read-only file system "
                                            f"\\({tmp_path / 'runs'}\\)$"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run")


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


def test_progress_reaches_a_pipe_while_the_process_runs():
    # The child blocks after its first line, so the line comes through only if Progress flushes it. We drop
    # PYTHONUNBUFFERED from its environment because it would flush every print for us.
    child = "import sys\nfrom clvtbench import runs\nruns.Progress('nokit_inv', 4)(0)\nsys.stdin.read()\n"
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    environment["PYTHONPATH"] = str(config.ROOT / "src")
    process = subprocess.Popen([sys.executable, "-c", child], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, env=environment)

    # wait for the line, by count of looks
    try:
        ready = []
        for _ in range(100):
            ready = select.select([process.stdout], [], [], 0.1)[0]
            if ready or process.poll() is not None:
                break
        line = os.read(process.stdout.fileno(), 4096).decode() if ready else ""
    finally:
        process.kill()
        _, error = process.communicate()
    assert line == "  nokit_inv: started, 4 points planned\n", error.decode()


def test_progress_of_nothing_planned_fails():
    with pytest.raises(runs.RunError, match="no points planned"):
        runs.Progress("nokit_inv", 0)


def test_summary_is_json(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench run") as folder:
        folder.start()
        path = folder.finish({"wall_seconds": 1.5})
    assert json.loads((path / "run.json").read_text())["wall_seconds"] == 1.5


def test_readers_read_side_by_side_and_the_last_removes_the_lock(tmp_path):
    lock = tmp_path / "runs" / "nokit-run.lock"
    first = runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench inversion-check", shared=True)
    second = runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench stages-report", shared=True)
    held = lock.read_text()
    assert "(clvtbench inversion-check)" in held and "(clvtbench stages-report)" in held
    first.release()
    assert lock.exists()
    second.release()
    assert not lock.exists()


def test_a_writer_waits_for_no_reader_and_names_them(tmp_path):
    reader = runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench inversion-check", shared=True)
    with pytest.raises(runs.RunError, match=rf"held by process {os.getpid()} \(clvtbench inversion-check\) since"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench sweep")
    reader.release()
    runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench sweep").release()


def test_a_reader_is_refused_beside_a_writer(tmp_path):
    writer = runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench sweep")
    with pytest.raises(runs.RunError, match=rf"held by process {os.getpid()} \(clvtbench sweep\) since"):
        runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench inversion-check", shared=True)
    writer.release()
    runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench inversion-check", shared=True).release()


def test_a_reader_cannot_start_or_finish_a_run(tmp_path):
    with runs.RunFolder(tmp_path, "nokit-run").acquire("clvtbench stages-report", shared=True) as folder:
        with pytest.raises(runs.RunError, match="held for reading only"):
            folder.start()
        with pytest.raises(runs.RunError, match="held for reading only"):
            folder.finish({})


def test_five_readers_in_five_processes_at_once(tmp_path):
    """signoff runs a command that simulates no corner once per corner, all at once: none may refuse another."""
    script = ("import sys, time; from clvtbench import runs; "
              "folder = runs.RunFolder(sys.argv[1], 'nokit-run').acquire('clvtbench inversion-check', shared=True); "
              "print('held', flush=True); sys.stdin.readline(); folder.release()")
    readers = [subprocess.Popen([sys.executable, "-c", script, str(tmp_path)], stdin=subprocess.PIPE,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(5)]
    for reader in readers:
        assert reader.stdout.readline().strip() == "held", reader.stderr.read()
    held = (tmp_path / "runs" / "nokit-run.lock").read_text().splitlines()
    assert len(held) == 5
    for reader in readers:
        reader.communicate("\n")
        assert reader.returncode == 0
    assert not (tmp_path / "runs" / "nokit-run.lock").exists()
