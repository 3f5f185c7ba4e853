import csv
import dataclasses
import math

import pytest

from clvtbench import arcs, config, session, stages, tables

CORNER = config.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
HOT = config.Corner("tt_100C_1v80", "tt", 1.8, 100.0)
ARC = config.Arc("B1", "negative_unate", ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1))))
SLEWS, LOADS = (0.01, 0.1), (0.001, 0.01)
RISES = [(dict(side), "rise") for side in ARC.sides]
CONVENTIONS = {f"{kind}_{edge}": value for edge in ("rise", "fall")
               for kind, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                   ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))}
CONVENTIONS["slew_derate_from_library"] = 1.0


def row(side, edge, slew, load, delay, **extra):
    values = {"kind": "timing", "corner": CORNER.name, "section": "tt", "vdd": 1.8, "temp": 25.0, "pin": "B1",
              "side": side, "edge": edge, "slew": slew, "load": load, "delay": delay, "transition": delay / 2,
              "supply_charge": -1e-14, "input_charge": -5e-15 if edge == "rise" else 5e-15, "start_current": -1e-11,
              "window": 1.0, "step": 0.001,
              "tries": 1, "rss_kb": 1000}
    return values | extra


def rows_with(first_delay, second_delay):
    found = {}
    for side, delay in zip(ARC.side_names(), (first_delay, second_delay)):
        for edge in ("rise", "fall"):
            for slew in SLEWS:
                for load in LOADS:
                    found[arcs.Point(CORNER.name, "B1", side, edge, slew, load)] = row(side, edge, slew, load, delay)
    return found


@pytest.mark.parametrize("first, second, winner", [(0.2, 0.3, "A1=0 A2=1"), (0.3, 0.2, "A1=0 A2=0")])
def test_slowest_side_state_in_both_orders(first, second, winner):
    picked = tables.slowest(rows_with(first, second), CORNER, ARC, RISES, 0.01, 0.001)
    assert picked["side"] == winner and picked["delay"] == 0.3


def test_a_tie_keeps_the_first_side_state():
    assert tables.slowest(rows_with(0.2, 0.2), CORNER, ARC, RISES, 0.01, 0.001)["side"] == "A1=0 A2=0"


def test_table_entries_pick_their_own_slowest_state():
    found = rows_with(0.2, 0.3)
    slow_entry = arcs.Point(CORNER.name, "B1", "A1=0 A2=0", "fall", 0.1, 0.01)
    found[slow_entry] = found[slow_entry] | {"delay": 0.5, "transition": 0.123}
    cell = config.Cell("nokit_cell", ("B1", "VGND", "VNB", "VPB", "VPWR", "Y"), ("B1",), "Y", "!B1", 0.01, (ARC,))
    leakage = {(CORNER.name, arcs.state_name(state)): -1e-11 for state in arcs.input_states(cell.inputs)}
    model = tables.cell_model(cell, CORNER, found, leakage, SLEWS, LOADS, 5.0, "nokit")
    arc, low, high = model.arcs
    # input fall drives the output rise on a negative-unate arc
    assert arc.cell_rise.values == [[0.3, 0.3], [0.3, 0.5]]
    # the slow state's own transition (0.123) is below the other state's (0.15), and the table keeps the larger
    assert arc.rise_transition.values == [[0.15, 0.15], [0.15, 0.15]]
    assert arc.cell_fall.values == [[0.3, 0.3], [0.3, 0.3]]
    # each conditional group keeps its own state alone
    assert (arc.when, low.when, high.when) == (None, "!A1&!A2", "!A1&A2")
    assert low.cell_rise.values == [[0.2, 0.2], [0.2, 0.5]]
    assert low.rise_transition.values == [[0.1, 0.1], [0.1, 0.123]]
    assert high.cell_rise.values == [[0.3, 0.3], [0.3, 0.3]]
    assert high.rise_transition.values == [[0.15, 0.15], [0.15, 0.15]]
    assert model.leakage == [("!B1", pytest.approx(1e-11 * 1.8 * 1e9)), ("B1", pytest.approx(1e-11 * 1.8 * 1e9))]


def test_internal_energy_by_hand():
    entry = row("-", "fall", 0.01, 0.002, 0.1, supply_charge=-1.2e-14, start_current=-1e-6, window=2.0)
    # 1.8 V * (12 fC - 1 uA * 2 ns) = 18 fJ, less 2 fF * 1.8^2 = 6.48 fJ when the output rises
    assert tables.internal_energy(entry, "rise") == pytest.approx(0.018 - 0.00648)
    assert tables.internal_energy(entry, "fall") == pytest.approx(0.018)


@pytest.mark.parametrize("larger", ["A1=0 A2=1", "A1=0 A2=0"])
def test_pin_capacitance_sign_of_each_edge(larger):
    found = rows_with(0.2, 0.3)
    for point, values in found.items():
        values["input_charge"] = (-1 if point.edge == "rise" else 1) * (9e-15 if point.side == larger else 7e-15)
    assert tables.pin_capacitance(found, CORNER, ARC, "rise", SLEWS, LOADS) == pytest.approx(9e-3 / 1.8)
    assert tables.pin_capacitance(found, CORNER, ARC, "fall", SLEWS, LOADS) == pytest.approx(9e-3 / 1.8)


def write(path, found):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, session.TIMING_FIELDS)
        writer.writeheader()
        writer.writerows(found.values())
    return path


def plan():
    return list(rows_with(0.2, 0.3))


def test_read_back_every_point(tmp_path):
    found = tables.read_timing(write(tmp_path / "cell.csv", rows_with(0.2, 0.3)), plan(), CONVENTIONS, 0.01, [CORNER])
    assert len(found) == 16 and found[plan()[0]]["delay"] == 0.2


def test_missing_row_names_the_point(tmp_path):
    found = rows_with(0.2, 0.3)
    del found[plan()[5]]
    with pytest.raises(tables.ResultError, match="no row for tt_025C_1v80 B1 fall side A1=0 A2=0 slew 0.01 ns load 0.01 pF"):
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])


@pytest.mark.parametrize("gone, after", [((5,), ""), ((5, 9, 14), " and 2 more")])
def test_the_whole_message_of_missing_rows(tmp_path, gone, after):
    found = rows_with(0.2, 0.3)
    for index in gone:
        del found[plan()[index]]
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])
    assert str(caught.value) == f"cell.csv: no row for {plan()[5]}{after}"


@pytest.mark.parametrize("value", ["", "nan", "1.2.3", "inf"])
def test_non_numeric_row_fails(tmp_path, value):
    found = rows_with(0.2, 0.3)
    found[plan()[3]]["delay"] = value
    with pytest.raises(tables.ResultError, match="line 5: delay"):
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])


def test_doubled_and_unplanned_rows_fail(tmp_path):
    found = rows_with(0.2, 0.3)
    path = write(tmp_path / "cell.csv", found)
    with open(path, "a") as file:
        file.write(",".join(str(value) for value in found[plan()[0]].values()) + "\n")
    with pytest.raises(tables.ResultError, match="appears twice"):
        tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])
    with pytest.raises(tables.ResultError, match="unplanned row"):
        tables.read_timing(write(tmp_path / "other.csv", found), plan()[1:], CONVENTIONS, 0.01, [CORNER])


def test_truncated_row_fails(tmp_path):
    path = write(tmp_path / "cell.csv", rows_with(0.2, 0.3))
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(",")] + "\n")
    with pytest.raises(tables.ResultError, match="not a timing row"):
        tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])


def test_missing_result_file(tmp_path):
    with pytest.raises(tables.ResultError, match="cannot read"):
        tables.read_timing(tmp_path / "none.csv", plan(), CONVENTIONS, 0.01, [CORNER])


# rows off the corner they name, and the message after the file and line
CORNER_FAULTS = [
    ({"vdd": 1.5}, "vdd is 1.5 V, not the 1.8 V of tt_025C_1v80"),
    ({"vdd": math.nextafter(1.8, 2)}, "vdd is 1.8000000000000003 V, not the 1.8 V of tt_025C_1v80"),
    ({"vdd": math.nextafter(1.8, 0)}, "vdd is 1.7999999999999998 V, not the 1.8 V of tt_025C_1v80"),
    ({"temp": math.nextafter(25, 26)}, "temp is 25.000000000000004 C, not the 25.0 C of tt_025C_1v80"),
    ({"temp": 100.0}, "temp is 100.0 C, not the 25.0 C of tt_025C_1v80"),
    ({"section": "ss"}, "section is 'ss', not the 'tt' of tt_025C_1v80"),
    ({"section": ""}, "section is '', not the 'tt' of tt_025C_1v80"),
    ({"corner": "tt_100C_1v80", "temp": 100.0}, "corner 'tt_100C_1v80' is not one of the corners given (tt_025C_1v80)"),
]


@pytest.mark.parametrize("changes, message", CORNER_FAULTS)
def test_a_timing_row_off_its_corner_fails(tmp_path, changes, message):
    found = rows_with(0.2, 0.3)
    found[plan()[2]] |= changes
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])
    assert str(caught.value) == f"cell.csv line 4: {message}"


@pytest.mark.parametrize("corners", [[CORNER, HOT], [HOT, CORNER]])
def test_each_row_is_held_to_the_corner_it_names(tmp_path, corners):
    # both corners are at 1.8 V, so a row is told from the other corner's by its temperature alone
    found = rows_with(0.2, 0.3)
    found |= {dataclasses.replace(point, corner=HOT.name): values | {"corner": HOT.name, "temp": 100.0}
              for point, values in rows_with(0.2, 0.3).items()}
    assert len(tables.read_timing(write(tmp_path / "cell.csv", found), list(found), CONVENTIONS, 0.01, corners)) == 32

    hot = dataclasses.replace(plan()[0], corner=HOT.name)
    found[hot] |= {"temp": 25.0}
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(write(tmp_path / "cell.csv", found), list(found), CONVENTIONS, 0.01, corners)
    assert str(caught.value) == "cell.csv line 18: temp is 25.0 C, not the 100.0 C of tt_100C_1v80"


def test_a_result_file_without_sections_fails(tmp_path):
    path = tmp_path / "cell.csv"
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, [field for field in session.TIMING_FIELDS if field != "section"],
                                extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows_with(0.2, 0.3).values())
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])
    assert str(caught.value) == "cell.csv line 2: section is None, not the 'tt' of tt_025C_1v80"


def leakage_row(state, current, **changes):
    return {"kind": "leakage", "corner": CORNER.name, "section": "tt", "vdd": 1.8, "temp": 25, "state": state,
            "supply_current": current} | changes


def test_missing_leakage_state_fails(tmp_path):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    path = tmp_path / "leak.csv"
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
        writer.writeheader()
        writer.writerow(leakage_row("A=0", -1e-11))
    with pytest.raises(tables.ResultError, match="no leakage row for tt_025C_1v80 A=1"):
        tables.read_leakage(path, cell, [CORNER])


def write_leakage(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


@pytest.mark.parametrize("changes, message", CORNER_FAULTS + [({"vdd": "1.8x"}, "vdd is '1.8x', not a number")])
def test_a_leakage_row_off_its_corner_fails(tmp_path, changes, message):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    path = write_leakage(tmp_path / "leak.csv", [leakage_row("A=0", -1e-11), leakage_row("A=1", -2e-11, **changes)])
    with pytest.raises(tables.ResultError) as caught:
        tables.read_leakage(path, cell, [CORNER])
    assert str(caught.value) == f"leak.csv line 3: {message}"


def test_leakage_rows_at_the_exact_corner(tmp_path):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    path = write_leakage(tmp_path / "leak.csv", [leakage_row(state, -1e-11, corner=corner.name, vdd=corner.vdd,
                                                             temp=corner.temp)
                                                 for corner in (CORNER, HOT) for state in ("A=0", "A=1")])
    assert len(tables.read_leakage(path, cell, [HOT, CORNER])) == 4


def test_doubled_leakage_row_fails(tmp_path):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    path = tmp_path / "leak.csv"
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
        writer.writeheader()
        for state, current in (("A=0", -1e-11), ("A=1", -2e-11), ("A=0", -3e-11)):
            writer.writerow(leakage_row(state, current))
    with pytest.raises(tables.ResultError, match="line 4: leakage of tt_025C_1v80 A=0 appears twice"):
        tables.read_leakage(path, cell, [CORNER])


# values a point cannot produce; a 0.3 ns slew is a 0.5 ns ramp, which reaches 50 % after 0.25 ns
def point(**values):
    return row("-", values.pop("edge", "rise"), 0.3, 0.01, values.pop("delay", 0.1), **values) | {"window": 2.0}


@pytest.mark.parametrize("delay, passes", [(-0.25 * 0.999, True), (-0.25 * 1.001, False)])
def test_a_delay_no_earlier_than_the_input_ramp(delay, passes):
    if passes:
        tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")
    else:
        with pytest.raises(tables.ResultError, match="here: delay .* earlier than the input ramp"):
            tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")


@pytest.mark.parametrize("edge, threshold, earliest", [("rise", 40, -0.2), ("fall", 40, -0.3)])
def test_the_ramp_reaches_its_threshold_by_edge(edge, threshold, earliest):
    # at 40 % a rising ramp needs 0.4 of its time and a falling one 0.6
    conventions = CONVENTIONS | {f"input_threshold_pct_{edge}": threshold}
    tables.check_point(point(edge=edge, delay=earliest * 0.999, transition=0.1), conventions, "here")
    with pytest.raises(tables.ResultError, match="earlier than the input ramp"):
        tables.check_point(point(edge=edge, delay=earliest * 1.001, transition=0.1), conventions, "here")


@pytest.mark.parametrize("factor, passes", [(0.9999, True), (1.0001, False)])
def test_a_crossing_inside_the_window(factor, passes):
    # the output crosses at 0.01 ns start + 0.25 ns + delay
    delay = 2.0 * factor - 0.26
    if passes:
        tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")
    else:
        with pytest.raises(tables.ResultError, match="past the window of 2 ns"):
            tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")


@pytest.mark.parametrize("transition, message", [(0.0, "transition 0 is not positive"), (-0.01, "not positive"),
                                                 (2.0002, "longer than the window")])
def test_a_transition_the_point_cannot_produce(transition, message):
    with pytest.raises(tables.ResultError, match=message):
        tables.check_point(point(transition=transition), CONVENTIONS, "here")
    tables.check_point(point(transition=1.9998), CONVENTIONS, "here")


def test_a_garbled_edge_fails():
    with pytest.raises(tables.ResultError, match="edge is 'up'"):
        tables.check_point(point(edge="up", transition=0.1), CONVENTIONS, "here")


def test_an_impossible_delay_in_a_result_file_names_its_line(tmp_path):
    found = rows_with(0.2, 0.3)
    found[plan()[6]]["delay"] = -5.0
    with pytest.raises(tables.ResultError, match="cell.csv line 8: delay -5 ns is earlier than the input ramp"):
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])


# a select arc: S rising makes Y rise with A0=1 A1=0 and fall with A0=0 A1=1
SELECT = config.Arc("S", "non_unate", ((("A0", 1), ("A1", 0)), (("A0", 0), ("A1", 1))))
# only the select pin is an input here, so that the model needs no data arcs
MUX = config.Cell("nokit_mux", ("S", "VGND", "VNB", "VPB", "VPWR", "Y"), ("S",), "Y", "(!A0&!S) | (!A1&S)", 0.01, (SELECT,))


@pytest.mark.parametrize("rising_input, falling_input", [(0.3, 0.2), (0.2, 0.3)])
def test_a_non_unate_table_keeps_the_slowest_input_edge(rising_input, falling_input):
    found = {}
    for side in SELECT.side_names():
        for edge in ("rise", "fall"):
            for slew in SLEWS:
                for load in LOADS:
                    out = arcs.output_edge(MUX.function, "S", arcs.side_levels(side), edge)
                    delay = {"rise": rising_input, "fall": falling_input}[edge] + (0.05 if out == "fall" else 0)
                    found[arcs.Point(CORNER.name, "S", side, edge, slew, load)] = row(side, edge, slew, load, delay) | {"pin": "S"}
    leakage = {(CORNER.name, arcs.state_name(state)): -1e-11 for state in arcs.input_states(MUX.inputs)}
    arc, follows, opposes = tables.cell_model(MUX, CORNER, found, leakage, SLEWS, LOADS, 5.0, "nokit").arcs
    assert arc.timing_sense == "non_unate"
    # the output rises from S rising in one data state and from S falling in the other
    assert arc.cell_rise.values == [[max(rising_input, falling_input)] * 2] * 2
    assert arc.cell_fall.values == [[max(rising_input, falling_input) + 0.05] * 2] * 2
    # with A0 high and A1 low the output follows S, with the reverse it opposes it
    assert (follows.when, follows.timing_sense) == ("A0&!A1", "positive_unate")
    assert (opposes.when, opposes.timing_sense) == ("!A0&A1", "negative_unate")
    assert follows.cell_rise.values == [[rising_input] * 2] * 2
    assert follows.cell_fall.values == [[falling_input + 0.05] * 2] * 2
    assert opposes.cell_rise.values == [[falling_input] * 2] * 2
    assert opposes.cell_fall.values == [[rising_input + 0.05] * 2] * 2


@pytest.mark.parametrize("first, second", [((0.7, 0.05), (0.4, 0.15)), ((0.4, 0.15), (0.7, 0.05))])
def test_each_table_keeps_its_own_worst_state(first, second):
    # one state is slower and the other makes the slower edge, as on mux2i_1 S to Y
    found = rows_with(0.2, 0.3)
    for point in found:
        delay, transition = first if point.side == "A1=0 A2=0" else second
        found[point] = found[point] | {"delay": delay, "transition": transition}
    cell = config.Cell("nokit_cell", ("B1", "VGND", "VNB", "VPB", "VPWR", "Y"), ("B1",), "Y", "!B1", 0.01, (ARC,))
    leakage = {(CORNER.name, arcs.state_name(state)): -1e-11 for state in arcs.input_states(cell.inputs)}
    arc, *conditional = tables.cell_model(cell, CORNER, found, leakage, SLEWS, LOADS, 5.0, "nokit").arcs
    assert arc.cell_fall.values == [[0.7, 0.7], [0.7, 0.7]]
    assert arc.fall_transition.values == [[0.15, 0.15], [0.15, 0.15]]
    assert [(group.cell_fall.values[0][0], group.fall_transition.values[0][0]) for group in conditional] == [
        first, second]


@pytest.mark.parametrize("past, passes", [(5e-7, True), (2e-6, False)])
def test_a_crossing_within_the_printed_digits(past, passes):
    # the output crosses at 0.01 ns start + 0.25 ns + delay, here past the 2 ns window's end by half and twice 1e-6
    delay = 2.0 * (1 + past) - 0.26
    if passes:
        tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")
    else:
        with pytest.raises(tables.ResultError, match="past the window of 2 ns"):
            tables.check_point(point(delay=delay, transition=0.1), CONVENTIONS, "here")


@pytest.mark.parametrize("values, message", [
    ({"edge": "up"}, "here: edge is 'up', not rise or fall"),
    ({"slew": 0.0}, "here: slew 0 is not positive"),
    ({"load": -0.01}, "here: load -0.01 is not positive"),
    ({"window": 0.0}, "here: window 0 is not positive"),
    ({"step": -0.001}, "here: step -0.001 is not positive"),
    ({"transition": 0.0}, "here: transition 0 is not positive"),
    ({"delay": -0.3}, "here: delay -0.3 ns is earlier than the input ramp, which reaches its threshold 0.25 ns after it starts"),
    ({"delay": 2.0}, "here: delay 2 ns puts the output crossing at 2.26 ns, past the window of 2 ns"),
    ({"transition": 3.0}, "here: transition 3 ns is longer than the window of 2 ns"),
])
def test_the_whole_message_of_each_refused_point(values, message):
    with pytest.raises(tables.ResultError) as caught:
        tables.check_point(point(transition=0.1) | values, CONVENTIONS, "here")
    assert str(caught.value) == message


def test_pin_capacitance_at_the_middle_slew():
    slews = (0.01, 0.03, 0.1, 0.3, 1.0)
    found = {}
    for side in ARC.side_names():
        for position, slew in enumerate(slews):
            # 1 fC more at every slew, and the second side state 0.5 fC more
            charge = (5 + position + (0.5 if side == "A1=0 A2=1" else 0)) * 1e-15
            found[arcs.Point(CORNER.name, "B1", side, "rise", slew, LOADS[0])] = {"input_charge": -charge}
    # 7.5 fC at 0.1 ns over 1.8 V
    assert tables.pin_capacitance(found, CORNER, ARC, "rise", slews, LOADS) == pytest.approx(7.5e-3 / 1.8)


# charges held to the load plus max_load: 1.8 V x (0.001 + 0.01) pF is 19.8 fC. The supply delivers -0.1 to 2 times
# that, so supply_charge less its leakage is -39.6 to 1.98 fC in the file, and an input delivers more than 0 and up to
# 39.6 fC, negative on a rise and positive on a fall
@pytest.mark.parametrize("supply, passes", [(-3.96e-14 * 0.999, True), (-3.96e-14 * 1.001, False),
                                            (1.98e-15 * 0.999, True), (1.98e-15 * 1.001, False), (1e-9, False)])
def test_supply_charge_within_its_shares(tmp_path, supply, passes):
    found = rows_with(0.2, 0.3)
    found[plan()[0]] |= {"supply_charge": supply, "start_current": 0.0}
    path = write(tmp_path / "cell.csv", found)
    if passes:
        assert tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])[plan()[0]]["supply_charge"] == supply
    else:
        with pytest.raises(tables.ResultError, match="line 2: supply_charge less start_current times window is .* C, "
                                                     "outside -3.96e-14 to 1.98e-15 C \\(-2 to 0.1 times 0.011 pF at "
                                                     "1.8 V\\)"):
            tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])


def test_supply_charge_less_its_leakage(tmp_path):
    # 41 fC drawn in all, of which 2 uA over the 1 ns window is leakage, leaves 39 fC, within 39.6 fC
    found = rows_with(0.2, 0.3)
    found[plan()[0]] |= {"supply_charge": -4.1e-14, "start_current": -2e-6}
    assert tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])
    found[plan()[0]] |= {"supply_charge": -4.1e-14, "start_current": 0.0}
    with pytest.raises(tables.ResultError, match="supply_charge less start_current times window is -4.1e-14 C"):
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("drawn, message", [(1e-18, None), (0.0, "is -?0 C on a"), (-1e-18, "which must be"),
                                            (3.96e-14 * 0.999, None), (3.96e-14 * 1.001, "outside")])
def test_input_charge_drawn_by_its_edge(tmp_path, edge, drawn, message):
    found = rows_with(0.2, 0.3)
    entry = next(point for point in plan() if point.edge == edge)
    found[entry]["input_charge"] = -drawn if edge == "rise" else drawn
    path = write(tmp_path / "cell.csv", found)
    if message is None:
        assert tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])
    else:
        with pytest.raises(tables.ResultError, match=message):
            tables.read_timing(path, plan(), CONVENTIONS, 0.01, [CORNER])


@pytest.mark.parametrize("changes, message", [
    ({"supply_charge": -1e-9}, "supply_charge less start_current times window is -1e-09 C, outside -3.96e-14 to "
                               "1.98e-15 C (-2 to 0.1 times 0.011 pF at 1.8 V)"),
    ({"supply_charge": 1e-9}, "supply_charge less start_current times window is 1e-09 C, outside -3.96e-14 to "
                              "1.98e-15 C (-2 to 0.1 times 0.011 pF at 1.8 V)"),
    # a start_current of the wrong sign adds 2 uA over the 1 ns window to the 39 fC written
    ({"supply_charge": -3.9e-14, "start_current": 2e-6}, "supply_charge less start_current times window is -4.1e-14 C, "
                                                         "outside -3.96e-14 to 1.98e-15 C (-2 to 0.1 times 0.011 pF "
                                                         "at 1.8 V)"),
], ids=["delivered", "returned", "leakage"])
def test_the_whole_message_of_a_supply_charge(tmp_path, changes, message):
    found = rows_with(0.2, 0.3)
    found[plan()[0]] |= {"start_current": 0.0} | changes
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])
    assert str(caught.value) == f"cell.csv line 2: {message}"


@pytest.mark.parametrize("edge, charge, message", [
    ("rise", 1e-18, "line 2: input_charge is 1e-18 C on a rise of the input, which must be below 0 C"),
    ("fall", -1e-18, "line 6: input_charge is -1e-18 C on a fall of the input, which must be above 0 C"),
    ("rise", -4e-14, "line 2: input_charge on a rise of the input is -4e-14 C, outside -3.96e-14 to 0 C "
                     "(-2 to 0 times 0.011 pF at 1.8 V)"),
    ("fall", 4e-14, "line 6: input_charge on a fall of the input is 4e-14 C, outside 0 to 3.96e-14 C "
                    "(0 to 2 times 0.011 pF at 1.8 V)"),
])
def test_the_whole_message_of_an_input_charge(tmp_path, edge, charge, message):
    found = rows_with(0.2, 0.3)
    found[next(point for point in plan() if point.edge == edge)]["input_charge"] = charge
    with pytest.raises(tables.ResultError) as caught:
        tables.read_timing(write(tmp_path / "cell.csv", found), plan(), CONVENTIONS, 0.01, [CORNER])
    assert str(caught.value) == f"cell.csv {message}"


@pytest.mark.parametrize("current, passes", [(-1e-18, True), (0.0, False), (1e-18, False)])
def test_leakage_is_drawn_from_the_supply(tmp_path, current, passes):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    path = tmp_path / "leak.csv"
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
        writer.writeheader()
        for state, value in (("A=0", -1e-11), ("A=1", current)):
            writer.writerow(leakage_row(state, value))
    if passes:
        assert tables.read_leakage(path, cell, [CORNER])[CORNER.name, "A=1"] == current
    else:
        with pytest.raises(tables.ResultError, match=f"line 3: supply_current {current:g} A is not drawn from the supply"):
            tables.read_leakage(path, cell, [CORNER])


# stage tables of a gathered cell file

STAGE_LADDERS = ("l200", "l900")
STAGE_CORNERS = stages.stage_corners("tt", [0.9, 1.0, 1.8], [-40, 25, 125])
STAGE_CAPACITANCE = {"l200": 1.0, "l900": 2.0}


def stage_delay(vdd, temp, ladder, edge):
    """A delay of its own at every point: slower at low supply, on l900 and on a falling input."""
    ladder_part = 0.5 if ladder == "l900" else 0
    edge_part = 0.01 if edge == "fall" else 0
    return 0.1 + 0.3 * (1.8 - vdd) + 1e-4 * (temp + 40) + ladder_part + edge_part


def stage_rows():
    """Rows of inv_4 in the order a sweep gathers them: ladder by ladder, each in its session's loop order."""
    found = []
    for ladder in STAGE_LADDERS:
        for corner in STAGE_CORNERS:
            for edge in arcs.EDGES:
                delay = stage_delay(corner.vdd, corner.temp, ladder, edge)
                found.append({"kind": "stage", "corner": corner.name, "section": "tt", "vdd": corner.vdd,
                              "temp": corner.temp, "ladder": ladder, "pin": "A", "side": "-", "edge": edge,
                              "slew": 0.1, "delay": delay, "transition": delay / 2,
                              "supply_charge": -0.5e-12 * corner.vdd, "window": 4.0, "step": 0.005, "tries": 1,
                              "timepoints": 800, "seconds": 0.1, "rss_kb": 1000, "peak_rss_kb": 2000})
    return found


def write_stage_rows(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, stages.STAGE_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def read_stage_tables(path, capacitance=None):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    return tables.stage_tables(path, cell, STAGE_LADDERS, STAGE_CORNERS, 0.1, CONVENTIONS,
                               capacitance or STAGE_CAPACITANCE)


def test_stage_tables_by_supply_then_temperature(tmp_path):
    found = read_stage_tables(write_stage_rows(tmp_path / "inv_4.stages.csv", stage_rows()))
    assert set(found) == {("A", "-", edge, ladder) for edge in arcs.EDGES for ladder in STAGE_LADDERS}
    for (_, _, edge, ladder), table in found.items():
        assert table.supplies == (0.9, 1.0, 1.8) and table.temperatures == (-40, 25, 125)
        expected = tuple(tuple(stage_delay(vdd, temp, ladder, edge) for temp in table.temperatures)
                         for vdd in table.supplies)
        assert table.delay == expected
        assert table.transition == tuple(tuple(value / 2 for value in row) for row in expected)
        # inv_4 inverts
        assert table.output_edge == {"rise": "fall", "fall": "rise"}[edge]
        assert (table.edge, table.ladder) == (edge, ladder)


def test_stage_tables_need_every_point(tmp_path):
    rows = stage_rows()
    gone = rows.pop(7)
    with pytest.raises(tables.ResultError) as caught:
        read_stage_tables(write_stage_rows(tmp_path / "inv_4.stages.csv", rows))
    assert str(caught.value) == (f"inv_4.stages.csv: no row for {gone['corner']} {gone['ladder']} A {gone['edge']} "
                                 "side - slew 0.1 ns")


def test_stage_tables_refuse_a_doubled_point(tmp_path):
    rows = stage_rows()
    rows.append(rows[3])
    with pytest.raises(tables.ResultError, match=f"^inv_4.stages.csv line {len(rows) + 1}: .* appears twice$"):
        read_stage_tables(write_stage_rows(tmp_path / "inv_4.stages.csv", rows))


def test_stage_tables_refuse_a_garbled_number(tmp_path):
    rows = stage_rows()
    rows[5]["delay"] = "0.2.1"
    with pytest.raises(tables.ResultError) as caught:
        read_stage_tables(write_stage_rows(tmp_path / "inv_4.stages.csv", rows))
    assert str(caught.value) == "inv_4.stages.csv line 7: delay is '0.2.1', not a number"


@pytest.mark.parametrize("capacitance, refused", [({"l200": 0.5, "l900": 2.0}, "l200"),
                                                  ({"l200": 2.0, "l900": 0.5}, "l900")])
def test_stage_tables_hold_each_ladder_to_its_own_capacitance(tmp_path, capacitance, refused):
    # 1.5 pF times vdd is 0.75 of a 2 pF ladder's share, and 3 times a 0.5 pF one's, past the limit of 2
    rows = [row | {"supply_charge": -1.5e-12 * row["vdd"]} for row in stage_rows()]
    first = next(number for number, row in enumerate(rows, 2) if row["ladder"] == refused)
    with pytest.raises(tables.ResultError, match=f"^inv_4.stages.csv line {first}: supply_charge is "):
        read_stage_tables(write_stage_rows(tmp_path / "inv_4.stages.csv", rows), capacitance)


# conditional groups

def configured(name):
    (found,) = [cell for cell in config.cells() if cell.name == f"sky130_fd_sc_hd__{name}"]
    return found


def arc_of(cell, pin):
    (found,) = [arc for arc in cell.arcs if arc.pin == pin]
    return found


def state_rows(arc, delays, transitions):
    """Rows of one arc where each side state and input edge has its own delay and transition at the first entry,
    growing by 0.01 ns a slew and 0.001 ns a load."""
    found = {}
    for side in arc.side_names():
        for edge in arcs.EDGES:
            for slew_number, slew in enumerate(SLEWS):
                for load_number, load in enumerate(LOADS):
                    step = 0.01 * slew_number + 0.001 * load_number
                    found[arcs.Point(CORNER.name, arc.pin, side, edge, slew, load)] = row(
                        side, edge, slew, load, delays[side][edge] + step, pin=arc.pin,
                        transition=transitions[side][edge] + step)
    return found


# input edge of each state, every value its own
B1_DELAYS = {"A1=0 A2=0": {"rise": 0.21, "fall": 0.31}, "A1=0 A2=1": {"rise": 0.24, "fall": 0.27},
             "A1=1 A2=0": {"rise": 0.18, "fall": 0.35}}
B1_TRANSITIONS = {"A1=0 A2=0": {"rise": 0.09, "fall": 0.13}, "A1=0 A2=1": {"rise": 0.06, "fall": 0.16},
                  "A1=1 A2=0": {"rise": 0.11, "fall": 0.12}}
S_DELAYS = {"A0=1 A1=0": {"rise": 0.41, "fall": 0.47}, "A0=0 A1=1": {"rise": 0.52, "fall": 0.38}}
S_TRANSITIONS = {"A0=1 A1=0": {"rise": 0.14, "fall": 0.05}, "A0=0 A1=1": {"rise": 0.07, "fall": 0.16}}


def own_table(found, arc, side, edge, measure):
    return [[found[arcs.Point(CORNER.name, arc.pin, side, edge, slew, load)][measure] for load in LOADS]
            for slew in SLEWS]


def test_one_group_per_side_state_of_a21oi_b1():
    cell = configured("a21oi_1")
    arc = arc_of(cell, "B1")
    found = state_rows(arc, B1_DELAYS, B1_TRANSITIONS)
    groups = tables.conditional_arcs(cell, CORNER, arc, found, SLEWS, LOADS)
    assert [group.when for group in groups] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    for group, side in zip(groups, arc.side_names()):
        assert (group.related_pin, group.timing_sense, group.timing_type) == ("B1", "negative_unate", "combinational")
        assert group.rise_power is None and group.fall_power is None
        # an input rise drives the output fall
        assert group.cell_fall.values == own_table(found, arc, side, "rise", "delay")
        assert group.fall_transition.values == own_table(found, arc, side, "rise", "transition")
        assert group.cell_rise.values == own_table(found, arc, side, "fall", "delay")
        assert group.rise_transition.values == own_table(found, arc, side, "fall", "transition")
        assert group.cell_fall.slews == SLEWS and group.cell_fall.loads == LOADS
    # 0.24 ns of A1=0 A2=1 at the first entry, 0.01 ns more a slew and 0.001 ns a load
    assert groups[1].cell_fall.values[1][1] == pytest.approx(0.251)
    # the output rise of A1=1 A2=0 from an input fall, 0.12 ns and 0.01 ns more at the second slew
    assert groups[2].rise_transition.values[1][0] == pytest.approx(0.13)
    assert groups[0].cell_rise.values[0][1] == pytest.approx(0.311)


@pytest.mark.parametrize("reverse", [False, True], ids=["as configured", "reversed"])
def test_each_group_of_mux2i_s_has_the_sense_of_its_state(reverse):
    cell = configured("mux2i_1")
    arc = arc_of(cell, "S")
    if reverse:
        arc = config.Arc(arc.pin, arc.sense, arc.sides[::-1])
    found = state_rows(arc, S_DELAYS, S_TRANSITIONS)
    groups = {group.when: group for group in tables.conditional_arcs(cell, CORNER, arc, found, SLEWS, LOADS)}
    assert list(groups) == (["!A0&A1", "A0&!A1"] if reverse else ["A0&!A1", "!A0&A1"])
    follows, opposes = groups["A0&!A1"], groups["!A0&A1"]
    # Y = !(S ? A1 : A0), so with A0 high and A1 low S rising makes Y rise
    assert follows.timing_sense == "positive_unate"
    assert opposes.timing_sense == "negative_unate"
    assert follows.cell_rise.values == own_table(found, arc, "A0=1 A1=0", "rise", "delay")
    assert follows.cell_fall.values == own_table(found, arc, "A0=1 A1=0", "fall", "delay")
    assert follows.rise_transition.values == own_table(found, arc, "A0=1 A1=0", "rise", "transition")
    assert follows.fall_transition.values == own_table(found, arc, "A0=1 A1=0", "fall", "transition")
    assert opposes.cell_rise.values == own_table(found, arc, "A0=0 A1=1", "fall", "delay")
    assert opposes.cell_fall.values == own_table(found, arc, "A0=0 A1=1", "rise", "delay")
    assert opposes.fall_transition.values == own_table(found, arc, "A0=0 A1=1", "rise", "transition")
    assert opposes.rise_transition.values == own_table(found, arc, "A0=0 A1=1", "fall", "transition")
    assert follows.cell_rise.values[0][0] == pytest.approx(0.41)
    assert opposes.cell_rise.values[0][0] == pytest.approx(0.38)
    assert opposes.fall_transition.values[1][1] == pytest.approx(0.081)


# whether each configured cell has an arc of more than one side state
CONDITIONAL = {"inv_4": False, "a21oi_1": True, "nand3_1": False, "nor2_2": False, "mux2i_1": True, "buf_8": False}


def test_which_cells_carry_conditional_groups():
    assert {cell.name.removeprefix("sky130_fd_sc_hd__"): tables.conditional(cell) for cell in config.cells()} == \
        CONDITIONAL


@pytest.mark.parametrize("name, pin", [("inv_4", "A"), ("nand3_1", "A"), ("nand3_1", "B"), ("nand3_1", "C"),
                                       ("nor2_2", "A"), ("nor2_2", "B"), ("buf_8", "A")])
def test_a_cell_of_single_state_arcs_has_no_conditional_group(name, pin):
    cell = configured(name)
    arc = arc_of(cell, pin)
    (side,) = arc.side_names()
    found = state_rows(arc, {side: {"rise": 0.2, "fall": 0.3}}, {side: {"rise": 0.1, "fall": 0.15}})
    assert tables.conditional_arcs(cell, CORNER, arc, found, SLEWS, LOADS) == []


def a21oi_model_rows():
    """Rows of every a21oi_1 arc, each arc and input edge with delays and transitions of its own."""
    cell = configured("a21oi_1")
    found = {}
    for number, arc in enumerate(cell.arcs):
        if arc.pin == "B1":
            found |= state_rows(arc, B1_DELAYS, B1_TRANSITIONS)
            continue
        (side,) = arc.side_names()
        found |= state_rows(arc, {side: {"rise": 0.19 + 0.04 * number, "fall": 0.23 + 0.04 * number}},
                            {side: {"rise": 0.07 + 0.02 * number, "fall": 0.05 + 0.02 * number}})
    return found


@pytest.mark.parametrize("pin, when", [("A1", "A2&!B1"), ("A2", "A1&!B1")])
def test_an_arc_of_one_state_in_a21oi_has_one_conditional_group(pin, when):
    cell = configured("a21oi_1")
    arc = arc_of(cell, pin)
    found = a21oi_model_rows()
    (group,) = tables.conditional_arcs(cell, CORNER, arc, found, SLEWS, LOADS)
    assert (group.related_pin, group.when, group.timing_type) == (pin, when, "combinational")
    assert group.timing_sense == arc.sense == "negative_unate"
    assert group.rise_power is None and group.fall_power is None

    # OpenSTA times the arc through this group alone, so it must hold exactly the default group's tables
    leakage = {(CORNER.name, arcs.state_name(state)): -1e-11 for state in arcs.input_states(cell.inputs)}
    model = tables.cell_model(cell, CORNER, found, leakage, SLEWS, LOADS, 5.0, "nokit")
    (default,) = [other for other in model.arcs if other.related_pin == pin and other.when is None]
    assert [other for other in model.arcs if other.related_pin == pin and other.when is not None] == [group]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert getattr(group, kind) == getattr(default, kind), kind
    (side,) = arc.side_names()
    # an input rise drives the output fall
    assert group.cell_fall.values == own_table(found, arc, side, "rise", "delay")
    assert group.rise_transition.values == own_table(found, arc, side, "fall", "transition")


def test_a_missing_state_row_fails():
    cell = configured("a21oi_1")
    arc = arc_of(cell, "B1")
    found = state_rows(arc, B1_DELAYS, B1_TRANSITIONS)
    del found[arcs.Point(CORNER.name, "B1", "A1=1 A2=0", "fall", SLEWS[1], LOADS[0])]
    with pytest.raises(KeyError):
        tables.conditional_arcs(cell, CORNER, arc, found, SLEWS, LOADS)


def test_the_model_of_mux2i_puts_each_arcs_groups_after_its_default():
    cell = configured("mux2i_1")
    found = {}
    for number, arc in enumerate(cell.arcs):
        delays = S_DELAYS if arc.pin == "S" else {
            side: {"rise": 0.2 + 0.03 * number + 0.01 * rank, "fall": 0.25 + 0.03 * number + 0.01 * rank}
            for rank, side in enumerate(arc.side_names())}
        transitions = S_TRANSITIONS if arc.pin == "S" else {
            side: {"rise": 0.08 + 0.01 * rank, "fall": 0.09 + 0.01 * rank} for rank, side in enumerate(arc.side_names())}
        found |= state_rows(arc, delays, transitions)
    leakage = {(CORNER.name, arcs.state_name(state)): -1e-11 for state in arcs.input_states(cell.inputs)}
    model = tables.cell_model(cell, CORNER, found, leakage, SLEWS, LOADS, 5.0, "nokit")
    assert [(arc.related_pin, arc.when, arc.timing_sense) for arc in model.arcs] == [
        ("A0", None, "negative_unate"), ("A0", "!A1&!S", "negative_unate"), ("A0", "A1&!S", "negative_unate"),
        ("A1", None, "negative_unate"), ("A1", "!A0&S", "negative_unate"), ("A1", "A0&S", "negative_unate"),
        ("S", None, "non_unate"), ("S", "A0&!A1", "positive_unate"), ("S", "!A0&A1", "negative_unate")]
    for arc in model.arcs:
        assert (arc.rise_power is None) == (arc.when is not None)
        assert (arc.fall_power is None) == (arc.when is not None)
    default = model.arcs[6]
    # the default group keeps the slower state of each output edge: rise 0.41 against 0.38, fall 0.52 against 0.47
    assert default.cell_rise.values[0][0] == pytest.approx(0.41)
    assert default.cell_fall.values[0][0] == pytest.approx(0.52)
    assert default.rise_transition.values[0][0] == pytest.approx(0.16)
    assert default.fall_transition.values[0][0] == pytest.approx(0.07)


@pytest.mark.parametrize("levels, when", [({"A1": 0, "A2": 0}, "!A1&!A2"), ({"A0": 1, "A1": 0}, "A0&!A1"),
                                          ({"S": 1}, "S"), ({"A2": 1, "A1": 0}, "A2&!A1")])
def test_when_text(levels, when):
    assert tables.when_text(levels) == when
