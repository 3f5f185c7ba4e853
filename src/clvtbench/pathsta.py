"""OpenSTA's delay of a sensitised path through a mapped netlist, with each stage's delay, edges, slew and load."""

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path as FilePath

from . import arcs, config
from .errors import BenchError

STA_SCRIPT = config.ROOT / "tcl" / "path.tcl"
GUARD_SECONDS = 120  # against a hang only; one path takes well under a second
MARKS = {"^": "rise", "v": "fall"}

# Each printed value carries 6 digits, so a sum of n delays may stray from the arrival time by n half-units.
ROUNDING = 0.5e-6


class PathTimingError(BenchError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    input_slew: float  # ns
    delay: float  # ns
    slew: float  # ns, at the output
    load: float  # pF, every pin on the output net and the set_load of an output port


@dataclasses.dataclass(frozen=True)
class PathTiming:
    name: str
    launch: str
    end: str
    edge: str  # of the launch
    delay: float  # ns, the arrival time at the end port
    stages: tuple  # StageTiming, from launch to end


def _tcl_word(text):
    if re.search(r"[{}\\\n]", str(text)):
        raise PathTimingError(f"{text!r} cannot be passed to OpenSTA as one word")
    return "{" + str(text) + "}"


def _tcl_list(words):
    return "{" + " ".join(_tcl_word(word) for word in words) + "}"


def check_request(path, edge, slew, load):
    if edge not in arcs.EDGES:
        raise PathTimingError(f"{path.name}: launch edge {edge!r} is not rise or fall")
    if not (0 < slew < math.inf and 0 <= load < math.inf):
        raise PathTimingError(f"{path.name}: input transition {slew!r} ns and load {load!r} pF are not usable")
    if not path.stages:
        raise PathTimingError(f"{path.name}: no stages")
    net = path.launch
    for stage in path.stages:
        if stage.net_in != net:
            raise PathTimingError(f"{path.name}: {stage.instance}/{stage.pin} is on {stage.net_in}, not on {net}")
        net = stage.net_out
    if net != path.end:
        raise PathTimingError(f"{path.name}: the last stage drives {net}, not the end port {path.end}")
    if path.launch in path.vector_levels:
        raise PathTimingError(f"{path.name}: the launch {path.launch} also has a case value")


def script(liberty_path, verilog_path, top, path, edge, slew, load, cond_default_arcs=False, case_analysis=True,
           side_arcs_disabled=False):
    case = [word for port, level in path.vector for word in (port, level)]
    sides = [f"{stage.instance}/{pin}" for stage in path.stages for pin, _ in stage.side]
    disabled = [(stage.instance, pin, stage.output) for stage in path.stages for pin, _ in stage.side] \
        if side_arcs_disabled else []
    through = [f"{stage.instance}/{stage.pin}" for stage in path.stages]
    return "\n".join([
        f"set liberty {_tcl_word(FilePath(liberty_path).resolve())}",
        f"set verilog {_tcl_word(FilePath(verilog_path).resolve())}",
        f"set top {_tcl_word(top)}",
        f"set cond_default_arcs {int(cond_default_arcs)}",
        f"set case_analysis {int(case_analysis)}",
        f"set case {_tcl_list(case)}",
        f"set launch {_tcl_word(path.launch)}",
        f"set edge {edge}",
        f"set through {_tcl_list(through)}",
        f"set end {_tcl_word(path.end)}",
        f"set sides {_tcl_list(sides)}",
        "set disabled {" + " ".join(_tcl_list(arc) for arc in disabled) + "}",
        f"set slew {slew!r}",
        f"set load {load!r}",
        f"source {_tcl_word(STA_SCRIPT)}",
        ""])


def time_path(liberty_path, verilog_path, top, path, edge, slew, load, folder, cond_default_arcs=False,
              case_analysis=True, side_arcs_disabled=False):
    """OpenSTA's timing of path (a netlist.Path) from edge of its launch, with slew (ns) on every input and load
    (pF) on every output, in one OpenSTA process whose script and log are left in folder. side_arcs_disabled adds
    set_disable_timing on the arc from each side input of each stage, which case analysis holds constant."""
    check_request(path, edge, slew, load)
    cells = {cell.name: cell for cell in config.cells()}
    folder = FilePath(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("sta") is None:
        raise PathTimingError("sta (OpenSTA) not found on PATH")
    tcl = folder / "path.tcl"
    tcl.write_text(script(liberty_path, verilog_path, top, path, edge, slew, load, cond_default_arcs, case_analysis,
                          side_arcs_disabled))
    log = folder / "sta.log"
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                              capture_output=True, text=True, timeout=GUARD_SECONDS, stdin=subprocess.DEVNULL,
                              cwd=folder)
    except subprocess.TimeoutExpired:
        raise PathTimingError(f"{path.name} {edge}: OpenSTA did not end within {GUARD_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        first = next((line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error")), "")
        raise PathTimingError(f"{path.name} {edge}: OpenSTA exited with {done.returncode}"
                              + (f" ({first})" if first else "") + f"; see {log}")
    return read_report(done.stdout + done.stderr, path, edge, slew, load, cells, case_analysis, str(log))


# the path report

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+){{1,4}})(?P<mark>[\^v])\s+(?P<name>\S+)\s+\((?P<kind>[^()\s]+)\)$")
EXTERNAL = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?P<mark>[\^v])\s+input external delay$")
ARRIVAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time$")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-{20,}$")
SIDE = re.compile(r"^SIDE (?P<pin>\S+) (?P<value>\S+)$")
START = re.compile(r"^Startpoint: (?P<name>\S+) \((?P<kind>[^)]*)\)$")
END = re.compile(r"^Endpoint: (?P<name>\S+) \((?P<kind>[^)]*)\)$")


@dataclasses.dataclass
class _Row:
    name: str
    kind: str
    edge: str
    cap: float | None
    slew: float
    delay: float
    time: float
    where: str


def _rows(lines, where):
    """The rows of the one path table, and its arrival time."""
    try:
        header = next(number for number, line in enumerate(lines) if HEADER.match(line))
    except StopIteration:
        raise PathTimingError(f"{where}: no path report") from None
    if header + 1 >= len(lines) or not RULE.match(lines[header + 1]):
        raise PathTimingError(f"{where} line {header + 2}: no rule under the report's header")
    rows, arrival, external = [], None, None
    for number in range(header + 2, len(lines)):
        line, here = lines[number], f"{where} line {number + 1}"
        if RULE.match(line):
            break
        if not line.strip():
            raise PathTimingError(f"{here}: an empty line inside the path report")
        if arrival is not None:
            raise PathTimingError(f"{here}: {line.strip()!r} after the arrival time")
        if match := EXTERNAL.match(line):
            if external is not None or rows:
                raise PathTimingError(f"{here}: an input external delay out of place")
            external = (float(match["delay"]), MARKS[match["mark"]])
        elif match := ARRIVAL.match(line):
            arrival = float(match["time"])
        elif match := ROW.match(line):
            numbers = [float(value) for value in match["numbers"].split()]
            if len(numbers) == 4:
                cap, slew, delay, time = numbers
            elif len(numbers) == 3:
                cap, (slew, delay, time) = None, numbers
            else:
                raise PathTimingError(f"{here}: cannot read {line.strip()!r}")
            rows.append(_Row(match["name"], match["kind"], MARKS[match["mark"]], cap, slew, delay, time, here))
        else:
            raise PathTimingError(f"{here}: cannot read {line.strip()!r}")
    else:
        raise PathTimingError(f"{where}: the path report does not end")
    if external is None:
        raise PathTimingError(f"{where}: no input external delay in the path report")
    if arrival is None:
        raise PathTimingError(f"{where}: no arrival time in the path report")
    return external, rows, arrival


def _expect(row, name, kind, edge, with_cap, path):
    found = f"{row.edge} {row.name} ({row.kind})"
    if row.name != name or row.kind != kind:
        raise PathTimingError(f"{row.where}: {path.name} reaches {found}, not {name} ({kind})")
    if row.edge != edge:
        raise PathTimingError(f"{row.where}: {path.name} reaches {found}, where the path makes {edge}")
    if (row.cap is not None) != with_cap:
        raise PathTimingError(f"{row.where}: {name} " + ("has no load" if with_cap else "has a load"))


def read_report(text, path, edge, slew, load, cells, case_analysis=True, where="OpenSTA's output"):
    """The timing of path from OpenSTA's output for it. Any warning or error, a path other than the one asked, an
    output edge that the cell's function and side state do not give, a side input that case analysis leaves at
    another level, or an unread line inside the path report fails. cells is {name: config.Cell}."""
    lines = text.splitlines()
    sides, start, end = {}, [], []
    for number, line in enumerate(lines, 1):
        here = f"{where} line {number}"
        if re.match(r"^(Warning|Error)\b", line):
            raise PathTimingError(f"{here}: {line}")
        if line.startswith("No paths found"):
            raise PathTimingError(f"{here}: OpenSTA found no path {path.name} from {edge} {path.launch}")
        if match := SIDE.match(line):
            sides[match["pin"]] = match["value"]
        elif match := START.match(line):
            start.append((match["name"], match["kind"], here))
        elif match := END.match(line):
            end.append((match["name"], match["kind"], here))
    if "DONE" not in lines:
        raise PathTimingError(f"{where}: OpenSTA did not reach the end of its script")
    if len(start) != 1 or len(end) != 1:
        raise PathTimingError(f"{where}: {len(start)} start points and {len(end)} end points, not one path")
    if start[0][:2] != (path.launch, "input port"):
        raise PathTimingError(f"{start[0][2]}: the path starts at {start[0][0]} ({start[0][1]}), not at input port "
                              f"{path.launch}")
    if end[0][:2] != (path.end, "output port"):
        raise PathTimingError(f"{end[0][2]}: the path ends at {end[0][0]} ({end[0][1]}), not at output port "
                              f"{path.end}")

    # side inputs
    for stage in path.stages:
        for pin, level in stage.side:
            name = f"{stage.instance}/{pin}"
            if name not in sides:
                raise PathTimingError(f"{where}: no level of side input {name}")
            if case_analysis and sides[name] != str(level):
                raise PathTimingError(f"{where}: case analysis sets side input {name} to {sides[name]}, where "
                                      f"{path.name} needs {level}")

    (external, external_edge), rows, arrival = _rows(lines, where)
    if external_edge != edge:
        raise PathTimingError(f"{where}: the report launches {external_edge}, not {edge}")
    if len(rows) != 2 * len(path.stages) + 2:
        raise PathTimingError(f"{where}: {len(rows)} rows for a path of {len(path.stages)} stages, where "
                              f"{2 * len(path.stages) + 2} are needed")
    _expect(rows[0], path.launch, "in", edge, True, path)
    if abs(rows[0].slew - slew) > ROUNDING:
        raise PathTimingError(f"{rows[0].where}: input transition {rows[0].slew:g} ns, not {slew:g} ns")

    # stages
    stages, net_edge = [], edge
    for number, stage in enumerate(path.stages):
        cell = cells.get(stage.cell)
        if cell is None:
            raise PathTimingError(f"{path.name}: {stage.instance} is a {stage.cell}, which is not a configured cell")
        if stage.output != cell.output or stage.pin not in cell.inputs:
            raise PathTimingError(f"{path.name}: {stage.cell} has no arc from {stage.pin} to {stage.output}")
        try:
            output_edge = arcs.output_edge(cell.function, stage.pin, stage.side_levels, net_edge)
        except arcs.ArcError as error:
            raise PathTimingError(f"{path.name}: {stage.instance}: {error}") from None
        entry, exit_ = rows[1 + 2 * number], rows[2 + 2 * number]
        _expect(entry, f"{stage.instance}/{stage.pin}", stage.cell, net_edge, False, path)
        _expect(exit_, f"{stage.instance}/{stage.output}", stage.cell, output_edge, True, path)
        if entry.delay != 0:
            raise PathTimingError(f"{entry.where}: a wire delay of {entry.delay:g} ns on an unannotated netlist")
        stages.append(StageTiming(stage.instance, stage.cell, stage.pin, stage.output, net_edge, output_edge,
                                  entry.slew, exit_.delay, exit_.slew, exit_.cap))
        net_edge = output_edge

    _expect(rows[-1], path.end, "out", net_edge, False, path)
    if stages[-1].load < load - ROUNDING:
        raise PathTimingError(f"{rows[-2].where}: {path.end} carries {stages[-1].load:g} pF, less than the "
                              f"{load:g} pF set on it")
    summed = external + sum(row.delay for row in rows)
    if abs(summed - arrival) > ROUNDING * (len(rows) + 2) or abs(rows[-1].time - arrival) > ROUNDING:
        raise PathTimingError(f"{where}: the delays add up to {summed:.6f} ns, where the path arrives at "
                              f"{arrival:.6f} ns")
    return PathTiming(path.name, path.launch, path.end, edge, arrival, tuple(stages))
