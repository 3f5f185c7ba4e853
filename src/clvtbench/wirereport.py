"""reports/wires.md: the layer's coefficients, each ladder in ngspice, the timed slowest stage point, the step check on
l900 and the budget of the stage sweep that these measurements give."""

import dataclasses
import datetime
import json
import os
import statistics
from fractions import Fraction
from pathlib import Path

from . import config, guard, ngspice, runner, runs, session, stages, study, tables, wires
from .errors import BenchError

REPORT = config.ROOT / "reports" / "wires.md"
TIMED_CELL = "sky130_fd_sc_hd__a21oi_1"
TIMED_PIN = "B1"
TIMED_LADDER = "l900c"
TIMED_POINTS = ((0.90, -40.0), (1.80, 25.0))
STEP_LADDER = "l900"
REPORT_TEMPERATURES = (-40.0, 25.0, 125.0)
BUDGET_WORKERS = (8, 2)


class WireReportError(BenchError, RuntimeError):
    pass


def timed_corners(section, sweep):
    """Every supply at -40 C, where the slowest point sits, then 25 C from the highest supply down to 1.80 V."""
    top = [vdd for vdd in sweep.supplies if vdd >= TIMED_POINTS[1][0]]
    return (stages.stage_corners(section, sweep.supplies, [TIMED_POINTS[0][1]])
            + stages.stage_corners(section, top, [TIMED_POINTS[1][1]]))


def schedule(costs, workers):
    """Wall time of sessions of the given costs on a pool of workers, each session taken in turn from the longest
    by the worker that is free first."""
    if workers < 1:
        raise WireReportError(f"a pool needs at least one worker, not {workers}")
    if any(not cost >= 0 for cost in costs):
        raise WireReportError(f"a session cost of {min(costs)} s")
    loads = [0.0] * workers
    for cost in sorted(costs, reverse=True):
        loads[loads.index(min(loads))] += cost
    return max(loads)


def budget(cell_list, ladder_names, point_seconds, load_seconds, conditions):
    """Stage sweep cost: ({ladder: points}, core seconds, {workers: wall seconds}, the longest session).

    Each stage is one session that loads the model file, scouts its first point, runs every point and one fresh
    deck, so it costs its points plus two at its ladder's time per point, plus the load."""
    sessions, points = [], {name: 0 for name in ladder_names}
    for cell in cell_list:
        combinations = sum(len(arc.sides) for arc in cell.arcs) * 2
        for name in ladder_names:
            if name not in point_seconds:
                raise WireReportError(f"no time per point measured on {name}")
            count = combinations * conditions
            points[name] += count
            sessions.append((load_seconds + (count + 2) * point_seconds[name], f"{cell.name} on {name}"))
    costs = [cost for cost, _ in sessions]
    return points, sum(costs), {workers: schedule(costs, workers) for workers in BUDGET_WORKERS}, max(sessions)


def slowest_row(rows, corner):
    """The row of the largest delay at one corner."""
    found = [row for point, row in rows.items() if point.corner == corner]
    if not found:
        raise WireReportError(f"no row at {corner}")
    return max(found, key=lambda row: row["delay"])


def step_check(rows, quarter):
    """{'slowest'|'fastest': (corner, worst share of the bound, key, point)}: every row at the corner of the largest
    and of the smallest slowest delay, against the run at a quarter of the step."""
    corners = sorted({point.corner for point in rows}, key=lambda corner: slowest_row(rows, corner)["delay"])
    found = {}
    for label, corner in (("fastest", corners[0]), ("slowest", corners[-1])):
        share, key, point = study.compare({point: row for point, row in rows.items() if point.corner == corner},
                                          {point: row for point, row in quarter.items() if point.corner == corner})
        found[label] = (corner, share, key, point)
    return found


@dataclasses.dataclass
class Measured:
    sweep: stages.Sweep
    layer: wires.Layer
    coefficients: tuple
    ladders: dict
    ladder_values: dict  # name: {temp: (ohm, F)}
    rows: dict  # ladder name or "quarter": {StagePoint: row}
    summaries: dict  # the same keys: the session's summary


def sessions(job, sweep, ladder_map, coefficients, receiver, folder):
    """The timed session on every ladder, and on the step check's ladder once more at a quarter of the step."""
    cell = config.cells(names=[TIMED_CELL])[0]
    corners = timed_corners(job.configuration.section, sweep)

    def stage(ladder, where):
        return stages.StageSession(cell, ladder, coefficients, receiver, job.configuration, corners, sweep.slew,
                                   job.conventions, folder / where, pins=[TIMED_PIN])

    found = {name: stage(ladder, "share") for name, ladder in ladder_map.items()}
    found["quarter"] = stage(ladder_map[STEP_LADDER], "quarter")
    found["quarter"].step_fraction, found["quarter"].steps = session.STEP_FRACTION / 4, session.STEPS * 4
    return found


@dataclasses.dataclass
class Plan:
    sweep: stages.Sweep
    layer: wires.Layer
    coefficients: tuple
    ladders: dict
    sessions: dict  # ladder name or "quarter": StageSession


def plan(job, folder):
    """The report's sessions in folder, from the configuration files that the job keyed. Nothing is written."""
    sweep = stages.sweep()
    ladder_map = wires.ladders()
    layers = {ladder.layer.name: ladder.layer for ladder in ladder_map.values()}
    if len(layers) != 1:
        raise WireReportError(f"the ladders are drawn in {', '.join(layers)}; the report covers one layer")
    layer = next(iter(layers.values()))
    model, *values = job.layers[layer.name]
    coefficients = None if values[0] is None else tuple(values)
    receiver = stages.receiver(sweep)
    return Plan(sweep, layer, coefficients, ladder_map,
                sessions(job, sweep, ladder_map, coefficients, receiver, folder))


def measure(job, found, folder, jobs, reuse=False):
    """Run the plan's sessions in folder or, with reuse, read back those of the finished run there."""
    sweep, ladder_map, layer, coefficients, planned = (found.sweep, found.ladders, found.layer, found.coefficients,
                                                       found.sessions)

    # each ladder alone at the report's temperatures
    values_path = folder / "ladders.json"
    if reuse:
        ladder_values = {name: {float(temp): tuple(pair) for temp, pair in values.items()}
                         for name, values in json.loads(values_path.read_text()).items()}
    else:
        (folder / "ladders").mkdir(parents=True, exist_ok=True)
        ladder_values = {name: {temp: guard.measure(name, ladder, coefficients, temp, folder / "ladders")
                                for temp in REPORT_TEMPERATURES} for name, ladder in ladder_map.items()}
        values_path.write_text(json.dumps(ladder_values, indent=1) + "\n")

        for name, one in planned.items():
            one.progress = runs.Progress(f"{one.name} ({name})" if name == "quarter" else one.name, one.planned())
        with ngspice.worker_pool(jobs) as pool:
            futures = [pool.submit(one.run) for one in planned.values()]
            for future in futures:
                future.result()

    rows, summaries = {}, {}
    for name, one in planned.items():
        rows[name] = tables.read_stage(one.results, one.plan(), job.conventions, one.capacitance(), one.corners)
        try:
            summaries[name] = json.loads(one.summary_path.read_text())
        except (OSError, ValueError) as error:
            raise WireReportError(f"{one.summary_path} cannot be read: {error}") from None
    return Measured(sweep, layer, coefficients, ladder_map, ladder_values, rows, summaries)


def hand_resistance(ladder, coefficients, temp):
    r_segment = wires.resistance(ladder.r_segment, *coefficients, temp) if coefficients else ladder.r_segment
    return ladder.segments * r_segment


def render(job, key, measured, cores, jobs):
    sweep, layer, coefficients = measured.sweep, measured.layer, measured.coefficients
    today = datetime.date.today().isoformat()
    lines = [
        "# Wire loads",
        "",
        f"Generated by `clvtbench wires-report` on {today} from run {key} (build/runs/{key}), on {cores} cores with "
        f"{jobs} sessions side by side. Do not edit.",
        "",
        "Every stage drives one of four RC ladders whose far end feeds the input of our inv_4. The ladders are "
        "generated from configs/ladders.toml into each session folder. Their resistors sit on a `.model` of our own "
        "that carries the kit's temperature coefficients with `tnom` set to the kit's reference temperature, because "
        "ngspice refers tc1 and tc2 to tnom and ignores the kit's tref.",
        "",
        "## Layer",
        "",
    ]
    if coefficients is None:
        lines += [f"The {layer.name} model {layer.model} carries no temperature coefficient, so the {layer.name} "
                  "resistance is held constant.", ""]
    else:
        tc1, tc2, tref = coefficients
        lines += ["| layer | kit model | tc1 (1/C) | tc2 (1/C^2) | reference temperature |", "|---|---|---|---|---|",
                  f"| {layer.name} | {layer.model} | {tc1:g} | {tc2:g} | {tref:g} C |", "",
                  f"These are read at run time from {layer.file}.", ""]

    # ladders
    lines += [
        "## Ladders",
        "",
        "Each ladder was simulated alone in this run, end to end at DC for its resistance and from its near end at "
        f"{guard.FREQUENCY / 1e3:g} kHz for its capacitance, with a coupled line's neighbour grounded at both ends. The hand "
        "value is N x R0 x (1 + tc1 dT + tc2 dT^2) and N x (C + coupling). The guard's error is the worse of -40 and "
        "125 C, as `clvtbench ladder-guard` computes it, against its limit of 0.1 %.",
        "",
        "| ladder | segments | R at -40 C | R at 25 C | R at 125 C | C | hand R at -40 / 25 / 125 C | hand C | "
        "guard R error | guard C error |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, ladder in measured.ladders.items():
        values = measured.ladder_values[name]
        figures = guard.figures(name, ladder, coefficients, values)
        hand = " / ".join(f"{hand_resistance(ladder, coefficients, temp):.2f}" for temp in REPORT_TEMPERATURES)
        lines.append(f"| {name} | {ladder.segments} | "
                     + " | ".join(f"{values[temp][0]:.2f} ohm" for temp in REPORT_TEMPERATURES)
                     + f" | {values[25.0][1] * 1e12:.4f} pF | {hand} ohm | {ladder.capacitance:.4f} pF | "
                     f"{figures[f'resistance_error_pct_{name}']:.2g} % | {figures[f'capacitance_error_pct_{name}']:.2g} % |")

    # timed points
    timed_rows = measured.rows[TIMED_LADDER]
    lines += [
        "",
        "## The slowest stage point",
        "",
        f"{TIMED_CELL} {TIMED_PIN} drives {TIMED_LADDER} in a stage session of every {TIMED_PIN} side state and edge, "
        f"with an input slew of {sweep.slew:g} ns, over every supply at -40 C and from {max(sweep.supplies):.2f} V "
        f"down to 1.80 V at 25 C. Each point's window is four times the delay plus slew of the same arc, side state "
        "and edge at the next higher supply, and its maximum step is "
        f"1/{Fraction(session.STEP_FRACTION).limit_denominator(1000).denominator} of that delay plus slew. The table "
        "gives the slowest side state and edge at each of the two points. Wall time is the point's own, with its "
        "doublings, while the other sessions of this report ran beside it. Peak memory is the ngspice process's "
        "high-water mark after the point.",
        "",
        "| supply | temperature | side state | input edge | delay | far-end slew | window | maximum step | "
        "time points | tries | wall time | peak memory |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for vdd, temp in TIMED_POINTS:
        row = slowest_row(timed_rows, stages.corner_name(job.configuration.section, vdd, temp))
        lines.append(f"| {vdd:.2f} V | {temp:g} C | {row['side']} | {row['edge']} | {row['delay']:.4g} ns | "
                     f"{row['transition']:.4g} ns | {row['window']:.4g} ns | {row['step']:.4g} ns | "
                     f"{int(row['timepoints'])} | {int(row['tries'])} | {row['seconds']:.2f} s | "
                     f"{row['peak_rss_kb'] / 1024:.1f} MB |")

    # cost per point
    point_seconds, load_seconds = {}, []
    lines += [
        "",
        "## Cost of a stage point",
        "",
        f"The same session ran on each ladder, the sessions side by side. Time per point is the mean over its "
        f"{len(timed_rows)} points.",
        "",
        "| ladder | points | time per point | time points per point | doubled points | model file load | "
        "peak memory |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in measured.ladders:
        rows, summary = measured.rows[name], measured.summaries[name]
        point_seconds[name] = statistics.fmean(row["seconds"] for row in rows.values())
        load_seconds.append(summary["load_seconds"])
        lines.append(f"| {name} | {len(rows)} | {point_seconds[name]:.3f} s | "
                     f"{statistics.fmean(row['timepoints'] for row in rows.values()):.0f} | "
                     f"{sum(row['tries'] > 1 for row in rows.values())} | {summary['load_seconds']:.1f} s | "
                     f"{max(row['peak_rss_kb'] for row in rows.values()) / 1024:.1f} MB |")

    # step check
    checked = step_check(measured.rows[STEP_LADDER], measured.rows["quarter"])
    lines += [
        "",
        "## Step on l900",
        "",
        f"The {STEP_LADDER} session ran once more with a quarter of the maximum step, at its first points a quarter "
        "of the window's share as well. Every side state and edge is compared at the session's slowest and fastest "
        "supply and temperature, taken as those whose slowest side state and edge has the largest and the smallest "
        f"delay, against the step study's bound of {study.RELATIVE:.2%} or {study.ABSOLUTE * 1e3:g} ps, whichever is "
        "larger.",
        "",
        "| point | worst against a quarter of the step | at |",
        "|---|---|---|",
    ]
    for label in ("slowest", "fastest"):
        corner, share, measure_key, point = checked[label]
        lines.append(f"| {label}, {corner} | {share:.0%} of the bound ({measure_key}) | {point} |")

    # budget
    cell_list = config.cells()
    conditions = len(sweep.supplies) * len(sweep.temperatures)
    load = statistics.fmean(load_seconds)
    points, core, wall, (longest, longest_name) = budget(cell_list, list(measured.ladders), point_seconds, load,
                                                         conditions)
    total = sum(points.values())
    lines += [
        "",
        "## Budget of the stage sweep",
        "",
        f"The sweep runs {len(cell_list)} cells with all their side states "
        f"({sum(len(arc.sides) for cell in cell_list for arc in cell.arcs) * 2} arc, edge and side combinations), "
        f"{len(measured.ladders)} ladders and {len(sweep.supplies)} supplies by {len(sweep.temperatures)} temperatures, "
        f"{total:,} points in one session per stage. Each session costs its points at its ladder's time per point "
        f"above, two more for its scout and fresh deck, and {load:.1f} s to load the model file. Sessions are taken "
        "longest first by the worker that is free first.",
        "",
        "| ladder | points | core time |",
        "|---|---|---|",
    ]
    for name in measured.ladders:
        lines.append(f"| {name} | {points[name]:,} | {points[name] * point_seconds[name] / 60:.0f} min |")
    closing = (f"Core time is {core / 3600:.2f} h. The wall time is {wall[8] / 60:.0f} min on 8 cores and "
               f"{wall[2] / 60:.0f} min on 2 cores. The longest session is {longest_name} at {longest / 60:.0f} min, "
               "which no number of cores shortens.")
    return "\n".join([*lines, "", closing, ""])


def command(arguments):
    """Run or, with --reuse, read back the report's sessions and write the report."""
    job = runner.prepare("wires", build=arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    cores = len(os.sched_getaffinity(0))
    found = plan(job, job.folder if arguments.reuse else job.work)
    if arguments.dry_run:
        return runner.dry_run(job, [(f"{one.name} ({name})" if name == "quarter" else one.name, one.planned())
                                    for name, one in found.sessions.items()], arguments.reuse, jobs)
    folder, work = runner.report_folder(job, arguments.reuse, "clvtbench wires-report")
    with folder:
        if not arguments.reuse:
            (work / "machine.json").write_text(json.dumps({"cores": cores, "workers": jobs}) + "\n")
        try:
            machine = json.loads((work / "machine.json").read_text())
        except (OSError, ValueError) as error:
            raise WireReportError(f"{work / 'machine.json'} cannot be read: {error}") from None
        measured = measure(job, found, work, jobs, arguments.reuse)
        text = render(job, folder.key, measured, machine["cores"], machine["workers"])
        if work == folder.work:
            folder.finish(job.summary() | {"date": datetime.date.today().isoformat()} | machine)
    Path(arguments.out).write_text(text)
    print(text, end="")
    return 0
