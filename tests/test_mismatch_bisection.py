"""Operating point of the pair offsets against a closed-form solution"""

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from whitefloor.mismatch import extract

# Sweep of the kind the Monte Carlo runs, coarse enough that a wrong spline piece shows
STEP_V = 0.1
THRESHOLDS = (0.7, 0.9, 1.13)


def moderate_inversion_current(vgs, threshold, beta=1e-4, slope=1.4, thermal=0.02585):
    scale = 2 * slope * thermal
    return beta * 2 * slope * thermal**2 * np.log1p(np.exp((vgs - threshold) / scale)) ** 2


def sweep():
    vgs = np.arange(0.0, 3.3001, STEP_V)
    thresholds = np.array(THRESHOLDS)
    first = moderate_inversion_current(vgs[:, None], thresholds)
    second = moderate_inversion_current(vgs[:, None], thresholds + 0.002, beta=1.01e-4)
    return vgs, first, second


def solved_gate(vgs, log_mean, column, target):
    """Return the first gate past the gm/ID peak where the spline's slope falls to the target.

    Each piece of the slope is a quadratic in the distance from its knot, so
    its crossings come from the quadratic formula.
    """
    coefficients = log_mean.c[:, :, column]
    slopes = log_mean.derivative()(vgs)[:, column]
    peak = vgs[int(np.argmax(slopes))]
    for piece in range(vgs.size - 1):
        cubic, quadratic, linear = coefficients[0, piece], coefficients[1, piece], coefficients[2, piece]
        roots = np.roots([3 * cubic, 2 * quadratic, linear - target])
        width = vgs[piece + 1] - vgs[piece]
        for root in sorted(root.real for root in roots if abs(root.imag) < 1e-12):
            falling = 6 * cubic * root + 2 * quadratic < 0
            gate = vgs[piece] + root
            if 0 <= root <= width and gate > peak and falling:
                return gate
    raise AssertionError(f"no crossing of gm/ID {target} /V in column {column}")


def test_bisection_lands_on_the_closed_form_gate(monkeypatch):
    vgs, first, second = sweep()
    log_mean = CubicSpline(vgs, np.log(0.5 * (first + second)), axis=0)

    # Record the gates that the bisection hands to the equal-current solver
    gates = []
    solver = extract.solve_equal_currents

    def recording(vgs, first, second, found):
        gates.append(np.array(found))
        return solver(vgs, first, second, found)

    monkeypatch.setattr(extract, "solve_equal_currents", recording)
    offsets = extract.pair_offsets(vgs, first, second)
    assert offsets.shape == (len(extract.OFFSET_GM_ID), len(THRESHOLDS))
    for target, found in zip(extract.OFFSET_GM_ID, gates):
        for column in range(len(THRESHOLDS)):
            expected = solved_gate(vgs, log_mean, column, target)
            print(f"gm/ID {target:4.1f} /V, threshold {THRESHOLDS[column]:.2f} V: bisection {found[column]:.12f} V, closed form {expected:.12f} V", flush=True)
            assert found[column] == pytest.approx(expected, abs=1e-9, rel=0)
