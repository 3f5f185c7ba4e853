import dataclasses
import json
import shutil
import subprocess
import sys

import pytest

from clvtbench import config, runner, runs, session

CONVENTIONS = {"input_threshold_pct_rise": 50.0, "slew_derate_from_library": 1.0}


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of every input of the run key."""
    root = tmp_path_factory.mktemp("tree")
    for name in runner.INPUTS:
        source = config.ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, root / name)
    return root


def test_the_digest_of_a_copy_is_the_tree_own(tree):
    assert runner.input_digest(CONVENTIONS, tree) == runner.input_digest(CONVENTIONS, config.ROOT)


def test_one_byte_of_any_input_gives_a_new_key(tree, tmp_path):
    job = runner.prepare(build=tmp_path)
    digest, files = runner.input_digest(CONVENTIONS, tree)
    assert {"cells/sky130_fd_sc_hd__inv_4.spice", "decks/stage.sp", "configs/cells.toml", "configs/ladders.toml",
            "configs/stages.toml", "configs/corners.toml", "src/clvtbench/session.py"} <= set(files)
    keys = {dataclasses.replace(job, inputs=digest).key}
    for name in files:
        path = tree / name
        data = path.read_bytes()
        path.write_bytes(data[:-1] + bytes([data[-1] ^ 1]))
        try:
            changed, _ = runner.input_digest(CONVENTIONS, tree)
        finally:
            path.write_bytes(data)
        keys.add(dataclasses.replace(job, inputs=changed).key)
    assert len(keys) == len(files) + 1
    assert runner.input_digest(CONVENTIONS, tree)[0] == digest


def test_the_readers_and_writers_of_rows_leave_the_key_alone(tree):
    digest, files = runner.input_digest(CONVENTIONS, tree)
    for name in runner.READERS:
        path = tree / "src" / "clvtbench" / name
        assert path.is_file() and f"src/clvtbench/{name}" not in files
        data = path.read_bytes()
        path.write_bytes(data + b"# nokit\n")
        try:
            assert runner.input_digest(CONVENTIONS, tree)[0] == digest
        finally:
            path.write_bytes(data)


def test_a_new_file_among_the_inputs_gives_a_new_digest(tree):
    digest, _ = runner.input_digest(CONVENTIONS, tree)
    extra = tree / "cells" / "nokit_extra.spice"
    extra.write_text("* nokit\n")
    try:
        assert runner.input_digest(CONVENTIONS, tree)[0] != digest
    finally:
        extra.unlink()


def test_the_step_share_and_the_conventions_are_inputs(tree, monkeypatch):
    digest, _ = runner.input_digest(CONVENTIONS, tree)
    assert runner.input_digest(CONVENTIONS | {"slew_derate_from_library": 0.5}, tree)[0] != digest
    monkeypatch.setattr(session, "STEP_FRACTION", session.STEP_FRACTION / 2)
    assert runner.input_digest(CONVENTIONS, tree)[0] != digest


def test_a_missing_input_fails(tree, tmp_path):
    shutil.copytree(tree, tmp_path / "tree")
    (tmp_path / "tree" / "configs" / "stages.toml").unlink()
    with pytest.raises(config.ConfigError, match="input .*configs/stages.toml of the run key is missing"):
        runner.input_digest(CONVENTIONS, tmp_path / "tree")


@pytest.mark.parametrize("field", ["inputs", "models"])
def test_a_run_of_other_inputs_is_not_reused(tmp_path, field):
    job = runner.prepare(build=tmp_path)
    folder = runs.RunFolder(tmp_path, job.key).acquire("test")
    folder.start()
    folder.finish(job.summary())
    folder.release()
    assert job.finished()[1]["inputs"] == job.inputs
    summary = json.loads((tmp_path / "runs" / job.key / "run.json").read_text())
    summary[field] = "0" * 64
    (tmp_path / "runs" / job.key / "run.json").write_text(json.dumps(summary))
    with pytest.raises(runs.RunError, match=f"was made from other inputs \\({field} digest 000000000000"):
        job.finished()


class Planned:
    def __init__(self, name, points):
        self.name, self.points = name, points

    def planned(self):
        return self.points


@pytest.mark.parametrize("counts, order", [((10, 30, 20), ["b", "c", "a"]), ((30, 10, 20), ["a", "c", "b"]),
                                           ((20, 20, 30), ["c", "a", "b"])])
def test_sessions_start_longest_first(counts, order):
    planned = [Planned(name, count) for name, count in zip("abc", counts)]
    assert [one.name for one in runner.longest_first(planned)] == order


def test_a_run_starts_the_session_of_most_points_first(tmp_path):
    job = runner.prepare(build=tmp_path)
    planned = runner.longest_first(runner.sessions(job, tmp_path))
    assert (planned[0].cell.name, planned[0].section) == ("sky130_fd_sc_hd__mux2i_1", "tt")
    assert [one.planned() for one in planned] == sorted((one.planned() for one in planned), reverse=True)


def test_every_module_imports_on_its_own():
    modules = sorted(path.stem for path in (config.ROOT / "src" / "clvtbench").glob("*.py") if path.stem != "__init__")
    for name in modules:
        done = subprocess.run([sys.executable, "-c", f"import clvtbench.{name}"], capture_output=True, text=True,
                              env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(config.ROOT / "src")})
        assert done.returncode == 0, (name, done.stderr)


def test_no_module_below_the_command_line_imports_it():
    # the modules' own imports form no circle, and only the command line imports the command line
    source = config.ROOT / "src" / "clvtbench"
    imports = {}
    for path in source.glob("*.py"):
        found = set()
        for line in (line.strip() for line in path.read_text().splitlines()):
            if line.startswith("from . import "):
                found |= {name.strip() for name in line[len("from . import "):].split(",")}
            elif line.startswith("from ."):
                found.add(line.split()[1][1:])
        imports[path.stem] = found
    assert not any("cli" in found for found in imports.values())

    done, visiting = set(), []

    def visit(name):
        assert name not in visiting, " -> ".join([*visiting, name])
        if name in done:
            return
        visiting.append(name)
        for other in imports.get(name, ()):
            visit(other)
        visiting.pop()
        done.add(name)

    for name in imports:
        visit(name)
