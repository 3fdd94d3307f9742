"""Jitter of the ring, estimated from .noise of the sensing stage at its DC trip.

ngspice's devices are silent in a transient run, so this is an estimate: the input-referred
noise of the sensing stage over the slope of rbl at the trip, once a period. The other
stages' noise is left out.
"""
import math

from readring.checks import InputError, finite_number


def trip_jitter(output_noise, gain, droop, ring, code):
    """RMS time error of one trip, from the sensing stage's integrated output noise (V rms),
    its DC gain and droop at the trip, and the ring's leg current and Q (slope = I_leg droop / Q)."""
    for name, value in (("output_noise", output_noise), ("gain", gain), ("droop", droop)):
        finite_number(value, name)
    if output_noise < 0 or gain == 0 or droop <= 0:
        raise InputError("noise must not be negative, gain must not be 0 and droop must be positive")
    slope = ring.leg_current(code) * droop / ring.q
    return output_noise / abs(gain) / slope


def window_share(period_jitter, ring_period, window_length):
    """RMS share of frequency error over one window of independent periods."""
    periods = window_length / ring_period
    return math.sqrt(periods) * period_jitter / window_length
