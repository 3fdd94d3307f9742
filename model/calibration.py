"""Replay of the logic's calibration on the ring model: count quantization, window timing, search."""
import itertools
import math
from dataclasses import dataclass

from readring.checks import InputError, finite_number, whole_number
from readring.search import (CLOCK_PERIOD, CODES, FULL_COUNT, SearchResult, run_status, search_counts,
                             window_count, window_cycles)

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


def worst_replays(ring, target, window, phases, share=0.0):
    """Replays at every phase, each at the ring's frequencies and at 1 -/+ share of them;
    returns the run with the largest count error and the run that took longest."""
    runs = [replay(ring, target, window, phase, scale) for phase in phases
            for scale in (1 - share, 1.0, 1 + share)]
    if not runs:
        raise InputError("no phase to replay")
    return max(runs, key=lambda run: run.count_error_pct), max(runs, key=lambda run: run.cycles)


def stored_code_run(code, count_off, count_on, target, window):
    """The logic's result with recal low, from its two windows at the stored code."""
    code = whole_number(code, "code", 0, CODES - 1)
    count_off = min(whole_number(count_off, "count_off", 0, 1 << 40), FULL_COUNT)
    count_on = min(whole_number(count_on, "count_on", 0, 1 << 40), FULL_COUNT)
    target = whole_number(target, "target", 0, 1023)
    offset = (count_off << (3 - whole_number(window, "window", 0, 3))) - target
    status = run_status(code, offset, count_off == 0 or count_on == 0)
    return SearchResult(code, count_off, status, ((code, count_off),))


def calibration_outcomes(bounds, target, window, stored_code=None):
    """Every (code, status) that a run can end on when each window counts either the fewest or
    the most edges of bounds(code, asserted); with stored_code the run has recal low."""
    outcomes = set()
    # seven windows at most: five trials, code 0 and the asserted window
    for choice in itertools.product((0, 1), repeat=7):
        taken = []

        def count(code, asserted=False):
            taken.append(code)
            return bounds(code, asserted)[choice[len(taken) - 1]]

        if stored_code is None:
            result = search_counts(count, target, window)
            count_on = count(result.code, asserted=True)
            result = search_counts(dict(result.trials), target, window, count_on=count_on)
        else:
            count_off = count(stored_code)
            result = stored_code_run(stored_code, count_off, count(stored_code, asserted=True), target, window)
        outcomes.add((result.code, result.status))
    return frozenset(outcomes)
