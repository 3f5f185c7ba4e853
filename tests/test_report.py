import json
from pathlib import Path

import pytest

from clvtbench import report

CASES = Path(__file__).parent / "cases"
CORNERS = [{"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0, "kit_reference": "nokit_tt"},
           {"name": "tt_095C_1v50", "vdd": 1.5, "temp": 95.0, "kit_reference": ""}]


def load(name):
    return json.loads((CASES / name).read_text())


def test_report_of_each_corner(tmp_path):
    text = report.write(CASES / "run_summary.json", CASES / "signoff_report.json", CORNERS, tmp_path / "out.md")
    assert "| tt_025C_1v80 | 1.80 V | 25 C | 6.2 % | 4 | 3 |" in text
    assert "| tt_095C_1v50 | 1.50 V | 95 C | no kit table | 3 | 3 |" in text
    # 1.5 ps over 50 ps is 60 % of the 2.5 ps bound; 10 ps against the slower state's 11 ps is half of 2 ps
    assert "| tt_025C_1v80 | nokit_inv/tt_025C_1v80/slew/A-Y/fall/between | 60% |" in text
    assert "| tt_095C_1v50 | nokit_inv/tt_095C_1v50/delay/A-Y/rise/between | 50% |" in text
    # 8 s of 80 s went to the model file, and 72 s over 391 simulations is 184 ms each
    assert "| nokit_inv | tt | 391 | 80.0 s | 8.0 s | 10.0% | 184 ms | 0 | 78 MB |" in text
    assert "run reference-000000000000-111111111111, finished 2026-01-01T12:00:00" in text
    assert "digest 111111111111aaaa" in text and "the 194 files it includes" in text


def test_the_report_makes_its_folders(tmp_path):
    out = tmp_path / "signoff" / "cells" / "report.md"
    text = report.write(CASES / "run_summary.json", CASES / "signoff_report.json", CORNERS, out)
    assert out.read_text() == text


def test_a_summary_without_its_model_digest_fails():
    run = load("run_summary.json")
    del run["models"]
    with pytest.raises(report.ReportError, match="the run summary has no models"):
        report.render(run, load("signoff_report.json"), CORNERS)


def test_missing_kit_median_fails():
    signoff = load("signoff_report.json")
    del signoff["figures"]["kit_median_error_tt_025C_1v80_plain_pct"]
    with pytest.raises(report.ReportError, match="no kit_median_error_tt_025C_1v80_plain_pct"):
        report.render(load("run_summary.json"), signoff, CORNERS)


def test_corner_without_arcs_fails():
    signoff = load("signoff_report.json")
    signoff["checks"]["arcs"]["items"] = signoff["checks"]["arcs"]["items"][:2]
    with pytest.raises(report.ReportError, match="no arc at tt_095C_1v50"):
        report.render(load("run_summary.json"), signoff, CORNERS)


def test_uncompared_corner_needs_a_reason():
    signoff = load("signoff_report.json")
    signoff["checks"]["reference"]["notes"] = []
    with pytest.raises(report.ReportError, match="neither compares tt_095C_1v50"):
        report.render(load("run_summary.json"), signoff, CORNERS)


def test_missing_section_fails():
    signoff = load("signoff_report.json")
    del signoff["checks"]["reference"]
    with pytest.raises(report.ReportError, match="no 'reference'"):
        report.render(load("run_summary.json"), signoff, CORNERS)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text('{"checks": ')
    with pytest.raises(report.ReportError, match="not JSON"):
        report.write(CASES / "run_summary.json", garbled, CORNERS, tmp_path / "out.md")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.write(tmp_path / "none.json", CASES / "signoff_report.json", CORNERS, tmp_path / "out.md")


def between_share(measure, key, value):
    """The worst between-point share at tt_095C_1v50 with one rise item of measure changed and the other measure's
    items taken out."""
    signoff = load("signoff_report.json")
    items = signoff["checks"]["arcs"]["items"]
    next(item for item in items if item["name"] == f"nokit_inv/tt_095C_1v50/{measure}/A-Y/rise/between")[key] = value
    other = "slew" if measure == "delay" else "delay"
    signoff["checks"]["arcs"]["items"] = [item for item in items if f"tt_095C_1v50/{other}" not in item["name"]]
    return report.between_points(signoff, CORNERS)["tt_095C_1v50"][0]


@pytest.mark.parametrize("values, share", [([9.0, 11.0], 0.5), ([11.0, 9.0], 0.5), ([10.5, 9.0], 0.25)])
def test_a_delay_between_points_is_taken_against_the_slowest_state(values, share):
    assert between_share("delay", "ngspice_ps", values) == pytest.approx(share)


@pytest.mark.parametrize("table, share", [(21.0, 0.0), (20.0, 0.25), (23.0, 0.5)])
def test_a_slew_between_points_is_taken_against_the_nearer_end(table, share):
    assert between_share("slew", "table_ps", table) == pytest.approx(share)


def test_a_garbled_between_item_fails():
    signoff = load("signoff_report.json")
    next(item for item in signoff["checks"]["arcs"]["items"] if item["name"].endswith("between"))["ngspice_ps"] = []
    with pytest.raises(report.ReportError, match="between-point items cannot be read"):
        report.between_points(signoff, CORNERS)


def test_a_corner_without_a_between_item_fails():
    signoff = load("signoff_report.json")
    signoff["checks"]["arcs"]["items"] = [item for item in signoff["checks"]["arcs"]["items"]
                                          if "tt_095C_1v50" not in item["name"] or "between" not in item["name"]]
    with pytest.raises(report.ReportError, match="no item between grid points at tt_095C_1v50"):
        report.between_points(signoff, CORNERS)


def test_a_corner_compared_entry_by_entry(tmp_path):
    compared = [("nokit_corner", CASES / "kitcompare" / "entries.csv", CASES / "kitcompare" / "nokit.lib",
                 tmp_path / "out-nokit_corner.png")]
    text = report.write(CASES / "run_summary.json", CASES / "signoff_report.json", CORNERS, tmp_path / "out.md", compared)
    assert "## Kit comparison, nokit_corner" in text and "![Error histograms per cell, nokit_corner](out-nokit_corner.png)" in text
    assert (tmp_path / "out-nokit_corner.png").read_bytes().startswith(b"\x89PNG")
    assert text.index("## Kit comparison") < text.index("## Sessions")


def test_a_missing_comparison_fails(tmp_path):
    compared = [("nokit_corner", tmp_path / "none.csv", CASES / "kitcompare" / "nokit.lib", tmp_path / "out.png")]
    with pytest.raises(report.ReportError, match="kit comparison at nokit_corner"):
        report.write(CASES / "run_summary.json", CASES / "signoff_report.json", CORNERS, tmp_path / "out.md", compared)


# the check between index points

CHECK = {"key": "reference-000000000000-222222222222-between", "finished": "2026-01-02T12:00:00",
         "fractions": [0.25, 0.5, 0.75], "workers": 8, "wall_seconds": 1800.0,
         "sessions": [{"simulations": 1000}, {"simulations": 234}]}


def judged(share, cell="nokit_inv", slew=0.1, load=0.0145):
    return {"cell": cell, "pin": "A", "when": "", "kind": "cell_fall", "slew": slew, "load": load, "vdd": 1.8,
            "temp": 25.0, "sta": 0.04539, "ngspice": 0.05056, "share": share}


@pytest.mark.parametrize("order", [(0.4, 2.05), (2.05, 0.4)])
def test_the_worst_value_between_index_points_in_either_order(order):
    found = {"tt_025C_1v80": [judged(order[0], slew=0.2), judged(order[1], slew=1.5)],
             "tt_095C_1v50": [judged(0.3), judged(0.2, cell="nokit_nand")],
             "nokit_use": [judged(0.6) | {"vdd": 1.51, "temp": 103.0}]}
    lines = report.between_lines(CHECK, found, CORNERS)
    text = "\n".join(lines)
    assert "1,234 simulations in 30.0 min on 8 workers" in text and "at 0.25, 0.5, 0.75 of every interval" in text
    slew = 1.5 if order[1] == 2.05 else 0.2
    assert (f"| tt_025C_1v80 | 2 | 1 | 205% | nokit_inv A cell_fall at {slew:g} ns and 14.5 fF, 1.80 V and 25 C "
            "(45.39 ps in the Liberty, 50.56 ps in ngspice) |") in text
    assert "| tt_095C_1v50 | 2 | 0 | 30% |" in text
    assert "| nokit_use | 1 | 0 | 60% | nokit_inv A cell_fall at 0.1 ns and 14.5 fF, 1.51 V and 103 C" in text
    assert "| cell | tt_025C_1v80 | tt_095C_1v50 | nokit_use |" in text
    assert "| nokit_inv | 205% | 30% | 60% |" in text and "| nokit_nand | left out | 20% | left out |" in text


def test_a_corner_the_check_did_not_judge_fails():
    with pytest.raises(report.ReportError, match="judged nothing at tt_095C_1v50"):
        report.between_lines(CHECK, {"tt_025C_1v80": [judged(0.4)]}, CORNERS)


def test_a_check_summary_without_its_fractions_fails():
    with pytest.raises(report.ReportError, match="has no fractions"):
        report.between_lines({key: value for key, value in CHECK.items() if key != "fractions"},
                             {"tt_025C_1v80": [judged(0.4)], "tt_095C_1v50": [judged(0.4)]}, CORNERS)


def test_the_index_of_each_cell():
    lines = report.index_lines({"nokit_inv": ((0.01, 0.13, 1.5), (0.0005, 0.0145, 0.56), (0.13,), (0.0145,)),
                                "nokit_nand": ((0.01, 1.5), (0.0005, 0.1), (), ())})
    assert "| nokit_inv | 3 | 3 | 0.13 | 14.5 |" in lines and "| nokit_nand | 2 | 2 | none | none |" in lines


def test_a_use_case_base_corner_is_read_where_signoff_judged_its_tables():
    signoff = json.loads((CASES / "signoff_report.json").read_text().replace("tt_095C_1v50", "nokit_use"))
    corners = [CORNERS[0], CORNERS[1] | {"use_case": "nokit_use"}]
    text = report.render(load("run_summary.json"), signoff, corners)
    assert "| tt_095C_1v50, judged as nokit_use | 1.50 V | 95 C | no kit table | 3 | 3 |" in text
    assert "| tt_095C_1v50 | nokit_inv/nokit_use/delay/A-Y/rise/between | 50% |" in text
    with pytest.raises(report.ReportError, match="judged no arc at nokit_other"):
        report.render(load("run_summary.json"), signoff, [CORNERS[0], CORNERS[1] | {"use_case": "nokit_other"}])
