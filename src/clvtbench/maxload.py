"""max_load of a cell from its own load sweep at tt_025C_1v80 with a 1.5 ns input."""

import concurrent.futures
import dataclasses
import decimal
import math
import os
import sys
from pathlib import Path

from . import config, kit, ngspice, runner, runs, session, tables
from .errors import BenchError

CORNER = "tt_025C_1v80"
SLEW = 1.5  # ns
LIMIT = 1.5  # ns, output transition
# Loads run 24 a decade. The transition is close to linear in load, so the
# interpolation in log(load) lands low by up to (ln ratio)^2 / 8: about 0.1% here,
# but 1% at 8 a decade, which is enough to round inv_4 down from 0.56 to 0.55.
SWEEP = (0.005, 5.0, 73)  # pF, first and last load and points


class MaxLoadError(BenchError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pick:
    max_load: float  # pF, rounded down
    crossing: float  # pF, before rounding
    below: tuple  # (load in pF, worst transition in ns), the last load within the limit
    above: tuple  # the first load past it


def round_down(value, digits=2):
    """value rounded down to digits significant digits, for example 0.07291 to 0.072."""
    exact = decimal.Decimal(repr(value))
    quantum = decimal.Decimal(1).scaleb(exact.adjusted() - digits + 1)
    return float(exact.quantize(quantum, rounding=decimal.ROUND_FLOOR))


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf


def worst_transitions(rows):
    """{load: largest transition over every arc, side state and input edge}, in rising order of load."""
    if not rows:
        raise MaxLoadError("no rows")
    for key in ("corner", "slew"):
        values = {row[key] for row in rows}
        if len(values) != 1:
            raise MaxLoadError(f"rows of more than one {key}: {', '.join(sorted(map(str, values)))}")

    worst, transitions = {}, {}
    for row in rows:
        where = f"{row['pin']} {row['edge']} side {row['side']} load {row['load']!r} pF"
        if not _positive(row["load"]):
            raise MaxLoadError(f"{where}: load is not a positive number of pF")
        if not _positive(row["transition"]):
            raise MaxLoadError(f"{where}: transition {row['transition']!r} is not a positive number of ns")
        transitions.setdefault(row["load"], set()).add((row["pin"], row["side"], row["edge"]))
        worst[row["load"]] = max(worst.get(row["load"], 0.0), row["transition"])

    # every load must hold the same transitions, so that a missing row cannot hide the slowest
    expected = set().union(*transitions.values())
    for load, found in transitions.items():
        if found != expected:
            pin, side, edge = sorted(expected - found)[0]
            raise MaxLoadError(f"no row of {pin} {edge} side {side} at load {load:g} pF")
    return dict(sorted(worst.items()))


def pick(rows, limit=LIMIT):
    """The largest load at which every row's transition is within limit, from rows of one corner and slew."""
    worst = worst_transitions(rows)
    loads = list(worst)
    if len(loads) < 2:
        raise MaxLoadError(f"a sweep needs two loads or more, not {len(loads)}")
    if worst[loads[0]] > limit:
        raise MaxLoadError(f"the lightest load {loads[0]:g} pF already has a transition of {worst[loads[0]]:.4g} ns, "
                           f"over the limit of {limit:g} ns: start the sweep lower")
    above = next((index for index, load in enumerate(loads) if worst[load] > limit), None)
    if above is None:
        raise MaxLoadError(f"the heaviest load {loads[-1]:g} pF has a worst transition of {worst[loads[-1]]:.4g} ns, "
                           f"within the limit of {limit:g} ns: end the sweep higher")

    # linear in log(load) between the bracketing loads
    low, high = loads[above - 1], loads[above]
    fraction = (limit - worst[low]) / (worst[high] - worst[low])
    crossing = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    return Pick(round_down(crossing), crossing, (low, worst[low]), (high, worst[high]))


def sweep_session(cell, folder, loads=None, configuration=None, conventions=None):
    """The session of cell's load sweep at CORNER and SLEW, under folder."""
    loads = tuple(loads or config.geometric(*SWEEP))
    corner = next((corner for corner in config.corners() if corner.name == CORNER), None)
    if corner is None:
        raise config.ConfigError(f"no corner {CORNER} in {config.CONFIGS / 'corners.toml'}")
    grid = config.Grid(slews=(SLEW,), loads={cell.name: loads}, first_window=config.grid([]).first_window)
    return session.NldmSession(cell, configuration or config.configuration(), [corner], grid,
                               conventions or kit.conventions(), Path(folder))


def measure(one):
    """Run one cell's load sweep and pick its max_load from the rows read back."""
    one.run()
    rows = tables.read_timing(one.results, one.plan(), one.conventions, one.cell.max_load, one.corners)
    return pick(list(rows.values()))


def mismatch(cell, result):
    """Why the configured max_load is not the measured one, or None when they are equal."""
    if math.isclose(result.max_load, cell.max_load, rel_tol=1e-9):
        return None
    return (f"{cell.name}: max_load is {cell.max_load:g} pF in {config.CONFIGS.name}/cells.toml, but measures "
            f"{result.max_load:g} pF")


def summary_line(cell, result):
    """The measured and configured max_load of cell, with the two loads that bracket its crossing."""
    return (f"{cell.name}: measured {result.max_load:g} pF, configured {cell.max_load:g} pF, difference "
            f"{result.max_load - cell.max_load:+.2g} pF (crossing {result.crossing:.4g} pF, worst transition "
            f"{result.below[1]:.4g} ns at {result.below[0]:g} pF, {result.above[1]:.4g} ns at {result.above[0]:g} pF)")


def command(arguments):
    """Measure every named cell in the run folder of max-load. Exits 1 when a cell fails or its configured max_load
    is not the measured one."""
    job = runner.prepare("max-load", cells=arguments.cells or None, build=arguments.build)
    jobs = arguments.jobs or min(len(job.cells), len(os.sched_getaffinity(0)))
    first, last, points = SWEEP
    planned = [sweep_session(cell, job.work, None, job.configuration, job.conventions) for cell in job.cells]
    if arguments.dry_run:
        return runner.dry_run(job, [(f"{one.cell.name} at {CORNER}", one.planned()) for one in planned], False, jobs)
    folder, work = runner.report_folder(job, False, "clvtbench max-load")
    with folder:
        print(f"max_load of {len(job.cells)} cells at {CORNER}, {SLEW:g} ns input, {LIMIT:g} ns limit, "
              f"{points} loads from {first:g} to {last:g} pF, {jobs} workers", flush=True)

        # one ngspice process per cell
        failures, found = [], {}
        with ngspice.worker_pool(jobs) as pool:
            for one in planned:
                one.progress = runs.Progress(f"{one.cell.name} at {CORNER}", one.planned())
            futures = {pool.submit(measure, one): one.cell for one in planned}
            for future in concurrent.futures.as_completed(futures):
                cell = futures[future]
                try:
                    result = future.result()
                except Exception as error:  # every failure is reported, and the command fails
                    failures.append(f"{cell.name}: {error}")
                    continue
                found[cell.name] = result
                print(summary_line(cell, result), flush=True)
        if failures:
            for failure in failures:
                print(f"error: {failure}", file=sys.stderr)
            print(f"error: max-load failed; its sessions' logs are in {os.path.relpath(work)}", file=sys.stderr)
            return 1
        folder.finish(job.summary() | {"max_load": {name: dataclasses.asdict(result) for name, result in found.items()}})
    differences = [text for text in (mismatch(cell, found[cell.name]) for cell in job.cells) if text]
    for text in differences:
        print(f"error: {text}", file=sys.stderr)
    return 1 if differences else 0
