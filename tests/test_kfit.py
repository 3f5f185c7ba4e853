import tomllib

import numpy as np
import pytest
from scipy.optimize import least_squares

from clvtbench import config, kfit
from clvtbench.kfit import FitError

STEPS = [(d_temp, d_volt) for d_temp in (-8.0, 0.0, 8.0) for d_volt in (-0.02, 0.0, 0.02)]


def table_values(arcs=3):
    """A 4 x 4 table per arc, ns, every value distinct."""
    return [0.015 * 1.37 ** slew * 1.91 ** load * (1 + 0.23 * arc)
            for arc in range(arcs) for slew in range(4) for load in range(4)]


def entries(k_temp, k_volt, arcs=3):
    rows = [(value, d_temp, d_volt) for value in table_values(arcs) for d_temp, d_volt in STEPS]
    base, d_temp, d_volt = (np.array(column) for column in zip(*rows))
    return base, kfit.scaled(base, d_temp, d_volt, k_temp, k_volt), d_temp, d_volt


def worst(base, truth, d_temp, d_volt, k_temp, k_volt):
    return float(np.max(kfit.shares(base, truth, d_temp, d_volt, k_temp, k_volt)))


# exact data

def test_table_values_are_distinct():
    assert len(set(table_values())) == 48


@pytest.mark.parametrize("k_temp, k_volt", [(-2.1e-3, -1.7), (0.7e-3, -3.5), (1.2e-3, 0.8), (-0.4e-3, 2.5)])
def test_exact_factors_are_found(k_temp, k_volt):
    found = kfit.fit(*entries(k_temp, k_volt))
    assert found.k_temp == pytest.approx(k_temp, abs=1e-6)
    assert found.k_volt == pytest.approx(k_volt, abs=1e-6)
    assert found.worst < 1e-6


# minimax against least squares

def outlier_entries():
    """Exact factors with 1 % noise (seed 0) and one entry 12 % high."""
    base, truth, d_temp, d_volt = entries(-2.1e-3, -1.7)
    truth = truth * (1 + np.random.default_rng(0).normal(0, 0.01, truth.size))
    truth[np.flatnonzero((d_temp == -8) & (d_volt == -0.02))[7]] *= 1.12
    return base, truth, d_temp, d_volt


def test_minimax_beats_least_squares():
    base, truth, d_temp, d_volt = outlier_entries()
    found = kfit.fit(base, truth, d_temp, d_volt)

    # least squares of the same weighted errors
    weight = kfit.bound(truth)
    pair = least_squares(lambda k: (kfit.scaled(base, d_temp, d_volt, *k) - truth) / weight, [0.0, 0.0]).x
    assert worst(base, truth, d_temp, d_volt, *pair) > 1.4 * found.worst
    assert found.worst == pytest.approx(worst(base, truth, d_temp, d_volt, found.k_temp, found.k_volt))


def test_minimax_is_a_local_minimum():
    base, truth, d_temp, d_volt = outlier_entries()
    found = kfit.fit(base, truth, d_temp, d_volt)
    for step_temp in (-1e-5, 0.0, 1e-5):
        for step_volt in (-1e-3, 0.0, 1e-3):
            moved = worst(base, truth, d_temp, d_volt, found.k_temp + step_temp, found.k_volt + step_volt)
            assert moved >= found.worst - 1e-9


# the bound and the shares

@pytest.mark.parametrize("truth, allowed", [(0.0401, 0.002005), (0.04, 0.002), (0.0399, 0.002), (0.0, 0.002),
                                            (0.2, 0.01), (-0.2, 0.01), (-0.0401, 0.002005), (-0.0399, 0.002)])
def test_bound(truth, allowed):
    assert kfit.bound(truth) == pytest.approx(allowed, rel=1e-12)


def test_bound_of_an_array():
    assert kfit.bound(np.array([0.1, -0.03, 0.5])) == pytest.approx([0.005, 0.002, 0.025])


def test_share_by_hand():
    # scaled 0.1 (1 - 0.002 * 10) (1 + 1.5 * 0.05) = 0.10535 ns, error 4.65 ps against a bound of 5.5 ps
    assert kfit.shares([0.1], [0.11], [10.0], [-0.05], -2e-3, -1.5) == pytest.approx([0.00465 / 0.0055])


def test_share_under_the_floor():
    # 1 ps off a 21 ps value, against the 2 ps floor
    assert kfit.shares([0.02], [0.021], [8.0], [0.0], 0.0, -1.7) == pytest.approx([0.5])


# where the worst share is

def with_base_point_errors(k_temp, k_volt, offsets):
    """Exact entries but for the base-point entries of the first table values, which are off by the given ns. No
    pair of factors moves a base-point entry, so its share stays fixed."""
    base, truth, d_temp, d_volt = entries(k_temp, k_volt, arcs=1)
    at_base = np.flatnonzero((d_temp == 0) & (d_volt == 0))
    truth[at_base[:len(offsets)]] += offsets
    return base, truth, d_temp, d_volt, at_base


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_first_or_last(order):
    base, truth, d_temp, d_volt, at_base = with_base_point_errors(-2.1e-3, -1.7, [0.003])
    chosen = [at_base[0]] + [index for index in range(base.size) if index != at_base[0]]
    chosen = np.array(chosen[::order])
    found = kfit.fit(base[chosen], truth[chosen], d_temp[chosen], d_volt[chosen])
    assert found.at == (0 if order == 1 else base.size - 1)
    assert found.worst == pytest.approx(1.5)


@pytest.mark.parametrize("offsets, expected", [([0.0012, -0.0006], 0), ([0.0006, -0.0012], 1)])
def test_worst_of_two_unequal_errors(offsets, expected):
    base, truth, d_temp, d_volt, at_base = with_base_point_errors(0.7e-3, -3.5, offsets)
    found = kfit.fit(base, truth, d_temp, d_volt)
    assert found.at == at_base[expected]
    assert found.worst == pytest.approx(0.6)


# garbled inputs

def good():
    return [array[:9] for array in entries(-2.1e-3, -1.7, arcs=1)]


def test_nine_entries_fit():
    found = kfit.fit(*good())
    assert found.k_temp == pytest.approx(-2.1e-3, abs=1e-6)


@pytest.mark.parametrize("column", range(4))
def test_unequal_lengths(column):
    arrays = good()
    arrays[column] = arrays[column][:-1]
    with pytest.raises(FitError, match="one base value, ngspice value, temperature step and supply step per entry"):
        kfit.fit(*arrays)


def test_empty_and_two_dimensional():
    with pytest.raises(FitError, match="per entry"):
        kfit.fit([], [], [], [])
    with pytest.raises(FitError, match="per entry"):
        kfit.fit(*(array.reshape(3, 3) for array in good()))


@pytest.mark.parametrize("column", range(4))
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_not_finite(column, value):
    arrays = good()
    arrays[column] = arrays[column].copy()
    arrays[column][4] = value
    with pytest.raises(FitError, match="not a finite number"):
        kfit.fit(*arrays)


@pytest.mark.parametrize("column", [2, 3])
def test_steps_must_move_both(column):
    arrays = good()
    arrays[column] = np.zeros_like(arrays[column])
    with pytest.raises(FitError, match="do not move both temperature and supply"):
        kfit.fit(*arrays)


@pytest.mark.parametrize("column", [2, 3])
def test_one_step_is_enough(column):
    arrays = good()
    kept = arrays[column][8]
    arrays[column] = np.zeros_like(arrays[column])
    arrays[column][8] = kept
    base, _, d_temp, d_volt = arrays
    truth = kfit.scaled(base, d_temp, d_volt, -2.1e-3, -1.7)
    assert kfit.fit(base, truth, d_temp, d_volt).worst < 1e-6


# inv_4's slow-slew, light-load fall entry around hot_low_supply, from our own runs

SLOW_ENTRY = tomllib.loads((config.ROOT / "tests" / "cases" / "inv_4_slow_fall_entry.toml").read_text())


def slow_entry_share(supply_mv, temperature_c):
    values = {(vdd, temp): delay for vdd, temp, delay in SLOW_ENTRY["points"]}
    points = [(round(1.5 + sign * supply_mv / 1000, 3), 95.0 + offset) for sign in (-1, 0, 1)
              for offset in (-temperature_c, 0, temperature_c) if (sign, offset) != (0, 0)]
    truth = np.array([values[point] for point in points])
    d_temp = np.array([temp - 95.0 for _, temp in points])
    d_volt = np.array([vdd - 1.5 for vdd, _ in points])
    return kfit.fit(np.full(len(points), SLOW_ENTRY["base"]), truth, d_temp, d_volt).worst


def test_the_slow_entry_turns_negative_inside_the_widest_window():
    assert min(delay for _, _, delay in SLOW_ENTRY["points"]) < 0 < SLOW_ENTRY["base"]


@pytest.mark.parametrize("supply_mv, temperature_c, holds", [(20, 8, True), (20, 16, False), (40, 8, False),
                                                             (60, 24, False)])
def test_the_slow_entry_alone_limits_the_uncapped_window(supply_mv, temperature_c, holds):
    assert (slow_entry_share(supply_mv, temperature_c) <= 1) == holds
