"""Tables judged between their index points: the rows of a finished run of the check against OpenSTA's lookup in
the Liberty we write."""

import concurrent.futures
import json
import os
import sys
import tempfile
from pathlib import Path

from . import between, liberty, runner, runs, usecase, windows
from .errors import BenchError

JUDGED = "between.json"


class BetweenError(BenchError, RuntimeError):
    pass


def truth_and_tables(job, corner, cell, rows, entries, library_path, folder):
    """({key: ngspice ns}, {key: OpenSTA ns}) of every timing group of a cell at the entries, each keyed (cell, pin,
    when, kind, slew, load, vdd, temp) as the unseen-point gate keys them."""
    truth = {(cell.name, pin, when, kind, slew, load, corner.vdd, corner.temp): value
             for (pin, when, kind), values in windows.values_at(cell, corner, rows, (), (), entries).items()
             for (slew, load), value in values.items()}
    found = windows.sta_values(library_path, [cell], corner.vdd, corner.temp, (), (), folder, entries)
    table = {key + (corner.vdd, corner.temp): value for key, value in found.items()}
    return truth, table


def judge_run(job, plan, corners, use_cases, path, library_folder, jobs):
    """{name: [judged entries]} of each corner, and of each use case at its unseen points, from the Liberty of that
    name in library_folder against the rows of the finished run in path. A cell that a Liberty leaves out is not
    judged there."""
    views = [(corner.name, lambda cell, corner=corner: between.corner_session(
                 cell, job.configuration, corner, job.grid, job.conventions, path, plan.fractions))
             for corner in corners]
    views += [(use_case.name, lambda cell, use_case=use_case: between.view_session(
                  cell, job.configuration, use_case, job.grid, job.conventions, path, plan.fractions))
              for use_case in use_cases]
    tasks = []
    for name, session_of in views:
        library_path = Path(library_folder) / f"clvtbench__{name}.lib"
        if not library_path.is_file():
            raise BetweenError(f"no {os.path.relpath(library_path)}: `clvtbench "
                               f"{'run' if name in {corner.name for corner in corners} else 'use-cases'}` writes it")
        in_file = liberty.read_back(library_path)
        for cell in job.cells:
            if cell.name not in in_file:
                print(f"  {cell.name} is not in {library_path.name}, so it is not judged there", flush=True)
                continue
            one = session_of(cell)
            rows = usecase.read_rows(job, one, path)
            tasks += [(name, corner, cell, rows, one.entries(corner), library_path) for corner in one.corners]
    judged = {name: [] for name, _ in views}
    with tempfile.TemporaryDirectory(prefix="clvtbench-between-") as folder:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [(name, pool.submit(truth_and_tables, job, corner, cell, rows, entries, library_path,
                                          Path(folder) / f"{cell.name}.{corner.name}"))
                       for name, corner, cell, rows, entries, library_path in tasks]
            for name, future in futures:
                truth, table = future.result()
                judged[name] += windows.judge(truth, table)
    return judged


def summary_of(judged):
    """{corner: {worst, count, misses, by_cell}} of judged entries, each worst and miss an entry of windows.judge."""
    found = {}
    for corner, items in judged.items():
        if not items:
            raise BetweenError(f"{corner}: no table was judged")
        by_cell = {}
        for item in items:
            if item["cell"] not in by_cell or item["share"] > by_cell[item["cell"]]["share"]:
                by_cell[item["cell"]] = item
        found[corner] = {"worst": max(items, key=lambda item: item["share"]), "count": len(items),
                         "misses": [item for item in items if item["share"] > 1], "by_cell": by_cell}
    return found


def describe(item):
    group = f"{item['pin']} when {item['when']}" if item["when"] else item["pin"]
    return (f"{item['cell']} {group} {item['kind']} at {item['slew']:g} ns and {item['load'] * 1e3:.4g} fF, "
            f"{item['vdd']:.2f} V and {item['temp']:g} C, {item['share']:.2f} of the bound ({item['sta'] * 1e3:.2f} ps "
            "in the Liberty, "
            f"{item['ngspice'] * 1e3:.2f} ps in ngspice)")


# commands

def run_command(arguments):
    """Run the sessions of the check between index points, or reuse the finished run of its key, and judge the
    installed Liberty of every corner. Exit 1 on any table past the bound."""
    job, plan, corners, use_cases = between.prepare(arguments.sample, arguments.config, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    planned = runner.longest_first(between.sessions(job, plan, corners, use_cases, job.work))
    reuse = job.state()[0] != "none" and not arguments.fresh
    if arguments.dry_run:
        return runner.dry_run(job, [(one.name, one.planned()) for one in planned], reuse, jobs)
    command = job.kind.command
    path = usecase.run_or_reuse(job, planned, jobs, arguments.fresh, command,
                                {"corners": [corner.name for corner in corners],
                                 "use_cases": [use_case.name for use_case in use_cases],
                                 "fractions": list(plan.fractions)})
    if path is None:
        return 1
    with runs.RunFolder(job.build, job.key).acquire(command):
        judged = judge_run(job, plan, corners, use_cases, path, job.library_folder, jobs)
        (path / (JUDGED + ".new")).write_text(json.dumps(judged, indent=1) + "\n")
        (path / (JUDGED + ".new")).replace(path / JUDGED)
    failed = False
    for corner, found in summary_of(judged).items():
        print(f"  {corner}: {found['count']} values, worst {describe(found['worst'])}", flush=True)
        for item in found["misses"]:
            print(f"error: {corner}: {describe(item)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def check_command(arguments):
    """signoff's check between index points: each installed Liberty of the sample's corners judged against the
    finished sample run, and its worst share of the bound printed per corner."""
    job, plan, corners, use_cases = between.prepare(True, arguments.config, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    with runs.RunFolder(job.build, job.key).acquire("clvtbench between-check", shared=True):
        path, _ = job.finished()
        judged = judge_run(job, plan, corners, use_cases, path, job.library_folder, jobs)
    for corner, found in summary_of(judged).items():
        print(f"{corner}: {found['count']} values, worst {describe(found['worst'])}", file=sys.stderr)
        print(f"worst_share_{corner} = {found['worst']['share']:.6g}")
    return 0
