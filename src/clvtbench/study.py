"""The step study: the largest maximum step whose delay and transition stay close to a run at a quarter of it."""

import dataclasses
import datetime
import json
import os
import sys
from fractions import Fraction
from pathlib import Path

from . import config, ngspice, runner, runs, session, tables
from .errors import BenchError

CANDIDATES = (Fraction(1, 25), Fraction(1, 50), Fraction(1, 100), Fraction(1, 200))
RELATIVE = 5e-4  # 0.05 %
ABSOLUTE = 1e-4  # ns, 0.1 ps
REPORT = config.ROOT / "reports" / "step-study.md"


class StudyError(BenchError, RuntimeError):
    pass


def study_corners(corners, section):
    """The corners of the lowest and the highest supply in the configuration's model section, the first of each where
    two share it. One session serves one section, and the step follows the same rule in every section."""
    own = [corner for corner in corners if corner.section == section]
    if not own:
        raise StudyError(f"no corner in model section {section}")
    lowest = min(own, key=lambda corner: corner.vdd)
    highest = max(own, key=lambda corner: corner.vdd)
    return [lowest] if lowest == highest else [lowest, highest]


def excess(row, reference):
    """(worst share of the bound, key) over delay and transition: 1 is exactly at 0.05 % or 0.1 ps, the larger."""
    worst = (0.0, "delay")
    for key in ("delay", "transition"):
        bound = max(RELATIVE * abs(reference[key]), ABSOLUTE)
        share = abs(row[key] - reference[key]) / bound
        if share != share:
            raise StudyError(f"{key} is not a number at {reference}")
        worst = max(worst, (share, key))
    return worst


def compare(rows, reference):
    """(share, key, point) of the worst table corner of rows against reference, over every point of reference."""
    if set(rows) != set(reference):
        raise StudyError("the two runs did not measure the same points")
    worst = None
    for point, values in reference.items():
        share, key = excess(rows[point], values)
        if worst is None or share > worst[0]:
            worst = (share, key, point)
    if worst is None:
        raise StudyError("no point to compare")
    return worst


def choose(worst):
    """(share, met): the largest candidate whose worst table corner is within the bound, and True. Where none is,
    the candidate whose worst over every point is smallest, and False."""
    if not worst:
        raise StudyError("no candidate was judged")
    passing = [fraction for fraction, ((share, *_), _) in worst.items() if share <= 1]
    if passing:
        return max(passing), True
    return min(worst, key=lambda fraction: (worst[fraction][1][0], -fraction)), False


def corner_rows(rows, slews, loads):
    """The rows at the table corners: fastest and slowest slew and load."""
    return {point: row for point, row in rows.items()
            if point.slew in (slews[0], slews[-1]) and point.load in (loads[0], loads[-1])}


@dataclasses.dataclass
class Result:
    cell: str
    fraction: object  # a Fraction, or None for the window over STEPS at every point
    rows: dict  # every point
    simulations: int
    seconds: float


def study_session(job, folder, cell, fraction, corners):
    """The session of one cell at one share, or at the window over STEPS where fraction is None."""
    name = "window" if fraction is None else f"{fraction.numerator}-{fraction.denominator}"
    one = session.NldmSession(cell, job.configuration, corners, job.grid, job.conventions, folder / name)
    one.share = fraction
    one.step_fraction = None if fraction is None else float(fraction)
    return one


def plan(job, folder):
    """(corners, sessions): every cell at every candidate, its quarter and the window over STEPS."""
    corners = study_corners(job.corners, job.configuration.section)
    fractions = sorted(set(CANDIDATES) | {fraction / 4 for fraction in CANDIDATES}, reverse=True)
    return corners, [study_session(job, folder, cell, fraction, corners)
                     for cell in job.cells for fraction in [None, *fractions]]


def measure(job, one, reuse=False):
    """The result of one session, run afresh or, with reuse, read back from an earlier run's folder."""
    if not reuse:
        one.run()
    rows = tables.read_timing(one.results, one.plan(), job.conventions, one.cell.max_load, one.corners)
    try:
        summary = json.loads(one.summary_path.read_text())
        simulations, seconds = summary["simulations"], summary["wall_seconds"] - summary["load_seconds"]
    except (OSError, ValueError, KeyError) as error:
        raise StudyError(f"{one.summary_path} cannot be read: {error!r}") from None
    return Result(one.cell.name, one.share, rows, simulations, seconds)


def label(one):
    return f"{one.cell.name} {'window' if one.share is None else f'1/{one.share.denominator}'}"


def run(job, planned, jobs, reuse=False):
    """Every session of the plan on a pool of workers, the longest first."""
    if not reuse:
        for one in planned:
            one.progress = runs.Progress(label(one), one.planned())
    with ngspice.worker_pool(jobs) as pool:
        futures = [pool.submit(measure, job, one, reuse) for one in runner.longest_first(planned)]
        return [future.result() for future in futures]


def judge(results, grid):
    """{candidate: ((share, key, cell, point) at the table corners, the same over every point)}, each the worst over
    every cell against the candidate's quarter."""
    found = {(result.cell, result.fraction): result for result in results}
    worst = {}
    for candidate in CANDIDATES:
        for cell in sorted({result.cell for result in results}):
            rows, reference = found[cell, candidate].rows, found[cell, candidate / 4].rows
            at_corners = compare(corner_rows(rows, grid.slews, grid.loads[cell]),
                                 corner_rows(reference, grid.slews, grid.loads[cell]))
            anywhere = compare(rows, reference)
            previous = worst.get(candidate, ((-1.0,), (-1.0,)))
            worst[candidate] = (max(previous[0], (*at_corners[:2], cell, at_corners[2]), key=lambda item: item[0]),
                                max(previous[1], (*anywhere[:2], cell, anywhere[2]), key=lambda item: item[0]))
    return worst


def render(job, corners, results, worst, chosen, met):
    per_simulation = {}
    for result in results:
        seconds, count = per_simulation.get(result.fraction, (0.0, 0))
        per_simulation[result.fraction] = (seconds + result.seconds, count + result.simulations)

    def cost(fraction):
        seconds, count = per_simulation[fraction]
        return f"{seconds / count * 1e3:.0f} ms"

    lines = [
        "# Step study",
        "",
        f"Generated by `clvtbench step-study` on {datetime.date.today().isoformat()} from run {job.key} "
        f"(build/runs/{job.key}). Do not edit.",
        "",
        "Each point's maximum step is a share of the delay plus slew of its faster neighbour of the same arc, side "
        f"state and edge. The first point of each such block has no neighbour and takes its window over {session.STEPS}. "
        "The study runs every cell at the table corners (fastest and slowest slew and load) at "
        f"{' and '.join(f'{corner.name} ({corner.vdd:.2f} V)' for corner in corners)}, the corners of lowest and "
        "highest supply, with every arc, side state and edge, and compares each candidate share with a run at a "
        "quarter of it. The largest share whose delay and transition at every table corner stay within 0.05 % or "
        "0.1 ps of the quarter run, whichever is larger, is chosen. The sessions run the whole grid, so that every "
        "point has the neighbour it has in a run, and the worst over every point is given beside the corners.",
        "",
        "| share of the neighbour's delay plus slew | worst table corner against a quarter of it | at | "
        "worst over every point | at | time per simulation |",
        "|---|---|---|---|---|---|",
    ]
    for candidate in CANDIDATES:
        (share, key, cell, point), (every, every_key, every_cell, every_point) = worst[candidate]
        lines.append(f"| 1/{candidate.denominator} | {share:.0%} of the bound ({key}) | {cell} {point} | "
                     f"{every:.0%} ({every_key}) | {every_cell} {every_point} | {cost(candidate)} |")
    if not met:
        (share, key, cell, point), (every, *_) = worst[chosen]
        lines += [
            "",
            "No candidate keeps every table corner within the bound, so the share whose worst over every point is "
            f"smallest is taken, and the miss stands in signoff/pending. At 1/{chosen.denominator} the worst table corner "
            f"is {share:.0%} of the bound ({key} of {cell} at {point}). Where the remaining misses sit at heavy loads, "
            "the delay there moves by up to about a picosecond in both directions as the step shrinks, which is the "
            "precision that ngspice's reltol of the configuration allows there, not an error that a smaller step "
            "removes. The table below gives that corner at every share.",
            "",
            "| share | delay | transition | maximum step |",
            "|---|---|---|---|",
        ]
        for result in sorted(results, key=lambda result: (result.fraction is None, -(result.fraction or 0))):
            if result.cell == cell:
                row = result.rows[point]
                label = f"window over {session.STEPS}" if result.fraction is None else f"1/{result.fraction.denominator}"
                lines.append(f"| {label} | {row['delay'] * 1e3:.3f} ps | {row['transition'] * 1e3:.3f} ps | "
                             f"{row['step'] * 1e3:.3f} ps |")
    lines += [
        "",
        f"Chosen: 1/{chosen.denominator}. At every point, the window over {session.STEPS} took {cost(None)} a simulation "
        f"in the same study, and 1/{chosen.denominator} took {cost(chosen)}. Times are wall time less the model file "
        "load over the simulations of each session, with sessions running side by side.",
    ]
    return "\n".join(lines) + "\n"


def chosen_in_report(path=REPORT):
    """The share that the committed report chose."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("Chosen: 1/"):
            return Fraction(1, int(line.split("1/", 1)[1].split(".", 1)[0]))
    raise StudyError(f"{path} names no chosen share")


def command(arguments):
    """Run or, with --reuse, read back the study, write its report, and exit 1 when no share met the bound."""
    job = runner.prepare("step-study", build=arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    corners, planned = plan(job, job.folder if arguments.reuse else job.work)
    if arguments.dry_run:
        return runner.dry_run(job, [(label(one), one.planned()) for one in runner.longest_first(planned)],
                              arguments.reuse, jobs)
    folder, work = runner.report_folder(job, arguments.reuse, "clvtbench step-study")
    with folder:
        results = run(job, planned, jobs, arguments.reuse)
        worst = judge(results, job.grid)
        chosen, met = choose(worst)
        text = render(job, corners, results, worst, chosen, met)
        if work == folder.work:
            folder.finish(job.summary() | {"chosen": str(chosen), "met": met,
                                           "worst": {str(fraction): corner[0] for fraction, (corner, _) in worst.items()}})
    Path(arguments.out).write_text(text)
    print(text, end="")
    if chosen != Fraction(session.STEP_FRACTION).limit_denominator(1000):
        print(f"note: session.STEP_FRACTION is {session.STEP_FRACTION}, the study chose 1/{chosen.denominator}")
    if not met:
        print("error: no candidate share met the bound at every table corner; the miss belongs in signoff/pending",
              file=sys.stderr)
        return 1
    return 0
