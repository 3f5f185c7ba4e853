import csv
import dataclasses

import pytest

from clvtbench import cli, config, kit, session


def fake_results(folder, cells, corners, grid, conventions):
    """Result files whose delays grow with slew and load, for every planned point."""
    configuration = config.configuration()
    for cell in cells:
        plan = session.NldmSession(cell, configuration, corners, grid, conventions, folder).plan()
        with open(folder / f"{cell.name}.csv", "w", newline="") as file:
            writer = csv.DictWriter(file, session.TIMING_FIELDS)
            writer.writeheader()
            for point in plan:
                writer.writerow(dataclasses.asdict(point) | {
                    "kind": "timing", "vdd": 1.8, "temp": 25, "delay": 0.02 + point.slew / 4 + point.load * 3,
                    "transition": 0.01 + point.load * 4, "supply_charge": -1e-14, "input_charge": -2e-15,
                    "start_current": -1e-11, "window": 1.0, "tries": 1, "rss_kb": 1000})
        with open(folder / f"{cell.name}.leakage.csv", "w", newline="") as file:
            writer = csv.DictWriter(file, session.LEAKAGE_FIELDS)
            writer.writeheader()
            for corner in corners:
                for levels in session.input_states(cell.inputs):
                    writer.writerow({"kind": "leakage", "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                                     "state": session.state_name(levels), "supply_current": -1e-12})


@pytest.fixture
def built(tmp_path, monkeypatch):
    cells, corners = config.cells(), config.corners()
    grid, conventions = config.grid(cells), kit.conventions()
    configuration = config.configuration()
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    folder = cli.run_folder(configuration)
    folder.mkdir(parents=True)
    fake_results(folder, cells, corners, grid, conventions)
    return tmp_path, configuration, cells, corners, grid, conventions


def test_every_cell_at_every_corner(built, monkeypatch):
    out, configuration, cells, corners, grid, conventions = built
    monkeypatch.setattr(cli, "left_out", lambda: {})
    assert cli.write_liberty(configuration, cells, corners, grid, conventions) == 0
    for corner in corners:
        text = (out / "liberty" / f"clvtbench__{corner.name}.lib").read_text()
        assert all(f"cell ({cell.name})" in text for cell in cells)
        assert f"run {configuration.run_name}" in text.split("\n")[0]


def test_a_left_out_cell_is_not_written(built, monkeypatch):
    out, configuration, cells, corners, grid, conventions = built
    monkeypatch.setattr(cli, "left_out", lambda: {("sky130_fd_sc_hd__a21oi_1", "tt_100C_1v80"): "delay 7 % off"})
    cli.write_liberty(configuration, cells, corners, grid, conventions)
    assert "sky130_fd_sc_hd__a21oi_1" not in (out / "liberty" / "clvtbench__tt_100C_1v80.lib").read_text()
    assert "cell (sky130_fd_sc_hd__a21oi_1)" in (out / "liberty" / "clvtbench__tt_025C_1v80.lib").read_text()


def test_a_missing_result_file_stops_the_liberty(built):
    out, configuration, cells, corners, grid, conventions = built
    (cli.run_folder(configuration) / "sky130_fd_sc_hd__inv_4.leakage.csv").unlink()
    assert cli.main(["liberty"]) == 1


@pytest.mark.parametrize("text, message", [
    ('[[left_out]]\ncell = "a"\ncorner = "b"\n', "cell, corner and error"),
    ('[[left_out]]\ncell = "a"\ncorner = "b"\nerror = "1 %"\nnote = "x"\n', "cell, corner and error"),
    ("left_out = [", "left_out.toml"),
])
def test_bad_left_out_list(tmp_path, text, message):
    path = tmp_path / "left_out.toml"
    path.write_text(text)
    with pytest.raises(config.ConfigError, match=message):
        cli.left_out(path)


def test_committed_left_out_list_reads():
    assert cli.left_out() == {}


def test_missing_left_out_list(tmp_path):
    with pytest.raises(config.ConfigError):
        cli.left_out(tmp_path / "none.toml")
