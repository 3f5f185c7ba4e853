import math

import pytest

from clvtbench import arcs, config, ngspice, session

CONVENTIONS = {f"{kind}_{edge}": value for edge in ("rise", "fall")
               for kind, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                   ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))}
CONVENTIONS["slew_derate_from_library"] = 1.0


class FakeSession:
    """Answers each tran with the next scripted reply and counts what it was sent."""

    def __init__(self, replies):
        self.replies = list(replies)
        self.sent = []

    def send(self, lines):
        self.sent.append(lines)
        if any(line.startswith("tran ") for line in lines):
            return self.replies.pop(0)
        return ""

    def rss_kb(self):
        return 1000


GOOD = ("delay = 2.0e-11 targ=1e-10 trig=8e-11\ntransition = 1.5e-11 targ=1 trig=1\n"
        "supply_charge = -1e-14 from=0 to=1\ninput_charge = -8e-15 from=0 to=1\nstart_current = -2e-11\n")
LATE = (" meas tran transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1 failed!\n"
        "delay = 2.0e-11 targ=1e-10 trig=8e-11\nsupply_charge = -1e-14\ninput_charge = -8e-15\nstart_current = -2e-11\n")


def fake(replies):
    cell = config.cells(names=["sky130_fd_sc_hd__inv_4"])[0]
    corner = config.corners()[0]
    grid = config.Grid((0.01,), {cell.name: (0.0005,)}, 1.0)
    one = session.NldmSession(cell, config.configuration(), [corner], grid, CONVENTIONS, "/tmp/clvtbench-test")
    one.session = FakeSession(replies)
    point = arcs.Point(corner.name, "A", "-", "rise", 0.01, 0.0005)
    return one, corner, cell.arcs[0], point


def test_a_point_that_crosses_at_once():
    one, corner, arc, point = fake([GOOD])
    row = one.measure_point(corner, arc, {}, point, None)
    assert row["tries"] == 1 and row["delay"] == pytest.approx(0.02) and row["transition"] == pytest.approx(0.015)
    assert row["window"] == pytest.approx(arcs.START + 0.01 / 0.6 + 1.0)


def test_two_doublings_are_allowed():
    one, corner, arc, point = fake([LATE, LATE, GOOD])
    row = one.measure_point(corner, arc, {}, point, None)
    assert row["tries"] == 3
    windows = [float(line.split()[2].rstrip("n")) for lines in one.session.sent for line in lines if line.startswith("tran ")]
    assert windows[1] == pytest.approx(2 * windows[0], rel=1e-5) and windows[2] == pytest.approx(4 * windows[0], rel=1e-5)


def test_a_third_doubling_is_not():
    one, corner, arc, point = fake([LATE, LATE, LATE, GOOD])
    with pytest.raises(session.PointError, match=r"tt_025C_1v80 A rise side - slew 0.01 ns load 0.0005 pF.*2 doublings"):
        one.measure_point(corner, arc, {}, point, None)


def test_a_failed_energy_measure_names_the_point():
    reply = GOOD.replace("supply_charge = -1e-14 from=0 to=1\n", " meas tran supply_charge integ vdd#branch from=0 to=1n failed!\n")
    one, corner, arc, point = fake([reply])
    with pytest.raises(session.PointError, match="slew 0.01 ns load 0.0005 pF: measure supply_charge failed"):
        one.measure_point(corner, arc, {}, point, None)


def test_an_ngspice_error_names_the_point():
    one, corner, arc, point = fake(["Error: no such vector v(q)\n" + GOOD])
    with pytest.raises(session.PointError, match="load 0.0005 pF: Error: no such vector"):
        one.measure_point(corner, arc, {}, point, None)


def test_window_from_the_faster_neighbour():
    one, corner, arc, point = fake([])
    neighbour = {"delay": 0.1, "transition": 0.05}
    assert one.window(point, "rise", neighbour) == pytest.approx(arcs.START + 0.01 / 0.6 + 0.6)
    # a negative delay (slow input, light load) counts as zero
    assert one.window(point, "rise", {"delay": -0.2, "transition": 0.05}) == pytest.approx(arcs.START + 0.01 / 0.6 + 0.2)


def test_plan_runs_from_fast_to_slow():
    cell = config.cells(names=["sky130_fd_sc_hd__a21oi_1"])[0]
    grid = config.grid([cell])
    one = session.NldmSession(cell, config.configuration(), config.corners()[:1], grid, CONVENTIONS, "/tmp/clvtbench-test")
    points = list(one.plan())
    # five arc and side state pairs, two edges, and 13 slews by 9 loads of its index
    assert len(points) == 5 * 2 * 117
    block = points[:117]
    assert [(p.slew, p.load) for p in block] == sorted((p.slew, p.load) for p in block)


def test_ramp_of_a_transition_index():
    # 20 to 80 % in 60 ps is a 100 ps rail-to-rail ramp
    assert arcs.ramp(0.06, CONVENTIONS, "rise") == pytest.approx(0.1)
    derated = CONVENTIONS | {"slew_derate_from_library": 0.5}
    assert arcs.ramp(0.06, derated, "fall") == pytest.approx(0.2)


def test_step_from_the_own_neighbour():
    one, corner, arc, point = fake([])
    # the first point of an arc, side state and edge takes the window over 2000
    assert one.max_step(2.0, None) == pytest.approx(0.001)
    assert one.max_step(2.0, {"delay": 0.1, "transition": 0.05}) == pytest.approx(0.15 * session.STEP_FRACTION)
    # a negative delay counts as zero, as in the window
    assert one.max_step(2.0, {"delay": -0.2, "transition": 0.05}) == pytest.approx(0.05 * session.STEP_FRACTION)


def test_the_step_reaches_the_transient():
    one, corner, arc, point = fake([GOOD])
    row = one.measure_point(corner, arc, {}, point, {"delay": 0.1, "transition": 0.05}, {"delay": 0.1, "transition": 0.05})
    (tran,) = [line for lines in one.session.sent for line in lines if line.startswith("tran ")]
    assert tran.split()[1] == f"{0.15 * session.STEP_FRACTION:.6g}n" and row["step"] == pytest.approx(0.15 * session.STEP_FRACTION)


@pytest.mark.parametrize("first, second, expected", [
    (1.0049, 1.0, True), (0.9951, 1.0, True), (1.0051, 1.0, False), (0.9949, 1.0, False),
    (math.nan, 1.0, False), (1.0, 0.0, False), (-1.0049, -1.0, True), (-1.0051, -1.0, False),
])
def test_fresh_deck_agreement_limit(first, second, expected):
    assert session.agree(first, second, session.FRESH_TOLERANCE) is expected


def test_measures_and_errors():
    text = ("tpd                 =  3.245631e-11 targ=  1.8e-10 trig=  1.5e-10\n"
            "Error: measure  bad  trig(TARG) : out of interval\n"
            " meas tran bad trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=3 failed!\n"
            "ngspice 5 -> print x\n")
    values, failed = ngspice.measures(text)
    assert values == {"tpd": pytest.approx(3.245631e-11)} and failed == ["bad"]
    assert ngspice.errors(text) == []
    assert ngspice.errors("Error: no such vector v(q)\n") == ["Error: no such vector v(q)"]
    assert ngspice.errors("doAnalyses: TRAN:  Timestep too small\n")


def test_input_states():
    states = arcs.input_states(("A1", "A2"))
    assert [arcs.state_name(state) for state in states] == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"]
