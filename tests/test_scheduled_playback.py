"""Playback and judging of gate-sliced models."""

import dataclasses
import itertools

import pytest

from koibis import judge, playback, runner, sweeps
from koibis.ibis_read import CornerRange, read
from koibis.ibis_write import file_name, write
from koibis.judge import JudgeError
from koibis.measure import settled_levels
from koibis.model import COLUMNS, DELAYS, IbisModel, IVTable, Ramp, RampEntry, Scheduled
from koibis.playback import STIMULUS, PlaybackError
from test_ibis_io import COMMAND, output_model
from test_judge_math import table

PAD = "sg13g2_IOPadOut16mA"
NS = 1e-9


def straight(name, conductance, volts=(-3.3, 0.0, 3.3, 6.6)):
    sense = 1.0 if name == "Pulldown" else -1.0
    return IVTable(name, volts, {column: tuple(sense * conductance * v for v in volts) for column in COLUMNS})


def even_ramp(rise_dt=0.06 * NS, fall_dt=0.06 * NS):
    return Ramp(50.0, {column: RampEntry(1.0, rise_dt) for column in COLUMNS},
                {column: RampEntry(1.0, fall_dt) for column in COLUMNS})


def one_slice(name, rise_on=None, rise_off=None, fall_on=None, fall_off=None, ramp=None):
    tag = "pd" if name == "Pulldown" else "pu"
    return Scheduled(f"{PAD}_{tag}1", straight(name, 1 / 100), ramp or even_ramp(), rise_on, rise_off, fall_on,
                     fall_off)


def assert_switching(found, times, values):
    assert found[0] == pytest.approx(times, rel=1e-12, abs=1e-21)
    assert found[1] == values


# Lay out K of one scheduled model by hand

@pytest.mark.parametrize("name, rising", [("Pulldown", [1.0, 1.0, 0.0]), ("Pullup", [0.0, 0.0, 1.0])])
def test_slice_switches_by_its_on_delays(name, rising):
    print(f"switch a {name} slice: its rising transition 1 ns after a rising stimulus, its falling one 0.5 ns after "
          "a falling one")
    found = one_slice(name, rise_on=1 * NS, fall_on=0.5 * NS)
    # dt 0.06 ns is 60 % of each transition, which lasts 0.1 ns
    assert_switching(playback.scheduled_switching(found, "typ", "rise"),
                     [0.0, STIMULUS + 1 * NS, STIMULUS + 1.1 * NS], rising)
    assert_switching(playback.scheduled_switching(found, "typ", "fall"),
                     [0.0, STIMULUS + 0.5 * NS, STIMULUS + 0.6 * NS], [1.0 - value for value in rising])


def test_on_delays_in_both_orders():
    print("swap the rising and falling on delays")
    for rise_on, fall_on in ((0.3 * NS, 0.8 * NS), (0.8 * NS, 0.3 * NS)):
        sink = one_slice("Pulldown", rise_on=rise_on, fall_on=fall_on)
        assert_switching(playback.scheduled_switching(sink, "typ", "rise"),
                         [0.0, STIMULUS + rise_on, STIMULUS + rise_on + 0.1 * NS], [1.0, 1.0, 0.0])
        assert_switching(playback.scheduled_switching(sink, "typ", "fall"),
                         [0.0, STIMULUS + fall_on, STIMULUS + fall_on + 0.1 * NS], [0.0, 0.0, 1.0])


def test_each_transition_takes_the_ramp_of_its_own_direction():
    print("run a Pulldown slice off over the rising dt and on over the falling dt")
    sink = one_slice("Pulldown", rise_on=0.4 * NS, fall_on=0.2 * NS, ramp=even_ramp(0.06 * NS, 0.15 * NS))
    assert playback.scheduled_switching(sink, "typ", "rise")[0][-1] == pytest.approx(STIMULUS + 0.5 * NS, abs=1e-21)
    assert playback.scheduled_switching(sink, "typ", "fall")[0][-1] == pytest.approx(STIMULUS + 0.45 * NS, abs=1e-21)
    source = dataclasses.replace(sink, table=straight("Pullup", 1 / 100))
    assert playback.scheduled_switching(source, "typ", "rise")[0][-1] == pytest.approx(STIMULUS + 0.5 * NS, abs=1e-21)
    assert playback.scheduled_switching(source, "typ", "fall")[0][-1] == pytest.approx(STIMULUS + 0.45 * NS,
                                                                                       abs=1e-21)


def test_a_pulse_turns_on_then_off_within_the_rising_edge():
    print('switch the forum sample "Pchan 0 10n NA NA"')
    pchan = one_slice("Pullup", rise_on=0.0, rise_off=10 * NS)
    assert_switching(playback.scheduled_switching(pchan, "typ", "rise"),
                     [0.0, STIMULUS, STIMULUS + 0.1 * NS, STIMULUS + 10 * NS, STIMULUS + 10.1 * NS],
                     [0.0, 0.0, 1.0, 1.0, 0.0])
    # The falling edge finds it off, as the rising edge left it, and starts nothing
    assert_switching(playback.scheduled_switching(pchan, "typ", "fall"), [0.0], [0.0])


def test_off_before_on_within_one_edge_gives_a_notch():
    print("switch a Pullup slice off at 1 ns and back on at 2 ns of the rising edge")
    notch = one_slice("Pullup", rise_on=2 * NS, rise_off=1 * NS)
    assert_switching(playback.scheduled_switching(notch, "typ", "rise"),
                     [0.0, STIMULUS + 1 * NS, STIMULUS + 1.1 * NS, STIMULUS + 2 * NS, STIMULUS + 2.1 * NS],
                     [1.0, 1.0, 0.0, 0.0, 1.0])
    assert_switching(playback.scheduled_switching(notch, "typ", "fall"), [0.0], [1.0])


@pytest.mark.parametrize("rise_off, passes", [(0.1 * NS, True), (0.099 * NS, False)])
def test_a_transition_starting_before_the_last_has_ended_fails(rise_off, passes):
    print(f"turn a slice off {rise_off / NS:g} ns after it starts turning on, the turn-on lasting 0.1 ns")
    pulse = one_slice("Pullup", rise_on=0.0, rise_off=rise_off)
    if passes:
        assert playback.scheduled_switching(pulse, "typ", "rise")[1] == [0.0, 0.0, 1.0, 1.0, 0.0]
    else:
        with pytest.raises(PlaybackError, match="starts before the one before it has ended"):
            playback.scheduled_switching(pulse, "typ", "rise")


def test_every_edge_starts_where_the_other_edge_left_the_slice():
    print("check the state before each edge for every set of NA and given delays")
    given = dict(zip(DELAYS, (0.2 * NS, 0.5 * NS, 0.3 * NS, 0.7 * NS)))
    for name in ("Pulldown", "Pullup"):
        for kept in itertools.product((False, True), repeat=4):
            if not any(kept):
                continue
            delays = {delay: given[delay] if keep else None for delay, keep in zip(DELAYS, kept)}
            scheduled = one_slice(name, **delays)
            rising = playback.scheduled_switching(scheduled, "typ", "rise")[1]
            falling = playback.scheduled_switching(scheduled, "typ", "fall")[1]
            assert (rising[0], falling[0]) == (falling[-1], rising[-1]), f"{name} {delays}"


def test_a_slice_with_an_na_ramp_fails():
    print("refuse a slice whose [Ramp] is NA at min")
    ramp = Ramp(50.0, {"typ": RampEntry(1.0, 0.1 * NS), "min": None, "max": RampEntry(1.0, 0.1 * NS)},
                {column: RampEntry(1.0, 0.1 * NS) for column in COLUMNS})
    with pytest.raises(PlaybackError, match=rf"{PAD}_pd1 \[Ramp\] is NA at min"):
        playback.scheduled_switching(one_slice("Pulldown", rise_on=0.1 * NS, fall_on=0.1 * NS, ramp=ramp), "min",
                                     "rise")


# Place the slices in the driver

def clamp_tables():
    return [IVTable("GND Clamp", (-3.3, 0.0, 6.6), {column: (-0.2, 0.0, 1e-6) for column in COLUMNS}),
            IVTable("POWER Clamp", (-3.3, 0.0, 6.6), {column: (0.3, 0.0, -1e-6) for column in COLUMNS})]


def test_driver_scales_each_slice_by_its_own_k(tmp_path):
    print("write the driver and switches of a Pulldown and a Pullup slice beside the clamps")
    slices = [one_slice("Pulldown", rise_on=0.1 * NS, fall_on=0.2 * NS),
              one_slice("Pullup", rise_on=0.2 * NS, fall_on=0.1 * NS)]
    model = dataclasses.replace(output_model(), model_type="3-state", tables=clamp_tables(), schedule=slices)
    assert playback.switch_nodes(model) == ["k1", "k2"]
    text = playback.driver_subckt(model, "typ")
    lines = [line for line in text.splitlines() if line.startswith(("b", ".subckt"))]
    assert lines[0] == ".subckt ibis_driver pad k1 k2"
    assert [line.split(" = ", 1)[1][:22] for line in lines[1:]] == [
        "pwl(v(pad), -3.300000e", "pwl(3.3 - v(pad), -3.3", "v(k1) * pwl(v(pad), -3", "v(k2) * pwl(3.3 - v(pa"]

    # Check one source a node in the deck
    run = playback.model_run(model, "typ", playback.Load("r_1k", "r-to-ground", r=1000.0), "rise", tmp_path / "run",
                             "sliced/typ/r_1k_rise", (5e-12, 3e-9))
    times, levels = playback.switching(model, "typ", "rise")
    assert (levels[0], levels[1]) == ([1.0, 1.0, 0.0], [0.0, 0.0, 1.0])
    assert "xdrv pad k1 k2 ibis_driver" in run.deck
    assert f"vk1 k1 0 pwl(0.000000e+00 1.000000e+00 {STIMULUS + 0.1 * NS:.6e} 1.000000e+00" in run.deck
    assert f"vk2 k2 0 pwl(0.000000e+00 0.000000e+00 {STIMULUS + 0.2 * NS:.6e} 0.000000e+00" in run.deck


# R11: play a gate-sliced file back through the writer and the reader

VCC = 3.3
LOADS = (playback.Load("r_gnd_1k", "r-to-ground", r=1000.0), playback.Load("r_vcc_1k", "r-to-supply", r=1000.0))
STEP_STOP = (5e-12, 4e-9)
# Levels by hand: 100 ohm of Pulldown slice, 125 ohm of Pullup slice, 1 kohm to 0 V or to Vcc
LEVELS = {
    ("r_gnd_1k", "fall"): 0.0,
    ("r_gnd_1k", "rise"): VCC * 1000 / 1125,  # (Vcc - V) / 125 = V / 1000
    ("r_vcc_1k", "fall"): VCC * 100 / 1100,  # V / 100 = (Vcc - V) / 1000
    ("r_vcc_1k", "rise"): VCC,
}
# With the Pullup slice left on, the falling edge ends where both slices fight
FIGHT = {
    "r_gnd_1k": VCC / 125 / (1 / 125 + 1 / 100 + 1 / 1000),
    "r_vcc_1k": VCC * (1 / 125 + 1 / 1000) / (1 / 125 + 1 / 100 + 1 / 1000),
}


def two_slice_model(pullup_fall=(0.1 * NS, None)):
    ramp = Ramp(50.0, {column: RampEntry(1.0, 0.12 * NS) for column in COLUMNS},
                {column: RampEntry(1.0, 0.12 * NS) for column in COLUMNS})
    schedule = [Scheduled(f"{PAD}_pd1", straight("Pulldown", 1 / 100), ramp, 0.1 * NS, None, 0.2 * NS, None),
                Scheduled(f"{PAD}_pu1", straight("Pullup", 1 / 125), ramp, 0.2 * NS, None, *pullup_fall)]
    c_comp = {column: 1e-12 for column in COLUMNS}
    return dataclasses.replace(output_model(), tables=[], schedule=schedule, c_comp=c_comp)


def written_and_read(model, folder):
    path = folder / file_name(model.pad)
    write(model, path, COMMAND)
    return read(path)


def play(model, folder, edges):
    runs = [playback.model_run(model, "typ", load, edge, folder / f"{load.name}_{edge}",
                               f"{PAD}/sliced/typ/{load.name}_{edge}", STEP_STOP)
            for load in LOADS for edge in edges]
    results = runner.Pool(jobs=2, quiet=True).run(runs)
    found = {}
    for result, (load, edge) in zip(results, [(load, edge) for load in LOADS for edge in edges]):
        assert result.ok, result.failure
        time, volts = sweeps.read_wave(result, STEP_STOP[1])
        found[(load.name, edge)] = settled_levels(time, volts, STIMULUS)
    return found


def test_r11_a_two_slice_file_settles_at_each_rail(tmp_path):
    print("write, read and play back a Pulldown and a Pullup slice on 1 kohm to 0 V and to Vcc")
    back = written_and_read(two_slice_model(), tmp_path)
    assert [(s.model_type, s.rise_off, s.fall_off) for s in back.schedule] == [("Open_sink", None, None),
                                                                                ("Open_source", None, None)]
    levels = play(back, tmp_path, ("rise", "fall"))
    for (load, edge), (start, end) in sorted(levels.items()):
        other = "fall" if edge == "rise" else "rise"
        print(f"  {load} {edge}: {start:.4f} V to {end:.4f} V")
        assert end == pytest.approx(LEVELS[(load, edge)], abs=0.01 * VCC), f"{load} {edge} end"
        assert start == pytest.approx(LEVELS[(load, other)], abs=0.01 * VCC), f"{load} {edge} start"


def test_r11_a_pullup_slice_with_an_off_delay_in_place_of_its_on_delay_stays_on(tmp_path):
    print("play back the file with the Pullup slice's Fall_on_dly NA and Fall_off_dly set")
    back = written_and_read(two_slice_model(pullup_fall=(None, 0.1 * NS)), tmp_path)
    assert (back.schedule[1].fall_on, back.schedule[1].fall_off) == (None, pytest.approx(0.1 * NS, abs=1e-21))
    levels = play(back, tmp_path, ("fall",))
    for load in ("r_gnd_1k", "r_vcc_1k"):
        start, end = levels[(load, "fall")]
        print(f"  {load} fall: {start:.4f} V to {end:.4f} V")
        assert abs(end - LEVELS[(load, "fall")]) > 0.1 * VCC, f"{load}: the falling edge settles low"
        assert end == pytest.approx(FIGHT[load], abs=0.01 * VCC)


# R12: judge the slices of each device together with the clamps

JUDGE_VCC = 1.0
SLICE_V = (-1.0, 0.0, 1.0, 2.0)
CLAMP_V = (-1.0, -0.5, 0.0, 0.5, 1.0)
RANGES = {column: CornerRange(vcc, temp, 0.5 * vcc, 0.5 * vcc, None, None, f"{column}_corner")
          for column, vcc, temp in (("typ", 3.3, 25.0), ("min", 3.0, 125.0), ("max", 3.6, -40.0))}
GND = table("GND Clamp", CLAMP_V, (-20e-3, -4e-3, -1e-6, 2e-6, 3e-6))
POWER = table("POWER Clamp", CLAMP_V, (25e-3, 5e-3, 2e-6, -1e-6, -3e-6))  # table voltage Vcc - Vpad


def judged_slice(name, number, typ, volts=SLICE_V):
    tag = "pd" if name == "Pulldown" else "pu"
    return Scheduled(f"{PAD}_{tag}{number}", table(name, volts, typ), even_ramp(), 0.1 * NS, None, 0.2 * NS, None)


def sliced_model(model_type="3-state", second_pulldown=SLICE_V):
    # Interleave the devices, so that a state must gather its own slices
    schedule = [judged_slice("Pulldown", 1, (-2e-3, 0.0, 3e-3, 4e-3)),
                judged_slice("Pullup", 1, (4e-3, 0.0, -2e-3, -3e-3)),
                judged_slice("Pulldown", 2, (-1e-3, 0.0, 5e-3, 9e-3), second_pulldown),
                judged_slice("Pullup", 2, (6e-3, 0.0, -7e-3, -8e-3))]
    return IbisModel(PAD, model_type, "gate-sliced", RANGES, {}, [GND, POWER], schedule=schedule)


def test_r12_each_state_sums_its_slices_and_the_clamps():
    print("take the low, high and off states of a 3-state model with two slices a device")
    model = sliced_model()
    pulldowns, pullups = [s.table for s in model.schedule[0::2]], [s.table for s in model.schedule[1::2]]
    states = judge.states_of(model)
    assert set(states) == {"low", "high", "off"}

    # Check the main tables, the sum of each device's slices
    low, low_parts = states["low"]
    high, high_parts = states["high"]
    assert low.name == "Pulldown" and low.voltage == SLICE_V
    assert low.columns["typ"] == pytest.approx((-3e-3, 0.0, 8e-3, 13e-3), rel=1e-12)
    assert low.columns["max"] == pytest.approx((-3.9e-3, 0.0, 10.4e-3, 16.9e-3), rel=1e-12)
    assert high.name == "Pullup" and high.columns["typ"] == pytest.approx((10e-3, 0.0, -9e-3, -11e-3), rel=1e-12)
    assert low_parts == [*pulldowns, GND, POWER] and high_parts == [*pullups, GND, POWER]
    assert states["off"] == (POWER, [GND, POWER])  # 25 mA against 20 mA

    # Check that no single slice stands for a state
    for main in (low, high):
        assert all(main is not part and main != part for part in pulldowns + pullups)


@pytest.mark.parametrize("state, vpad, want", [
    # 0.75 + 1.25 mA of slices, GND Clamp 0.5 uA at 0.25 V, POWER Clamp -2 uA at 0.75 V
    ("low", 0.25, 2e-3 + 0.5e-6 - 2e-6),
    # Last slice interval: 3.5 + 7 mA; GND Clamp past its table at 1.5 V, 3 + 1 uA; POWER Clamp 5 mA at -0.5 V
    ("low", 1.5, 10.5e-3 + 4e-6 + 5e-3),
    # Table voltage 0.25 V: -0.5 - 1.75 mA; GND Clamp 2.5 uA at 0.75 V, POWER Clamp 0.5 uA at 0.25 V
    ("high", 0.75, -2.25e-3 + 2.5e-6 + 0.5e-6),
    # Last interval, table voltage 1.5 V: -2.5 - 7.5 mA; GND Clamp -4 mA; POWER Clamp past its table, -3 - 2 uA
    ("high", -0.5, -10e-3 - 4e-3 - 5e-6),
])
def test_r12_model_current_by_hand(state, vpad, want):
    print(f"add the {state} state's tables at {vpad} V")
    _, parts = judge.states_of(sliced_model())[state]
    assert judge.model_current(parts, "typ", JUDGE_VCC, vpad) == pytest.approx(want, rel=1e-9)


def test_r12_the_error_is_taken_against_the_sum_of_the_slices():
    print("divide an error by the peak of the summed Pulldown slices")
    model = sliced_model()
    main, parts = judge.states_of(model)["low"]
    vpad = [0.0, 0.25, 1.5]
    ipad = [judge.model_current(parts, "typ", JUDGE_VCC, v) for v in vpad]
    ipad[1] += 0.8e-3  # 10 % of the summed 8 mA within 0..Vcc; a single slice's 5 mA would give 16 %
    error, at = judge.current_errors(model, "low", main, parts, "typ", JUDGE_VCC, vpad, ipad)
    assert (error, at) == (pytest.approx(10.0, rel=1e-9), 0.25)


def test_r12_an_output_model_has_no_off_state():
    print("take the states of an Output model with slices and no clamps")
    model = dataclasses.replace(sliced_model("Output"), tables=[])
    states = judge.states_of(model)
    assert set(states) == {"low", "high"}
    assert states["low"][1] == [s.table for s in model.schedule[0::2]]


def test_r12_slices_on_different_voltage_columns_fail():
    print("refuse to sum Pulldown slices on two voltage columns")
    model = sliced_model(second_pulldown=(-1.0, 0.0, 1.0, 2.5))
    with pytest.raises(JudgeError, match=r"the \[Pulldown\] slices do not share one voltage column"):
        judge.slice_sum([s.table for s in model.schedule[0::2]])
    with pytest.raises(JudgeError, match="do not share one voltage column"):
        judge.states_of(model)


def test_r12_na_in_one_slice_makes_the_sum_na():
    print("sum a slice with NA at min")
    first, second = (s.table for s in sliced_model().schedule[0::2])
    second = dataclasses.replace(second, columns=dict(second.columns, min=(None,) * 4))
    total = judge.slice_sum([first, second])
    assert total.columns["min"] == (None,) * 4 and None not in total.columns["typ"]
