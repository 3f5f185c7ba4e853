import pytest

from clvtbench.model import InputPin


def test_pin_capacitance_is_the_mean_of_rise_and_fall():
    assert InputPin("A", 0.003, 0.005).capacitance == pytest.approx(0.004)
