"""Ring parameters from the transistor tables of one corner."""
import numpy as np

from readring.checks import InputError

from .ring import Ring, leg_units


class FitError(InputError):
    """The tables do not follow T = T_loop + Q / I closely enough to give a ring."""


def fit_deasserted(points, i_unit):
    """T_loop and Q from (code, frequency) of deasserted windows: T = T_loop + Q / (i_unit (12 + code)).

    Returns the ring and the largest residual of the fit, as a share of the period.
    """
    if i_unit <= 0:
        raise InputError("i_unit must be positive")
    codes = np.array([code for code, _ in points], dtype=int)
    periods = np.array([1.0 / frequency for _, frequency in points])
    if np.unique(codes).size < 3:
        raise InputError("the deasserted fit needs at least three codes")
    inverse = 1.0 / (i_unit * np.array([leg_units(code) for code in codes]))
    q, t_loop = np.polyfit(inverse, periods, 1)
    if q <= 0 or t_loop < 0:
        raise FitError(f"the deasserted table gives Q = {q:.3g} C and T_loop = {t_loop:.3g} s")
    ring = Ring(t_loop=float(t_loop), q=float(q), i_unit=float(i_unit))
    residual = np.max(np.abs(t_loop + q * inverse - periods) / periods)
    return ring, float(residual)


def _asserted_error(ring, codes, periods, i_cell):
    discharge = ring.q / (np.array([ring.leg_current(code) for code in codes]) + i_cell)
    t_wl0 = max(0.0, float(np.mean(periods - ring.t_loop - discharge)))
    model = ring.t_loop + t_wl0 + discharge
    return float(np.sum(((model - periods) / periods) ** 2)), t_wl0


def fit_asserted(ring, points):
    """The cell's mean current over the discharge and the WL start, t_WL0 >= 0, from
    (code, frequency) of asserted windows at the deasserted ring's T_loop and Q."""
    codes = np.array([code for code, _ in points], dtype=int)
    periods = np.array([1.0 / frequency for _, frequency in points])
    if codes.size < 1:
        raise InputError("the asserted fit needs at least one window")
    # an asserted period at or below T_loop has no positive discharge time: the fit then runs to
    # the top of its current range with a large residual, and the model's figures show the misfit
    # one point fixes the current with t_WL0 = 0; more points share the error with t_WL0
    grid = np.geomspace(1e-8, 1e-2, 2401)
    errors = [_asserted_error(ring, codes, periods, current)[0] for current in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if _asserted_error(ring, codes, periods, left)[0] < _asserted_error(ring, codes, periods, right)[0]:
            high = right
        else:
            low = left
    i_cell = 0.5 * (low + high)
    error, t_wl0 = _asserted_error(ring, codes, periods, i_cell)
    if codes.size == 1:
        t_wl0 = 0.0
        i_cell = float(ring.q / (periods[0] - ring.t_loop) - ring.leg_current(int(codes[0])))
        error = 0.0
    if i_cell <= 0:
        raise FitError("the asserted table gives no cell current")
    fitted = Ring(ring.t_loop, ring.q, ring.i_unit, float(i_cell), float(t_wl0), ring.base_units)
    return fitted, float(np.sqrt(error / codes.size))
