"""Result files read back and checked, and turned into NLDM tables with the slowest side state."""

import csv
import dataclasses
import math
from pathlib import Path

from . import arcs
from .arcs import START, Point, StagePoint, ramp
from .model import CellModel, InputPin, Table, TimingArc
from .errors import BenchError

NUMERIC = ("vdd", "temp", "slew", "load", "delay", "transition", "supply_charge", "input_charge", "start_current", "window",
           "step")
STAGE_NUMERIC = ("vdd", "temp", "slew", "delay", "transition", "supply_charge", "window", "step", "tries", "timepoints",
                 "seconds", "rss_kb", "peak_rss_kb")


class ResultError(BenchError, ValueError):
    pass


def _number(row, key, where):
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise ResultError(f"{where}: {key} is {row.get(key)!r}, not a number") from None
    if not math.isfinite(value):
        raise ResultError(f"{where}: {key} is {value}")
    return value


def _rows(path, kind):
    """(where, row) of every line of a result file; a row of another kind or field count fails."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error.strerror}") from None
    for number, row in enumerate(lines, start=2):
        where = f"{path.name} line {number}"
        if row.get("kind") != kind or None in row or None in row.values():
            raise ResultError(f"{where}: not a {kind} row")
        yield where, row


# ngspice prints a measure to seven digits, so a crossing read back can sit that far past the window's end.
PRINTED_DIGITS = 1e-6


def check_point(row, conventions, where):
    """A delay, transition and window that the point can produce.

    The output cannot cross before the input ramp starts, so a delay is never below minus the ramp's time to its
    threshold, and every crossing that a measure found lies inside the window."""
    edge = row["edge"]
    if edge not in ("rise", "fall"):
        raise ResultError(f"{where}: edge is {edge!r}, not rise or fall")
    for key in ("slew", "load", "window", "step", "transition"):
        if key in row and row[key] <= 0:
            raise ResultError(f"{where}: {key} {row[key]:g} is not positive")
    ramp_ns = ramp(row["slew"], conventions, edge)
    threshold = conventions[f"input_threshold_pct_{edge}"] / 100
    to_threshold = ramp_ns * (threshold if edge == "rise" else 1 - threshold)
    if row["delay"] < -to_threshold:
        raise ResultError(f"{where}: delay {row['delay']:g} ns is earlier than the input ramp, which reaches its "
                          f"threshold {to_threshold:g} ns after it starts")
    crossing = START + to_threshold + row["delay"]
    if crossing > row["window"] * (1 + PRINTED_DIGITS):
        raise ResultError(f"{where}: delay {row['delay']:g} ns puts the output crossing at {crossing:g} ns, "
                          f"past the window of {row['window']:g} ns")
    if row["transition"] / conventions["slew_derate_from_library"] > row["window"] * (1 + PRINTED_DIGITS):
        raise ResultError(f"{where}: transition {row['transition']:g} ns is longer than the window of {row['window']:g} ns")


def check_corner(row, corners, where):
    """The vdd, temp and section of a row are exactly those of the corner it names, which is one of corners.

    The bench writes them from the corner's own floats, so any difference at all is a row of another point."""
    corner = next((corner for corner in corners if corner.name == row["corner"]), None)
    if corner is None:
        raise ResultError(f"{where}: corner {row['corner']!r} is not one of the corners given "
                          f"({', '.join(corner.name for corner in corners) or 'none'})")
    for key, unit in (("vdd", " V"), ("temp", " C"), ("section", "")):
        if row.get(key) != getattr(corner, key):
            raise ResultError(f"{where}: {key} is {row.get(key)!r}{unit}, not the {getattr(corner, key)!r}{unit} of "
                              f"{corner.name}")


# What a point draws, as a charge over its supply, must lie within these shares of its load plus the cell's
# max_load (for a stage, the ladder and receivers in place of the load). The six cells at five corners drew -0.01 to
# 0.56 of it from the supply and 0.003 to 0.061 through an input, so the limits catch a sign or a unit slip and no
# value that a point can produce.
CHARGE_SHARES = (-0.1, 2.0)

# A source's branch current in ngspice is positive into its + terminal, so the charge that a source delivers is
# negative in the file for the supply and a rising input, and positive for a falling input.
DELIVERED = {"supply": -1, "rise": -1, "fall": 1}


def check_charge(name, value, sign, vdd, capacitance, where, least=CHARGE_SHARES[0]):
    """A charge as the file gives it (C), within CHARGE_SHARES of capacitance (pF) times vdd in the direction of a
    delivered charge, whose sign is sign. The bounds are stated in the file's sign too."""
    shares = sorted((sign * least + 0.0, sign * CHARGE_SHARES[1] + 0.0))
    low, high = (share * capacitance * vdd * 1e-12 for share in shares)
    if not low <= value <= high:
        raise ResultError(f"{where}: {name} is {value:.4g} C, outside {low:.4g} to {high:.4g} C "
                          f"({shares[0]:g} to {shares[1]:g} times {capacitance:.4g} pF at {vdd:g} V)")


def switching_charge(row):
    """Charge in C that the supply delivers over the window, less its leakage at the start."""
    return -(row["supply_charge"] - row["start_current"] * row["window"] * 1e-9)


def check_timing_charges(row, max_load, where):
    """The supply's charge less its leakage over the window, and the input's charge, which must be drawn."""
    capacitance = row["load"] + max_load
    check_charge("supply_charge less start_current times window", -switching_charge(row), DELIVERED["supply"],
                 row["vdd"], capacitance, where)

    # the input source must deliver some charge on its edge
    edge, charge = row["edge"], row["input_charge"]
    sign = DELIVERED[edge]
    if not sign * charge > 0:
        raise ResultError(f"{where}: input_charge is {charge:.4g} C on a {edge} of the input, which must be "
                          f"{'below' if sign < 0 else 'above'} 0 C")
    check_charge(f"input_charge on a {edge} of the input", charge, sign, row["vdd"], capacitance, where, least=0.0)


def read_points(path, plan, conventions, kind, numeric, point_of, charges, corners):
    """{point: row} for every planned point of one kind, from a result file; point_of makes a row's point, and
    charges(row, where) checks its charges. Every row must be of one of corners.

    A missing, doubled or non-numeric row fails, and so does a value that its point cannot produce."""
    path = Path(path)
    found = {}
    for where, row in _rows(path, kind):
        values = {key: _number(row, key, where) for key in numeric}
        check_corner(row | values, corners, where)
        check_point(row | values, conventions, where)
        charges(row | values, where)
        point = point_of(row | values)
        if point in found:
            raise ResultError(f"{where}: {point} appears twice")
        found[point] = row | values
    planned = list(plan)
    if missing := [point for point in planned if point not in found]:
        raise ResultError(f"{path.name}: no row for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    if extra := set(found) - set(planned):
        raise ResultError(f"{path.name}: unplanned row {sorted(extra, key=str)[0]}")
    return found


def read_timing(path, plan, conventions, max_load, corners):
    """{Point: row} for every planned NLDM point, from the result file of a cell of the given max_load (pF), whose
    rows are of the given corners."""
    return read_points(path, plan, conventions, "timing", NUMERIC,
                       lambda row: Point(row["corner"], row["pin"], row["side"], row["edge"], row["slew"], row["load"]),
                       lambda row, where: check_timing_charges(row, max_load, where), corners)


def read_stage(path, plan, conventions, capacitance, corners):
    """{StagePoint: row} for every planned stage point, from a stage result file, whose rows are of the given corners.
    capacitance (pF) is the ladder's and the receivers' with the cell's max_load, or {ladder: that} for a file of
    several ladders, and the whole stage's supply charge is held to it."""

    def charges(row, where):
        if isinstance(capacitance, dict):
            if row["ladder"] not in capacitance:
                raise ResultError(f"{where}: ladder {row['ladder']!r} is not one of {', '.join(capacitance)}")
            held = capacitance[row["ladder"]]
        else:
            held = capacitance
        check_charge("supply_charge", row["supply_charge"], DELIVERED["supply"], row["vdd"], held, where)

    return read_points(path, plan, conventions, "stage", STAGE_NUMERIC,
                       lambda row: StagePoint(row["corner"], row["ladder"], row["pin"], row["side"], row["edge"],
                                              row["slew"]),
                       charges, corners)


@dataclasses.dataclass(frozen=True)
class StageTable:
    """Delay and far-end slew of one arc, side state, input edge and ladder over supply and temperature, in ns, each
    indexed [supply][temperature] with both axes ascending."""

    cell: str
    pin: str
    side: str
    edge: str  # of the input
    output_edge: str
    ladder: str
    supplies: tuple  # V
    temperatures: tuple  # C
    delay: tuple
    transition: tuple

    @property
    def name(self):
        side = f" side {self.side}" if self.side != "-" else ""
        return f"{self.cell} {self.pin} {self.edge}{side} on {self.ladder}"


def stage_tables(path, cell, ladders, corners, slew, conventions, capacitance):
    """{(pin, side, input edge, ladder): StageTable} of one cell, from its gathered result file, whose rows must be
    exactly every arc, side state and edge of the cell on each of ladders at every one of corners, with input slew
    slew. The report, the inversion and the drift bench all read stage rows through this."""
    plan = [StagePoint(corner.name, ladder, arc.pin, side, edge, slew)
            for ladder in ladders for corner in corners for arc in cell.arcs for side in arc.side_names()
            for edge in arcs.EDGES]
    rows = read_stage(path, plan, conventions, capacitance, corners)
    supplies = tuple(sorted({corner.vdd for corner in corners}))
    temperatures = tuple(sorted({corner.temp for corner in corners}))
    by_point = {(corner.vdd, corner.temp): corner.name for corner in corners}
    if len(by_point) != len(supplies) * len(temperatures):
        raise ResultError(f"{Path(path).name}: the corners do not make a grid of every supply at every temperature")
    found = {}
    for ladder in ladders:
        for arc in cell.arcs:
            for side in arc.side_names():
                for edge in arcs.EDGES:
                    def grid(key):
                        return tuple(tuple(rows[StagePoint(by_point[vdd, temp], ladder, arc.pin, side, edge, slew)][key]
                                           for temp in temperatures) for vdd in supplies)
                    out = arcs.output_edge(cell.function, arc.pin, arcs.side_levels(side), edge)
                    found[arc.pin, side, edge, ladder] = StageTable(cell.name, arc.pin, side, edge, out, ladder,
                                                                    supplies, temperatures, grid("delay"),
                                                                    grid("transition"))
    return found


def read_leakage(path, cell, corners):
    """{(corner, state): supply current in A} for every input state at every corner, from rows of those corners."""
    path = Path(path)
    found = {}
    for where, row in _rows(path, "leakage"):
        check_corner(row | {key: _number(row, key, where) for key in ("vdd", "temp")}, corners, where)
        if (row["corner"], row["state"]) in found:
            raise ResultError(f"{where}: leakage of {row['corner']} {row['state']} appears twice")
        current = _number(row, "supply_current", where)
        # the supply delivers leakage, so its branch current is negative
        if not current < 0:
            raise ResultError(f"{where}: supply_current {current:g} A is not drawn from the supply")
        found[row["corner"], row["state"]] = current
    for corner in corners:
        for levels in arcs.input_states(cell.inputs):
            state = arcs.state_name(levels)
            if (corner.name, state) not in found:
                raise ResultError(f"{path.name}: no leakage row for {corner.name} {state}")
    return found


def slowest(rows, corner, arc, transitions, slew, load, measure=lambda row: row["delay"]):
    """The row of the largest measure over the (side state, input edge) transitions at one index; the first wins a
    tie. The measure is the delay unless another table asks for its own."""
    best = None
    for side, edge in transitions:
        row = rows[Point(corner.name, arc.pin, arcs.side_name(side), edge, slew, load)]
        if best is None or measure(row) > measure(best):
            best = row
    return best


def internal_energy(row, output_edge):
    """Energy from the supply in pJ, less leakage over the window and the load's C V^2 when the supply charges it."""
    vdd = row["vdd"]
    energy = vdd * switching_charge(row) * 1e12
    if output_edge == "rise":
        energy -= row["load"] * vdd ** 2
    return energy


def cell_model(cell, corner, rows, leakage, slews, loads, area, area_source, capacitance_slew=None):
    """The CellModel of one cell at one corner, from checked result rows; pin capacitance at capacitance_slew, by
    default the middle of slews."""
    timing, pins = [], {}
    for arc in cell.arcs:
        tables = {}
        for out in arcs.EDGES:
            transitions = arcs.pairs(cell.function, arc.pin, [dict(side) for side in arc.sides], out)
            # Each table keeps its own worst over the states it covers, so that a default group never gives STA a
            # slew or energy that any of them exceeds. The slowest state's own slew can be far from the worst:
            # mux2i_1 S to Y falls in 689 ps with a 47 ps slew from one data state, in 387 ps with 155 ps from the other.
            for table, measure in ((f"cell_{out}", lambda row: row["delay"]),
                                   (f"{out}_transition", lambda row: row["transition"]),
                                   (f"{out}_power", lambda row: internal_energy(row, out))):
                tables[table] = Table(slews, loads, [[measure(slowest(rows, corner, arc, transitions, slew, load, measure))
                                                      for load in loads] for slew in slews])
        timing.append(TimingArc(arc.pin, arc.sense, "combinational", **tables))
        timing += conditional_arcs(cell, corner, arc, rows, slews, loads)
        pins[arc.pin] = InputPin(arc.pin, *(pin_capacitance(rows, corner, arc, edge, slews, loads, capacitance_slew)
                                            for edge in arcs.EDGES))
    leakages = []
    for levels in arcs.input_states(cell.inputs):
        state = arcs.state_name(levels)
        leakages.append((when_text(levels), -leakage[corner.name, state] * corner.vdd * 1e9))
    return CellModel(cell.name, area, area_source, [pins[pin] for pin in cell.inputs], cell.output, cell.function,
                     cell.max_load, timing, leakages)


def when_text(levels):
    """Liberty's when of a state {pin: level}, such as "!A1&A2"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def conditional(cell):
    """Whether the cell's arcs carry conditional groups: every arc of a cell in which some arc has more than one side
    state. OpenSTA with sta_cond_default_arcs_enabled off disables every default group of a cell that holds any
    conditional group, so an arc of one side state in such a cell needs a conditional group of its own to be timed."""
    return any(len(arc.sides) > 1 for arc in cell.arcs)


def conditional_arcs(cell, corner, arc, rows, slews, loads):
    """One timing group per side state of each arc of a cell that has conditional groups, each with its when, the
    timing_sense that state gives, and the delay and transition tables of that state alone; none in another cell."""
    if not conditional(cell):
        return []
    found = []
    for side in arc.sides:
        levels = dict(side)
        tables = {}
        for out in arcs.EDGES:
            transitions = arcs.pairs(cell.function, arc.pin, [levels], out)
            for table, measure in ((f"cell_{out}", lambda row: row["delay"]),
                                   (f"{out}_transition", lambda row: row["transition"])):
                tables[table] = Table(slews, loads, [[measure(slowest(rows, corner, arc, transitions, slew, load, measure))
                                                      for load in loads] for slew in slews])
        found.append(TimingArc(arc.pin, arcs.sense(cell.function, arc.pin, [levels]), "combinational", **tables,
                               when=when_text(levels)))
    return found


def pin_capacitance(rows, corner, arc, edge, slews, loads, slew=None):
    """Charge drawn from the input's source over its swing, in pF: at slew (by default the middle one), lightest
    load, largest over side states."""
    slew = slews[len(slews) // 2] if slew is None else slew
    charges = [rows[Point(corner.name, arc.pin, side, edge, slew, loads[0])]["input_charge"] for side in arc.side_names()]
    sign = -1 if edge == "rise" else 1
    return max(sign * charge for charge in charges) / corner.vdd * 1e12
