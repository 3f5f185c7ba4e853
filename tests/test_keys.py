import shutil
import stat

import pytest

from clvtbench import config, keys, session

CONVENTIONS = {"input_threshold_pct_rise": 50.0, "slew_derate_from_library": 1.0}
VERSION = "ngspice-45 : Circuit level simulation program"
LAYERS = {"met1": ("sky130_fd_pr__res_generic_m1", 3.179e-3, 3.094e-7, 30.0)}
NLDM_LIKE = ("nldm", "max-load", "step-study")


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of every file that some kind of run keys."""
    root = tmp_path_factory.mktemp("tree")
    for name in (keys.SOURCE, "cells", "decks", "configs"):
        shutil.copytree(config.ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def digest(kind, root, version=VERSION, layers=LAYERS, conventions=CONVENTIONS):
    kind = keys.KINDS[kind]
    return keys.digest(keys.inputs(kind, conventions, version, layers if kind.ladders else None, root))


class Edited:
    """A file of the tree with other text for the length of a with block."""

    def __init__(self, path, change):
        self.path, self.change = path, change

    def __enter__(self):
        self.text = self.path.read_text(encoding="latin-1")
        self.path.write_text(self.change(self.text), encoding="latin-1")

    def __exit__(self, *exception):
        self.path.write_text(self.text, encoding="latin-1")


def changed_content(name):
    """A change that every reader of the file sees: a new key in a configuration file, another last byte elsewhere."""
    if name.endswith(".toml"):
        # at the top, where it is a key of the file and not of its last table
        return lambda text: "nokit_added = 1\n" + text
    return lambda text: text[:-1] + chr(ord(text[-1]) ^ 1)


def test_the_digest_of_a_copy_is_the_tree_own(tree):
    for kind in keys.KINDS:
        assert digest(kind, tree) == digest(kind, config.ROOT)


@pytest.mark.parametrize("kind", keys.KINDS)
def test_every_keyed_file_moves_the_key(tree, kind):
    items = keys.inputs(keys.KINDS[kind], CONVENTIONS, VERSION, LAYERS, tree)
    files = [name for name in items if (tree / name).is_file()]
    assert {"src/clvtbench/session.py", "src/clvtbench/runner.py", "cells/sky130_fd_sc_hd__inv_4.spice",
            "configs/cells.toml"} <= set(files)
    assert set(keys.KINDS[kind].decks + keys.KINDS[kind].configs) <= set(files)
    before = digest(kind, tree)
    for name in files:
        with Edited(tree / name, changed_content(name)):
            assert digest(kind, tree) != before, name
    assert digest(kind, tree) == before


@pytest.mark.parametrize("kind", keys.KINDS)
def test_the_simulator_conventions_and_step_share_move_the_key(tree, kind, monkeypatch):
    before = digest(kind, tree)
    assert digest(kind, tree, version="ngspice-46 : Circuit level simulation program") != before
    assert digest(kind, tree, conventions=CONVENTIONS | {"slew_derate_from_library": 0.5}) != before
    monkeypatch.setattr(session, "STEP_FRACTION", session.STEP_FRACTION / 2)
    assert digest(kind, tree) != before


def test_a_resistor_coefficient_moves_the_wires_key_alone(tree):
    changed = {"met1": ("sky130_fd_pr__res_generic_m1", 3.18e-3, 3.094e-7, 30.0)}
    assert digest("wires", tree, layers=changed) != digest("wires", tree)
    assert digest("wires", tree, layers={"met1": LAYERS["met1"][:1] + (None, None, None)}) != digest("wires", tree)
    for kind in NLDM_LIKE:
        assert digest(kind, tree, layers=changed) == digest(kind, tree)


def test_the_wires_key_needs_the_layer_coefficients(tree):
    with pytest.raises(keys.RunKeyError, match="coefficients of every layer"):
        keys.inputs(keys.KINDS["wires"], CONVENTIONS, VERSION, None, tree)


@pytest.mark.parametrize("kind", keys.KINDS)
def test_a_comment_leaves_every_key_alone(tree, kind):
    before = digest(kind, tree)
    for name in keys.KINDS[kind].configs:
        with Edited(tree / name, lambda text: "# nokit comment\n" + text.replace("\n\n", "\n\n# nokit\n", 1)):
            assert digest(kind, tree) == before, name


def moved_grid(text):
    """cells.toml with its [grid] table moved to the end of the file."""
    start = text.index("[grid]")
    end = text.index("[cell.")
    return text[:start] + text[end:] + "\n" + text[start:end]


def moved_layer(text):
    """ladders.toml with its [layer.met1] table moved ahead of the ladders."""
    start = text.index("[layer.met1]")
    first = text.index("[ladder.")
    return text[:first] + text[start:] + "\n" + text[first:start]


@pytest.mark.parametrize("kind", keys.KINDS)
def test_a_moved_table_leaves_the_key_alone(tree, kind):
    before = digest(kind, tree)
    with Edited(tree / "configs" / "cells.toml", moved_grid):
        assert config.grid(config.cells(tree / "configs" / "cells.toml"), tree / "configs" / "cells.toml")
        assert digest(kind, tree) == before
    with Edited(tree / "configs" / "ladders.toml", moved_layer):
        assert digest(kind, tree) == before


@pytest.mark.parametrize("kind, others", [(kind, ("configs/stages.toml", "configs/ladders.toml", "decks/stage.sp"))
                                          for kind in NLDM_LIKE]
                         + [("wires", ("configs/corners.toml", "decks/nldm.sp", "decks/point.sp"))])
def test_a_file_of_another_kind_leaves_the_key_alone(tree, kind, others):
    before = digest(kind, tree)
    for name in others:
        with Edited(tree / name, changed_content(name)):
            assert digest(kind, tree) == before, name


@pytest.mark.parametrize("kind", keys.KINDS)
def test_the_readers_leave_every_key_alone(tree, kind):
    before, readers = digest(kind, tree), keys.readers(tree)
    for name in keys.READERS:
        with Edited(tree / name, lambda text: text + "# nokit\n"):
            assert digest(kind, tree) == before, name
            assert keys.readers(tree) != readers, name


def test_readers_are_named_by_path(tree):
    # a module of another folder with a reader's file name is keyed like any other
    extra = tree / keys.SOURCE / "nokit" / "tables.py"
    extra.parent.mkdir()
    extra.write_text("# nokit\n")
    try:
        assert "src/clvtbench/nokit/tables.py" in keys.inputs(keys.KINDS["nldm"], CONVENTIONS, VERSION, None, tree)
    finally:
        shutil.rmtree(extra.parent)


@pytest.mark.parametrize("name, moves", [("tables.py.orig", False), ("session.py~", False), ("nokit.py", True)])
def test_only_python_source_is_keyed(tree, name, moves):
    before = digest("nldm", tree)
    extra = tree / keys.SOURCE / name
    extra.write_text("# nokit\n")
    try:
        assert (digest("nldm", tree) != before) == moves
    finally:
        extra.unlink()


def test_a_reversed_temperature_list_needs_a_new_stage_key(tree):
    def reversed_temperatures(text):
        return text.replace("temperatures = [-40, 0, 25, 85, 125]", "temperatures = [125, 85, 25, 0, -40]")

    path = tree / "configs" / "stages.toml"
    assert "temperatures = [-40, 0, 25, 85, 125]" in path.read_text()
    before = digest("wires", tree)
    with Edited(path, reversed_temperatures):
        assert digest("wires", tree) != before


def test_a_reversed_corner_order_needs_a_new_nldm_key(tree):
    def swapped(text):
        first, second = text.index("[[corner]]"), text.index("[[corner]]", text.index("[[corner]]") + 1)
        third = text.index("[[corner]]", second + 1)
        return text[:first] + text[second:third] + text[first:second] + text[third:]

    before = digest("nldm", tree)
    with Edited(tree / "configs" / "corners.toml", swapped):
        assert [corner.name for corner in config.corners(tree / "configs" / "corners.toml")][:2] == [
            "tt_100C_1v80", "tt_025C_1v80"]
        assert digest("nldm", tree) != before


def test_a_missing_input_fails(tree, tmp_path):
    shutil.copytree(tree, tmp_path / "tree")
    (tmp_path / "tree" / "configs" / "stages.toml").unlink()
    keys.inputs(keys.KINDS["nldm"], CONVENTIONS, VERSION, None, tmp_path / "tree")
    with pytest.raises(config.ConfigError, match="input .*configs/stages.toml of the run key is missing"):
        keys.inputs(keys.KINDS["wires"], CONVENTIONS, VERSION, LAYERS, tmp_path / "tree")


def test_a_garbled_configuration_fails_with_its_name(tree):
    with Edited(tree / "configs" / "corners.toml", lambda text: text + "\n[[corner\n"):
        with pytest.raises(config.ConfigError, match="corners.toml: "):
            keys.inputs(keys.KINDS["nldm"], CONVENTIONS, VERSION, None, tree)


def fake_ngspice(folder, text, code=0):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_the_version_is_the_line_that_names_the_release(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    assert keys.ngspice_version() == "ngspice-45 : Circuit level simulation program"


def test_the_machine_ngspice_names_its_release():
    assert keys.VERSION.search(keys.ngspice_version())


@pytest.mark.parametrize("text, code", [("******\n** Circuit level simulation program", 0), ("", 1)])
def test_a_version_that_cannot_be_read_fails(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path / "bin", text, code)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(keys.RunKeyError, match="--version` names no ngspice release"):
        keys.ngspice_version()


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(keys.RunKeyError, match="^ngspice not found on PATH$"):
        keys.ngspice_version()


def test_layers_read_the_coefficients_of_each_layer(tmp_path, monkeypatch):
    resistors = tmp_path / "models_resistors.spice"
    resistors.write_text(".model sky130_fd_pr__res_generic_m1 r (tc1=3.179e-3 tc2=3.094e-7 tref=30)\n")
    ladders = tmp_path / "ladders.toml"
    text = (config.CONFIGS / "ladders.toml").read_text()
    ladders.write_text(text.replace("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice",
                                    str(resistors)))
    assert keys.layers(ladders) == {"met1": ("sky130_fd_pr__res_generic_m1", 3.179e-3, 3.094e-7, 30.0)}
    resistors.write_text(".model sky130_fd_pr__res_generic_m1 r (tc1=3.2e-3 tc2=3.094e-7 tref=30)\n")
    assert keys.layers(ladders)["met1"][1] == 3.2e-3
    resistors.write_text(".model sky130_fd_pr__res_generic_m1 r (r=1)\n")
    assert keys.layers(ladders) == {"met1": ("sky130_fd_pr__res_generic_m1", None, None, None)}


def test_differences_name_every_input_that_differs():
    assert keys.differences({"a": "1", "b": "2", "c": "3"}, {"a": "1", "b": "9", "d": "4"}) == ["b", "c", "d"]
    assert keys.differences({"a": "1"}, {"a": "1"}) == []


def test_the_kinds_read_their_own_files():
    for name, kind in keys.KINDS.items():
        for path in kind.decks + kind.configs:
            assert (config.ROOT / path).is_file(), (name, path)


WRITTEN = '\n[written.hot_low_supply]\nsupply_half_width_mv = 20\ntemperature_half_width_c = 8\nslew_cap_ns = 0.175\nchosen_by = "nokit-window-study"\n'


def test_the_written_window_moves_the_use_case_key_and_not_the_study_key(tree):
    before = {kind: digest(kind, tree) for kind in ("window-study", "use-cases")}
    # another written window in place of the committed one, if there is one
    with Edited(tree / "configs" / "use_cases.toml", lambda text: text.split("\n[written.")[0] + WRITTEN):
        assert digest("window-study", tree) == before["window-study"]
        assert digest("use-cases", tree) != before["use-cases"]
    with Edited(tree / "configs" / "use_cases.toml", lambda text: text.replace("[20, 40, 60]", "[20, 40]")):
        assert digest("window-study", tree) != before["window-study"]
