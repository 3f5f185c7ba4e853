import types

import pytest

from clvtbench import runner, usecase, windows
from clvtbench.config import Corner

HOT = usecase.UseCase("hot_low_supply", Corner("tt_095C_1v50", "tt", 1.5, 95.0, use_case="hot_low_supply"),
                      usecase.Written(20, 8, 0.175, "nokit-window-study"))
INV = "sky130_fd_sc_hd__inv_4"
A21OI = "sky130_fd_sc_hd__a21oi_1"


def miss(cell, share, pin="A", when=""):
    return {"cell": cell, "pin": pin, "when": when, "kind": "cell_fall", "slew": 0.175178, "load": 0.56, "vdd": 1.51,
            "temp": 103.0, "sta": 1.0, "ngspice": 1.2, "share": share}


def command(tmp_path, monkeypatch, misses, known):
    """write_use_cases with the fit and the gate replaced by a result that holds the given misses."""
    job = types.SimpleNamespace(build=tmp_path, key="nokit-run-use-cases", library_folder=tmp_path / "liberty")
    nldm = types.SimpleNamespace(finished=lambda: (None, None), folder=None)
    path = tmp_path / "runs" / job.key
    path.mkdir(parents=True)
    monkeypatch.setattr(runner, "library_inputs", lambda nldm: ({}, {}))
    monkeypatch.setattr(runner, "read_results", lambda nldm, folder: {})
    monkeypatch.setattr(windows, "known_omissions", lambda: known)
    library = types.SimpleNamespace(cells=[])
    monkeypatch.setattr(windows, "fit_and_judge",
                        lambda *arguments: ({"misses": misses, "left_out": sorted({m["cell"] for m in misses})},
                                            library))
    return windows.write_use_cases(job, [HOT], nldm, path, jobs=1)


def test_no_miss_passes(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch, [], {}) == 0
    assert "error" not in capsys.readouterr().err


def test_a_listed_miss_passes_and_its_cell_is_named(tmp_path, monkeypatch, capsys):
    known = {("hot_low_supply", INV): ("A cell_fall", "120 % of the bound")}
    assert command(tmp_path, monkeypatch, [miss(INV, 1.2)], known) == 0
    assert f"hot_low_supply: {INV} left out, A cell_fall at 120 % of the bound" in capsys.readouterr().out


def test_a_miss_not_listed_fails(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch, [miss(A21OI, 1.0001)], {}) == 1
    assert "which configs/known_omissions.toml does not list" in capsys.readouterr().err


def test_a_listed_cell_that_meets_the_bound_fails(tmp_path, monkeypatch, capsys):
    known = {("hot_low_supply", INV): ("A cell_fall", "120 % of the bound")}
    assert command(tmp_path, monkeypatch, [], known) == 1
    assert f"{INV} is a known omission (A cell_fall, 120 % of the bound) but met the bound" in capsys.readouterr().err


def test_a_listing_of_another_use_case_does_not_cover_the_miss(tmp_path, monkeypatch, capsys):
    known = {("cold_nominal", INV): ("A cell_fall", "120 % of the bound")}
    assert command(tmp_path, monkeypatch, [miss(INV, 1.2)], known) == 1


@pytest.mark.parametrize("order", [(1.5, 1.1), (1.1, 1.5)])
def test_the_worst_miss_of_a_cell_is_named(tmp_path, monkeypatch, capsys, order):
    known = {("hot_low_supply", INV): ("A cell_fall", "150 % of the bound")}
    assert command(tmp_path, monkeypatch, [miss(INV, share) for share in order], known) == 0
    assert "at 150 % of the bound" in capsys.readouterr().out


@pytest.mark.parametrize("order", [(1.5, 1.1), (1.1, 1.5)])
def test_a_conditional_group_names_its_when(tmp_path, monkeypatch, capsys, order):
    known = {("hot_low_supply", A21OI): ("B1 when !A1&!A2 cell_fall", "150 % of the bound")}
    misses = [miss(A21OI, order[0], "B1", "!A1&!A2"), miss(A21OI, order[1], "B1")]
    assert command(tmp_path, monkeypatch, misses, known) == 0
    named = "B1 when !A1&!A2 cell_fall at 150 %" if order[0] > order[1] else "B1 cell_fall at 150 %"
    assert f"hot_low_supply: {A21OI} left out, {named} of the bound" in capsys.readouterr().out


def test_the_gate_is_written_into_the_run(tmp_path, monkeypatch):
    command(tmp_path, monkeypatch, [], {})
    assert (tmp_path / "runs" / "nokit-run-use-cases" / windows.GATE).is_file()
    assert not (tmp_path / "runs" / "nokit-run-use-cases.lock").exists()
