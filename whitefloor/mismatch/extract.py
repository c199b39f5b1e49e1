"""Threshold and current-factor differences from the Monte Carlo sweeps"""

import dataclasses
import math

import numpy as np
from scipy.interpolate import CubicSpline

from whitefloor import spice
from whitefloor.mismatch.errors import MismatchError

# Fit window in gm/ID, 1/V, on the strong-inversion side of the peak
WINDOW = (4.0, 12.0)
LEAST_POINTS = 4

# Pair offsets are taken at these gm/ID, 1/V, on the strong-inversion side of the peak
OFFSET_GM_ID = (4.0, 8.0, 12.0, 15.0)
BISECTIONS = 40
NEWTON_STEPS = 30
NEWTON_TOLERANCE = 1e-9


@dataclasses.dataclass(frozen=True)
class Spread:
    """A standard deviation with its standard error, from a count of samples."""

    sigma: float
    error: float
    count: int


def spread(values):
    """Return the spread of samples, with the standard error of a normal population."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"a spread needs at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MismatchError("a sample is not a finite number")
    sigma = float(np.std(values, ddof=1))
    return Spread(sigma, sigma / math.sqrt(2 * (values.size - 1)), int(values.size))


def relative_spread(values):
    """Return the spread of samples relative to their mean."""
    values = np.asarray(values, dtype=float)
    found = spread(values)
    mean = float(np.mean(values))
    if mean <= 0:
        raise MismatchError(f"samples with a mean of {mean} have no relative spread")
    return Spread(found.sigma / mean, found.error / mean, found.count)


def checked_currents(vgs, first, second):
    """Return a sweep's gate voltages and current magnitudes, or fail on a sweep that cannot be fitted."""
    vgs = np.asarray(vgs, dtype=float)
    first = np.abs(np.asarray(first, dtype=float))
    second = np.abs(np.asarray(second, dtype=float))
    if first.shape != second.shape or first.ndim != 2 or first.shape[0] != vgs.size:
        raise MismatchError(f"pair currents of shapes {first.shape} and {second.shape} do not match {vgs.size} gate voltages")
    if vgs.size < 3 or not np.all(np.diff(vgs) > 0):
        raise MismatchError("the gate voltages must rise in at least three steps")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MismatchError("a pair current is not a finite number")
    if np.any(first <= 0) or np.any(second <= 0):
        raise MismatchError("a pair carries no current at some gate voltage")
    return vgs, first, second


def pair_differences(vgs, first, second, window=WINDOW):
    """Return each pair's threshold difference in V and current-factor difference as a fraction.

    The drain currents of the two fingers, one column per pair, follow
    dI/I = dbeta/beta - (gm/ID) dVt to first order. The pair's mean current
    gives gm/ID at each gate voltage, and a least-squares line through the
    points of the window gives both differences.
    """
    vgs, first, second = checked_currents(vgs, first, second)
    mean = 0.5 * (first + second)

    # Find the fit window of each pair
    gm_id = np.gradient(np.log(mean), vgs, axis=0)
    rows = np.arange(vgs.size)[:, None]
    peak = np.argmax(gm_id, axis=0)[None, :]
    inside = (rows > peak) & (gm_id >= window[0]) & (gm_id <= window[1])
    counts = inside.sum(axis=0)
    if np.any(counts < LEAST_POINTS):
        pair = int(np.argmin(counts))
        raise MismatchError(
            f"pair {pair} has {int(counts[pair])} points with gm/ID from {window[0]} to {window[1]} /V, at least {LEAST_POINTS} are needed"
        )

    # Fit dI/I = dbeta - g dVt in closed form
    ratio = (first - second) / mean
    weight = inside.astype(float)
    s0 = weight.sum(axis=0)
    s1 = (weight * gm_id).sum(axis=0)
    s2 = (weight * gm_id**2).sum(axis=0)
    sy = (weight * ratio).sum(axis=0)
    sgy = (weight * gm_id * ratio).sum(axis=0)
    determinant = s0 * s2 - s1**2
    if np.any(determinant <= 0):
        raise MismatchError("a pair's window holds a single gm/ID, so threshold and current factor cannot be told apart")
    beta = (sy * s2 - s1 * sgy) / determinant
    threshold = (sy * s1 - s0 * sgy) / determinant
    return threshold, beta


def evaluate(spline, x, interval=None):
    """Evaluate a spline with one column per pair at one abscissa per pair."""
    columns = np.arange(spline.c.shape[-1])
    if interval is None:
        interval = np.clip(np.searchsorted(spline.x, x, side="right") - 1, 0, spline.x.size - 2)
    offset = x - spline.x[interval]
    value = np.zeros_like(offset)
    for power in range(spline.c.shape[0]):
        value = value * offset + spline.c[power, interval, columns]
    return value


def pair_offsets(vgs, first, second, targets=OFFSET_GM_ID):
    """Return each pair's offset in V at each target gm/ID, one row per target.

    The operating point of a pair is where its mean current has the target
    gm/ID on the strong-inversion side of the peak.
    """
    vgs, first, second = checked_currents(vgs, first, second)
    log_mean = CubicSpline(vgs, np.log(0.5 * (first + second)), axis=0)
    slope_mean = log_mean.derivative()
    gm_id = slope_mean(vgs)
    rows = np.arange(vgs.size)[:, None]
    peak = np.argmax(gm_id, axis=0)
    offsets = []
    for target in targets:
        # Bracket the target between two sweep points past the peak
        below = (rows > peak[None, :]) & (gm_id <= target)
        if not np.all(below.any(axis=0)) or np.any(gm_id.max(axis=0) <= target):
            raise MismatchError(f"a pair never reaches gm/ID {target} /V on the strong-inversion side of its peak")
        upper = np.argmax(below, axis=0)
        lower = upper - 1
        low = vgs[lower]
        high = vgs[upper]

        # Bisect within that interval
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            above = evaluate(slope_mean, middle, lower) > target
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        offsets.append(solve_equal_currents(vgs, first, second, 0.5 * (low + high)))
    return np.array(offsets)


def equal_current_offsets(vgs, first, second, gates):
    """Return each pair's offset in V at given gate voltages: the gate difference at equal currents.

    The first finger stays at the gate voltage and the second is moved until
    it carries the same current, on cubic splines of the logarithm of the
    currents. A first finger with the higher threshold gives a positive offset.
    """
    vgs, first, second = checked_currents(vgs, first, second)
    gates = np.broadcast_to(np.asarray(gates, dtype=float), (first.shape[1],)).copy()
    if np.any(gates < vgs[0]) or np.any(gates > vgs[-1]):
        raise MismatchError(f"a gate voltage lies outside the sweep, {vgs[0]:g} V to {vgs[-1]:g} V")
    return solve_equal_currents(vgs, first, second, gates)


def solve_equal_currents(vgs, first, second, gates):
    """Return the offsets at one gate voltage per pair, for currents already checked."""
    log_first = CubicSpline(vgs, np.log(first), axis=0)
    log_second = CubicSpline(vgs, np.log(second), axis=0)
    slope_second = log_second.derivative()
    wanted = evaluate(log_first, gates)
    moved = gates.copy()
    for _ in range(NEWTON_STEPS):
        step = (evaluate(log_second, moved) - wanted) / evaluate(slope_second, moved)
        moved = np.clip(moved - step, vgs[0], vgs[-1])
        if np.max(np.abs(step)) < NEWTON_TOLERANCE:
            return gates - moved
    raise MismatchError("the equal-current gate voltage did not converge")


def read_vectors(path):
    """Return the column of each vector name and the values of a run's raw file."""
    try:
        names, values = spice.read_raw_table(path)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from error
    return {name: number for number, name in enumerate(names)}, values


def read_pairs(path, pairs, sign):
    """Return the gate voltage magnitude and the two fingers' currents of a pair run's raw file."""
    index, values = read_vectors(path)
    try:
        gate = values[:, index["v(g)"]] * sign
        first = values[:, [index[f"i(va{pair})"] for pair in range(pairs)]]
        second = values[:, [index[f"i(vb{pair})"] for pair in range(pairs)]]
    except KeyError as error:
        raise MismatchError(f"{spice.relative(path)}: no vector {error} for {pairs} pairs") from error
    order = np.argsort(gate)
    return gate[order], first[order], second[order]


def read_resistors(path, count, drive_v):
    """Return the resistance of each resistor of a resistor run's raw file."""
    index, values = read_vectors(path)
    try:
        currents = values[0, [index[f"i(vr{item})"] for item in range(count)]]
    except KeyError as error:
        raise MismatchError(f"{spice.relative(path)}: no vector {error} for {count} resistors") from error
    currents = np.abs(currents)
    if np.any(currents <= 0):
        raise MismatchError(f"{spice.relative(path)}: a resistor carries no current")
    return drive_v / currents


def law_constant(spreads, areas):
    """Return the constant of sigma = C / sqrt(WL) as the mean over geometries, with its standard error."""
    if len(spreads) != len(areas) or not spreads:
        raise MismatchError("the law needs one spread per geometry")
    constants = [item.sigma * math.sqrt(area) for item, area in zip(spreads, areas)]
    errors = [item.error * math.sqrt(area) for item, area in zip(spreads, areas)]
    return sum(constants) / len(constants), math.sqrt(sum(error**2 for error in errors)) / len(errors)
