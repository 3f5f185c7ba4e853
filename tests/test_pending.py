import pytest

from clvtbench import pending

PASSING = "stages:spec:power  Internal power tables wait for the energy measures."


def write(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = pending.main([str(path)])
    return status, capsys.readouterr().out


def test_committed_list_passes(capsys):
    found = pending.rows(pending.PENDING)
    assert found
    assert pending.problems(found) == []

    status, out = run(pending.PENDING, capsys)
    assert status == 0
    assert f"pending rows: {len(found)}," in out


@pytest.mark.parametrize("key", [
    "stages:reference",
    "stages:arcs:delay/sky130_fd_sc_hd__a21oi_1/B1",
    "stages:spec:unseen_points",
    "stages:spec:kit_median_ss_100C_1v40",
    "wires:spec:playback_l900",
    "wires:spec:timed_path_l200c",
    "stages:spec",
])
def test_gate_fails(tmp_path, capsys, key):
    path = write(tmp_path, f"{key}  Not met yet.")
    assert pending.problems(pending.rows(path))

    status, out = run(path, capsys)
    assert status == 1
    assert key in out


def test_other_spec_row_passes(tmp_path, capsys):
    path = write(tmp_path, "# comment", "", PASSING)
    assert pending.rows(path) == [("stages:spec:power", "Internal power tables wait for the energy measures.")]

    status, out = run(path, capsys)
    assert status == 0
    assert "stages:spec:power" in out


def test_unbuilt_never_fails(tmp_path):
    path = write(tmp_path, "unbuilt:arcs:mux2i_s  The non-unate S arc of mux2i_1.")
    assert pending.problems(pending.rows(path)) == []


@pytest.mark.parametrize("order", [("stages:reference", "pass"), ("pass", "stages:reference")])
def test_gate_reported_either_side_of_passing_row(tmp_path, capsys, order):
    lines = [PASSING if entry == "pass" else f"{entry}  Median not met." for entry in order]
    path = write(tmp_path, *lines)
    assert len(pending.problems(pending.rows(path))) == 1

    status, out = run(path, capsys)
    assert status == 1
    assert "stages:reference" in out


def test_every_gate_reported(tmp_path, capsys):
    path = write(tmp_path, "stages:reference  Median not met.", PASSING, "stages:spec:unseen_points  Not met.")
    messages = pending.problems(pending.rows(path))
    assert len(messages) == 2
    assert "stages:reference" in messages[0] and "stages:spec:unseen_points" in messages[1]

    status, out = run(path, capsys)
    assert status == 1
    assert "accuracy gates among them: 2," in out


@pytest.mark.parametrize("line", [
    "stages:spec:power Internal power with one space.",
    "stages:spec:power",
    "stages:spec:power  ",
    "stages::power  Empty check field.",
    "stages:spec:  Empty item field.",
    "stages  No check field.",
    "stages:spec:  power  Space inside the key.",
    "  stages:spec:power  Indented row.",
    "stages:spec:power  --",
])
def test_garbled_row_fails(tmp_path, capsys, line):
    path = write(tmp_path, PASSING, line)
    with pytest.raises(ValueError, match=":2:"):
        pending.rows(path)

    status, out = run(path, capsys)
    assert status == 1
    assert "FAIL" in out


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(tmp_path / "pending", capsys)
    assert status == 1
    assert "no pending list" in out
