"""What each command works on, its run folder and sessions, and the rules every command keeps on a signal or error."""

import concurrent.futures
import dataclasses
import datetime
import hashlib
import itertools
import json
import os
import shutil
import signal
import sys
import time
import tomllib
from pathlib import Path

from . import config, kit, liberty, ngspice, report, runs, session, tables
from .errors import BenchError
from .model import LibraryModel

BUILD = config.ROOT / "build"
AREA_SOURCE = "width times height of the cell's SIZE in the kit's hd LEF"
SIGNOFF_REPORT = Path("signoff") / "stages" / "report.json"
# the hot low-supply anchor, which the report compares with the kit entry by entry
COMPARED = ("ss_100C_1v40",)

# every file that shapes a row, from the project's root
INPUTS = ("cells", "decks", "configs/cells.toml", "configs/corners.toml", "configs/ladders.toml", "configs/stages.toml",
          "src/clvtbench")
# Modules that only read rows back and write Liberty, reports or the command line are left out, so that
# `clvtbench liberty` can write again from a finished run after its writer has changed.
READERS = ("cli.py", "kitcompare.py", "liberty.py", "model.py", "pending.py", "report.py", "tables.py")


class Interrupted(Exception):
    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def _interrupt(number, frame):
    raise Interrupted(number)


def command(name, action, arguments, folder_kept=True):
    """Run one command's action. SIGINT and SIGTERM end every ngspice process and print one line, and a bench error
    prints one line; the exit status is returned."""
    previous = {number: signal.signal(number, _interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return action(arguments)
    except Interrupted as stop:
        ngspice.PROCESSES.stop()
        ngspice.PROCESSES.reopen()
        kept = ", and the last finished run is as it was" if folder_kept else ""
        print(f"clvtbench {name}: interrupted by {stop}; every ngspice process was ended{kept}", file=sys.stderr)
        return 128 + stop.number
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def require_tools():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ngspice.SimulationError(f"{tool} not found on PATH")


def input_digest(conventions, root=config.ROOT):
    """(SHA-256, files) over every input that shapes a row: the files of INPUTS but READERS under their paths from
    root, the maximum step's share and the kit's Liberty conventions."""
    root = Path(root)
    files = []
    for name in INPUTS:
        path = root / name
        if path.is_dir():
            files += [file for file in path.rglob("*") if file.is_file() and "__pycache__" not in file.parts
                      and not (name == "src/clvtbench" and file.name in READERS)]
        elif path.is_file():
            files.append(path)
        else:
            raise config.ConfigError(f"input {path} of the run key is missing")
    digest = hashlib.sha256()
    keyed = sorted((file.relative_to(root).as_posix(), file) for file in files)
    for key, file in keyed:
        data = file.read_bytes()
        digest.update(f"{key}\0{len(data)}\0".encode())
        digest.update(data)
    digest.update(f"step_fraction\0{session.STEP_FRACTION!r}\0".encode())
    digest.update(json.dumps(conventions, sort_keys=True).encode())
    return digest.hexdigest(), [key for key, _ in keyed]


@dataclasses.dataclass
class Job:
    """What a command works on: the configuration, the cells and the run folder they key."""

    configuration: config.Configuration
    cells: list
    subset: bool
    corners: list
    grid: config.Grid
    conventions: dict
    models: str  # digest of the model file and every file it includes
    model_files: int
    inputs: str  # digest of every other input that shapes a row
    build: Path

    @property
    def key(self):
        key = f"{self.configuration.run_name}-{self.models[:12]}-{self.inputs[:12]}"
        if self.subset:
            names = " ".join(sorted(cell.name for cell in self.cells))
            key += "-cells-" + hashlib.sha256(names.encode()).hexdigest()[:8]
        return key

    @property
    def library_folder(self):
        """Where signoff reads the Liberty: only a run of every cell writes there."""
        return self.build / "liberty"

    def summary(self):
        """What names the run in run.json, so that a run is reused only with every input equal."""
        return {"configuration": self.configuration.run_name, "hash": self.configuration.hash, "models": self.models,
                "model_files": self.model_files, "inputs": self.inputs, "key": self.key}

    def finished(self, key=None):
        """(folder, summary) of the last finished run of key (the job's own by default), whose inputs must be the
        job's."""
        path, summary = runs.finished(self.build, key or self.key)
        for name in ("models", "inputs"):
            if summary.get(name) != getattr(self, name):
                raise runs.RunError(f"run {key or self.key} was made from other inputs ({name} digest "
                                    f"{str(summary.get(name))[:12]}, now {getattr(self, name)[:12]}); run it again")
        return path, summary


def prepare(config_path=config.CONFIGS / "reference.toml", cells=None, build=None):
    configuration = config.configuration(config_path)
    every = config.cells()
    chosen = config.cells(names=cells) if cells else every
    models, files = kit.model_digest(kit.expand(configuration.model_file))
    conventions = kit.conventions()
    inputs, _ = input_digest(conventions)
    return Job(configuration, chosen, {cell.name for cell in chosen} != {cell.name for cell in every},
               config.corners(), config.grid(chosen), conventions, models, len(files), inputs,
               Path(build) if build else BUILD)


def left_out(path=config.CONFIGS / "left_out.toml"):
    """{(cell, corner): reason} for cells whose model misses at a corner and is kept out of its Liberty."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("left_out", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise config.ConfigError(f"{path}: {error}") from None
    found = {}
    for entry in entries:
        if set(entry) != {"cell", "corner", "error"}:
            raise config.ConfigError(f"{path}: each [[left_out]] has cell, corner and error, and no other key")
        found[entry["cell"], entry["corner"]] = entry["error"]
    return found


def longest_first(planned):
    """Sessions in order of points planned, most first, so that the longest does not start last; ties keep their
    order."""
    return sorted(planned, key=lambda one: -one.planned())


def sessions(job, folder):
    """One session per cell and model section, in configuration order."""
    sections = {}
    for corner in job.corners:
        sections.setdefault(corner.section, []).append(corner)
    return [session.NldmSession(cell, job.configuration, group, job.grid, job.conventions, folder)
            for cell in job.cells for group in sections.values()]


def run_sessions(planned, jobs):
    """Run the sessions on a pool of workers in the order given; returns the failures. An interrupt ends every
    ngspice process at once."""
    failures = []
    with ngspice.worker_pool(jobs) as pool:
        futures = {pool.submit(one.run): one for one in planned}
        for future in concurrent.futures.as_completed(futures):
            one = futures[future]
            try:
                future.result()
                print(f"  {one.cell.name} {one.section}: {one.simulations} simulations in {one.wall_seconds:.1f} s "
                      f"(model file {one.session.load_seconds:.1f} s)", flush=True)
            except Exception as error:  # every failure is reported, and the run fails
                failures.append(f"{one.cell.name} {one.section}: {error}")
    return failures


def characterise(arguments):
    job = prepare(arguments.config, arguments.cells, arguments.build)
    require_tools()
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    with runs.RunFolder(job.build, job.key).acquire("clvtbench run") as folder:
        work = folder.start()
        planned = longest_first(sessions(job, work))
        for one in planned:
            one.progress = runs.Progress(f"{one.cell.name} {one.section}", one.planned())
        scope = f"{len(job.cells)} of the configured cells" if job.subset else "every configured cell"
        print(f"run {job.key}: {scope}, {len(planned)} sessions on {jobs} workers", flush=True)
        started = time.monotonic()
        failures = run_sessions(planned, jobs)
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        if failures:
            print(f"error: the run failed; its sessions' logs are in {os.path.relpath(work)}, "
                  f"and the last finished run is as it was", file=sys.stderr)
            return 1
        summary = job.summary() | {
            "cells": [cell.name for cell in job.cells], "subset": job.subset, "date": datetime.date.today().isoformat(),
            "cores": len(os.sched_getaffinity(0)), "workers": jobs, "wall_seconds": round(time.monotonic() - started, 1),
            "sessions": [json.loads(one.summary_path.read_text()) for one in planned]}
        session.gather(sessions(job, work), work)

        # every result is read back and checked before the run replaces the last finished one
        write_liberty(job, work, work / "liberty")
        path = folder.finish(summary)
        install(job, path)
    return 0


def write_liberty(job, folder, out):
    """Liberty of every corner from the results in folder, written to out."""
    omitted = left_out()
    results = {}
    planned = sessions(job, folder)
    for cell in job.cells:
        plan = itertools.chain.from_iterable(one.plan() for one in planned if one.cell == cell)
        results[cell.name] = (tables.read_timing(folder / f"{cell.name}.csv", plan, job.conventions, cell.max_load),
                              tables.read_leakage(folder / f"{cell.name}.leakage.csv", cell, job.corners))
    areas = {cell.name: kit.cell_area(cell.name) for cell in job.cells}
    out.mkdir(parents=True, exist_ok=True)
    generator = f"Generated by clvtbench from run {job.key}; do not edit"
    if job.subset:
        generator += f". Cells {', '.join(cell.name for cell in job.cells)} only, not the whole library"
    for corner in job.corners:
        models = []
        for cell in job.cells:
            if (cell.name, corner.name) in omitted:
                print(f"  {cell.name} left out of {corner.name}: {omitted[cell.name, corner.name]}")
                continue
            rows, leakage = results[cell.name]
            models.append(tables.cell_model(cell, corner, rows, leakage, job.grid.slews, job.grid.loads[cell.name],
                                            areas[cell.name], AREA_SOURCE))
        library = LibraryModel(f"clvtbench__{corner.name}", corner.name, corner.section, corner.vdd, corner.temp,
                               job.conventions, generator, models)
        liberty.write(library, out / f"{library.name}.lib")
    return out


def install(job, path):
    """Put a finished run's Liberty where signoff reads it, unless the run covered only some cells."""
    written = sorted((path / "liberty").glob("*.lib"))
    if job.subset:
        print(f"  {len(written)} Liberty files of {len(job.cells)} cells in {os.path.relpath(path / 'liberty')}; "
              f"{os.path.relpath(job.library_folder)} is left as it was, because this run did not cover every cell")
        return
    staged = job.library_folder.with_name(job.library_folder.name + ".new")
    if staged.exists():
        shutil.rmtree(staged)
    shutil.copytree(path / "liberty", staged)
    runs.swap(staged, job.library_folder)
    for file in written:
        print(f"  wrote {os.path.relpath(job.library_folder / file.name)} from run {job.key}")


def rewrite(arguments):
    job = prepare(arguments.config, arguments.cells, arguments.build)
    with runs.RunFolder(job.build, job.key).acquire("clvtbench liberty"):
        path, summary = job.finished()
        print(f"Liberty from run {job.key}, finished {summary.get('finished', '?')}")
        staged = write_liberty(job, path, path / "liberty.new")
        runs.swap(staged, path / "liberty")
        install(job, path)
    return 0


def write_report(arguments):
    job = prepare(arguments.config, None, arguments.build)
    path, summary = job.finished()
    signoff_report = job.build / SIGNOFF_REPORT
    if not signoff_report.is_file():
        raise report.ReportError(f"no signoff report {os.path.relpath(signoff_report)}: "
                                 f"`signoff run signoff/stages.toml` makes it from the Liberty of the last run")
    if signoff_report.stat().st_mtime < (path / "run.json").stat().st_mtime:
        raise report.ReportError(f"signoff report {os.path.relpath(signoff_report)} is older than run {job.key}: "
                                 f"run `signoff run signoff/stages.toml` again")
    corners = [dataclasses.asdict(corner) for corner in job.corners]
    out = Path(arguments.out)
    compared = [(name, signoff_report.parent / "models" / f"reference.{name}.csv",
                 path / "liberty" / f"clvtbench__{name}.lib", out.with_name(f"{out.stem}-{name}.png"))
                for name in COMPARED if any(corner.name == name for corner in job.corners)]
    report.write(path / "run.json", signoff_report, corners, out, compared)
    print(f"wrote {arguments.out} from run {job.key}")
    return 0


def report_folder(job, name, reuse, command_name):
    """The run folder of a command that runs sessions for a report: (folder, work), the lock held. With reuse, work is
    the last run's folder, unfinished or finished, and nothing is run."""
    folder = runs.RunFolder(job.build, f"{job.key}-{name}").acquire(command_name)
    try:
        if reuse:
            work = folder.work if folder.work.is_dir() else job.finished(folder.key)[0]
        else:
            require_tools()
            work = folder.start()
    except BaseException:
        folder.release()
        raise
    return folder, work
