"""Playback of IBIS models in ngspice."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import runner, tables
from .measure import Edge, MeasureError, measure_edge
from .model import VCC_RELATIVE
from .pads import Pad
from .sweeps import T0, T_EDGE, common_values, edge_run, fixture_load, read_wave

STIMULUS = T0 + T_EDGE / 2  # s, the stimulus' 50 % point, from which delays and V-t times count
LOADS = "signoff/loads.toml"
LINE_SECTIONS = 40
FIXTURE_MARGIN = 0.10  # an R load this close to a fixture's R is refused
DELAY_FLOOR = 40e-12  # s, the least divisor of a delay or edge error
K_SETTLED_TOLERANCE = 0.1  # largest distance of a settled Ku or Kd from 0 or 1
MAX_STEP, MIN_STEP = 50e-12, 2.5e-12
EDGE_STEPS = 100  # print steps in the pad's expected edge
SETTLE_TAUS = 12  # RC time constants of the load that the run lasts past the edge
INTRINSIC = 4e-9  # s after the stimulus that every pad's edge has passed Vmeas (slow corner, heaviest R load)
# Play an [External Model] subcircuit with gear integration. Trapezoidal integration stopped with "Timestep too
# small" on 2 of the 336 gate-aware runs of the make study run started 2026-12-20 22:06 UTC (a gate or the pad of
# InOut4mA at max into 5 pF and of Out16mA at min into 22 ohm and 20 pF), and gear ran both.
EXTERNAL_METHOD = "gear"


class PlaybackError(RuntimeError):
    """A model cannot be played back, or a load cannot be judged."""


@dataclass(frozen=True)
class Load:
    name: str
    kind: str  # r-to-ground, r-to-supply, lumped-c, series-rc, reference, open-line, driven-through-r, stiff-line
    r: float | None = None  # ohm; a line's Z0
    c: float | None = None  # F
    td: float | None = None  # s, a line's one-way delay
    source_r: float | None = None  # ohm, the stiff line's source
    edge: float | None = None  # s, 0 to 100 % of a receiver load's source edge

    @property
    def receiver(self) -> bool:
        """Whether the load drives the pad from a source of its own, with the pad's driver off."""
        return self.kind in RECEIVER_KINDS

    def lines(self, vcc: float, vref: float) -> str:
        if self.kind == "r-to-ground":
            return f"rload pad 0 {self.r:.6g}"
        if self.kind == "r-to-supply":
            return fixture_load(vcc, self.r)
        if self.kind == "lumped-c":
            return f"cload pad 0 {self.c:.6g}"
        if self.kind == "series-rc":
            return f"rload pad mid {self.r:.6g}\ncload mid 0 {self.c:.6g}"
        if self.kind == "open-line":
            return _ladder("pad", self.r, self.td)
        if self.kind == "reference":
            return fixture_load(vref, self.r)
        if self.kind == "driven-through-r":
            return f"rsource src pad {self.r:.6g}"
        if self.kind == "stiff-line":
            return f"rsource src near {self.source_r:.6g}\n" + _ladder("near", self.r, self.td, end="pad")
        raise PlaybackError(f"load {self.name}: unknown kind {self.kind!r}")

    def source(self, vcc: float, edge: str) -> str:
        """The receiver load's source on node src: 0 to Vcc (rise) or back (fall) over the load's edge from T0."""
        if not self.receiver:
            raise PlaybackError(f"load {self.name} of kind {self.kind} has no source of its own")
        v0, v1 = (0.0, vcc) if edge == "rise" else (vcc, 0.0)
        return f"vsource src 0 pwl(0 {v0:g} {T0:g} {v0:g} {T0 + self.edge:g} {v1:g})"

    @property
    def stimulus(self) -> float:
        """The 50 % point of the load's source edge, or of the core-side edge for a driver's load (s)."""
        return T0 + self.edge / 2 if self.receiver else STIMULUS

    def tau(self, r_on: float) -> float:
        """The load's RC time constant with the pad's own on-resistance; 0 for a resistive load."""
        if self.kind in ("open-line", "stiff-line"):
            # Allow 24 round trips. From 24 to 48 round trips the netlist's levels and overshoot moved by under
            # 0.3 mV and its delay not at all, on every pad that has the line, at every corner.
            return 4 * self.td
        if self.c is None:
            return 0.0
        return (r_on + (self.r or 0.0)) * self.c


def _ladder(start: str, z0: float, td: float, end: str | None = None) -> str:
    """A line of Z0 and td from node start as an L-C ladder, open at its far end or ending on node end."""
    # Build the line as an L-C ladder, because ngspice's lossless T element ended netlist runs on these pads with
    # "Timestep too small". Z0 = sqrt(L/C) and td = LINE_SECTIONS sqrt(L C).
    inductance = z0 * td / LINE_SECTIONS
    capacitance = td / z0 / LINE_SECTIONS
    nodes = [start] + [f"n{k}" for k in range(1, LINE_SECTIONS)] + [end or f"n{LINE_SECTIONS}"]
    return "\n".join(f"l{k} {nodes[k]} {nodes[k + 1]} {inductance:.6g}\nc{k} {nodes[k + 1]} 0 {capacitance:.6g}"
                     for k in range(LINE_SECTIONS))


# The keys of each kind of locked load, besides its name and kind
LOAD_KEYS = {
    "r-to-ground": {"r_on"}, "r-to-supply": {"r_on"}, "lumped-c": {"c"}, "series-rc": {"r", "c"},
    "driven-through-r": {"r", "edge"}, "open-line": {"z0_r_on", "td"}, "stiff-line": {"z0", "td", "source_r", "edge"},
}


def read_loads(path: Path) -> list[dict]:
    """Read the locked loads, refusing any entry but a name, a kind and the values that kind needs."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("load")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise PlaybackError(f"{path}: no [[load]] entries")
    names = set()
    for entry in entries:
        if not isinstance(entry, dict):
            raise PlaybackError(f"{path}: a [[load]] entry is not a table")
        kind, name = entry.get("kind"), entry.get("name")
        if kind not in LOAD_KEYS or not isinstance(name, str) or name in names:
            raise PlaybackError(f"{path}: load {name!r} of kind {kind!r} is not a load the bench knows")
        names.add(name)
        values = set(entry) - {"name", "kind"}
        if values != LOAD_KEYS[kind] or not all(_positive_number(entry[key]) for key in values):
            raise PlaybackError(f"{path}: load {name} of kind {kind} wants exactly {sorted(LOAD_KEYS[kind])} as "
                                f"positive numbers, and has {', '.join(f'{key} = {entry[key]!r}' for key in sorted(values))}")
    return entries


def _positive_number(value) -> bool:
    # Refuse bools, because TOML's true reads as a Python bool, which is an int.
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def driver_loads(entries, r_on: float) -> list[Load]:
    loads = []
    for entry in entries:
        if entry["kind"] in ("r-to-ground", "r-to-supply"):
            loads.append(Load(entry["name"], entry["kind"], r=entry["r_on"] * r_on))
        elif entry["kind"] == "lumped-c":
            loads.append(Load(entry["name"], entry["kind"], c=entry["c"]))
        elif entry["kind"] == "series-rc":
            loads.append(Load(entry["name"], entry["kind"], r=entry["r"], c=entry["c"]))
    return loads


def receiver_loads(entries) -> list[Load]:
    """The locked loads that drive an Input pad through a series R."""
    return [Load(entry["name"], entry["kind"], r=entry["r"], edge=entry["edge"]) for entry in entries
            if entry["kind"] == "driven-through-r"]


# On a driver the pad holds the rail, so the open line rings only about 0.3 V past it, where the clamps carry
# microamperes. The clamps are judged on the stiff line instead (Input pads, and 3-state and I/O pads with the
# driver off), and the bench fails when the netlist's excursion past a rail stays under EXCURSION_FLOOR.
EXCURSION_FLOOR = 0.6  # V
RECEIVER_KINDS = ("driven-through-r", "stiff-line")


def load_figures(kind: str) -> tuple[str, ...]:
    """The playback figures judged on a load of this kind."""
    # Leave out a line's 20-80 time, a staircase of round trips
    if kind in ("open-line", "stiff-line"):
        return ("delay", "level", "overshoot")
    edge = "edge_r" if kind in ("r-to-ground", "r-to-supply") else "edge"
    return ("delay", edge, "level", "overshoot")


def past_rail(edge: Edge, vcc: float, rising: bool) -> float:
    """How far the pad goes past the rail that the edge settles at (V): above Vcc rising, below 0 V falling."""
    return edge.end + edge.overshoot - vcc if rising else edge.overshoot - edge.end


def line_loads(entries, r_on: float) -> list[Load]:
    """The locked open lines of a driver, Z0 in multiples of the pad's own on-resistance."""
    return [Load(entry["name"], entry["kind"], r=entry["z0_r_on"] * r_on, td=entry["td"]) for entry in entries
            if entry["kind"] == "open-line"]


def stiff_lines(entries) -> list[Load]:
    """The locked lines that drive the pad from a stiff source, with the pad's driver off."""
    return [Load(entry["name"], entry["kind"], r=entry["z0"], td=entry["td"], source_r=entry["source_r"],
                 edge=entry["edge"]) for entry in entries if entry["kind"] == "stiff-line"]


def fixture_resistances(model) -> list[float]:
    found = [model.ramp.r_load] if model.ramp is not None else []
    return found + [waveform.r_fixture for waveform in model.waveforms]


def refuse_seen_loads(loads, model) -> None:
    """Refuse an R load within 10 % of a fixture's R, since the tables saw that load."""
    for load in loads:
        if load.kind in ("r-to-ground", "r-to-supply"):
            for fixture in fixture_resistances(model):
                if abs(load.r - fixture) <= FIXTURE_MARGIN * fixture:
                    raise PlaybackError(f"load {load.name} of {load.r:.4g} ohm is within 10 % of the fixture's "
                                        f"{fixture:g} ohm that the tables saw")


def window(pad: Pad, load: Load, r_on: float) -> tuple[float, float]:
    """(step, stop) of a run: a print step from the pad's edge or the load's RC, and a stop past the settling."""
    tau = load.tau(r_on)
    step = min(MAX_STEP, max(MIN_STEP, pad.edge / EDGE_STEPS, tau / EDGE_STEPS))
    if load.td is not None:
        step = min(step, load.td / 50)
    step = float(f"{step:.2g}")
    span = load.stimulus + INTRINSIC + SETTLE_TAUS * (tau + pad.edge)
    count = math.ceil(span / step)
    return step, count * step


def netlist_run(pad: Pad, corner, load: Load, edge: str, netlist: Path, standin: Path, folder: Path, name: str,
                models: str, step_stop, controls: str, probes: str = "v(pad)",
                instance: tuple | None = None) -> runner.Run:
    """The pad netlist on a load: a core-side edge into a driver's load with the enable held on, or the load's own
    source edge into the pad held off on a receiver load. controls are the control pins' lines for that state.
    instance, as (ports, cell), places another cell in place of the pad on a receiver load, such as the output
    stage with its gates held."""
    if not load.receiver:
        return edge_run(pad, corner, edge, load.lines(corner.vcc, corner.vcc / 2), netlist, standin, folder, name,
                        models, step_stop, controls, probes)
    step, stop = step_stop
    values = common_values(pad, corner, netlist, f"{pad.name} {corner.column} {edge}, {name.rsplit('/', 1)[-1]}", models)
    values |= {"STANDIN": standin, "CONTROLS": controls, "SOURCE": load.source(corner.vcc, edge),
               "LOAD": load.lines(corner.vcc, corner.vcc / 2), "STEP": f"{step:.6g}", "STOP": f"{stop:.6g}",
               "OP_START": runner.TRANSIENT_START}
    if instance is not None:
        values["PORTS"], values["PAD"] = " ".join(instance[0]), instance[1]
    return runner.Run(name, folder, runner.render("receiver.sp", values), ("wave.txt",), runner.STANDIN_NAMES)


def _pwl_function(argument: str, voltage, current) -> str:
    pairs = ", ".join(f"{v:.6e},{i:.6e}" for v, i in zip(voltage, current))
    return f"pwl({argument}, {pairs})"


def switch_nodes(model) -> list[str]:
    """The switching nodes of the driver: ku and kd, or k1, k2, ... one a scheduled model."""
    if model.schedule:
        return [f"k{number}" for number in range(1, len(model.schedule) + 1)]
    return ["ku", "kd"]


def driver_subckt(model, column: str) -> str:
    """The model's I-V tables and C_comp at one corner as the subcircuit ibis_driver (pad and switch_nodes).

    A scheduled model adds its table, scaled by its own K, to the top model's clamps and C_comp."""
    vcc = model.corners[column].vcc
    lines = [f"* {model.pad}, variant {model.variant}, {column} column, Vcc = {vcc:g} V",
             f".subckt ibis_driver pad {' '.join(switch_nodes(model))}"]
    scale = {"Pullup": "v(ku) * ", "Pulldown": "v(kd) * ", "GND Clamp": "", "POWER Clamp": ""}
    parts = [(table, scale[table.name], table.name, False) for table in model.tables]
    parts += [(scheduled.table, f"v(k{number}) * ", scheduled.name, True)
              for number, scheduled in enumerate(model.schedule, 1)]
    for number, (table, factor, label, scheduled) in enumerate(parts):
        values = table.columns[column]
        if any(value is None for value in values):
            raise PlaybackError(f"{model.pad} [{table.name}] of {label} has NA at {column}; it cannot be played back")
        # Leave out a scheduled table that carries no current in this column, which another corner's slice does
        if scheduled and not any(values):
            continue
        argument = f"{vcc:g} - v(pad)" if table.name in VCC_RELATIVE else "v(pad)"
        lines.append(f"b{number} pad 0 I = {factor}{_pwl_function(argument, table.voltage, values)}")
    c_comp = model.c_comp.get(column)
    if c_comp is None:
        raise PlaybackError(f"{model.pad} C_comp is NA at {column}")
    lines += [f"ccomp pad 0 {c_comp:.6e}", ".ends ibis_driver"]
    # Continue long lines with "+", because ngspice limits the length of a line.
    return "\n".join(runner.wrap(line) for line in lines)


def ramp_switching(model, column: str, edge: str):
    """(times, Ku, Kd) running linearly over dt/0.6 from the stimulus, with dt the [Ramp] entry's t80 - t20."""
    if model.ramp is None:
        raise PlaybackError(f"{model.pad} has neither [Ramp] nor V-t waveforms to switch by")
    entries = model.ramp.rise if edge == "rise" else model.ramp.fall
    entry = entries.get(column)
    if entry is None:
        raise PlaybackError(f"{model.pad} [Ramp] {edge} is NA at {column}")
    full = entry.dt / 0.6
    times = [0.0, STIMULUS, STIMULUS + full]
    rising = [0.0, 0.0, 1.0]
    falling = [1.0, 1.0, 0.0]
    return (times, rising, falling) if edge == "rise" else (times, falling, rising)


def table_current(model, name: str, column: str, vcc: float, vpad: float) -> float:
    """Current of one I-V table at a pad voltage; a table the model lacks gives 0."""
    table = model.table(name)
    if table is None:
        return 0.0
    at = vcc - vpad if name in VCC_RELATIVE else vpad
    return tables.interpolate(table.voltage, table.columns[column], at)


def vt_switching(model, column: str, edge: str):
    """(times, Ku, Kd) solved from the two fixtures' waveforms of an edge at each of their time points."""
    name = "rising" if edge == "rise" else "falling"
    found = [waveform for waveform in model.waveforms if waveform.edge == name]
    if len(found) != 2:
        raise PlaybackError(f"{model.pad} has {len(found)} {name} waveforms; the solve takes exactly two fixtures")
    first, second = found[:2]
    vcc = model.corners[column].vcc
    c_comp = model.c_comp[column]

    # Sample both fixtures on one time axis
    times = np.array(sorted(set(first.time) | set(second.time)))
    rows = []
    for waveform in (first, second):
        values = waveform.columns[column]
        if any(value is None for value in values):
            raise PlaybackError(f"{model.pad} {name} waveform has NA at {column}")
        volts = np.interp(times, waveform.time, values)
        slope = np.gradient(volts, times)
        rows.append((waveform, volts, slope))

    # Solve for Ku and Kd at each time point
    ku, kd = [], []
    for k in range(len(times)):
        matrix, rhs = [], []
        for waveform, volts, slope in rows:
            v = float(volts[k])
            load = (waveform.v_fixture[column] - v) / waveform.r_fixture
            clamps = table_current(model, "POWER Clamp", column, vcc, v) + table_current(model, "GND Clamp", column, vcc, v)
            rhs.append(load - c_comp * float(slope[k]) - clamps)
            matrix.append([table_current(model, "Pullup", column, vcc, v), table_current(model, "Pulldown", column, vcc, v)])
        matrix = np.array(matrix)
        if abs(np.linalg.det(matrix)) < 1e-12 * max(1e-30, np.max(np.abs(matrix))) ** 2:
            raise PlaybackError(f"{model.pad} {name} at {column}: the two fixtures give no solution at "
                                f"{times[k]:.4g} s (their equations are parallel)")
        up, down = np.linalg.solve(matrix, np.array(rhs))
        ku.append(float(up))
        kd.append(float(down))

    # Refuse a settled Ku or Kd far from 0 or 1. Such a model would restore the right levels from wrong I-V tables.
    start_up, end_up = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
    for label, value, want in (("Ku at the start", ku[0], start_up), ("Ku at the end", ku[-1], end_up),
                               ("Kd at the start", kd[0], 1.0 - start_up), ("Kd at the end", kd[-1], 1.0 - end_up)):
        if abs(value - want) > K_SETTLED_TOLERANCE:
            raise PlaybackError(f"{model.pad} {name} at {column}: {label} is {value:.3f}, not {want:g}: the I-V tables "
                                "do not fit the waveforms")
    return [0.0] + [STIMULUS + t for t in times], [ku[0]] + ku, [kd[0]] + kd


def scheduled_switching(scheduled, column: str, edge: str):
    """(times, K) of one scheduled model on one edge of the top model.

    On a rising edge the model makes its rising transition at Rise_on_dly and a falling one at Rise_off_dly; on a
    falling edge its falling transition at Fall_on_dly and a rising one at Fall_off_dly. An off delay is a second
    transition back, as in the IBIS forum's sample "Pchan 0 10n NA NA". Each transition runs linearly over the
    model's own [Ramp] dt / 0.6. The state before an edge is the one the other edge leaves."""
    # Find the state each edge leaves
    def after(edge_name, state):
        events = _events(scheduled, edge_name)
        return events[-1][1] if events else state

    # One edge always sets the state, since a model with every delay NA is refused, so exactly one state is steady.
    steady = next(state for state in ("low", "high") if after("fall", after("rise", state)) == state)
    before = steady if edge == "rise" else after("rise", steady)

    # Lay out K over the edge's transitions
    on = "high" if scheduled.model_type == "Open_source" else "low"
    level = 1.0 if before == on else 0.0
    times, values = [0.0], [level]
    for delay, state in _events(scheduled, edge):
        entries = scheduled.ramp.rise if state == "high" else scheduled.ramp.fall
        entry = entries.get(column)
        if entry is None:
            raise PlaybackError(f"{scheduled.name} [Ramp] is NA at {column}")
        start, target = STIMULUS + delay, 1.0 if state == on else 0.0
        if start < times[-1]:
            raise PlaybackError(f"{scheduled.name} {edge}: a transition at {delay:.4g} s starts before the one before "
                                "it has ended")
        times += [start, start + entry.dt / 0.6]
        values += [level, target]
        level = target
    return times, values


def _events(scheduled, edge: str) -> list[tuple[float, str]]:
    """(delay, state it goes to) of the transitions that one edge of the top model starts, in time order."""
    pairs = ((scheduled.rise_on, "high"), (scheduled.rise_off, "low")) if edge == "rise" else \
        ((scheduled.fall_on, "low"), (scheduled.fall_off, "high"))
    return sorted((delay, state) for delay, state in pairs if delay is not None)


def switching(model, column: str, edge: str):
    """(times, [K of each switch node]) of one edge, the nodes in the order of switch_nodes. An [External Model]
    is switched by its D_drive alone (external_run), so it has none."""
    if model.external is not None:
        return None
    if model.schedule:
        found = [scheduled_switching(scheduled, column, edge) for scheduled in model.schedule]
        return [times for times, _ in found], [values for _, values in found]
    times, ku, kd = vt_switching(model, column, edge) if model.waveforms else ramp_switching(model, column, edge)
    return [times, times], [ku, kd]


def _pwl_source(times, values) -> str:
    pairs, last = [], None
    for t, value in zip(times, values):
        # Skip a repeated time, because ngspice wants strictly rising times.
        if last is not None and t <= last:
            continue
        pairs.append(f"{t:.6e} {value:.6e}")
        last = t
    return " ".join(pairs)


def external_nodes(external) -> list[str]:
    """The deck's node for each port of the subcircuit: the pad, ground, and a node each D_to_A line drives."""
    nodes = {"A_signal": "pad", external.reference: "0"}
    nodes |= {port: digital.lower() for digital, port in external.d_to_a.items()}
    unknown = [port for port in external.ports if port not in nodes]
    if unknown or len(set(nodes.values())) != len(nodes):
        raise PlaybackError(f"the [External Model] port(s) {unknown} are neither A_signal, the reference nor driven "
                            "by a D_to_A line")
    return [nodes[port] for port in external.ports]


def external_subckt(model, column: str) -> tuple[str, str]:
    """(text, circuit name) of a model's [External Model] subcircuit at one corner."""
    entry = model.external.corners.get(column)
    if entry is None:
        raise PlaybackError(f"{model.pad} [External Model] has no {column} corner")
    file, circuit = entry
    text = model.external.texts.get(file)
    if text is None:
        raise PlaybackError(f"{model.pad} [External Model]: the text of {file} was not read")
    return text, circuit


def external_run(model, column: str, load: Load, edge: str, folder: Path, name: str, step_stop) -> runner.Run:
    """The [External Model]'s subcircuit of one corner on a load, D_drive switched at the stimulus through its
    D_to_A line with D_enable high; on a receiver load D_enable is low and the load's source drives the pad."""
    external = model.external
    text, circuit = external_subckt(model, column)
    file = external.corners[column][0]
    ranges = model.corners[column]
    lines = load.lines(ranges.vcc, ranges.vcc / 2)
    low, high = external.vlow, external.vhigh
    sources = []
    if load.receiver:
        lines = load.source(ranges.vcc, edge) + "\n" + lines
        sources.append(f"vd_drive d_drive 0 {low:g}")
        enable = low
    else:
        start, end = (low, high) if edge == "rise" else (high, low)
        ramp = external.trise if edge == "rise" else external.tfall
        sources.append(f"vd_drive d_drive 0 pwl(0 {start:g} {STIMULUS - ramp / 2:.6e} {start:g} "
                       f"{STIMULUS + ramp / 2:.6e} {end:g})")
        enable = high
    if "D_enable" in external.d_to_a:
        sources.append(f"vd_enable d_enable 0 {enable:g}")
    elif load.receiver:
        raise PlaybackError(f"{model.pad}: an [External Model] without D_enable cannot be held off on {load.name}")
    sources.append(f"xdrv {' '.join(external_nodes(external))} {circuit}")
    step, stop = step_stop
    values = {
        "TITLE": f"{model.pad} ({model.variant}) {column} {edge} into {load.name}, [External Model] {file}",
        "DRIVER": text.rstrip("\n"), "SWITCHES": "\n".join(sources), "LOAD": lines, "STEP": f"{step:.6g}",
        "STOP": f"{stop:.6g}", "OP_START": runner.TRANSIENT_START, "METHOD": EXTERNAL_METHOD,
        **runner.ITERATION_LIMITS,
    }
    return runner.Run(name, folder, runner.render("playback.sp", values), ("wave.txt",))


def model_run(model, column: str, load: Load, edge: str, folder: Path, name: str, step_stop,
              switched=None) -> runner.Run:
    """A model's playback on a load; switched, where given, is switching(model, column, edge) made once before.
    A model with an [External Model] plays its subcircuit."""
    if model.external is not None:
        return external_run(model, column, load, edge, folder, name, step_stop)
    ranges = model.corners[column]
    lines = load.lines(ranges.vcc, ranges.vcc / 2)
    nodes = switch_nodes(model)
    if load.receiver:
        # Hold the driver off, every K = 0, and let the load's source drive the pad
        times, levels = [[0.0, 1.0]] * len(nodes), [[0.0, 0.0]] * len(nodes)
        lines = load.source(ranges.vcc, edge) + "\n" + lines
    else:
        times, levels = switched if switched is not None else switching(model, column, edge)
    sources = [f"v{node} {node} 0 pwl({_pwl_source(node_times, node_levels)})"
               for node, node_times, node_levels in zip(nodes, times, levels)]
    sources.append(f"xdrv pad {' '.join(nodes)} ibis_driver")
    step, stop = step_stop
    values = {
        "TITLE": f"{model.pad} ({model.variant}) {column} {edge} into {load.name}",
        "DRIVER": driver_subckt(model, column), "SWITCHES": "\n".join(runner.wrap(line) for line in sources),
        "LOAD": lines, "STEP": f"{step:.6g}", "STOP": f"{stop:.6g}", "OP_START": runner.TRANSIENT_START,
        "METHOD": "trap", **runner.ITERATION_LIMITS,
    }
    return runner.Run(name, folder, runner.render("playback.sp", values), ("wave.txt",))


def read_edge(result: runner.Result, stop: float, vmeas: float, load: Load | None = None, columns: int = 2) -> Edge:
    """The edge of a run. On a receiver load the source starts at T0, before the stimulus, its 50 % point."""
    time, volts = read_wave(result, stop, columns)
    receiver = load is not None and load.receiver
    try:
        return measure_edge(time, volts, load.stimulus if receiver else STIMULUS, vmeas,
                            quiet_until=T0 if receiver else None)
    except MeasureError as error:
        raise MeasureError(f"{result.run.name}: {error}") from None


@dataclass(frozen=True)
class EdgeErrors:
    delay_pct: float
    edge_pct: float
    level_pct: float
    overshoot_pct: float


def compare(netlist: Edge, netlist_ref: Edge | None, played: Edge, played_ref: Edge | None, vcc: float) -> EdgeErrors:
    """Errors in % of one edge into one load; a receiver load has no reference load (None)."""
    # Compare flight times, the delay into the load less the delay into the reference load (the IBIS convention
    # for buffer delay), but divide by the netlist's whole delay into the load.
    if (netlist_ref is None) != (played_ref is None):
        raise PlaybackError("the netlist and the model must both have a reference edge, or neither")
    flight_netlist = netlist.delay - (netlist_ref.delay if netlist_ref is not None else 0.0)
    flight_played = played.delay - (played_ref.delay if played_ref is not None else 0.0)
    delay = abs(flight_played - flight_netlist) / max(netlist.delay, DELAY_FLOOR) * 100.0
    edge = abs(played.t20_80 - netlist.t20_80) / max(netlist.t20_80, DELAY_FLOOR) * 100.0
    level = max(abs(played.start - netlist.start), abs(played.end - netlist.end)) / vcc * 100.0
    overshoot = abs(played.overshoot - netlist.overshoot) / vcc * 100.0
    return EdgeErrors(delay, edge, level, overshoot)
