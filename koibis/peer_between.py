"""The peer's tables between grid points."""

from __future__ import annotations

import argparse
import json
import math
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import build, judge, kit, options, peer_liberty, playback, runner
from .measure import MeasureError
from .model import COLUMNS
from .pads import pad as pad_named
from .peer import PEER_PADS
from .peer_compare import (TABLES, PeerError, Table, add_liberty_options, interpolate, netlist_figures, netlist_run,
                           read_liberty)
from .study import ngspice_version

CASES = Path("charlib") / "between.toml"
WORK = "peer_between"
RESULTS = "peer_between.json"
EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
CASE_KEYS = {"limit_pct", "floor_ps", "load_shares", "transition_shares", "point"}
POINT_KEYS = {"cell", "corner", "table", "transition_ns", "load_pf"}


class BetweenError(RuntimeError):
    """The bench cannot give a figure: a garbled case file, a missing Liberty or a failed run."""


# Read the case file


@dataclass(frozen=True)
class Point:
    """A place where one table of one cell at one corner is read, in ns and pF."""

    cell: str
    column: str
    table: str
    transition_ns: float
    load_pf: float


@dataclass(frozen=True)
class Cases:
    limit_pct: float
    floor_ps: float
    load_shares: tuple[float, ...]
    transition_shares: tuple[float, ...]
    points: tuple[Point, ...]


def _positive(value, what: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BetweenError(f"{path}: {what} must be a positive number, not {value!r}")
    return float(value)


def _shares(value, what: str, path: Path) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise BetweenError(f"{path}: {what} must be a list of shares between 0 and 1")
    shares = tuple(_positive(share, what, path) for share in value)
    if any(share >= 1 for share in shares) or list(shares) != sorted(set(shares)):
        raise BetweenError(f"{path}: {what} must rise strictly inside (0, 1), not {list(value)}")
    return shares


def read_cases(path: Path) -> Cases:
    """The bound, the shares of each interval that are read, and the listed points."""
    path = Path(path)
    if not path.is_file():
        raise BetweenError(f"the case file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BetweenError(f"{path}: {error}") from None
    unknown = sorted(set(data) - CASE_KEYS)
    missing = sorted(CASE_KEYS - {"point"} - set(data))
    if unknown or missing:
        raise BetweenError(f"{path}: " + "; ".join(part for part in (
            f"unknown keys {', '.join(unknown)}" if unknown else "",
            f"missing keys {', '.join(missing)}" if missing else "") if part))

    # Read the listed points
    points = []
    for number, entry in enumerate(data.get("point", []), 1):
        where = f"{path}: point {number}"
        if not isinstance(entry, dict) or set(entry) != POINT_KEYS:
            raise BetweenError(f"{where} must hold exactly {', '.join(sorted(POINT_KEYS))}")
        if entry["cell"] not in PEER_PADS:
            raise BetweenError(f"{where}: {entry['cell']!r} is not a pad of the peer ({', '.join(PEER_PADS)})")
        if entry["corner"] not in COLUMNS:
            raise BetweenError(f"{where}: corner {entry['corner']!r} is none of {', '.join(COLUMNS)}")
        if entry["table"] not in TABLES:
            raise BetweenError(f"{where}: table {entry['table']!r} is none of {', '.join(TABLES)}")
        points.append(Point(entry["cell"], entry["corner"], entry["table"],
                            _positive(entry["transition_ns"], f"point {number} transition_ns", path),
                            _positive(entry["load_pf"], f"point {number} load_pf", path)))
    return Cases(_positive(data["limit_pct"], "limit_pct", path), _positive(data["floor_ps"], "floor_ps", path),
                 _shares(data["load_shares"], "load_shares", path),
                 _shares(data["transition_shares"], "transition_shares", path), tuple(points))


# Place the points between grid points


def between_points(table: Table, load_shares, transition_shares) -> list[tuple[float, float]]:
    """(transition, load) inside each load interval at every grid transition, and inside each transition interval
    at every grid load."""
    points = []
    for transition in table.transitions:
        for low, high in zip(table.loads, table.loads[1:]):
            points += [(transition, low + share * (high - low)) for share in load_shares]
    for load in table.loads:
        for low, high in zip(table.transitions, table.transitions[1:]):
            points += [(low + share * (high - low), load) for share in transition_shares]
    return points


def error_pct(table_ns: float, netlist_ns: float) -> float:
    return (table_ns - netlist_ns) / netlist_ns * 100.0


def within(table_ns: float, netlist_ns: float, cases: Cases) -> bool:
    """Within the percentage of the netlist's figure or the floor, whichever is larger."""
    return abs(table_ns - netlist_ns) <= max(cases.limit_pct / 100.0 * abs(netlist_ns), cases.floor_ps * 1e-3)


def plan_points(liberties: dict, cases: Cases, pads, columns) -> list[tuple[Point, bool]]:
    """Every point read, each with whether the case file lists it; a listed point of a pad or corner outside the
    run is left to that pad's or corner's run."""
    planned, seen = [], set()
    for point in cases.points:
        if point.cell in pads and point.column in columns:
            planned.append((point, True))
            seen.add(point)
    for column in columns:
        for cell in pads:
            for name in TABLES:
                for transition, load in between_points(liberties[column].tables[cell][name], cases.load_shares,
                                                       cases.transition_shares):
                    point = Point(cell, column, name, round(transition, 9), round(load, 9))
                    if point not in seen:
                        planned.append((point, False))
                        seen.add(point)
    return planned


# Run the netlist at each point


class Bench:
    """The netlist runs of every pad and corner in one flow, each pad's edges queued once its r_on is read."""

    def __init__(self, flow: runner.Flow, work: Path, netlist: Path, standin: Path, ports: dict, liberties: dict):
        self.flow, self.work, self.netlist, self.standin, self.ports = flow, work, netlist, standin, ports
        self.liberties = liberties
        self.figures: dict[tuple, tuple[float, float]] = {}

    def start(self, pad, corner, runs_wanted: set[tuple[str, float, float]]) -> None:
        judge.queue_r_on(self.flow, pad, corner, self.netlist, kit.corner_models(corner),
                         self.work / corner.column / pad.name, self.ports[pad.name],
                         lambda r_on: self._edges(pad, corner, runs_wanted, r_on), prefix=f"{WORK}/")

    def _edges(self, pad, corner, wanted, r_on: float) -> None:
        column, thresholds = corner.column, self.liberties[corner.column].thresholds
        folder = self.work / column / pad.name
        runs, keys = [], []
        for edge, transition_ns, load_pf in sorted(wanted):
            load = playback.Load(f"c_{load_pf:g}p", "lumped-c", c=load_pf * 1e-12)
            step_stop = playback.window(pad, load, r_on)
            label = f"netlist_{load.name}_{edge}_{transition_ns * 1e3:g}ps"
            runs.append(netlist_run(pad, corner, load, edge, transition_ns * 1e-9, thresholds, self.netlist,
                                    self.standin, kit.corner_models(corner), self.ports[pad.name], folder / label,
                                    f"{WORK}/{pad.name}/{column}/{label}", step_stop))
            keys.append(((pad.name, column, edge, transition_ns, load_pf), step_stop[1]))

        def measure(results):
            failed = [f"{result.run.name}: {result.failure}" for result in results if not result.ok]
            if failed:
                raise BetweenError("runs failed: " + "; ".join(failed))
            for result, (key, stop) in zip(results, keys):
                try:
                    self.figures[key] = netlist_figures(result, stop, corner, key[3] * 1e-9, thresholds, key[2])
                except MeasureError as error:
                    raise BetweenError(f"{result.run.name}: {error}") from None

        self.flow.group(runs, then=measure, label=WORK)


def rows(planned, liberties: dict, figures: dict, cases: Cases) -> list[dict]:
    """One row a point: the table read bilinearly, the netlist's figure and the error."""
    found = []
    for point, listed in planned:
        edge = EDGES[point.table]
        delay, transition = figures[(point.cell, point.column, edge, point.transition_ns, point.load_pf)]
        netlist_ns = (delay if point.table.startswith("cell_") else transition) * 1e9
        table = liberties[point.column].tables[point.cell][point.table]
        table_ns = interpolate(table, point.transition_ns, point.load_pf)
        found.append({"cell": point.cell, "column": point.column, "table": point.table, "listed": listed,
                      "transition_ns": point.transition_ns, "load_pf": point.load_pf, "table_ns": table_ns,
                      "netlist_ns": netlist_ns, "error_pct": error_pct(table_ns, netlist_ns),
                      "within": within(table_ns, netlist_ns, cases)})
    return found


def worst(found: list[dict]) -> dict:
    """The row of the largest error by size; the first such row on a tie."""
    if not found:
        raise BetweenError("no point was read")
    return max(found, key=lambda row: abs(row["error_pct"]))


def run(root: Path, build_dir: Path, columns, pads, liberty_dir: Path, cases_path: Path, jobs: int, command: str,
        stream=sys.stderr) -> dict:
    """Run the bench and give what peer_between.json holds."""
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    began = time.monotonic()
    cases = read_cases(root / cases_path)
    liberties = {column: read_liberty(peer_liberty.written_path(liberty_dir, column), pads) for column in columns}
    planned = plan_points(liberties, cases, pads, columns)

    # Queue one run an edge, input transition and load
    wanted: dict[tuple[str, str], set] = {}
    for point, _ in planned:
        wanted.setdefault((point.cell, point.column), set()).add((EDGES[point.table], point.transition_ns,
                                                                 point.load_pf))
    print(f"[between] {len(planned)} points of {len(pads)} pads at {len(columns)} corners, "
          f"{sum(len(value) for value in wanted.values())} netlist runs", file=stream, flush=True)
    work = Path(build_dir).resolve() / WORK
    netlist, standin = build.kit_copies(work)
    ports = judge.pad_ports(netlist.read_text(), list(pads))
    corners = kit.corners(columns)
    flow = runner.Flow(jobs=jobs, stream=stream)
    bench = Bench(flow, work, netlist, standin, ports, liberties)
    for (cell, column), points in wanted.items():
        bench.start(pad_named(cell), corners[column], points)
    summary = flow.wait()

    found = rows(planned, liberties, bench.figures, cases)
    return {
        "started": started, "command": command, "ngspice": ngspice_version(),
        "liberty": {column: str(liberties[column].path) for column in columns},
        "load_axis_pf": {column: {cell: list(liberties[column].tables[cell]["cell_rise"].loads) for cell in pads}
                         for column in columns},
        "limit_pct": cases.limit_pct, "floor_ps": cases.floor_ps, "load_shares": list(cases.load_shares),
        "transition_shares": list(cases.transition_shares), "pads": list(pads), "columns": list(columns),
        "runs": summary.runs, "failed": summary.failed, "ngspice_core_s": summary.core_seconds,
        "wall_s": time.monotonic() - began, "jobs": summary.jobs, "rows": found,
    }


# Write the report


def _row(row: dict) -> str:
    return (f"| {row['cell'].removeprefix('sg13g2_IOPad')} | {row['column']} | {row['table']} | "
            f"{row['transition_ns']:g} | {row['load_pf']:g} | {row['table_ns']:.4f} | {row['netlist_ns']:.4f} | "
            f"{row['error_pct']:+.2f} | {'yes' if row['within'] else 'no'} |")


HEADER = ["| cell | corner | table | input transition (ns) | load (pF) | table (ns) | netlist (ns) | error (%) | "
          "within |", "|---|---|---|---|---|---|---|---|---|"]


def section(results: dict) -> list[str]:
    """The listed points, and the worst point of each cell, corner and table, as markdown."""
    found = results["rows"]
    misses = [row for row in found if not row["within"]]
    lines = [f"{len(found)} points read, {len(misses)} beyond {results['limit_pct']:g} % or "
             f"{results['floor_ps']:g} ps, in {results['runs']} ngspice runs ({results['ngspice_core_s']:.0f} core-s, "
             f"{results['wall_s']:.0f} s wall on {results['jobs']} jobs), run started {results['started']}.", ""]
    listed = [row for row in found if row["listed"]]
    if listed:
        lines += ["The points that the case file lists:", "", *HEADER, *(_row(row) for row in listed), ""]
    groups: dict[tuple, list] = {}
    for row in found:
        groups.setdefault((row["cell"], row["column"], row["table"]), []).append(row)
    order = sorted(groups, key=lambda key: (PEER_PADS.index(key[0]), COLUMNS.index(key[1]), TABLES.index(key[2])))
    largest = worst(found)
    lines += [f"The worst point is {largest['error_pct']:+.2f} % ({largest['cell']} at {largest['column']}, "
              f"{largest['table']}, {largest['transition_ns']:g} ns, {largest['load_pf']:g} pF). The worst point of "
              "each cell, corner and table:", "", *HEADER, *(_row(worst(groups[key])) for key in order)]
    return lines


def write_report(path: Path, results: dict, cases_path: Path) -> None:
    axes = sorted({tuple(axis) for column in results["load_axis_pf"].values() for axis in column.values()})
    lines = ["# The peer's tables between grid points", "",
             f"Written by `{results['command']}` (koibis/peer_between.py) from the case file {cases_path}. The "
             "netlist runs are ngspice on the kit's io netlist into a lumped C, c2p ramped linearly with the "
             "Liberty's input transition.", "",
             f"Each load interval is read at {', '.join(f'{share:g}' for share in results['load_shares'])} of its "
             f"width at every grid input transition, and each transition interval at "
             f"{', '.join(f'{share:g}' for share in results['transition_shares'])} of its width at every grid load. "
             f"The load axis is {'; '.join(', '.join(f'{value:g}' for value in axis) for axis in axes)} pF.", "",
             *section(results), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="koibis between",
                                     description="read the peer's delay and transition tables between grid points "
                                                 "against the netlist; exit 1 on a point beyond the bound")
    add_liberty_options(parser)
    parser.add_argument("--cases", type=Path, default=CASES, help=f"the case file (default: {CASES})")
    parser.add_argument("--report", type=Path, help="also write this markdown report")
    args = parser.parse_args(argv)
    root = Path.cwd()
    target = args.build / WORK / RESULTS
    try:
        columns = options.names(args.corners, COLUMNS, "corners")
        pads = options.names(args.pads, PEER_PADS, "pads")
        target.unlink(missing_ok=True)
        command = "koibis between" + "".join(f" {word}" for word in argv)
        results = run(root, args.build, columns, pads, args.liberty_dir, args.cases, args.jobs, command)
    except (BetweenError, PeerError, kit.KitError, judge.JudgeError, runner.RunFailed, runner.DeckError,
            MeasureError, playback.PlaybackError, options.OptionError, OSError) as error:
        print(f"koibis between failed: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(results, indent=1))
    if args.report:
        write_report(args.report, results, args.cases)
    print("\n".join(section(results)))
    misses = [row for row in results["rows"] if not row["within"]]
    if misses:
        row = worst(misses)
        print(f"koibis between: {len(misses)} of {len(results['rows'])} points beyond {results['limit_pct']:g} % or "
              f"{results['floor_ps']:g} ps; worst {row['error_pct']:+.2f} % on {row['cell']} {row['column']} "
              f"{row['table']} at {row['transition_ns']:g} ns, {row['load_pf']:g} pF", file=sys.stderr)
        return 1
    print(f"koibis between: all {len(results['rows'])} points within {results['limit_pct']:g} % or "
          f"{results['floor_ps']:g} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
