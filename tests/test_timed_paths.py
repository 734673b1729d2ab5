"""Timed paths: OpenSTA's output, the comparison, and the path deck against a direct deck."""

import numpy as np
import pytest

from conftest import case
from koibis import kit, pads, peer_liberty, runner, sweeps, timed_paths
from koibis.measure import MeasureError, measure_edge
from koibis.timed_paths import PathError, Row

SAMPLE_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut30mA")
SAMPLE_LOADS = (1e-12, 5e-12)
INOUT4 = pads.pad("sg13g2_IOPadInOut4mA")


@pytest.fixture(scope="module")
def sample():
    return case("paths_sta_typ.txt").read_text()


def read(text, loads=SAMPLE_LOADS):
    return timed_paths.read_sta(text, SAMPLE_PADS, loads)


def line_of(text, pad, load_pf, edge):
    (line,) = [line for line in text.splitlines()
               if line.startswith(f"koibis-path pad={pad} ") and f" load_pf={load_pf} edge={edge} " in line]
    return line


# Read OpenSTA's output

def test_sample_gives_every_arrival(sample):
    figures = read(sample)
    assert len(figures) == 8
    assert figures[("sg13g2_IOPadOut4mA", 5e-12, "rise")] == pytest.approx(3.6144e-9, abs=1e-15)
    assert figures[("sg13g2_IOPadTriOut30mA", 1e-12, "fall")] == pytest.approx(1.9817e-9, abs=1e-15)


def test_missing_line_fails(sample):
    text = sample.replace(line_of(sample, "sg13g2_IOPadTriOut30mA", 5, "fall") + "\n", "")
    with pytest.raises(PathError, match="no arrival for sg13g2_IOPadTriOut30mA 5 pF fall"):
        read(text)


def test_missing_end_line_fails(sample):
    text = "\n".join(line for line in sample.splitlines() if not line.startswith("koibis-path done"))
    with pytest.raises(PathError, match="no end line"):
        read(text)


def test_end_line_with_another_count_fails(sample):
    with pytest.raises(PathError, match="counts 9 arrivals"):
        read(sample.replace("koibis-path done lines=8", "koibis-path done lines=9"))


@pytest.mark.parametrize("old, new, message", [
    ("arrival_ns=3.6144", "arrival_ns=3.61.44", "not a number"),
    ("arrival_ns=3.6144", "arrival_ns=-3.6144", "an arrival of -3.6144 ns"),
    ("arrival_ns=3.6144 clock_transition_ns=0.1", "arrival_ns=3.6144", "a garbled line"),
    ("clock_transition_ns=0.1 path=clk,_17_/CLK,_17_/Q,u_out4ma/c2p,u_out4ma/pad,pad_out4ma",
     "clock_transition_ns=0.5 path=clk,_17_/CLK,_17_/Q,u_out4ma/c2p,u_out4ma/pad,pad_out4ma",
     "clock transition is 0.5 ns"),
])
def test_garbled_arrival_fails(sample, old, new, message):
    line = line_of(sample, "sg13g2_IOPadOut4mA", 5, "rise")
    with pytest.raises(PathError, match=message):
        read(sample.replace(line, line.replace(old, new)))


def test_path_through_another_cell_fails(sample):
    line = line_of(sample, "sg13g2_IOPadOut4mA", 1, "fall")
    longer = line.replace("_17_/Q,u_out4ma/c2p", "_17_/Q,_30_/A,_30_/Y,u_out4ma/c2p")
    with pytest.raises(PathError, match="is not clock, flip-flop, u_out4ma"):
        read(sample.replace(line, longer))


def test_second_line_for_one_arrival_fails(sample):
    line = line_of(sample, "sg13g2_IOPadOut4mA", 1, "fall")
    with pytest.raises(PathError, match="a second line"):
        read(sample.replace(line, line + "\n" + line))


def test_load_not_asked_for_fails(sample):
    with pytest.raises(PathError, match="a load of 5 pF was not asked for"):
        read(sample, loads=(1e-12, 20e-12))


def test_warning_fails(sample):
    with pytest.raises(PathError, match="Warning: nokit.lib line 3"):
        read("Warning: nokit.lib line 3, unknown attribute.\n" + sample)


# Compare

@pytest.mark.parametrize("sta, passes", [(1.1001e-9, False), (1.0999e-9, True), (0.8999e-9, False),
                                         (0.9001e-9, True)])
def test_limit_on_either_side(sta, passes):
    row = Row("sg13g2_IOPadOut4mA", "typ", 5e-12, "rise", sta, 1e-9)
    print(f"error {row.error:+.3f} %")
    assert timed_paths.within_limit(row) is passes


def test_worst_takes_the_largest_error_in_both_orders():
    small = Row("sg13g2_IOPadOut4mA", "typ", 1e-12, "rise", 1.05e-9, 1e-9)
    large = Row("sg13g2_IOPadOut16mA", "min", 5e-12, "fall", 0.92e-9, 1e-9)
    larger = Row("sg13g2_IOPadInOut4mA", "max", 20e-12, "rise", 1.09e-9, 1e-9)
    assert timed_paths.worst([small, large]) is large
    assert timed_paths.worst([large, small]) is large
    assert timed_paths.worst([large, larger]) is larger
    assert timed_paths.worst([larger, large]) is larger


def test_worst_of_nothing_fails():
    with pytest.raises(PathError, match="no timed path"):
        timed_paths.worst([])


# Clock the path deck

@pytest.fixture(scope="module")
def typ():
    return kit.corners(("typ",))["typ"], timed_paths.read_liberty(timed_paths.cell_liberty_path("typ"))


def test_clocking_counts(typ):
    _, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    assert clock.period == pytest.approx(40e-9)
    assert clock.stop / clock.step == pytest.approx(7000, abs=1e-6)
    # The standard cells' slew runs from 20 % to 80 %, so the full ramp is 1 / 0.6 of the clock transition
    assert clock.ramp == pytest.approx(0.1e-9 / 0.6)


def test_clock_crosses_half_vdd_at_each_edge(typ):
    corner, cells = typ
    clock = timed_paths.clocking(1e-12, cells)
    points = np.array(timed_paths.clock_points(clock, corner.vdd))
    for edge in clock.edges:
        assert np.interp(edge, points[:, 0], points[:, 1]) == pytest.approx(corner.vdd / 2)
        assert np.interp(edge + clock.period / 4, points[:, 0], points[:, 1]) == corner.vdd
    data = np.array(timed_paths.data_points(clock, corner.vdd))
    assert [np.interp(edge, data[:, 0], data[:, 1]) for edge in clock.edges] == [0.0, corner.vdd, 0.0]


# Measure a path run

def synthetic_result(tmp_path, clock, corner, rise, fall, stop=None):
    """A path run's wave.txt with the pad crossing half iovdd rise and fall seconds after its clock edges."""
    time = np.arange(0.0, (stop or clock.stop) + clock.step / 2, clock.step / 4)
    points = np.array(timed_paths.clock_points(clock, corner.vdd))
    clk = np.interp(time, points[:, 0], points[:, 1])

    def edges(delay_rise, delay_fall, high, width):
        t_rise, t_fall = clock.edges[1] + delay_rise, clock.edges[2] + delay_fall
        return np.interp(time, [0, t_rise - width / 2, t_rise + width / 2, t_fall - width / 2, t_fall + width / 2,
                                time[-1] + 1], [0, 0, high, high, 0, 0])

    pad = edges(rise, fall, corner.iovdd, 1e-9)
    c2p = edges(0.25e-9, 0.2e-9, corner.vdd, 0.1e-9)
    rows = np.column_stack((time, clk, pad, c2p))
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "wave.txt", rows)
    return runner.Result(runner.Run("nokit/typ/5pF", folder, ""))


def test_path_reading_gives_each_edge(typ, tmp_path):
    corner, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    edges = timed_paths.read_path(synthetic_result(tmp_path, clock, corner, 2.0e-9, 1.5e-9), clock, corner, cells)
    assert edges["rise"].delay == pytest.approx(2.0e-9, abs=1e-13)
    assert edges["fall"].delay == pytest.approx(1.5e-9, abs=1e-13)
    assert edges["rise"].clock_to_q == pytest.approx(0.25e-9, abs=1e-13)


def test_pad_that_never_rises_fails(typ, tmp_path):
    corner, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    result = synthetic_result(tmp_path, clock, corner, 2.0e-9, 1.5e-9)
    time, clk, pad, c2p = np.loadtxt(result.run.folder / "wave.txt").T
    np.savetxt(result.run.folder / "wave.txt", np.column_stack((time, clk, np.zeros_like(pad), c2p)))
    with pytest.raises(MeasureError, match="no edge"):
        timed_paths.read_path(result, clock, corner, cells)


def test_pad_unsettled_at_the_next_edge_fails(typ, tmp_path):
    corner, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    # Rise so late that the pad still moves at the falling edge's clock
    result = synthetic_result(tmp_path, clock, corner, 0.98 * clock.period, 1.5e-9)
    with pytest.raises(MeasureError, match="not settled"):
        timed_paths.read_path(result, clock, corner, cells)


def test_short_run_fails(typ, tmp_path):
    corner, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    result = synthetic_result(tmp_path, clock, corner, 2.0e-9, 1.5e-9, stop=0.9 * clock.stop)
    with pytest.raises(runner.RunFailed, match="before its stop"):
        timed_paths.read_path(result, clock, corner, cells)


def test_garbled_wave_fails(typ, tmp_path):
    corner, cells = typ
    clock = timed_paths.clocking(5e-12, cells)
    result = synthetic_result(tmp_path, clock, corner, 2.0e-9, 1.5e-9)
    lines = (result.run.folder / "wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace(" ", " nokit ", 1)
    (result.run.folder / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="wave.txt:101"):
        timed_paths.read_path(result, clock, corner, cells)


# Trace a path in a mapped netlist

def test_cell_between_flip_flop_and_pad_fails(tmp_path):
    folder = peer_liberty.standin_liberties(tmp_path / "standin", ["typ"])
    cells = timed_paths.cell_liberty_path("typ")
    pad_liberty = timed_paths.pad_liberty_path(folder, "typ")
    mapped = timed_paths.map_design(case("paths_buffered.v"), "paths_buffered", cells, pad_liberty, tmp_path)
    with pytest.raises(PathError, match="u_out4ma/c2p is driven by .*, not a flip-flop"):
        timed_paths.trace_path(mapped, "sg13g2_IOPadOut4mA", timed_paths.read_liberty(cells),
                               timed_paths.read_liberty(pad_liberty))


# Hold the path deck to a direct deck

def test_path_against_direct_deck(kit_setup, tmp_path):
    """InOut4mA at typ into 5 pF: the path less the flip-flop's clock to c2p against the pad's own deck, whose c2p
    is an ideal 100 ps edge. The flip-flop's slower c2p edge adds 0.02 to 0.04 ns; a swapped edge would be 4.5 to
    6.8 % off and a factor of 2 far more."""
    _, corners, _, netlist, standin = kit_setup
    corner = corners["typ"]
    load = 5e-12
    folder = tmp_path / "standin"
    peer_liberty.standin_liberties(folder, ["typ"])
    cells = timed_paths.read_liberty(timed_paths.cell_liberty_path("typ"))
    pad_liberty = timed_paths.read_liberty(timed_paths.pad_liberty_path(folder, "typ"))

    # Map, trace and plan the path deck
    mapped = timed_paths.map_design(timed_paths.DESIGN, timed_paths.TOP, cells.path, pad_liberty.path, tmp_path)
    path = timed_paths.trace_path(mapped, INOUT4.name, cells, pad_liberty)
    cells_file, ports = timed_paths.write_cells([path], tmp_path / "kit")
    files = {"netlist": netlist, "standin": standin, "cells": cells_file}
    path_run, clock = timed_paths.path_run(path, corner, load, cells, ports, files, tmp_path / "path")

    # Run it beside the pad's own deck, both edges
    direct = [sweeps.edge_run(INOUT4, corner, edge, f"cload pad 0 {load:g}", netlist, standin, tmp_path / edge,
                              f"{INOUT4.name}/typ/direct_{edge}", step_stop=(5e-12, 25e-9))
              for edge in ("rise", "fall")]
    results = runner.Pool(jobs=2, quiet=True).run([path_run, *direct])
    assert all(result.ok for result in results), [result.failure for result in results]
    edges = timed_paths.read_path(results[0], clock, corner, cells)

    # Compare each edge
    for edge, result in zip(("rise", "fall"), results[1:]):
        time, volts = sweeps.read_wave(result, 25e-9)
        own = measure_edge(time, volts, sweeps.T0 + sweeps.T_EDGE / 2, corner.iovdd / 2).delay
        pad_delay = edges[edge].delay - edges[edge].clock_to_q
        error = (pad_delay - own) / own * 100
        print(f"{edge}: path {edges[edge].delay * 1e9:.4f} ns, clock to c2p {edges[edge].clock_to_q * 1e9:.4f} ns, "
              f"pad {pad_delay * 1e9:.4f} ns, direct {own * 1e9:.4f} ns, {error:+.2f} %")
        assert 0.1e-9 < edges[edge].clock_to_q < 0.5e-9
        assert abs(error) < 3.0
