"""Use cases: their windows, fit points and unseen points, and the NLDM sessions of the window study and of the
use-case run, which simulate a subset of each table at those points."""

import dataclasses
import datetime
import json
import math
import os
import sys
import time
from pathlib import Path

from . import config, runner, runs, session, tables
from .config import ConfigError, Corner, _get, _load
from .errors import BenchError
from .stages import TEMPERATURE_LIMITS, corner_name

USE_CASES = config.CONFIGS / "use_cases.toml"
WRITTEN = "written"  # the table of use_cases.toml that the window study's result fills, and its key leaves out
SUBSET = 4  # entries of each index that the fit and the unseen points use
SUPPLY_STEP_MV = 10  # supplies stay on this grid
CAP_MATCH = 0.0005  # ns: a configured cap names the slew index point within half a ps of it
CENTRE = 0.5  # the share of an interval at which a block's centre lies


class UseCaseError(BenchError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Study:
    supply_mv: tuple  # candidate supply half-widths
    temperature_c: tuple  # candidate temperature half-widths
    caps: tuple  # candidate slew caps, ns, with None for the whole index, widest first as configured
    least_supply_mv: int
    least_temperature_c: int


@dataclasses.dataclass(frozen=True)
class Written:
    """The window and cap a use case is written at, and the window study run that chose them."""

    supply_mv: int
    temperature_c: int
    cap: float  # ns, or None for the whole slew index
    chosen_by: str


@dataclasses.dataclass(frozen=True)
class UseCase:
    name: str
    base: Corner
    written: Written = None  # None where no cap holds the least window


@dataclasses.dataclass(frozen=True)
class Window:
    """Half-widths around a base point: the supply's, and the temperature's below and above the base after clipping
    to the temperature limits."""

    supply_mv: int
    temperature_c: int  # as asked
    below: int
    above: int

    @property
    def label(self):
        if self.below == self.above:
            return f"±{self.supply_mv} mV, ±{self.below} C"
        return f"±{self.supply_mv} mV, -{self.below}/+{self.above} C"


def _cap(path, where, value):
    if value == "none":
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise ConfigError(f"{path}: {where} must be \"none\" or a positive number of ns, not {value!r}")
    return float(value)


def read(path=USE_CASES, corner_list=None):
    """(Study, [UseCase]) from use_cases.toml, each base one of the configured corners with the same section, supply
    and temperature, and named there as this use case's base."""
    path = Path(path)
    table = _load(path)
    if unknown := sorted(set(table) - {"study", "use_case", WRITTEN}):
        raise ConfigError(f"{path}: unknown key {unknown[0]}")
    study_table = _get(path, table, "", "study", "a table")
    keys = {"supply_half_widths_mv", "temperature_half_widths_c", "slew_caps_ns", "least_supply_half_width_mv",
            "least_temperature_half_width_c"}
    if unknown := sorted(set(study_table) - keys):
        raise ConfigError(f"{path}: study has an unknown key {unknown[0]}")

    def widths(key, unit, step):
        values = _get(path, study_table, "study", key, "a list of numbers", f" of {unit}",
                      (f"a list of distinct whole multiples of {step} {unit}, each above 0",
                       lambda values: bool(values) and len(set(values)) == len(values)
                       and all(float(value).is_integer() and value > 0 and value % step == 0 for value in values)))
        return tuple(int(value) for value in values)

    # each unseen point lies half a width from its base, which stays on the grid only for these steps
    supply_mv = widths("supply_half_widths_mv", "mV", 2 * SUPPLY_STEP_MV)
    temperature_c = widths("temperature_half_widths_c", "C", 2)
    raw_caps = _get(path, study_table, "study", "slew_caps_ns", "a list")
    caps = tuple(_cap(path, f"study slew_caps_ns entry {number}", value) for number, value in enumerate(raw_caps, 1))
    if len(set(caps)) != len(caps):
        raise ConfigError(f"{path}: study slew_caps_ns names a cap twice")
    least_supply = _get(path, study_table, "study", "least_supply_half_width_mv", "an integer", " of mV",
                        ("one of supply_half_widths_mv", lambda value: value in supply_mv))
    least_temperature = _get(path, study_table, "study", "least_temperature_half_width_c", "an integer", " of C",
                             ("one of temperature_half_widths_c", lambda value: value in temperature_c))
    study = Study(supply_mv, temperature_c, caps, least_supply, least_temperature)

    corner_list = config.corners() if corner_list is None else corner_list
    written_table = _get(path, table, "", WRITTEN, "a table", default={})
    found = []
    for number, entry in enumerate(_get(path, table, "", "use_case", "a list of tables"), 1):
        name = _get(path, entry, f"use_case number {number}", "name", "a string")
        where = f"use case {name}"
        if unknown := sorted(set(entry) - {"name", "base", "section", "vdd", "temp"}):
            raise ConfigError(f"{path}: {where} has an unknown key {unknown[0]}")
        base_name = _get(path, entry, where, "base", "a string")
        base = next((corner for corner in corner_list if corner.name == base_name), None)
        if base is None:
            raise ConfigError(f"{path}: {where} base {base_name} is not a configured corner")
        for key in ("section", "vdd", "temp"):
            value = _get(path, entry, where, key, "a string" if key == "section" else "a number")
            if value != getattr(base, key):
                raise ConfigError(f"{path}: {where} {key} is {value!r}, but its base corner {base.name} has "
                                  f"{getattr(base, key)!r}")
        if base.use_case != name:
            raise ConfigError(f"{path}: {where} takes base corner {base.name}, which corners.toml gives to "
                              f"{base.use_case or 'no use case'}")
        low, high = TEMPERATURE_LIMITS
        if not low < base.temp < high or not float(base.temp).is_integer():
            raise ConfigError(f"{path}: {where} base temperature {base.temp:g} C is not a whole degree inside "
                              f"{low:g} to {high:g} C")
        if abs(base.vdd * 1000 / SUPPLY_STEP_MV - round(base.vdd * 1000 / SUPPLY_STEP_MV)) > 1e-6:
            raise ConfigError(f"{path}: {where} base supply {base.vdd:g} V is not on the {SUPPLY_STEP_MV} mV grid")

        # a side clipped to an odd width would put an unseen point on half a degree
        for temperature_c in study.temperature_c:
            shape = window(base, study.least_supply_mv, temperature_c)
            if shape.below % 2 or shape.above % 2:
                raise ConfigError(f"{path}: {where} base temperature {base.temp:g} C clips the temperature half-width "
                                  f"{temperature_c} C to {shape.below} C below and {shape.above} C above, and an unseen "
                                  "point at half of an odd side is off the whole-degree grid")
        if any(use_case.name == name for use_case in found):
            raise ConfigError(f"{path}: use case {name} is named twice")
        found.append(UseCase(name, base, _written(path, written_table, name, study)))
    if unknown := sorted(set(written_table) - {use_case.name for use_case in found}):
        raise ConfigError(f"{path}: {WRITTEN}.{unknown[0]} names no use case")
    return study, found


def _written(path, written_table, name, study):
    if name not in written_table:
        return None
    entry = _get(path, written_table, WRITTEN, name, "a table")
    where = f"{WRITTEN}.{name}"
    if unknown := sorted(set(entry) - {"supply_half_width_mv", "temperature_half_width_c", "slew_cap_ns", "chosen_by"}):
        raise ConfigError(f"{path}: {where} has an unknown key {unknown[0]}")
    supply = _get(path, entry, where, "supply_half_width_mv", "an integer", " of mV",
                  ("one of the study's supply half-widths", lambda value: value in study.supply_mv))
    temperature = _get(path, entry, where, "temperature_half_width_c", "an integer", " of C",
                       ("one of the study's temperature half-widths", lambda value: value in study.temperature_c))
    if "slew_cap_ns" not in entry:
        raise ConfigError(f"{path}: {where} has no slew_cap_ns")
    cap = _cap(path, f"{where} slew_cap_ns", entry["slew_cap_ns"])
    if cap not in study.caps:
        raise ConfigError(f"{path}: {where} slew_cap_ns {entry['slew_cap_ns']!r} is not one of the study's caps")
    if supply < study.least_supply_mv or temperature < study.least_temperature_c:
        raise ConfigError(f"{path}: {where} window ±{supply} mV and ±{temperature} C is narrower than the least "
                          f"window ±{study.least_supply_mv} mV and ±{study.least_temperature_c} C")
    chosen_by = _get(path, entry, where, "chosen_by", "a string", rule=("the name of a run", bool))
    return Written(supply, temperature, cap, chosen_by)


# windows and points

def window(base, supply_mv, temperature_c):
    """The window of the given half-widths around base, the temperature clipped to its limits on each side."""
    low, high = TEMPERATURE_LIMITS
    below = int(min(temperature_c, base.temp - low))
    above = int(min(temperature_c, high - base.temp))
    if below <= 0 or above <= 0:
        raise UseCaseError(f"{base.name}: no window fits between {low:g} and {high:g} C")
    return Window(supply_mv, temperature_c, below, above)


def written_window(use_case):
    if use_case.written is None:
        raise UseCaseError(f"use case {use_case.name} has no written window")
    return window(use_case.base, use_case.written.supply_mv, use_case.written.temperature_c)


def _vdd(base, offset_mv):
    return round(base.vdd + offset_mv / 1000, 3)


def fit_points(base, shape):
    """(vdd, temp) of the window's 3 x 3 grid: both ends and the base, in supply and in temperature."""
    return [(_vdd(base, sign * shape.supply_mv), float(base.temp + offset))
            for sign in (-1, 0, 1) for offset in (-shape.below, 0, shape.above)]


def unseen_points(base, shape):
    """(vdd, temp) of the four unseen points on the window's edges: (V0 + dV/2, T0 + dT), (V0 - dV/2, T0 - dT),
    (V0 + dV, T0 - dT/2) and (V0 - dV, T0 + dT/2), each dT the half-width of its own side after clipping."""
    half_supply = shape.supply_mv // 2
    return [(_vdd(base, half_supply), float(base.temp + shape.above)),
            (_vdd(base, -half_supply), float(base.temp - shape.below)),
            (_vdd(base, shape.supply_mv), float(base.temp - shape.below / 2)),
            (_vdd(base, -shape.supply_mv), float(base.temp + shape.above / 2))]


def point_corner(base, vdd, temp):
    """A point of a use case as a corner of its base's section, named as the kit names corners."""
    if not float(temp).is_integer() or abs(vdd * 1000 / SUPPLY_STEP_MV - round(vdd * 1000 / SUPPLY_STEP_MV)) > 1e-6:
        raise UseCaseError(f"point {vdd:g} V, {temp:g} C is off the {SUPPLY_STEP_MV} mV and whole-degree grid")
    return Corner(corner_name(base.section, vdd, temp), base.section, vdd, float(temp))


def cap_slews(slews, cap):
    """The slew index points up to cap (ns; None keeps them all). cap must be a point of the index to half a ps."""
    if cap is None:
        return tuple(slews)
    matched = [slew for slew in slews if abs(slew - cap) <= CAP_MATCH]
    if len(matched) != 1:
        raise ConfigError(f"slew cap {cap:g} ns is not a point of the slew index ({', '.join(f'{s:g}' for s in slews)})")
    return tuple(slew for slew in slews if slew <= matched[0])


def subset(values, count=SUBSET):
    """count entries spread evenly by position over values, both ends included."""
    values = tuple(values)
    if len(values) < count:
        raise UseCaseError(f"an index of {len(values)} points has no subset of {count}")
    return tuple(values[math.floor(index * (len(values) - 1) / (count - 1) + 0.5)] for index in range(count))


def study_points(study, use_case):
    """(vdd, temp) of every fit point of every candidate window of a use case but the base, in loop order: supply
    from highest to lowest, then temperature from highest to lowest."""
    found = set()
    for supply_mv in study.supply_mv:
        for temperature_c in study.temperature_c:
            found.update(fit_points(use_case.base, window(use_case.base, supply_mv, temperature_c)))
    found.discard((use_case.base.vdd, float(use_case.base.temp)))
    return sorted(found, reverse=True)


def run_points(use_case):
    """(vdd, temp) of the use-case run: the written window's fit points but the base, then its unseen points."""
    shape = written_window(use_case)
    base = (use_case.base.vdd, float(use_case.base.temp))
    return [point for point in fit_points(use_case.base, shape) if point != base] + unseen_points(use_case.base, shape)


def judged_entries(slews, loads, fractions):
    """(slew, load) of every point judged on an index of slews x loads, in rows of ascending slew and load: the
    index points, each index line of either axis at fractions of every interval of the other, and each block at its
    centre."""
    centre_slews = set(config.inside(slews, (CENTRE,)))
    between_loads, centre_loads = config.inside(loads, fractions), config.inside(loads, (CENTRE,))
    entries = []
    for slew in sorted(set(slews) | set(config.inside(slews, fractions))):
        if slew in slews:
            row = set(loads) | set(between_loads)
        elif slew in centre_slews:
            row = set(loads) | set(centre_loads)
        else:
            row = set(loads)
        entries += [(slew, load) for load in sorted(row)]
    return entries


def fit_entries(use_case, grid, cell_name):
    """The sixteen entries taken at every point: a 4 x 4 subset of the base grid's slews up to the cap and of the
    cell's base loads."""
    return [(slew, load) for slew in subset(cap_slews(grid.slews, use_case.written.cap))
            for load in subset(grid.loads[cell_name])]


def dealt_entries(use_case, grid, cell_name):
    """Every other entry of the cell's own index up to the cap, each index line at the middle of every interval of
    the other axis, and each block at its centre, in rows of ascending slew and load."""
    fit = set(fit_entries(use_case, grid, cell_name))
    index = judged_entries(cap_slews(grid.cell_slews(cell_name), use_case.written.cap), grid.cell_loads(cell_name),
                           (CENTRE,))
    return [entry for entry in index if entry not in fit]


def deal(entries, points):
    """{point: [entry]} with the rows of entries (one slew each) dealt to the points in turn. A row goes whole to
    one point because each entry takes its window from the lighter one before it in its row."""
    rows = {}
    for slew, load in entries:
        rows.setdefault(slew, []).append((slew, load))
    found = {point: [] for point in points}
    for number, row in enumerate(rows.values()):
        found[points[number % len(points)]] += row
    return found


def between_entries(use_case, grid, cell_name):
    """{(vdd, temp): [(slew, load)]} that each point of the use-case run takes beside the sixteen fit entries: the
    rows of the dealt entries go to the eight fit points in turn, and again to the four unseen points in turn."""
    shape = written_window(use_case)
    base = (use_case.base.vdd, float(use_case.base.temp))
    entries = dealt_entries(use_case, grid, cell_name)
    fit = [point for point in fit_points(use_case.base, shape) if point != base]
    return deal(entries, fit) | deal(entries, unseen_points(use_case.base, shape))


def study_slews(study, slews):
    """Every slew that a cap's subset uses, ascending."""
    return tuple(sorted({slew for cap in study.caps for slew in subset(cap_slews(slews, cap))}))


# sessions

class UseCaseSession(session.EntrySession):
    """An NLDM session of one cell at the points of one use case, over a subset of its table entries at every point
    and, where between gives them ({(vdd, temp): [(slew, load)]}), further entries at some of the points. It
    measures no leakage."""

    def __init__(self, cell, configuration, use_case, points, grid, conventions, folder, slews, loads, between=None):
        corner_list = [point_corner(use_case.base, vdd, temp) for vdd, temp in points]
        fit = [(slew, load) for slew in slews for load in loads]
        entries = {corner.name: fit + list((between or {}).get((corner.vdd, corner.temp), ())) for corner in corner_list}
        super().__init__(cell, configuration, corner_list, grid, conventions, folder, entries,
                         f"{cell.name}.{use_case.name}", (tuple(slews), tuple(loads)))
        self.use_case = use_case


def study_sessions(job, study, use_cases, folder):
    slews = study_slews(study, job.grid.slews)
    return [UseCaseSession(cell, job.configuration, use_case, study_points(study, use_case), job.grid,
                           job.conventions, folder, slews, subset(job.grid.loads[cell.name]))
            for cell in job.cells for use_case in use_cases]


def run_sessions(job, use_cases, folder):
    found = []
    for cell in job.cells:
        for use_case in use_cases:
            found.append(run_session(job, use_case, cell, folder))
    return found


def run_session(job, use_case, cell, folder):
    """The session of one cell in the use-case run: the written window's fit points and its unseen points, each over
    the sixteen fit entries and its share of the dealt entries."""
    return UseCaseSession(cell, job.configuration, use_case, run_points(use_case), job.grid, job.conventions, folder,
                          subset(cap_slews(job.grid.slews, use_case.written.cap)), subset(job.grid.loads[cell.name]),
                          between_entries(use_case, job.grid, cell.name))


def read_rows(job, one, folder):
    """{Point: row} of one session's result file in folder, read back through today's checks."""
    return tables.read_timing(Path(folder) / f"{one.name}.csv", one.plan(), job.conventions, one.cell.max_load,
                              one.corners)


# the job

def prepare(kind, config_path=config.CONFIGS / "reference.toml", cells=None, build=None):
    """(job, study, use cases) of the window study or the use-case run."""
    job = runner.prepare(kind, config_path, cells, build)
    study, use_cases = read(corner_list=job.corners)
    return job, study, use_cases


def run_or_reuse(job, planned, jobs, fresh, command_name, extra=None):
    """The finished run of the job's key, made now unless one is there (or fresh). Returns its folder, or None
    where a session failed."""
    folder = runs.RunFolder(job.build, job.key)
    if job.state()[0] != "none" and not fresh:
        path, summary = job.finished()
        print(f"{job.kind.name} {job.key}, finished {summary.get('finished', '?')}, reused; no session runs", flush=True)
        return path
    runner.require_tools()
    with folder.acquire(command_name):
        work = folder.start()
        for one in planned:
            one.progress = runs.Progress(one.name, one.planned())
        print(f"{job.kind.name} {job.key}: {len(planned)} sessions on {jobs} workers, longest first", flush=True)
        started = time.monotonic()
        failures = runner.run_sessions(planned, jobs, name=lambda one: one.name)
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        if failures:
            print(f"error: the run failed; its sessions' logs are in {os.path.relpath(work)}, and the last "
                  "finished run is as it was", file=sys.stderr)
            return None
        wall = round(time.monotonic() - started, 1)
        for one in planned:
            read_rows(job, one, work)
        summary = job.summary() | (extra or {}) | {
            "date": datetime.date.today().isoformat(), "cores": len(os.sched_getaffinity(0)), "workers": jobs,
            "wall_seconds": wall, "sessions": [json.loads(one.summary_path.read_text()) for one in planned]}
        path = folder.finish(summary)
        print(f"{job.kind.name} {job.key}: {len(planned)} sessions in {wall:.0f} s", flush=True)
    return path
