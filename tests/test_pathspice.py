"""Paths through a hand-built netlist in ngspice, and the checks around them."""

import dataclasses
import re
from pathlib import Path as FilePath

import pytest

from clvtbench import arcs, config, kit, pathspice, session
from clvtbench.netlist import Instance, Netlist, Path, Stage

import test_session

INV, AOI = "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__a21oi_1"
CORNER = "tt_025C_1v80"
SLEW, LOAD = 0.1, 0.005
CASES = FilePath(__file__).parent / "cases" / "pathspice"
CONVENTIONS = {f"{kind}_{edge}": value for edge in arcs.EDGES
               for kind, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                   ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))}
CONVENTIONS["slew_derate_from_library"] = 1.0

# inv_4 into a21oi_1 B1 into inv_4, with A1 and A2 on ports of their own
CHAIN = Netlist("chain", ("a[0]", "a[1]", "a[2]"), ("y[0]",), (
    Instance("_1_", INV, {"A": "a[0]", "Y": "_05_"}),
    Instance("_2_", AOI, {"A1": "a[1]", "A2": "a[2]", "B1": "_05_", "Y": "_06_"}),
    Instance("_3_", INV, {"A": "_06_", "Y": "y[0]"})))
SINGLE = Netlist("single", ("a",), ("y",), (Instance("_1_", INV, {"A": "a", "Y": "y"}),))


def chain_path(name="a0_low", a1=0, a2=0):
    return Path(name, "a[0]", "y[0]", (
        Stage("_1_", INV, "A", "Y", "a[0]", "_05_", ()),
        Stage("_2_", AOI, "B1", "Y", "_05_", "_06_", (("A1", a1), ("A2", a2))),
        Stage("_3_", INV, "A", "Y", "_06_", "y[0]", ())), (("a[1]", a1), ("a[2]", a2)))


SINGLE_PATH = Path("a_y", "a", "y", (Stage("_1_", INV, "A", "Y", "a", "y", ()),), ())


def corner():
    return next(one for one in config.corners() if one.name == CORNER)


def simulation(netlist=CHAIN, cells=None):
    return pathspice.PathSimulation(netlist, corner(), config.configuration(), CONVENTIONS, SLEW, LOAD, cells)


@dataclasses.dataclass(frozen=True)
class MovedCell(config.Cell):
    """A configured cell whose netlist is read from another file."""

    moved_to: str = ""

    @property
    def netlist(self):
        return FilePath(self.moved_to)


def moved(name, path):
    cell = config.cells(names=[name])[0]
    return MovedCell(*(getattr(cell, field.name) for field in dataclasses.fields(config.Cell)), moved_to=str(path))


# deck

def test_every_instance_in_its_cells_port_order():
    deck = simulation().deck()
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert instances == [
        ["x_1_", "n_a_0_", "0", "0", "vpwr", "vpwr", "n__05_", INV],
        ["x_2_", "n_a_1_", "n_a_2_", "n__05_", "0", "0", "vpwr", "vpwr", "n__06_", AOI],
        ["x_3_", "n__06_", "0", "0", "vpwr", "vpwr", "n_y_0_", INV]]
    for cell in config.cells(names=[INV, AOI]):
        ports = re.search(rf"^\.subckt {cell.name} (.*)$", cell.netlist.read_text(), re.M)[1].split()
        assert ports == list(cell.ports)


def test_deck_sources_loads_and_corner():
    lines = simulation().deck().splitlines()
    assert lines[0].startswith("* clvtbench path: chain at tt_025C_1v80")
    assert re.fullmatch(r'\.lib ".*/sky130\.lib\.spice" tt', lines[1])
    assert sorted(line for line in lines if line.startswith(".include")) == [
        f'.include "{config.cells(names=[name])[0].netlist}"' for name in (AOI, INV)]
    assert ".temp 25" in lines and "vdd vpwr 0 dc 1.8" in lines
    assert [line.split()[:3] for line in lines if line.startswith("vn_")] == [
        ["vn_a_0_", "n_a_0_", "0"], ["vn_a_1_", "n_a_1_", "0"], ["vn_a_2_", "n_a_2_", "0"]]
    assert [line for line in lines if line.startswith("c")] == ["cload0 n_y_0_ 0 0.005p"]


def test_vector_and_ramp_of_a_case():
    lines = simulation().case_lines(chain_path("a0_a1", a1=1), "fall")
    ramp_ns = arcs.ramp(SLEW, CONVENTIONS, "fall")
    assert lines[:3] == [f"alter @vn_a_0_[pulse] = [ {session.pulse(0, 1.8, ramp_ns, 'fall')} ]",
                         f"alter @vn_a_1_[pulse] = [ {session.level_pulse(1.8)} ]",
                         f"alter @vn_a_2_[pulse] = [ {session.level_pulse(0)} ]"]
    assert lines[-1] == "save v(n_a_0_) v(n__05_) v(n__06_) v(n_y_0_)"


def test_spice_names_stay_distinct():
    names = pathspice.spice_names(["a[0]", "a_0_", "A", "a", "a[0]"], "n_")
    assert names == {"a[0]": "n_a_0_", "a_0_": "n_a_0__2", "A": "n_a", "a": "n_a_2"}


def test_a_missing_cell_netlist_fails():
    cells = [moved(INV, CASES / "no_such_inv_4.spice"), *config.cells(names=[AOI])]
    with pytest.raises(pathspice.PathSimulationError, match=r"instance _1_: no netlist .*no_such_inv_4\.spice"):
        simulation(cells=cells)


def test_an_unknown_cell_fails():
    netlist = dataclasses.replace(SINGLE, instances=(Instance("_1_", "sky130_fd_sc_hd__xor2_1", {"A": "a", "Y": "y"}),))
    with pytest.raises(pathspice.PathSimulationError, match="xor2_1, which is not a configured cell"):
        simulation(netlist)


def test_an_unconnected_pin_fails():
    netlist = dataclasses.replace(CHAIN, instances=(CHAIN.instances[0], Instance("_2_", AOI, {"A1": "a[1]",
                                  "B1": "_05_", "Y": "_06_"}), CHAIN.instances[2]))
    with pytest.raises(pathspice.PathSimulationError, match="instance _2_ has no net on pin A2"):
        simulation(netlist)


# paths against the netlist

def test_stage_edges_follow_the_cells():
    found = simulation().stage_edges(chain_path(), "rise")
    assert [(stage.instance, edge, out) for stage, edge, out in found] == [
        ("_1_", "rise", "fall"), ("_2_", "fall", "rise"), ("_3_", "rise", "fall")]


@pytest.mark.parametrize("path, edge, message", [
    (chain_path(), "up", "must be rise or fall"),
    (dataclasses.replace(chain_path(), vector=(("a[1]", 0),)), "rise", r"sets no level for a\[2\]"),
    (dataclasses.replace(chain_path(), vector=(("a[1]", 0), ("a[2]", 0), ("a[0]", 1))), "rise",
     r"sets a\[0\], which is not another input"),
    (dataclasses.replace(chain_path(), vector=(("a[1]", 2), ("a[2]", 0))), "rise", r"a\[1\] to 2, not 0 or 1"),
    (dataclasses.replace(chain_path(), vector=(("a[1]", 1), ("a[2]", 1))), "rise",
     "holds A1 at 0, but the vector gives 1 then 1"),
    (chain_path(a1=1, a2=1), "rise", "does not switch"),
    (dataclasses.replace(chain_path(), stages=chain_path().stages[:2]), "rise", "drives _06_, not the end"),
    (dataclasses.replace(chain_path(), stages=chain_path().stages[1:]), "rise", r"enters from _05_, not from a\[0\]"),
    (dataclasses.replace(chain_path(), stages=(chain_path().stages[0], dataclasses.replace(
        chain_path().stages[1], pin="A1"), chain_path().stages[2])), "rise", "does not match the netlist"),
    (dataclasses.replace(chain_path(), launch="a[1]", vector=(("a[0]", 0), ("a[2]", 0))), "rise",
     r"enters from a\[0\], not from a\[1\]"),
    (dataclasses.replace(chain_path(), end="_06_"), "rise", "end _06_ is not an output"),
])
def test_a_path_the_vector_does_not_sensitise_fails(path, edge, message):
    with pytest.raises(pathspice.PathSimulationError, match=message):
        simulation().stage_edges(path, edge)


def test_every_case_is_checked_before_ngspice_starts(tmp_path):
    with pytest.raises(pathspice.PathSimulationError, match="does not switch"):
        pathspice.simulate_paths(CHAIN, [(chain_path(), "rise"), (chain_path("bad", 1, 1), "rise")], corner(),
                                 config.configuration(), CONVENTIONS, SLEW, LOAD, tmp_path)
    assert not (tmp_path / "path.sp").exists()


@pytest.mark.parametrize("cases, estimates, message", [
    ([(chain_path(), "rise"), (chain_path(), "rise")], None, "given twice"),
    ([], None, "no case"),
    ([(chain_path(), "rise")], {("a0_low", "fall"): 0.2}, "an estimate is given for path a0_low fall"),
])
def test_cases_and_estimates_must_match(tmp_path, cases, estimates, message):
    with pytest.raises(pathspice.PathSimulationError, match=message):
        pathspice.simulate_paths(CHAIN, cases, corner(), config.configuration(), CONVENTIONS, SLEW, LOAD, tmp_path,
                                 estimates)


def test_steps_must_match_the_cases(tmp_path):
    with pytest.raises(pathspice.PathSimulationError, match="a step is given for path a0_low fall"):
        pathspice.simulate_paths(CHAIN, [(chain_path(), "rise")], corner(), config.configuration(), CONVENTIONS,
                                 SLEW, LOAD, tmp_path, steps={("a0_low", "fall"): 0.001})


@pytest.mark.parametrize("slew, load", [(0, LOAD), (SLEW, 0), (float("nan"), LOAD)])
def test_slew_and_load_must_be_positive(slew, load):
    with pytest.raises(pathspice.PathSimulationError, match="is not above 0"):
        pathspice.PathSimulation(CHAIN, corner(), config.configuration(), CONVENTIONS, slew, load)


# measurement, from scripted replies

CROSSINGS = (0.093e-9, 0.113e-9, 0.228e-9, 0.261e-9)  # a[0], _05_, _06_, y[0]
STARTS = (0.0, 1.8, 0.0, 1.8)
SLEWS = (0.030e-9, 0.060e-9, 0.024e-9)  # _05_, _06_, y[0]
FASTEST = 0.050  # ns, the first stage's delay plus slew


def estimate_for(step):
    """The estimate whose first window gives this first step."""
    return (step * session.STEPS - arcs.START - arcs.ramp(SLEW, CONVENTIONS, "rise")) / pathspice.WINDOW_FACTOR


LIMIT = estimate_for(pathspice.STEP_SHARE * FASTEST)  # the largest estimate that runs once


def reply(starts=STARTS, late=(), twice=(), slews=SLEWS, extra="", crossings=CROSSINGS):
    lines = [extra] if extra else []
    for number, (time, start) in enumerate(zip(crossings, starts)):
        lines.append(f"at_{number}                =  {start:e}")
        if number in late:
            lines.append(f" meas tran cross_{number} when v(n) = 0.9 cross=1 failed!")
        else:
            lines.append(f"cross_{number}             =  {time:e}")
        if number in twice:
            lines.append(f"again_{number}             =  {time + 0.3e-9:e}")
        else:
            lines.append("Error: measure  again  when(WHEN) : out of interval")
            lines.append(f" meas tran again_{number} when v(n) = 0.9 cross=2 failed!")
    for number, slew in enumerate(slews):
        if slew is None:
            lines.append(f" meas tran slew_{number} trig v(n) val=1.44 fall=1 targ v(n) val=0.36 fall=1 failed!")
        else:
            lines.append(f"slew_{number}              =  {slew:e} targ=  2.8e-10 trig=  2.5e-10")
    return "\n".join(lines) + "\n"


class FakeSession(test_session.FakeSession):
    """The NLDM tests' scripted session, which also lists the tran lines it was sent."""

    def trans(self):
        return [[float(value.rstrip("n")) for value in line.split()[1:]] for lines in self.sent for line in lines
                if line.startswith("tran ")]


def measured(replies, estimate=0.2, edge="rise", fixed_step=None, fastest=None):
    one = simulation()
    one.session = FakeSession(replies)
    return one.measure(chain_path(), edge, estimate, fixed_step, fastest), one.session


def test_stage_and_path_delays_from_the_crossings():
    result, fake = measured([reply()])
    assert [stage.delay for stage in result.stages] == pytest.approx([0.020, 0.115, 0.033])
    assert [stage.transition for stage in result.stages] == pytest.approx([0.030, 0.060, 0.024])
    assert [(stage.edge, stage.output_edge) for stage in result.stages] == [
        ("rise", "fall"), ("fall", "rise"), ("rise", "fall")]
    assert result.delay == pytest.approx(0.168) and result.transition == pytest.approx(0.024)
    assert result.crossings == pytest.approx({"a[0]": 0.093, "_05_": 0.113, "_06_": 0.228, "y[0]": 0.261})
    assert result.tries == 1
    window = arcs.START + arcs.ramp(SLEW, CONVENTIONS, "rise") + pathspice.WINDOW_FACTOR * 0.2
    assert fake.trans() == [pytest.approx([window / session.STEPS, window], rel=1e-5)]


def test_the_fastest_stage_may_come_anywhere():
    slews = (0.100e-9, 0.060e-9, 0.010e-9)  # the last stage, 43 ps, is the fastest
    result, _ = measured([reply(slews=slews), reply(slews=slews)], estimate=estimate_for(
        pathspice.STEP_SHARE * 0.043 * (1 + 1e-5)))
    assert result.tries == 2 and result.step == pytest.approx(pathspice.STEP_SHARE * 0.043, rel=1e-5)


def test_two_doublings_are_allowed():
    result, fake = measured([reply(late=(3,)), reply(slews=(*SLEWS[:2], None)), reply()])
    windows = [stop for _, stop in fake.trans()]
    assert result.tries == 3 and windows[1:] == pytest.approx([2 * windows[0], 4 * windows[0]], rel=1e-5)
    assert len({step for step, _ in fake.trans()}) == 1


@pytest.mark.parametrize("late, slews, named", [
    ((3,), SLEWS, r"net y\[0\]"), ((), (*SLEWS[:2], None), r"the slew of y\[0\]"),
    ((2,), (*SLEWS[:2], None), r"net _06_ and the slew of y\[0\]")])
def test_a_third_doubling_is_not(late, slews, named):
    with pytest.raises(pathspice.PathSimulationError, match=rf"a0_low rise: {named} did not cross .* 2 doublings"):
        measured([reply(late=late, slews=slews)] * 3 + [reply()])


@pytest.mark.parametrize("number, start, fails", [
    (0, 0.9, True), (0, 0.8999, False), (1, 0.9, True), (1, 0.9001, False)])
def test_a_net_must_start_on_its_own_side(number, start, fails):
    starts = list(STARTS)
    starts[number] = start
    if fails:
        with pytest.raises(pathspice.PathSimulationError, match="starts at 0.9 V, not (below|above) 0.9 V"):
            measured([reply(starts)])
    else:
        assert measured([reply(starts)])[0].tries == 1


def test_a_net_that_crosses_twice_fails():
    with pytest.raises(pathspice.PathSimulationError, match=r"net _06_ crosses 0.9 V twice, at 0.228 and 0.528 ns"):
        measured([reply(twice=(2,))])


@pytest.mark.parametrize("text, message", [
    ("Error: no such vector n__05_", "Error: no such vector"),
    ("doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
])
def test_an_ngspice_error_fails(text, message):
    with pytest.raises(pathspice.PathSimulationError, match=f"a0_low rise: .*{message}"):
        measured([reply(extra=text)])


def test_a_time_out_fails():
    class Hung(FakeSession):
        def send(self, lines):
            raise session.SimulationError("ngspice gave no answer within 900 s")

    one = simulation()
    one.session = Hung([])
    with pytest.raises(pathspice.PathSimulationError, match="a0_low rise: ngspice gave no answer within 900 s"):
        one.measure(chain_path(), "rise", 0.2)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("cross_2             =  2.280000e-10\n", ""), "measure cross_2 gave no value"),
    (lambda text: text.replace("cross_2             =  2.280000e-10", "cross_2 = nan"), "cross_2 gave no value"),
    (lambda text: text.replace("slew_1              =  6.000000e-11", "slew_1 = -"), "slew_1 gave no value"),
    (lambda text: text.replace("at_1                =  1.800000e+00",
                               " meas tran at_1 find v(n) at=0 failed!"), "measure at_1 failed"),
    (lambda text: "", "measure at_0 gave no value"),
])
def test_a_garbled_reply_fails(garble, message):
    with pytest.raises(pathspice.PathSimulationError, match=message):
        measured([garble(reply())])


def test_a_negative_stage_delay_counts_as_none():
    crossings = (0.093e-9, 0.080e-9, 0.228e-9, 0.261e-9)  # _05_ falls through 0.9 V before a[0] rises through it
    step = pathspice.STEP_SHARE * 0.030
    result, _ = measured([reply(crossings=crossings)] * 2, estimate=estimate_for(step * (1 + 1e-5)))
    assert result.stages[0].delay == pytest.approx(-0.013)
    assert result.tries == 2 and result.step == pytest.approx(step, rel=1e-5)


def test_a_first_step_just_above_the_share_runs_again_at_it():
    result, fake = measured([reply(), reply()], estimate=estimate_for(pathspice.STEP_SHARE * FASTEST * (1 + 1e-5)))
    assert result.tries == 2
    assert fake.trans()[1] == pytest.approx([pathspice.STEP_SHARE * FASTEST, fake.trans()[0][1]], rel=1e-5)


def test_a_first_step_at_the_share_does_not():
    result, fake = measured([reply()], estimate=LIMIT)
    assert result.tries == 1 and len(fake.trans()) == 1


def test_a_case_is_run_again_once_at_most():
    faster = reply(crossings=[time / 2 for time in CROSSINGS], slews=[slew / 2 for slew in SLEWS])
    result, fake = measured([reply(), faster, reply()], estimate=2 * LIMIT)
    assert result.tries == 2 and len(fake.trans()) == 2
    assert result.delay == pytest.approx(0.084)


def test_without_an_estimate_the_first_window_is_fixed():
    result, fake = measured([reply()], estimate=None)
    window = arcs.START + arcs.ramp(SLEW, CONVENTIONS, "rise") + pathspice.FIRST_WINDOW
    assert fake.trans() == [pytest.approx([window / session.STEPS, window], rel=1e-5)]


def test_a_fastest_stage_estimate_sets_the_first_step():
    # an estimate of 60 ps against the 50 ps measured: the margin keeps the first step within the share
    result, fake = measured([reply()], fastest=0.060)
    step = pathspice.STEP_SHARE * 0.060 / pathspice.FIRST_STEP_MARGIN
    assert result.tries == 1 and fake.trans()[0][0] == pytest.approx(step, rel=1e-5)


def test_a_fastest_stage_estimate_past_the_margin_runs_again():
    # just past the margin: the first step is coarser than the share of the measured 50 ps
    fastest = FASTEST * pathspice.FIRST_STEP_MARGIN * (1 + 1e-4)
    result, fake = measured([reply(), reply()], fastest=fastest)
    assert result.tries == 2 and fake.trans()[1][0] == pytest.approx(pathspice.STEP_SHARE * FASTEST, rel=1e-5)


def test_a_fastest_stage_estimate_at_the_margin_runs_once():
    result, fake = measured([reply()], fastest=FASTEST * pathspice.FIRST_STEP_MARGIN)
    assert result.tries == 1 and len(fake.trans()) == 1


@pytest.mark.parametrize("fastest", [0, -0.02, float("nan"), float("inf")])
def test_a_fastest_stage_estimate_must_be_positive(fastest):
    with pytest.raises(pathspice.PathSimulationError, match="fastest stage estimate .* is not above 0"):
        measured([reply()], fastest=fastest)


def test_a_fastest_stage_estimate_of_no_case_fails(tmp_path):
    with pytest.raises(pathspice.PathSimulationError, match="a fastest stage is given for path a0_low fall"):
        pathspice.simulate_paths(CHAIN, [(chain_path(), "rise")], corner(), config.configuration(), CONVENTIONS, SLEW, LOAD,
                                 tmp_path, fastest={("a0_low", "fall"): 0.05})


@pytest.mark.parametrize("estimate", [0, -0.1, float("inf")])
def test_an_estimate_must_be_positive(estimate):
    with pytest.raises(pathspice.PathSimulationError, match="is not above 0"):
        measured([reply()], estimate=estimate)


def test_a_fixed_step_holds_through_doublings():
    result, fake = measured([reply(late=(3,)), reply()], estimate=2 * LIMIT, fixed_step=0.0007)
    assert result.tries == 2 and result.step == 0.0007
    assert [step for step, _ in fake.trans()] == [0.0007, 0.0007]


@pytest.mark.parametrize("step", [0, float("nan")])
def test_a_fixed_step_must_be_positive(step):
    with pytest.raises(pathspice.PathSimulationError, match="step .* is not above 0"):
        measured([reply()], fixed_step=step)


# step moves

def result_of(*delays):
    stages = tuple(pathspice.StageDelay(f"_{number}_", INV, "A", "rise", "fall", 0.0, delay, 0.02)
                   for number, delay in enumerate(delays))
    return pathspice.PathResult("p", "rise", sum(delays), 0.02, stages, {}, 1.0, 0.001, 1)


@pytest.mark.parametrize("coarse, fine, ratio", [
    (0.0501, 0.05, 1.0),  # 0.1 ps on a 50 ps stage
    (0.05011, 0.05, 1.1),
    (0.5005, 0.5, 1.0),  # 0.1 % of a 500 ps stage
    (0.50055, 0.5, 1.1),
])
def test_a_step_move_against_its_bound(coarse, fine, ratio):
    worst = pathspice.step_moves({("p", "rise"): result_of(coarse)}, {("p", "rise"): result_of(fine)})[0]
    assert worst[0] == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("coarse, worst", [((0.0502, 0.0501), "_0_"), ((0.0501, 0.0502), "_1_")])
def test_the_worst_step_move_comes_first(coarse, worst):
    moves = pathspice.step_moves({("p", "rise"): result_of(*coarse)}, {("p", "rise"): result_of(0.05, 0.05)})
    assert moves[0][4] == worst and moves[0][0] == pytest.approx(2.0, rel=1e-6)


def test_step_moves_need_the_same_cases():
    with pytest.raises(pathspice.PathSimulationError, match="different cases"):
        pathspice.step_moves({("p", "rise"): result_of(0.05)}, {("p", "fall"): result_of(0.05)})
    with pytest.raises(pathspice.PathSimulationError, match="other stages"):
        pathspice.step_moves({("p", "rise"): result_of(0.05)}, {("p", "rise"): result_of(0.05, 0.05)})


# ngspice

CHAIN_CASES = [(chain_path(), "rise"), (chain_path(), "fall"), (chain_path("a0_a1", a1=1), "rise"),
               (chain_path("a0_a1", a1=1), "fall")]


def run(netlist, cases, folder, load=LOAD, **options):
    return pathspice.simulate_paths(netlist, cases, corner(), config.configuration(), kit.conventions(), SLEW, load,
                                    folder, **options)


@pytest.fixture(scope="module")
def chain_runs(tmp_path_factory):
    """The chain's cases at the step the share allows and at half of it. The estimates are far too high, so that
    every first run's step is coarser than the share and every case runs again at the share of its fastest stage."""
    estimates = {(path.name, edge): 10.0 for path, edge in CHAIN_CASES}
    coarse = run(CHAIN, CHAIN_CASES, tmp_path_factory.mktemp("chain"), estimates=estimates)
    fine = run(CHAIN, CHAIN_CASES, tmp_path_factory.mktemp("chain_fine"), estimates=estimates,
               steps={key: result.step / 2 for key, result in coarse.items()})
    return coarse, fine


@pytest.mark.ngspice
def test_chain_in_ngspice(chain_runs):
    results = chain_runs[0]
    assert list(results) == [(path.name, edge) for path, edge in CHAIN_CASES]
    for (name, edge), result in results.items():
        assert [stage.output_edge for stage in result.stages] == (
            ["fall", "rise", "fall"] if edge == "rise" else ["rise", "fall", "rise"])
        assert all(stage.delay > 0 for stage in result.stages)
        assert sum(stage.delay for stage in result.stages) == pytest.approx(result.delay, abs=1e-6)
        fastest = min(max(stage.delay, 0) + stage.transition for stage in result.stages)
        assert result.tries == 2 and result.step == pytest.approx(pathspice.STEP_SHARE * fastest, rel=0.05)

    # a21oi_1 B1 in its two side states
    low, high = results[("a0_low", "rise")].stages[1].delay, results[("a0_a1", "rise")].stages[1].delay
    assert low != pytest.approx(high, rel=0.01)


@pytest.mark.ngspice
def test_halving_the_step_moves_no_stage_past_its_bound(chain_runs):
    coarse, fine = chain_runs
    for key in coarse:
        assert coarse[key].step == pytest.approx(2 * fine[key].step, rel=1e-5)
    worst = pathspice.step_moves(coarse, fine)[0]
    assert worst[0] <= 1, worst


@pytest.mark.ngspice
def test_one_stage_agrees_with_the_nldm_fresh_deck(tmp_path):
    results = run(SINGLE, [(SINGLE_PATH, "rise"), (SINGLE_PATH, "fall")], tmp_path / "path")
    cell = config.cells(names=[INV])[0]
    conventions = kit.conventions()
    nldm = session.NldmSession(cell, config.configuration(), [corner()], config.grid([cell]), conventions,
                               tmp_path, slews=(SLEW,), loads=(LOAD,))
    fresh = {}
    for edge in arcs.EDGES:
        point = arcs.Point(CORNER, "A", "-", edge, SLEW, LOAD)
        stop = nldm.window(point, edge, None)
        folder = tmp_path / edge
        folder.mkdir()
        deck = folder / "point.sp"
        deck.write_text(nldm.fresh_deck(corner(), cell.arcs[0], {}, point, stop, nldm.max_step(stop, None)))
        fresh[edge] = session.fresh_values(deck, folder, point, conventions)
    for edge in arcs.EDGES:
        result = results[("a_y", edge)]
        assert session.agree(result.delay, fresh[edge]["delay"], 0.005), (edge, result.delay, fresh[edge])
        assert session.agree(result.transition, fresh[edge]["transition"], 0.005), (edge, result, fresh[edge])

    # a swapped edge would miss
    assert not session.agree(fresh["rise"]["delay"], fresh["fall"]["delay"], 0.01)


@pytest.mark.ngspice
def test_a_net_that_does_not_cross_fails(tmp_path):
    with pytest.raises(pathspice.PathSimulationError, match=r"a_y rise: net y .*did not cross within .* 2 doublings"):
        run(SINGLE, [(SINGLE_PATH, "rise")], tmp_path, load=10.0, estimates={("a_y", "rise"): 0.01})


@pytest.mark.ngspice
def test_an_ngspice_error_in_a_cell_netlist_fails(tmp_path):
    cells = [moved(INV, CASES / "sky130_fd_sc_hd__inv_4.unknown_model.spice")]
    with pytest.raises(pathspice.PathSimulationError, match="single at tt_025C_1v80: loading .* failed: Error: "
                                                            "unknown subckt"):
        run(SINGLE, [(SINGLE_PATH, "rise")], tmp_path, cells=cells)
