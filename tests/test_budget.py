"""The sensitivity's mismatch budget against hand-worked slopes."""
import pytest

from model.budget import Spreads, predicted_r_squared, terms
from model.ring import Ring
from readring.checks import InputError

# a ring with T_loop 4 ns, 10 ns deasserted and 5 ns asserted at code 0 (12 units of 1 uA)
RING = Ring(t_loop=4e-9, q=72e-15, i_unit=1e-6, i_cell=60e-6, t_wl0=0.2e-9)
NONE = dict(cell=0.0, leg=0.0, q=0.0, t_loop=0.0, t_wl0=0.0)


def test_slopes_match_the_period_equation():
    # T_off = 10 ns, D_on = 72 fC / 72 uA = 1 ns, T_on = 5.2 ns
    t_off, t_on, d_off, d_on, x = 10e-9, 5.2e-9, 6e-9, 1e-9, 5.0
    expected = {
        "cell": d_on * x / (1 + x) / t_off,
        "leg": abs(d_on / (1 + x) / t_off - t_on * d_off / t_off ** 2),
        "q": abs(-d_on / t_off + t_on * d_off / t_off ** 2),
        "t_loop": abs(-1 / t_off + t_on / t_off ** 2),
        "t_wl0": 1 / t_off,
    }
    for name, slope in expected.items():
        one = dict(NONE, **{name: 1.0})
        assert terms(RING, 0, Spreads(**one))[name] == pytest.approx(slope, rel=1e-4)


def test_a_monitor_spread_as_large_as_the_cell_halves_r_squared():
    cell_only = terms(RING, 0, Spreads(**dict(NONE, cell=0.08)))["cell"]
    leg_slope = terms(RING, 0, Spreads(**dict(NONE, leg=1.0)))["leg"]
    spreads = Spreads(**dict(NONE, cell=0.08, leg=cell_only / leg_slope))
    assert predicted_r_squared(RING, 0, spreads) == pytest.approx(0.5, rel=1e-6)


def test_the_wordline_start_spread_enters_per_second():
    spreads = Spreads(**dict(NONE, cell=0.08, t_wl0=10e-12))
    assert terms(RING, 0, spreads)["t_wl0"] == pytest.approx(1e-3, rel=1e-4)


def test_negative_or_missing_spreads_fail():
    with pytest.raises(InputError):
        Spreads(**dict(NONE, leg=-0.01))
    with pytest.raises(InputError):
        predicted_r_squared(RING, 0, Spreads(**NONE))
    with pytest.raises(InputError):
        terms(RING, 0, dict(NONE))
