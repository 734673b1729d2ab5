"""Pin capacitance of the output pads."""

from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import build, kit, runner, sweeps
from .measure import MeasureError
from .model import COLUMNS, Corner
from .pads import Pad, pad as pad_named
from .peer import PEER_PADS, PeerError, peer_loads, peer_slews

# One frequency well below every RC corner of the pads. The ESD diodes hold most of the pad's capacitance behind
# their series resistance, and Out4mA's stage admittance is still flat there (106 fF at 1 and at 10 MHz).
FREQUENCY = 1e6
AC_VOLTS = 1.0

# A pin is read as a capacitance only where its conductance stays below this share of its susceptance, that is
# at least ten times below the RC corner that the frequency must lie well under.
MAX_LOSS = 0.1

# Ramp an input pin up at RAMP_START and down one HOLD later, and stop one HOLD after that
RAMP_START = 1e-9
HOLD = 20e-9

# Bound the time step to 5 ps. At 20 to 100 ps the source's current rang under the trapezoidal rule and the
# charge of Out4mA's c2p at typ came out 1 to 130 % off, and runs at 2 and 10 ps ended with "timestep too small"
# at a ramp's start or at the stop time.
STEP = 5e-12

# Integrate each edge over WINDOW from its ramp's start, less the standing current at the end of its hold, and
# take the current as decayed when it stays within DECAYED of the edge's peak from there to the end of the hold.
# Every edge of the five pads at the three corners settled so within 8.7 ns.
WINDOW = 10e-9
DECAYED = 1e-4

# A pin must lie this close to its rail before each ramp and at the end of each window
LEVEL_TOLERANCE = 1e-3  # V


def measured_pins(pad: Pad) -> tuple[str, ...]:
    """c2p on every output pad, and c2p_en and the pad itself (driver off) where the pad is three-state."""
    if not pad.has_c2p:
        raise ValueError(f"{pad.name} has no c2p, so it is not an output pad")
    return ("c2p", "c2p_en", "pad") if pad.has_enable else ("c2p",)


def ramp_time() -> float:
    """The rail-to-rail time of the input ramps, whose 10-90 transition is the peer's first slew (s)."""
    return peer_slews()[0] / (0.9 - 0.1)


def held_levels(pad: Pad, corner: Corner, pin: str) -> dict[str, float]:
    """The other inputs while pin moves, as they are characterised: c2p_en high under c2p, c2p low under c2p_en."""
    if pin not in ("c2p", "c2p_en") or pin not in pad.ports:
        raise ValueError(f"{pad.name} has no input pin {pin!r}")
    if pin == "c2p":
        return {"c2p_en": corner.vdd} if pad.has_enable else {}
    return {"c2p": 0.0}


def pad_bias(pad: Pad, corner: Corner) -> tuple[float, dict[str, float]]:
    """(DC bias of the pad, level of every input) in V: the driver off (c2p_en low) and the pad at Vcc/2."""
    if not pad.has_enable:
        raise ValueError(f"{pad.name} has no c2p_en, so its driver cannot be turned off")
    return corner.iovdd / 2, {name: 0.0 for name in ("c2p", "c2p_en") if name in pad.ports}


def _held_lines(held: dict[str, float]) -> str:
    return "\n".join(f"v{name} {name} 0 {value:g}" for name, value in held.items()) or "* no other input"


def pad_cap_run(pad: Pad, corner: Corner, netlist: Path, standin: Path, folder: Path) -> runner.Run:
    """An AC run of the pad's netlist with one AC source on the pad, the driver off (pin_cap.sp)."""
    level, held = pad_bias(pad, corner)
    values = sweeps.common_values(pad, corner, netlist, f"{pad.name} {corner.column} capacitance of pad, off")
    values |= {"STANDIN": standin, "PIN": "pad", "VBIAS": f"{level:g}", "VAC": f"{AC_VOLTS:g}",
               "FREQ": f"{FREQUENCY:g}", "HELD": _held_lines(held)}
    return runner.Run(f"{pad.name}/{corner.column}/pin_cap_pad_off", folder / "pin_cap_pad_off",
                      runner.render("pin_cap.sp", values), ("current.txt",), runner.STANDIN_NAMES)


def pin_charge_run(pad: Pad, corner: Corner, pin: str, netlist: Path, standin: Path, folder: Path) -> runner.Run:
    """A transient of the pad's netlist into 1 pF with pin ramped from 0 to vdd and back (pin_charge.sp)."""
    held = held_levels(pad, corner, pin)
    ramp = ramp_time()
    values = sweeps.common_values(pad, corner, netlist, f"{pad.name} {corner.column} charge of {pin}")
    values |= {
        "STANDIN": standin, "PIN": pin, "HELD": _held_lines(held), "LOAD": f"{peer_loads()[0]:g}",
        "T0": f"{RAMP_START:.6g}", "T1": f"{RAMP_START + ramp:.6g}", "T2": f"{RAMP_START + HOLD:.6g}",
        "T3": f"{RAMP_START + HOLD + ramp:.6g}", "TRAMP": f"{ramp:.6g}", "STEP": f"{STEP:g}",
        "STOP": f"{RAMP_START + 2 * HOLD:.6g}", "OP_START": runner.TRANSIENT_START,
    }
    return runner.Run(f"{pad.name}/{corner.column}/pin_charge_{pin}", folder / f"pin_charge_{pin}",
                      runner.render("pin_charge.sp", values), ("charge.txt",), runner.STANDIN_NAMES)


def capacitance(frequency: float, real: float, imaginary: float, volts: float = AC_VOLTS) -> float:
    """C = Im(I) / (2 pi f V_ac) of the current into the pin, refused where it is not a capacitance."""
    if imaginary <= 0:
        raise MeasureError(f"Im(I) of {imaginary:.4g} A at {frequency:g} Hz is not capacitive")
    if abs(real) > MAX_LOSS * imaginary:
        raise MeasureError(f"Re(I) of {real:.4g} A is more than {MAX_LOSS:g} of Im(I) {imaginary:.4g} A at "
                           f"{frequency:g} Hz, so the pin is not a capacitance there")
    return imaginary / (2 * math.pi * frequency * volts)


def read_pin_cap(result: runner.Result) -> float:
    """The pin's capacitance (F) from current.txt: frequency, Re(I) and Im(I) at FREQUENCY."""
    data = sweeps.read_columns(result.output("current.txt"), 3)
    if len(data) != 1 or not math.isclose(data[0, 0], FREQUENCY, rel_tol=1e-6):
        raise runner.RunFailed(f"{result.run.name}: the AC run did not give one point at {FREQUENCY:g} Hz")
    try:
        return capacitance(float(data[0, 0]), float(data[0, 1]), float(data[0, 2]))
    except MeasureError as error:
        raise MeasureError(f"{result.run.name}: {error}") from None


def _trapezoid(time: np.ndarray, current: np.ndarray, start: float, end: float) -> float:
    """The integral of current from start to end, the run's own points between them and both ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    values = np.interp(times, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def edge_charge(time: np.ndarray, volts: np.ndarray, current: np.ndarray, start: float, hold_end: float,
                before: float, after: float) -> float:
    """The charge (C) that one edge moves into the pin, signed so that it is positive in the edge's own sense.

    The edge's ramp starts at start and goes from before to after (V), and the pin holds after until hold_end."""
    edge = "rise" if after > before else "fall"

    # Check the pin's levels
    for when, level in ((start, before), (start + WINDOW, after), (hold_end, after)):
        found = float(np.interp(when, time, volts))
        if abs(found - level) > LEVEL_TOLERANCE:
            raise MeasureError(f"the {edge} finds the pin at {found:.4g} V at {when:.4g} s, not at {level:.4g} V")

    # Check that the current has decayed after the window
    span = (time >= start) & (time <= hold_end)
    standing = float(np.interp(hold_end, time, current))
    peak = float(np.max(np.abs(current[span] - standing)))
    tail = (time >= start + WINDOW) & (time <= hold_end)
    if not np.any(tail):
        raise MeasureError(f"the {edge} has no point between the end of its window and the end of its hold")
    worst = float(np.max(np.abs(current[tail] - standing)))
    if worst > DECAYED * peak:
        late = float(time[tail][np.argmax(np.abs(current[tail] - standing))])
        raise MeasureError(f"the {edge}'s current has not decayed {WINDOW * 1e9:g} ns after the ramp: it is "
                           f"{worst:.4g} A off its standing {standing:.4g} A at {late:.4g} s, over {DECAYED:g} "
                           f"of its peak {peak:.4g} A")

    # Integrate over the window
    charge = _trapezoid(time, current - standing, start, start + WINDOW) * (1.0 if edge == "rise" else -1.0)
    if charge <= 0:
        raise MeasureError(f"the {edge} moves {charge:.4g} C into the pin in its own sense, not a positive charge")
    return charge


def pin_charges(time: np.ndarray, volts: np.ndarray, current: np.ndarray, vdd: float) -> dict[str, float]:
    """C = |Q| / vdd of the rising and the falling edge of a pin_charge.sp run (F)."""
    stop = RAMP_START + 2 * HOLD
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the transient's time does not rise at every point")
    rise = edge_charge(time, volts, current, RAMP_START, RAMP_START + HOLD, 0.0, vdd)
    fall = edge_charge(time, volts, current, RAMP_START + HOLD, stop, vdd, 0.0)
    return {"rise": rise / vdd, "fall": fall / vdd}


def read_pin_charge(result: runner.Result, vdd: float) -> dict[str, float]:
    """The edges' capacitance (F) from charge.txt: time, the pin's voltage and the current into it."""
    data = sweeps.read_columns(result.output("charge.txt"), 3)
    try:
        return pin_charges(data[:, 0], data[:, 1], data[:, 2], vdd)
    except MeasureError as error:
        raise MeasureError(f"{result.run.name}: {error}") from None


def plan(pads, corners: dict[str, Corner], netlist: Path, standin: Path, folder: Path) -> list[runner.Run]:
    runs = []
    for pad in pads:
        for corner in corners.values():
            here = folder / pad.name / corner.column
            for pin in measured_pins(pad):
                if pin == "pad":
                    runs.append(pad_cap_run(pad, corner, netlist, standin, here))
                else:
                    runs.append(pin_charge_run(pad, corner, pin, netlist, standin, here))
    return runs


def measure(pad_names=PEER_PADS, columns=COLUMNS, build_dir: Path = Path("build"), jobs: int = 2,
            stream=sys.stderr, costs: list | None = None) -> tuple[dict, dict]:
    """(column -> kit cell -> pin -> F, column -> kit cell -> pin -> edge -> F). c2p and c2p_en take the mean of
    their edges. Any failed run or refused reading fails the whole measurement. costs, where given, gets the
    runs' FlowSummary."""
    runner.require_ngspice()
    folder = Path(build_dir).resolve() / "peer" / "pin_caps"
    corners = kit.corners(tuple(columns))
    netlist, standin = build.kit_copies(folder)
    pads = [pad_named(name) for name in pad_names]
    runs = plan(pads, corners, netlist, standin, folder)

    # Run the decks
    flow = runner.Flow(jobs=jobs, stream=stream)
    results: list[runner.Result] = []
    flow.group(runs, then=results.extend, label="pin capacitance")
    summary = flow.wait()
    if costs is not None:
        costs.append(summary)

    # Read every run, naming each one that gave no value
    found: dict[str, dict[str, dict[str, float]]] = {column: {} for column in columns}
    edges: dict[str, dict[str, dict[str, dict[str, float]]]] = {column: {} for column in columns}
    failures = []
    for result in results:
        cell, column, name = result.run.name.split("/")
        try:
            if name == "pin_cap_pad_off":
                found[column].setdefault(cell, {})["pad"] = read_pin_cap(result)
            else:
                pin = name.removeprefix("pin_charge_")
                by_edge = read_pin_charge(result, corners[column].vdd)
                edges[column].setdefault(cell, {})[pin] = by_edge
                found[column].setdefault(cell, {})[pin] = (by_edge["rise"] + by_edge["fall"]) / 2
        except (runner.RunFailed, MeasureError) as error:
            failures.append(str(error))
    if failures:
        raise runner.RunFailed("pin capacitance failed:\n  " + "\n  ".join(failures))
    return found, edges


def write_capacitances(found: dict, path: Path, edges: dict | None = None) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = {"unit": "F", "frequency": FREQUENCY, "capacitance": found}
    if edges is not None:
        text["edges"] = edges
    path.write_text(json.dumps(text, indent=2) + "\n")


def read_capacitances(path: Path, column: str) -> dict[str, dict[str, float]]:
    """kit cell -> pin -> F of one column, from a file write_capacitances wrote."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no pin capacitance file {path}; koibis peer writes it")
    try:
        text = json.loads(path.read_text())
        if text["unit"] != "F":
            raise ValueError(f"unit {text['unit']!r}, not F")
        return text["capacitance"][column]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a pin capacitance file with the {column} column: {error}") from None


def print_table(found: dict, edges: dict, stream=sys.stdout) -> None:
    print(f"{'pad':<24} {'column':<6} {'c2p rise':>8} {'fall':>6} {'mean':>6} {'c2p_en rise':>11} {'fall':>6} "
          f"{'mean':>6} {'pad (off)':>9}  (fF)", file=stream)
    for column, cells in found.items():
        for cell, pins in cells.items():
            shown = []
            for pin in ("c2p", "c2p_en"):
                by_edge = edges.get(column, {}).get(cell, {}).get(pin, {})
                shown += [f"{by_edge[edge] * 1e15:.2f}" if edge in by_edge else "-" for edge in ("rise", "fall")]
                shown.append(f"{pins[pin] * 1e15:.2f}" if pin in pins else "-")
            shown.append(f"{pins['pad'] * 1e15:.2f}" if "pad" in pins else "-")
            print(f"{cell:<24} {column:<6} {shown[0]:>8} {shown[1]:>6} {shown[2]:>6} {shown[3]:>11} {shown[4]:>6} "
                  f"{shown[5]:>6} {shown[6]:>9}", file=stream)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m koibis.pin_caps",
                                     description="charge and AC runs of the output pads' pin capacitance")
    parser.add_argument("--pads", nargs="+", default=list(PEER_PADS))
    parser.add_argument("--columns", nargs="+", default=list(COLUMNS), choices=COLUMNS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("build/peer/pin_caps.json"))
    options = parser.parse_args(argv)
    try:
        found, edges = measure(options.pads, options.columns, options.build, options.jobs)
    except (runner.RunFailed, kit.KitError, PeerError, ValueError) as error:
        print(f"koibis pin_caps: {error}", file=sys.stderr)
        return 1
    write_capacitances(found, options.out, edges)
    print_table(found, edges)
    print(f"[pin capacitance] written to {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
