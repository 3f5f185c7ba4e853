"""Entry-by-entry comparison of our tables with the kit's, from signoff's reference CSV of one corner."""

import bisect
import csv
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .liberty import parse, read_number
from .errors import BenchError

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
EDGES_PCT = tuple(range(-50, 51, 5))
WORST = 10


class KitCompareError(BenchError, RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: tuple
    own_ps: float
    kit_ps: float
    line: int

    @property
    def related_pin(self):
        return self.arc.split("-")[0]

    @property
    def output_pin(self):
        return self.arc.split("-")[1].split("@")[0]

    @property
    def arc_class(self):
        return CLASSES[self.table]

    @property
    def error(self):
        """(own - kit) / kit, signed, so a negative error means our table is faster.

        We divide by the kit's magnitude because the kit's cell_fall goes below zero
        at slow slews and light loads, and a negative divisor would turn a faster
        entry into a slower one."""
        return (self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple


# signoff's CSV

def _number(path, line, name, text):
    try:
        return read_number(text, f"{path} line {line}: {name}")
    except ValueError as error:
        raise KitCompareError(str(error)) from None


def _entry(path, line, row):
    for name in ("cell", "arc", "timing_type", "table"):
        if not row[name].strip():
            raise KitCompareError(f"{path} line {line}: {name} is empty")
    if not re.fullmatch(r"[^\s@-]+-[^\s@-]+(@[^\s@-]+)?", row["arc"]):
        raise KitCompareError(f"{path} line {line}: arc {row['arc']!r} is not RELATED-OUTPUT or RELATED-OUTPUT@WHEN")
    if row["table"] not in CLASSES:
        raise KitCompareError(f"{path} line {line}: unknown table {row['table']!r}")
    index = re.fullmatch(r"\s*([0-9]+)\s+([0-9]+)\s*", row["index"])
    if not index:
        raise KitCompareError(f"{path} line {line}: index {row['index']!r} is not two non-negative integers")

    own = _number(path, line, "own_ps", row["own_ps"])
    kit = _number(path, line, "kit_ps", row["kit_ps"])
    if kit == 0:
        raise KitCompareError(f"{path} line {line}: kit_ps is zero, so the entry has no relative error")
    return Entry(row["cell"].strip(), row["arc"], row["timing_type"].strip(), row["table"],
                 (int(index[1]), int(index[2])), own, kit, line)


def read(path):
    """Every entry of signoff's reference.CORNER.csv, in file order."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise KitCompareError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise KitCompareError(f"{path}: {error}") from None
    if not rows:
        raise KitCompareError(f"{path} line 1: the file is empty")

    # header
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise KitCompareError(f"{path} line 1: no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise KitCompareError(f"{path} line 1: a column is named twice")

    # entries
    entries, seen = [], {}
    for line, fields in enumerate(rows[1:], 2):
        if len(fields) != len(header):
            raise KitCompareError(f"{path} line {line}: {len(fields)} fields, the header has {len(header)}")
        entry = _entry(path, line, dict(zip(header, fields)))
        key = (entry.cell, entry.arc, entry.timing_type, entry.table, entry.index)
        if key in seen:
            raise KitCompareError(f"{path} line {line}: the same entry as line {seen[key]}")
        seen[key] = line
        entries.append(entry)
    if not entries:
        raise KitCompareError(f"{path} line 2: the file has a header but no entries")
    return entries


def _require(entries):
    if not entries:
        raise KitCompareError("no entries to compare")


# histogram

def _percent(error):
    return round(error * 100, 9)


def histogram(entries):
    """Counts of the signed errors per cell and arc class, in bins of 5 % from -50 % to +50 %.

    Every bin holds its lower edge and not its upper one, so an error exactly on
    an edge is counted in the bin above: -50 % is in the lowest bin, 0 % in the
    bin from 0 to 5 %, and +50 % already in the overflow. Errors are rounded to
    1e-9 % before binning, so an entry that lies on an edge in the CSV's decimals
    is not moved across it by binary rounding.

    Returns {"edges_pct": [...], "cells": {cell: {"delay": counts, "slew": counts}}}
    where counts is {"under": n, "bins": [20 counts, lowest first], "over": n},
    with the cells in the order they first appear."""
    _require(entries)
    cells = {}
    for entry in entries:
        classes = cells.setdefault(entry.cell, {name: {"under": 0, "bins": [0] * (len(EDGES_PCT) - 1), "over": 0}
                                                for name in ("delay", "slew")})
        counts = classes[entry.arc_class]
        position = bisect.bisect_right(EDGES_PCT, _percent(entry.error))
        if position == 0:
            counts["under"] += 1
        elif position == len(EDGES_PCT):
            counts["over"] += 1
        else:
            counts["bins"][position - 1] += 1
    return {"edges_pct": list(EDGES_PCT), "cells": cells}


# bias

def sign(median):
    if median < 0:
        return "faster than the kit's"
    if median > 0:
        return "slower than the kit's"
    return "equal"


def bias(entries):
    """Median signed error over every entry, per arc class and per table.

    Returns {group: {"entries": n, "median": error, "sign": words}} with the groups
    in the order all, delay, slew, cell_rise, cell_fall, rise_transition and
    fall_transition. A class or table without entries is left out."""
    _require(entries)
    groups = {"all": list(entries)}
    for name in ("delay", "slew"):
        groups[name] = [entry for entry in entries if entry.arc_class == name]
    for name in CLASSES:
        groups[name] = [entry for entry in entries if entry.table == name]

    found = {}
    for name, chosen in groups.items():
        if chosen:
            median = statistics.median(entry.error for entry in chosen)
            found[name] = {"entries": len(chosen), "median": median, "sign": sign(median)}
    return found


# Liberty lookup

def _units(text, path):
    first = re.search(r"\bcell\s*\(", text)
    header = text[:first.start() if first else len(text)]
    time = re.search(r'^\s*time_unit\s*:\s*"?(\w+)"?\s*;', header, re.M)
    load = re.search(r'^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', header, re.M)
    if not time or time[1] != "1ns":
        raise KitCompareError(f"{path}: time_unit is not 1ns")
    if not load or float(load[1]) != 1.0 or load[2].lower() != "pf":
        raise KitCompareError(f"{path}: capacitive_load_unit is not 1 pf")


def lookup(liberty, keys):
    """{key: Table} for keys (cell, arc, timing_type, table), from one read of one of our Liberty files.

    The table is the one in the timing group whose related_pin is the arc's input, and whose when is the one after
    the arc's @ where signoff names a conditional group (A1-Y@A2&!B1), with its own index_1 (slews in ns), index_2
    (loads in pF) and values (ns)."""
    path = Path(liberty)
    try:
        text = path.read_text()
        _units(text, path)
        cells = parse(text)
    except OSError as error:
        raise KitCompareError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise KitCompareError(f"{path}: {error}") from None

    found = {}
    for key in keys:
        cell, arc, timing_type, name = key
        related, output = arc.split("-")
        output, _, when = output.partition("@")
        if cell not in cells:
            raise KitCompareError(f"{path} has no cell {cell}")
        if cells[cell]["pins"].get(output, {}).get("direction") != "output":
            raise KitCompareError(f"{path}: cell {cell} has no output pin {output}")
        if when:
            timing = cells[cell]["conditional"].get(related, {}).get(when, {})
        else:
            timing = cells[cell]["arcs"].get(related, {})
        group = f" when {when}" if when else ""
        if timing.get("timing_type") != timing_type or name not in timing:
            raise KitCompareError(f"{path}: cell {cell} has no {timing_type} {name} table from {related}{group}")
        table = timing[name]
        found[key] = Table(tuple(table["index_1"]), tuple(table["index_2"]), tuple(map(tuple, table["values"])))
    return found


# worst entries

def _key(entry):
    return (entry.cell, entry.arc, entry.timing_type, entry.table)


def worst(entries, liberty, count=WORST):
    """The count entries of largest absolute error, largest first, ties in CSV order.

    signoff's index positions count in our own table, the one it read for the
    corner, so liberty must be that file. Each picked entry's own_ps is checked
    against the table there, to catch a Liberty whose grid the positions do not
    belong to. Returns dicts with the entry's fields, its slew (ns) and load (pF)."""
    _require(entries)
    if count < 0:
        raise ValueError(f"count is {count}")
    ranked = sorted(entries, key=lambda entry: (-abs(entry.error), entry.line))[:count]
    tables = lookup(liberty, {_key(entry) for entry in ranked})

    picked = []
    for entry in ranked:
        table = tables[_key(entry)]
        row, column = entry.index
        where = f"line {entry.line} ({entry.cell} {entry.arc} {entry.table} {row} {column})"
        if row >= len(table.slews) or column >= len(table.loads):
            raise KitCompareError(f"{where} is outside the {len(table.slews)} by {len(table.loads)} table in {liberty}")

        # the CSV carries six significant digits
        value = table.values[row][column] * 1000
        if not math.isclose(value, entry.own_ps, rel_tol=1e-5, abs_tol=1e-6):
            raise KitCompareError(f"{where}: own_ps {entry.own_ps:g} but {liberty} has {value:g} ps there, "
                                  "so the positions do not index that file's table")
        picked.append({"cell": entry.cell, "arc": entry.arc, "table": entry.table, "index": entry.index,
                       "slew_ns": table.slews[row], "load_pf": table.loads[column],
                       "own_ps": entry.own_ps, "kit_ps": entry.kit_ps, "error": entry.error, "line": entry.line})
    return picked


# figure

def panel(classes):
    """Bars, limit lines, x range and ticks of one cell's histogram panel, in % of error.

    Underflow and overflow sit in an extra slot past each end, and every slot holds a delay and a slew bar."""
    width = EDGES_PCT[1] - EDGES_PCT[0]
    centres = [EDGES_PCT[0] - width / 2] + [edge + width / 2 for edge in EDGES_PCT[:-1]] + [EDGES_PCT[-1] + width / 2]
    bars = {}
    for shift, name in ((-width / 4, "delay"), (width / 4, "slew")):
        counts = classes[name]
        bars[name] = ([centre + shift for centre in centres], [counts["under"], *counts["bins"], counts["over"]])
    return {"bars": bars, "width": width / 2, "limits": (EDGES_PCT[0], EDGES_PCT[-1]),
            "range": (EDGES_PCT[0] - width, EDGES_PCT[-1] + width), "ticks": [centres[0], -25, 0, 25, centres[-1]]}


def plot(entries, path, corner):
    """Delay and slew histograms of every cell, one panel a cell, three panels a row.

    The figure is 4.5 by 3.2 inches a panel at 100 dpi, so its size in pixels
    depends only on the number of cells."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    found = histogram(entries)
    cells = found["cells"]
    columns = min(3, len(cells))
    rows = math.ceil(len(cells) / columns)
    figure = Figure(figsize=(4.5 * columns, 3.2 * rows + 0.5), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)

    for number, (cell, classes) in enumerate(cells.items(), 1):
        axes = figure.add_subplot(rows, columns, number)
        shape = panel(classes)
        for name, colour in (("delay", "tab:blue"), ("slew", "tab:orange")):
            positions, heights = shape["bars"][name]
            axes.bar(positions, heights, width=shape["width"], color=colour, label=name)
        for edge in shape["limits"]:
            axes.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
        axes.set_xlim(*shape["range"])
        axes.set_xticks(shape["ticks"], ["< -50", "-25", "0", "25", "≥ 50"])
        axes.set_title(cell, fontsize=9)
        axes.set_xlabel("error (%)")
        axes.set_ylabel("entries")
        axes.legend(fontsize=8)
    figure.suptitle(f"Our tables against the kit's, {corner}")
    figure.savefig(path, format="png")
    return Path(path)


# report section

def render(entries, corner, liberty, png_name):
    """Markdown lines of the kit comparison section for one corner."""
    _require(entries)
    spread = statistics.median(abs(entry.error) for entry in entries)
    lines = [
        f"## Kit comparison, {corner}",
        "",
        f"signoff compared {len(entries)} entries of our {corner} tables with the kit's. "
        f"We get a median absolute error of {spread * 100:.1f} %, but signoff's own "
        f"kit_median_error_{corner}_plain_pct is the figure that counts.",
        "",
        "| Entries | Count | Median error | Our tables are |",
        "|---|---|---|---|",
    ]
    for name, found in bias(entries).items():
        lines.append(f"| {name} | {found['entries']} | {found['median'] * 100:+.1f} % | {found['sign']} |")

    picked = worst(entries, liberty, WORST)
    lines += [
        "",
        f"The {len(picked)} entries furthest from the kit, with the slew and load of their position in our table:",
        "",
        "| Cell | Arc | Table | Slew (ns) | Load (pF) | Ours (ps) | Kit's (ps) | Error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for one in picked:
        lines.append(f"| {one['cell']} | {one['arc']} | {one['table']} | {one['slew_ns']:.4g} | {one['load_pf']:.4g} "
                     f"| {one['own_ps']:.2f} | {one['kit_ps']:.2f} | {one['error'] * 100:+.1f} % |")
    lines += ["", f"![Error histograms per cell, {corner}]({png_name})"]
    return lines
