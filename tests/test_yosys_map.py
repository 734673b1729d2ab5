"""The Yosys mapping of the timed paths and its check for unmapped cells."""

import pytest

from conftest import case, replaced
from koibis import kit, peer_liberty, timed_paths
from koibis.timed_paths import PathError


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """The typ standard-cell Liberty and a stand-in pad Liberty, a copy of the kit's io Liberty."""
    folder = peer_liberty.standin_liberties(tmp_path_factory.mktemp("standin"), ["typ"])
    return timed_paths.cell_liberty_path("typ"), timed_paths.pad_liberty_path(folder, "typ")


def map_case(libraries, tmp_path, design, top):
    cells, pads = libraries
    print(f"mapping {design.name}")
    return timed_paths.map_design(design, top, cells, pads, tmp_path)


def cell_types(mapped):
    return sorted(cell["type"] for cell in mapped.data["modules"][mapped.top]["cells"].values())


# Map the designs

def test_paths_design_maps_onto_library_cells(libraries, tmp_path):
    mapped = map_case(libraries, tmp_path, timed_paths.DESIGN, timed_paths.TOP)
    types = cell_types(mapped)
    print(f"cells: {types}")
    for pad in timed_paths.PEER_PADS:
        assert types.count(pad) == 1
    assert sum(timed_paths.read_liberty(libraries[0]).is_flip_flop(name) for name in types) == 5
    assert mapped.verilog.is_file()


def test_logic_a_level_down_maps(libraries, tmp_path):
    mapped = map_case(libraries, tmp_path, case("map_logic.v"), "map_logic")
    types = cell_types(mapped)
    print(f"cells: {types}")
    assert types and all(name.startswith("sg13g2_") for name in types)
    assert not any(name.startswith("$") for name in types)


# Refuse what is left unmapped

def test_cell_no_liberty_has_fails(libraries, tmp_path):
    with pytest.raises(PathError, match=r"map_nokit_cell/gate \(nokit_cell\)"):
        map_case(libraries, tmp_path, case("map_nokit_cell.v"), "map_nokit_cell")


def test_gate_yosys_cannot_map_fails(libraries, tmp_path):
    with pytest.raises(PathError, match=r"\(\$print\)"):
        map_case(libraries, tmp_path, case("map_display.v"), "map_display")


def test_yosys_error_fails(libraries, tmp_path):
    with pytest.raises(PathError, match=r"yosys failed .*nokit_gate"):
        map_case(libraries, tmp_path, case("map_undefined_cell.v"), "map_undefined_cell")


def test_missing_pad_liberty_fails(libraries, tmp_path):
    with pytest.raises(PathError, match="pad Liberty is missing"):
        timed_paths.map_design(timed_paths.DESIGN, timed_paths.TOP, libraries[0], tmp_path / "nokit.lib", tmp_path)


@pytest.mark.parametrize("gate", ["$_DFF_P_", "$_AND_", "nokit_cell"])
def test_unmapped_cells_names_each_gate(gate):
    data = {"modules": {
        "nokit_cell": {"attributes": {"blackbox": "00000000000000000000000000000001"}, "cells": {}},
        "top": {"cells": {"flop": {"type": "sg13g2_dfrbpq_1"}, "left": {"type": gate}}},
    }}
    assert timed_paths.unmapped_cells(data, {"sg13g2_dfrbpq_1"}) == [f"top/left ({gate})"]
    assert timed_paths.unmapped_cells(data, {"sg13g2_dfrbpq_1", gate}) == []


def test_black_box_module_is_not_checked_but_its_instances_are():
    data = {"modules": {
        "nokit_cell": {"attributes": {"blackbox": "00000000000000000000000000000001"},
                       "cells": {"inner": {"type": "$_AND_"}}},
        "top": {"cells": {"gate": {"type": "nokit_cell"}}},
    }}
    assert timed_paths.unmapped_cells(data, set()) == ["top/gate (nokit_cell)"]


# Read the Liberty files

NOKIT = "stdcell_nokit.lib"


def garbled(tmp_path, old, new):
    return replaced(case(NOKIT), old, new, tmp_path / "nokit.lib")


def line_of(path, text, which=0):
    return [number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line][which]


def test_liberty_without_cells_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(PathError, match="no cell group"):
        timed_paths.read_liberty(path)


def test_liberty_with_unclosed_cell_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n  cell (nokit_inv) {\n    pin (a) {\n      direction : input;\n    }\n")
    with pytest.raises(PathError, match=r"nokit.lib:2: the group opened here is not closed \(cell nokit_inv\)"):
        timed_paths.read_liberty(path)


def test_liberty_pins_and_cell_kinds(libraries):
    cells = timed_paths.read_liberty(libraries[0])
    assert cells.pins("sg13g2_dfrbpq_1") == {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"}
    assert cells.is_flip_flop("sg13g2_dfrbpq_1") and not cells.is_flip_flop("sg13g2_inv_1")
    assert cells.tie_level("sg13g2_tiehi") == "1" and cells.tie_level("sg13g2_tielo") == "0"
    assert cells.tie_level("sg13g2_inv_1") is None


def test_nokit_liberty_pins_and_cell_kinds():
    cells = timed_paths.read_liberty(case(NOKIT))
    print(f"cells: {', '.join(cells.cells)}")
    assert list(cells.cells) == ["nokit_inv", "nokit_dff", "nokit_tiehi", "nokit_tielo", "nokit_icg"]
    assert cells.pins("nokit_icg") == {"int_GATE": "internal", "CLK": "input", "GATE": "input", "GCLK": "output"}
    assert [name for name in cells.cells if cells.is_flip_flop(name)] == ["nokit_dff"]
    assert {name: cells.tie_level(name) for name in cells.cells} == {
        "nokit_inv": None, "nokit_dff": None, "nokit_tiehi": "1", "nokit_tielo": "0", "nokit_icg": None}
    assert not cells.is_flip_flop("nokit_absent") and cells.tie_level("nokit_absent") is None
    assert cells.number("slew_derate_from_library") == 1.0
    assert (cells.condition("voltage"), cells.condition("temperature")) == (1.2, 25.0)


def test_liberty_is_read_again_once_changed(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(case(NOKIT).read_text())
    first = timed_paths.read_liberty(path)
    assert timed_paths.read_liberty(path) is first
    path.write_text(path.read_text().replace("cell (nokit_icg)", "cell (nokit_icg_2)"))
    again = timed_paths.read_liberty(path)
    assert again is not first and "nokit_icg_2" in again.cells


def test_doubled_cell_fails(tmp_path):
    path = garbled(tmp_path, "cell (nokit_tielo)", "cell (nokit_tiehi)")
    first, second = line_of(path, "cell (nokit_tiehi)"), line_of(path, "cell (nokit_tiehi)", 1)
    with pytest.raises(PathError, match=rf"nokit.lib:{second}: cell nokit_tiehi is defined twice, first on line "
                                        rf"{first}$"):
        timed_paths.read_liberty(path)


@pytest.mark.parametrize("new, reason", [
    ("", "holds 0 slew_derate_from_library attributes, not one"),
    ("slew_derate_from_library : 1;\n  slew_derate_from_library : 1;", "holds 2 slew_derate_from_library"),
    ("slew_derate_from_library : 1x;", "slew_derate_from_library holds '1x', not a number"),
    ("slew_derate_from_library : inf;", "slew_derate_from_library holds 'inf', not a finite number"),
])
def test_missing_doubled_or_garbled_header_number_fails(tmp_path, new, reason):
    cells = timed_paths.read_liberty(garbled(tmp_path, "slew_derate_from_library : 1;", new))
    with pytest.raises(PathError, match=reason) as error:
        cells.number("slew_derate_from_library")
    print(error.value)
    with pytest.raises(PathError, match=reason):
        timed_paths.clocking(1e-12, cells)


@pytest.mark.parametrize("old, new, reason", [
    ('      direction : "output";\n      function : "IQ";', '      function : "IQ";', "nokit_dff pin Q has 0 directions"),
    ('direction : "input";\n      capacitance : 0.0023;', 'direction : "input";\n      direction : "input";',
     "nokit_dff pin D has 2 directions"),
    ("pin (D)", "pin (CLK)", "nokit_dff pin CLK is defined twice"),
    ("pin (D)", "pin ()", "nokit_dff holds a pin group without a name"),
])
def test_pin_without_one_direction_or_name_fails(tmp_path, old, new, reason):
    cells = timed_paths.read_liberty(garbled(tmp_path, old, new))
    with pytest.raises(PathError, match=reason) as error:
        cells.pins("nokit_dff")
    print(error.value)
    assert "nokit.lib:" in str(error.value)


@pytest.fixture(scope="module")
def typ():
    return kit.corners(("typ",))["typ"]


@pytest.mark.parametrize("old, new, reason", [
    ("    voltage : 1.2;", "    voltage : 1.2;", None),
    ("    voltage : 1.2;", "    voltage : 1.21;", "voltage is 1.21; the typ corner has 1.2"),
    ("    voltage : 1.2;", "    voltage : 1.19;", "voltage is 1.19; the typ corner has 1.2"),
    ("    temperature : 25;", "    temperature : 26;", "temperature is 26; the typ corner has 25"),
    ("    temperature : 25;", "    temperature : 24;", "temperature is 24; the typ corner has 25"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 45;",
     "output_threshold_pct_fall is 45; the kit's io Liberty of typ has 50"),
    ("default_operating_conditions : nokit_stdcell_typ;", "default_operating_conditions : nokit_other;",
     "holds 0 operating_conditions groups named nokit_other, not one"),
    ("    voltage : 1.2;\n", "", "operating_conditions \\(nokit_stdcell_typ\\) holds 0 voltage attributes"),
])
def test_corner_of_the_libraries(tmp_path, typ, old, new, reason):
    cells = timed_paths.read_liberty(garbled(tmp_path, old, new))
    if reason is None:
        timed_paths.check_corner(cells, cells, typ)
        return
    with pytest.raises(PathError, match=reason) as error:
        timed_paths.check_corner(cells, cells, typ)
    print(error.value)


def test_pad_liberty_without_a_pad_fails(tmp_path):
    folder = peer_liberty.standin_liberties(tmp_path / "standin", ["typ"])
    path = timed_paths.pad_liberty_path(folder, "typ")
    path.write_text(path.read_text().replace("cell (sg13g2_IOPadOut4mA)", "cell (nokit_pad)"))
    with pytest.raises(PathError, match="has no cell sg13g2_IOPadOut4mA$"):
        timed_paths.run(["typ"], ["sg13g2_IOPadOut16mA", "sg13g2_IOPadOut4mA"], [1e-12], folder, tmp_path / "build",
                        jobs=1)
