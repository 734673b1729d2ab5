"""Error budget of the output pads."""

from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import build, gate_aware, judge, kit, playback, runner, slices, sweeps, thresholds, variants
from .measure import MeasureError, crossing
from .model import COLUMNS
from .pads import pad as pad_named

# Train on loads of the locked kinds at other values, never on signoff/loads.toml
TRAINING_LOADS = (
    ("train_r_gnd_3ron", "r-to-ground", 3.0), ("train_r_gnd_5ron", "r-to-ground", 5.0),
    ("train_r_gnd_12ron", "r-to-ground", 12.0), ("train_r_vcc_3ron", "r-to-supply", 3.0),
    ("train_r_vcc_5ron", "r-to-supply", 5.0), ("train_r_vcc_12ron", "r-to-supply", 12.0),
)
TRAINING_C = (("train_c_2p", "lumped-c", None, 2e-12), ("train_c_10p", "lumped-c", None, 10e-12),
              ("train_rc_47_5p", "series-rc", 47.0, 5e-12))
# Force the stage's gates from the [Ramp]'s fixture of each edge
FORCED_FIXTURE = {"rise": "gnd", "fall": "vcc"}
REPORT = "reports/budget.md"
PRIORITY = 0
SOURCES = ("forced", "full-vt", "gate-sliced", "gate-aware")


def training_loads(r_on: float) -> list[playback.Load]:
    loads = [playback.Load(name, kind, r=ratio * r_on) for name, kind, ratio in TRAINING_LOADS]
    loads += [playback.Load(name, kind, r=r, c=c) for name, kind, r, c in TRAINING_C]
    return loads


def driver_pads(names) -> list[str]:
    return [name for name in names if pad_named(name).has_c2p]


def typ_only(data):
    """The typ runs in every column, because the budget plays typ alone and writes no file."""
    return {column: data for column in COLUMNS}


def forced_gates(gates) -> str:
    """Sources that force ngate and pgate along the waveforms of a fixture run."""
    time_points, ngate, pgate = gates
    lines = []
    for name, wave in (("ngate", ngate), ("pgate", pgate)):
        pairs = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(time_points, wave, strict=True))
        lines.append(runner.wrap(f"v{name} {name} 0 pwl({pairs})"))
    return "\n".join(lines)


@dataclass
class PadBudget:
    """What the budget measures on one pad at typ."""

    pad: str
    r_on: float | None = None
    choice: slices.SliceChoice | None = None
    choice_scores: list = field(default_factory=list)  # (choice label, worst delay %, worst edge %) a candidate
    rows: list = field(default_factory=list)  # one dict a locked load and edge
    stiff: list = field(default_factory=list)  # one dict an edge of the stiff line, the driver off
    spread: dict = field(default_factory=dict)  # edge -> the active gate at one time on each load
    c_comp: dict = field(default_factory=dict)  # rule -> column -> F


class Budget:
    """The budget's runs of every driver pad in one flow."""

    def __init__(self, root: Path, pads, build_dir: Path, flow: runner.Flow):
        self.root, self.flow = root, flow
        self.build_dir, self.corners, self.grid, self.netlist, self.standin = build.prepare(build_dir)
        self.work = self.build_dir / "budget"
        self.ports = judge.pad_ports(kit.netlist_path().read_text(), list(pads))
        self.entries = playback.read_loads(root / playback.LOADS)
        self.results: dict[str, PadBudget] = {}
        self.typ = self.corners["typ"]
        self.models_line = kit.corner_models(self.typ)
        for name in pads:
            self.start(pad_named(name))

    def start(self, pad) -> None:
        found = self.results[pad.name] = PadBudget(pad.name)
        text = self.netlist.read_text()
        stage = slices.stage_of(text, pad, self.netlist)
        stage_file = slices.write_stage(stage, self.build_dir / "kit")
        drivers = gate_aware.gate_drivers(text, pad)
        aware = (drivers, gate_aware.write_drivers(drivers, self.netlist, self.build_dir / "kit", pad))
        folder = self.work / pad.name

        # Characterise at typ, and take C_comp at min and max too
        runs = build.plan_runs(pad, self.typ, self.grid, self.netlist, self.standin, folder, (stage, stage_file),
                               aware)
        ccomp = {column: ([sweeps.ccomp_run(pad, corner, state, self.netlist, folder / "ccomp" / column)
                           for state in sweeps.ccomp_states(pad)],
                          slices.stage_ccomp_run(pad, corner, stage, stage_file, folder / "ccomp" / column))
                 for column, corner in self.corners.items() if column != "typ"}
        more = [run for pad_runs, stage_run in ccomp.values() for run in (*pad_runs, stage_run)]
        r_on = judge.r_on_runs(pad, self.typ, kit.netlist_path(), self.models_line, folder / "r_on",
                               self.ports[pad.name])

        def characterised(results):
            named = {result.run.name: result for result in results}
            found.r_on = judge.read_r_on(pad, self.typ, [named[run.name] for run in r_on])
            mine = [named[run.name] for run in runs]
            coarse = [result for result in mine if result.run.name.endswith("/thresholds_coarse")]
            if not coarse:
                return self._read(pad, found, mine, (stage, stage_file), ccomp, named)
            refine = thresholds.refine_runs(pad, self.typ, self.netlist, folder / "runs" / pad.name / "typ", coarse)
            self.flow.group(refine, then=lambda fine: self._read(pad, found, mine + fine, (stage, stage_file), ccomp,
                                                                 named), label="budget", priority=PRIORITY)

        self.flow.group(runs + more + r_on, then=characterised, label="budget", priority=PRIORITY)

    def _read(self, pad, found, results, stage, ccomp, named) -> None:
        data = build.read_results(pad, self.typ, self.grid, results, stage, aware=True)
        if data.failures:
            raise judge.JudgeError(f"{pad.name}: the budget's typ runs failed: {'; '.join(data.failures)}")

        # Take C_comp of each rule at each corner, typ's from the characterisation: the whole pad's (the mean of low
        # and high on an Output pad) and the stage's with its gates held
        found.c_comp = {"pad": {"typ": data.c_comp}, "stage": {"typ": data.stage_c_comp}}
        for column, (pad_runs, stage_run) in ccomp.items():
            values = [sweeps.read_ccomp(named[run.name]) for run in pad_runs]
            found.c_comp["pad"][column] = sum(values) / len(values)
            found.c_comp["stage"][column] = sweeps.read_ccomp(named[stage_run.name])
        found.c_comp = {rule: {column: values[column] for column in COLUMNS} for rule, values in found.c_comp.items()}
        self._train(pad, found, typ_only(data), stage)

    # Choose the slices on the training loads

    def _train(self, pad, found: PadBudget, data, stage) -> None:
        loads = [playback.Load("reference", "reference", r=50.0)] + training_loads(found.r_on)
        models = {}
        for count in slices.SLICE_COUNTS:
            for rule in slices.C_COMP_RULES:
                for terminal in ("gnd", "vcc"):
                    choice = slices.SliceChoice(count, terminal, terminal, rule)
                    models[(count, rule, terminal)] = self._model(pad, data, choice)
        for model in models.values():
            playback.refuse_seen_loads(loads, model)
        runs, plans = self._edges(pad, found, loads, models, "train")

        def trained(results):
            edges = self._measure(plans, results)
            found.choice, found.choice_scores = choose(edges, loads)
            self._locked(pad, found, data, stage)

        self.flow.group(runs, then=trained, label="budget", priority=PRIORITY)

    def _model(self, pad, data, choice):
        try:
            return variants.build_model(pad, variants.VARIANTS["gate-sliced"], self.grid, data, (), choice)
        except variants.BuildError as error:
            raise judge.JudgeError(f"budget: {error}") from None

    def _edges(self, pad, found, loads, models: dict, stage_name: str, netlist_probes: str = "v(pad)",
               forced=None):
        """Netlist runs and each model's playback on every load and edge; forced adds the stage's forced runs."""
        runs, plans = [], []
        held = judge.control_lines(self.ports[pad.name], "edge", self.typ.vdd)
        folder = self.work / pad.name / stage_name
        switched = {(key, edge): playback.switching(model, "typ", edge) for key, model in models.items()
                    for edge in ("rise", "fall")}
        for load in loads:
            step_stop = playback.window(pad, load, found.r_on)
            for edge in ("rise", "fall"):
                name = f"{pad.name}/typ/{stage_name}_netlist_{load.name}_{edge}"
                runs.append(playback.netlist_run(pad, self.typ, load, edge, kit.netlist_path(), self.standin,
                                                 folder / f"netlist_{load.name}_{edge}", name, self.models_line,
                                                 step_stop, held, netlist_probes))
                plans.append((name, load, edge, "netlist", step_stop, 4 if netlist_probes != "v(pad)" else 2))
                if forced is not None:
                    stage, stage_file, gates = forced
                    name = f"{pad.name}/typ/{stage_name}_forced_{load.name}_{edge}"
                    runs.append(sweeps.edge_run(pad, self.typ, edge, load.lines(self.typ.vcc, self.typ.vcc / 2),
                                                stage_file, self.standin, folder / f"forced_{load.name}_{edge}", name,
                                                self.models_line, step_stop, forced_gates(gates[edge]),
                                                instance=(stage.ports, slices.STAGE)))
                    plans.append((name, load, edge, "forced", step_stop, 2))
                for key, model in models.items():
                    label = "-".join(str(part) for part in key) if isinstance(key, tuple) else key
                    name = f"{pad.name}/typ/{stage_name}_{label}_{load.name}_{edge}"
                    runs.append(playback.model_run(model, "typ", load, edge, folder / f"{label}_{load.name}_{edge}",
                                                   name, step_stop, switched[(key, edge)]))
                    plans.append((name, load, edge, key, step_stop, 2))
        return runs, plans

    def _measure(self, plans, results) -> dict:
        """(load, edge, source) -> Edge, with source "netlist", "forced" or a model's key."""
        by_name = {result.run.name: result for result in results}
        failed = [f"{name}: {by_name[name].failure}" for name, *_ in plans if not by_name[name].ok]
        if failed:
            raise judge.JudgeError("budget runs failed: " + "; ".join(failed))
        edges = {}
        for name, load, edge, source, (_, stop), columns in plans:
            try:
                edges[(load.name, edge, source)] = playback.read_edge(by_name[name], stop, self.typ.vmeas, load,
                                                                     columns)
            except MeasureError as error:
                raise judge.JudgeError(f"{name}: {error}") from None
        return edges

    # Measure the budget on the locked loads

    def _locked(self, pad, found: PadBudget, data, stage) -> None:
        loads = [playback.Load("reference", "reference", r=50.0)] + playback.driver_loads(self.entries, found.r_on)
        models = {"full-vt": _built(pad, self.grid, data, "full-vt"),
                  "gate-sliced": self._model(pad, data, found.choice),
                  "gate-aware": _built(pad, self.grid, data, "gate-aware")}
        for model in models.values():
            playback.refuse_seen_loads(loads, model)
        gates = {edge: data["typ"].gates[(edge, terminal)] for edge, terminal in FORCED_FIXTURE.items()}
        runs, plans = self._edges(pad, found, loads, models, "locked", sweeps.GATE_PROBES, (*stage, gates))
        stiff = playback.stiff_lines(self.entries) if pad.has_enable else []
        more_runs, more_plans = self._stiff(pad, stiff, models, stage)

        def measured(results):
            edges = self._measure(plans, results)
            found.rows = budget_rows(edges, loads, self.typ.vcc)
            found.spread = gate_spread(results, plans, gates, self.typ.vcc)
            found.stiff = stiff_rows(self._measure(more_plans, results), stiff, self.typ.vcc)
            print(f"[budget] {pad.name}: {found.choice.label()}", file=sys.stderr, flush=True)

        self.flow.group(runs + more_runs, then=measured, label="budget", priority=PRIORITY)

    def _stiff(self, pad, loads, models: dict, stage):
        """The stiff line with the driver off: the netlist, the stage with both gates held off by ideal sources,
        and each model held off."""
        runs, plans = [], []
        if not loads:
            return runs, plans
        stage_cut, stage_file = stage
        folder = self.work / pad.name / "stiff"
        held = {"netlist": judge.control_lines(self.ports[pad.name], "off", self.typ.vdd),
                "forced": f"vngate ngate 0 0\nvpgate pgate 0 {self.typ.vcc:g}"}
        for load in loads:
            step_stop = playback.window(pad, load, 0.0)
            for edge in ("rise", "fall"):
                for source in ("netlist", "forced"):
                    name = f"{pad.name}/typ/stiff_{source}_{load.name}_{edge}"
                    instance = (stage_cut.ports, slices.STAGE) if source == "forced" else None
                    runs.append(playback.netlist_run(pad, self.typ, load, edge,
                                                     stage_file if source == "forced" else kit.netlist_path(),
                                                     self.standin, folder / f"{source}_{load.name}_{edge}", name,
                                                     self.models_line, step_stop, held[source], instance=instance))
                    plans.append((name, load, edge, source, step_stop, 2))
                for key, model in models.items():
                    name = f"{pad.name}/typ/stiff_{key}_{load.name}_{edge}"
                    runs.append(playback.model_run(model, "typ", load, edge, folder / f"{key}_{load.name}_{edge}",
                                                   name, step_stop))
                    plans.append((name, load, edge, key, step_stop, 2))
        return runs, plans


def stiff_rows(edges, loads, vcc: float) -> list[dict]:
    """Overshoot of the stiff line with the driver off: the netlist's, and each source's error in % of Vcc."""
    rows = []
    for load in loads:
        for edge in ("rise", "fall"):
            netlist = edges[(load.name, edge, "netlist")]
            row = {"load": load.name, "edge": edge, "netlist_overshoot_v": netlist.overshoot}
            for source in SOURCES:
                played = edges[(load.name, edge, source)]
                row[source] = {"overshoot_v": played.overshoot,
                               "overshoot_err_pct": abs(played.overshoot - netlist.overshoot) / vcc * 100}
            rows.append(row)
    return rows


def _built(pad, grid, data, name):
    try:
        return variants.build_model(pad, variants.VARIANTS[name], grid, data)
    except variants.BuildError as error:
        raise judge.JudgeError(f"budget: {error}") from None


def flight_error(edges, load: str, edge: str, source) -> tuple[float, float]:
    """(delay error %, 20-80 error %) of one source on one load, as the playback bench takes them."""
    errors = playback.compare(edges[(load, edge, "netlist")], edges[("reference", edge, "netlist")],
                              edges[(load, edge, source)], edges[("reference", edge, source)], 1.0)
    return errors.delay_pct, errors.edge_pct


def choose(edges, loads) -> tuple[slices.SliceChoice, list]:
    """The candidate whose worst delay error over the training loads is least, then its worst 20-80 error on the
    C loads, then the fewest slices; each edge takes the fixture terminal that serves it best."""
    scores, scored = [], []
    for count in slices.SLICE_COUNTS:
        for rule in slices.C_COMP_RULES:
            picked, worst_delay, worst_edge = {}, 0.0, 0.0
            for edge in ("rise", "fall"):
                options = []
                for terminal in ("gnd", "vcc"):
                    delay, c_edge = 0.0, 0.0
                    for load in loads:
                        if load.kind == "reference":
                            continue
                        d, e = flight_error(edges, load.name, edge, (count, rule, terminal))
                        delay = max(delay, d)
                        if load.kind in ("lumped-c", "series-rc"):
                            c_edge = max(c_edge, e)
                    options.append((delay, c_edge, terminal))
                delay, c_edge, terminal = min(options)
                picked[edge] = terminal
                worst_delay, worst_edge = max(worst_delay, delay), max(worst_edge, c_edge)
            choice = slices.SliceChoice(count, picked["rise"], picked["fall"], rule)
            scored.append((worst_delay, worst_edge, count, choice))
            scores.append((choice.label(), worst_delay, worst_edge))
    scored.sort(key=lambda entry: entry[:3])
    return scored[0][3], scores


def budget_rows(edges, loads, vcc: float) -> list[dict]:
    rows = []
    for load in loads:
        if load.kind == "reference":
            continue
        for edge in ("rise", "fall"):
            netlist = edges[(load.name, edge, "netlist")]
            reference = edges[("reference", edge, "netlist")]
            row = {"load": load.name, "edge": edge, "netlist_delay_s": netlist.delay,
                   "netlist_flight_s": netlist.delay - reference.delay, "netlist_t20_80_s": netlist.t20_80}
            for source in SOURCES:
                played, played_reference = edges[(load.name, edge, source)], edges[("reference", edge, source)]
                delay, edge_error = flight_error(edges, load.name, edge, source)
                row[source] = {"delay_s": played.delay, "flight_s": played.delay - played_reference.delay,
                               "t20_80_s": played.t20_80, "delay_err_pct": delay, "t20_80_err_pct": edge_error}
            rows.append(row)
    return rows


def gate_spread(results, plans, gates, vcc: float) -> dict:
    """The gate that turns on (pgate rising, ngate falling) on every locked load at the time it crosses half its
    swing on the fixture, so that the load's pull on the gate through the drain-gate capacitance is a number."""
    by_name = {result.run.name: result for result in results}
    spread = {}
    for edge, gate in (("rise", "pgate"), ("fall", "ngate")):
        fixture_time, ngate, pgate = gates[edge]
        wave = pgate if gate == "pgate" else ngate
        at = crossing(fixture_time, wave, vcc / 2, edge == "fall", sweeps.T0)
        values = {}
        for name, load, plan_edge, source, (_, stop), _ in plans:
            if source != "netlist" or plan_edge != edge or load.kind == "reference":
                continue
            data = sweeps.read_columns(by_name[name].output("wave.txt"), 4)
            column = 3 if gate == "pgate" else 2
            values[load.name] = float(np.interp(at, data[:, 0], data[:, column]))
        spread[edge] = {"gate": gate, "time_s": at, "volts": values,
                        "spread_v": max(values.values()) - min(values.values())}
    return spread


def run(root: Path, pads, build_dir: Path, jobs: int, stream=sys.stderr) -> int:
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    began = time.monotonic()
    drivers = driver_pads(pads)
    if not drivers:
        raise judge.JudgeError(f"no driver pad among {', '.join(pads)}: the budget slices output stages only")
    flow = runner.Flow(jobs=jobs, stream=stream)
    budget = Budget(root, drivers, build_dir, flow)
    summary = flow.wait()
    label = f"koibis budget run started {started}"

    # Record each pad's choice, keeping the other pads' entries
    path = Path(root) / slices.CHOICES
    kept = {}
    if path.is_file():
        runs = slices.read_choice_runs(path)
        kept = {name: (choice, runs[name]) for name, choice in slices.read_choices(path).items()}
    for name, found in budget.results.items():
        kept[name] = (found.choice, label)
    slices.write_choices(path, kept)

    # Write the results and the report
    results = {
        "started": started, "command": "koibis budget", "wall_s": time.monotonic() - began,
        "flow": {"runs": summary.runs, "failed": summary.failed, "core_s": summary.core_seconds,
                 "wall_s": summary.wall_seconds, "jobs": summary.jobs, "busy": summary.busy},
        "pads": {name: {"r_on": found.r_on, "choice": found.choice.label(),
                        "choice_key": [found.choice.slices, found.choice.rise, found.choice.fall, found.choice.c_comp],
                        "scores": found.choice_scores, "rows": found.rows, "spread": found.spread,
                        "stiff": found.stiff, "c_comp": found.c_comp}
                 for name, found in budget.results.items()},
    }
    folder = budget.work
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "budget.json").write_text(json.dumps(results, indent=1))
    (Path(root) / REPORT).write_text(render(results))
    print(f"[budget] {summary.core_seconds:.0f} core-s in {summary.wall_seconds:.0f} s wall "
          f"(budget 180 s on 8 cores); choices in {slices.CHOICES}, report in {REPORT}", file=stream)
    return 0


def _label(source: str) -> str:
    return "forced-gate" if source == "forced" else source


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def render(results: dict) -> str:
    """Text of reports/budget.md."""
    flow = results["flow"]
    lines = [
        "# Error budget of the output pads",
        "",
        f"Generated by `koibis budget` (koibis/budget.py) from its run started {results['started']}: "
        f"{flow['runs']} ngspice runs, {flow['core_s']:.0f} core-s in {flow['wall_s']:.0f} s wall on {flow['jobs']} "
        f"cores ({flow['busy'] * 100:.0f} % busy). Everything here is at typ.",
        "",
        "Each locked load and edge is run five ways. The netlist is the judge. The forced-gate run is the pad's own "
        "output stage (its gate drivers taken out) with both gates forced along the waveforms recorded on the "
        "[Ramp]'s fixture of that edge (50 ohm to GND rising, 50 ohm to Vcc falling). full-vt, gate-sliced and "
        "gate-aware are the playback of those variants. Delay errors are of the flight time, in % of the "
        "netlist's delay into the load, as the playback bench takes them. The forced-gate error is the share of the pad itself (its gates "
        "feel the load through the drain-gate capacitance), which no table of the gates' timing can follow. "
        "full-vt's error less that share is the share of the recipe.",
        "",
    ]
    for name, pad in results["pads"].items():
        lines += [f"## {name}", "", f"On-resistance {pad['r_on']:.1f} ohm. Gate slices chosen on the training "
                  f"loads: {pad['choice']}.", ""]
        lines += ["| load | edge | netlist delay (ps) | netlist flight (ps) | netlist 20-80 (ps) | "
                  + " | ".join(f"{_label(source)} delay error (%)" for source in SOURCES) + " | "
                  + " | ".join(f"{_label(source)} 20-80 error (%)" for source in SOURCES) + " |",
                  "|---|---|---|---|---|" + "---|" * (2 * len(SOURCES))]
        for row in pad["rows"]:
            lines.append(f"| {row['load']} | {row['edge']} | {_ps(row['netlist_delay_s'])} | "
                         f"{_ps(row['netlist_flight_s'])} | {_ps(row['netlist_t20_80_s'])} | "
                         + " | ".join(f"{row[source]['delay_err_pct']:.2f}" for source in SOURCES)
                         + " | "
                         + " | ".join(f"{row[source]['t20_80_err_pct']:.1f}" for source in SOURCES) + " |")
        if pad.get("stiff"):
            lines += ["", "The stiff line with the driver off: overshoot past the rail, the netlist's and each "
                      "source's error in % of Vcc. The forced-gate source here is the stage with both gates held off "
                      "by ideal sources.", "",
                      "| load | edge | netlist overshoot (mV) | "
                      + " | ".join(f"{_label(source)} error (%)" for source in SOURCES) + " |",
                      "|---|---|---|" + "---|" * len(SOURCES)]
            for row in pad["stiff"]:
                lines.append(f"| {row['load']} | {row['edge']} | {row['netlist_overshoot_v'] * 1e3:.1f} | "
                             + " | ".join(f"{row[source]['overshoot_err_pct']:.2f}" for source in SOURCES) + " |")
        lines += ["", "Candidates on the training loads (worst delay error over both edges, worst 20-80 error on "
                  "the C loads):", "", "| candidate | worst delay error (%) | worst 20-80 error, C loads (%) |",
                  "|---|---|---|"]
        lines += [f"| {label} | {delay:.2f} | {edge:.1f} |" for label, delay, edge in pad["scores"]]
        names = list(next(iter(pad["spread"].values()))["volts"])
        lines += ["", "The gate that turns on, on each locked load, at the time it crosses Vcc/2 on the fixture:", "",
                  "| edge | gate | time (ps) | " + " | ".join(names) + " | spread (V) |",
                  "|---|---|---|" + "---|" * (len(names) + 1)]
        for edge, entry in pad["spread"].items():
            lines.append(f"| {edge} | {entry['gate']} | {_ps(entry['time_s'])} | "
                         + " | ".join(f"{entry['volts'][name]:.3f}" for name in names)
                         + f" | {entry['spread_v']:.3f} |")
        lines += ["", "C_comp by corner (F), the whole pad's and the stage's with its gates held:", "",
                  "| rule | typ | min | max |", "|---|---|---|---|"]
        for rule, values in pad["c_comp"].items():
            lines.append(f"| {rule} | " + " | ".join(f"{values[column]:.4e}" for column in COLUMNS) + " |")
        lines.append("")
    return "\n".join(lines)
