from .calibration import (CLOCK_PERIOD, Replay, calibration_cycles, calibration_outcomes, count_bounds,
                          count_error_pct, replay, stored_code_run, worst_replays)
from .ring import BASE_UNITS, CODES, TYPICAL, Ring, leg_units

__all__ = [
    "BASE_UNITS", "CLOCK_PERIOD", "CODES", "Replay", "Ring", "TYPICAL", "calibration_cycles",
    "calibration_outcomes", "count_bounds", "count_error_pct", "leg_units", "replay", "stored_code_run",
    "worst_replays",
]
