"""Measure read-back and run count for PySpice."""

from __future__ import annotations

import re

# PyPI's PySpice 1.5 runs the .meas lines of a deck but never reads their results back, and CharLib was written
# against a fork that does. ngspice prints each result on its standard output, so the result is parsed from there.
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(RuntimeError):
    """A measure of a run failed, is missing or could not be read."""


class RunFailed(RuntimeError):
    """ngspice reported an error during a run."""


class RunLimitReached(RuntimeError):
    """A process asked for more ngspice runs than its limit."""


class RunCounter:
    """Count ngspice runs and refuse the one past the limit."""

    def __init__(self, limit: int):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise ValueError(f"a run limit is a whole number of 1 or more, not {limit!r}")
        self.limit = limit
        self.runs = 0
        self.names: list[str] = []

    def count(self, name: str) -> None:
        if self.runs >= self.limit:
            raise RunLimitReached(f"run {self.runs + 1} ({name}) is past the limit of {self.limit} ngspice runs")
        self.runs += 1
        self.names.append(name)


def failed_measure(text: str, name: str) -> None:
    """Raise if ngspice reported the named measure as failed."""
    failed = re.search(rf"^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\s.*failed!", text, flags=re.M | re.I)
    if failed:
        before = text[: failed.start()].rstrip().rsplit("\n", 1)[-1].strip()
        reason = f" ({before})" if before and not before.lower().startswith(".meas") else ""
        raise MeasureError(f"measure {name} failed{reason}: {failed.group(0).strip()[:200]}")


def parse_measures(text: str, names) -> dict[str, float]:
    """The value of each named measure, in seconds for a time, from the text that ngspice printed during a run."""
    values = {}
    for name in names:
        # Read the failure first, because ngspice prints no result line for a failed measure
        failed_measure(text, name)

        # Read the one result line
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M | re.I)
        if not lines:
            raise MeasureError(f"measure {name} is missing from ngspice's output")
        if len(lines) > 1:
            raise MeasureError(f"measure {name} is printed {len(lines)} times, not once")
        if not re.fullmatch(_NUMBER, lines[0]):
            raise MeasureError(f"measure {name} reads {lines[0]!r}, not a number")
        values[name] = float(lines[0])
    return values


class _Measured:
    """An analysis whose items include the measures of its run."""

    measures: dict[str, float]

    def __getitem__(self, name):
        if name in self.measures:
            return self.measures[name]
        return super().__getitem__(name)


_MEASURED_CLASSES: dict[type, type] = {}


def attach(analysis, measures: dict[str, float]):
    """Give analysis[name] the value of each measure, keeping its waveforms."""
    base = type(analysis)
    if base not in _MEASURED_CLASSES:
        _MEASURED_CLASSES[base] = type(f"Measured{base.__name__}", (_Measured, base), {})
    analysis.__class__ = _MEASURED_CLASSES[base]
    analysis.measures = dict(measures)
    return analysis


def install(limit: int, check=None) -> RunCounter:
    """Patch PySpice's shared ngspice simulator to count its runs, check them and read back their measures.

    check takes what ngspice printed while loading and running a deck and gives the reason the run is worthless,
    or None. Without it, PySpice's own judgement stands, which fails a run on any line of its error output."""
    from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

    counter = RunCounter(limit)
    load, run, simulate = NgSpiceShared.load_circuit, NgSpiceShared.run, NgSpiceSharedCircuitSimulator._run

    def printed(ngspice) -> str:
        return "\n".join([*ngspice._stdout, *ngspice._stderr])

    # Keep what ngspice printed while loading the deck and running it, since PySpice clears it at each command
    def load_kept(self, circuit):
        self.printed = ""
        try:
            load(self, circuit)
        finally:
            self.printed = printed(self)

    def run_checked(self, background=False):
        try:
            run(self, background)
            error = None
        except NgSpiceCommandError as raised:
            error = raised
        self.printed = f"{getattr(self, 'printed', '')}\n{printed(self)}"
        names = getattr(self, "measure_names", [])

        # Name a failed measure first, then any other fault, then read the measures
        for name in names:
            failed_measure(self.printed, name)
        if check is not None:
            failure = check(self.printed)
        elif error is not None:
            failure = " | ".join(line.strip() for line in self._stderr[-3:] if line.strip()) or str(error)
        else:
            failure = None
        if failure is not None:
            raise RunFailed(failure)
        self.measured = parse_measures(self.printed, names)

    # Count the run, then give it its measures
    def simulate_measured(self, analysis_method, *args, **kwargs):
        title = self._circuit.title
        counter.count(f"{title} ({analysis_method})")
        self.ngspice.measure_names = [measure.parameters[1] for measure in self._measures]
        try:
            analysis = simulate(self, analysis_method, *args, **kwargs)
        except (MeasureError, RunFailed) as error:
            raise type(error)(f"{title}: {error}") from None
        if not self.ngspice.measure_names:
            return analysis
        return attach(analysis, self.ngspice.measured)

    NgSpiceShared.load_circuit = load_kept
    NgSpiceShared.run = run_checked
    NgSpiceSharedCircuitSimulator._run = simulate_measured
    return counter
