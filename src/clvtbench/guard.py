"""The ladder guard: each generated ladder's resistance and capacitance in ngspice against the hand values."""

import math
import sys
import tempfile
from pathlib import Path

from . import ngspice, wires
from .errors import BenchError

TEMPERATURES = (-40.0, 125.0)
TOLERANCE_PCT = 0.1
FREQUENCY = 1e5  # Hz, where a 900-segment line is still a lumped capacitance to a part in 1e6

DECK = """* clvtbench ladder guard: {name} at {temp:g} C, {analysis}
.temp {temp:g}
{netlist}
xladder {ports} {name}
vnear near 0 dc 1 ac 1
{far}
{neighbour}
.control
{control}
.endc
.end
"""
ANALYSES = {
    # far end grounded: the current through the line
    "resistance": ("vfar far 0 dc 0", "op\nlet resistance = -1 / i(vnear)\nprint resistance"),
    # far end open: the charging current at a low frequency
    "capacitance": ("", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                        f"let capacitance = -imag(i(vnear)) / (2 * pi * {FREQUENCY:g})\nprint capacitance"),
}


class GuardError(BenchError, RuntimeError):
    pass


def measure(name, ladder, coefficients, temp, folder):
    """(end-to-end resistance in ohm, capacitance from the near end in F) of one ladder at one temperature.

    The far end is tied to ground through 0 ohm for the resistance and left open for the capacitance, and a
    neighbour line has both ends grounded, so its coupling counts as capacitance to ground."""
    coupled = ladder.coupling > 0
    results = {}
    for analysis, (far, control) in ANALYSES.items():
        deck = Path(folder) / f"{name}_{temp:g}_{analysis}.sp"
        deck.write_text(DECK.format(name=name, temp=temp, analysis=analysis, netlist=wires.netlist(ladder, coefficients),
                                    ports="near far q_near q_far" if coupled else "near far", far=far, control=control,
                                    neighbour="vqn q_near 0 dc 0\nvqf q_far 0 dc 0" if coupled else ""))
        values, _ = ngspice.measures(ngspice.batch(deck, folder))
        if analysis not in values:
            raise GuardError(f"{deck}: ngspice printed no {analysis}")
        results[analysis] = values[analysis]
    return results["resistance"], results["capacitance"]


def deviation(measured, expected):
    """|measured - expected| as a percentage of expected."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise GuardError(f"cannot compare {measured!r} with {expected!r}")
    return abs(measured - expected) / abs(expected) * 100


def figures(name, ladder, coefficients, measured):
    """Worst resistance and capacitance deviation of one ladder over TEMPERATURES, in %.

    measured is {temp: (resistance, capacitance)}. The capacitance must equal N times the segment's ground and
    coupling capacitance at every temperature."""
    capacitance = ladder.capacitance * 1e-12
    resistance, capacitance_error = 0.0, 0.0
    for temp in TEMPERATURES:
        if temp not in measured:
            raise GuardError(f"{name}: no measurement at {temp:g} C")
        r_segment = (wires.resistance(ladder.r_segment, *coefficients, temp) if coefficients else ladder.r_segment)
        resistance = max(resistance, deviation(measured[temp][0], ladder.segments * r_segment))
        capacitance_error = max(capacitance_error, deviation(measured[temp][1], capacitance))
    return {f"resistance_error_pct_{name}": resistance, f"capacitance_error_pct_{name}": capacitance_error}


def command(arguments):
    """Print each ladder's figures; with --strict, exit 1 when one is past the tolerance."""
    past = []
    ladders = wires.ladders()
    with tempfile.TemporaryDirectory(prefix="clvtbench-guard-") as folder:
        for name in arguments.ladders or list(ladders):
            ladder = wires.ladder(ladders, name)
            coefficients = wires.coefficients(ladder.layer)
            if coefficients is None:
                print(f"note: the {ladder.layer.name} model carries no temperature coefficient, so {name} is held "
                      f"constant", file=sys.stderr)
            measured = {temp: measure(name, ladder, coefficients, temp, folder) for temp in TEMPERATURES}
            for figure, value in figures(name, ladder, coefficients, measured).items():
                print(f"{figure} = {value:.6g}", flush=True)
                if value > TOLERANCE_PCT:
                    past.append(f"{figure} is {value:.4g} %, past {TOLERANCE_PCT:g} %")
    for line in past:
        print(f"error: {line}", file=sys.stderr)
    return 1 if past and arguments.strict else 0
