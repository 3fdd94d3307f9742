"""Mismatch budget of the sensitivity: S moved by each spread, and the R squared it leaves."""
from dataclasses import dataclass, replace

from readring.checks import InputError, finite_number

from .ring import Ring

STEP = 1e-4  # relative step of the finite differences


@dataclass(frozen=True)
class Spreads:
    cell: float    # 1 sigma of the read current, fraction
    leg: float     # 1 sigma of the leg current at a fixed code, fraction
    q: float       # 1 sigma of the charge to the trip, fraction (the trip's spread over the droop)
    t_loop: float  # 1 sigma of T_loop, s
    t_wl0: float   # 1 sigma of the wordline start, s

    def __post_init__(self):
        for name in ("cell", "leg", "q", "t_loop", "t_wl0"):
            if finite_number(getattr(self, name), name) < 0:
                raise InputError(f"{name} must not be negative")


def _slope(ring, code, field, relative):
    """dS per fractional change of a field (relative) or per second of it."""
    value = getattr(ring, field)
    step = STEP * value if relative else 1e-12
    if step == 0:
        raise InputError(f"{field} is zero, so it has no relative slope")
    up = replace(ring, **{field: value + step}).sensitivity(code)
    down = replace(ring, **{field: value - step}).sensitivity(code)
    slope = (up - down) / (2 * step)
    return slope * value if relative else slope


def terms(ring, code, spreads):
    """1 sigma of S from each source, in units of S."""
    if not isinstance(ring, Ring) or not isinstance(spreads, Spreads):
        raise InputError("terms takes a Ring and Spreads")
    return {
        "cell": abs(_slope(ring, code, "i_cell", True)) * spreads.cell,
        "leg": abs(_slope(ring, code, "i_unit", True)) * spreads.leg,
        "q": abs(_slope(ring, code, "q", True)) * spreads.q,
        "t_loop": abs(_slope(ring, code, "t_loop", False)) * spreads.t_loop,
        "t_wl0": abs(_slope(ring, code, "t_wl0", False)) * spreads.t_wl0,
    }


def predicted_r_squared(ring, code, spreads):
    """R squared of S against the read current when every spread is independent."""
    parts = terms(ring, code, spreads)
    total = sum(value ** 2 for value in parts.values())
    if total == 0:
        raise InputError("no spread at all")
    return parts["cell"] ** 2 / total
