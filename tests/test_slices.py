"""Gate slices on hand-made stages, surfaces and gates."""

import numpy as np
import pytest

from conftest import case
from koibis import runner, slices, sweeps
from koibis.model import COLUMNS, IVTable
from koibis.pads import pad
from koibis.slices import STIMULUS, SURFACE_DRIVES, SliceChoice, SliceError, Surface
from koibis.variants import VARIANTS, BuildError, build_model
from test_variants import C_COMP, corner_data, off
from test_variants import GRID as SMALL_GRID
from test_variants import VCC as SMALL_VCC

OUT16, TRI30 = pad("sg13g2_IOPadOut16mA"), pad("sg13g2_IOPadTriOut30mA")
VCC = 3.3
NS = 1e-9


# Cut the output stage

OUT16_TEXT = case("netlist_out16ma_output_stage.spi").read_text()
TRI30_TEXT = case("netlist_triout30ma_output_stage.spi").read_text()


def test_stage_keeps_the_clamps_and_diodes_and_drops_the_driver(tmp_path):
    print("cut the gate driver out of a made-up Out16mA")
    netlist = tmp_path / "io.spi"
    stage = slices.stage_of(OUT16_TEXT, OUT16, netlist)
    assert stage.pad == OUT16.name
    assert stage.ports == ("vss", "vdd", "iovss", "iovdd", "pad", "ngate", "pgate")
    assert stage.cells == {"ngate": "sg13g2_Clamp_N8N8D", "pgate": "sg13g2_Clamp_P8N8D"}
    lines = stage.text.splitlines()
    assert f".include {netlist}" in lines
    start, end = lines.index(f".subckt {slices.STAGE} vss vdd iovss iovdd pad ngate pgate"), lines.index(
        f".ends {slices.STAGE}")
    assert lines[start + 1:end] == ["Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N8N8D",
                                    "Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P8N8D",
                                    "Xdcndiode iovss pad iovdd sg13g2_DCNDiode",
                                    "Xdcpdiode pad iovdd iovss sg13g2_DCPDiode"]
    assert "Xgatelu" not in stage.text and "Xclamp_g0" not in stage.text


def test_stage_of_a_pad_with_an_enable_drops_every_driver(tmp_path):
    print("cut the drivers on c2p and on c2p_en out of a made-up TriOut30mA")
    stage = slices.stage_of(TRI30_TEXT, TRI30, tmp_path / "io.spi")
    assert stage.ports == ("vss", "vdd", "iovss", "iovdd", "pad", "ngate", "pgate")
    assert stage.cells == {"ngate": "sg13g2_Clamp_N15N15D", "pgate": "sg13g2_Clamp_P15N15D"}
    assert not any(name in stage.text for name in ("Xgatedec", "Xngatelu", "Xpgatelu"))
    assert "Xdcndiode iovss pad iovdd sg13g2_DCNDiode" in stage.text


@pytest.mark.parametrize("old, new, words", [
    ("pad ngate sg13g2_Clamp_N8N8D", "pad nclamp_gate sg13g2_Clamp_N8N8D",
     f"{OUT16.name}: no gate net ngate in the output stage"),
    ("Xgatelu vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv\n", "",
     f"{OUT16.name}: no instance on c2p or c2p_en"),
    ("c2p ngate pgate sg13g2_GateLevelUpInv", "c2p ngate pgate_core sg13g2_GateLevelUpInv",
     f"{OUT16.name}: the gate net pgate is not driven by a gate driver taken out"),
    ("Xdcpdiode pad iovdd iovss sg13g2_DCPDiode", "Xdcpdiode pad iovdd\n+ iovss sg13g2_DCPDiode",
     f"{OUT16.name}: a continued instance line"),
], ids=["missing-gate-net", "no-driver", "gate-not-driven", "continued-line"])
def test_stage_refuses(tmp_path, old, new, words):
    print("refuse the stage:", words)
    assert old in OUT16_TEXT
    with pytest.raises(SliceError) as caught:
        slices.stage_of(OUT16_TEXT.replace(old, new), OUT16, tmp_path / "io.spi")
    assert words in str(caught.value)


def test_stage_of_a_pad_the_netlist_lacks_fails(tmp_path):
    print("refuse a pad with no .subckt")
    with pytest.raises(SliceError, match="the netlist has no .subckt sg13g2_IOPadOut4mA$"):
        slices.stage_of(OUT16_TEXT, pad("sg13g2_IOPadOut4mA"), tmp_path / "io.spi")


# Take the slices out of a surface

VOLTS = (-1.0, -0.5, 0.0, 0.5, 1.0, 2.0)
CELL = {"ngate": "sg13g2_Clamp_N8N8D", "pgate": "sg13g2_Clamp_P8N8D"}


def conducting(gate, drive, v):
    # An nmos draws current into the pad above 0 V, a pmos sends it out below Vcc (table voltage above 0)
    sense = 1.0 if gate == "ngate" else -1.0
    return sense * (1e-2 * drive * v + 1e-5 * drive * v * v + 3e-3 * drive * drive * v) + 1e-7 * (v + 3.1)


def made_surface(gate, function=conducting, volts=VOLTS):
    current = np.array([[function(gate, drive, v) for v in volts] for drive in SURFACE_DRIVES])
    return Surface(gate, SURFACE_DRIVES, tuple(volts), current)


def with_slice(surface, drives, k, column, value):
    """The surface with slice k (from 1) set to value at one voltage, by moving the sweep at drive k."""
    current = surface.current.copy()
    upper, lower = SURFACE_DRIVES.index(drives[k]), SURFACE_DRIVES.index(drives[k - 1])
    current[upper, column] = current[lower, column] + value
    return Surface(surface.gate, surface.drives, surface.voltage, current)


@pytest.mark.parametrize("gate", ["ngate", "pgate"])
def test_slice_columns_are_the_differences_of_the_sweeps(gate):
    print("slice a", gate, "surface in five")
    drives = slices.drives_of(5)
    assert drives == [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    found = slices.slice_columns(made_surface(gate), drives, CELL[gate], OUT16.name, "typ", VCC)
    assert len(found) == 5
    for k, column in enumerate(found, 1):
        want = [conducting(gate, drives[k], v) - conducting(gate, drives[k - 1], v) for v in VOLTS]
        assert column == pytest.approx(want, rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("drives", [[0.0, 0.5, 0.5, 1.0], [0.0, 0.6, 0.4, 1.0], [0.1, 0.5, 1.0]],
                         ids=["repeated", "falling", "not-from-0"])
def test_slice_columns_refuse_drives_that_do_not_rise_from_0(drives):
    print("refuse the drives", drives)
    with pytest.raises(SliceError, match=r"do not rise from 0"):
        slices.slice_columns(made_surface("ngate"), drives, CELL["ngate"], OUT16.name, "typ", VCC)


def test_slice_columns_refuse_a_drive_with_no_sweep():
    print("refuse a drive between the sweeps")
    with pytest.raises(SliceError, match=r"no sweep at the drives \[0.25\]"):
        slices.slice_columns(made_surface("ngate"), [0.0, 0.25, 1.0], CELL["ngate"], OUT16.name, "typ", VCC)


def test_a_negative_slice_names_the_cell_the_gate_levels_and_the_voltage():
    print("refuse a pgate slice that carries current against its pmos")
    drives = slices.drives_of(5)
    surface = with_slice(made_surface("pgate"), drives, 3, VOLTS.index(0.5), 2e-6)
    with pytest.raises(SliceError) as caught:
        slices.slice_columns(surface, drives, CELL["pgate"], OUT16.name, "min", VCC)
    # Slice 3 runs from drive 0.4 to 0.6, pgate (1 - drive) Vcc
    assert str(caught.value) == (f"{OUT16.name} min: slice 3 of sg13g2_Clamp_P8N8D (pgate 1.980 to 1.320 V) is "
                                 "negative: 2e-06 A at Vcc - Vpad = 0.500 V")


# A slice at each voltage sign of each gate, just within and just past the tolerance. Against its device is
# negative current above 0 V on an ngate slice, and positive above 0 V of table voltage on a pgate slice.
EDGES_OF_TOLERANCE = [
    ("ngate", 0.5, -1.0), ("ngate", -0.5, 1.0), ("pgate", 0.5, 1.0), ("pgate", -1.0, -1.0),
]


@pytest.mark.parametrize("gate, voltage, against", EDGES_OF_TOLERANCE)
def test_slice_tolerance_just_within_and_just_past(gate, voltage, against):
    print(f"hold a {gate} slice at {voltage} V to {slices.SLICE_TOLERANCE:g} A")
    drives = slices.drives_of(2)
    column = VOLTS.index(voltage)
    within = with_slice(made_surface(gate), drives, 2, column, against * 0.9 * slices.SLICE_TOLERANCE)
    found = slices.slice_columns(within, drives, CELL[gate], OUT16.name, "typ", VCC)
    assert found[1][column] == pytest.approx(against * 0.9e-9, rel=1e-3)

    past = with_slice(made_surface(gate), drives, 2, column, against * 1.1 * slices.SLICE_TOLERANCE)
    axis = "Vpad" if gate == "ngate" else "Vcc - Vpad"
    with pytest.raises(SliceError, match=rf"slice 2 of {CELL[gate]} .* is negative: .* at {axis} = {voltage:.3f} V"):
        slices.slice_columns(past, drives, CELL[gate], OUT16.name, "typ", VCC)


def test_drives_of_refuses_a_count_that_is_no_candidate():
    print("refuse 3 slices")
    assert slices.drives_of(2) == [0.0, 0.5, 1.0] and slices.drives_of(10) == list(SURFACE_DRIVES)
    with pytest.raises(SliceError, match="3 slices"):
        slices.drives_of(3)


# Read a surface run

GRID = sweeps.iv_grid([3.0, 3.3, 3.6])


def swept(gate, drive, vpad):
    # A current that differs at every point of every sweep
    return 1e-3 * vpad + 1e-5 * vpad * vpad + 1e-6 * (1 + 10 * drive) * (vpad + 10) + (2e-7 if gate == "pgate" else 0)


def surface_text(gate, drives=SURFACE_DRIVES):
    axis = "pad" if gate == "ngate" else "table"
    rows = []
    for drive in drives:
        level = slices.gate_level(gate, drive, VCC)
        rows += [f" {v:.10e} {swept(gate, drive, v):.10e} {level:.10e}\n"
                 for v in sweeps.sweep_voltages(GRID, axis, VCC)]
    return "".join(rows)


def surface_result(tmp_path, gate, text):
    folder = tmp_path / f"surface_{gate}"
    folder.mkdir()
    (folder / "surface.txt").write_text(text)
    return runner.Result(runner.Run(f"{OUT16.name}/typ/surface_{gate}", folder, "", ("surface.txt",)))


@pytest.mark.parametrize("gate", ["ngate", "pgate"])
def test_read_surface_takes_the_grid_rows(tmp_path, gate):
    print("read a made-up", gate, "surface")
    surface = slices.read_surface(surface_result(tmp_path, gate, surface_text(gate)), gate, GRID, VCC)
    assert surface.gate == gate and surface.drives == SURFACE_DRIVES and surface.voltage == GRID
    assert surface.current.shape == (11, 91)

    # Check a row below 0 V, one at Vcc and one at the top, each at three drives
    for x in (-3.6, 3.3, 7.2):
        row = GRID.index(x)
        vpad = x if gate == "ngate" else round(VCC - x, 9)
        for block in (0, 4, 10):
            assert surface.current[block, row] == pytest.approx(swept(gate, SURFACE_DRIVES[block], vpad), rel=1e-9)


def test_read_surface_refuses_a_garbled_row(tmp_path):
    print("refuse a garbled surface row")
    lines = surface_text("ngate").splitlines(keepends=True)
    lines[200] = lines[200].replace("e", "x", 1)
    with pytest.raises(sweeps.MeasureError, match="surface.txt:201: not a number"):
        slices.read_surface(surface_result(tmp_path, "ngate", "".join(lines)), "ngate", GRID, VCC)


def test_read_surface_refuses_a_missing_block(tmp_path):
    print("refuse a surface with ten sweeps of eleven")
    with pytest.raises(runner.RunFailed, match="1090 rows where 11 sweeps of 109 were asked for"):
        slices.read_surface(surface_result(tmp_path, "pgate", surface_text("pgate", SURFACE_DRIVES[:-1])), "pgate",
                            GRID, VCC)


def test_read_surface_refuses_a_block_at_the_wrong_gate_level(tmp_path):
    print("refuse a sweep at the wrong gate level")
    drives = list(SURFACE_DRIVES)
    drives[4], drives[5] = drives[5], drives[4]
    with pytest.raises(runner.RunFailed, match=r"sweep 5 is not the one asked for \(ngate at 1.320 V"):
        slices.read_surface(surface_result(tmp_path, "ngate", surface_text("ngate", drives)), "ngate", GRID, VCC)


# Add up the slices between their levels

CURVED_VOLTS = (-1.0, 0.0, 0.5, 1.5, 3.0)


def curved(gate, drive, v):
    return 2e-4 + 3e-3 * v - 5e-4 * drive + 7e-3 * v * drive + 1.1e-4 * v * v - 1.3e-3 * drive * drive


def bilinear(v, drive, v0, v1, d0, d1):
    """The surface between (or beyond) rows v0, v1 and drives d0, d1, linear in each axis."""
    def along_v(d):
        return curved("ngate", d, v0) + (curved("ngate", d, v1) - curved("ngate", d, v0)) * (v - v0) / (v1 - v0)
    return along_v(d0) + (along_v(d1) - along_v(d0)) * (drive - d0) / (d1 - d0)


@pytest.mark.parametrize("v, drive, corners", [
    (0.3, 0.33, (0.0, 0.5, 0.2, 0.4)),  # off the grid in both axes
    (2.2, 0.93, (1.5, 3.0, 0.8, 1.0)),  # in the last interval of each
    (3.8, 0.51, (1.5, 3.0, 0.4, 0.6)),  # beyond the last row, on its end slope
    (-1.4, 0.07, (-1.0, 0.0, 0.0, 0.2)),  # below the first row
])
def test_sliced_current_is_the_surface_bilinear(v, drive, corners):
    print(f"add up five slices at drive {drive} and {v} V")
    surface = made_surface("ngate", curved, CURVED_VOLTS)
    found = slices.sliced_current(surface, slices.drives_of(5), drive, v)
    assert found == pytest.approx(bilinear(v, drive, *corners), rel=1e-12)


def test_sliced_current_at_a_slice_drive_is_the_surface():
    print("add up the slices at the drives of their levels")
    surface = made_surface("ngate", curved, CURVED_VOLTS)
    # Allow the last bit, because the slices telescope back to the sweep through rounded differences
    for drive in slices.drives_of(5):
        block = SURFACE_DRIVES.index(drive)
        for column, v in enumerate(CURVED_VOLTS):
            found = slices.sliced_current(surface, slices.drives_of(5), drive, v)
            assert found == pytest.approx(surface.current[block, column], rel=1e-12, abs=1e-20)


@pytest.mark.parametrize("drive", [-1e-9, 1.0 + 1e-9])
def test_sliced_current_refuses_a_drive_outside_0_to_1(drive):
    print("refuse the drive", drive)
    surface = made_surface("ngate", curved, CURVED_VOLTS)
    with pytest.raises(SliceError, match="lies outside 0 to 1"):
        slices.sliced_current(surface, slices.drives_of(5), drive, 0.3)


# Time the slices by the fixture's gates

TIME = np.arange(3001) * 1e-12  # 0 to 3 ns, every breakpoint on a point, so the crossings are exact


def gate_wave(points):
    return np.interp(TIME, [t * NS for t, _ in points], [v for _, v in points])


# Rising edge: both gates fall from Vcc, through Vcc/2 at a bend. Falling edge: both rise from 0 V.
FALLING_GATES = (TIME, gate_wave([(0, 3.3), (1.2, 3.3), (1.3, 1.65), (1.7, 0.0), (3, 0.0)]),
                 gate_wave([(0, 3.3), (1.1, 3.3), (1.4, 1.65), (1.5, 0.0), (3, 0.0)]))
RISING_GATES = (TIME, gate_wave([(0, 0.0), (1.15, 0.0), (1.35, 1.65), (1.45, 3.3), (3, 3.3)]),
                gate_wave([(0, 0.0), (1.25, 0.0), (1.3, 1.65), (1.6, 3.3), (3, 3.3)]))


# (start from the stimulus at 1.05 ns, switching time) of slices 1 and 2, in ns. The rail levels are 0.033 V and
# 3.267 V, 2 % of a 1.65 V half swing from its end.
GATE_TIMES = [
    # ngate falls: slice 2 (1.65 to 3.267 V) first, 1.202 to 1.3 ns, then slice 1, 1.3 to 1.3 + 0.98 x 0.4 ns
    ("ngate", "rise", [(0.25, 0.392), (0.152, 0.098)]),
    # pgate falls: slice 1 (pgate 3.267 to 1.65 V) first, 1.106 to 1.4 ns, then slice 2, 1.4 to 1.498 ns
    ("pgate", "rise", [(0.056, 0.294), (0.35, 0.098)]),
    # ngate rises: slice 1 first, 1.154 to 1.35 ns, then slice 2, 1.35 to 1.448 ns
    ("ngate", "fall", [(0.104, 0.196), (0.3, 0.098)]),
    # pgate rises: slice 2 first, 1.251 to 1.3 ns, then slice 1, 1.3 to 1.594 ns
    ("pgate", "fall", [(0.25, 0.294), (0.201, 0.049)]),
]


@pytest.mark.parametrize("gate, edge, want", GATE_TIMES)
def test_gate_times_by_hand(gate, edge, want):
    print(f"time two {gate} slices on the {edge} edge")
    gates = FALLING_GATES if edge == "rise" else RISING_GATES
    found = slices.gate_times(gates, gate, slices.drives_of(2), VCC, edge)
    assert len(found) == 2
    for (start, span), (want_start, want_span) in zip(found, want):
        assert start == pytest.approx(want_start * NS, abs=1e-16)
        assert span == pytest.approx(want_span * NS, abs=1e-16)
    assert STIMULUS == pytest.approx(1.05 * NS, abs=1e-21)


@pytest.mark.parametrize("bottom, passes", [(0.032, True), (0.034, False)])
def test_gate_times_take_the_rail_1_percent_inside(bottom, passes):
    print(f"fall an ngate to {bottom} V, about the level 1 % above 0 V")
    ngate = gate_wave([(0, 3.3), (1.2, 3.3), (1.3, 1.65), (1.7, bottom), (3, bottom)])
    gates = (TIME, ngate, FALLING_GATES[2])
    if passes:
        slices.gate_times(gates, "ngate", slices.drives_of(2), VCC, "rise")
    else:
        with pytest.raises(SliceError, match="ngate on the rise edge: the waveform never crosses 0.033 V falling"):
            slices.gate_times(gates, "ngate", slices.drives_of(2), VCC, "rise")


def test_a_gate_that_never_crosses_a_level_fails():
    print("refuse a pgate that stops short of Vcc on the falling edge")
    pgate = gate_wave([(0, 0.0), (1.25, 0.0), (1.3, 1.65), (1.6, 3.2), (3, 3.2)])
    with pytest.raises(SliceError, match="pgate on the fall edge: the waveform never crosses 3.267 V rising"):
        slices.gate_times((TIME, RISING_GATES[1], pgate), "pgate", slices.drives_of(2), VCC, "fall")


# Swing one slice into R_load

def straight(name, conductance, min_conductance):
    volts = (-3.3, 0.0, 3.3, 6.6)
    sense = 1.0 if name == "Pulldown" else -1.0
    columns = {"typ": tuple(sense * conductance * v for v in volts),
               "min": tuple(sense * min_conductance * v for v in volts), "max": (None,) * 4}
    return IVTable(name, volts, columns)


@pytest.mark.parametrize("name", ["Pulldown", "Pullup"])
def test_slice_swing_by_hand(name):
    print(f"swing a 100 ohm {name} slice into 50 ohm")
    table = straight(name, 1 / 100, 1 / 200)
    assert slices.slice_swing(table, "typ", 3.3) == pytest.approx(3.3 * 50 / 150, rel=1e-12)
    # The min column, 200 ohm at Vcc = 3.0 V
    assert slices.slice_swing(table, "min", 3.0) == pytest.approx(3.0 * 50 / 250, rel=1e-12)


@pytest.mark.parametrize("name", ["Pulldown", "Pullup"])
def test_slice_swing_refuses_a_slice_with_no_current(name):
    print(f"refuse a {name} slice that carries nothing")
    with pytest.raises(SliceError, match=rf"\[{name}\] slice at typ: it carries no current"):
        slices.slice_swing(straight(name, 0.0, 0.0), "typ", 3.3)


def test_slice_swing_refuses_a_slice_against_its_device():
    print("refuse a Pulldown slice that pushes current out of the pad")
    with pytest.raises(SliceError, match="no settled level into 50 ohm"):
        slices.slice_swing(straight("Pulldown", -1 / 100, 1 / 200), "typ", 3.3)


# Choose and record the slices

CHOSEN = {"sg13g2_IOPadOut16mA": (SliceChoice(5, "gnd", "vcc", "stage"), "budget-run-3"),
          "sg13g2_IOPadInOut30mA": (SliceChoice(10, "vcc", "gnd", "pad"), "budget-run-4")}


def test_choices_round_trip(tmp_path):
    print("write and read back the choices of two pads")
    path = tmp_path / "gate-slices.toml"
    slices.write_choices(path, CHOSEN)
    assert slices.read_choices(path) == {name: choice for name, (choice, _) in CHOSEN.items()}
    assert 'run = "budget-run-4"' in path.read_text()
    assert slices.read_choice_runs(path) == {name: run for name, (_, run) in CHOSEN.items()}


def test_missing_choices_name_koibis_budget(tmp_path):
    print("refuse a missing choices file")
    with pytest.raises(SliceError, match="gate-slices.toml is missing: `koibis budget` chooses"):
        slices.read_choices(tmp_path / "gate-slices.toml")


@pytest.mark.parametrize("old, new, words", [
    ('fall = "vcc"', 'fall = "vcc', "gate-slices.toml: "),
    ('run = "budget-run-3"\n', "", r"\[sg13g2_IOPadOut16mA\] wants slices, rise, fall, c_comp and run"),
    ('c_comp = "stage"', 'c_comp = "stage"\nwhy = "cheaper"', r"\[sg13g2_IOPadOut16mA\] wants slices"),
    ("slices = 5", 'slices = "five"', "five slices a device"),
    ("slices = 5", "slices = 4", "4 slices a device; the candidates are"),
    ('rise = "gnd"', 'rise = "iovss"', "a gate fixture goes to gnd or vcc, not 'iovss'"),
    ('c_comp = "stage"', 'c_comp = "both"', "the C_comp rule is one of"),
    ('run = "budget-run-3"', 'run = ""', r"\[sg13g2_IOPadOut16mA\] run names no run"),
], ids=["bad-toml", "missing-run", "extra-key", "slices-text", "slices-4", "unknown-fixture", "unknown-c-comp",
        "empty-run"])
def test_garbled_choices_fail(tmp_path, old, new, words):
    print("refuse the choices with", new.strip() or "a line removed")
    path = tmp_path / "gate-slices.toml"
    slices.write_choices(path, CHOSEN)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SliceError, match=words):
        slices.read_choices(path)


@pytest.mark.parametrize("fields, words", [
    ((3, "gnd", "vcc", "stage"), "3 slices a device"),
    ((20, "gnd", "vcc", "stage"), "20 slices a device"),
    ((5, "vdd", "vcc", "stage"), "not 'vdd'"),
    ((5, "gnd", "iovdd", "stage"), "not 'gnd' or 'iovdd'"),
    ((5, "gnd", "vcc", "netlist"), "not 'netlist'"),
])
def test_slice_choice_refuses(fields, words):
    print("refuse the choice", fields)
    with pytest.raises(SliceError, match=words):
        SliceChoice(*fields)
    assert len(slices.candidates()) == 24 and all(isinstance(choice, SliceChoice) for choice in slices.candidates())


# Build the gate-sliced model of a pad from its surfaces and fixture gates

# Full drive conducts G d + H d^2 siemens: slice 1 of two (G/2 + H/4), slice 2 (G/2 + 3H/4)
DEVICE = {"ngate": (0.02, 0.008), "pgate": (0.016, 0.012)}
SPAN = {"typ": 0.4 * NS, "min": 0.6 * NS, "max": 0.3 * NS}  # each corner's own gate edge
# The gates start switching at these times (ns) into 50 ohm to gnd, and 0.05 ns later into 50 ohm to vcc
GATE_START = {("rise", "ngate"): 1.2, ("rise", "pgate"): 1.3, ("fall", "ngate"): 1.1, ("fall", "pgate"): 1.25}
STAGE_C_COMP = {"typ": 1.7e-12, "min": 1.5e-12, "max": 1.9e-12}
SLOW_TIME = np.arange(4001) * 1e-12


def linear_surface(gate, column):
    full, curve = DEVICE[gate]
    sense = 1.0 if gate == "ngate" else -1.0
    vcc = SMALL_VCC[column]
    current = [[sense * (full * drive + curve * drive * drive) * v + off(v if gate == "ngate" else vcc - v, column)
                for v in SMALL_GRID] for drive in SURFACE_DRIVES]
    return Surface(gate, SURFACE_DRIVES, SMALL_GRID, np.array(current))


def fixture_gates(column, edge, terminal):
    vcc, span = SMALL_VCC[column], SPAN[column]
    found = [SLOW_TIME]
    for gate in ("ngate", "pgate"):
        start = (GATE_START[(edge, gate)] + (0.05 if terminal == "vcc" else 0.0)) * NS
        levels = (vcc, 0.0) if edge == "rise" else (0.0, vcc)
        found.append(np.interp(SLOW_TIME, [0.0, start, start + span, 4 * NS], [levels[0], *levels, levels[1]]))
    return tuple(found)


def sliced_data(missing=None):
    data = {}
    for column in COLUMNS:
        found = corner_data(column, OUT16)
        found.surfaces = {gate: None if (column, gate) == missing else linear_surface(gate, column)
                          for gate in ("ngate", "pgate")}
        found.gates = {(edge, terminal): fixture_gates(column, edge, terminal) for edge in ("rise", "fall")
                       for terminal in ("gnd", "vcc")}
        found.stage_cells = dict(CELL)
        found.stage_c_comp = STAGE_C_COMP[column]
        data[column] = found
    return data


def build_sliced(choice, data=None):
    return build_model(OUT16, VARIANTS["gate-sliced"], SMALL_GRID, data or sliced_data(), choice=choice)


def test_gate_sliced_model_by_hand():
    print("build two slices a device and a set a corner from made-up surfaces and gates into 50 ohm to gnd rising, "
          "vcc falling")
    model = build_sliced(SliceChoice(2, "gnd", "vcc", "stage"))
    order = [(tag, k, own) for tag in ("pd", "pu") for own in COLUMNS for k in (1, 2)]
    assert [(s.name, s.model_type) for s in model.schedule] == [
        (f"{OUT16.name}_{tag}{k}_{own}", "Open_sink" if tag == "pd" else "Open_source") for tag, k, own in order]
    assert model.c_comp == STAGE_C_COMP

    # Check the clamps, the stage with both gates off
    gnd, power = model.tables
    assert (gnd.name, power.name) == ("GND Clamp", "POWER Clamp")
    assert gnd.columns["typ"][gnd.voltage.index(-0.5)] == pytest.approx(off(-0.5, "typ"), rel=1e-12)
    assert power.columns["min"][power.voltage.index(0.4)] == pytest.approx(off(0.2, "min"), rel=1e-12)

    # Check each slice's conductance in its own column alone, its own corner's delays and its own [Ramp] everywhere
    for scheduled, (tag, k, own) in zip(model.schedule, order):
        gate = "ngate" if tag == "pd" else "pgate"
        full, curve = DEVICE[gate]
        conductance = full / 2 + curve * (1 if k == 1 else 3) / 4
        sense = 1.0 if gate == "ngate" else -1.0
        for column in COLUMNS:
            want = [sense * conductance * v if column == own else 0.0 for v in SMALL_GRID]
            assert scheduled.table.columns[column] == pytest.approx(want, rel=1e-9, abs=1e-15), scheduled.name

        # The slice of the upper levels of a falling gate starts at 1 % of its edge, the other at 50 %
        first = (gate, k) in (("ngate", 2), ("pgate", 1))
        rise_start = GATE_START[("rise", gate)] * NS + (0.01 if first else 0.5) * SPAN[own]
        fall_start = (GATE_START[("fall", gate)] + 0.05) * NS + (0.5 if first else 0.01) * SPAN[own]
        assert scheduled.rise_on == pytest.approx(rise_start - STIMULUS, abs=1e-15)
        assert scheduled.fall_on == pytest.approx(fall_start - STIMULUS, abs=1e-15)
        assert scheduled.rise_off is None and scheduled.fall_off is None
        swing = SMALL_VCC[own] * 50 * conductance / (1 + 50 * conductance)
        for column in COLUMNS:
            for entry in (scheduled.ramp.rise[column], scheduled.ramp.fall[column]):
                assert entry.dv == pytest.approx(0.6 * swing, rel=1e-9)
                assert entry.dt == pytest.approx(0.6 * 0.49 * SPAN[own], rel=1e-9)


def test_gate_sliced_model_takes_the_chosen_fixtures_and_c_comp():
    print("build with the rising gates of 50 ohm to vcc and the pad's own C_comp")
    model = build_sliced(SliceChoice(2, "vcc", "gnd", "pad"))
    assert model.c_comp == C_COMP
    pulldown = model.schedule[1]
    assert pulldown.rise_on == pytest.approx((1.25 * NS + 0.01 * SPAN["typ"]) - STIMULUS, abs=1e-15)
    assert pulldown.fall_on == pytest.approx((1.1 * NS + 0.5 * SPAN["typ"]) - STIMULUS, abs=1e-15)


def test_gate_sliced_model_without_a_surface_fails():
    print("refuse a build whose min ngate surface failed")
    with pytest.raises(BuildError, match=f"{OUT16.name}: the min ngate surface failed"):
        build_sliced(SliceChoice(2, "gnd", "vcc", "stage"), sliced_data(missing=("min", "ngate")))
