import dataclasses
import itertools
import re
import shutil
import subprocess

import pytest

from clvtbench import liberty
from clvtbench.model import CellModel, InputPin, LibraryModel, Table, TimingArc

SLEWS = (0.01, 0.12, 1.4)
INV_LOADS = (0.0005, 0.012, 0.09, 0.42)
A21OI_LOADS = (0.0007, 0.0043, 0.021, 0.068)
CONVENTIONS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "pulling_resistance_unit": "1kohm",
    "leakage_power_unit": "1nW",
    "capacitive_load_unit": (1.0, "pf"),
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 30.0,
    "slew_lower_threshold_pct_fall": 30.0,
    "slew_upper_threshold_pct_rise": 70.0,
    "slew_upper_threshold_pct_fall": 70.0,
    "slew_derate_from_library": 1.0,
}


def build_library(**conventions):
    seeds = itertools.count(1)

    # every entry of every table differs, with more digits than %g keeps
    def table(loads, scale):
        seed = next(seeds)
        values = [[scale * (1 + 0.7 * row + 0.13 * column + 0.011 * row * column) * (1 + seed / 997)
                   for column in range(len(loads))] for row in range(len(SLEWS))]
        return Table(SLEWS, loads, values)

    def arc(pin, loads):
        return TimingArc(pin, "negative_unate", "combinational",
                         table(loads, 0.0317), table(loads, 0.0291), table(loads, 0.0583), table(loads, 0.0412),
                         table(loads, 0.00219), table(loads, 0.00187))

    inverter = CellModel(
        name="sky130_fd_sc_hd__inv_4", area=6.5, area_source="hand-made test area",
        inputs=[InputPin("A", 0.0091234567, 0.0087654321)], output="Y", function="!A",
        max_capacitance=0.42, arcs=[arc("A", INV_LOADS)], leakage=[("!A", 1.3579), ("A", 2.4681)])
    a21oi = CellModel(
        name="sky130_fd_sc_hd__a21oi_1", area=5.25, area_source="hand-made test area",
        inputs=[InputPin("A1", 0.0023456, 0.0022345), InputPin("A2", 0.0024567, 0.0023456),
                InputPin("B1", 0.0021234, 0.0020123)],
        output="Y", function="!((A1&A2) | B1)", max_capacitance=0.068,
        arcs=[arc("A1", A21OI_LOADS), arc("B1", A21OI_LOADS)],
        leakage=[("!A1&!A2&!B1", 0.3141), ("A1&!A2&!B1", 0.2718), ("A1&A2&!B1", 1.4142), ("!A1&!A2&B1", 0.5772)])
    return LibraryModel(
        name="clvtbench__tt_025C_1v80", corner="tt_025C_1v80", process="tt", voltage=1.8, temperature=25.0,
        conventions={**CONVENTIONS, **conventions}, generator="clvtbench liberty, run 0123abcd",
        cells=[inverter, a21oi])


@pytest.fixture
def written(tmp_path):
    library = build_library()
    return library, liberty.write(library, tmp_path / "clvtbench__tt_025C_1v80.lib")


def assert_table(read, table):
    assert read["index_1"] == pytest.approx(table.slews, rel=1e-6)
    assert read["index_2"] == pytest.approx(table.loads, rel=1e-6)
    assert len(read["values"]) == len(table.values)
    for row, expected in zip(read["values"], table.values):
        assert row == pytest.approx(expected, rel=1e-6)


def flat(table):
    return [value for row in table.values for value in row]


# read back

def test_fixture_tables_all_differ():
    for cell in build_library().cells:
        for arc in cell.arcs:
            values = [value for row in arc.cell_rise.values for value in row]
            assert len(set(values)) == 12


def test_read_back_gives_every_number(written):
    library, path = written
    cells = liberty.read_back(path)
    assert list(cells) == [cell.name for cell in library.cells]

    for cell in library.cells:
        read = cells[cell.name]
        assert read["area"] == pytest.approx(cell.area, rel=1e-6)
        assert read["cell_leakage_power"] == pytest.approx(cell.cell_leakage_power, rel=1e-6)
        assert [when for when, _ in read["leakage"]] == [when for when, _ in cell.leakage]
        assert [value for _, value in read["leakage"]] == pytest.approx([value for _, value in cell.leakage], rel=1e-6)
        assert read["pg_pins"] == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

        for pin in cell.inputs:
            entry = read["pins"][pin.name]
            assert entry["direction"] == "input"
            assert entry["capacitance"] == pytest.approx(pin.capacitance, rel=1e-6)
            assert entry["rise_capacitance"] == pytest.approx(pin.rise_capacitance, rel=1e-6)
            assert entry["fall_capacitance"] == pytest.approx(pin.fall_capacitance, rel=1e-6)
        output = read["pins"][cell.output]
        assert output["direction"] == "output"
        assert output["function"] == cell.function
        assert output["max_capacitance"] == pytest.approx(cell.max_capacitance, rel=1e-6)

        assert list(read["arcs"]) == [arc.related_pin for arc in cell.arcs]
        for arc in cell.arcs:
            entry = read["arcs"][arc.related_pin]
            assert entry["timing_sense"] == arc.timing_sense
            assert entry["timing_type"] == arc.timing_type
            for kind in liberty.DELAY_TABLES + liberty.POWER_TABLES:
                assert_table(entry[kind], getattr(arc, kind))


def test_header_follows_model(written):
    library, path = written
    source = path.read_text()
    assert source.splitlines()[0] == f"/* {library.generator} */"
    assert f"library ({library.name}) {{" in source
    assert "capacitive_load_unit (1, pf);" in source
    assert "operating_conditions (tt_025C_1v80) {" in source
    assert "default_operating_conditions : tt_025C_1v80;" in source
    assert "nom_voltage : 1.8;" in source and "nom_temperature : 25;" in source
    assert "voltage_map (VPB, 1.8);" in source and "voltage_map (VNB, 0);" in source
    assert f"default_max_transition : {SLEWS[-1]:g};" in source
    assert "lu_table_template (delay_template_3x4) {" in source
    assert "power_lut_template (energy_template_3x4) {" in source
    assert source == liberty.text(library)


def test_changed_convention_reaches_file():
    source = liberty.text(build_library(slew_lower_threshold_pct_rise=10.0, time_unit="1ps",
                                        capacitive_load_unit=(1.0, "ff")))
    assert "slew_lower_threshold_pct_rise : 10;" in source
    assert "slew_lower_threshold_pct_fall : 30;" in source
    assert 'time_unit : "1ps";' in source
    assert "capacitive_load_unit (1, ff);" in source


def test_missing_convention_is_refused():
    library = build_library()
    del library.conventions["slew_derate_from_library"]
    with pytest.raises(ValueError, match="slew_derate_from_library"):
        liberty.text(library)


# garbled files

def drop_last_brace(source):
    return source[:source.rindex("}")]


def drop_inner_brace(source):
    at = source.index("    }\n", source.index("pin (A)"))
    return source[:at] + source[at + len("    }\n"):]


def shorten_row(source):
    return re.sub(r'values \("([^"]*), [^",]*"', r'values ("\1"', source, count=1)


def spoil_entry(source):
    return re.sub(r'values \("[^",]*', 'values ("0.1x', source, count=1)


def truncate(source):
    return source[:len(source) // 2]


@pytest.mark.parametrize("garble, message", [
    (drop_last_brace, "closing brace"),
    (drop_inner_brace, "closing brace"),
    (shorten_row, "values row of 3 entries"),
    (spoil_entry, "'0.1x' is not a number"),
    (truncate, None),
])
def test_garbled_file_is_refused(written, garble, message):
    _, path = written
    source = path.read_text()
    garbled = garble(source)
    assert garbled != source
    path.write_text(garbled)
    with pytest.raises(ValueError, match=message and re.escape(message)):
        liberty.read_back(path)


def test_table_must_fit_indices():
    with pytest.raises(ValueError):
        Table(SLEWS, INV_LOADS, [[0.1, 0.2, 0.3, 0.4], [0.5, 0.6, 0.7]])


# tools

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_opensta_reads_without_complaint(written, tmp_path):
    library, path = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      'puts "read [get_name [get_libs *]] [llength [get_lib_cells */*]]"\n')
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert f"read {library.name} 2" in output


def test_yosys_reads(written):
    _, path = written
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output, output
    assert "Imported 2 cell types" in output


@pytest.mark.parametrize("first, second", [(1.4, 1.5), (1.5, 1.4)])
def test_max_transition_is_the_largest_last_slew(first, second):
    library = build_library()
    for cell, last in zip(library.cells, (first, second)):
        for arc in cell.arcs:
            for kind in liberty.DELAY_TABLES + liberty.POWER_TABLES:
                table = getattr(arc, kind)
                setattr(arc, kind, Table(table.slews[:-1] + (last,), table.loads, table.values))
    assert "default_max_transition : 1.5;" in liberty.text(library)


@pytest.mark.parametrize("extra", ["library (nokit_other) {\n}\n", "define (nokit_note, cell, string);\n"],
                         ids=["second group", "define"])
def test_anything_after_the_library_group_is_refused(written, extra):
    _, path = written
    path.write_text(path.read_text() + extra)
    with pytest.raises(ValueError, match="^expected exactly one library group and nothing else$"):
        liberty.read_back(path)


# conditional timing groups

B1_WHENS = ("!A1&!A2", "!A1&A2", "A1&!A2")


def carrier(default, when):
    """A conditional group with exactly the delay tables of its default group."""
    return dataclasses.replace(default, when=when, rise_power=None, fall_power=None)


def with_conditional(library, whens=B1_WHENS):
    """The library with a21oi_1 B1's conditional groups after its default group. The first carries the default's
    tables and every later one has tables of its own, below the default's at every entry."""
    a21oi = library.cells[1]
    seeds = itertools.count(1)

    def table(scale):
        seed = next(seeds)
        values = [[scale * (1 + 0.61 * row + 0.17 * column + 0.013 * row * column) * (1 + seed / 1009)
                   for column in range(len(A21OI_LOADS))] for row in range(len(SLEWS))]
        return Table(SLEWS, A21OI_LOADS, values)

    first, *others = whens
    groups = [carrier(a21oi.arcs[1], first)]
    groups += [TimingArc("B1", "negative_unate", "combinational", table(0.0268), table(0.0243), table(0.0497),
                         table(0.0356), when=when) for when in others]
    a21oi.arcs = [*a21oi.arcs, *groups]
    return library


@pytest.fixture
def conditional(tmp_path):
    library = with_conditional(build_library())
    return library, liberty.write(library, tmp_path / "clvtbench__tt_025C_1v80.lib")


def test_conditional_tables_all_differ():
    default, first, *others = with_conditional(build_library()).cells[1].arcs[1:]
    assert first.when == B1_WHENS[0]
    for kind in liberty.DELAY_TABLES:
        assert getattr(first, kind) == getattr(default, kind)
    values = [value for arc in (default, *others) for kind in liberty.DELAY_TABLES for row in getattr(arc, kind).values
              for value in row]
    assert len(set(values)) == len(values) == 3 * 4 * 12
    for arc in others:
        for kind in liberty.DELAY_TABLES:
            assert all(own < top for own, top in zip(flat(getattr(arc, kind)), flat(getattr(default, kind)))), kind


def test_a_conditional_group_is_written_with_its_when_and_no_power(conditional):
    _, path = conditional
    source = path.read_text()
    for when in B1_WHENS:
        assert source.count(f'            timing () {{\n                related_pin : "B1";\n'
                            f'                when : "{when}";\n'
                            f"                timing_sense : negative_unate;\n") == 1
    assert source.count("when : ") == 3 + len(build_library().cells[0].leakage) + len(build_library().cells[1].leakage)
    # one internal_power group for each default group: inv_4 A, a21oi_1 A1 and B1
    assert source.count("internal_power () {") == 3
    assert source.count("timing () {") == 6


def test_conditional_groups_read_back(conditional):
    library, path = conditional
    read = liberty.read_back(path)
    assert read["sky130_fd_sc_hd__inv_4"]["conditional"] == {}
    a21oi = read["sky130_fd_sc_hd__a21oi_1"]
    assert list(a21oi["conditional"]) == ["B1"]
    assert list(a21oi["conditional"]["B1"]) == list(B1_WHENS)
    for arc in library.cells[1].arcs[2:]:
        entry = a21oi["conditional"]["B1"][arc.when]
        assert set(entry) == {"timing_sense", "timing_type", *liberty.DELAY_TABLES}
        assert (entry["timing_sense"], entry["timing_type"]) == (arc.timing_sense, arc.timing_type)
        for kind in liberty.DELAY_TABLES:
            assert_table(entry[kind], getattr(arc, kind))
    # the default group keeps its own tables and its power
    default = library.cells[1].arcs[1]
    assert list(a21oi["arcs"]) == ["A1", "B1"]
    for kind in liberty.DELAY_TABLES + liberty.POWER_TABLES:
        assert_table(a21oi["arcs"]["B1"][kind], getattr(default, kind))


def test_a_default_group_after_its_conditional_groups_reads_back(tmp_path):
    library = with_conditional(build_library())
    a21oi = library.cells[1]
    a21oi.arcs = [a21oi.arcs[0], *a21oi.arcs[2:], a21oi.arcs[1]]
    read = liberty.read_back(liberty.write(library, tmp_path / "late.lib"))["sky130_fd_sc_hd__a21oi_1"]
    assert list(read["conditional"]["B1"]) == list(B1_WHENS)
    assert_table(read["arcs"]["B1"]["cell_rise"], a21oi.arcs[-1].cell_rise)


def test_the_same_when_twice_is_refused(conditional):
    _, path = conditional
    source = path.read_text()
    path.write_text(source.replace('when : "!A1&A2";', 'when : "!A1&!A2";'))
    with pytest.raises(ValueError, match=re.escape("sky130_fd_sc_hd__a21oi_1 pin Y: two timing groups from B1 "
                                                   "when !A1&!A2")):
        liberty.read_back(path)


def test_one_when_on_two_arcs_passes(tmp_path):
    library = with_conditional(build_library(), whens=("!A1&!A2",))
    a21oi = library.cells[1]
    a21oi.arcs.append(carrier(a21oi.arcs[0], "!A1&!A2"))
    read = liberty.read_back(liberty.write(library, tmp_path / "two.lib"))["sky130_fd_sc_hd__a21oi_1"]
    assert {pin: list(groups) for pin, groups in read["conditional"].items()} == {"B1": ["!A1&!A2"],
                                                                                 "A1": ["!A1&!A2"]}


def without_default_group(text, related):
    """The Liberty text with the timing group from related that has no when taken out."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.strip() == "timing () {" and lines[start + 1].strip() == f'related_pin : "{related}";' \
                and not lines[start + 2].strip().startswith("when"):
            end = next(number for number in range(start, len(lines)) if lines[number] == line.replace("timing () {", "}"))
            return "\n".join(lines[:start] + lines[end + 1:]) + "\n"
    raise AssertionError(f"no default group from {related}")


def test_a_conditional_group_without_its_default_is_refused(tmp_path):
    library = with_conditional(build_library())
    path = tmp_path / "alone.lib"
    path.write_text(without_default_group(liberty.text(library), "B1"))
    with pytest.raises(ValueError, match=re.escape("sky130_fd_sc_hd__a21oi_1 pin Y: conditional timing from B1 "
                                                   "without a default group")):
        liberty.read_back(path)


def test_a_conditional_group_without_its_default_is_not_written():
    library = with_conditional(build_library())
    a21oi = library.cells[1]
    a21oi.arcs = [arc for arc in a21oi.arcs if arc.related_pin != "B1" or arc.when is not None]
    with pytest.raises(ValueError, match=re.escape("sky130_fd_sc_hd__a21oi_1: conditional timing from B1 without a "
                                                   "default group")):
        liberty.text(library)


def test_two_groups_of_one_when_are_not_written():
    library = with_conditional(build_library())
    a21oi = library.cells[1]
    twin = next(arc for arc in a21oi.arcs if arc.when is not None)
    a21oi.arcs = a21oi.arcs + [twin]
    with pytest.raises(ValueError, match=re.escape(f"sky130_fd_sc_hd__a21oi_1: two timing groups from B1 when "
                                                   f"{twin.when}")):
        liberty.text(library)


@pytest.mark.parametrize("kinds", [("rise_power",), ("fall_power",), ("rise_power", "fall_power")])
def test_a_conditional_group_with_power_is_not_written(kinds):
    library = with_conditional(build_library())
    default, group = library.cells[1].arcs[1], library.cells[1].arcs[2]
    for kind in kinds:
        setattr(group, kind, getattr(default, kind))
    with pytest.raises(ValueError, match=re.escape("the conditional group '!A1&!A2' from B1 carries power tables")):
        liberty.text(library)


@pytest.mark.parametrize("kinds", [("rise_power",), ("fall_power",), ("rise_power", "fall_power")])
def test_a_default_group_without_power_is_not_written(kinds):
    library = with_conditional(build_library())
    for kind in kinds:
        setattr(library.cells[1].arcs[1], kind, None)
    with pytest.raises(ValueError, match=re.escape("the default group from B1 lacks a power table")):
        liberty.text(library)


@pytest.mark.parametrize("when", ["", 'A1"&A2'])
def test_a_when_that_cannot_be_written_is_refused(when):
    library = with_conditional(build_library(), whens=(when,))
    with pytest.raises(ValueError, match=re.escape(f"cannot write the when {when!r} of a timing group from B1")):
        liberty.text(library)


def test_opensta_reads_conditional_groups(conditional, tmp_path):
    library, path = conditional
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      "set cell [get_lib_cells */sky130_fd_sc_hd__a21oi_1]\n"
                      'puts "arcs [llength [$cell timing_arc_sets]]"\n')
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    # A1 and the default and three conditional groups of B1
    assert "arcs 5" in output


def test_yosys_reads_conditional_groups(conditional):
    _, path = conditional
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output, output
    assert "Imported 2 cell types" in output



# default group against its conditional groups

def nudged(table, row, column, factor):
    values = [list(line) for line in table.values]
    values[row][column] *= factor
    return Table(table.slews, table.loads, values)


def not_slowest(kind, written, slowest):
    """The writer's refusal at slew 0.12 ns and load 0.021 pF, the entry that these tests move."""
    return re.escape(f"sky130_fd_sc_hd__a21oi_1: the default group from B1 is not the slowest of its conditional "
                     f"groups: {kind} at 0.12 ns and 0.021 pF is {written:.10g} ns, and the slowest group gives "
                     f"{slowest:.10g} ns")


def test_a_default_equal_to_the_largest_group_is_written():
    library = with_conditional(build_library())
    default, *groups = library.cells[1].arcs[1:]
    for kind in liberty.DELAY_TABLES:
        largest = [max(column) for column in zip(*(flat(getattr(arc, kind)) for arc in groups))]
        assert largest == flat(getattr(default, kind))
    leakage = sum(len(cell.leakage) for cell in library.cells)
    assert liberty.text(library).count("when : ") == len(B1_WHENS) + leakage


@pytest.mark.parametrize("kind", liberty.DELAY_TABLES)
@pytest.mark.parametrize("factor", [1 - 1e-9, 1 + 1e-9], ids=["below", "above"])
def test_a_default_entry_off_the_largest_is_not_written(kind, factor):
    library = with_conditional(build_library())
    default = library.cells[1].arcs[1]
    table = getattr(default, kind)
    setattr(default, kind, nudged(table, 1, 2, factor))
    written, slowest = getattr(default, kind).values[1][2], table.values[1][2]
    assert f"{written:.10g}" != f"{slowest:.10g}"
    with pytest.raises(liberty.LibertyError, match=not_slowest(kind, written, slowest)):
        liberty.text(library)


def two_groups(reverse):
    """a21oi_1 with two conditional groups on B1, the first carrying the default's tables unless reversed."""
    library = with_conditional(build_library(), whens=("!A1&!A2", "!A1&A2"))
    a21oi = library.cells[1]
    if reverse:
        a21oi.arcs = [*a21oi.arcs[:2], a21oi.arcs[3], a21oi.arcs[2]]
    return library


@pytest.mark.parametrize("reverse", [False, True], ids=["first slowest", "second slowest"])
def test_the_largest_may_come_from_either_group(reverse):
    library = two_groups(reverse)
    slowest = library.cells[1].arcs[3 if reverse else 2]
    assert slowest.cell_rise == library.cells[1].arcs[1].cell_rise
    assert 'when : "!A1&A2";' in liberty.text(library)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_largest_is_taken_entry_by_entry(reverse):
    library = two_groups(False)
    a21oi = library.cells[1]
    default, carrier, own = a21oi.arcs[1:]
    # each group holds the default's value at every other entry and its own below it elsewhere
    for kind in liberty.DELAY_TABLES:
        top, low = getattr(default, kind), getattr(own, kind)
        for arc, parity in ((carrier, 0), (own, 1)):
            setattr(arc, kind, Table(SLEWS, A21OI_LOADS, [
                [top.values[row][column] if (row + column) % 2 == parity else low.values[row][column]
                 for column in range(len(A21OI_LOADS))] for row in range(len(SLEWS))]))
    assert carrier.cell_rise != default.cell_rise and own.cell_rise != default.cell_rise
    if reverse:
        a21oi.arcs = [*a21oi.arcs[:2], own, carrier]
    assert 'when : "!A1&A2";' in liberty.text(library)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_refusal_gives_the_slowest_group(reverse):
    library = two_groups(reverse)
    a21oi = library.cells[1]
    default = a21oi.arcs[1]
    groups = {arc.when: arc for arc in a21oi.arcs[2:]}
    carrier, own = groups["!A1&!A2"], groups["!A1&A2"]
    # both groups end above the default at this entry, the own group by more
    carrier.cell_fall = nudged(default.cell_fall, 1, 2, 1 + 1e-9)
    own.cell_fall = nudged(default.cell_fall, 1, 2, 1 + 2e-9)
    with pytest.raises(liberty.LibertyError, match=not_slowest("cell_fall", default.cell_fall.values[1][2],
                                                               own.cell_fall.values[1][2])):
        liberty.text(library)


def other_slews(table):
    return Table(table.slews[:-1] + (table.slews[-1] * (1 + 1e-9),), table.loads, table.values)


def other_loads(table):
    return Table(table.slews, (table.loads[0] * (1 + 1e-9),) + table.loads[1:], table.values)


def fewer_slews(table):
    return Table(table.slews[:-1], table.loads, table.values[:-1])


@pytest.mark.parametrize("change", [other_slews, other_loads, fewer_slews])
@pytest.mark.parametrize("reverse", [False, True], ids=["in the first group", "in the second group"])
def test_a_group_on_other_indices_is_not_written(change, reverse):
    library = two_groups(False)
    changed = library.cells[1].arcs[3 if reverse else 2]
    changed.rise_transition = change(changed.rise_transition)
    with pytest.raises(liberty.LibertyError, match=re.escape("sky130_fd_sc_hd__a21oi_1: the rise_transition tables "
                                                             "from B1 differ in their indices")):
        liberty.text(library)


def test_an_arc_without_conditional_groups_is_not_checked():
    library = with_conditional(build_library())
    a1, _, first = library.cells[1].arcs[:3]
    # A1 lies below B1's groups, and inv_4 is on other loads, so either would be refused against them
    assert all(low < high for low, high in zip(flat(a1.cell_rise), flat(first.cell_rise)))
    assert library.cells[0].arcs[0].cell_rise.loads != first.cell_rise.loads
    read = liberty.parse(liberty.text(library))
    assert read["sky130_fd_sc_hd__inv_4"]["conditional"] == {}
    assert list(read["sky130_fd_sc_hd__a21oi_1"]["conditional"]) == ["B1"]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_group_with_a_garbled_entry_is_not_written(reverse):
    library = two_groups(reverse)
    own = next(arc for arc in library.cells[1].arcs if arc.when == "!A1&A2")
    own.cell_rise = nudged(own.cell_rise, 1, 2, float("nan"))
    with pytest.raises(ValueError, match="cannot write nan to Liberty"):
        liberty.text(library)


def test_a_group_without_a_delay_table_is_not_written():
    library = two_groups(False)
    library.cells[1].arcs[3].cell_fall = None
    with pytest.raises(liberty.LibertyError, match="cell_fall"):
        liberty.text(library)
