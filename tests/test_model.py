from dataclasses import replace

import numpy as np
import pytest

from model import (TYPICAL, Ring, calibration_cycles, count_bounds, count_error_pct, replay,
                   worst_replays)
from model.fit import FitError, fit_asserted, fit_deasserted
from model.jitter import trip_jitter, window_share
from model.tables import read_cell, read_ring
from model.vcell import critical_vcell, current_scale, sensitivity_at
from readring import InputError

RING = Ring(t_loop=3e-9, q=100e-15, i_unit=0.5e-6, i_cell=20e-6, t_wl0=50e-12)


# RING EQUATIONS
def test_period_known_answer():
    # code 8: 20 units of 0.5 uA, 100 fC / 10 uA = 10 ns
    assert RING.period(8) == pytest.approx(13e-9)
    assert RING.period(8, asserted=True) == pytest.approx(3e-9 + 50e-12 + 100e-15 / 30e-6)
    assert RING.divider_frequency(8) == pytest.approx(0.5 / 13e-9)


def test_doubled_charge_doubles_the_discharge():
    doubled = replace(RING, q=2 * RING.q)
    assert doubled.period(8) - doubled.t_loop == pytest.approx(2 * (RING.period(8) - RING.t_loop))


def test_sensitivity_sign_and_value():
    expected = 1 - RING.period(8, True) / RING.period(8)
    assert RING.sensitivity(8) == pytest.approx(expected)
    assert RING.sensitivity(8) > 0
    assert RING.with_cell(0.0).sensitivity(8) < 0      # the WL start alone slows the ring


def test_ring_rejects_bad_parameters():
    with pytest.raises(InputError):
        Ring(t_loop=3e-9, q=-1e-15, i_unit=0.5e-6)
    with pytest.raises(InputError):
        RING.period(32)


# FITS
def _table(ring, codes, asserted=False):
    return [(code, ring.frequency(code, asserted)) for code in codes]


def test_deasserted_fit_recovers_the_ring():
    fitted, residual = fit_deasserted(_table(RING, [0, 1, 2, 4, 8, 16, 31]), RING.i_unit)
    assert fitted.t_loop == pytest.approx(RING.t_loop, rel=1e-6)
    assert fitted.q == pytest.approx(RING.q, rel=1e-6)
    assert residual < 1e-9


def test_deasserted_fit_rejects_a_table_that_slows_with_code():
    rising = [(code, 1 / (5e-9 + 0.2e-9 * code)) for code in (0, 8, 16, 31)]
    with pytest.raises(FitError):
        fit_deasserted(rising, RING.i_unit)


def test_deasserted_fit_needs_three_codes():
    with pytest.raises(InputError):
        fit_deasserted(_table(RING, [4, 4, 8]), RING.i_unit)


def test_asserted_fit_recovers_cell_and_start():
    deasserted = replace(RING, i_cell=0.0, t_wl0=0.0)
    fitted, residual = fit_asserted(deasserted, _table(RING, [4, 10, 14, 18, 28], asserted=True))
    assert fitted.i_cell == pytest.approx(RING.i_cell, rel=1e-3)
    assert fitted.t_wl0 == pytest.approx(RING.t_wl0, rel=1e-2)
    assert residual < 1e-6


def test_asserted_fit_faster_than_the_loop_misfits_without_error():
    deasserted = replace(RING, i_cell=0.0, t_wl0=0.0)
    points = [(code, 1.0 / (0.8 * RING.t_loop)) for code in (10, 14, 18)]
    fitted, residual = fit_asserted(deasserted, points)
    assert fitted.i_cell > 1e-3 and residual > 0.2


# CALIBRATION REPLAY
def test_replay_of_the_typical_ring():
    run = replay(TYPICAL, 128, 2, 0.5)
    assert run.code == 14 and run.count_off == 64 and run.windows == 6
    # the readout bench's 9.72 us: 243 cycles of 40 ns
    assert run.cycles == 243 and run.time == pytest.approx(9.72e-6)


def test_calibration_cycles_and_bounds():
    assert calibration_cycles(7, 2) == 27 + 7 * 36
    assert count_bounds(50.3e6, 2) == (64, 65)
    assert count_bounds(50e6, 0) == (16, 16)


def test_count_error_both_sides_of_target():
    assert count_error_pct(66, 2, 128) == pytest.approx(100 * 4 / 128)
    assert count_error_pct(62, 2, 128) == pytest.approx(100 * 4 / 128)
    assert count_error_pct(8, 0, 128) == pytest.approx(50.0)


def test_worst_replay_in_either_phase_order():
    phases = np.arange(16) / 16
    forward = worst_replays(TYPICAL, 128, 2, phases, 0.01)
    backward = worst_replays(TYPICAL, 128, 2, phases[::-1], 0.01)
    largest = max(replay(TYPICAL, 128, 2, p, s).count_error_pct for p in phases for s in (0.99, 1, 1.01))
    assert forward[0].count_error_pct == backward[0].count_error_pct == largest
    assert forward[1].cycles == backward[1].cycles
    with pytest.raises(InputError):
        worst_replays(TYPICAL, 128, 2, [])


# TABLES
RING_LOG = """trim_code = 14
table off 16 1.03e8
table off 8 8.2e7
table off 0 5.4e7
table on 14 1.76e8
"""


def test_ring_table_known_answer():
    tables = read_ring(RING_LOG)
    assert tables.off == ((16, 1.03e8), (8, 8.2e7), (0, 5.4e7))
    assert tables.on == ((14, 1.76e8),)


@pytest.mark.parametrize("log", [
    RING_LOG.replace("table off 8 8.2e7", "table off 8"),
    RING_LOG.replace("table off 8 8.2e7", "table of 8 8.2e7"),
    RING_LOG.replace("8.2e7", "8.2x7"),
    RING_LOG.replace("table off 0 5.4e7", "table off 40 5.4e7"),
    RING_LOG.replace("table off 0 5.4e7", "table off 0 0"),
    RING_LOG.replace("table on 14 1.76e8\n", ""),
    RING_LOG.replace("table off 0 5.4e7\n", ""),
    "",
])
def test_garbled_or_short_ring_tables_fail(log):
    with pytest.raises(InputError):
        read_ring(log)


CELL_LOG = "cell 1.8 1.4e-4\ncell 1.2 1.0e-4\ncell 0.9 6.0e-5\ncell 0.6 1.0e-5\n"


def test_cell_table_and_scale():
    cell = read_cell(CELL_LOG)
    assert current_scale(cell, 1.8) == pytest.approx(1.0)
    assert current_scale(cell, 1.5) == pytest.approx(1.2e-4 / 1.4e-4)
    with pytest.raises(InputError):
        current_scale(cell, 0.5)


@pytest.mark.parametrize("log", [
    CELL_LOG.replace("cell 1.2 1.0e-4", "cell 1.2"),
    CELL_LOG.replace("cell 1.2 1.0e-4", "cell 1.2 nan"),
    "cell 1.2 1e-4\ncell 1.8 1.4e-4\ncell 0.9 6e-5\n",
    "cell 1.8 1.4e-4\ncell 1.2 1e-4\n",
])
def test_garbled_or_short_cell_tables_fail(log):
    with pytest.raises(InputError):
        read_cell(log)


def test_critical_vcell_where_sensitivity_falls():
    cell = read_cell(CELL_LOG)
    assert sensitivity_at(RING, cell, 8, 0.9) < sensitivity_at(RING, cell, 8, 1.8)
    low = critical_vcell(RING, cell, 8)
    assert low is not None and 0.6 < low < 1.8
    assert sensitivity_at(RING, cell, 8, low) < 0.15 <= sensitivity_at(RING, cell, 8, low + 0.001)
    flat = read_cell("cell 1.8 1.4e-4\ncell 1.2 1.4e-4\ncell 0.6 1.4e-4\n")
    assert critical_vcell(RING, flat, 8) is None


# JITTER
def test_trip_jitter_known_answer():
    # slope = 10 uA * 0.5 V / 100 fC = 5e7 V/s; 1 mV / 10 / 5e7 = 2 ps
    assert trip_jitter(1e-3, 10, 0.5, RING, 8) == pytest.approx(2e-12)
    assert trip_jitter(1e-3, -10, 0.5, RING, 8) == pytest.approx(2e-12)
    assert trip_jitter(2e-3, 10, 0.5, RING, 8) == pytest.approx(4e-12)
    with pytest.raises(InputError):
        trip_jitter(1e-3, 0, 0.5, RING, 8)
    with pytest.raises(InputError):
        trip_jitter(1e-3, 10, -0.5, RING, 8)


def test_window_share_grows_with_the_root_of_the_periods():
    assert window_share(1e-12, 10e-9, 1e-6) == pytest.approx(10 * 1e-12 / 1e-6)
    assert window_share(1e-12, 10e-9, 4e-6) == pytest.approx(window_share(1e-12, 10e-9, 1e-6) / 2)
