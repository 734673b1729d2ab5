"""Playback of IBIS models."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from koibis import judge, playback, runner, sweeps, tables
from koibis.ibis_read import CornerRange
from koibis.judge import Finding
from koibis.measure import Edge, MeasureError, measure_edge
from koibis.model import IbisModel, IVTable, Ramp, RampEntry, Waveform
from koibis.pads import pad as pad_named
from koibis.playback import STIMULUS, PlaybackError

LOADS_FILE = Path(__file__).resolve().parents[1] / playback.LOADS
VCC = 3.3
RANGES = {c: CornerRange(v, t, 0.5 * v, 0.5 * v, None, None, f"{c}_corner")
          for c, v, t in (("typ", 3.3, 25.0), ("min", 3.0, 125.0), ("max", 3.6, -40.0))}
NS = 1e-9


# Measure edges drawn by hand

def drawn(points, stop=8 * NS):
    """A waveform through (time, V) breakpoints on a 1 ps grid: linear between them, so crossings are exact."""
    time = np.arange(round(stop / 1e-12) + 1) * 1e-12
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_rising_edge_by_hand():
    # 0.3 V to 2.9 V: 1.3 V in 0.3 ns, then 1.3 V in 0.4 ns, a bump to 3.15 V, back by 2.6 ns.
    time, volts = drawn([(0, 0.3), (1.2 * NS, 0.3), (1.5 * NS, 1.6), (1.9 * NS, 2.9), (2.1 * NS, 3.15),
                         (2.6 * NS, 2.9), (8 * NS, 2.9)])
    edge = measure_edge(time, volts, 1.05 * NS, 1.4)
    assert edge.start == pytest.approx(0.3) and edge.end == pytest.approx(2.9)
    # Vmeas 1.4 V: 1.2 ns + 1.1 V / (1.3 V / 0.3 ns) = 1.453846 ns, less the stimulus at 1.05 ns.
    assert edge.delay == pytest.approx(0.403846e-9, rel=1e-5, abs=0)
    # 20 % = 0.82 V at 1.2 + 0.12 ns; 80 % = 2.38 V at 1.5 + 0.78 V / 3.25 V/ns = 1.74 ns.
    assert edge.t20_80 == pytest.approx(0.42e-9, rel=1e-6, abs=0)
    assert edge.overshoot == pytest.approx(0.25, rel=1e-6)


def test_falling_edge_by_hand():
    # 3.1 V to 0.2 V: 1.1 V in 0.25 ns (4.4 V/ns), then 1.8 V in 0.5 ns (3.6 V/ns), a dip to -0.12 V.
    time, volts = drawn([(0, 3.1), (1.3 * NS, 3.1), (1.55 * NS, 2.0), (2.05 * NS, 0.2), (2.25 * NS, -0.12),
                         (2.75 * NS, 0.2), (8 * NS, 0.2)])
    edge = measure_edge(time, volts, 1.05 * NS, 1.7)
    assert edge.start == pytest.approx(3.1) and edge.end == pytest.approx(0.2)
    # Vmeas 1.7 V: 1.55 ns + 0.3 V / 3.6 V/ns = 1.633333 ns.
    assert edge.delay == pytest.approx(0.583333e-9, rel=1e-5, abs=0)
    # 20 % of the way = 2.52 V at 1.3 + 0.58 / 4.4 = 1.431818 ns; 80 % = 0.78 V at 1.55 + 1.22 / 3.6 = 1.888889 ns.
    assert edge.t20_80 == pytest.approx(0.457071e-9, rel=1e-5, abs=0)
    assert edge.overshoot == pytest.approx(0.32, rel=1e-6)


def test_edge_that_never_crosses_vmeas_raises():
    time, volts = drawn([(0, 0.3), (1.2 * NS, 0.3), (1.6 * NS, 1.2), (8 * NS, 1.2)])
    with pytest.raises(MeasureError, match="never crosses"):
        measure_edge(time, volts, 1.05 * NS, 1.65)


def test_unsettled_end_raises():
    # Still rising over the last 10 % of the run.
    time, volts = drawn([(0, 0.3), (1.2 * NS, 0.3), (1.7 * NS, 2.4), (8 * NS, 2.9)])
    with pytest.raises(MeasureError, match="not settled"):
        measure_edge(time, volts, 1.05 * NS, 1.4)


def test_flat_waveform_has_no_edge():
    time, volts = drawn([(0, 0.3), (8 * NS, 0.3)])
    with pytest.raises(MeasureError, match="no edge"):
        measure_edge(time, volts, 1.05 * NS, 1.4)


# Compare one edge into one load

def test_compare_by_hand():
    net = Edge(0.02, 3.28, 310e-12, 150e-12, 0.11)
    net_ref = Edge(0.04, 3.25, 190e-12, 140e-12, 0.06)
    played = Edge(0.05, 3.21, 335e-12, 171e-12, 0.20)
    played_ref = Edge(0.03, 3.27, 205e-12, 133e-12, 0.07)
    errors = playback.compare(net, net_ref, played, played_ref, VCC)
    # Flight time 120 ps (netlist) against 130 ps (model), over the netlist's whole 310 ps.
    assert errors.delay_pct == pytest.approx(10 / 310 * 100)
    assert errors.edge_pct == pytest.approx(21 / 150 * 100)
    # End level 0.07 V off, start 0.03 V off: the larger counts.
    assert errors.level_pct == pytest.approx(0.07 / VCC * 100)
    assert errors.overshoot_pct == pytest.approx(0.09 / VCC * 100)


def test_compare_level_takes_the_start_when_it_is_worse():
    net = Edge(0.02, 3.28, 310e-12, 150e-12, 0.11)
    played = Edge(0.13, 3.26, 335e-12, 171e-12, 0.20)
    errors = playback.compare(net, net, played, played, VCC)
    assert errors.level_pct == pytest.approx(0.11 / VCC * 100)


def test_compare_floor_of_40_ps():
    # A 25 ps delay and a 20 ps edge on the netlist: both divisors become 40 ps.
    net, net_ref = Edge(0.0, 3.3, 25e-12, 20e-12, 0.0), Edge(0.0, 3.3, 10e-12, 17e-12, 0.0)
    played, played_ref = Edge(0.0, 3.3, 31e-12, 26e-12, 0.0), Edge(0.0, 3.3, 12e-12, 19e-12, 0.0)
    errors = playback.compare(net, net_ref, played, played_ref, VCC)
    assert errors.delay_pct == pytest.approx(4 / 40 * 100)  # flight 15 ps against 19 ps
    assert errors.edge_pct == pytest.approx(6 / 40 * 100)


# Solve Ku and Kd from two fixtures

R_FIXTURE, C_COMP = 50.0, 1e-12
T_SWITCH = 1 * NS
V_TABLE_STEP, V_TABLE_STOP = 25e-12, 2.5 * NS


def ku_of(t):
    s = np.clip(t / T_SWITCH, 0, 1)
    return 3 * s**2 - 2 * s**3


def kd_of(t):
    return (1 - np.clip(t / T_SWITCH, 0, 1)) ** 2


def linear_table(name, voltage, conductance):
    # The min and max columns are never read here; they are left NA so that a column mix-up raises.
    return IVTable(name, voltage, {"typ": tuple(conductance * v for v in voltage),
                                   "min": (None,) * len(voltage), "max": (None,) * len(voltage)})


def fixture_wave(v_fixture):
    """The pad voltage into R_fixture to v_fixture, with Ipd(V) = V/100 A, Ipu(x) = -x/80 A and C_comp:
    C_comp dV/dt = (V_fixture - V)/R + Ku (Vcc - V)/80 - Kd V/100, by RK4 at 0.5 ps."""
    def slope(t, v):
        return ((v_fixture - v) / R_FIXTURE + ku_of(t) * (VCC - v) / 80 - kd_of(t) * v / 100) / C_COMP

    h, every = 0.5e-12, 50
    v = v_fixture * (1 / R_FIXTURE) / (1 / R_FIXTURE + 1 / 100)  # settled low: Ku = 0, Kd = 1
    samples = [v]
    for step in range(round(V_TABLE_STOP / h)):
        t = step * h
        k1 = slope(t, v)
        k2 = slope(t + h / 2, v + h / 2 * k1)
        k3 = slope(t + h / 2, v + h / 2 * k2)
        k4 = slope(t + h, v + h * k3)
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if (step + 1) % every == 0:
            samples.append(v)
    return samples


def vt_model(pulldown_conductance=1 / 100):
    time = tuple(k * V_TABLE_STEP for k in range(round(V_TABLE_STOP / V_TABLE_STEP) + 1))
    waves = []
    for v_fixture in ({"typ": 0.0, "min": 0.0, "max": 0.0}, {"typ": 3.3, "min": 3.0, "max": 3.6}):
        volts = fixture_wave(v_fixture["typ"])
        assert len(volts) == len(time)
        waves.append(Waveform("rising", R_FIXTURE, v_fixture, time,
                              {"typ": tuple(volts), "min": (None,) * len(time), "max": (None,) * len(time)}))
    tables_ = [linear_table("Pulldown", (-3.3, 0.0, 1.1, 3.3, 6.6), pulldown_conductance),
               linear_table("Pullup", (-3.0, 0.0, 2.0, 3.6, 6.0), -1 / 80)]
    return IbisModel("sg13g2_IOPadOut16mA", "Output", "two-fixture", RANGES,
                     {"typ": C_COMP, "min": 1.3e-12, "max": 0.8e-12}, tables_, waveforms=waves)


@pytest.fixture(scope="module")
def two_fixtures():
    return vt_model()


def test_vt_switching_gives_back_ku_and_kd(two_fixtures):
    times, ku, kd = playback.vt_switching(two_fixtures, "typ", "rise")
    table_times = np.array(two_fixtures.waveforms[0].time)
    assert times[0] == 0.0 and ku[0] == ku[1] and kd[0] == kd[1]
    assert np.allclose(times[1:], STIMULUS + table_times, rtol=0, atol=1e-18)
    for t in (0.2 * NS, 0.35 * NS, 0.5 * NS, 0.65 * NS, 0.8 * NS):
        index = 1 + int(np.argmin(np.abs(table_times - t)))
        assert ku[index] == pytest.approx(ku_of(t), abs=0.02), f"Ku at {t:.3g} s"
        assert kd[index] == pytest.approx(kd_of(t), abs=0.02), f"Kd at {t:.3g} s"


def test_vt_switching_refuses_a_pulldown_that_does_not_fit():
    # Half the Pulldown: the settled low needs Kd = 2 (1.96 with the one-sided dV/dt at the first row), so the
    # tables do not fit the waveforms.
    with pytest.raises(PlaybackError, match=r"Kd at the start is (1\.9\d|2\.0\d)"):
        playback.vt_switching(vt_model(pulldown_conductance=1 / 200), "typ", "rise")


def test_vt_switching_refuses_na_and_a_single_fixture(two_fixtures):
    with pytest.raises(PlaybackError, match="NA at min"):
        playback.vt_switching(two_fixtures, "min", "rise")
    one = dataclasses.replace(two_fixtures, waveforms=two_fixtures.waveforms[:1])
    with pytest.raises(PlaybackError, match="exactly two fixtures"):
        playback.vt_switching(one, "typ", "rise")


# Switch by a [Ramp]

def ramp_model(ramp=None, tables_=()):
    ramp = ramp or Ramp(50.0, {"typ": RampEntry(1.98, 264e-12), "min": RampEntry(1.8, 390e-12), "max": None},
                        {"typ": RampEntry(1.98, 231e-12), "min": None, "max": RampEntry(2.16, 187e-12)})
    return IbisModel("sg13g2_IOPadOut4mA", "Output", "ramp-only", RANGES,
                     {"typ": 1e-15, "min": 1.2e-15, "max": 0.9e-15}, list(tables_), ramp)


def test_ramp_switching_rising():
    times, ku, kd = playback.ramp_switching(ramp_model(), "typ", "rise")
    # dt 264 ps is 60 % of the swing: Ku runs 0 to 1 over 440 ps from the stimulus.
    assert times[-1] == pytest.approx(STIMULUS + 440e-12, abs=0)
    for t, want in ((0.0, 0.0), (STIMULUS, 0.0), (STIMULUS + 110e-12, 0.25), (STIMULUS + 440e-12, 1.0)):
        assert np.interp(t, times, ku) == pytest.approx(want, abs=1e-9)
        assert np.interp(t, times, kd) == pytest.approx(1 - want, abs=1e-9)


def test_ramp_switching_falling():
    times, ku, kd = playback.ramp_switching(ramp_model(), "typ", "fall")
    # dt 231 ps: Kd runs 0 to 1 over 385 ps; 154 ps in, Kd is 0.4.
    assert times[-1] == pytest.approx(STIMULUS + 385e-12, abs=0)
    assert np.interp(STIMULUS + 154e-12, times, kd) == pytest.approx(0.4, abs=1e-9)
    assert np.interp(STIMULUS + 154e-12, times, ku) == pytest.approx(0.6, abs=1e-9)
    assert ku[0] == 1.0 and kd[0] == 0.0 and ku[-1] == 0.0 and kd[-1] == 1.0


def test_switching_of_a_plain_model_gives_ku_then_kd(two_fixtures):
    assert playback.switch_nodes(ramp_model()) == ["ku", "kd"]
    # The fixture model has rising waveforms only
    for model, solve, edge in ((ramp_model(), playback.ramp_switching, "fall"),
                               (two_fixtures, playback.vt_switching, "rise")):
        times, ku, kd = solve(model, "typ", edge)
        assert playback.switching(model, "typ", edge) == ([times, times], [ku, kd])


@pytest.mark.parametrize("column, edge", [("max", "rise"), ("min", "fall")])
def test_ramp_switching_na_raises(column, edge):
    with pytest.raises(PlaybackError, match="NA"):
        playback.ramp_switching(ramp_model(), column, edge)


# Run the behavioural driver against a hand solution

PULLDOWN_V = (-3.3, 0.0, 0.4, 0.9, 1.7, 3.3, 6.6)
PULLDOWN_I = (-0.0583, 0.0, 0.0121, 0.0236, 0.0334, 0.0391, 0.0467)
PULLUP_V = (-3.3, 0.0, 0.5, 1.1, 1.9, 3.3, 6.6)  # Vcc - Vpad
PULLUP_I = (0.0472, 0.0, -0.0093, -0.0172, -0.0241, -0.0287, -0.0352)


def scaled(name, voltage, typ):
    return IVTable(name, voltage, {"typ": typ, "min": tuple(0.8 * i for i in typ),
                                   "max": tuple(1.25 * i for i in typ)})


def quasi_static(r_load, ku, kd):
    """V with 0 = V/R + Ku Ipu(Vcc - V) + Kd Ipd(V), by bisection; the sum rises with V."""
    def current(v):
        return (v / r_load + ku * tables.interpolate(PULLUP_V, PULLUP_I, VCC - v)
                + kd * tables.interpolate(PULLDOWN_V, PULLDOWN_I, v))

    low, high = -1.0, VCC + 1.0
    assert current(low) < 0 < current(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if current(middle) < 0 else (low, middle)
    return (low + high) / 2


def test_playback_run_matches_hand_solution(tmp_path):
    model = ramp_model(Ramp(50.0, {"typ": RampEntry(1.98, 300e-12), "min": RampEntry(1.8, 410e-12),
                                   "max": RampEntry(2.16, 240e-12)},
                            {"typ": RampEntry(1.98, 280e-12), "min": RampEntry(1.8, 370e-12),
                             "max": RampEntry(2.16, 220e-12)}),
                       [scaled("Pulldown", PULLDOWN_V, PULLDOWN_I), scaled("Pullup", PULLUP_V, PULLUP_I)])
    load = playback.Load("r_1k", "r-to-ground", r=1000.0)
    stop = 3e-9
    run = playback.model_run(model, "typ", load, "rise", tmp_path / "r_1k_rise", "ramp-only/typ/r_1k_rise",
                             (5e-12, stop))
    result = runner.execute(run)
    assert result.ok, result.failure
    time, volts = sweeps.read_wave(result, stop)
    # dt 300 ps: Ku runs over 500 ps, so 185 ps in Ku = 0.37 and Kd = 0.63.
    at = STIMULUS + 185e-12
    assert np.interp(at, time, volts) == pytest.approx(quasi_static(1000.0, 0.37, 0.63), abs=0.01 * VCC)
    assert volts[-1] == pytest.approx(quasi_static(1000.0, 1.0, 0.0), abs=0.01 * VCC)


# Read the locked loads

def test_locked_loads():
    entries = playback.read_loads(LOADS_FILE)
    assert [e["name"] for e in entries] == ["r_gnd_2ron", "r_gnd_8ron", "r_vcc_2ron", "r_vcc_8ron", "c_5p", "c_20p",
                                            "rc_33_10p", "rc_22_20p", "src_25", "src_100", "line_3ron", "line_stiff"]


def test_driver_loads_from_r_on():
    loads = {load.name: load for load in playback.driver_loads(playback.read_loads(LOADS_FILE), 117.0)}
    assert set(loads) == {"r_gnd_2ron", "r_gnd_8ron", "r_vcc_2ron", "r_vcc_8ron", "c_5p", "c_20p", "rc_33_10p",
                          "rc_22_20p"}
    assert (loads["r_gnd_2ron"].kind, loads["r_gnd_2ron"].r) == ("r-to-ground", pytest.approx(234.0))
    assert (loads["r_vcc_8ron"].kind, loads["r_vcc_8ron"].r) == ("r-to-supply", pytest.approx(936.0))
    assert loads["r_gnd_8ron"].r == pytest.approx(936.0) and loads["r_vcc_2ron"].r == pytest.approx(234.0)
    assert (loads["rc_22_20p"].r, loads["rc_22_20p"].c) == (22, 20e-12)
    assert loads["c_5p"].c == 5e-12 and loads["c_5p"].r is None


def garbled(tmp_path, old, new, count=1):
    text = LOADS_FILE.read_text()
    assert old in text
    path = tmp_path / "loads.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ('kind = "lumped-c"', 'kind = "lumped-l"'),
    ("r_on = 8\n", "\n"),
    ("c = 5e-12", "c = -5e-12"),
    ('name = "c_20p"', 'name = "c_5p"'),
    ("r = 33", "r = 33 ohm"),
], ids=["unknown-kind", "missing-r_on", "negative-c", "duplicate-name", "bad-toml"])
def test_garbled_loads_raise(tmp_path, old, new):
    with pytest.raises(PlaybackError):
        playback.read_loads(garbled(tmp_path, old, new))


def test_loads_without_a_load_table_raise(tmp_path):
    with pytest.raises(PlaybackError, match="no \\[\\[load\\]\\] entries"):
        playback.read_loads(garbled(tmp_path, "[[load]]", "[[lode]]", count=-1))


@pytest.mark.parametrize("old, new", [
    pytest.param("r_on = 2\n", "r_on = true\n", id="boolean-r_on"),
    pytest.param("c = 5e-12", "c = inf", id="infinite-c"),
])
def test_non_numbers_in_loads_raise(tmp_path, old, new):
    with pytest.raises(PlaybackError):
        playback.read_loads(garbled(tmp_path, old, new))


def test_missing_loads_file_raises(tmp_path):
    with pytest.raises(PlaybackError):
        playback.read_loads(tmp_path / "loads.toml")


@pytest.mark.parametrize("seen_by", ["ramp", "waveforms"])
def test_refuse_seen_loads(seen_by, two_fixtures):
    model = ramp_model() if seen_by == "ramp" else two_fixtures
    entries = playback.read_loads(LOADS_FILE)
    # 2 r_on = 54 ohm is 8 % from the 50 ohm fixture; 56 ohm is 12 % from it.
    with pytest.raises(PlaybackError, match="r_gnd_2ron of 54 ohm"):
        playback.refuse_seen_loads(playback.driver_loads(entries, 27.0), model)
    playback.refuse_seen_loads(playback.driver_loads(entries, 28.0), model)


# Size the run window

def test_window():
    pad = pad_named("sg13g2_IOPadOut16mA")
    loads = {load.name: load for load in playback.driver_loads(playback.read_loads(LOADS_FILE), 117.0)}
    stops = {}
    for name, tau in (("r_gnd_2ron", 0.0), ("c_5p", 117 * 5e-12), ("c_20p", 117 * 20e-12),
                      ("rc_22_20p", (117 + 22) * 20e-12)):
        step, stop = playback.window(pad, loads[name], 117.0)
        count = stop / step
        assert count == pytest.approx(round(count), abs=1e-6), f"{name}: {count} steps"
        span = STIMULUS + playback.INTRINSIC + playback.SETTLE_TAUS * (tau + pad.edge)
        assert span - 1e-18 <= stop < span + step, name
        stops[name] = stop
    # The series R adds to the pad's own: 12 (139 - 117) ohm x 20 pF = 5.28 ns more than the lumped 20 pF.
    assert stops["rc_22_20p"] - stops["c_20p"] == pytest.approx(5.28e-9, abs=0.05e-9)
    assert stops["c_20p"] - stops["c_5p"] == pytest.approx(12 * 117 * 15e-12, abs=0.05e-9)


# Pick the worst finding of a kind

def test_worst_picks_the_larger_error():
    small = Finding("delay", "sg13g2_IOPadOut16mA", "typ", "c_5p rise", 3.7, "netlist 212 ps", "ramp-only")
    large = Finding("delay", "sg13g2_IOPadOut16mA", "typ", "r_vcc_8ron fall", 6.2, "netlist 388 ps", "two-fixture")
    other = Finding("level", "sg13g2_IOPadOut16mA", "typ", "c_20p rise", 9.4, "end level", "ramp-only")
    for findings in ([small, large, other], [other, large, small]):
        assert judge.worst(findings, kind="delay") is large
        assert judge.worst(findings, kind="level") is other
        assert judge.worst(findings, kind="overshoot") is None


def test_open_line_ladder_has_its_z0_and_delay():
    # The judge's line load has Z0 = 3 r_on and td = 1 ns, built as a ladder of L-C sections.
    (line,) = playback.line_loads(playback.read_loads(LOADS_FILE), 117.0)
    assert line.kind == "open-line" and line.r == pytest.approx(351.0) and line.td == pytest.approx(1e-9, abs=0)
    text = line.lines(3.3, 1.65).splitlines()
    inductors = [float(row.split()[3]) for row in text if row.startswith("l")]
    capacitors = [float(row.split()[3]) for row in text if row.startswith("c")]
    assert len(inductors) == len(capacitors) == playback.LINE_SECTIONS
    assert (sum(inductors) / sum(capacitors)) ** 0.5 == pytest.approx(351.0, rel=1e-4)
    assert (sum(inductors) * sum(capacitors)) ** 0.5 == pytest.approx(1e-9, rel=1e-4, abs=0)
    assert text[0].startswith("l0 pad n1") and text[-1].startswith(f"c{playback.LINE_SECTIONS - 1} n{playback.LINE_SECTIONS} 0")
