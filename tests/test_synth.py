import collections
import copy
import json
import re

import pytest

from clvtbench import config, netlist, synth, usecase

CASES = config.ROOT / "tests" / "cases"
LIBRARIES = config.ROOT / "liberty"
CORNER = "tt_025C_1v80"
CELLS = config.cells()
FUNCTIONS = {cell.name: (cell.inputs, cell.output, cell.function) for cell in CELLS}
INSTANCE = "_41_"  # first instance of the tt_025C_1v80 mapping, an inv_4 on a[3]

# the Liberty of every corner and of every use case with a written window
NAMES = [corner.name for corner in config.corners()] + [use_case.name for use_case in usecase.read()[1]
                                                        if use_case.written is not None]


def library(name):
    return LIBRARIES / f"clvtbench__{name}.lib"


def levels(a, b, cin):
    found = {f"a[{bit}]": a >> bit & 1 for bit in range(4)} | {f"b[{bit}]": b >> bit & 1 for bit in range(4)}
    return found | {"cin": cin}


def total(values):
    return sum(values[f"sum[{bit}]"] << bit for bit in range(4)) + (values["cout"] << 4)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    return synth.map_design(library(CORNER), folder)


@pytest.fixture(scope="module")
def document(mapped):
    return json.loads(mapped.json.read_text())


def written(tmp_path, document, change):
    """A copy of the mapped JSON with change applied to its top module."""
    edited = copy.deepcopy(document)
    change(edited["modules"]["adder4"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(edited))
    return path


# every Liberty

def test_every_liberty_is_named():
    assert len(NAMES) == 7


@pytest.mark.parametrize("name", NAMES)
def test_mapping_proves_equal(name, tmp_path):
    mapping = synth.map_design(library(name), tmp_path)
    read = synth.read_netlist(mapping.json, CELLS)
    assert dict(collections.Counter(instance.cell for instance in read.instances)) == mapping.counts
    assert set(mapping.counts) <= set(FUNCTIONS)

    proof = synth.prove(synth.RTL, library(name), mapping.verilog, tmp_path)
    assert proof.text.splitlines()[-1].strip() == synth.SUCCESS


# the netlist read back

def test_ports_in_order(mapped):
    read = synth.read_netlist(mapped.json, CELLS)
    assert read.inputs == ("a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[1]", "b[2]", "b[3]", "cin")
    assert read.outputs == ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout")


def test_pins_are_signal_pins(mapped):
    read = synth.read_netlist(mapped.json, CELLS)
    by_name = {cell.name: cell for cell in CELLS}
    for instance in read.instances:
        cell = by_name[instance.cell]
        assert set(instance.pins) == {*cell.inputs, cell.output}


def test_names_match_verilog(mapped):
    read = synth.read_netlist(mapped.json, CELLS)
    from_verilog = synth.read_verilog_instances(mapped.verilog.read_text())
    assert [(instance.name, instance.cell, instance.pins) for instance in read.instances] == from_verilog


@pytest.mark.parametrize("a, b, cin, expected", [(0, 0, 0, 0), (5, 9, 1, 15), (15, 1, 0, 16), (10, 6, 1, 17),
                                                  (15, 15, 1, 31)])
def test_netlist_adds(mapped, a, b, cin, expected):
    read = synth.read_netlist(mapped.json, CELLS)
    assert total(netlist.evaluate(read, FUNCTIONS, levels(a, b, cin))) == expected


def test_supply_pins_are_dropped(tmp_path, document):
    def powered(module):
        module["cells"][INSTANCE]["connections"]["VPWR"] = module["ports"]["cin"]["bits"]

    read = synth.read_netlist(written(tmp_path, document, powered), CELLS)
    assert read.instances[0].pins == {"A": "a[3]", "Y": read.instances[0].pins["Y"]}


@pytest.mark.parametrize("cell", ["$_AND_", "sky130_fd_sc_hd__xor2_1"])
def test_foreign_cell_fails(tmp_path, document, cell):
    def foreign(module):
        module["cells"][INSTANCE]["type"] = cell

    with pytest.raises(synth.SynthError, match=re.escape(f"instance {INSTANCE} is a {cell}, which is not one of")):
        synth.read_netlist(written(tmp_path, document, foreign), CELLS)


def test_cell_left_out_of_cells_fails(mapped):
    without = [cell for cell in CELLS if cell.name != "sky130_fd_sc_hd__nor2_2"]
    with pytest.raises(synth.SynthError, match="is a sky130_fd_sc_hd__nor2_2, which is not one of our cells"):
        synth.read_netlist(mapped.json, without)


def test_constant_on_pin_fails(tmp_path, document):
    def tied(module):
        module["cells"][INSTANCE]["connections"]["A"] = ["1"]

    with pytest.raises(synth.SynthError, match=f"{INSTANCE} .*constant 1 on pin A"):
        synth.read_netlist(written(tmp_path, document, tied), CELLS)


def test_unconnected_input_fails(tmp_path, document):
    def loose(module):
        del module["cells"][INSTANCE]["connections"]["A"]

    with pytest.raises(synth.SynthError, match=f"{INSTANCE} .*input A unconnected"):
        synth.read_netlist(written(tmp_path, document, loose), CELLS)


def test_unknown_pin_fails(tmp_path, document):
    def extra(module):
        module["cells"][INSTANCE]["connections"]["B"] = module["ports"]["cin"]["bits"]

    with pytest.raises(synth.SynthError, match=f"{INSTANCE} .*has no pin B"):
        synth.read_netlist(written(tmp_path, document, extra), CELLS)


def test_net_driven_twice_fails(tmp_path, document):
    def doubled(module):
        first, second = list(module["cells"].values())[:2]
        second["connections"]["Y"] = first["connections"]["Y"]

    with pytest.raises(synth.SynthError, match="is driven by instance"):
        synth.read_netlist(written(tmp_path, document, doubled), CELLS)


def test_undriven_net_fails(tmp_path, document):
    def floating(module):
        module["netnames"]["floating"] = {"hide_name": 0, "bits": [9999], "attributes": {}}
        module["cells"][INSTANCE]["connections"]["A"] = [9999]

    with pytest.raises(synth.SynthError, match="net floating on pin A .*has no driver"):
        synth.read_netlist(written(tmp_path, document, floating), CELLS)


@pytest.mark.parametrize("bit", [9999, [5], 5.0])
def test_unnamed_net_fails(tmp_path, document, bit):
    def unnamed(module):
        module["cells"][INSTANCE]["connections"]["A"] = [bit]

    with pytest.raises(synth.SynthError, match="on a net with no name"):
        synth.read_netlist(written(tmp_path, document, unnamed), CELLS)


def test_garbled_json_fails(tmp_path, mapped):
    path = tmp_path / "garbled.json"
    path.write_text(mapped.json.read_text()[:500])
    with pytest.raises(synth.SynthError, match="is not JSON"):
        synth.read_netlist(path, CELLS)


def test_json_of_wrong_shape_fails(tmp_path, document):
    def listed(module):
        module["cells"] = list(module["cells"].values())

    with pytest.raises(synth.SynthError, match="has no cells"):
        synth.read_netlist(written(tmp_path, document, listed), CELLS)


def test_missing_top_fails(tmp_path, document):
    def unmarked(module):
        module["attributes"].pop("top")

    with pytest.raises(synth.SynthError, match="top module is not marked"):
        synth.read_netlist(written(tmp_path, document, unmarked), CELLS)


def test_missing_json_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="cannot read"):
        synth.read_netlist(tmp_path / "none.json", CELLS)


# the mapped Verilog against the JSON

def test_verilog_with_assign_fails(mapped):
    text = mapped.verilog.read_text().replace("endmodule", "assign sum[0] = cin;\nendmodule")
    with pytest.raises(synth.SynthError, match="cannot read the statement 'assign"):
        synth.read_verilog_instances(text)


def test_verilog_with_constant_fails(mapped):
    text = mapped.verilog.read_text().replace(".A(a[3])", ".A(1'h0)", 1)
    with pytest.raises(synth.SynthError, match="_41_ has a connection"):
        synth.read_verilog_instances(text)


def test_renamed_net_fails(mapped):
    from_verilog = synth.read_verilog_instances(mapped.verilog.read_text())
    renamed = [(name, cell, {pin: "other" if (name, pin) == (INSTANCE, "A") else net for pin, net in pins.items()})
               for name, cell, pins in from_verilog]
    with pytest.raises(synth.SynthError, match=f"instance {INSTANCE} of the mapped Verilog"):
        synth.compare_instances(renamed, from_verilog)
    with pytest.raises(synth.SynthError, match="holds 46 instances and the JSON 45"):
        synth.compare_instances(from_verilog, from_verilog[1:])


# counts

def stat(tmp_path, counts):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {"\\adder4": {"num_cells_by_type": counts}}}))
    return path


def test_counts_are_read(tmp_path):
    assert synth.read_counts(stat(tmp_path, {"sky130_fd_sc_hd__inv_4": 1})) == {"sky130_fd_sc_hd__inv_4": 1}


@pytest.mark.parametrize("count", [0, "18", True, 1.0])
def test_counts_fail_when_not_whole(tmp_path, count):
    with pytest.raises(synth.SynthError, match="not whole numbers"):
        synth.read_counts(stat(tmp_path, {"sky130_fd_sc_hd__inv_4": count}))


def test_counts_fail_when_garbled(tmp_path):
    path = tmp_path / "stat.json"
    for text in ('{"modules": {}}', '{"modules": [', ""):
        path.write_text(text)
        with pytest.raises(synth.SynthError, match="cannot read the cell counts"):
            synth.read_counts(path)


def test_counts_unlike_json_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(synth, "read_counts", lambda path: {"sky130_fd_sc_hd__inv_4": 46})
    with pytest.raises(synth.SynthError, match="stat counts .* but the JSON holds"):
        synth.map_design(library(CORNER), tmp_path)


# Yosys runs that must fail

def test_missing_yosys_fails(tmp_path, monkeypatch, mapped):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="yosys not found"):
        synth.map_design(library(CORNER), tmp_path / "map")
    with pytest.raises(synth.SynthError, match="yosys not found"):
        synth.prove(synth.RTL, library(CORNER), mapped.verilog, tmp_path / "proof")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="no file .*nokit.lib"):
        synth.map_design(tmp_path / "nokit.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(library(CORNER).read_text()[:2000])
    with pytest.raises(synth.SynthError, match="ERROR"):
        synth.map_design(path, tmp_path / "map")


def test_missing_output_fails(tmp_path, monkeypatch):
    script = tmp_path / "read_only.ys"
    script.write_text("read_verilog adder4.v\n")
    monkeypatch.setattr(synth, "SCRIPT", script)
    with pytest.raises(synth.SynthError, match="wrote no adder4_mapped.v"):
        synth.map_design(library(CORNER), tmp_path / "map")


def test_stale_output_is_removed(tmp_path, monkeypatch, mapped):
    folder = tmp_path / "map"
    folder.mkdir()
    for path in (mapped.verilog, mapped.json):
        (folder / path.name).write_text(path.read_text())
    script = tmp_path / "read_only.ys"
    script.write_text("read_verilog adder4.v\n")
    monkeypatch.setattr(synth, "SCRIPT", script)
    with pytest.raises(synth.SynthError, match="wrote no"):
        synth.map_design(library(CORNER), folder)


# proof

def test_swapped_connection_fails_proof(tmp_path):
    # adder4_swapped.v is adder4_mapped.v from map_design at tt_025C_1v80 (designs/adder4.ys, Yosys 0.69), with A1
    # and B1 of a21oi_1 instance _71_ swapped by hand.
    swapped = CASES / "adder4_swapped.v"
    with pytest.raises(synth.SynthError, match="differs from its RTL, for example at .*in_a = "):
        synth.prove(synth.RTL, library(CORNER), swapped, tmp_path)


def test_swapped_connection_adds_wrongly():
    # a hand check that the swap changes the sum, independent of Yosys: 5 + 1 + 1 reads 15
    swapped = (CASES / "adder4_swapped.v").read_text()
    instances = [netlist.Instance(name, cell, pins) for name, cell, pins in synth.read_verilog_instances(swapped)]
    read = netlist.Netlist("adder4", tuple(levels(0, 0, 0)), ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout"),
                           tuple(instances))
    assert total(netlist.evaluate(read, FUNCTIONS, levels(5, 1, 1))) == 15


def test_proof_needs_the_mapped_module(tmp_path):
    other = tmp_path / "other.v"
    other.write_text("module other (input a, output y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(synth.SynthError, match="ERROR"):
        synth.prove(synth.RTL, library(CORNER), other, tmp_path / "proof")


@pytest.fixture(scope="module")
def proof_log(mapped, tmp_path_factory):
    proof = synth.prove(synth.RTL, library(CORNER), mapped.verilog, tmp_path_factory.mktemp("proof"))
    return proof.log.read_text()


def test_proof_log_passes(proof_log):
    assert synth.check_proof(proof_log).startswith(next(line for line in proof_log.splitlines()
                                                        if "Executing SAT pass" in line))


def test_proof_without_success_fails(proof_log):
    with pytest.raises(synth.SynthError, match="0 SUCCESS lines"):
        synth.check_proof(proof_log.replace(synth.SUCCESS, "SAT proof finished"))


def test_proof_with_two_successes_fails(proof_log):
    with pytest.raises(synth.SynthError, match="2 SUCCESS lines"):
        synth.check_proof(proof_log.replace(synth.SUCCESS, synth.SUCCESS + "\n" + synth.SUCCESS))


def test_undecided_proof_fails(proof_log):
    text = proof_log.replace(synth.SUCCESS, "Interrupted SAT solver: TIMEOUT!")
    with pytest.raises(synth.SynthError, match="stopped before it decided"):
        synth.check_proof(text)


def test_proof_with_error_fails(proof_log):
    with pytest.raises(synth.SynthError, match="ERROR: Assert"):
        synth.check_proof(proof_log + "ERROR: Assert `false' failed\n")


def test_proof_of_another_output_fails(proof_log):
    with pytest.raises(synth.SynthError, match="did not prove the miter's trigger"):
        synth.check_proof(proof_log.replace(synth.PROOF_CONSTRAINT, "Import proof-constraint: \\gold_cout = 1'0"))


def test_garbled_proof_log_fails():
    with pytest.raises(synth.SynthError, match="0 SUCCESS lines"):
        synth.check_proof("\x00\x01 not a log")
