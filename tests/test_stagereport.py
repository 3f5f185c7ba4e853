import json

import pytest

from clvtbench import cli, inversion, sweep
from test_sweep_command import INV_4, build, fresh, sample_job, sample_sweep  # noqa: F401 (build is a fixture)

LADDERS = ["l200", "l200c", "l900", "l900c"]
# slopes of an inverting fake table at the grid supplies either side of its turn, in ns/C
TURN_SLOPES = (-2e-5, 3e-5)


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "tmp"
    folder.mkdir()
    return folder / "stages.md"


def stages_report(build, out):
    return cli.main(["stages-report", "--sample", "--build", str(build), "--out", str(out)])


def section(text, heading):
    lines = text.splitlines()
    start = lines.index(heading) + 1
    end = next((number for number, line in enumerate(lines[start:], start) if line.startswith("## ")), len(lines))
    return lines[start:end]


def table_rows(lines):
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]


def inversion_table(text):
    """(header, {(cell, pin, input edge, side state shown): {ladder: text}})."""
    header, _, *rows = table_rows(section(text, "## Inversion voltages"))
    found = {(row[0], row[1], row[3], row[2]): dict(zip(header[5:], row[5:])) for row in rows}
    assert len(found) == len(rows), "a row appears twice"
    return header, found


def only(found, cell, pin, edge, side=None):
    """The row of one cell, pin and input edge, and side state where one is given."""
    keys = [key for key in found if key[:3] == (cell, pin, edge) and side in (None, key[3])]
    assert len(keys) == 1, keys
    return found[keys[0]]


def test_the_report_of_the_sample(build, out, capsys):
    assert sample_sweep(build) == 0
    capsys.readouterr()
    assert stages_report(build, out) == 0
    job, _ = sample_job(build)
    text = out.read_text()
    assert f" from run {job.key} (build/runs/{job.key})." in text
    assert sorted(path.name for path in out.parent.iterdir()) == [f"stages-{ladder}.png" for ladder in LADDERS] + [
        "stages.md"]
    assert all((out.parent / f"stages-{ladder}.png").read_bytes()[:4] == b"\x89PNG" for ladder in LADDERS)
    assert capsys.readouterr().out.endswith(f" from run {job.key}\n")

    # one row for inv_4 A and five for the arcs and side states of a21oi_1, each with two input edges
    header, found = inversion_table(text)
    assert header == ["cell", "pin", "side state", "input edge", "output edge", *LADDERS]
    assert len(found) == 12

    # the slope runs straight from -0.02 ps/C at 1.10 V to +0.03 ps/C at 1.15 V
    voltage = inversion.interpolate(1.10, 1.15, *TURN_SLOPES)
    assert f"{voltage:.3f}" == "1.120"
    turning = f"{voltage:.3f} V (1.10 to 1.15 V, -0.02 / +0.03 ps/C)"
    assert only(found, "inv_4", "A", "rise", "none") == dict.fromkeys(LADDERS, turning)
    assert only(found, "inv_4", "A", "fall") == dict.fromkeys(LADDERS, "slower when hot")
    assert only(found, "a21oi_1", "B1", "fall", "A1=0 A2=0") == {"l200": turning} | dict.fromkeys(LADDERS[1:],
                                                                                                   "not run")
    assert only(found, "a21oi_1", "A1", "fall") == {"l200": "slower when cold"} | dict.fromkeys(LADDERS[1:], "not run")
    assert ("Of 18 stage tables, 10 invert (10 crossings), 4 are slower when cold at every supply and 4 slower when "
            "hot at every supply.") in text

    assert section(text, "## Fresh decks either side")[1].startswith("This run holds no check by fresh decks.")

    # the sample holds the inv_4 example but not the a21oi_1 one, which is on l900c
    examples = section(text, "## Two stage tables")
    assert "### inv_4 A rise, output fall, on l200" in examples
    assert "The run holds no a21oi_1 B1 fall on l900c." in examples


def test_the_report_lists_the_crossings_that_disagree(build, out, monkeypatch):
    monkeypatch.setattr(sweep, "fresh_delay", fresh(wrong=lambda table: table.ladder == "l900"))
    assert sample_sweep(build, "--check-inversions") == 1
    assert stages_report(build, out) == 0
    text = out.read_text()

    checks = section(text, "## Fresh decks either side")
    assert " 10 crossings were checked and 1 disagree." in checks[1]
    header, _, *rows = table_rows(checks)
    assert header[:2] == ["stage", "inversion voltage"] and len(rows) == 1
    assert rows[0][0] == "inv_4 A rise on l900"
    assert rows[0][1:3] == ["1.120 V", "-0.02 / +0.03 ps/C"]

    _, found = inversion_table(text)
    flagged = [(key, ladder) for key, by in found.items() for ladder, cell in by.items() if "disagree" in cell]
    assert [(key[:3], ladder) for key, ladder in flagged] == [(("inv_4", "A", "rise"), "l900")]


def test_a_stored_check_of_no_crossing_fails(build, out, capsys, monkeypatch):
    monkeypatch.setattr(sweep, "fresh_delay", fresh())
    assert sample_sweep(build, "--check-inversions") == 0
    job, _ = sample_job(build)
    path = job.folder / sweep.CHECKS
    stored = json.loads(path.read_text())
    assert stored["checked"][0]["cell"] == INV_4 and stored["checked"][0]["ladder"] == "l200"
    stored["checked"][0]["voltage"] += 0.01
    path.write_text(json.dumps(stored))
    capsys.readouterr()

    assert stages_report(build, out) == 1
    assert capsys.readouterr().err == (f"error: {INV_4} A rise on l200: a check at 1.1300 V matches no crossing of the "
                                       "run; run `clvtbench sweep --check-inversions` again\n")
    assert list(out.parent.iterdir()) == []
