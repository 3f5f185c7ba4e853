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

from . import config, keys, kit, liberty, ngspice, report, runs, session, tables
from .errors import BenchError
from .model import LibraryModel

BUILD = config.ROOT / "build"
AREA_SOURCE = "width times height of the cell's SIZE in the kit's hd LEF"
SIGNOFF_REPORT = Path("signoff") / "stages" / "report.json"
# the hot low-supply anchor, which the report compares with the kit entry by entry
COMPARED = ("ss_100C_1v40",)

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
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def require_tools():
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ngspice.SimulationError(f"{tool} not found on PATH")


@dataclasses.dataclass
class Job:
    """What a command works on: the kind of run, the configuration, the cells and the run folder they key."""

    kind: keys.Kind
    configuration: config.Configuration
    cells: list
    subset: bool
    corners: list
    grid: config.Grid
    conventions: dict
    models: str  # digest of the model file and every file it includes
    model_files: int
    items: dict  # {input: digest} of every other input that shapes a row of the kind
    readers: str  # digest of the modules that read rows back
    build: Path
    layers: dict = dataclasses.field(default_factory=dict)  # {layer: (model, tc1, tc2, tref)} where the kind keys them
    stages: tuple = ()  # (cell, ladder) names of every stage of a sweep

    @property
    def inputs(self):
        return keys.digest(self.items)

    @property
    def key(self):
        key = f"{self.configuration.run_name}-{self.models[:12]}-{self.inputs[:12]}"
        if self.subset and self.stages:
            names = " ".join(sorted(f"{cell}.{ladder}" for cell, ladder in self.stages))
            key += "-stages-" + hashlib.sha256(names.encode()).hexdigest()[:8]
        elif self.subset:
            names = " ".join(sorted(cell.name for cell in self.cells))
            key += "-cells-" + hashlib.sha256(names.encode()).hexdigest()[:8]
        return key + self.kind.suffix

    @property
    def folder(self):
        return self.build / "runs" / self.key

    @property
    def work(self):
        return runs.RunFolder(self.build, self.key).work

    @property
    def library_folder(self):
        """Where signoff reads the Liberty: only a run of every cell writes there."""
        return self.build / "liberty"

    def summary(self):
        """What names the run in run.json, so that a run is reused only with every input equal."""
        return {"kind": self.kind.name, "configuration": self.configuration.run_name, "hash": self.configuration.hash,
                "models": self.models, "model_files": self.model_files, "inputs": self.inputs,
                "input_items": self.items, "readers": self.readers, "key": self.key,
                "cells": [cell.name for cell in self.cells]} | (
                    {"stages": [f"{cell}.{ladder}" for cell, ladder in self.stages]} if self.stages else {})

    def finished(self, recheck=None):
        """(folder, summary) of the finished run of the job's key. Where that run was read back by other readers
        than today's, recheck(folder) reads its rows through today's checks first."""
        summary = runs.summary(self.folder)
        if summary is None:
            raise runs.RunError(self.missing())
        for name in ("models", "inputs"):
            if summary.get(name) != getattr(self, name):
                raise runs.RunError(f"run {self.key} was made from other inputs ({name} digest "
                                    f"{str(summary.get(name))[:12]}, now {getattr(self, name)[:12]}); run it again")
        if recheck and summary.get("readers") != self.readers:
            recheck(self.folder)
        return self.folder, summary

    def state(self):
        """How a finished run of the key would be used: 'none' where there is none, 'reused' where its readers are
        today's, and 'checked' where its rows must be read back through today's checks first."""
        summary = runs.summary(self.folder)
        if summary is None:
            return "none", None
        return ("reused" if summary.get("readers") == self.readers else "checked"), summary

    def missing(self):
        """Why there is no run to reuse: the command that makes one, and the newest finished run of the same
        configuration, kind and cells with another key, with the inputs that differ."""
        text = (f"no finished run {self.key} in {os.path.relpath(self.folder.parent)}; "
                f"`{self.kind.command}` makes one")
        other = self.newest_other()
        if other is None:
            return text
        name, summary = other
        text += (f". The newest finished run of {self.configuration.run_name} is {name} "
                 f"(finished {summary.get('finished', '?')})")
        changed = (["the model file"] if summary.get("models") != self.models else []) + (
            keys.differences(self.items, summary["input_items"]) if isinstance(summary.get("input_items"), dict)
            else [])
        if changed:
            return text + f", made from other inputs: {', '.join(changed)}"
        return text + ", whose run.json does not list its inputs"

    def newest_other(self):
        """(name, summary) of the newest finished run of the same configuration, kind and cells, or None."""
        found = []
        for path in self.folder.parent.glob("*/run.json"):
            try:
                summary = json.loads(path.read_text())
            except (OSError, ValueError):
                continue
            if (isinstance(summary, dict) and summary.get("kind") == self.kind.name
                    and summary.get("configuration") == self.configuration.run_name
                    and summary.get("cells") == [cell.name for cell in self.cells]
                    and summary.get("stages", []) == [f"{cell}.{ladder}" for cell, ladder in self.stages]
                    and path.parent.name != self.key):
                found.append((str(summary.get("finished", "")), path.parent.name, summary))
        if not found:
            return None
        _, name, summary = max(found)
        return name, summary


def prepare(kind="nldm", config_path=config.CONFIGS / "reference.toml", cells=None, build=None):
    """The job of one kind of run. Every configuration file the kind reads is read here, before any folder is
    touched, so that a bad one stops the command with nothing left behind."""
    kind = keys.KINDS[kind]
    configuration = config.configuration(config_path)
    every = config.cells()
    chosen = config.cells(names=cells) if cells else every
    models, files = kit.model_digest(kit.expand(configuration.model_file))
    conventions = kit.conventions()
    version = keys.ngspice_version()
    layers = keys.layers() if kind.ladders else {}
    items = keys.inputs(kind, conventions, version, layers)
    corners = config.corners() if "configs/corners.toml" in kind.configs else []
    return Job(kind, configuration, chosen, {cell.name for cell in chosen} != {cell.name for cell in every}, corners,
               config.grid(chosen), conventions, models, len(files), items, keys.readers(),
               Path(build) if build else BUILD, layers)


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


def run_sessions(planned, jobs, name=lambda one: f"{one.cell.name} {one.section}", finished=None):
    """Run the sessions on a pool of workers in the order given; returns the failures. finished(one, failed) is called
    in this thread as each session ends. An interrupt ends every ngspice process at once."""
    failures = []
    with ngspice.worker_pool(jobs) as pool:
        futures = {pool.submit(one.run): one for one in planned}
        for future in concurrent.futures.as_completed(futures):
            one, failed = futures[future], False
            try:
                future.result()
                print(f"  {name(one)}: {one.simulations} simulations in {one.wall_seconds:.1f} s "
                      f"(model file {one.session.load_seconds:.1f} s)", flush=True)
            except Exception as error:  # every failure is reported, and the run fails
                failures.append(f"{name(one)}: {error}")
                failed = True
            if finished:
                failures += finished(one, failed)
    return failures


def characterise(arguments):
    """Run every session of the job, or reuse the finished run of its key and write its Liberty again. With fresh,
    the sessions run again and replace that run only when every one has finished."""
    job = prepare("nldm", arguments.config, arguments.cells, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    folder = runs.RunFolder(job.build, job.key)
    planned = longest_first(sessions(job, folder.work))
    reuse = job.state()[0] != "none" and not arguments.fresh
    if arguments.dry_run:
        return dry_run(job, [(f"{one.cell.name} {one.section}", one.planned()) for one in planned], reuse, jobs)
    if reuse:
        return write_again(job, "clvtbench run")
    inputs = library_inputs(job)
    require_tools()
    with folder.acquire("clvtbench run"):
        work = folder.start()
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
            "subset": job.subset, "date": datetime.date.today().isoformat(),
            "cores": len(os.sched_getaffinity(0)), "workers": jobs, "wall_seconds": round(time.monotonic() - started, 1),
            "sessions": [json.loads(one.summary_path.read_text()) for one in planned]}
        session.gather(sessions(job, work), work)

        # every result is read back and checked before the run replaces the last finished one
        write_liberty(job, work, work / "liberty", inputs)
        path = folder.finish(summary)
        install(job, path)
    return 0


def dry_run(job, planned, reuse, jobs):
    """Print what a command would do, and start and write nothing: the run key, the folder it would read, whether
    that run is reused or its rows are checked again first, and the sessions planned with their points."""
    state, summary = job.state()
    if reuse and state == "none":
        raise runs.RunError(job.missing())
    where = os.path.relpath(job.folder)
    print(f"run key {job.key} ({job.kind.name})")
    if reuse:
        finished = f"{where}: finished {summary.get('finished', '?')}"
        if state == "reused":
            print(f"{finished}, would be reused")
        else:
            print(f"{finished}, would be reused once its rows pass today's checks, because it was read back by other "
                  f"readers (digest {str(summary.get('readers'))[:12]}, now {job.readers[:12]})")
        print("no session would run")
    else:
        there = ("no finished run is there yet" if state == "none"
                 else f"it holds a run finished {summary.get('finished', '?')}")
        print(f"{where}: the sessions below would run in {where}.work, {jobs} side by side, and replace it when done; "
              f"{there}")
    print(f"{len(planned)} sessions planned, {sum(count for _, count in planned):,} points:")
    for name, count in planned:
        print(f"  {name}: {count:,} points")
    return 0


def read_results(job, folder):
    """{cell: (timing rows, leakage rows)} of every cell of the job, read back through today's checks."""
    results = {}
    planned = sessions(job, folder)
    for cell in job.cells:
        plan = itertools.chain.from_iterable(one.plan() for one in planned if one.cell == cell)
        results[cell.name] = (tables.read_timing(folder / f"{cell.name}.csv", plan, job.conventions, cell.max_load,
                                                 job.corners),
                              tables.read_leakage(folder / f"{cell.name}.leakage.csv", cell, job.corners))
    return results


def library_inputs(job):
    """(cells left out, areas) that the Liberty takes besides the rows, read before a run's first session so that a
    bad file stops it early."""
    return left_out(), {cell.name: kit.cell_area(cell.name) for cell in job.cells}


def write_liberty(job, folder, out, inputs=None):
    """Liberty of every corner from the results in folder, written to out."""
    omitted, areas = inputs or library_inputs(job)
    results = read_results(job, folder)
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
            models.append(tables.cell_model(cell, corner, rows, leakage, job.grid.cell_slews(cell.name),
                                            job.grid.cell_loads(cell.name), areas[cell.name], AREA_SOURCE,
                                            job.grid.capacitance_slew))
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
    return write_again(prepare("nldm", arguments.config, arguments.cells, arguments.build), "clvtbench liberty")


def write_again(job, command_name):
    """Write the Liberty again from the finished run of the job's key, its rows read back through today's checks,
    and install it."""
    with runs.RunFolder(job.build, job.key).acquire(command_name):
        path, summary = job.finished()
        print(f"Liberty from run {job.key}, finished {summary.get('finished', '?')}; no session runs", flush=True)
        staged = write_liberty(job, path, path / "liberty.new")
        runs.swap(staged, path / "liberty")
        install(job, path)
    return 0


def write_report(arguments):
    job = prepare("nldm", arguments.config, None, arguments.build)
    path, summary = job.finished(recheck=lambda folder: read_results(job, folder))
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
    check = prepare("between", arguments.config, None, arguments.build)
    with runs.RunFolder(check.build, check.key).acquire("clvtbench report", shared=True):
        check_path, _ = check.finished()
        if not (check_path / "between.json").is_file():
            raise report.ReportError(f"run {check.key} holds no judgement; `clvtbench between` writes it")
        indices = {cell.name: (job.grid.cell_slews(cell.name), job.grid.cell_loads(cell.name),
                               job.grid.added_slews.get(cell.name, ()), job.grid.added_loads.get(cell.name, ()))
                   for cell in job.cells}
        report.write(path / "run.json", signoff_report, corners, out, compared, indices, check_path)
    print(f"wrote {arguments.out} from run {job.key} and the check between index points of run {check.key}")
    return 0


def report_folder(job, reuse, command_name):
    """(folder, work) of a command that runs sessions for a report, the lock held. With reuse, work is the finished run
    of the job's key and nothing is run. Otherwise work is a new, empty work folder."""
    if not reuse:
        require_tools()
    folder = runs.RunFolder(job.build, job.key).acquire(command_name)
    try:
        work = job.finished()[0] if reuse else folder.start()
    except BaseException:
        folder.release()
        raise
    return folder, work
