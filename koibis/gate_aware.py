"""Gate-aware tables of the last two stages."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import runner, sweeps, tables
from .measure import MeasureError, crossing
from .model import COLUMNS, ExternalModel
from .pads import Pad
from .slices import STAGE
from .sweeps import CCOMP_FREQ, T0, T_EDGE

GATES = ("ngate", "pgate")
STIMULUS = T0 + T_EDGE / 2
# Every corner's surfaces share one pad axis, the grid's span, read at 0.1 V
PAD_SPAN = (-3.6, 7.2, 0.1)
CHARGE_STEP = 0.3  # V, the pad and driver-output biases of the charge tables
DRIVER_INPUTS = 11  # levels of lvld_n from 0 to Vcc
RING = 1.0  # V, how far the gate axes run past each rail
GATE_STEPS = 20  # intervals of a current surface's gate axis between the rails
CHARGE_STEPS = 10  # and of a charge table's
# An lvld_n edge leads in from its rail to this share of its swing at one rate, then follows the recorded shape
LEAD = 0.02
SHAPE_LEVELS = tuple(round(LEAD + k * 0.04, 6) for k in range(25)) + (0.995,)
# The width of the smooth step that reads D_drive and D_enable (0 to 1 V). A narrower step flips within one time
# step of 20 ps, which moved an edge by 23 ps (sg13g2_IOPadOut4mA at max into line_3ron); this one moves it by 1 ps.
COMMAND_WIDTH = 0.1  # V
STATE_C = 1e-12  # F, the capacitor that holds the lvld_n state
# The subcircuit's ports. D_drive and D_enable reach my_drive and my_enable through D_to_A lines of 0 to 1 V.
PORTS = ("A_signal", "A_pdref", "my_drive", "my_enable")
D_TO_A = (0.0, 1.0, T_EDGE, T_EDGE)  # vlow, vhigh, trise, tfall
# Each row of a written table keeps the points that restore it within this share of the table's peak
THIN = 1e-3
# A charge table keeps the levels that restore every charge within the first share of its peak, and each row the
# points that keep every slope within the second share of its greatest slope (within 1 % of the greatest Cpp on
# TriOut30mA's pmos cell at max; a level bound of 1e-2 left 8 %)
CHARGE_THIN = (1e-3, 1e-2)
# The largest misfit of the residual C_comp network against the stage's admittance, in % of the admittance
FIT_LIMIT = 5.0


class GateAwareError(RuntimeError):
    """The gate-aware tables cannot be made as asked."""


# Find the gate drivers in the netlist


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        body = [line.split() for line in match.group(3).splitlines()
                if line.strip() and not line.lstrip().startswith("*")]
        if any(words[0].startswith("+") for words in body):
            raise GateAwareError(f"{match.group(1)}: a continued line, which the driver search does not read")
        found[match.group(1).lower()] = (match.group(2).lower().split(), body)
    return found


def _instances(body) -> list[tuple[str, list[str], str]]:
    """(name, nodes, cell) of each subcircuit instance; a MOSFET of the kit is an instance too."""
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0].lower(), [word.lower() for word in plain[:-1]], plain[-1].lower()))
    return found


@dataclass(frozen=True)
class GateDriver:
    """The inverter that drives one gate, and its input net lvld_n below the pad instance."""

    gate: str
    lvld: str  # e.g. xgatedec.xngate_levelup.lvld_n
    cell: str  # the level shifter's cell
    text: str  # .subckt koibis_driver_GATE iovss iovdd pad gate: output on pad, lvld_n on gate


def gate_drivers(netlist_text: str, pad: Pad) -> dict[str, GateDriver]:
    """Walk from each gate net of the pad to the inverter whose gate is lvld_n and whose drain is that net."""
    cells = _subckts(netlist_text)
    top = cells.get(pad.name.lower())
    if top is None:
        raise GateAwareError(f"the netlist has no .subckt {pad.name}")
    ports, body = top
    rails = {port: port for port in ports}
    found = {}
    for gate in GATES:
        path, net, cell_body, mapping = [], gate, body, dict(rails)
        for _ in range(4):
            drivers = [(name, nodes, cell) for name, nodes, cell in _instances(cell_body)
                       if net in nodes and cell in cells and "lvld_n" not in nodes]
            inverter = [(name, nodes, cell) for name, nodes, cell in _instances(cell_body)
                        if net in nodes and "lvld_n" in nodes]
            if inverter:
                break
            # Go down into the instance that drives the net from the core side
            drivers = [entry for entry in drivers if not entry[2].startswith("sg13g2_clamp")]
            if not drivers and path:
                raise GateAwareError(f"{pad.name}: no net lvld_n in {'.'.join(path)}, so no inverter on lvld_n "
                                     f"drives {gate}")
            if len(drivers) != 1:
                raise GateAwareError(f"{pad.name}: {gate} is driven by {len(drivers)} instances at "
                                     f"{'.'.join(path) or 'the top'}, not one")
            name, nodes, cell = drivers[0]
            cell_ports, cell_body = cells[cell]
            mapping = {port: mapping.get(node, node) for port, node in zip(cell_ports, nodes)}
            net = cell_ports[nodes.index(net)]
            path.append(name)
        else:
            raise GateAwareError(f"{pad.name}: no inverter on lvld_n drives {gate}")
        if len(inverter) != 2 or any(nodes[1] != "lvld_n" for _, nodes, _ in inverter):
            raise GateAwareError(f"{pad.name}: the driver of {gate} is not one inverter with its gates on lvld_n")

        # Rename the inverter's nets to the driver cell's ports
        rename = {net: "pad", "lvld_n": "gate"}
        for _, nodes, _ in inverter:
            for node in nodes:
                if node in rename:
                    continue
                rail = mapping.get(node)
                if rail in ("vss", "iovss"):
                    rename[node] = "iovss"
                elif rail == "iovdd":
                    rename[node] = "iovdd"
                else:
                    raise GateAwareError(f"{pad.name}: the driver of {gate} uses the net {node}, not a rail")
        lines = []
        for words in cell_body:
            if words[0].lower() in {name for name, _, _ in inverter}:
                lines.append(" ".join([words[0]] + [rename.get(word.lower(), word) if 0 < index <= 4 else word
                                                    for index, word in enumerate(words) if index > 0]))
        text = f".subckt koibis_driver_{gate} iovss iovdd pad gate\n" + "\n".join(lines) + \
            f"\n.ends koibis_driver_{gate}\n"
        found[gate] = GateDriver(gate, ".".join(path + ["lvld_n"]), cell, text)
    return found


def driver_probes(drivers: dict[str, GateDriver]) -> str:
    return " ".join(f"v(xpad.{drivers[gate].lvld})" for gate in GATES)


def write_drivers(drivers: dict[str, GateDriver], netlist: Path, folder: Path, pad: Pad) -> Path:
    path = Path(folder) / f"drivers_{pad.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* koibis: the gate drivers' output inverters of {pad.name}, made at run time from the kit's "
                    f"netlist\n.include {netlist}\n" + "".join(drivers[gate].text for gate in GATES))
    return path


# Plan the runs


def gate_levels(vcc: float, steps: int = GATE_STEPS) -> tuple[float, ...]:
    """Levels of a gate axis: past both rails by RING, and steps intervals between them.

    Tenths were too coarse for the currents near threshold with the pad high: Out4mA's nmos cell at max carries
    0.53 mA at 0.9 V and 3.0 mA at 1.26 V with the pad at 7.15 V, and the bilinear surface missed that point by
    2.27 % of its peak. The charges keep tenths, which meet their AC points within 1.2 %, at half the AC runs."""
    return (-RING, -RING / 2, *(round(vcc * k / steps, 9) for k in range(steps + 1)),
            round(vcc + RING / 2, 9), round(vcc + RING, 9))


def driver_inputs(vcc: float) -> tuple[float, ...]:
    return tuple(round(vcc * k / (DRIVER_INPUTS - 1), 9) for k in range(DRIVER_INPUTS))


def _span(start: float, stop: float, step: float) -> list[float]:
    count = round((stop - start) / step)
    return [round(start + k * step, 9) for k in range(count + 1)]


def driver_span(vcc: float) -> tuple[float, float, float]:
    top = round(math.ceil((vcc + RING) / 0.1 - 1e-9) * 0.1, 9)
    return (-RING, top, 0.1)


def charge_biases(start: float, stop: float) -> list[float]:
    return _span(start, stop, CHARGE_STEP)


def _values(pad: Pad, corner, netlist: Path, title: str, models: str | None) -> dict:
    values = sweeps.common_values(pad, corner, netlist, title, models)
    del values["PORTS"], values["PAD"], values["VDD"]
    return values


def cell_run(pad: Pad, corner, name: str, cell: str, levels, span, netlist: Path, folder: Path,
             models: str | None = None) -> runner.Run:
    """A .dc sweep of one cell's pad port at each level of its gate port (gate_cell.sp)."""
    start, stop, step = span
    values = _values(pad, corner, netlist, f"{pad.name} {corner.column} {name}", models)
    values |= {"CELL": cell, "LEVELS": " ".join(f"{level:.6f}" for level in levels),
               "START": f"{start:.6f}", "STOP": f"{stop:.6f}", "STEP": f"{step:.6f}"}
    return runner.Run(f"{pad.name}/{corner.column}/{name}", folder / name, runner.render("gate_cell.sp", values),
                      ("surface.txt",))


def charge_run(pad: Pad, corner, name: str, cell: str, levels, biases, netlist: Path, folder: Path,
               models: str | None = None) -> runner.Run:
    """AC runs of one cell at every (gate level, pad bias), the gate driven and then the pad (gate_charge.sp)."""
    values = _values(pad, corner, netlist, f"{pad.name} {corner.column} {name}", models)
    values |= {"CELL": cell, "LEVELS": " ".join(f"{level:.6f}" for level in levels),
               "BIASES": " ".join(f"{bias:.6f}" for bias in biases), "FREQ": f"{CCOMP_FREQ:g}"}
    return runner.Run(f"{pad.name}/{corner.column}/{name}", folder / name, runner.render("gate_charge.sp", values),
                      ("gate_driven.txt", "pad_driven.txt"))


def stage_off_run(pad: Pad, corner, stage, stage_path: Path, folder: Path, models: str | None = None) -> runner.Run:
    """The output stage with both gates held off, swept over the pad axis."""
    start, stop, step = PAD_SPAN
    values = sweeps.common_values(pad, corner, stage_path, f"{pad.name} {corner.column} stage, gates off", models)
    values |= {"PORTS": " ".join(stage.ports), "PAD": STAGE, "NGATE": "0", "PGATE": f"{corner.vcc:g}",
               "GATE": "ngate", "LEVELS": "0", "START": f"{start:.6f}", "STOP": f"{stop:.6f}", "STEP": f"{step:.6f}"}
    return runner.Run(f"{pad.name}/{corner.column}/stage_off", folder / "stage_off",
                      runner.render("surface.sp", values), ("surface.txt",))


# The stage's admittance is read from 1 MHz to 10 GHz, five points a decade: the ESD diodes' junction capacitance
# sits behind their series resistance (several kilohm), so it fades above about 1 GHz, within an edge's spectrum.
ADMITTANCE_SPAN = (1e6, 1e10, 5)


def stage_admittance_run(pad: Pad, corner, stage, stage_path: Path, folder: Path,
                         models: str | None = None) -> runner.Run:
    """The stage's admittance with both gates held off, at Vcc/2, over ADMITTANCE_SPAN."""
    start, stop, points = ADMITTANCE_SPAN
    values = sweeps.common_values(pad, corner, stage_path, f"{pad.name} {corner.column} stage admittance, gates held",
                                  models)
    values |= {"PORTS": " ".join(stage.ports), "PAD": STAGE, "VBIAS": f"{corner.vcc / 2:g}",
               "CONTROLS": f"vngate ngate 0 0\nvpgate pgate 0 {corner.vcc:g}", "POINTS": str(points),
               "FSTART": f"{start:g}", "FSTOP": f"{stop:g}"}
    return runner.Run(f"{pad.name}/{corner.column}/admittance_stage", folder / "admittance_stage",
                      runner.render("admittance.sp", values), ("admittance.txt",))


def read_admittance(result: runner.Result) -> tuple[np.ndarray, np.ndarray]:
    """(frequency, complex admittance) of a stage_admittance_run."""
    start, stop, points = ADMITTANCE_SPAN
    data = sweeps.read_columns(result.output("admittance.txt"), 3)
    count = round(math.log10(stop / start) * points) + 1
    if len(data) != count or not math.isclose(data[0, 0], start, rel_tol=1e-6) or \
            not math.isclose(data[-1, 0], stop, rel_tol=1e-6):
        raise runner.RunFailed(f"{result.run.name}: {len(data)} AC points where {count} from {start:g} to {stop:g} Hz "
                               "were asked for")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def plan(pad: Pad, corner, stage, stage_path: Path, drivers_path: Path, folder: Path,
         models: str | None = None) -> list[runner.Run]:
    """The gate-aware runs of one pad and corner, beside the fixture runs that record lvld_n."""
    vcc = corner.vcc
    runs = []
    for gate in GATES:
        cell = stage.cells[gate]
        runs.append(cell_run(pad, corner, f"cell_{gate}", cell, gate_levels(vcc), PAD_SPAN, stage_path, folder,
                             models))
        runs.append(charge_run(pad, corner, f"charge_{gate}", cell, gate_levels(vcc, CHARGE_STEPS),
                               charge_biases(PAD_SPAN[0], PAD_SPAN[1]), stage_path, folder, models))
        span = driver_span(vcc)
        runs.append(cell_run(pad, corner, f"driver_{gate}", f"koibis_driver_{gate}", driver_inputs(vcc), span,
                             drivers_path, folder, models))
        runs.append(charge_run(pad, corner, f"driver_charge_{gate}", f"koibis_driver_{gate}", driver_inputs(vcc),
                               charge_biases(span[0], span[1]), drivers_path, folder, models))
    runs.append(stage_off_run(pad, corner, stage, stage_path, folder, models))
    runs.append(stage_admittance_run(pad, corner, stage, stage_path, folder, models))
    return runs


# Read the runs


@dataclass(frozen=True)
class CellSurface:
    """A current (A) on a grid of levels of one port (rows) by values of another (columns)."""

    levels: tuple[float, ...]
    axis: tuple[float, ...]
    current: np.ndarray  # levels x axis
    extra: np.ndarray | None = None  # the gate port's current, levels x axis, where read


def read_cell(result: runner.Result, levels, span) -> CellSurface:
    """The sweeps of gate_cell.sp: current into the pad port and into the gate port."""
    axis = _span(*span)
    data = sweeps.read_columns(result.output("surface.txt"), 4)
    if len(data) != len(levels) * len(axis):
        raise runner.RunFailed(f"{result.run.name}: {len(data)} rows where {len(levels)} sweeps of {len(axis)} were "
                               "asked for")
    pad_current = np.empty((len(levels), len(axis)))
    gate_current = np.empty_like(pad_current)
    for block, level in enumerate(levels):
        part = data[block * len(axis):(block + 1) * len(axis)]
        if np.max(np.abs(part[:, 0] - axis)) > 1e-6 or np.max(np.abs(part[:, 3] - level)) > 1e-6:
            raise runner.RunFailed(f"{result.run.name}: sweep {block + 1} is not the one asked for (gate at "
                                   f"{level:.3f} V)")
        pad_current[block], gate_current[block] = part[:, 1], part[:, 2]
    return CellSurface(tuple(levels), tuple(axis), pad_current, gate_current)


@dataclass(frozen=True)
class Charges:
    """Charge (C) into the gate port and into the pad port of one cell, on levels x biases, from 0 at the first."""

    levels: tuple[float, ...]
    biases: tuple[float, ...]
    gate: np.ndarray
    pad: np.ndarray
    capacitance: dict  # cgg, cpg, cgp, cpp: levels x biases (F)
    mismatch: float  # C, the largest difference of the two integration orders


def read_charges(result: runner.Result, levels, biases) -> Charges:
    """Integrate the AC capacitances into charges, so that the gate charge's slope along the gate (Cgg) and the pad
    charge's slope along the pad (Cpp) are the measured ones at every point; the cross slopes are the measured ones
    along the first level or bias. The two orders of integration differ by mismatch. cpg is dQpad/dVgate, cgp
    dQgate/dVpad.

    Integrating the pad charge the other way round left its Cpp 14.7 % over the netlist's at 1.71 V and 1.65 V on
    the pmos cells at max, since the cells' charges do not integrate exactly on this grid."""
    rows = len(levels) * len(biases)
    gate_driven = sweeps.read_columns(result.output("gate_driven.txt"), 5)
    pad_driven = sweeps.read_columns(result.output("pad_driven.txt"), 5)
    if len(gate_driven) != rows or len(pad_driven) != rows:
        raise runner.RunFailed(f"{result.run.name}: {len(gate_driven)} and {len(pad_driven)} AC points where {rows} "
                               "were asked for")
    shape = (len(levels), len(biases))
    c = {"cgg": gate_driven[:, 1].reshape(shape), "cpg": gate_driven[:, 3].reshape(shape),
         "cgp": pad_driven[:, 1].reshape(shape), "cpp": pad_driven[:, 3].reshape(shape)}
    levels_a, biases_a = np.array(levels), np.array(biases)

    def cumulative(values, axis_values):
        steps = np.diff(axis_values)
        return np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * steps)))

    def integrate(along_level, along_bias, exact):
        # Integrate along one axis at the first point of the other, then along the other at each point, so that
        # the slope along the second axis is the measured one everywhere. exact names that axis.
        by_level = np.empty(shape)
        first = cumulative(along_bias[0], biases_a)
        for column in range(shape[1]):
            by_level[:, column] = first[column] + cumulative(along_level[:, column], levels_a)
        by_bias = np.empty(shape)
        start = cumulative(along_level[:, 0], levels_a)
        for row in range(shape[0]):
            by_bias[row] = start[row] + cumulative(along_bias[row], biases_a)
        return (by_level if exact == "level" else by_bias), float(np.max(np.abs(by_level - by_bias)))

    # Keep each node's own capacitance exact: the gate's along the gate, the pad's along the pad
    gate, gate_mismatch = integrate(c["cgg"], c["cgp"], "level")
    pad, pad_mismatch = integrate(c["cpg"], c["cpp"], "bias")
    return Charges(tuple(levels), tuple(biases), gate, pad, c, max(gate_mismatch, pad_mismatch))


def read_stage_off(result: runner.Result) -> tuple[tuple[float, ...], np.ndarray]:
    axis = _span(*PAD_SPAN)
    data = sweeps.read_columns(result.output("surface.txt"), 3)
    if len(data) != len(axis) or np.max(np.abs(data[:, 0] - axis)) > 1e-6:
        raise runner.RunFailed(f"{result.run.name}: the sweep is not the pad axis asked for")
    return tuple(axis), data[:, 1]


def readers(vcc: float) -> dict:
    """run name -> its reader, for every gate-aware run of plan()."""
    found = {}
    for gate in GATES:
        span = driver_span(vcc)
        found[f"cell_{gate}"] = lambda r: read_cell(r, gate_levels(vcc), PAD_SPAN)
        found[f"charge_{gate}"] = lambda r: read_charges(r, gate_levels(vcc, CHARGE_STEPS),
                                                         charge_biases(PAD_SPAN[0], PAD_SPAN[1]))
        found[f"driver_{gate}"] = lambda r, span=span: read_cell(r, driver_inputs(vcc), span)
        found[f"driver_charge_{gate}"] = lambda r, span=span: read_charges(r, driver_inputs(vcc),
                                                                           charge_biases(span[0], span[1]))
    found["stage_off"] = read_stage_off
    found["admittance_stage"] = read_admittance
    return found


def read_lvld(result: runner.Result, stop: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(time, lvld_n of the ngate shifter, of the pgate shifter) of a fixture run that probed both."""
    data = sweeps.read_columns(result.output("wave.txt"), 6)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise runner.RunFailed(f"{result.run.name}: the transient ended at {data[-1, 0]:.4g} s, before its stop "
                               f"{stop:.4g} s")
    return data[:, 0], data[:, 4], data[:, 5]


@dataclass(frozen=True)
class Shape:
    """One edge of lvld_n: the rate (V/s) at each level (V) toward the new level, and the lead-in rate."""

    levels: tuple[float, ...]
    rates: tuple[float, ...]
    half: float  # s after the stimulus at which the recorded edge crossed half its swing


def edge_shape(time, volts, vcc: float, rising: bool) -> Shape:
    """The rate of the recorded lvld_n at each of SHAPE_LEVELS of its swing, read where it first crosses each."""
    start_level, end_level = (0.0, vcc) if rising else (vcc, 0.0)
    share = (volts - start_level) / (end_level - start_level)
    after = time >= STIMULUS
    time, share = time[after], share[after]
    try:
        half = crossing(time, share, 0.5, True, STIMULUS)
    except MeasureError as error:
        raise GateAwareError(f"lvld_n {'rising' if rising else 'falling'}: {error}") from None
    below = np.nonzero((share <= LEAD) & (time < half))[0]
    if len(below) == 0:
        raise GateAwareError("lvld_n leaves its rail before the stimulus")
    begin = time[below[-1]]
    times = []
    for level in SHAPE_LEVELS:
        try:
            times.append(crossing(time, share, level, True, begin))
        except MeasureError:
            raise GateAwareError(f"lvld_n {'rising' if rising else 'falling'} never reaches {level:.3f} of its "
                                 "swing") from None
    rates = [(b - a) / (tb - ta) for a, b, ta, tb in zip(SHAPE_LEVELS, SHAPE_LEVELS[1:], times, times[1:])]
    if any(rate <= 0 for rate in rates):
        raise GateAwareError("lvld_n does not move monotonically through its levels")
    # Rates sit at the middle of each interval, and fall to 0 at the new rail
    levels = [(a + b) / 2 for a, b in zip(SHAPE_LEVELS, SHAPE_LEVELS[1:])] + [1.0]
    scale = abs(end_level - start_level)
    return Shape(tuple(level * scale for level in levels), tuple(rate * scale for rate in rates) + (0.0,),
                 half - STIMULUS)


def shape_time(shape: Shape, lead_rate: float, to: float) -> float:
    """Time (s) for the state to run from its old rail to the share `to` of the swing."""
    levels = [0.0, LEAD * shape.levels[-1], *shape.levels]
    rates = [lead_rate, lead_rate, *shape.rates]
    target = to * shape.levels[-1]
    total = 0.0
    for (a, ra), (b, rb) in zip(zip(levels, rates), zip(levels[1:], rates[1:])):
        if a >= target:
            break
        end = min(b, target)
        rate_end = ra + (rb - ra) * (end - a) / (b - a) if b > a else rb
        if end <= a:
            continue
        if rate_end <= 0 or ra <= 0:
            raise GateAwareError("the lvld_n rate reaches 0 before the level asked for")
        if abs(rate_end - ra) < 1e-12 * max(ra, rate_end):
            total += (end - a) / ra
        else:
            total += (end - a) * math.log(rate_end / ra) / (rate_end - ra)
    return total


def fit_leads(shapes: dict) -> dict:
    """The lead-in rate of each edge, so that it crosses half its swing when the recording did.

    shapes maps any key, such as (gate, edge), to a Shape. The lead-in covers the edge's delay too: the state moves
    through the first LEAD of its swing at this one rate, then along the recorded shape. A delay line would hold the
    state still for the delay, but ngspice stopped with "Timestep too small" where a line's delay ended within a
    print step (sg13g2_IOPadOut4mA at max, 20 pF)."""
    leads = {}
    for key, shape in shapes.items():
        if shape_time(shape, shape.rates[0], 0.5) > shape.half:
            raise GateAwareError(f"lvld_n {key}: reaches half its swing sooner than its shape allows")
        low, high = 1e-6 * shape.rates[0], shape.rates[0]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if shape_time(shape, middle, 0.5) > shape.half:
                low = middle
            else:
                high = middle
        leads[key] = high
    return leads


# Write the subcircuit


def _pwl(argument: str, xs, ys) -> str:
    return f"pwl({argument}, " + ", ".join(f"{x:.6g},{y:.6g}" for x, y in zip(xs, ys)) + ")"


def hat(argument: str, levels, k: int) -> str:
    """Weight of level k in a bilinear surface: 1 at its level, 0 at its neighbours, flat past both ends."""
    n = len(levels)
    if k == 0:
        xs, ys = [levels[0] - 1.0, levels[0], levels[1], levels[1] + 1.0], [1, 1, 0, 0]
    elif k == n - 1:
        xs, ys = [levels[-2] - 1.0, levels[-2], levels[-1], levels[-1] + 1.0], [0, 0, 1, 1]
    else:
        xs = [levels[k - 1] - 1.0, levels[k - 1], levels[k], levels[k + 1], levels[k + 1] + 1.0]
        ys = [0, 0, 1, 0, 0]
    return _pwl(argument, xs, ys)


def thin(axis, values, tolerance: float) -> list[int]:
    """The points of one row that keep its linear interpolation within tolerance of every point left out.

    The end points stay, so the end slopes change only where the second and last-but-one points were left out."""
    axis, values = np.asarray(axis, dtype=float), np.asarray(values, dtype=float)
    kept = [0, 1, len(axis) - 2, len(axis) - 1] if len(axis) > 4 else list(range(len(axis)))
    while True:
        kept = sorted(set(kept))
        error = np.abs(np.interp(axis, axis[kept], values[kept]) - values)
        worst = int(np.argmax(error))
        if error[worst] <= tolerance:
            return kept
        kept.append(worst)


def thin_slopes(axis, values, tolerance: float) -> list[int]:
    """The points of one row whose intervals keep every original interval's slope within tolerance: a charge's
    slope is the capacitance that the row is written for."""
    axis, values = np.asarray(axis, dtype=float), np.asarray(values, dtype=float)
    slopes = np.diff(values) / np.diff(axis)
    kept = [0, len(axis) - 1]
    while True:
        kept = sorted(set(kept))
        worst, where = 0.0, None
        for below, above in zip(kept, kept[1:]):
            if above - below < 2:
                continue
            mean = (values[above] - values[below]) / (axis[above] - axis[below])
            errors = np.abs(slopes[below:above] - mean)
            index = int(np.argmax(errors))
            if errors[index] > worst:
                # Split at the inner end of the worst interval that lies off the mean slope
                worst, where = float(errors[index]), below + index + (1 if index == 0 else 0)
        if where is None or worst <= tolerance:
            return kept
        kept.append(where)


def thin_levels(levels, values, tolerance: float) -> list[int]:
    """The levels that keep every row of the levels left out within tolerance, by linear interpolation between the
    levels kept on either side. The end levels stay."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    kept = [0, len(levels) - 1]
    while True:
        kept = sorted(set(kept))
        worst, where = 0.0, None
        for index in range(len(levels)):
            if index in kept:
                continue
            below = max(k for k in kept if k < index)
            above = min(k for k in kept if k > index)
            share = (levels[index] - levels[below]) / (levels[above] - levels[below])
            error = float(np.max(np.abs(values[below] + share * (values[above] - values[below]) - values[index])))
            if error > worst:
                worst, where = error, index
        if where is None or worst <= tolerance:
            return kept
        kept.append(where)


def surface_expression(first: str, second: str, levels, axis, values, tolerance: float = 0.0) -> str:
    """Sum over levels of hat(first) times pwl(second): bilinear, flat past the levels, on the end slope past the
    axis. A tolerance above 0 leaves out the levels, and then the points of each row, that linear interpolation
    restores within it."""
    if tolerance > 0:
        chosen = thin_levels(levels, values, tolerance)
        levels, values = [levels[k] for k in chosen], [values[k] for k in chosen]
    terms = []
    for k in range(len(levels)):
        kept = thin(axis, values[k], tolerance) if tolerance > 0 else range(len(axis))
        terms.append(f"{hat(first, levels, k)} * {_pwl(second, [axis[i] for i in kept], [values[k][i] for i in kept])}")
    return " + ".join(terms)


def surface_value(levels, axis, values, first: float, second: float) -> float:
    """What surface_expression gives at one point."""
    levels = list(levels)
    if first <= levels[0]:
        weights = {0: 1.0}
    elif first >= levels[-1]:
        weights = {len(levels) - 1: 1.0}
    else:
        k = max(index for index, level in enumerate(levels) if level <= first)
        share = (first - levels[k]) / (levels[k + 1] - levels[k])
        weights = {k: 1.0 - share, k + 1: share}
    return sum(weight * tables.interpolate(list(axis), list(values[k]), second) for k, weight in weights.items())


@dataclass
class Parts:
    """What one corner's subcircuit is made of."""

    vcc: float
    cells: dict = field(default_factory=dict)  # gate -> CellSurface (pad current, gate current)
    charges: dict = field(default_factory=dict)  # gate -> Charges of the cell
    drivers: dict = field(default_factory=dict)  # gate -> CellSurface of the inverter (current into its output)
    driver_charges: dict = field(default_factory=dict)  # gate -> Charges of the inverter, output as "pad"
    shapes: dict = field(default_factory=dict)  # (gate, edge) -> Shape
    leads: dict = field(default_factory=dict)  # (gate, edge) -> lead-in rate (V/s)
    clamps: tuple | None = None  # (pad axis, GND Clamp, POWER Clamp) into the pad
    c_comp: float | None = None  # residual C_comp (F)
    branches: tuple = ()  # (C, R) of each part of the residual behind a series resistance
    fit_error: float | None = None  # %, the worst misfit of the residual admittance against the stage's


def off_levels(vcc: float) -> dict[str, float]:
    return {"ngate": 0.0, "pgate": vcc}


def clamps_of(parts: Parts, axis, stage_off) -> tuple:
    """The stage's current with both gates off less both cells' surfaces at the off gate levels, split at
    Vcc/2 into a GND Clamp (pad at or below) and a POWER Clamp (above)."""
    rest = np.array(stage_off, dtype=float)
    for gate, level in off_levels(parts.vcc).items():
        cell = parts.cells[gate]
        rest -= [surface_value(cell.levels, cell.axis, cell.current, level, v) for v in axis]
    middle = parts.vcc / 2
    gnd = np.where(np.array(axis) <= middle, rest, 0.0)
    power = np.where(np.array(axis) > middle, rest, 0.0)
    return tuple(axis), gnd, power


def cells_capacitance(parts: Parts) -> float:
    """Both cells' pad capacitance with their gates off, at Vcc/2 (F)."""
    held = 0.0
    for gate, level in off_levels(parts.vcc).items():
        charges = parts.charges[gate]
        held += surface_value(charges.levels, charges.biases, charges.capacitance["cpp"], level, parts.vcc / 2)
    return held


def residual_network(parts: Parts, frequency, admittance) -> tuple[float, tuple, float]:
    """(C0, ((C1, R1), (C2, R2)), worst misfit in %): jwC0 plus two branches jwCk / (1 + jwRkCk), fitted to the
    stage's admittance with its gates held less the cells' own pad capacitance, over the AC run's frequencies.

    Each pair of time constants on a log grid gets C0, C1 and C2 by linear least squares, and the pair with the
    least worst misfit and no negative capacitance wins. Misfits are in % of the stage's whole admittance, which is
    what the pad shows: the residual alone is a few fF at 10 GHz on the 30 mA pads. Two branches, because the DCN
    and DCP diodes sit behind series resistances of their own."""
    omega = 2 * math.pi * np.asarray(frequency)
    whole = np.asarray(admittance) / (1j * omega)
    target = whole - cells_capacitance(parts)
    weight = 1 / np.abs(whole)
    grid = np.logspace(-13, -8, 81)
    best = None
    for first in range(len(grid)):
        for second in range(first + 1, len(grid)):
            taus = (grid[first], grid[second])
            basis = np.stack([np.ones_like(omega)] + [1 / (1 + 1j * omega * tau) for tau in taus], axis=1)
            stacked = np.concatenate([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
            wanted = np.concatenate([(target * weight).real, (target * weight).imag])
            solution = _positive_fit(stacked, wanted)
            if solution is None:
                continue
            misfit = float(np.max(np.abs(basis @ solution - target) * weight)) * 100
            if best is None or misfit < best[0]:
                best = (misfit, solution, taus)
    if best is None:
        raise GateAwareError("no C0, C1 and C2 that are all positive fit the stage's admittance")
    misfit, (c0, c1, c2), (tau1, tau2) = best
    branches = tuple((c, tau / c if c > 0 else 0.0) for c, tau in ((c1, tau1), (c2, tau2)))
    return float(c0), branches, misfit


def _positive_fit(matrix, wanted):
    """Least squares with no negative unknown: a fit whose unknowns come out negative is redone without them, once.
    None where no such fit is left."""
    columns = list(range(matrix.shape[1]))
    for _ in range(2):
        solution, *_ = np.linalg.lstsq(matrix[:, columns], wanted, rcond=None)
        if np.all(solution >= 0):
            full = np.zeros(matrix.shape[1])
            full[columns] = solution
            return full
        columns = [column for column, value in zip(columns, solution) if value >= 0]
        if not columns:
            return None
    return None


def _written(first: str, second: str, levels, axis, values, charge: bool = False) -> str:
    """A surface as written. A charge table is thinned by its slopes, the capacitances, since a bound on the charge
    alone left cpq_p of InOut4mA at typ 12.5 % off its AC point."""
    if not charge:
        return surface_expression(first, second, levels, axis, values, THIN * float(np.max(np.abs(values))))
    values = np.asarray(values, dtype=float)
    slopes = np.diff(values, axis=1) / np.diff(np.asarray(axis, dtype=float))
    chosen = thin_levels(levels, values, CHARGE_THIN[0] * float(np.max(np.abs(values))))
    tolerance = CHARGE_THIN[1] * float(np.max(np.abs(slopes)))
    terms = []
    kept_levels = [levels[k] for k in chosen]
    for position, k in enumerate(chosen):
        kept = thin_slopes(axis, values[k], tolerance)
        terms.append(f"{hat(first, kept_levels, position)} * "
                     f"{_pwl(second, [axis[i] for i in kept], [values[k][i] for i in kept])}")
    return " + ".join(terms)


def parts_of(corner_data) -> Parts:
    """The subcircuit's parts at one corner, from what its runs gave; a failed run fails it by name."""
    vcc = corner_data.corner.vcc
    found = corner_data.aware
    missing = [name for name in readers(vcc) if found.get(name) is None]
    missing += [f"lvld_n {edge}" for edge in ("rise", "fall") if corner_data.lvld.get(edge) is None]
    if missing:
        raise GateAwareError(f"{corner_data.corner.column}: no {', '.join(missing)}")
    parts = Parts(vcc)
    for index, gate in enumerate(GATES):
        parts.cells[gate] = found[f"cell_{gate}"]
        parts.charges[gate] = found[f"charge_{gate}"]
        parts.drivers[gate] = found[f"driver_{gate}"]
        parts.driver_charges[gate] = found[f"driver_charge_{gate}"]
        for edge in ("rise", "fall"):
            time, *lvld = corner_data.lvld[edge]
            try:
                parts.shapes[(gate, edge)] = edge_shape(time, lvld[index], vcc, edge == "rise")
            except GateAwareError as error:
                raise GateAwareError(f"{corner_data.corner.column} {gate}: {error}") from None

    parts.leads = fit_leads(parts.shapes)
    axis, off = found["stage_off"]
    parts.clamps = clamps_of(parts, axis, off)
    frequency, admittance = found["admittance_stage"]
    parts.c_comp, parts.branches, parts.fit_error = residual_network(parts, frequency, admittance)
    if parts.fit_error > FIT_LIMIT:
        raise GateAwareError(f"{corner_data.corner.column}: the residual C_comp network misses the stage's admittance "
                             f"by {parts.fit_error:.1f} %, over the {FIT_LIMIT:g} % that the tables are built to")
    return parts


def file_name(pad_name: str, column: str) -> str:
    return f"{subckt_name(pad_name, column)}.sp"


def external_model(pad: Pad, data: dict) -> tuple[ExternalModel, list[str]]:
    """(the [External Model] with one subcircuit a corner, notes for [Notes]). data maps each column to its
    CornerData; a corner whose runs failed fails the model."""
    corners, texts = {}, {}
    for column in COLUMNS:
        if data.get(column) is None:
            raise GateAwareError(f"{column}: no runs")
        parts = parts_of(data[column])
        name = file_name(pad.name, column)
        title = (f"koibis: the gate drivers and output stage of {pad.name} at {column} (Vcc = {parts.vcc:g} V) as "
                 "tables, for ngspice, written by koibis build (koibis/gate_aware.py)")
        texts[name] = subckt_text(pad.name, column, parts, title, pad.has_enable)
        corners[column] = (name, subckt_name(pad.name, column))
    ports = ports_of(pad.has_enable)
    d_to_a = {"D_drive": "my_drive", **({"D_enable": "my_enable"} if pad.has_enable else {})}
    external = ExternalModel(corners, ports, d_to_a, "A_pdref", *D_TO_A, texts)
    notes = [
        "The subcircuits of [External Model] are written for ngspice (B-sources with pwl() and tanh(), Q= "
        "capacitors), not for the Berkeley SPICE 3F5 that the IBIS specification's Language SPICE names. A simulator "
        "without [External Model] uses this [Model]'s own tables and waveforms, which are a complete full-vt model. "
        "Simulate the subcircuits with gear integration (.option method=gear): trapezoidal integration stopped with "
        "\"Timestep too small\" on 2 of 336 of koibis's playback runs of them.",
        "Each subcircuit holds the gate drivers' input (lvld_n, moved by D_drive and D_enable along its recorded "
        "edges), the drivers' I(lvld_n, gate) surfaces, both output cells' I(gate, pad) surfaces and gate and pad "
        "charges, the clamps of the stage less both cells with their gates off, and a C_comp of its own: the stage's "
        "admittance with its gates held less the cells' pad capacitance, as a capacitance and two more behind series "
        "resistances, where the ESD diodes' capacitance sits behind the diodes' own.",
    ]
    return external, notes


def subckt_name(pad_name: str, column: str) -> str:
    return f"{pad_name.lower()}_{column}"


def ports_of(has_enable: bool) -> tuple[str, ...]:
    return PORTS if has_enable else PORTS[:-1]


def subckt_text(pad_name: str, column: str, parts: Parts, title: str, has_enable: bool = True) -> str:
    """The corner's subcircuit, in ngspice's dialect (B-sources with pwl() and tanh(), Q= capacitors).

    A Q= expression is quoted, because ngspice reads an unquoted one only up to its first space."""
    vcc = parts.vcc
    ref = "A_pdref"

    def v(node):
        return f"v({node},{ref})"

    lines = [f"* {title}", f".subckt {subckt_name(pad_name, column)} {' '.join(ports_of(has_enable))}"]

    # Read the commands of both level shifters
    if has_enable:
        lines += ["* Command each level shifter: lvld_n follows D_drive while D_enable is high; disabled, the ngate",
                  "* shifter sits high and the pgate shifter low, so both output devices are off.",
                  f"bcmd_n cmd_n {ref} V = 1 - {v('my_enable')} * (1 - {v('my_drive')})",
                  f"bcmd_p cmd_p {ref} V = {v('my_enable')} * {v('my_drive')}"]
    else:
        lines += ["* Command both level shifters: lvld_n follows D_drive",
                  f"bcmd_n cmd_n {ref} V = {v('my_drive')}",
                  f"bcmd_p cmd_p {ref} V = {v('my_drive')}"]
    for gate, tag in (("ngate", "n"), ("pgate", "p")):
        rise, fall = parts.shapes[(gate, "rise")], parts.shapes[(gate, "fall")]
        rise_levels = [0.0, LEAD * vcc, *rise.levels]
        rise_rates = [parts.leads[(gate, "rise")]] * 2 + list(rise.rates)
        fall_levels = [0.0, LEAD * vcc, *fall.levels]
        fall_rates = [parts.leads[(gate, "fall")]] * 2 + list(fall.rates)
        # The falling shape is kept in its own distance from Vcc
        up = _pwl(v(f"lvld_{tag}"), rise_levels, rise_rates)
        down = _pwl(f"{vcc:g} - {v(f'lvld_{tag}')}", fall_levels, fall_rates)
        step = f"tanh(({v(f'cmd_{tag}')} - 0.5) / {COMMAND_WIDTH:g})"
        lines += [f"* Move lvld_n of the {gate} shifter along its recorded edges, from wherever it stands",
                  f"blvld_{tag} {ref} lvld_{tag} I = {STATE_C:g} * (0.5 * (1 + {step}) * {up} "
                  f"- 0.5 * (1 - {step}) * {down})",
                  f"clvld_{tag} lvld_{tag} {ref} {STATE_C:g}"]

        # Drive the gate
        driver = parts.drivers[gate]
        lines += [f"* Drive {gate}: the inverter's current I(lvld_n, {gate}) and its output charge",
                  f"bdrv_{tag} {gate} {ref} I = "
                  + _written(v(f"lvld_{tag}"), v(gate), driver.levels, driver.axis, driver.current)]
        dq = parts.driver_charges[gate]
        lines.append(f"cdrv_{tag} {gate} {ref} Q = '"
                     + _written(v(f"lvld_{tag}"), v(gate), dq.levels, dq.biases, dq.pad, True) + "'")

        # Place the output cell
        cell, charges = parts.cells[gate], parts.charges[gate]
        gate_dc = cell.extra[:, list(cell.axis).index(0.0)] if 0.0 in cell.axis else cell.extra[:, 0]
        lines += [f"* Place the {gate} cell: I({gate}, pad) into the pad, its gate's DC current, and the charges",
                  f"bcell_{tag} A_signal {ref} I = "
                  + _written(v(gate), v("A_signal"), cell.levels, cell.axis, cell.current),
                  f"bgate_{tag} {gate} {ref} I = {_pwl(v(gate), cell.levels, gate_dc)}",
                  f"cgq_{tag} {gate} {ref} Q = '"
                  + _written(v(gate), v("A_signal"), charges.levels, charges.biases, charges.gate, True) + "'",
                  f"cpq_{tag} A_signal {ref} Q = '"
                  + _written(v(gate), v("A_signal"), charges.levels, charges.biases, charges.pad, True) + "'"]

    # Add what the cells do not hold
    axis, gnd, power = parts.clamps
    lines += ["* Add the GND Clamp and POWER Clamp: the stage's current with both gates off, less both cells",
              f"bgnd_clamp A_signal {ref} I = {_pwl(v('A_signal'), axis, gnd)}",
              f"bpower_clamp A_signal {ref} I = {_pwl(v('A_signal'), axis, power)}",
              "* Add C_comp of this model: the stage's capacitance with its gates held less the cells' own, part of it",
              "* behind the ESD diodes' series resistance",
              f"ccomp A_signal {ref} {parts.c_comp:.6e}"]
    for number, (capacitance, resistance) in enumerate(parts.branches, 1):
        if capacitance > 0:
            lines += [f"rcomp{number} A_signal comp{number} {resistance:.6e}",
                      f"ccomp{number} comp{number} {ref} {capacitance:.6e}"]
    lines.append(f".ends {subckt_name(pad_name, column)}")
    return "\n".join(runner.wrap(line) for line in lines) + "\n"


# Read the tables back from a written subcircuit


@dataclass(frozen=True)
class Written:
    """A written surface: for each term, the hat's pwl() points in its first voltage and the row's in its second."""

    hats: tuple[tuple[tuple[float, ...], tuple[float, ...]], ...]  # (xs, ys) a term
    rows: tuple[tuple[tuple[float, ...], tuple[float, ...]], ...]  # (axis, values) a term

    @property
    def levels(self) -> tuple[float, ...]:
        """Each hat's level, where its weight is greatest; the first of a flat top, or its inner end at an axis end."""
        found = []
        for k, (xs, ys) in enumerate(self.hats):
            top = max(ys)
            tops = [x for x, y in zip(xs, ys) if y == top]
            found.append(tops[-1] if k == 0 else tops[0])
        return tuple(found)

    def value(self, first: float, second: float) -> float:
        """The surface at one point, as ngspice evaluates the expression: every hat and every row by its own
        pwl(), linear between points and on the end slope past them."""
        return sum(tables.interpolate(list(xs), list(ys), first) * tables.interpolate(list(axis), list(values), second)
                   for (xs, ys), (axis, values) in zip(self.hats, self.rows))

    def peak(self) -> float:
        return max(abs(value) for _, values in self.rows for value in values)


_TERM = r"pwl\(v\([^)]*\),([^)]*)\)\*pwl\(v\([^)]*\),([^)]*)\)"
_SUM = re.compile(rf"{_TERM}(?:\+{_TERM})*")
# The elements that hold a surface of hat terms, by their name's start
SURFACES = ("bcell_", "bdrv_", "cgq_", "cpq_", "cdrv_")


def read_written(text: str) -> dict[str, Written]:
    """element name -> its surface, for every B-source and Q= capacitor of a subcircuit that holds one (SURFACES).
    Such an element whose terms do not all parse fails, naming it."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    found = {}
    for line in joined:
        name = line.split()[0].lower()
        if not name.startswith(SURFACES):
            continue
        body = line.split("=", 1)[1].replace(" ", "").strip("'") if "=" in line else ""
        if not _SUM.fullmatch(body):
            raise GateAwareError(f"{name}: not a sum of hat terms, hat(v) * pwl(v), as koibis writes them")
        terms = re.findall(_TERM, body)
        hats, rows = [], []
        for hat_text, row_text in terms:
            try:
                hat_points = [float(word) for word in hat_text.split(",")]
                row_points = [float(word) for word in row_text.split(",")]
            except ValueError:
                raise GateAwareError(f"{name}: a pwl() point is not a number") from None
            if len(hat_points) % 2 or len(row_points) % 2 or len(hat_points) < 4 or len(row_points) < 4:
                raise GateAwareError(f"{name}: a pwl() has an odd number of values or fewer than two points")
            hats.append((tuple(hat_points[0::2]), tuple(hat_points[1::2])))
            rows.append((tuple(row_points[0::2]), tuple(row_points[1::2])))
        surface = Written(tuple(hats), tuple(rows))
        if any(b <= a for a, b in zip(surface.levels, surface.levels[1:])):
            raise GateAwareError(f"{name}: the hat levels do not rise")
        found[name] = surface
    return found
