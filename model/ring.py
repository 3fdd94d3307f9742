"""Period of the read ring: T = T_loop + Q / I, asserted T = T_loop + t_WL0 + Q / (I_leg + I_cell)."""
from dataclasses import dataclass, replace

from readring.checks import InputError, finite_number, whole_number

CODES = 32
BASE_UNITS = 12


def leg_units(code, base_units=BASE_UNITS):
    return base_units + whole_number(code, "code", 0, CODES - 1)


@dataclass(frozen=True)
class Ring:
    t_loop: float        # s, sense, restore, precharge and the rest of the cycle
    q: float             # C, charge taken from rbl before the sense trips
    i_unit: float        # A, one leg unit
    i_cell: float = 0.0  # A, the cell's mean current over the asserted discharge
    t_wl0: float = 0.0   # s, wordline start, paid only while asserted
    base_units: int = BASE_UNITS

    def __post_init__(self):
        for name in ("t_loop", "q", "i_unit", "i_cell", "t_wl0"):
            finite_number(getattr(self, name), name)
        if self.t_loop < 0 or self.q <= 0 or self.i_unit <= 0 or self.i_cell < 0:
            raise InputError("t_loop and i_cell must not be negative, q and i_unit must be positive")

    def leg_current(self, code):
        return self.i_unit * leg_units(code, self.base_units)

    def period(self, code, asserted=False):
        if asserted:
            return self.t_loop + self.t_wl0 + self.q / (self.leg_current(code) + self.i_cell)
        return self.t_loop + self.q / self.leg_current(code)

    def frequency(self, code, asserted=False):
        return 1.0 / self.period(code, asserted)

    def divider_frequency(self, code, asserted=False):
        return 0.5 * self.frequency(code, asserted)

    def sensitivity(self, code):
        return 1.0 - self.period(code, True) / self.period(code, False)

    def with_cell(self, i_cell):
        return replace(self, i_cell=i_cell)


# TYPED-IN PARAMETER SETS
# tt from the trim bench of the clean-clone CI run of commit 0174821 (code 14, f_off 100.27 MHz,
# f_on 176.64 MHz) with T_loop 2.7 ns and t_WL0 0 taken as given; the model bench fits its own
# parameters at every corner and never reads these. The logic bench drives the logic from them.
TYPICAL = Ring(t_loop=2.7e-9, q=113.4e-15, i_unit=0.6e-6, i_cell=22.6e-6)
