"""Characterised cells at one corner, as the Liberty writer takes them. Units: ns, pF, V, nW, pJ."""

import dataclasses


@dataclasses.dataclass
class Table:
    """Values indexed by input_net_transition (rows, ns) and total_output_net_capacitance (columns, pF)."""

    slews: tuple
    loads: tuple
    values: list  # values[slew index][load index]

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError(f"table of {len(self.values)} rows does not fit {len(self.slews)} x {len(self.loads)} indices")


@dataclasses.dataclass
class TimingArc:
    """One timing group: the related input pin and the output's tables. The default group (when None) holds the
    slowest side state at each entry and the arc's internal power; a conditional group holds the tables of the one
    side state that its when names, and no power."""

    related_pin: str
    timing_sense: str  # negative_unate, positive_unate or non_unate
    timing_type: str  # combinational
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table = None  # internal energy, pJ, output rising; default group only
    fall_power: Table = None  # internal energy, pJ, output falling; default group only
    when: str = None  # Liberty's when of a conditional group, such as "!A1&!A2"


@dataclasses.dataclass
class InputPin:
    name: str
    rise_capacitance: float  # pF
    fall_capacitance: float  # pF

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclasses.dataclass
class CellModel:
    name: str
    area: float  # um2
    area_source: str  # a sentence saying where the area comes from
    inputs: list  # InputPin
    output: str
    function: str
    max_capacitance: float  # pF
    arcs: list  # TimingArc
    leakage: list  # (when, nW), one per input state
    scaling: dict = None  # {k_volt_cell_rise: 1/V, k_temp_cell_rise: 1/C, ...} of the cell's scaling_factors group

    @property
    def cell_leakage_power(self):
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclasses.dataclass
class LibraryModel:
    """One Liberty file: a corner's cells and the conventions copied from the kit."""

    name: str  # clvtbench__CORNER
    corner: str
    process: str  # model section, such as tt
    voltage: float
    temperature: float
    conventions: dict  # from kit.conventions()
    generator: str  # what wrote the file and from which run (configuration hash)
    cells: list  # CellModel
    max_transition: float = None  # ns, the slew cap of a use case: default_max_transition and each input's
