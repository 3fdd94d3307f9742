import numpy as np
import pytest

from readring import (InputError, count_edges, reachable_codes, replay_frequencies, replay_reach,
                      search_counts, window_count, window_cycles)


def linear_counts(base, step):
    return [base + step * code for code in range(32)]


def test_worked_search():
    # Window 2 doubles the count: scaled 80 + 4 * code, so code 12 meets 128 exactly.
    result = search_counts(linear_counts(40, 2), target=128, window=2)
    assert [code for code, _ in result.trials] == [16, 8, 12, 14, 13]
    assert (result.code, result.count_off, result.status) == (12, 64, 0)


def test_window_scaling():
    counts = linear_counts(40, 2)
    assert search_counts(counts, 128, 1).code == 0       # scaled 160 + 8 * code
    assert search_counts(counts, 128, 2).code == 12      # scaled 80 + 4 * code
    assert search_counts(counts, 128, 3).code == 31      # 40 + 2 * code


@pytest.mark.parametrize("low, high, want", [(60, 65, 13), (63, 68, 12), (62, 66, 12)])
def test_nearer_of_c_and_c_plus_1(low, high, want):
    # Scaled by 2 at window 2: code 12 sits below 128 and code 13 above.
    counts = [50] * 12 + [low] + [high] + [80] * 18
    result = search_counts(counts, target=128, window=2)
    assert result.code == want
    assert result.count_off == (low if want == 12 else high)


def test_code_31_still_slow():
    result = search_counts([10] * 32, target=128, window=2)
    assert (result.code, result.count_off, result.status) == (31, 10, 1)
    assert len(result.trials) == 5


def test_code_0_still_fast():
    counts = [100 + code for code in range(32)]
    result = search_counts(counts, target=128, window=2)
    assert [code for code, _ in result.trials] == [16, 8, 4, 2, 1, 0]
    assert (result.code, result.count_off, result.status) == (0, 100, 2)


def test_code_0_or_1():
    counts = [70, 63] + [90] * 30
    result = search_counts(counts, target=128, window=2)
    assert (result.code, result.count_off, result.status) == (1, 63, 0)
    counts = [63, 70] + [90] * 30
    assert search_counts(counts, target=128, window=2).code == 0


def test_silent_windows():
    assert search_counts([0] * 32, target=128, window=2).status == 3
    assert search_counts(linear_counts(40, 2), 128, 2, count_on=0).status == 3
    assert search_counts(linear_counts(40, 2), 128, 2, count_on=80).status == 0


def test_saturation():
    result = search_counts({16: 5000, 8: 5000, 4: 5000, 2: 5000, 1: 5000, 0: 5000}, 1023, 3)
    assert result.count_off == 4095 and result.status == 2


@pytest.mark.parametrize("counts, target, window", [
    ([40] * 31, 128, 2),
    ([40] * 31 + [np.nan], 128, 2),
    ([40] * 31 + [-1], 128, 2),
    ([40.5] * 32, 128, 2),
    ([], 128, 2),
    ({16: 40, 24: 40}, 128, 2),
    ([40] * 32, 1024, 2),
    ([40] * 32, 128, 4),
    ([40] * 32, 128.5, 2),
])
def test_bad_input_raises(counts, target, window):
    with pytest.raises(InputError):
        search_counts(counts, target, window)


# REPLAY FROM FREQUENCIES
STEP = 1.013
FREQUENCIES = 51e6 * STEP ** (np.arange(32) - 16)
OPEN_TIMES = np.arange(6) * 1e-6


def synthetic_count(code, t_open, phase, window=0):
    period = 1 / FREQUENCIES[code]
    edges = t_open - period + (phase + np.arange(40)) * period
    return count_edges(edges, t_open, t_open + window_cycles(window) * 40e-9)


def test_one_edge_moves_the_code():
    # At window 0 a count of about 16 spans five codes of 1.3%, so the phase
    # in the first window decides between codes 16 and 15.
    opens = iter(OPEN_TIMES)
    late = search_counts(lambda code: synthetic_count(code, next(opens), 0.5), 128, 0)
    opens = iter(OPEN_TIMES)
    phases = iter([0.1] + [0.5] * 5)
    early = search_counts(lambda code: synthetic_count(code, next(opens), next(phases)), 128, 0)
    assert late.trials[0] == (16, 16)
    assert early.trials[0] == (16, 17)
    assert (late.code, early.code) == (16, 15)
    assert replay_frequencies(FREQUENCIES, 128, 0, OPEN_TIMES, 0.5) == late
    assert replay_frequencies(FREQUENCIES, 128, 0, OPEN_TIMES, [0.1] + [0.5] * 5) == early


def test_replay_at_long_window_within_a_code():
    codes = [replay_frequencies(FREQUENCIES, 128, 3, OPEN_TIMES * 4, phase).code for phase in np.linspace(0, 0.95, 20)]
    assert max(codes) - min(codes) == 1


@pytest.mark.parametrize("frequencies, open_times, phases", [
    (FREQUENCIES[:31], OPEN_TIMES, 0.5),
    (np.where(np.arange(32) == 3, np.nan, FREQUENCIES), OPEN_TIMES, 0.5),
    (-FREQUENCIES, OPEN_TIMES, 0.5),
    (FREQUENCIES, OPEN_TIMES[:4], 0.5),
    (FREQUENCIES, OPEN_TIMES[::-1], 0.5),
    (FREQUENCIES, OPEN_TIMES * 1e-3, 0.5),
    (FREQUENCIES, OPEN_TIMES, 1.0),
    (FREQUENCIES, OPEN_TIMES, [0.5] * 5),
])
def test_bad_replay_input_raises(frequencies, open_times, phases):
    with pytest.raises(InputError):
        replay_frequencies(frequencies, 128, 0, open_times, phases)


def test_window_count_edges():
    # 50 MHz over 320 ns: 16 periods, one edge more when the first falls on the opening
    assert window_count(50e6, 1e-6, 0.0, 320e-9) == 16
    assert window_count(50e6, 1e-6, 0.5, 320e-9) == 16
    assert window_count(49e6, 1e-6, 0.9, 320e-9) == 15


def test_replay_from_a_partial_table():
    full = replay_frequencies(FREQUENCIES, 128, 0, OPEN_TIMES, 0.5)
    measured = {code: FREQUENCIES[code] for code, _ in full.trials}
    assert replay_frequencies(measured, 128, 0, OPEN_TIMES, 0.5) == full
    del measured[full.trials[-1][0]]
    with pytest.raises(InputError):
        replay_frequencies(measured, 128, 0, OPEN_TIMES, 0.5)


# REACH OF THE SEARCH
def test_reach_of_exact_counts_is_the_path():
    counts = linear_counts(40, 2)
    result = search_counts(counts, target=128, window=2)
    reach = reachable_codes(lambda index, code: (counts[code], counts[code]), 128, 2)
    assert reach == sorted(code for code, _ in result.trials)


def test_reach_of_unknown_counts_is_every_code():
    assert reachable_codes(lambda index, code: (0, 4095), 128, 2) == list(range(32))


def test_reach_forks_on_an_uncertain_count():
    # Code 16 may give 63 or 65 at window 2, so both halves are searched from there.
    counts = linear_counts(40, 2)
    def count_range(index, code):
        return (63, 65) if code == 16 else (counts[code], counts[code])
    reach = reachable_codes(count_range, 128, 2)
    assert {8, 24, 12, 20} <= set(reach)


@pytest.mark.parametrize("phase", [0.05, 0.5, 0.95])
def test_replay_reach_holds_the_replay(phase):
    # Only the path codes are known, 0.2 % off; the table then replays within the reach.
    path = replay_frequencies(FREQUENCIES, 128, 0, OPEN_TIMES, phase)
    known = {code: FREQUENCIES[code] * 1.002 for code, _ in path.trials}
    reach = replay_reach(known, 0.005, 128, 0, OPEN_TIMES, phase)
    assert {code for code, _ in path.trials} <= set(reach)
    table = {code: FREQUENCIES[code] for code in reach}
    assert replay_frequencies(table, 128, 0, OPEN_TIMES, phase) == path
    assert len(reach) < 32


def test_replay_reach_bad_tolerance():
    with pytest.raises(InputError):
        replay_reach({16: 51e6}, 1.5, 128, 0, OPEN_TIMES, 0.5)
