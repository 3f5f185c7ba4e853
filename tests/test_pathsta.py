import bisect
import dataclasses
import functools
import re
from pathlib import Path as FilePath

import pytest

from clvtbench import arcs, config, liberty, pathsta
from clvtbench.netlist import Path, Stage
from clvtbench.pathsta import PathTimingError

FIXTURES = FilePath(__file__).parent / "fixtures"
LIBERTY = config.ROOT / "liberty" / "clvtbench__tt_025C_1v80.lib"
TOP = "adder4"
SLEW, LOAD = 0.1, 0.005
CELLS = {cell.name: cell for cell in config.cells()}
INV, NOR, A21OI = "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__a21oi_1"

# Yosys 0.69 running designs/adder4.ys in a folder that held designs/adder4.v and
# liberty/clvtbench__tt_025C_1v80.lib as cells.lib, its adder4_mapped.v kept as .txt
MAPPED = FIXTURES / "adder4_mapped_tt_025C_1v80.txt"

# OpenSTA 3.1.0 output, each the sta.log that pathsta.time_path(LIBERTY, verilog, "adder4", path, edge, 0.1, 0.005,
# folder) left, that is `sta -no_init -no_splash -threads 1 -exit path.tcl` on the script it wrote:
# sum1_path() rising on MAPPED
SUM1_RISE = FIXTURES / "pathsta_sum1_rise.txt"
# The next two were made while LIBERTY still gave conditional groups to a21oi_1 B1 alone. OpenSTA then disabled A1
# and A2 to Y as cond_default, so the carry path through _65_ A1 had no path, which it has now (test_carry_chain).
# sum1_path() rising on a copy of MAPPED in which _41_ (off the path) is a sky130_fd_sc_hd__nand2_1, which our
# Liberty lacks, so that OpenSTA warns and makes it a black box
BLACK_BOX = FIXTURES / "pathsta_black_box.txt"
# carry_path() falling on MAPPED with sta_cond_default_arcs_enabled at 0
CARRY_NO_PATHS = FIXTURES / "pathsta_carry_no_paths.txt"


def sum1_path():
    """a[0] to sum[1] through a21oi_1 _59_ B1 with A1 low and A2 high."""
    stages = (
        Stage("_47_", INV, "A", "Y", "a[0]", "_32_", ()),
        Stage("_53_", NOR, "A", "Y", "_32_", "_38_", (("B", 0),)),
        Stage("_59_", A21OI, "B1", "Y", "_38_", "_3_", (("A1", 0), ("A2", 1))),
        Stage("_60_", INV, "A", "Y", "_3_", "_4_", ()),
        Stage("_83_", NOR, "A", "Y", "_4_", "_24_", (("B", 0),)),
        Stage("_84_", NOR, "B", "Y", "_24_", "sum[1]", (("A", 0),)),
    )
    vector = (("a[1]", 0), ("a[2]", 0), ("a[3]", 0), ("b[0]", 1), ("b[1]", 0), ("b[2]", 0), ("b[3]", 0), ("cin", 0))
    return Path("a0_sum1", "a[0]", "sum[1]", stages, vector)


def carry_path():
    """a[0] to cout along the carry chain, through a21oi_1 _65_ A1 and B1 of _59_, _71_ and _77_."""
    stages = (
        Stage("_47_", INV, "A", "Y", "a[0]", "_32_", ()),
        Stage("_53_", NOR, "A", "Y", "_32_", "_38_", (("B", 0),)),
        Stage("_59_", A21OI, "B1", "Y", "_38_", "_3_", (("A1", 0), ("A2", 1))),
        Stage("_60_", INV, "A", "Y", "_3_", "_4_", ()),
        Stage("_65_", A21OI, "A1", "Y", "_4_", "_9_", (("A2", 1), ("B1", 0))),
        Stage("_70_", NOR, "A", "Y", "_9_", "_14_", (("B", 0),)),
        Stage("_71_", A21OI, "B1", "Y", "_14_", "_15_", (("A1", 0), ("A2", 1))),
        Stage("_76_", NOR, "A", "Y", "_15_", "_20_", (("B", 0),)),
        Stage("_77_", A21OI, "B1", "Y", "_20_", "_21_", (("A1", 0), ("A2", 1))),
        Stage("_78_", INV, "A", "Y", "_21_", "cout", ()),
    )
    vector = (("a[1]", 1), ("a[2]", 0), ("a[3]", 0), ("b[0]", 1), ("b[1]", 0), ("b[2]", 1), ("b[3]", 1), ("cin", 0))
    return Path("a0_cout", "a[0]", "cout", stages, vector)


def read(text, path=None, edge="rise", slew=SLEW, load=LOAD, case_analysis=True):
    return pathsta.read_report(text, path or sum1_path(), edge, slew, load, CELLS, case_analysis)


def timed(tmp_path, path, edge, verilog=MAPPED, **options):
    return pathsta.time_path(LIBERTY, verilog, TOP, path, edge, SLEW, LOAD, tmp_path / "sta", **options)


# hand calculation from the Liberty

@pytest.fixture(scope="module")
def library():
    cells = liberty.read_back(LIBERTY)
    groups = cells[A21OI]["conditional"].get("B1", {})
    assert {"!A1&A2", "A1&!A2", "!A1&!A2"} <= set(groups), f"{LIBERTY} holds no when groups for a21oi_1 B1"
    return cells


def when(stage):
    return "&".join(("" if level else "!") + pin for pin, level in sorted(stage.side))


def group(library, stage, default=False):
    """The timing group that the stage's side state selects, or the default group."""
    conditional = library[stage.cell]["conditional"].get(stage.pin, {})
    if default or not conditional:
        return library[stage.cell]["arcs"][stage.pin]
    return conditional[when(stage)]


def bilinear(table, slew, load):
    def place(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise ValueError(f"{value} lies outside the table's index {axis[0]} to {axis[-1]}")
        low = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    row, across = place(table["index_1"], slew)
    column, down = place(table["index_2"], load)
    values = table["values"]
    return ((1 - across) * (1 - down) * values[row][column] + across * (1 - down) * values[row + 1][column]
            + (1 - across) * down * values[row][column + 1] + across * down * values[row + 1][column + 1])


@functools.cache
def net_pins():
    """{net: [(cell, pin), ...]} of every cell input in MAPPED."""
    found = {}
    text = MAPPED.read_text()
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+) \w+ \((.*?)\);", text, re.M | re.S)
    assert len(instances) == text.count("sky130_fd_sc_hd__"), "an instance of MAPPED was not read"
    for cell, body in instances:
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            if pin in CELLS[cell].inputs:
                found.setdefault(net.strip(), []).append((cell, pin))
    return found


def net_load(library, net, edge):
    """Every cell input on net at its capacitance for edge, and the set_load of an output port."""
    pins = net_pins().get(net, [])
    port = net == "cout" or net.startswith("sum[")
    assert pins or port, f"no pin on {net}"
    return sum(library[cell]["pins"][pin][f"{edge}_capacitance"] for cell, pin in pins) + (LOAD if port else 0)


def by_hand(library, path, edge):
    """The path delay as a sum of table lookups, each stage taking the slew that its own group gave the stage
    before it."""
    slew, total, net_edge = SLEW, 0.0, edge
    for stage in path.stages:
        output_edge = arcs.output_edge(CELLS[stage.cell].function, stage.pin, stage.side_levels, net_edge)
        load = net_load(library, stage.net_out, output_edge)
        chosen = group(library, stage)
        total += bilinear(chosen[f"cell_{output_edge}"], slew, load)
        slew = bilinear(chosen[f"{output_edge}_transition"], slew, load)
        net_edge = output_edge
    return total


def near(found, expected, share=1e-3):
    return abs(found - expected) <= share * abs(expected)


# the path report

def test_report_gives_every_stage():
    timing = read(SUM1_RISE.read_text())
    assert timing.delay == 0.363772
    assert [(stage.instance, stage.pin, stage.input_edge, stage.output_edge) for stage in timing.stages] == [
        ("_47_", "A", "rise", "fall"), ("_53_", "A", "fall", "rise"), ("_59_", "B1", "rise", "fall"),
        ("_60_", "A", "fall", "rise"), ("_83_", "A", "rise", "fall"), ("_84_", "B", "fall", "rise")]
    third = timing.stages[2]
    assert (third.input_slew, third.delay, third.slew, third.load) == (0.085682, 0.07899, 0.103983, 0.012299)
    assert timing.stages[-1].load == 0.005


def test_warning_fails():
    with pytest.raises(PathTimingError, match="Warning 198"):
        read(BLACK_BOX.read_text())


def test_no_paths_found_fails():
    with pytest.raises(PathTimingError, match="found no path"):
        read(CARRY_NO_PATHS.read_text(), carry_path(), "fall")


def test_error_line_fails():
    text = SUM1_RISE.read_text().replace("DONE", "Error 511: path.tcl line 1, report_checks command failed.\nDONE")
    with pytest.raises(PathTimingError, match="Error 511"):
        read(text)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("0.026180    0.026180 v _47_/Y", "0.0261B0    0.026180 v _47_/Y"), "cannot read"),
    (lambda text: text.replace("               0.085682    0.000000    0.117296 ^ _59_/B1 "
                               "(sky130_fd_sc_hd__a21oi_1)\n", ""), "rows for a path"),
    (lambda text: text.replace("(sky130_fd_sc_hd__inv_4)\n", "(sky130_fd_sc_hd__inv_4)\n  extra line\n", 1),
     "cannot read"),
    (lambda text: text.replace("DONE", ""), "did not reach the end"),
    (lambda text: text.split("        Cap")[0] + "DONE\n", "no path report"),
    (lambda text: text.split("   data arrival time")[0] + "\nDONE\n", "does not end|cannot read"),
    (lambda text: re.sub(r"\n\s+0\.363772   data arrival time", "", text), "no arrival time"),
    (lambda text: text.replace("SIDE _59_/A2 1\n", ""), "no level of side input _59_/A2"),
    (lambda text: "", "did not reach the end"),
])
def test_garbled_or_missing_report_fails(garble, message):
    with pytest.raises(PathTimingError, match=message):
        read(garble(SUM1_RISE.read_text()))


def test_wrong_launch_edge_fails():
    with pytest.raises(PathTimingError, match="launches rise, not fall"):
        read(SUM1_RISE.read_text(), edge="fall")


def test_wrong_path_fails():
    path = sum1_path()
    stages = list(path.stages)

    # another pin of the last stage, another end, another launch
    stages[-1] = dataclasses.replace(stages[-1], pin="A", side=(("B", 0),))
    text = SUM1_RISE.read_text().replace("SIDE _84_/A 0", "SIDE _84_/B 0")
    with pytest.raises(PathTimingError, match="reaches fall _84_/B"):
        read(text, dataclasses.replace(path, stages=tuple(stages)))
    with pytest.raises(PathTimingError, match="ends at sum\\[1\\]"):
        read(SUM1_RISE.read_text(), dataclasses.replace(path, end="cout"))
    with pytest.raises(PathTimingError, match="starts at a\\[0\\]"):
        read(SUM1_RISE.read_text(), dataclasses.replace(path, launch="b[0]"))

    # two stages in the other order
    swapped = (path.stages[0], path.stages[1], path.stages[3], path.stages[2], *path.stages[4:])
    with pytest.raises(PathTimingError, match="not _60_/A"):
        read(SUM1_RISE.read_text(), dataclasses.replace(path, stages=swapped))


def test_output_edge_against_the_function_fails():
    # _59_/Y and the _60_/A after it both turned to rise, which a21oi_1 cannot give from B1 rising
    text = SUM1_RISE.read_text()
    text = text.replace("0.196286 v _59_/Y", "0.196286 ^ _59_/Y").replace("0.196286 v _60_/A", "0.196286 ^ _60_/A")
    with pytest.raises(PathTimingError, match="reaches rise _59_/Y .* where the path makes fall"):
        read(text)


def test_side_input_at_another_level_fails():
    text = SUM1_RISE.read_text().replace("SIDE _59_/A1 0", "SIDE _59_/A1 X")
    with pytest.raises(PathTimingError, match="sets side input _59_/A1 to X"):
        read(text)
    assert read(text, case_analysis=False).delay == 0.363772


def test_unknown_cell_fails():
    path = sum1_path()
    stages = (dataclasses.replace(path.stages[0], cell="sky130_fd_sc_hd__inv_2"), *path.stages[1:])
    with pytest.raises(PathTimingError, match="not a configured cell"):
        read(SUM1_RISE.read_text(), dataclasses.replace(path, stages=stages))


def test_input_transition_limit():
    assert read(SUM1_RISE.read_text(), slew=0.1 + 0.4e-6).delay == 0.363772
    with pytest.raises(PathTimingError, match="input transition 0.1 ns"):
        read(SUM1_RISE.read_text(), slew=0.1 + 0.6e-6)


def test_output_load_limit():
    assert read(SUM1_RISE.read_text(), load=0.005 + 0.4e-6).delay == 0.363772
    with pytest.raises(PathTimingError, match="less than the"):
        read(SUM1_RISE.read_text(), load=0.005 + 0.6e-6)


@pytest.mark.parametrize("offset, holds", [(7e-6, True), (9e-6, False)])
def test_arrival_against_the_delays_limit(offset, holds):
    # 14 rows and the external delay, 0.5e-6 each with one more for the arrival itself: 8e-6 ns in all
    arrival = f"{0.363772 + offset:.6f}"
    text = SUM1_RISE.read_text().replace("0.363772 ^ sum[1] (out)", f"{arrival} ^ sum[1] (out)")
    text = text.replace("0.363772   data arrival time", f"{arrival}   data arrival time")
    if holds:
        assert read(text).delay == float(arrival)
    else:
        with pytest.raises(PathTimingError, match="add up to"):
            read(text)


# the request

@pytest.mark.parametrize("change, message", [
    (lambda path: (path, "up", SLEW, LOAD), "not rise or fall"),
    (lambda path: (path, "rise", 0.0, LOAD), "not usable"),
    (lambda path: (path, "rise", SLEW, -0.001), "not usable"),
    (lambda path: (path, "rise", float("inf"), LOAD), "not usable"),
    (lambda path: (path, "rise", SLEW, float("nan")), "not usable"),
    (lambda path: (dataclasses.replace(path, stages=path.stages[1:]), "rise", SLEW, LOAD), "_53_/A is on _32_"),
    (lambda path: (dataclasses.replace(path, end="sum[0]"), "rise", SLEW, LOAD), "not the end port"),
    (lambda path: (dataclasses.replace(path, vector=(*path.vector, ("a[0]", 0))), "rise", SLEW, LOAD),
     "also has a case value"),
    (lambda path: (dataclasses.replace(path, stages=()), "rise", SLEW, LOAD), "no stages"),
])
def test_unusable_request_fails(change, message):
    with pytest.raises(PathTimingError, match=message):
        pathsta.check_request(*change(sum1_path()))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pathsta.shutil, "which", lambda name: None)
    with pytest.raises(PathTimingError, match="not found on PATH"):
        timed(tmp_path, sum1_path(), "rise")


def test_unquotable_name_fails():
    path = sum1_path()
    stages = (dataclasses.replace(path.stages[0], instance="_4{7_"), *path.stages[1:])
    with pytest.raises(PathTimingError, match="cannot be passed to OpenSTA"):
        pathsta.script(LIBERTY, MAPPED, TOP, dataclasses.replace(path, stages=stages), "rise", SLEW, LOAD)


def test_hang_fails(tmp_path, monkeypatch):
    def hang(command, **options):
        raise pathsta.subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(pathsta.subprocess, "run", hang)
    with pytest.raises(PathTimingError, match="did not end within"):
        timed(tmp_path, sum1_path(), "rise")


def test_crash_fails(tmp_path, monkeypatch):
    # a segmentation fault after a complete report
    def crash(command, **options):
        return pathsta.subprocess.CompletedProcess(command, -11, SUM1_RISE.read_text(), "")

    monkeypatch.setattr(pathsta.subprocess, "run", crash)
    with pytest.raises(PathTimingError, match="exited with -11"):
        timed(tmp_path, sum1_path(), "rise")


# OpenSTA runs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PathTimingError, match="exited with 1"):
        timed(tmp_path, sum1_path(), "rise", verilog=tmp_path / "none.v")


def test_unknown_through_pin_fails(tmp_path):
    path = sum1_path()
    stages = (*path.stages[:3], dataclasses.replace(path.stages[3], instance="_99_"), *path.stages[4:])
    with pytest.raises(PathTimingError, match="exited with 1"):
        timed(tmp_path, dataclasses.replace(path, stages=stages), "rise")


def test_input_without_case_value_fails(tmp_path):
    path = sum1_path()
    with pytest.raises(PathTimingError, match="input cin has no case value"):
        timed(tmp_path, dataclasses.replace(path, vector=path.vector[:-1]), "rise")
    with pytest.raises(PathTimingError, match="which are not inputs"):
        timed(tmp_path, dataclasses.replace(path, vector=(*path.vector, ("d[0]", 1))), "rise")


def test_black_box_fails(tmp_path):
    verilog = tmp_path / "black_box.v"
    verilog.write_text(MAPPED.read_text().replace("sky130_fd_sc_hd__inv_4 _41_", "sky130_fd_sc_hd__nand2_1 _41_"))
    with pytest.raises(PathTimingError, match="Creating black box for _41_"):
        timed(tmp_path, sum1_path(), "rise", verilog=verilog)


def test_fixture_has_todays_form(tmp_path):
    # numbers masked, so that a Liberty written again leaves the test alone while another report layout does not
    def form(text):
        return re.sub(r"-?\d+\.\d+", "N", text).splitlines()

    timed(tmp_path, sum1_path(), "rise")
    assert form((tmp_path / "sta" / "sta.log").read_text()) == form(SUM1_RISE.read_text())


@pytest.mark.parametrize("edge", arcs.EDGES)
def test_stage_delays_read_the_when_group(tmp_path, library, edge):
    """Each stage's delay is its own group's lookup at the slew and load that OpenSTA reports for it, and the
    a21oi_1 B1 stage's default group or other edge would miss by more than the bound."""
    path = sum1_path()
    timing = timed(tmp_path, path, edge)
    for stage, found in zip(path.stages, timing.stages):
        assert abs(found.load - net_load(library, stage.net_out, found.output_edge)) <= 1e-6, stage.instance
        chosen = group(library, stage)
        expected = bilinear(chosen[f"cell_{found.output_edge}"], found.input_slew, found.load)
        assert near(found.delay, expected), (stage.instance, found.delay, expected)

    b1 = path.stages[2]
    found = timing.stages[2]
    other = {"rise": "fall", "fall": "rise"}[found.output_edge]
    default = bilinear(group(library, b1, default=True)[f"cell_{found.output_edge}"], found.input_slew, found.load)
    swapped = bilinear(group(library, b1)[f"cell_{other}"], found.input_slew, found.load)
    assert not near(found.delay, default) and not near(found.delay, swapped)


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1 gives a pin the largest slew of every arc into it, counting the "
                                       "a21oi_1 B1 groups whose when is false and arcs from constant side inputs, so "
                                       "_60_ and _84_ get a larger input slew than the chain of their own groups")
@pytest.mark.parametrize("edge", arcs.EDGES)
def test_path_delay_by_hand(tmp_path, library, edge):
    path = sum1_path()
    assert near(timed(tmp_path, path, edge).delay, by_hand(library, path, edge))


def test_without_case_analysis_reads_the_default(tmp_path, library):
    path = sum1_path()
    found = timed(tmp_path, path, "fall", case_analysis=False).stages[2]
    default = bilinear(group(library, path.stages[2], default=True)["cell_rise"], found.input_slew, found.load)
    assert near(found.delay, default)


@pytest.mark.xfail(strict=True, reason="under case analysis OpenSTA 3.1 takes the when group that holds with "
                                       "sta_cond_default_arcs_enabled at 1 as at 0")
def test_cond_default_arcs_enabled_reads_the_default(tmp_path, library):
    path = sum1_path()
    found = timed(tmp_path, path, "fall", cond_default_arcs=True).stages[2]
    default = bilinear(group(library, path.stages[2], default=True)["cell_rise"], found.input_slew, found.load)
    assert near(found.delay, default)


def test_carry_chain(tmp_path, library):
    path = carry_path()
    timing = timed(tmp_path, path, "fall")
    assert len(timing.stages) == 10
    for stage, found in zip(path.stages, timing.stages):
        # OpenSTA disables every default group of a21oi_1 here, so each of its stages, _65_ A1 too, must find the
        # when group of its side state
        if stage.cell == A21OI:
            assert when(stage) in library[A21OI]["conditional"][stage.pin], stage.instance
        chosen = group(library, stage)
        assert near(found.delay, bilinear(chosen[f"cell_{found.output_edge}"], found.input_slew, found.load)), \
            stage.instance


def test_carry_chain_with_cond_default_arcs_enabled(tmp_path, library):
    path = carry_path()
    timing = timed(tmp_path, path, "fall", cond_default_arcs=True)
    for stage, found in zip(path.stages, timing.stages):
        chosen = group(library, stage)
        assert near(found.delay, bilinear(chosen[f"cell_{found.output_edge}"], found.input_slew, found.load))
