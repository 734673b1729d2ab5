"""Study of every variant against the netlist."""

from __future__ import annotations

import json
import math
import subprocess
import sys
import time
from pathlib import Path

from . import (aware_bench, build, ibis_read, judge, kit, playback, release, report, runner, slices, sweeps, tables,
               variants)
from .ibis_format import c_comp_by_value
from .pads import pad as pad_named
from .model import COLUMNS, VCC_RELATIVE

# Design review R3 tests 6.55 V, which lies off the grid and above 2 Vcc of typ less one interval
R3_POINT = 6.55
R3_PAD = "sg13g2_IOPadInOut4mA"


def ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    return "ngspice (version not printed)"


# Limit of each kind of finding that gates the choice. edge_r is the stretch row and gates nothing.
# The study holds an [External Model]'s charge tables to their AC points as well, a bound of koibis's own that the
# signoff specification has no row for
CHARGE_FIGURE = "aware.charge_err_pct"
GATED = {"current": "tables.current_err_pct", "ramp": "tables.ramp_err_pct", "delay": "playback.delay_err_pct",
         "edge": "playback.edge_err_pct", "level": "playback.level_err_pct",
         "overshoot": "playback.overshoot_err_pct", "charge": CHARGE_FIGURE}


def worst_ratios(findings, limits: dict[str, float]) -> dict[tuple[str, str], tuple[float, dict]]:
    """Worst error over its limit for each (variant, pad), with the finding that gives it."""
    found = {}
    for finding in findings:
        figure = GATED.get(finding["kind"])
        if figure is None:
            continue
        ratio = finding["error"] / limits[figure]
        key = (finding["variant"], finding["pad"])
        if key not in found or ratio > found[key][0]:
            found[key] = (ratio, finding)
    return found


def choose_method(findings, limits, candidates, pads) -> tuple[str, str]:
    """Candidate that meets every bound on the most pads, then has the least worst error, and why."""
    ratios = worst_ratios(findings, limits)
    scored = []
    for variant in candidates:
        per_pad = [ratios.get((variant, pad)) for pad in pads]
        if any(entry is None for entry in per_pad):
            continue
        met = [pad for pad, (ratio, _) in zip(pads, per_pad) if ratio <= 1.0]
        worst_ratio, worst_finding = max(per_pad, key=lambda entry: entry[0])
        scored.append((-len(met), worst_ratio, variant, met, worst_finding))
    if not scored:
        raise judge.JudgeError("no candidate method was judged on every pad")
    scored.sort(key=lambda entry: (entry[0], entry[1]))
    parts = []
    for _, worst_ratio, variant, met, found in scored:
        parts.append(f"{variant} meets every bound on {', '.join(met) or 'no pad'}; its worst is {found['kind']} "
                     f"{found['error']:.2f} % ({found['pad']} {found['column']} {found['what']})")
    return scored[0][2], "; ".join(parts)


def unplayable_rows(unplayable, load_kinds: dict[str, str]) -> list[dict]:
    """Rows of infinite error for the figures that each unplayed load and edge would have given."""
    rows = []
    for variant, pad, column, where, why in unplayable:
        for kind in playback.load_figures(load_kinds.get(where.split()[0], "reference")):
            rows.append({"kind": kind, "pad": pad, "column": column, "what": where, "error": math.inf,
                         "where": f"{report.NOT_PLAYED}{why}", "variant": variant})
    return rows


# Queue the judge behind every pad's characterisation, and the stand-in's comparison last
JUDGE_PRIORITY = 1


class StudyJudge:
    """The judge of each pad's models at every corner, started in the study's flow as soon as they are written."""

    def __init__(self, root: Path, flow: runner.Flow, corners, build_dir: Path, ports: dict):
        self.root, self.flow, self.corners, self.ports = root, flow, corners, ports
        self.work = build_dir / "study" / "judge"
        self.standin = build_dir / "kit" / "diodes_standin.lib"
        self.entries = playback.read_loads(root / playback.LOADS)
        self.findings, self.samples, self.speed, self.unplayable = [], {}, {}, []
        self.models: dict[tuple[str, str], object] = {}  # (variant, pad) -> the model read back from its file

    def start(self, pad_name: str, written: dict, priority: int) -> None:
        judged = [(path, ibis_read.read(path)) for _, path in sorted(written.items())]
        self.models |= {(model.variant, model.pad): model for _, model in judged}
        if not judged:
            return
        for corner in self.corners.values():
            self._tables(judged, corner, priority)
            pad = pad_named(pad_name)
            if pad.has_c2p:
                judge.queue_r_on(self.flow, pad, corner, kit.netlist_path(), kit.corner_models(corner),
                                 self.work / corner.column / "playback" / pad_name, self.ports[pad_name],
                                 lambda r_on, corner=corner: self._playback(judged, corner, r_on, priority),
                                 priority=priority)
            else:
                self._playback(judged, corner, None, priority)

    def _tables(self, judged, corner, priority: int) -> None:
        runs, plans = judge.plan_tables(judged, corner, kit.netlist_path(), kit.corner_models(corner), self.standin,
                                        self.work / corner.column, self.ports)

        def measure(results):
            named = {result.run.name: result for result in results}
            self.findings.extend(judge.measure_tables(plans, named, corner, self.samples))

        self.flow.group(runs, then=measure, label="judge", priority=priority)

    def _playback(self, judged, corner, r_on, priority: int) -> None:
        pad_name = judged[0][1].pad
        models = [model for _, model in judged]
        runs, plans = judge.plan_playback(pad_name, models, corner, kit.netlist_path(), kit.corner_models(corner),
                                          self.standin, self.work / corner.column / "playback", self.entries, r_on,
                                          self.ports[pad_name], self.unplayable)

        def measure(results):
            named = {result.run.name: result for result in results}
            timing = {}
            self.findings.extend(judge.measure_playback(plans, named, corner, self.unplayable, timing))
            for (pad, variant), (netlist_s, model_s) in timing.items():
                self.speed[f"{pad} {variant} {corner.column}"] = {"netlist_core_s": netlist_s,
                                                                   "playback_core_s": model_s,
                                                                   "ratio": netlist_s / model_s}

        self.flow.group(runs, then=measure, label="playback", priority=priority)


def run(root: Path, pads, variant_names, build_dir: Path, jobs: int, stream=sys.stderr) -> int:
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    began = time.monotonic()
    build_dir, corners, grid, netlist, standin = build.prepare(build_dir)
    chosen = [variants.VARIANTS[name] for name in variant_names]
    choices = build.slice_choices(root, chosen)
    ports = judge.pad_ports(kit.netlist_path().read_text(), list(pads))

    # Build, judge and compare the stand-in in one flow, each pad's judge starting once its files are written
    flow = runner.Flow(jobs=jobs, stream=stream)
    made = build.BuildReport()
    judging = StudyJudge(root, flow, corners, build_dir, ports)

    # Start the pads whose judge takes longest first: slow edges, then clamps and drivers to judge
    def cost(name):
        pad = pad_named(name)
        return (-pad.edge, -pad.has_clamps, -pad.has_c2p)

    for name in sorted(pads, key=cost):
        build.PadBuild(pad_named(name), corners, grid, netlist, standin, build_dir, chosen, release.COMMAND, made,
                       built=lambda written, name=name: judging.start(name, written, JUDGE_PRIORITY),
                       choices=choices).start(flow)
    standin_effect = {}
    standin_difference(pads, corners["typ"], build_dir, flow, standin_effect)
    summary = flow.wait()
    build.print_seconds(made, stream)
    for failure in made.failures:
        print(f"failed: {failure}", file=stream)
    for line in made.left_out:
        print(f"no model: {line}", file=stream)
    points = {}
    for column, corner in corners.items():
        points.update(_r3_points(judging.models, column, corner.vcc, judging.samples))

    # Count a model that could not be played back on a load as a miss of every playback figure there
    load_kinds = {entry["name"]: entry["kind"] for entry in judging.entries}
    rows = [finding.__dict__ for finding in judging.findings] + unplayable_rows(judging.unplayable, load_kinds)

    # Choose and release the method
    limits = report.spec_limits(root) | {CHARGE_FIGURE: aware_bench.CHARGE_LIMIT}
    candidates = [name for name in variants.CANDIDATES if name in variant_names]
    if candidates:
        method, why = choose_method(rows, limits, candidates, list(pads))
        release.write_method(root, method, f"chosen by the study run started {started}: {why}")
        print(f"[study] chosen method: {method}: {why}", file=stream)
    written = release.release(root, build_dir, update=True)
    print(f"[release] {len(written)} file(s) to ibis/ and {build_dir / 'release'}", file=stream)

    # Write the results and the reports
    results = {
        "standin_difference": standin_effect,
        "started": started,
        "command": "koibis study " + " ".join(sys.argv[2:]) if sys.argv[1:2] == ["study"] else "koibis study",
        "ngspice": ngspice_version(),
        "pads": list(pads),
        "variants": list(variant_names),
        "method": release.chosen_method(root),
        "method_why": why if candidates else "no candidate among the variants studied",
        "released": [path.name for path in written],
        "failures": made.failures,
        "left_out": made.left_out,
        "characterisation_core_s": {f"{pad} {column}": seconds for (pad, column), seconds in made.seconds.items()},
        "flow": {"runs": summary.runs, "failed": summary.failed, "core_s": summary.core_seconds,
                 "wall_s": summary.wall_seconds, "jobs": summary.jobs, "busy": summary.busy,
                 "core_s_by_stage": summary.core_seconds_by_label},
        **model_facts(judging.models),
        "slice_choices": slice_facts(root, choices, judging.models),
        "study_wall_s": time.monotonic() - began,
        "playback_speed": judging.speed,
        "unplayable": [list(entry) for entry in judging.unplayable],
        "findings": rows,
        "r3_points": points,
    }
    folder = build_dir / "study"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.json").write_text(json.dumps(results, indent=1))
    report.write_reports(root, build_dir)
    return 1 if made.left_out else 0


def slice_facts(root: Path, choices: dict, models) -> dict:
    """Each pad's gate slices as koibis budget chose them, with the run that chose them and the C_comp they give."""
    if not choices:
        return {}
    runs = slices.read_choice_runs(Path(root) / slices.CHOICES)
    found = {}
    for pad, choice in sorted(choices.items()):
        model = models.get(("gate-sliced", pad))
        found[pad] = {"choice": choice.label(), "run": runs[pad],
                      "slices": None if model is None else len(model.schedule),
                      "c_comp_f": None if model is None else dict(model.c_comp)}
    return found


def model_facts(models) -> dict:
    """Each pad's C_comp by corner and by value, and its Vinl and Vinh by corner, from the pad's first model."""
    c_comp, thresholds = {}, {}
    for (_, pad), model in sorted(models.items()):
        if pad in c_comp:
            continue
        c_comp[pad] = {"by_corner_f": dict(model.c_comp), "by_value_f": dict(zip(COLUMNS, c_comp_by_value(model.c_comp)))}
        if model.thresholds:
            thresholds[pad] = {column: None if pair is None else list(pair) for column, pair in model.thresholds.items()}
    return {"c_comp": c_comp, "thresholds": thresholds}


def _r3_points(models, column, vcc, samples) -> dict:
    """Low-state sum of each variant on R3_PAD at R3_POINT against the netlist."""
    found = {}
    for (_, pad), model in sorted(models.items()):
        if pad != R3_PAD:
            continue
        key = (model.variant, model.pad, column, "low")
        if key not in samples:
            continue
        vpad, ipad = samples[key]
        index = min(range(len(vpad)), key=lambda k: abs(vpad[k] - R3_POINT))
        if abs(vpad[index] - R3_POINT) > 1e-6:
            continue
        main, parts = judge.states_of(model)["low"]
        value = judge.model_current(parts, column, vcc, R3_POINT)
        peak = max(abs(i) for i in main.columns[column])
        found[f"{model.variant} {column}"] = {
            "model_a": value, "netlist_a": float(ipad[index]), "pulldown_peak_a": peak,
            "error_pct": abs(value - float(ipad[index])) / peak * 100.0,
            "parts_a": _parts_at(parts, column, vcc, R3_POINT),
        }
    return found


def _parts_at(parts, column: str, vcc: float, vpad: float) -> dict[str, float]:
    """Each table's current at a pad voltage, slices of one device summed under their table's name."""
    found = {}
    for table in parts:
        at = vcc - vpad if table.name in VCC_RELATIVE else vpad
        found[table.name] = found.get(table.name, 0.0) + tables.interpolate(table.voltage, table.columns[column], at)
    return found


def standin_difference(pads, corner, build_dir: Path, flow: runner.Flow, found: dict) -> None:
    """Largest DC difference that the darea stand-in makes in each driver state at typ, into found, in the flow."""
    standin = build_dir / "kit" / "diodes_standin.lib"
    kit_lines = kit.corner_models(corner)
    runs, keys = [], []
    for name in pads:
        pad = pad_named(name)
        for state in _driver_states(pad):
            for label, models in (("kit", kit_lines), ("standin", f".include {standin}\n{kit_lines}")):
                run = sweeps.dc_sweep_run(pad, corner, state, (0.0, corner.vcc, sweeps.FINE_STEP), kit.netlist_path(),
                                          build_dir / "study" / "standin" / name / f"{state}_{label}",
                                          f"{name}/{corner.column}/standin_{state}_{label}", models)
                if label == "standin":
                    run.redefinitions = runner.STANDIN_NAMES
                runs.append(run)
                keys.append((name, state, label))

    def compare(results):
        curves = {key: sweeps.read_columns(result.output("sweep.txt"), 2)[:, 1] for key, result in zip(keys, results)}
        for name, state, label in keys:
            if label != "kit":
                continue
            kit_curve, standin_curve = curves[(name, state, "kit")], curves[(name, state, "standin")]
            peak = max(abs(kit_curve))
            found[f"{name} {state}"] = {"max_diff_a": float(max(abs(kit_curve - standin_curve))),
                                        "peak_a": float(peak),
                                        "max_diff_pct": float(max(abs(kit_curve - standin_curve)) / peak * 100.0)}

    # Queue these last, so that they fill the cores while the judge's last runs finish
    flow.group(runs, then=compare, label="stand-in", priority=JUDGE_PRIORITY + 1)


def _driver_states(pad) -> list[str]:
    """Enabled states only, because the off state's current over 0..Vcc is leakage with no peak to divide by."""
    return [state for state in pad.states if state != "off"]
