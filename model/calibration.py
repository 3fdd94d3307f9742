"""Replay of the logic's calibration on the ring model: count quantization, window timing, search."""
import math
from dataclasses import dataclass

from readring.checks import InputError, finite_number, whole_number
from readring.search import CLOCK_PERIOD, search_counts, window_count, window_cycles

# LOGIC TIMING IN CLOCK CYCLES
# start is sampled through two flops and acted on at the third edge; a start just after an edge
# waits almost a whole cycle more, which the count of three edges covers
START_EDGES = 3
SETTLE = 24
WINDOW_OVERHEAD = 4      # two cycles before the gate opens, two to read the still counter
FIRST_OPEN = START_EDGES + SETTLE + 2


def calibration_cycles(windows, window):
    """Clock cycles from start to done for a run of this many windows, the asserted one included."""
    windows = whole_number(windows, "windows", 1, 8)
    return START_EDGES + SETTLE + windows * (window_cycles(window) + WINDOW_OVERHEAD)


def count_bounds(frequency, window, clock_period=CLOCK_PERIOD):
    """Fewest and most divider edges that one window can count at this divider frequency."""
    frequency = finite_number(frequency, "frequency")
    if frequency <= 0:
        raise InputError("frequency must be positive")
    edges = frequency * window_cycles(window) * clock_period
    return math.floor(edges), math.ceil(edges)


def count_error_pct(count_off, window, target):
    """Deasserted count scaled to 64 cycles, from target, in percent."""
    target = whole_number(target, "target", 1, 1023)
    scaled = whole_number(count_off, "count_off", 0, 4095) << (3 - whole_number(window, "window", 0, 3))
    return 100.0 * abs(scaled - target) / target


@dataclass(frozen=True)
class Replay:
    code: int
    count_off: int
    count_on: int
    status: int
    windows: int
    cycles: int
    count_error_pct: float

    @property
    def time(self):
        return self.cycles * CLOCK_PERIOD


def replay(ring, target, window, phase=0.0, scale=1.0, clock_period=CLOCK_PERIOD):
    """One calibration run on the model.

    phase is the divider's first edge after each window opens, as a share of its period, and
    scale multiplies every frequency (1 + the jitter's share for a jitter corner).
    """
    phase = finite_number(phase, "phase")
    scale = finite_number(scale, "scale")
    if not 0 <= phase < 1 or scale <= 0:
        raise InputError("phase is a share from 0 up to 1, and scale must be positive")
    length = window_cycles(window) * clock_period
    step = (window_cycles(window) + WINDOW_OVERHEAD) * clock_period
    opened = []

    def count(code, asserted=False):
        t_open = (FIRST_OPEN * clock_period) + len(opened) * step
        opened.append(t_open)
        return window_count(scale * ring.divider_frequency(code, asserted), t_open, phase, length)

    result = search_counts(count, target, window)
    count_on = count(result.code, asserted=True)
    result = search_counts(dict(result.trials), target, window, count_on=count_on)
    windows = len(opened)
    return Replay(result.code, result.count_off, count_on, result.status, windows,
                  calibration_cycles(windows, window), count_error_pct(result.count_off, window, target))
