import pytest

from clvtbench.model import InputPin, Table, TimingArc


def test_pin_capacitance_is_the_mean_of_rise_and_fall():
    assert InputPin("A", 0.003, 0.005).capacitance == pytest.approx(0.004)


def test_a_timing_group_is_a_default_group_unless_given_a_when():
    table = Table((0.01, 0.1), (0.001, 0.01), [[0.1, 0.2], [0.3, 0.4]])
    default = TimingArc("B1", "negative_unate", "combinational", table, table, table, table, table, table)
    assert default.when is None
    group = TimingArc("B1", "negative_unate", "combinational", table, table, table, table, when="!A1&!A2")
    assert (group.when, group.rise_power, group.fall_power) == ("!A1&!A2", None, None)
