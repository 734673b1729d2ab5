"""The judge of released IBIS models against the pad netlist."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import aware_bench, gate_aware, ibis_read, kit, playback, release, runner, sweeps, tables
from .model import VCC_RELATIVE, IVTable
from .pads import pad as pad_named

JUDGE_STEP = 0.025  # V, four points in every 0.1 V interval of the grid
_TOLERANCE = 1e-6


class JudgeError(RuntimeError):
    """The judge cannot give a figure: nothing to judge, a mismatch with the header, or a failed run."""


@dataclass(frozen=True)
class JudgeCorner:
    """The corner as signoff states it, which is all the sweeps' decks need."""

    column: str
    vdd: float
    iovdd: float
    temp: float

    @property
    def vcc(self) -> float:
        return self.iovdd


def corner_from_env(env) -> JudgeCorner:
    try:
        return JudgeCorner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_IOVDD"]),
                           float(env["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise JudgeError(f"signoff did not set {error.args[0]}: the judge runs as a signoff [[bench]] command") from None
    except ValueError as error:
        raise JudgeError(f"a SIGNOFF_ value is not a number: {error}") from None


def dedupe_netlist(text: str) -> str:
    """Drop the second copy of a subcircuit that two pads share; a copy that differs is an error."""
    # $SIGNOFF_NETLIST holds each cell's whole hierarchy. ngspice would keep the first of two different copies.
    blocks = re.split(r"(?im)^(?=\.subckt\s)", text)
    kept, seen = [blocks[0]], {}
    for block in blocks[1:]:
        end = re.search(r"(?im)^\.ends\b[^\n]*\n?", block)
        if not end:
            raise JudgeError("$SIGNOFF_NETLIST has a .subckt with no .ends")
        body, rest = block[: end.end()], block[end.end():]
        name = body.split()[1].lower()
        if name in seen:
            if seen[name] != body.strip():
                raise JudgeError(f"$SIGNOFF_NETLIST defines {name} twice, differently")
            kept.append(rest)
            continue
        seen[name] = body.strip()
        kept.append(block)
    return "".join(kept)


def netlist_ports(text: str, cell: str) -> tuple[str, ...]:
    """The ports of a cell as the netlist's .subckt line gives them."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if match is None:
        raise JudgeError(f"the netlist has no .subckt {cell}")
    return tuple(word.lower() for word in match.group(1).split() if "=" not in word)


def pad_ports(text: str, names) -> dict[str, tuple[str, ...]]:
    """Each pad's ports from the netlist, which must list them as koibis knows them."""
    found = {}
    for name in names:
        ports = netlist_ports(text, name)
        if ports != pad_named(name).ports:
            raise JudgeError(f"the netlist gives {name} the ports {' '.join(ports)}, not {' '.join(pad_named(name).ports)}")
        found[name] = ports
    return found


def control_lines(ports, state: str, vdd: float) -> str:
    """SPICE lines that hold the control pins in a state: c2p carries the data and a high c2p_en enables.

    In the state "edge" the deck's own source drives c2p, so only the enable is held."""
    # Set the levels here from the netlist's own ports, not through the characteriser's pad data, so that a wrong
    # level in the characteriser shows as an error here.
    if state not in ("low", "high", "off", "edge") or (state == "off" and "c2p" in ports and "c2p_en" not in ports):
        raise JudgeError(f"no {state!r} state on a pad with ports {' '.join(ports)}")
    levels = {}
    if "c2p" in ports and state != "edge":
        levels["c2p"] = vdd if state == "high" else 0.0
    if "c2p_en" in ports:
        levels["c2p_en"] = 0.0 if state == "off" else vdd
    return "\n".join(f"v{pin} {pin} 0 {value:g}" for pin, value in levels.items()) or "* no control pins"


def states_of(model) -> dict[str, tuple[object, list]]:
    """state -> (main table, the tables an IBIS simulator adds in that state).

    A scheduled model's main table is the sum of its slices, which are only ever judged together with the top
    model's clamps."""
    clamps = [model.table(name) for name in ("GND Clamp", "POWER Clamp") if model.table(name) is not None]
    states = {}
    for state, name in (("low", "Pulldown"), ("high", "Pullup")):
        if model.schedule:
            parts = [scheduled.table for scheduled in model.schedule if scheduled.table.name == name]
            if parts:
                states[state] = (slice_sum(parts), parts + clamps)
        elif model.table(name) is not None:
            states[state] = (model.table(name), [model.table(name), *clamps])
    if model.model_type in ("3-state", "I/O", "Input") and clamps:
        larger = max(clamps, key=lambda table: _peak(table, "typ"))
        states["off"] = (larger, clamps)
    return states


def slice_sum(parts):
    """The slices of one device as one table; they must share one voltage column."""
    voltage = parts[0].voltage
    if any(part.voltage != voltage for part in parts):
        raise JudgeError(f"the [{parts[0].name}] slices do not share one voltage column")
    columns = {}
    for column in parts[0].columns:
        rows = [part.columns[column] for part in parts]
        columns[column] = tuple(None if any(row[k] is None for row in rows) else sum(row[k] for row in rows)
                                for k in range(len(voltage)))
    return IVTable(parts[0].name, voltage, columns)


def _peak(table, column, low=-math.inf, high=math.inf) -> float:
    values = [i for v, i in zip(table.voltage, table.columns[column]) if low - _TOLERANCE <= v <= high + _TOLERANCE]
    if not values or any(value is None for value in values):
        raise JudgeError(f"{table.name} {column}: no current to take a peak of (no row, or NA)")
    return max(abs(value) for value in values)


def model_current(parts, column: str, vcc: float, vpad: float) -> float:
    """Sum of the tables at a pad voltage, as an IBIS simulator adds them."""
    total = 0.0
    for table in parts:
        at = vcc - vpad if table.name in VCC_RELATIVE else vpad
        total += tables.interpolate(table.voltage, table.columns[column], at)
    return total


def sweep_span(model, state: str, main, vcc: float) -> tuple[float, float, float]:
    """(start, stop, step) in pad voltage over the state's tables, starting where the characteriser's sweep does."""
    if state == "low":
        return main.voltage[0], main.voltage[-1], JUDGE_STEP
    if state == "high":
        return vcc - main.voltage[0], vcc - main.voltage[-1], -JUDGE_STEP
    lows, highs = [], []
    for name in ("GND Clamp", "POWER Clamp"):
        table = model.table(name)
        if table is None:
            continue
        ends = (table.voltage[0], table.voltage[-1]) if name == "GND Clamp" else (vcc - table.voltage[-1], vcc - table.voltage[0])
        lows.append(ends[0])
        highs.append(ends[1])
    return min(lows), max(highs), JUDGE_STEP


def current_errors(model, state: str, main, parts, column: str, vcc: float, vpad, ipad):
    """(worst error in %, pad voltage) over the sweep's points off the main table's grid."""
    relative = main.name in VCC_RELATIVE
    whole = _peak(main, column)
    driver = state in ("low", "high")
    inside = _peak(main, column, 0.0, vcc) if driver else whole
    largest = (-1.0, None)
    for v, i in zip(vpad, ipad):
        own = vcc - v if relative else v
        if any(abs(own - row) < _TOLERANCE for row in main.voltage):
            continue
        # Divide a driver's error within 0..Vcc by its peak within 0..Vcc, so that a wrong drive current cannot
        # hide behind the protection current above Vcc.
        divisor = inside if driver and -_TOLERANCE <= own <= vcc + _TOLERANCE else whole
        error = abs(model_current(parts, column, vcc, v) - i) / divisor * 100.0
        if error > largest[0]:
            largest = (error, v)
    if largest[1] is None:
        raise JudgeError(f"{model.pad} {state}: no sweep point lies off the grid of {main.name}")
    return largest


def ramp_error(entry, measured) -> float:
    """Error of a [Ramp] dV/dt in % of the netlist's."""
    model_rate, netlist_rate = entry.dv / entry.dt, measured.dv / measured.dt
    return abs(model_rate - netlist_rate) / netlist_rate * 100.0


def check_ranges(model, corner: JudgeCorner, path: Path) -> None:
    ranges = model.corners.get(corner.column)
    if ranges is None:
        raise JudgeError(f"{path}: no {corner.column} column")
    if abs(ranges.vcc - corner.iovdd) > 1e-6:
        raise JudgeError(f"{path}: [Voltage Range] {corner.column} is {ranges.vcc} V; signoff's iovdd is {corner.iovdd} V")
    if abs(ranges.temp - corner.temp) > 1e-6:
        raise JudgeError(f"{path}: [Temperature Range] {corner.column} is {ranges.temp} C; signoff's is {corner.temp} C")


@dataclass
class Finding:
    """One judged figure: its kind, the error in % and where it was found."""

    kind: str
    pad: str
    column: str
    what: str  # state or edge
    error: float
    where: str
    variant: str = ""


def plan_tables(judged, corner, netlist: Path, models_line: str, standin: Path, work: Path, ports: dict):
    """(runs, plans) that judge every table and [Ramp] entry of the (path, model) pairs at one corner.

    ports maps each pad to its port list as the netlist reads it. Models of one pad share a netlist run wherever
    their decks would be the same."""
    runs, plans, shared = [], [], {}

    def add(key, make) -> str:
        if key not in shared:
            runs.append(make())
            shared[key] = runs[-1].name
        return shared[key]

    for path, model in judged:
        pad = pad_named(model.pad)
        folder = work / model.pad

        # Sweep each state with the judge's own control levels
        for state, (main, parts) in states_of(model).items():
            span = sweep_span(model, state, main, corner.vcc)
            label = f"judge_{state}_{span[0]:+.3f}_{span[1]:+.3f}"
            name = add((model.pad, state, span), lambda state=state, span=span, label=label: sweeps.dc_sweep_run(
                pad, corner, state, span, netlist, folder / label, f"{model.pad}/{corner.column}/{label}",
                models_line, controls=control_lines(ports[model.pad], state, corner.vdd)))
            plans.append(("current", model, state, (main, parts, span), name))

            # Sweep the [External Model]'s subcircuit over the same span
            if model.external is not None and (state != "off" or "D_enable" in model.external.d_to_a):
                label = f"external_{state}_{span[0]:+.3f}_{span[1]:+.3f}"
                runs.append(aware_bench.dc_run(model, corner.column, state, span, work / model.variant / model.pad /
                                               label, f"{model.pad}/{model.variant}/{corner.column}/{label}"))
                plans.append(("external", model, state, (span, name), runs[-1].name))

        # Read the [External Model]'s surfaces between their points, and each charge table at one AC point
        if model.external is not None:
            netlist_text = Path(netlist).read_text()
            points = aware_bench.point_runs(pad, corner, model, netlist_text, netlist, models_line,
                                            work / model.variant / model.pad / "points")
            for element, run in points:
                run.name = f"{model.pad}/{model.variant}/{corner.column}/points_{element}"
                runs.append(run)
                plans.append(("points", model, element, None, run.name))

        # Drive the file's own R_load, tied to GND for the rising edge and to Vcc for the falling one, and print at
        # half the characteriser's step
        if model.ramp is not None:
            step, stop = sweeps.transient_counts(pad)
            for edge in ("rise", "fall"):
                v_fixture = 0.0 if sweeps.RAMP_TERMINAL[edge] == "gnd" else corner.vcc
                label = f"judge_ramp_{edge}_{model.ramp.r_load:g}"
                name = add((model.pad, edge, model.ramp.r_load), lambda edge=edge, v_fixture=v_fixture, label=label:
                           sweeps.edge_run(pad, corner, edge, sweeps.fixture_load(v_fixture, model.ramp.r_load),
                                           netlist, standin, folder / label, f"{model.pad}/{corner.column}/{label}",
                                           models_line, (step / 2, stop),
                                           control_lines(ports[model.pad], "edge", corner.vdd)))
                plans.append(("ramp", model, edge, stop, name))
    return runs, plans


def measure_tables(plans, results: dict, corner, samples: dict | None = None) -> list[Finding]:
    """Findings of the planned table runs; a failed run fails the bench.

    samples, where given, gets the netlist's sweep of each (variant, pad, column, state) as (vpad, ipad)."""
    failed = sorted({f"{name}: {results[name].failure}" for *_, name in plans if not results[name].ok})
    if failed:
        raise JudgeError("runs failed: " + "; ".join(failed))
    findings, swept, written = [], {}, {}

    def sweep(run_name, span):
        # Read each netlist sweep once, though a state's tables and its subcircuit are both judged on it
        if run_name not in swept:
            swept[run_name] = sweeps.read_span(results[run_name], span)
        return swept[run_name]

    for kind, model, what, extra, name in plans:
        result = results[name]
        if kind == "current":
            main, parts, span = extra
            vpad, ipad = sweep(name, span)
            if samples is not None:
                samples[(model.variant, model.pad, corner.column, what)] = (vpad, ipad)
            error, at = current_errors(model, what, main, parts, corner.column, corner.vcc, vpad, ipad)
            label = f"{main.name} slices" if model.schedule and what != "off" else main.name
            findings.append(Finding("current", model.pad, corner.column, what, error, f"{label} at {at:.3f} V",
                                    model.variant))
        elif kind == "external":
            span, netlist_name = extra
            vpad, ipad = sweep(netlist_name, span)
            _, played = sweeps.read_span(result, span)
            error, at = aware_bench.dc_error(vpad, ipad, played, corner.vcc, what)
            findings.append(Finding("current", model.pad, corner.column, what, error,
                                    f"[External Model] subcircuit at {at:.3f} V", model.variant))
        elif kind == "points":
            # Parse each subcircuit once for all its tables
            key = (model.variant, model.pad)
            if key not in written:
                written[key] = gate_aware.read_written(playback.external_subckt(model, corner.column)[0])
            if what not in written[key]:
                raise JudgeError(f"{model.pad} [External Model]: no {what} table in the subcircuit")
            surface = written[key][what]
            if what.startswith("b"):
                error, where = aware_bench.surface_error(surface, result, aware_bench.point_levels(what, surface),
                                                         aware_bench.point_span(surface))
                findings.append(Finding("current", model.pad, corner.column, what, error,
                                        f"[External Model] {what} between its points, worst at {where}",
                                        model.variant))
            else:
                level, bias = aware_bench.charge_point(surface, corner.vcc)
                error, where = aware_bench.charge_error(what, surface, result, level, bias)
                findings.append(Finding("charge", model.pad, corner.column, what, error,
                                        f"[External Model] {what}: {where}", model.variant))
        else:
            entry = getattr(model.ramp, what)[corner.column]
            measured = sweeps.ramp_entry(*sweeps.read_wave(result, extra))
            findings.append(Finding("ramp", model.pad, corner.column, what, ramp_error(entry, measured),
                                    f"model {entry.dv / entry.dt / 1e9:.4f} V/ns, "
                                    f"netlist {measured.dv / measured.dt / 1e9:.4f} V/ns", model.variant))
    return findings


def judge_tables(judged, corner, netlist: Path, models_line: str, standin: Path, work: Path, jobs: int,
                 ports: dict, samples: dict | None = None) -> list[Finding]:
    """Every table and [Ramp] entry of the (path, model) pairs against the netlist at one corner."""
    runs, plans = plan_tables(judged, corner, netlist, models_line, standin, work, ports)
    results = {result.run.name: result for result in runner.Pool(jobs=jobs, stream=sys.stderr).run(runs, "judge")}
    return measure_tables(plans, results, corner, samples)


def worst(findings, **match) -> Finding | None:
    """The finding of greatest error among those whose attributes equal every keyword; the first of equals."""
    chosen = None
    for finding in findings:
        if all(getattr(finding, key) == value for key, value in match.items()):
            if chosen is None or finding.error > chosen.error:
                chosen = finding
    return chosen


def _setup(root: Path, env, stream):
    """Signoff's corner, the netlist, the header, the stand-in and the released models to judge at this corner."""
    corner = corner_from_env(env)
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    header = Path(env["SIGNOFF_HEADER"])
    # Read the header, because signoff checks that the command reads it.
    header.read_text()

    # Write the netlist and the stand-in
    work = Path(env["SIGNOFF_DIR"]) / "judge"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "netlist.spi"
    netlist.write_text(dedupe_netlist(netlist_text))
    standin = work / "diodes_standin.lib"
    standin.write_text(kit.standin_diodes())

    # Choose the models to judge
    left_out = release.read_left_out(root / release.LEFT_OUT)
    models = release.released_models(root)
    judged = []
    for path, model in models:
        if (model.pad, corner.column) in left_out:
            print(f"left out: {model.pad} at {corner.column} (signoff/left-out)", file=stream)
            continue
        check_ranges(model, corner, path)
        release.refuse_na(model, path, left_out)
        if model.pad not in netlist_text:
            raise JudgeError(f"$SIGNOFF_NETLIST does not hold {model.pad}; list it in the bench's cell list")
        judged.append((path, model))
    if not judged:
        raise JudgeError(f"no released model to judge at {corner.column}: ibis/ holds "
                         f"{len(models)} file(s), all left out at this corner" if models else
                         "no released model to judge: ibis/ holds no .ibs file")
    ports = pad_ports(netlist_text, sorted({model.pad for _, model in judged}))
    return corner, judged, netlist, f".include {header}", standin, work, ports


def _report(findings, figures_of, stream) -> dict[str, float]:
    for finding in findings:
        print(f"{finding.kind} {finding.pad} {finding.column} {finding.what}: {finding.error:.3f} %, {finding.where}",
              file=stream)
    figures = {}
    for kind, figure in figures_of:
        found = worst(findings, kind=kind)
        if found is not None:
            figures[figure] = found.error
            print(f"worst {kind}: {found.pad} {found.what}, {found.where}", file=stream)
    return figures


def tables_bench(root: Path, env, jobs: int, stream=sys.stdout) -> dict[str, float]:
    corner, judged, netlist, models_line, standin, work, ports = _setup(root, env, stream)
    findings = judge_tables(judged, corner, netlist, models_line, standin, work, jobs, ports)
    # Print the charge tables' AC points with the other findings. They gate the study's choice, not the bench, since
    # a bench that exits on them would give signoff no figure at all.
    return _report(findings, (("current", "current_err_pct"), ("ramp", "ramp_err_pct")), stream)


PLAYBACK_FIGURES = (("delay", "delay_err_pct"), ("edge", "edge_err_pct"), ("edge_r", "edge_r_err_pct"),
                    ("level", "level_err_pct"), ("overshoot", "overshoot_err_pct"))


def r_on_runs(pad, corner, netlist: Path, models_line: str, work: Path, ports) -> list[runner.Run]:
    """Operating points of the enabled low and high states with the pad held at Vcc/2."""
    return [sweeps.op_points_run(pad, corner, state, [corner.vcc / 2], netlist, work / f"r_on_{state}",
                                 f"{pad.name}/{corner.column}/r_on_{state}", models_line,
                                 controls=control_lines(ports, state, corner.vdd))
            for state in ("low", "high")]


def read_r_on(pad, corner, results) -> float:
    """(Vcc/2) / |I| of the weaker of the enabled low and high states, from the runs of r_on_runs."""
    currents = []
    for result in results:
        if not result.ok:
            raise JudgeError(f"{result.run.name}: {result.failure}")
        currents.append(abs(sweeps.read_op_points(result, [corner.vcc / 2])[0]))
    if len(currents) != 2 or min(currents) <= 0:
        raise JudgeError(f"{pad.name} {corner.column}: no current at Vcc/2, so no on-resistance")
    return corner.vcc / 2 / min(currents)


def queue_r_on(flow, pad, corner, netlist: Path, models_line: str, work: Path, ports, then, prefix: str = "",
               priority: int = 0) -> None:
    """Queue the r_on runs in flow and hand the read r_on to then; prefix goes before each run's name."""
    runs = r_on_runs(pad, corner, netlist, models_line, work, ports)
    for run in runs:
        run.name = prefix + run.name
    flow.group(runs, then=lambda results: then(read_r_on(pad, corner, results)), label="r_on", priority=priority)


@dataclass(frozen=True)
class EdgeRun:
    """One planned edge into one load: the netlist's (model None) or a model's playback."""

    name: str
    pad: str
    load: playback.Load
    edge: str
    model: object | None
    step_stop: tuple[float, float]
    vmeas: float


def pad_loads(pad, entries, r_on: float | None) -> list[playback.Load]:
    """The loads a pad is judged on: a driver's loads and line, and the clamps' loads where it has clamps."""
    loads = []
    if pad.has_c2p:
        lines = playback.line_loads(entries, r_on)
        if not lines:
            raise JudgeError(f"{pad.name}: the locked loads hold no open-line, so the overshoot of its edges has "
                             "nothing to ring on")
        loads += playback.driver_loads(entries, r_on) + lines
    if pad.model_type == "Input":
        loads += playback.receiver_loads(entries)
    if pad.has_clamps:
        lines = playback.stiff_lines(entries)
        if not lines:
            raise JudgeError(f"{pad.name}: the locked loads hold no stiff-line, so its clamps would go unjudged")
        loads += lines
    return loads


def plan_playback(pad_name: str, models, corner, netlist: Path, models_line: str, standin: Path, work: Path,
                  entries, r_on: float | None, ports, unplayable: list | None = None):
    """(runs, plans) of one pad's models on every load of the pad, both edges, and of the netlist on the same.

    r_on is None for a pad without a driver. unplayable, where given, collects a model that cannot be played
    back instead of failing."""
    pad = pad_named(pad_name)
    loads = pad_loads(pad, entries, r_on)
    for model in models:
        playback.refuse_seen_loads(loads, model)
    if pad.has_c2p:
        rref = {model.rref for model in models}
        if len(rref) != 1:
            raise JudgeError(f"{pad_name}: the models give Rref {sorted(rref)}; one reference load is needed")
        loads = [playback.Load("reference", "reference", r=rref.pop()), *loads]
    held = {"driver": control_lines(ports, "edge", corner.vdd),
            "receiver": control_lines(ports, "off", corner.vdd) if pad.has_clamps else None}
    runs, plans = [], []
    folder = work / pad_name

    # Solve each model's switching once an edge, since a V-t solve takes a large share of a second
    switched = {}

    def switching(model, edge):
        if (model.variant, edge) not in switched:
            switched[(model.variant, edge)] = playback.switching(model, corner.column, edge)
        return switched[(model.variant, edge)]

    # Plan the lines first, whose netlist runs are the longest, so that a pool starts them early
    loads.sort(key=lambda load: load.td is None)
    for load in loads:
        step_stop = playback.window(pad, load, r_on or 0.0)
        for edge in ("rise", "fall"):
            # Measure a receiver load at Vcc/2, since an Input model has no Vmeas
            vmeas = corner.vcc / 2 if load.receiver else models[0].corners[corner.column].vmeas
            name = f"{pad_name}/{corner.column}/netlist_{load.name}_{edge}"
            runs.append(playback.netlist_run(pad, corner, load, edge, netlist, standin, folder / name.rsplit("/", 1)[1],
                                             name, models_line, step_stop,
                                             held["receiver" if load.receiver else "driver"]))
            plans.append(EdgeRun(name, pad_name, load, edge, None, step_stop, vmeas))
            for model in models:
                name = f"{pad_name}/{model.variant}/{corner.column}/playback_{load.name}_{edge}"
                try:
                    runs.append(playback.model_run(model, corner.column, load, edge,
                                                   work / model.variant / pad_name / f"{load.name}_{edge}", name,
                                                   step_stop, None if load.receiver else switching(model, edge)))
                except playback.PlaybackError as error:
                    if unplayable is None:
                        raise
                    unplayable.append((model.variant, pad_name, corner.column, f"{load.name} {edge}", str(error)))
                    continue
                plans.append(EdgeRun(name, pad_name, load, edge, model, step_stop, vmeas))
    return runs, plans


def measure_playback(plans, results: dict, corner, unplayable: list | None = None,
                     speed: dict | None = None) -> list[Finding]:
    """Findings of the planned edges, load by load against the netlist.

    A failed netlist run fails the bench, and so does a model's unless unplayable collects it. speed, where given,
    gets (netlist core-s, playback core-s) per (pad, variant), summed over the loads."""
    failed = [f"{plan.name}: {results[plan.name].failure}" for plan in plans
              if not results[plan.name].ok and (unplayable is None or plan.model is None)]
    if failed:
        raise JudgeError("runs failed: " + "; ".join(failed))

    # Measure every edge
    edges, seconds, loads, models = {}, {}, {}, {}
    for plan in plans:
        variant = None if plan.model is None else plan.model.variant
        result = results[plan.name]
        try:
            edges[(plan.pad, plan.load.name, plan.edge, variant)] = playback.read_edge(result, plan.step_stop[1],
                                                                                       plan.vmeas, plan.load)
        except (runner.RunFailed, sweeps.MeasureError) as error:
            if unplayable is None or plan.model is None:
                raise
            unplayable.append((variant, plan.pad, corner.column, f"{plan.load.name} {plan.edge}", str(error)))
        label = variant or "netlist"
        seconds[(plan.pad, label)] = seconds.get((plan.pad, label), 0.0) + result.seconds
        if plan.load.kind != "reference":
            loads.setdefault(plan.pad, {})[plan.load.name] = plan.load
        if plan.model is not None:
            models.setdefault(plan.pad, {})[variant] = plan.model

    # Check that the stiff line reaches the clamps on the netlist
    for pad_name, pad_loads_found in loads.items():
        for load in pad_loads_found.values():
            if load.kind != "stiff-line":
                continue
            for edge in ("rise", "fall"):
                beyond = playback.past_rail(edges[(pad_name, load.name, edge, None)], corner.vcc, edge == "rise")
                if beyond < playback.EXCURSION_FLOOR:
                    raise JudgeError(f"{pad_name} {corner.column} {load.name} {edge}: the netlist goes only "
                                     f"{beyond:.3f} V past the rail, under the {playback.EXCURSION_FLOOR:g} V that "
                                     "takes the clamps into conduction")

    # Compare each model with the netlist, load by load
    findings = []
    for pad_name, by_variant in models.items():
        for variant, model in by_variant.items():
            if speed is not None:
                speed[(pad_name, variant)] = (seconds[(pad_name, "netlist")], seconds[(pad_name, variant)])
            for load_name, load in sorted(loads[pad_name].items()):
                for edge in ("rise", "fall"):
                    netlist_edge = edges[(pad_name, load_name, edge, None)]
                    played = edges.get((pad_name, load_name, edge, variant))
                    netlist_reference = played_reference = None
                    if not load.receiver:
                        netlist_reference = edges[(pad_name, "reference", edge, None)]
                        played_reference = edges.get((pad_name, "reference", edge, variant))

                    # Skip an edge that unplayable already lists
                    if played is None or (not load.receiver and played_reference is None):
                        continue

                    errors = playback.compare(netlist_edge, netlist_reference, played, played_reference,
                                              model.corners[corner.column].vcc)
                    detail = (f"netlist delay {netlist_edge.delay * 1e12:.1f} ps, "
                              f"20-80 {netlist_edge.t20_80 * 1e12:.1f} ps, "
                              f"overshoot {netlist_edge.overshoot * 1e3:.1f} mV; "
                              f"model delay {played.delay * 1e12:.1f} ps, "
                              f"20-80 {played.t20_80 * 1e12:.1f} ps, overshoot {played.overshoot * 1e3:.1f} mV")
                    values = {"delay": errors.delay_pct, "edge": errors.edge_pct, "edge_r": errors.edge_pct,
                              "level": errors.level_pct, "overshoot": errors.overshoot_pct}
                    for figure in playback.load_figures(load.kind):
                        findings.append(Finding(figure, pad_name, corner.column, f"{load_name} {edge}",
                                                values[figure], detail, variant))
    return findings


def judge_playback(judged, corner, netlist: Path, models_line: str, standin: Path, work: Path, jobs: int,
                   loads_path: Path, ports: dict, speed: dict | None = None,
                   unplayable: list | None = None) -> list[Finding]:
    """Every model on every unseen load of its pad and on the reference load, both edges, against the netlist."""
    entries = playback.read_loads(loads_path)
    by_pad: dict[str, list] = {}
    for path, model in judged:
        by_pad.setdefault(model.pad, []).append(model)

    # Measure each driver's on-resistance
    pool = runner.Pool(jobs=jobs, stream=sys.stderr)
    drivers = [pad_named(name) for name in by_pad if pad_named(name).has_c2p]
    r_on_plan = {pad.name: r_on_runs(pad, corner, netlist, models_line, work / pad.name, ports[pad.name])
                 for pad in drivers}
    done = pool.run([run for runs in r_on_plan.values() for run in runs], "r_on")
    r_on = {pad.name: read_r_on(pad, corner, done[2 * k: 2 * k + 2]) for k, pad in enumerate(drivers)}

    # Run every pad's loads in one pool
    runs, plans = [], []
    for pad_name, models in by_pad.items():
        more_runs, more_plans = plan_playback(pad_name, models, corner, netlist, models_line, standin, work, entries,
                                              r_on.get(pad_name), ports[pad_name], unplayable)
        runs += more_runs
        plans += more_plans
    results = {result.run.name: result for result in pool.run(runs, "playback")}
    return measure_playback(plans, results, corner, unplayable, speed)


def playback_bench(root: Path, env, jobs: int, stream=sys.stdout) -> dict[str, float]:
    corner, judged, netlist, models_line, standin, work, ports = _setup(root, env, stream)
    findings = judge_playback(judged, corner, netlist, models_line, standin, work, jobs, root / playback.LOADS, ports)
    return _report(findings, PLAYBACK_FIGURES, stream)


def main(argv) -> int:
    benches = {"tables": tables_bench, "playback": playback_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: koibis judge tables|playback   (run by signoff as a [[bench]] command)", file=sys.stderr)
        return 2
    root = Path.cwd()
    jobs = int(os.environ.get("KOIBIS_JUDGE_JOBS", "2"))
    try:
        figures = benches[argv[0]](root, os.environ, jobs)
    except (JudgeError, runner.RunFailed, sweeps.MeasureError, ibis_read.IbisError, release.ReleaseError,
            playback.PlaybackError, aware_bench.BenchError, gate_aware.GateAwareError, OSError) as error:
        print(f"judge failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
