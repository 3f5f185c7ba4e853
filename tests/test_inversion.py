import math

import pytest

from clvtbench import inversion, tables
from clvtbench.inversion import COLD, HOT, Crossing, InversionError

TEMPERATURES = (-40, 0, 25, 85, 125)


def table(supplies, temperatures, delay):
    transition = tuple(tuple(value / 2 for value in row) for row in delay)
    return tables.StageTable("sky130_fd_sc_hd__inv_4", "A", "-", "rise", "fall", "l200", tuple(supplies),
                             tuple(temperatures), tuple(map(tuple, delay)), transition)


# slope

def test_slope_by_hand():
    # The temperatures sum to 195 C, a mean of 39 C, so they sit -79, -39, -14, 46 and 86 C from it, and their
    # squares sum to 6241 + 1521 + 196 + 2116 + 7396 = 17470. The delays have a mean of 1.60 / 5 = 0.32 ns and sit
    # -0.02, -0.01, -0.01, 0.01 and 0.03 ns from it, so the products sum to 1.58 + 0.39 + 0.14 + 0.46 + 2.58 = 5.15.
    delays = (0.30, 0.31, 0.31, 0.33, 0.35)
    assert inversion.slope(TEMPERATURES, delays) == pytest.approx(5.15 / 17470, rel=1e-12)


def test_slope_of_a_straight_line_in_any_order():
    delays = [0.5 - 2e-4 * temp for temp in TEMPERATURES]
    assert inversion.slope(TEMPERATURES, delays) == pytest.approx(-2e-4, rel=1e-9)
    assert inversion.slope(TEMPERATURES[::-1], delays[::-1]) == pytest.approx(-2e-4, rel=1e-9)


@pytest.mark.parametrize("temperatures, delays", [
    ((25,), (0.3,)),
    ((25, 25), (0.3, 0.4)),
    ((), ()),
    ((-40, 25), (0.3,)),
    ((-40, 25, 125), (0.3, math.nan, 0.4)),
    ((-40, 25, 125), (0.3, math.inf, 0.4)),
    ((-40, math.nan, 125), (0.3, 0.35, 0.4)),
], ids=["one", "one-twice", "none", "unequal-lengths", "nan", "inf", "nan-temperature"])
def test_slope_refuses(temperatures, delays):
    with pytest.raises(InversionError):
        inversion.slope(temperatures, delays)


def test_sense_of_each_sign():
    assert inversion.sense(1e-9) == HOT
    assert inversion.sense(-1e-9) == COLD
    assert inversion.sense(0.0) == "flat"


# crossings

@pytest.mark.parametrize("slopes, direction", [
    ((-2.0, -1.0, 3.0), f"{COLD} below, {HOT} above"),
    ((2.0, 1.0, -3.0), f"{HOT} below, {COLD} above"),
], ids=["cold-to-hot", "hot-to-cold"])
def test_a_sign_change_in_each_direction(slopes, direction):
    (found,) = inversion.crossings((0.9, 1.0, 1.1), slopes)
    # a quarter of the way from 1.0 V, where the slope is a third of the size of the one at 1.1 V
    assert found.voltage == pytest.approx(1.025, abs=1e-12)
    assert (found.low, found.high) == (1.0, 1.1)
    assert (found.slope_low, found.slope_high) == slopes[1:]
    assert found.direction == direction


def test_two_sign_changes_in_order():
    first, second = inversion.crossings((0.9, 1.0, 1.1, 1.2), (-1.0, 3.0, 2.0, -2.0))
    assert (first.low, first.high) == (0.9, 1.0) and first.voltage == pytest.approx(0.925, abs=1e-12)
    assert (second.low, second.high) == (1.1, 1.2) and second.voltage == pytest.approx(1.15, abs=1e-12)


def test_no_sign_change():
    assert inversion.crossings((0.9, 1.0, 1.1), (-3.0, -1.0, -0.5)) == []
    assert inversion.crossings((0.9, 1.0, 1.1), (0.5, 1.0, 3.0)) == []


def test_a_zero_slope_at_an_interior_supply_is_the_crossing():
    assert inversion.crossings((0.9, 1.0, 1.1), (-1.0, 0.0, 2.0)) == [Crossing(1.0, 0.9, 1.1, -1.0, 2.0)]


@pytest.mark.parametrize("slopes, expected", [
    ((0.0, 1.0, 2.0), Crossing(0.9, 0.9, 1.0, 0.0, 1.0)),
    ((-1.0, -2.0, 0.0), Crossing(1.1, 1.0, 1.1, -2.0, 0.0)),
], ids=["lowest", "highest"])
def test_a_zero_slope_at_an_end_is_bracketed_inside_the_grid(slopes, expected):
    assert inversion.crossings((0.9, 1.0, 1.1), slopes) == [expected]


def test_a_crossing_in_the_last_interval():
    (found,) = inversion.crossings((0.9, 1.0, 1.1), (-3.0, -2.0, 1.0))
    assert (found.low, found.high) == (1.0, 1.1)
    assert found.voltage == pytest.approx(1.0 + 0.1 * 2 / 3, abs=1e-12)


@pytest.mark.parametrize("slopes, voltage", [((1.0, -3.0), 1.1), ((3.0, -1.0), 1.3)],
                         ids=["quarter", "three-quarters"])
def test_unequal_slopes_put_the_crossing_at_a_quarter_or_three_quarters(slopes, voltage):
    (found,) = inversion.crossings((1.0, 1.4), slopes)
    assert found.voltage == pytest.approx(voltage, abs=1e-12)
    assert inversion.interpolate(1.0, 1.4, *slopes) == pytest.approx(voltage, abs=1e-12)


def test_a_crossing_a_quarter_into_its_bracket():
    # -1e-4 below and 3e-4 ns/C above is a quarter of the 50 mV bracket from its low end; taken from the high end
    # it would be 1.0375 V
    assert inversion.interpolate(1.00, 1.05, -1e-4, 3e-4) == pytest.approx(1.0125, abs=1e-12)
    (found,) = inversion.crossings((0.95, 1.00, 1.05), (-2e-4, -1e-4, 3e-4))
    assert found.voltage == pytest.approx(1.0125, abs=1e-12)
    assert (found.low, found.high, found.slope_low, found.slope_high) == (1.00, 1.05, -1e-4, 3e-4)


@pytest.mark.parametrize("supplies, slopes", [
    ((0.9, 1.0, 1.1), (-1.0, 1.0)),
    ((0.9, 1.0), (-1.0, 1.0, 2.0)),
    ((0.9,), (-1.0,)),
    ((1.0, 0.9, 1.1), (-1.0, 1.0, 2.0)),
    ((0.9, 1.0, 1.0), (-1.0, 1.0, 2.0)),
], ids=["short-slopes", "short-supplies", "one-supply", "descending", "doubled-supply"])
def test_garbled_crossings_input_fails(supplies, slopes):
    with pytest.raises(InversionError):
        inversion.crossings(supplies, slopes)


# whole tables

@pytest.mark.parametrize("slope, kept", [(2e-4, HOT), (-2e-4, COLD)])
def test_a_table_that_keeps_its_sign(slope, kept):
    supplies, temperatures = (0.9, 1.0, 1.1), (-40, 25, 125)
    delay = [[base + slope * (1 + index) * temp for temp in temperatures]
             for index, base in enumerate((0.9, 0.6, 0.4))]
    found = inversion.inversion(table(supplies, temperatures, delay))
    assert found.crossings == () and found.kept == kept


def test_a_table_whose_slope_changes_sign_in_its_last_interval():
    # delays straight in temperature, so the least-squares slope at each supply is exactly its coefficient
    supplies, temperatures = (0.9, 1.0, 1.1), (-40, 25, 125)
    coefficients = (-2e-4, -1e-4, 3e-4)
    delay = [[base + coefficient * temp for temp in temperatures]
             for base, coefficient in zip((0.9, 0.6, 0.4), coefficients)]
    assert len({value for row in delay for value in row}) == 9

    found = inversion.inversion(table(supplies, temperatures, delay))
    assert found.slopes == pytest.approx(coefficients, rel=1e-9)
    assert found.kept is None
    (crossing,) = found.crossings
    assert (crossing.low, crossing.high) == (1.0, 1.1)
    assert crossing.voltage == pytest.approx(1.025, abs=1e-9)
