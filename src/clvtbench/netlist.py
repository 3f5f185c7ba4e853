"""A gate-level netlist of our cells, as Yosys maps the adder, and the timed paths through it."""

import dataclasses

from . import arcs
from .errors import BenchError


class NetlistError(BenchError, ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str  # as in the mapped Verilog, such as "_41_"
    cell: str  # such as sky130_fd_sc_hd__inv_4
    pins: dict  # {pin: net} of the cell's inputs and output; no supply pin

    def __hash__(self):
        return hash((self.name, self.cell))


@dataclasses.dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple  # port bits in port order, such as "a[0]"
    outputs: tuple
    instances: tuple  # Instance, in the mapped Verilog's order


@dataclasses.dataclass(frozen=True)
class Stage:
    """One cell on a path: the input pin the path enters by, with the other inputs held at side."""

    instance: str
    cell: str
    pin: str
    output: str  # the cell's output pin
    net_in: str
    net_out: str
    side: tuple  # ((pin, level), ...) of the cell's other inputs, constant while the path switches

    @property
    def side_levels(self):
        return dict(self.side)


@dataclasses.dataclass(frozen=True)
class Path:
    """A path from an input port to an output port, and the levels of every other input port that sensitise it."""

    name: str
    launch: str  # input port bit
    end: str  # output port bit
    stages: tuple  # Stage, from launch to end
    vector: tuple  # ((input port bit, level), ...) of every input but the launch

    @property
    def vector_levels(self):
        return dict(self.vector)

    @property
    def nets(self):
        """Every net along the path, from the launch port to the end port."""
        return (self.launch, *(stage.net_out for stage in self.stages))


def evaluate(netlist, functions, levels):
    """{net: level} of every net for the input levels {input port bit: level}; functions is {cell: (inputs, output,
    Liberty function)}. A net driven twice, an undriven net or a loop fails."""
    values = dict(levels)
    if missing := [port for port in netlist.inputs if port not in values]:
        raise NetlistError(f"no level for input {missing[0]}")
    drivers = {}
    for instance in netlist.instances:
        if instance.cell not in functions:
            raise NetlistError(f"instance {instance.name} is a {instance.cell}, whose function is not known")
        inputs, output, _ = functions[instance.cell]
        net = instance.pins.get(output)
        if net is None:
            raise NetlistError(f"instance {instance.name} has no net on its output {output}")
        if net in drivers or net in netlist.inputs:
            raise NetlistError(f"net {net} is driven twice")
        drivers[net] = instance
    pending = list(netlist.instances)

    # settle in rounds, each of which must set at least one net
    while pending:
        waiting = []
        for instance in pending:
            inputs, output, function = functions[instance.cell]
            if any(instance.pins.get(pin) is None for pin in inputs):
                raise NetlistError(f"instance {instance.name} has an unconnected input")
            if all(instance.pins[pin] in values for pin in inputs):
                values[instance.pins[output]] = arcs.evaluate(function, {pin: values[instance.pins[pin]]
                                                                        for pin in inputs})
            else:
                waiting.append(instance)
        if len(waiting) == len(pending):
            unset = sorted({instance.pins[pin] for instance in waiting for pin in functions[instance.cell][0]
                            if instance.pins[pin] not in values and instance.pins[pin] not in drivers})
            if unset:
                raise NetlistError(f"net {unset[0]} has no driver")
            raise NetlistError(f"instances {', '.join(instance.name for instance in waiting[:3])} form a loop")
        pending = waiting
    if missing := [port for port in netlist.outputs if port not in values]:
        raise NetlistError(f"output {missing[0]} has no driver")
    return values
