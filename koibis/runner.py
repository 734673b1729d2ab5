"""Deck templates and ngspice runs."""

from __future__ import annotations

import heapq
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"

# Every deck sets these iteration limits, and a run that reaches one fails. Runs are bounded by them, never by
# seconds.
ITERATION_LIMITS = {"ITL1": 200, "ITL2": 100, "ITL4": 20, "GMINSTEPS": 20, "SRCSTEPS": 20}

# Start every transient's operating point with gmin stepping, skipping ngspice's first direct Newton solve. That
# solve diverged to NaN on sg13g2_IOPadInOut4mA at max into 1520 to 1800 ohm to Vcc, and the spice3 gmin and source
# stepping that gminsteps and srcsteps above select go on from its last node voltages instead of zero, so every
# later step failed too (tests/cases/drawn_load_inout4ma_max.toml). A failed start is never retried another way.
TRANSIENT_START = "noopiter"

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


def wrap(line: str, width: int = 100) -> str:
    """A deck line continued with "+" past width, because ngspice limits the length of a line. A comment stays
    whole, since a continued comment would be read as a deck line."""
    if len(line) <= width or line.startswith("*"):
        return line
    parts, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            parts.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(parts + [current])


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
        """Run the decks as one group of a Flow and give their Results in the order of runs."""
        require_ngspice()
        results: list[Result] = []
        flow = Flow(jobs=max(1, self.jobs), stream=None if self.quiet else self.stream)
        flow.group(runs, then=results.extend, label=label)
        flow.wait()
        return results


_WAKE_SECONDS = 0.2


@dataclass
class FlowSummary:
    """What a flow ran. Wall time runs from the first run's start to the last run's end."""

    runs: int
    failed: int
    core_seconds: float  # ngspice's CPU time, summed over the runs
    wall_seconds: float
    jobs: int
    core_seconds_by_label: dict[str, float] = field(default_factory=dict)

    @property
    def busy(self) -> float:
        """Core-s over wall time times cores, 0 when nothing ran."""
        if self.wall_seconds <= 0:
            return 0.0
        return self.core_seconds / (self.wall_seconds * self.jobs)


@dataclass
class _Group:
    label: str
    runs: list[Run]
    then: Callable[[list[Result]], None] | None
    priority: int
    order: int
    results: list
    left: int


class Flow:
    """One pool of ngspice workers for groups of runs, each group with a callback that may add more groups.

    Workers take runs by priority (lower first), then in the order they were given. A group's callback gets its
    Results in the order of its runs, and runs in the thread that calls wait(), one at a time. Callbacks that are
    due together go by the same order. An exception in a callback or in execute stops the flow, and wait() raises it
    once the running runs have finished.
    """

    def __init__(self, jobs: int | None = None, stream=sys.stderr,
                 execute: Callable[[Run], Result] = execute):
        self.jobs = (os.cpu_count() or 1) if jobs is None else jobs
        if self.jobs < 1:
            raise ValueError(f"a flow needs at least one worker, not {jobs}")
        self.stream = stream
        self._execute = execute
        self._condition = threading.Condition()
        self._queue: list[tuple[int, int, _Group, int]] = []
        self._due: list[tuple[int, int, _Group]] = []
        self._workers: list[threading.Thread] = []
        self._names: set[str] = set()
        self._groups = 0
        self._runs_given = 0
        self._running = 0
        self._planned = 0
        self._finished = 0
        self._failed = 0
        self._core_seconds = 0.0
        self._by_label: dict[str, float] = {}
        self._first_start: float | None = None
        self._last_end: float | None = None
        self._error: BaseException | None = None
        self._stopping = False
        self._closed = False

    def group(self, runs: list[Run], then: Callable[[list[Result]], None] | None = None, label: str = "runs",
              priority: int = 0) -> None:
        """Queue runs whose Results go to then once all of them have finished."""
        runs = list(runs)
        names = [run.name for run in runs]
        with self._condition:
            if self._closed or self._stopping:
                raise RuntimeError("the flow has stopped and takes no more runs")
            repeated = sorted({name for name in names if name in self._names or names.count(name) > 1})
            if repeated:
                raise DeckError(f"run names given twice in one flow: {', '.join(repeated)}")
            self._names.update(names)
            group = _Group(label, runs, then, priority, self._groups, [None] * len(runs), len(runs))
            self._groups += 1
            self._planned += len(runs)

            # Queue the runs, or make an empty group due at once
            if not runs:
                self._group_done(group)
            for index in range(len(runs)):
                heapq.heappush(self._queue, (priority, self._runs_given, group, index))
                self._runs_given += 1
            if runs and not self._workers:
                self._start_workers()
            self._condition.notify_all()

    def wait(self) -> FlowSummary:
        """Run callbacks as their groups finish until nothing is queued, running or due, then stop the workers."""
        try:
            self._serve()
        except BaseException as error:
            self._stop(error)
        self._shut_down()
        if self._error is not None:
            raise self._error

        summary = FlowSummary(self._finished, self._failed, self._core_seconds,
                              0.0 if self._first_start is None else self._last_end - self._first_start,
                              self.jobs, dict(self._by_label))
        self._print(f"[flow] {summary.runs} runs, {summary.failed} failed, {summary.core_seconds:.1f} core-s in "
                    f"{summary.wall_seconds:.1f} s wall on {summary.jobs} cores, {summary.busy * 100:.0f} % busy")
        return summary

    def _serve(self) -> None:
        while True:
            with self._condition:
                # Wake now and then, because a Ctrl-C that lands just before this thread blocks on the lock is
                # otherwise seen only when the next run ends.
                while not self._due and self._error is None and (self._queue or self._running):
                    self._condition.wait(_WAKE_SECONDS)
                if self._error is not None or not self._due:
                    return
                _, _, group = heapq.heappop(self._due)
            if group.then is not None:
                group.then(group.results)

    def _start_workers(self) -> None:
        # Make the workers daemon threads, so that a flow left without wait() cannot keep the interpreter alive.
        for number in range(self.jobs):
            worker = threading.Thread(target=self._work, name=f"koibis-flow-{number}", daemon=True)
            worker.start()
            self._workers.append(worker)

    def _work(self) -> None:
        while True:
            with self._condition:
                while not self._queue and not self._stopping:
                    self._condition.wait()
                if self._stopping:
                    return
                _, _, group, index = heapq.heappop(self._queue)
                self._running += 1
            run = group.runs[index]
            start = time.monotonic()
            try:
                result = self._execute(run)
            except BaseException as error:
                with self._condition:
                    self._running -= 1
                    self._stop(error)
                return
            end = time.monotonic()

            # Record the result and report it
            with self._condition:
                self._running -= 1
                self._first_start = start if self._first_start is None else min(self._first_start, start)
                self._last_end = end if self._last_end is None else max(self._last_end, end)
                self._finished += 1
                self._failed += not result.ok
                self._core_seconds += result.seconds
                self._by_label[group.label] = self._by_label.get(group.label, 0.0) + result.seconds
                state = "ok" if result.ok else f"FAILED: {result.failure}"
                self._print(f"[{group.label} {self._finished}/{self._planned}] {run.name} {result.seconds:.1f} s "
                            f"{state}")
                group.results[index] = result
                group.left -= 1
                if group.left == 0:
                    self._group_done(group)
                self._condition.notify_all()

    def _group_done(self, group: _Group) -> None:
        heapq.heappush(self._due, (group.priority, group.order, group))
        self._print(f"[{group.label}] group of {len(group.runs)} runs done")

    def _stop(self, error: BaseException) -> None:
        """Keep the first error, drop the queued runs and let the running ones finish."""
        # The condition's lock is reentrant, so a worker can call this while it holds it.
        with self._condition:
            if self._error is None:
                self._error = error
            self._queue.clear()
            self._stopping = True
            self._condition.notify_all()

    def _shut_down(self) -> None:
        with self._condition:
            self._stopping = True
            self._closed = True
            self._condition.notify_all()
        for worker in self._workers:
            worker.join()

    def _print(self, line: str) -> None:
        if self.stream is not None:
            print(line, file=self.stream, flush=True)
