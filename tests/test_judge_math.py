"""The judge's arithmetic on hand-made models."""

import dataclasses

import numpy as np
import pytest

from conftest import case
from koibis import judge, sweeps
from koibis.ibis_read import CornerRange
from koibis.judge import Finding, JudgeCorner, JudgeError
from koibis.model import IbisModel, IVTable, RampEntry
from koibis.sweeps import MeasureError

VCC = 1.0
V = (-1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
CLAMP_V = (-1.0, -0.5, 0.0, 0.5, 1.0)
# Peak |I| of the Pulldown: 9 mA within 0..Vcc, 400 mA over the whole table.
PULLDOWN = (-7e-3, -3e-3, 1e-4, 6e-3, 9e-3, 120e-3, 400e-3)
PULLUP = (8e-3, 2.5e-3, -1e-4, -5e-3, -8e-3, -90e-3, -300e-3)
GND = (-20e-3, -4e-3, -1e-6, 2e-6, 3e-6)
POWER = (25e-3, 5e-3, 2e-6, -1e-6, -3e-6)  # against table voltage Vcc - Vpad
LOW = ["Pulldown", "GND Clamp", "POWER Clamp"]


def named(io_model, names):
    return [io_model.table(name) for name in names]


def table(name, voltage, typ):
    return IVTable(name, voltage, {"typ": typ, "min": tuple(0.8 * i for i in typ), "max": tuple(1.3 * i for i in typ)})


def model(pulldown=PULLDOWN):
    ranges = {c: CornerRange(v, t, 0.5 * v, 0.5 * v, 0.3 * v, 0.7 * v, f"{c}_corner")
              for c, v, t in (("typ", 3.3, 25.0), ("min", 3.0, 125.0), ("max", 3.6, -40.0))}
    tables = [table("Pulldown", V, pulldown), table("Pullup", V, PULLUP),
              table("GND Clamp", CLAMP_V, GND), table("POWER Clamp", CLAMP_V, POWER)]
    return IbisModel("sg13g2_IOPadInOut4mA", "I/O", "full-partition", ranges, {}, tables)


def test_states_of_an_io_model():
    io_model = model()
    states = judge.states_of(io_model)
    assert states["low"] == (io_model.table("Pulldown"), named(io_model, LOW))
    assert states["high"] == (io_model.table("Pullup"), named(io_model, ["Pullup", "GND Clamp", "POWER Clamp"]))
    # 25 mA against 20 mA
    assert states["off"] == (io_model.table("POWER Clamp"), named(io_model, ["GND Clamp", "POWER Clamp"]))


@pytest.mark.parametrize("vpad, want", [
    # Pulldown(-0.25) + GND Clamp(-0.25) + POWER Clamp(1.25), the last past its table: end slope.
    (-0.25, -1.45e-3 - 2.0005e-3 - 4e-6),
    # Pulldown(1.25) + GND Clamp(1.25), past its table + POWER Clamp(-0.25).
    (1.25, 64.5e-3 + 3.5e-6 + 2.501e-3),
])
def test_model_current_low_state_by_hand(vpad, want):
    assert judge.model_current(named(model(), LOW), "typ", VCC, vpad) == pytest.approx(want, rel=1e-9)


def errors(io_model, vpad, offset):
    # Take the model's own current plus an offset as the netlist's, point by point
    parts = named(io_model, LOW)
    ipad = [judge.model_current(parts, "typ", VCC, v) + d for v, d in zip(vpad, offset)]
    return judge.current_errors(io_model, "low", io_model.table("Pulldown"), parts, "typ", VCC, vpad, ipad)


def test_current_errors_by_hand():
    io_model = model()
    # 0.5 V is a row: skipped however wrong. 1.75 V is above Vcc: 8 mA of the 400 mA peak is 2 %.
    assert errors(io_model, [0.5, 1.75], [1.0, 8e-3]) == (pytest.approx(2.0, rel=1e-9), 1.75)
    # 0.25 V is within 0..Vcc: 0.9 mA of the 9 mA peak there is 10 %.
    assert errors(io_model, [0.25, 0.5, 1.75], [0.9e-3, 1.0, 8e-3]) == (pytest.approx(10.0, rel=1e-9), 0.25)
    with pytest.raises(JudgeError, match="off the grid"):
        errors(io_model, [0.0, 0.5, 2.0], [1.0, 1.0, 1.0])


def test_a_halved_drive_current_does_not_hide_behind_the_clamp_current():
    true, halved = model(), model(tuple(i / 2 if 0.0 <= v <= VCC else i for v, i in zip(V, PULLDOWN)))
    vpad = [round(-1.0 + 0.025 * k, 9) for k in range(121)]
    ipad = [judge.model_current(named(true, LOW), "typ", VCC, v) for v in vpad]
    error, at = judge.current_errors(halved, "low", halved.table("Pulldown"), named(halved, LOW), "typ", VCC, vpad,
                                     ipad)
    assert error > 20.0 and 0.0 < at < VCC


def test_peak_of_an_na_column():
    na = dataclasses.replace(model().table("Pulldown"), columns={"typ": PULLDOWN, "min": (None,) * 7,
                                                                 "max": PULLDOWN})
    with pytest.raises(JudgeError):
        judge._peak(na, "min")


def finding(error):
    return Finding("current", "sg13g2_IOPadInOut4mA", "typ", "low", error, "Pulldown")


def test_worst_picks_the_larger_in_either_order():
    small, large, ramp = finding(3.0), finding(7.5), Finding("ramp", "p", "typ", "rise", 50.0, "")
    assert judge.worst([small, large, ramp], kind="current") is large
    assert judge.worst([large, small, ramp], kind="current") is large
    assert judge.worst([small], kind="ramp") is None


def test_worst_matches_every_keyword():
    low = Finding("current", "sg13g2_IOPadInOut4mA", "typ", "low", 4.0, "Pulldown at 0.250 V", "faq")
    high = Finding("current", "sg13g2_IOPadInOut4mA", "typ", "high", 6.0, "Pullup at 3.050 V", "faq")
    other = Finding("current", "sg13g2_IOPadInOut4mA", "typ", "high", 9.0, "Pullup at 1.050 V", "faq-corrected")
    twin = Finding("current", "sg13g2_IOPadInOut4mA", "typ", "high", 6.0, "Pullup at 2.050 V", "faq")

    print("Pick the larger of unequal errors in both orders")
    assert judge.worst([low, high], kind="current") is high
    assert judge.worst([high, low], kind="current") is high

    print("Match a variant and a state")
    findings = [low, other, high, twin]
    assert judge.worst(findings, variant="faq", what="high") is high
    assert judge.worst(findings, variant="faq", what="low") is low
    assert judge.worst(findings, kind="current") is other

    print("Keep the first of equal errors")
    assert judge.worst([twin, high], variant="faq", what="high") is twin

    print("Match nothing")
    assert judge.worst(findings, variant="faq", column="min") is None
    assert judge.worst(findings, kind="ramp", pad="sg13g2_IOPadInOut4mA") is None


def test_ramp_error_by_hand():
    # Model 1.0 V/ns against the netlist's 0.8 V/ns.
    assert judge.ramp_error(RampEntry(0.6, 0.6e-9), RampEntry(0.48, 0.6e-9)) == pytest.approx(25.0, rel=1e-9)
    rise, fall = RampEntry(0.6, 0.6e-9), RampEntry(0.42, 0.6e-9)  # netlist: 1.0 and 0.7 V/ns
    assert judge.ramp_error(fall, rise) == pytest.approx(30.0, rel=1e-9)  # a model with its edges swapped
    assert judge.ramp_error(rise, fall) == pytest.approx(300.0 / 7.0, rel=1e-9)


A = case("subckt_a_resistor.spi").read_text()
B = case("subckt_b_capacitor.spi").read_text()


def test_dedupe_netlist():
    assert judge.dedupe_netlist("* top\n" + A + B + A) == "* top\n" + A + B
    with pytest.raises(JudgeError, match="twice"):
        judge.dedupe_netlist(A + B + A.replace("1k", "2k"))
    with pytest.raises(JudgeError, match=".ends"):
        judge.dedupe_netlist(A + case("subckt_c_without_ends.spi").read_text())


def test_check_ranges():
    io_model = model()
    judge.check_ranges(io_model, JudgeCorner("min", 1.08, 3.0, 125.0), "x.ibs")
    with pytest.raises(JudgeError, match="Voltage Range"):
        judge.check_ranges(io_model, JudgeCorner("min", 1.08, 3.3, 125.0), "x.ibs")
    with pytest.raises(JudgeError, match="Temperature Range"):
        judge.check_ranges(io_model, JudgeCorner("min", 1.08, 3.0, 25.0), "x.ibs")
    with pytest.raises(JudgeError):
        judge.check_ranges(io_model, JudgeCorner("nom", 1.2, 3.3, 25.0), "x.ibs")


TIME = np.arange(2001) * 5e-12  # 0 to 10 ns


def edge(end=3e-9):
    # 0.1 V, a straight edge to 0.9 V from 2 ns to `end`, then flat.
    return np.interp(TIME, [0.0, 2e-9, end, 10e-9], [0.1, 0.1, 0.9, 0.9])


def test_ramp_entry_by_hand():
    for volts in (edge(), 1.0 - edge()):
        entry = sweeps.ramp_entry(TIME, volts)
        assert entry.dv == pytest.approx(0.6 * 0.8, rel=1e-9)
        assert entry.dt == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert sweeps.crossing(TIME, edge(), 0.26, True, 1e-9) == pytest.approx(2.2e-9, rel=1e-6, abs=0)
    assert sweeps.crossing(TIME, 1.0 - edge(), 0.74, False, 1e-9) == pytest.approx(2.2e-9, rel=1e-6, abs=0)


def test_ramp_entry_refuses():
    with pytest.raises(MeasureError, match="settled"):
        sweeps.ramp_entry(TIME, np.interp(TIME, [0.0, 2e-9, 10e-9], [0.1, 0.1, 0.9]))
    with pytest.raises(MeasureError, match="no edge"):
        sweeps.ramp_entry(TIME, np.full(len(TIME), 0.1))
    with pytest.raises(MeasureError, match="never crosses"):
        sweeps.crossing(TIME, edge(), 0.95, True)
    with pytest.raises(MeasureError, match="never crosses"):
        sweeps.crossing(TIME, edge(), 0.5, False)


@pytest.mark.parametrize("name, match", [
    ("wave_garbled_number.txt", r"wave.txt:2: not a number"),
    ("wave_three_columns.txt", r"wave.txt:3: 3 columns"),
    ("wave_nan.txt", r"wave.txt:2: not a finite"),
    ("wave_empty.txt", "no data"),
    ("wave_blank_lines.txt", "no data"),
])
def test_read_columns_refuses(tmp_path, name, match):
    path = tmp_path / "wave.txt"
    path.write_text(case(name).read_text())
    with pytest.raises(MeasureError, match=match):
        sweeps.read_columns(path, 2)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(case("wave_two_rows.txt").read_text())
    assert sweeps.read_columns(path, 2).tolist() == [[0.0, 1.5e-3], [1e-9, -2.5e-3]]
