import math

import pytest

from clvtbench import guard, wires

# 200 segments of 3.5 ohm and 2 fF, with the met1 coefficients of the kit (3.179e-3, 3.094e-7 at 30 C)
LADDER = wires.Ladder("nokit_l200", 200, 3.5, 2.0, 0.0, wires.Layer("met1", "nokit_res", "nokit.spice"))
COUPLED = wires.Ladder("nokit_l200c", 200, 3.5, 2.0, 1.0, wires.Layer("met1", "nokit_res", "nokit.spice"))
COEFFICIENTS = (3.179e-3, 3.094e-7, 30.0)
# 700 ohm x (1 - 0.22253 + 0.00151606) at -40 C and 700 ohm x (1 + 0.302005 + 0.002792335) at 125 C
HAND = {-40.0: 545.290242, 125.0: 913.358135}


def measured(scale_r=1.0, scale_c=1.0, capacitance=400e-15):
    return {temp: (HAND[temp] * scale_r, capacitance * scale_c) for temp in guard.TEMPERATURES}


def test_hand_values_of_the_comment():
    assert 700 * (1 + 3.179e-3 * -70 + 3.094e-7 * 70 ** 2) == pytest.approx(HAND[-40.0], abs=1e-4)
    assert 700 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95 ** 2) == pytest.approx(HAND[125.0], abs=1e-4)


@pytest.mark.parametrize("scale, passes", [(1.000999, True), (1.001001, False), (0.999001, True), (0.998999, False)])
def test_resistance_just_either_side_of_its_limit(scale, passes):
    found = guard.figures("l200", LADDER, COEFFICIENTS, measured(scale_r=scale))
    assert (found["resistance_error_pct_l200"] <= guard.TOLERANCE_PCT) is passes
    assert found["capacitance_error_pct_l200"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, passes", [(1.000999, True), (1.001001, False)])
def test_capacitance_just_either_side_of_its_limit(scale, passes):
    found = guard.figures("l200", LADDER, COEFFICIENTS, measured(scale_c=scale))
    assert (found["capacitance_error_pct_l200"] <= guard.TOLERANCE_PCT) is passes


def test_a_coupled_line_counts_its_neighbour():
    # 200 x (2 + 1) fF with the neighbour grounded; 400 fF would be a third short
    assert guard.figures("l200c", COUPLED, COEFFICIENTS, measured(capacitance=600e-15))["capacitance_error_pct_l200c"] \
        == pytest.approx(0, abs=1e-9)
    assert guard.figures("l200c", COUPLED, COEFFICIENTS, measured(capacitance=400e-15))["capacitance_error_pct_l200c"] \
        == pytest.approx(100 / 3)


def test_the_worst_temperature_counts_in_either_order():
    hot_off = {-40.0: (HAND[-40.0], 400e-15), 125.0: (HAND[125.0] * 1.002, 400e-15)}
    cold_off = {125.0: (HAND[125.0], 400e-15), -40.0: (HAND[-40.0] * 1.002, 400e-15)}
    for found in (hot_off, cold_off):
        assert guard.figures("l200", LADDER, COEFFICIENTS, found)["resistance_error_pct_l200"] == pytest.approx(0.2)


def test_a_layer_without_coefficients_is_held_constant():
    flat = {temp: (700.0, 400e-15) for temp in guard.TEMPERATURES}
    assert guard.figures("l200", LADDER, None, flat)["resistance_error_pct_l200"] == 0


def test_a_missing_temperature_fails():
    with pytest.raises(guard.GuardError, match="no measurement at 125 C"):
        guard.figures("l200", LADDER, COEFFICIENTS, {-40.0: (HAND[-40.0], 400e-15)})


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_garbled_measurement_fails(value):
    with pytest.raises(guard.GuardError, match="cannot compare"):
        guard.figures("l200", LADDER, COEFFICIENTS, measured(scale_r=value))
