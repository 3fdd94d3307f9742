"""The cell's read current against VCELL, and the sensitivity that follows from it."""
import numpy as np

from readring.checks import InputError

NOMINAL_VCELL = 1.8
CRITICAL_SENSITIVITY = 0.15


def current_scale(points, vcell):
    """Read current at vcell over that at 1.8 V, from the lone cell's DC sweep (linear between points)."""
    voltages = np.array([v for v, _ in points])[::-1]
    currents = np.array([i for _, i in points])[::-1]
    if not voltages[0] <= vcell <= voltages[-1]:
        raise InputError(f"VCELL {vcell} V is outside the sweep, {voltages[0]} to {voltages[-1]} V")
    nominal = np.interp(NOMINAL_VCELL, voltages, currents)
    if nominal <= 0:
        raise InputError("the cell reads no current at 1.8 V")
    return float(max(np.interp(vcell, voltages, currents), 0.0) / nominal)


def sensitivity_at(ring, points, code, vcell):
    return ring.with_cell(ring.i_cell * current_scale(points, vcell)).sensitivity(code)


def critical_vcell(ring, points, code, step=0.001):
    """Highest VCELL, walking down from 1.8 V in steps of 1 mV, where S falls below 0.15.

    Returns None when S stays at or above 0.15 down to the end of the sweep.
    """
    lowest = min(v for v, _ in points)
    for vcell in np.arange(NOMINAL_VCELL, lowest - 1e-12, -step):
        if sensitivity_at(ring, points, code, float(vcell)) < CRITICAL_SENSITIVITY:
            return float(vcell)
    return None
