import itertools
import re
import shutil
import subprocess

import pytest

from clvtbench import config, liberty, windows
from clvtbench.model import CellModel, InputPin, LibraryModel, Table, TimingArc
from test_liberty import CONVENTIONS, carrier

A21OI, INV = "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_4"
SLEWS = (0.01, 0.08, 0.175178)
LOADS = (0.0005, 0.005, 0.05)
MAX_TRANSITION = 0.175178
BASE_VDD, BASE_TEMP = 1.5, 95.0
POINT_VDD, POINT_TEMP = 1.52, 103.0
# a21oi_1's side states of each arc, as configs/cells.toml lists them
WHENS = {"A1": ("A2&!B1",), "A2": ("A1&!B1",), "B1": ("!A1&!A2", "!A1&A2", "A1&!A2")}

# Kept apart from the models, so that a writer that changes a model's factors cannot also change what we expect.
FACTORS = {
    A21OI: {"k_volt_cell_rise": -0.912, "k_temp_cell_rise": -2.27e-3,
            "k_volt_cell_fall": -0.641, "k_temp_cell_fall": -0.45e-3,
            "k_volt_rise_transition": -1.137, "k_temp_rise_transition": 1.31e-3,
            "k_volt_fall_transition": -0.803, "k_temp_fall_transition": 0.62e-3},
    INV: {"k_volt_cell_rise": -0.774, "k_temp_cell_rise": 1.94e-3,
          "k_volt_cell_fall": -0.538, "k_temp_cell_fall": 0.87e-3,
          "k_volt_rise_transition": -1.026, "k_temp_rise_transition": 2.48e-3,
          "k_volt_fall_transition": -0.689, "k_temp_fall_transition": 1.16e-3},
}


def build_library(max_transition=MAX_TRANSITION, slews=SLEWS, scaled=True):
    seeds = itertools.count(1)

    # every entry of every table built here differs
    def table(scale):
        seed = next(seeds)
        values = [[scale * (1 + 0.7 * row + 0.13 * column + 0.011 * row * column) * (1 + seed / 997)
                   for column in range(len(LOADS))] for row in range(len(slews))]
        return Table(slews, LOADS, values)

    def arc(pin):
        return TimingArc(pin, "negative_unate", "combinational",
                         table(0.0317), table(0.0291), table(0.0583), table(0.0412), table(0.00219), table(0.00187))

    def conditional(pin, when):
        return TimingArc(pin, "negative_unate", "combinational",
                         table(0.0268), table(0.0243), table(0.0497), table(0.0356), when=when)

    # The default group is the largest of its conditional groups at every entry, as the writer requires, so the
    # first side state of each arc carries the default's tables and any later one has its own, lower tables.
    def groups(pin):
        default = arc(pin)
        first, *others = WHENS[pin]
        return [default, carrier(default, first), *(conditional(pin, when) for when in others)]

    inverter = CellModel(
        name=INV, area=6.5, area_source="hand-made test area",
        inputs=[InputPin("A", 0.0091234567, 0.0087654321)], output="Y", function="!A",
        max_capacitance=0.42, arcs=[arc("A")], leakage=[("!A", 1.3579), ("A", 2.4681)],
        scaling=dict(FACTORS[INV]) if scaled else None)
    a21oi = CellModel(
        name=A21OI, area=5.25, area_source="hand-made test area",
        inputs=[InputPin("A1", 0.0023456, 0.0022345), InputPin("A2", 0.0024567, 0.0023456),
                InputPin("B1", 0.0021234, 0.0020123)],
        output="Y", function="!((A1&A2) | B1)", max_capacitance=0.068,
        arcs=[group for pin in WHENS for group in groups(pin)],
        leakage=[("!A1&!A2&!B1", 0.3141), ("A1&!A2&!B1", 0.2718), ("A1&A2&!B1", 1.4142), ("!A1&!A2&B1", 0.5772)],
        scaling=dict(FACTORS[A21OI]) if scaled else None)
    return LibraryModel(
        name="clvtbench__hot_low_supply", corner="hot_low_supply", process="tt", voltage=BASE_VDD,
        temperature=BASE_TEMP, conventions=CONVENTIONS, generator="clvtbench use-cases, test library",
        cells=[a21oi, inverter], max_transition=max_transition)


def cells():
    return [cell for cell in config.cells() if cell.name in (A21OI, INV)]


@pytest.fixture
def written(tmp_path):
    library = build_library()
    return library, liberty.write(library, tmp_path / "clvtbench__hot_low_supply.lib")


def test_fixture_factors_all_differ():
    for factors in FACTORS.values():
        assert set(factors) == set(liberty.SCALING)
        assert len(set(factors.values())) == len(liberty.SCALING)


def tables_of(library, skip=()):
    return [getattr(arc, kind) for cell in library.cells for arc in cell.arcs if arc.when not in skip
            for kind in liberty.DELAY_TABLES + liberty.POWER_TABLES if getattr(arc, kind) is not None]


def flat(rows):
    return [value for row in rows for value in row]


def test_fixture_tables_all_differ():
    found = tables_of(build_library(), skip={whens[0] for whens in WHENS.values()})
    # six tables of each of four default groups, four of each of B1's two later conditional groups
    assert len(found) == 4 * 6 + 2 * 4
    values = [value for table in found for row in table.values for value in row]
    assert len(set(values)) == len(values) == len(found) * len(SLEWS) * len(LOADS)


def test_fixture_defaults_are_the_largest_of_their_groups():
    (model,) = [cell for cell in build_library().cells if cell.name == A21OI]
    for pin, whens in WHENS.items():
        (default,) = [arc for arc in model.arcs if arc.related_pin == pin and arc.when is None]
        groups = {arc.when: arc for arc in model.arcs if arc.related_pin == pin and arc.when is not None}
        assert list(groups) == list(whens)
        for kind in liberty.DELAY_TABLES:
            top = flat(getattr(default, kind).values)
            assert flat(getattr(groups[whens[0]], kind).values) == top
            for when in whens[1:]:
                assert all(own < high for own, high in zip(flat(getattr(groups[when], kind).values), top)), (pin, when)


def test_fixture_holds_every_group_the_gate_names():
    models = {cell.name: cell for cell in build_library().cells}
    for cell in cells():
        assert [(arc.related_pin, arc.when or "") for arc in models[cell.name].arcs] == [
            (pin, when) for pin, when, _ in windows.groups(cell)]


# read back

def test_every_k_factor_reads_back(written):
    _, path = written
    read = liberty.read_back(path)
    for name, factors in FACTORS.items():
        assert set(read[name]["scaling"]) == set(liberty.SCALING)
        for key, value in factors.items():
            assert read[name]["scaling"][key] == pytest.approx(value, rel=1e-10), f"{name} {key}"


def test_a_cell_without_factors_names_no_group(tmp_path):
    path = liberty.write(build_library(scaled=False), tmp_path / "plain.lib")
    assert "scaling_factors" not in path.read_text()
    assert all(cell["scaling"] is None for cell in liberty.read_back(path).values())


# written text

def test_max_transition_in_library_and_every_input(written):
    library, path = written
    source = path.read_text()
    assert "\n    default_max_transition : 0.175178;\n" in source
    read = liberty.read_back(path)
    for cell in library.cells:
        for pin in cell.inputs:
            assert read[cell.name]["pins"][pin.name]["max_transition"] == 0.175178
        assert "max_transition" not in read[cell.name]["pins"][cell.output]
    assert len(re.findall(r"^ +max_transition : 0\.175178;$", source, re.M)) == 4


def test_each_cell_names_its_library_group(written):
    _, path = written
    source = path.read_text()
    for name in FACTORS:
        group = f"\n    scaling_factors ({name}_k) {{\n"
        assert source.count(group) == 1
        assert source.count(f"\n        scaling_factors : {name}_k;\n") == 1
        # OpenSTA looks the group up as it reads the cell, so the group comes first
        assert source.index(group) < source.index(f"cell ({name})")


def test_without_a_cap_the_largest_slew_stands(tmp_path):
    source = liberty.text(build_library(max_transition=None, slews=(0.01, 0.08, 1.5)))
    assert "\n    default_max_transition : 1.5;\n" in source
    assert not re.search(r"^ +max_transition :", source, re.M)


# garbled factors

@pytest.mark.parametrize("change, message", [
    (lambda factors: factors.pop("k_temp_fall_transition"), f"{INV}: scaling factors"),
    (lambda factors: factors.update(k_process_cell_rise=0.0), f"{INV}: scaling factors"),
    (lambda factors: factors.update(k_temp_cell_fall=float("nan")), "cannot write nan"),
], ids=["missing", "extra", "not finite"])
def test_writer_refuses_a_wrong_set_of_factors(change, message):
    library = build_library()
    inverter = library.cells[1]
    change(inverter.scaling)
    with pytest.raises(ValueError, match=message):
        liberty.text(library)


def inv_group(source):
    start = source.index(f"    scaling_factors ({INV}_k) {{\n")
    end = source.index("    }\n", start) + len("    }\n")
    return start, end


def name_another_group(source):
    return source.replace(f"scaling_factors : {INV}_k;", "scaling_factors : nokit_k;")


def drop_attribute(source):
    start, end = inv_group(source)
    return source[:start] + re.sub(r" +k_temp_fall_transition : \S+;\n", "", source[start:end]) + source[end:]


def add_attribute(source):
    start, _ = inv_group(source)
    head = source.index("\n", start) + 1
    return source[:head] + "        k_process_cell_rise : 0;\n" + source[head:]


def repeat_attribute(source):
    start, _ = inv_group(source)
    head = source.index("\n", start) + 1
    return source[:head] + "        k_volt_cell_rise : -0.774;\n" + source[head:]


def repeat_group(source):
    start, end = inv_group(source)
    return source[:end] + source[start:end] + source[end:]


def spoil_factor(source):
    start, end = inv_group(source)
    return source[:start] + source[start:end].replace("k_temp_cell_fall : 0.00087;", "k_temp_cell_fall : 0.00087x;") \
        + source[end:]


@pytest.mark.parametrize("garble, message", [
    (name_another_group, f"{INV}: scaling_factors nokit_k names no scaling_factors group of the library"),
    (drop_attribute, f"{INV}: scaling_factors group {INV}_k holds"),
    (add_attribute, f"{INV}: scaling_factors group {INV}_k holds"),
    (repeat_attribute, "k_volt_cell_rise given twice"),
    (repeat_group, f"scaling_factors group {INV}_k given twice"),
    (spoil_factor, "'0.00087x' is not a number"),
])
def test_reader_refuses_garbled_factors(written, garble, message):
    _, path = written
    source = path.read_text()
    garbled = garble(source)
    assert garbled != source
    path.write_text(garbled)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty.read_back(path)


# OpenSTA

def run_sta(script):
    assert shutil.which("sta"), "sta is not on PATH"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def test_opensta_links_the_netlist_without_complaint(written, tmp_path):
    _, path = written
    netlist = tmp_path / "unseen.v"
    netlist.write_text(windows.verilog(cells()))
    script = tmp_path / "link.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      f"read_verilog {{{netlist}}}\n"
                      f"link_design {windows.TOP}\n"
                      'puts "linked [llength [get_cells *]]"\n')
    status, output = run_sta(script)
    assert status == 0, output
    assert not re.search(r"^(Warning|Error)", output, re.M), output
    assert "linked 2" in output


def test_opensta_scales_each_table_by_its_own_factors(written, tmp_path):
    library, path = written
    found = windows.sta_values(path, cells(), POINT_VDD, POINT_TEMP, SLEWS, LOADS, tmp_path / "point")
    assert len(found) == 9 * 4 * len(SLEWS) * len(LOADS)

    models = {cell.name: cell for cell in library.cells}
    for (cell, pin, when, kind, slew, load), value in found.items():
        (arc,) = [arc for arc in models[cell].arcs if arc.related_pin == pin and (arc.when or "") == when]
        table = getattr(arc, kind).values[SLEWS.index(slew)][LOADS.index(load)]
        k_temp, k_volt = FACTORS[cell][f"k_temp_{kind}"], FACTORS[cell][f"k_volt_{kind}"]
        expected = table * (1 + k_temp * (POINT_TEMP - BASE_TEMP)) * (1 + k_volt * (POINT_VDD - BASE_VDD))
        assert value == pytest.approx(expected, abs=1e-6), (cell, pin, when, kind, slew, load)


def test_one_scaled_delay_by_hand(written, tmp_path):
    _, path = written
    found = windows.sta_values(path, cells(), POINT_VDD, POINT_TEMP, SLEWS[:1], LOADS[:1], tmp_path / "point")
    # a21oi_1 A1 cell_fall is the eighth table built, after the inverter's six: 0.0291 (1 + 8/997) = 0.02933350 ns,
    # scaled by (1 - 0.45e-3 * 8) (1 - 0.641 * 0.02) = 0.9964 * 0.98718 = 0.98362615
    assert found[A21OI, "A1", "", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0288532, abs=1e-6)


def test_one_scaled_conditional_delay_by_hand(written, tmp_path):
    _, path = written
    found = windows.sta_values(path, cells(), POINT_VDD, POINT_TEMP, SLEWS[:1], LOADS[:1], tmp_path / "point")
    # A group that carries its default's tables builds none of its own, so A2's default cell_fall is the 14th table:
    # 0.0291 (1 + 14/997) = 0.02950863 ns, scaled by 0.98362615 as above, in A2's group and in A1&!B1 alike
    assert found[A21OI, "A1", "A2&!B1", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0288532, abs=1e-6)
    assert found[A21OI, "A2", "", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0290255, abs=1e-6)
    assert found[A21OI, "A2", "A1&!B1", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0290255, abs=1e-6)
    # B1's default cell_fall is the 20th table, 0.0291 (1 + 20/997) = 0.02968375 ns, and !A1&!A2 carries it
    assert found[A21OI, "B1", "", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0291977, abs=1e-6)
    assert found[A21OI, "B1", "!A1&!A2", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0291977, abs=1e-6)
    # B1 when !A1&A2 has the 25th to 28th tables and A1&!A2 the 29th to 32nd, so their cell_fall is the 26th,
    # 0.0243 (1 + 26/997) = 0.02493370 ns, and the 30th, 0.0243 (1 + 30/997) = 0.02503119 ns
    assert found[A21OI, "B1", "!A1&A2", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0245254, abs=1e-6)
    assert found[A21OI, "B1", "A1&!A2", "cell_fall", 0.01, 0.0005] == pytest.approx(0.0246213, abs=1e-6)


def test_conditional_groups_read_back(written):
    library, path = written
    (model,) = [cell for cell in library.cells if cell.name == A21OI]
    read = liberty.read_back(path)[A21OI]
    assert {pin: list(groups) for pin, groups in read["conditional"].items()} == {
        pin: list(whens) for pin, whens in WHENS.items()}
    conditional = [arc for arc in model.arcs if arc.when is not None]
    assert len(conditional) == 5
    for arc in conditional:
        group = read["conditional"][arc.related_pin][arc.when]
        assert set(group) == {"timing_sense", "timing_type", *liberty.DELAY_TABLES}
        assert group["timing_sense"] == "negative_unate"
        for kind in liberty.DELAY_TABLES:
            assert flat(group[kind]["values"]) == pytest.approx(flat(getattr(arc, kind).values), rel=1e-6)
    for arc in model.arcs:
        if arc.when is None:
            assert flat(read["arcs"][arc.related_pin]["cell_fall"]["values"]) == pytest.approx(
                flat(arc.cell_fall.values), rel=1e-6)
