import json
import re
from pathlib import Path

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
    "stages:spec:between_tt_025C_1v80",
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


# known omissions

CASES = Path(__file__).parent / "cases"
INV_4 = "sky130_fd_sc_hd__inv_4"
PRESENT = f"stages:liberty:{INV_4}/hot_low_supply/present  inv_4 misses the unseen-point gate at hot_low_supply."
OMISSION = f"""
[[omission]]
use_case = "hot_low_supply"
cell = "{INV_4}"
arc = "A cell_fall"
error = "112 % of the bound at 1.48 V and 87 C"
"""
COLD_OMISSION = OMISSION.replace("hot_low_supply", "cold_nominal")
COLD_PRESENT = PRESENT.replace("hot_low_supply", "cold_nominal")


def omissions_file(tmp_path, text=OMISSION):
    path = tmp_path / "known_omissions.toml"
    path.write_text(text)
    return path


def test_committed_omissions_are_empty():
    assert pending.known_omissions() == {}


def test_omissions_are_returned(tmp_path):
    assert pending.known_omissions(omissions_file(tmp_path, OMISSION + COLD_OMISSION)) == {
        ("hot_low_supply", INV_4): ("A cell_fall", "112 % of the bound at 1.48 V and 87 C"),
        ("cold_nominal", INV_4): ("A cell_fall", "112 % of the bound at 1.48 V and 87 C")}


@pytest.mark.parametrize("text, message", [
    (OMISSION.replace('arc = "A cell_fall"\n', ""), "omission number 1 must have use_case, cell, arc and error"),
    (OMISSION + 'run = "nokit"\n', "omission number 1 must have use_case, cell, arc and error"),
    (OMISSION.replace('cell = "sky130_fd_sc_hd__inv_4"', 'cell = ""'), "omission number 1 must have"),
    (OMISSION + OMISSION, f"{INV_4} in hot_low_supply is listed twice"),
    ("omission = 1\n", "omission must be a list of tables"),
    (OMISSION + "[omissions]\n", "unknown key omissions"),
    (OMISSION.replace("[[omission]]", "[[omission]"), "known_omissions.toml: "),
], ids=["missing key", "extra key", "empty string", "twice", "not a list", "unknown table", "garbled"])
def test_a_bad_omission_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        pending.known_omissions(omissions_file(tmp_path, text))


def test_a_missing_omissions_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read .*known_omissions.toml: No such file"):
        pending.known_omissions(tmp_path / "known_omissions.toml")


# left-out cells in the pending list

def omitted(tmp_path, *lines, text=OMISSION):
    return pending.omission_problems(pending.rows(write(tmp_path, *lines)),
                                     pending.known_omissions(omissions_file(tmp_path, text)))


def test_a_row_with_its_omission_passes(tmp_path):
    assert omitted(tmp_path, PASSING, PRESENT) == []


def test_a_row_without_an_omission_fails(tmp_path):
    assert omitted(tmp_path, PRESENT, text="") == [
        f"stages:liberty:{INV_4}/hot_low_supply/present: no known omission of {INV_4} in hot_low_supply"]


def test_an_omission_without_a_row_fails(tmp_path):
    assert omitted(tmp_path, PASSING) == [
        f"known omission of {INV_4} in hot_low_supply (A cell_fall) has no pending row "
        f"NAME:liberty:{INV_4}/hot_low_supply/present"]


@pytest.mark.parametrize("order", [(OMISSION, COLD_OMISSION), (COLD_OMISSION, OMISSION)])
def test_each_use_case_needs_its_own_row(tmp_path, order):
    messages = omitted(tmp_path, COLD_PRESENT, text="".join(order))
    assert len(messages) == 1 and "known omission of sky130_fd_sc_hd__inv_4 in hot_low_supply" in messages[0]


def test_a_present_item_under_another_check_is_no_row(tmp_path):
    assert len(omitted(tmp_path, PRESENT.replace(":liberty:", ":spec:"))) == 1


def run_with(tmp_path, capsys, lines, text=OMISSION, report=None):
    arguments = [str(write(tmp_path, *lines)), "--omissions", str(omissions_file(tmp_path, text))]
    if report is not None:
        arguments += ["--signoff", str(report)]
    status = pending.main(arguments)
    return status, capsys.readouterr().out


@pytest.mark.parametrize("lines, text, status", [
    ((PASSING, PRESENT), OMISSION, 0),
    ((PASSING, PRESENT), "", 1),
    ((PASSING,), OMISSION, 1),
], ids=["matched", "no omission", "no row"])
def test_main_on_left_out_cells(tmp_path, capsys, lines, text, status):
    returned, out = run_with(tmp_path, capsys, lines, text)
    assert returned == status
    assert f"or the reverse: {status}, {'FAIL' if status else 'ok'}" in out


@pytest.mark.parametrize("text", ["[[omission]\n", OMISSION + OMISSION])
def test_main_fails_on_a_bad_omissions_file(tmp_path, capsys, text):
    status, out = run_with(tmp_path, capsys, (PASSING,), text)
    assert status == 1
    assert out.startswith("FAIL ") and "known_omissions.toml" in out


def test_main_fails_without_the_omissions_file(tmp_path, capsys):
    status = pending.main([str(write(tmp_path, PASSING)), "--omissions", str(tmp_path / "none.toml")])
    assert status == 1
    assert "FAIL cannot read" in capsys.readouterr().out


# signoff's OPEN verdict

def open_report():
    return json.loads((CASES / "signoff_open.json").read_text())


def report_file(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    return path


def opened(tmp_path, report, text=OMISSION):
    return pending.open_problems(report_file(tmp_path, report), pending.known_omissions(omissions_file(tmp_path, text)))


def with_arcs_item(status):
    report = open_report()
    report["checks"]["arcs"] = {"status": status, "items": [
        {"name": "sky130_fd_sc_hd__a21oi_1/hot_low_supply/delay/B1-Y/fall", "status": status, "text": ""}]}
    return report


def with_verdict(verdict):
    return open_report() | {"verdict": verdict}


def without_pending():
    report = open_report()
    del report["checks"]["liberty"]["items"][0]["pending"]
    return report


def under_arcs():
    report = open_report()
    report["checks"]["arcs"] = report["checks"].pop("liberty")
    return report


def test_a_pass_report_passes(tmp_path):
    assert opened(tmp_path, {"verdict": "PASS", "checks": {}}) == []


def test_an_open_report_of_known_omissions_passes(tmp_path):
    assert opened(tmp_path, open_report()) == []
    assert opened(tmp_path, with_arcs_item("pass")) == []


BOTH = OMISSION + COLD_OMISSION
# report, known omissions, pending rows, and the message of the item not accepted
FAILING_REPORTS = [
    (with_arcs_item("fail"), OMISSION, (PRESENT,),
     "arcs sky130_fd_sc_hd__a21oi_1/hot_low_supply/delay/B1-Y/fall: fail, and not a left-out cell's pending liberty "
     "item"),
    (open_report(), "", (), f"{INV_4} is left out of hot_low_supply but is no known omission"),
    (open_report(), BOTH, (PRESENT, COLD_PRESENT),
     f"known omission of {INV_4} in cold_nominal (A cell_fall) is not open in the signoff report"),
    (without_pending(), "", (), "not a left-out cell's pending liberty item"),
    (under_arcs(), "", (), "not a left-out cell's pending liberty item"),
    (with_verdict("FAIL"), OMISSION, (PRESENT,), "signoff ended FAIL, which CI never accepts"),
    (with_verdict("PARTIAL"), OMISSION, (PRESENT,), "signoff ended PARTIAL, which CI never accepts"),
    ('{"verdict": "OPEN", "checks": {', OMISSION, (PRESENT,), "cannot read the signoff report"),
    ('{"checks": {}}', OMISSION, (PRESENT,), "cannot read the signoff report"),
]
FAILING_IDS = ["other item", "no omission", "omission not open", "not pending", "other check", "FAIL", "PARTIAL",
               "garbled", "no verdict"]


@pytest.mark.parametrize("report, text, lines, message", FAILING_REPORTS, ids=FAILING_IDS)
def test_an_open_report_that_may_not_stand(tmp_path, report, text, lines, message):
    messages = opened(tmp_path, report, text)
    assert len(messages) == 1 and message in messages[0]


def test_an_item_not_pending_matches_no_omission(tmp_path):
    messages = opened(tmp_path, without_pending())
    assert len(messages) == 2
    assert "not a left-out cell's pending liberty item" in messages[0]
    assert f"known omission of {INV_4} in hot_low_supply (A cell_fall) is not open" in messages[1]


def test_a_missing_report_fails():
    messages = pending.open_problems(CASES / "none.json", {})
    assert len(messages) == 1 and "none.json: cannot read the signoff report" in messages[0]


def test_main_accepts_an_open_report_of_known_omissions(tmp_path, capsys):
    status, out = run_with(tmp_path, capsys, (PASSING, PRESENT), report=report_file(tmp_path, open_report()))
    assert status == 0
    assert out.rstrip().endswith("signoff report items not accepted: 0, ok")


@pytest.mark.parametrize("report, text, lines, message", FAILING_REPORTS, ids=FAILING_IDS)
def test_main_fails_on_an_open_report_that_may_not_stand(tmp_path, capsys, report, text, lines, message):
    status, out = run_with(tmp_path, capsys, (PASSING, *lines), text, report_file(tmp_path, report))
    assert status == 1
    assert "or the reverse: 0, signoff report items not accepted: 1, FAIL" in out
    assert message in out


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    status, out = run_with(tmp_path, capsys, (PASSING, PRESENT), report=tmp_path / "none.json")
    assert status == 1
    assert "signoff report items not accepted: 1, FAIL" in out
