"""The koibis build command."""

from __future__ import annotations

import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import gate_aware, ibis_write, kit, runner, slices, sweeps, thresholds, variants
from .model import COLUMNS
from .pads import Pad, pad as pad_named


@dataclass
class BuildReport:
    models: dict[tuple[str, str], Path] = field(default_factory=dict)  # (variant, pad) -> file
    failures: list[str] = field(default_factory=list)  # run or measurement failures, by name
    left_out: list[str] = field(default_factory=list)  # pads with no model, and why
    seconds: dict[tuple[str, str], float] = field(default_factory=dict)  # (pad, column) -> core-s


def kit_copies(build: Path) -> tuple[Path, Path]:
    """Copy the kit's netlist into build/kit/ and make the darea stand-in there, for every run to read."""
    folder = build / "kit"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "sg13g2_io.spi"
    shutil.copyfile(kit.netlist_path(), netlist)
    standin = folder / "diodes_standin.lib"
    standin.write_text(kit.standin_diodes())
    return netlist, standin


def plan_runs(pad: Pad, corner, grid, netlist: Path, standin: Path, build: Path,
              stage: tuple | None = None, aware: tuple | None = None, sliced: bool = True) -> list[runner.Run]:
    """Every run of one pad at one corner. stage, as (slices.Stage, its file), adds the gate-sliced variant's
    surfaces and stage C_comp where sliced; aware, as (the gate drivers, their file), with stage adds the gate-aware
    variant's runs."""
    folder = build / "runs" / pad.name / corner.column
    runs = [sweeps.dc_run(pad, corner, state, axis, grid, netlist, folder) for state, axis in variants.sweep_plan(pad)]
    aware = aware if pad.has_c2p and stage is not None else None
    if pad.has_c2p:
        # Run each edge into 50 ohm to GND and to Vcc. The [Ramp] takes one of each, the V-t waveforms all four.
        probes = None if aware is None else f"{sweeps.GATE_PROBES} {gate_aware.driver_probes(aware[0])}"
        runs += [sweeps.ramp_run(pad, corner, edge, netlist, standin, folder, terminal=terminal, probes=probes)
                 for edge in ("rise", "fall") for terminal in ("gnd", "vcc")]
    runs += [sweeps.ccomp_run(pad, corner, state, netlist, folder) for state in sweeps.ccomp_states(pad)]
    if "p2c" in pad.ports:
        runs += thresholds.threshold_runs(pad, corner, netlist, folder)
    if stage is not None and pad.has_c2p and sliced:
        runs += [slices.surface_run(pad, corner, gate, *stage, grid, folder) for gate in slices.GATES]
        runs.append(slices.stage_ccomp_run(pad, corner, *stage, folder))
    if aware is not None:
        runs += gate_aware.plan(pad, corner, stage[0], stage[1], aware[1], folder)
    return runs


def read_results(pad: Pad, corner, grid, results: list[runner.Result], stage=None,
                 aware: bool = False, sliced: bool = True) -> variants.CornerData:
    """What the runs of one pad and corner gave. A failed run or measurement leaves None and a named failure."""
    data = variants.CornerData(corner)
    by_name = {result.run.name.rsplit("/", 1)[1]: result for result in results}
    _, stop = sweeps.transient_counts(pad)
    aware = aware and stage is not None and pad.has_c2p
    columns = 6 if aware else 4

    def attempt(name, read):
        result = by_name[name]
        try:
            return read(result)
        except (runner.RunFailed, sweeps.MeasureError, slices.SliceError, gate_aware.GateAwareError) as error:
            data.failures.append(f"{result.run.name}: {error}")
            return None

    # Read the DC sweeps
    for state, axis in variants.sweep_plan(pad):
        data.sweeps[(state, axis)] = attempt(f"dc_{state}_{axis}",
                                             lambda r, s=state, a=axis: sweeps.parse_dc(r, s, a, grid, corner.vcc))

    # Read the edges and their [Ramp] entries
    if pad.has_c2p:
        for edge in ("rise", "fall"):
            for terminal in ("gnd", "vcc"):
                name = sweeps.fixture_name(edge, terminal)
                data.waves[(edge, terminal)] = attempt(name, lambda r: sweeps.read_wave(r, stop, columns))
                if stage is not None:
                    data.gates[(edge, terminal)] = attempt(name, lambda r: sweeps.read_gates(r, stop, columns))
            wave = data.waves[(edge, sweeps.RAMP_TERMINAL[edge])]
            data.ramp[edge] = None if wave is None else attempt(f"ramp_{edge}", lambda r, w=wave: sweeps.ramp_entry(*w))

    # Read C_comp, the mean of the low and high states on Output pads
    states = sweeps.ccomp_states(pad)
    values = [attempt(f"ccomp_{state}", sweeps.read_ccomp) for state in states]
    data.c_comp = None if any(value is None for value in values) else sum(values) / len(values)

    # Read the stage's surfaces and C_comp
    if stage is not None and pad.has_c2p:
        data.stage_cells = dict(stage[0].cells)
        if sliced:
            for gate in slices.GATES:
                data.surfaces[gate] = attempt(f"surface_{gate}",
                                              lambda r, g=gate: slices.read_surface(r, g, grid, corner.vcc))
            data.stage_c_comp = attempt("ccomp_stage", sweeps.read_ccomp)

    # Read the gate-aware variant's runs and each [Ramp] fixture's lvld_n
    if aware:
        for name, read in gate_aware.readers(corner.vcc).items():
            data.aware[name] = attempt(name, read)
        for edge in ("rise", "fall"):
            data.lvld[edge] = attempt(sweeps.fixture_name(edge, sweeps.RAMP_TERMINAL[edge]),
                                      lambda r: gate_aware.read_lvld(r, stop))

    # Read Vinl and Vinh from the coarse and fine threshold sweeps
    if "p2c" in pad.ports:
        if "thresholds_fine" in by_name:
            data.thresholds = attempt("thresholds_fine", lambda fine: thresholds.read_thresholds(
                pad, corner, [by_name["thresholds_coarse"], fine]))
        else:
            data.failures.append(f"{pad.name}/{corner.column}/thresholds_fine: not run, since the coarse "
                                 "threshold sweeps gave no crossing")
    return data


class PadBuild:
    """One pad's characterisation at every corner and its models, as groups of a runner.Flow."""

    def __init__(self, pad: Pad, corners, grid, netlist: Path, standin: Path, build_dir: Path, chosen, command: str,
                 report: BuildReport, built=None, choices: dict | None = None):
        self.pad, self.corners, self.grid = pad, corners, grid
        self.netlist, self.standin, self.build_dir = netlist, standin, build_dir
        self.chosen, self.command, self.report = chosen, command, report
        self.built = built  # called with the pad's {variant: path} once its files are written
        self.choices = choices or {}  # pad -> slices.SliceChoice, for the gate-sliced variant
        self.results: dict[str, list[runner.Result]] = {}
        self.stage = None
        self.aware = None

    def start(self, flow: runner.Flow, priority: int = 0) -> None:
        # Cut the output stage out of the netlist copy where a chosen variant slices or tabulates it
        if any(variant.sliced or variant.aware for variant in self.chosen) and self.pad.has_c2p:
            text = self.netlist.read_text()
            stage = slices.stage_of(text, self.pad, self.netlist)
            self.stage = (stage, slices.write_stage(stage, self.build_dir / "kit"))
            if any(variant.aware for variant in self.chosen):
                drivers = gate_aware.gate_drivers(text, self.pad)
                self.aware = (drivers, gate_aware.write_drivers(drivers, self.netlist, self.build_dir / "kit",
                                                                self.pad))
        self.sliced = any(variant.sliced for variant in self.chosen)
        runs = [run for column, corner in self.corners.items()
                for run in plan_runs(self.pad, corner, self.grid, self.netlist, self.standin, self.build_dir,
                                     self.stage, self.aware, self.sliced)]
        self.flow, self.priority = flow, priority
        flow.group(runs, then=self._characterised, label="characterise", priority=priority)

    def _characterised(self, results: list[runner.Result]) -> None:
        for result in results:
            column = result.run.name.split("/")[1]
            self.results.setdefault(column, []).append(result)

        # Place the fine threshold sweeps by the coarse ones
        refine = []
        for column, corner in self.corners.items():
            coarse = [result for result in self.results[column] if result.run.name.endswith("/thresholds_coarse")]
            if not coarse:
                continue
            try:
                refine += thresholds.refine_runs(self.pad, corner, self.netlist,
                                                 self.build_dir / "runs" / self.pad.name / column, coarse)
            except (runner.RunFailed, sweeps.MeasureError) as error:
                self.report.failures.append(f"{coarse[0].run.name}: {error}")
        if refine:
            self.flow.group(refine, then=self._refined, label="characterise", priority=self.priority)
        else:
            self._write()

    def _refined(self, results: list[runner.Result]) -> None:
        for result in results:
            self.results[result.run.name.split("/")[1]].append(result)
        self._write()

    def _write(self) -> None:
        pad, report = self.pad, self.report

        # Count the core-seconds and the failed runs
        for column, results in self.results.items():
            report.seconds[(pad.name, column)] = sum(result.seconds for result in results)
            report.failures += [f"{result.run.name}: {result.failure}" for result in results if not result.ok]

        # Build and write each variant's model
        data = {}
        for column in COLUMNS:
            data[column] = read_results(pad, self.corners[column], self.grid, self.results[column], self.stage,
                                        self.aware is not None, self.sliced)
            report.failures += [failure for failure in data[column].failures if failure not in report.failures]
        written = {}
        for variant in self.chosen:
            notes = [f"{pad.name} ({pad.model_type}) by the variant {variant.name}: {variant.about}."]
            notes += [f"NA where a run failed: {failure}" for column in COLUMNS for failure in data[column].failures]
            try:
                model = variants.build_model(pad, variant, self.grid, data, notes, self.choices.get(pad.name))
            except variants.BuildError as error:
                report.left_out.append(f"{pad.name} ({variant.name}): {error}")
                continue
            path = self.build_dir / "ibis" / variant.name / ibis_write.file_name(pad.name)
            ibis_write.write(model, path, self.command)
            report.models[(variant.name, pad.name)] = path
            written[variant.name] = path
        print(f"[build] {pad.name}: {len(written)} model(s) written", file=sys.stderr, flush=True)
        if self.built is not None:
            self.built(written)


def prepare(build_dir: Path):
    """(build folder, corners, grid, netlist copy, stand-in) that every build and study starts from."""
    runner.require_ngspice()

    # Decks name their includes by absolute path, since each run works in a folder of its own.
    build_dir = Path(build_dir).resolve()
    corners = kit.corners()
    grid = sweeps.iv_grid([corner.vcc for corner in corners.values()])
    netlist, standin = kit_copies(build_dir)
    return build_dir, corners, grid, netlist, standin


def print_seconds(report: BuildReport, stream) -> None:
    for (pad_name, column), seconds in sorted(report.seconds.items()):
        print(f"[characterise] {pad_name} {column}: {seconds:.1f} core-s (budget 60 core-s)", file=stream)


def slice_choices(root: Path, chosen) -> dict:
    """The gate slices chosen for each pad, read only where a chosen variant slices."""
    if not any(variant.sliced for variant in chosen):
        return {}
    return slices.read_choices(Path(root) / slices.CHOICES)


def build(pad_names, variant_names, build_dir: Path, jobs: int, command: str, stream=sys.stderr,
          root: Path = Path(".")) -> BuildReport:
    build_dir, corners, grid, netlist, standin = prepare(build_dir)
    chosen = [variants.VARIANTS[name] for name in variant_names]
    choices = slice_choices(root, chosen)

    # Characterise every pad at every corner in one flow
    report = BuildReport()
    flow = runner.Flow(jobs=jobs, stream=stream)
    for name in pad_names:
        PadBuild(pad_named(name), corners, grid, netlist, standin, build_dir, chosen, command, report,
                 choices=choices).start(flow)
    flow.wait()
    print_seconds(report, stream)
    return report
