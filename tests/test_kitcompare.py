from pathlib import Path

import pytest

from clvtbench import config, kitcompare
from clvtbench.kitcompare import KitCompareError

CASES = Path(__file__).parent / "cases" / "kitcompare"
ENTRIES = CASES / "entries.csv"
LIBERTY = CASES / "nokit.lib"


def entry(own, kit_ps, table="cell_rise", line=2, cell="nokit_inv", index=(0, 0)):
    return kitcompare.Entry(cell, "A-Y", "combinational", table, index, own, kit_ps, line)


def garbled(tmp_path, old, new, count=1):
    text = ENTRIES.read_text()
    assert old in text
    path = tmp_path / "entries.csv"
    path.write_text(text.replace(old, new, count))
    return path


def counts(lower_edges, under=0, over=0):
    """Bin counts from {lower edge in %: count}."""
    return {"under": under, "bins": [lower_edges.get(edge, 0) for edge in range(-50, 50, 5)], "over": over}


# reading

def test_entries_and_their_signed_errors():
    entries = kitcompare.read(ENTRIES)
    assert len(entries) == 12
    first = entries[0]
    assert (first.cell, first.related_pin, first.output_pin, first.table, first.index) == ("nokit_inv", "A", "Y", "cell_rise", (0, 0))
    assert first.line == 2
    assert [round(one.error * 100, 6) for one in entries] == [-50, 5, 20, -60, -10, 50, -2.5, 65, -5, -20, 1, -30]
    assert [one.arc_class for one in entries[4:8]] == ["delay", "slew", "slew", "delay"]


def test_a_negative_kit_value_keeps_the_sign():
    # our -20 ps against the kit's -10 ps is faster, so the error must be negative
    assert entry(-20.0, -10.0).error == pytest.approx(-1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitCompareError, match="cannot read .*nokit.csv"):
        kitcompare.read(tmp_path / "nokit.csv")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "entries.csv"
    path.write_text("")
    with pytest.raises(KitCompareError, match="entries.csv line 1: the file is empty"):
        kitcompare.read(path)


def test_header_without_entries_fails(tmp_path):
    path = tmp_path / "entries.csv"
    path.write_text(ENTRIES.read_text().splitlines()[0] + "\n")
    with pytest.raises(KitCompareError, match="entries.csv line 2: the file has a header but no entries"):
        kitcompare.read(path)


@pytest.mark.parametrize("column", kitcompare.COLUMNS)
def test_missing_column_fails(tmp_path, column):
    path = garbled(tmp_path, column, "other")
    with pytest.raises(KitCompareError, match=f"entries.csv line 1: no column {column}"):
        kitcompare.read(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "fast", ""])
@pytest.mark.parametrize("column", ["own_ps", "kit_ps"])
def test_garbled_number_fails(tmp_path, column, value):
    row = "nokit_inv,A-Y,combinational,cell_fall,1 1,45,50"
    fields = row.split(",")
    fields[5 if column == "own_ps" else 6] = value
    path = garbled(tmp_path, row, ",".join(fields))
    with pytest.raises(KitCompareError, match=f"entries.csv line 6: {column}: .* is not a (finite )?number"):
        kitcompare.read(path)


@pytest.mark.parametrize("value", ["0", "0.0", "-0"])
def test_zero_kit_value_fails(tmp_path, value):
    path = garbled(tmp_path, "1 1,45,50", f"1 1,45,{value}")
    with pytest.raises(KitCompareError, match="entries.csv line 6: kit_ps is zero"):
        kitcompare.read(path)


@pytest.mark.parametrize("index", ["1", "1 1 1", "-1 1", "1.0 1", "a 1", "", "1,1"])
def test_bad_index_fails(tmp_path, index):
    path = garbled(tmp_path, "cell_fall,1 1,", f'cell_fall,"{index}",')
    with pytest.raises(KitCompareError, match="entries.csv line 6: index .* is not two non-negative integers"):
        kitcompare.read(path)


@pytest.mark.parametrize("table", ["rise_power", "cell_rise_x", "Cell_fall", ""])
def test_unknown_table_fails(tmp_path, table):
    path = garbled(tmp_path, "cell_fall,1 1", f"{table},1 1")
    with pytest.raises(KitCompareError, match="entries.csv line 6: (unknown table|table is empty)"):
        kitcompare.read(path)


def test_short_row_fails(tmp_path):
    path = garbled(tmp_path, "1 1,45,50", "1 1,45")
    with pytest.raises(KitCompareError, match="entries.csv line 6: 6 fields"):
        kitcompare.read(path)


def test_repeated_entry_fails(tmp_path):
    path = garbled(tmp_path, "cell_fall,1 1", "cell_fall,0 0")
    with pytest.raises(KitCompareError, match="entries.csv line 6: the same entry as line 5"):
        kitcompare.read(path)


# histogram

def test_histogram_against_a_hand_count():
    found = kitcompare.histogram(kitcompare.read(ENTRIES))
    assert found["edges_pct"] == list(range(-50, 51, 5))
    assert list(found["cells"]) == ["nokit_inv", "nokit_nand2"]
    # -50 % exactly is the lowest bin and +5 % exactly the bin above 5, while +50 % exactly is overflow
    assert found["cells"]["nokit_inv"]["delay"] == counts({-50: 1, -10: 1, 5: 1, 20: 1}, under=1)
    assert found["cells"]["nokit_inv"]["slew"] == counts({-5: 1}, over=1)
    assert found["cells"]["nokit_nand2"]["delay"] == counts({-20: 1, -5: 1}, over=1)
    assert found["cells"]["nokit_nand2"]["slew"] == counts({-30: 1, 0: 1})


@pytest.mark.parametrize("own, where", [(49.999, ("under", None)), (50.0, ("bins", 0)), (149.999, ("bins", 19)),
                                        (150.0, ("over", None))])
def test_histogram_ends(own, where):
    found = kitcompare.histogram([entry(own, 100.0)])["cells"]["nokit_inv"]["delay"]
    name, position = where
    if position is None:
        assert found[name] == 1 and sum(found["bins"]) == 0
    else:
        assert found["bins"][position] == 1 and found["under"] == found["over"] == 0


def test_edge_in_decimals_goes_up():
    # 0.105 against 0.1 comes out as 4.99999999999999 % in binary, and 0.095 as -5.000000000000004 %
    found = kitcompare.histogram([entry(0.105, 0.1), entry(0.095, 0.1, line=3)])["cells"]["nokit_inv"]["delay"]
    assert found == counts({5: 1, -5: 1})


# worst entries

def test_ten_worst_of_the_case_file():
    picked = kitcompare.worst(kitcompare.read(ENTRIES), LIBERTY)
    assert [one["line"] for one in picked] == [9, 5, 2, 7, 13, 4, 11, 6, 3, 10]
    assert [round(one["error"] * 100, 6) for one in picked[:3]] == [65, -60, -50]


def test_ties_follow_the_csv(tmp_path):
    lines = ENTRIES.read_text().splitlines()
    path = tmp_path / "entries.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    picked = kitcompare.worst(kitcompare.read(path), LIBERTY)
    # the file is reversed, so line L is now 15 - L and every tie flips
    assert [15 - one["line"] for one in picked] == [9, 5, 7, 2, 13, 11, 4, 6, 10, 3]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(order):
    entries = [entry(21.0, 20.0, line=2), entry(8.0, 20.0, table="cell_fall", line=3)]
    picked = kitcompare.worst([entries[position] for position in order], LIBERTY, count=1)
    assert [(one["table"], one["own_ps"]) for one in picked] == [("cell_fall", 8.0)]


def test_fewer_entries_than_ten():
    picked = kitcompare.worst(kitcompare.read(ENTRIES)[:3], LIBERTY)
    assert [one["line"] for one in picked] == [2, 4, 3]


def test_index_values_of_an_entry():
    picked = kitcompare.worst(kitcompare.read(ENTRIES), LIBERTY)
    found = {one["line"]: (one["slew_ns"], one["load_pf"]) for one in picked}
    assert found[9] == (0.01, 0.002)
    assert found[7] == (0.01, 0.05)
    assert found[13] == (0.2, 0.2)


def test_index_values_in_our_committed_liberty():
    key = ("sky130_fd_sc_hd__inv_4", "A-Y", "combinational", "cell_fall")
    table = kitcompare.lookup(config.ROOT / "liberty" / "clvtbench__tt_025C_1v80.lib", [key])[key]
    assert (table.slews[0], table.loads[0]) == (0.01, 0.0005)
    assert (table.slews[-1], table.loads[-1]) == (1.5, 0.56)


@pytest.mark.parametrize("key, message", [
    (("nokit_nor2", "A-Y", "combinational", "cell_rise"), "has no cell nokit_nor2"),
    (("nokit_inv", "B-Y", "combinational", "cell_rise"), "has no combinational cell_rise table from B"),
    (("nokit_inv", "A-Z", "combinational", "cell_rise"), "has no output pin Z"),
    (("nokit_nand2", "B-Y", "combinational", "ocv_sigma_cell_rise"), "no combinational ocv_sigma_cell_rise table from B"),
    (("nokit_inv", "A-Y", "rising_edge", "cell_rise"), "has no rising_edge cell_rise table from A"),
])
def test_missing_from_the_liberty_fails(key, message):
    with pytest.raises(KitCompareError, match=message):
        kitcompare.lookup(LIBERTY, [key])


def test_worst_of_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(KitCompareError, match="has no cell nokit_nor2"):
        kitcompare.worst([entry(10.0, 20.0, cell="nokit_nor2")], LIBERTY)


def test_position_outside_the_table_fails():
    with pytest.raises(KitCompareError, match=r"line 2 .* is outside the 2 by 3 table"):
        kitcompare.worst([entry(10.0, 20.0, index=(2, 0))], LIBERTY)


def test_positions_of_another_table_fail():
    # position 0 1 of nokit_inv cell_rise holds 21 ps, so 30 ps came from some other grid
    with pytest.raises(KitCompareError, match="own_ps 30 but .* has 21 ps there"):
        kitcompare.worst([entry(30.0, 20.0, index=(0, 1))], LIBERTY)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is not 1ns"),
    ('values ("0.010, 0.021, 0.090", \\', 'values ("0.010, 0.021", \\', "values row of 2 entries for 3 index_2 entries"),
    ('index_1 ("0.01, 0.1");', 'index_1 ("0.01, fast");', "'fast' is not a number"),
    ("timing_type : combinational;\n                cell_rise", "timing_type : combinational\n                cell_rise",
     "nokit.lib: line 19: expected ';', found 'cell_rise'"),
    ("cell (nokit_nand2)", "cell (nokit_inv)", "cell nokit_inv given twice"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "nokit.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(KitCompareError, match=message):
        kitcompare.lookup(path, [("nokit_inv", "A-Y", "combinational", "cell_rise")])


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY.read_text()[:-30])
    with pytest.raises(KitCompareError, match="nokit.lib: file ends inside a group"):
        kitcompare.lookup(path, [("nokit_nand2", "A-Y", "combinational", "cell_rise")])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitCompareError, match="cannot read"):
        kitcompare.lookup(tmp_path / "nokit.lib", [("nokit_inv", "A-Y", "combinational", "cell_rise")])


# bias

@pytest.mark.parametrize("own, median, words", [
    (90.0, -0.1, "faster than the kit's"),
    (110.0, 0.1, "slower than the kit's"),
    (100.0, 0.0, "equal"),
])
def test_bias_sign(own, median, words):
    found = kitcompare.bias([entry(own, 100.0), entry(own, 100.0, table="rise_transition", line=3)])
    assert list(found) == ["all", "delay", "slew", "cell_rise", "rise_transition"]
    for group in found.values():
        assert group["median"] == pytest.approx(median) and group["sign"] == words


def test_bias_of_the_case_file():
    found = kitcompare.bias(kitcompare.read(ENTRIES))
    # sorted, the twelve errors have -5 % and -2.5 % in the middle
    assert found["all"]["median"] == pytest.approx(-0.0375)
    assert found["all"]["sign"] == "faster than the kit's"
    assert found["cell_rise"]["median"] == pytest.approx(0.125)
    assert found["slew"]["entries"] == 4


def test_nothing_to_compare_fails():
    with pytest.raises(KitCompareError, match="no entries"):
        kitcompare.bias([])


# figure and report section

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_plot_size_is_fixed(tmp_path):
    entries = kitcompare.read(ENTRIES)
    kitcompare.plot(entries, tmp_path / "one.png", "nokit_tt")
    kitcompare.plot(entries[:3], tmp_path / "two.png", "nokit_tt")
    # two cells are two panels of 450 by 320 pixels and a title strip of 50
    assert png_size(tmp_path / "one.png") == (900, 370)
    assert png_size(tmp_path / "two.png") == (450, 370)


def test_report_section():
    lines = kitcompare.render(kitcompare.read(ENTRIES), "nokit_tt", LIBERTY, "kit_nokit_tt.png")
    text = "\n".join(lines)
    assert lines[0] == "## Kit comparison, nokit_tt"
    assert "signoff compared 12 entries" in text and "median absolute error of 20.0 %" in text
    assert "kit_median_error_nokit_tt_plain_pct" in text
    assert "| all | 12 | -3.8 % | faster than the kit's |" in text
    assert "| nokit_nand2 | A-Y | cell_rise | 0.01 | 0.002 | 33.00 | 20.00 | +65.0 % |" in text
    assert sum(line.startswith("| nokit_") for line in lines) == 10
    assert lines[-1] == "![Error histograms per cell, nokit_tt](kit_nokit_tt.png)"


def test_panel_bars_and_limit_lines():
    shape = kitcompare.panel({"delay": counts({-50: 1, 45: 2}, under=3), "slew": counts({0: 4}, over=5)})
    # slots are 5 % wide, so each bar is 2.5 % wide and sits 1.25 % either side of its slot's centre
    delay, delay_heights = shape["bars"]["delay"]
    slew, slew_heights = shape["bars"]["slew"]
    assert len(delay) == len(slew) == 22 and shape["width"] == 2.5
    assert (delay[0], delay[1], delay[11], delay[-2], delay[-1]) == (-53.75, -48.75, 1.25, 46.25, 51.25)
    assert (slew[0], slew[1], slew[11], slew[-2], slew[-1]) == (-51.25, -46.25, 3.75, 48.75, 53.75)
    assert delay_heights == [3, 1] + [0] * 18 + [2, 0]
    assert slew_heights == [0] * 11 + [4] + [0] * 9 + [5]
    assert shape["limits"] == (-50, 50)
    assert shape["range"] == (-55, 55) and shape["ticks"] == [-52.5, -25, 0, 25, 52.5]


def test_a_conditional_group_is_read_where_signoff_names_its_when():
    path = config.ROOT / "liberty" / "clvtbench__tt_025C_1v80.lib"
    plain = ("sky130_fd_sc_hd__a21oi_1", "B1-Y", "combinational", "cell_rise")
    state = ("sky130_fd_sc_hd__a21oi_1", "B1-Y@!A1&A2", "combinational", "cell_rise")
    found = kitcompare.lookup(path, [plain, state])
    assert (found[state].slews, found[state].loads) == (found[plain].slews, found[plain].loads)
    # the default group holds the slowest state, which !A1&A2 is not at every entry
    assert found[state].values != found[plain].values
    assert all(own <= top for row, tops in zip(found[state].values, found[plain].values) for own, top in zip(row, tops))
    with pytest.raises(KitCompareError, match="has no combinational cell_rise table from B1 when A1&A2"):
        kitcompare.lookup(path, [("sky130_fd_sc_hd__a21oi_1", "B1-Y@A1&A2", "combinational", "cell_rise")])


@pytest.mark.parametrize("arc, good", [("B1-Y@!A1&A2", True), ("B1-Y@", False), ("B1-Y@A1@A2", False)])
def test_an_arc_with_a_when(tmp_path, arc, good):
    path = tmp_path / "entries.csv"
    path.write_text(",".join(kitcompare.COLUMNS) + f"\nnokit_a21oi,{arc},combinational,cell_rise,0 0,10,20\n")
    if good:
        (found,) = kitcompare.read(path)
        assert (found.related_pin, found.output_pin) == ("B1", "Y")
    else:
        with pytest.raises(KitCompareError, match="is not RELATED-OUTPUT or RELATED-OUTPUT@WHEN"):
            kitcompare.read(path)
