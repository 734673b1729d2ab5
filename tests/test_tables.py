"""I-V table arithmetic and the sweep grid on small hand-made tables."""

import math

import pytest

from koibis import sweeps, tables
from koibis.tables import TableError

V = (0.0, 0.5, 1.0, 2.0)
I = (1.0e-3, 4.0e-3, 5.0e-3, 9.0e-3)


@pytest.mark.parametrize("at, want", [
    (0.25, 2.5e-3),  # mid-interval
    (1.5, 7.0e-3),  # last interval
    (3.0, 13.0e-3),  # past the top: end slope 4 mA/V
    (-0.5, -2.0e-3),  # below the bottom: end slope 6 mA/V
    (1.0, 5.0e-3),  # on a row
])
def test_interpolate_by_hand(at, want):
    assert tables.interpolate(V, I, at) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("voltage, current", [
    (V, (1.0e-3, None, 5.0e-3, 9.0e-3)),  # NA
    ((0.0, 1.0, 0.5, 2.0), I),  # not ascending
    ((2.0, 1.0, 0.5, 0.0), I),  # descending
    ((0.0,), (1.0e-3,)),  # one point
    (V, I[:3]),  # a current short
])
def test_interpolate_refuses(voltage, current):
    with pytest.raises(TableError):
        tables.interpolate(voltage, current, 0.25)


def test_interpolate_refuses_nan_voltage():
    with pytest.raises(TableError):
        tables.interpolate(V, I, math.nan)


def test_clamp_written_limit():
    assert not tables.clamp_written([2e-7, -1.0e-6, 5e-7])
    assert tables.clamp_written([2e-7, 1.01e-6, 5e-7])
    assert tables.clamp_written([2e-7, -1.01e-6, 5e-7])


# Rows from 0 to 1.0 V by 0.1 V, then 1.2 and 1.4 V, with currents that all differ and are not on a line.
LINE_V = tuple(round(0.1 * k, 9) for k in range(11)) + (1.2, 1.4)
LINE_I = (0.0, 0.11e-3, 0.24e-3, 0.39e-3, 0.56e-3, 0.75e-3, 0.96e-3, 1.19e-3, 1.44e-3, 1.71e-3, 2.0e-3, 2.9e-3, 4.1e-3)


def test_faq_line_by_hand():
    # The line runs through (0.3 V, 0.39 mA) and (0.8 V, 1.44 mA) at 2.1 mA/V.
    assert tables.faq_line(LINE_V, LINE_I, 0.8, 1.4) == pytest.approx(1.44e-3 + 2.1e-3 * 0.6, rel=1e-12)
    assert tables.faq_line(LINE_V, LINE_I, 0.8, 1.0) == pytest.approx(1.44e-3 + 2.1e-3 * 0.2, rel=1e-12)


def test_faq_line_refuses():
    with pytest.raises(TableError, match="five"):
        tables.faq_line(LINE_V, LINE_I, 0.4, 1.0)  # only four rows before 0.4 V
    with pytest.raises(TableError):
        tables.faq_line(LINE_V, LINE_I, 0.85, 1.0)  # Vcc not a row


GRID = tuple(round(0.1 * k, 9) for k in range(-10, 11)) + (1.2, 1.4, 1.6, 1.8, 2.0)
VCC, VMAX = 0.8, 1.0


def row(v):
    return tables.row_of(GRID, v)


def test_clamp_pair_by_hand():
    # Pad-axis and table-axis sweeps made unrelated on purpose, so each row shows which sweep it came from.
    off_pad = [1e-4 * (k * k + 1) for k in range(len(GRID))]
    off_table = [-3e-5 * (k + 2) ** 1.5 for k in range(len(GRID))]
    voltage, gnd, power = tables.clamp_pair(GRID, off_pad, off_table, VCC, VMAX)
    assert voltage == list(GRID[:21])
    # Within this corner's Vcc the sweep is taken as it is.
    assert gnd[voltage.index(0.5)] == off_pad[row(0.5)]
    assert power[voltage.index(-0.3)] == off_table[row(-0.3)]
    # Pad 0.9 V is above Vcc 0.8 V, so the POWER Clamp at table voltage -0.1 V is taken out.
    assert gnd[voltage.index(0.9)] == pytest.approx(off_pad[row(0.9)] - off_table[row(-0.1)], rel=1e-12)
    # Table voltage 1.0 V is pad -0.2 V, where the GND Clamp is taken out.
    assert power[voltage.index(1.0)] == pytest.approx(off_table[row(1.0)] - off_pad[row(-0.2)], rel=1e-12)


def off_current(v):
    # A GND and a POWER diode, square law past their knees, and a leakage that differs at every row.
    return -4e-3 * max(0.0, -v) ** 2 + 3e-3 * max(0.0, v - VCC) ** 2 + 2e-7 * (v + 1.37)


def test_clamp_pair_counts_the_off_current_once_outside_0_to_vcc():
    off_pad = [off_current(v) for v in GRID]
    off_table = [off_current(VCC - x) for x in GRID]
    voltage, gnd, power = tables.clamp_pair(GRID, off_pad, off_table, VCC, VMAX)
    # Pad rows below 0 V or above Vcc whose table voltage Vcc - V is also a clamp row. Between 0 V and Vcc
    # both clamps hold the whole off current, as the FAQ has it, so there the sum is twice the leakage.
    for v, x in ((-0.2, 1.0), (-0.1, 0.9), (0.9, -0.1), (1.0, -0.2)):
        total = gnd[voltage.index(v)] + power[voltage.index(x)]
        assert total == pytest.approx(off_current(v), rel=1e-9), v


def test_iv_grid_of_the_kit_corners():
    grid = sweeps.iv_grid([3.0, 3.3, 3.6])
    assert len(grid) == 91
    assert grid[0] == -3.6 and grid[-1] == 7.2
    for v in (0.0, 3.0, 3.3, 3.6, 2.5, 2.8, 3.1):
        tables.row_of(grid, v)
    assert grid[grid.index(3.6) + 1] == 3.8  # 0.2 V steps above the top Vcc


@pytest.mark.parametrize("vccs, match", [
    ([3.0, 5.0], "rows"),  # 101 fine + 25 coarse = 126 rows
    ([3.0, 3.3], "steps"),  # 3.3 V is not a whole number of 0.2 V steps
    ([3.35], "steps"),
])
def test_iv_grid_refuses(vccs, match):
    with pytest.raises(ValueError, match=match):
        sweeps.iv_grid(vccs)


def test_sweep_span_of_the_kit_grid():
    grid = sweeps.iv_grid([3.0, 3.3, 3.6])
    pad = sweeps.sweep_voltages(grid, "pad", 3.3)
    assert sweeps.sweep_span(grid, "pad", 3.3) == (-3.6, 7.2, 0.1)
    assert len(pad) == 109 and pad[1] == pytest.approx(-3.5)
    table = sweeps.sweep_voltages(grid, "table", 3.3)
    assert (table[0], table[-1], len(table)) == (pytest.approx(6.9), pytest.approx(-3.9), 109)
    assert table[1] == pytest.approx(6.8)


def test_sweep_span_point_limit():
    assert len(sweeps.sweep_voltages((0.0, 7.0, 14.9), "pad", 3.3)) == 150
    with pytest.raises(ValueError, match="151 points"):
        sweeps.sweep_span((0.0, 7.0, 15.0), "pad", 3.3)
    with pytest.raises(ValueError):
        sweeps.sweep_span((0.0, 1.0), "sideways", 3.3)


def test_sweep_span_refuses_a_row_off_the_sweep():
    with pytest.raises(ValueError):
        sweeps.sweep_span((0.0, 0.05, 1.0), "pad", 1.0)
