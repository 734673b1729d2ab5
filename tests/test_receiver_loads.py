"""Receiver loads: the source resistor, the stiff line and the clamps' excursion floor."""

from pathlib import Path

import numpy as np
import pytest

from conftest import case
from koibis import judge, playback, runner
from koibis.ibis_read import CornerRange
from koibis.judge import JudgeCorner, JudgeError
from koibis.measure import Edge, MeasureError, measure_edge
from koibis.model import IbisModel, IVTable
from koibis.playback import PlaybackError
from koibis.sweeps import T0

LOADS_FILE = Path(__file__).resolve().parents[1] / playback.LOADS
VCC = 3.3
NS = 1e-9
CORNER = JudgeCorner("typ", 1.2, VCC, 25.0)
(STIFF_LINE,) = playback.stiff_lines(playback.read_loads(LOADS_FILE))


# Build the receiver loads

def test_locked_receiver_loads():
    loads = playback.receiver_loads(playback.read_loads(LOADS_FILE))
    assert [(load.name, load.kind, load.r, load.edge) for load in loads] == [
        ("src_25", "driven-through-r", 25, 0.5e-9), ("src_100", "driven-through-r", 100, 0.5e-9)]
    assert all(load.receiver for load in loads)
    assert loads[0].lines(VCC, VCC / 2) == "rsource src pad 25"
    assert loads[0].stimulus == pytest.approx(T0 + 0.25e-9, abs=0)


def test_stiff_line_has_its_source_z0_and_delay():
    line = STIFF_LINE
    assert (line.kind, line.source_r, line.r, line.td, line.edge) == ("stiff-line", 10.0, 50.0, 1e-9, 0.5e-9)
    text = line.lines(VCC, VCC / 2).splitlines()
    assert text[0] == "rsource src near 10"
    inductors = [float(row.split()[3]) for row in text if row.startswith("l")]
    capacitors = [float(row.split()[3]) for row in text if row.startswith("c")]
    assert len(inductors) == len(capacitors) == playback.LINE_SECTIONS
    assert (sum(inductors) / sum(capacitors)) ** 0.5 == pytest.approx(50.0, rel=1e-4)
    assert (sum(inductors) * sum(capacitors)) ** 0.5 == pytest.approx(1e-9, rel=1e-4, abs=0)

    # Check that the ladder runs from the source side to the pad, and ends on the pad
    assert text[1].startswith("l0 near n1")
    assert text[-2].startswith(f"l{playback.LINE_SECTIONS - 1} n{playback.LINE_SECTIONS - 1} pad")
    assert text[-1].startswith(f"c{playback.LINE_SECTIONS - 1} pad 0")


def test_source_edges_in_both_senses():
    line = STIFF_LINE
    assert line.source(VCC, "rise") == f"vsource src 0 pwl(0 0 {T0:g} 0 {T0 + 0.5e-9:g} 3.3)"
    assert line.source(VCC, "fall") == f"vsource src 0 pwl(0 3.3 {T0:g} 3.3 {T0 + 0.5e-9:g} 0)"
    with pytest.raises(PlaybackError, match="no source"):
        playback.Load("c_5p", "lumped-c", c=5e-12).source(VCC, "rise")


def test_figures_of_the_receiver_loads():
    assert playback.load_figures("stiff-line") == ("delay", "level", "overshoot")
    assert playback.load_figures("driven-through-r") == ("delay", "edge", "level", "overshoot")


def test_pads_get_the_loads_of_their_kind():
    entries = playback.read_loads(LOADS_FILE)
    names = {pad: [load.name for load in judge.pad_loads(judge.pad_named(pad), entries, None if pad.endswith("In")
                                                           else 100.0)]
             for pad in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut30mA")}
    assert names["sg13g2_IOPadIn"] == ["src_25", "src_100", "line_stiff"]
    assert "line_stiff" not in names["sg13g2_IOPadOut4mA"] and "src_25" not in names["sg13g2_IOPadOut4mA"]
    assert names["sg13g2_IOPadTriOut30mA"][-2:] == ["line_3ron", "line_stiff"]


# Measure an edge whose source starts before its 50 % point

def drawn(points, stop=12 * NS):
    time = np.arange(round(stop / 1e-12) + 1) * 1e-12
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_receiver_edge_counts_from_the_source_start():
    # The pad follows the source through a small R, so it is past 20 % before the source's 50 % point.
    time, volts = drawn([(0, 0.0), (T0, 0.0), (T0 + 0.5 * NS, 3.3), (12 * NS, 3.3)])
    stimulus = T0 + 0.25 * NS
    with pytest.raises(MeasureError):
        measure_edge(time, volts, stimulus, VCC / 2)
    edge = measure_edge(time, volts, stimulus, VCC / 2, quiet_until=T0)
    assert edge.delay == pytest.approx(0.0, abs=1e-13)
    assert edge.t20_80 == pytest.approx(0.3e-9, rel=1e-3, abs=0)


def test_past_rail_in_both_senses():
    rising = Edge(0.0, 3.3, 1e-9, 0.2e-9, 0.75)
    falling = Edge(3.3, 0.0, 1e-9, 0.2e-9, 0.62)
    assert playback.past_rail(rising, VCC, True) == pytest.approx(0.75)
    assert playback.past_rail(falling, VCC, False) == pytest.approx(0.62)

    # A falling edge that settles 10 mV above 0 V goes 10 mV less far past the rail
    assert playback.past_rail(Edge(3.3, 0.01, 1e-9, 0.2e-9, 0.62), VCC, False) == pytest.approx(0.61)


def test_compare_without_a_reference():
    netlist = Edge(0.0, 3.3, 900e-12, 170e-12, 2.0)
    played = Edge(0.0, 3.3, 918e-12, 168e-12, 2.05)
    errors = playback.compare(netlist, None, played, None, VCC)
    assert errors.delay_pct == pytest.approx(18 / 900 * 100)
    assert errors.overshoot_pct == pytest.approx(0.05 / VCC * 100)
    with pytest.raises(PlaybackError, match="both"):
        playback.compare(netlist, netlist, played, None, VCC)


# Hold the excursion floor of the stiff line

def clamps_model():
    voltage = (-3.3, 0.0, 3.3)
    columns = {"typ": (-0.2, 0.0, 0.0), "min": (-0.2, 0.0, 0.0), "max": (-0.2, 0.0, 0.0)}
    ranges = {c: CornerRange(VCC, 25.0, None, None, 0.5, 0.6, f"{c}_corner") for c in ("typ", "min", "max")}
    return IbisModel("sg13g2_IOPadIn", "Input", "full-vt", ranges, {c: 1e-13 for c in ranges},
                     [IVTable("GND Clamp", voltage, columns)])


def written_run(tmp_path, name, beyond, rising):
    """A finished run whose wave.txt rings `beyond` V past the rail it settles at, then settles."""
    folder = tmp_path / name.replace("/", "_")
    folder.mkdir()
    end, start = (VCC, 0.0) if rising else (0.0, VCC)
    peak = end + beyond if rising else end - beyond
    time, volts = drawn([(0, start), (T0, start), (T0 + 0.5 * NS, start + 0.5 * (end - start)),
                         (T0 + 1.5 * NS, peak), (T0 + 3 * NS, end), (12 * NS, end)])
    np.savetxt(folder / "wave.txt", np.column_stack([time, volts]))
    return runner.Result(runner.Run(name, folder, "", ("wave.txt",)))


def stiff_plans(tmp_path, beyond_netlist):
    model, load, step_stop = clamps_model(), STIFF_LINE, (1e-12, 12 * NS)
    plans, results = [], {}
    for edge in ("rise", "fall"):
        for owner, beyond in ((None, beyond_netlist), (model, 1.0)):
            name = f"sg13g2_IOPadIn/{'netlist' if owner is None else 'full-vt'}/typ/{load.name}_{edge}"
            results[name] = written_run(tmp_path, name, beyond, edge == "rise")
            plans.append(judge.EdgeRun(name, "sg13g2_IOPadIn", load, edge, owner, step_stop, VCC / 2))
    return plans, results


def test_an_excursion_just_under_the_floor_fails_the_bench(tmp_path):
    plans, results = stiff_plans(tmp_path, 0.59)
    with pytest.raises(JudgeError, match="0.590 V past the rail"):
        judge.measure_playback(plans, results, CORNER)


def test_an_excursion_just_over_the_floor_is_judged(tmp_path):
    plans, results = stiff_plans(tmp_path, 0.61)
    findings = judge.measure_playback(plans, results, CORNER)
    assert {finding.kind for finding in findings} == {"delay", "level", "overshoot"}
    overshoot = judge.worst(findings, kind="overshoot")
    assert overshoot.error == pytest.approx(0.39 / VCC * 100, rel=1e-3)


# Hold the control pins from the netlist's ports

def test_control_lines_by_state():
    ports = ("vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad")
    assert judge.control_lines(ports, "low", 1.2) == "vc2p c2p 0 0\nvc2p_en c2p_en 0 1.2"
    assert judge.control_lines(ports, "high", 1.2) == "vc2p c2p 0 1.2\nvc2p_en c2p_en 0 1.2"
    assert judge.control_lines(ports, "off", 1.2) == "vc2p c2p 0 0\nvc2p_en c2p_en 0 0"
    assert judge.control_lines(ports, "edge", 1.2) == "vc2p_en c2p_en 0 1.2"
    assert judge.control_lines(("vss", "vdd", "iovss", "iovdd", "p2c", "pad"), "off", 1.2) == "* no control pins"
    with pytest.raises(JudgeError, match="no 'off' state"):
        judge.control_lines(("vss", "vdd", "iovss", "iovdd", "c2p", "pad"), "off", 1.2)


def test_ports_come_from_the_netlist():
    text = case("netlist_input_pad_ports_only.spi").read_text()
    assert judge.pad_ports(text, ["sg13g2_IOPadIn"]) == {"sg13g2_IOPadIn": ("vss", "vdd", "iovss", "iovdd", "p2c",
                                                                            "pad")}
    with pytest.raises(JudgeError, match="ports"):
        judge.pad_ports(text.replace("p2c pad", "pad p2c"), ["sg13g2_IOPadIn"])
    with pytest.raises(JudgeError, match="no .subckt"):
        judge.pad_ports(text, ["sg13g2_IOPadOut4mA"])


def test_models_of_one_pad_share_the_judge_runs(tmp_path):
    """Two variants of one pad need the same netlist sweeps, so the judge plans each once."""
    import dataclasses

    model = clamps_model()
    other = dataclasses.replace(model, variant="full-partition")
    ports = {"sg13g2_IOPadIn": ("vss", "vdd", "iovss", "iovdd", "p2c", "pad")}
    runs, plans = judge.plan_tables([(None, model), (None, other)], CORNER, tmp_path / "netlist.spi", "* models",
                                    tmp_path / "standin.lib", tmp_path, ports)
    assert len(runs) == 1 and len(plans) == 2
    assert plans[0][-1] == plans[1][-1] == runs[0].name
