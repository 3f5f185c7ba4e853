"""A fifty-point stage session on l900c and a second simulation of one of its points."""

import re

import pytest
from conftest import run_caught, watching

from clvtbench import arcs, config, kit, ngspice, stages, tables, wires

pytestmark = pytest.mark.ngspice
CELL, LADDER = "sky130_fd_sc_hd__inv_4", "l900c"


@pytest.fixture(scope="module")
def fifty(tmp_path_factory):
    configuration, sweep = config.configuration(), stages.sweep()
    ladder = wires.ladders()[LADDER]

    # 16 supplies at 25 C and the top 9 at 85 C, two edges each
    corners = (stages.stage_corners(configuration.section, sweep.supplies, [25])
               + stages.stage_corners(configuration.section, sorted(sweep.supplies)[-9:], [85]))
    inverter = config.cells(names=[CELL])[0]
    one = watching(stages.StageSession)(inverter, ladder, wires.coefficients(ladder.layer), inverter, configuration,
                                        corners, sweep.slew, kit.conventions(), tmp_path_factory.mktemp("stage"))
    run_caught(one)
    return one


def test_fifty_stage_points_with_flat_memory(fifty):
    assert fifty.error is None, str(fifty.error)
    assert len(fifty.rows) == 50
    assert len(fifty.plots) == 50 and all(plots == ["const"] for plots in fifty.plots)
    assert all(sorted(saves) == ["a", "far", "vdd#branch"] for saves in fifty.saves), fifty.saves[0]
    memory = [row["rss_kb"] for row in fifty.rows]
    assert max(memory[10:]) - memory[9] <= 1024, memory


def test_stage_fresh_deck_agrees(fifty):
    assert fifty.error is None, str(fifty.error)
    for key in ("delay", "transition"):
        assert fifty.fresh["session"][key] == pytest.approx(fifty.fresh["fresh"][key], rel=0.005)


def test_stage_rows_read_back(fifty):
    assert fifty.error is None, str(fifty.error)
    rows = tables.read_stage(fifty.results, fifty.plan(), kit.conventions(), fifty.capacitance(), fifty.corners)
    assert len(rows) == 50
    # every supply below the top one is slower than the one above it at 25 C
    for edge in arcs.EDGES:
        delays = [row["delay"] for point, row in rows.items() if point.edge == edge and point.corner.startswith("tt_025C")]
        assert delays == sorted(delays), edge


HAND_DECK = """* second simulation of a stage, written without the stage template or the ladder generator
.lib "{model_file}" tt
.include "{netlist}"
.option noinit
.temp 25
.model wire r (tc1={tc1} tc2={tc2} tnom={tref})
vdd vpwr 0 dc 1.8
va a 0 pulse(0 1.8 {start}n {ramp}n {ramp}n 1u 2u)
xdut a 0 0 vpwr vpwr y {cell}
{line}
xreceiver n{segments} 0 0 vpwr vpwr receiver_y {cell}
xhold vpwr 0 0 vpwr vpwr m0 {cell}
xquiet m{segments} 0 0 vpwr vpwr quiet_y {cell}
.control
tran {step}n {stop}n
meas tran delay trig v(a) val=0.9 rise=1 targ v(n{segments}) val=0.9 fall=1
meas tran transition trig v(n{segments}) val=1.44 fall=1 targ v(n{segments}) val=0.36 fall=1
rusage all
.endc
.end
"""


def test_stage_delay_by_a_second_deck(fifty, tmp_path):
    assert fifty.error is None, str(fifty.error)
    row = next(row for row in fifty.rows if row["corner"] == "tt_025C_1v80" and row["edge"] == "rise")

    # 900 sections of 3.5 ohm with 2 fF down and 1 fF across to a neighbour held low
    segments = 900
    line = ["rn1 y n1 wire r=3.5", "rm1 m0 m1 wire r=3.5"]
    for segment in range(1, segments + 1):
        if segment > 1:
            line += [f"rn{segment} n{segment - 1} n{segment} wire r=3.5", f"rm{segment} m{segment - 1} m{segment} wire r=3.5"]
        line += [f"cn{segment} n{segment} 0 2f", f"cm{segment} m{segment} 0 2f", f"cc{segment} n{segment} m{segment} 1f"]
    tc1, tc2, tref = wires.coefficients(wires.ladders()[LADDER].layer)
    cell = config.cells(names=[CELL])[0]
    deck = tmp_path / "hand.sp"
    deck.write_text(HAND_DECK.format(model_file=kit.expand(config.configuration().model_file), netlist=cell.netlist,
                                     tc1=tc1, tc2=tc2, tref=tref, start=arcs.START, ramp=0.1 / 0.6, cell=CELL,
                                     line="\n".join(line), segments=segments, step=row["step"], stop=row["window"]))
    printed = ngspice.batch(deck, tmp_path)
    values, failed = ngspice.measures(printed)
    assert not failed
    assert row["delay"] == pytest.approx(values["delay"] * 1e9, rel=0.005)
    assert row["transition"] == pytest.approx(values["transition"] * 1e9, rel=0.005)

    # ngspice's own count of accepted time points, on a deck whose nodes come in another order
    counted = re.search(r"^Transient timepoints\s*=\s*(\d+)", printed, re.M)
    assert counted and row["timepoints"] == pytest.approx(int(counted[1]), rel=0.1)
