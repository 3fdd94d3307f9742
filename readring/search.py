from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from .checks import InputError, finite_array, finite_number, increasing, whole_number
from .counts import count_edges

CODES = 32
FIRST_TRIAL = 0b10000
CLOCK_PERIOD = 40e-9   # 25 MHz reference clock
FULL_COUNT = 4095      # the logic's counts saturate here
DEFAULT_WINDOW = 2     # 32 cycles, the window of the readout and model benches
VALID, AT_TOP, AT_ZERO, SILENT = range(4)


@dataclass(frozen=True)
class SearchResult:
    code: int
    count_off: int
    status: int
    trials: tuple        # (code, count) of each deasserted window, in order


def window_cycles(window):
    return 8 << whole_number(window, "window", 0, 3)


def _offset(count, window, target):
    """The count scaled to a 64-cycle window, less the target."""
    return (count << (3 - window)) - target


def _lookup(counts):
    if callable(counts):
        return counts
    if isinstance(counts, Mapping):
        def find(code):
            if code not in counts:
                raise InputError(f"no count for code {code}, which the search measures")
            return counts[code]
        return find
    array = finite_array(counts, "counts")
    if array.size != CODES:
        raise InputError(f"counts has {array.size} values, one for each of {CODES} codes needed")
    return lambda code: array[code]


def _count(value, code):
    return min(whole_number(value, f"count at code {code}", 0, 1 << 40), FULL_COUNT)


def search_counts(counts, target, window, count_on=None):
    """Replay the logic's calibration on the count that each trial code would give.

    counts is a sequence of 32 counts, a mapping from code to count, or a
    function of the code that is called once a window, in window order.
    count_on, if given, takes part in status 3 as in the logic.
    """
    target = whole_number(target, "target", 0, 1023)
    window = whole_number(window, "window", 0, 3)
    lookup = _lookup(counts)
    trials = []

    def measure(code):
        count = _count(lookup(code), code)
        trials.append((code, count))
        return count

    # SUCCESSIVE APPROXIMATION
    code, kept, cut = FIRST_TRIAL, None, None
    for bit in range(4, -1, -1):
        count = measure(code)
        if _offset(count, window, target) > 0:
            cut = count
            code &= ~(1 << bit)
        else:
            kept = count
        if bit:
            code |= 1 << (bit - 1)

    # NEARER OF C AND C + 1
    if kept is None:
        low_code, low_count, high_count, high_valid = 0, measure(0), cut, True
    else:
        low_code, low_count, high_count, high_valid = code, kept, cut, cut is not None and code != CODES - 1
    code, count_off = low_code, low_count
    if high_valid and abs(_offset(high_count, window, target)) < abs(_offset(low_count, window, target)):
        code, count_off = low_code + 1, high_count

    # STATUS
    silent = any(count == 0 for _, count in trials)
    if count_on is not None:
        silent = silent or _count(count_on, code) == 0
    status = run_status(code, _offset(count_off, window, target), silent)
    return SearchResult(code, count_off, status, tuple(trials))


def run_status(code, offset, silent):
    """The logic's status from the kept code, its count's offset from target, and a silent window."""
    if silent:
        return SILENT
    if code == CODES - 1 and offset < 0:
        return AT_TOP
    if code == 0 and offset > 0:
        return AT_ZERO
    return VALID


def window_count(frequency, t_open, phase, length):
    """Divider edges in [t_open, t_open + length) when the first comes phase periods after t_open."""
    period = 1.0 / frequency
    edges = t_open + (phase + np.arange(int(length / period) + 2)) * period
    return count_edges(edges, t_open, t_open + length, record_end=max(edges[-1], t_open + length))


def _windows(open_times, phases, window, clock_period):
    window = whole_number(window, "window", 0, 3)
    length = window_cycles(window) * float(clock_period)
    if not length > 0:
        raise InputError("clock_period must be positive")
    open_times = increasing(finite_array(open_times, "open_times"), "open_times")
    if np.any(np.diff(open_times) < length):
        raise InputError("open_times are closer than one window length")
    phases = finite_array(np.broadcast_to(np.asarray(phases, dtype=float), open_times.shape)
                          if np.ndim(phases) == 0 else phases, "phases")
    if phases.size != open_times.size:
        raise InputError(f"{phases.size} phases for {open_times.size} windows")
    if np.any((phases < 0) | (phases >= 1)):
        raise InputError("phases are shares of a period, from 0 up to 1")
    return open_times, phases, length


def _frequency_table(frequencies):
    if isinstance(frequencies, Mapping):
        table = {}
        for code, value in frequencies.items():
            code = whole_number(code, "code", 0, CODES - 1)
            table[code] = finite_number(value, f"frequency at code {code}")
    else:
        array = finite_array(frequencies, "frequencies", CODES)
        if array.size != CODES:
            raise InputError(f"frequencies has {array.size} values, {CODES} needed")
        table = dict(enumerate(array))
    if any(value <= 0 for value in table.values()):
        raise InputError("frequencies must be positive")
    return table


def replay_frequencies(frequencies, target, window, open_times, phases, clock_period=CLOCK_PERIOD):
    """Replay the calibration from settled divider frequencies f(code).

    frequencies holds all 32 codes, or maps the codes that were measured to
    their frequency; a code that the search asks for and the mapping lacks
    raises InputError. open_times are the gate openings of the calibration run,
    in window order, and phases the time from each opening to the divider's
    first rising edge as a share of its period (one value for all windows, or
    one a window). Each window's count is the number of divider edges in
    [open, open + length).
    """
    table = _frequency_table(frequencies)
    open_times, phases, length = _windows(open_times, phases, window, clock_period)
    used = []

    def count(code):
        index = len(used)
        if index >= open_times.size:
            raise InputError(f"the search needs window {index + 1}, and only {open_times.size} open times were given")
        if code not in table:
            raise InputError(f"the replay asks for code {code}, which has no frequency")
        used.append(index)
        return window_count(table[code], open_times[index], phases[index], length)

    return search_counts(count, target, window)


def reachable_codes(count_range, target, window):
    """Every code that the search can measure when the count of window i at a code
    may be anything from low to high, (low, high) = count_range(i, code)."""
    target = whole_number(target, "target", 0, 1023)
    window = whole_number(window, "window", 0, 3)
    reached = set()

    def bounds(index, code):
        low, high = count_range(index, code)
        return _count(low, code), _count(high, code)

    def walk(index, code, bit, kept):
        reached.add(code)
        low, high = bounds(index, code)
        outcomes = []
        if _offset(high, window, target) > 0:
            outcomes.append((code & ~(1 << bit), kept))
        if _offset(low, window, target) <= 0:
            outcomes.append((code, True))
        for next_code, next_kept in outcomes:
            if bit:
                walk(index + 1, next_code | 1 << (bit - 1), bit - 1, next_kept)
            elif not next_kept:
                reached.add(0)

    walk(0, FIRST_TRIAL, 4, False)
    return sorted(reached)


def replay_reach(known, tolerance, target, window, open_times, phases, clock_period=CLOCK_PERIOD):
    """The codes that replay_frequencies can ask for, before the table is measured.

    known maps a few codes to the frequency seen there in the calibration run,
    and the table may differ from each by the share tolerance. Between and
    beyond them only the rise of the frequency with the code is assumed.
    """
    known = _frequency_table(known)
    tolerance = finite_number(tolerance, "tolerance")
    if not 0 <= tolerance < 1:
        raise InputError("tolerance is a share, from 0 up to 1")
    open_times, phases, length = _windows(open_times, phases, window, clock_period)

    def count_range(index, code):
        if index >= open_times.size:
            raise InputError(f"the search can need window {index + 1}, and only {open_times.size} open times were given")
        below = [value for other, value in known.items() if other <= code]
        above = [value for other, value in known.items() if other >= code]
        low = window_count(max(below) * (1 - tolerance), open_times[index], phases[index], length) if below else 0
        high = window_count(min(above) * (1 + tolerance), open_times[index], phases[index], length) if above else FULL_COUNT
        return low, high

    return reachable_codes(count_range, target, window)
