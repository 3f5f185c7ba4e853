"""reports/stages.md: the inversion table, the slope plots and two stage tables of a finished sweep."""

import datetime
import json
import math
import os
from pathlib import Path

from . import config, inversion, runs, sweep
from .errors import BenchError

REPORT = config.ROOT / "reports" / "stages.md"
# (cell, pin, side state, input edge, ladder) of the stage tables printed whole
EXAMPLES = (("sky130_fd_sc_hd__inv_4", "A", "-", "rise", "l200"),
            ("sky130_fd_sc_hd__a21oi_1", "B1", "A1=1 A2=0", "fall", "l900c"))
VOLTAGE_MATCH = 1e-9  # V between a checked crossing and the same crossing computed again


class StageReportError(BenchError, RuntimeError):
    pass


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def checks_of(path):
    """{(cell, pin, side, edge, ladder): [result]} of the fresh-deck check stored in a run, or None where the run
    holds none."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        stored = json.loads(path.read_text())
        found = {}
        for result in stored["checked"]:
            key = tuple(result[name] for name in ("cell", "pin", "side", "edge", "ladder"))
            found.setdefault(key, []).append(result)
        return stored, found
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StageReportError(f"{path} cannot be read: {error}") from None


def matched(inverted, checks):
    """[(crossing, result or None)] of one table, each checked crossing matched by its voltage. A check of a crossing
    that today's rows no longer give fails."""
    table = inverted.table
    results = list((checks or {}).get((table.cell, table.pin, table.side, table.edge, table.ladder), []))
    pairs = []
    for crossing in inverted.crossings:
        result = next((result for result in results if abs(result["voltage"] - crossing.voltage) <= VOLTAGE_MATCH),
                      None)
        if result is not None:
            results.remove(result)
        pairs.append((crossing, result))
    if results:
        raise StageReportError(f"{table.name}: a check at {results[0]['voltage']:.4f} V matches no crossing of the "
                               "run; run `clvtbench sweep --check-inversions` again")
    return pairs


def slopes_text(low, high):
    return f"{low * 1e3:+.3g} / {high * 1e3:+.3g} ps/C"


def crossing_text(crossing, result):
    text = (f"{crossing.voltage:.3f} V ({crossing.low:.2f} to {crossing.high:.2f} V, "
            f"{slopes_text(crossing.slope_low, crossing.slope_high)})")
    if result is not None and not result["agrees"]:
        text += " fresh decks disagree"
    return text


def cell_text(inverted, checks):
    if inverted.kept:
        return inverted.kept
    return "; ".join(crossing_text(crossing, result) for crossing, result in matched(inverted, checks))


def plot(ladder, inverted_list, out):
    """S(V) against supply on one ladder, a panel per cell and a curve per arc, side state and edge."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cells = list(dict.fromkeys(item.table.cell for item in inverted_list))
    columns = min(3, len(cells))
    rows = math.ceil(len(cells) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(6.0 * columns, 3.2 * rows), squeeze=False)
    for axis, cell in zip(axes.flat, cells):
        for index, item in enumerate(item for item in inverted_list if item.table.cell == cell):
            table = item.table
            side = f" {table.side}" if table.side != "-" else ""
            # the colour cycle has ten entries, and mux2i_1 has twelve curves
            axis.plot(table.supplies, [value * 1e3 for value in item.slopes], marker=".", linewidth=1,
                      linestyle="-" if index < 10 else "--", label=f"{table.pin} {table.edge}{side}")
        axis.axhline(0, color="black", linewidth=0.8)
        # slopes run from thousands of ps/C at 0.90 V to a few near the crossings
        axis.set_yscale("symlog", linthresh=1)
        axis.set_title(short(cell), fontsize=9)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel("dDelay/dT (ps/C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    for axis in list(axes.flat)[len(cells):]:
        axis.set_visible(False)
    figure.suptitle(f"Temperature slope of the stage delay on {ladder}", fontsize=10)
    figure.tight_layout()
    # no date or software name in the file, so that the same run draws the same bytes
    figure.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def delay_table(table):
    lines = ["| supply | " + " | ".join(f"{temp:g} C" for temp in table.temperatures) + " | slope |",
             "|---|" + "---|" * (len(table.temperatures) + 1)]
    for vdd, delays in zip(table.supplies, table.delay):
        lines.append(f"| {vdd:.2f} V | " + " | ".join(f"{delay:.4g} ns" for delay in delays)
                     + f" | {inversion.slope(table.temperatures, delays) * 1e3:+.3g} ps/C |")
    return lines


def render(job, key, summary, found_tables, checks, pictures):
    """The report's text, and {ladder: [Inversion]} for its plots."""
    inverted = [inversion.inversion(table) for cell in found_tables.values() for table in cell.values()]
    ladders = list(dict.fromkeys(ladder for _, ladder in job.stages))
    by_ladder = {ladder: [item for item in inverted if item.table.ladder == ladder] for ladder in ladders}
    stored, checked = checks if checks else (None, None)
    sessions = summary.get("sessions", [])

    lines = [
        "# Stage tables and inversion",
        "",
        f"Generated by `clvtbench stages-report` on {datetime.date.today().isoformat()} from run {key} "
        f"(build/runs/{key}). Do not edit.",
        "",
        "Each stage is one of our cells driving an RC ladder whose far end feeds our inv_4. The sweep measures the "
        "delay from the input's 50 % point to the far end's 50 % point, and the far end's 20 to 80 % slew, of every "
        "arc, side state and input edge, at every supply and temperature of configs/stages.toml with a 0.1 ns input "
        "ramp. Every stage runs in one ngspice session of its own, and when every stage of a cell has finished, "
        "its rows are gathered into one result file per cell (`<cell>.stages.csv`). This departs from one session "
        "per cell, because a deck holding all four ladders pays for all of them on every `tran`, and one `tran` "
        "stepped finely enough for l200 would cost about 6.7 times the separate stages. Every supply and temperature "
        "of a stage still runs in one session, so no comparison across supply or temperature crosses sessions.",
        "",
        "## Inversion voltages",
        "",
        "The temperature slope S(V) of a stage at one supply is the least-squares slope of its delay against the "
        "five temperatures. Where S changes sign between neighbouring grid supplies V_i and V_i+1, the inversion "
        "voltage is V_i + (V_i+1 - V_i) S(V_i) / (S(V_i) - S(V_i+1)). Each cell of the table gives that voltage "
        "with its bracket and the slopes at both ends, or the sign that the slope keeps over every supply. A table "
        "with more than one sign change lists each. Side states are not merged, so a side state whose slope "
        "differs from the slowest one shows in its own row.",
        "",
        "| cell | pin | side state | input edge | output edge | " + " | ".join(ladders) + " |",
        "|---|---|---|---|---|" + "---|" * len(ladders),
    ]
    rows = {}
    for item in inverted:
        table = item.table
        rows.setdefault((table.cell, table.pin, table.side, table.edge, table.output_edge), {})[table.ladder] = item
    for (cell, pin, side, edge, out), by in rows.items():
        lines.append(f"| {short(cell)} | {pin} | {side if side != '-' else 'none'} | {edge} | {out} | "
                     + " | ".join(cell_text(by[ladder], checked) if ladder in by else "not run" for ladder in ladders)
                     + " |")

    counted = [item for item in inverted if item.crossings]
    crossing_count = sum(len(item.crossings) for item in inverted)
    kept = {sign: sum(item.kept == sign for item in inverted) for sign in (inversion.HOT, inversion.COLD)}
    lines += ["", f"Of {len(inverted)} stage tables, {len(counted)} invert ({crossing_count} crossings), "
                  f"{kept[inversion.COLD]} are slower when cold at every supply and {kept[inversion.HOT]} slower when "
                  "hot at every supply.", ""]

    # fresh-deck check
    lines += ["## Fresh decks either side", ""]
    if checked is None:
        lines += ["This run holds no check by fresh decks. `clvtbench sweep --check-inversions` runs one.", ""]
    else:
        results = [result for group in checked.values() for result in group]
        disagree = [result for result in results if not result["agrees"]]
        lines += [
            f"Every crossing was run again from fresh decks on {stored.get('date', '?')}, each its own ngspice process with "
            "`.temp` and plain sources, a quarter of its bracket below and above the inversion voltage at the five "
            "temperatures. The least-squares slope below must have the sign of the bracket's lower end, and the one "
            f"above the sign of its upper end. {len(results)} crossings were checked and {len(disagree)} disagree.",
            "",
        ]
        if disagree:
            lines += ["| stage | inversion voltage | bracket slopes | fresh slope below | fresh slope above |",
                      "|---|---|---|---|---|"]
            for result in disagree:
                side = f" side {result['side']}" if result["side"] != "-" else ""
                lines.append(f"| {short(result['cell'])} {result['pin']} {result['edge']}{side} on "
                             f"{result['ladder']} | {result['voltage']:.3f} V | "
                             f"{slopes_text(result['slope_low'], result['slope_high'])} | "
                             f"{result['below']['slope'] * 1e3:+.3g} ps/C at {result['below']['vdd']:.3f} V | "
                             f"{result['above']['slope'] * 1e3:+.3g} ps/C at {result['above']['vdd']:.3f} V |")
            lines.append("")

    # slopes
    lines += ["## Temperature slope against supply", "",
              "One plot per ladder, a panel per cell and a curve per pin, input edge and side state. A curve "
              "that crosses zero inverts there.", ""]
    for ladder in ladders:
        lines += [f"![S(V) on {ladder}]({pictures[ladder].name})", ""]

    # example tables
    lines += ["## Two stage tables", "",
              "Each result file holds a delay and a slew table like these for every arc, side state, input edge and "
              "ladder. The last column is the temperature slope at that supply.", ""]
    for cell, pin, side, edge, ladder in EXAMPLES:
        table = found_tables.get(cell, {}).get((pin, side, edge, ladder))
        if table is None:
            lines += [f"The run holds no {short(cell)} {pin} {edge} on {ladder}.", ""]
            continue
        side_text = f", side state {side}" if side != "-" else ""
        lines += [f"### {short(cell)} {pin} {edge}, output {table.output_edge}, on {ladder}{side_text}", "",
                  *delay_table(table), ""]

    # run
    point_seconds = {}
    for one in sessions:
        point_seconds.setdefault(one["ladder"], []).append((one["point_seconds"], one["rows"]))
    longest = max(sessions, key=lambda one: one["wall_seconds"]) if sessions else None
    lines += ["## Run", "",
              f"The sweep ran {len(sessions)} sessions on {summary.get('workers', '?')} workers with "
              f"{summary.get('cores', '?')} cores, longest first by the time per point that reports/wires.md "
              f"measured on each ladder, and took {summary.get('wall_seconds', 0) / 60:.1f} min."
              + (f" The check by fresh decks took {stored['seconds'] / 60:.1f} min on {stored.get('workers', '?')} "
                 "workers." if stored and "seconds" in stored else ""),
              "", "The last column gives the time per point that reports/wires.md measured on a21oi_1 B1, by which the "
                  "sessions were ordered.",
              "", "| ladder | sessions | points | time per point | in reports/wires.md |", "|---|---|---|---|---|"]
    ordered = summary.get("ladder_seconds", {})
    for ladder in ladders:
        pairs = point_seconds.get(ladder, [])
        points = sum(count for _, count in pairs)
        mean = sum(seconds for seconds, _ in pairs) / points if points else float("nan")
        before = f"{ordered[ladder]:.3f} s" if ladder in ordered else "not given"
        lines.append(f"| {ladder} | {len(pairs)} | {points:,} | {mean:.3f} s | {before} |")
    if longest:
        lines += ["", f"The longest session was {longest['cell']} on {longest['ladder']} at "
                      f"{longest['wall_seconds'] / 60:.1f} min, {longest['rows']} points."]
    return "\n".join(lines) + "\n", by_ladder


def command(arguments):
    job, plan = sweep.prepare(arguments.config, arguments.cells, arguments.ladders, arguments.sample,
                              arguments.build)
    with runs.RunFolder(job.build, job.key).acquire("clvtbench stages-report", shared=True):
        path, summary = job.finished()
        found_tables = sweep.read_run(job, plan, path)
        checks = checks_of(path / sweep.CHECKS)
    out = Path(arguments.out)
    pictures = {ladder: out.with_name(f"{out.stem}-{ladder}.png") for _, ladder in job.stages}
    text, by_ladder = render(job, job.key, summary, found_tables, checks, pictures)
    for ladder, inverted_list in by_ladder.items():
        plot(ladder, inverted_list, pictures[ladder])
    out.write_text(text)
    print(f"wrote {os.path.relpath(out)} from run {job.key}")
    return 0
