"""The CharLib peer run."""

from __future__ import annotations

import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, playback, runner
from .model import COLUMNS, Corner

ROOT = Path(__file__).resolve().parent.parent
CHARLIB = ROOT / "charlib"
CHARLIB_VENV = ROOT / ".venv-charlib"
LOADS = ROOT / playback.LOADS

# The output pads CharLib characterises, with c2p to pad enabled
PEER_PADS = (
    "sg13g2_IOPadOut4mA",
    "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadTriOut30mA",
    "sg13g2_IOPadInOut4mA",
    "sg13g2_IOPadInOut30mA",
)

# The wrapper cell of each pad in charlib/wrappers.sp, and the wrapper pin of each kit pin. CharLib upper-cases
# every cell and pin name.
WRAPPER_CELLS = {pad: "PEER_" + pad.removeprefix("sg13g2_").upper() for pad in PEER_PADS}
WRAPPER_PINS = {"c2p": "A", "pad": "Y"}

# Input transitions from 10 % to 90 %, and the 1 pF load beside the playback's lumped C
SLEWS = (0.1e-9, 0.5e-9)
BASE_LOAD = 1e-12

# Add 2 pF to the load axis, where the 30 mA pads' rising transition bends: a straight line from 1 to 5 pF lies
# over 5 % below the netlist there (charlib/between.toml)
INNER_LOADS = (2e-12,)


class PeerError(RuntimeError):
    """The peer run cannot start, or a part of it failed."""


def peer_slews() -> tuple[float, ...]:
    """The input transitions of the peer, 10 % to 90 % (s)."""
    return SLEWS


def path_loads(path: Path | None = None) -> tuple[float, ...]:
    """1 pF and the lumped-c loads of signoff/loads.toml (F), sorted: the loads of the timed paths."""
    path = LOADS if path is None else Path(path)
    try:
        entries = playback.read_loads(path)
    except playback.PlaybackError as error:
        raise PeerError(str(error)) from None
    lumped = [float(entry["c"]) for entry in entries if entry["kind"] == "lumped-c"]
    if not lumped:
        raise PeerError(f"{path}: no load of kind lumped-c")
    return tuple(sorted({BASE_LOAD, *lumped}))


def peer_loads(path: Path | None = None) -> tuple[float, ...]:
    """The load axis of the peer's tables (F): the loads of the timed paths and the inner points, sorted."""
    return tuple(sorted({*path_loads(path), *INNER_LOADS}))


def charlib_python(venv: Path) -> Path:
    """The python of the CharLib environment."""
    python = Path(venv) / "bin" / "python"
    if not python.is_file():
        raise PeerError(f"the CharLib environment is missing: no {python}; `make {Path(venv).name}/installed` "
                        f"sets it up from charlib/requirements.txt")
    return python


def fill(template: str, values: dict[str, object]) -> str:
    """Fill the {{NAME}} placeholders of a template. A missing or unused value is an error."""
    wanted = set(re.findall(r"\{\{(\w+)\}\}", template))
    missing, unused = wanted - set(values), set(values) - wanted
    if missing or unused:
        raise PeerError(f"the CharLib settings template: missing {sorted(missing)}, unused {sorted(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match.group(1)]), template)


def flow(value) -> str:
    """A value as YAML flow text that PyYAML reads back as the same value."""
    if isinstance(value, dict):
        return "{" + ", ".join(f"{json.dumps(str(key))}: {flow(item)}" for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(flow(item) for item in value) + "]"
    if isinstance(value, bool) or value is None or isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float) and math.isfinite(value):
        # PyYAML reads 1e-10 as a string: its floats need a point in the mantissa and a sign in the exponent
        mantissa, _, exponent = repr(value).partition("e")
        if "." not in mantissa:
            mantissa += ".0"
        return f"{mantissa}e{int(exponent):+03d}" if exponent else mantissa
    raise PeerError(f"no YAML text for {value!r}")


def _number(value: float) -> float:
    # Round away the last bits of a division, so that CharLib's table indices read as written
    return float(f"{value:.9g}")


def logic_thresholds(corner: Corner) -> dict[str, float]:
    """CharLib's thresholds as fractions of its supply, from the kit io Liberty header of the corner."""
    # CharLib has one low and one high threshold for both edges, and one threshold an edge for input and output.
    pairs = [("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
             ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
             ("input_threshold_pct_rise", "output_threshold_pct_rise"),
             ("input_threshold_pct_fall", "output_threshold_pct_fall")]
    for first, second in pairs:
        if getattr(corner, first) != getattr(corner, second):
            raise PeerError(f"{corner.liberty}: {first} is {getattr(corner, first):g} and {second} is "
                            f"{getattr(corner, second):g}; CharLib takes one value for both")
    return {
        "low": _number(corner.slew_lower_threshold_pct_rise / 100),
        "high": _number(corner.slew_upper_threshold_pct_rise / 100),
        "low_to_high": _number(corner.input_threshold_pct_rise / 100),
        "high_to_low": _number(corner.input_threshold_pct_fall / 100),
    }


def slew_factor(corner: Corner) -> float:
    """The 10-90 part of CharLib's 0-100 % input ramp, from the header's slew thresholds."""
    return _number((corner.slew_upper_threshold_pct_rise - corner.slew_lower_threshold_pct_rise) / 100)


def run_limit(slews, loads) -> int:
    """ngspice runs of one pad: an AC run of A, and both edges at every slew and load."""
    return 1 + 2 * len(slews) * len(loads)


def corner_config(corner: Corner, pads, models: Path, slews=None, loads=None,
                  template: Path = CHARLIB / "config.yml", wrappers: Path = CHARLIB / "wrappers.sp") -> str:
    """CharLib's settings and cells of one corner, filled from the corner and the peer's slews and loads."""
    slews = peer_slews() if slews is None else tuple(slews)
    loads = peer_loads() if loads is None else tuple(loads)
    unknown = [pad for pad in pads if pad not in WRAPPER_CELLS]
    if unknown or not pads:
        raise PeerError(f"no wrapper for {', '.join(unknown) or '(no pad given)'}; the peer pads are "
                        f"{', '.join(PEER_PADS)}")
    factor = slew_factor(corner)
    charlib_slews = [_number(slew / factor / 1e-9) for slew in slews]
    thresholds = {name: getattr(corner, name) for name in kit.HEADER_ATTRIBUTES}
    peer = {
        "column": corner.column,
        "liberty": corner.liberty,
        "corner": {"process": corner.process, "vdd": corner.vdd, "iovdd": corner.iovdd, "temp": corner.temp},
        "slew_factor": factor,
        "slews_10_90": list(slews),
        "loads": list(loads),
        "run_limit": run_limit(slews, loads),
        "pads": {pad: {"cell": WRAPPER_CELLS[pad], "pins": dict(WRAPPER_PINS)} for pad in pads},
    }
    cells = {WRAPPER_CELLS[pad]: {"inputs": ["A"], "outputs": ["Y"], "functions": ["Y=A"]} for pad in pads}
    values = {
        "LIBRARY": f"koibis_charlib_{corner.column}",
        "IOVDD": f"{corner.iovdd:g}",
        "TEMP": f"{corner.temp:g}",
        "LOGIC_THRESHOLDS": flow(logic_thresholds(corner)),
        **{name.upper(): f"{value:g}" for name, value in thresholds.items()},
        "NETLIST": flow(str(wrappers)),
        "MODELS": flow([str(models)]),
        "SLEWS": flow(charlib_slews),
        "LOADS": flow([_number(load / 1e-12) for load in loads]),
        "CELLS": flow(cells),
        "PEER": flow(peer),
    }
    return fill(Path(template).read_text(), values)


def models_include(corner: Corner, standin: Path) -> str:
    """The one file CharLib includes ahead of the wrappers: devices, supplies, limits and the kit netlist."""
    limits = " ".join(f"{name.lower()}={value}" for name, value in runner.ITERATION_LIMITS.items())
    return "\n".join([
        f"* koibis peer: devices and supplies of the {corner.column} corner for CharLib",
        "* Include the darea stand-in first, so that ngspice keeps its dantenna over the kit's.",
        f".include {standin}",
        *kit.model_lines(corner.process),
        f".param peer_vdd={corner.vdd:g} peer_iovdd={corner.iovdd:g}",
        f".option {limits} {runner.TRANSIENT_START}",
        f".include {kit.netlist_path()}",
        "",
    ])


def write_corner(corner: Corner, pads, folder: Path, slews=None, loads=None) -> Path:
    """Write the corner's settings, its model include and each pad's working folder. Gives the settings file."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    standin = folder / "diodes_standin.lib"
    standin.write_text(kit.standin_diodes())
    models = folder / "models.sp"
    models.write_text(models_include(corner, standin))
    config = folder / "config.yml"
    config.write_text(corner_config(corner, pads, models, slews, loads))

    # Put the kit's .spiceinit where libngspice looks for it: the working folder of each CharLib process
    spiceinit = kit.spiceinit_path()
    for pad in pads:
        (folder / pad).mkdir()
        shutil.copyfile(spiceinit, folder / pad / ".spiceinit")
    return config


@dataclass
class Task:
    column: str
    pad: str | None  # None merges the corner's cells into one library
    command: list[str]
    folder: Path
    seconds: float = 0.0
    failure: str | None = None


@dataclass
class PeerSummary:
    """What the peer ran and wrote."""

    columns: tuple[str, ...]
    pads: tuple[str, ...]
    jobs: int
    libraries: dict[str, Path] = field(default_factory=dict)  # column -> charlib.lib
    failures: dict[str, str] = field(default_factory=dict)  # pad/column or merge/column -> error text
    seconds: dict[tuple[str, str], float] = field(default_factory=dict)  # (pad, column) -> core-s
    runs: dict[tuple[str, str], int] = field(default_factory=dict)  # (pad, column) -> ngspice runs
    core_seconds: float = 0.0  # every CharLib process, merges included
    wall_seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.failures


def _environment() -> dict[str, str]:
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       MKL_NUM_THREADS="1", MPLBACKEND="Agg")
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def _execute(task: Task) -> Task:
    """Run one CharLib process with its output in run.log. Its CPU time comes from wait4, as for ngspice."""
    with open(task.folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(task.command, cwd=task.folder, env=_environment(), stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            task.failure = f"CharLib's python could not be started: {error}"
            return task
        _, status, usage = os.wait4(process.pid, 0)
    task.seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        lines = [line.strip() for line in (task.folder / "run.log").read_text(errors="replace").splitlines()
                 if line.strip()]
        task.failure = f"exit {code}: {lines[-1] if lines else 'no output'} (see {task.folder / 'run.log'})"
    return task


def run_peer(columns=COLUMNS, pads=PEER_PADS, jobs: int = 4, stream=sys.stderr, build: Path = Path("build"),
             venv: Path | None = None) -> PeerSummary:
    """Characterise the pads at the corners with CharLib, one pad and corner a process, at most jobs at once, and
    merge each corner's cells into build/peer/<column>/charlib.lib."""
    columns, pads = tuple(columns), tuple(pads)
    if jobs < 1:
        raise PeerError(f"the peer needs at least one job, not {jobs}")
    python = charlib_python(CHARLIB_VENV if venv is None else venv)
    runner.require_ngspice()
    script = CHARLIB / "run_peer.py"
    corners = kit.corners(columns)
    loads, slews = peer_loads(), peer_slews()
    summary = PeerSummary(columns, pads, jobs)

    # Write every corner's settings and working folders
    configs = {}
    for column in columns:
        configs[column] = write_corner(corners[column], pads, Path(build) / "peer" / column, slews, loads)
    tasks = [Task(column, pad, [str(python), str(script), "pad", str(configs[column]), WRAPPER_CELLS[pad]],
                  configs[column].parent / pad)
             for column in columns for pad in pads]
    planned = len(tasks)
    left = {column: len(pads) for column in columns}
    print(f"peer: {len(pads)} pads at {len(columns)} corners, {planned} CharLib processes of "
          f"{run_limit(slews, loads)} ngspice runs, {jobs} at once", file=stream, flush=True)

    # Run the pads, then each corner's merge once its pads are done
    start = time.monotonic()
    done = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(_execute, task) for task in tasks}
        while running:
            finished, running = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                task = future.result()
                summary.core_seconds += task.seconds
                if task.pad is None:
                    _merged(task, summary, stream)
                    continue
                done += 1
                key = (task.pad, task.column)
                summary.seconds[key] = task.seconds
                if task.failure is None:
                    summary.runs[key] = json.loads((task.folder / "pad.json").read_text())["runs"]
                    state = f"{summary.runs[key]} runs ok"
                else:
                    summary.failures[f"{task.pad}/{task.column}"] = task.failure
                    state = f"FAILED: {task.failure}"
                print(f"[peer {done}/{planned}] {task.pad} {task.column} {task.seconds:.1f} core-s {state}",
                      file=stream, flush=True)
                left[task.column] -= 1
                if left[task.column] == 0:
                    merge = _merge_task(task.column, pads, configs[task.column], python, script, summary)
                    if merge is not None:
                        running.add(pool.submit(_execute, merge))
    summary.wall_seconds = time.monotonic() - start

    # Report failures by name and the cost
    for name, failure in summary.failures.items():
        print(f"peer: failed: {name}: {failure}", file=stream, flush=True)
    print(f"peer: {len(pads)} cells at {len(columns)} corners, {summary.core_seconds:.0f} core-s, "
          f"{summary.wall_seconds:.0f} s wall on {jobs} jobs", file=stream, flush=True)
    return summary


def _merge_task(column, pads, config: Path, python, script, summary: PeerSummary) -> Task | None:
    """The merge of one corner, or None when one of its pads failed, so that no library lacks a cell."""
    failed = [pad for pad in pads if f"{pad}/{column}" in summary.failures]
    if failed:
        summary.failures[f"merge/{column}"] = f"no library written, because {', '.join(failed)} failed"
        return None
    folder = config.parent
    return Task(column, None, [str(python), str(script), "merge", str(config), *(str(folder / pad) for pad in pads)],
                folder)


def _merged(task: Task, summary: PeerSummary, stream) -> None:
    if task.failure is not None:
        summary.failures[f"merge/{task.column}"] = task.failure
        print(f"[peer] {task.column}: merge FAILED: {task.failure}", file=stream, flush=True)
        return
    library = task.folder / "charlib.lib"
    summary.libraries[task.column] = library
    print(f"[peer] {task.column}: {library} written", file=stream, flush=True)
