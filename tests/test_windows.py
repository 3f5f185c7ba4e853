import re
from pathlib import Path

import pytest

from clvtbench import arcs, config, kfit, usecase, windows
from clvtbench.config import ConfigError
from clvtbench.windows import GateError

A21OI, INV = "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_4"
CORNER = config.Corner("tt_095C_1v50", "tt", 1.5, 95.0, use_case="hot_low_supply")
# sta.log that windows.sta_values left for test_use_case_liberty.build_library() at 1.52 V and 103 C, slew 0.08 ns,
# loads 0.005 and 0.05 pF, OpenSTA 3.1.0, with tcl/unseen.tcl printing a GROUP line before each timing group. It is
# kept as .txt because .gitignore drops every *.log.
STA_LOG = Path(__file__).parent / "fixtures" / "sta_point.txt"
SLEWS, LOADS = (0.08,), (0.005, 0.05)


def cells(*names):
    return [cell for cell in config.cells() if cell.name in (names or (A21OI, INV))]


def cell(name):
    (found,) = cells(name)
    return found


# OpenSTA's report

def parse(text):
    return windows.parse_sta(text, cells(), 1.52, 103.0, SLEWS, LOADS, "sta.log")


def fixture():
    return STA_LOG.read_text()


# four default groups and a21oi_1's five conditional ones (one each on A1 and A2, three on B1), four tables each,
# at two loads
VALUES = 9 * 4 * 2


def test_fixture_parses():
    found = parse(fixture())
    assert len(found) == VALUES
    # an input rise drives the output fall on these negative-unate arcs
    assert found[INV, "A", "", "cell_fall", 0.08, 0.005] == 0.05347256
    assert found[INV, "A", "", "fall_transition", 0.08, 0.005] == 0.07580108
    assert found[INV, "A", "", "cell_rise", 0.08, 0.005] == 0.05840654
    assert found[A21OI, "B1", "", "rise_transition", 0.08, 0.05] == 0.11650988


def test_fixture_keeps_each_group_apart():
    found = parse(fixture())
    assert {(cell, pin, when) for cell, pin, when, *_ in found} == {
        (INV, "A", ""), (A21OI, "A1", ""), (A21OI, "A1", "A2&!B1"), (A21OI, "A2", ""), (A21OI, "A2", "A1&!B1"),
        (A21OI, "B1", ""), (A21OI, "B1", "!A1&!A2"), (A21OI, "B1", "!A1&A2"), (A21OI, "B1", "A1&!A2")}
    # B1's later groups read their own tables, 0.0243 (1 + 0.7 + 0.13 + 0.011) (1 + seed / 997) scaled by 0.98362613
    # at seeds 26 and 30. The first group of each arc carries its default's table, 0.0291 at seeds 8, 14 and 20.
    assert found[A21OI, "B1", "!A1&A2", "cell_fall", 0.08, 0.005] == 0.04515133
    assert found[A21OI, "B1", "A1&!A2", "cell_fall", 0.08, 0.005] == 0.04532788
    assert found[A21OI, "B1", "!A1&!A2", "cell_fall", 0.08, 0.005] == 0.05375299
    assert found[A21OI, "B1", "", "cell_fall", 0.08, 0.005] == 0.05375299
    assert found[A21OI, "A1", "A2&!B1", "cell_fall", 0.08, 0.005] == 0.05311874
    assert found[A21OI, "A1", "", "cell_fall", 0.08, 0.005] == 0.05311874
    assert found[A21OI, "A2", "A1&!B1", "cell_fall", 0.08, 0.005] == 0.05343586
    assert found[A21OI, "A2", "", "cell_fall", 0.08, 0.005] == 0.05343586


# The report of a21oi_1 A1's default group at the first load. Its cell_fall (Delay = 0.05311874, line 128) also
# appears on line 73, in the group when A2&!B1 that carries the same table.
A1_DEFAULT = "GROUP \nLibrary: clvtbench__hot_low_supply\nCell: sky130_fd_sc_hd__a21oi_1\n"


def replace_once(text, old, new, after=""):
    start = text.index(after)
    at = text.index(old, start)
    return text[:at] + new + text[at + len(old):]


@pytest.mark.parametrize("line", ["Warning: clvtbench__hot_low_supply.lib line 12, nokit.", "Error: nokit.",
                                  "  Warning: indented."])
def test_a_warning_or_error_fails(line):
    text = replace_once(fixture(), "Delay = 0.05347256\n", f"Delay = 0.05347256\n{line}\n")
    with pytest.raises(GateError, match=f"^sta.log line 18: {re.escape(line.strip())}$"):
        parse(text)


def test_a_line_that_mentions_a_warning_passes():
    text = replace_once(fixture(), "Table value", "Table value (no Warning here)")
    assert len(parse(text)) == VALUES


def test_no_done_fails():
    text = fixture()
    assert text.rstrip().endswith("DONE")
    with pytest.raises(GateError, match="OpenSTA did not reach the end of its script"):
        parse(text.rstrip()[:-len("DONE")])


@pytest.mark.parametrize("old, new, holds", [
    ("V = 1.51999998", "V = 1.52000900", True),
    ("V = 1.51999998", "V = 1.52001100", False),
    ("V = 1.51999998", "V = 1.50000000", False),
    ("T = 103.00000000", "T = 103.00000900", True),
    ("T = 103.00000000", "T = 103.00001100", False),
    ("T = 103.00000000", "T = 95.00000000", False),
])
def test_a_point_other_than_the_one_asked_fails(old, new, holds):
    text = replace_once(fixture(), old, new, after="ENTRY u1 B1")
    if holds:
        assert len(parse(text)) == VALUES
    else:
        with pytest.raises(GateError, match=r"line 286: OpenSTA reports P = .*, not 1\.52 V and 103 C"):
            parse(text)


def test_a_value_given_twice_alike_is_one_value():
    # a non_unate arc gives each output edge twice, from the same table
    text = replace_once(fixture(), "Delay = 0.05311874\n", "Delay = 0.05311874\nDelay = 0.05311874\n", after=A1_DEFAULT)
    assert parse(text) == parse(fixture())


@pytest.mark.parametrize("second", ["0.05311875", "0.05311873"])
def test_a_value_given_twice_otherwise_fails(second):
    text = replace_once(fixture(), "Delay = 0.05311874\n", f"Delay = 0.05311874\nDelay = {second}\n", after=A1_DEFAULT)
    with pytest.raises(GateError, match=f"line 129: cell_fall of {A21OI} A1 given twice, as 0.0531187 and"):
        parse(text)


def test_an_arc_from_another_pin_fails():
    text = replace_once(fixture(), "A1 v -> Y ^", "A2 v -> Y ^", after="ENTRY u1 A1")
    with pytest.raises(GateError, match="line 88: an arc A2 to Y under the entry of A1 to Y"):
        parse(text)


def test_a_value_before_any_arc_fails():
    text = replace_once(fixture(), "A ^ -> Y v\n", "")
    with pytest.raises(GateError, match="line 16: Delay = 0.05347256 before its arc and point"):
        parse(text)


def test_an_unknown_instance_fails():
    text = replace_once(fixture(), "ENTRY u1 B1", "ENTRY u7 B1")
    with pytest.raises(GateError, match="line 279: cannot read 'ENTRY u7 B1 0.08 0.005'"):
        parse(text)


def test_a_missing_value_is_named():
    text = replace_once(fixture(), "Delay = 0.05311874\n", "", after=A1_DEFAULT)
    with pytest.raises(GateError) as caught:
        parse(text)
    assert str(caught.value) == f"sta.log: no cell_fall of {A21OI} A1 at 0.08 ns and 0.005 pF"


def test_several_missing_values_are_counted():
    text = replace_once(fixture(), "Slew = 0.07580108\n", "")
    text = replace_once(text, "Delay = 0.05311874\n", "", after=A1_DEFAULT)
    with pytest.raises(GateError) as caught:
        parse(text)
    assert str(caught.value) == f"sta.log: no fall_transition of {INV} A at 0.08 ns and 0.005 pF, and 1 more missing"


def test_an_entry_not_asked_is_missing():
    with pytest.raises(GateError, match=f"no cell_rise of {INV} A at 0.08 ns and 0.5 pF, and 35 more missing"):
        windows.parse_sta(fixture(), cells(), 1.52, 103.0, SLEWS, (0.005, 0.5), "sta.log")


def test_a_garbled_value_fails():
    text = replace_once(fixture(), "Delay = 0.05311874", "Delay = 0.0531x", after=A1_DEFAULT)
    with pytest.raises(GateError, match="line 128"):
        parse(text)


# timing groups in OpenSTA's report

@pytest.mark.parametrize("cond, when", [("!A1*!A2", "!A1&!A2"), ("A1*!A2", "A1&!A2"), ("S", "S"),
                                        ("!A0*A1*S", "!A0&A1&S"), (None, "")])
def test_when_of_a_condition(cond, when):
    assert windows.when_of(cond, "here") == when


@pytest.mark.parametrize("cond", ["", "!A1&!A2", "!A1+!A2", "A1*", "*A1", "!!A1", "(A1*A2)", "1*A2", "A1 * A2"])
def test_a_garbled_condition_fails(cond):
    with pytest.raises(GateError, match=f"^here: cannot read the condition {re.escape(repr(cond))}$"):
        windows.when_of(cond, "here")


def test_a_garbled_group_line_fails():
    text = replace_once(fixture(), "GROUP !A1*A2\n", "GROUP !A1+A2\n")
    with pytest.raises(GateError, match=r"^sta.log line 335: cannot read the condition '!A1\+A2'$"):
        parse(text)


@pytest.mark.parametrize("old, new", [("GROUP A1*!A2\n", "GROUP A1 * !A2\n"), ("GROUP !A1*A2\n", "GROUP !A1 * A2\n"),
                                      ("GROUP !A1*A2\n", "group !A1*A2\n")],
                         ids=["first group", "later group", "lower case"])
def test_a_group_line_of_another_form_fails(old, new):
    with pytest.raises(GateError):
        parse(replace_once(fixture(), old, new))


@pytest.mark.parametrize("old, new, after, message", [
    ("GROUP A1*!A2\n", "GROUP A1*A2\n", "", f"line 280: {A21OI} has no timing group from B1 when A1&A2"),
    ("GROUP A1*!A2\n", "GROUP A2*!A1\n", "", f"line 280: {A21OI} has no timing group from B1 when A2&!A1"),
    ("GROUP \n", "GROUP !A\n", "", f"line 2: {INV} has no timing group from A when !A"),
    ("GROUP \n", "GROUP !A2*!B1\n", "ENTRY u1 A1", f"line 113: {A21OI} has no timing group from A1 when !A2&!B1"),
    ("GROUP A2*!B1\n", "GROUP A2*B1\n", "", f"line 58: {A21OI} has no timing group from A1 when A2&B1"),
], ids=["other state", "other order", "one state", "data arc", "data arc state"])
def test_a_group_the_cell_does_not_hold_fails(old, new, after, message):
    text = replace_once(fixture(), old, new, after=after)
    with pytest.raises(GateError, match=f"^sta.log {re.escape(message)}$"):
        parse(text)


@pytest.mark.parametrize("old, new, message", [
    ("GROUP !A1*A2\n", "GROUP A1*!A2\n", "line 335: the timing group from B1 when A1&!A2 is given twice"),
    ("GROUP !A1*!A2\n", "GROUP \n", "line 445: the timing group from B1 is given twice"),
])
def test_a_group_given_twice_under_one_entry_fails(old, new, message):
    text = replace_once(fixture(), old, new)
    with pytest.raises(GateError, match=f"^sta.log {re.escape(message)}$"):
        parse(text)


def test_one_group_under_each_of_two_entries_passes():
    # the same group at the next load is another entry, not a second report
    assert fixture().count("GROUP A1*!A2\n") == 2
    assert len(parse(fixture())) == VALUES


@pytest.mark.parametrize("gone, after, message", [
    ("GROUP \n", "", "line 6: A ^ -> Y v before any GROUP line"),
    ("GROUP \nLibrary: clvtbench__hot_low_supply\nCell: sky130_fd_sc_hd__inv_4\nArc sense: negative_unate\n"
     "Arc type: combinational\nA ^ -> Y v\nP = 1.00000000 V = 1.51999998 T = 103.00000000\n", "",
     "line 10: Delay = 0.05347256 before any GROUP line"),
    ("GROUP A2*!B1\n", "ENTRY u1 A1", "line 62: A1 ^ -> Y v before any GROUP line"),
], ids=["arc", "value", "second entry"])
def test_a_report_before_any_group_fails(gone, after, message):
    text = replace_once(fixture(), gone, "", after=after)
    with pytest.raises(GateError, match=f"^sta.log {re.escape(message)}$"):
        parse(text)


def group_block(text, header, after):
    """The span of one GROUP line and its report, up to the next GROUP or ENTRY line."""
    start = text.index(header, text.index(after))
    end = min(text.index(mark, start + len(header)) for mark in ("\nGROUP", "\nENTRY") if mark in text[start + 1:])
    return start, end + 1


@pytest.mark.parametrize("header, following, message", [
    ("GROUP !A1*!A2\n", "GROUP \n",
     f"no cell_rise of {A21OI} B1 when !A1&!A2 at 0.08 ns and 0.005 pF, and 3 more missing"),
    ("GROUP \n", "ENTRY u0 A 0.08 0.05\n", f"no cell_rise of {A21OI} B1 at 0.08 ns and 0.005 pF, and 3 more missing"),
], ids=["conditional", "default"])
def test_a_missing_group_fails(header, following, message):
    text = fixture()
    start, end = group_block(text, header, "ENTRY u1 B1")
    assert text[end:].startswith(following)
    with pytest.raises(GateError) as caught:
        parse(text[:start] + text[end:])
    assert str(caught.value) == f"sta.log: {message}"


# table values at a point

def row(delay, transition):
    return {"delay": delay, "transition": transition}


# a21oi_1 B1's side states and the when of each
B1_WHENS = {"A1=0 A2=0": "!A1&!A2", "A1=0 A2=1": "!A1&A2", "A1=1 A2=0": "A1&!A2"}


def a21oi_rows(slow, wide, slews=(0.01, 0.08), loads=(0.005,)):
    """Rows of every arc of a21oi_1; on B1 the slowest delay of each output edge comes from side state slow and
    the largest transition from wide."""
    a21oi = cell(A21OI)
    found = {}
    for arc in a21oi.arcs:
        for side in arc.side_names():
            for edge in arcs.EDGES:
                for slew in slews:
                    for load in loads:
                        # the output falls on an input rise
                        if arc.pin == "B1" and side == slow:
                            values = row(0.31, 0.07) if edge == "rise" else row(0.45, 0.12)
                        elif arc.pin == "B1" and side == wide:
                            values = row(0.22, 0.19) if edge == "rise" else row(0.36, 0.26)
                        else:
                            values = row(0.15, 0.05) if edge == "rise" else row(0.25, 0.08)
                        values = {key: value + slew for key, value in values.items()}
                        found[arcs.Point(CORNER.name, arc.pin, side, edge, slew, load)] = values
    return found


@pytest.mark.parametrize("slow, wide", [("A1=0 A2=1", "A1=1 A2=0"), ("A1=1 A2=0", "A1=0 A2=1"),
                                        ("A1=0 A2=0", "A1=0 A2=1")])
def test_delay_from_the_slowest_state_and_transition_from_its_own_worst(slow, wide):
    found = windows.values_at(cell(A21OI), CORNER, a21oi_rows(slow, wide), (0.01, 0.08), (0.005,))
    conditional = [("A1", "A2&!B1"), ("A2", "A1&!B1"), *(("B1", when) for when in B1_WHENS.values())]
    assert set(found) == {(pin, "", kind) for pin in ("A1", "A2", "B1") for kind in windows.KINDS} | {
        (pin, when, kind) for pin, when in conditional for kind in windows.KINDS}
    assert found["B1", "", "cell_fall"] == {(0.01, 0.005): pytest.approx(0.32), (0.08, 0.005): pytest.approx(0.39)}
    assert found["B1", "", "fall_transition"] == {(0.01, 0.005): pytest.approx(0.20),
                                                  (0.08, 0.005): pytest.approx(0.27)}
    assert found["B1", "", "cell_rise"] == {(0.01, 0.005): pytest.approx(0.46), (0.08, 0.005): pytest.approx(0.53)}
    assert found["B1", "", "rise_transition"] == {(0.01, 0.005): pytest.approx(0.27),
                                                  (0.08, 0.005): pytest.approx(0.34)}
    assert found["A1", "", "cell_fall"][0.01, 0.005] == pytest.approx(0.16)
    assert found["A2", "", "rise_transition"][0.08, 0.005] == pytest.approx(0.16)


@pytest.mark.parametrize("slow, wide", [("A1=0 A2=1", "A1=1 A2=0"), ("A1=1 A2=0", "A1=0 A2=1"),
                                        ("A1=0 A2=0", "A1=0 A2=1"), ("A1=0 A2=1", "A1=0 A2=0")])
def test_a_conditional_group_keeps_its_own_state(slow, wide):
    found = windows.values_at(cell(A21OI), CORNER, a21oi_rows(slow, wide), (0.01, 0.08), (0.005,))
    (other,) = set(B1_WHENS) - {slow, wide}
    # the slowest state's own fall transition (0.07) is below the widest state's (0.19)
    expected = {slow: {"cell_fall": 0.31, "fall_transition": 0.07, "cell_rise": 0.45, "rise_transition": 0.12},
                wide: {"cell_fall": 0.22, "fall_transition": 0.19, "cell_rise": 0.36, "rise_transition": 0.26},
                other: {"cell_fall": 0.15, "fall_transition": 0.05, "cell_rise": 0.25, "rise_transition": 0.08}}
    for side, kinds in expected.items():
        for kind, value in kinds.items():
            assert found["B1", B1_WHENS[side], kind] == {(0.01, 0.005): pytest.approx(value + 0.01),
                                                         (0.08, 0.005): pytest.approx(value + 0.08)}, (side, kind)
    assert found["B1", "", "cell_fall"][0.01, 0.005] == pytest.approx(0.32)
    assert found["B1", "", "fall_transition"][0.01, 0.005] == pytest.approx(0.20)


def test_a_cell_without_conditional_groups_keeps_its_default_alone():
    found = windows.values_at(cell(INV), CORNER, {
        arcs.Point(CORNER.name, "A", "-", edge, 0.08, 0.005): row(0.05 if edge == "rise" else 0.06, 0.04)
        for edge in arcs.EDGES}, (0.08,), (0.005,))
    assert found == {("A", "", "cell_fall"): {(0.08, 0.005): 0.05}, ("A", "", "fall_transition"): {(0.08, 0.005): 0.04},
                     ("A", "", "cell_rise"): {(0.08, 0.005): 0.06}, ("A", "", "rise_transition"): {(0.08, 0.005): 0.04}}


@pytest.mark.parametrize("pin, when", [("A1", "A2&!B1"), ("A2", "A1&!B1")])
def test_an_arc_of_one_state_in_a21oi_has_a_group_like_its_default(pin, when):
    found = windows.values_at(cell(A21OI), CORNER, a21oi_rows("A1=0 A2=1", "A1=1 A2=0"), (0.01, 0.08), (0.005,))
    for kind in windows.KINDS:
        assert found[pin, when, kind] == found[pin, "", kind], kind
    # the output falls on an input rise, 0.15 ns and the slew
    assert found[pin, when, "cell_fall"] == {(0.01, 0.005): pytest.approx(0.16), (0.08, 0.005): pytest.approx(0.23)}


def test_groups_of_every_cell():
    assert windows.groups(cell(INV)) == [("A", "", [{}])]
    a21oi = windows.groups(cell(A21OI))
    assert [(pin, when) for pin, when, _ in a21oi] == [
        ("A1", ""), ("A1", "A2&!B1"), ("A2", ""), ("A2", "A1&!B1"),
        ("B1", ""), ("B1", "!A1&!A2"), ("B1", "!A1&A2"), ("B1", "A1&!A2")]
    assert a21oi[1][2] == a21oi[0][2] == [{"A2": 1, "B1": 0}]
    assert a21oi[3][2] == a21oi[2][2] == [{"A1": 1, "B1": 0}]
    mux = windows.groups(cell("sky130_fd_sc_hd__mux2i_1"))
    assert [(pin, when) for pin, when, _ in mux] == [
        ("A0", ""), ("A0", "!A1&!S"), ("A0", "A1&!S"), ("A1", ""), ("A1", "!A0&S"), ("A1", "A0&S"),
        ("S", ""), ("S", "A0&!A1"), ("S", "!A0&A1")]
    assert mux[-1][2] == [{"A0": 0, "A1": 1}]
    assert mux[-3][2] == [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]
    for name in ("inv_4", "nand3_1", "nor2_2", "buf_8"):
        plain = cell(f"sky130_fd_sc_hd__{name}")
        assert windows.groups(plain) == [(arc.pin, "", [dict(side) for side in arc.sides]) for arc in plain.arcs]


def test_a_missing_row_fails():
    found = a21oi_rows("A1=0 A2=1", "A1=1 A2=0")
    del found[arcs.Point(CORNER.name, "B1", "A1=1 A2=0", "rise", 0.08, 0.005)]
    with pytest.raises(KeyError):
        windows.values_at(cell(A21OI), CORNER, found, (0.01, 0.08), (0.005,))


# the fit over every group

FIT_SLEWS, FIT_LOADS = (0.01, 0.08), (0.005, 0.05)
FIT_POINTS = [(CORNER.vdd + d_volt, CORNER.temp + d_temp) for d_volt in (-0.02, 0.0, 0.02)
              for d_temp in (-8.0, 0.0, 8.0) if (d_volt, d_temp) != (0.0, 0.0)]


def fit_values(k_temp, k_volt, conditional_k_temp=None):
    """Base and point values of a21oi_1's cell_fall in every group, each scaled exactly by the factors given;
    a conditional group takes conditional_k_temp where it is given."""
    base_values, point_values = {}, {point: {} for point in FIT_POINTS}
    for number, (pin, when, _) in enumerate(windows.groups(cell(A21OI))):
        table = {(slew, load): 0.031 * (1 + 0.17 * number) * (1 + 4.3 * slew) * (1 + 7.9 * load)
                 for slew in FIT_SLEWS for load in FIT_LOADS}
        base_values[pin, when, "cell_fall"] = table
        k = conditional_k_temp if when and conditional_k_temp is not None else k_temp
        for vdd, temp in FIT_POINTS:
            point_values[vdd, temp][pin, when, "cell_fall"] = {
                entry: value * (1 + k * (temp - CORNER.temp)) * (1 + k_volt * (vdd - CORNER.vdd))
                for entry, value in table.items()}
    return base_values, point_values


def fit_a21oi(base_values, point_values, entries=None):
    entries = windows.product(FIT_POINTS, FIT_SLEWS, FIT_LOADS) if entries is None else entries
    return windows.fit_cell(cell(A21OI), "cell_fall", CORNER, base_values, point_values, entries)


def test_fit_entries_hold_every_group():
    fitted, entries = fit_a21oi(*fit_values(-1.1e-3, -0.64))
    assert len(entries) == 8 * len(FIT_POINTS) * len(FIT_SLEWS) * len(FIT_LOADS)
    assert sorted({(entry.pin, entry.when) for entry in entries}) == sorted(
        [("A1", ""), ("A1", "A2&!B1"), ("A2", ""), ("A2", "A1&!B1"), ("B1", ""),
         *(("B1", when) for when in B1_WHENS.values())])
    assert {entry.kind for entry in entries} == {"cell_fall"}
    assert fitted.k_temp == pytest.approx(-1.1e-3, abs=1e-7)
    assert fitted.k_volt == pytest.approx(-0.64, abs=1e-5)
    assert fitted.worst < 1e-6


@pytest.mark.parametrize("conditional_k_temp", [-3.1e-3, 0.9e-3])
def test_the_fit_reads_each_conditional_group_its_own_values(conditional_k_temp):
    base_values, point_values = fit_values(-1.1e-3, -0.64, conditional_k_temp)
    fitted, entries = fit_a21oi(base_values, point_values)
    # the default groups alone would fit exactly
    assert fitted.worst > 0.05

    def share(entry):
        group = (entry.pin, entry.when, entry.kind)
        base = base_values[group][entry.slew, entry.load]
        truth = point_values[entry.vdd, entry.temp][group][entry.slew, entry.load]
        return float(kfit.shares([base], [truth], [entry.temp - CORNER.temp], [entry.vdd - CORNER.vdd],
                                 fitted.k_temp, fitted.k_volt)[0])

    shares = [share(entry) for entry in entries]
    assert max(shares) == pytest.approx(fitted.worst, rel=1e-9)
    assert share(entries[fitted.at]) == pytest.approx(fitted.worst, rel=1e-9)


def test_an_entry_given_at_one_point_is_fitted_there_alone():
    base_values, point_values = fit_values(-1.1e-3, -0.64)
    # the slow corner of the table grows twice as fast with temperature at the hottest point alone
    hot = FIT_POINTS[2]
    for group in point_values[hot]:
        point_values[hot][group][0.08, 0.05] *= 1 + 1.1e-3 * (hot[1] - CORNER.temp)
    entries = {point: [(0.01, 0.005)] for point in FIT_POINTS} | {hot: [(0.01, 0.005), (0.08, 0.05)]}
    fitted, found = fit_a21oi(base_values, point_values, entries)
    assert len(found) == 8 * (len(FIT_POINTS) + 1)
    # the fit trades the slow corner against the fast one at that point, which sets the worst
    assert (found[fitted.at].vdd, found[fitted.at].temp) == hot
    assert fitted.worst > 0.05
    # without it every entry fits exactly
    assert fit_a21oi(base_values, point_values, {point: [(0.01, 0.005)] for point in FIT_POINTS})[0].worst < 1e-6


def test_an_entry_names_its_group():
    assert str(windows.Entry(A21OI, "B1", "!A1&A2", "cell_fall", 0.08, 0.05, 1.52, 103.0)) == \
        "a21oi_1 B1 when !A1&A2 cell_fall at 0.08 ns and 0.05 pF, 1.52 V and 103 C"
    assert str(windows.Entry(A21OI, "B1", "", "cell_fall", 0.08, 0.05, 1.52, 103.0)) == \
        "a21oi_1 B1 cell_fall at 0.08 ns and 0.05 pF, 1.52 V and 103 C"


def test_a_conditional_group_missing_from_the_fit_values_fails():
    base_values, point_values = fit_values(-1.1e-3, -0.64)
    del point_values[1.52, 103.0]["B1", "A1&!A2", "cell_fall"]
    with pytest.raises(KeyError):
        fit_a21oi(base_values, point_values)


# the bound

def key(pin="B1", kind="cell_fall", when=""):
    return (A21OI, pin, when, kind, 0.08, 0.005, 1.52, 103.0)


@pytest.mark.parametrize("ngspice, sta, share", [
    # above 40 ps the bound is 5 %: 2.25 ps over 2.5 ps at 50 ps
    (0.05, 0.05225, 0.9),
    (0.05, 0.04775, 0.9),
    (0.05, 0.05255, 1.02),
    # below it the 2 ps floor stands: 1.8 ps over 2 ps at 30 ps, where 5 % would be 1.5 ps
    (0.03, 0.0318, 0.9),
    (0.03, 0.0282, 0.9),
    (0.03, 0.03204, 1.02),
])
def test_share_by_hand(ngspice, sta, share):
    (judged,) = windows.judge({key(): ngspice}, {key(): sta})
    assert judged == {"cell": A21OI, "pin": "B1", "when": "", "kind": "cell_fall", "slew": 0.08, "load": 0.005,
                      "vdd": 1.52, "temp": 103.0, "sta": sta, "ngspice": ngspice, "share": pytest.approx(share)}


def test_every_entry_is_judged_on_its_own():
    judged = windows.judge({key(): 0.05, key("A1"): 0.03}, {key("A1"): 0.0318, key(): 0.05225})
    assert [(item["pin"], item["share"]) for item in judged] == [("B1", pytest.approx(0.9)), ("A1", pytest.approx(0.9))]


def test_a_value_missing_from_opensta_fails():
    with pytest.raises(KeyError):
        windows.judge({key(): 0.05, key("A1"): 0.03}, {key(): 0.05})


def test_each_group_of_one_arc_is_judged_on_its_own():
    truth = {key(): 0.05, key(when="!A1&!A2"): 0.03}
    judged = windows.judge(truth, {key(when="!A1&!A2"): 0.0318, key(): 0.05255})
    assert [(item["when"], item["share"]) for item in judged] == [("", pytest.approx(1.02)),
                                                                  ("!A1&!A2", pytest.approx(0.9))]


def test_a_conditional_group_missing_from_opensta_fails():
    with pytest.raises(KeyError):
        windows.judge({key(): 0.05, key(when="!A1&A2"): 0.03}, {key(): 0.05, key(when="!A1&!A2"): 0.03})


# known omissions

ENTRY = """
[[omission]]
use_case = "hot_low_supply"
cell = "sky130_fd_sc_hd__inv_4"
arc = "A cell_fall"
error = "112 % of the bound at 1.48 V and 87 C"
"""


def omissions_file(tmp_path, text):
    path = tmp_path / "known_omissions.toml"
    path.write_text(text)
    return path


def test_committed_omissions_are_empty():
    assert windows.known_omissions() == {}


def test_an_omission_is_returned(tmp_path):
    second = ENTRY.replace("hot_low_supply", "cold_nominal")
    assert windows.known_omissions(omissions_file(tmp_path, "# accepted\n" + ENTRY + second)) == {
        ("hot_low_supply", INV): ("A cell_fall", "112 % of the bound at 1.48 V and 87 C"),
        ("cold_nominal", INV): ("A cell_fall", "112 % of the bound at 1.48 V and 87 C")}


@pytest.mark.parametrize("text, message", [
    (ENTRY.replace('arc = "A cell_fall"\n', ""), "omission number 1 must have use_case, cell, arc and error"),
    (ENTRY + 'run = "nokit"\n', "omission number 1 must have use_case, cell, arc and error"),
    (ENTRY.replace('arc = "A cell_fall"', 'arc = ""'), "omission number 1 must have use_case, cell, arc and error"),
    (ENTRY.replace('arc = "A cell_fall"', "arc = 3"), "omission number 1 must have use_case, cell, arc and error"),
    (ENTRY + ENTRY, f"{INV} in hot_low_supply is listed twice"),
    (ENTRY + "[omissions]\n", "unknown key omissions"),
    (ENTRY.replace("[[omission]]", "[[omission]"), "known_omissions.toml: "),
], ids=["missing key", "extra key", "empty string", "not a string", "twice", "unknown table", "garbled"])
def test_a_bad_omission_fails(tmp_path, text, message):
    with pytest.raises(ConfigError, match=re.escape(message)):
        windows.known_omissions(omissions_file(tmp_path, text))


def test_omission_that_is_no_list_fails(tmp_path):
    with pytest.raises(ConfigError):
        windows.known_omissions(omissions_file(tmp_path, "omission = 1\n"))


def test_a_missing_omissions_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read .*known_omissions.toml: No such file"):
        windows.known_omissions(tmp_path / "known_omissions.toml")


# choice of window

STUDY = usecase.Study((20, 40, 60), (8, 16, 24), (None, 0.733, 0.358, 0.175), 20, 8)


def pair(supply_mv, temperature_c, *worst):
    shape = usecase.Window(supply_mv, temperature_c, temperature_c, temperature_c)
    return shape, [{"cell": INV, "worst": 0.2}, *({"cell": A21OI, "worst": value} for value in worst)]


def widths(picked):
    return (picked[0].supply_mv, picked[0].temperature_c)


@pytest.mark.parametrize("reverse", [False, True])
def test_widest_is_the_largest_area_that_holds(reverse):
    found = [pair(20, 8, 0.3), pair(40, 16, 0.9), pair(20, 24, 0.95), pair(60, 24, 1.4)]
    assert widths(windows.widest(found[::-1] if reverse else found, STUDY)) == (40, 16)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_areas_go_to_the_wider_supply(reverse):
    found = [pair(20, 24, 0.5), pair(60, 8, 0.7)]
    assert widths(windows.widest(found[::-1] if reverse else found, STUDY)) == (60, 8)


@pytest.mark.parametrize("worst, holds", [(1.0, True), (1.0000001, False)])
def test_a_window_holds_up_to_exactly_the_bound(worst, holds):
    found = [pair(20, 8, 0.5), pair(60, 24, 0.4, worst)]
    assert widths(windows.widest(found, STUDY)) == ((60, 24) if holds else (20, 8))


def test_no_window_holds():
    assert windows.widest([pair(20, 8, 1.2), pair(40, 16, 0.3, 2.0)], STUDY) is None


def by_cap(*least_worst):
    """Every cap's windows, where the least window has the given worst share and a wider one holds everywhere."""
    return {cap: [pair(20, 8, worst), pair(40, 16 if number % 2 else 24, worst)]
            for number, (cap, worst) in enumerate(zip(STUDY.caps, least_worst))}


def test_first_cap_that_holds_the_least_window():
    cap, shape, results = windows.choose(STUDY, None, by_cap(1.3, 0.8, 0.6, 0.4))
    assert cap == 0.733
    assert (shape.supply_mv, shape.temperature_c) == (40, 16)
    assert max(result["worst"] for result in results) == 0.8


def test_the_whole_index_is_taken_when_it_holds():
    cap, shape, _ = windows.choose(STUDY, None, by_cap(0.9, 0.8, 0.6, 0.4))
    assert cap is None and (shape.supply_mv, shape.temperature_c) == (40, 24)


def test_only_the_smallest_cap_holds():
    cap, _, _ = windows.choose(STUDY, None, by_cap(1.3, 1.2, 1.0000001, 1.0))
    assert cap == 0.175


def test_no_cap_holds():
    assert windows.choose(STUDY, None, by_cap(1.3, 1.2, 1.1, 1.05)) is None


def test_a_wider_window_alone_does_not_choose_a_cap():
    found = by_cap(1.3, 1.2, 1.1, 0.5)
    found[0.733] = [pair(20, 8, 1.5), pair(60, 24, 0.2)]
    assert windows.choose(STUDY, None, found)[0] == 0.175


# netlist

def test_verilog_of_two_cells():
    assert windows.verilog(cells()) == (
        "module clvtbench_unseen (u0_A, u0_Y, u1_A1, u1_A2, u1_B1, u1_Y);\n"
        "  input u0_A;\n"
        "  output u0_Y;\n"
        "  sky130_fd_sc_hd__inv_4 u0 (.A(u0_A), .Y(u0_Y));\n"
        "  input u1_A1;\n"
        "  input u1_A2;\n"
        "  input u1_B1;\n"
        "  output u1_Y;\n"
        "  sky130_fd_sc_hd__a21oi_1 u1 (.A1(u1_A1), .A2(u1_A2), .B1(u1_B1), .Y(u1_Y));\n"
        "endmodule\n")


def test_an_arc_without_its_point_fails():
    text = replace_once(fixture(), "P = 1.00000000 V = 1.51999998 T = 103.00000000\n", "")
    with pytest.raises(GateError, match="before its arc and point"):
        parse(text)


def test_an_arc_to_another_output_fails():
    text = replace_once(fixture(), "A ^ -> Y v", "A ^ -> X v")
    with pytest.raises(GateError, match="an arc A to X under the entry of A to Y"):
        parse(text)
