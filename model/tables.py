"""Tables that the model bench's decks print, read strictly: a line that looks like a table
row and can't be read is an error, never a skip."""
import math
import re
from dataclasses import dataclass

from readring.checks import InputError

ROW = re.compile(r"^\s*(table|cell)\b(.*)$")


@dataclass(frozen=True)
class RingTables:
    off: tuple    # (code, ring frequency) of each deasserted window
    on: tuple     # (code, ring frequency) of each asserted window


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{what} is not finite")
    return value


def _code(text, what):
    value = _number(text, what)
    if not value.is_integer() or not 0 <= value <= 31:
        raise InputError(f"{what} is not a code from 0 to 31: {text!r}")
    return int(value)


def read_ring(text):
    off, on = [], []
    for line in text.splitlines():
        match = ROW.match(line)
        if not match or match.group(1) != "table":
            continue
        fields = match.group(2).split()
        if len(fields) != 3 or fields[0] not in ("off", "on"):
            raise InputError(f"garbled table row: {line.strip()!r}")
        code = _code(fields[1], "table code")
        frequency = _number(fields[2], f"frequency at code {code}")
        if frequency <= 0:
            raise InputError(f"no ring edges measured at code {code} ({fields[0]})")
        (off if fields[0] == "off" else on).append((code, frequency))
    if len({code for code, _ in off}) < 3:
        raise InputError("fewer than three deasserted codes in the ring table")
    if not on:
        raise InputError("no asserted code in the ring table")
    return RingTables(tuple(off), tuple(on))


def read_cell(text):
    points = []
    for line in text.splitlines():
        match = ROW.match(line)
        if not match or match.group(1) != "cell":
            continue
        fields = match.group(2).split()
        if len(fields) != 2:
            raise InputError(f"garbled cell row: {line.strip()!r}")
        points.append((_number(fields[0], "VCELL"), _number(fields[1], "read current")))
    if len(points) < 3:
        raise InputError("fewer than three points in the cell's VCELL sweep")
    voltages = [v for v, _ in points]
    if any(b >= a for a, b in zip(voltages, voltages[1:])):
        raise InputError("the cell's VCELL sweep does not fall point by point")
    return tuple(points)
