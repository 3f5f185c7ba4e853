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
