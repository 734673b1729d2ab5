"""The gate-aware subcircuit of sg13g2_IOPadInOut4mA at typ."""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import case
from koibis import aware_bench, build, gate_aware, kit, playback, runner, slices, sweeps
from koibis.gate_aware import Charges, GateAwareError, Parts, Shape, Written
from koibis.measure import crossing
from koibis.model import ExternalModel, IbisModel
from koibis.pads import pad as pad_named
from koibis.playback import STIMULUS, Load

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "hat_weight_wrong.patch"
PAD = pad_named("sg13g2_IOPadInOut4mA")
COLUMN = "typ"
JOBS = 2
LIMIT = 2.0  # %, the spec's limit for table current, playback level and overshoot
VCC = 3.3

# A surface whose corner values all differ, on a gate axis of uneven steps and a pad axis to 7.2 V (A)
LEVELS = (0.0, 1.0, 2.5)
AXIS = (-1.0, 0.0, 2.0, 7.2)
VALUES = np.array([[-4.0, 0.0, 2.0, 3.0], [-6.0, 1.0, 5.0, 9.0], [-9.0, 3.0, 8.0, 15.0]]) * 1e-3


def pool_run(runs, label):
    results = runner.Pool(jobs=JOBS).run(runs, label)
    failed = [f"{result.run.name}: {result.failure}" for result in results if not result.ok]
    assert not failed, failed
    return {result.run.name: result for result in results}


def pwl_pattern(times, low, high, ramp):
    """pwl() points of a line that starts low and toggles at each time, each toggle centred there."""
    points, level = [f"0 {low:g}"], low
    for time in times:
        new = high if level == low else low
        points += [f"{time - ramp / 2:.6e} {level:g}", f"{time + ramp / 2:.6e} {new:g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def with_source(run, prefix, source):
    """The run with its one line that starts with prefix replaced by source."""
    lines = run.deck.splitlines()
    (index,) = [number for number, line in enumerate(lines) if line.startswith(prefix)]
    lines[index] = source
    run.deck = "\n".join(lines) + "\n"
    return run


def synthetic_text():
    return "bcell_s p r I = " + gate_aware.surface_expression("v(g,r)", "v(p,r)", LEVELS, AXIS, VALUES)


def flat_charges(capacitance):
    """A cell whose pad capacitance is the same at every gate level and pad bias."""
    levels, biases = (0.0, VCC), (0.0, VCC)
    cpp = np.full((2, 2), capacitance)
    return Charges(levels, biases, np.zeros((2, 2)), np.zeros((2, 2)), {"cpp": cpp}, 0.0)


# Build the parts once


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The gate-aware parts, subcircuit and [External Model] of the pad at typ, from the build's own runs."""
    build_dir, corners, grid, netlist, standin = build.prepare(tmp_path_factory.mktemp("gate_aware") / "build")
    corner = corners[COLUMN]
    text = netlist.read_text()
    stage = slices.stage_of(text, PAD, netlist)
    stage = (stage, slices.write_stage(stage, build_dir / "kit"))
    drivers = gate_aware.gate_drivers(text, PAD)
    aware = (drivers, gate_aware.write_drivers(drivers, netlist, build_dir / "kit", PAD))

    # Characterise
    runs = build.plan_runs(PAD, corner, grid, netlist, standin, build_dir, stage, aware)
    print(f"characterise {PAD.name} at {COLUMN}: {len(runs)} runs", flush=True)
    results = runner.Pool(jobs=JOBS).run(runs, "characterise")
    data = build.read_results(PAD, corner, grid, results, stage, aware=True)
    # Accept the missing fine threshold sweeps, which a build places from the coarse ones in a later group
    assert [failure for failure in data.failures if "thresholds" not in failure] == []
    parts = gate_aware.parts_of(data)

    # Write the subcircuit and its [External Model]
    subckt = gate_aware.subckt_text(PAD.name, COLUMN, parts, f"{PAD.name} {COLUMN}, test build", PAD.has_enable)
    file = gate_aware.file_name(PAD.name, COLUMN)
    external = ExternalModel({COLUMN: (file, gate_aware.subckt_name(PAD.name, COLUMN))},
                             gate_aware.ports_of(PAD.has_enable), {"D_drive": "my_drive", "D_enable": "my_enable"},
                             "A_pdref", *gate_aware.D_TO_A, {file: subckt})
    model = IbisModel(PAD.name, PAD.model_type, "gate-aware", {COLUMN: corner}, {COLUMN: parts.c_comp},
                      external=external)
    models = "\n".join([*kit.model_lines(corner.process), f".temp {corner.temp:g}"])
    return SimpleNamespace(root=build_dir, corner=corner, netlist=netlist, standin=standin, data=data, parts=parts,
                           text=subckt, model=model, models=models)


@pytest.fixture(scope="module")
def points(built):
    """The netlist's cells and gate drivers at the bench's mid points and charge points, by element."""
    found = aware_bench.point_runs(PAD, built.corner, built.model, built.netlist.read_text(), built.netlist,
                                   built.models, built.root / "points")
    for element, run in found:
        run.name = f"points/{element}"
    print(f"run the bench points of {len(found)} tables", flush=True)
    results = pool_run([run for _, run in found], "points")
    return {element: results[run.name] for element, run in found}


# R15: the residual C_comp network


def test_residual_network_recovers_a_synthetic_network():
    print("fit jwC0 + two branches jwCk / (1 + jwRkCk) above 10 fF of cells", flush=True)
    c0, branches, cells = 20e-15, ((30e-15, 6000.0), (60e-15, 1300.0)), 10e-15
    parts = Parts(VCC, charges={"ngate": flat_charges(cells / 2), "pgate": flat_charges(cells / 2)})
    start, stop, per_decade = gate_aware.ADMITTANCE_SPAN
    frequency = np.logspace(math.log10(start), math.log10(stop), round(math.log10(stop / start) * per_decade) + 1)
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * (c0 + cells) + sum(1j * omega * c / (1 + 1j * omega * r * c) for c, r in branches)
    found_c0, found_branches, misfit = gate_aware.residual_network(parts, frequency, admittance)
    print(f"C0 {found_c0 * 1e15:.2f} fF, branches " + ", ".join(f"{c * 1e15:.2f} fF behind {r:.1f} ohm"
                                                              for c, r in found_branches) + f", misfit {misfit:.2f} %")
    # Compare the network's admittance, since the time-constant grid is coarse: the admittance is what the pad shows
    def network(c, pairs):
        return 1j * omega * c + sum(1j * omega * cap / (1 + 1j * omega * res * cap) for cap, res in pairs if cap > 0)

    error = np.abs(network(found_c0, found_branches) - network(c0, branches)) / np.abs(network(c0 + cells, branches))
    assert float(np.max(error)) * 100 <= 1.0
    assert found_c0 + sum(c for c, _ in found_branches) == pytest.approx(c0 + sum(c for c, _ in branches), rel=0.01)


def residual_against_stage(built, at):
    """(network, stage less the cells) admittance at one frequency of the stage's AC run."""
    frequency, admittance = built.data.aware["admittance_stage"]
    (index,) = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    omega = 2 * math.pi * frequency[index]
    parts = built.parts
    rest = admittance[index] - 1j * omega * gate_aware.cells_capacitance(parts)
    network = 1j * omega * parts.c_comp + sum(1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
                                              for capacitance, resistance in parts.branches)
    return network, rest


def test_residual_c_comp_is_the_stage_less_the_cells_at_10_mhz(built):
    _, rest = residual_against_stage(built, 10e6)
    omega = 2 * math.pi * 10e6
    held = built.parts.c_comp + sum(capacitance for capacitance, _ in built.parts.branches)
    error = abs(held - rest.imag / omega) / (rest.imag / omega) * 100
    print(f"C0 + C1 {held * 1e15:.2f} fF, stage less cells {rest.imag / omega * 1e15:.2f} fF ({error:.2f} %), "
          f"ccomp_stage {built.data.stage_c_comp * 1e15:.2f} fF")
    assert error <= LIMIT


def test_residual_network_follows_the_stage_at_1_ghz(built):
    network, rest = residual_against_stage(built, 1e9)
    error = abs(network - rest) / abs(rest) * 100
    print(f"network {network:.4g} S, stage less cells {rest:.4g} S ({error:.2f} %), fit_error "
          f"{built.parts.fit_error:.2f} %")
    assert error <= 10.0


# R16: lvld_n follows D_drive and D_enable


def test_two_edge_pattern_settles_at_each_rail(built):
    corner, external = built.corner, built.model.external
    load = Load("r_1k_half_vcc", "reference", r=1000.0)
    # Take the window from the load alone, since it has no C for r_on to charge
    step, stop = playback.window(PAD, load, 0.0)
    second = STIMULUS + 3e-9
    played = playback.external_run(built.model, COLUMN, load, "rise", built.root / "two_edges" / "played",
                                   "two_edges/played", (step, stop))
    with_source(played, "vd_drive ", "vd_drive d_drive 0 "
                + pwl_pattern((STIMULUS, second), external.vlow, external.vhigh, external.trise))
    netlist = playback.netlist_run(PAD, corner, load, "rise", built.netlist, built.standin,
                                   built.root / "two_edges" / "netlist", "two_edges/netlist", built.models,
                                   (step, stop), f"vc2p_en c2p_en 0 {corner.vdd:g}")
    with_source(netlist, "vc2p ", "vc2p c2p 0 " + pwl_pattern((STIMULUS, second), 0.0, corner.vdd, sweeps.T_EDGE))
    print("drive a rise and a fall 3 ns later into 1 kohm to Vcc/2", flush=True)
    results = pool_run([played, netlist], "two edges")

    # Compare the level before the second edge and at the end
    levels = {}
    for name, result in results.items():
        time, volts = sweeps.read_wave(result, stop)
        levels[name] = (float(np.interp(second - 0.1e-9, time, volts)), float(volts[-1]))
    for index, edge in enumerate(("rise", "fall")):
        mine, theirs = levels["two_edges/played"][index], levels["two_edges/netlist"][index]
        error = abs(mine - theirs) / corner.vcc * 100
        print(f"after the {edge}: played {mine:.4f} V, netlist {theirs:.4f} V ({error:.2f} % of Vcc)")
        assert error <= LIMIT


def test_short_pulse_into_20pf(built):
    corner, external = built.corner, built.model.external
    load = Load("c_20p", "lumped-c", c=20e-12)
    width, later = 150e-12, 4e-9
    edges = (STIMULUS, STIMULUS + width, STIMULUS + later)
    step, stop = 20e-12, STIMULUS + later + 15e-9
    played = playback.external_run(built.model, COLUMN, load, "rise", built.root / "pulse" / "played",
                                   "pulse/played", (step, stop))
    with_source(played, "vd_drive ", "vd_drive d_drive 0 "
                + pwl_pattern(edges, external.vlow, external.vhigh, external.trise))
    netlist = playback.netlist_run(PAD, corner, load, "rise", built.netlist, built.standin,
                                   built.root / "pulse" / "netlist", "pulse/netlist", built.models, (step, stop),
                                   f"vc2p_en c2p_en 0 {corner.vdd:g}")
    with_source(netlist, "vc2p ", "vc2p c2p 0 " + pwl_pattern(edges, 0.0, corner.vdd, sweeps.T_EDGE))
    print("drive a 150 ps pulse, then a rise 4 ns after the first edge, into 20 pF", flush=True)
    results = pool_run([played, netlist], "pulse")

    # Print the pulse's peak and the next edge's delay
    for name, result in sorted(results.items()):
        time, volts = sweeps.read_wave(result, stop)
        peak = float(volts[time < edges[-1]].max())
        delay = crossing(time, volts, corner.vcc / 2, True, edges[-1]) - edges[-1]
        print(f"{name}: pulse peak {peak * 1e3:.2f} mV, next edge's delay {delay * 1e12:.1f} ps")


def test_off_state_on_the_stiff_line(built):
    corner = built.corner
    (load,) = playback.stiff_lines(playback.read_loads(ROOT / playback.LOADS))
    step, stop = playback.window(PAD, load, 0.0)
    controls = sweeps.controls_lines(PAD, "off", corner.vdd)
    runs = []
    for edge in ("rise", "fall"):
        runs.append(playback.netlist_run(PAD, corner, load, edge, built.netlist, built.standin,
                                         built.root / "stiff" / f"netlist_{edge}", f"stiff/netlist/{edge}",
                                         built.models, (step, stop), controls))
        runs.append(playback.external_run(built.model, COLUMN, load, edge, built.root / "stiff" / f"played_{edge}",
                                          f"stiff/played/{edge}", (step, stop)))
    print(f"drive the pad off from {load.name}", flush=True)
    results = pool_run(runs, "stiff line")

    for edge in ("rise", "fall"):
        theirs = playback.read_edge(results[f"stiff/netlist/{edge}"], stop, corner.vcc / 2, load)
        mine = playback.read_edge(results[f"stiff/played/{edge}"], stop, corner.vcc / 2, load)
        error = abs(mine.overshoot - theirs.overshoot) / corner.vcc * 100
        print(f"{edge}: overshoot played {mine.overshoot:.4f} V, netlist {theirs.overshoot:.4f} V "
              f"({error:.2f} % of Vcc)")
        assert error <= LIMIT


# R18 and R22: flat past the gate levels, one pad axis to 7.2 V


def test_written_surface_by_hand():
    written = gate_aware.read_written(synthetic_text())["bcell_s"]
    assert written.levels == LEVELS

    def both(gate, pad):
        found = (written.value(gate, pad), gate_aware.surface_value(LEVELS, AXIS, VALUES, gate, pad))
        print(f"gate {gate:5.2f} V, pad {pad:5.2f} V: {found[0] * 1e3:.4f} mA, {found[1] * 1e3:.4f} mA")
        return found

    # Hold the end rows past the gate levels
    for pad in (-2.0, -0.5, 1.0, 4.6, 7.9):
        assert both(-0.6, pad) == pytest.approx(both(0.0, pad), abs=1e-12)
        assert both(3.1, pad) == pytest.approx(both(2.5, pad), abs=1e-12)

    # Interpolate off the grid: gate 1.6 V is 0.4 of 1.0 to 2.5 V, pad 1.0 V half of 0 to 2.0 V
    assert both(1.6, 1.0) == pytest.approx((0.6 * 3.0e-3 + 0.4 * 5.5e-3,) * 2, abs=1e-12)
    # Interpolate in the last interval of both: gate 0.8 of 1.0 to 2.5 V, pad half of 2.0 to 7.2 V
    assert both(2.2, 4.6) == pytest.approx((0.2 * 7.0e-3 + 0.8 * 11.5e-3,) * 2, abs=1e-12)
    # Read past 2 Vcc of min (6.0 V): pad 6.68 V is 0.9 of 2.0 to 7.2 V
    assert both(0.5, 6.68) == pytest.approx((0.5 * 2.9e-3 + 0.5 * 8.6e-3,) * 2, abs=1e-12)
    # Follow the end slope past the pad axis: row 0 falls 4 mA a volt below 0 V
    assert both(-0.6, -2.0) == pytest.approx((-8.0e-3,) * 2, abs=1e-12)


def test_pad_axis_runs_to_7v2_at_every_corner(tmp_path):
    axis = tuple(round(-3.6 + 0.1 * step, 9) for step in range(109))
    for corner in kit.corners().values():
        print(f"read a cell sweep at {corner.column} (2 Vcc = {2 * corner.vcc:g} V)", flush=True)
        levels = gate_aware.gate_levels(corner.vcc)
        folder = tmp_path / corner.column
        folder.mkdir()
        (folder / "surface.txt").write_text("".join(f"{pad:.6f} {1e-3 * pad * (1 + number):.6e} 0 {level:.6f}\n"
                                                    for number, level in enumerate(levels) for pad in axis))
        result = runner.Result(runner.Run(f"cell/{corner.column}", folder, ""))
        surface = gate_aware.readers(corner.vcc)["cell_ngate"](result)
        assert surface.axis == axis
        assert surface.axis[-1] >= 2 * corner.vcc


def test_built_rows_run_to_7v2(built):
    written = gate_aware.read_written(built.text)
    for element in ("bcell_n", "bcell_p", "cgq_n", "cpq_n", "cgq_p", "cpq_p"):
        print(f"{element}: {len(written[element].rows)} rows", flush=True)
        assert all(axis[0] == -3.6 and axis[-1] == 7.2 for axis, _ in written[element].rows)

    # Keep each thinned cell row within THIN of the peak past 2 Vcc of min
    for element, gate in (("bcell_n", "ngate"), ("bcell_p", "pgate")):
        cell = built.parts.cells[gate]
        tolerance = gate_aware.THIN * float(np.max(np.abs(cell.current)))
        for level in cell.levels:
            for pad in (6.05, 6.45, 6.95, 7.15):
                exact = gate_aware.surface_value(cell.levels, cell.axis, cell.current, level, pad)
                assert abs(written[element].value(level, pad) - exact) <= tolerance * 1.001


# Evaluate the surface expression in ngspice


def test_ngspice_evaluates_the_expression_as_written(tmp_path):
    gates = (-1.7, -0.6, 0.5, 1.6, 2.2, 3.1, 4.0)
    pads = (-2.0, -0.5, 1.0, 4.6, 6.68, 7.9)
    # Break the line between terms, each continuation keeping its sum's own "+"
    body = "\n+ + ".join(synthetic_text().split(" + "))
    deck = f"""* koibis test: one written surface between two driven nodes
.global sub!
vsub sub! 0 0
vr r 0 0.7
vg g r 0
vp p r 0
{body}

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=10
foreach gate {' '.join(f'{gate:g}' for gate in gates)}
  alter vg dc = $gate
  foreach pad {' '.join(f'{pad:g}' for pad in pads)}
    alter vp dc = $pad
    op
    let vgate = v(g) - v(r)
    let vpad = v(p) - v(r)
    let ipad = -i(vp)
    wrdata points.txt vgate vpad ipad
    destroy all
  end
end
.endc
.end
"""
    print(f"evaluate the synthetic surface at {len(gates) * len(pads)} points in ngspice", flush=True)
    result = runner.execute(runner.Run("surface", tmp_path / "surface", deck, ("points.txt",)))
    assert result.ok, result.failure
    data = sweeps.read_columns(result.output("points.txt"), 4)
    assert len(data) == len(gates) * len(pads)

    written = gate_aware.read_written(synthetic_text())["bcell_s"]
    worst = 0.0
    for _, gate, pad, current in data:
        for found in (written.value(gate, pad), gate_aware.surface_value(LEVELS, AXIS, VALUES, gate, pad)):
            worst = max(worst, abs(found - current))
    print(f"worst difference {worst:.3g} A")
    assert worst <= 1e-9


# R21: a planted error in one hat weight


@pytest.fixture(scope="module")
def faulty_text(built, tmp_path_factory):
    """The subcircuit written from the same parts by a copy of gate_aware.py with the hat fault."""
    folder = tmp_path_factory.mktemp("hat_fault")
    copy = folder / "koibis" / "gate_aware.py"
    copy.parent.mkdir()
    shutil.copyfile(ROOT / "koibis" / "gate_aware.py", copy)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Load the copy inside the package, so that its relative imports resolve
    name = "koibis.gate_aware_with_hat_fault"
    spec = importlib.util.spec_from_file_location(name, copy)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    try:
        spec.loader.exec_module(module)
        text = module.subckt_text(PAD.name, COLUMN, built.parts, f"{PAD.name} {COLUMN}, hat fault", PAD.has_enable)
    finally:
        del sys.modules[name]
    assert text != built.text
    return text


def element_cell(text: str, element: str, gate: str, name: str) -> str:
    """One written current surface as a cell of gate_cell.sp: iovss iovdd pad gate."""
    lines = text.splitlines()
    (start,) = [number for number, line in enumerate(lines) if line.split()[:1] == [element]]
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    body = "\n".join(lines[start:end]).replace(f"{element} A_signal A_pdref ", "bsurf pad iovss ", 1)
    body = body.replace(f"v({gate},A_pdref)", "v(gate,iovss)").replace("v(A_signal,A_pdref)", "v(pad,iovss)")
    return f".subckt {name} iovss iovdd pad gate\n{body}\n.ends {name}\n"


class Evaluated:
    """A written surface as ngspice evaluated it at the bench's points, for surface_error to read."""

    def __init__(self, found, peak: float):
        self.table = {(level, pad): found.current[row, column] for row, level in enumerate(found.levels)
                      for column, pad in enumerate(found.axis)}
        self.divisor = peak

    def value(self, level: float, pad: float) -> float:
        return self.table[(level, pad)]

    def peak(self) -> float:
        return self.divisor


def bench_span(surface: Written):
    return aware_bench.mid_span((min(row[0][0] for row in surface.rows), max(row[0][-1] for row in surface.rows)))


def test_bench_errors_of_the_true_surfaces(built, points):
    written = gate_aware.read_written(built.text)
    for element in ("bcell_n", "bcell_p", "bdrv_n", "bdrv_p"):
        surface = written[element]
        error, where = aware_bench.surface_error(surface, points[element],
                                                 aware_bench.point_levels(element, surface), bench_span(surface))
        print(f"{element}: {error:.2f} % of its peak at {where}")
        assert error <= LIMIT
    # The ngate cell is the one the hat fault is judged on
    surface = written["bcell_n"]
    error, _ = aware_bench.surface_error(surface, points["bcell_n"], aware_bench.point_levels("bcell_n", surface),
                                         bench_span(surface))
    assert error <= LIMIT


def test_hat_fault_shows_where_ngspice_evaluates_the_surface(built, points, faulty_text):
    true = gate_aware.read_written(built.text)["bcell_n"]
    levels, span = aware_bench.mid_points(true.levels), bench_span(true)
    runs = []
    for label, text in (("true", built.text), ("faulty", faulty_text)):
        path = built.root / "hat_fault" / f"{label}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(element_cell(text, "bcell_n", "ngate", f"written_{label}"))
        run = gate_aware.cell_run(PAD, built.corner, f"written_{label}", f"written_{label}", levels, span, path,
                                  built.root / "hat_fault", built.models)
        run.name = f"hat_fault/{label}"
        runs.append(run)
    print("evaluate bcell_n of the true and the faulty subcircuit at the bench's mid points", flush=True)
    results = pool_run(runs, "hat fault")

    errors = {}
    for label in ("true", "faulty"):
        evaluated = Evaluated(gate_aware.read_cell(results[f"hat_fault/{label}"], levels, span), true.peak())
        errors[label], where = aware_bench.surface_error(evaluated, points["bcell_n"], levels, span)
        print(f"{label} bcell_n in ngspice: {errors[label]:.2f} % of its peak at {where}")
    assert errors["true"] <= LIMIT < errors["faulty"]


def test_bench_points_catch_the_hat_fault(built, points, faulty_text):
    errors = {}
    for label, text in (("true", built.text), ("faulty", faulty_text)):
        surface = gate_aware.read_written(text)["bcell_n"]
        errors[label], where = aware_bench.surface_error(surface, points["bcell_n"],
                                                         aware_bench.point_levels("bcell_n", surface),
                                                         bench_span(surface))
        print(f"{label} bcell_n by the bench: {errors[label]:.2f} % of its peak at {where}")
    assert errors["true"] <= LIMIT < errors["faulty"]


# Clamps past the rails


def test_clamps_against_the_netlist_past_the_rails(built):
    corner, parts = built.corner, built.parts
    volts = [-1.0, corner.vcc + 1.0]
    span = (volts[0], volts[1], volts[1] - volts[0])
    netlist = sweeps.op_points_run(PAD, corner, "off", volts, built.netlist, built.root / "clamps" / "netlist",
                                   "clamps/netlist", built.models)
    played = aware_bench.dc_run(built.model, COLUMN, "off", span, built.root / "clamps" / "played", "clamps/played")
    print(f"hold the pad off at {volts[0]:g} V and {volts[1]:g} V", flush=True)
    results = pool_run([netlist, played], "clamps")
    theirs = sweeps.read_op_points(results["clamps/netlist"], volts)
    vpad, mine = sweeps.read_span(results["clamps/played"], span)
    assert vpad == pytest.approx(volts)

    # Count the cells' backward conduction once, then twice
    for pad, expected, found in zip(volts, theirs, mine):
        cells = sum(gate_aware.surface_value(parts.cells[gate].levels, parts.cells[gate].axis,
                                             parts.cells[gate].current, level, pad)
                    for gate, level in gate_aware.off_levels(corner.vcc).items())
        error = abs(found - expected) / abs(expected) * 100
        twice = abs(found + cells - expected) / abs(expected) * 100
        print(f"{pad:5.2f} V: netlist {expected * 1e3:.4f} mA, played {found * 1e3:.4f} mA ({error:.2f} %), "
              f"cells twice {(found + cells) * 1e3:.4f} mA ({twice:.2f} %)")
        assert error <= LIMIT < twice


# Charge tables at one AC point


CHARGES = ["cgq_n", "cpq_n", "cdrv_n", "cgq_p", "cpq_p", "cdrv_p"]


@pytest.mark.parametrize("element", CHARGES)
def test_charge_table_against_its_ac_point(built, points, element):
    surface = gate_aware.read_written(built.text)[element]
    level, bias = aware_bench.charge_point(surface, built.corner.vcc)
    error, what = aware_bench.charge_error(element, surface, points[element], level, bias)
    print(f"{element}: {error:.2f} % ({what})")
    assert error <= aware_bench.CHARGE_LIMIT


def test_charge_table_scaled_by_two_misses(built, points):
    surface = gate_aware.read_written(built.text)["cgq_n"]
    doubled = Written(surface.hats, tuple((axis, tuple(2 * value for value in values))
                                          for axis, values in surface.rows))
    level, bias = aware_bench.charge_point(doubled, built.corner.vcc)
    error, what = aware_bench.charge_error("cgq_n", doubled, points["cgq_n"], level, bias)
    print(f"cgq_n doubled: {error:.2f} % ({what})")
    assert error > aware_bench.CHARGE_LIMIT


# Refuse what cannot be made or read


def test_gate_drivers_refuses_a_shifter_without_lvld_n():
    text = case("netlist_shifter_without_lvld_n.spi").read_text()
    print("walk from ngate to a level shifter whose latch node is shift_n", flush=True)
    with pytest.raises(GateAwareError, match="ngate"):
        gate_aware.gate_drivers(text, PAD)

    # Find both drivers once the node has the kit's name, so that the case fails for that name alone
    drivers = gate_aware.gate_drivers(text.replace("shift_n", "lvld_n"), PAD)
    assert {gate: driver.lvld for gate, driver in drivers.items()} == {
        "ngate": "xgatedec.xngate_levelup.lvld_n", "pgate": "xgatedec.xpgate_levelup.lvld_n"}


def test_edge_shape_refuses_a_wave_short_of_its_levels():
    time = np.linspace(0.0, 3e-9, 3001)
    ramp = np.clip((time - 1.2e-9) / 0.4e-9, 0.0, 1.0)
    print("shape a rising lvld_n that stops at 70 % of its swing", flush=True)
    with pytest.raises(GateAwareError, match="never reaches"):
        gate_aware.edge_shape(time, 0.7 * VCC * ramp, VCC, True)
    shape = gate_aware.edge_shape(time, VCC * ramp, VCC, True)
    assert shape.levels[-1] == pytest.approx(VCC)


def test_residual_network_refuses_when_no_positive_fit():
    parts = Parts(VCC, charges={"ngate": flat_charges(60e-15), "pgate": flat_charges(60e-15)})
    frequency = np.logspace(6, 10, 21)
    print("fit a stage of 100 fF less cells of 120 fF", flush=True)
    with pytest.raises(GateAwareError, match="all positive"):
        gate_aware.residual_network(parts, frequency, 1j * 2 * math.pi * frequency * 100e-15)


def test_read_written_refuses_a_garbled_number():
    text = synthetic_text().replace(",0.005,", ",0.00x5,", 1)
    assert text != synthetic_text()
    with pytest.raises(GateAwareError, match="bcell_s: a pwl"):
        gate_aware.read_written(text)


def test_read_written_skips_a_line_of_no_hat_terms():
    text = "\n".join([synthetic_text(), "bgate_n ngate A_pdref I = pwl(v(ngate,A_pdref), 0,0, 3.3,1e-9)",
                      "ccomp A_signal A_pdref 1e-13"])
    assert set(gate_aware.read_written(text)) == {"bcell_s"}


def test_read_written_refuses_a_term_without_its_product():
    terms = synthetic_text().split(" + ")
    terms[1] = terms[1].replace(" * ", " / ")
    with pytest.raises(GateAwareError, match="bcell_s"):
        gate_aware.read_written(" + ".join(terms))


def copied_run(tmp_path, files, drop=None):
    """A run folder holding the case files; drop names a file and the line number to leave out of it."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    for name, source in files.items():
        lines = case(source).read_text().splitlines(keepends=True)
        if drop is not None and drop[0] == name:
            del lines[drop[1]]
        (folder / name).write_text("".join(lines))
    return runner.Result(runner.Run("cell/case", folder, ""))


def test_read_cell_refuses_a_missing_row(tmp_path):
    files = {"surface.txt": "gate_cell_surface.txt"}
    surface = gate_aware.read_cell(copied_run(tmp_path, files), (0.0, 1.2), (0.0, 0.2, 0.1))
    assert surface.current[1] == pytest.approx([1e-3, 2e-3, 3e-3])
    print("drop the second sweep's 0.1 V row", flush=True)
    with pytest.raises(runner.RunFailed, match="5 rows where 2 sweeps of 3"):
        gate_aware.read_cell(copied_run(tmp_path, files, ("surface.txt", 4)), (0.0, 1.2), (0.0, 0.2, 0.1))


def test_read_charges_refuses_a_missing_row(tmp_path):
    files = {"gate_driven.txt": "gate_charge_gate_driven.txt", "pad_driven.txt": "gate_charge_pad_driven.txt"}
    charges = gate_aware.read_charges(copied_run(tmp_path, files), (0.0, 1.2), (0.0, 0.3))
    # Integrate Cpp along the bias at the first level: (6 + 5.5) / 2 fF over 0.3 V
    assert charges.pad[0, 1] == pytest.approx(5.75e-15 * 0.3)
    print("drop the last pad-driven AC point", flush=True)
    with pytest.raises(runner.RunFailed, match="4 and 3 AC points where 4"):
        gate_aware.read_charges(copied_run(tmp_path, files, ("pad_driven.txt", 3)), (0.0, 1.2), (0.0, 0.3))


def test_read_admittance_refuses_a_missing_point(tmp_path):
    files = {"admittance.txt": "stage_admittance.txt"}
    frequency, admittance = gate_aware.read_admittance(copied_run(tmp_path, files))
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    # Out4mA's stage at typ: about 106 fF at 1 MHz
    assert admittance[0].imag / (2 * math.pi * 1e6) == pytest.approx(106e-15, rel=0.02)
    print("drop the 10 GHz point", flush=True)
    with pytest.raises(runner.RunFailed, match="20 AC points where 21"):
        gate_aware.read_admittance(copied_run(tmp_path, files, ("admittance.txt", 20)))


def test_read_span_refuses_a_missing_point(tmp_path):
    folder = tmp_path / "dc"
    folder.mkdir()
    (folder / "sweep.txt").write_text("".join(f"{v:.6f} {v * 1e-3:.6e}\n" for v in (-0.2, -0.1, 0.0, 0.1, 0.2)))
    result = runner.Result(runner.Run("dc/case", folder, ""))
    vpad, ipad = sweeps.read_span(result, (-0.2, 0.2, 0.1))
    assert list(ipad) == pytest.approx([-2e-4, -1e-4, 0.0, 1e-4, 2e-4])
    with pytest.raises(runner.RunFailed, match="5 points where 6"):
        sweeps.read_span(result, (-0.2, 0.3, 0.1))


def test_read_lvld_refuses_a_short_transient(tmp_path):
    folder = tmp_path / "wave"
    folder.mkdir()
    (folder / "wave.txt").write_text("".join(f"{k * 1e-10:.6e} 0 3.3 3.3 {0.1 * k:.3f} {0.1 * k:.3f}\n"
                                             for k in range(11)))
    result = runner.Result(runner.Run("wave/case", folder, ""))
    time, ngate_lvld, pgate_lvld = gate_aware.read_lvld(result, 1e-9)
    assert ngate_lvld[-1] == pytest.approx(1.0) and pgate_lvld[-1] == pytest.approx(1.0)
    with pytest.raises(runner.RunFailed, match="before its stop"):
        gate_aware.read_lvld(result, 2e-9)


# Pick the least or the greatest in both orders


def test_fit_leads_gives_each_edge_its_own_lead_in_both_orders():
    # A constant rate from the lead-in on: to half of 3.3 V takes 165 ps at 10 V/ns and 82.5 ps at 20 V/ns
    def shape(rate, half):
        return Shape((1.0, 2.0, VCC), (rate, rate, 0.0), half)

    fastest = {"rise": 165e-12, "fall": 82.5e-12}
    for halves in ((200e-12, 400e-12), (400e-12, 200e-12)):
        shapes = {"rise": shape(1e10, halves[0]), "fall": shape(2e10, halves[1])}
        leads = gate_aware.fit_leads(shapes)
        print(f"halves {halves[0] * 1e12:.0f} and {halves[1] * 1e12:.0f} ps: lead-ins "
              f"{leads['rise'] / 1e9:.3f} and {leads['fall'] / 1e9:.3f} V/ns", flush=True)
        for edge, shaped in shapes.items():
            assert gate_aware.shape_time(shaped, shaped.rates[0], 0.5) == pytest.approx(fastest[edge], rel=1e-9)
            assert gate_aware.shape_time(shaped, leads[edge], 0.5) == pytest.approx(shaped.half, abs=1e-14)
            assert leads[edge] < 0.9 * shaped.rates[0]

    # Refuse an edge that crosses half its swing before its own shape can
    with pytest.raises(GateAwareError, match="sooner than its shape allows"):
        gate_aware.fit_leads({"rise": shape(1e10, 200e-12), "fall": shape(2e10, 80e-12)})


def test_dc_error_takes_the_worst_point_first_and_last():
    vpad = np.array([-1.0, 0.0, 1.0, 2.0, 4.3])
    netlist = np.array([-20.0, 0.0, 5.0, 10.0, 30.0]) * 1e-3
    # 0.6 mA at -1 V is 2 % of the sweep's 30 mA peak; 0.5 mA at 1 V is 5 % of the 10 mA peak within 0..Vcc
    played = netlist + np.array([0.6, 0.0, 0.5, 0.0, 0.0]) * 1e-3
    assert aware_bench.dc_error(vpad, netlist, played, VCC, "low") == pytest.approx((5.0, 1.0))
    assert aware_bench.dc_error(vpad, netlist, played, VCC, "off") == pytest.approx((2.0, -1.0))

    # Put the worst point first, then last
    first = netlist + np.array([3.0, 0.0, 0.5, 0.0, 1.5]) * 1e-3
    last = netlist + np.array([1.5, 0.0, 0.5, 0.0, 3.0]) * 1e-3
    assert aware_bench.dc_error(vpad, netlist, first, VCC, "off") == pytest.approx((10.0, -1.0))
    assert aware_bench.dc_error(vpad, netlist, last, VCC, "off") == pytest.approx((10.0, 4.3))
    print("worst first and last found", flush=True)


def hats_at(levels):
    """Flat-ended hats at the given levels, as gate_aware.hat writes them."""
    found = []
    for k in range(len(levels)):
        words = gate_aware.hat("v(g)", levels, k)[len("pwl(v(g), "):-1].split(", ")
        points = [tuple(float(value) for value in word.split(",")) for word in words]
        found.append((tuple(x for x, _ in points), tuple(y for _, y in points)))
    return tuple(found)


def test_charge_point_takes_the_interval_nearest_half_vcc():
    other = ((-3.6, 7.2), (0.0, 1.0))
    # Level middles 1.5, 3.0 and 5.0 V and row middles 1.6, 2.5 and 4.0 V: the first of each
    first = Written(hats_at((1.0, 2.0, 4.0, 6.0)), (((1.2, 2.0, 3.0, 5.0), (0, 1, 2, 3)), other, other, other))
    assert aware_bench.charge_point(first, VCC) == pytest.approx((1.5, 1.6))
    # Level middles -3.0, -1.0, 0.7 and 1.7 V and row middles -2.3, -0.25, 0.95 and 1.8 V: the last of each
    last = Written(hats_at((-4.0, -2.0, 0.0, 1.4, 2.0)), (other, other, other,
                                                          ((-3.6, -1.0, 0.5, 1.4, 2.2), (0, 1, 2, 3, 4)), other))
    assert aware_bench.charge_point(last, VCC) == pytest.approx((1.7, 1.8))
    print("nearest intervals found first and last", flush=True)
