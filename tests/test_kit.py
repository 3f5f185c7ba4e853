from pathlib import Path

import pytest

from clvtbench import kit

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "kit_header.lib"


def without(tmp_path, attribute):
    lines = [line for line in HEADER.read_text().split("\n") if not line.strip().startswith(attribute)]
    path = tmp_path / "header.lib"
    path.write_text("\n".join(lines))
    return path


def test_conventions_from_the_header():
    found = kit.conventions(HEADER)
    assert found["input_threshold_pct_rise"] == 50
    assert found["slew_lower_threshold_pct_fall"] == 20
    assert found["slew_upper_threshold_pct_rise"] == 80
    assert found["slew_derate_from_library"] == 1.0
    assert found["time_unit"] == "1ns"
    assert found["capacitive_load_unit"] == (1.0, "pf")


def test_a_cell_attribute_is_not_the_header():
    # the case file sets slew_lower_threshold_pct_rise to 10 inside its cell only
    assert kit.conventions(HEADER)["slew_lower_threshold_pct_rise"] == 20


@pytest.mark.parametrize("attribute", kit.THRESHOLDS + kit.UNITS + ("capacitive_load_unit",))
def test_missing_attribute_stops_the_run(tmp_path, attribute):
    with pytest.raises(kit.KitError, match=attribute):
        kit.conventions(without(tmp_path, attribute))


def test_garbled_value_stops_the_run(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER.read_text().replace("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : one"))
    with pytest.raises(kit.KitError, match="slew_derate_from_library"):
        kit.conventions(path)


def test_other_unit_stops_the_run(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(kit.KitError, match="time_unit is 1ps"):
        kit.conventions(path)


def test_unreadable_file_stops_the_run(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.conventions(tmp_path / "nokit.lib")


def test_the_kit_header_reads():
    found = kit.conventions()
    assert found["output_threshold_pct_fall"] == 50
    assert found["slew_upper_threshold_pct_fall"] == 80


def test_area_from_the_lef():
    assert kit.cell_area("nokit_inv_4", CASES / "lef_sizes.lef") == pytest.approx(6.256)
    assert kit.cell_area("nokit_inv_40", CASES / "lef_sizes.lef") == pytest.approx(24.48)


@pytest.mark.parametrize("cell, message", [("nokit_inv_2", "no macro"), ("nokit_nosize", "no SIZE")])
def test_area_missing(cell, message):
    with pytest.raises(kit.KitError, match=message):
        kit.cell_area(cell, CASES / "lef_sizes.lef")


def test_the_kit_lef_reads():
    assert kit.cell_area("sky130_fd_sc_hd__inv_4") == pytest.approx(2.3 * 2.72)
