"""Bench points of an [External Model]."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from . import gate_aware, playback, runner, slices, sweeps
from .pads import Pad

# The drive and enable of each state, as shares of the D_to_A lines' vlow to vhigh
STATE_LEVELS = {"low": (0.0, 1.0), "high": (1.0, 1.0), "off": (0.0, 0.0)}
# How far past the end levels of a gate axis a point is read, where the hats are flat. Past its end a surface errs by
# its end slope times the distance: InOut4mA's nmos cell at typ by 3.25 % of its peak 0.25 V past -1 V with the pad
# at -3.45 V. The gates stay 0.3 V or more inside the axes on every locked load (pgate 3.98 V at most at typ).
PAST_END = 0.1  # V
# The largest error of a charge table's capacitance at its AC point, in % of the netlist's. A table that holds the
# charge of another cell, or half of it, misses by far more.
CHARGE_LIMIT = 10.0
TAGS = {"ngate": "n", "pgate": "p"}


class BenchError(RuntimeError):
    """An [External Model] cannot be judged as asked."""


def dc_run(model, column: str, state: str, span, folder: Path, name: str) -> runner.Run:
    """The subcircuit's DC current into the pad over a sweep, D_drive and D_enable at the state's levels."""
    external = model.external
    text, circuit = playback.external_subckt(model, column)
    drive, enable = STATE_LEVELS[state]
    low, high = external.vlow, external.vhigh
    controls = [f"vd_drive d_drive 0 {low + drive * (high - low):g}"]
    if "D_enable" in external.d_to_a:
        controls.append(f"vd_enable d_enable 0 {low + enable * (high - low):g}")
    elif state == "off":
        raise BenchError(f"{model.pad}: an [External Model] without D_enable has no off state")
    start, stop, step = span
    values = {"TITLE": f"{model.pad} ({model.variant}) {column} {state}, [External Model] DC",
              "DRIVER": text.rstrip("\n"), "CONTROLS": "\n".join(controls),
              "INSTANCE": f"xdrv {' '.join(playback.external_nodes(external))} {circuit}",
              "START": f"{start:.6f}", "STOP": f"{stop:.6f}", "STEP": f"{step:.6f}", **runner.ITERATION_LIMITS}
    return runner.Run(name, folder, runner.render("external_dc.sp", values), ("sweep.txt",))


def dc_error(vpad, netlist, played, vcc: float, state: str) -> tuple[float, float]:
    """(worst error in %, pad voltage) of the subcircuit's current against the netlist's. A driving state's error
    within 0..Vcc is taken in % of the netlist's peak there, every other in % of its peak over the sweep."""
    vpad, netlist, played = map(np.asarray, (vpad, netlist, played))
    inside = (vpad >= -1e-6) & (vpad <= vcc + 1e-6)
    whole = float(np.max(np.abs(netlist)))
    if whole <= 0:
        raise BenchError(f"the netlist carries no current in the {state} state")
    divisor = np.full(len(vpad), whole)
    if state in ("low", "high"):
        divisor[inside] = float(np.max(np.abs(netlist[inside])))
    errors = np.abs(played - netlist) / divisor * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), float(vpad[worst])


# Read the surfaces between their points


def mid_points(levels, past_ends: bool = True) -> list[float]:
    """The middle of every interval, and a point past each flat end where asked."""
    levels = list(levels)
    middles = [(a + b) / 2 for a, b in zip(levels, levels[1:])]
    return [levels[0] - PAST_END] + middles + [levels[-1] + PAST_END] if past_ends else middles


def mid_span(axis) -> tuple[float, float, float]:
    """The middle of every 0.1 V interval of an axis, the last one included."""
    return (round(axis[0] + 0.05, 9), round(axis[-1] - 0.05, 9), 0.1)


def point_runs(pad: Pad, corner, model, netlist_text: str, netlist: Path, models_line: str,
               folder: Path) -> list[tuple[str, runner.Run]]:
    """(element, run) of the netlist's cells and gate drivers at the mid points of each written surface, and one
    AC point of each charge table."""
    text, _ = playback.external_subckt(model, corner.column)
    written = gate_aware.read_written(text)
    stage = slices.stage_of(netlist_text, pad, netlist)
    stage_path = slices.write_stage(stage, folder)
    drivers = gate_aware.gate_drivers(netlist_text, pad)
    drivers_path = gate_aware.write_drivers(drivers, netlist, folder, pad)
    found = []
    for gate, tag in TAGS.items():
        for element, cell, path in ((f"bcell_{tag}", stage.cells[gate], stage_path),
                                    (f"bdrv_{tag}", f"koibis_driver_{gate}", drivers_path)):
            surface = _written(written, element, model)
            found.append((element, gate_aware.cell_run(pad, corner, f"points_{element}", cell,
                                                       point_levels(element, surface), point_span(surface), path,
                                                       folder, models_line)))
        for element, cell, path in ((f"cgq_{tag}", stage.cells[gate], stage_path),
                                    (f"cpq_{tag}", stage.cells[gate], stage_path),
                                    (f"cdrv_{tag}", f"koibis_driver_{gate}", drivers_path)):
            level, bias = charge_point(_written(written, element, model), corner.vcc)
            found.append((element, gate_aware.charge_run(pad, corner, f"points_{element}", cell, [level], [bias],
                                                         path, folder, models_line)))
    return found


def point_levels(element: str, surface: gate_aware.Written) -> list[float]:
    """The first voltage's points of a surface: past the flat ends too on a gate axis, but not on a driver's input,
    which is the subcircuit's own lvld_n state and never leaves the rails."""
    return mid_points(surface.levels, past_ends=not element.startswith("bdrv_"))


def point_span(surface: gate_aware.Written) -> tuple[float, float, float]:
    return mid_span((min(axis[0] for axis, _ in surface.rows), max(axis[-1] for axis, _ in surface.rows)))


def _written(written: dict, element: str, model) -> gate_aware.Written:
    if element not in written:
        raise BenchError(f"{model.pad} [External Model]: no {element} table in the subcircuit")
    return written[element]


def charge_point(surface: gate_aware.Written, vcc: float) -> tuple[float, float]:
    """The middle of the level interval and of the row interval nearest Vcc/2."""
    levels = list(surface.levels)
    k = min(range(len(levels) - 1), key=lambda index: abs((levels[index] + levels[index + 1]) / 2 - vcc / 2))
    axis = list(surface.rows[k][0])
    j = min(range(len(axis) - 1), key=lambda index: abs((axis[index] + axis[index + 1]) / 2 - vcc / 2))
    return (levels[k] + levels[k + 1]) / 2, (axis[j] + axis[j + 1]) / 2


def surface_error(surface: gate_aware.Written, result: runner.Result, levels, span) -> tuple[float, str]:
    """(worst error in % of the surface's peak, where) of a written surface against the netlist's points."""
    found = gate_aware.read_cell(result, levels, span)
    peak = surface.peak()
    worst, where = -1.0, ""
    for i, level in enumerate(found.levels):
        for j, value in enumerate(found.axis):
            error = abs(surface.value(level, value) - found.current[i, j]) / peak * 100
            if error > worst:
                worst, where = error, f"{level:.3f} V and {value:.3f} V"
    return worst, where


def slope(surface: gate_aware.Written, level: float, bias: float, along: str, step: float = 1e-3) -> float:
    """dQ/dV of a written charge table at a point, along its first (level) or second (bias) voltage."""
    if along == "level":
        return (surface.value(level + step, bias) - surface.value(level - step, bias)) / (2 * step)
    return (surface.value(level, bias + step) - surface.value(level, bias - step)) / (2 * step)


def charge_error(element: str, surface: gate_aware.Written, result: runner.Result, level: float,
                 bias: float) -> tuple[float, str]:
    """(error in %, what) of one charge table's capacitance against the AC run at its point: the gate's own
    capacitance for a gate charge, and the pad port's for a pad charge or a driver's output charge."""
    found = gate_aware.read_charges(result, [level], [bias])
    if element.startswith("cgq"):
        measured, name, along = found.capacitance["cgg"][0, 0], "Cgg", "level"
    else:
        measured, name, along = found.capacitance["cpp"][0, 0], "Cpp", "bias"
    table = slope(surface, level, bias, along)
    if measured <= 0:
        raise BenchError(f"{result.run.name}: the netlist's {name} is {measured:.3g} F")
    return abs(table - measured) / measured * 100, (f"{name} at {level:.3f} V and {bias:.3f} V: table "
                                                    f"{table * 1e15:.2f} fF, netlist {measured * 1e15:.2f} fF")
