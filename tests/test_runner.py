import json
import os
import subprocess
import sys

import pytest

from clvtbench import config, keys, runner, runs, tables


def finish(job, summary=None):
    """A finished run of the job's key, holding only its run.json."""
    folder = runs.RunFolder(job.build, job.key).acquire("test")
    folder.start()
    folder.finish(job.summary() if summary is None else summary)
    folder.release()
    return job.folder


@pytest.mark.parametrize("kind, suffix", [("nldm", ""), ("max-load", "-max-load"), ("step-study", "-step-study"),
                                          ("wires", "-wires")])
def test_each_kind_keys_its_own_inputs(tmp_path, kind, suffix):
    job = runner.prepare(kind, build=tmp_path)
    nldm = runner.prepare("nldm", build=tmp_path)
    assert job.key.startswith("reference-23ac21e1e68b-") and job.key.endswith(suffix)
    assert [len(part) for part in job.key.removesuffix(suffix).split("-")[2:]] == [12, 12]
    assert job.items["ngspice"] == keys.ngspice_version() and "configs/cells.toml" in job.items
    assert ("configs/stages.toml" in job.items) == (kind == "wires")
    assert ("configs/corners.toml" in job.items) == (kind != "wires")
    assert ("layer met1" in job.items) == (kind == "wires")
    assert (job.inputs == nldm.inputs) == (kind in ("nldm", "max-load", "step-study"))


@pytest.mark.parametrize("field", ["inputs", "models"])
def test_a_run_of_other_inputs_is_not_reused(tmp_path, field):
    job = runner.prepare(build=tmp_path)
    finish(job)
    assert job.finished()[1]["inputs"] == job.inputs
    summary = json.loads((job.folder / "run.json").read_text())
    summary[field] = "0" * 64
    (job.folder / "run.json").write_text(json.dumps(summary))
    with pytest.raises(runs.RunError, match=f"was made from other inputs \\({field} digest 000000000000"):
        job.finished()


def test_a_run_read_by_other_readers_is_checked_again_before_reuse(tmp_path):
    job = runner.prepare(build=tmp_path)
    finish(job)
    checked = []
    assert job.state()[0] == "reused"
    job.finished(recheck=checked.append)
    assert checked == []

    summary = json.loads((job.folder / "run.json").read_text())
    (job.folder / "run.json").write_text(json.dumps(summary | {"readers": "0" * 64}))
    assert job.state()[0] == "checked"
    job.finished(recheck=checked.append)
    assert checked == [job.folder]

    def refuse(folder):
        raise tables.ResultError("nokit.csv line 2: delay is nan")

    with pytest.raises(tables.ResultError, match="delay is nan"):
        job.finished(recheck=refuse)


def other_run(job, name, finished, **changes):
    """A finished run of the job's configuration under another key, with some of its summary changed."""
    path = job.build / "runs" / name
    path.mkdir(parents=True)
    (path / "run.json").write_text(json.dumps(job.summary() | {"key": name, "finished": finished} | changes))


@pytest.mark.parametrize("kind, command", [("nldm", "clvtbench run"), ("wires", "clvtbench wires-report"),
                                           ("step-study", "clvtbench step-study"), ("max-load", "clvtbench max-load")])
def test_a_missing_run_names_the_command_that_makes_it(tmp_path, kind, command):
    job = runner.prepare(kind, build=tmp_path)
    with pytest.raises(runs.RunError) as error:
        job.finished()
    assert str(error.value) == f"no finished run {job.key} in {os.path.relpath(tmp_path / 'runs')}; `{command}` makes one"


@pytest.mark.parametrize("first, second, newest", [("2026-12-20T10:00:00", "2026-12-20T11:00:00", "nokit-b"),
                                                   ("2026-12-20T11:00:00", "2026-12-20T10:00:00", "nokit-a")])
def test_a_missing_run_names_the_newest_of_other_inputs(tmp_path, first, second, newest):
    job = runner.prepare("wires", build=tmp_path)
    items = dict(job.items)
    items["configs/stages.toml"] = "0" * 64
    other_run(job, "nokit-a", first, input_items=items)
    other_run(job, "nokit-b", second, input_items=items | {"src/clvtbench/stages.py": "1" * 64}, models="2" * 64)
    # another kind, another configuration and a garbled summary are passed over
    other_run(job, "nokit-c", "2026-12-21T00:00:00", kind="nldm")
    other_run(job, "nokit-d", "2026-12-21T00:00:00", configuration="nokit-000000000000")
    (tmp_path / "runs" / "nokit-e").mkdir()
    (tmp_path / "runs" / "nokit-e" / "run.json").write_text("{")
    with pytest.raises(runs.RunError) as error:
        job.finished()
    text = str(error.value)
    assert text.startswith(f"no finished run {job.key} in ")
    assert f"`clvtbench wires-report` makes one. The newest finished run of {job.configuration.run_name} is {newest}" in text
    if newest == "nokit-a":
        assert text.endswith(f"(finished {first}), made from other inputs: configs/stages.toml")
    else:
        assert text.endswith(f"(finished {second}), made from other inputs: the model file, configs/stages.toml, "
                             "src/clvtbench/stages.py")


def test_a_run_that_lists_no_inputs_says_so(tmp_path):
    job = runner.prepare(build=tmp_path)
    other_run(job, "nokit-a", "2026-12-20T10:00:00", input_items=None)
    with pytest.raises(runs.RunError, match="is nokit-a \\(finished 2026-12-20T10:00:00\\), whose run.json does not "
                                            "list its inputs$"):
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
    assert (planned[0].cell.name, planned[0].section) == ("sky130_fd_sc_hd__a21oi_1", "tt")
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
