"""NLDM sessions: one ngspice process per cell and configuration, looping over PVT points with alter."""

import csv
import dataclasses
import itertools
import json
import math
import time
from pathlib import Path

from . import config, kit
from .arcs import EDGES, START, Point, input_states, output_edge, ramp, side_levels, state_name
from .ngspice import Session, SimulationError, batch, errors, measures

DECKS = config.ROOT / "decks"
STEPS = 2000  # maximum step of a point without a faster neighbour of its own block: the window over this
STEP_FRACTION = 1 / 200  # maximum step of every other point: this share of the neighbour's delay plus slew
DOUBLINGS = 2
FRESH_TOLERANCE = 0.005

# At ngspice's default gmin the conductance across each junction draws more
# than the devices leak, so the operating points for leakage use a smaller one.
DEFAULT_GMIN = 1e-12
LEAKAGE_GMIN = 1e-15

TIMING_FIELDS = ("kind", "corner", "section", "vdd", "temp", "pin", "side", "edge", "slew", "load", "delay",
                 "transition", "supply_charge", "input_charge", "start_current", "window", "step", "tries", "rss_kb")
LEAKAGE_FIELDS = ("kind", "corner", "section", "vdd", "temp", "state", "supply_current")


class PointError(SimulationError):
    pass


def node(port):
    if port in ("VGND", "VNB"):
        return "0"
    if port in ("VPWR", "VPB"):
        return "vpwr"
    return port.lower()


def pulse(low, high, ramp_ns, edge):
    """PULSE arguments (V, ns) of an edge that starts at START and holds."""
    first, second = (low, high) if edge == "rise" else (high, low)
    return f"{first:g} {second:g} {START:g}n {ramp_ns:.6g}n {ramp_ns:.6g}n 1e6n 2e6n"


def level_pulse(level):
    return f"{level:g} {level:g} 0 1n 1n 1e6n 2e6n"


def render(template, **fields):
    return (DECKS / template).read_text().format(**fields)


def deck_fields(cell, configuration, corner):
    return {
        "cell": cell.name, "configuration": configuration.run_name, "netlist": cell.netlist,
        "model_file": kit.expand(configuration.model_file), "section": corner.section,
        "method": configuration.method, "reltol": f"{configuration.reltol:g}",
        "nodes": " ".join(node(port) for port in cell.ports), "output": node(cell.output),
    }


def crossing_lines(pin, out, edge, out_edge, vdd, conventions):
    """meas lines of the delay from the input's threshold to the output's, and the output's transition."""
    half_in = vdd * conventions[f"input_threshold_pct_{edge}"] / 100
    half_out = vdd * conventions[f"output_threshold_pct_{out_edge}"] / 100
    low = vdd * conventions[f"slew_lower_threshold_pct_{out_edge}"] / 100
    high = vdd * conventions[f"slew_upper_threshold_pct_{out_edge}"] / 100
    first, last = (low, high) if out_edge == "rise" else (high, low)
    return [
        f"meas tran delay trig v({pin}) val={half_in:.6g} {edge}=1 targ v({out}) val={half_out:.6g} {out_edge}=1",
        f"meas tran transition trig v({out}) val={first:.6g} {out_edge}=1 targ v({out}) val={last:.6g} {out_edge}=1",
    ]


def measure_lines(pin, out, edge, out_edge, vdd, conventions, stop):
    return crossing_lines(pin, out, edge, out_edge, vdd, conventions) + [
        f"meas tran supply_charge integ vdd#branch from=0 to={stop:.6g}n",
        f"meas tran input_charge integ v{pin}#branch from=0 to={stop:.6g}n",
        f"meas tran start_current find vdd#branch at=0",
    ]


class PointSession:
    """One ngspice process that loads the model file once and loops over supply and temperature with alter and
    option temp, measuring each point with its own window and maximum step. Subclasses give the deck, the plan in
    loop order, each point's neighbours and its measures."""

    kind = "timing"
    fields = TIMING_FIELDS

    def __init__(self, cell, configuration, corner_list, conventions, folder, name, slews):
        self.cell, self.configuration, self.corners = cell, configuration, corner_list
        self.arcs = cell.arcs
        self.conventions = conventions
        self.slews = tuple(slews)
        self.name = name
        self.folder = Path(folder) / name
        self.results = Path(folder) / f"{name}.csv"
        self.summary_path = Path(folder) / f"{name}.json"
        self.rows, self.simulations, self.measured, self.seeds = [], 0, {}, {}
        self.step_fraction = STEP_FRACTION
        self.steps = STEPS
        self.progress = None  # called with the points done, after each point

    def planned(self):
        return sum(1 for _ in self.plan())

    def done_count(self):
        return len(self.rows)

    def point_done(self):
        if self.progress:
            self.progress(self.done_count())

    def run(self):
        started = time.monotonic()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.point_done()
        deck = self.folder / "session.sp"
        deck.write_text(self.deck(self.corners[0]))
        self.session = Session(deck, self.folder)
        try:
            plan = list(self.plan())
            for corner in self.corners:
                self.measure_corner(corner, plan)
        finally:
            code = self.session.close()
        if code not in (0, None):
            raise SimulationError(f"{self.name}: ngspice exited with code {code}")
        self.wall_seconds = time.monotonic() - started
        self.write()
        self.fresh = self.check_fresh_deck()
        self.write_summary()
        return self

    def measure_corner(self, corner, plan):
        """Every planned point of one corner, arc by arc, each from its neighbours measured before it."""
        self.send([f"alter vdd dc = {corner.vdd:g}", f"option temp = {corner.temp:g}"])
        self.before_timing(corner)
        for arc in self.arcs:
            self.send(["delete all", f"save {' '.join(self.saved(arc))}"])
            for point in (point for point in plan if point.corner == corner.name and point.pin == arc.pin):
                neighbour, own = self.neighbours(corner, arc, point)
                row = self.measure_point(corner, arc, side_levels(point.side), point, neighbour, own)
                self.measured[point] = row
                self.seeds.setdefault(corner.name, row)
                self.rows.append(row)
                self.point_done()

    def before_timing(self, corner):
        pass

    def send(self, lines, point=None):
        reply = self.session.send(lines)
        if problems := errors(reply):
            raise PointError(f"{self.name}" + (f" at {point}" if point else "") + f": {problems[0]}")
        return reply

    def set_inputs(self, levels, vdd):
        return [f"alter @v{pin.lower()}[pulse] = [ {level_pulse(levels[pin] * vdd)} ]" for pin in self.cell.inputs]

    def input_edge(self, corner, arc, side, point):
        """alter lines that hold the side inputs and ramp the arc's pin."""
        setup = self.set_inputs({**side, arc.pin: 0}, corner.vdd)
        ramp_ns = ramp(point.slew, self.conventions, point.edge)
        setup[self.cell.inputs.index(arc.pin)] = (f"alter @v{arc.pin.lower()}[pulse] = "
                                                  f"[ {pulse(0, corner.vdd, ramp_ns, point.edge)} ]")
        return setup

    def window(self, point, edge, neighbour):
        ramp_ns = ramp(point.slew, self.conventions, edge)
        if neighbour is None:
            return START + ramp_ns + self.first_window
        return START + ramp_ns + 4 * (max(neighbour["delay"], 0) + neighbour["transition"])

    def max_step(self, stop, neighbour):
        """The output's own time scale, from a faster point of the same arc, side state and edge, sets the step.
        The first point of each such block has none and takes a share of its window, as every point does where
        step_fraction is None."""
        if neighbour is None or self.step_fraction is None:
            return stop / self.steps
        return self.step_fraction * (max(neighbour["delay"], 0) + neighbour["transition"])

    def simulate(self, point, setup, measures_at, stop, step, required, doublings=DOUBLINGS, steps=None):
        """(values, window, tries) of a point's tran, its window doubled until the output crosses its thresholds.
        With steps, the maximum step follows each window as that share of it."""
        for tries in range(doublings + 1):
            if steps:
                step = stop / steps
            lines = setup + [f"tran {step:.6g}n {stop:.6g}n"] + measures_at(stop) + ["destroy all"]
            values, failed = measures(self.send(lines, point))
            self.simulations += 1
            if {"delay", "transition"} <= set(values):
                break
            stop *= 2
        else:
            raise PointError(f"{self.name} at {point}: output did not cross its thresholds within {stop / 2:.4g} ns "
                             f"after {doublings} doublings ({', '.join(failed) or 'no value'})")
        missing = set(required) - set(values)
        if failed or missing:
            raise PointError(f"{self.name} at {point}: measure {', '.join(failed or sorted(missing))} failed")
        return values, stop, step, tries + 1

    def write(self):
        with open(self.results, "w", newline="") as file:
            writer = csv.DictWriter(file, self.fields, extrasaction="raise")
            writer.writeheader()
            writer.writerows(self.rows)

    def check_point(self):
        """The point rerun from a fresh deck: the last corner, first arc and side state, and the middle of the
        session's other axes."""
        corner, arc = self.corners[-1], self.arcs[0]
        point = self.middle_point(corner, arc)
        row = self.measured[point]
        return corner, arc, point, row

    def check_fresh_deck(self):
        corner, arc, point, row = self.check_point()
        folder = self.folder / "fresh"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "point.sp"
        deck.write_text(self.fresh_deck(corner, arc, side_levels(point.side), point, row["window"], row["step"]))
        values = fresh_values(deck, folder, point, self.conventions)
        result = {"point": str(point), "session": {key: row[key] for key in ("delay", "transition")}, "fresh": values}
        for key in ("delay", "transition"):
            if not agree(row[key], values[key], FRESH_TOLERANCE):
                raise SimulationError(f"{self.name} at {point}: {key} {row[key]:.6g} ns in the session but "
                                      f"{values[key]:.6g} ns from a fresh deck, beyond {FRESH_TOLERANCE:.1%}")
        return result

    def summary(self):
        return {"cell": self.cell.name, "section": self.section, "configuration": self.configuration.run_name,
                "corners": [corner.name for corner in self.corners], "simulations": self.simulations,
                "wall_seconds": round(self.wall_seconds, 2), "load_seconds": round(self.session.load_seconds, 2),
                "rows": len(self.rows), "fresh_deck": self.fresh,
                "peak_rss_kb": max((row["rss_kb"] for row in self.rows), default=0),
                "doubled_points": sum(row["tries"] > 1 for row in self.rows)}

    def write_summary(self):
        self.summary_path.write_text(json.dumps(self.summary(), indent=1) + "\n")


class NldmSession(PointSession):
    """Runs every point of one cell under one configuration and model section, in a folder of its own, and writes
    the session's result files beside that folder."""

    def __init__(self, cell, configuration, corner_list, grid, conventions, folder, slews=None, loads=None, name=None):
        if len({corner.section for corner in corner_list}) != 1:
            raise SimulationError("one session serves one model section")
        self.section = corner_list[0].section
        super().__init__(cell, configuration, corner_list, conventions, folder, name or f"{cell.name}.{self.section}",
                         slews or grid.cell_slews(cell.name))
        self.loads = tuple(loads or grid.cell_loads(cell.name))
        self.first_window = grid.first_window
        self.leakage_results = Path(folder) / f"{self.name}.leakage.csv"
        self.leakage = []

    def plan(self):
        """Every timing point in loop order: corner, arc, side state, edge, slew, load."""
        for corner, arc in itertools.product(self.corners, self.cell.arcs):
            for side, edge, slew, load in itertools.product(arc.side_names(), EDGES, self.slews, self.loads):
                yield Point(corner.name, arc.pin, side, edge, slew, load)

    def states(self):
        return input_states(self.cell.inputs)

    def planned(self):
        """Timing points and leakage operating points of the session."""
        return super().planned() + len(self.states()) * len(self.corners)

    def done_count(self):
        return len(self.rows) + len(self.leakage)

    def deck(self, corner):
        sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pulse({level_pulse(0)})" for pin in self.cell.inputs)
        return render("nldm.sp", **deck_fields(self.cell, self.configuration, corner), vdd=f"{corner.vdd:g}",
                      sources=sources, load=f"{self.loads[0]:g}p")

    def saved(self, arc):
        pin = arc.pin.lower()
        return [f"v({pin})", f"v({self.cell.output.lower()})", "vdd#branch", f"v{pin}#branch"]

    def neighbours(self, corner, arc, point):
        """(the faster point whose delay and slew set the window, the same where it is of the point's own block).
        Along a row of loads it is the lighter load, down the first column the faster slew, and the first point of
        a block takes the first point measured at its corner."""
        slew, load = self.slews.index(point.slew), self.loads.index(point.load)
        if load:
            found = self.measured[dataclasses.replace(point, load=self.loads[load - 1])]
        elif slew:
            found = self.measured[dataclasses.replace(point, slew=self.slews[slew - 1])]
        else:
            return self.seeds.get(corner.name), None
        return found, found

    def before_timing(self, corner):
        for state in self.states():
            name = state_name(state)
            lines = self.set_inputs(state, corner.vdd) + [f"option gmin = {LEAKAGE_GMIN:g}", "op",
                                                          "let supply_current = vdd#branch", "print supply_current",
                                                          "destroy all", f"option gmin = {DEFAULT_GMIN:g}"]
            reply = self.send(lines, f"{corner.name} leakage {name}")
            self.simulations += 1
            values, _ = measures(reply)
            if "supply_current" not in values:
                raise PointError(f"{self.name} at {corner.name} leakage {name}: no supply current printed")
            self.leakage.append({"kind": "leakage", "corner": corner.name, "section": corner.section,
                                 "vdd": corner.vdd, "temp": corner.temp, "state": name,
                                 "supply_current": values["supply_current"]})
            self.point_done()

    def measure_point(self, corner, arc, side, point, neighbour, own=None):
        pin, out = arc.pin.lower(), self.cell.output.lower()
        out_edge = output_edge(self.cell.function, arc.pin, side, point.edge)
        setup = self.input_edge(corner, arc, side, point) + [f"alter cload = {point.load:g}p"]
        stop = self.window(point, point.edge, neighbour)
        values, stop, step, tries = self.simulate(
            point, setup, lambda stop: measure_lines(pin, out, point.edge, out_edge, corner.vdd, self.conventions, stop),
            stop, self.max_step(stop, own), ("supply_charge", "input_charge", "start_current"))
        scale = self.conventions["slew_derate_from_library"]
        return {"kind": "timing", **dataclasses.asdict(point), "section": corner.section, "vdd": corner.vdd,
                "temp": corner.temp, "delay": values["delay"] * 1e9, "transition": values["transition"] * 1e9 * scale,
                "supply_charge": values["supply_charge"], "input_charge": values["input_charge"],
                "start_current": values["start_current"], "window": stop, "step": float(f"{step:.6g}"),
                "tries": tries, "rss_kb": self.session.rss_kb()}

    def write(self):
        super().write()
        with open(self.leakage_results, "w", newline="") as file:
            writer = csv.DictWriter(file, LEAKAGE_FIELDS, extrasaction="raise")
            writer.writeheader()
            writer.writerows(self.leakage)

    def middle_point(self, corner, arc):
        return Point(corner.name, arc.pin, arc.side_names()[0], "rise", self.slews[len(self.slews) // 2],
                     self.loads[len(self.loads) // 2])

    def fresh_deck(self, corner, arc, side, point, stop, step):
        """The point's own deck, with .temp and plain sources."""
        return render("point.sp", **deck_fields(self.cell, self.configuration, corner), point=str(point),
                      temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                      sources=plain_sources(self.cell, arc, side, point, corner.vdd, self.conventions),
                      load=f"{point.load:g}p", step=f"{step:.6g}n", stop=f"{stop:.6g}n",
                      measures=fresh_measures(self.cell, arc, side, point, node(self.cell.output), corner.vdd,
                                              self.conventions))

    def summary(self):
        return super().summary() | {"leakage_rows": len(self.leakage)}


class EntrySession(NldmSession):
    """An NLDM session over its own (slew, load) entries at each corner, in rows of ascending slew and load. Each
    point takes its window and step from the lighter point before it in its row, and a row's first point from the
    first point of the row before. It measures no leakage."""

    def __init__(self, cell, configuration, corner_list, grid, conventions, folder, entries, name, index=None):
        """entries is {corner name: [(slew, load)]}; index, (slews, loads), names the table whose middle entry the
        fresh deck reruns, and must be planned at the last corner."""
        super().__init__(cell, configuration, corner_list, grid, conventions, folder, name=name)
        self.index = index or (self.slews, self.loads)
        self.rows_of = {}
        for corner in corner_list:
            rows = self.rows_of[corner.name] = {}
            for slew, load in sorted(entries[corner.name]):
                rows.setdefault(slew, []).append(load)

    def states(self):
        return []

    def entries(self, corner):
        """(slew, load) of every entry at a corner, in loop order."""
        return [(slew, load) for slew, loads in self.rows_of[corner.name].items() for load in loads]

    def plan(self):
        for corner in self.corners:
            for arc in self.cell.arcs:
                for side, edge in itertools.product(arc.side_names(), EDGES):
                    for slew, loads in self.rows_of[corner.name].items():
                        for load in loads:
                            yield Point(corner.name, arc.pin, side, edge, slew, load)

    def neighbours(self, corner, arc, point):
        rows = self.rows_of[corner.name]
        slews, row = list(rows), rows[point.slew]
        at = row.index(point.load)
        if at:
            found = self.measured[dataclasses.replace(point, load=row[at - 1])]
        elif slews.index(point.slew):
            before = slews[slews.index(point.slew) - 1]
            found = self.measured[dataclasses.replace(point, slew=before, load=rows[before][0])]
        else:
            return self.seeds.get(corner.name), None
        return found, found

    def middle_point(self, corner, arc):
        slews, loads = self.index
        return Point(corner.name, arc.pin, arc.side_names()[0], "rise", slews[len(slews) // 2], loads[len(loads) // 2])


def agree(first, second, tolerance):
    """Whether two values agree within a relative tolerance of the second."""
    if not (math.isfinite(first) and math.isfinite(second)) or second == 0:
        return False
    return abs(first - second) <= tolerance * abs(second)


def plain_sources(cell, arc, side, point, vdd, conventions):
    """Sources of a fresh deck: the arc's pin ramps and every other input is a dc level."""
    ramp_ns = ramp(point.slew, conventions, point.edge)
    lines = []
    for pin in cell.inputs:
        if pin == arc.pin:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pulse({pulse(0, vdd, ramp_ns, point.edge)})")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 dc {side[pin] * vdd:g}")
    return "\n".join(lines)


def fresh_measures(cell, arc, side, point, out, vdd, conventions):
    """The .meas cards of a fresh deck: the session's own delay and transition measures."""
    out_edge = output_edge(cell.function, arc.pin, side, point.edge)
    return "\n".join("." + line for line in crossing_lines(arc.pin.lower(), out, point.edge, out_edge, vdd, conventions))


def fresh_values(deck, folder, point, conventions):
    """Delay and transition in ns from a batch run of a fresh deck."""
    values, failed = measures(batch(deck, folder))
    if failed or not {"delay", "transition"} <= set(values):
        raise SimulationError(f"fresh deck at {point}: measure {', '.join(failed) or 'delay or transition'} failed")
    return {"delay": values["delay"] * 1e9, "transition": values["transition"] * 1e9 * conventions["slew_derate_from_library"]}


def gather(sessions, folder):
    """One timing and one leakage result file per cell, from the result files of its sessions in order."""
    by_cell = {}
    for one in sessions:
        by_cell.setdefault(one.cell.name, []).append(one)
    for name, group in by_cell.items():
        for suffix, fields, part in ((".csv", TIMING_FIELDS, "results"), (".leakage.csv", LEAKAGE_FIELDS, "leakage_results")):
            with open(Path(folder) / f"{name}{suffix}", "w", newline="") as out:
                writer = csv.DictWriter(out, fields, extrasaction="raise")
                writer.writeheader()
                for one in group:
                    with open(getattr(one, part), newline="") as file:
                        reader = csv.DictReader(file)
                        if tuple(reader.fieldnames or ()) != fields:
                            raise SimulationError(f"{getattr(one, part)} has columns {reader.fieldnames}, not {fields}")
                        writer.writerows(reader)
