"""Deck templates and ngspice runs."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"

# Every deck sets these iteration limits, and a run that reaches one fails. Runs are bounded by them, never by
# seconds.
ITERATION_LIMITS = {"ITL1": 200, "ITL2": 100, "ITL4": 20, "GMINSTEPS": 20, "SRCSTEPS": 20}

# The darea stand-in redefines dantenna, and a redefinition of any other name fails the run. ngspice keeps the
# first definition and ignores the later one.
STANDIN_NAMES = frozenset({"dantenna"})

# Specific faults come first, so that the reason names the cause and not ngspice's follow-on complaints.
_FAULTS = [
    (re.compile(r"timestep too small", re.I), "Timestep too small"),
    (re.compile(r"singular matrix", re.I), "a singular matrix"),
    (re.compile(r"gmin stepping failed", re.I), "gmin stepping failed"),
    (re.compile(r"source stepping failed", re.I), "source stepping failed"),
    (re.compile(r"iteration limit", re.I), "an iteration limit reached"),
    (re.compile(r"no convergence", re.I), "no convergence"),
    (re.compile(r"^\s*\.?meas\w*\s+\w+\s+\S+.*failed!", re.I | re.M), "a failed measure"),
    (re.compile(r"unable to open|could not find|can't find|cannot open", re.I), "a missing file"),
    (re.compile(r"unknown (subckt|model|parameter)|undefined (parameter|subckt|model)", re.I), "an undefined name"),
    (re.compile(r"simulation\(s\) aborted|analysis aborted|run aborted", re.I), "an aborted analysis"),
    (re.compile(r"^\s*(error|fatal)\b", re.I | re.M), "an error"),
    (re.compile(r"\berror:", re.I), "an error"),
]
_REDEFINITION = re.compile(r"redefinition of \.?(\w+) +(\S+?),? +ignored", re.I)

NGSPICE_MISSING = "ngspice is not on PATH; koibis runs every deck with ngspice 45"


class DeckError(ValueError):
    """A template could not be filled."""


class RunFailed(RuntimeError):
    """A run, or a run a figure needs, failed."""


class ToolMissing(RunFailed):
    """ngspice is not on PATH."""


def render(template: str, values: dict[str, object]) -> str:
    """Fill the {{NAME}} placeholders of a template in decks/. A missing or unused value is an error."""
    path = DECKS / template
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    text = path.read_text()
    wanted = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise DeckError(f"{template}: missing {sorted(missing)}, unused {sorted(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match.group(1)]), text)


def has_substrate_tie(deck: str) -> bool:
    """Whether the deck ties sub! to ground with .global sub! and a 0 V source."""
    lines = [line.strip().lower() for line in deck.splitlines()]
    return ".global sub!" in lines and any(re.fullmatch(r"v\w*\s+sub!\s+0\s+(dc\s+)?0", line) for line in lines)


@dataclass
class Run:
    name: str  # unique, e.g. sg13g2_IOPadOut16mA/typ/dc_low
    folder: Path
    deck: str
    outputs: tuple[str, ...] = ()  # files the deck must write
    redefinitions: frozenset[str] = frozenset()  # names whose redefinition warning is allowed


@dataclass
class Result:
    run: Run
    failure: str | None = None
    seconds: float = 0.0  # ngspice's CPU time (user + system)
    log: str = ""

    @property
    def ok(self) -> bool:
        return self.failure is None

    def output(self, name: str) -> Path:
        if not self.ok:
            raise RunFailed(f"{self.run.name}: {self.failure}")
        return self.run.folder / name


def check_log(text: str, returncode: int, redefinitions: frozenset[str] = frozenset()) -> str | None:
    """The first reason why a log makes its run worthless, or None."""
    for pattern, what in _FAULTS:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1 : text.find("\n", match.end()) % (len(text) + 1)]
            return f"{what}: {line.strip()[:160]}"
    for kind, name in _REDEFINITION.findall(text):
        if name.lower() not in redefinitions:
            return f"a redefinition of .{kind} {name} that is not the stand-in's"
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    return None


def require_ngspice() -> None:
    """Raise ToolMissing unless ngspice is on PATH."""
    if shutil.which("ngspice") is None:
        raise ToolMissing(NGSPICE_MISSING)


def execute(run: Run) -> Result:
    """Run one deck in its own folder with the kit's .spiceinit beside it."""
    require_ngspice()
    if not has_substrate_tie(run.deck):
        return Result(run, "the deck does not tie sub! (.global sub! and a 0 V source on it)")
    spiceinit = kit.spiceinit_path()

    # Write the deck and the kit's .spiceinit
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    (run.folder / "deck.sp").write_text(run.deck)
    shutil.copyfile(spiceinit, run.folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)

    # Run ngspice
    with open(run.folder / "run.log", "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=environment,
                                       stdout=log_file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise RunFailed(f"{run.name}: ngspice could not be started: {error}") from error
        # wait4 gives this run's own CPU time, which os.times cannot split between concurrent runs. The exit code
        # goes back into the Popen object, because wait4 has already reaped the process.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    # Check the log and the outputs
    log = (run.folder / "run.log").read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    failure = check_log(log, process.returncode, run.redefinitions)
    if failure is None:
        missing = [name for name in run.outputs if not (run.folder / name).is_file()]
        if missing:
            failure = f"ngspice wrote no {', '.join(missing)}"
    return Result(run, failure, seconds, log)


@dataclass
class Pool:
    """Workers that run the decks, one ngspice each at a time, and print progress as runs finish."""

    jobs: int = field(default_factory=lambda: os.cpu_count() or 1)
    stream: object = sys.stderr
    quiet: bool = False

    def run(self, runs: list[Run], label: str = "runs") -> list[Result]:
        names = [run.name for run in runs]
        if len(set(names)) != len(names):
            raise DeckError("two runs share a name")
        require_ngspice()
        lock, done, failed = threading.Lock(), [0], []
        start = time.monotonic()

        def one(run: Run) -> Result:
            result = execute(run)
            with lock:
                done[0] += 1
                if not result.ok:
                    failed.append(run.name)
                if not self.quiet:
                    state = "ok" if result.ok else f"FAILED: {result.failure}"
                    print(f"[{label} {done[0]}/{len(runs)}] {run.name} {result.seconds:.1f} s {state}",
                          file=self.stream, flush=True)
            return result

        # Run the decks
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            results = list(pool.map(one, runs))

        # Print the summary
        if not self.quiet:
            cpu = sum(result.seconds for result in results)
            print(f"[{label}] {len(runs)} runs, {len(failed)} failed, {cpu:.1f} core-s, "
                  f"{time.monotonic() - start:.1f} s wall" + (f"; failed: {', '.join(failed)}" if failed else ""),
                  file=self.stream, flush=True)
        return results
