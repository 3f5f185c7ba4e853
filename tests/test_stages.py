import csv
import dataclasses

import pytest

from clvtbench import arcs, config, session, stages, tables, wires
from clvtbench.ngspice import SimulationError
from test_tables import CORNER_FAULTS

CONVENTIONS = {f"{kind}_{edge}": value for edge in ("rise", "fall")
               for kind, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                   ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))}
CONVENTIONS["slew_derate_from_library"] = 1.0
COEFFICIENTS = (3e-3, 3e-7, 30.0)
INV_4 = "sky130_fd_sc_hd__inv_4"
A21OI_1 = "sky130_fd_sc_hd__a21oi_1"

GOOD = ("delay = 2.0e-11 targ=1e-10 trig=8e-11\ntransition = 1.5e-11 targ=1 trig=1\n"
        "supply_charge = -1e-14 from=0 to=1\ntimepoints = 1.234000e+03\n")
LATE = (" meas tran transition trig v(far) val=1.44 fall=1 targ v(far) val=0.36 fall=1 failed!\n"
        "delay = 2.0e-11 targ=1e-10 trig=8e-11\nsupply_charge = -1e-14\ntimepoints = 1.234000e+03\n")

SWEEP = {"supplies": "[0.9, 1.8]", "temperatures": "[25]", "slew": "0.1", "receiver": f'"{INV_4}"'}


class FakeSession:
    """Answers each tran with the next scripted reply, and once they run out with a fixed one."""

    def __init__(self, replies, then=GOOD):
        self.replies = list(replies)
        self.then = then
        self.sent = []

    def send(self, lines):
        self.sent.append(lines)
        if any(line.startswith("tran ") for line in lines):
            return self.replies.pop(0) if self.replies else self.then
        return ""

    def rss_kb(self, field="VmRSS"):
        return 1000

    def trans(self):
        return [tran(lines) for lines in self.sent if tran(lines)]


def tran(lines):
    """(step, stop) in ns of the tran line in one batch, or None."""
    for line in lines:
        if line.startswith("tran "):
            step, stop = line.split()[1:3]
            return float(step.rstrip("n")), float(stop.rstrip("n"))
    return None


def stage(folder, cell=A21OI_1, ladder="l200", corner_list=None, pins=None):
    return stages.StageSession(config.cells(names=[cell])[0], wires.ladders()[ladder], COEFFICIENTS,
                               config.cells(names=[INV_4])[0], config.configuration(),
                               corner_list or stages.stage_corners("tt", [1.8, 0.9], [25]), 0.1, CONVENTIONS, folder,
                               pins=pins)


def write_sweep(path, **changes):
    entries = SWEEP | changes
    path.write_text("".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None))
    return path


# sweep

def test_sweep_from_configs():
    found = stages.sweep()
    assert len(found.supplies) == 16 and len(found.temperatures) == 5
    assert found.temperatures == (-40, 0, 25, 85, 125)
    assert found.slew == 0.1 and found.receiver == INV_4


@pytest.mark.parametrize("key, changes", [
    ("supplies", {"supplies": None}),
    ("temperatures", {"temperatures": None}),
    ("slew", {"slew": None}),
    ("receiver", {"receiver": None}),
    ("supplies", {"supplies": '[0.9, "1.8"]'}),
    ("supplies", {"supplies": "[0.9, 0.9]"}),
    ("supplies", {"supplies": "[0.9, 2.5000001]"}),
    ("slew", {"slew": "0"}),
    ("vdd", {"vdd": "1.8"}),
])
def test_sweep_rejects(tmp_path, key, changes):
    path = write_sweep(tmp_path / "stages.toml", **changes)
    with pytest.raises(config.ConfigError) as error:
        stages.sweep(path)
    assert key in str(error.value).replace(str(path), "")


def test_sweep_takes_the_top_supply(tmp_path):
    found = stages.sweep(write_sweep(tmp_path / "stages.toml", supplies="[0.9, 2.5]"))
    assert found.supplies == (0.9, 2.5)


# corners

def test_corner_names():
    assert stages.corner_name("tt", 0.9, -40) == "tt_n40C_0v90"
    assert stages.corner_name("tt", 1.8, 25) == "tt_025C_1v80"
    assert stages.corner_name("tt", 1.95, 125) == "tt_125C_1v95"
    assert stages.corner_name("tt", 1.0, 0) == "tt_000C_1v00"


def test_negative_zero_is_named_as_zero():
    assert stages.corner_name("tt", 1.0, -0.0) == "tt_000C_1v00"


def test_close_supplies_cannot_share_a_name():
    with pytest.raises(SimulationError, match="two points are named tt_025C_1v80"):
        stages.stage_corners("tt", [1.8, 1.801], [25])


@pytest.mark.parametrize("key, values", [("supplies", "[1.8, 1.805]"), ("temperatures", "[25, 25.5]")])
def test_sweep_names_points_to_10_mv_and_1_c(tmp_path, key, values):
    path = tmp_path / "stages.toml"
    fields = {"supplies": "[0.9, 1.8]", "temperatures": "[-40, 25]"} | {key: values}
    path.write_text("\n".join(f"{name} = {value}" for name, value in fields.items()) +
                    '\nslew = 0.1\nreceiver = "sky130_fd_sc_hd__inv_4"\n')
    with pytest.raises(config.ConfigError, match=f"{key} must be whole multiples"):
        stages.sweep(path)


def test_stage_corner_order():
    corner_list = stages.stage_corners("tt", [1.0, 1.8, 0.9], [25, -40])
    assert [(corner.temp, corner.vdd) for corner in corner_list] == [
        (25, 1.8), (25, 1.0), (25, 0.9), (-40, 1.8), (-40, 1.0), (-40, 0.9)]
    assert {corner.section for corner in corner_list} == {"tt"}
    assert corner_list[0].name == "tt_025C_1v80"


def test_faster_corner_chain():
    corner_list = stages.stage_corners("tt", [0.9, 1.0, 1.1], [-40, 25])
    assert stages.faster_corners(corner_list) == {
        "tt_n40C_1v00": "tt_n40C_1v10", "tt_n40C_0v90": "tt_n40C_1v00",
        "tt_025C_1v10": "tt_n40C_1v10",
        "tt_025C_1v00": "tt_025C_1v10", "tt_025C_0v90": "tt_025C_1v00"}


def test_faster_corners_need_falling_supplies():
    low, high = stages.stage_corners("tt", [0.9, 1.1], [25])[::-1]
    with pytest.raises(SimulationError):
        stages.faster_corners([low, high])


def test_faster_corners_need_each_temperature_in_one_run():
    cold_high, cold_low, hot_high, _ = stages.stage_corners("tt", [1.1, 0.9], [-40, 25])
    with pytest.raises(SimulationError):
        stages.faster_corners([cold_high, hot_high, cold_low])


# elmore

def test_elmore_of_a_small_ladder():
    layer = wires.ladders()["l200"].layer
    ladder = wires.Ladder("l3", 3, 10.0, 2.0, 1.0, layer)
    hand = 0.0
    for node in range(1, ladder.segments + 1):
        hand += node * 10.0 * (2.0 + 1.0) * 1e-15
    assert stages.elmore(ladder, 10.0) == pytest.approx(hand * 1e9, rel=1e-9)
    assert hand == pytest.approx(1.8e-13, rel=1e-9)


def test_elmore_of_l900c():
    ladder = wires.ladders()["l900c"]
    assert stages.elmore(ladder, 3.5) == pytest.approx(3.5 * 3e-15 * 900 * 901 / 2 * 1e9, rel=1e-9)


# deck

def lines_of(deck, name):
    return [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]


def connections(cell, words):
    return dict(zip(cell.ports, words[1:-1]))


def test_uncoupled_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    one = stage(tmp_path)
    one.folder.mkdir(parents=True)
    deck = one.deck(one.corners[0])

    assert not lines_of(deck, "xhold") and not lines_of(deck, "xquiet")
    assert "xwire y far l200" in deck.splitlines()
    (receiver,) = lines_of(deck, "xreceiver")
    assert receiver[-1] == INV_4 and connections(one.receiver, receiver)["A"] == "far"
    assert f'.include "{one.receiver.netlist}"' in deck.splitlines()

    ladder_netlist = one.folder / "l200.sp"
    assert ladder_netlist.is_file()
    assert ladder_netlist.read_text().startswith("* generated by clvtbench")
    assert f'.include "{ladder_netlist.resolve()}"' in deck.splitlines()


def test_coupled_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    one = stage(tmp_path, ladder="l200c")
    one.folder.mkdir(parents=True)
    deck = one.deck(one.corners[0])

    assert "xwire y far q_near q_far l200c" in deck.splitlines()
    (hold,), (quiet,) = lines_of(deck, "xhold"), lines_of(deck, "xquiet")
    assert hold[-1] == INV_4 and quiet[-1] == INV_4
    assert connections(one.receiver, hold)["A"] == "vpwr" and connections(one.receiver, hold)["Y"] == "q_near"
    assert connections(one.receiver, quiet)["A"] == "q_far"
    assert (one.folder / "l200c.sp").read_text().startswith("* generated by clvtbench")


def test_inv_4_stage_includes_its_netlist_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    one = stage(tmp_path, cell=INV_4)
    one.folder.mkdir(parents=True)
    deck = one.deck(one.corners[0])
    assert deck.splitlines().count(f'.include "{one.cell.netlist}"') == 1


def test_section_mismatch(tmp_path):
    with pytest.raises(SimulationError, match="section"):
        stage(tmp_path, corner_list=stages.stage_corners("ff", [1.8], [25]))


def test_unknown_pin(tmp_path):
    with pytest.raises(SimulationError, match="C1"):
        stage(tmp_path, pins=["C1"])


def test_a_receiver_needs_one_input(tmp_path):
    with pytest.raises(SimulationError, match="receiver sky130_fd_sc_hd__a21oi_1 has inputs A1, A2, B1"):
        stages.StageSession(config.cells(names=[INV_4])[0], wires.ladders()["l200"], COEFFICIENTS,
                            config.cells(names=[A21OI_1])[0], config.configuration(),
                            stages.stage_corners("tt", [1.8], [25]), 0.1, CONVENTIONS, tmp_path)


def test_saved_vectors(tmp_path):
    one = stage(tmp_path)
    (arc,) = [arc for arc in one.arcs if arc.pin == "B1"]
    assert one.saved(arc) == ["v(b1)", "v(far)", "vdd#branch"]


# the session loop, without ngspice

def drive(one):
    """Every corner through the session's own loop, keeping the neighbours each point was given."""
    plan, given, neighbours = list(one.plan()), {}, one.neighbours

    def recorded(corner, arc, point):
        given[point] = neighbours(corner, arc, point)
        return given[point]

    one.neighbours = recorded
    for corner in one.corners:
        one.measure_corner(corner, plan)
    return plan, given


def test_the_loop(tmp_path):
    one = stage(tmp_path)
    one.session = FakeSession([LATE, LATE, GOOD])
    plan, given = drive(one)
    ramp = arcs.ramp(0.1, CONVENTIONS, "rise")

    # scout
    high, low = one.corners
    r_segment = wires.resistance(3.5, *COEFFICIENTS, high.temp)
    first_stop = arcs.START + ramp + 4 * stages.elmore(one.ladder, r_segment)
    scout = one.session.trans()[:3]
    assert [stop for _, stop in scout] == pytest.approx([first_stop, 2 * first_stop, 4 * first_stop], rel=1e-5)
    assert all(step == pytest.approx(stop / stages.SCOUT_STEPS, rel=1e-5) for step, stop in scout)
    assert one.scouted["tries"] == 3 and one.scouted["point"] == str(plan[0])
    assert one.scouted["window"] == pytest.approx(4 * first_stop)

    # neighbours at the first corner
    first, second = plan[0], plan[1]
    assert given[first][1] is None
    assert given[second] == (one.measured[first], None)
    row = one.measured[second]
    assert row["window"] == pytest.approx(arcs.START + ramp + 4 * (0.02 + 0.015))
    assert row["step"] == pytest.approx(row["window"] / session.STEPS, rel=1e-5)

    # neighbours at the lower supply
    for point in (point for point in plan if point.corner == low.name):
        faster = one.measured[dataclasses.replace(point, corner=high.name)]
        neighbour, own = given[point]
        assert neighbour is faster and own is faster
        row = one.measured[point]
        width = faster["delay"] + faster["transition"]
        assert row["window"] == pytest.approx(arcs.START + arcs.ramp(0.1, CONVENTIONS, point.edge) + 4 * width)
        assert row["step"] == pytest.approx(session.STEP_FRACTION * width, rel=1e-5)

    # rows
    assert len(one.rows) == len(plan) == 20
    assert all(set(row) == set(stages.STAGE_FIELDS) for row in one.rows)
    assert all(row["timepoints"] == 1234 and isinstance(row["timepoints"], int) for row in one.rows)

    # each corner sets its supply and temperature, and each arc its saved vectors
    assert one.session.sent[0] == ["alter vdd dc = 1.8", "option temp = 25"]
    assert ["alter vdd dc = 0.9", "option temp = 25"] in one.session.sent
    assert one.session.sent[1] == ["delete all", "save v(a1) v(far) vdd#branch"]

    # what goes before each tran
    for lines in (lines for lines in one.session.sent if tran(lines)):
        before = lines[:[line.startswith("tran ") for line in lines].index(True)]
        assert len(before) == len(one.cell.inputs)
        assert all(line.startswith("alter @v") and "[pulse]" in line for line in before)
        assert not any("cload" in line for line in lines)


def test_a_point_that_never_crosses(tmp_path):
    one = stage(tmp_path)
    one.session = FakeSession([], then=LATE)
    corner, arc = one.corners[0], one.arcs[0]
    point = next(iter(one.plan()))
    with pytest.raises(session.PointError, match=f"{session.DOUBLINGS} doublings"):
        one.measure_point(corner, arc, arcs.side_levels(point.side), point, {"delay": 0.02, "transition": 0.015})
    assert len(one.session.trans()) == session.DOUBLINGS + 1


# result files

def stage_row(point, **changes):
    row = {"kind": "stage", "corner": point.corner, "section": "tt", "vdd": 1.8, "temp": 25, "ladder": point.ladder,
           "pin": point.pin, "side": point.side, "edge": point.edge, "slew": point.slew, "delay": 0.05,
           "transition": 0.03, "supply_charge": -1e-14, "window": 1.0, "step": 0.001, "tries": 1, "timepoints": 1234, "seconds": 0.2,
           "rss_kb": 1000, "peak_rss_kb": 1200}
    return row | changes


def write_rows(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, stages.STAGE_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_read_stage(tmp_path):
    one = stage(tmp_path, cell=INV_4, corner_list=stages.stage_corners("tt", [1.8], [25]))
    plan = list(one.plan())
    assert len(plan) == 2
    path = write_rows(tmp_path / "stage.csv", [stage_row(point) for point in plan])
    found = tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)
    assert set(found) == set(plan) and found[plan[1]]["delay"] == 0.05


@pytest.mark.parametrize("rows, message", [
    (lambda plan: [stage_row(plan[0], delay="0.05x"), stage_row(plan[1])], "not a number"),
    (lambda plan: [stage_row(plan[0])], "no row"),
    (lambda plan: [stage_row(plan[0]), stage_row(plan[1]), stage_row(plan[1])], "appears twice"),
    (lambda plan: [stage_row(plan[0], kind="timing"), stage_row(plan[1])], "not a stage row"),
], ids=["garbled", "missing", "doubled", "timing"])
def test_read_stage_rejects(tmp_path, rows, message):
    one = stage(tmp_path, cell=INV_4, corner_list=stages.stage_corners("tt", [1.8], [25]))
    plan = list(one.plan())
    path = write_rows(tmp_path / "stage.csv", rows(plan))
    with pytest.raises(tables.ResultError, match=message):
        tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)


# 0.5 pF at 1.8 V is 0.9 pC, so the stage's supply may deliver -0.09 to 1.8 pC, and supply_charge is -1.8 to 0.09 pC
@pytest.mark.parametrize("charge, passes", [(-1.8e-12 * 0.999, True), (-1.8e-12 * 1.001, False),
                                            (9e-14 * 0.999, True), (9e-14 * 1.001, False), (1e-9, False)])
def test_read_stage_holds_the_supply_charge(tmp_path, charge, passes):
    one = stage(tmp_path, cell=INV_4, corner_list=stages.stage_corners("tt", [1.8], [25]))
    plan = list(one.plan())
    path = write_rows(tmp_path / "stage.csv", [stage_row(plan[0], supply_charge=charge), stage_row(plan[1])])
    if passes:
        assert tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)[plan[0]]["supply_charge"] == charge
    else:
        with pytest.raises(tables.ResultError, match="line 2: supply_charge is .* C, outside -1.8e-12 to 9e-14 C"):
            tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)


@pytest.mark.parametrize("charge", [-1e-9, 1e-9])
def test_the_whole_message_of_a_stage_supply_charge(tmp_path, charge):
    one = stage(tmp_path, cell=INV_4, corner_list=stages.stage_corners("tt", [1.8], [25.0]))
    plan = list(one.plan())
    path = write_rows(tmp_path / "stage.csv", [stage_row(plan[0]), stage_row(plan[1], supply_charge=charge)])
    with pytest.raises(tables.ResultError) as caught:
        tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)
    assert str(caught.value) == (f"stage.csv line 3: supply_charge is {charge:g} C, outside -1.8e-12 to 9e-14 C "
                                 "(-2 to 0.1 times 0.5 pF at 1.8 V)")


@pytest.mark.parametrize("changes, message", CORNER_FAULTS)
def test_a_stage_row_off_its_corner_fails(tmp_path, changes, message):
    one = stage(tmp_path, cell=INV_4, corner_list=stages.stage_corners("tt", [1.8], [25.0]))
    plan = list(one.plan())
    path = write_rows(tmp_path / "stage.csv", [stage_row(plan[0]), stage_row(plan[1], **changes)])
    with pytest.raises(tables.ResultError) as caught:
        tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)
    assert str(caught.value) == f"stage.csv line 3: {message}"


def test_stage_rows_at_two_supplies(tmp_path):
    # the stage's own corners, each row at its own supply
    one = stage(tmp_path, cell=INV_4)
    plan = list(one.plan())
    supplies = {corner.name: corner.vdd for corner in one.corners}
    path = write_rows(tmp_path / "stage.csv", [stage_row(point, vdd=supplies[point.corner]) for point in plan])
    assert set(tables.read_stage(path, plan, CONVENTIONS, 0.5, one.corners)) == set(plan)

    swapped = [stage_row(point, vdd=supplies[point.corner]) for point in plan]
    swapped[-1]["vdd"] = 1.8
    with pytest.raises(tables.ResultError) as caught:
        tables.read_stage(write_rows(tmp_path / "stage.csv", swapped), plan, CONVENTIONS, 0.5, one.corners)
    assert str(caught.value) == "stage.csv line 5: vdd is 1.8 V, not the 0.9 V of tt_025C_0v90"


def test_stage_capacitance_by_hand(tmp_path):
    # l900c: 900 x (2 + 1) fF, with the max_load of a21oi_1 (0.069 pF) and of the inv_4 receiver (0.56 pF)
    assert stage(tmp_path, ladder="l900c").capacitance() == pytest.approx(2.7 + 0.069 + 0.56)


@pytest.mark.parametrize("name, message", [
    ("nokit_inv", "receiver nokit_inv is not a cell of configs/cells.toml (cells: sky130_fd_sc_hd__inv_4, "),
    (A21OI_1, f"receiver {A21OI_1} has inputs A1, A2, B1; a receiver must have one input")])
def test_the_receiver_is_a_configured_cell_of_one_input(tmp_path, name, message):
    sweep = stages.Sweep((1.8,), (25.0,), 0.1, name)
    with pytest.raises(config.ConfigError) as caught:
        stages.receiver(sweep, tmp_path / "stages.toml")
    assert str(caught.value).startswith(f"{tmp_path / 'stages.toml'}: {message}")


def test_the_committed_receiver():
    assert stages.receiver(stages.sweep()).name == INV_4


# temperature limits and the CI sample

@pytest.mark.parametrize("value", ["-40.001", "-41", "125.001", "126"])
def test_sweep_refuses_a_temperature_past_the_models(tmp_path, value):
    path = write_sweep(tmp_path / "stages.toml", temperatures=f"[25, {value}]")
    with pytest.raises(config.ConfigError) as caught:
        stages.sweep(path)
    assert str(caught.value).startswith(f"{path}: temperatures must be a list of distinct values from -40 to 125 C")
    assert value in str(caught.value)


def test_sweep_takes_both_temperature_limits(tmp_path):
    assert stages.sweep(write_sweep(tmp_path / "stages.toml", temperatures="[-40, 125]")).temperatures == (-40, 125)


def write_sample(path, *entries):
    """A sweep file with one [[sample]] table per entry, each a dict of TOML values."""
    tables_text = "".join("\n[[sample]]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items())
                          for entry in entries)
    write_sweep(path)
    path.write_text(path.read_text() + tables_text)
    return path


def test_sweep_without_a_sample(tmp_path):
    assert stages.sweep(write_sweep(tmp_path / "stages.toml")).sample == ()


def test_sample_stages_in_file_order(tmp_path):
    path = write_sample(tmp_path / "stages.toml", {"cell": f'"{INV_4}"', "ladders": '["l900", "l200"]'},
                        {"cell": f'"{A21OI_1}"', "ladders": '["l200"]'})
    assert stages.sweep(path).sample == ((INV_4, "l900"), (INV_4, "l200"), (A21OI_1, "l200"))


@pytest.mark.parametrize("entries, message", [
    ([{"cell": f'"{INV_4}"', "ladders": '["l200"]', "ladder": '"l900"'}], "sample number 1 has an unknown key ladder"),
    ([{"cell": f'"{INV_4}"', "ladders": "[]"}], "sample number 1 ladders must be a non-empty list"),
    ([{"cell": f'"{INV_4}"'}], "sample number 1 has no ladders"),
    ([{"cell": f'"{INV_4}"', "ladders": '["l200", "l200"]'}], f"the sample names {INV_4} on l200 twice"),
    ([{"cell": f'"{INV_4}"', "ladders": '["l200"]'}, {"cell": f'"{A21OI_1}"', "ladders": '["l200"]'},
      {"cell": f'"{INV_4}"', "ladders": '["l900", "l200"]'}], f"the sample names {INV_4} on l200 twice"),
], ids=["unknown-key", "no-ladders", "missing-ladders", "doubled-in-one", "doubled-across"])
def test_a_bad_sample_fails(tmp_path, entries, message):
    path = write_sample(tmp_path / "stages.toml", *entries)
    with pytest.raises(config.ConfigError) as caught:
        stages.sweep(path)
    assert str(caught.value).startswith(f"{path}: {message}")
