"""OpenSTA beside the playback and the netlist."""

from __future__ import annotations

import argparse
import bisect
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import build, judge, kit, options, peer_liberty, playback, release, report, runner, sweeps
from .measure import MeasureError, crossing, settled_levels
from .model import COLUMNS
from .pads import pad as pad_named
from .peer import PEER_PADS, peer_loads, peer_slews
from .peer_liberty import Group, LibertyError, parse_liberty
from .study import ngspice_version

ROOT = Path(__file__).resolve().parent.parent
TRANSITION_TCL = ROOT / "sta" / "transition.tcl"
LIBERTY_DIR = Path("liberty")
WORK = "peer_compare"
RESULTS = "peer_compare.json"
STA_MISSING = "OpenSTA (sta) is not on PATH; the comparison reads each pad Liberty with it"

# OpenSTA interpolates in single precision and prints 6 decimals, so its figure and a hand interpolation of the same
# table part by up to two units of single precision (3.5e-6 ns at 18 ns) and half a printed step. A larger gap means
# that OpenSTA read another table, unit or load.
SELF_CHECK_NS, SELF_CHECK_RELATIVE = 1e-6, 5e-7
# How far c2p's threshold crossing in a netlist run may lie from the ramp's own (s)
CROSSING_TOLERANCE = 0.5e-12

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}  # in ns
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0}  # in pF
TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"


class PeerError(RuntimeError):
    """The comparison cannot give a figure: a missing tool or file, a garbled line, or a failed run."""


# Read a Liberty file


@dataclass(frozen=True)
class Table:
    """A delay or transition table in ns, on input transition (ns) by load (pF)."""

    transitions: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]  # one row a transition


def _interval(axis, value: float) -> int:
    """The index of the interval that holds value, or the end interval beyond either end."""
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def interpolate(table: Table, transition: float, load: float) -> float:
    """Bilinear interpolation in the table; beyond an end it extrapolates linearly along the end interval, as
    OpenSTA's Table2::findValue does."""
    i = _interval(table.transitions, transition)
    j = _interval(table.loads, load)
    x0, x1 = table.transitions[i], table.transitions[i + 1]
    y0, y1 = table.loads[j], table.loads[j + 1]
    dx, dy = (transition - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    v = table.values
    return ((1 - dx) * (1 - dy) * v[i][j] + dx * (1 - dy) * v[i + 1][j] + dx * dy * v[i + 1][j + 1]
            + (1 - dx) * dy * v[i][j + 1])


def outside(table: Table, transition: float, load: float) -> bool:
    return not (table.transitions[0] <= transition <= table.transitions[-1] and table.loads[0] <= load <= table.loads[-1])


def _axis(group: Group, template: Group, name: str) -> tuple[float, ...]:
    """An index of a table, or of its template where the table gives none."""
    source = group if group.holds(name, complex=True) else template
    if not source.holds(name, complex=True):
        raise PeerError(f"{group.where()}: {group.kind} has no {name}, and its template {template.name} gives none")
    axis = tuple(value for row in source.rows(name) for value in row)
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise PeerError(f"{source.where(source.attribute(name, complex=True).line)}: {name} of {group.kind} is not "
                        "two or more rising values")
    return axis


def read_table(group: Group, templates: dict[str, Group], time_scale: float, load_scale: float) -> Table:
    """One timing table, rows by input transition and columns by load, in ns and pF."""
    template = templates.get(group.name) if group.args else None
    if template is None:
        raise PeerError(f"{group.where()}: {group.kind} names the template {group.name!r}, which the library lacks")
    variables = (template.simple("variable_1"), template.simple("variable_2", default="none"))
    if sorted(variables) != sorted((TRANSITION, LOAD)):
        raise PeerError(f"{template.where()}: template {template.name} runs on {' and '.join(variables)}, "
                        f"not on {TRANSITION} and {LOAD}")
    first, second = _axis(group, template, "index_1"), _axis(group, template, "index_2")
    rows = group.rows("values")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise PeerError(f"{group.where(group.attribute('values', complex=True).line)}: {group.kind} holds "
                        f"{len(rows)} rows of {sorted({len(row) for row in rows})} values for an index of "
                        f"{len(first)} by {len(second)}")

    # Put input transition on the rows
    if variables[0] == LOAD:
        first, second = second, first
        rows = tuple(zip(*rows))
    return Table(tuple(value * time_scale for value in first), tuple(value * load_scale for value in second),
                 tuple(tuple(value * time_scale for value in row) for row in rows))


@dataclass(frozen=True)
class Liberty:
    path: Path
    name: str
    thresholds: dict[str, float]
    tables: dict[str, dict[str, Table]]  # cell -> table name -> Table


def read_liberty(path: Path, cells) -> Liberty:
    """The c2p-to-pad tables of the given cells, and the library's thresholds, in ns and pF."""
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"the Liberty {path} is missing")

    # Pass on the reader's refusals with their file and line
    try:
        return _read_library(parse_liberty(path), cells)
    except LibertyError as error:
        raise PeerError(str(error)) from None


def _read_library(library: Group, cells) -> Liberty:
    path = library.path

    # Read the units and the thresholds
    time_unit = library.unit("time_unit")
    if time_unit not in TIME_UNITS:
        raise PeerError(f"{path}: time_unit {time_unit!r} is none of {', '.join(TIME_UNITS)}")
    load_unit = library.unit("capacitive_load_unit")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([a-z]+)", load_unit)
    if match is None or match.group(2) not in LOAD_UNITS:
        raise PeerError(f"{path}: capacitive_load_unit {load_unit!r} is not a number of pf or ff")
    time_scale = TIME_UNITS[time_unit]
    load_scale = float(match.group(1)) * LOAD_UNITS[match.group(2)]
    thresholds = {name: library.number(name) for name in THRESHOLDS}
    derate = library.number("slew_derate_from_library", default=1.0)
    if derate != 1.0:
        raise PeerError(f"{path}: slew_derate_from_library is {derate:g}; OpenSTA would then report scaled slews")
    templates = {group.name: group for group in library.children("lu_table_template") if group.args}

    # Read the c2p-to-pad arc of each cell
    tables = {}
    for cell in cells:
        found = library.children("cell", cell)
        if len(found) != 1:
            raise PeerError(f"{library.where()}: {len(found)} cells named {cell}, not one")
        pins = found[0].children("pin", "pad")
        if len(pins) != 1:
            raise PeerError(f"{found[0].where()}: {cell} has {len(pins)} pins named pad, not one")
        arcs = [timing for timing in pins[0].children("timing")
                if timing.simple("related_pin", default="") == "c2p"
                and timing.simple("timing_type", default="combinational") == "combinational"]
        if len(arcs) != 1:
            raise PeerError(f"{pins[0].where()}: {cell} pad has {len(arcs)} combinational arcs from c2p, not one")
        tables[cell] = {}
        for name in TABLES:
            groups = arcs[0].children(name)
            if len(groups) != 1:
                raise PeerError(f"{arcs[0].where()}: the c2p arc of {cell} holds {len(groups)} {name} tables")
            tables[cell][name] = read_table(groups[0], templates, time_scale, load_scale)
    return Liberty(path, library.name, thresholds, tables)


# Run OpenSTA and read what it prints

_LINE = re.compile(r"koibis-sta pad=(\S+) load_pf=(\S+) transition_ns=(\S+) edge=(rise|fall) delay_ns=(\S+) "
                   r"transition_out_ns=(\S+) total_load_pf=(\S+)")
_FIRST = re.compile(r"koibis-sta liberty=(\S+)")
_LAST = re.compile(r"koibis-sta done lines=(\d+)")


@dataclass(frozen=True)
class StaFigure:
    delay: float  # ns
    transition: float  # ns
    load: float  # pF, the total load that OpenSTA looked the tables up at


def _key(pad: str, load_pf: float, transition_ns: float, edge: str) -> tuple:
    return (pad, round(load_pf, 9), round(transition_ns, 9), edge)


def read_sta(text: str, pads, loads_pf, transitions_ns, source: str = "OpenSTA output") -> dict[tuple, StaFigure]:
    """Every figure of sta/transition.tcl's output, keyed by (pad, load pF, transition ns, edge). A line that is not
    one of the script's, a garbled number, a repeated or missing figure, or a wrong count is an error."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or not _FIRST.fullmatch(lines[0][1]):
        raise PeerError(f"{source}: the first line is not 'koibis-sta liberty=...'")
    last = _LAST.fullmatch(lines[-1][1])
    if not last:
        raise PeerError(f"{source}: the last line is not 'koibis-sta done lines=N': OpenSTA stopped early")
    wanted = {_key(pad, load, transition, edge) for pad in pads for load in loads_pf for transition in transitions_ns
              for edge in ("rise", "fall")}
    found = {}
    for number, line in lines[1:-1]:
        match = _LINE.fullmatch(line)
        if not match:
            raise PeerError(f"{source}:{number}: not a line of sta/transition.tcl: {line[:100]}")
        try:
            load, transition, delay, slew, total = (float(match.group(k)) for k in (2, 3, 5, 6, 7))
        except ValueError:
            raise PeerError(f"{source}:{number}: a figure is not a number: {line[:100]}") from None
        if not all(math.isfinite(value) and value > 0 for value in (load, transition, delay, slew, total)):
            raise PeerError(f"{source}:{number}: a figure is not a positive number: {line[:100]}")
        key = _key(match.group(1), load, transition, match.group(4))
        if key not in wanted:
            raise PeerError(f"{source}:{number}: a figure that was not asked for: {line[:100]}")
        if key in found:
            raise PeerError(f"{source}:{number}: a figure given twice: {line[:100]}")
        found[key] = StaFigure(delay, slew, total)
    if int(last.group(1)) != len(found):
        raise PeerError(f"{source}: the script counts {last.group(1)} figures and printed {len(found)}")
    missing = sorted(wanted - set(found))
    if missing:
        raise PeerError(f"{source}: no figure for {len(missing)} points, the first {missing[0]}")
    return found


def sta_version() -> str:
    if shutil.which("sta") is None:
        raise PeerError(STA_MISSING)
    done = subprocess.run(["sta", "-version"], capture_output=True, text=True)
    return f"OpenSTA {done.stdout.strip()}"


def run_sta(liberty: Path, pads, loads_pf, transitions_ns, folder: Path) -> tuple[dict, float]:
    """(figures, core-s) of one OpenSTA run of sta/transition.tcl on one Liberty."""
    if shutil.which("sta") is None:
        raise PeerError(STA_MISSING)
    if not TRANSITION_TCL.is_file():
        raise PeerError(f"{TRANSITION_TCL} is missing")

    # Write the settings and source the script
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"set koibis_liberty {{{Path(liberty).resolve()}}}", f"set koibis_pads {{{' '.join(pads)}}}",
                f"set koibis_loads_pf {{{' '.join(f'{load:.6g}' for load in loads_pf)}}}",
                f"set koibis_transitions_ns {{{' '.join(f'{value:.6g}' for value in transitions_ns)}}}",
                f"set koibis_work {{{folder.resolve() / 'verilog'}}}", f"source {{{TRANSITION_TCL}}}"]
    (folder / "run.tcl").write_text("\n".join(settings) + "\n")

    # Run OpenSTA on one thread
    with open(folder / "sta.log", "w") as log:
        process = subprocess.Popen(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "sta.log").read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        errors = [line for line in text.splitlines() if line.startswith("Error")] or text.splitlines()[-1:]
        raise PeerError(f"OpenSTA on {liberty} exited with {code}: {' '.join(errors)[:300]}")
    figures = read_sta(text, pads, loads_pf, transitions_ns, str(folder / "sta.log"))
    return figures, usage.ru_utime + usage.ru_stime


# Measure an edge at the Liberty's thresholds


def input_ramp(transition: float, thresholds: dict[str, float], edge: str) -> float:
    """The 0 to 100 % time of a linear c2p ramp whose lower-to-upper slew is transition (s)."""
    lower, upper = thresholds[f"slew_lower_threshold_pct_{edge}"], thresholds[f"slew_upper_threshold_pct_{edge}"]
    return transition / ((upper - lower) / 100.0)


def edge_figures(time, volts, t_input: float, vcc: float, thresholds: dict[str, float], edge: str,
                 after: float) -> tuple[float, float]:
    """(delay, transition) of a pad edge: from t_input to the output threshold, and between the slew thresholds.
    Thresholds are % of Vcc, as Liberty takes them of the rail, and the pad must be settled before and after."""
    settled_levels(time, volts, after)
    rising = edge == "rise"
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0 * vcc
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0 * vcc
    t_out = crossing(time, volts, thresholds[f"output_threshold_pct_{edge}"] / 100.0 * vcc, rising, after)
    if rising:
        start = crossing(time, volts, lower, True, after)
        end = crossing(time, volts, upper, True, start)
    else:
        start = crossing(time, volts, upper, False, after)
        end = crossing(time, volts, lower, False, start)
    return t_out - t_input, end - start


def netlist_run(pad, corner, load: playback.Load, edge: str, transition: float, thresholds, netlist: Path,
                standin: Path, models: str, ports, folder: Path, name: str, step_stop) -> runner.Run:
    """The pad netlist into a lumped C, c2p ramped linearly from T0 across its rails with the given slew and the
    enable held on (load.sp)."""
    full = input_ramp(transition, thresholds, edge)
    v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    step, stop = step_stop
    values = sweeps.common_values(pad, corner, netlist, f"{pad.name} {corner.column} {edge}, {load.name}, c2p slew "
                                  f"{transition * 1e9:g} ns", models)
    values |= {
        "STANDIN": standin, "TEDGE": f"{full:.6g}", "T0": f"{sweeps.T0:g}", "T1": f"{sweeps.T0 + full:.6g}",
        "V0": f"{v0:g}", "V1": f"{v1:g}", "LOAD": load.lines(corner.vcc, corner.vcc / 2), "STEP": f"{step:.6g}",
        "STOP": f"{stop:.6g}", "PROBES": "v(pad) v(c2p)", "OP_START": runner.TRANSIENT_START,
        "CONTROLS": judge.control_lines(ports, "edge", corner.vdd),
    }
    return runner.Run(name, folder, runner.render("load.sp", values), ("wave.txt",), runner.STANDIN_NAMES)


def netlist_figures(result: runner.Result, stop: float, corner, transition: float, thresholds, edge: str):
    """(delay, transition) of a netlist run, the delay from c2p's input threshold, which must lie on the ramp."""
    data = sweeps.read_columns(result.output("wave.txt"), 3)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise runner.RunFailed(f"{result.run.name}: the transient ended at {data[-1, 0]:.4g} s, before {stop:.4g} s")
    time, pad_volts, c2p = data[:, 0], data[:, 1], data[:, 2]
    rising = edge == "rise"
    share = thresholds[f"input_threshold_pct_{edge}"] / 100.0
    t_input = crossing(time, c2p, share * corner.vdd, rising, 0.0)
    expected = sweeps.T0 + input_ramp(transition, thresholds, edge) * (share if rising else 1.0 - share)
    if abs(t_input - expected) > CROSSING_TOLERANCE:
        raise MeasureError(f"{result.run.name}: c2p crosses its threshold at {t_input:.6g} s, not at {expected:.6g} s")
    return edge_figures(time, pad_volts, t_input, corner.vcc, thresholds, edge, sweeps.T0)


def delay_blank_reason(model, thresholds) -> str | None:
    """Why the played delay is not Liberty's c2p-to-pad delay, or None where it is."""
    if model.external is None and not model.waveforms and not model.schedule:
        return (f"{model.variant} switches at the stimulus by its [Ramp] alone and holds no delay of the pad's own, "
                "so the judge compares flight times only")
    for edge in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{edge}"] != 50.0:
            return (f"the Liberty's input threshold ({edge}) is {thresholds[f'input_threshold_pct_{edge}']:g} %, and the "
                    "model's delay counts from its stimulus's 50 % point")
    return None


# Run the comparison


@dataclass
class Plan:
    """One pad at one corner: its released model, or why it has none, and why its played delay is left empty."""

    pad: object
    corner: object
    model: object | None
    left_out: str | None
    delay_blank: str | None


class Comparison:
    """The netlist and playback runs of every pad and corner in one flow, each pad's edges queued once its r_on is
    read."""

    def __init__(self, flow: runner.Flow, work: Path, netlist: Path, standin: Path, ports: dict, thresholds: dict,
                 loads, transitions):
        self.flow, self.work, self.netlist, self.standin, self.ports = flow, work, netlist, standin, ports
        self.thresholds, self.loads, self.transitions = thresholds, loads, transitions
        self.netlist_figures: dict[tuple, tuple[float, float]] = {}
        self.played: dict[tuple, tuple[float | None, float]] = {}

    def start(self, plan: Plan) -> None:
        pad, corner = plan.pad, plan.corner
        judge.queue_r_on(self.flow, pad, corner, self.netlist, kit.corner_models(corner),
                         self.work / corner.column / pad.name, self.ports[pad.name],
                         lambda r_on: self._edges(plan, r_on), prefix=f"{WORK}/")

    def _edges(self, plan: Plan, r_on: float) -> None:
        pad, corner, column = plan.pad, plan.corner, plan.corner.column
        thresholds = self.thresholds[column]
        folder = self.work / column / pad.name
        runs, measures = [], []
        for c in self.loads:
            load = playback.Load(f"c_{c * 1e12:g}p", "lumped-c", c=c)
            step_stop = playback.window(pad, load, r_on)
            for edge in ("rise", "fall"):
                for transition in self.transitions:
                    label = f"netlist_{load.name}_{edge}_{transition * 1e12:g}ps"
                    runs.append(netlist_run(pad, corner, load, edge, transition, thresholds, self.netlist,
                                            self.standin, kit.corner_models(corner), self.ports[pad.name],
                                            folder / label, f"peer_compare/{pad.name}/{column}/{label}", step_stop))
                    measures.append(("netlist", (pad.name, column, c, transition, edge), step_stop[1], transition))
                if plan.model is not None:
                    label = f"playback_{load.name}_{edge}"
                    runs.append(playback.model_run(plan.model, column, load, edge, folder / label,
                                                   f"peer_compare/{pad.name}/{column}/{label}", step_stop))
                    measures.append(("playback", (pad.name, column, c, edge), step_stop[1], None))

        def measure(results):
            failed = [f"{result.run.name}: {result.failure}" for result in results if not result.ok]
            if failed:
                raise PeerError("runs failed: " + "; ".join(failed))
            for result, (kind, key, stop, transition) in zip(results, measures):
                edge = key[-1]
                try:
                    if kind == "netlist":
                        self.netlist_figures[key] = netlist_figures(result, stop, corner, transition, thresholds, edge)
                        continue
                    time_axis, volts = sweeps.read_wave(result, stop)
                    delay, slew = edge_figures(time_axis, volts, playback.STIMULUS, corner.vcc, thresholds, edge,
                                               sweeps.T0)
                except MeasureError as error:
                    raise PeerError(f"{result.run.name}: {error}") from None
                self.played[key] = (None if plan.delay_blank else delay, slew)

        self.flow.group(runs, then=measure, label="peer_compare")


def self_check(table: Table, transition: float, load: float, value: float, what: str) -> float:
    """How far OpenSTA's figure (ns) lies from the table it read, interpolated at its own load; past the bound of
    rounding it is an error."""
    gap = abs(interpolate(table, transition, load) - value)
    if gap > SELF_CHECK_NS + SELF_CHECK_RELATIVE * value:
        raise PeerError(f"{what} at {load:g} pF, {transition:g} ns: OpenSTA gives {value:g} ns, {gap:.3g} ns from the "
                        "table it read")
    return gap


def lumped_loads(root: Path) -> list[float]:
    """The lumped C values of the playback (F), each of which must be on the peer's own load axis."""
    values = sorted(entry["c"] for entry in playback.read_loads(root / playback.LOADS) if entry["kind"] == "lumped-c")
    if not values:
        raise PeerError(f"{playback.LOADS} holds no lumped-c load")
    axis = peer_loads()
    missing = [value for value in values if not any(math.isclose(value, point, rel_tol=1e-9) for point in axis)]
    if missing:
        raise PeerError(f"the playback's lumped C {', '.join(f'{value * 1e12:g} pF' for value in missing)} is not on "
                        f"the peer's load axis ({', '.join(f'{value * 1e12:g}' for value in axis)} pF)")
    return values


def kit_median(own: Liberty, kits: Liberty) -> dict:
    """The median and worst error (%) of the written delay and transition tables against the kit's at the written
    grid points that lie inside the kit's tables; points outside them are counted, not compared."""
    errors, beyond = [], 0
    for cell, tables in own.tables.items():
        for name in TABLES:
            table, reference = tables[name], kits.tables[cell][name]
            for i, transition in enumerate(table.transitions):
                for j, load in enumerate(table.loads):
                    if outside(reference, transition, load):
                        beyond += 1
                        continue
                    kit_value = interpolate(reference, transition, load)
                    errors.append((table.values[i][j] - kit_value) / kit_value * 100.0)
    if not errors:
        raise PeerError(f"{own.path}: no grid point lies inside the kit's tables, so there is no median to give")
    size = sorted(abs(error) for error in errors)
    middle = len(size) // 2
    median = size[middle] if len(size) % 2 else (size[middle - 1] + size[middle]) / 2
    return {"median_pct": median, "worst_pct": size[-1], "points": len(errors), "outside": beyond}


def compare(root: Path, build_dir: Path, columns, pads, liberty_dir: Path, jobs: int, command: str,
            source: str, stream=sys.stderr) -> dict:
    """Run the comparison and give what peer_compare.json holds."""
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    began = time.monotonic()
    work = Path(build_dir).resolve() / WORK
    loads, transitions = lumped_loads(root), list(peer_slews())
    corners = kit.corners(columns)

    # Read the Liberties and check their thresholds against the kit's
    liberties, kit_liberties, thresholds = {}, {}, {}
    for column in columns:
        liberties[column] = read_liberty(peer_liberty.written_path(liberty_dir, column), pads)
        kit_liberties[column] = read_liberty(kit.liberty_path(column), pads)
        own, kits = liberties[column].thresholds, kit_liberties[column].thresholds
        if own != kits:
            differ = [name for name in THRESHOLDS if own[name] != kits[name]]
            raise PeerError(f"{liberties[column].path}: {', '.join(differ)} differ from the kit's io Liberty, so the "
                            "kit's column would not be in the same thresholds")
        thresholds[column] = own

    # Run OpenSTA on each corner's Liberty
    sta_figures, sta_seconds = {}, 0.0
    for column in columns:
        print(f"[sta] {column}: {liberties[column].path}", file=stream, flush=True)
        sta_figures[column], seconds = run_sta(liberties[column].path, pads, [c * 1e12 for c in loads],
                                               [t * 1e9 for t in transitions], work / column / "sta")
        sta_seconds += seconds
        print(f"[sta] {column}: {len(sta_figures[column])} figures, {seconds:.2f} core-s", file=stream, flush=True)

    # Pick the released model of the chosen method
    method = release.chosen_method(root)
    left_out = release.read_left_out(root / release.LEFT_OUT)
    models = {model.pad: model for _, model in release.released_models(root)}
    plans = []
    for name in pads:
        model = models.get(name)
        if model is None:
            raise PeerError(f"ibis/ holds no released model of {name}")
        if model.variant != method:
            raise PeerError(f"ibis/'s model of {name} is {model.variant}, while {release.METHOD} names {method}")
        for column in columns:
            reason = left_out.get((name, column))
            plans.append(Plan(pad_named(name), corners[column], None if reason else model, reason,
                              delay_blank_reason(model, thresholds[column])))

    # Run the netlist and the playback
    netlist, standin = build.kit_copies(work)
    ports = judge.pad_ports(netlist.read_text(), list(pads))
    flow = runner.Flow(jobs=jobs, stream=stream)
    comparison = Comparison(flow, work, netlist, standin, ports, thresholds, loads, transitions)
    for plan in plans:
        comparison.start(plan)
    summary = flow.wait()

    # Set the four columns side by side and check OpenSTA against the table it read
    rows, worst = [], 0.0
    for plan in plans:
        name, column = plan.pad.name, plan.corner.column
        for c in loads:
            for transition in transitions:
                for edge in ("rise", "fall"):
                    figure = sta_figures[column][_key(name, c * 1e12, transition * 1e9, edge)]
                    own = liberties[column].tables[name]
                    kits = kit_liberties[column].tables[name]
                    delay_table, slew_table = f"cell_{edge}", f"{edge}_transition"
                    for table, value in ((delay_table, figure.delay), (slew_table, figure.transition)):
                        worst = max(worst, self_check(own[table], transition * 1e9, figure.load, value,
                                                      f"{name} {column} {edge} {table}"))
                    played = None if plan.model is None else comparison.played[(name, column, c, edge)]
                    netlist_delay, netlist_slew = comparison.netlist_figures[(name, column, c, transition, edge)]
                    rows.append({
                        "pad": name, "column": column, "load_pf": c * 1e12, "transition_ns": transition * 1e9,
                        "edge": edge, "sta_delay_ns": figure.delay, "sta_transition_ns": figure.transition,
                        "sta_load_pf": figure.load,
                        "playback_delay_ns": None if played is None or played[0] is None else played[0] * 1e9,
                        "playback_transition_ns": None if played is None else played[1] * 1e9,
                        "netlist_delay_ns": netlist_delay * 1e9, "netlist_transition_ns": netlist_slew * 1e9,
                        "kit_delay_ns": interpolate(kits[delay_table], transition * 1e9, c * 1e12),
                        "kit_transition_ns": interpolate(kits[slew_table], transition * 1e9, c * 1e12),
                        "kit_outside": outside(kits[delay_table], transition * 1e9, c * 1e12),
                    })

    wall = time.monotonic() - began
    return {
        "started": started, "command": command, "ngspice": ngspice_version(), "sta": sta_version(),
        "liberty_source": source, "liberty": {column: str(liberties[column].path) for column in columns},
        "kit_liberty": {column: str(kit_liberties[column].path) for column in columns},
        "kit_load_axis_pf": {column: {name: list(kit_liberties[column].tables[name]["cell_rise"].loads)
                                      for name in pads} for column in columns},
        "method": method, "stimulus_ns": sweeps.T_EDGE * 1e9,
        "stimulus_slew_ns": sweeps.T_EDGE * 1e9 * (thresholds[columns[0]]["slew_upper_threshold_pct_rise"]
                                                   - thresholds[columns[0]]["slew_lower_threshold_pct_rise"]) / 100.0,
        "thresholds": thresholds[columns[0]], "pads": list(pads), "columns": list(columns),
        "left_out": {f"{plan.pad.name} {plan.corner.column}": plan.left_out for plan in plans if plan.left_out},
        "delay_blank": {f"{plan.pad.name} {plan.corner.column}": plan.delay_blank for plan in plans if plan.delay_blank},
        "self_check_worst_ns": worst,
        "kit_median": {column: kit_median(liberties[column], kit_liberties[column]) for column in columns},
        "runs": summary.runs, "failed": summary.failed, "ngspice_core_s": summary.core_seconds,
        "ngspice_wall_s": summary.wall_seconds, "jobs": summary.jobs, "sta_core_s": sta_seconds, "wall_s": wall,
        "rows": rows,
    }


def add_liberty_options(parser: argparse.ArgumentParser) -> None:
    """The options of a command that reads liberty/ against ngspice runs."""
    parser.add_argument("--jobs", type=options.jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--corners", help=f"comma-separated corners (default: {', '.join(COLUMNS)})")
    parser.add_argument("--pads", help=f"comma-separated pads (default: {', '.join(PEER_PADS)})")
    parser.add_argument("--liberty-dir", type=Path, default=LIBERTY_DIR,
                        help="the folder of sg13g2_io_peer_<corner>.lib (default: liberty/)")
    parser.add_argument("--build", type=Path, default=Path("build"))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="koibis compare",
                                     description="CharLib's pad Liberty through OpenSTA beside the playback, the "
                                                 "netlist and the kit's io Liberty")
    add_liberty_options(parser)
    parser.add_argument("--standin", action="store_true",
                        help="read run-time copies of the kit's io Liberty in place of the written ones")
    args = parser.parse_args(argv)
    root = Path.cwd()
    target = args.build / WORK / RESULTS
    try:
        columns = options.names(args.corners, COLUMNS, "corners")
        pads = options.names(args.pads, PEER_PADS, "pads")

        # Remove the last results first, so that a failed run leaves no figures behind
        target.unlink(missing_ok=True)
        liberty_dir, source = args.liberty_dir, "written"
        if args.standin:
            if args.liberty_dir != LIBERTY_DIR:
                raise PeerError("--standin and --liberty-dir exclude each other")
            liberty_dir, source = peer_liberty.standin_liberties(args.build.resolve() / WORK / "standin", columns), "stand-in"
        command = "koibis compare" + "".join(f" {word}" for word in argv)
        results = compare(root, args.build, columns, pads, liberty_dir, args.jobs, command, source)
    except (PeerError, kit.KitError, release.ReleaseError, judge.JudgeError, runner.RunFailed, runner.DeckError,
            MeasureError, playback.PlaybackError, options.OptionError, OSError) as error:
        print(f"peer_compare failed: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(results, indent=1))
    print(f"[peer_compare] {results['runs']} ngspice runs, {results['ngspice_core_s']:.0f} core-s, "
          f"{results['sta_core_s']:.2f} OpenSTA core-s, {results['wall_s']:.0f} s wall on {results['jobs']} jobs; "
          f"OpenSTA within {results['self_check_worst_ns']:.2g} ns of the tables it read; wrote {target}",
          file=sys.stderr)
    print("\n".join(report.peer_section(args.build)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
