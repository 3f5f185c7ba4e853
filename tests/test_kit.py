import re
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


# model file digest

def nokit(folder):
    """A small kit: a top file with two sections, a subfolder and one shared file."""
    (folder / "corners").mkdir(parents=True)
    (folder / "top.spice").write_text(
        "* nokit model library\n"
        ".lib tt\n"
        ".LIB corners/tt.spice fast\n"
        "  .inc 'shared.spice'\n"
        ".endl tt\n"
        ".lib ss\n"
        '.include "shared.spice"\n'
        ".endl ss\n")
    (folder / "corners" / "tt.spice").write_text(
        ".lib fast\n"
        ".include ../models/fet.spice\n"
        ".endl fast\n")
    (folder / "models").mkdir()
    (folder / "models" / "fet.spice").write_text(".model nfet nmos level=1 vto=0.4\n")
    (folder / "shared.spice").write_text("* .include missing.spice\n.param corner_factor=1\n")
    return folder / "top.spice"


def test_digest_follows_every_reference(tmp_path):
    # shared.spice is named from both sections and listed once
    top = nokit(tmp_path / "kit")
    digest, files = kit.model_digest(top)
    assert len(digest) == 64
    names = [file.relative_to(tmp_path / "kit").as_posix() for file in files]
    assert names == ["corners/tt.spice", "models/fet.spice", "shared.spice", "top.spice"]


def test_one_byte_in_a_nested_file_changes_the_digest(tmp_path):
    top = nokit(tmp_path / "kit")
    before, _ = kit.model_digest(top)
    fet = tmp_path / "kit" / "models" / "fet.spice"
    fet.write_text(fet.read_text().replace("vto=0.4", "vto=0.5"))
    assert kit.model_digest(top)[0] != before


def test_digest_does_not_depend_on_the_folder(tmp_path):
    first, _ = kit.model_digest(nokit(tmp_path / "one"))
    second, _ = kit.model_digest(nokit(tmp_path / "two" / "deeper"))
    assert first == second


def test_a_section_is_not_a_file(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    digest, files = kit.model_digest(top)
    assert files == [top]


def test_missing_included_file_names_the_line(tmp_path):
    top = nokit(tmp_path)
    (tmp_path / "models" / "fet.spice").unlink()
    with pytest.raises(kit.KitError, match=r"fet\.spice, named in .*tt\.spice line 2"):
        kit.model_digest(top)


def test_missing_model_file_stops_the_run(tmp_path):
    with pytest.raises(kit.KitError, match=r"model file .*nokit\.spice"):
        kit.model_digest(tmp_path / "nokit.spice")


def test_lib_without_a_section_stops_the_run(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".lib a.spice b c\n")
    with pytest.raises(kit.KitError, match="line 1"):
        kit.model_digest(top)


def test_digest_of_the_kit_model_file():
    combined = kit.pdk_root() / "sky130A/libs.tech/combined"
    digest, files = kit.model_digest(combined / "sky130.lib.spice")
    assert re.fullmatch(r"[0-9a-f]{64}", digest)
    assert combined / "continuous" / "models_fet.spice" in files
