"""I-V table arithmetic of the s2ibis FAQ's per-pin plan (question 6): interpolation, clamps, partitioning, lines.

Every function takes one corner's column. The grid is the one voltage column of all corners (sweeps.iv_grid).
"""

from __future__ import annotations

import math
from typing import Sequence

# The s2ibis FAQ, question 4: a clamp table whose typ column never exceeds this (A) is not written.
CLAMP_TOLERANCE = 1e-6
# The FAQ extrapolates above Vcc through the point at Vcc and the point five points before it.
POINTS_BEFORE_VCC = 5

_TOLERANCE = 1e-6


class TableError(ValueError):
    """A table cannot be evaluated or built as asked."""


def interpolate(voltage: Sequence[float], current: Sequence[float | None], at: float) -> float:
    """Linear between points and the end slope beyond them, as the IBIS specification has a simulator do.

    NA (None) in the column is an error: a column with NA cannot be evaluated.
    """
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
    # The interval holding `at`; beyond either end, the end interval.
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
    for index, value in enumerate(voltage):
        if abs(value - at) < _TOLERANCE:
            return index
    raise TableError(f"{at} V is not a row of the table")


def clamp_written(typ: Sequence[float], tolerance: float = CLAMP_TOLERANCE) -> bool:
    """The FAQ's rule: a clamp table is written when some typ current exceeds the tolerance in magnitude."""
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
    """Clamp tables span -Vcc..Vcc of the highest corner: the grid rows within it."""
    return [index for index, value in enumerate(grid) if -vmax - _TOLERANCE <= value <= vmax + _TOLERANCE]


def clamp_pair(grid: Sequence[float], off_pad: Sequence[float], off_table: Sequence[float], vcc: float,
               vmax: float) -> tuple[list[float], list[float], list[float]]:
    """GND Clamp and POWER Clamp of one corner: (clamp voltages, GND Clamp, POWER Clamp).

    GND Clamp is the off current against pad voltage, POWER Clamp against table voltage Vcc - Vpad, each over
    -Vcc..Vcc of the highest corner, since an IBIS table has one voltage column for typ, min and max. A corner
    with a lower Vcc then has rows past its own Vcc, where the other clamp conducts; there the other clamp's
    current is taken out, so an IBIS simulator that adds both clamps gets the off current once, not twice.
    """
    rows = clamp_rows(grid, vmax)
    voltage = [grid[row] for row in rows]
    gnd_pad = {round(grid[row], 6): off_pad[row] for row in range(len(grid))}
    power_table = {round(grid[row], 6): off_table[row] for row in range(len(grid))}
    gnd, power = [], []
    for v in voltage:
        if v <= vcc + _TOLERANCE:
            gnd.append(gnd_pad[round(v, 6)])
        else:
            # Pad above this corner's Vcc: that current is the POWER Clamp's, at table voltage Vcc - v.
            gnd.append(gnd_pad[round(v, 6)] - power_table[round(vcc - v, 6)])
    for x in voltage:
        if x <= vcc + _TOLERANCE:
            power.append(power_table[round(x, 6)])
        else:
            # Pad below 0 V: that current is the GND Clamp's, at pad voltage Vcc - x.
            power.append(power_table[round(x, 6)] - gnd_pad[round(vcc - x, 6)])
    return voltage, gnd, power
