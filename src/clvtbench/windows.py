"""Use-case Liberty from finished runs: the window study's judgement and report, the k fit at the written window,
the use-case Liberty, the unseen-point gate in OpenSTA and the known omissions."""

import concurrent.futures
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import arcs, config, kfit, liberty, pending, runner, runs, tables, usecase
from .errors import BenchError
from .model import LibraryModel

KINDS = liberty.DELAY_TABLES
KNOWN_OMISSIONS = config.CONFIGS / "known_omissions.toml"
STA_SCRIPT = config.ROOT / "tcl" / "unseen.tcl"
STUDY_REPORT = config.ROOT / "reports" / "use-case-windows.md"
GATE = "gate.json"
PLACES = ("fit", "index", "between")  # of an entry judged at the unseen points
TOP = "clvtbench_unseen"


class GateError(BenchError, RuntimeError):
    pass


# tables at a point

def groups(cell):
    """(pin, when, side states) of every timing group that the Liberty holds for a cell: each arc's default group,
    with when "" and all the arc's side states, then in a cell with conditional groups one per side state."""
    found = []
    for arc in cell.arcs:
        sides = [dict(side) for side in arc.sides]
        found.append((arc.pin, "", sides))
        if tables.conditional(cell):
            found += [(arc.pin, tables.when_text(side), [side]) for side in sides]
    return found


def values_at(cell, corner, rows, slews, loads, entries=None):
    """{(pin, when, kind): {(slew, load): ns}} of one cell at one corner, as the Liberty's timing groups take them: in
    a default group (when "") a delay table holds the slowest side state's delay and a transition table its own worst
    over the side states; a conditional group holds its own side state's. The entries are slews x loads, or the
    (slew, load) pairs of entries where it is given."""
    entries = [(slew, load) for slew in slews for load in loads] if entries is None else entries
    found = {}
    arc_of = {arc.pin: arc for arc in cell.arcs}
    for pin, when, sides in groups(cell):
        for out in arcs.EDGES:
            transitions = arcs.pairs(cell.function, pin, sides, out)
            for kind, measure in ((f"cell_{out}", lambda row: row["delay"]),
                                  (f"{out}_transition", lambda row: row["transition"])):
                found[pin, when, kind] = {
                    (slew, load): measure(tables.slowest(rows, corner, arc_of[pin], transitions, slew, load, measure))
                    for slew, load in entries}
    return found


@dataclasses.dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    when: str  # "" for the default group
    kind: str
    slew: float
    load: float
    vdd: float
    temp: float

    def __str__(self):
        short = self.cell.removeprefix("sky130_fd_sc_hd__")
        when = f" when {self.when}" if self.when else ""
        return (f"{short} {self.pin}{when} {self.kind} at {self.slew:g} ns and {self.load:g} pF, "
                f"{self.vdd:.2f} V and {self.temp:g} C")


def fit_cell(cell, kind, base, base_values, point_values, entries):
    """(Fit, entries) of one table kind of a cell, all its timing groups together (default and conditional), at the
    points and entries of entries ({(vdd, temp): [(slew, load)]}), from the base values and each point's values."""
    found, values = [], []
    for pin, when, _ in groups(cell):
        for (vdd, temp), pairs in entries.items():
            for slew, load in pairs:
                found.append(Entry(cell.name, pin, when, kind, slew, load, vdd, temp))
                values.append((base_values[pin, when, kind][slew, load],
                               point_values[vdd, temp][pin, when, kind][slew, load], temp - base.temp, vdd - base.vdd))
    columns = np.array(values, float).T
    return kfit.fit(*columns), found


def product(points, slews, loads):
    """{point: slews x loads} for every point."""
    return {point: [(slew, load) for slew in slews for load in loads] for point in points}


def scaling(fits):
    """The scaling_factors attributes of a cell from its fit of each table kind."""
    found = {}
    for kind in KINDS:
        found[f"k_volt_{kind}"] = fits[kind].k_volt
        found[f"k_temp_{kind}"] = fits[kind].k_temp
    return found


# the window study

def _study_task(task):
    """Worst share of every cell and kind at one use case, cap and window; run in a worker process."""
    use_case, cap, shape, cells, base_values, point_values, slews, loads = task
    base = use_case.base
    points = [point for point in usecase.fit_points(base, shape) if point != (base.vdd, float(base.temp))]
    results = []
    for cell in cells:
        for kind in KINDS:
            fitted, entries = fit_cell(cell, kind, base, base_values[cell.name], point_values[cell.name],
                                       product(points, slews, loads[cell.name]))
            results.append({"cell": cell.name, "kind": kind, "k_temp": fitted.k_temp, "k_volt": fitted.k_volt,
                            "worst": fitted.worst, "entry": str(entries[fitted.at])})
    return use_case.name, cap, shape, results


def study_results(job, study, use_cases, nldm, path, jobs):
    """[(use case, cap, window, per-cell results)] of every candidate window and cap of every use case."""
    _, nldm_summary = nldm.finished()
    nldm_rows = runner.read_results(nldm, nldm.folder)
    slews = usecase.study_slews(study, job.grid.slews)
    loads = {cell.name: usecase.subset(job.grid.loads[cell.name]) for cell in job.cells}
    tasks = []
    for use_case in use_cases:
        base_values, point_values = {}, {}
        for cell in job.cells:
            one = usecase.UseCaseSession(cell, job.configuration, use_case, usecase.study_points(study, use_case),
                                         job.grid, job.conventions, path, slews, loads[cell.name])
            rows = usecase.read_rows(job, one, path)
            base_values[cell.name] = values_at(cell, use_case.base, nldm_rows[cell.name][0], slews, loads[cell.name])
            point_values[cell.name] = {(corner.vdd, corner.temp): values_at(cell, corner, rows, slews, loads[cell.name])
                                       for corner in one.corners}
        for cap in study.caps:
            cap_subset = usecase.subset(usecase.cap_slews(job.grid.slews, cap))
            for supply_mv in study.supply_mv:
                for temperature_c in study.temperature_c:
                    shape = usecase.window(use_case.base, supply_mv, temperature_c)
                    tasks.append((use_case, cap, shape, job.cells, base_values, point_values, cap_subset, loads))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_study_task, tasks))


def holds(results):
    return max(result["worst"] for result in results) <= 1


def worst_of(results):
    return max(results, key=lambda result: result["worst"])


def widest(found, study):
    """The widest window that holds among (window, results) pairs: the largest area in steps of the least window,
    then the larger supply half-width; None where none holds."""
    holding = [(shape, results) for shape, results in found if holds(results)]
    if not holding:
        return None
    return max(holding, key=lambda pair: (pair[0].supply_mv * pair[0].temperature_c, pair[0].supply_mv))


def choose(study, use_case, by_cap):
    """(cap, window, results) that the use case is written at: the widest window at the largest cap (the study's
    order) that holds the least window; None where no cap does."""
    least = (study.least_supply_mv, study.least_temperature_c)
    for cap in study.caps:
        found = by_cap[cap]
        if any((shape.supply_mv, shape.temperature_c) == least and holds(results) for shape, results in found):
            shape, results = widest(found, study)
            return cap, shape, results
    return None


def _cap_text(cap):
    return "none" if cap is None else f"{cap:g} ns"


def study_report(job, study, use_cases, nldm, path, out, jobs=None):
    """Judge every window and cap of the finished study in path and write the report."""
    jobs = jobs or len(os.sched_getaffinity(0))
    summary = runs.summary(path) or {}
    found = study_results(job, study, use_cases, nldm, path, jobs)
    by_use_case = {}
    for name, cap, shape, results in found:
        by_use_case.setdefault(name, {}).setdefault(cap, []).append((shape, results))
    slews_used = usecase.study_slews(study, job.grid.slews)
    lines = [
        "# Use-case windows",
        "",
        f"Generated by `clvtbench window-study` from window study run {job.key}, with the base tables of NLDM run "
        f"{nldm.key}; do not edit.",
        "",
        "For each use case, cap and window, every cell's k_volt and k_temp of each table kind (cell_rise, cell_fall, "
        "rise_transition, fall_transition) are fitted to all its timing groups together at the window's 3 x 3 grid, "
        "both ends and the base in supply and in temperature, over a 4 x 4 subset of each table: four slews spread "
        "over the slew index up to the cap and four loads spread over the cell's load index. The groups are those "
        "of the Liberty: in each arc's default group a delay table holds the slowest side state and a transition "
        "table its own worst, and in a cell where some arc has more than one side state every arc has a conditional "
        "group per side state, which holds that state's own tables. The fit minimises the worst error, "
        "where an entry's error is |scaled - ngspice| over the larger of 5 % of the ngspice value and 2 ps. The "
        "base point itself is the table, so it holds by construction and is not simulated again. A cell in the "
        "tables below is named by its short name.",
        "",
        "A window holds when every entry of every cell is within the bound at its fit points. The widest window "
        "is the one of largest area, supply half-width times temperature half-width, and of equal areas the one "
        "of wider supply. The written window of a use case is the widest at the largest cap that holds at least "
        f"±{study.least_supply_mv} mV and ±{study.least_temperature_c} C. Temperatures stay within -40 to 125 C, so "
        "a window below its base is clipped there.",
        "",
        f"The study ran {len(summary.get('sessions', []))} sessions of {sum(s.get('simulations', 0) for s in summary.get('sessions', [])):,} "
        f"simulations in {summary.get('wall_seconds', 0) / 60:.1f} min on {summary.get('workers', '?')} workers "
        f"({summary.get('date', '?')}), at slews {', '.join(f'{s:g}' for s in slews_used)} ns.",
    ]
    chosen = {}
    for use_case in use_cases:
        base = use_case.base
        lines += ["", f"## {use_case.name} ({base.section}, {base.vdd:.2f} V, {base.temp:g} C)"]
        by_cap = by_use_case[use_case.name]
        for cap in study.caps:
            entries = by_cap[cap]
            cap_subset = usecase.subset(usecase.cap_slews(job.grid.slews, cap))
            lines += ["", f"### Cap {_cap_text(cap)} (fit slews {', '.join(f'{s:g}' for s in cap_subset)} ns)", "",
                      "| supply | " + " | ".join(f"±{t} C" for t in study.temperature_c) + " |",
                      "|---|" + "---|" * len(study.temperature_c)]
            for supply_mv in study.supply_mv:
                cells_text = []
                for temperature_c in study.temperature_c:
                    shape, results = next((shape, results) for shape, results in entries
                                          if (shape.supply_mv, shape.temperature_c) == (supply_mv, temperature_c))
                    worst = worst_of(results)
                    clip = "" if shape.below == shape.above else f" (-{shape.below}/+{shape.above} C)"
                    text = f"{worst['worst'] * 100:.1f} %{clip}"
                    if worst["worst"] > 1:
                        text += f", {worst['entry']}"
                    cells_text.append(text)
                lines.append(f"| ±{supply_mv} mV | " + " | ".join(cells_text) + " |")
            best = widest(entries, study)
            lines += ["", f"Widest window that holds: {best[0].label}, worst {worst_of(best[1])['worst'] * 100:.1f} % "
                          f"({worst_of(best[1])['entry']})." if best else "Widest window that holds: none."]
        chosen[use_case.name] = choose(study, use_case, by_cap)
    lines += ["", "## Written window", "", "| use case | cap | window | worst at the fit points | at |", "|---|---|---|---|---|"]
    for use_case in use_cases:
        picked = chosen[use_case.name]
        if picked is None:
            least = [results for shape, results in by_use_case[use_case.name][study.caps[-1]]
                     if (shape.supply_mv, shape.temperature_c) == (study.least_supply_mv, study.least_temperature_c)][0]
            lines.append(f"| {use_case.name} | no cap holds | ±{study.least_supply_mv} mV, ±{study.least_temperature_c} C "
                         f"| {worst_of(least)['worst'] * 100:.0f} % at the smallest cap | {worst_of(least)['entry']} |")
            continue
        cap, shape, results = picked
        lines.append(f"| {use_case.name} | {_cap_text(cap)} | {shape.label} | {worst_of(results)['worst'] * 100:.1f} % "
                     f"| {worst_of(results)['entry']} |")
    lines += ["", "configs/use_cases.toml keeps the written window and cap of each use case in its table `written`, "
                  "with this run's name."]
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {os.path.relpath(out)} from run {job.key}")
    for use_case in use_cases:
        picked = chosen[use_case.name]
        if picked is None:
            print(f"  {use_case.name}: no cap holds ±{study.least_supply_mv} mV and ±{study.least_temperature_c} C")
        else:
            cap, shape, results = picked
            print(f"  {use_case.name}: written at cap {_cap_text(cap)}, {shape.label} "
                  f"(supply_half_width_mv = {shape.supply_mv}, temperature_half_width_c = {shape.temperature_c}), "
                  f"worst {worst_of(results)['worst'] * 100:.1f} %")
    return 0


# OpenSTA at an unseen point

def verilog(cells):
    """A module with one instance of each cell, every pin on a port of its own."""
    ports, lines = [], []
    for number, cell in enumerate(cells):
        instance = f"u{number}"
        pins = [*cell.inputs, cell.output]
        ports += [f"{instance}_{pin}" for pin in pins]
        lines += [f"  input {instance}_{pin};" for pin in cell.inputs] + [f"  output {instance}_{cell.output};"]
        connections = ", ".join(f".{pin}({instance}_{pin})" for pin in pins)
        lines.append(f"  {cell.name} {instance} ({connections});")
    return f"module {TOP} ({', '.join(ports)});\n" + "\n".join(lines) + "\nendmodule\n"


def _tcl_list(values):
    return "{" + " ".join(values) + "}"


GROUP_LINE = re.compile(r"^GROUP(?: (?P<cond>\S+))?$")
ARC_LINE = re.compile(r"^(?P<pin>\S+) (?P<in>[\^v]) -> (?P<out>\S+) (?P<edge>[\^v])$")
VALUE_LINE = re.compile(r"^(?P<name>Delay|Slew) = (?P<value>\S+)$")
PVT_LINE = re.compile(r"^P = (?P<p>\S+) V = (?P<v>\S+) T = (?P<t>\S+)$")


def sta_values(library_path, cells, vdd, temp, slews, loads, folder, entries=None):
    """{(cell, pin, when, kind, slew, load): ns} that OpenSTA reports for every timing group of cells at one PVT
    point, each cell an instance of one netlist, and the process the library's nominal. The entries are slews x loads,
    or the (slew, load) pairs of entries where it is given."""
    entries = [(slew, load) for slew in slews for load in loads] if entries is None else entries
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("sta") is None:
        raise GateError("sta (OpenSTA) not found on PATH")
    (folder / "unseen.v").write_text(verilog(cells))
    arc_list = [f"{{u{number} {arc.pin} {cell.output}}}" for number, cell in enumerate(cells) for arc in cell.arcs]
    script = folder / "point.tcl"
    script.write_text("\n".join([
        f"set liberty {{{Path(library_path).resolve()}}}", f"set verilog {{{(folder / 'unseen.v').resolve()}}}",
        f"set top {TOP}", "set process 1", f"set vdd {vdd!r}", f"set temp {temp!r}",
        f"set entries {_tcl_list(f'{{{slew!r} {load!r}}}' for slew, load in entries)}",
        f"set arcs {_tcl_list(arc_list)}", f"source {{{STA_SCRIPT}}}", ""]))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                              timeout=600, stdin=subprocess.DEVNULL, cwd=folder)
    except subprocess.TimeoutExpired:
        raise GateError(f"OpenSTA at {vdd:g} V and {temp:g} C did not end within 600 s") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise GateError(f"OpenSTA at {vdd:g} V and {temp:g} C exited with {done.returncode}; see {folder / 'sta.log'}")
    return parse_sta(done.stdout + done.stderr, cells, vdd, temp, slews, loads, folder / "sta.log", entries)


def _value(text, where):
    try:
        return liberty.read_number(text, where)
    except ValueError as error:
        raise GateError(str(error)) from None


def when_of(cond, where):
    """Our when, such as "!A1&!A2", of a condition as OpenSTA prints it ("!A1*!A2"), or "" for none."""
    if cond is None:
        return ""
    if not re.fullmatch(r"!?[A-Za-z_]\w*(?:\*!?[A-Za-z_]\w*)*", cond):
        raise GateError(f"{where}: cannot read the condition {cond!r}")
    return cond.replace("*", "&")


def parse_sta(text, cells, vdd, temp, slews, loads, where="OpenSTA's output", entries=None):
    """The values of report_dcalc after each ENTRY line, for the timing group of each GROUP line under it, at the
    entries slews x loads or those of entries. Any warning or error, a point other than the one asked, an unread line
    inside a report, a group that the cell does not hold, a group given twice or a value missing fails."""
    entries = [(slew, load) for slew in slews for load in loads] if entries is None else entries
    by_instance = {f"u{number}": cell for number, cell in enumerate(cells)}
    found, entry, arc_edge, point_seen, when, seen = {}, None, None, False, None, set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        here = f"{where} line {number}"
        if re.match(r"^(Warning|Error)\b", line):
            raise GateError(f"{here}: {line}")
        if line.startswith("ENTRY"):
            fields = line.split()
            if len(fields) != 5 or fields[1] not in by_instance:
                raise GateError(f"{here}: cannot read {line!r}")
            cell = by_instance[fields[1]]
            entry = (cell, fields[2], _value(fields[3], here), _value(fields[4], here))
            arc_edge, when, seen = None, None, set()
            continue
        if entry is None:
            continue
        if line.startswith("GROUP") and not GROUP_LINE.match(line):
            raise GateError(f"{here}: cannot read {line!r}")
        if match := GROUP_LINE.match(line):
            when = when_of(match["cond"], here)
            if when not in {found_when for pin, found_when, _ in groups(entry[0]) if pin == entry[1]}:
                raise GateError(f"{here}: {entry[0].name} has no timing group from {entry[1]}"
                                + (f" when {when}" if when else " without a when"))
            if when in seen:
                raise GateError(f"{here}: the timing group from {entry[1]}" + (f" when {when}" if when else "")
                                + " is given twice")
            seen.add(when)
            arc_edge = None
        elif when is None:
            if ARC_LINE.match(line) or VALUE_LINE.match(line):
                raise GateError(f"{here}: {line} before any GROUP line")
        elif match := ARC_LINE.match(line):
            if match["pin"] != entry[1] or match["out"] != entry[0].output:
                raise GateError(f"{here}: an arc {match['pin']} to {match['out']} under the entry of {entry[1]} to "
                                f"{entry[0].output}")
            arc_edge, point_seen = ("rise" if match["edge"] == "^" else "fall"), False
        elif match := PVT_LINE.match(line):
            if abs(_value(match["v"], here) - vdd) > 1e-5 or abs(_value(match["t"], here) - temp) > 1e-5:
                raise GateError(f"{here}: OpenSTA reports {line}, not {vdd:g} V and {temp:g} C")
            point_seen = True
        elif match := VALUE_LINE.match(line):
            if arc_edge is None or not point_seen:
                raise GateError(f"{here}: {line} before its arc and point")
            kind = f"cell_{arc_edge}" if match["name"] == "Delay" else f"{arc_edge}_transition"
            key = (entry[0].name, entry[1], when, kind, entry[2], entry[3])
            value = _value(match["value"], here)
            # a non_unate arc reaches each output edge from both input edges, and both read the same table
            if key in found and found[key] != value:
                raise GateError(f"{here}: {kind} of {entry[0].name} {entry[1]}" + (f" when {when}" if when else "")
                                + f" given twice, as {found[key]:g} and "
                                f"{value:g} ns")
            found[key] = value
    if "DONE" not in text.split():
        raise GateError(f"{where}: OpenSTA did not reach the end of its script")
    wanted = [(cell.name, pin, when, kind, slew, load) for cell in cells for pin, when, _ in groups(cell)
              for kind in KINDS for slew, load in entries]
    if missing := [key for key in wanted if key not in found]:
        cell, pin, when, kind, slew, load = missing[0]
        raise GateError(f"{where}: no {kind} of {cell} {pin}" + (f" when {when}" if when else "")
                        + f" at {slew:g} ns and {load:g} pF"
                        + (f", and {len(missing) - 1} more missing" if len(missing) > 1 else ""))
    return found


# the use-case run

def known_omissions(path=KNOWN_OMISSIONS):
    """{(use case, cell): (arc, error)} of the accepted misses, as `clvtbench pending` reads them."""
    try:
        return pending.known_omissions(path)
    except ValueError as error:
        raise config.ConfigError(str(error)) from None


def judge(truth, scaled):
    """[{entry fields, sta, ngspice, share}] of every entry, from {key: ngspice ns} and {key: OpenSTA ns}, each keyed
    (cell, pin, when, kind, slew, load, vdd, temp)."""
    judged = []
    for key, value in truth.items():
        share = abs(scaled[key] - value) / max(kfit.SHARE * abs(value), kfit.FLOOR)
        judged.append({"cell": key[0], "pin": key[1], "when": key[2], "kind": key[3], "slew": key[4], "load": key[5],
                       "vdd": key[6], "temp": key[7], "sta": scaled[key], "ngspice": value, "share": share})
    return judged


def unseen_entries(job, use_case, cell):
    """{(vdd, temp): [(slew, load)]} judged at each unseen point: the sixteen fit entries, then the point's share of
    the dealt entries."""
    return _point_entries(job, use_case, cell, usecase.unseen_points(use_case.base, usecase.written_window(use_case)))


def fit_point_entries(job, use_case, cell):
    """{(vdd, temp): [(slew, load)]} that the factors are fitted on at each fit point: the sixteen fit entries, then
    the point's share of the dealt entries."""
    base = (use_case.base.vdd, float(use_case.base.temp))
    points = [point for point in usecase.fit_points(use_case.base, usecase.written_window(use_case)) if point != base]
    return _point_entries(job, use_case, cell, points)


def _point_entries(job, use_case, cell, points):
    fit = usecase.fit_entries(use_case, job.grid, cell.name)
    dealt = usecase.between_entries(use_case, job.grid, cell.name)
    return {point: fit + dealt[point] for point in points}


def mark_places(judged, job, use_case):
    """judged, each entry marked with its place: "fit" at a fit entry, "index" at another point of the cell's index
    and "between" between index points."""
    fit = {cell.name: set(usecase.fit_entries(use_case, job.grid, cell.name)) for cell in job.cells}
    index = {cell.name: (set(job.grid.cell_slews(cell.name)), set(job.grid.cell_loads(cell.name))) for cell in job.cells}
    for item in judged:
        slews, loads = index[item["cell"]]
        if (item["slew"], item["load"]) in fit[item["cell"]]:
            item["place"] = "fit"
        elif item["slew"] in slews and item["load"] in loads:
            item["place"] = "index"
        else:
            item["place"] = "between"
    return judged


def unseen_truth(job, use_case, cells, path, read=None):
    """{(cell, pin, when, kind, slew, load, vdd, temp): ngspice ns} at the unseen points of a written use case, at
    the fit entries and between index points, from the finished use-case run in path, or from the rows already read
    there ({cell: rows}). Each timing group is judged in its own side states: a default group's delay in the
    slowest, a conditional group's in its one."""
    truth = {}
    for cell in cells:
        if read and cell.name in read:
            rows = read[cell.name]
        else:
            rows = usecase.read_rows(job, usecase.run_session(job, use_case, cell, path), path)
        for (vdd, temp), entries in unseen_entries(job, use_case, cell).items():
            corner = usecase.point_corner(use_case.base, vdd, temp)
            for (pin, when, kind), values in values_at(cell, corner, rows, (), (), entries).items():
                for (slew, load), value in values.items():
                    truth[cell.name, pin, when, kind, slew, load, vdd, temp] = value
    return truth


def unseen_scaled(job, use_case, cells, library_path, folder, jobs):
    """OpenSTA's values at every unseen point, one process a point and cell, as unseen_truth keys them."""
    found = {}
    tasks = [(vdd, temp, entries, cell) for cell in cells
             for (vdd, temp), entries in unseen_entries(job, use_case, cell).items()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sta_values, library_path, [cell], vdd, temp, (), (),
                               Path(folder) / f"{use_case.name}-{vdd:g}V-{temp:g}C-{number}", entries): (vdd, temp)
                   for number, (vdd, temp, entries, cell) in enumerate(tasks)}
        for future, (vdd, temp) in futures.items():
            for (cell, pin, when, kind, slew, load), value in future.result().items():
                found[cell, pin, when, kind, slew, load, vdd, temp] = value
    return found


def use_case_cells(job, nldm, use_case, fits, nldm_rows, omitted, areas):
    """CellModel of each cell of the base corner's Liberty, with its fitted factors (none where fits is None)."""
    models = []
    for cell in job.cells:
        if (cell.name, use_case.base.name) in omitted:
            continue
        rows, leakage = nldm_rows[cell.name]
        model = tables.cell_model(cell, use_case.base, rows, leakage, nldm.grid.cell_slews(cell.name),
                                  nldm.grid.cell_loads(cell.name), areas[cell.name], runner.AREA_SOURCE,
                                  nldm.grid.capacitance_slew)
        model.scaling = scaling(fits[cell.name]) if fits is not None else None
        models.append(model)
    return models


def library_model(job, nldm, use_case, models, run_key):
    written = use_case.written
    shape = usecase.written_window(use_case)
    cap = _cap_text(written.cap)
    base = use_case.base
    window_text = (f"{base.vdd - shape.supply_mv / 1000:.2f} to {base.vdd + shape.supply_mv / 1000:.2f} V and "
                   f"{base.temp - shape.below:g} to {base.temp + shape.above:g} C")
    generator = (f"Generated by clvtbench from use-case run {run_key} and NLDM run {nldm.key}; do not edit. Tables "
                 f"of {base.name}; k factors fitted over {window_text} at slew cap {cap}, the window and cap "
                 f"that window study run {written.chosen_by} chose")
    return LibraryModel(f"clvtbench__{use_case.name}", use_case.name, use_case.base.section, use_case.base.vdd,
                        use_case.base.temp, job.conventions, generator, models,
                        max_transition=written.cap)


def write_use_cases(job, use_cases, nldm, path, jobs=None):
    """Fit every cell of every written use case, write its Liberty, judge it at the unseen points in OpenSTA, leave out
    every cell that misses, and install the files where signoff reads them. Exit 1 on a miss that is not a known
    omission, or a known omission that no longer misses."""
    jobs = jobs or len(os.sched_getaffinity(0))
    known = known_omissions()
    omitted, areas = runner.library_inputs(nldm)
    _, _ = nldm.finished()
    nldm_rows = runner.read_results(nldm, nldm.folder)
    gate, files, problems = {}, [], []
    with runs.RunFolder(job.build, job.key).acquire("clvtbench use-cases"):
        staged = path / "liberty.new"
        if staged.exists():
            shutil.rmtree(staged)
        staged.mkdir()
        for use_case in use_cases:
            entry, library = fit_and_judge(job, nldm, use_case, nldm_rows, omitted, areas, path, staged, jobs)
            gate[use_case.name] = entry
            missed = {item["cell"] for item in entry["misses"]}
            for cell in sorted(missed):
                worst = max((item for item in entry["misses"] if item["cell"] == cell), key=lambda item: item["share"])
                group = f"{worst['pin']} when {worst['when']}" if worst["when"] else worst["pin"]
                text = (f"{use_case.name}: {cell} left out, {group} {worst['kind']} at {worst['share'] * 100:.0f} % "
                        f"of the bound at {worst['slew']:g} ns, {worst['load']:g} pF, {worst['vdd']:.2f} V, "
                        f"{worst['temp']:g} C ({worst['sta']:.6g} ns in OpenSTA against {worst['ngspice']:.6g} ns)")
                print(f"  {text}")
                if (use_case.name, cell) not in known:
                    problems.append(f"{text}, which configs/known_omissions.toml does not list")
            for (name, cell), (arc, error) in known.items():
                if name == use_case.name and cell not in missed:
                    problems.append(f"{name}: {cell} is a known omission ({arc}, {error}) but met the bound")
            if library.cells:
                files.append(liberty.write(library, staged / f"{library.name}.lib"))
        (path / (GATE + ".new")).write_text(json.dumps(gate, indent=1) + "\n")
        (path / (GATE + ".new")).replace(path / GATE)
        runs.swap(staged, path / "liberty")
    job.library_folder.mkdir(parents=True, exist_ok=True)
    for file in sorted((path / "liberty").glob("*.lib")):
        target = job.library_folder / file.name
        shutil.copyfile(file, target.with_name(target.name + ".new"))
        target.with_name(target.name + ".new").replace(target)
        print(f"  wrote {os.path.relpath(target)} from run {job.key}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def base_lookup(job, nldm, use_case, cells, entries, nldm_rows, omitted, areas, jobs):
    """{cell: {(pin, when, kind): {(slew, load): ns}}} that OpenSTA looks up in the base corner's tables at the base
    point, at every entry of entries ({cell: {point: [(slew, load)]}}), which the factors then scale."""
    models = use_case_cells(dataclasses.replace(job, cells=cells), nldm, use_case, None, nldm_rows, omitted, areas)
    found = {}
    with tempfile.TemporaryDirectory(prefix="clvtbench-base-") as scratch:
        library = liberty.write(library_model(job, nldm, use_case, models, job.key), Path(scratch) / "base.lib")
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {cell.name: pool.submit(sta_values, library, [cell], use_case.base.vdd, use_case.base.temp, (),
                                              (), Path(scratch) / cell.name,
                                              sorted({entry for pairs in entries[cell.name].values() for entry in pairs}))
                       for cell in cells}
            for name, future in futures.items():
                for (_, pin, when, kind, slew, load), value in future.result().items():
                    found.setdefault(name, {}).setdefault((pin, when, kind), {})[slew, load] = value
    return found


def fit_and_judge(job, nldm, use_case, nldm_rows, omitted, areas, path, staged, jobs):
    """(gate entry, LibraryModel without the cells that miss) of one use case."""
    base = use_case.base
    shape = usecase.written_window(use_case)
    slews = usecase.subset(usecase.cap_slews(job.grid.slews, use_case.written.cap))
    base_point = (base.vdd, float(base.temp))
    points = [point for point in usecase.fit_points(base, shape) if point != base_point]
    cells = [cell for cell in job.cells if (cell.name, base.name) not in omitted]
    fit_entries = {cell.name: fit_point_entries(job, use_case, cell) for cell in cells}
    base_values = base_lookup(job, nldm, use_case, cells, fit_entries, nldm_rows, omitted, areas, jobs)
    fits, fit_worst, read = {}, {}, {}
    for cell in cells:
        one = usecase.run_session(job, use_case, cell, path)
        rows = read[cell.name] = usecase.read_rows(job, one, path)
        point_values = {point: values_at(cell, usecase.point_corner(base, *point), rows, (), (), entries)
                        for point, entries in fit_entries[cell.name].items()}
        fits[cell.name] = {}
        for kind in KINDS:
            fitted, entries = fit_cell(cell, kind, base, base_values[cell.name], point_values, fit_entries[cell.name])
            fits[cell.name][kind] = fitted
            fit_worst.setdefault(cell.name, {})[kind] = {"worst": fitted.worst, "entry": str(entries[fitted.at])}
    models = use_case_cells(dataclasses.replace(job, cells=cells), nldm, use_case, fits, nldm_rows, omitted, areas)
    library = library_model(job, nldm, use_case, models, job.key)
    first = liberty.write(library, staged / f"{library.name}.judged.lib")
    with tempfile.TemporaryDirectory(prefix="clvtbench-unseen-") as folder:
        scaled = unseen_scaled(job, use_case, cells, first, folder, jobs)
    first.unlink()
    truth = unseen_truth(job, use_case, cells, path, read)
    judged = mark_places(judge(truth, scaled), job, use_case)
    misses = [item for item in judged if item["share"] > 1]
    missed = {item["cell"] for item in misses}
    kept = dataclasses.replace(library, cells=[model for model in library.cells if model.name not in missed])
    worst = {}
    for item in judged:
        key = f"{item['cell']} {item['pin']}" + (f" when {item['when']}" if item["when"] else "") + f" {item['kind']}"
        if key not in worst or item["share"] > worst[key]["share"]:
            worst[key] = item
    entry = {"base": base.name, "window": dataclasses.asdict(shape), "cap": use_case.written.cap,
             "chosen_by": use_case.written.chosen_by, "slews": slews,
             "fit_points": points, "unseen_points": usecase.unseen_points(base, shape),
             "factors": {cell: scaling(kinds) for cell, kinds in fits.items()}, "fit_worst": fit_worst,
             "worst_by_arc": worst, "misses": misses, "left_out": sorted(missed), "all": judged,
             "worst_share": max((item["share"] for item in judged if item["cell"] not in missed), default=None)}
    for cell in cells:
        fit, index, inside = (max(item["share"] for item in judged if item["cell"] == cell.name and item["place"] == place)
                              for place in PLACES)
        print(f"  {use_case.name}: {cell.name} worst {fit * 100:.0f} % of the bound at the fit entries, "
              f"{index * 100:.0f} % at the other index points and {inside * 100:.0f} % between index points, at the "
              "unseen points", flush=True)
    return entry, kept


# commands

def study_command(arguments):
    """Run the window study, or reuse the finished run of its key, and write its report."""
    job, study, use_cases = usecase.prepare("window-study", arguments.config, None, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    planned = runner.longest_first(usecase.study_sessions(job, study, use_cases, job.work))
    reuse = job.state()[0] != "none" and not arguments.fresh
    if arguments.dry_run:
        return runner.dry_run(job, [(one.name, one.planned()) for one in planned], reuse, jobs)
    nldm = runner.prepare("nldm", arguments.config, None, arguments.build)
    nldm.finished()  # the base tables must be there before any session runs
    path = usecase.run_or_reuse(job, planned, jobs, arguments.fresh, "clvtbench window-study")
    if path is None:
        return 1
    return study_report(job, study, use_cases, nldm, path, arguments.out)


def use_cases_command(arguments):
    """Run the points of every written use case, or reuse the finished run of its key; fit, write and judge each
    use-case Liberty."""
    job, study, use_cases = usecase.prepare("use-cases", arguments.config, None, arguments.build)
    written = [use_case for use_case in use_cases if use_case.written]
    for use_case in use_cases:
        if not use_case.written:
            print(f"  {use_case.name}: no window holds at any cap, so no Liberty is written for it", flush=True)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    planned = runner.longest_first(usecase.run_sessions(job, written, job.work))
    reuse = job.state()[0] != "none" and not arguments.fresh
    if arguments.dry_run:
        return runner.dry_run(job, [(one.name, one.planned()) for one in planned], reuse, jobs)
    nldm = runner.prepare("nldm", arguments.config, None, arguments.build)
    nldm.finished()
    path = usecase.run_or_reuse(job, planned, jobs, arguments.fresh, "clvtbench use-cases")
    if path is None:
        return 1
    return write_use_cases(job, written, nldm, path)


# the signoff bench

def check_command(arguments):
    """The unseen-point gate of signoff: OpenSTA reads each installed use-case Liberty at the unseen points of the
    finished use-case run, and the worst share of the bound over the cells in the file is printed per use case."""
    job, _, use_cases = usecase.prepare("use-cases", arguments.config, None, arguments.build)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    written = [use_case for use_case in use_cases if use_case.written]
    if not written:
        raise GateError("no use case has a written window, so there is nothing to judge")
    with runs.RunFolder(job.build, job.key).acquire("clvtbench unseen-check", shared=True):
        path, _ = job.finished()
        for use_case in written:
            library_path = job.library_folder / f"clvtbench__{use_case.name}.lib"
            if not library_path.is_file():
                raise GateError(f"no {os.path.relpath(library_path)}: `clvtbench use-cases` writes it")
            in_file = liberty.read_back(library_path)
            cells = [cell for cell in job.cells if cell.name in in_file]
            if not cells:
                raise GateError(f"{library_path} holds none of the configured cells")
            truth = unseen_truth(job, use_case, cells, path)
            with tempfile.TemporaryDirectory(prefix="clvtbench-unseen-") as folder:
                scaled = unseen_scaled(job, use_case, cells, library_path, folder, jobs)
            judged = mark_places(judge(truth, scaled), job, use_case)
            worst = max(judged, key=lambda item: item["share"])
            group = f"{worst['pin']} when {worst['when']}" if worst["when"] else worst["pin"]
            print(f"{use_case.name}: {len(judged)} values of {len(cells)} cells at "
                  f"{len(usecase.unseen_points(use_case.base, usecase.written_window(use_case)))} unseen points; "
                  f"worst {worst['cell']} {group} {worst['kind']} at {worst['slew']:g} ns, {worst['load']:g} pF, "
                  f"{worst['vdd']:.2f} V, {worst['temp']:g} C", file=sys.stderr)
            print(f"worst_share_{use_case.name} = {worst['share']:.6g}")
    return 0


# the use-case report

USE_CASE_REPORT = config.ROOT / "reports" / "use-cases.md"
PICTURED = "sky130_fd_sc_hd__a21oi_1"  # whose rise and fall k_temp the report sets side by side


def _short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def plot_gate(name, entry, out):
    """Worst share of the bound at each unseen point, per cell, against the bound of 1."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = [tuple(point) for point in entry["unseen_points"]]
    cells = sorted({key.split()[0] for key in entry["worst_by_arc"]})
    worst = {(cell, point): 0.0 for cell in cells for point in points}
    for item in entry["all"]:
        key = (item["cell"], (item["vdd"], item["temp"]))
        worst[key] = max(worst[key], item["share"])
    figure, axis = pyplot.subplots(figsize=(7.0, 3.4))
    width = 0.8 / len(points)
    for index, point in enumerate(points):
        axis.bar([number + index * width for number in range(len(cells))], [worst[cell, point] for cell in cells],
                 width, label=f"{point[0]:.2f} V, {point[1]:g} C")
    axis.axhline(1, color="black", linewidth=0.8, label="bound")
    axis.set_ylim(0, max(1.35, 1.2 * max(worst.values())))
    axis.set_xticks([number + width * (len(points) - 1) / 2 for number in range(len(cells))],
                    [_short(cell) for cell in cells], fontsize=8)
    axis.set_ylabel("worst error / bound", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper center", ncol=5)
    axis.set_title(f"{name}: OpenSTA against ngspice at the unseen points", fontsize=10)
    figure.tight_layout()
    # no date or software name in the file, so that the same run draws the same bytes
    figure.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def report_command(arguments):
    """reports/use-cases.md and a PNG per use case from the finished use-case run."""
    job, _, use_cases = usecase.prepare("use-cases", arguments.config, None, arguments.build)
    with runs.RunFolder(job.build, job.key).acquire("clvtbench use-cases-report", shared=True):
        path, summary = job.finished()
        try:
            gate = json.loads((path / GATE).read_text())
        except (OSError, ValueError) as error:
            raise GateError(f"{path / GATE} cannot be read ({error}); `clvtbench use-cases` writes it") from None
    out = Path(arguments.out)
    lines = ["# Use-case Liberty", "",
             f"Generated by `clvtbench use-cases-report` from use-case run {job.key}; do not edit. The run simulated "
             f"{sum(s.get('simulations', 0) for s in summary.get('sessions', [])):,} points in "
             f"{summary.get('wall_seconds', 0) / 60:.1f} min on {summary.get('workers', '?')} workers "
             f"({summary.get('date', '?')}).", "",
             "Each use case is the NLDM Liberty of its base corner with a scaling_factors group per cell, whose "
             "k_volt and k_temp OpenSTA applies as (1 + k_temp dT)(1 + k_volt dV). The factors of a cell and table "
             "kind are fitted to all its timing groups, default and conditional together, at the written window's "
             "eight fit points around the base, minimising the worst error. The error allowed is 5 % of the ngspice "
             "value or 2 ps, whichever is larger. Every fit point takes a 4 x 4 subset of each table (the fit "
             "entries). The other points of the cell's table index up to the cap, the middle of every interval "
             "along each index line and the centre of every block are dealt to the eight points in turn, so each "
             "of them is fitted at one point. The value that a factor scales is OpenSTA's lookup in the base "
             "corner's table at the base point.", "",
             "At each of four unseen points on the window's edges, OpenSTA reads the Liberty, `set_pvt` sets the "
             "point on every instance, and `report_dcalc` gives the scaled delay and slew of every timing group at "
             "the sixteen fit entries and at the point's share of the same entries as above, now dealt to the four "
             "unseen points in turn. These are judged against ngspice rows of the same run, each table in the side "
             "state its group takes: in a default group the slowest delay and the own worst transition over the "
             "arc's side states, in a conditional group the one state its `when` names. Every cell is judged before "
             "any is left out."]
    for use_case in use_cases:
        lines += ["", f"## {use_case.name}"]
        if use_case.name not in gate:
            lines += ["", "No window holds at any cap, so no Liberty is written; the base corner's file is signoff's "
                          "corner (reports/use-case-windows.md)."]
            continue
        entry = gate[use_case.name]
        shape = usecase.Window(**entry["window"])
        lines += ["", f"Base {entry['base']}, window {shape.label}, slew cap {_cap_text(entry['cap'])} "
                      f"(default_max_transition and each input's max_transition), chosen by window study run "
                      f"{entry['chosen_by']}. Fit slews {', '.join(f'{s:g}' for s in entry['slews'])} ns. Unseen "
                      "points: " + "; ".join(f"{vdd:.2f} V, {temp:g} C" for vdd, temp in entry["unseen_points"]) + ".",
                  "", "### Factors", "",
                  "| cell | " + " | ".join(f"k_volt {kind} (1/V) | k_temp {kind} (1/C)" for kind in KINDS) + " |",
                  "|---|" + "---|---|" * len(KINDS)]
        for cell, factors in entry["factors"].items():
            lines.append(f"| {_short(cell)} | " + " | ".join(
                f"{factors[f'k_volt_{kind}']:.4g} | {factors[f'k_temp_{kind}']:.4g}" for kind in KINDS) + " |")
        lines += ["", "Worst share of the bound at the fit points, per cell and table kind:", "",
                  "| cell | " + " | ".join(KINDS) + " |", "|---|" + "---|" * len(KINDS)]
        for cell, kinds in entry["fit_worst"].items():
            lines.append(f"| {_short(cell)} | " + " | ".join(f"{kinds[kind]['worst'] * 100:.0f} %" for kind in KINDS)
                         + " |")
        judged = entry["all"]
        counts = {place: [item["share"] for item in judged if item["place"] == place] for place in PLACES}
        lines += ["", "### Unseen points", "",
                  f"{len(judged):,} values judged: {len(counts['fit']):,} at the fit entries, {len(counts['index']):,} "
                  f"at the other index points and {len(counts['between']):,} between index points. The worst is "
                  f"{max(counts['fit']) * 100:.0f} %, {max(counts['index']) * 100:.0f} % and "
                  f"{max(counts['between']) * 100:.0f} % of the bound there.", "",
                  "The worst of each arc over its timing groups, its four tables, the entries and the "
                  "four points:", "",
                  "| cell | arc | group | table | worst | at | OpenSTA | ngspice |", "|---|---|---|---|---|---|---|---|"]
        by_arc = {}
        for item in entry["worst_by_arc"].values():
            key = (item["cell"], item["pin"])
            if key not in by_arc or item["share"] > by_arc[key]["share"]:
                by_arc[key] = item
        for item in by_arc.values():
            lines.append(f"| {_short(item['cell'])} | {item['pin']} | {('when ' + item['when']) if item['when'] else 'default'} "
                         f"| {item['kind']} | {item['share'] * 100:.0f} % | "
                         f"{item['slew']:g} ns, {item['load']:g} pF, {item['vdd']:.2f} V, {item['temp']:g} C | "
                         f"{item['sta'] * 1e3:.2f} ps | {item['ngspice'] * 1e3:.2f} ps |")
        left = entry["left_out"]
        lines += ["", "Cells left out: " + (", ".join(_short(cell) for cell in left) if left else "none") + "."]
        if PICTURED in entry["factors"]:
            factors = entry["factors"][PICTURED]
            lines += ["", f"{_short(PICTURED)}: k_temp of cell_rise {factors['k_temp_cell_rise']:.4g} /C and of "
                          f"cell_fall {factors['k_temp_cell_fall']:.4g} /C."]
        picture = out.with_name(f"{out.stem}-{use_case.name}.png")
        plot_gate(use_case.name, entry, picture)
        lines += ["", f"![{use_case.name}]({picture.name})"]
    if arguments.fault_gate:
        lines += fault_lines(arguments.fault_gate, gate, job.key)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {os.path.relpath(out)} from run {job.key}")
    return 0


def fault_lines(path, gate, key):
    """The gate's figure on a21oi_1 under the planted k_temp fault, from the gate.json of a patched copy's run."""
    try:
        faulted = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise GateError(f"{path} cannot be read ({error})") from None
    lines = ["", "## Under the planted k_temp fault", "",
             f"tests/faults/k_temp_rise_on_fall.patch writes a21oi_1's cell_rise k_temp in place of its cell_fall "
             f"k_temp. With it applied to a copy of this tree, `clvtbench use-cases` reused run {key} there and "
             "judged the faulted Liberty at the same unseen points. The worst share of the bound on a21oi_1:", "",
             "| use case | without the fault | with it | at |", "|---|---|---|---|"]
    for name, entry in gate.items():
        if name not in faulted:
            raise GateError(f"{path} holds no use case {name}")
        def worst(found):
            return max((item for item in found["worst_by_arc"].values() if item["cell"] == PICTURED),
                       key=lambda item: item["share"])
        clean, fault = worst(entry), worst(faulted[name])
        lines.append(f"| {name} | {clean['share'] * 100:.0f} % | {fault['share'] * 100:.0f} % | {fault['pin']}"
                     + (f" when {fault['when']}" if fault["when"] else "") + " "
                     f"{fault['kind']} at {fault['slew']:g} ns, {fault['load']:g} pF, {fault['vdd']:.2f} V, "
                     f"{fault['temp']:g} C |")
    return lines
