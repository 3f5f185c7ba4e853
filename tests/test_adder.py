import dataclasses
import datetime
import itertools
import json
import math
import os
import types

import pytest

from clvtbench import adder, config
from clvtbench.adder import AdderError
from clvtbench.errors import BenchError
from clvtbench.netlist import Instance, Netlist, NetlistError, evaluate

CELLS = adder.functions(config.cells())


def gate(name, cell, **pins):
    return Instance(name, f"sky130_fd_sc_hd__{cell}", pins)


def full_adder(bit, a, b, carry_in, sum_out, carry_out):
    def net(stem):
        return f"{stem}{bit}"

    return [
        gate(net("n"), "nor2_2", A=a, B=b, Y=net("n")),  # !(a | b)
        gate(net("x"), "a21oi_1", A1=a, A2=b, B1=net("n"), Y=net("x")),  # a ^ b
        gate(net("g"), "nor2_2", A=net("x"), B=net("n"), Y=net("g")),  # a & b
        gate(net("p"), "inv_4", A=net("n"), Y=net("p")),  # a | b
        gate(net("m"), "nor2_2", A=net("x"), B=carry_in, Y=net("m")),
        gate(net("s"), "a21oi_1", A1=net("x"), A2=carry_in, B1=net("m"), Y=sum_out),
        gate(net("k"), "a21oi_1", A1=carry_in, A2=net("p"), B1=net("g"), Y=net("k")),  # !carry_out
        gate(net("o"), "inv_4", A=net("k"), Y=carry_out),
    ]


def ripple(bits):
    inputs = (*(f"a[{bit}]" for bit in range(bits)), *(f"b[{bit}]" for bit in range(bits)), "cin")
    outputs = (*(f"sum[{bit}]" for bit in range(bits)), "cout")
    instances, carry = [], "cin"
    for bit in range(bits):
        carry_out = "cout" if bit == bits - 1 else f"c{bit + 1}"
        instances += full_adder(bit, f"a[{bit}]", f"b[{bit}]", carry, f"sum[{bit}]", carry_out)
        carry = carry_out
    return Netlist(f"adder{bits}", inputs, outputs, tuple(instances))


ONE_BIT = Netlist("full_adder", ("a", "b", "cin"), ("sum", "cout"),
                  tuple(full_adder(0, "a", "b", "cin", "sum", "cout")))
TWO_BITS = ripple(2)
FOUR_BITS = ripple(4)

CARRY_CHAIN = [("k0", "A1"), ("o0", "A"), ("k1", "A1"), ("o1", "A")]


def stages_of(netlist, steps):
    by_name = {instance.name: instance for instance in netlist.instances}
    return tuple((by_name[name], pin) for name, pin in steps)


def names_of(stages):
    return [(instance.name, pin) for instance, pin in stages]


def swing(netlist, launch, vector):
    """Every net's level with the launch low and with it high."""
    return evaluate(netlist, CELLS, {**vector, launch: 0}), evaluate(netlist, CELLS, {**vector, launch: 1})


def sensitised(netlist, launch, stages, vector):
    low, high = swing(netlist, launch, vector)
    for instance, pin in stages:
        inputs, output, _ = CELLS[instance.cell]
        if low[instance.pins[output]] == high[instance.pins[output]]:
            return False
        if any(low[instance.pins[side]] != high[instance.pins[side]] for side in inputs if side != pin):
            return False
    return True


def path(netlist, name, launch, steps, vector):
    levels = adder.all_levels(netlist, CELLS)
    return adder.make_path(name, launch, stages_of(netlist, steps), tuple(vector.items()), netlist, CELLS, levels)


# evaluate

@pytest.mark.parametrize("a, b, carry_in", list(itertools.product((0, 1), repeat=3)))
def test_full_adder_by_hand(a, b, carry_in):
    levels = evaluate(ONE_BIT, CELLS, {"a": a, "b": b, "cin": carry_in})
    assert levels["sum"] == (a + b + carry_in) % 2
    assert levels["cout"] == (a + b + carry_in) // 2
    assert (levels["x0"], levels["g0"], levels["p0"]) == (a ^ b, a & b, a | b)


def test_two_bits_add():
    for a, b, carry_in in itertools.product(range(4), range(4), (0, 1)):
        levels = evaluate(TWO_BITS, CELLS, {"a[0]": a & 1, "a[1]": a >> 1, "b[0]": b & 1, "b[1]": b >> 1,
                                            "cin": carry_in})
        assert levels["sum[0]"] + 2 * levels["sum[1]"] + 4 * levels["cout"] == a + b + carry_in


CROSSED = (gate("u", "nor2_2", A="a", B="v", Y="u"), gate("v", "nor2_2", A="b", B="u", Y="v"))


@pytest.mark.parametrize("netlist, levels, message", [
    (dataclasses.replace(ONE_BIT, instances=ONE_BIT.instances + (gate("extra", "inv_4", A="a", Y="x0"),)),
     {"a": 0, "b": 0, "cin": 0}, "net x0 is driven twice"),
    (dataclasses.replace(ONE_BIT, instances=ONE_BIT.instances + (gate("extra", "inv_4", A="b", Y="a"),)),
     {"a": 0, "b": 0, "cin": 0}, "net a is driven twice"),
    (Netlist("t", ("a",), ("y",), (gate("i", "nor2_2", A="a", B="floating", Y="y"),)), {"a": 0},
     "net floating has no driver"),
    (Netlist("t", ("a",), ("y", "z"), (gate("i", "inv_4", A="a", Y="y"),)), {"a": 0}, "output z has no driver"),
    (Netlist("t", ("a", "b"), ("u",), CROSSED), {"a": 0, "b": 0}, "form a loop"),
    (Netlist("t", ("a", "b"), ("y",), (gate("i", "nand2_1", A="a", B="b", Y="y"),)), {"a": 0, "b": 0},
     "function is not known"),
    (ONE_BIT, {"a": 1, "b": 0}, "no level for input cin"),
    (Netlist("t", ("a",), ("y",), (gate("i", "nor2_2", A="a", Y="y"),)), {"a": 0}, "unconnected input"),
    (Netlist("t", ("a",), ("y",), (gate("i", "inv_4", A="a"),)), {"a": 0}, "no net on its output"),
], ids=["driven-twice", "drives-an-input", "undriven-net", "undriven-output", "loop", "unknown-cell",
        "missing-level", "unconnected-input", "no-output-net"])
def test_evaluate_refuses(netlist, levels, message):
    with pytest.raises(NetlistError, match=message):
        evaluate(netlist, CELLS, levels)


# structural paths

def test_structural_paths_of_one_bit():
    # Each input a or b reaches 5 paths through n0 (3 through x0, one through g0, one through p0) and 3 through
    # x0 directly, and cin reaches 3, so 19 in all.
    walked = adder.structural_paths(ONE_BIT, CELLS)
    found = [names_of(stages) for stages in walked]
    assert len(found) == 19
    launches = [stages[0][0].pins[stages[0][1]] for stages in walked]
    assert {port: launches.count(port) for port in ONE_BIT.inputs} == {"a": 8, "b": 8, "cin": 3}
    assert found[0] == [("n0", "A"), ("x0", "B1"), ("g0", "A"), ("k0", "B1"), ("o0", "A")]
    assert max(map(len, found)) == 5
    assert found[-3:] == [[("m0", "B"), ("s0", "B1")], [("s0", "A2")], [("k0", "A1"), ("o0", "A")]]


def test_structural_paths_refuse_a_loop():
    with pytest.raises(NetlistError, match="loops"):
        adder.structural_paths(Netlist("t", ("a", "b"), ("u",), CROSSED), CELLS)


# sensitising vectors

VECTOR_CASES = [
    (ONE_BIT, "a", [("x0", "A1"), ("s0", "A1")], [{"b": 1, "cin": 1}]),
    (ONE_BIT, "a", [("n0", "A"), ("p0", "A"), ("k0", "A2"), ("o0", "A")], [{"b": 0, "cin": 1}]),
    (ONE_BIT, "a", [("x0", "A1"), ("g0", "A"), ("k0", "B1"), ("o0", "A")], [{"b": 1, "cin": 0}]),
    (ONE_BIT, "cin", [("s0", "A2")], [{"a": 0, "b": 1}, {"a": 1, "b": 0}]),
    (TWO_BITS, "cin", CARRY_CHAIN, [{"a[0]": 0, "a[1]": 0, "b[0]": 1, "b[1]": 1},
                                    {"a[0]": 0, "a[1]": 1, "b[0]": 1, "b[1]": 0},
                                    {"a[0]": 1, "a[1]": 0, "b[0]": 0, "b[1]": 1},
                                    {"a[0]": 1, "a[1]": 1, "b[0]": 0, "b[1]": 0}]),
    (TWO_BITS, "a[0]", [("n0", "A"), ("p0", "A"), ("k0", "A2"), ("o0", "A"), ("k1", "A1"), ("o1", "A")],
     [{"a[1]": 0, "b[0]": 0, "b[1]": 1, "cin": 1}, {"a[1]": 1, "b[0]": 0, "b[1]": 0, "cin": 1}]),
    # reconvergent fanout: x0's side input A1 is the launch itself
    (ONE_BIT, "a", [("n0", "A"), ("x0", "B1"), ("s0", "A1")], []),
    # reconvergent fanout: s0's side input A2 is the launch itself
    (ONE_BIT, "cin", [("m0", "B"), ("s0", "B1")], []),
]
VECTOR_IDS = ["sum-from-a", "carry-through-p", "carry-through-g", "sum-from-cin", "carry-chain", "long-carry",
              "reconvergent-x0", "reconvergent-s0"]


@pytest.mark.parametrize("netlist, launch, steps, expected", VECTOR_CASES, ids=VECTOR_IDS)
def test_sensitising_vectors_by_hand(netlist, launch, steps, expected):
    stages = stages_of(netlist, steps)
    found = adder.sensitising_vectors(netlist, CELLS, launch, stages, adder.all_levels(netlist, CELLS))
    assert [dict(vector) for vector in found] == expected
    others = tuple(port for port in netlist.inputs if port != launch)
    assert all(tuple(port for port, _ in vector) == others for vector in found)


@pytest.mark.parametrize("netlist, launch, steps, expected", VECTOR_CASES, ids=VECTOR_IDS)
def test_sensitising_vectors_agree_with_evaluate(netlist, launch, steps, expected):
    stages = stages_of(netlist, steps)
    found = adder.sensitising_vectors(netlist, CELLS, launch, stages, adder.all_levels(netlist, CELLS))
    others = [port for port in netlist.inputs if port != launch]
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = tuple(zip(others, levels))
        assert sensitised(netlist, launch, stages, dict(vector)) == (vector in found), vector


def test_left_out_vector_lets_a_side_input_move():
    # With cin low, m0 follows x0, so the sum still flips but s0's side input B1 moves with it.
    low, high = swing(ONE_BIT, "a", {"b": 1, "cin": 0})
    assert low["sum"] != high["sum"]
    assert low["m0"] != high["m0"]
    found = adder.sensitising_vectors(ONE_BIT, CELLS, "a", stages_of(ONE_BIT, [("x0", "A1"), ("s0", "A1")]),
                                      adder.all_levels(ONE_BIT, CELLS))
    assert (("b", 1), ("cin", 0)) not in found


def test_left_out_vector_leaves_the_end_still():
    # Bit 1 generates (a[1] = b[1] = 1), so c1 flips with cin but cout stays high.
    vector = {"a[0]": 0, "a[1]": 1, "b[0]": 1, "b[1]": 1}
    low, high = swing(TWO_BITS, "cin", vector)
    assert low["c1"] != high["c1"]
    assert low["cout"] == high["cout"] == 1
    found = adder.sensitising_vectors(TWO_BITS, CELLS, "cin", stages_of(TWO_BITS, CARRY_CHAIN),
                                      adder.all_levels(TWO_BITS, CELLS))
    assert tuple(vector.items()) not in found


# make_path and check_path

def test_make_path_reads_each_side_state():
    carry = path(TWO_BITS, "carry", "cin", CARRY_CHAIN, {"a[0]": 0, "a[1]": 0, "b[0]": 1, "b[1]": 1})
    assert (carry.launch, carry.end) == ("cin", "cout")
    assert carry.nets == ("cin", "k0", "c1", "k1", "cout")
    assert [(stage.instance, stage.pin, stage.output) for stage in carry.stages] == \
        [("k0", "A1", "Y"), ("o0", "A", "Y"), ("k1", "A1", "Y"), ("o1", "A", "Y")]
    assert [stage.side for stage in carry.stages] == [(("A2", 1), ("B1", 0)), (), (("A2", 1), ("B1", 0)), ()]
    adder.check_path(carry, TWO_BITS, CELLS)

    through_g = path(ONE_BIT, "a21oi_b1", "a", [("x0", "A1"), ("g0", "A"), ("k0", "B1"), ("o0", "A")],
                     {"b": 1, "cin": 0})
    assert [stage.side for stage in through_g.stages] == [(("A2", 1), ("B1", 0)), (("B", 0),),
                                                          (("A1", 0), ("A2", 1)), ()]
    adder.check_path(through_g, ONE_BIT, CELLS)


def test_check_path_refuses_a_side_input_that_moves():
    moving = path(ONE_BIT, "sum", "a", [("x0", "A1"), ("s0", "A1")], {"b": 1, "cin": 0})
    with pytest.raises(AdderError, match="side input s0/B1 does not hold"):
        adder.check_path(moving, ONE_BIT, CELLS)


def test_check_path_refuses_an_end_that_does_not_switch():
    still = path(TWO_BITS, "carry", "cin", CARRY_CHAIN, {"a[0]": 0, "a[1]": 1, "b[0]": 1, "b[1]": 1})
    with pytest.raises(BenchError, match="does not switch"):
        adder.check_path(still, TWO_BITS, CELLS)


# path edges

SELECT = Netlist("select", ("a", "b", "c"), ("y",), (gate("i", "inv_4", A="a", Y="i"),
                                                     gate("u", "mux2i_1", A0="b", A1="c", S="i", Y="y")))


def test_path_edges_of_inverting_stages():
    carry = path(TWO_BITS, "carry", "cin", CARRY_CHAIN, {"a[0]": 0, "a[1]": 0, "b[0]": 1, "b[1]": 1})
    assert adder.path_edges(carry, "rise", CELLS) == ["rise", "fall", "rise", "fall", "rise"]
    assert adder.path_edges(carry, "fall", CELLS) == ["fall", "rise", "fall", "rise", "fall"]


@pytest.mark.parametrize("vector, rise, fall", [
    ({"b": 1, "c": 0}, ["rise", "fall", "fall"], ["fall", "rise", "rise"]),  # Y follows S
    ({"b": 0, "c": 1}, ["rise", "fall", "rise"], ["fall", "rise", "fall"]),  # Y inverts S
], ids=["non-inverting", "inverting"])
def test_path_edges_through_the_select(vector, rise, fall):
    select = path(SELECT, "select", "a", [("i", "A"), ("u", "S")], vector)
    assert select.stages[1].side == (("A0", vector["b"]), ("A1", vector["c"]))
    adder.check_path(select, SELECT, CELLS)
    assert adder.path_edges(select, "rise", CELLS) == rise
    assert adder.path_edges(select, "fall", CELLS) == fall


def test_path_edges_refuse_an_unknown_edge():
    select = path(SELECT, "select", "a", [("i", "A"), ("u", "S")], {"b": 1, "c": 0})
    with pytest.raises(BenchError):
        adder.path_edges(select, "up", CELLS)


# pick paths

def test_rules_name_the_select_only_with_a_mux():
    def names(cells):
        return [rule.name for rule in adder.rules({f"sky130_fd_sc_hd__{cell}" for cell in cells})]

    plain = ["carry", "sum3", "carry_cin", "sum2", "sum1", "sum0", "cout_b3"]
    assert names(["inv_4", "nor2_2"]) == plain
    assert names(["a21oi_1"]) == plain[:2] + ["a21oi_b1"] + plain[2:]
    assert names(["mux2i_1"]) == plain[:2] + ["mux2i_s"] + plain[2:]
    assert names(["a21oi_1", "mux2i_1"]) == plain[:2] + ["a21oi_b1", "mux2i_s"] + plain[2:]


def summary(picked):
    return [(one.name, one.launch, one.end, len(one.stages)) for one in picked]


def test_pick_paths_on_four_bits():
    picked = adder.pick_paths(FOUR_BITS, CELLS)
    assert summary(picked) == [
        ("carry", "a[0]", "cout", 10), ("sum3", "a[0]", "sum[3]", 9), ("a21oi_b1", "a[0]", "cout", 10),
        ("carry_cin", "cin", "cout", 8), ("sum2", "a[0]", "sum[2]", 7), ("sum1", "a[0]", "sum[1]", 5),
        ("sum0", "a[0]", "sum[0]", 2), ("cout_b3", "b[3]", "cout", 4)]
    by_name = {one.name: one for one in picked}
    upper = ["k1", "o1", "k2", "o2", "k3", "o3"]
    assert [stage.instance for stage in by_name["carry"].stages] == ["n0", "p0", "k0", "o0"] + upper
    assert [stage.instance for stage in by_name["a21oi_b1"].stages] == ["x0", "g0", "k0", "o0"] + upper
    assert by_name["a21oi_b1"].stages[2].side == (("A1", 0), ("A2", 1))
    assert len({tuple((stage.instance, stage.pin) for stage in one.stages) for one in picked}) == len(picked)
    for one in picked:
        adder.check_path(one, FOUR_BITS, CELLS)


def inverters(start, stem, count):
    found, net = [], start
    for number in range(1, count + 1):
        found.append(gate(f"{stem}{number}", "inv_4", A=net, Y=f"{stem}{number}"))
        net = f"{stem}{number}"
    return found, net


def low_sums(*bits):
    return [gate(f"i{bit}", "inv_4", A=f"a[{bit}]", Y=f"sum[{bit}]") for bit in bits]


def merged_carry(cin_stages, b0_stages, sum3=None):
    """cout from a21oi_1 with cin through A1, b[3] on A2 and b[0] through B1; each sum[k] inverts a[k]."""
    from_cin, cin_end = inverters("cin", "e", cin_stages)
    from_b0, b0_end = inverters("b[0]", "f", b0_stages)
    top = sum3 or low_sums(3)
    instances = (*low_sums(0, 1, 2), *top, *from_cin, *from_b0,
                 gate("w", "a21oi_1", A1=cin_end, A2="b[3]", B1=b0_end, Y="cout"))
    return Netlist("merged", ("a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[3]", "cin"),
                   ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout"), instances)


@pytest.mark.parametrize("cin_stages, b0_stages, launch", [(1, 2, "b[0]"), (2, 1, "cin"), (1, 1, "cin")],
                         ids=["b0-longer", "cin-longer", "tie"])
def test_carry_takes_the_longest_then_the_rule_order(cin_stages, b0_stages, launch):
    # b[0] comes before cin in the port order, so the tie is settled by the rule's own order of launches.
    picked = {one.name: one for one in adder.pick_paths(merged_carry(cin_stages, b0_stages), CELLS)}
    assert picked["carry"].launch == launch
    assert len(picked["carry"].stages) == max(cin_stages, b0_stages) + 1


@pytest.mark.parametrize("reverse", [False, True], ids=["a3-first", "b0-first"])
def test_a_tie_goes_to_the_earlier_port(reverse):
    netlist = merged_carry(1, 1, [gate("t", "nor2_2", A="a[3]", B="b[0]", Y="sum[3]")])
    if reverse:
        netlist = dataclasses.replace(netlist, inputs=netlist.inputs[::-1])
    picked = {one.name: one for one in adder.pick_paths(netlist, CELLS)}
    assert picked["sum3"].launch == ("b[0]" if reverse else "a[3]")
    assert picked["carry"].launch == "cin"


def two_ways(first):
    """sum[3] reached from a[3] through r into A1 and through q into B1, both two stages long."""
    r = gate("r", "nor2_2", A="a[3]", B="b[1]", Y="r")
    q = gate("q", "nor2_2", A="a[3]", B="b[2]", Y="q")
    order = (r, q) if first == "r" else (q, r)
    instances = (*low_sums(0, 1, 2), gate("e", "inv_4", A="cin", Y="cout"), *order,
                 gate("y", "a21oi_1", A1="r", A2="a[1]", B1="q", Y="sum[3]"))
    return Netlist("two_ways", ("a[0]", "a[1]", "a[2]", "a[3]", "b[1]", "b[2]", "cin"),
                   ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout"), instances)


@pytest.mark.parametrize("first, expected", [("r", [("r", "A"), ("y", "A1")]), ("q", [("q", "A"), ("y", "B1")])])
def test_a_tie_of_one_launch_goes_to_the_earlier_path(first, expected):
    picked = {one.name: one for one in adder.pick_paths(two_ways(first), CELLS)}
    assert picked["sum3"].launch == "a[3]"
    assert [(stage.instance, stage.pin) for stage in picked["sum3"].stages] == expected


def through(w_pins, sum2=None):
    """sum[3] through B1 of u, and cout through B1 of w from cin (carry) and from b[3]."""
    instances = (*low_sums(0, 1), *(sum2 or low_sums(2)),
                 gate("v", "inv_4", A="b[0]", Y="v"), gate("u", "a21oi_1", A1="b[1]", A2="b[2]", B1="v", Y="sum[3]"),
                 gate("k", "nor2_2", A="b[3]", B="cin", Y="k"), gate("w", "a21oi_1", **w_pins, B1="k", Y="cout"))
    return Netlist("through", ("a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[1]", "b[2]", "b[3]", "cin"),
                   ("sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout"), instances)


def test_through_rule_takes_a_later_vector_for_a_new_side_state():
    netlist = through({"A1": "a[1]", "A2": "a[3]"})
    picked = {one.name: one for one in adder.pick_paths(netlist, CELLS)}
    assert list(picked) == ["carry", "sum3", "a21oi_b1", "sum2", "sum1", "sum0"]
    assert picked["carry"].stages[-1].side == picked["sum3"].stages[-1].side == (("A1", 0), ("A2", 0))

    # The first vector of b[3]'s path repeats A1 = A2 = 0, and the first with a[3] high gives a new state.
    chosen = picked["a21oi_b1"]
    assert chosen.launch == "b[3]"
    assert chosen.stages[-1].side == (("A1", 0), ("A2", 1))
    assert chosen.vector_levels == {port: int(port == "a[3]") for port in netlist.inputs if port != "b[3]"}
    first = adder.sensitising_vectors(netlist, CELLS, "b[3]", stages_of(netlist, [("k", "A"), ("w", "B1")]),
                                      adder.all_levels(netlist, CELLS))[0]
    assert all(level == 0 for _, level in first)


def test_through_rule_takes_a_shorter_path_for_a_new_side_state():
    # w has A1 and A2 on one net, so its B1 is only ever timed with both low.
    sum2 = [gate("t", "a21oi_1", A1="b[1]", A2="b[2]", B1="a[2]", Y="sum[2]")]
    netlist = through({"A1": "a[1]", "A2": "a[1]"}, sum2)
    picked = {one.name: one for one in adder.pick_paths(netlist, CELLS)}
    assert list(picked) == ["carry", "sum3", "a21oi_b1", "sum2", "sum1", "sum0", "cout_b3"]
    chosen = picked["a21oi_b1"]
    assert (chosen.launch, len(chosen.stages)) == ("a[2]", 1)
    assert chosen.stages[0].side == (("A1", 0), ("A2", 1))
    assert (picked["sum2"].launch, picked["sum2"].stages[0].pin) == ("b[1]", "A1")
    assert (picked["cout_b3"].launch, len(picked["cout_b3"].stages)) == ("b[3]", 2)


def test_through_rule_without_a_new_side_state_takes_the_first_vector():
    netlist = through({"A1": "a[1]", "A2": "a[1]"})
    picked = {one.name: one for one in adder.pick_paths(netlist, CELLS)}
    chosen = picked["a21oi_b1"]
    assert chosen.launch == "b[3]"
    assert chosen.stages[-1].side == (("A1", 0), ("A2", 0))
    assert all(level == 0 for level in chosen.vector_levels.values())


def with_select(carry=True):
    instances = [*low_sums(0, 1, 3), gate("u", "mux2i_1", A0="b[1]", A1="b[2]", S="a[2]", Y="sum[2]")]
    inputs, outputs = ["a[0]", "a[1]", "a[2]", "a[3]", "b[1]", "b[2]"], ["sum[0]", "sum[1]", "sum[2]", "sum[3]"]
    if carry:
        instances.append(gate("e", "inv_4", A="cin", Y="cout"))
        inputs.append("cin")
        outputs.append("cout")
    return Netlist("select", tuple(inputs), tuple(outputs), tuple(instances))


def test_select_rule_with_a_mux():
    picked = adder.pick_paths(with_select(), CELLS)
    assert summary(picked) == [("carry", "cin", "cout", 1), ("sum3", "a[3]", "sum[3]", 1),
                               ("mux2i_s", "a[2]", "sum[2]", 1), ("sum2", "b[1]", "sum[2]", 1),
                               ("sum1", "a[1]", "sum[1]", 1), ("sum0", "a[0]", "sum[0]", 1)]
    assert picked[2].stages[0].side == (("A0", 0), ("A1", 1))
    assert "mux2i_s" not in [one.name for one in adder.pick_paths(FOUR_BITS, CELLS)]


def test_fewer_than_six_paths_fail():
    with pytest.raises(AdderError, match="only 5 sensitisable paths"):
        adder.pick_paths(with_select(carry=False), CELLS)


# the gate

def test_error_by_hand():
    assert adder.error(0.11, 0.10) == pytest.approx(0.10, rel=1e-12)
    assert adder.error(0.09, 0.10) == pytest.approx(-0.10, rel=1e-12)
    assert adder.error(0.10, 0.10) == 0


@pytest.mark.parametrize("ngspice", [0.0, -0.05, math.nan], ids=["zero", "negative", "nan"])
def test_error_refuses_an_ngspice_delay(ngspice):
    with pytest.raises(AdderError):
        adder.error(0.1, ngspice)


def test_error_refuses_a_nan_sta_delay():
    with pytest.raises(AdderError):
        adder.error(math.nan, 0.1)


@pytest.mark.parametrize("errors, expected", [
    ({("carry", "rise"): 0.04, ("sum3", "fall"): -0.07}, ("sum3", "fall")),
    ({("sum3", "fall"): -0.07, ("carry", "rise"): 0.04}, ("sum3", "fall")),
    ({("carry", "rise"): -0.04, ("sum3", "fall"): 0.07}, ("sum3", "fall")),
    ({("sum3", "fall"): 0.07, ("carry", "rise"): -0.04}, ("sum3", "fall")),
    ({("carry", "rise"): 0.05, ("sum3", "fall"): -0.05}, ("carry", "rise")),
    ({("sum3", "fall"): -0.05, ("carry", "rise"): 0.05}, ("sum3", "fall")),
], ids=["negative-second", "negative-first", "positive-second", "positive-first", "equal", "equal-reversed"])
def test_worst_takes_the_largest_magnitude(errors, expected):
    assert adder.worst(errors) == (expected, errors[expected])


def test_worst_of_nothing_fails():
    with pytest.raises(AdderError):
        adder.worst({})


@pytest.mark.parametrize("errors", [
    {("carry", "rise"): 0.05, ("sum3", "fall"): math.nan},
    {("sum3", "fall"): math.nan, ("carry", "rise"): 0.05},
], ids=["nan-second", "nan-first"])
def test_worst_refuses_a_nan(errors):
    with pytest.raises(AdderError):
        adder.worst(errors)


@pytest.mark.parametrize("share, expected", [
    (0.10, True), (-0.10, True),
    (math.nextafter(0.10, 0), True), (math.nextafter(-0.10, 0), True),
    (math.nextafter(0.10, 1), False), (math.nextafter(-0.10, -1), False),
    (0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False),
])
def test_passes_at_the_limit(share, expected):
    assert adder.passes(share) is expected


# the report

A21OI, INV = "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_4"


def timed_stage(instance, cell, pin, side, edges, sta, ngspice):
    return {"instance": instance, "cell": cell, "pin": pin, "side": side, "input_edge": edges[0],
            "output_edge": edges[1], "sta": sta, "ngspice": ngspice, "slew": 0.05, "load": 0.0045,
            "error": adder.error(sta, ngspice) if ngspice > 0 else None}


def judged(name, launch, edge, sta, ngspice, stages):
    return {"path": name, "launch": launch, "end": "cout", "edge": edge, "sta": sta, "ngspice": ngspice,
            "error": adder.error(sta, ngspice), "stages": stages}


def library(corner, counts, items, worst_at):
    return {"name": f"clvtbench__{corner.name}", "corner": dataclasses.asdict(corner),
            "generator": "clvtbench liberty from run nokit-run", "counts": counts, "proof": "SUCCESS", "load": 0.0045,
            "simulated_with": f"spice-clvtbench__{corner.name}",
            "paths": [
                {"name": "a21oi_b1", "launch": "a", "end": "cout", "vector": {"b": 1, "cin": 0},
                 "stages": [{"instance": "k0", "cell": A21OI, "pin": "B1", "side": {"A1": 0, "A2": 1}},
                            {"instance": "o0", "cell": INV, "pin": "A", "side": {}}]},
                {"name": "carry", "launch": "cin", "end": "cout", "vector": {"a": 0, "b": 1},
                 "stages": [{"instance": "k0", "cell": A21OI, "pin": "A1", "side": {"A2": 1, "B1": 0}},
                            {"instance": "o0", "cell": INV, "pin": "A", "side": {}}]}],
            "judged": items, "worst": items[worst_at]}


def result():
    carry = [timed_stage("k0", A21OI, "A1", {"A2": 1, "B1": 0}, ("rise", "fall"), 0.060, 0.055),
             timed_stage("o0", INV, "A", {}, ("fall", "rise"), 0.048, 0.045)]
    carry_late = [timed_stage("k0", A21OI, "A1", {"A2": 1, "B1": 0}, ("rise", "fall"), 0.110, 0.120),
                  timed_stage("o0", INV, "A", {}, ("fall", "rise"), 0.065, -0.003)]
    typical = library(config.Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                      {A21OI: 3, INV: 2}, [judged("carry", "cin", "rise", 0.108, 0.100, carry)], 0)
    slow = library(config.Corner("ss_100C_1v40", "ss", 1.4, 100.0, kit_reference="ss_100C_1v40"),
                   {INV: 2, "sky130_fd_sc_hd__nor2_2": 1},
                   [judged("carry", "cin", "rise", 0.175, 0.200, carry_late)], 0)
    return {"date": datetime.datetime.now().isoformat(timespec="seconds"), "workers": 1, "slew": adder.SLEW,
            "limit": adder.PATH_LIMIT, "seconds": 42.0, "libraries": [typical, slow]}


def test_report_lines_by_hand():
    lines = adder.report_lines(result(), "build/adder/adder.json")
    assert lines[0] == "# The adder: mapped, proved and timed"
    assert "build/adder/adder.json" in lines[2] and "in 42 s on 1 workers" in lines[2]

    # mapping, one column a cell of either netlist
    assert "| Liberty | a21oi_1 | inv_4 | nor2_2 | proof |" in lines
    assert "| clvtbench__tt_025C_1v80 | 3 | 2 | 0 | SUCCESS |" in lines
    assert "| clvtbench__ss_100C_1v40 | 0 | 2 | 1 | SUCCESS |" in lines

    # paths, where every arc of a21oi_1 reads a group of its own side state
    assert "| a21oi_b1 | a | cout | 2 | b=1 cin=0 | k0 a21oi_1 B1 when !A1&A2 |" in lines
    assert "| carry | cin | cout | 2 | a=0 b=1 | k0 a21oi_1 A1 when A2&!B1 |" in lines

    # gate
    assert "| clvtbench__tt_025C_1v80 | tt, 1.80 V, 25 C | carry rise | 108.0 | 100.0 | +8.0 % | pass |" in lines
    assert "| clvtbench__ss_100C_1v40 | ss, 1.40 V, 100 C | carry rise | 175.0 | 200.0 | -12.5 % | miss |" in lines

    # stages of each worst
    assert "| carry | rise | 108.0 | 100.0 | +8.0 % | n/a | +9.1 %, +6.7 % |" in lines
    assert "| k0 | a21oi_1 | A1 | when A2&!B1 | rise to fall | 4.50 | 60.0 | 55.0 | +9.1 % |" in lines
    assert "| o0 | inv_4 | A | default | fall to rise | 4.50 | 65.0 | -3.0 | n/a |" in lines
    assert lines.count("The Liberty's header: clvtbench liberty from run nokit-run.") == 2


def test_report_lines_refuse_an_empty_result():
    empty = result() | {"libraries": []}
    with pytest.raises(AdderError, match="holds no Liberty"):
        adder.report_lines(empty, "adder.json")


def report_arguments(tmp_path):
    return types.SimpleNamespace(build=tmp_path, out=tmp_path / "adder.md")


def test_report_command_writes_the_lines(tmp_path, capsys):
    source = tmp_path / "adder" / adder.RESULT
    source.parent.mkdir()
    written = result()
    source.write_text(json.dumps(written, indent=1))
    assert adder.report_command(report_arguments(tmp_path)) == 0
    expected = adder.report_lines(written, os.path.relpath(source, config.ROOT))
    assert (tmp_path / "adder.md").read_text() == "\n".join(expected) + "\n"
    assert "wrote" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "", '{"date": "', "adder bench: 2 Liberty files", '{"libraries": []}'],
                         ids=["missing", "empty", "truncated", "not-json", "no-liberty"])
def test_report_command_refuses_a_bad_result(tmp_path, text):
    source = tmp_path / "adder" / adder.RESULT
    source.parent.mkdir()
    if text is not None:
        source.write_text(text)
    with pytest.raises(AdderError):
        adder.report_command(report_arguments(tmp_path))
    assert not (tmp_path / "adder.md").exists()


# judging OpenSTA against ngspice

def two_stage_path():
    stages = (adder.Stage("u0", "sky130_fd_sc_hd__inv_4", "A", "Y", "a", "n0", ()),
              adder.Stage("u1", "sky130_fd_sc_hd__inv_4", "A", "Y", "n0", "y", ()))
    return adder.Path("chain", "a", "y", stages, ())


def sta_stage(instance, edges, delay):
    return types.SimpleNamespace(instance=instance, pin="A", input_edge=edges[0], output_edge=edges[1], delay=delay,
                                 slew=0.02, load=0.004, input_slew=0.03)


def spice_stage(instance, edges, delay):
    return types.SimpleNamespace(instance=instance, pin="A", edge=edges[0], output_edge=edges[1], delay=delay)


def timings(sta_delays=(0.030, 0.040), spice_delays=(0.025, 0.050), sta_edges=None):
    edges = {"rise": (("rise", "fall"), ("fall", "rise")), "fall": (("fall", "rise"), ("rise", "fall"))}
    timed, simulated = {}, {}
    for edge in ("rise", "fall"):
        sta = sta_edges or edges[edge]
        timed["chain", edge] = types.SimpleNamespace(
            delay=sum(sta_delays), stages=[sta_stage(f"u{n}", sta[n], sta_delays[n]) for n in range(2)])
        simulated["chain", edge] = types.SimpleNamespace(
            delay=sum(spice_delays), stages=[spice_stage(f"u{n}", edges[edge][n], spice_delays[n]) for n in range(2)])
    return timed, simulated


def test_judge_by_hand():
    timed, simulated = timings()
    apart = {key: types.SimpleNamespace(delay=0.0675) for key in timed}
    (rise, fall) = adder.judge(timed, simulated, [two_stage_path()], apart)
    # 70 ps against 75 ps, and 67.5 ps with the side arcs off
    assert rise["error"] == pytest.approx(-1 / 15) and rise["error_sides_disabled"] == pytest.approx(-0.1)
    assert [stage["error"] for stage in rise["stages"]] == pytest.approx([0.2, -0.2])
    assert (rise["edge"], fall["edge"]) == ("rise", "fall")


def test_judge_refuses_another_edge_in_opensta():
    timed, simulated = timings(sta_edges=(("fall", "rise"), ("rise", "fall")))
    with pytest.raises(AdderError, match="stage u0 goes fall to rise in OpenSTA and rise to fall in ngspice"):
        adder.judge(timed, simulated, [two_stage_path()])


def test_judge_refuses_another_stage():
    timed, simulated = timings()
    simulated["chain", "rise"].stages[1].instance = "u9"
    with pytest.raises(AdderError, match="stage u1/A is u1/A in OpenSTA and u9/A in ngspice"):
        adder.judge(timed, simulated, [two_stage_path()])


def test_judge_refuses_a_missing_stage():
    timed, simulated = timings()
    simulated["chain", "fall"].stages.pop()
    with pytest.raises(AdderError, match="2 stages in OpenSTA and 1 in ngspice for a path of 2"):
        adder.judge(timed, simulated, [two_stage_path()])


def test_a_stage_of_no_positive_delay_has_no_error():
    timed, simulated = timings(spice_delays=(-0.002, 0.077))
    rise = adder.judge(timed, simulated, [two_stage_path()])[0]
    assert rise["stages"][0]["error"] is None and rise["stages"][1]["error"] == pytest.approx(0.04 / 0.077 - 1)


@pytest.mark.parametrize("text, count", [("SAT proof finished - no model found: SUCCESS!", 1), ("", 0),
                                         ("SUCCESS\nSUCCESS", 2)])
def test_proof_line(text, count):
    if count == 1:
        assert adder.proof_line(text) == text
    else:
        with pytest.raises(AdderError, match=f"holds {count} SUCCESS lines"):
            adder.proof_line(text)


# the Liberty files the bench reads

LIBERTY = config.ROOT / "liberty"


def test_every_liberty_we_write_is_judged():
    found = adder.libraries(LIBERTY)
    names = [library.name for library in found]
    assert names == ["clvtbench__tt_025C_1v80", "clvtbench__tt_100C_1v80", "clvtbench__tt_095C_1v50",
                     "clvtbench__ss_100C_1v40", "clvtbench__tt_n30C_1v80", "clvtbench__hot_low_supply",
                     "clvtbench__cold_nominal"]
    # a use case's transistors sit at its base corner
    by_name = {library.name: library.corner for library in found}
    assert by_name["clvtbench__hot_low_supply"] == by_name["clvtbench__tt_095C_1v50"]
    assert (by_name["clvtbench__cold_nominal"].vdd, by_name["clvtbench__cold_nominal"].temp) == (1.8, -30)


def test_a_missing_liberty_fails(tmp_path):
    for library in adder.libraries(LIBERTY)[1:]:
        (tmp_path / library.path.name).write_text(library.path.read_text())
    with pytest.raises(AdderError, match="no .*clvtbench__tt_025C_1v80.lib"):
        adder.libraries(tmp_path)


def test_load_is_the_inv_4_input_of_that_liberty():
    from clvtbench import liberty
    path = LIBERTY / "clvtbench__ss_100C_1v40.lib"
    pin = liberty.read_back(path)["sky130_fd_sc_hd__inv_4"]["pins"]["A"]
    assert adder.load_of(path) == pin["capacitance"]
    assert adder.load_of(path) == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2)
    assert adder.load_of(path) != adder.load_of(LIBERTY / "clvtbench__tt_025C_1v80.lib")


def test_a_liberty_without_inv_4_or_unread_fails(tmp_path):
    text = (LIBERTY / "clvtbench__tt_025C_1v80.lib").read_text()
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(text.replace("cell (sky130_fd_sc_hd__inv_4)", "cell (nokit_inv_4)"))
    with pytest.raises(AdderError, match="holds no sky130_fd_sc_hd__inv_4 pin A"):
        adder.load_of(renamed)
    with pytest.raises(AdderError, match="cannot read"):
        adder.load_of(tmp_path / "missing.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(AdderError, match="cannot read"):
        adder.load_of(garbled)


def test_figure_names_are_signoffs():
    assert adder.figure_name("clvtbench__hot_low_supply") == "worst_path_error_pct_hot_low_supply"
    assert adder.figure_name("clvtbench__tt_n30C_1v80") == "worst_path_error_pct_tt_n30C_1v80"


@pytest.mark.parametrize("corner, names", [
    ("tt_025C_1v80", ["clvtbench__tt_025C_1v80"]),
    ("hot_low_supply", ["clvtbench__tt_095C_1v50", "clvtbench__hot_low_supply"]),
    ("cold_nominal", ["clvtbench__tt_n30C_1v80", "clvtbench__cold_nominal"]),
    ("ss_100C_1v40", ["clvtbench__ss_100C_1v40"])])
def test_a_signoff_corner_times_every_file_at_its_point(corner, names):
    assert [library.name for library in adder.at_corner(adder.libraries(LIBERTY), corner)] == names


def test_every_file_is_timed_at_some_signoff_corner():
    found = adder.libraries(LIBERTY)
    timed = {library.name for corner in ("tt_025C_1v80", "tt_100C_1v80", "hot_low_supply", "ss_100C_1v40",
                                         "cold_nominal") for library in adder.at_corner(found, corner)}
    assert timed == {library.name for library in found}


def test_an_unknown_corner_fails():
    with pytest.raises(AdderError, match="no Liberty we write is named clvtbench__nokit_corner"):
        adder.at_corner(adder.libraries(LIBERTY), "nokit_corner")
