"""Short ngspice runs written afresh: a fifty-point session and second simulations of its figures."""

import concurrent.futures

import pytest
from conftest import run_caught, watching

from clvtbench import arcs, config, kit, liberty, ngspice, session, tables
from clvtbench.model import LibraryModel

pytestmark = pytest.mark.ngspice
CELL = "sky130_fd_sc_hd__inv_4"
CORNER = "tt_095C_1v50"


Watched = watching(session.NldmSession)


@pytest.fixture(scope="module")
def fifty(tmp_path_factory):
    cell = config.cells(names=[CELL])[0]
    corner = next(corner for corner in config.corners() if corner.name == CORNER)
    grid = config.grid([cell])
    slews, loads = grid.slews[::2][:4] + grid.slews[-1:], grid.loads[CELL][::2][:4] + grid.loads[CELL][-1:]
    one = Watched(cell, config.configuration(), [corner], grid, kit.conventions(), tmp_path_factory.mktemp("fifty"),
                  slews=slews, loads=loads)
    run_caught(one)
    return one, cell, corner, slews, loads


def test_fifty_iterations_with_flat_memory(fifty):
    one = fifty[0]
    assert one.error is None, str(one.error)
    assert len(one.rows) == 50
    assert len(one.plots) == 50 and all(plots == ["const"] for plots in one.plots)
    assert all(sorted(saves) == ["a", "va#branch", "vdd#branch", "y"] for saves in one.saves), one.saves[0]
    memory = [row["rss_kb"] for row in one.rows]
    assert max(memory[10:]) - memory[9] <= 1024, memory


def test_fresh_deck_agrees(fifty):
    assert fifty[0].error is None, str(fifty[0].error)
    fresh = fifty[0].fresh
    for key in ("delay", "transition"):
        assert session.agree(fresh["session"][key], fresh["fresh"][key], session.FRESH_TOLERANCE)


DECK = """* second simulation: {what}
.lib "{model_file}" tt
.include "{netlist}"
.option noinit {options}
.temp {temp}
vdd vpwr 0 dc {vdd}
va a 0 {source}
xdut a 0 0 vpwr vpwr y {cell}
cload y 0 {load}p
{analysis}
.end
"""


def second(folder, what, **fields):
    path = folder / f"{what}.sp"
    path.write_text(DECK.format(what=what, **fields))
    return ngspice.measures(ngspice.batch(path, folder))[0]


def test_liberty_figures_against_second_simulations(fifty, tmp_path):
    one, cell, corner, slews, loads = fifty
    assert one.error is None, str(one.error)
    rows = tables.read_timing(one.results, one.plan(), kit.conventions(), cell.max_load, [corner])
    leakage = tables.read_leakage(one.leakage_results, cell, [corner])
    model = tables.cell_model(cell, corner, rows, leakage, slews, loads, 6.256, "test")
    library = LibraryModel("clvtbench__test", corner.name, "tt", corner.vdd, corner.temp, kit.conventions(), "test", [model])
    written = liberty.parse(liberty.text(library))[CELL]
    slew, load = slews[2], loads[2]
    ramp = arcs.ramp(slew, kit.conventions(), "rise")
    checked = rows[arcs.Point(CORNER, "A", "-", "rise", slew, load)]
    stop, step = checked["window"], checked["step"]
    fields = dict(model_file=kit.expand(config.configuration().model_file), netlist=cell.netlist, temp=corner.temp,
                  vdd=corner.vdd, cell=CELL, load=load)
    energy = ".tran {step}n {stop}n\n.meas tran energy integ par('-v(vpwr)*i(vdd)') from=0 to={stop}n\n" \
             ".meas tran charge integ i(va) from=0 to={stop}n\n.meas tran start find i(vdd) at=0"
    decks = {
        "rise": dict(source=f"pulse(0 {corner.vdd} {arcs.START}n {ramp}n {ramp}n 1u 2u)", options="",
                     analysis=energy.format(step=step, stop=stop)),
        "fall": dict(source=f"pulse({corner.vdd} 0 {arcs.START}n {ramp}n {ramp}n 1u 2u)", options="",
                     analysis=energy.format(step=step, stop=stop)),
        "leakage": dict(source="dc 0", options="gmin=1e-15", analysis=".control\nop\nlet current = i(vdd)\nprint current\n.endc"),
    }
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        found = dict(zip(decks, pool.map(lambda item: second(tmp_path, item[0], **fields, **item[1]), decks.items())))

    # energy from the power integral, against the table entry of the matching output edge
    tables_by_edge = written["arcs"]["A"]
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        values = found[input_edge]
        expected = (values["energy"] + corner.vdd * values["start"] * stop * 1e-9) * 1e12
        if output_edge == "rise":
            expected -= load * corner.vdd ** 2
        entry = tables_by_edge[f"{output_edge}_power"]["values"][2][2]
        assert entry == pytest.approx(expected, rel=0.02, abs=2e-5), output_edge

    # pin capacitance of each edge
    assert written["pins"]["A"]["rise_capacitance"] == pytest.approx(-found["rise"]["charge"] / corner.vdd * 1e12, rel=0.02)
    assert written["pins"]["A"]["fall_capacitance"] == pytest.approx(found["fall"]["charge"] / corner.vdd * 1e12, rel=0.02)

    # leakage of the state with A low
    leak = dict(written["leakage"])["!A"]
    assert leak == pytest.approx(-found["leakage"]["current"] * corner.vdd * 1e9, rel=0.01)


def test_two_sections_of_one_cell_side_by_side(tmp_path):
    # the same supply and temperature in two model sections, so every ss row must be the slower one
    cell = config.cells(names=[CELL])[0]
    grid = config.grid([cell])
    slews, loads = grid.slews[-2:], grid.loads[CELL][:2]
    corners = [config.Corner("tt_same", "tt", 1.5, 95.0), config.Corner("ss_same", "ss", 1.5, 95.0)]
    sessions = [session.NldmSession(cell, config.configuration(), [corner], grid, kit.conventions(), tmp_path,
                                    slews=slews, loads=loads) for corner in corners]
    with ngspice.worker_pool(2) as pool:
        list(pool.map(lambda one: one.run(), sessions))
    assert sessions[0].folder != sessions[1].folder
    for one in sessions:
        assert f'.lib "{kit.expand(config.configuration().model_file)}" {one.section}' in (one.folder / "session.sp").read_text()

    session.gather(sessions, tmp_path)
    rows = tables.read_timing(tmp_path / f"{CELL}.csv", [*sessions[0].plan(), *sessions[1].plan()], kit.conventions(),
                              sessions[0].cell.max_load, corners)
    typical = [point for point in rows if point.corner == "tt_same"]
    assert len(typical) == 8 and len(rows) == 16
    for point in typical:
        slow = rows[arcs.Point("ss_same", point.pin, point.side, point.edge, point.slew, point.load)]
        assert slow["delay"] > rows[point]["delay"] and slow["transition"] > rows[point]["transition"], point
