"""The CharLib peer's post-step and the pads' pin capacitance."""

import dataclasses
import json
import math
import shutil
import subprocess
import time

import numpy as np
import pytest

from conftest import case, replaced
from koibis import kit, peer_liberty, pin_caps, runner, sweeps, timed_paths
from koibis.measure import MeasureError
from koibis.model import COLUMNS
from koibis.pads import pad

NAMES = ("Out4mA", "Out16mA", "TriOut30mA", "InOut4mA", "InOut30mA")
CELL_MAP = {f"SG13G2_IOPAD{name.upper()}_WRAP": (f"sg13g2_IOPad{name}", dict(peer_liberty.WRAPPER_PINS))
            for name in NAMES}

# Capacitances (F) that differ on every pin, so that a value written on the wrong pin shows
CAPACITANCES = {
    "sg13g2_IOPadOut4mA": {"c2p": 28.1e-15},
    "sg13g2_IOPadOut16mA": {"c2p": 28.2e-15},
    "sg13g2_IOPadTriOut30mA": {"c2p": 24.3e-15, "c2p_en": 22.3e-15, "pad": 211.4e-15},
    "sg13g2_IOPadInOut4mA": {"c2p": 24.4e-15, "c2p_en": 22.4e-15, "pad": 122.1e-15},
    "sg13g2_IOPadInOut30mA": {"c2p": 24.5e-15, "c2p_en": 22.5e-15, "pad": 227.5e-15},
}

# The first cell_rise point of each wrapper in charlib_raw_five_pads.lib
FIRST_CELL_RISE = {"Out4mA": "1.000000", "Out16mA": "3.000000", "TriOut30mA": "5.000000", "InOut4mA": "7.000000",
                   "InOut30mA": "9.000000"}


@pytest.fixture(scope="module")
def typ():
    return kit.corners(("typ",))["typ"]


def write(tmp_path, raw=None, cell_map=CELL_MAP, capacitances=CAPACITANCES, **options):
    raw = case("charlib_raw_five_pads.lib") if raw is None else raw
    return peer_liberty.write_liberty(raw, "typ", cell_map, capacitances, tmp_path / "written.lib", **options)


def garbled(tmp_path, old, new, count=1):
    """The five-pad fixture with one text replaced, as a file."""
    return replaced(case("charlib_raw_five_pads.lib"), old, new, tmp_path / "raw.lib", count)


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


# Rescale index_1

def test_index_1_goes_from_charlib_ramp_to_ten_ninety_and_back(typ):
    factor = peer_liberty.slew_factor(typ, "rise")
    assert factor == pytest.approx(0.8, abs=1e-12)
    written = peer_liberty.to_written((0.1 / 0.8, 0.5 / 0.8), factor)
    print(f"CharLib's ramp 0.125 and 0.625 ns written as {written} ns")
    assert written == (0.1, 0.5)
    assert peer_liberty.to_ramp((0.1, 0.5), factor) == (0.125, 0.625)
    assert peer_liberty.to_ramp(peer_liberty.to_written((0.3, 0.7), factor), factor) == (0.3, 0.7)


def test_index_1_follows_other_slew_thresholds(typ):
    # 20 % to 80 % takes 0.6 of the ramp, and a fall edge of 30 % to 70 % takes 0.4
    corner = dataclasses.replace(typ, slew_lower_threshold_pct_rise=20, slew_upper_threshold_pct_rise=80,
                                 slew_lower_threshold_pct_fall=30, slew_upper_threshold_pct_fall=70)
    assert peer_liberty.to_written((0.125, 0.625), peer_liberty.slew_factor(corner, "rise")) == (0.075, 0.375)
    assert peer_liberty.to_written((0.125, 0.625), peer_liberty.slew_factor(corner, "fall")) == (0.05, 0.25)
    assert peer_liberty.to_ramp((0.05, 0.25), peer_liberty.slew_factor(corner, "fall")) == (0.125, 0.625)


def test_slew_thresholds_out_of_order_fail(typ):
    corner = dataclasses.replace(typ, slew_lower_threshold_pct_rise=90, slew_upper_threshold_pct_rise=10)
    with pytest.raises(peer_liberty.LibertyError, match="in order"):
        peer_liberty.slew_factor(corner, "rise")


def test_a_ramp_factor_other_than_the_thresholds_fails(tmp_path):
    write(tmp_path, ramp_factor=0.8)
    with pytest.raises(peer_liberty.LibertyError, match="ramp factor 0.81"):
        write(tmp_path, ramp_factor=0.81)


# Write the fixture

def pins_of(library, cell):
    (group,) = [group for group in library.children("cell") if group.name == cell]
    return {pin.name: pin for pin in group.children("pin")}, group


def test_the_written_file_holds_the_kit_pins(tmp_path, typ):
    path = write(tmp_path)
    library = peer_liberty.parse_liberty(path)
    print(f"written {path.stat().st_size} bytes, {len(library.children('cell'))} cells")

    # Check the header
    assert library.name == "sg13g2_io_peer_typ_1p2V_3p3V_25C"
    assert library.simple("bus_naming_style") == "%s[%d]"
    assert library.number("nom_voltage") == typ.vdd
    assert library.number("nom_temperature") == typ.temp
    assert library.number("slew_lower_threshold_pct_rise") == 10
    assert library.number("slew_upper_threshold_pct_fall") == 90
    (conditions,) = library.children("operating_conditions")
    assert conditions.name == library.name and conditions.number("voltage") == typ.vdd
    maps = [item for item in library.attributes if item.name == "voltage_map"]
    assert len(maps) == 4
    text = path.read_text()
    assert "koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`" in text
    assert "times 0.8" in text and "index_1 / 0.8" in text

    # Check every cell's pins
    for name in NAMES:
        cell = f"sg13g2_IOPad{name}"
        pins, group = pins_of(library, cell)
        assert group.number("area") == 14400
        assert sorted(pin.name for pin in group.children("pg_pin")) == ["iovdd", "iovss", "vdd", "vss"]
        assert group.simple("pad_cell") == "true"
        enabled = name.startswith(("Tri", "InOut"))
        wanted = ["pad", "c2p"] + (["c2p_en"] if enabled else []) + (["p2c"] if name.startswith("InOut") else [])
        assert list(pins) == wanted, cell
        assert pins["c2p"].simple("direction") == "input"
        assert pins["c2p"].number("capacitance") == pytest.approx(CAPACITANCES[cell]["c2p"] * 1e12, abs=1e-6)
        pad_pin = pins["pad"]
        assert pad_pin.simple("function") == "c2p"
        assert pad_pin.simple("is_pad") == "true"
        assert pad_pin.simple("direction") == ("inout" if "p2c" in pins else "output")
        if enabled:
            assert pad_pin.simple("three_state") == "!c2p_en"
            assert pad_pin.number("capacitance") == pytest.approx(CAPACITANCES[cell]["pad"] * 1e12, abs=1e-6)
            assert pins["c2p_en"].number("capacitance") == pytest.approx(CAPACITANCES[cell]["c2p_en"] * 1e12,
                                                                         abs=1e-6)
        else:
            assert not [item for item in pad_pin.attributes if item.name in ("three_state", "capacitance")]
        if "p2c" in pins:
            assert pins["p2c"].simple("direction") == "output"
            assert pins["p2c"].simple("function") == "pad"
            assert not pins["p2c"].children("timing")

        # Check the arc, its index_1 rescaled and its values as CharLib wrote them
        (timing,) = pad_pin.children("timing")
        assert timing.simple("related_pin") == "c2p"
        assert [table.kind for table in timing.groups] == list(peer_liberty.TABLES)
        for table in timing.groups:
            assert table.attribute("index_1", complex=True).values == ("0.1, 0.5",)
            assert table.attribute("index_2", complex=True).values == ("1, 5, 20",)
        assert timing.children("cell_rise")[0].attribute("values", True).values[0].startswith(FIRST_CELL_RISE[name])

    # Check the note in p2c
    block = text[text.index("cell (sg13g2_IOPadInOut4mA)"):]
    block = block[block.index("pin (p2c)"):]
    assert "is not characterised" in block[:block.index("}")]


def test_the_written_file_reads_in_opensta_without_a_warning(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH; signoff reads every Liberty with it")
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell sg13g2_io_peer_typ_1p2V_3p3V_25C/"
                      "sg13g2_IOPadInOut4mA\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, check=False)
    output = done.stdout + done.stderr
    print(output[-400:])
    assert done.returncode == 0
    assert "warning" not in output.lower() and "error" not in output.lower()
    assert "pad bidirect enable=c2p_en function=c2p" in output


def test_header_choices_write_rails_and_pad_cell(tmp_path):
    choices = dataclasses.replace(peer_liberty.HEADER, voltage_map=True, pg_pin=True, pad_cell=True, area=False)
    library = peer_liberty.parse_liberty(write(tmp_path, header=choices))
    maps = {item.values[0]: float(item.values[1]) for item in library.attributes if item.name == "voltage_map"}
    assert maps == {"vdd": 1.2, "vss": 0.0, "iovdd": 3.3, "iovss": 0.0}
    pins, group = pins_of(library, "sg13g2_IOPadInOut4mA")
    assert [pin.name for pin in group.children("pg_pin")] == ["vdd", "vss", "iovdd", "iovss"]
    assert group.simple("pad_cell") == "true"
    assert not [item for item in group.attributes if item.name == "area"]
    assert pins["pad"].simple("related_power_pin") == "iovdd"
    assert pins["p2c"].simple("related_ground_pin") == "vss"


# Refuse what cannot be written

@pytest.mark.parametrize("target, reason", [
    ("sg13g2_IOPadOut8mA", "not a cell of the kit's io Verilog"),
    ("sg13g2_IOPadIn", "not an output pad cell of the kit"),
    ("nokit_IOPadOut4mA", "not a cell of the kit's io Verilog"),
])
def test_a_rename_target_that_is_no_output_pad_fails(tmp_path, target, reason):
    cell_map = dict(CELL_MAP, SG13G2_IOPADOUT16MA_WRAP=(target, dict(peer_liberty.WRAPPER_PINS)))
    with pytest.raises(peer_liberty.LibertyError, match=reason):
        write(tmp_path, cell_map=cell_map)


def test_a_pin_renamed_to_another_port_fails(tmp_path):
    cell_map = dict(CELL_MAP, SG13G2_IOPADOUT4MA_WRAP=("sg13g2_IOPadOut4mA", {"A": "c2p_en", "Y": "pad"}))
    with pytest.raises(peer_liberty.LibertyError, match="must be renamed to c2p"):
        write(tmp_path, cell_map=cell_map)


def test_a_missing_table_fails():
    path = case("charlib_raw_missing_table.lib")
    cell_map = {name: CELL_MAP[name] for name in ("SG13G2_IOPADOUT4MA_WRAP", "SG13G2_IOPADTRIOUT30MA_WRAP")}
    timing = [number for number, line in enumerate(path.read_text().splitlines(), 1) if "timing ()" in line][1]
    with pytest.raises(peer_liberty.LibertyError, match=rf"missing_table.lib:{timing}: .* 0 fall_transition tables"):
        peer_liberty.write_liberty(path, "typ", cell_map, CAPACITANCES, path.parent / "unused.lib")


def test_a_table_whose_values_miss_an_index_point_fails(tmp_path):
    path = garbled(tmp_path, '"1.110000, 1.124700, 1.139400");', '"1.110000, 1.124700");')
    with pytest.raises(peer_liberty.LibertyError, match=f"raw.lib:{line_of(path, '1.000000, 1.013000') - 1}: "
                                                        "cell_rise holds 2 rows of 2 and 3 values for 2 x 3"):
        write(tmp_path, raw=path)


def test_a_table_with_a_row_too_many_fails(tmp_path):
    path = garbled(tmp_path, '"1.110000, 1.124700, 1.139400");', '"1.110000, 1.124700, 1.139400", "1, 2, 3");')
    with pytest.raises(peer_liberty.LibertyError, match="3 rows of 3 values for 2 x 3"):
        write(tmp_path, raw=path)


@pytest.mark.parametrize("old, new, marker, reason", [
    ("direction : input;", "direction : input", "direction : input", "not ended by ';', but by 'capacitance'"),
    ('related_pin : "A";', 'related_pin "A";', 'related_pin "A"', "expected ':' or '\\(' after related_pin"),
    ('index_1 ("0.125, 0.625");', 'index_1 ("0.125, 0.6x25");', "0.6x25", "index_1 holds '0.6x25', not a number"),
    ('index_1 ("0.125, 0.625");', 'index_1 ("0.625, 0.125");', '"0.625, 0.125"', "not strictly ascending"),
    ("/* SG13G2_IOPADINOUT30MA_WRAP */", "/* SG13G2_IOPADINOUT30MA_WRAP", "/* SG13G2_IOPADINOUT30MA_WRAP",
     "cannot read '/\\* SG13G2"),
    ("nom_process : 1;", "nom_process : \\ 1;", "nom_process", "cannot read"),
    ('"1.000000, 1.013000, 1.026000"', '"1.000000, 1.013000, 1.O26000"', "1.O26000", "not a number"),
    ('"1.000000, 1.013000, 1.026000"', '"1.000000, 1.013000, 1.026000', "1.026000",
     "a string left open at the end of its line"),
])
def test_a_garbled_line_fails_with_its_file_and_line(tmp_path, old, new, marker, reason):
    path = garbled(tmp_path, old, new)
    line = line_of(path, marker)
    with pytest.raises(peer_liberty.LibertyError) as error:
        write(tmp_path, raw=path)
    print(error.value)
    assert f"{path}:{line}:" in str(error.value)
    assert error.match(reason)


def test_an_unclosed_group_fails(tmp_path):
    path = tmp_path / "raw.lib"
    path.write_text(case("charlib_raw_five_pads.lib").read_text().rstrip().removesuffix("}"))
    with pytest.raises(peer_liberty.LibertyError, match=f"raw.lib:{line_of(path, 'library (')}: .* not closed"):
        write(tmp_path, raw=path)


# Read a string continued over lines

STATETABLE = "L L : - : L , L H : - : H , H - : - : N"


def continued(tmp_path, ending, blanks):
    """The standard-cell case with its line ends and the blanks after its second continuation's backslash set."""
    text = case("stdcell_nokit.lib").read_text()
    assert ": H ,\\\n" in text
    text = text.replace(": H ,\\\n", f": H ,\\{blanks}\n")
    path = tmp_path / "continued.lib"
    path.write_bytes(text.replace("\n", ending).encode())
    return path


@pytest.mark.parametrize("ending, blanks", [("\n", ""), ("\r\n", ""), ("\n", " \t ")])
def test_a_string_continued_with_a_backslash_reads_as_one(tmp_path, ending, blanks):
    path = continued(tmp_path, ending, blanks)
    library = peer_liberty.parse_liberty(path)
    (cell,) = library.children("cell", "nokit_icg")
    (statetable,) = cell.children("statetable")
    table = statetable.simple("table")
    print(repr(table))
    assert " ".join(table.split()) == STATETABLE
    assert not {"\\", "\r", "\n"} & set(table)

    # Check that the string and the lines after it keep their numbers
    source = case("stdcell_nokit.lib")
    assert source.read_text().count("\\\n") == 2
    assert statetable.attribute("table").line == line_of(source, "table :")
    assert cell.children("pin")[0].line == line_of(source, "pin (int_GATE)")


@pytest.mark.parametrize("old, new", [
    ('H - : - : N ";', "H - : - : N ;"),
    (": L ,\\\n", ": L ,\n"),
    (": L ,\\\n", ": L ,\\ nokit\n"),
])
def test_a_string_left_unclosed_fails_with_its_file_and_line(tmp_path, old, new):
    path = replaced(case("stdcell_nokit.lib"), old, new, tmp_path / "unclosed.lib")
    with pytest.raises(peer_liberty.LibertyError) as error:
        peer_liberty.parse_liberty(path)
    print(error.value)
    assert f"{path}:{line_of(path, 'table :')}: cannot read '\"L L : - : L ," in str(error.value)
    assert error.match("a string left open at the end of its line$")


@pytest.mark.parametrize("column", COLUMNS)
def test_the_kit_standard_cell_and_io_liberty_of_each_corner_read(column):
    for path in (timed_paths.cell_liberty_path(column), kit.liberty_path(column)):
        start = time.perf_counter()
        library = peer_liberty.parse_liberty(path)
        seconds = time.perf_counter() - start
        print(f"{path.name}: {len(library.children('cell'))} cells in {seconds:.2f} s")
        assert library.children("cell")


def test_units_other_than_ns_and_pf_fail(tmp_path):
    with pytest.raises(peer_liberty.LibertyError, match="time_unit is '1ps'"):
        write(tmp_path, raw=garbled(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(peer_liberty.LibertyError, match="capacitive_load_unit is '1ff'"):
        write(tmp_path, raw=garbled(tmp_path, 'capacitive_load_unit : "1pF";', 'capacitive_load_unit : "1fF";'))


def test_thresholds_other_than_the_kit_fail(tmp_path):
    path = garbled(tmp_path, "slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 20;")
    with pytest.raises(peer_liberty.LibertyError, match="slew_lower_threshold_pct_fall is 20, where the kit"):
        write(tmp_path, raw=path)


def test_a_function_other_than_the_buffer_fails(tmp_path):
    with pytest.raises(peer_liberty.LibertyError, match="not the buffer 'A'"):
        write(tmp_path, raw=garbled(tmp_path, 'function : "A";', 'function : "!A";'))


def test_a_table_naming_a_missing_template_fails(tmp_path):
    path = garbled(tmp_path, "cell_fall (delay_template_2x3)", "cell_fall (delay_template_3x3)")
    with pytest.raises(peer_liberty.LibertyError, match=f":{line_of(path, 'delay_template_3x3')}: .* not hold"):
        write(tmp_path, raw=path)


def test_cells_and_map_must_agree(tmp_path):
    with pytest.raises(peer_liberty.LibertyError, match="no kit cell is given for SG13G2_IOPADINOUT30MA_WRAP"):
        write(tmp_path, cell_map={key: value for key, value in CELL_MAP.items() if "INOUT30" not in key})
    cell_map = dict(CELL_MAP, SG13G2_IOPADOUT30MA_WRAP=("sg13g2_IOPadOut30mA", dict(peer_liberty.WRAPPER_PINS)))
    with pytest.raises(peer_liberty.LibertyError, match="holds no cell SG13G2_IOPADOUT30MA_WRAP"):
        write(tmp_path, cell_map=cell_map)


@pytest.mark.parametrize("cell, pin, value, reason", [
    ("sg13g2_IOPadTriOut30mA", "c2p_en", None, "no measured capacitance of pin c2p_en"),
    ("sg13g2_IOPadInOut4mA", "pad", None, "no measured capacitance of pin pad"),
    ("sg13g2_IOPadOut4mA", "c2p", -1e-18, "is -1e-18 F, not positive"),
    ("sg13g2_IOPadInOut30mA", "pad", 0.0, "is 0 F, not positive"),
    ("sg13g2_IOPadInOut30mA", "c2p", math.nan, "is nan F, not positive"),
])
def test_a_negative_or_missing_capacitance_fails(tmp_path, cell, pin, value, reason):
    capacitances = {name: dict(pins) for name, pins in CAPACITANCES.items()}
    if value is None:
        del capacitances[cell][pin]
    else:
        capacitances[cell][pin] = value
    with pytest.raises(peer_liberty.LibertyError, match=reason):
        write(tmp_path, capacitances=capacitances)


def test_the_least_positive_capacitance_is_written(tmp_path):
    # 1 aF is the last digit written in pF
    capacitances = dict(CAPACITANCES, **{"sg13g2_IOPadOut4mA": {"c2p": 1e-18}})
    pins, _ = pins_of(peer_liberty.parse_liberty(write(tmp_path, capacitances=capacitances)), "sg13g2_IOPadOut4mA")
    assert pins["c2p"].simple("capacitance") == "0.000001"


def three_state_cell(with_enable: bool):
    table = peer_liberty.Table("cell_rise", (0.1, 0.5), (1.0, 5.0), (("1", "2"), ("3", "4")))
    tables = [dataclasses.replace(table, name=name) for name in peer_liberty.TABLES]
    pins = [peer_liberty.Pin("pad", "output", 0.2, "c2p", "!c2p_en", True, "c2p", tables),
            peer_liberty.Pin("c2p", "input", 0.025)]
    if with_enable:
        pins.append(peer_liberty.Pin("c2p_en", "input", 0.022))
    return peer_liberty.WrittenCell("sg13g2_IOPadTriOut30mA", 14400.0, pins)


def test_a_three_state_pad_without_its_enable_pin_fails(typ):
    peer_liberty.check_cell(three_state_cell(with_enable=True))
    with pytest.raises(peer_liberty.LibertyError, match="three-state on '!c2p_en', but the cell has no input pin"):
        peer_liberty.render([three_state_cell(with_enable=False)], typ)


def test_a_written_cell_missing_a_table_fails():
    cell = three_state_cell(with_enable=True)
    cell.pins[0].tables.pop()
    with pytest.raises(peer_liberty.LibertyError, match="not cell_rise"):
        peer_liberty.check_cell(cell)


# Read the kit's views

def test_the_kit_views_give_ports_and_area():
    modules = peer_liberty.kit_modules()
    assert list(modules["sg13g2_IOPadInOut4mA"]) == ["iovdd", "iovss", "vdd", "vss", "pad", "c2p", "c2p_en", "p2c"]
    assert modules["sg13g2_IOPadInOut4mA"]["pad"] == "inout"
    assert peer_liberty.kit_areas()["sg13g2_IOPadTriOut30mA"] == 14400


LEF = "MACRO {name}\n  CLASS PAD ;\n  SIZE {x} BY 180.000 ;\nEND {name}\n"


def test_lef_files_that_disagree_on_an_area_fail(tmp_path):
    first, second = tmp_path / "a.lef", tmp_path / "b.lef"
    first.write_text(LEF.format(name="sg13g2_IOPadOut4mA", x="80.000"))
    second.write_text(LEF.format(name="sg13g2_IOPadOut4mA", x="80.000"))
    assert peer_liberty.kit_areas([first, second]) == {"sg13g2_IOPadOut4mA": 14400}
    second.write_text(LEF.format(name="sg13g2_IOPadOut4mA", x="80.005"))
    with pytest.raises(kit.KitError, match="14400.9"):
        peer_liberty.kit_areas([first, second])


def test_a_lef_macro_without_its_size_fails(tmp_path):
    path = tmp_path / "a.lef"
    path.write_text("MACRO sg13g2_IOPadOut4mA\n  CLASS PAD ;\nEND sg13g2_IOPadOut4mA\n")
    with pytest.raises(kit.KitError, match="0 SIZE lines"):
        peer_liberty.kit_areas([path])


def test_a_verilog_port_without_direction_fails(tmp_path):
    path = tmp_path / "io.v"
    path.write_text("module nokit_pad (pad, c2p);\n\tinout pad;\nendmodule\n")
    with pytest.raises(kit.KitError, match="no direction of c2p"):
        peer_liberty.kit_modules(path)


def test_main_writes_the_library(tmp_path):
    capacitances = tmp_path / "pin_caps.json"
    pin_caps.write_capacitances({"typ": CAPACITANCES}, capacitances)
    out = tmp_path / "peer.lib"
    maps = [f"--map={wrapper}={cell}" for wrapper, (cell, _) in CELL_MAP.items()]
    argv = [str(case("charlib_raw_five_pads.lib")), "--column", "typ", *maps, "--capacitances", str(capacitances),
            "--ramp-factor", "0.8", "--out", str(out)]
    assert peer_liberty.main(argv) == 0
    assert "cell (sg13g2_IOPadInOut30mA)" in out.read_text()
    assert peer_liberty.main([*argv[:-1], str(tmp_path / "other.lib"), "--map=SG13G2_X"]) == 1
    assert not (tmp_path / "other.lib").exists()


# Measure the pin capacitance

def pin_cap_result(tmp_path, text, name="pin_cap_pad_off"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "current.txt").write_text(text)
    return runner.Result(runner.Run(f"sg13g2_IOPadTriOut30mA/typ/{name}", folder, "", ("current.txt",)))


def test_the_driver_off_pad_capacitance_matches_a_hand_calculation(tmp_path):
    # The AC run of TriOut30mA at typ, pad at iovdd/2 with c2p and c2p_en low: Im(I) = 1.3281458071e-06 A at 1 MHz
    # and 1 V, so C = 1.3281458071e-06 / (2 pi 1e6) = 211.3810 fF.
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(case("pin_cap_triout30ma_typ_pad_off.txt"), folder / "current.txt")
    result = runner.Result(runner.Run("sg13g2_IOPadTriOut30mA/typ/pin_cap_pad_off", folder, "", ("current.txt",)))
    value = pin_caps.read_pin_cap(result)
    print(f"pad with the driver off: {value * 1e15:.4f} fF")
    assert value == pytest.approx(211.3810e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("real, imaginary, passes", [
    (0.0999e-6, 1e-6, True),
    (0.1001e-6, 1e-6, False),
    (-0.0999e-6, 1e-6, True),
    (-0.1001e-6, 1e-6, False),
    (0.0, 1e-21, True),
    (0.0, 0.0, False),
    (0.0, -1e-6, False),
])
def test_only_a_capacitive_current_is_read(real, imaginary, passes):
    if passes:
        assert pin_caps.capacitance(1e6, real, imaginary) == pytest.approx(imaginary / (2 * math.pi * 1e6), abs=0)
    else:
        with pytest.raises(MeasureError, match="not capacitive|not a capacitance"):
            pin_caps.capacitance(1e6, real, imaginary)


@pytest.mark.parametrize("text, error", [
    (" 1.0000000000e+07  1.0e-10  1.0e-6\n", runner.RunFailed),
    (" 1.0e+06  1.0e-10  1.0e-6\n 2.0e+06  1.0e-10  2.0e-6\n", runner.RunFailed),
    (" 1.0e+06  1.0e-10  -1.0e-6\n", MeasureError),
    (" 1.0e+06  1.0e-10  1.0e-6x\n", MeasureError),
    (" 1.0e+06  1.0e-10\n", MeasureError),
    ("", MeasureError),
])
def test_a_wrong_or_garbled_ac_output_fails(tmp_path, text, error):
    with pytest.raises(error):
        pin_caps.read_pin_cap(pin_cap_result(tmp_path, text))


def test_a_failed_ac_run_gives_no_capacitance(tmp_path):
    result = pin_cap_result(tmp_path, " 1.0e+06  1.0e-10  1.0e-6\n")
    result.failure = "singular matrix"
    with pytest.raises(runner.RunFailed, match="singular matrix"):
        pin_caps.read_pin_cap(result)


def test_the_levels_of_each_pin(typ):
    tri = pad("sg13g2_IOPadTriOut30mA")
    assert pin_caps.measured_pins(tri) == ("c2p", "c2p_en", "pad")
    assert pin_caps.measured_pins(pad("sg13g2_IOPadOut4mA")) == ("c2p",)
    assert pin_caps.pad_bias(tri, typ) == (typ.iovdd / 2, {"c2p": 0.0, "c2p_en": 0.0})
    assert pin_caps.held_levels(tri, typ, "c2p") == {"c2p_en": typ.vdd}
    assert pin_caps.held_levels(tri, typ, "c2p_en") == {"c2p": 0.0}
    assert pin_caps.held_levels(pad("sg13g2_IOPadOut4mA"), typ, "c2p") == {}
    with pytest.raises(ValueError, match="cannot be turned off"):
        pin_caps.pad_bias(pad("sg13g2_IOPadOut4mA"), typ)
    with pytest.raises(ValueError, match="no input pin 'c2p_en'"):
        pin_caps.held_levels(pad("sg13g2_IOPadOut4mA"), typ, "c2p_en")
    with pytest.raises(ValueError, match="not an output pad"):
        pin_caps.measured_pins(pad("sg13g2_IOPadIn"))


def test_the_runs_of_a_three_state_pad(tmp_path, typ):
    tri = pad("sg13g2_IOPadTriOut30mA")
    runs = pin_caps.plan([tri], {"typ": typ}, tmp_path / "kit.spi", tmp_path / "standin.lib", tmp_path)
    names = [run.name.rsplit("/", 1)[1] for run in runs]
    print(f"planned {', '.join(names)}")
    assert names == ["pin_charge_c2p", "pin_charge_c2p_en", "pin_cap_pad_off"]
    c2p, enable, pad_off = (run.deck.splitlines() for run in runs)

    # Check the ramp, the load, the held input and the start rule of each transient
    ramp = "pwl(0 0 1e-09 0 1.125e-09 1.2 2.1e-08 1.2 2.1125e-08 0)"
    assert f"vmeasured c2p 0 {ramp}" in c2p and "vc2p_en c2p_en 0 1.2" in c2p
    assert f"vmeasured c2p_en 0 {ramp}" in enable and "vc2p c2p 0 0" in enable
    for deck in (c2p, enable):
        assert "cload pad 0 1e-12" in deck and "tran 5e-12 4.1e-08" in deck
        (option,) = [line for line in deck if line.startswith(".option")]
        assert option.split()[-1] == runner.TRANSIENT_START
    assert "vmeasured pad 0 dc 1.65 ac 1" in pad_off


def pin_charge_result(tmp_path, text, name="pin_charge_c2p"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "charge.txt").write_text(text)
    return runner.Result(runner.Run(f"sg13g2_IOPadOut4mA/typ/{name}", folder, "", ("charge.txt",)))


def two_edges(old=None, new=None):
    """The hand-written transient of tests/cases/pin_charge_two_edges.txt, with one text replaced."""
    text = case("pin_charge_two_edges.txt").read_text()
    if old is None:
        return text
    assert text.count(old) == 1
    return text.replace(old, new)


def test_the_charge_over_swing_matches_a_hand_calculation(tmp_path):
    # Rise from 1 ns: the current less its standing 2 uA at 21 ns is -0.001, 0.768 and 0 mA at 1, 1.0625 and
    # 1.125 ns, so Q = 0.0625 ns x (0.767 + 0.768) / 2 mA = 47.96875 fC and C = Q / 1.2 V = 39.97396 fF.
    # Fall from 21 ns: less its standing 1 uA at 41 ns it is 0.001, -0.672 and 0 mA, so Q = -0.0625 ns x
    # (0.671 + 0.672) / 2 mA = -41.96875 fC and C = 34.97396 fF.
    value = pin_caps.read_pin_charge(pin_charge_result(tmp_path, two_edges()), 1.2)
    print(f"rise {value['rise'] * 1e15:.5f} fF, fall {value['fall'] * 1e15:.5f} fF")
    assert value["rise"] == pytest.approx(47.96875e-15 / 1.2, rel=1e-9, abs=0)
    assert value["fall"] == pytest.approx(41.96875e-15 / 1.2, rel=1e-9, abs=0)


def test_a_current_of_the_wrong_sign_fails():
    data = np.loadtxt(case("pin_charge_two_edges.txt"))
    time, volts, current = data.T
    assert pin_caps.pin_charges(time, volts, current, 1.2)["rise"] > 0
    with pytest.raises(MeasureError, match="rise moves -4.797e-14 C into the pin in its own sense"):
        pin_caps.pin_charges(time, volts, -current, 1.2)
    with pytest.raises(MeasureError, match="fall moves -4.197e-14 C"):
        pin_caps.edge_charge(time, volts, -current, 21e-9, 41e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="rise moves 0 C"):
        pin_caps.pin_charges(time, volts, np.full_like(time, 1e-6), 1.2)


@pytest.mark.parametrize("old, new, passes", [
    # The rise's peak is 0.768 mA off its standing 2 uA, the fall's 0.672 mA off 1 uA
    (" 1.6000000000e-08  1.2000000000e+00  2.0000000000e-06", " 1.6e-08  1.2  2.0767e-06", True),
    (" 1.6000000000e-08  1.2000000000e+00  2.0000000000e-06", " 1.6e-08  1.2  2.0769e-06", False),
    (" 3.6000000000e-08  0.0000000000e+00  1.0000000000e-06", " 3.6e-08  0  0.9329e-06", True),
    (" 3.6000000000e-08  0.0000000000e+00  1.0000000000e-06", " 3.6e-08  0  0.9327e-06", False),
])
def test_a_current_that_has_not_decayed_after_the_window_fails(tmp_path, old, new, passes):
    result = pin_charge_result(tmp_path, two_edges(old, new))
    if passes:
        assert pin_caps.read_pin_charge(result, 1.2)["rise"] == pytest.approx(47.96875e-15 / 1.2, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="current has not decayed 10 ns after the ramp"):
            pin_caps.read_pin_charge(result, 1.2)


@pytest.mark.parametrize("new, passes", [("1.1990100000e+00", True), ("1.1989900000e+00", False)])
def test_a_pin_off_its_rail_fails(tmp_path, new, passes):
    result = pin_charge_result(tmp_path, two_edges(" 1.1000000000e-08  1.2000000000e+00",
                                                   f" 1.1000000000e-08  {new}"))
    if passes:
        pin_caps.read_pin_charge(result, 1.2)
    else:
        with pytest.raises(MeasureError, match="rise finds the pin at 1.199 V at 1.1e-08 s, not at 1.2 V"):
            pin_caps.read_pin_charge(result, 1.2)


@pytest.mark.parametrize("old, new, reason", [
    ("2.0000000000e-06 \n", "2.0000000000e-06x\n", "charge.txt:4: not a number"),
    (" 1.2000000000e+00  2.0000000000e-06 \n", " 2.0000000000e-06 \n", "2 columns, not 3"),
    (" 3.6000000000e-08  0.0000000000e+00  1.0000000000e-06 \n 4.1000000000e-08  0.0000000000e+00  1.0000000000e-06 \n",
     "", "spans 0 to 3.1e-08 s, not 0 to 4.1e-08 s"),
    (" 2.6000000000e-08", " 3.2000000000e-08", "does not rise at every point"),
])
def test_a_garbled_charge_output_fails(tmp_path, old, new, reason):
    text = two_edges()
    assert old in text
    with pytest.raises(MeasureError, match=reason):
        pin_caps.read_pin_charge(pin_charge_result(tmp_path, text.replace(old, new, 1)), 1.2)


def test_an_empty_or_failed_charge_run_gives_no_capacitance(tmp_path):
    with pytest.raises(MeasureError, match="charge.txt: no data"):
        pin_caps.read_pin_charge(pin_charge_result(tmp_path, ""), 1.2)
    result = pin_charge_result(tmp_path, two_edges(), name="pin_charge_c2p_en")
    result.failure = "Timestep too small: doAnalyses"
    with pytest.raises(runner.RunFailed, match="Timestep too small"):
        pin_caps.read_pin_charge(result, 1.2)


def test_a_fresh_charge_run_against_its_own_current(kit_setup):
    """One transient of Out4mA's c2p at typ, each edge held to a plain sum over the run's own points."""
    root, corners, _, netlist, standin = kit_setup
    out4, corner = pad("sg13g2_IOPadOut4mA"), corners["typ"]
    run = pin_caps.pin_charge_run(out4, corner, "c2p", netlist, standin, root / "pin_charges")
    print(f"running {run.name}", flush=True)
    (result,) = runner.Pool(jobs=1, quiet=True).run([run])
    value = pin_caps.read_pin_charge(result, corner.vdd)
    print(f"c2p rise {value['rise'] * 1e15:.3f} fF, fall {value['fall'] * 1e15:.3f} fF")

    # Sum each hold's points, less the current at its last point
    time, _, current = np.loadtxt(result.output("charge.txt")).T
    for edge, start, end, sign in (("rise", 1e-9, 21e-9, 1), ("fall", 21e-9, 41e-9, -1)):
        span = (time >= start) & (time <= end)
        amperes = current[span] - current[span][-1]
        charge = np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(time[span]))
        assert value[edge] == pytest.approx(sign * charge / corner.vdd, rel=0.005, abs=0), edge
    assert value["rise"] == pytest.approx(value["fall"], rel=0.01)


def test_a_missing_or_garbled_capacitance_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="koibis peer writes it"):
        pin_caps.read_capacitances(tmp_path / "none.json", "typ")
    path = tmp_path / "caps.json"
    path.write_text(json.dumps({"unit": "pF", "capacitance": {}}))
    with pytest.raises(ValueError, match="unit 'pF'"):
        pin_caps.read_capacitances(path, "typ")
    path.write_text("{")
    with pytest.raises(ValueError, match="not a pin capacitance file"):
        pin_caps.read_capacitances(path, "typ")


def test_a_fresh_driver_off_run_against_its_current_and_the_study_c_comp(kit_setup):
    """One AC run of TriOut30mA's pad at typ, held to a hand calculation and to the study's own C_comp run."""
    root, corners, _, netlist, standin = kit_setup
    tri, corner = pad("sg13g2_IOPadTriOut30mA"), corners["typ"]
    runs = [pin_caps.pad_cap_run(tri, corner, netlist, standin, root / "pin_caps"),
            sweeps.ccomp_run(tri, corner, "off", netlist, root / "pin_caps")]
    fresh, study = runner.Pool(jobs=2, quiet=True).run(runs)
    value = pin_caps.read_pin_cap(fresh)

    # Check against the run's own current
    frequency, real, imaginary = sweeps.read_columns(fresh.output("current.txt"), 3)[0]
    assert abs(real) < 0.1 * imaginary
    assert value == pytest.approx(imaginary / (2 * math.pi * frequency), rel=1e-12, abs=0)

    # Check against the study's C_comp, the same pad with its driver off at 10 MHz
    c_comp = sweeps.read_ccomp(study)
    print(f"pad with the driver off: {value * 1e15:.3f} fF at 1 MHz, the study's C_comp {c_comp * 1e15:.3f} fF "
          "at 10 MHz")
    assert value == pytest.approx(c_comp, rel=0.01, abs=0)


def peer_record(cells=NAMES, factor=0.8):
    return {"column": "typ", "slew_factor": factor,
            "cells": {f"sg13g2_IOPad{name}": {"cell": f"SG13G2_IOPAD{name.upper()}_WRAP",
                                               "pins": {"c2p": "A", "pad": "Y"}} for name in cells}}


def test_main_reads_the_peer_record_beside_the_raw_library(tmp_path):
    shutil.copyfile(case("charlib_raw_five_pads.lib"), tmp_path / "charlib.lib")
    (tmp_path / "charlib.json").write_text(json.dumps(peer_record()))
    capacitances = tmp_path / "pin_caps.json"
    pin_caps.write_capacitances({"typ": CAPACITANCES}, capacitances)
    argv = [str(tmp_path / "charlib.lib"), "--column", "typ", "--capacitances", str(capacitances), "--out"]
    assert peer_liberty.main(argv[:-1]) == 0
    assert "cell (sg13g2_IOPadTriOut30mA)" in (tmp_path / "sg13g2_io_peer_typ_1p2V_3p3V_25C.lib").read_text()

    # Refuse a record whose factor is not the thresholds'
    (tmp_path / "charlib.json").write_text(json.dumps(peer_record(factor=0.6)))
    assert peer_liberty.main([*argv, str(tmp_path / "other.lib")]) == 1


def test_a_garbled_peer_record_fails(tmp_path):
    path = tmp_path / "charlib.json"
    path.write_text(json.dumps(peer_record()))
    cell_map, factor = peer_liberty.read_peer_json(path)
    assert cell_map == CELL_MAP and factor == 0.8
    path.write_text(json.dumps({"cells": {}}))
    with pytest.raises(peer_liberty.LibertyError, match="slew_factor"):
        peer_liberty.read_peer_json(path)
    with pytest.raises(peer_liberty.LibertyError, match="no peer run record"):
        peer_liberty.read_peer_json(tmp_path / "none.json")
