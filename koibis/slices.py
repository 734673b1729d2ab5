"""Gate slices of the output stage."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import runner, sweeps, tables
from .measure import MeasureError, crossing
from .model import COLUMNS, IVTable, Ramp, RampEntry, Scheduled
from .pads import Pad
from .sweeps import R_LOAD, T0, T_EDGE

GATES = ("ngate", "pgate")
STAGE = "koibis_stage"
# The drive of a gate runs from off (0) to full (1): ngate = drive * Vcc, pgate = (1 - drive) * Vcc.
SURFACE_DRIVES = tuple(round(k / 10, 9) for k in range(11))
SLICE_COUNTS = (2, 5, 10)  # the candidates; each takes every (10 / N)th drive of SURFACE_DRIVES
# A slice may carry this much current against its device (A) before it counts as negative
SLICE_TOLERANCE = 1e-9
# Time the rail levels 1 % inside the rail, because a gate reaches its rail only in the limit
RAIL_MARGIN = 0.01
MIN_SWITCH = 1e-12  # s, the shortest switching time a slice is given
STIMULUS = T0 + T_EDGE / 2
CHOICES = "signoff/gate-slices.toml"
C_COMP_RULES = ("stage", "pad")


class SliceError(RuntimeError):
    """The output stage cannot be sliced as asked."""


@dataclass(frozen=True)
class Stage:
    """The pad's output stage: its .subckt with the gate drivers taken out and both gates as ports."""

    pad: str
    text: str  # .include of the netlist, then .subckt koibis_stage
    ports: tuple[str, ...]  # the pad's ports less c2p and c2p_en, then ngate and pgate
    cells: dict[str, str]  # gate -> the cell whose gate it drives, e.g. ngate -> sg13g2_Clamp_N8N8D


def stage_of(netlist_text: str, pad: Pad, netlist: Path) -> Stage:
    """Cut the gate drivers out of the pad's .subckt: every instance on c2p or c2p_en goes, every other stays."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(pad.name)}\s+([^\n]*)\n(.*?)^\.ends\b", netlist_text)
    if match is None:
        raise SliceError(f"the netlist has no .subckt {pad.name}")
    body = [line for line in match.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
    controls = {"c2p", "c2p_en"}
    kept, dropped = [], []
    for line in body:
        if line.lstrip().startswith("+"):
            raise SliceError(f"{pad.name}: a continued instance line, which the stage cut does not read: {line!r}")
        nodes = {word.lower() for word in line.split()[1:-1]}
        (dropped if nodes & controls else kept).append(line)

    # Check that the drivers went and both gates stay
    if not dropped:
        raise SliceError(f"{pad.name}: no instance on c2p or c2p_en, so no gate driver to take out")
    cells = {}
    for gate in GATES:
        users = [line.split() for line in kept if gate in {word.lower() for word in line.split()[1:-1]}]
        if not users:
            raise SliceError(f"{pad.name}: no gate net {gate} in the output stage")
        if not any(gate in {word.lower() for word in line.split()[1:-1]} for line in dropped):
            raise SliceError(f"{pad.name}: the gate net {gate} is not driven by a gate driver taken out")
        cells[gate] = users[0][-1]

    ports = tuple(port for port in pad.ports if port not in controls) + GATES
    text = (f"* koibis: the output stage of {pad.name}, its gate drivers taken out, made at run time from the kit's "
            f"netlist\n.include {netlist}\n.subckt {STAGE} {' '.join(ports)}\n" + "\n".join(kept)
            + f"\n.ends {STAGE}\n")
    return Stage(pad.name, text, ports, cells)


def write_stage(stage: Stage, folder: Path) -> Path:
    path = Path(folder) / f"stage_{stage.pad}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stage.text)
    return path


# Plan the runs


def surface_run(pad: Pad, corner, gate: str, stage: Stage, stage_path: Path, grid, folder: Path,
                models: str | None = None) -> runner.Run:
    """A .dc sweep of the pad at every drive of one gate, the other gate off: the nmos on the pad axis and the
    pmos on the table axis, as their tables run."""
    if gate not in GATES:
        raise SliceError(f"no gate {gate!r}")
    axis = "pad" if gate == "ngate" else "table"
    start, stop, step = sweeps.sweep_span(grid, axis, corner.vcc)
    levels = [gate_level(gate, drive, corner.vcc) for drive in SURFACE_DRIVES]
    values = sweeps.common_values(pad, corner, stage_path, f"{pad.name} {corner.column} {gate} surface", models)
    values |= {"PORTS": " ".join(stage.ports), "PAD": STAGE, "NGATE": "0", "PGATE": f"{corner.vcc:g}",
               "GATE": gate, "LEVELS": " ".join(f"{level:.6f}" for level in levels),
               "START": f"{start:.6f}", "STOP": f"{stop:.6f}", "STEP": f"{step:.6f}"}
    name = f"surface_{gate}"
    return runner.Run(f"{pad.name}/{corner.column}/{name}", folder / name, runner.render("surface.sp", values),
                      ("surface.txt",))


def stage_ccomp_run(pad: Pad, corner, stage: Stage, stage_path: Path, folder: Path,
                    models: str | None = None) -> runner.Run:
    """C_comp of the output stage with both gates held off, at Vcc/2 as the pad's own C_comp."""
    values = sweeps.common_values(pad, corner, stage_path, f"{pad.name} {corner.column} stage C_comp, gates held",
                                  models)
    values |= {"PORTS": " ".join(stage.ports), "PAD": STAGE, "FREQ": f"{sweeps.CCOMP_FREQ:g}",
               "VBIAS": f"{corner.vcc / 2:g}", "CONTROLS": f"vngate ngate 0 0\nvpgate pgate 0 {corner.vcc:g}"}
    return runner.Run(f"{pad.name}/{corner.column}/ccomp_stage", folder / "ccomp_stage",
                      runner.render("ccomp.sp", values), ("ccomp.txt",))


def gate_level(gate: str, drive: float, vcc: float) -> float:
    return drive * vcc if gate == "ngate" else (1.0 - drive) * vcc


# Read the runs


@dataclass(frozen=True)
class Surface:
    """Current into the pad (A) of the stage at each drive of one gate and each grid row of its axis."""

    gate: str
    drives: tuple[float, ...]
    voltage: tuple[float, ...]  # the grid, Vpad for ngate and Vcc - Vpad for pgate
    current: np.ndarray  # drives x rows


def read_surface(result: runner.Result, gate: str, grid, vcc: float) -> Surface:
    """The sweeps of a surface run at the grid rows, one block a drive; a missing or extra block fails."""
    axis = "pad" if gate == "ngate" else "table"
    wanted = np.array(sweeps.sweep_voltages(grid, axis, vcc))
    data = sweeps.read_columns(result.output("surface.txt"), 3)
    blocks = len(SURFACE_DRIVES)
    if len(data) != blocks * len(wanted):
        raise runner.RunFailed(f"{result.run.name}: {len(data)} rows where {blocks} sweeps of {len(wanted)} were "
                               "asked for")
    rows = [int(np.argmin(np.abs(wanted - v))) for v in sweeps.pad_voltages_for(grid, axis, vcc)]
    current = np.empty((blocks, len(rows)))
    for block, drive in enumerate(SURFACE_DRIVES):
        part = data[block * len(wanted): (block + 1) * len(wanted)]
        level = gate_level(gate, drive, vcc)
        if np.max(np.abs(part[:, 0] - wanted)) > 1e-6 or np.max(np.abs(part[:, 2] - level)) > 1e-6:
            raise runner.RunFailed(f"{result.run.name}: sweep {block + 1} is not the one asked for "
                                   f"({gate} at {level:.3f} V over the grid)")
        current[block] = part[rows, 1]
    return Surface(gate, SURFACE_DRIVES, tuple(grid), current)


# Choose among the candidates


@dataclass(frozen=True)
class SliceChoice:
    """How the gate-sliced model of one pad is made: slices a device, the fixture of each edge's gate waveforms
    (50 ohm to gnd or vcc) and the C_comp rule (the stage with its gates held, or the whole pad)."""

    slices: int
    rise: str
    fall: str
    c_comp: str

    def __post_init__(self):
        if self.slices not in SLICE_COUNTS:
            raise SliceError(f"{self.slices} slices a device; the candidates are {SLICE_COUNTS}")
        if self.rise not in ("gnd", "vcc") or self.fall not in ("gnd", "vcc"):
            raise SliceError(f"a gate fixture goes to gnd or vcc, not {self.rise!r} or {self.fall!r}")
        if self.c_comp not in C_COMP_RULES:
            raise SliceError(f"the C_comp rule is one of {C_COMP_RULES}, not {self.c_comp!r}")

    def label(self) -> str:
        return f"{self.slices} slices, rising from 50 ohm to {self.rise}, falling from 50 ohm to {self.fall}, " \
               f"C_comp of the {'stage with its gates held' if self.c_comp == 'stage' else 'whole pad'}"


def candidates() -> list[SliceChoice]:
    return [SliceChoice(count, rise, fall, rule) for count in SLICE_COUNTS for rise in ("gnd", "vcc")
            for fall in ("gnd", "vcc") for rule in C_COMP_RULES]


def read_choices(path: Path) -> dict[str, SliceChoice]:
    """The choice of each pad in signoff/gate-slices.toml, written by koibis budget."""
    return {name: choice for name, (choice, _) in _read_entries(path).items()}


def read_choice_runs(path: Path) -> dict[str, str]:
    """The run that made each pad's choice in signoff/gate-slices.toml."""
    return {name: run for name, (_, run) in _read_entries(path).items()}


def _read_entries(path: Path) -> dict[str, tuple[SliceChoice, str]]:
    path = Path(path)
    if not path.is_file():
        raise SliceError(f"{path} is missing: `koibis budget` chooses the gate slices of each pad and writes it")
    try:
        entries = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SliceError(f"{path}: {error}") from None
    found = {}
    for pad_name, entry in entries.items():
        if not isinstance(entry, dict) or set(entry) != {"slices", "rise", "fall", "c_comp", "run"}:
            raise SliceError(f"{path}: [{pad_name}] wants slices, rise, fall, c_comp and run")
        if not isinstance(entry["run"], str) or not entry["run"]:
            raise SliceError(f"{path}: [{pad_name}] run names no run")
        found[pad_name] = (SliceChoice(entry["slices"], entry["rise"], entry["fall"], entry["c_comp"]), entry["run"])
    return found


def write_choices(path: Path, choices: dict[str, tuple[SliceChoice, str]]) -> None:
    lines = ["# koibis: the gate slices of each pad, written by `koibis budget` (koibis/budget.py) from its",
             "# training loads, never from signoff/loads.toml. `koibis build` reads it for the gate-sliced variant."]
    for pad_name, (choice, run) in sorted(choices.items()):
        lines += ["", f"[{pad_name}]", f"slices = {choice.slices}", f'rise = "{choice.rise}"',
                  f'fall = "{choice.fall}"', f'c_comp = "{choice.c_comp}"', f'run = "{run}"']
    Path(path).write_text("\n".join(lines) + "\n")


# Build the slices


def drives_of(count: int) -> list[float]:
    """The drive levels of count slices, from off (0) to full (1), taken from SURFACE_DRIVES."""
    if count not in SLICE_COUNTS:
        raise SliceError(f"{count} slices a device; the candidates are {SLICE_COUNTS}")
    stride = (len(SURFACE_DRIVES) - 1) // count
    return [SURFACE_DRIVES[k * stride] for k in range(count + 1)]


def slice_columns(surface: Surface, drives, cell: str, pad_name: str, column: str, vcc: float) -> list[list[float]]:
    """Slice k (from 1) of one corner: the surface at drive k less the surface at drive k - 1.

    A slice must carry its current with its device: the pulldown into the pad above 0 V, the pullup out of it below
    Vcc."""
    if any(b <= a for a, b in zip(drives, drives[1:])) or drives[0] != 0.0:
        raise SliceError(f"{pad_name} {cell}: the gate drives {list(drives)} do not rise from 0")
    index = {drive: k for k, drive in enumerate(surface.drives)}
    missing = [drive for drive in drives if drive not in index]
    if missing:
        raise SliceError(f"{pad_name} {cell}: no sweep at the drives {missing}")
    found = []
    for k in range(1, len(drives)):
        values = surface.current[index[drives[k]]] - surface.current[index[drives[k - 1]]]
        sense = np.sign(np.array(surface.voltage)) * (1.0 if surface.gate == "ngate" else -1.0)
        against = values * sense
        worst = int(np.argmin(against))
        if against[worst] < -SLICE_TOLERANCE:
            level = (gate_level(surface.gate, drives[k - 1], vcc), gate_level(surface.gate, drives[k], vcc))
            axis = "Vpad" if surface.gate == "ngate" else "Vcc - Vpad"
            raise SliceError(f"{pad_name} {column}: slice {k} of {cell} ({surface.gate} {level[0]:.3f} to "
                             f"{level[1]:.3f} V) is negative: {values[worst]:.4g} A at {axis} = "
                             f"{surface.voltage[worst]:.3f} V")
        found.append([float(value) for value in values])
    return found


def gate_times(gates, gate: str, drives, vcc: float, edge: str) -> list[tuple[float, float]]:
    """(start from the stimulus, switching time) of each slice on one edge, where the gate crosses its levels.

    gates is (time, ngate, pgate) of the pad into the fixture. Rising, ngate and pgate fall; falling, both rise."""
    time, ngate, pgate = gates
    wave = ngate if gate == "ngate" else pgate
    rising_gate = edge == "fall"
    times = []
    for k in range(1, len(drives)):
        low, high = (gate_level(gate, drives[k - 1], vcc), gate_level(gate, drives[k], vcc))
        levels = sorted((low, high))
        levels = [min(max(level, RAIL_MARGIN * vcc), (1 - RAIL_MARGIN) * vcc) for level in levels]
        first, second = levels if rising_gate else levels[::-1]
        try:
            start = crossing(time, wave, first, rising_gate, T0)
            end = crossing(time, wave, second, rising_gate, start)
        except MeasureError as error:
            raise SliceError(f"{gate} on the {edge} edge: {error}") from None
        times.append((start - STIMULUS, max(end - start, MIN_SWITCH)))
    return times


def slice_swing(table: IVTable, column: str, vcc: float) -> float:
    """The swing of one slice alone into R_load: a Pulldown slice against Vcc, a Pullup slice against GND (V)."""
    values = table.columns[column]
    if not any(values):
        raise SliceError(f"[{table.name}] slice at {column}: it carries no current at any row")

    def settled(v):
        if table.name == "Pulldown":
            return tables.interpolate(table.voltage, values, v) - (vcc - v) / R_LOAD
        return -tables.interpolate(table.voltage, values, vcc - v) - v / R_LOAD

    # Bisect between the rails, where the residual changes sign
    low, high = 0.0, vcc
    if settled(low) * settled(high) > 0:
        raise SliceError(f"[{table.name}] slice at {column}: no settled level into {R_LOAD:g} ohm between the rails")
    for _ in range(60):
        middle = (low + high) / 2
        if (settled(low) <= 0) == (settled(middle) <= 0):
            low = middle
        else:
            high = middle
    level = (low + high) / 2
    swing = vcc - level if table.name == "Pulldown" else level
    if not swing > 0:
        raise SliceError(f"[{table.name}] slice at {column}: it moves the pad by {swing:.3g} V into {R_LOAD:g} ohm")
    return swing


def scheduled_models(pad: Pad, grid, data: dict, choice: SliceChoice) -> list[Scheduled]:
    """The Pulldown and Pullup slices, one set for each corner, each set timed by its own corner's gates.

    [Driver Schedule] holds one delay for every corner, so a single set of slices would switch at typ's crossings
    at min and max too (Out16mA: 14.9 % delay error at max). Each set therefore carries its slices' current in its
    own corner's column and zero in the other two, and its delays are its own corner's crossings. Its [Ramp] repeats
    its own corner's entry in every column, since IBIS wants a typ entry and a zero table never switches anything.
    data maps each column to a CornerData with its surfaces, the gates of its fixture runs and its Vcc."""
    drives = drives_of(choice.slices)
    found = []
    for gate, table_name, tag in (("ngate", "Pulldown", "pd"), ("pgate", "Pullup", "pu")):
        columns, timing = {}, {}
        for column in COLUMNS:
            corner_data = data[column]
            vcc = corner_data.corner.vcc
            surface = corner_data.surfaces.get(gate)
            if surface is None:
                raise SliceError(f"{pad.name}: the {column} {gate} surface failed")
            columns[column] = slice_columns(surface, drives, corner_data.stage_cells[gate], pad.name, column, vcc)
            for edge, terminal in (("rise", choice.rise), ("fall", choice.fall)):
                gates = corner_data.gates.get((edge, terminal))
                if gates is None:
                    raise SliceError(f"{pad.name}: the {column} {edge} run into 50 ohm to {terminal} has no gates")
                try:
                    timing[(column, edge)] = gate_times(gates, gate, drives, vcc, edge)
                except SliceError as error:
                    raise SliceError(f"{pad.name} {column}: {error}") from None

        # Make one set of slices a corner
        for own in COLUMNS:
            vcc = data[own].corner.vcc
            for k in range(choice.slices):
                zero = tuple(0.0 for _ in grid)
                table = IVTable(table_name, tuple(grid), {column: tuple(columns[own][k]) if column == own else zero
                                                          for column in COLUMNS})
                swing = slice_swing(table, own, vcc)
                entries = {edge: RampEntry(0.6 * swing, 0.6 * timing[(own, edge)][k][1]) for edge in ("rise", "fall")}
                ramp = Ramp(R_LOAD, {column: entries["rise"] for column in COLUMNS},
                            {column: entries["fall"] for column in COLUMNS})
                rise_start, fall_start = timing[(own, "rise")][k][0], timing[(own, "fall")][k][0]
                if rise_start < 0 or fall_start < 0:
                    raise SliceError(f"{pad.name} {own}: slice {k + 1} of {gate} starts before the stimulus")
                found.append(Scheduled(f"{pad.name}_{tag}{k + 1}_{own}", table, ramp, rise_start, None, fall_start,
                                       None))
    return found


def stage_clamps(pad_name: str, grid, data: dict, vmax: float):
    """(voltage, {column: GND Clamp}, {column: POWER Clamp}) of the stage with both gates off."""
    voltage, gnd, power = None, {}, {}
    for column in COLUMNS:
        corner_data = data[column]
        nsurface, psurface = corner_data.surfaces.get("ngate"), corner_data.surfaces.get("pgate")
        if nsurface is None or psurface is None:
            raise SliceError(f"{pad_name}: a {column} surface failed, so the clamps with both gates off are missing")
        voltage, gnd[column], power[column] = tables.clamp_pair(grid, list(nsurface.current[0]),
                                                                list(psurface.current[0]), corner_data.corner.vcc, vmax)
    return voltage, gnd, power


def sliced_current(surface: Surface, drives, drive: float, voltage: float) -> float:
    """The current that the slices of one gate carry at a drive between their levels and at a table voltage.

    Each slice conducts in proportion to how far the drive has gone through its own interval, so the sum is the
    surface interpolated linearly in drive and in voltage (the end slope beyond the last row)."""
    if not 0.0 <= drive <= 1.0:
        raise SliceError(f"a drive of {drive} lies outside 0 to 1")
    index = {level: k for k, level in enumerate(surface.drives)}
    if any(level not in index for level in drives):
        raise SliceError(f"no sweep at some of the drives {list(drives)}")
    total = tables.interpolate(surface.voltage, list(surface.current[index[drives[0]]]), voltage)
    for k in range(1, len(drives)):
        share = min(max((drive - drives[k - 1]) / (drives[k] - drives[k - 1]), 0.0), 1.0)
        upper = tables.interpolate(surface.voltage, list(surface.current[index[drives[k]]]), voltage)
        lower = tables.interpolate(surface.voltage, list(surface.current[index[drives[k - 1]]]), voltage)
        total += share * (upper - lower)
    return total
