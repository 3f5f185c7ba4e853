"""The clvtbench command."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import json
import os
import sys
import time
import tomllib
from pathlib import Path

from . import config, kit, liberty, pending, report, session, tables
from .model import LibraryModel

BUILD = config.ROOT / "build"
AREA_SOURCE = "width times height of the cell's SIZE in the kit's hd LEF"


def run_folder(configuration):
    return BUILD / "runs" / configuration.run_name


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


def sessions(configuration, cells, corners, grid, conventions, folder):
    """One session per cell and model section."""
    sections = {}
    for corner in corners:
        sections.setdefault(corner.section, []).append(corner)
    return [session.NldmSession(cell, configuration, group, grid, conventions, folder)
            for cell in cells for group in sections.values()]


def characterise(arguments):
    configuration = config.configuration(arguments.config)
    cells = config.cells(names=arguments.cells)
    corners = config.corners()
    grid = config.grid(cells)
    conventions = kit.conventions()
    folder = run_folder(configuration)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    planned = sessions(configuration, cells, corners, grid, conventions, folder)
    print(f"run {configuration.run_name}: {len(planned)} sessions on {jobs} workers")
    started = time.monotonic()
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one.run): one for one in planned}
        for future in concurrent.futures.as_completed(futures):
            one = futures[future]
            try:
                future.result()
                print(f"  {one.cell.name}: {one.simulations} simulations in {one.wall_seconds:.1f} s "
                      f"(model file {one.session.load_seconds:.1f} s)")
            except Exception as error:  # every failure is reported, and the run fails
                failures.append(f"{one.cell.name}: {error}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if failures:
        return 1
    summary = {"configuration": configuration.run_name, "hash": configuration.hash,
               "date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)), "workers": jobs,
               "wall_seconds": round(time.monotonic() - started, 1),
               "sessions": [json.loads((folder / f"{one.cell.name}.json").read_text()) for one in planned]}
    (folder / "run.json").write_text(json.dumps(summary, indent=1) + "\n")
    return write_liberty(configuration, cells, corners, grid, conventions)


def write_liberty(configuration, cells, corners, grid, conventions):
    folder = run_folder(configuration)
    omitted = left_out()
    out = BUILD / "liberty"
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for cell in cells:
        plan = session.NldmSession(cell, configuration, corners, grid, conventions, folder).plan()
        results[cell.name] = (tables.read_timing(folder / f"{cell.name}.csv", plan),
                              tables.read_leakage(folder / f"{cell.name}.leakage.csv", cell, corners))
    for corner in corners:
        models = []
        for cell in cells:
            if (cell.name, corner.name) in omitted:
                print(f"  {cell.name} left out of {corner.name}: {omitted[cell.name, corner.name]}")
                continue
            rows, leakage = results[cell.name]
            models.append(tables.cell_model(cell, corner, rows, leakage, grid.slews, grid.loads[cell.name],
                                            kit.cell_area(cell.name), AREA_SOURCE))
        library = LibraryModel(f"clvtbench__{corner.name}", corner.name, corner.section, corner.vdd, corner.temp,
                               conventions, f"clvtbench NLDM, run {configuration.run_name}", models)
        path = out / f"{library.name}.lib"
        liberty.write(library, path)
        print(f"  wrote {os.path.relpath(path, config.ROOT)} ({len(models)} cells)")
    return 0


def rewrite(arguments):
    configuration = config.configuration(arguments.config)
    cells = config.cells(names=arguments.cells)
    corners = config.corners()
    grid = config.grid(cells)
    return write_liberty(configuration, cells, corners, grid, kit.conventions())


def write_report(arguments):
    configuration = config.configuration(arguments.config)
    corners = [dataclasses.asdict(corner) for corner in config.corners()]
    build = Path(arguments.build)
    run = build / "runs" / configuration.run_name / "run.json"
    report.write(run, build / "signoff" / "stages" / "report.json", corners, arguments.out)
    print(f"wrote {arguments.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clvtbench")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("run", "characterise the cells and write Liberty"),
                            ("liberty", "write Liberty again from the results of the last run")):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--config", default=config.CONFIGS / "reference.toml")
        command.add_argument("--cells", nargs="*", help="cell names (default: every configured cell)")
        if name == "run":
            command.add_argument("--jobs", type=int, default=0, help="workers (default: one a core)")
    writing = commands.add_parser("report", help="write the first-cells report from the last run and signoff's report")
    writing.add_argument("--config", default=config.CONFIGS / "reference.toml")
    writing.add_argument("--out", default=config.ROOT / "reports" / "first-cells.md")
    writing.add_argument("--build", default=BUILD, help="build folder of the run and of signoff (default: this tree's)")
    listing = commands.add_parser("pending", help="print signoff/pending and fail on an accuracy gate there")
    listing.add_argument("path", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pending":
            return pending.main([arguments.path] if arguments.path else [])
        return {"run": characterise, "liberty": rewrite, "report": write_report}[arguments.command](arguments)
    except (config.ConfigError, kit.KitError, tables.ResultError, session.SimulationError, report.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
