"""The adder's proof of use: Yosys maps designs/adder4.v with each Liberty we write, the mapped netlist is proved
equal to its RTL, and OpenSTA's delay of its sensitised paths is judged against ngspice of the same transistors."""

import concurrent.futures
import dataclasses
import datetime
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path as FilePath

from . import arcs, config, kit, liberty, tables, usecase
from .errors import BenchError
from .netlist import NetlistError, Path, Stage, evaluate

PATH_LIMIT = 0.10  # share of the ngspice path delay, the specification's path gate
LEAST_PATHS = 6
SLEW = 0.1  # ns, 20 to 80 %, on every input
LOAD_CELL, LOAD_PIN = "sky130_fd_sc_hd__inv_4", "A"  # each output carries one input of this cell
DESIGN = config.ROOT / "designs" / "adder4.v"
TOP = "adder4"
RESULT = "adder.json"
REPORT = config.ROOT / "reports" / "adder.md"


class AdderError(BenchError, RuntimeError):
    pass


def functions(cells):
    """{cell: (inputs, output, function)} of the configured cells."""
    return {cell.name: (cell.inputs, cell.output, cell.function) for cell in cells}


# structural paths

def structural_paths(netlist, cell_functions):
    """Every path from an input port to an output port, as a tuple of (instance, input pin) stages in order."""
    fanout = {}
    for instance in netlist.instances:
        inputs, output, _ = cell_functions[instance.cell]
        for pin in inputs:
            fanout.setdefault(instance.pins[pin], []).append((instance, pin, instance.pins[output]))
    outputs = set(netlist.outputs)
    found = []

    def walk(net, stages):
        if net in outputs:
            found.append(tuple(stages))
        for instance, pin, out in fanout.get(net, ()):
            if any(instance is stage[0] for stage in stages):
                raise NetlistError(f"the netlist loops through {instance.name}")
            walk(out, stages + [(instance, pin)])

    for port in netlist.inputs:
        walk(port, [])
    return found


def all_levels(netlist, cell_functions):
    """{input levels as a tuple in port order: {net: level}} for every input vector."""
    found = {}
    for levels in itertools.product((0, 1), repeat=len(netlist.inputs)):
        found[levels] = evaluate(netlist, cell_functions, dict(zip(netlist.inputs, levels)))
    return found


def sensitising_vectors(netlist, cell_functions, launch, stages, levels_by_vector):
    """Every vector of the other inputs, as ((port, level), ...) in port order, under which a change of launch changes
    every net of the path while every side input of every stage holds its level."""
    found = []
    others = [port for port in netlist.inputs if port != launch]
    at = netlist.inputs.index(launch)
    for levels in itertools.product((0, 1), repeat=len(others)):
        low = levels_by_vector[levels[:at] + (0,) + levels[at:]]
        high = levels_by_vector[levels[:at] + (1,) + levels[at:]]
        if low[launch] == high[launch]:
            continue
        good = True
        for instance, pin in stages:
            inputs, output, _ = cell_functions[instance.cell]
            if low[instance.pins[output]] == high[instance.pins[output]]:
                good = False
                break
            if any(low[instance.pins[side]] != high[instance.pins[side]] for side in inputs if side != pin):
                good = False
                break
        if good:
            found.append(tuple(zip(others, levels)))
    return found


def make_path(name, launch, stages, vector, netlist, cell_functions, levels_by_vector):
    """The Path of structural stages under a vector, each stage's side state read from the settled levels."""
    others = dict(vector)
    levels = levels_by_vector[tuple(others.get(port, 0) for port in netlist.inputs)]
    made = []
    for instance, pin in stages:
        inputs, output, _ = cell_functions[instance.cell]
        side = tuple((other, levels[instance.pins[other]]) for other in inputs if other != pin)
        made.append(Stage(instance.name, instance.cell, pin, output, instance.pins[pin], instance.pins[output], side))
    end = made[-1].net_out if made else launch
    return Path(name, launch, end, tuple(made), tuple(vector))


@dataclasses.dataclass(frozen=True)
class Rule:
    """What a picked path must be: its name, its end port (or any), its launch ports in order of preference (or any),
    and a cell pin it must pass through (or none)."""

    name: str
    end: str = None
    launches: tuple = ()
    through: tuple = None  # (cell, pin)


def rules(cells_used):
    """The path rules for a netlist that uses the given cells: the carry chain from a[0] or cin and from cin alone,
    the top sum bit, the arcs with conditional groups that it uses, the longest path to each lower sum bit and the
    short carry from b[3]."""
    found = [Rule("carry", "cout", ("a[0]", "cin", "b[0]")), Rule("sum3", "sum[3]")]
    if "sky130_fd_sc_hd__a21oi_1" in cells_used:
        found.append(Rule("a21oi_b1", through=("sky130_fd_sc_hd__a21oi_1", "B1")))
    if "sky130_fd_sc_hd__mux2i_1" in cells_used:
        found.append(Rule("mux2i_s", through=("sky130_fd_sc_hd__mux2i_1", "S")))
    found += [Rule("carry_cin", "cout", ("cin",)), Rule("sum2", "sum[2]"), Rule("sum1", "sum[1]"),
              Rule("sum0", "sum[0]"), Rule("cout_b3", "cout", ("b[3]",))]
    return found


def pick_paths(netlist, cell_functions):
    """The paths to time, one per rule that some sensitisable path meets, each the longest such (most stages) and
    distinct from those picked before; ties go to the earlier launch port, then the earlier path found. Its vector is
    the first in binary order. A rule with a through pin takes, where it can, a path and vector whose stage there
    sits in a side state that no path picked before gives that pin, so that another conditional group is timed."""
    levels_by_vector = all_levels(netlist, cell_functions)
    candidates = []
    for stages in structural_paths(netlist, cell_functions):
        launch = stages[0][0].pins[stages[0][1]] if stages else None
        if launch is None:
            continue
        vectors = sensitising_vectors(netlist, cell_functions, launch, stages, levels_by_vector)
        if vectors:
            candidates.append((launch, stages, vectors))
    cells_used = {instance.cell for instance in netlist.instances}
    picked, taken = [], set()
    for rule in rules(cells_used):
        fitting = []
        for order, (launch, stages, vectors) in enumerate(candidates):
            end = stages[-1][0].pins[cell_functions[stages[-1][0].cell][1]]
            if rule.end and end != rule.end:
                continue
            if rule.launches and launch not in rule.launches:
                continue
            if rule.through and not any((instance.cell, pin) == rule.through for instance, pin in stages):
                continue
            key = tuple((instance.name, pin) for instance, pin in stages)
            if key in taken:
                continue
            preference = rule.launches.index(launch) if rule.launches else netlist.inputs.index(launch)
            fitting.append((-len(stages), preference, order, launch, stages, vectors, key))
        if not fitting:
            continue
        choice = None
        if rule.through:
            covered = {(stage.cell, stage.pin, stage.side) for path in picked for stage in path.stages}
            for item in sorted(fitting, key=lambda item: item[:3]):
                for vector in item[5]:
                    path = make_path(rule.name, item[3], item[4], vector, netlist, cell_functions, levels_by_vector)
                    if any((stage.cell, stage.pin) == rule.through and (stage.cell, stage.pin, stage.side) not in covered
                           for stage in path.stages):
                        choice = (item[6], path)
                        break
                if choice:
                    break
        if choice is None:
            _, _, _, launch, stages, vectors, key = min(fitting, key=lambda item: item[:3])
            choice = (key, make_path(rule.name, launch, stages, vectors[0], netlist, cell_functions, levels_by_vector))
        taken.add(choice[0])
        picked.append(choice[1])
    if len(picked) < LEAST_PATHS:
        raise AdderError(f"only {len(picked)} sensitisable paths meet the rules ({', '.join(p.name for p in picked)}), "
                         f"fewer than {LEAST_PATHS}")
    return picked


def check_path(path, netlist, cell_functions):
    """The path's vector sensitises it: its side inputs hold and a change of the launch flips every net to the end,
    each stage making the edge that its cell's function gives."""
    for edge in arcs.EDGES:
        before = evaluate(netlist, cell_functions, {**path.vector_levels, path.launch: 0 if edge == "rise" else 1})
        after = evaluate(netlist, cell_functions, {**path.vector_levels, path.launch: 1 if edge == "rise" else 0})
        incoming = edge
        for stage in path.stages:
            if before[stage.net_in] == after[stage.net_in]:
                raise AdderError(f"{path.name}: {stage.net_in} does not switch when {path.launch} makes a {edge}")
            for pin, level in stage.side:
                instance = next(one for one in netlist.instances if one.name == stage.instance)
                net = instance.pins[pin]
                if before[net] != level or after[net] != level:
                    raise AdderError(f"{path.name}: side input {stage.instance}/{pin} does not hold {level}")
            inputs, output, function = cell_functions[stage.cell]
            incoming = arcs.output_edge(function, stage.pin, stage.side_levels, incoming)
            if after[stage.net_out] != (1 if incoming == "rise" else 0) or before[stage.net_out] == after[stage.net_out]:
                raise AdderError(f"{path.name}: {stage.net_out} does not make the {incoming} that {stage.instance} gives")


def path_edges(path, edge, cell_functions):
    """The edge at each net of the path, launch first, for a launch edge."""
    found = [edge]
    for stage in path.stages:
        found.append(arcs.output_edge(cell_functions[stage.cell][2], stage.pin, stage.side_levels, found[-1]))
    return found


# the gate

def error(sta, ngspice):
    """Signed share of OpenSTA's delay over ngspice's."""
    if not (ngspice > 0 and math.isfinite(ngspice)):
        raise AdderError(f"an ngspice delay of {ngspice:g} ns cannot be judged")
    if not math.isfinite(sta):
        raise AdderError(f"an OpenSTA delay of {sta:g} ns cannot be judged")
    return (sta - ngspice) / ngspice


def worst(errors):
    """The entry of largest |error| among {key: error}; the first of equal magnitudes wins."""
    if not errors:
        raise AdderError("no path was judged")
    if unjudged := [key for key, value in errors.items() if not math.isfinite(value)]:
        raise AdderError(f"the error of {unjudged[0]} is {errors[unjudged[0]]}")
    return max(errors.items(), key=lambda item: abs(item[1]))


def passes(share):
    return abs(share) <= PATH_LIMIT


# the bench

@dataclasses.dataclass(frozen=True)
class Library:
    """A Liberty we write, and the corner whose transistors it models."""

    name: str  # clvtbench__CORNER, the file's stem
    path: FilePath
    corner: config.Corner


def libraries(folder):
    """Every Liberty we write, in folder: each configured corner's, then each written use case's, whose transistors
    sit at its base corner. A file that is missing fails."""
    found = [Library(f"clvtbench__{corner.name}", FilePath(folder) / f"clvtbench__{corner.name}.lib", corner)
             for corner in config.corners()]
    _, use_cases = usecase.read()
    found += [Library(f"clvtbench__{use_case.name}", FilePath(folder) / f"clvtbench__{use_case.name}.lib",
                      use_case.base) for use_case in use_cases if use_case.written]
    if missing := [library.path for library in found if not library.path.is_file()]:
        raise AdderError(f"no {os.path.relpath(missing[0])}: `clvtbench run` and `clvtbench use-cases` write the "
                         "Liberty files")
    return found


def load_of(library_path):
    """The input capacitance (pF) of LOAD_CELL's LOAD_PIN in a Liberty, which every output of the adder carries."""
    try:
        cells = liberty.read_back(library_path)
    except (OSError, ValueError) as error:
        raise AdderError(f"cannot read {library_path}: {error}") from None
    try:
        return cells[LOAD_CELL]["pins"][LOAD_PIN]["capacitance"]
    except KeyError:
        raise AdderError(f"{library_path} holds no {LOAD_CELL} pin {LOAD_PIN}, whose capacitance loads each output") \
            from None


def generator(library_path):
    """The Liberty's first comment, which names the run it was written from."""
    first = FilePath(library_path).read_text().split("\n", 1)[0]
    match = re.fullmatch(r"/\* (.*) \*/", first)
    return match[1] if match else ""


def time_library(library, cells, folder):
    """Map, prove and pick the paths of one Liberty, and time them in OpenSTA; run in a worker process."""
    from . import pathsta, synth

    folder = FilePath(folder) / library.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    mapped = synth.map_design(library.path, folder / "map")
    netlist = synth.read_netlist(mapped.json, cells)
    proof = synth.prove(DESIGN, library.path, mapped.verilog, folder / "proof")
    cell_functions = functions(cells)
    paths = pick_paths(netlist, cell_functions)
    for path in paths:
        check_path(path, netlist, cell_functions)
    load = load_of(library.path)
    timed, apart = {}, {}
    for path in paths:
        for edge in arcs.EDGES:
            timed[path.name, edge] = pathsta.time_path(library.path, mapped.verilog, TOP, path, edge, SLEW, load,
                                                       folder / "sta" / f"{path.name}-{edge}")
            apart[path.name, edge] = pathsta.time_path(library.path, mapped.verilog, TOP, path, edge, SLEW, load,
                                                       folder / "sta-sides-disabled" / f"{path.name}-{edge}",
                                                       side_arcs_disabled=True)
    return {"library": library, "netlist": netlist, "verilog": FilePath(mapped.verilog).read_text(),
            "counts": dict(mapped.counts), "proof": proof, "paths": paths, "load": load, "sta": timed,
            "sta_sides_disabled": apart}


def simulate_group(netlist, paths, corner, configuration, conventions, load, estimates, fastest, folder):
    """ngspice of every path and edge at one corner, each window set from OpenSTA's delay plus end slew and each first
    step from its fastest stage; run in a worker process."""
    from . import pathspice

    folder = FilePath(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cases = [(path, edge) for path in paths for edge in arcs.EDGES]
    return pathspice.simulate_paths(netlist, cases, corner, configuration, conventions, SLEW, load, folder,
                                    estimates=estimates, fastest=fastest)


def proof_line(text):
    """The SAT pass's verdict line, which a proof that passed always holds."""
    found = [line.strip() for line in text.splitlines() if "SUCCESS" in line]
    if len(found) != 1:
        raise AdderError(f"the proof's text holds {len(found)} SUCCESS lines")
    return found[0]


def judge(timed, simulated, paths, apart=None):
    """Every path and edge of one Liberty: OpenSTA's and ngspice's delays with the error of the path and of each
    stage, and beside them OpenSTA's delay with the constant side arcs disabled where apart gives it."""
    found = []
    for path in paths:
        for edge in arcs.EDGES:
            sta, spice = timed[path.name, edge], simulated[path.name, edge]
            if len(sta.stages) != len(path.stages) or len(spice.stages) != len(path.stages):
                raise AdderError(f"{path.name} {edge}: {len(sta.stages)} stages in OpenSTA and {len(spice.stages)} in "
                                 f"ngspice for a path of {len(path.stages)}")
            stages = []
            for stage, sta_stage, spice_stage in zip(path.stages, sta.stages, spice.stages):
                if (spice_stage.instance, spice_stage.pin) != (stage.instance, stage.pin) \
                        or (sta_stage.instance, sta_stage.pin) != (stage.instance, stage.pin):
                    raise AdderError(f"{path.name} {edge}: stage {stage.instance}/{stage.pin} is "
                                     f"{sta_stage.instance}/{sta_stage.pin} in OpenSTA and "
                                     f"{spice_stage.instance}/{spice_stage.pin} in ngspice")
                if (spice_stage.edge, spice_stage.output_edge) != (sta_stage.input_edge, sta_stage.output_edge):
                    raise AdderError(f"{path.name} {edge}: stage {stage.instance} goes {sta_stage.input_edge} to "
                                     f"{sta_stage.output_edge} in OpenSTA and {spice_stage.edge} to "
                                     f"{spice_stage.output_edge} in ngspice")
                spice_delay = spice_stage.delay
                stages.append({"instance": stage.instance, "cell": stage.cell, "pin": stage.pin,
                               "side": dict(stage.side), "input_edge": sta_stage.input_edge,
                               "output_edge": sta_stage.output_edge, "sta": sta_stage.delay, "ngspice": spice_delay,
                               "slew": sta_stage.slew, "load": sta_stage.load,
                               "error": error(sta_stage.delay, spice_delay) if spice_delay > 0 else None,
                               "input_slew": sta_stage.input_slew})
            item = {"path": path.name, "launch": path.launch, "end": path.end, "edge": edge, "sta": sta.delay,
                    "ngspice": spice.delay, "error": error(sta.delay, spice.delay), "stages": stages}
            if apart is not None:
                other = apart[path.name, edge].delay
                item |= {"sta_sides_disabled": other, "error_sides_disabled": error(other, spice.delay)}
            found.append(item)
    return found


def at_corner(found, corner_name):
    """The Liberty files that a signoff corner times: the file of that name and every other file whose transistors
    sit at the same section, supply and temperature (a use case's base corner beside the use case)."""
    named = [library for library in found if library.name == f"clvtbench__{corner_name}"]
    if not named:
        raise AdderError(f"no Liberty we write is named clvtbench__{corner_name}, so corner {corner_name} has nothing "
                         "to time")
    point = (named[0].corner.section, named[0].corner.vdd, named[0].corner.temp)
    return [library for library in found if (library.corner.section, library.corner.vdd, library.corner.temp) == point]


def run_bench(build, jobs, corner_name=None):
    """The bench over every Liberty we write, or over those of one signoff corner; returns the result that
    adder.json holds. A corner's run works in a folder of its own, because signoff runs the corners side by side."""
    started = time.monotonic()
    cells = config.cells()
    configuration = config.configuration(config.CONFIGS / "reference.toml")
    conventions = kit.conventions()
    for tool in ("yosys", "sta", "ngspice"):
        if shutil.which(tool) is None:
            raise AdderError(f"{tool} not found on PATH")
    found = libraries(FilePath(build) / "liberty")
    out_folder = FilePath(build) / "adder"
    if corner_name is not None:
        found = at_corner(found, corner_name)
        out_folder = out_folder / f"corner-{corner_name}"
    out_folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        timed = list(pool.map(time_library, found, [cells] * len(found), [out_folder] * len(found)))

        # one ngspice session for the libraries that share a corner, a netlist, its paths and the load
        groups = {}
        for entry in timed:
            corner = entry["library"].corner
            key = (corner.section, corner.vdd, corner.temp, hashlib.sha256(entry["verilog"].encode()).hexdigest(),
                   tuple(entry["paths"]), entry["load"])
            groups.setdefault(key, []).append(entry)
        futures = {}
        for key, entries in groups.items():
            first = entries[0]
            estimates = {case: timing.delay + timing.stages[-1].slew for case, timing in first["sta"].items()}
            fastest = {case: min(stage.delay + stage.slew for stage in timing.stages)
                       for case, timing in first["sta"].items()}
            futures[key] = pool.submit(simulate_group, first["netlist"], first["paths"], first["library"].corner,
                                       configuration, conventions, first["load"], estimates, fastest,
                                       out_folder / f"spice-{first['library'].name}")
        simulated = {key: future.result() for key, future in futures.items()}

    result = {"date": datetime.datetime.now().isoformat(timespec="seconds"), "workers": jobs,
              "slew": SLEW, "limit": PATH_LIMIT, "libraries": []}
    for key, entries in groups.items():
        for entry in entries:
            library = entry["library"]
            judged = judge(entry["sta"], simulated[key], entry["paths"], entry["sta_sides_disabled"])
            worst_item = judged[worst({number: item["error"] for number, item in enumerate(judged)})[0]]
            result["libraries"].append({
                "name": library.name, "corner": dataclasses.asdict(library.corner), "generator": generator(library.path),
                "counts": entry["counts"], "proof": proof_line(entry["proof"].text), "load": entry["load"],
                "simulated_with": f"spice-{entries[0]['library'].name}",
                "paths": [{"name": path.name, "launch": path.launch, "end": path.end, "vector": dict(path.vector),
                           "stages": [{"instance": stage.instance, "cell": stage.cell, "pin": stage.pin,
                                       "side": dict(stage.side)} for stage in path.stages]}
                          for path in entry["paths"]],
                "judged": judged, "worst": worst_item})
    order = [library.name for library in found]
    result["libraries"].sort(key=lambda entry: order.index(entry["name"]))
    result["seconds"] = time.monotonic() - started
    (out_folder / (RESULT + ".new")).write_text(json.dumps(result, indent=1) + "\n")
    (out_folder / (RESULT + ".new")).replace(out_folder / RESULT)
    return result


def figure_name(library_name):
    return f"worst_path_error_pct_{library_name.removeprefix('clvtbench__')}"


def command(arguments):
    """Run the bench and print the worst path error as signoff reads it: one figure per Liberty, or with --corner the
    worst over that corner's files as one figure. A path past the gate is printed and left to signoff's spec row to
    judge; anything that cannot run fails."""
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    result = run_bench(arguments.build or config.ROOT / "build", jobs, arguments.corner)
    for entry in result["libraries"]:
        item = entry["worst"]
        verdict = "within" if passes(item["error"]) else "past"
        print(f"{entry['name']}: {len(entry['judged'])} path edges, worst {item['path']} {item['edge']} "
              f"{item['error'] * 100:+.2f} % ({item['sta']:.5f} ns in OpenSTA against {item['ngspice']:.5f} ns), "
              f"{verdict} {PATH_LIMIT * 100:g} %", file=sys.stderr)
        if arguments.corner is None:
            print(f"{figure_name(entry['name'])} = {abs(item['error']) * 100:.4f}")
    if arguments.corner is not None:
        name, item = worst({entry["name"]: entry["worst"]["error"] for entry in result["libraries"]})
        print(f"worst_path_error_pct = {abs(item) * 100:.4f}")
    print(f"adder bench: {len(result['libraries'])} Liberty files in {result['seconds']:.0f} s on {jobs} workers",
          file=sys.stderr)
    return 0


# the report

def _short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def _ps(value):
    return f"{value * 1e3:.1f}"


def _pct(value):
    return "n/a" if value is None else f"{value * 100:+.1f} %"


def _group(stage, cells=None):
    """The timing group a stage reads: the when of its side state in a cell with conditional groups, else the
    default group. cells is {name: config.Cell}, read from the configuration when not given."""
    cells = cells or {cell.name: cell for cell in config.cells()}
    cell = cells[stage["cell"]]
    if not tables.conditional(cell):
        return "default"
    return "when " + tables.when_text(stage["side"])


def report_lines(result, source):
    libraries = result["libraries"]
    cells = {cell.name: cell for cell in config.cells()}
    if not libraries:
        raise AdderError(f"{source} holds no Liberty")
    cell_names = sorted({cell for entry in libraries for cell in entry["counts"]})
    lines = [
        "# The adder: mapped, proved and timed",
        "",
        f"Generated by `clvtbench adder-report` from {source}, which `clvtbench adder` wrote on {result['date']} in "
        f"{result['seconds']:.0f} s on {result['workers']} workers; do not edit.",
        "",
        "designs/adder4.v is a 4-bit ripple-carry adder with carry in and carry out. Yosys maps it with each Liberty "
        "we write (designs/adder4.ys: `synth`, then `abc -liberty`), and the mapped netlist is proved equal to the "
        "RTL by a miter and a SAT proof in Yosys, with each cell's logic read from that Liberty. Each path is "
        "sensitised by an input vector under which its side inputs hold and a change of its launch input flips every "
        "net to its end. OpenSTA gets the vector as `set_case_analysis` with `sta_cond_default_arcs_enabled` off, so "
        "a stage of an arc with conditional groups reads the group of its own side state. ngspice simulates the "
        "same netlist of our transistor cells (cells/) with the same vector, a ramp of "
        f"{result['slew']:g} ns from 20 to 80 % on the launch input and one {_short(LOAD_CELL)} input capacitance "
        "of that Liberty on every output. A delay runs from the input's 50 % point to the output's. The path gate "
        f"holds OpenSTA's path delay within {result['limit'] * 100:g} % of ngspice's at every corner we write "
        "Liberty for. A use case's file is timed at its base point, where its scaling factors are 1.",
        "",
        "OpenSTA 3.1 gives a pin the largest slew of every arc into it, counting arcs from side inputs that case "
        "analysis holds constant, so a stage behind a cell whose constant side input has a slower arc sees a slower "
        "input edge than the path gives it. The column \"sides off\" times each path again with `set_disable_timing` "
        "on those arcs. It is printed to show how much of a path's error comes from that slew and not from the "
        "tables, and it gates nothing.",
        "",
        "## Mapping and proof",
        "",
        "| Liberty | " + " | ".join(_short(cell) for cell in cell_names) + " | proof |",
        "|---|" + "---|" * (len(cell_names) + 1),
    ]
    for entry in libraries:
        lines.append(f"| {entry['name']} | " + " | ".join(str(entry["counts"].get(cell, 0)) for cell in cell_names)
                     + f" | {entry['proof']} |")
    first = libraries[0]
    lines += ["", f"## Paths", "", f"The paths picked on the netlist mapped with {first['name']}; every other "
              "Liberty's netlist is picked by the same rules.", "",
              "| path | from | to | stages | vector | conditional stages |", "|---|---|---|---|---|---|"]
    for path in first["paths"]:
        vector = " ".join(f"{port}={level}" for port, level in path["vector"].items())
        conditional = [f"{stage['instance']} {_short(stage['cell'])} {stage['pin']} {_group(stage, cells)}"
                       for stage in path["stages"] if _group(stage, cells) != "default"]
        lines.append(f"| {path['name']} | {path['launch']} | {path['end']} | {len(path['stages'])} | {vector} | "
                     + ("; ".join(conditional) or "none") + " |")
    lines += ["", "## Path gate", "", "| Liberty | corner | worst path | OpenSTA (ps) | ngspice (ps) | error | "
              "verdict |", "|---|---|---|---|---|---|---|"]
    for entry in libraries:
        item = entry["worst"]
        corner = entry["corner"]
        lines.append(f"| {entry['name']} | {corner['section']}, {corner['vdd']:.2f} V, {corner['temp']:g} C | "
                     f"{item['path']} {item['edge']} | {_ps(item['sta'])} | {_ps(item['ngspice'])} | "
                     f"{_pct(item['error'])} | {'pass' if passes(item['error']) else 'miss'} |")
    for entry in libraries:
        lines += ["", f"### {entry['name']}", "", f"The Liberty's header: {entry['generator']}.", "",
                  "| path | edge | OpenSTA (ps) | ngspice (ps) | error | sides off | stage errors |",
                  "|---|---|---|---|---|---|---|"]
        for item in entry["judged"]:
            lines.append(f"| {item['path']} | {item['edge']} | {_ps(item['sta'])} | {_ps(item['ngspice'])} | "
                         f"{_pct(item['error'])} | {_pct(item.get('error_sides_disabled'))} | "
                         + ", ".join(_pct(stage["error"]) for stage in item["stages"]) + " |")
        item = entry["worst"]
        lines += ["", f"Stages of the worst, {item['path']} {item['edge']}:", "",
                  "| stage | cell | pin | group | edge | load (fF) | OpenSTA (ps) | ngspice (ps) | error |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for stage in item["stages"]:
            lines.append(f"| {stage['instance']} | {_short(stage['cell'])} | {stage['pin']} | {_group(stage, cells)} | "
                         f"{stage['input_edge']} to {stage['output_edge']} | {stage['load'] * 1e3:.2f} | "
                         f"{_ps(stage['sta'])} | {_ps(stage['ngspice'])} | {_pct(stage['error'])} |")
    return lines


def report_command(arguments):
    """reports/adder.md from the bench's last result."""
    source = FilePath(arguments.build or config.ROOT / "build") / "adder" / RESULT
    try:
        result = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        raise AdderError(f"{source} cannot be read ({error}); `clvtbench adder` writes it") from None
    out = FilePath(arguments.out)
    try:
        lines = report_lines(result, os.path.relpath(source, config.ROOT))
    except (KeyError, TypeError, AttributeError) as error:
        raise AdderError(f"{source} is not a result of `clvtbench adder` ({type(error).__name__}: {error})") from None
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {os.path.relpath(out)}")
    return 0
