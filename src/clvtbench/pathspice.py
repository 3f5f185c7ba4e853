"""Sensitised paths through a mapped netlist, simulated in ngspice with the vector, ramp and load that OpenSTA gets."""

import dataclasses
import math
import re
from pathlib import Path as FilePath

from . import config, kit
from .arcs import EDGES, START, ArcError, output_edge, ramp
from .netlist import NetlistError, evaluate
from .ngspice import Session, SimulationError, errors, measures
from .session import STEPS, level_pulse, pulse, render

DOUBLINGS = 2
FIRST_WINDOW = 2.0  # ns after the input ramp, for a case without an estimate
WINDOW_FACTOR = 1.5  # times the estimate of delay plus end slew, after the input ramp
# A first step from an estimate of the fastest stage (OpenSTA's, whose slews run long) is taken this much finer than
# the share asks, so that the case rarely has to run again at the step its own measurement gives.
FIRST_STEP_MARGIN = 1.5
# The maximum step is a share of the fastest stage's delay plus output slew, not of the whole path's, because a
# crossing's error follows its own edge. On the adder's carry and sum0 paths at tt_025C_1v80 and ss_100C_1v40,
# halving this step moved no stage by more than 21 % of STEP_BOUND, while 1/200 of the carry path's delay plus slew
# reached 98 %.
STEP_SHARE = 1 / 20
REFINEMENTS = 1
STEP_BOUND = (1e-3, 1e-4)  # a stage may move by this share or this many ns, whichever is larger, as the step halves
GUARD_SECONDS = 900
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class PathSimulationError(SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class StageDelay:
    instance: str
    cell: str
    pin: str
    edge: str  # of the input net
    output_edge: str
    start: float  # ns, the input net at its input threshold
    end: float  # ns, the output net at its output threshold
    transition: float  # ns, the output net's slew

    @property
    def delay(self):
        return self.end - self.start


@dataclasses.dataclass(frozen=True)
class PathResult:
    path: str
    edge: str  # of the launch port
    delay: float  # ns, launch at its input threshold to the end port at its output threshold
    transition: float  # ns, the end port's slew
    stages: tuple  # StageDelay, from launch to end
    crossings: dict  # {net: ns}: the launch at its input threshold, every other net at its output threshold
    window: float  # ns, of the last run
    step: float  # ns, maximum step of the last run
    tries: int


def spice_names(names, prefix):
    """{name: SPICE name}, lower case with every character but letters, digits and _ replaced, each one distinct.
    ngspice lowercases the deck and reads brackets in v(...) as a vector index, so Yosys names cannot go in as they
    are."""
    found, taken = {}, set()
    for name in names:
        if name in found:
            continue
        base = prefix + re.sub(r"[^a-z0-9_]", "_", name.lower())
        candidate, number = base, 1
        while candidate in taken:
            number += 1
            candidate = f"{base}_{number}"
        found[name] = candidate
        taken.add(candidate)
    return found


def step_moves(coarse, fine):
    """[(move / bound, move in ns, bound in ns, (path, edge), instance)] of every stage between two runs of the same
    cases, the second at half the step, worst first."""
    if set(coarse) != set(fine):
        raise PathSimulationError("the two runs hold different cases")
    moves = []
    for key in coarse:
        first, second = coarse[key].stages, fine[key].stages
        if [stage.instance for stage in first] != [stage.instance for stage in second]:
            raise PathSimulationError(f"path {key[0]} {key[1]} has other stages in the two runs")
        for one, other in zip(first, second):
            move = abs(one.delay - other.delay)
            bound = max(STEP_BOUND[0] * abs(other.delay), STEP_BOUND[1])
            if not math.isfinite(move):
                raise PathSimulationError(f"path {key[0]} {key[1]} stage {one.instance}: delay is not a number")
            moves.append((move / bound, move, bound, key, one.instance))
    return sorted(moves, key=lambda entry: entry[0], reverse=True)


class PathSimulation:
    """The deck of one mapped netlist at one corner, and the measurement of each case in a running session."""

    def __init__(self, netlist, corner, configuration, conventions, slew, load, cells=None, step_share=STEP_SHARE):
        if not (math.isfinite(slew) and slew > 0):
            raise PathSimulationError(f"slew {slew} ns is not above 0")
        if not (math.isfinite(load) and load > 0):
            raise PathSimulationError(f"load {load} pF is not above 0")
        if not (math.isfinite(step_share) and 0 < step_share < 1):
            raise PathSimulationError(f"step share {step_share} is not between 0 and 1")
        self.netlist, self.corner, self.configuration = netlist, corner, configuration
        self.conventions, self.slew, self.load, self.step_share = conventions, slew, load, step_share
        cell_list = config.cells() if cells is None else cells
        self.cells = {cell.name: cell for cell in cell_list}
        self.session = None

        # cells and their netlists
        for instance in netlist.instances:
            cell = self.cells.get(instance.cell)
            if cell is None:
                raise PathSimulationError(f"instance {instance.name} is a {instance.cell}, which is not a configured "
                                          "cell")
            if not FilePath(cell.netlist).is_file():
                raise PathSimulationError(f"instance {instance.name}: no netlist {cell.netlist} for {cell.name}")
            pins = set(cell.ports) - set(SUPPLIES)
            if missing := sorted(pins - set(instance.pins)):
                raise PathSimulationError(f"instance {instance.name} has no net on pin {missing[0]}")
            if extra := sorted(set(instance.pins) - pins):
                raise PathSimulationError(f"instance {instance.name}: {cell.name} has no pin {extra[0]}")

        nets = [*netlist.inputs, *netlist.outputs,
                *(net for instance in netlist.instances for net in instance.pins.values())]
        self.nodes = spice_names(nets, "n_")
        self.sources = {port: f"v{self.nodes[port]}" for port in netlist.inputs}
        self.functions = {name: (cell.inputs, cell.output, cell.function) for name, cell in self.cells.items()}

    def threshold(self, kind, edge):
        """V of the input or output threshold of an edge."""
        return self.corner.vdd * self.conventions[f"{kind}_threshold_pct_{edge}"] / 100

    def deck(self):
        used = list(dict.fromkeys(instance.cell for instance in self.netlist.instances))
        includes = "\n".join(f'.include "{FilePath(self.cells[name].netlist).resolve()}"' for name in used)
        sources = "\n".join(f"{self.sources[port]} {self.nodes[port]} 0 pulse({level_pulse(0)})"
                            for port in self.netlist.inputs)
        names = spice_names([instance.name for instance in self.netlist.instances], "x")
        instances = []
        for instance in self.netlist.instances:
            cell = self.cells[instance.cell]
            nodes = " ".join(SUPPLIES.get(port) or self.nodes[instance.pins[port]] for port in cell.ports)
            instances.append(f"{names[instance.name]} {nodes} {cell.name}")
        loads = "\n".join(f"cload{number} {self.nodes[port]} 0 {self.load:g}p"
                          for number, port in enumerate(self.netlist.outputs))
        return render("path.sp", top=self.netlist.top, corner=self.corner.name,
                      configuration=self.configuration.run_name, model_file=kit.expand(self.configuration.model_file),
                      section=self.corner.section, includes=includes, method=self.configuration.method,
                      reltol=f"{self.configuration.reltol:g}", temp=f"{self.corner.temp:g}",
                      vdd=f"{self.corner.vdd:g}", sources=sources, instances="\n".join(instances), loads=loads)

    def stage_edges(self, path, edge):
        """[(stage, input edge, output edge)] of a case, after checking that the path runs through the netlist and
        that its vector switches every net of it the way its stages say while holding every side input."""
        where = f"path {path.name} {edge}"
        if edge not in EDGES:
            raise PathSimulationError(f"{where}: the launch edge must be rise or fall")
        if path.launch not in self.netlist.inputs:
            raise PathSimulationError(f"{where}: launch {path.launch} is not an input of {self.netlist.top}")
        if path.end not in self.netlist.outputs:
            raise PathSimulationError(f"{where}: end {path.end} is not an output of {self.netlist.top}")
        if not path.stages:
            raise PathSimulationError(f"{where}: no stage")

        # the vector
        vector = path.vector_levels
        others = set(self.netlist.inputs) - {path.launch}
        if missing := sorted(others - set(vector)):
            raise PathSimulationError(f"{where}: the vector sets no level for {missing[0]}")
        if extra := sorted(set(vector) - others):
            raise PathSimulationError(f"{where}: the vector sets {extra[0]}, which is not another input")
        if odd := sorted(port for port, level in vector.items() if level not in (0, 1) or isinstance(level, bool)):
            raise PathSimulationError(f"{where}: the vector sets {odd[0]} to {vector[odd[0]]!r}, not 0 or 1")
        start, finish = (0, 1) if edge == "rise" else (1, 0)
        try:
            before = evaluate(self.netlist, self.functions, {**vector, path.launch: start})
            after = evaluate(self.netlist, self.functions, {**vector, path.launch: finish})
        except NetlistError as error:
            raise PathSimulationError(f"{where}: {error}") from None

        # the stages
        instances = {instance.name: instance for instance in self.netlist.instances}
        found, net, net_edge, seen = [], path.launch, edge, {path.launch}
        for stage in path.stages:
            instance = instances.get(stage.instance)
            if instance is None:
                raise PathSimulationError(f"{where}: no instance {stage.instance}")
            cell = self.cells[instance.cell]
            if (stage.cell, stage.output, stage.net_in, stage.net_out) != (
                    instance.cell, cell.output, instance.pins.get(stage.pin), instance.pins[cell.output]):
                raise PathSimulationError(f"{where}: stage {stage.instance} {stage.pin} does not match the netlist")
            if stage.net_in != net:
                raise PathSimulationError(f"{where}: stage {stage.instance} enters from {stage.net_in}, not from "
                                          f"{net}")
            if stage.net_out in seen:
                raise PathSimulationError(f"{where}: net {stage.net_out} is on the path twice")
            side = stage.side_levels
            if set(side) != set(cell.inputs) - {stage.pin}:
                raise PathSimulationError(f"{where}: stage {stage.instance} must hold every other input of "
                                          f"{cell.name} at a level")
            for pin, level in side.items():
                held = (before[instance.pins[pin]], after[instance.pins[pin]])
                if held != (level, level):
                    raise PathSimulationError(f"{where}: stage {stage.instance} holds {pin} at {level}, but the "
                                              f"vector gives {held[0]} then {held[1]}")
            try:
                out_edge = output_edge(cell.function, stage.pin, side, net_edge)
            except ArcError as error:
                raise PathSimulationError(f"{where}: stage {stage.instance}: {error}") from None
            found.append((stage, net_edge, out_edge))
            net, net_edge = stage.net_out, out_edge
            seen.add(net)
        if net != path.end:
            raise PathSimulationError(f"{where}: the last stage drives {net}, not the end {path.end}")

        # every net against the netlist's own levels
        for stage, _, out_edge in found:
            expected = (0, 1) if out_edge == "rise" else (1, 0)
            if (before[stage.net_out], after[stage.net_out]) != expected:
                raise PathSimulationError(f"{where}: net {stage.net_out} should {out_edge}, but the vector gives "
                                          f"{before[stage.net_out]} then {after[stage.net_out]}")
        return found

    def probes(self, path, edge, stages):
        """(net, edge, threshold in V) of every crossing a case measures, in path order and once each."""
        wanted = [(path.launch, edge, self.threshold("input", edge))]
        for stage, edge_in, edge_out in stages:
            wanted += [(stage.net_in, edge_in, self.threshold("input", edge_in)),
                       (stage.net_out, edge_out, self.threshold("output", edge_out))]
        return list(dict.fromkeys(wanted))

    def case_lines(self, path, edge):
        """alter lines that hold the vector and ramp the launch port, and the nets to save."""
        ramp_ns = ramp(self.slew, self.conventions, edge)
        vdd, levels = self.corner.vdd, path.vector_levels
        lines = []
        for port in self.netlist.inputs:
            if port == path.launch:
                lines.append(f"alter @{self.sources[port]}[pulse] = [ {pulse(0, vdd, ramp_ns, edge)} ]")
            else:
                lines.append(f"alter @{self.sources[port]}[pulse] = [ {level_pulse(levels[port] * vdd)} ]")
        saved = " ".join(f"v({self.nodes[net]})" for net in path.nets)
        return lines + ["delete all", f"save {saved}"]

    def measure_lines(self, probes, stages):
        lines = []
        for number, (net, _, level) in enumerate(probes):
            node = self.nodes[net]
            lines += [f"meas tran at_{number} find v({node}) at=0",
                      f"meas tran cross_{number} when v({node})={level:.6g} cross=1",
                      f"meas tran again_{number} when v({node})={level:.6g} cross=2"]
        for number, (stage, _, edge) in enumerate(stages):
            low, high = (self.corner.vdd * self.conventions[f"slew_{kind}_threshold_pct_{edge}"] / 100
                         for kind in ("lower", "upper"))
            first, last = (low, high) if edge == "rise" else (high, low)
            node = self.nodes[stage.net_out]
            lines.append(f"meas tran slew_{number} trig v({node}) val={first:.6g} {edge}=1 "
                         f"targ v({node}) val={last:.6g} {edge}=1")
        return lines

    def send(self, lines, where):
        try:
            reply = self.session.send(lines)
        except SimulationError as error:
            raise PathSimulationError(f"{where}: {error}") from None
        if problems := errors(reply):
            raise PathSimulationError(f"{where}: {problems[0]}")
        return reply

    def read(self, reply, probes, stages, where):
        """({name: value} of a run's measures, [every net whose crossing or slew is not complete yet])."""
        values, failed = measures(reply)
        names = [f"{kind}_{number}" for number in range(len(probes)) for kind in ("at", "cross", "again")]
        names += [f"slew_{number}" for number in range(len(stages))]
        if unread := [name for name in names if name not in values and name not in failed]:
            raise PathSimulationError(f"{where}: measure {unread[0]} gave no value")
        if broken := [name for name in failed if name.startswith("at_") or name not in names]:
            raise PathSimulationError(f"{where}: measure {broken[0]} failed")

        # each net starts on its own side of the threshold and crosses exactly once
        for number, (net, edge, level) in enumerate(probes):
            start = values[f"at_{number}"]
            if (start >= level) if edge == "rise" else (start <= level):
                side = "below" if edge == "rise" else "above"
                raise PathSimulationError(f"{where}: net {net} starts at {start:.4g} V, not {side} {level:.4g} V, "
                                          f"so it cannot {edge} through it")
            if f"again_{number}" in values:
                raise PathSimulationError(f"{where}: net {net} crosses {level:.4g} V twice, at "
                                          f"{values[f'cross_{number}'] * 1e9:.5g} and "
                                          f"{values[f'again_{number}'] * 1e9:.5g} ns")
        late = [f"net {net}" for number, (net, _, _) in enumerate(probes) if f"cross_{number}" in failed]
        late += [f"the slew of {stage.net_out}" for number, (stage, _, _) in enumerate(stages)
                 if f"slew_{number}" in failed]
        return values, late

    def measure(self, path, edge, estimate=None, fixed_step=None, fastest=None):
        """The case's result. A fixed step is the maximum step of every run of the case, as a step study needs;
        fastest, an estimate of the fastest stage's delay plus output slew, sets the first run's step."""
        where = f"path {path.name} {edge}"
        stages = self.stage_edges(path, edge)
        probes = self.probes(path, edge, stages)
        if estimate is None:
            stop = START + ramp(self.slew, self.conventions, edge) + FIRST_WINDOW
        elif math.isfinite(estimate) and estimate > 0:
            stop = START + ramp(self.slew, self.conventions, edge) + WINDOW_FACTOR * estimate
        else:
            raise PathSimulationError(f"{where}: estimate {estimate} ns is not above 0")
        step, refinements = stop / STEPS, 0
        if fastest is not None:
            if not (math.isfinite(fastest) and fastest > 0):
                raise PathSimulationError(f"{where}: fastest stage estimate {fastest} ns is not above 0")
            step = self.step_share * fastest / FIRST_STEP_MARGIN
        if fixed_step is not None:
            if not (math.isfinite(fixed_step) and fixed_step > 0):
                raise PathSimulationError(f"{where}: step {fixed_step} ns is not above 0")
            step, refinements = fixed_step, REFINEMENTS
        setup = self.case_lines(path, edge)
        measured = self.measure_lines(probes, stages)
        derate = self.conventions["slew_derate_from_library"]
        doublings = tries = 0
        while True:
            tries += 1
            reply = self.send(setup + [f"tran {step:.6g}n {stop:.6g}n"] + measured + ["destroy all"], where)
            values, late = self.read(reply, probes, stages, where)
            if late:
                if doublings == DOUBLINGS:
                    raise PathSimulationError(f"{where}: {' and '.join(late)} did not cross within {stop:.4g} ns "
                                              f"after {DOUBLINGS} doublings")
                doublings += 1
                stop *= 2
                continue

            # crossings in ns
            times = {probe: values[f"cross_{number}"] * 1e9 for number, probe in enumerate(probes)}
            delays = []
            for number, (stage, edge_in, edge_out) in enumerate(stages):
                delays.append(StageDelay(stage.instance, stage.cell, stage.pin, edge_in, edge_out,
                                         times[(stage.net_in, edge_in, self.threshold("input", edge_in))],
                                         times[(stage.net_out, edge_out, self.threshold("output", edge_out))],
                                         values[f"slew_{number}"] * 1e9 * derate))

            # The step follows the fastest stage's own time scale, which the first run measures, so a first run
            # whose step was coarser than that share is run once more at it.
            fastest = min(max(one.delay, 0) + one.transition for one in delays)
            if step > self.step_share * fastest * (1 + 1e-6) and refinements < REFINEMENTS:
                refinements += 1
                step = self.step_share * fastest
                continue
            launch = times[probes[0]]
            crossings = {path.launch: launch} | {stage.net_out: one.end for (stage, _, _), one in zip(stages, delays)}
            return PathResult(path.name, edge, delays[-1].end - launch, delays[-1].transition, tuple(delays),
                              crossings, stop, float(f"{step:.6g}"), tries)


def simulate_paths(netlist, cases, corner, configuration, conventions, slew, load, folder, estimates=None,
                   cells=None, step_share=STEP_SHARE, guard_seconds=GUARD_SECONDS, steps=None, fastest=None):
    """{(path name, edge): PathResult} of every (netlist.Path, launch edge) in cases, in one ngspice process at the
    corner. estimates gives {(path name, edge): ns}, the expected delay plus end slew of a case, such as OpenSTA's,
    which sets its first window, fastest {(path name, edge): ns} an estimate of its fastest stage's delay plus output
    slew, which sets its first step, and steps {(path name, edge): ns} a fixed maximum step."""
    keys = [(path.name, edge) for path, edge in cases]
    if twice := sorted({key for key in keys if keys.count(key) > 1}):
        raise PathSimulationError(f"path {twice[0][0]} {twice[0][1]} is given twice")
    if not cases:
        raise PathSimulationError("no case to simulate")
    estimates, steps, fastest = estimates or {}, steps or {}, fastest or {}
    for what, given in (("an estimate", estimates), ("a step", steps), ("a fastest stage", fastest)):
        if unknown := sorted(set(given) - set(keys)):
            raise PathSimulationError(f"{what} is given for path {unknown[0][0]} {unknown[0][1]}, which is no case")
    simulation = PathSimulation(netlist, corner, configuration, conventions, slew, load, cells, step_share)
    for path, edge in cases:
        simulation.stage_edges(path, edge)

    # one process for every case
    folder = FilePath(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "path.sp"
    deck.write_text(simulation.deck())
    try:
        simulation.session = Session(deck, folder, guard_seconds)
    except SimulationError as error:
        raise PathSimulationError(f"{netlist.top} at {corner.name}: {error}") from None
    results = {}
    try:
        for path, edge in cases:
            key = (path.name, edge)
            results[key] = simulation.measure(path, edge, estimates.get(key), steps.get(key), fastest.get(key))
    finally:
        code = simulation.session.close()
    if code not in (0, None):
        raise PathSimulationError(f"{netlist.top} at {corner.name}: ngspice exited with code {code}")
    return results
