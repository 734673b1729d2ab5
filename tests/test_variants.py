"""Variant rules on hand-made runs."""

import math

import numpy as np
import pytest

from koibis import sweeps, tables
from koibis.model import COLUMNS, Corner, RampEntry
from koibis.pads import pad
from koibis.sweeps import Sweep
from koibis.variants import VARIANTS, BuildError, CornerData, build_model

IO, OUT = pad("sg13g2_IOPadInOut4mA"), pad("sg13g2_IOPadOut16mA")
# Vcc of min, typ and max, scaled down from 3.0, 3.3 and 3.6 V so the grid stays small.
VCC = {"min": 0.6, "typ": 0.8, "max": 1.0}
SCALE = {"min": 0.7, "typ": 1.0, "max": 1.3}
GRID = sweeps.iv_grid(list(VCC.values()))  # -1.0..1.0 by 0.1, 1.2..2.0 by 0.2
C_COMP = {"typ": 2.1e-12, "min": 1.9e-12, "max": 2.4e-12}


def corner(column):
    v = VCC[column]
    return Corner(column, f"{column}_corner", "tt", 1.2, v, 25.0, 50, 50, 50, 50, 20, 80, 20, 80, 0.3 * v, 0.7 * v)


def off(v, column, power=3e-3):
    # GND and POWER diodes, square law past their knees, and a leakage that differs at every row.
    scale, vcc = SCALE[column], VCC[column]
    return scale * (-4e-3 * max(0.0, -v) ** 2 + power * max(0.0, v - vcc) ** 2 + 2e-7 * (v + 1.37))


def drive_low(v, column):
    return SCALE[column] * (5e-3 * math.tanh(v / 0.3) + 1.1e-3 * v)


def drive_high(v, column):
    x = VCC[column] - v
    return -SCALE[column] * (4e-3 * math.tanh(x / 0.25) + 0.9e-3 * x)


def low(v, column, power=3e-3):
    return drive_low(v, column) + off(v, column, power)


def high_t(x, column, power=3e-3):
    # The high state's current at table voltage x, pad Vcc - x.
    v = VCC[column] - x
    return drive_high(v, column) + off(v, column, power)


def waves(column):
    """Edges into each fixture: flat, then a tanh edge 0.4 ns after the stimulus, levels that all differ."""
    time = np.linspace(0.0, 7e-9, 1401)
    found = {}
    for number, key in enumerate((("rise", "gnd"), ("rise", "vcc"), ("fall", "gnd"), ("fall", "vcc"))):
        low, high = 0.05 * (number + 1), VCC[column] - 0.07 * (number + 1)
        share = 0.5 + 0.5 * np.tanh((time - 1.45e-9 - 0.1e-9 * number) / 0.2e-9)
        found[key] = (time, low + (high - low) * (share if key[0] == "rise" else 1 - share))
    return found


# Vinl and Vinh of each corner, made up and unequal
THRESHOLDS = {"typ": (0.588, 0.590), "min": (0.560, 0.561), "max": (0.613, 0.615)}


def test_thresholds_come_from_each_corner():
    model = build("full-vt")
    assert model.thresholds == THRESHOLDS


def test_an_io_pad_without_typ_thresholds_gives_no_model():
    data = {column: corner_data(column) for column in COLUMNS}
    data["typ"].thresholds = None
    with pytest.raises(BuildError, match="threshold"):
        build_model(IO, VARIANTS["full-vt"], GRID, data)


def corner_data(column, kind=IO, power=3e-3):
    vcc = VCC[column]
    data = CornerData(corner(column), ramp={"rise": RampEntry(0.48, 3e-10), "fall": RampEntry(0.47, 2.9e-10)},
                      c_comp=C_COMP[column], waves=waves(column), thresholds=THRESHOLDS[column])
    data.sweeps[("low", "pad")] = Sweep("low", "pad", GRID, tuple(low(v, column, power) for v in GRID))
    data.sweeps[("high", "table")] = Sweep("high", "table", GRID, tuple(high_t(x, column, power) for x in GRID))
    if kind.has_clamps:
        data.sweeps[("off", "pad")] = Sweep("off", "pad", GRID, tuple(off(v, column, power) for v in GRID))
        data.sweeps[("off", "table")] = Sweep("off", "table", GRID, tuple(off(vcc - x, column, power) for x in GRID))
    return data


def build(variant, kind=IO, power=3e-3, **changed):
    data = {column: corner_data(column, kind, power) for column in COLUMNS}
    data.update(changed)
    return build_model(kind, VARIANTS[variant], GRID, data)


def at(model, name, v, column="typ"):
    table = model.table(name)
    return table.columns[column][tables.row_of(table.voltage, v)]


def line(f, at_v, vcc=0.8):
    # The FAQ's line through f(Vcc) and f(Vcc - 0.5 V).
    return f(vcc) + (f(vcc) - f(vcc - 0.5)) * (at_v - vcc) / 0.5


def test_faq_pulldown_by_hand():
    model = build("faq")
    assert at(model, "Pulldown", -0.5) == pytest.approx(drive_low(-0.5, "typ"), rel=1e-9)  # low less GND Clamp
    assert at(model, "Pulldown", 0.4) == low(0.4, "typ")
    assert at(model, "Pulldown", 1.6) == pytest.approx(line(lambda v: low(v, "typ"), 1.6), rel=1e-9)


def test_faq_pullup_takes_the_pulldown_line_as_written():
    model = build("faq")
    assert at(model, "Pullup", -0.5) == pytest.approx(drive_high(1.3, "typ"), rel=1e-9)  # high less POWER Clamp
    assert at(model, "Pullup", 0.4) == high_t(0.4, "typ")
    for x in (1.2, 2.0):
        assert at(model, "Pullup", x) == pytest.approx(line(lambda v: low(v, "typ"), x), rel=1e-9)


def test_faq_corrected_pullup_takes_its_own_line():
    model = build("faq-corrected")
    assert at(model, "Pullup", 1.6) == pytest.approx(line(lambda x: high_t(x, "typ"), 1.6), rel=1e-9)


def test_unpartitioned_subtracts_nothing():
    model = build("unpartitioned")
    assert at(model, "Pulldown", -0.5) == low(-0.5, "typ")
    assert at(model, "Pullup", -0.5) == high_t(-0.5, "typ")
    assert at(model, "Pulldown", 1.6) == pytest.approx(line(lambda v: low(v, "typ"), 1.6), rel=1e-9)


def test_direct_2vcc_keeps_the_simulated_current_above_vcc():
    model = build("direct-2vcc")
    assert at(model, "Pulldown", 1.6) == low(1.6, "typ")
    assert at(model, "Pullup", 1.6) == high_t(1.6, "typ")
    assert at(model, "Pulldown", -0.5) == pytest.approx(drive_low(-0.5, "typ"), rel=1e-9)


def clamps(model, column, v):
    # Add the clamps as an IBIS simulator does at pad voltage v, with the POWER Clamp at Vcc - v
    gnd, power = model.table("GND Clamp"), model.table("POWER Clamp")
    return (tables.interpolate(gnd.voltage, gnd.columns[column], v)
            + tables.interpolate(power.voltage, power.columns[column], VCC[column] - v))


def full_partition_sums(column):
    model = build("full-partition")
    vcc = VCC[column]
    above = [v for v in GRID if v > vcc + 1e-9]
    for v in above:  # Pulldown, pad voltage v
        assert at(model, "Pulldown", v, column) + clamps(model, column, v) == pytest.approx(low(v, column), rel=1e-9)
    for x in above:  # Pullup, table voltage x, pad Vcc - x
        total = at(model, "Pullup", x, column) + clamps(model, column, vcc - x)
        assert total == pytest.approx(high_t(x, column), rel=1e-9)


def test_full_partition_by_hand():
    model = build("full-partition")
    assert at(model, "Pulldown", -0.5) == pytest.approx(drive_low(-0.5, "typ"), rel=1e-9)
    assert at(model, "Pullup", -0.5) == pytest.approx(drive_high(1.3, "typ"), rel=1e-9)
    # Pad 1.6 V is POWER Clamp table voltage -0.8 V, a clamp row.
    assert at(model, "Pulldown", 1.6) == pytest.approx(drive_low(1.6, "typ"), rel=1e-9)
    assert at(model, "Pullup", 1.6) == pytest.approx(drive_high(-0.8, "typ"), rel=1e-9)


@pytest.mark.parametrize("column", ["typ", "min"])
def test_full_partition_adds_back_to_the_run(column):
    full_partition_sums(column)


def test_full_partition_adds_back_to_the_run_at_the_top_vcc():
    full_partition_sums("max")


def test_a_clamp_under_1ua_is_dropped_and_never_subtracted():
    # Without a POWER diode the POWER Clamp's typ column is leakage only, under 1 uA.
    for variant in ("faq", "full-partition"):
        model = build(variant, power=0.0)
        assert model.table("POWER Clamp") is None and model.table("GND Clamp") is not None
        assert at(model, "Pullup", -0.5) == high_t(-0.5, "typ", 0.0)
    assert at(build("full-partition", power=0.0), "Pulldown", 1.6) == low(1.6, "typ", 0.0)
    kept = build("clamps-always", power=0.0)
    assert kept.table("POWER Clamp") is not None
    want = high_t(-0.5, "typ", 0.0) - off(1.3, "typ", 0.0)
    assert at(kept, "Pullup", -0.5) == pytest.approx(want, rel=1e-9)


# Leave out the gate-sliced variant, whose Pulldown and Pullup are slices under [Driver Schedule], and gate-aware,
# which needs its own runs beside these tables
@pytest.mark.parametrize("variant", sorted(name for name, variant in VARIANTS.items()
                                           if not variant.sliced and not variant.aware))
def test_output_pad_is_as_simulated_in_every_variant(variant):
    model = build(variant, OUT)
    assert [table.name for table in model.tables] == ["Pulldown", "Pullup"]
    for column in COLUMNS:
        assert model.table("Pulldown").columns[column] == tuple(low(v, column) for v in GRID)
        assert model.table("Pullup").columns[column] == tuple(high_t(x, column) for x in GRID)


@pytest.mark.parametrize("kind", [OUT, IO], ids=["output", "io"])
def test_gate_sliced_without_a_choice_names_koibis_budget(kind):
    with pytest.raises(BuildError, match=f"{kind.name}: .* holds no choice of gate slices .*koibis budget"):
        build("gate-sliced", kind)


@pytest.mark.parametrize("variant", ["gate-sliced", "gate-aware"])
def test_input_pad_is_made_as_by_full_partition(variant):
    receiver = pad("sg13g2_IOPadIn")
    made, full = build(variant, receiver), build("full-partition", receiver)
    assert made.schedule == [] and made.external is None and made.tables == full.tables
    assert (made.c_comp, made.thresholds, made.ramp) == (full.c_comp, full.thresholds, None)


@pytest.mark.parametrize("kind", [OUT, IO], ids=["output", "io"])
def test_gate_aware_without_its_runs_names_them(kind):
    with pytest.raises(BuildError, match=f"{kind.name}: typ: no cell_ngate, .*admittance_stage, lvld_n rise"):
        build("gate-aware", kind)


def test_failed_min_sweep_gives_na_min():
    failed = corner_data("min")
    failed.sweeps[("low", "pad")] = None
    model = build("full-partition", min=failed)
    for name in ("Pulldown", "Pullup"):
        assert model.table(name).columns["min"] == (None,) * len(GRID)
        assert None not in model.table(name).columns["typ"] + model.table(name).columns["max"]


def test_failed_typ_runs_raise():
    failed = corner_data("typ")
    failed.sweeps[("off", "table")] = None
    with pytest.raises(BuildError, match="typ"):
        build("faq", typ=failed)
    failed = corner_data("typ")
    failed.ramp["fall"] = None
    with pytest.raises(BuildError, match="ramp"):
        build("faq", typ=failed)
    failed = corner_data("typ")
    failed.c_comp = None
    with pytest.raises(BuildError, match="C_comp"):
        build("faq", typ=failed)


def test_c_comp_is_kept():
    assert build("faq").c_comp == C_COMP
    assert build("faq", OUT).c_comp == C_COMP


def test_vt_waveforms_of_full_vt():
    # Check the fixtures
    model = build("full-vt")
    assert [(w.edge, w.v_fixture["min"]) for w in model.waveforms] == [
        ("rising", 0.0), ("rising", VCC["min"]), ("falling", 0.0), ("falling", VCC["min"])]

    # Check the rows against the runs
    stimulus = 1.05e-9
    for waveform, key in zip(model.waveforms, (("rise", "gnd"), ("rise", "vcc"), ("fall", "gnd"), ("fall", "vcc"))):
        assert waveform.r_fixture == 50.0
        assert 2 <= len(waveform.time) <= 150 and waveform.time[0] == 0.0
        for column in COLUMNS:
            time, volts = waves(column)[key]
            # Each row is the run's voltage at stimulus + row time, off the run's own points.
            for row in (0, len(waveform.time) // 3, len(waveform.time) - 1):
                want = np.interp(stimulus + waveform.time[row], time, volts)
                assert waveform.columns[column][row] == pytest.approx(want, abs=2e-4)

    # Check that the rows gather on the edge, more of them in the 0.8 ns around it than in the settled 4 ns after
    time = np.array(model.waveforms[0].time)
    assert np.sum((time > 0.0) & (time < 0.8e-9)) > np.sum((time > 2e-9) & (time < 6e-9))


def test_a_failed_typ_fixture_run_gives_no_vt_model():
    failed = corner_data("typ")
    failed.waves[("fall", "gnd")] = None
    with pytest.raises(BuildError, match="typ fall run into 50 ohm to gnd"):
        build("vt-waveforms", typ=failed)
