"""The stage sweep: one session per stage over every supply and temperature, the rows gathered per cell, and the
inversion voltages checked by fresh decks."""

import concurrent.futures
import csv
import dataclasses
import datetime
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import config, inversion, ngspice, runner, runs, session, stages, tables, wires
from .arcs import START, StagePoint, ramp, side_levels
from .config import Corner
from .errors import BenchError

WIRES_REPORT = config.ROOT / "reports" / "wires.md"
COST_HEADING = "## Cost of a stage point"
COST_COLUMN = "time per point"
CI_LADDER = "l200"
CHECKS = "inversions.json"


class SweepError(BenchError, RuntimeError):
    pass


# order of sessions

def ladder_seconds(path=WIRES_REPORT):
    """{ladder: s} of the time per point that the committed wires report measured on each ladder."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    if COST_HEADING not in lines:
        raise SweepError(f"{path}: no section {COST_HEADING.lstrip('# ')!r}")
    start = lines.index(COST_HEADING) + 1
    table = []
    for number, line in enumerate(lines[start:], start + 1):
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append((number, [cell.strip() for cell in line.strip().strip("|").split("|")]))
    if len(table) < 3 or COST_COLUMN not in table[0][1]:
        raise SweepError(f"{path}: the section {COST_HEADING.lstrip('# ')!r} holds no table with a column "
                         f"{COST_COLUMN!r}")
    header = table[0][1]
    column = header.index(COST_COLUMN)
    found = {}
    for number, cells in table[2:]:
        where = f"{path} line {number}"
        if len(cells) != len(header):
            raise SweepError(f"{where}: {len(cells)} columns, not {len(header)}")
        name, text = cells[0], cells[column]
        try:
            value = float(text.removesuffix(" s"))
        except ValueError:
            raise SweepError(f"{where}: time per point {text!r} is not a number of seconds") from None
        if not text.endswith(" s") or not 0 < value < float("inf"):
            raise SweepError(f"{where}: time per point {text!r} is not a positive number of seconds")
        if name in found:
            raise SweepError(f"{where}: ladder {name} appears twice")
        found[name] = value
    return found


def longest_first(planned, seconds):
    """Sessions in order of their points times their ladder's time per point, longest first; ties keep their order."""
    if missing := sorted({one.ladder.name for one in planned} - set(seconds)):
        raise SweepError(f"{WIRES_REPORT.name} gives no time per point on {', '.join(missing)}")
    return sorted(planned, key=lambda one: -one.planned() * seconds[one.ladder.name])


# the job

@dataclasses.dataclass
class Plan:
    sweep: stages.Sweep
    ladders: dict
    coefficients: tuple
    receiver: config.Cell
    corners: list

    def capacitance(self, cell, ladder):
        """pF that a stage's supply charge is held to, as its session holds it."""
        return self.ladders[ladder].capacitance + cell.max_load + self.receiver.max_load


def chosen_stages(cell_list, ladder_map, sweep, cells=None, ladders=None, sample=False, path=stages.SWEEP):
    """(cell, ladder) names of the stages to run: the configured sample, or every chosen cell on every chosen
    ladder, in configuration order."""
    names = [cell.name for cell in cell_list]
    if sample:
        if cells or ladders:
            raise SweepError("--sample takes its cells and ladders from the sample, so --cells and --ladders cannot "
                             "go with it")
        if not sweep.sample:
            raise config.ConfigError(f"{path}: no [[sample]]")
        for cell, ladder in sweep.sample:
            if cell not in names:
                raise config.ConfigError(f"{path}: sample cell {cell} is not a configured cell")
            if ladder not in ladder_map:
                raise config.ConfigError(f"{path}: sample ladder {ladder} of {cell} is not a configured ladder "
                                         f"({', '.join(ladder_map)})")
        return list(sweep.sample)
    if unknown := sorted(set(ladders or ()) - set(ladder_map)):
        raise config.ConfigError(f"no ladder {unknown[0]} in {wires.LADDERS.name} ({', '.join(ladder_map)})")
    return [(cell, ladder) for cell in names if not cells or cell in cells for ladder in ladder_map
            if not ladders or ladder in ladders]


def prepare(config_path=config.CONFIGS / "reference.toml", cells=None, ladders=None, sample=False, build=None):
    """(job, plan) of a sweep. Every file it reads is read here, before any folder is touched."""
    job = runner.prepare("sweep", config_path, cells, build)
    sweep = stages.sweep()
    ladder_map = wires.ladders()
    receiver = stages.receiver(sweep)
    every = config.cells()
    chosen = chosen_stages(every, ladder_map, sweep, cells, ladders, sample)
    layer_names = {ladder_map[ladder].layer.name for _, ladder in chosen}
    if len(layer_names) != 1:
        raise SweepError(f"the chosen ladders are drawn in {', '.join(sorted(layer_names))}; a sweep covers one layer")
    _, *values = job.layers[layer_names.pop()]
    coefficients = None if values[0] is None else tuple(values)
    cell_names = [cell for cell, _ in chosen]

    # the command that makes this run, for the message when there is none
    command = " ".join(["clvtbench sweep", *(["--sample"] if sample else []),
                        *(["--cells", *cells] if cells else []), *(["--ladders", *ladders] if ladders else [])])
    job = dataclasses.replace(
        job, kind=dataclasses.replace(job.kind, command=command),
        cells=[cell for cell in every if cell.name in cell_names], stages=tuple(chosen),
        subset=set(chosen) != {(cell.name, ladder) for cell in every for ladder in ladder_map})
    corners = stages.stage_corners(job.configuration.section, sweep.supplies, sweep.temperatures)
    return job, Plan(sweep, ladder_map, coefficients, receiver, corners)


def sessions(job, plan, folder):
    """One stage session per chosen stage, in the order chosen."""
    by_name = {cell.name: cell for cell in job.cells}
    return [stages.StageSession(by_name[cell], plan.ladders[ladder], plan.coefficients, plan.receiver,
                                job.configuration, plan.corners, plan.sweep.slew, job.conventions, folder)
            for cell, ladder in job.stages]


def ladders_of(job, cell):
    return [ladder for name, ladder in job.stages if name == cell.name]


def read_cell(job, plan, folder, cell):
    """{(pin, side, edge, ladder): StageTable} of one cell from its result file in folder."""
    return tables.stage_tables(Path(folder) / f"{cell.name}.stages.csv", cell, ladders_of(job, cell), plan.corners,
                               plan.sweep.slew, job.conventions,
                               {ladder: plan.capacitance(cell, ladder) for ladder in ladders_of(job, cell)})


def read_run(job, plan, folder):
    """{cell: {(pin, side, edge, ladder): StageTable}} of every cell of the run in folder."""
    return {cell.name: read_cell(job, plan, folder, cell) for cell in job.cells}


def gather(cell, group, folder):
    """The rows of every stage session of one cell, in the order given, in one result file."""
    path = Path(folder) / f"{cell.name}.stages.csv"
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, stages.STAGE_FIELDS, extrasaction="raise")
        writer.writeheader()
        for one in group:
            with open(one.results, newline="") as file:
                reader = csv.DictReader(file)
                if tuple(reader.fieldnames or ()) != stages.STAGE_FIELDS:
                    raise SweepError(f"{one.results} has columns {reader.fieldnames}, not {stages.STAGE_FIELDS}")
                writer.writerows(reader)
    return path


def run_sessions(job, plan, planned, folder, jobs):
    """Run the sessions in the order given and, as the last session of a cell finishes, gather and read back the
    cell's rows. Returns the failures."""
    left = {cell.name: len(ladders_of(job, cell)) for cell in job.cells}
    failed_cells = set()

    def finished(one, failed):
        if failed:
            failed_cells.add(one.cell.name)
        left[one.cell.name] -= 1
        if left[one.cell.name] or one.cell.name in failed_cells:
            return []
        group = [other for other in sessions_in_order(job, planned) if other.cell.name == one.cell.name]
        try:
            read_cell(job, plan, gather(one.cell, group, folder).parent, one.cell)
        except BenchError as error:
            return [f"{one.cell.name}: {error}"]
        print(f"  {one.cell.name}: rows of {', '.join(other.ladder.name for other in group)} gathered in "
              f"{one.cell.name}.stages.csv", flush=True)
        return []

    return runner.run_sessions(planned, jobs, name=lambda one: one.name, finished=finished)


def sessions_in_order(job, planned):
    """The planned sessions in the order of the job's stages, so that a cell's rows are gathered ladder by ladder."""
    order = {f"{cell}.{ladder}": index for index, (cell, ladder) in enumerate(job.stages)}
    return sorted(planned, key=lambda one: order[one.name])


# inversion check

@dataclasses.dataclass(frozen=True)
class Found:
    """A crossing to check, with what its fresh decks need."""

    table: tables.StageTable
    crossing: inversion.Crossing
    slew: float
    conventions: dict


@dataclasses.dataclass(frozen=True)
class FreshPoint:
    table: tables.StageTable
    vdd: float  # V
    temp: float  # C
    stop: float  # ns
    step: float  # ns


def fresh_points(found):
    """The fresh points of one crossing: a quarter of its bracket below and above the voltage, at every temperature
    of the table. Each takes the window of the slower bracket end and the step of the faster one, by the session's
    own rule from their delay plus slew."""
    table, crossing = found.table, found.crossing
    low, high = table.supplies.index(crossing.low), table.supplies.index(crossing.high)
    quarter = (crossing.high - crossing.low) / 4
    points = []
    for side, vdd in (("below", crossing.voltage - quarter), ("above", crossing.voltage + quarter)):
        for column, temp in enumerate(table.temperatures):
            scales = [table.delay[row][column] + table.transition[row][column] for row in (low, high)]
            ramp_ns = ramp(found.slew, found.conventions, table.edge)
            points.append((side, FreshPoint(table, vdd, temp, START + ramp_ns + 4 * max(scales),
                                            session.STEP_FRACTION * min(scales))))
    return points


def fresh_delay(job, plan, point, folder):
    """Delay in ns of one fresh point, from a deck of its own in its own ngspice process, its window doubled at most
    twice until the far end crosses."""
    table = point.table
    cell = next(cell for cell in job.cells if cell.name == table.cell)
    corner = Corner(f"{job.configuration.section} {point.vdd:.4f} V {point.temp:g} C", job.configuration.section,
                    point.vdd, point.temp)
    one = stages.StageSession(cell, plan.ladders[table.ladder], plan.coefficients, plan.receiver, job.configuration,
                              plan.corners, plan.sweep.slew, job.conventions, folder)
    one.folder.mkdir(parents=True, exist_ok=True)
    arc = next(arc for arc in cell.arcs if arc.pin == table.pin)
    stage_point = StagePoint(corner.name, table.ladder, table.pin, table.side, table.edge, plan.sweep.slew)
    deck = one.folder / "point.sp"
    stop = point.stop
    for _ in range(session.DOUBLINGS + 1):
        deck.write_text(one.fresh_deck(corner, arc, side_levels(table.side), stage_point, stop, point.step))
        values, failed = ngspice.measures(ngspice.batch(deck, one.folder))
        if {"delay", "transition"} <= set(values):
            return values["delay"] * 1e9
        stop *= 2
    raise SweepError(f"fresh deck at {stage_point} ({point.vdd:.4f} V): the far end did not cross within "
                     f"{stop / 2:.4g} ns after {session.DOUBLINGS} doublings ({', '.join(failed) or 'no value'})")


def check(job, plan, chosen, folder, jobs):
    """[result] of every chosen crossing, each judged by the least-squares slopes of its fresh decks: the one below
    must have the sign of the bracket's lower end and the one above the sign of its upper end."""
    work = [(index, side, point) for index, found in enumerate(chosen)
            for side, point in fresh_points(found)]
    if not work:
        return []
    progress = runs.Progress("inversion check", len(work))
    progress(0)
    delays, done = {}, 0
    with ngspice.worker_pool(jobs) as pool:
        futures = {pool.submit(fresh_delay, job, plan, point,
                               Path(folder) / f"{index:03d}" / f"{side}_{point.temp:g}C"): (index, side, point)
                   for index, side, point in work}
        for future in concurrent.futures.as_completed(futures):
            index, side, point = futures[future]
            delays[index, side, point.temp] = future.result()
            done += 1
            progress(done)
    results = []
    for index, found in enumerate(chosen):
        table, crossing = found.table, found.crossing
        result = {"cell": table.cell, "pin": table.pin, "side": table.side, "edge": table.edge,
                  "output_edge": table.output_edge, "ladder": table.ladder, "voltage": crossing.voltage,
                  "low": crossing.low, "high": crossing.high, "slope_low": crossing.slope_low,
                  "slope_high": crossing.slope_high}
        agrees = True
        for side, bracket_end in (("below", crossing.slope_low), ("above", crossing.slope_high)):
            quarter = (crossing.high - crossing.low) / 4
            vdd = crossing.voltage - quarter if side == "below" else crossing.voltage + quarter
            found_delays = [delays[index, side, temp] for temp in table.temperatures]
            fresh_slope = inversion.slope(table.temperatures, found_delays)
            result[side] = {"vdd": vdd, "delays": found_delays, "slope": fresh_slope}
            agrees = agrees and inversion.sense(fresh_slope) == inversion.sense(bracket_end)
        result["agrees"] = agrees
        results.append(result)
    return results


def every_crossing(job, plan, found_tables):
    """Every crossing of every table, in the run's order."""
    return [Found(table, crossing, plan.sweep.slew, job.conventions)
            for cell in found_tables.values() for table in cell.values()
            for crossing in inversion.inversion(table).crossings]


def ci_selection(crossings_found, ladder=CI_LADDER):
    """The first crossing on ladder of each output edge, in the run's order."""
    chosen = {}
    for found in crossings_found:
        if found.table.ladder == ladder:
            chosen.setdefault(found.table.output_edge, found)
    return list(chosen.values())


def describe(result):
    side = f" side {result['side']}" if result["side"] != "-" else ""
    below, above = result["below"], result["above"]
    return (f"{result['cell']} {result['pin']} {result['edge']}{side} on {result['ladder']}: V_inv "
            f"{result['voltage']:.4f} V in {result['low']:.2f} to {result['high']:.2f} V, slopes "
            f"{result['slope_low'] * 1e3:.4g} and {result['slope_high'] * 1e3:.4g} ps/C; fresh decks "
            f"{below['slope'] * 1e3:.4g} ps/C at {below['vdd']:.4f} V and {above['slope'] * 1e3:.4g} ps/C at "
            f"{above['vdd']:.4f} V, " + ("signs agree" if result["agrees"] else "SIGNS DISAGREE"))


def checked(job, plan, folder, chosen, jobs):
    """Check the chosen crossings in a folder of their own under folder, and write the results beside it."""
    started = time.monotonic()
    work = Path(folder) / "inversions"
    if work.exists():
        shutil.rmtree(work)
    results = check(job, plan, chosen, work, jobs)
    staged = Path(folder) / (CHECKS + ".new")
    staged.write_text(json.dumps({"date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)),
                                  "workers": jobs, "seconds": round(time.monotonic() - started, 1),
                                  "checked": results}, indent=1) + "\n")
    staged.replace(Path(folder) / CHECKS)
    for result in results:
        print(f"  {describe(result)}", flush=True)
    return results


# commands

def command(arguments):
    """Run every stage session of the job, or reuse the finished run of its key; with --check-inversions, check every
    inversion of the run by fresh decks."""
    job, plan = prepare(arguments.config, arguments.cells, arguments.ladders, arguments.sample, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    folder = runs.RunFolder(job.build, job.key)
    reuse = job.state()[0] != "none" and not arguments.fresh
    seconds = ladder_seconds()
    planned = longest_first(sessions(job, plan, job.folder if reuse else folder.work), seconds)
    if arguments.dry_run:
        return runner.dry_run(job, [(one.name, one.planned()) for one in planned], reuse, jobs)
    runner.require_tools()
    with folder.acquire("clvtbench sweep"):
        if reuse:
            path, summary = job.finished()
            found_tables = read_run(job, plan, path)
            print(f"sweep {job.key}, finished {summary.get('finished', '?')}, reused; no session runs", flush=True)
            if arguments.check_inversions:
                results = checked(job, plan, path, every_crossing(job, plan, found_tables), jobs)
                return report_checks(results)
            return 0

        work = folder.start()
        for one in planned:
            one.progress = runs.Progress(one.name, one.planned())
        scope = "every stage" if not job.subset else f"{len(job.stages)} stages"
        print(f"sweep {job.key}: {scope}, {len(planned)} sessions on {jobs} workers, longest first", flush=True)
        started = time.monotonic()
        failures = run_sessions(job, plan, planned, work, jobs)
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        if failures:
            print(f"error: the sweep failed; its sessions' logs are in {os.path.relpath(work)}, and the last "
                  "finished run is as it was", file=sys.stderr)
            return 1
        wall = round(time.monotonic() - started, 1)
        summary = job.summary() | {
            "subset": job.subset, "date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)),
            "workers": jobs, "wall_seconds": wall, "ladder_seconds": seconds,
            "sessions": [json.loads(one.summary_path.read_text()) for one in planned]}
        path = folder.finish(summary)
        print(f"sweep {job.key}: {len(planned)} sessions in {wall:.0f} s", flush=True)

        # the finished run is kept whatever its check finds
        if arguments.check_inversions:
            results = checked(job, plan, path, every_crossing(job, plan, read_run(job, plan, path)), jobs)
            return report_checks(results)
    return 0


def report_checks(results):
    """Exit status of a sweep whose inversions were checked: 1 where any fresh deck disagrees."""
    disagree = [result for result in results if not result["agrees"]]
    print(f"{len(results)} inversions checked by fresh decks, {len(disagree)} with a slope sign that disagrees")
    for result in disagree:
        print(f"error: {describe(result)}", file=sys.stderr)
    return 1 if disagree else 0


def check_command(arguments):
    """The CI check of signoff: one crossing of each output edge on l200 in the finished sample run, by fresh decks.
    It prints the count checked and the count of sign mismatches."""
    job, plan = prepare(arguments.config, sample=True, build=arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    runner.require_tools()
    with runs.RunFolder(job.build, job.key).acquire("clvtbench inversion-check", shared=True):
        path, _ = job.finished()
        found_tables = read_run(job, plan, path)
    chosen = ci_selection(every_crossing(job, plan, found_tables))
    with tempfile.TemporaryDirectory(prefix="clvtbench-inversions-") as folder:
        results = check(job, plan, chosen, folder, jobs)
    for result in results:
        print(describe(result), file=sys.stderr)
    print(f"sign_mismatches = {sum(not result['agrees'] for result in results)}")
    print(f"checked = {len(results)}")
    return 0
