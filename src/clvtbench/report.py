"""The cells report, from a run's summary and signoff's report.json."""

import json
import os
from pathlib import Path

from . import kitcompare
from .errors import BenchError


class ReportError(BenchError, ValueError):
    pass


def _load(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}") from None


def judged_as(corner):
    """The name under which signoff judges a corner's tables: its use case's, where a use-case Liberty holds them."""
    return corner.get("use_case") or corner["name"]


def corner_rows(signoff, corners):
    """Per corner: (kit median in % or None where the kit ships no table, arcs items judged, passed)."""
    try:
        checks = signoff["checks"]
        figures = signoff["figures"]
        items = checks["arcs"]["items"]
        reference_notes = " ".join(checks["reference"].get("notes", []))
    except (KeyError, TypeError) as error:
        raise ReportError(f"signoff's report has no {error}") from None
    rows = {}
    for corner in corners:
        judged = [item for item in items if item["name"].split("/")[1:2] == [judged_as(corner)]]
        if not judged:
            raise ReportError(f"signoff's report judged no arc at {judged_as(corner)}")
        key = f"kit_median_error_{corner['name']}_plain_pct"
        if corner.get("kit_reference"):
            if key not in figures:
                raise ReportError(f"signoff's report has no {key}")
            median = figures[key]
        elif judged_as(corner) in reference_notes:
            median = None
        else:
            raise ReportError(f"signoff's report neither compares {judged_as(corner)} nor says why not")
        passed = sum(item["status"] == "pass" for item in judged)
        rows[corner["name"]] = (median, len(judged), passed)
    return rows


def between_points(signoff, corners):
    """Per corner: (share of the bound, item name, text) of signoff's worst delay or slew item between grid points.

    Where signoff gives a range of ngspice values over side states, a delay is taken against the slowest, as a
    delay must be that state's, and a slew against the nearer end of the range, or as exact inside it. The bound is
    5 % or 2 ps, the larger."""
    try:
        worst = {}
        for item in signoff["checks"]["arcs"]["items"]:
            fields = item["name"].split("/")
            if fields[-1] != "between" or fields[2] not in ("delay", "slew"):
                continue
            values, table = [float(value) for value in item["ngspice_ps"]], float(item["table_ps"])
            if fields[2] == "delay":
                truth = max(values)
            else:
                truth = min(max(table, min(values)), max(values))
            share = abs(table - truth) / max(0.05 * abs(truth), 2.0)
            if fields[1] not in worst or share > worst[fields[1]][0]:
                worst[fields[1]] = (share, item["name"], item["text"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ReportError(f"signoff's between-point items cannot be read: {error!r}") from None
    for corner in corners:
        if judged_as(corner) not in worst:
            raise ReportError(f"signoff's report has no item between grid points at {judged_as(corner)}")
    return {corner["name"]: worst[judged_as(corner)] for corner in corners}


def index_lines(indices):
    """The table index of each cell: {cell: (slews, loads, added slews, added loads)}, ns and pF."""
    lines = ["", "## Table index", "",
             "Every cell's slew index starts from the same base, geometric from 10 ps to 1.5 ns with every interval "
             "over 0.2 ns split evenly, and its load index from eight points geometric from 0.5 fF to its max_load. "
             "A cell adds points inside these where its tables bend between the base points.", "",
             "| cell | slews | loads | added slews (ns) | added loads (fF) |", "|---|---|---|---|---|"]
    for cell, (slews, loads, added_slews, added_loads) in indices.items():
        lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {len(slews)} | {len(loads)} "
                     f"| {', '.join(f'{slew:g}' for slew in added_slews) or 'none'} "
                     f"| {', '.join(f'{load * 1e3:.4g}' for load in added_loads) or 'none'} |")
    return lines


def between_lines(check, judged, corners):
    """The check between index points: its run summary and {corner or use case: [judged entries]} of its
    between.json. Every corner must be judged there, and a use case that is is given after the corners."""
    missing = [key for key in ("key", "finished", "fractions", "workers", "wall_seconds", "sessions") if key not in check]
    if missing:
        raise ReportError(f"the summary of the check between index points has no {', '.join(missing)}")
    simulations = sum(one.get("simulations", 0) for one in check["sessions"])
    shares = ", ".join(f"{share:g}" for share in check["fractions"])
    lines = ["", "## Between index points", "",
             f"Run {check['key']}, finished {check['finished']}, ran every cell at every corner at points between "
             f"its table's index points, {simulations:,} simulations in {check['wall_seconds'] / 60:.1f} min on "
             f"{check['workers']} workers. Each index line of either axis is judged at {shares} of every interval "
             "of the other axis, and each block of the index at its centre. OpenSTA reads the Liberty at each "
             "point, and every timing group is held to ngspice in its own side states within 5 % or 2 ps, the larger. "
             "A use case's Liberty is judged at its four unseen points, where `set_pvt` scales its tables, over its "
             "index up to its slew cap.",
             "", "| Liberty | values judged | past the bound | worst | at |", "|---|---|---|---|---|"]
    names = [corner["name"] for corner in corners]
    names += [name for name in judged if name not in names]
    for name in names:
        items = judged.get(name)
        if not items:
            raise ReportError(f"the check between index points judged nothing at {name}")
        worst = max(items, key=lambda item: item["share"])
        group = f"{worst['pin']} when {worst['when']}" if worst["when"] else worst["pin"]
        lines.append(f"| {name} | {len(items):,} | {sum(item['share'] > 1 for item in items)} "
                     f"| {worst['share']:.0%} | {worst['cell'].removeprefix('sky130_fd_sc_hd__')} {group} "
                     f"{worst['kind']} at {worst['slew']:g} ns and {worst['load'] * 1e3:.4g} fF, "
                     f"{worst['vdd']:.2f} V and {worst['temp']:g} C "
                     f"({worst['sta'] * 1e3:.2f} ps in the Liberty, {worst['ngspice'] * 1e3:.2f} ps in ngspice) |")
    cells = list(dict.fromkeys(item["cell"] for items in judged.values() for item in items))
    lines += ["", "The worst share of the bound of each cell in each Liberty:", "",
              "| cell | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for cell in cells:
        shares = [max((item["share"] for item in judged[name] if item["cell"] == cell), default=None)
                  for name in names]
        lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | "
                     + " | ".join("left out" if share is None else f"{share:.0%}" for share in shares) + " |")
    return lines


def render(run, signoff, corners, compared=(), extra=()):
    """The report's text; compared holds the Markdown lines of each corner compared entry by entry, and extra those
    of the table index and the check between index points."""
    missing = [key for key in ("key", "finished", "configuration", "models", "model_files", "cores", "workers",
                               "sessions", "wall_seconds") if key not in run]
    if missing:
        raise ReportError(f"the run summary has no {', '.join(missing)}")
    rows = corner_rows(signoff, corners)
    between = between_points(signoff, corners)
    cells = ", ".join(dict.fromkeys(one["cell"].removeprefix("sky130_fd_sc_hd__") for one in run["sessions"]))
    lines = [
        f"# Cells: {cells}",
        "",
        f"Generated by `clvtbench report` from run {run['key']}, finished {run['finished']}, "
        f"on {run['cores']} cores with {run['workers']} workers, and from the report of "
        f"`signoff run signoff/stages.toml` on the Liberty of that run (verdict {signoff['verdict']}). "
        f"The run's name holds the hash of configuration {run['configuration']} and the first digits of the "
        f"digest {run['models']} of the model file and the {run['model_files']} files it includes.",
        "",
        "## Corners",
        "",
        "The kit median is signoff's median error of our delay and slew tables against the kit's hd tables "
        "of the same corner, on plain netlists, where the bound is 25 %. Arc items are signoff's re-simulated "
        "delays, slews, capacitances, leakage and energies. signoff judges the tables of a use case's base corner "
        "in that use case's Liberty, which holds them at the same supply and temperature.",
        "",
        "| corner | supply | temperature | kit median | arc items judged | passed |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        median, judged, passed = rows[corner["name"]]
        shown = f"{median:.1f} %" if median is not None else "no kit table"
        name = corner["name"] + (f", judged as {judged_as(corner)}" if judged_as(corner) != corner["name"] else "")
        lines.append(f"| {name} | {corner['vdd']:.2f} V | {corner['temp']:g} C | {shown} | {judged} | {passed} |")
    lines += [
        "",
        "signoff also checks every delay and slew table at one point between grid points against the same 5 % or "
        "2 ps bound. The worst such item of each corner is given below as a share of its bound. Where signoff gives "
        "a range over side states, a delay is taken against the slowest state and a slew against the nearer end of "
        "the range.",
        "",
        "| corner | worst item between grid points | share of the bound | signoff's words |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        share, name, text = between[corner["name"]]
        lines.append(f"| {corner['name']} | {name} | {share:.0%} | {text} |")
    lines += list(extra)
    lines += list(compared)
    lines += [
        "",
        "## Sessions",
        "",
        "One ngspice session per cell and model section loads the model file once and runs every corner of its "
        "section. "
        "Simulations count every transient and operating point of the session, and the time per simulation is "
        "the wall time less the model file load, over the simulations. The fresh-deck point runs afterwards in "
        "an ngspice process of its own and is counted in neither.",
        "",
        "| cell | section | simulations | wall time | model file load | share | per simulation | points doubled "
        "| peak memory |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for one in run["sessions"]:
        share = one["load_seconds"] / one["wall_seconds"]
        each = (one["wall_seconds"] - one["load_seconds"]) / one["simulations"]
        lines.append(f"| {one['cell']} | {one['section']} | {one['simulations']} | {one['wall_seconds']:.1f} s "
                     f"| {one['load_seconds']:.1f} s "
                     f"| {share:.1%} | {each * 1e3:.0f} ms | {one['doubled_points']} | {one['peak_rss_kb'] / 1024:.0f} MB |")
    lines += ["", f"The whole run took {run['wall_seconds']:.0f} s of wall time on {run['cores']} cores.", "",
              "## Fresh-deck points", "",
              "Each session reran one point from a fresh deck with `.temp` and plain sources. The bound is 0.5 %.", "",
              "| cell | section | point | delay, session | delay, fresh deck | transition, session "
              "| transition, fresh deck |",
              "|---|---|---|---|---|---|---|"]
    for one in run["sessions"]:
        fresh = one["fresh_deck"]
        lines.append(f"| {one['cell']} | {one['section']} | {fresh['point']} | {fresh['session']['delay'] * 1e3:.3f} ps "
                     f"| {fresh['fresh']['delay'] * 1e3:.3f} ps | {fresh['session']['transition'] * 1e3:.3f} ps "
                     f"| {fresh['fresh']['transition'] * 1e3:.3f} ps |")
    return "\n".join(lines) + "\n"


def write(run_path, signoff_path, corners, out, compared=(), indices=None, check_path=None):
    """compared: (corner, signoff's entry CSV, our Liberty, PNG path) of each corner compared entry by entry;
    indices, each cell's table index for index_lines; check_path, the folder of the finished check between index
    points."""
    run = _load(run_path, "run summary")
    extra = index_lines(indices) if indices else []
    if check_path:
        extra += between_lines(_load(Path(check_path) / "run.json", "summary of the check between index points"),
                               _load(Path(check_path) / "between.json", "judgement between index points"), corners)
    signoff = _load(signoff_path, "signoff report")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    sections = []
    for corner, entries_path, liberty_path, png in compared:
        try:
            entries = kitcompare.read(entries_path)
            kitcompare.plot(entries, png, corner)
            sections += ["", *kitcompare.render(entries, corner, liberty_path, os.path.relpath(png, Path(out).parent))]
        except kitcompare.KitCompareError as error:
            raise ReportError(f"kit comparison at {corner}: {error}") from None
    text = render(run, signoff, corners, sections, extra)
    Path(out).write_text(text)
    return text
