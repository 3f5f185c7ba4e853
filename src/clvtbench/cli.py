"""The clvtbench command."""

import argparse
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

from . import config, kit, liberty, ngspice, pending, report, runs, session, tables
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
    build: Path

    @property
    def key(self):
        key = f"{self.configuration.run_name}-{self.models[:12]}"
        if self.subset:
            names = " ".join(sorted(cell.name for cell in self.cells))
            key += "-cells-" + hashlib.sha256(names.encode()).hexdigest()[:8]
        return key

    @property
    def library_folder(self):
        """Where signoff reads the Liberty: only a run of every cell writes there."""
        return self.build / "liberty"


def prepare(arguments):
    configuration = config.configuration(arguments.config)
    every = config.cells()
    cells = config.cells(names=arguments.cells) if arguments.cells else every
    models, files = kit.model_digest(kit.expand(configuration.model_file))
    return Job(configuration, cells, {cell.name for cell in cells} != {cell.name for cell in every},
               config.corners(), config.grid(cells), kit.conventions(), models, len(files),
               Path(arguments.build) if arguments.build else BUILD)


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


def sessions(job, folder):
    """One session per cell and model section."""
    sections = {}
    for corner in job.corners:
        sections.setdefault(corner.section, []).append(corner)
    return [session.NldmSession(cell, job.configuration, group, job.grid, job.conventions, folder)
            for cell in job.cells for group in sections.values()]


def run_sessions(planned, jobs):
    """Run the sessions on a pool of workers; returns the failures. An interrupt ends every ngspice process at once."""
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
    job = prepare(arguments)
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ngspice.SimulationError(f"{tool} not found on PATH")
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    with runs.RunFolder(job.build, job.key).acquire("clvtbench run") as folder:
        work = folder.start()
        planned = sessions(job, work)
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
        summary = {"configuration": job.configuration.run_name, "hash": job.configuration.hash,
                   "models": job.models, "model_files": job.model_files, "key": job.key,
                   "cells": [cell.name for cell in job.cells], "subset": job.subset,
                   "date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)), "workers": jobs,
                   "wall_seconds": round(time.monotonic() - started, 1),
                   "sessions": [json.loads(one.summary_path.read_text()) for one in planned]}
        session.gather(planned, work)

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
        results[cell.name] = (tables.read_timing(folder / f"{cell.name}.csv", plan, job.conventions),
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
    job = prepare(arguments)
    with runs.RunFolder(job.build, job.key).acquire("clvtbench liberty"):
        path, summary = runs.finished(job.build, job.key)
        print(f"Liberty from run {job.key}, finished {summary.get('finished', '?')}")
        staged = write_liberty(job, path, path / "liberty.new")
        runs.swap(staged, path / "liberty")
        install(job, path)
    return 0


def write_report(arguments):
    job = prepare(arguments)
    if job.subset:
        raise report.ReportError("the report covers every configured cell, so it takes no --cells")
    path, summary = runs.finished(job.build, job.key)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clvtbench")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("run", "characterise the cells and write Liberty"),
                            ("liberty", "write Liberty again from the last finished run"),
                            ("report", "write the cells report from the last finished run and signoff's report")):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        command.add_argument("--build", help="build folder (default: build/ in this tree)")
        if name != "report":
            command.add_argument("--cells", nargs="+", help="cell names (default: every configured cell)")
        else:
            command.set_defaults(cells=None)
            command.add_argument("--out", default=config.ROOT / "reports" / "cells.md")
        if name == "run":
            command.add_argument("--jobs", type=int, default=0, help="workers (default: one a core)")
    listing = commands.add_parser("pending", help="print signoff/pending and fail on an accuracy gate there")
    listing.add_argument("path", nargs="?")
    for name, help_text in (("max-load", "measure each cell's max_load from a load sweep"),
                            ("step-study", "choose the maximum step of a point by a convergence study"),
                            ("ladder-guard", "check each ladder's resistance and capacitance in ngspice by hand values"),
                            ("wires-report", "time the slowest stage point, check its step and write reports/wires.md")):
        commands.add_parser(name, help=help_text, add_help=False)
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in ("max-load", "step-study", "ladder-guard", "wires-report"):
        from . import guard, maxload, study, wirereport  # these build on this module
        return {"max-load": maxload, "step-study": study, "ladder-guard": guard,
                "wires-report": wirereport}[argv[0]].main(argv[1:])
    arguments = parser.parse_args(argv)
    if arguments.command == "pending":
        return pending.main([arguments.path] if arguments.path else [])
    if getattr(arguments, "jobs", 0) < 0:
        parser.error("--jobs must be 0 (one a core) or more")

    previous = {number: signal.signal(number, _interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return {"run": characterise, "liberty": rewrite, "report": write_report}[arguments.command](arguments)
    except Interrupted as stop:
        ngspice.PROCESSES.stop()
        print(f"clvtbench {arguments.command}: interrupted by {stop}; every ngspice process was ended, "
              f"and the last finished run is as it was", file=sys.stderr)
        return 128 + stop.number
    except (config.ConfigError, kit.KitError, tables.ResultError, session.SimulationError, report.ReportError,
            runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


if __name__ == "__main__":
    sys.exit(main())
