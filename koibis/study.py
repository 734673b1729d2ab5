"""Study of every variant against the netlist."""

from __future__ import annotations

import json
import math
import subprocess
import sys
import time
from pathlib import Path

from . import build, ibis_read, judge, kit, playback, release, report, runner, sweeps, tables, variants
from .pads import pad as pad_named
from .model import VCC_RELATIVE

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
GATED = {"current": "tables.current_err_pct", "ramp": "tables.ramp_err_pct", "delay": "playback.delay_err_pct",
         "edge": "playback.edge_err_pct", "level": "playback.level_err_pct",
         "overshoot": "playback.overshoot_err_pct"}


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


def run(root: Path, pads, variant_names, build_dir: Path, jobs: int, stream=sys.stderr) -> int:
    # Build every variant
    build_dir = Path(build_dir).resolve()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    made = build.build(pads, variant_names, build_dir, jobs, release.COMMAND, stream)
    for failure in made.failures:
        print(f"failed: {failure}", file=stream)
    for line in made.left_out:
        print(f"no model: {line}", file=stream)

    # Judge every model at each corner
    corners = kit.corners()
    work = build_dir / "study" / "judge"
    standin = build_dir / "kit" / "diodes_standin.lib"
    findings, points, speed, unplayable = [], {}, {}, []
    judged = [(path, ibis_read.read(path)) for (variant, pad), path in sorted(made.models.items())]
    for column, corner in corners.items():
        models_line = "\n".join([*kit.model_lines(corner.process), f".temp {corner.temp:g}"])
        samples, timing = {}, {}
        findings += judge.judge_tables(judged, corner, kit.netlist_path(), models_line, standin, work / column, jobs,
                                       samples=samples)
        findings += judge.judge_playback(judged, corner, kit.netlist_path(), models_line, standin,
                                         work / column / "playback", jobs, root / playback.LOADS, timing, unplayable)
        points.update(_r3_points(judged, column, corner.vcc, samples))
        for (pad, variant), (netlist_s, model_s) in timing.items():
            speed[f"{pad} {variant} {column}"] = {"netlist_core_s": netlist_s, "playback_core_s": model_s,
                                                  "ratio": netlist_s / model_s}

    # Count a model that could not be played back on a load as a miss of every playback figure there
    load_kinds = {entry["name"]: entry["kind"] for entry in playback.read_loads(root / playback.LOADS)}
    load_kinds |= {name: "open-line" for name, _, _ in playback.LINE_LOADS}
    rows = [finding.__dict__ for finding in findings] + unplayable_rows(unplayable, load_kinds)

    # Choose and release the method
    limits = report.spec_limits(root)
    candidates = [name for name in variants.CANDIDATES if name in variant_names]
    if candidates:
        method, why = choose_method(rows, limits, candidates, list(pads))
        release.write_method(root, method, f"chosen by the study run started {started}: {why}")
        print(f"[study] chosen method: {method}: {why}", file=stream)
    written = release.release(root, build_dir, update=True)
    print(f"[release] {len(written)} file(s) to ibis/ and {build_dir / 'release'}", file=stream)

    # Write the results and the reports
    standin_effect = standin_difference(pads, corners["typ"], build_dir, jobs)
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
        "playback_speed": speed,
        "unplayable": [list(entry) for entry in unplayable],
        "findings": rows,
        "r3_points": points,
    }
    folder = build_dir / "study"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.json").write_text(json.dumps(results, indent=1))
    report.write_reports(root, build_dir)
    return 1 if made.left_out else 0


def _r3_points(judged, column, vcc, samples) -> dict:
    """Low-state sum of each variant on R3_PAD at R3_POINT against the netlist."""
    found = {}
    for path, model in judged:
        key = (model.variant, model.pad, column, "low")
        if model.pad != R3_PAD or key not in samples:
            continue
        vpad, ipad = samples[key]
        index = min(range(len(vpad)), key=lambda k: abs(vpad[k] - R3_POINT))
        if abs(vpad[index] - R3_POINT) > 1e-6:
            continue
        names = judge.states_of(model)["low"][1]
        value = judge.model_current(model, names, column, vcc, R3_POINT)
        pulldown = model.table("Pulldown")
        peak = max(abs(i) for i in pulldown.columns[column])
        found[f"{model.variant} {column}"] = {
            "model_a": value, "netlist_a": float(ipad[index]), "pulldown_peak_a": peak,
            "error_pct": abs(value - float(ipad[index])) / peak * 100.0,
            "parts_a": {name: tables.interpolate(model.table(name).voltage, model.table(name).columns[column],
                                                 vcc - R3_POINT if name in VCC_RELATIVE else R3_POINT)
                        for name in names},
        }
    return found


def standin_difference(pads, corner, build_dir: Path, jobs: int) -> dict:
    """Largest DC difference that the darea stand-in makes in each driver state at typ."""
    standin = build_dir / "kit" / "diodes_standin.lib"
    kit_lines = "\n".join([*kit.model_lines(corner.process), f".temp {corner.temp:g}"])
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
    results = runner.Pool(jobs=jobs).run(runs, "stand-in")
    curves = {}
    for key, result in zip(keys, results):
        curves[key] = sweeps.read_columns(result.output("sweep.txt"), 2)[:, 1]
    found = {}
    for name in pads:
        for state in _driver_states(pad_named(name)):
            kit_curve, standin_curve = curves[(name, state, "kit")], curves[(name, state, "standin")]
            peak = max(abs(kit_curve))
            found[f"{name} {state}"] = {"max_diff_a": float(max(abs(kit_curve - standin_curve))),
                                        "peak_a": float(peak),
                                        "max_diff_pct": float(max(abs(kit_curve - standin_curve)) / peak * 100.0)}
    return found


def _driver_states(pad) -> list[str]:
    """Enabled states only, because the off state's current over 0..Vcc is leakage with no peak to divide by."""
    return [state for state in pad.states if state != "off"]
