"""I-V table arithmetic."""

from __future__ import annotations

import math
from typing import Sequence

# A clamp table whose typ column never exceeds this (A) is not written (the s2ibis FAQ, question 4).
CLAMP_TOLERANCE = 1e-6
# The FAQ extrapolates above Vcc through the point at Vcc and the point five points before it.
POINTS_BEFORE_VCC = 5

_TOLERANCE = 1e-6  # V


class TableError(ValueError):
    """A table cannot be evaluated or built as asked."""


def interpolate(voltage: Sequence[float], current: Sequence[float | None], at: float) -> float:
    """Linear between points and the end slope beyond them, as the IBIS specification has a simulator do.

    A column that holds NA (None) cannot be evaluated.
    """
    # Check the table
    if len(voltage) != len(current) or len(voltage) < 2:
        raise TableError("a table needs two or more points and a current for each voltage")
    if any(value is None for value in current):
        raise TableError("the column holds NA")
    if not all(math.isfinite(value) for value in (*current, *voltage)):
        raise TableError("the table holds a value that is not a finite number")
    if any(b <= a for a, b in zip(voltage, voltage[1:])):
        raise TableError("voltages are not strictly ascending")
    if not math.isfinite(at):
        raise TableError(f"cannot evaluate at {at}")

    # Find the interval holding at, or the end interval beyond either end
    low = 0
    high = len(voltage) - 1
    if at <= voltage[0]:
        index = 0
    elif at >= voltage[-1]:
        index = high - 1
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if voltage[middle] <= at:
                low = middle
            else:
                high = middle
        index = low

    v0, v1 = voltage[index], voltage[index + 1]
    i0, i1 = current[index], current[index + 1]
    return i0 + (i1 - i0) * (at - v0) / (v1 - v0)


def row_of(voltage: Sequence[float], at: float) -> int:
    """Index of the row at this voltage, within 1 uV."""
    for index, value in enumerate(voltage):
        if abs(value - at) < _TOLERANCE:
            return index
    raise TableError(f"{at} V is not a row of the voltage column")


def clamp_written(typ: Sequence[float], tolerance: float = CLAMP_TOLERANCE) -> bool:
    return any(abs(value) > tolerance for value in typ)


def faq_line(voltage: Sequence[float], current: Sequence[float], vcc: float, at: float) -> float:
    """The straight line through the table's point at Vcc and the point five points before Vcc."""
    row = row_of(voltage, vcc)
    if row < POINTS_BEFORE_VCC:
        raise TableError(f"the table has no point five before Vcc = {vcc} V")
    v0, v1 = voltage[row - POINTS_BEFORE_VCC], voltage[row]
    i0, i1 = current[row - POINTS_BEFORE_VCC], current[row]
    return i1 + (i1 - i0) * (at - v1) / (v1 - v0)


def clamp_rows(grid: Sequence[float], vmax: float) -> list[int]:
    """The grid rows from -Vcc to Vcc of the highest corner, which every clamp table spans."""
    return [index for index, value in enumerate(grid) if -vmax - _TOLERANCE <= value <= vmax + _TOLERANCE]


def clamp_pair(grid: Sequence[float], off_pad: Sequence[float], off_table: Sequence[float], vcc: float,
               vmax: float) -> tuple[list[float], list[float], list[float]]:
    """(clamp voltages, GND Clamp, POWER Clamp) of one corner, from the off current on both axes.

    A corner whose Vcc is below the highest has clamp rows past its own Vcc, where the other clamp conducts.
    There the other clamp's current is taken out, so an IBIS simulator that adds both clamps counts the off
    current once.
    """
    rows = clamp_rows(grid, vmax)
    voltage = [grid[row] for row in rows]
    gnd_pad = {round(grid[row], 6): off_pad[row] for row in range(len(grid))}
    power_table = {round(grid[row], 6): off_table[row] for row in range(len(grid))}

    # Make the GND Clamp against pad voltage
    gnd, power = [], []
    for v in voltage:
        if v <= vcc + _TOLERANCE:
            gnd.append(gnd_pad[round(v, 6)])
        else:
            # Pad above this corner's Vcc: that current is the POWER Clamp's, at table voltage Vcc - v.
            gnd.append(gnd_pad[round(v, 6)] - power_table[round(vcc - v, 6)])

    # Make the POWER Clamp against table voltage Vcc - Vpad
    for x in voltage:
        if x <= vcc + _TOLERANCE:
            power.append(power_table[round(x, 6)])
        else:
            # Pad below 0 V: that current is the GND Clamp's, at pad voltage Vcc - x.
            power.append(power_table[round(x, 6)] - gnd_pad[round(vcc - x, 6)])
    return voltage, gnd, power
