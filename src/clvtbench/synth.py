"""The adder mapped into our cells by Yosys, read back as a netlist and proved equal to its RTL."""

import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

from . import config
from .errors import BenchError
from .netlist import Instance, Netlist

DESIGNS = config.ROOT / "designs"
RTL = DESIGNS / "adder4.v"
SCRIPT = DESIGNS / "adder4.ys"
PROOF_SCRIPT = DESIGNS / "adder4_proof.ys"
TOP = "adder4"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
GUARD_SECONDS = 300  # a guard against a hang, where a mapping or a proof takes under a second

# names that the scripts read and write in the work folder
MAP_INPUTS = {"rtl": "adder4.v", "liberty": "cells.lib"}
MAP_OUTPUTS = {"verilog": "adder4_mapped.v", "json": "adder4_mapped.json", "stat": "adder4_stat.json"}
MAP_LOG = "adder4_map.log"
PROOF_INPUTS = {"rtl": "proof_rtl.v", "liberty": "proof_cells.lib", "mapped": "proof_mapped.v"}
PROOF_LOG = "adder4_proof.log"

SUCCESS = "SAT proof finished - no model found: SUCCESS!"
FAILURE = "SAT proof finished - model found: FAIL!"
PROOF_CONSTRAINT = "Import proof-constraint: \\trigger = 1'0"


class SynthError(BenchError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Mapping:
    verilog: Path
    json: Path
    log: Path
    counts: dict  # {cell: instances} from stat -liberty


@dataclasses.dataclass(frozen=True)
class Proof:
    text: str  # the SAT pass's part of the log, up to its SUCCESS line
    log: Path


# running Yosys

def _run(script, folder, log_name):
    """(exit status, log text, console text) of Yosys running script in folder."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys not found on PATH")
    log = folder / log_name
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(["yosys", "-q", "-l", log_name, "-s", str(script)], cwd=folder, capture_output=True,
                              text=True, timeout=GUARD_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SynthError(f"yosys running {script.name} did not end within {GUARD_SECONDS} s") from None
    except OSError as error:
        raise SynthError(f"cannot run yosys: {error.strerror}") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    return done.returncode, text, done.stdout + done.stderr


def _first_error(text):
    return next((line.strip() for line in text.splitlines() if line.lstrip().startswith("ERROR")), None)


def _check_run(returncode, text, what, log):
    if error := _first_error(text):
        raise SynthError(f"{what}: {error} (see {log})")
    if returncode != 0:
        raise SynthError(f"{what}: yosys exited with {returncode} (see {log})")


def _stage(folder, sources):
    """Copy each (path, name) into folder under its fixed name."""
    for path, name in sources:
        path = Path(path)
        if not path.is_file():
            raise SynthError(f"no file {path}")
        if path.resolve() != (folder / name).resolve():
            shutil.copyfile(path, folder / name)


# mapping

def map_design(liberty_path, folder):
    """Map designs/adder4.v into the cells of liberty_path, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _stage(folder, [(RTL, MAP_INPUTS["rtl"]), (liberty_path, MAP_INPUTS["liberty"])])
    for name in MAP_OUTPUTS.values():
        (folder / name).unlink(missing_ok=True)

    what = f"mapping {TOP} with {Path(liberty_path).name}"
    returncode, text, console = _run(SCRIPT, folder, MAP_LOG)
    _check_run(returncode, text + console, what, folder / MAP_LOG)
    outputs = {key: folder / name for key, name in MAP_OUTPUTS.items()}
    for path in outputs.values():
        if not path.is_file():
            raise SynthError(f"{what}: yosys wrote no {path.name}")

    counts = read_counts(outputs["stat"])
    module = _top_module(_load_json(outputs["json"]), outputs["json"])
    from_json = _raw_instances(module, outputs["json"])
    from_verilog = read_verilog_instances(outputs["verilog"].read_text(errors="replace"), outputs["verilog"])
    compare_instances(from_verilog, from_json)
    typed = {}
    for _, cell, _ in from_json:
        typed[cell] = typed.get(cell, 0) + 1
    if typed != counts:
        raise SynthError(f"{what}: stat counts {counts} but the JSON holds {typed}")
    return Mapping(outputs["verilog"], outputs["json"], folder / MAP_LOG, counts)


def read_counts(path):
    """{cell: count} of the top module from the JSON that stat -json wrote."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        counts = modules[f"\\{TOP}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthError(f"{path}: cannot read the cell counts of {TOP} ({error})") from None
    if not isinstance(counts, dict) or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0
                                               for count in counts.values()):
        raise SynthError(f"{path}: the cell counts of {TOP} are not whole numbers")
    return dict(counts)


# the mapped Verilog

NAME = r"[A-Za-z_][\w$]*"
NET = re.compile(rf"({NAME})(?:\[(\d+)\])?")
DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({NAME})")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\(([^()]*)\)")


def read_verilog_instances(text, where="the mapped Verilog"):
    """[(instance, cell, {pin: net})] of a netlist that write_verilog -noattr wrote, in its order. Anything but
    declarations and instances with named connections to plain nets fails, because the JSON would not show it."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bendmodule\b", ";", text)
    found = []
    for statement in (part.strip() for part in text.split(";")):
        if not statement or statement.startswith("module ") or DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise SynthError(f"{where}: cannot read the statement {statement.splitlines()[0]!r}")
        cell, name, body = match.groups()
        pins = {}
        for part in (part.strip() for part in body.split(",")):
            connection = CONNECTION.fullmatch(part)
            if not connection or not NET.fullmatch(connection.group(2).strip()):
                raise SynthError(f"{where}: instance {name} has a connection {part!r} that is not a plain net")
            pins[connection.group(1)] = connection.group(2).strip()
        found.append((name, cell, pins))
    return found


def compare_instances(from_verilog, from_json):
    """Fail unless both lists name the same instances, cells and nets in the same order."""
    if len(from_verilog) != len(from_json):
        raise SynthError(f"the mapped Verilog holds {len(from_verilog)} instances and the JSON {len(from_json)}")
    for verilog, json_instance in zip(from_verilog, from_json):
        if verilog != json_instance:
            raise SynthError(f"instance {verilog[0]} of the mapped Verilog is {verilog[1]} {verilog[2]}, "
                             f"while the JSON holds {json_instance[0]} {json_instance[1]} {json_instance[2]}")


# the mapped JSON

def _load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise SynthError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise SynthError(f"{path} is not JSON: {error}") from None


def _table(table, key, kind, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, kind):
        raise SynthError(f"{where} has no {key} of the form {kind.__name__}")
    return value


def _top_module(document, where):
    modules = _table(document, "modules", dict, where)
    tops = [name for name, module in modules.items() if isinstance(module, dict)
            and isinstance(module.get("attributes"), dict) and str(module["attributes"].get("top", "0")).strip("0")]
    if len(tops) != 1 or tops[0] != TOP:
        raise SynthError(f"{where}: the top module is {', '.join(tops) or 'not marked'}, not {TOP}")
    return _table(modules, TOP, dict, where)


def _indices(entry, where):
    """Verilog index of each bit of a port or wire, in bit order."""
    bits = _table(entry, "bits", list, where)
    offset = entry.get("offset", 0)
    if not isinstance(offset, int) or isinstance(offset, bool):
        raise SynthError(f"{where} has an offset that is not a whole number")
    if entry.get("upto"):
        return [offset + len(bits) - 1 - number for number in range(len(bits))]
    return [offset + number for number in range(len(bits))]


def _bit_names(module, where):
    """({bit: net name}, [(port, direction, [net names])]). A port bit is named by its port, as "a[0]" or "cout"."""
    names = {}
    ports = []
    for port, entry in _table(module, "ports", dict, where).items():
        port_where = f"{where} port {port}"
        direction = entry.get("direction") if isinstance(entry, dict) else None
        if direction not in ("input", "output"):
            raise SynthError(f"{port_where} is neither an input nor an output")
        bits = _table(entry, "bits", list, port_where)
        single = len(bits) == 1 and not entry.get("offset")
        bit_names = [port if single else f"{port}[{index}]" for index in _indices(entry, port_where)]
        for bit, name in zip(bits, bit_names):
            if not isinstance(bit, int) or isinstance(bit, bool):
                raise SynthError(f"{port_where} is tied to the constant {bit!r}, which the netlist cannot hold")
            if bit in names:
                raise SynthError(f"{where}: ports {names[bit]} and {name} are one net, which the netlist cannot hold")
            names[bit] = name
        ports.append((port, direction, bit_names))
    for wire, entry in _table(module, "netnames", dict, where).items():
        wire_where = f"{where} net {wire}"
        if not isinstance(entry, dict) or entry.get("hide_name"):
            continue
        bits = _table(entry, "bits", list, wire_where)
        single = len(bits) == 1 and not entry.get("offset")
        for bit, index in zip(bits, _indices(entry, wire_where)):
            if isinstance(bit, int) and not isinstance(bit, bool) and bit not in names:
                names[bit] = wire if single else f"{wire}[{index}]"
    return names, ports


def _raw_instances(module, where):
    """[(instance, cell, {pin: net})] of every cell in the JSON's order, supply pins included."""
    names, _ = _bit_names(module, where)
    found = []
    for name, entry in _table(module, "cells", dict, where).items():
        cell_where = f"{where} instance {name}"
        cell = _table(entry, "type", str, cell_where)
        pins = {}
        for pin, bits in _table(entry, "connections", dict, cell_where).items():
            if not isinstance(bits, list) or len(bits) != 1:
                raise SynthError(f"{cell_where} pin {pin} is not connected to exactly one bit")
            bit = bits[0]
            if isinstance(bit, str):
                raise SynthError(f"{cell_where} ({cell}) has the constant {bit} on pin {pin}")
            if not isinstance(bit, int) or isinstance(bit, bool) or bit not in names:
                raise SynthError(f"{cell_where} pin {pin} is on a net with no name")
            pins[pin] = names[bit]
        found.append((name, cell, pins))
    return found


def read_netlist(json_path, cells):
    """The Netlist of a mapped adder from the JSON that Yosys wrote, with cells the configured cells."""
    where = str(json_path)
    module = _top_module(_load_json(json_path), where)
    _, ports = _bit_names(module, where)
    by_name = {cell.name: cell for cell in cells}
    inputs = tuple(name for _, direction, names in ports if direction == "input" for name in names)
    outputs = tuple(name for _, direction, names in ports if direction == "output" for name in names)

    instances = []
    drivers = {}
    for name, cell_name, pins in _raw_instances(module, where):
        cell = by_name.get(cell_name)
        if cell is None:
            raise SynthError(f"{where}: instance {name} is a {cell_name}, which is not one of our cells")
        if unknown := sorted(set(pins) - set(cell.ports)):
            raise SynthError(f"{where}: instance {name} ({cell_name}) has no pin {unknown[0]}")
        for pin in (*cell.inputs, cell.output):
            if pin not in pins:
                kind = "input" if pin in cell.inputs else "output"
                raise SynthError(f"{where}: instance {name} ({cell_name}) has its {kind} {pin} unconnected")
        net = pins[cell.output]
        if net in drivers or net in inputs:
            raise SynthError(f"{where}: net {net} is driven by instance {name} and by "
                             f"{drivers.get(net, 'an input port')}")
        drivers[net] = name
        instances.append(Instance(name, cell_name, {pin: net for pin, net in pins.items() if pin not in SUPPLIES}))

    # every net read must be driven
    driven = set(drivers) | set(inputs)
    for instance in instances:
        for pin in by_name[instance.cell].inputs:
            if instance.pins[pin] not in driven:
                raise SynthError(f"{where}: net {instance.pins[pin]} on pin {pin} of instance {instance.name} "
                                 "has no driver")
    if undriven := [port for port in outputs if port not in driven]:
        raise SynthError(f"{where}: output {undriven[0]} has no driver")
    return Netlist(TOP, inputs, outputs, tuple(instances))


# proof

def check_proof(text, where="the proof"):
    """The SAT pass's part of a proof log, which must end in exactly one SUCCESS with the miter's trigger held at 0."""
    lines = text.splitlines()
    if failures := [number for number, line in enumerate(lines) if line.strip() == FAILURE]:
        values = [line.split() for line in lines[failures[0] + 1:] if line.strip().startswith("\\")]
        shown = ", ".join(f"{parts[0][1:]} = {parts[1]}" for parts in values if len(parts) > 1)
        raise SynthError(f"{where}: the mapped netlist differs from its RTL, for example at {shown or 'a vector'}")
    if any("TIMEOUT" in line or "Interrupted SAT solver" in line for line in lines):
        raise SynthError(f"{where}: the SAT solver stopped before it decided")
    if error := _first_error(text):
        raise SynthError(f"{where}: {error}")
    successes = [number for number, line in enumerate(lines) if line.strip() == SUCCESS]
    if len(successes) != 1:
        raise SynthError(f"{where}: {len(successes)} SUCCESS lines, not one")
    start = max((number for number, line in enumerate(lines) if "Executing SAT pass" in line), default=None)
    if start is None or start > successes[0]:
        raise SynthError(f"{where}: the SUCCESS line does not follow a SAT pass")
    section = lines[start:successes[0] + 1]
    if PROOF_CONSTRAINT not in (line.strip() for line in section):
        raise SynthError(f"{where}: the SAT pass did not prove the miter's trigger at 0")
    return "\n".join(section)


def prove(rtl_path, liberty_path, mapped_verilog, folder):
    """Prove the mapped netlist equal to the RTL, with the cells' logic read from liberty_path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _stage(folder, [(rtl_path, PROOF_INPUTS["rtl"]), (liberty_path, PROOF_INPUTS["liberty"]),
                    (mapped_verilog, PROOF_INPUTS["mapped"])])
    where = f"proof of {Path(mapped_verilog).name} with {Path(liberty_path).name}"
    returncode, text, console = _run(PROOF_SCRIPT, folder, PROOF_LOG)
    log = folder / PROOF_LOG

    # A counterexample makes sat -verify exit with an error, so we read the log before the exit status.
    section = check_proof(text + console, f"{where} (see {log})")
    _check_run(returncode, text + console, where, log)
    return Proof(section, log)
