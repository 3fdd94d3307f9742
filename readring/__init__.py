from .checks import InputError
from .counts import count_edges
from .edges import frequency, periods, read_edges, read_waveform, rising_edges
from .gating import bus_value, divider_phases, gate_openings, row_bit, span_frequencies
from .search import (CLOCK_PERIOD, CODES, SearchResult, reachable_codes, replay_frequencies,
                     replay_reach, search_counts, window_count, window_cycles)
from .sensitivity import r_squared, sensitivity

__all__ = [
    "CLOCK_PERIOD", "CODES", "InputError", "SearchResult", "bus_value", "count_edges",
    "divider_phases", "frequency", "gate_openings", "periods", "r_squared", "read_edges",
    "read_waveform", "reachable_codes", "replay_frequencies", "replay_reach", "rising_edges",
    "row_bit", "search_counts", "sensitivity", "span_frequencies", "window_count", "window_cycles",
]
