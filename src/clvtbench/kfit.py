"""k_volt and k_temp of one table kind of a cell, fitted as OpenSTA scales a table value:
value (1 + k_temp (T - T0)) (1 + k_volt (V - V0)), minimising the worst error over the fit entries."""

import dataclasses

import numpy as np
from scipy import sparse
from scipy.optimize import linprog

from .errors import BenchError

SHARE = 0.05  # of the ngspice value
FLOOR = 0.002  # ns
STEPS = 60  # trust-region steps of the fit at most
SHRINKS = 20  # halvings of the trust region at most, a millionth of it
TIE_WEIGHT = 1e-3  # of the mean share, added to the worst share to choose among pairs of equal worst share


class FitError(BenchError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Fit:
    k_temp: float  # 1/C
    k_volt: float  # 1/V
    worst: float  # worst error over the fit entries, as a share of the bound
    at: int  # index of the entry of the worst error


def bound(truth):
    """The error allowed at each entry: 5 % of the ngspice value or 2 ps, whichever is larger."""
    return np.maximum(SHARE * np.abs(truth), FLOOR)


def scaled(base, d_temp, d_volt, k_temp, k_volt):
    return base * (1 + k_temp * d_temp) * (1 + k_volt * d_volt)


def shares(base, truth, d_temp, d_volt, k_temp, k_volt):
    """|scaled - ngspice| over the bound, each entry."""
    base, truth = np.asarray(base, float), np.asarray(truth, float)
    return np.abs(scaled(base, np.asarray(d_temp, float), np.asarray(d_volt, float), k_temp, k_volt) - truth) / bound(truth)


def _minimax(columns, residual, weight, box=None):
    """x minimising max |residual + columns x| / weight, with |x_i| <= box_i where box is given; returns (x, value)."""
    count, unknowns = columns.shape
    # variables x and t; minimise t subject to +-(residual + columns x) <= t weight
    cost = np.zeros(unknowns + 1)
    cost[-1] = 1
    upper = np.hstack([columns, -weight[:, None]])
    lower = np.hstack([-columns, -weight[:, None]])
    bounds = [(-b, b) for b in box] if box is not None else [(None, None)] * unknowns
    done = linprog(cost, A_ub=np.vstack([upper, lower]), b_ub=np.concatenate([-residual, residual]),
                   bounds=bounds + [(0, None)], method="highs")
    if done.status != 0:
        raise FitError(f"the linear programme of the fit ended with status {done.status}: {done.message}")
    return done.x[:unknowns], done.x[-1]


def fit(base, truth, d_temp, d_volt):
    """The (k_temp, k_volt) pair whose worst error share over the entries is least. base is the table value at the
    base point, truth the ngspice value at a point d_temp (C) and d_volt (V) away from it, both in ns.

    One entry alone can set the worst share and leave a factor free over a range, so the objective is the worst share
    plus TIE_WEIGHT over the entry count times the summed share, which picks the pair that fits the other entries best
    and moves the worst share by no more than a thousandth of the shares that it trades. A linear programme with the
    product k_temp k_volt as a third free unknown starts the search, and trust-region steps of the linearised problem
    move from there while the objective falls."""
    base, truth = np.asarray(base, float), np.asarray(truth, float)
    d_temp, d_volt = np.asarray(d_temp, float), np.asarray(d_volt, float)
    if not (base.shape == truth.shape == d_temp.shape == d_volt.shape) or base.ndim != 1 or not base.size:
        raise FitError("the fit needs one base value, ngspice value, temperature step and supply step per entry")
    if not all(np.isfinite(values).all() for values in (base, truth, d_temp, d_volt)):
        raise FitError("the fit was given a value that is not a finite number")
    if not (np.any(d_temp) and np.any(d_volt)):
        raise FitError("the fit points do not move both temperature and supply")
    weight = bound(truth)
    count = base.size
    tie = TIE_WEIGHT / count
    start, _ = _minimax(np.column_stack([base * d_temp, base * d_volt, base * d_temp * d_volt]), base - truth, weight)
    k = np.array(start[:2])

    def objective(pair):
        found = shares(base, truth, d_temp, d_volt, *pair)
        return float(found.max() + tie * found.sum())

    value = objective(k)
    box = np.maximum(np.abs(k), [1e-3, 1e-1])
    # unknowns: the step, the worst share t and each entry's share u; minimise t + tie sum(u)
    cost = np.concatenate([[0, 0, 1], np.full(count, tie)])
    identity = sparse.diags(weight)
    tied = sparse.hstack([sparse.csr_matrix((count, 2)), -np.ones((count, 1)), sparse.eye(count)])
    for _ in range(STEPS):
        if value < 1e-12:
            break
        residual = scaled(base, d_temp, d_volt, *k) - truth
        columns = np.column_stack([base * d_temp * (1 + k[1] * d_volt), base * d_volt * (1 + k[0] * d_temp)])
        zero = np.zeros((count, 1))
        rows = sparse.vstack([sparse.hstack([np.hstack([columns, zero]), -identity]),
                              sparse.hstack([np.hstack([-columns, zero]), -identity]), tied]).tocsr()
        limits = np.concatenate([-residual, residual, np.zeros(count)])
        for _ in range(SHRINKS):
            done = linprog(cost, A_ub=rows, b_ub=limits, bounds=[(-b, b) for b in box] + [(0, None)] * (count + 1),
                           method="highs")
            if done.status != 0:
                raise FitError(f"the linear programme of the fit ended with status {done.status}: {done.message}")
            trial = k + done.x[:2]
            if objective(trial) < value - 1e-12:
                break
            box = box / 2
        else:
            break
        gain = value - objective(trial)
        k, value = trial, objective(trial)
        box = np.minimum(box * 2, np.maximum(np.abs(k), [1e-3, 1e-1]))
        if gain < 1e-12:
            break
    errors = shares(base, truth, d_temp, d_volt, *k)
    return Fit(float(k[0]), float(k[1]), float(errors.max()), int(errors.argmax()))
