"""NLDM Liberty for one corner, and a strict reader for the files we write."""

import math
import re
from pathlib import Path

from . import kit
from .errors import BenchError

INDENT = "    "
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# the attributes of a cell's scaling_factors group, as OpenSTA reads them
SCALING = tuple(f"k_{pvt}_{kind}" for kind in DELAY_TABLES for pvt in ("volt", "temp"))
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))
NUMERIC = {"area", "cell_leakage_power", "value", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
           "max_capacitance"}


class LibertyError(BenchError, ValueError):
    """A library that the writer refuses to write."""


# writer

def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    return f"{value:.10g}"


def _comment(words):
    if "*/" in words or "\n" in words:
        raise ValueError(f"cannot put {words!r} in a Liberty comment")
    return f"/* {words} */"


def _group(head, body):
    return [f"{head} {{", *(INDENT + line for line in body), "}"]


def _size(table):
    return f"{len(table.slews)}x{len(table.loads)}"


def _index(values):
    return '("' + ", ".join(map(number, values)) + '")'


def _table(kind, template, table):
    rows = ['"' + ", ".join(map(number, row)) + '"' for row in table.values]
    lead = "values ("
    values = [lead + rows[0]]
    for row in rows[1:]:
        values[-1] += ", \\"
        values.append(" " * len(lead) + row)
    values[-1] += ");"
    return _group(f"{kind} ({template})", [f"index_1 {_index(table.slews)};", f"index_2 {_index(table.loads)};", *values])


def _templates(library):
    # The template indices are only placeholders taken from the first table of
    # each size, because every table writes its own index_1 and index_2.
    delay, energy = {}, {}
    for cell in library.cells:
        for arc in cell.arcs:
            for kind in DELAY_TABLES:
                delay.setdefault(_size(getattr(arc, kind)), getattr(arc, kind))
            for kind in POWER_TABLES:
                if getattr(arc, kind) is not None:
                    energy.setdefault(_size(getattr(arc, kind)), getattr(arc, kind))

    lines = []
    for group, name, variable, found in (("lu_table_template", "delay_template", "input_net_transition", delay),
                                         ("power_lut_template", "energy_template", "input_transition_time", energy)):
        for size, table in found.items():
            lines += _group(f"{group} ({name}_{size})", [
                f"variable_1 : {variable};",
                "variable_2 : total_output_net_capacitance;",
                f"index_1 {_index(table.slews)};",
                f"index_2 {_index(table.loads)};",
            ])
    return lines


def _conventions(conventions):
    missing = [key for key in (*kit.UNITS, "capacitive_load_unit", *kit.THRESHOLDS) if key not in conventions]
    if missing:
        raise ValueError(f"conventions lack {', '.join(missing)}")
    lines = [f'{key} : "{conventions[key]}";' for key in kit.UNITS]
    scale, unit = conventions["capacitive_load_unit"]
    lines.append(f"capacitive_load_unit ({number(scale)}, {unit});")
    lines += [f"{key} : {number(conventions[key])};" for key in kit.THRESHOLDS]
    return lines


def _arc(arc):
    """A timing group, and for a default group its internal_power group; a conditional group (one with a when)
    carries no power."""
    timing = [f'related_pin : "{arc.related_pin}";']
    if arc.when is not None:
        if not arc.when or '"' in arc.when:
            raise ValueError(f"cannot write the when {arc.when!r} of a timing group from {arc.related_pin}")
        timing.append(f'when : "{arc.when}";')
    timing += [f"timing_sense : {arc.timing_sense};", f"timing_type : {arc.timing_type};"]
    for kind in DELAY_TABLES:
        timing += _table(kind, f"delay_template_{_size(getattr(arc, kind))}", getattr(arc, kind))
    has_power = [getattr(arc, kind) is not None for kind in POWER_TABLES]
    if arc.when is not None:
        if any(has_power):
            raise ValueError(f"the conditional group {arc.when!r} from {arc.related_pin} carries power tables")
        return _group("timing ()", timing)
    if not all(has_power):
        raise ValueError(f"the default group from {arc.related_pin} lacks a power table")
    power = [f'related_pin : "{arc.related_pin}";']
    for kind in POWER_TABLES:
        power += _table(kind, f"energy_template_{_size(getattr(arc, kind))}", getattr(arc, kind))
    return _group("timing ()", timing) + _group("internal_power ()", power)


def scaling_name(cell):
    return f"{cell.name}_k"


def _scaling(cell):
    """The cell's scaling_factors group, which the library holds and the cell names."""
    if set(cell.scaling) != set(SCALING):
        raise ValueError(f"{cell.name}: scaling factors {sorted(cell.scaling)} are not {', '.join(SCALING)}")
    return _group(f"scaling_factors ({scaling_name(cell)})",
                  [f"{key} : {number(cell.scaling[key])};" for key in SCALING])


def _check_groups(cell):
    """One default group per related pin, and conditional groups only beside it, each with a when of its own."""
    defaults, conditional = [], []
    for arc in cell.arcs:
        (defaults if arc.when is None else conditional).append(arc)
    related = [arc.related_pin for arc in defaults]
    if len(set(related)) != len(related):
        raise LibertyError(f"{cell.name}: two default timing groups from one pin")
    seen = set()
    for arc in conditional:
        if arc.related_pin not in related:
            raise LibertyError(f"{cell.name}: conditional timing from {arc.related_pin} without a default group")
        if (arc.related_pin, arc.when) in seen:
            raise LibertyError(f"{cell.name}: two timing groups from {arc.related_pin} when {arc.when}")
        seen.add((arc.related_pin, arc.when))

    # signoff's arcs check takes a default group at any one side state once conditional groups are there, so the
    # writer holds each default table to the largest of its conditional groups, entry by entry
    for default in defaults:
        groups = [arc for arc in conditional if arc.related_pin == default.related_pin]
        if not groups:
            continue
        for kind in DELAY_TABLES:
            table = getattr(default, kind)
            others = [getattr(group, kind) for group in groups]
            if any((other.slews, other.loads) != (table.slews, table.loads) for other in others):
                raise LibertyError(f"{cell.name}: the {kind} tables from {default.related_pin} differ in their indices")
            for row, slew in enumerate(table.slews):
                for column, load in enumerate(table.loads):
                    slowest = max(other.values[row][column] for other in others)
                    if table.values[row][column] != slowest:
                        raise LibertyError(
                            f"{cell.name}: the default group from {default.related_pin} is not the slowest of its "
                            f"conditional groups: {kind} at {number(slew)} ns and {number(load)} pF is "
                            f"{number(table.values[row][column])} ns, and the slowest group gives {number(slowest)} ns")


def _cell(cell, max_transition=None):
    if not cell.leakage:
        raise ValueError(f"{cell.name} has no leakage states")
    _check_groups(cell)
    body = [_comment(cell.area_source), f"area : {number(cell.area)};",
            f"cell_leakage_power : {number(cell.cell_leakage_power)};"]
    if cell.scaling is not None:
        body.append(f"scaling_factors : {scaling_name(cell)};")
    for when, value in cell.leakage:
        body += _group("leakage_power ()", [f'when : "{when}";', f"value : {number(value)};"])
    for name, kind in PG_PINS:
        body += _group(f"pg_pin ({name})", [f"pg_type : {kind};", f"voltage_name : {name};"])

    for pin in cell.inputs:
        body += _group(f"pin ({pin.name})", [
            "direction : input;",
            "related_power_pin : VPWR;",
            "related_ground_pin : VGND;",
            f"capacitance : {number(pin.capacitance)};",
            f"rise_capacitance : {number(pin.rise_capacitance)};",
            f"fall_capacitance : {number(pin.fall_capacitance)};",
            *([f"max_transition : {number(max_transition)};"] if max_transition is not None else []),
        ])

    output = ["direction : output;", f'function : "{cell.function}";',
              f"max_capacitance : {number(cell.max_capacitance)};",
              "related_power_pin : VPWR;", "related_ground_pin : VGND;"]
    for arc in cell.arcs:
        output += _arc(arc)
    body += _group(f"pin ({cell.output})", output)
    return _group(f"cell ({cell.name})", body)


def text(library):
    if not library.cells:
        raise ValueError(f"library {library.name} has no cells")
    for cell in library.cells:
        for arc in cell.arcs:
            if missing := [kind for kind in DELAY_TABLES if getattr(arc, kind) is None]:
                group = f" when {arc.when}" if arc.when is not None else ""
                raise LibertyError(f"{cell.name}: the timing group from {arc.related_pin}{group} has no {missing[0]} "
                                   "table")
    slews = [getattr(arc, kind).slews[-1] for cell in library.cells for arc in cell.arcs
             for kind in DELAY_TABLES + POWER_TABLES if getattr(arc, kind) is not None]
    if not slews:
        raise ValueError(f"library {library.name} has no timing arcs")

    body = ["technology (cmos);", "delay_model : table_lookup;", *_conventions(library.conventions)]

    # corner
    body += [
        "nom_process : 1;",
        f"nom_voltage : {number(library.voltage)};",
        f"nom_temperature : {number(library.temperature)};",
        *_group(f"operating_conditions ({library.corner})", [
            "process : 1;",
            f"voltage : {number(library.voltage)};",
            f"temperature : {number(library.temperature)};",
        ]),
        f"default_operating_conditions : {library.corner};",
        f"voltage_map (VPWR, {number(library.voltage)});",
        f"voltage_map (VPB, {number(library.voltage)});",
        "voltage_map (VGND, 0);",
        "voltage_map (VNB, 0);",
        f"default_max_transition : "
        f"{number(max(slews) if library.max_transition is None else library.max_transition)};",
    ]

    body += _templates(library)
    for cell in library.cells:
        if cell.scaling is not None:
            body += _scaling(cell)
    for cell in library.cells:
        body += _cell(cell, library.max_transition)
    lines = [_comment(library.generator), *_group(f"library ({library.name})", body)]
    return "\n".join(lines) + "\n"


def write(library, path):
    path = Path(path)
    path.write_text(text(library))
    return path


# reader

TOKEN = re.compile(r"""
    (?P<space> (?: \s | \\\r?\n )+ )
  | (?P<comment> /\* .*? \*/ )
  | (?P<string> "[^"\n]*" )
  | (?P<mark> [{}();:,] )
  | (?P<word> (?: [^\s{}();:,"\\/] | /(?!\*) )+ )
""", re.S | re.X)


def _tokens(source):
    tokens, position, line = [], 0, 1
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match:
            raise ValueError(f"line {line}: unreadable text {source[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("string", match[0][1:-1], line))
        elif kind == "mark":
            tokens.append((match[0], match[0], line))
        elif kind == "word":
            tokens.append(("word", match[0], line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


def _token(tokens, position):
    if position >= len(tokens):
        raise ValueError("file ends inside a statement")
    return tokens[position]


def _expect(tokens, position, mark):
    kind, value, line = _token(tokens, position)
    if kind != mark:
        raise ValueError(f"line {line}: expected {mark!r}, found {value!r}")
    return position + 1


def _arguments(tokens, position):
    """Arguments of name ( ... ) up to and past the closing parenthesis."""
    arguments = []
    while True:
        kind, value, line = _token(tokens, position)
        if kind == ")" and not arguments:
            return arguments, position + 1
        if kind not in ("word", "string"):
            raise ValueError(f"line {line}: expected an argument, found {value!r}")
        arguments.append(value)
        kind, value, line = _token(tokens, position + 1)
        if kind == ")":
            return arguments, position + 2
        if kind != ",":
            raise ValueError(f"line {line}: expected ',' or ')', found {value!r}")
        position += 2


def _statements(tokens, position, depth):
    group = {"simple": {}, "complex": [], "groups": []}
    while True:
        if position == len(tokens):
            if depth:
                raise ValueError("file ends inside a group, a closing brace is missing")
            return group, position
        kind, name, line = tokens[position]
        if kind == "}":
            if not depth:
                raise ValueError(f"line {line}: closing brace outside any group")
            return group, position + 1
        if kind != "word":
            raise ValueError(f"line {line}: expected an attribute or group, found {name!r}")

        kind, value, line = _token(tokens, position + 1)
        if kind == ":":
            kind, value, line = _token(tokens, position + 2)
            if kind not in ("word", "string"):
                raise ValueError(f"line {line}: {name} has no value")
            if name in group["simple"]:
                raise ValueError(f"line {line}: {name} given twice")
            group["simple"][name] = value
            position = _expect(tokens, position + 3, ";")
        elif kind == "(":
            arguments, position = _arguments(tokens, position + 2)
            kind, value, line = _token(tokens, position)
            if kind == ";":
                group["complex"].append((name, arguments))
                position += 1
            elif kind == "{":
                inner, position = _statements(tokens, position + 1, depth + 1)
                inner.update(name=name, arguments=arguments)
                group["groups"].append(inner)
            else:
                raise ValueError(f"line {line}: expected ';' or '{{' after {name} (...), found {value!r}")
        else:
            raise ValueError(f"line {line}: expected ':' or '(' after {name}, found {value!r}")


def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def _numbers(text, where):
    return [read_number(entry.strip(), where) for entry in text.split(",")]


def _subgroups(group, name):
    return [inner for inner in group["groups"] if inner["name"] == name]


def _label(group):
    if len(group["arguments"]) != 1:
        raise ValueError(f"{group['name']} group needs exactly one name, has {group['arguments']}")
    return group["arguments"][0]


def _simple(group, name, where):
    if name not in group["simple"]:
        raise ValueError(f"{where}: no {name}")
    value = group["simple"][name]
    return read_number(value, f"{where} {name}") if name in NUMERIC else value


def _complex(group, name):
    found = [arguments for attribute, arguments in group["complex"] if attribute == name]
    if len(found) > 1:
        raise ValueError(f"{group['name']}: {name} given twice")
    return found[0] if found else None


def _read_table(group, templates, where):
    where = f"{where} {group['name']}"
    template = templates.get(_label(group), {"complex": []})
    indices = []
    for name in ("index_1", "index_2"):
        arguments = _complex(group, name) or _complex(template, name)
        if not arguments or len(arguments) != 1:
            raise ValueError(f"{where}: no usable {name}")
        indices.append(_numbers(arguments[0], f"{where} {name}"))

    rows = _complex(group, "values")
    if rows is None:
        raise ValueError(f"{where}: no values")
    if len(rows) != len(indices[0]):
        raise ValueError(f"{where}: {len(rows)} rows for {len(indices[0])} index_1 entries")
    values = [_numbers(row, f"{where} values") for row in rows]
    for row in values:
        if len(row) != len(indices[1]):
            raise ValueError(f"{where}: values row of {len(row)} entries for {len(indices[1])} index_2 entries")
    return {"index_1": indices[0], "index_2": indices[1], "values": values}


def _read_scaling(group, factors):
    """{attribute: value} of the scaling_factors group that the cell names, or None where it names none."""
    name = _label(group)
    if "scaling_factors" not in group["simple"]:
        return None
    label = group["simple"]["scaling_factors"]
    if label not in factors:
        raise ValueError(f"{name}: scaling_factors {label} names no scaling_factors group of the library")
    found = factors[label]
    if set(found["simple"]) != set(SCALING) or found["complex"] or found["groups"]:
        raise ValueError(f"{name}: scaling_factors group {label} holds {sorted(found['simple'])}, not "
                         f"{', '.join(SCALING)}")
    return {key: read_number(value, f"{label} {key}") for key, value in found["simple"].items()}


def _read_cell(group, templates, factors=None):
    name = _label(group)
    cell = {
        "scaling": _read_scaling(group, factors or {}),
        "area": _simple(group, "area", name),
        "cell_leakage_power": _simple(group, "cell_leakage_power", name),
        "leakage": [(_simple(state, "when", name), _simple(state, "value", name))
                    for state in _subgroups(group, "leakage_power")],
        "pg_pins": {_label(pin): _simple(pin, "pg_type", name) for pin in _subgroups(group, "pg_pin")},
        "pins": {},
        "arcs": {},
        "conditional": {},  # {related pin: {when: timing group}}
    }

    for pin in _subgroups(group, "pin"):
        where = f"{name} pin {_label(pin)}"
        if _label(pin) in cell["pins"]:
            raise ValueError(f"{where} given twice")
        entry = {key: _simple(pin, key, where) for key in pin["simple"]}
        if _simple(pin, "direction", where) == "input":
            _simple(pin, "capacitance", where)
        cell["pins"][_label(pin)] = entry

        for timing in _subgroups(pin, "timing"):
            related = _simple(timing, "related_pin", where)
            if "when" in timing["simple"]:
                when = _simple(timing, "when", where)
                groups = cell["conditional"].setdefault(related, {})
                if when in groups:
                    raise ValueError(f"{where}: two timing groups from {related} when {when}")
                arc = groups[when] = {}
            else:
                if related in cell["arcs"] and "cell_rise" in cell["arcs"][related]:
                    raise ValueError(f"{where}: two timing groups from {related}")
                arc = cell["arcs"].setdefault(related, {})
            arc["timing_sense"] = _simple(timing, "timing_sense", where)
            arc["timing_type"] = _simple(timing, "timing_type", where)
            for kind in DELAY_TABLES:
                tables = _subgroups(timing, kind)
                if len(tables) != 1:
                    raise ValueError(f"{where}: timing from {related} has {len(tables)} {kind} tables")
                arc[kind] = _read_table(tables[0], templates, f"{where} from {related}")
        if unconditioned := sorted(related for related in cell["conditional"]
                                   if "cell_rise" not in cell["arcs"].get(related, {})):
            raise ValueError(f"{where}: conditional timing from {unconditioned[0]} without a default group")

        for power in _subgroups(pin, "internal_power"):
            related = _simple(power, "related_pin", where)
            arc = cell["arcs"].setdefault(related, {})
            for kind in POWER_TABLES:
                tables = _subgroups(power, kind)
                if len(tables) != 1 or kind in arc:
                    raise ValueError(f"{where}: internal power from {related} has more or less than one {kind}")
                arc[kind] = _read_table(tables[0], templates, f"{where} from {related}")
    return cell


def parse(source):
    """The cells of a Liberty text, as read_back gives them."""
    root, _ = _statements(_tokens(source), 0, 0)
    if root["simple"] or root["complex"] or len(root["groups"]) != 1 or root["groups"][0]["name"] != "library":
        raise ValueError("expected exactly one library group and nothing else")
    library = root["groups"][0]
    templates = {_label(group): group for group in library["groups"]
                 if group["name"] in ("lu_table_template", "power_lut_template")}
    factors = {}
    for group in _subgroups(library, "scaling_factors"):
        if _label(group) in factors:
            raise ValueError(f"scaling_factors group {_label(group)} given twice")
        factors[_label(group)] = group

    cells = {}
    for group in _subgroups(library, "cell"):
        if _label(group) in cells:
            raise ValueError(f"cell {_label(group)} given twice")
        cells[_label(group)] = _read_cell(group, templates, factors)
    if not cells:
        raise ValueError(f"library {_label(library)} has no cells")
    return cells


def read_back(path):
    return parse(Path(path).read_text())
