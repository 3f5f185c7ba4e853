"""Committed Liberty between its index points against ngspice, at the entries that once missed 5 % or 2 ps."""

import tomllib

import pytest

from clvtbench import config, kit, ngspice, session, windows
from clvtbench.stages import corner_name

pytestmark = pytest.mark.ngspice
CASES = tomllib.loads((config.ROOT / "tests" / "cases" / "between_points.toml").read_text())["case"]


def case_name(case):
    return f"{case['liberty']}-{case['cell'].removeprefix('sky130_fd_sc_hd__')}-{case['kind']}"


def case_corner(case):
    return config.Corner(corner_name("tt", case["vdd"], case["temp"]), "tt", float(case["vdd"]), float(case["temp"]))


@pytest.fixture(scope="module")
def truth(tmp_path_factory):
    """{case name: {(cell, pin, when, kind, slew, load, vdd, temp): ngspice ns}}, from one session a cell over the
    points of its cases with every side state, so that a default group takes its slowest."""
    folder = tmp_path_factory.mktemp("between")
    by_cell = {}
    for case in CASES:
        by_cell.setdefault(case["cell"], []).append(case)
    planned = []
    for name, cases in by_cell.items():
        cell = config.cells(names=[name])[0]
        corners = list({case_corner(case).name: case_corner(case) for case in cases}.values())
        entries = {corner.name: [] for corner in corners}
        for case in cases:
            entries[case_corner(case).name] += [(case["slew"], load) for load in case["loads"]]
        # the fresh deck reruns the middle of a case at the last corner
        last = [case for case in cases if case_corner(case).name == corners[-1].name][-1]
        planned.append(session.EntrySession(cell, config.configuration(), corners, config.grid([cell]),
                                            kit.conventions(), folder, entries, name.removeprefix("sky130_fd_sc_hd__"),
                                            index=((last["slew"],), tuple(last["loads"]))))
    with ngspice.worker_pool(2) as pool:
        list(pool.map(lambda one: one.run(), planned))
    rows = {one.cell.name: one for one in planned}
    found = {}
    for case in CASES:
        one, corner = rows[case["cell"]], case_corner(case)
        values = windows.values_at(one.cell, corner, one.measured, (case["slew"],), tuple(case["loads"]))
        found[case_name(case)] = {(case["cell"], pin, when, kind, slew, load, corner.vdd, corner.temp): value
                                  for (pin, when, kind), table in values.items()
                                  for (slew, load), value in table.items()}
    return found


@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=case["miss"]))
                                  if "miss" in case else case for case in CASES], ids=case_name)
def test_table_between_points_against_ngspice(case, truth, tmp_path):
    cell = config.cells(names=[case["cell"]])[0]
    library = config.ROOT / "liberty" / f"{case['liberty']}.lib"
    scaled = {key + (float(case["vdd"]), float(case["temp"])): value for key, value in windows.sta_values(
        library, [cell], float(case["vdd"]), float(case["temp"]), (case["slew"],), tuple(case["loads"]),
        tmp_path).items()}
    judged = [item for item in windows.judge(truth[case_name(case)], scaled)
              if item["pin"] == case["pin"] and item["when"] in case["groups"] and item["kind"] == case["kind"]]
    assert len(judged) == len(case["loads"]) * len(case["groups"])
    misses = [f"{item['load'] * 1e3:g} fF" + (f" when {item['when']}" if item["when"] else "")
              + f": {item['sta'] * 1e3:.2f} ps in OpenSTA, {item['ngspice'] * 1e3:.2f} ps in ngspice, "
              f"{item['share']:.2f} of the bound" for item in judged if item["share"] > 1]
    assert not misses, misses
