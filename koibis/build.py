"""The koibis build command."""

from __future__ import annotations

import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ibis_write, kit, runner, sweeps, variants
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


def plan_runs(pad: Pad, corner, grid, netlist: Path, standin: Path, build: Path) -> list[runner.Run]:
    folder = build / "runs" / pad.name / corner.column
    runs = [sweeps.dc_run(pad, corner, state, axis, grid, netlist, folder) for state, axis in variants.sweep_plan(pad)]
    if pad.has_c2p:
        # Run each edge into 50 ohm to GND and to Vcc. The [Ramp] takes one of each, the V-t waveforms all four.
        runs += [sweeps.ramp_run(pad, corner, edge, netlist, standin, folder, terminal=terminal)
                 for edge in ("rise", "fall") for terminal in ("gnd", "vcc")]
    runs += [sweeps.ccomp_run(pad, corner, state, netlist, folder) for state in sweeps.ccomp_states(pad)]
    return runs


def read_results(pad: Pad, corner, grid, results: list[runner.Result]) -> variants.CornerData:
    """What the runs of one pad and corner gave. A failed run or measurement leaves None and a named failure."""
    data = variants.CornerData(corner)
    by_name = {result.run.name.rsplit("/", 1)[1]: result for result in results}
    _, stop = sweeps.transient_counts(pad)

    def attempt(name, read):
        result = by_name[name]
        try:
            return read(result)
        except (runner.RunFailed, sweeps.MeasureError) as error:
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
                data.waves[(edge, terminal)] = attempt(sweeps.fixture_name(edge, terminal),
                                                       lambda r: sweeps.read_wave(r, stop))
            wave = data.waves[(edge, sweeps.RAMP_TERMINAL[edge])]
            data.ramp[edge] = None if wave is None else attempt(f"ramp_{edge}", lambda r, w=wave: sweeps.ramp_entry(*w))

    # Read C_comp, the mean of the low and high states on Output pads
    states = sweeps.ccomp_states(pad)
    values = [attempt(f"ccomp_{state}", sweeps.read_ccomp) for state in states]
    data.c_comp = None if any(value is None for value in values) else sum(values) / len(values)
    return data


def build(pad_names, variant_names, build_dir: Path, jobs: int, command: str, stream=sys.stderr) -> BuildReport:
    runner.require_ngspice()

    # Decks name their includes by absolute path, since each run works in a folder of its own.
    build_dir = Path(build_dir).resolve()
    corners = kit.corners()
    grid = sweeps.iv_grid([corner.vcc for corner in corners.values()])
    netlist, standin = kit_copies(build_dir)
    pads = [pad_named(name) for name in pad_names]
    chosen = [variants.VARIANTS[name] for name in variant_names]

    # Plan and run every pad at every corner
    runs, owner = [], {}
    for pad in pads:
        for column, corner in corners.items():
            for run in plan_runs(pad, corner, grid, netlist, standin, build_dir):
                runs.append(run)
                owner[run.name] = (pad.name, column)
    results = runner.Pool(jobs=jobs, stream=stream).run(runs, label="characterise")

    # Group the results by pad and corner
    report = BuildReport()
    grouped: dict[tuple[str, str], list[runner.Result]] = {}
    for result in results:
        grouped.setdefault(owner[result.run.name], []).append(result)
        if not result.ok:
            report.failures.append(f"{result.run.name}: {result.failure}")
    for (pad_name, column), group in grouped.items():
        report.seconds[(pad_name, column)] = sum(result.seconds for result in group)

    # Build and write each pad's models
    for pad in pads:
        data = {}
        for column in COLUMNS:
            data[column] = read_results(pad, corners[column], grid, grouped[(pad.name, column)])
            report.failures += [failure for failure in data[column].failures if failure not in report.failures]
        for variant in chosen:
            notes = [f"{pad.name} ({pad.model_type}) by the variant {variant.name}: {variant.about}."]
            notes += [f"NA where a run failed: {failure}" for column in COLUMNS for failure in data[column].failures]
            try:
                model = variants.build_model(pad, variant, grid, data, notes)
            except variants.BuildError as error:
                report.left_out.append(f"{pad.name} ({variant.name}): {error}")
                continue
            path = build_dir / "ibis" / variant.name / ibis_write.file_name(pad.name)
            ibis_write.write(model, path, command)
            report.models[(variant.name, pad.name)] = path

    # Print the core-seconds against the budget
    for (pad_name, column), seconds in sorted(report.seconds.items()):
        print(f"[characterise] {pad_name} {column}: {seconds:.1f} core-s (budget 60 core-s)", file=stream)
    return report
