"""Whole timed paths: OpenSTA against ngspice."""

from __future__ import annotations

import argparse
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

from . import build, kit, options, runner, sweeps
from .measure import MeasureError, crossing, measure_edge
from .model import COLUMNS, Corner
from .peer import PEER_PADS, PeerError, path_loads
from .peer_liberty import Group, LibertyError, parse_liberty, standin_liberties, written_path
from .pads import pad as pad_named

ROOT = Path(__file__).resolve().parent.parent
STA = ROOT / "sta"
DESIGN, TOP = STA / "paths.v", "timed_paths"
MAP_SCRIPT, STA_SCRIPT = STA / "map.tcl", STA / "paths.tcl"

# The worst error of OpenSTA's arrival against ngspice's, in % of ngspice's
ERROR_LIMIT_PCT = 10.0

# The standard-cell Liberty corner of each IBIS column, at the same core supply and temperature as its io corner
CELL_CORNERS = {"typ": "typ_1p20V_25C", "min": "slow_1p08V_125C", "max": "fast_1p32V_m40C"}
CLOCK_PORT = "clk"

# The clock port's input transition, in the standard-cell Liberty's slew thresholds (s)
CLOCK_TRANSITION = 0.1e-9

# Clock period of a path deck: long enough that the weakest pad settles to 0.1 % of its swing between clock edges
# at the slow corner. Print steps are a count of the period, so the stop time is a whole number of them.
PERIOD_BASE, PERIOD_PER_PF = 10e-9, 6e-9  # s, s per pF of load
STEPS_PER_PERIOD = 2000
CLOCK_EDGES = 3


class PathError(RuntimeError):
    """A tool failed, a netlist holds what the path cannot use, or a figure is missing."""


# Name the ports and instances of sta/paths.v
def short_name(pad: str) -> str:
    return pad.removeprefix("sg13g2_IOPad").lower()


def data_port(pad: str) -> str:
    return f"d_{short_name(pad)}"


def output_port(pad: str) -> str:
    return f"pad_{short_name(pad)}"


def pad_instance(pad: str) -> str:
    return f"u_{short_name(pad)}"


@dataclass
class Liberty:
    """A Liberty file as peer_liberty reads it, with its cell groups by name."""

    library: Group
    cells: dict[str, Group]

    @property
    def path(self) -> Path:
        return self.library.path

    def number(self, name: str) -> float:
        """A number the library group holds once (a threshold or slew_derate_from_library)."""
        try:
            return self.library.number(name)
        except LibertyError as error:
            raise PathError(str(error)) from None

    def condition(self, name: str) -> float:
        """The voltage or temperature of the library's default operating_conditions."""
        try:
            chosen = None
            if self.library.holds("default_operating_conditions"):
                chosen = self.library.simple("default_operating_conditions")
            groups = self.library.children("operating_conditions", chosen)
            if len(groups) != 1:
                named = f" named {chosen}" if chosen is not None else ""
                raise PathError(f"{self.library.where()}: the library holds {len(groups)} operating_conditions "
                                f"groups{named}, not one")
            return groups[0].number(name)
        except LibertyError as error:
            raise PathError(str(error)) from None

    def pins(self, cell: str) -> dict[str, str]:
        """pin -> direction of one cell."""
        found = {}
        for pin in self.cells[cell].children("pin"):
            directions = [item for item in pin.attributes if item.name == "direction" and not item.complex]
            if not pin.args:
                raise PathError(f"{pin.where()}: {cell} holds a pin group without a name")
            if len(directions) != 1:
                raise PathError(f"{pin.where()}: {cell} pin {pin.name} has {len(directions)} directions, not one")
            for name in pin.args:
                if name in found:
                    raise PathError(f"{pin.where()}: {cell} pin {name} is defined twice")
                found[name] = directions[0].values[0]
        return found

    def is_flip_flop(self, cell: str) -> bool:
        return cell in self.cells and bool(self.cells[cell].children("ff"))

    def tie_level(self, cell: str) -> str | None:
        """'1' or '0' for a cell with no input whose one output is a constant, else None."""
        if cell not in self.cells:
            return None
        directions = self.pins(cell)
        if "input" in directions.values():
            return None
        outputs = [pin for pin in self.cells[cell].children("pin") if directions[pin.name] == "output"]
        if len(outputs) != 1:
            return None
        functions = [item.values[0].strip() for item in outputs[0].attributes
                     if item.name == "function" and not item.complex]
        return functions[0] if len(functions) == 1 and functions[0] in ("0", "1") else None


_LIBERTIES: dict[tuple, Liberty] = {}


def read_liberty(path: Path) -> Liberty:
    """A Liberty file, read once while it stays unchanged."""
    path = Path(path).resolve()
    if not path.is_file():
        raise PathError(f"the Liberty file is missing: {path}")
    stat = path.stat()
    key = (path, stat.st_mtime_ns, stat.st_size)
    if key in _LIBERTIES:
        return _LIBERTIES[key]
    try:
        library = parse_liberty(path)
    except LibertyError as error:
        raise PathError(str(error)) from None

    # Name each cell once
    cells: dict[str, Group] = {}
    for cell in library.children("cell"):
        if cell.name in cells:
            raise PathError(f"{cell.where()}: cell {cell.name} is defined twice, first on line "
                            f"{cells[cell.name].line}")
        cells[cell.name] = cell
    if not cells:
        raise PathError(f"{path}: no cell group")
    _LIBERTIES[key] = Liberty(library, cells)
    return _LIBERTIES[key]


def cell_liberty_path(column: str) -> Path:
    path = kit.pdk_root() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CELL_CORNERS[column]}.lib"
    if not path.is_file():
        raise PathError(f"the standard-cell Liberty is missing: {path}")
    return path


def pad_liberty_path(folder: Path, column: str) -> Path:
    path = written_path(folder, column)
    if not path.is_file():
        raise PathError(f"the pad Liberty of {column} is missing: {path}")
    return path


def check_corner(cells: Liberty, pads: Liberty, corner: Corner) -> None:
    """The standard cells' supply and temperature, and the pads' output thresholds, must be the corner's."""
    for name, wanted in (("voltage", corner.vdd), ("temperature", corner.temp)):
        if not math.isclose(cells.condition(name), wanted, abs_tol=1e-9):
            raise PathError(f"{cells.path}: {name} is {cells.condition(name):g}; the {corner.column} corner has "
                            f"{wanted:g}")
    for name in ("output_threshold_pct_rise", "output_threshold_pct_fall"):
        if not math.isclose(pads.number(name), getattr(corner, name), abs_tol=1e-9):
            raise PathError(f"{pads.path}: {name} is {pads.number(name):g}; the kit's io Liberty of "
                            f"{corner.column} has {getattr(corner, name):g}")


def _tool(command: list[str], log: Path, environment: dict | None = None) -> tuple[int, str, float]:
    """(exit code, output, CPU seconds) of one tool run, its output also written to log."""
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=environment)
        except OSError as error:
            raise PathError(f"{command[0]} could not be started: {error}") from error
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def _require(tool: str, what: str) -> None:
    if shutil.which(tool) is None:
        raise PathError(f"{tool} is not on PATH; {what}")


@dataclass
class Mapped:
    verilog: Path
    data: dict  # the Yosys JSON netlist
    top: str
    seconds: float


def _truthy(value) -> bool:
    # Yosys writes attributes as strings of binary digits
    if isinstance(value, str):
        return set(value) <= {"0", "1"} and "1" in value
    return bool(value)


def unmapped_cells(data: dict, known) -> list[str]:
    """'module/instance (type)' of every cell, in every module that is not a black box, that no Liberty holds."""
    left = []
    for module_name, module in data.get("modules", {}).items():
        if _truthy(module.get("attributes", {}).get("blackbox")):
            continue
        for name, cell in module.get("cells", {}).items():
            if cell["type"] not in known:
                left.append(f"{module_name}/{name} ({cell['type']})")
    return sorted(left)


def map_design(design: Path, top: str, cell_liberty: Path, pad_liberty: Path, folder: Path,
               stream=sys.stderr) -> Mapped:
    """Map a design with sta/map.tcl and fail on a Yosys error or a cell that neither Liberty holds."""
    _require("yosys", "the timed paths are mapped with Yosys")
    for path, what in ((design, "design"), (cell_liberty, "standard-cell Liberty"), (pad_liberty, "pad Liberty")):
        if not Path(path).is_file():
            raise PathError(f"the {what} is missing: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / f"{top}_mapped"
    for suffix in (".v", ".json"):
        stem.with_suffix(suffix).unlink(missing_ok=True)
    print(f"[yosys] mapping {design} with {Path(cell_liberty).name} and {Path(pad_liberty).name}", file=stream,
          flush=True)

    # Point TMPDIR at /tmp, because abc hangs on a long TMPDIR where TERM is unset or dumb
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["yosys", "-c", str(MAP_SCRIPT), "--", str(design), top, str(cell_liberty), str(pad_liberty),
               str(stem)]
    code, output, seconds = _tool(command, folder / "yosys.log", environment)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*ERROR\b", line)]
    if code != 0 or errors:
        raise PathError(f"yosys failed on {design}: {errors[0] if errors else f'exit code {code}'} "
                        f"(log: {folder / 'yosys.log'})")
    if not stem.with_suffix(".json").is_file() or not stem.with_suffix(".v").is_file():
        raise PathError(f"yosys wrote no {stem}.v and .json")

    # Check that every cell left is a library cell
    data = json.loads(stem.with_suffix(".json").read_text())
    if top not in data.get("modules", {}):
        raise PathError(f"{stem}.json holds no module {top}")
    known = set(read_liberty(cell_liberty).cells) | set(read_liberty(pad_liberty).cells)
    left = unmapped_cells(data, known)
    if left:
        raise PathError(f"{design}: {len(left)} cell(s) not in {Path(cell_liberty).name} or "
                        f"{Path(pad_liberty).name}: {', '.join(left[:8])}")
    counts = {}
    for cell in data["modules"][top]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    print(f"[yosys] {sum(counts.values())} cells, all from the two Liberty files: "
          + ", ".join(f"{count} {name}" for name, count in sorted(counts.items())), file=stream, flush=True)
    return Mapped(stem.with_suffix(".v"), data, top, seconds)


@dataclass(frozen=True)
class Instance:
    """One cell of a path deck: its name in the mapped netlist, its cell and the deck node of each pin."""

    name: str
    cell: str
    nodes: dict[str, str]


@dataclass(frozen=True)
class PathCells:
    pad: str
    flop: Instance
    ties: tuple[Instance, ...]
    pad_cell: Instance


def trace_path(mapped: Mapped, pad: str, cells: Liberty, pads: Liberty) -> PathCells:
    """The flip-flop, tie cells and pad of one pad's path, as the mapped netlist connects them.

    The path deck models exactly these cells, so anything else on the path is an error."""
    module = mapped.data["modules"][mapped.top]
    ports, instances = module["ports"], module["cells"]

    # Find the driver of every net
    drivers: dict[int, tuple[str, str]] = {}
    for name, port in ports.items():
        if port["direction"] == "input":
            for bit in port["bits"]:
                drivers[bit] = ("port", name)
    for name, cell in instances.items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"].get(pin, []):
                    if bit in drivers:
                        raise PathError(f"{mapped.verilog}: net {bit} has two drivers")
                    drivers[bit] = (name, pin)

    def bit_of(instance: str, pin: str) -> int:
        bits = instances[instance]["connections"].get(pin)
        if bits is None:
            raise PathError(f"{mapped.verilog}: {instance}/{pin} is not connected")
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise PathError(f"{mapped.verilog}: {instance}/{pin} is tied to {bits}, not driven by a cell")
        return bits[0]

    ties: dict[str, Instance] = {}

    def tie_node(instance: str, pin: str) -> str:
        source, _ = drivers.get(bit_of(instance, pin), ("", ""))
        if source not in instances or cells.tie_level(instances[source]["type"]) is None:
            raise PathError(f"{mapped.verilog}: {instance}/{pin} is driven by {source or 'nothing'}, not a tie cell")
        if source not in ties:
            node = f"tie{len(ties) + 1}"
            pins = [pin for pin, direction in instances[source]["port_directions"].items() if direction == "output"]
            ties[source] = Instance(source, instances[source]["type"], {pins[0]: node})
        return next(iter(ties[source].nodes.values()))

    # Check the pad instance and its output port
    name = pad_instance(pad)
    if name not in instances or instances[name]["type"] != pad:
        raise PathError(f"{mapped.verilog}: no instance {name} of {pad}")
    pad_cell = instances[name]
    if output_port(pad) not in ports or ports[output_port(pad)]["bits"] != [bit_of(name, "pad")]:
        raise PathError(f"{mapped.verilog}: {name}/pad does not drive the port {output_port(pad)}")

    # Follow c2p to the flip-flop
    flop_name, q_pin = drivers.get(bit_of(name, "c2p"), ("", ""))
    if flop_name not in instances or not cells.is_flip_flop(instances[flop_name]["type"]):
        raise PathError(f"{mapped.verilog}: {name}/c2p is driven by {flop_name or 'nothing'}, not a flip-flop")
    flop = instances[flop_name]
    c2p_bit = bit_of(name, "c2p")
    uses = [port for port in ports.values() if c2p_bit in port["bits"]]
    uses += [(cell, pin) for cell in instances.values() for pin, bits in cell["connections"].items() if c2p_bit in bits]
    if len(uses) != 2:
        raise PathError(f"{mapped.verilog}: {flop_name}/{q_pin} drives more than {name}/c2p, which the path deck "
                        "would not load it with")
    flop_nodes = {q_pin: "c2p"}
    for pin, direction in cells.pins(flop["type"]).items():
        if direction == "output":
            if pin != q_pin and flop["connections"].get(pin):
                raise PathError(f"{mapped.verilog}: {flop_name}/{pin} is connected, which the path deck would not "
                                "load it with")
            flop_nodes.setdefault(pin, f"open_{pin.lower()}")
            continue
        source = drivers.get(bit_of(flop_name, pin), ("", ""))
        if source == ("port", CLOCK_PORT):
            flop_nodes[pin] = "clk"
        elif source == ("port", data_port(pad)):
            flop_nodes[pin] = "d"
        else:
            flop_nodes[pin] = tie_node(flop_name, pin)
    if sorted(node for node in flop_nodes.values() if node in ("clk", "d")) != ["clk", "d"]:
        raise PathError(f"{mapped.verilog}: {flop_name} does not take {CLOCK_PORT} and {data_port(pad)}")

    # Tie the pad's other inputs and leave its other outputs open
    pad_nodes = {"c2p": "c2p", "pad": "pad"}
    for pin, direction in pads.pins(pad).items():
        if pin in pad_nodes:
            continue
        if direction == "input":
            pad_nodes[pin] = tie_node(name, pin)
        else:
            pad_nodes[pin] = f"open_{pin}"
    return PathCells(pad, Instance(flop_name, flop["type"], flop_nodes), tuple(ties.values()),
                     Instance(name, pad, pad_nodes))


def subcircuits(path: Path, names) -> dict[str, tuple[tuple[str, ...], str]]:
    """name -> (ports, whole .subckt block) of the named cells of a SPICE netlist."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for name in names:
        blocks = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if len(blocks) != 1:
            raise PathError(f"{path}: {len(blocks)} subcircuits {name}, not one")
        ports = tuple(word for word in blocks[0].splitlines()[0].split()[2:] if "=" not in word)
        found[name] = (ports, blocks[0])
    return found


def cell_netlist_path() -> Path:
    path = kit.pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise PathError(f"the standard cells' netlist is missing: {path}")
    return path


def write_cells(paths, folder: Path) -> tuple[Path, dict]:
    """Copy the path's standard cells out of the kit's netlist into one file, and give each cell's ports.

    Only these cells are copied. The whole netlist holds sg13g2_antennanp, whose dantenna instance carries m=1, and
    with the darea stand-in's dantenna ngspice 45 then rejects every dantenna instance ("Mismatch: 5 formal but 6
    actual params"), though it takes them with the kit's own."""
    names = sorted({path.flop.cell for path in paths} | {tie.cell for path in paths for tie in path.ties})
    found = subcircuits(cell_netlist_path(), names)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "path_cells.spice"
    target.write_text("* koibis: the path's standard cells, copied at run time from the kit's sg13g2_stdcell.spice\n"
                      + "\n\n".join(block for _, block in found.values()) + "\n")
    return target, {name: ports for name, (ports, _) in found.items()}


def instance_lines(path: PathCells, ports: dict) -> str:
    """SPICE lines of the path's cells, each pin on its node and the supplies on the core rails."""
    lines = []
    named = [("xflop", path.flop)] + [("x" + next(iter(tie.nodes.values())), tie) for tie in path.ties]
    for prefix, instance in named:
        nodes = []
        for port in ports[instance.cell]:
            if port.upper() in ("VDD", "VSS"):
                nodes.append(port.lower())
            elif port in instance.nodes:
                nodes.append(instance.nodes[port])
            else:
                raise PathError(f"{instance.cell} port {port} has no node in the mapped netlist")
        lines += [f"* {instance.name} of the mapped netlist", f"{prefix} {' '.join(nodes)} {instance.cell}"]

    # Place the pad with its supplies on the rails of the same name
    nodes = []
    for port in pad_named(path.pad).ports:
        if port in ("vss", "vdd", "iovss", "iovdd"):
            nodes.append(port)
        elif port in path.pad_cell.nodes:
            nodes.append(path.pad_cell.nodes[port])
        else:
            raise PathError(f"{path.pad} port {port} is not in the mapped netlist")
    lines += [f"* {path.pad_cell.name} of the mapped netlist", f"xpad {' '.join(nodes)} {path.pad}"]
    return "\n".join(lines)


@dataclass(frozen=True)
class Clocking:
    """The clock of a path deck: period, print step and stop (s), and the clock's full 0-100 % ramp (s)."""

    period: float
    step: float
    stop: float
    ramp: float

    @property
    def edges(self) -> tuple[float, ...]:
        """The rising clock edges' mid points: a 0, a 1 and a 0 clocked in."""
        return tuple((k + 0.5) * self.period for k in range(CLOCK_EDGES))


def clocking(load: float, cells: Liberty) -> Clocking:
    # Widen the clock's transition from the Liberty's slew thresholds to the full ramp
    span = (cells.number("slew_upper_threshold_pct_rise") - cells.number("slew_lower_threshold_pct_rise")) / 100
    ramp = CLOCK_TRANSITION * cells.number("slew_derate_from_library") / span
    period = PERIOD_BASE + PERIOD_PER_PF * load / 1e-12
    return Clocking(period, period / STEPS_PER_PERIOD, (CLOCK_EDGES + 0.5) * period, ramp)


def clock_points(clock: Clocking, vdd: float) -> list[tuple[float, float]]:
    """(time, voltage) of the clock: each rising edge centred on its mid point, high for half a period."""
    half = clock.ramp / 2
    points = [(0.0, 0.0)]
    for t in clock.edges:
        fall = t + clock.period / 2
        points += [(t - half, 0.0), (t + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def data_points(clock: Clocking, vdd: float) -> list[tuple[float, float]]:
    """(time, voltage) of the data: 0 at the first clock edge, 1 at the second and 0 at the third."""
    half = clock.ramp / 2
    points = [(0.0, 0.0)]
    for t, (before, after) in zip(clock.edges, ((0.0, vdd), (vdd, 0.0))):
        change = t + clock.period / 2
        points += [(change - half, before), (change + half, after)]
    return points


def sources(clock: Clocking, vdd: float) -> str:
    def source(name: str, node: str, points) -> str:
        return runner.wrap(f"{name} {node} 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")")

    return source("vclk", "clk", clock_points(clock, vdd)) + "\n" + source("vd", "d", data_points(clock, vdd))


def path_run(path: PathCells, corner: Corner, load: float, cells: Liberty, ports: dict, files: dict,
             folder: Path) -> tuple[runner.Run, Clocking]:
    """The ngspice run of one pad's path at one corner into a lumped C."""
    clock = clocking(load, cells)
    name = f"{path.pad}/{corner.column}/{load / 1e-12:g}pF"
    values = {
        "TITLE": f"{path.pad} {corner.column}, {load / 1e-12:g} pF, clock to pad",
        "STANDIN": files["standin"],
        "MODELS": kit.corner_models(corner),
        "NETLIST": files["netlist"],
        "CELLS": files["cells"],
        "OP_START": runner.TRANSIENT_START,
        "VDD": f"{corner.vdd:g}",
        "IOVDD": f"{corner.iovdd:g}",
        "SOURCES": sources(clock, corner.vdd),
        "INSTANCES": instance_lines(path, ports),
        "LOAD": f"{load:g}",
        "STEP": f"{clock.step:.9g}",
        "STOP": f"{clock.stop:.9g}",
        **runner.ITERATION_LIMITS,
    }
    run = runner.Run(name, folder / f"{load / 1e-12:g}pF", runner.render("timed_path.sp", values), ("wave.txt",),
                     runner.STANDIN_NAMES)
    return run, clock


@dataclass(frozen=True)
class PathEdge:
    delay: float  # clock 50 % to pad 50 % (s)
    clock_to_q: float  # clock 50 % to c2p 50 % (s)


def read_path(result: runner.Result, clock: Clocking, corner: Corner, cells: Liberty) -> dict[str, PathEdge]:
    """The rising and falling pad edge of a path run, each timed from its clock edge."""
    data = sweeps.read_columns(result.output("wave.txt"), 4)
    time_, clock_volts, pad_volts, c2p_volts = data.T
    if time_[-1] < clock.stop * (1 - 1e-6):
        raise runner.RunFailed(f"{result.run.name}: the transient ended at {time_[-1]:.4g} s, before its stop "
                               f"{clock.stop:.4g} s")
    clock_level = cells.number("input_threshold_pct_rise") / 100 * corner.vdd
    edges = {}
    for edge, t_edge in (("rise", clock.edges[1]), ("fall", clock.edges[2])):
        rising = edge == "rise"
        t_clock = crossing(time_, clock_volts, clock_level, True, t_edge - clock.period / 4)

        # Time the pad within its own clock period, settled before the edge and at the end
        start, end = t_edge - clock.period / 2, t_edge + clock.period
        window = (time_ >= start) & (time_ <= end)
        vmeas = getattr(corner, f"output_threshold_pct_{edge}") / 100 * corner.iovdd
        measured = measure_edge(time_[window] - start, pad_volts[window], t_clock - start, vmeas)
        if (measured.end > measured.start) != rising:
            raise MeasureError(f"{result.run.name}: the pad went from {measured.start:.4g} V to {measured.end:.4g} V "
                               f"where a {edge} was clocked in")
        q_level = cells.number(f"output_threshold_pct_{edge}") / 100 * corner.vdd
        t_q = crossing(time_, c2p_volts, q_level, rising, t_clock)
        edges[edge] = PathEdge(measured.delay, t_q - t_clock)
    return edges


_STA_LINE = re.compile(r"koibis-path pad=(\S+) port=(\S+) load_pf=(\S+) edge=(\S+) arrival_ns=(\S+) "
                       r"clock_transition_ns=(\S+) path=(\S+)")
_STA_DONE = re.compile(r"koibis-path done lines=(\d+)")


def read_sta(text: str, pads, loads, source: str = "OpenSTA output") -> dict[tuple[str, float, str], float]:
    """(pad, load in F, edge) -> arrival (s) from sta/paths.tcl's lines. A missing, extra or garbled line fails."""
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if problems:
        raise PathError(f"{source}: {problems[0].strip()}")
    figures, count = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("koibis-path done"):
            match = _STA_DONE.fullmatch(line.strip())
            if match is None or count is not None:
                raise PathError(f"{source}:{number}: a garbled or second end line: {line.strip()}")
            count = int(match.group(1))
            continue
        if not line.startswith("koibis-path pad="):
            continue
        match = _STA_LINE.fullmatch(line.strip())
        if match is None:
            raise PathError(f"{source}:{number}: a garbled line: {line.strip()[:120]}")
        pad, port, load_text, edge, arrival_text, transition_text, pins = match.groups()
        if pad not in pads or port != output_port(pad) or edge not in ("rise", "fall"):
            raise PathError(f"{source}:{number}: pad {pad}, port {port}, edge {edge} were not asked for")
        try:
            load_pf, arrival, transition = float(load_text), float(arrival_text), float(transition_text)
        except ValueError:
            raise PathError(f"{source}:{number}: not a number: {line.strip()[:120]}") from None
        load = next((load for load in loads if math.isclose(load / 1e-12, load_pf, rel_tol=1e-9)), None)
        if load is None:
            raise PathError(f"{source}:{number}: a load of {load_text} pF was not asked for")
        if not math.isclose(transition, CLOCK_TRANSITION / 1e-9, rel_tol=1e-9):
            raise PathError(f"{source}:{number}: the clock transition is {transition_text} ns, not "
                            f"{CLOCK_TRANSITION / 1e-9:g} ns")
        if not (math.isfinite(arrival) and arrival > 0):
            raise PathError(f"{source}:{number}: an arrival of {arrival_text} ns")

        # Check that the path runs from the clock through one flip-flop straight into the pad
        pins = pins.split(",")
        instance = pad_instance(pad)
        if (len(pins) != 6 or pins[0] != CLOCK_PORT or pins[-1] != port or pins[-2] != f"{instance}/pad"
                or pins[-3] != f"{instance}/c2p" or pins[1].split("/")[0] != pins[2].split("/")[0]):
            raise PathError(f"{source}:{number}: the path {','.join(pins)} is not clock, flip-flop, {instance}")
        key = (pad, load, edge)
        if key in figures:
            raise PathError(f"{source}:{number}: a second line for {pad} at {load_text} pF, {edge}")
        figures[key] = arrival * 1e-9

    # Check that every figure asked for is there
    wanted = [(pad, load, edge) for pad in pads for load in loads for edge in ("rise", "fall")]
    missing = [f"{pad} {load / 1e-12:g} pF {edge}" for pad, load, edge in wanted if (pad, load, edge) not in figures]
    if missing:
        raise PathError(f"{source}: no arrival for {', '.join(missing[:6])}" + (" ..." if len(missing) > 6 else ""))
    if count is None:
        raise PathError(f"{source}: no end line; OpenSTA stopped before the last path")
    if count != len(figures):
        raise PathError(f"{source}: the end line counts {count} arrivals, the output holds {len(figures)}")
    return figures


def sta_settings(liberties, netlist: Path, pads, loads) -> str:
    """The Tcl that sets sta/paths.tcl's inputs and sources it."""
    paths = " ".join(f"{{{pad} {output_port(pad)}}}" for pad in pads)
    return "\n".join([
        "# koibis: the inputs of sta/paths.tcl for one corner",
        f"set koibis_liberties [list {' '.join(str(path) for path in liberties)}]",
        f"set koibis_netlist {netlist}",
        f"set koibis_top {TOP}",
        f"set koibis_clock_port {CLOCK_PORT}",
        f"set koibis_clock_transition_ns {CLOCK_TRANSITION / 1e-9:g}",
        f"set koibis_loads_pf [list {' '.join(f'{load / 1e-12:g}' for load in loads)}]",
        f"set koibis_paths [list {paths}]",
        f"source {STA_SCRIPT}",
        "",
    ])


def run_sta(folder: Path, liberties, netlist: Path, pads, loads) -> tuple[dict, float]:
    """OpenSTA's arrivals of one corner, and its CPU seconds."""
    _require("sta", "the timed paths are timed with OpenSTA")
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder / "paths_run.tcl"
    settings.write_text(sta_settings(liberties, netlist, pads, loads))
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(settings)]
    code, output, seconds = _tool(command, folder / "sta.log")
    if code != 0:
        errors = [line.strip() for line in output.splitlines() if "rror" in line]
        raise PathError(f"OpenSTA exited with {code}: {errors[0] if errors else 'no message'} "
                        f"(log: {folder / 'sta.log'})")
    return read_sta(output, pads, loads, str(folder / "sta.log")), seconds


@dataclass(frozen=True)
class Row:
    pad: str
    column: str
    load: float  # F
    edge: str
    sta: float  # s
    spice: float  # s

    @property
    def error(self) -> float:
        """OpenSTA's arrival less ngspice's, in % of ngspice's."""
        return (self.sta - self.spice) / self.spice * 100.0

    @property
    def where(self) -> str:
        return f"{self.pad}, {self.column}, {self.load / 1e-12:g} pF, {self.edge}"


def worst(rows) -> Row:
    """The row of the largest |error|; the first of equals."""
    if not rows:
        raise PathError("no timed path to compare")
    return max(rows, key=lambda row: abs(row.error))


def within_limit(row: Row) -> bool:
    return abs(row.error) <= ERROR_LIMIT_PCT


@dataclass
class Outcome:
    rows: list[Row] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    runs: int = 0
    failed_runs: int = 0
    spice_seconds: float = 0.0
    tool_seconds: float = 0.0
    wall_seconds: float = 0.0
    jobs: int = 1
    started: str = field(default_factory=lambda: time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))


def table(rows) -> list[str]:
    lines = ["| pad | corner | load (pF) | edge | OpenSTA (ns) | ngspice (ns) | error (%) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.pad} | {row.column} | {row.load / 1e-12:g} | {row.edge} | {row.sta / 1e-9:.4f} | "
                     f"{row.spice / 1e-9:.4f} | {row.error:+.2f} |")
    return lines


def write_report(path: Path, outcome: Outcome, pad_folder: Path, standin: bool, command: str) -> None:
    lines = ["# Whole timed paths", "",
             f"This file is generated by `{command}` (koibis/timed_paths.py), run started {outcome.started}. "
             "Do not edit it by hand.", "",
             "Each path is a flip-flop of the kit's standard cells that clocks data into c2p of a pad, which drives a "
             "lumped C. OpenSTA times it from the clock edge to the pad on the Yosys netlist, and ngspice runs the "
             "same cells' netlists at the same corner and load. The error is OpenSTA's arrival less ngspice's, in % "
             f"of ngspice's, and a path passes within {ERROR_LIMIT_PCT:g} %.", ""]
    if standin:
        lines += ["The pad Liberty here is a stand-in, a run-time copy of the kit's io Liberty. These figures show "
                  "that the machinery works and are not the written library's.", ""]
    lines += [f"Pad Liberty: `{pad_folder}`. Clock transition: {CLOCK_TRANSITION / 1e-9:g} ns in the standard-cell "
              "Liberty's slew thresholds.", ""]
    lines += table(outcome.rows) + [""]
    if outcome.rows:
        top = worst(outcome.rows)
        verdict = "within" if within_limit(top) else "over"
        lines.append(f"The worst error is {top.error:+.2f} % ({top.where}), {verdict} the limit of "
                     f"{ERROR_LIMIT_PCT:g} %.")
    if outcome.failures:
        lines += ["", "Failed:", ""] + [f"- {failure}" for failure in outcome.failures]
    lines += ["", f"{outcome.runs} ngspice runs ({outcome.failed_runs} failed) took {outcome.spice_seconds:.1f} core-s "
              f"in {outcome.wall_seconds:.1f} s wall at {outcome.jobs} at a time; Yosys and OpenSTA took "
              f"{outcome.tool_seconds:.1f} core-s.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def run(columns, pads, loads, pad_folder: Path, build_folder: Path, jobs: int, standin: bool = False,
        stream=sys.stderr, command: str = "koibis paths") -> Outcome:
    # Resolve the folders, because ngspice runs in each run's own folder
    folder, pad_folder = Path(build_folder).resolve() / "sta", Path(pad_folder).resolve()
    outcome = Outcome(jobs=jobs)
    if standin:
        pad_folder = standin_liberties(folder / "standin", columns)
        print(f"[paths] pad Liberty: the kit's io Liberty copied to {pad_folder} as a stand-in", file=stream)

    # Read the corners and check the libraries against them
    corners = kit.corners(columns)
    cell_libraries = {column: read_liberty(cell_liberty_path(column)) for column in columns}
    pad_libraries = {column: read_liberty(pad_liberty_path(pad_folder, column)) for column in columns}
    for column in columns:
        check_corner(cell_libraries[column], pad_libraries[column], corners[column])
        missing = [pad for pad in pads if pad not in pad_libraries[column].cells]
        if missing:
            raise PathError(f"{pad_libraries[column].path} has no cell {', '.join(missing)}")

    # Map once, and trace each pad's path
    first = columns[0]
    mapped = map_design(DESIGN, TOP, cell_libraries[first].path, pad_libraries[first].path, folder, stream)
    outcome.tool_seconds += mapped.seconds
    paths = {pad: trace_path(mapped, pad, cell_libraries[first], pad_libraries[first]) for pad in pads}
    cells_file, ports = write_cells(paths.values(), folder / "kit")
    netlist, standin_diodes = build.kit_copies(folder)
    files = {"netlist": netlist, "standin": standin_diodes, "cells": cells_file}

    # Time every corner once
    arrivals = {}
    for column in columns:
        print(f"[sta] {column}: {len(pads)} pads at {len(loads)} loads", file=stream, flush=True)
        arrivals[column], seconds = run_sta(folder / column, [cell_libraries[column].path, pad_libraries[column].path],
                                            mapped.verilog, pads, loads)
        outcome.tool_seconds += seconds

    # Run the path decks
    plans, runs = [], []
    for column in columns:
        for pad in pads:
            for load in loads:
                run_, clock = path_run(paths[pad], corners[column], load, cell_libraries[column], ports, files,
                                       folder / "runs" / pad / column)
                runs.append(run_)
                plans.append((pad, column, load, clock))
    results: list[runner.Result] = []
    flow = runner.Flow(jobs=jobs, stream=stream)
    flow.group(runs, then=results.extend, label="paths")
    summary = flow.wait()
    outcome.runs, outcome.failed_runs = summary.runs, summary.failed
    outcome.spice_seconds, outcome.wall_seconds = summary.core_seconds, summary.wall_seconds

    # Compare
    for (pad, column, load, clock), result in zip(plans, results):
        if not result.ok:
            outcome.failures.append(f"{result.run.name}: {result.failure}")
            continue
        try:
            edges = read_path(result, clock, corners[column], cell_libraries[column])
        except (MeasureError, runner.RunFailed) as error:
            outcome.failures.append(f"{result.run.name}: {error}")
            continue
        for edge in ("rise", "fall"):
            outcome.rows.append(Row(pad, column, load, edge, arrivals[column][(pad, load, edge)], edges[edge].delay))
    return outcome


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="koibis paths",
                                  description="time clock-to-pad paths with OpenSTA and compare them with ngspice")
    top.add_argument("--jobs", type=options.jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
    top.add_argument("--corners", help=f"comma-separated corners (default: {', '.join(COLUMNS)})")
    top.add_argument("--pads", help=f"comma-separated pads (default: {', '.join(PEER_PADS)})")
    top.add_argument("--pad-liberty-dir", type=Path, default=Path("liberty"),
                     help="the folder of the written pad Liberty, sg13g2_io_peer_<corner>.lib")
    top.add_argument("--standin", action="store_true",
                     help="time against a run-time copy of the kit's io Liberty instead, to prove the machinery")
    top.add_argument("--build", type=Path, default=Path("build"))
    top.add_argument("--report", type=Path, help="where the markdown report goes (default: BUILD/sta/paths.md)")
    return top


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    try:
        columns = options.names(args.corners, COLUMNS, "corners")
        pads = options.names(args.pads, PEER_PADS, "pads")
    except options.OptionError as error:
        raise SystemExit(f"koibis paths: {error}") from None
    command = " ".join(["koibis paths", *argv])
    try:
        loads = path_loads()
        outcome = run(columns, pads, loads, args.pad_liberty_dir, args.build, args.jobs, args.standin,
                      command=command)
    except (PathError, PeerError, kit.KitError, runner.RunFailed, runner.DeckError, MeasureError, OSError) as error:
        print(f"koibis timed paths: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # Print the table, the worst error and the failures
    for line in table(outcome.rows):
        print(line)
    report = args.report or args.build / "sta" / "paths.md"
    write_report(report, outcome, args.pad_liberty_dir if not args.standin else args.build / "sta" / "standin",
                 args.standin, command)
    for failure in outcome.failures:
        print(f"failed: {failure}", file=sys.stderr)
    passed = not outcome.failures
    if outcome.rows:
        top = worst(outcome.rows)
        passed = passed and within_limit(top)
        print(f"worst error {top.error:+.2f} % at {top.where} (limit {ERROR_LIMIT_PCT:g} %)")
    print(f"{outcome.runs} ngspice runs, {outcome.failed_runs} failed, {outcome.spice_seconds:.1f} core-s in "
          f"{outcome.wall_seconds:.1f} s wall; Yosys and OpenSTA {outcome.tool_seconds:.1f} core-s; report {report}",
          file=sys.stderr)
    return 0 if passed and outcome.rows else 1


if __name__ == "__main__":
    sys.exit(main())
