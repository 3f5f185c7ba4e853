"""Stage sessions: a cell driving an RC ladder into an inv_4, over every supply and temperature in one session."""

import dataclasses
import time

from . import config, wires
from .arcs import START, StagePoint, output_edge, ramp, side_levels
from .config import ConfigError, Corner, _get, _load
from .ngspice import SimulationError
from .session import (PointSession, crossing_lines, deck_fields, fresh_measures, level_pulse, node,
                      plain_sources, render)

SWEEP = config.CONFIGS / "stages.toml"
FAR = "far"
SCOUT_STEPS = 200  # the scout only finds the time scale of the first point
SCOUT_DOUBLINGS = 10
TEMPERATURE_LIMITS = (-40, 125)  # C
STAGE_FIELDS = ("kind", "corner", "section", "vdd", "temp", "ladder", "pin", "side", "edge", "slew", "delay",
                "transition", "supply_charge", "window", "step", "tries", "timepoints", "seconds", "rss_kb",
                "peak_rss_kb")


@dataclasses.dataclass(frozen=True)
class Sweep:
    supplies: tuple  # V, as configured
    temperatures: tuple  # C, in loop order
    slew: float  # ns
    receiver: str
    sample: tuple = ()  # (cell, ladder) of every stage of the CI sample, as configured


def sweep(path=SWEEP):
    table = _load(path)
    unknown = sorted(set(table) - {field.name for field in dataclasses.fields(Sweep)})
    if unknown:
        raise ConfigError(f"{path}: unknown key {unknown[0]}")

    def numbers(key, unit, low, high):
        values = _get(path, table, "", key, "a list of numbers", unit,
                      (f"a list of distinct values from {low:g} to {high:g}{unit}",
                       lambda values: bool(values) and len(set(values)) == len(values)
                       and all(low <= value <= high for value in values)))
        return tuple(float(value) for value in values)

    supplies = numbers("supplies", " V", 0.5, 2.5)
    temperatures = numbers("temperatures", " C", *TEMPERATURE_LIMITS)

    # points are named to 10 mV and 1 C
    for key, values, scale, unit in (("supplies", supplies, 100, "10 mV"), ("temperatures", temperatures, 1, "1 C")):
        if off := [value for value in values if abs(value * scale - round(value * scale)) > 1e-9]:
            raise ConfigError(f"{path}: {key} must be whole multiples of {unit}, not {off[0]:g}")
    slew = float(_get(path, table, "", "slew", "a number", " of ns", ("above 0 ns", lambda value: value > 0)))
    receiver = _get(path, table, "", "receiver", "a string")

    # the CI sample
    sample = []
    for number, entry in enumerate(_get(path, table, "", "sample", "a list of tables", default=[]), 1):
        where = f"sample number {number}"
        if unknown := sorted(set(entry) - {"cell", "ladders"}):
            raise ConfigError(f"{path}: {where} has an unknown key {unknown[0]}")
        cell = _get(path, entry, where, "cell", "a string")
        ladders = _get(path, entry, where, "ladders", "a list of strings", rule=("a non-empty list", bool))
        sample += [(cell, ladder) for ladder in ladders]
    if twice := sorted({stage for stage in sample if sample.count(stage) > 1}):
        raise ConfigError(f"{path}: the sample names {twice[0][0]} on {twice[0][1]} twice")
    return Sweep(supplies, temperatures, slew, receiver, tuple(sample))


def receiver(sweep, path=SWEEP, cell_list=None):
    """The receiver cell that the sweep names, which must be a configured cell with one input."""
    cell_list = config.cells() if cell_list is None else cell_list
    found = next((cell for cell in cell_list if cell.name == sweep.receiver), None)
    if found is None:
        raise ConfigError(f"{path}: receiver {sweep.receiver} is not a cell of {config.CONFIGS.name}/cells.toml "
                          f"(cells: {', '.join(cell.name for cell in cell_list)})")
    if len(found.inputs) != 1:
        raise ConfigError(f"{path}: receiver {found.name} has inputs {', '.join(found.inputs)}; a receiver must have "
                          "one input")
    return found


def corner_name(section, vdd, temp):
    """A corner's name in the kit's style, for example tt_n40C_0v90 or tt_025C_1v80."""
    temp += 0.0  # -0.0 from TOML is 0 C
    degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"{section}_{degrees}C_{vdd:.2f}".replace(".", "v")


def stage_corners(section, supplies, temperatures):
    """Every supply and temperature in loop order: each temperature in turn, from its highest supply down."""
    found = [Corner(corner_name(section, vdd, temp), section, vdd, temp)
             for temp in temperatures for vdd in sorted(supplies, reverse=True)]
    names = [corner.name for corner in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise SimulationError(f"two points are named {twice[0]}: supplies are named to 10 mV and temperatures to 1 C")
    return found


def faster_corners(corner_list):
    """{corner: the corner before it in the chain of faster points}: the next higher supply at the same temperature,
    and for the highest supply of a temperature the highest supply of the temperature before. The first has none."""
    before, first, previous, seen = {}, None, None, set()
    for corner in corner_list:
        if previous is not None and previous.temp == corner.temp:
            if corner.vdd >= previous.vdd:
                raise SimulationError(f"{corner.name} follows {previous.name}: a temperature runs from its highest "
                                      f"supply down")
            before[corner.name] = previous.name
        else:
            if corner.temp in seen:
                raise SimulationError(f"{corner.name}: the supplies of {corner.temp:g} C are not in one run")
            if first is not None:
                before[corner.name] = first.name
            first = corner
            seen.add(corner.temp)
        previous = corner
    return before


def elmore(ladder, r_segment):
    """Far-end Elmore delay in ns of the ladder alone from an ideal source, with its coupling taken to ground."""
    segments = ladder.segments
    capacitance = (ladder.c_segment + ladder.coupling) * 1e-15
    return r_segment * capacitance * segments * (segments + 1) / 2 * 1e9


def pin_nodes(cell, connections):
    """The cell's ports in order as deck nodes, with the named ones connected as given."""
    return " ".join(connections.get(port, node(port)) for port in cell.ports)


class StageSession(PointSession):
    """Every point of one stage (a cell and a ladder) under one configuration, over supplies and temperatures."""

    kind = "stage"
    fields = STAGE_FIELDS

    def __init__(self, cell, ladder, coefficients, receiver, configuration, corner_list, slew, conventions, folder,
                 pins=None):
        super().__init__(cell, configuration, corner_list, conventions, folder, f"{cell.name}.{ladder.name}", (slew,))
        if {corner.section for corner in corner_list} != {configuration.section}:
            raise SimulationError(f"{self.name}: a stage session runs in its configuration's section "
                                  f"{configuration.section} only")
        if len(receiver.inputs) != 1:
            raise SimulationError(f"{self.name}: the receiver {receiver.name} has inputs {', '.join(receiver.inputs)}, "
                                  "not one")
        unknown = sorted(set(pins or ()) - {arc.pin for arc in cell.arcs})
        if unknown:
            raise SimulationError(f"{self.name}: no arc from pin {unknown[0]}")
        self.ladder, self.coefficients, self.receiver = ladder, coefficients, receiver
        self.arcs = tuple(arc for arc in cell.arcs if not pins or arc.pin in pins)
        self.section = configuration.section
        self.slew = slew
        self.before = faster_corners(corner_list)
        self.scouted = None

    def plan(self):
        """Every point in loop order: corner, arc, side state, edge."""
        for corner in self.corners:
            for arc in self.arcs:
                for side in arc.side_names():
                    for edge in ("rise", "fall"):
                        yield StagePoint(corner.name, self.ladder.name, arc.pin, side, edge, self.slew)

    def deck(self, corner, analysis="", sources=None):
        ladder_netlist = (self.folder / f"{self.ladder.name}.sp").resolve()
        ladder_netlist.write_text(wires.netlist(self.ladder, self.coefficients))
        out = node(self.cell.output)
        if sources is None:
            sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pulse({level_pulse(0)})" for pin in self.cell.inputs)
        receiver_in, receiver_out = self.receiver.inputs[0], self.receiver.output
        if self.ladder.coupled:
            wire_nodes = f"{out} {FAR} q_near q_far"
            # quiet neighbour: held low at its near end, loaded at its far end
            neighbour = "\n".join([
                f"xhold {pin_nodes(self.receiver, {receiver_in: 'vpwr', receiver_out: 'q_near'})} {self.receiver.name}",
                f"xquiet {pin_nodes(self.receiver, {receiver_in: 'q_far', receiver_out: 'q_far_y'})} {self.receiver.name}"])
        else:
            wire_nodes, neighbour = f"{out} {FAR}", ""
        include = "" if self.receiver.name == self.cell.name else f'.include "{self.receiver.netlist}"'
        return render("stage.sp", **deck_fields(self.cell, self.configuration, corner), ladder=self.ladder.name,
                      receiver_include=include, ladder_netlist=ladder_netlist, analysis=analysis,
                      vdd=f"{corner.vdd:g}", sources=sources, wire_nodes=wire_nodes, receiver=self.receiver.name,
                      receiver_nodes=pin_nodes(self.receiver, {receiver_in: FAR, receiver_out: "far_y"}),
                      neighbour=neighbour)

    def saved(self, arc):
        return [f"v({arc.pin.lower()})", f"v({FAR})", "vdd#branch"]

    def capacitance(self):
        """pF that the stage's supply charge is held to: the ladder with its neighbour, and the max_load of the cell
        and of the receiver, which stand for their own capacitance."""
        return self.ladder.capacitance + self.cell.max_load + self.receiver.max_load

    def neighbours(self, corner, arc, point):
        """(the point whose delay and slew set the window, the same where it is of the point's own arc, side state and
        edge). That is the point at the faster corner before it, and for the first corner the first point measured
        there, or for the very first point a scout run."""
        faster = self.before.get(corner.name)
        if faster is not None:
            found = self.measured[dataclasses.replace(point, corner=faster)]
            return found, found
        seed = self.seeds.get(corner.name)
        if seed is None:
            seed = self.scout(corner, arc, side_levels(point.side), point)
        return seed, None

    def stage_lines(self, arc, point, out_edge, vdd, stop):
        return crossing_lines(arc.pin.lower(), FAR, point.edge, out_edge, vdd, self.conventions) + [
            f"meas tran supply_charge integ vdd#branch from=0 to={stop:.6g}n",
            "let timepoints = length(time)",
            "print timepoints",
        ]

    def scout(self, corner, arc, side, point):
        """Delay and transition of the first point from a coarse run whose window starts at four times the ladder's
        own Elmore delay and doubles until the far end crosses, so that the cell's drive need not be known."""
        out_edge = output_edge(self.cell.function, arc.pin, side, point.edge)
        r_segment = (wires.resistance(self.ladder.r_segment, *self.coefficients, corner.temp) if self.coefficients
                     else self.ladder.r_segment)
        stop = START + ramp(point.slew, self.conventions, point.edge) + 4 * elmore(self.ladder, r_segment)
        values, stop, step, tries = self.simulate(
            point, self.input_edge(corner, arc, side, point),
            lambda stop: self.stage_lines(arc, point, out_edge, corner.vdd, stop), stop, None, (),
            doublings=SCOUT_DOUBLINGS, steps=SCOUT_STEPS)
        scale = self.conventions["slew_derate_from_library"]
        found = {"delay": values["delay"] * 1e9, "transition": values["transition"] * 1e9 * scale}
        self.scouted = {"point": str(point), "window": stop, "step": step, "tries": tries} | found
        return found

    def measure_point(self, corner, arc, side, point, neighbour, own=None):
        started = time.monotonic()
        out_edge = output_edge(self.cell.function, arc.pin, side, point.edge)
        stop = self.window(point, point.edge, neighbour)
        values, stop, step, tries = self.simulate(
            point, self.input_edge(corner, arc, side, point),
            lambda stop: self.stage_lines(arc, point, out_edge, corner.vdd, stop), stop, self.max_step(stop, own),
            ("supply_charge", "timepoints"))
        scale = self.conventions["slew_derate_from_library"]
        return {"kind": "stage", **dataclasses.asdict(point), "section": corner.section, "vdd": corner.vdd,
                "temp": corner.temp, "delay": values["delay"] * 1e9, "transition": values["transition"] * 1e9 * scale,
                "supply_charge": values["supply_charge"], "window": stop, "step": float(f"{step:.6g}"), "tries": tries,
                "timepoints": int(values["timepoints"]), "seconds": round(time.monotonic() - started, 3),
                "rss_kb": self.session.rss_kb(), "peak_rss_kb": self.session.rss_kb("VmHWM")}

    def middle_point(self, corner, arc):
        return StagePoint(corner.name, self.ladder.name, arc.pin, arc.side_names()[0], "rise", self.slew)

    def fresh_deck(self, corner, arc, side, point, stop, step):
        analysis = "\n".join([f".temp {corner.temp:g}", f".tran {step:.6g}n {stop:.6g}n",
                              fresh_measures(self.cell, arc, side, point, FAR, corner.vdd, self.conventions)])
        return self.deck(corner, analysis=analysis,
                         sources=plain_sources(self.cell, arc, side, point, corner.vdd, self.conventions))

    def summary(self):
        return super().summary() | {"ladder": self.ladder.name, "scout": self.scouted,
                                    "point_seconds": round(sum(row["seconds"] for row in self.rows), 2),
                                    "peak_rss_kb": max((row["peak_rss_kb"] for row in self.rows), default=0)}
