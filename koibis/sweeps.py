"""Characterisation runs and their readings."""

from __future__ import annotations

import io
import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, runner, tables
from .measure import MeasureError, crossing, settled_levels
from .model import Corner, RampEntry
from .pads import Pad

# A sweep of more than 150 points breaks the table reader (the s2ibis FAQ, question 5).
MAX_SWEEP_POINTS = 150
# The IBIS specification's limit for an I-V table
MAX_IV_ROWS = 100
FINE_STEP, COARSE_STEP = 0.1, 0.2
R_LOAD = 50.0
T0, T_EDGE = 1e-9, 100e-12  # ideal core-side edge, 0 to vdd in 100 ps from 1 ns
CCOMP_FREQ = 10e6
# Stop time and print step, in edges of the pad
STOP_EDGES, STEPS_PER_EDGE = 12, 100

_TOLERANCE = 1e-6  # V, between a swept voltage and the one asked for


def iv_grid(vcc_values) -> tuple[float, ...]:
    """One voltage column for every corner, from -Vcc to 2 Vcc of the highest corner."""
    # Check the steps
    top = max(vcc_values)
    fine = round(top / FINE_STEP)
    coarse = round(top / COARSE_STEP)
    if not math.isclose(fine * FINE_STEP, top) or not math.isclose(coarse * COARSE_STEP, top):
        raise ValueError(f"the highest Vcc {top} V is not a whole number of {FINE_STEP} V and {COARSE_STEP} V steps")

    # Lay out fine rows up to Vcc and coarse rows above
    grid = [round(i * FINE_STEP, 9) for i in range(-fine, fine + 1)]
    grid += [round(top + i * COARSE_STEP, 9) for i in range(1, coarse + 1)]

    # Check the row limit and the FAQ's points below each Vcc
    if len(grid) > MAX_IV_ROWS:
        raise ValueError(f"the grid has {len(grid)} rows, over the IBIS limit of {MAX_IV_ROWS}")
    for vcc in vcc_values:
        row = tables.row_of(grid, vcc)
        before = tables.POINTS_BEFORE_VCC
        if row < before or abs(grid[row - before] - (vcc - before * FINE_STEP)) > _TOLERANCE:
            raise ValueError(f"the grid lacks the point five before Vcc = {vcc} V")
    return tuple(grid)


@dataclass(frozen=True)
class Sweep:
    """Current into the pad (A) at each grid row, in one state.

    A row's voltage is Vpad on the 'pad' axis and Vcc - Vpad on the 'table' axis.
    """

    state: str
    axis: str
    voltage: tuple[float, ...]
    current: tuple[float, ...]


def controls_lines(pad: Pad, state: str, vdd: float) -> str:
    return "\n".join(f"v{name} {name} 0 {value:g}" for name, value in pad.controls(state, vdd).items()) or "* no control pins"


def common_values(pad: Pad, corner: Corner, netlist: Path, title: str, models: str | None = None) -> dict:
    models = models if models is not None else kit.corner_models(corner)
    return {
        "TITLE": title,
        "MODELS": models,
        "NETLIST": netlist,
        "VDD": f"{corner.vdd:g}",
        "IOVDD": f"{corner.iovdd:g}",
        "PORTS": " ".join(pad.ports),
        "PAD": pad.name,
        **runner.ITERATION_LIMITS,
    }


def dc_run(pad: Pad, corner: Corner, state: str, axis: str, grid, netlist: Path, folder: Path,
           models: str | None = None) -> runner.Run:
    """One .dc sweep at the fine step over the grid's whole span, read back at the grid's rows.

    Use one continuous sweep, not one per step size. A fresh operating point above Vcc fails at the fast corner
    (gmin and source stepping fail at the gate antenna diode), while the sweep walks there from the last point.
    """
    start, stop, step = sweep_span(grid, axis, corner.vcc)
    return dc_sweep_run(pad, corner, state, (start, stop, step), netlist, folder / f"dc_{state}_{axis}",
                        f"{pad.name}/{corner.column}/dc_{state}_{axis}", models)


def dc_sweep_run(pad: Pad, corner: Corner, state: str, span: tuple[float, float, float], netlist: Path, folder: Path,
                 name: str, models: str | None = None, controls: str | None = None) -> runner.Run:
    """A .dc sweep of vpad from start to stop by step (V) in one state, written to sweep.txt.

    controls, where given, are the control pins' lines in place of the pad's own for the state."""
    start, stop, step = span
    values = common_values(pad, corner, netlist, f"{pad.name} {corner.column} {state}, {start:g} to {stop:g} V", models)
    sweep = f"dc vpad {start:.6f} {stop:.6f} {step:.6f}\nwrdata sweep.txt -i(vpad)"
    values |= {"CONTROLS": controls if controls is not None else controls_lines(pad, state, corner.vdd),
               "SWEEPS": sweep}
    return runner.Run(name, folder, runner.render("dc_iv.sp", values), ("sweep.txt",))


def sweep_span(grid, axis: str, vcc: float) -> tuple[float, float, float]:
    """(start, stop, step) in pad voltage. The sweep holds every grid row and stays within the point limit."""
    pads = pad_voltages_for(grid, axis, vcc)
    step = FINE_STEP if pads[-1] > pads[0] else -FINE_STEP
    points = round((pads[-1] - pads[0]) / step) + 1
    if points > MAX_SWEEP_POINTS:
        raise ValueError(f"a sweep of {points} points is over the limit of {MAX_SWEEP_POINTS}")
    off = [v for v in pads if abs((v - pads[0]) / step - round((v - pads[0]) / step)) > _TOLERANCE / FINE_STEP]
    if off:
        raise ValueError(f"grid rows {off[:3]} V do not lie on the {FINE_STEP} V sweep")
    return pads[0], pads[-1], step


def sweep_voltages(grid, axis: str, vcc: float) -> list[float]:
    start, stop, step = sweep_span(grid, axis, vcc)
    return [round(start + i * step, 9) for i in range(round((stop - start) / step) + 1)]


def pad_voltages_for(grid, axis: str, vcc: float) -> list[float]:
    if axis == "pad":
        return [round(v, 9) for v in grid]
    if axis == "table":
        return [round(vcc - v, 9) for v in grid]
    raise ValueError(f"unknown axis {axis!r}")


def read_columns(path: Path, columns: int) -> np.ndarray:
    """The rows of numbers of a wrdata file. Anything else is an error that names the line."""
    text = Path(path).read_text()

    # Parse with numpy first, because a line-by-line parse of every wave held the study's main thread. Any doubt
    # goes to the line-by-line parse, which names the line at fault.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(io.StringIO(text), dtype=float, ndmin=2, comments=None)
        if data.shape[0] > 0 and data.shape[1] == columns and np.all(np.isfinite(data)):
            return data
    except (ValueError, UserWarning):
        pass
    return _read_columns_by_line(path, text, columns)


def _read_columns_by_line(path: Path, text: str, columns: int) -> np.ndarray:
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()[:80]}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_span(result: runner.Result, span) -> tuple[np.ndarray, np.ndarray]:
    """(pad voltage, current) of a sweep.txt that must hold every point of span = (start, stop, step)."""
    start, stop, step = span
    count = round((stop - start) / step) + 1
    data = read_columns(result.output("sweep.txt"), 2)
    wanted = np.array([start + k * step for k in range(count)])
    if len(data) != count or np.max(np.abs(data[:, 0] - wanted)) > _TOLERANCE:
        raise runner.RunFailed(f"{result.run.name}: the sweep gave {len(data)} points where {count} were asked for")
    return data[:, 0], data[:, 1]


def parse_dc(result: runner.Result, state: str, axis: str, grid, vcc: float) -> Sweep:
    """The sweep's currents at the grid rows. A missing or extra voltage fails the run."""
    # Check the swept voltages
    wanted = sweep_voltages(grid, axis, vcc)
    data = read_columns(result.output("sweep.txt"), 2)
    if len(data) != len(wanted) or np.max(np.abs(data[:, 0] - np.array(wanted))) > _TOLERANCE:
        raise runner.RunFailed(f"{result.run.name}: the sweep gave {len(data)} points where {len(wanted)} were asked for"
                               " or missed a voltage it asked for")

    # Pick the grid rows
    rows = [int(np.argmin(np.abs(data[:, 0] - v))) for v in pad_voltages_for(grid, axis, vcc)]
    if any(abs(data[row, 0] - v) > _TOLERANCE for row, v in zip(rows, pad_voltages_for(grid, axis, vcc))):
        raise runner.RunFailed(f"{result.run.name}: a grid row is not among the swept voltages")
    return Sweep(state, axis, tuple(grid), tuple(float(data[row, 1]) for row in rows))


def transient_counts(pad: Pad) -> tuple[float, float]:
    """(step, stop) with the stop rounded up to 0.1 ns and a whole number of print steps.

    Keep the stop on a whole number of steps. ngspice 45 can end a transient with "Timestep too small" at
    exactly its stop time, from a last sliver of a step. With Out16mA at typ it did so with the stop half a step
    past a whole number of 5 ps steps (7.1025 ns), and not at whole numbers (tests/test_runner.py holds that deck
    to failing).
    """
    step = pad.edge / STEPS_PER_EDGE
    stop = math.ceil((T0 + T_EDGE + STOP_EDGES * pad.edge) / 1e-10 - 1e-9) * 1e-10
    count = stop / step
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{pad.name}: stop {stop:g} s is not a whole number of {step:g} s steps")
    return step, stop


def edge_run(pad: Pad, corner: Corner, edge: str, load: str, netlist: Path, standin: Path, folder: Path, name: str,
             models: str | None = None, step_stop: tuple[float, float] | None = None,
             controls: str | None = None, probes: str = "v(pad)", instance: tuple | None = None) -> runner.Run:
    """One core-side edge of the pad netlist into a load (load.sp), enabled where the pad has an enable.

    load holds the SPICE lines of the load on node pad. controls, where given, are the enable's lines in place of
    the pad's own. probes are the vectors written to wave.txt, v(pad) first. instance, as (ports, cell), places
    another cell of the netlist in place of the pad, such as the output stage with its gates forced."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"unknown edge {edge!r}")
    step, stop = step_stop or transient_counts(pad)
    v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    enable = {"c2p_en": corner.vdd} if pad.has_enable else {}
    values = common_values(pad, corner, netlist, f"{pad.name} {corner.column} {edge}, {name.rsplit('/', 1)[-1]}", models)
    values |= {
        "STANDIN": standin, "TEDGE": f"{T_EDGE:g}", "T0": f"{T0:g}", "T1": f"{T0 + T_EDGE:g}",
        "V0": f"{v0:g}", "V1": f"{v1:g}", "LOAD": load, "STEP": f"{step:.6g}", "STOP": f"{stop:.6g}",
        "PROBES": probes, "OP_START": runner.TRANSIENT_START,
        "CONTROLS": controls if controls is not None else
        "\n".join(f"v{pin} {pin} 0 {value:g}" for pin, value in enable.items()) or "* no enable pin",
    }
    if instance is not None:
        values["PORTS"], values["PAD"] = " ".join(instance[0]), instance[1]
    return runner.Run(name, folder, runner.render("load.sp", values), ("wave.txt",), runner.STANDIN_NAMES)


def fixture_load(v_fixture: float, r_fixture: float) -> str:
    return f"vterm term 0 {v_fixture:g}\nrload pad term {r_fixture:g}"


# The [Ramp]'s R_load goes to GND for the rising edge and to Vcc for the falling edge. The V-t waveforms add
# the other terminal of each edge, with V_fixture and R_fixture only (the SpiTran notes, pages VT-1 and VT-2).
RAMP_TERMINAL = {"rise": "gnd", "fall": "vcc"}


def fixture_name(edge: str, terminal: str) -> str:
    return f"ramp_{edge}" if RAMP_TERMINAL[edge] == terminal else f"vt_{edge}_{terminal}"


def ramp_run(pad: Pad, corner: Corner, edge: str, netlist: Path, standin: Path, folder: Path,
             models: str | None = None, step_stop: tuple[float, float] | None = None,
             terminal: str | None = None, probes: str | None = None) -> runner.Run:
    """The edge into R_fixture = R_load = 50 ohm to GND or to Vcc, by default the [Ramp]'s terminal. probes, where
    given, are GATE_PROBES and more."""
    if edge not in RAMP_TERMINAL:
        raise ValueError(f"unknown edge {edge!r}")
    terminal = terminal or RAMP_TERMINAL[edge]
    if terminal not in ("gnd", "vcc"):
        raise ValueError(f"unknown fixture terminal {terminal!r}")
    label = fixture_name(edge, terminal)
    load = fixture_load(0.0 if terminal == "gnd" else corner.vcc, R_LOAD)
    return edge_run(pad, corner, edge, load, netlist, standin, folder / label, f"{pad.name}/{corner.column}/{label}",
                    models, step_stop, probes=probes or GATE_PROBES)


# The fixture runs also record both gates of the output stage, which the gate-sliced variant times its slices by.
# A netlist without these nets fails the run.
GATE_PROBES = "v(pad) v(xpad.ngate) v(xpad.pgate)"


def read_wave(result: runner.Result, stop: float, columns: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """(time, pad voltage) of a transient; columns counts time and every probe of the run."""
    data = read_columns(result.output("wave.txt"), columns)
    time, volts = data[:, 0], data[:, 1]
    if time[-1] < stop * (1 - 1e-6):
        raise runner.RunFailed(f"{result.run.name}: the transient ended at {time[-1]:.4g} s, before its stop {stop:.4g} s")
    return time, volts


def read_gates(result: runner.Result, stop: float, columns: int = 4) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(time, ngate, pgate) of a fixture run; columns counts time and every probe of the run."""
    data = read_columns(result.output("wave.txt"), columns)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise runner.RunFailed(f"{result.run.name}: the transient ended at {data[-1, 0]:.4g} s, before its stop "
                               f"{stop:.4g} s")
    return data[:, 0], data[:, 2], data[:, 3]


def ramp_entry(time: np.ndarray, volts: np.ndarray, t_start: float = T0) -> RampEntry:
    """dV/dt as IBIS writes it, 60 % of the swing between the settled levels over t80 - t20."""
    start, end = settled_levels(time, volts, t_start)
    swing = end - start
    rising = swing > 0
    t20 = crossing(time, volts, start + 0.2 * swing, rising, t_start)
    t80 = crossing(time, volts, start + 0.8 * swing, rising, t20)
    if t80 <= t20:
        raise MeasureError("t80 is not after t20")
    return RampEntry(dv=0.6 * abs(swing), dt=t80 - t20)


def ccomp_run(pad: Pad, corner: Corner, state: str, netlist: Path, folder: Path, models: str | None = None) -> runner.Run:
    """C_comp with the pad held at Vcc/2, where Vmeas sits, in one state."""
    values = common_values(pad, corner, netlist, f"{pad.name} {corner.column} C_comp, {state}", models)
    values |= {"CONTROLS": controls_lines(pad, state, corner.vdd), "FREQ": f"{CCOMP_FREQ:g}",
               "VBIAS": f"{corner.vcc / 2:g}"}
    deck = runner.render("ccomp.sp", values)
    return runner.Run(f"{pad.name}/{corner.column}/ccomp_{state}", folder / f"ccomp_{state}", deck, ("ccomp.txt",))


def ccomp_states(pad: Pad) -> tuple[str, ...]:
    """The off state where the pad has one, else low and high, whose mean is taken (Output pads)."""
    return ("off",) if "off" in pad.states else ("low", "high")


def read_ccomp(result: runner.Result) -> float:
    # Read frequency, real and imaginary part. The AC vector is complex, but ccomp's imaginary part must be 0.
    data = read_columns(result.output("ccomp.txt"), 3)
    if len(data) != 1 or not math.isclose(data[0, 0], CCOMP_FREQ, rel_tol=1e-6) or data[0, 2] != 0:
        raise runner.RunFailed(f"{result.run.name}: the AC run did not give one point at {CCOMP_FREQ:g} Hz")
    value = float(data[0, 1])
    if value <= 0:
        raise MeasureError(f"{result.run.name}: C_comp of {value:.4g} F is not positive")
    return value


def op_points_run(pad: Pad, corner: Corner, state: str, voltages, netlist: Path, folder: Path, name: str,
                  models: str | None = None, controls: str | None = None) -> runner.Run:
    """A fresh operating point at each pad voltage (op_points.sp), the second simulation that sweeps are held to."""
    values = common_values(pad, corner, netlist, f"{pad.name} {corner.column} {state}, fresh operating points", models)
    values |= {"CONTROLS": controls if controls is not None else controls_lines(pad, state, corner.vdd),
               "VOLTAGES": " ".join(f"{v:.6f}" for v in voltages)}
    return runner.Run(name, folder, runner.render("op_points.sp", values), ("points.txt",))


def read_op_points(result: runner.Result, voltages) -> list[float]:
    """IBIS current at each asked voltage, in order. A missing or extra point fails."""
    data = read_columns(result.output("points.txt"), 3)
    if len(data) != len(voltages) or np.max(np.abs(data[:, 1] - np.array(voltages))) > _TOLERANCE:
        raise runner.RunFailed(f"{result.run.name}: {len(data)} operating points where {len(voltages)} were asked for")
    return [float(value) for value in data[:, 2]]
