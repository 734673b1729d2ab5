"""What koibis reads from the kit."""

import re
import tomllib
from pathlib import Path

import pytest

from conftest import case
from koibis import kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "koibis.limits.toml"


def typ_liberty_text() -> str:
    return kit.liberty_path("typ").read_text()


def test_corners_match_the_locked_specification():
    spec = tomllib.loads(LIMITS.read_text())["corner"]
    assert len(spec) == 3
    corners = kit.corners()
    assert sorted(corners) == sorted(entry["name"] for entry in spec)
    for entry in spec:
        corner = corners[entry["name"]]
        assert corner.column == entry["name"]
        assert corner.process == entry["process"]
        assert corner.vdd == entry["vdd"]
        assert corner.temp == entry["temp"]
        assert corner.iovdd == entry["params"]["iovdd"]


def test_vmeas_is_the_output_threshold_of_iovdd():
    corners = kit.corners()
    for corner in corners.values():
        assert corner.vmeas == pytest.approx(corner.output_threshold_pct_rise / 100 * corner.iovdd, rel=1e-12)
    assert corners["typ"].vmeas == pytest.approx(1.65, abs=1e-9)


def test_header_without_iovdd_raises(tmp_path):
    text, removed = re.subn(r"^\s*voltage_map\s*\(\s*iovdd\b[^\n]*\n", "", typ_liberty_text(), flags=re.M)
    assert removed == 1
    path = tmp_path / "sg13g2_io_typ_1p2V_3p3V_25C.lib"
    path.write_text(text)
    with pytest.raises(kit.KitError, match="iovdd"):
        kit.read_header(path, "typ")


def hot_header(tmp_path) -> tuple[Path, int]:
    """A copy of the typ Liberty whose operating_conditions temperature is a word, and that line's number."""
    text, changed = re.subn(r"^(\s*)temperature\s*:\s*25\s*;", r"\1temperature : hot;", typ_liberty_text(),
                            count=1, flags=re.M)
    assert changed == 1
    line = next(n for n, words in enumerate(text.splitlines(), 1) if "temperature : hot;" in words)
    path = tmp_path / "sg13g2_io_typ_1p2V_3p3V_25C.lib"
    path.write_text(text)
    return path, line


def test_header_with_a_word_for_temperature_raises_naming_the_file(tmp_path):
    path, _ = hot_header(tmp_path)
    with pytest.raises(kit.KitError) as error:
        kit.read_header(path, "typ")
    assert re.search(rf"{re.escape(str(path))}:\d+:", str(error.value)), str(error.value)
    assert "hot" in str(error.value)


def test_header_with_a_word_for_temperature_names_its_line(tmp_path):
    path, line = hot_header(tmp_path)
    with pytest.raises(kit.KitError) as error:
        kit.read_header(path, "typ")
    assert f"{path}:{line}:" in str(error.value)


def test_empty_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.corners()
    with pytest.raises(kit.KitError):
        kit.netlist_path()


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.corners()


KIT_READERS = {
    "corners": kit.corners,
    "liberty_path": lambda: kit.liberty_path("typ"),
    "netlist_path": kit.netlist_path,
    "models_dir": kit.models_dir,
    "model_lines": lambda: kit.model_lines("tt"),
    "spiceinit_path": kit.spiceinit_path,
    "standin_diodes": kit.standin_diodes,
}


def assert_one_line_kit_error(reader, expected: str) -> None:
    with pytest.raises(kit.KitError) as error:
        reader()
    print(error.value)
    assert "\n" not in str(error.value)
    assert expected in str(error.value)


@pytest.mark.parametrize("name", KIT_READERS)
def test_every_reader_without_a_kit_raises_one_line(tmp_path, monkeypatch, name):
    # Unset PDK_ROOT
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_one_line_kit_error(KIT_READERS[name], "PDK_ROOT")

    # Point PDK_ROOT at a folder without the kit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert_one_line_kit_error(KIT_READERS[name], "ihp-sg13g2")

    # Give PDK_ROOT an empty kit folder
    (tmp_path / "ihp-sg13g2").mkdir()
    assert_one_line_kit_error(KIT_READERS[name], "is missing")


@pytest.mark.parametrize("name", ["models_dir", "model_lines", "standin_diodes"])
def test_reader_with_one_model_file_missing_names_it(tmp_path, monkeypatch, name):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for model in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerDIO.lib", "cornerRES.lib"):
        (models / model).write_text(case("model_library_empty.lib").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert_one_line_kit_error(KIT_READERS[name], "diodes.lib")


def model_parameters(line: str) -> dict[str, str]:
    body = re.search(r"\((.*)\)", line).group(1)
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", body)}


def test_standin_drops_nbv_alone():
    diodes = (kit.models_dir() / "diodes.lib").read_text()
    darea = re.search(r"^\.MODEL\s+darea\s+D\s*\(.*\)\s*$", diodes, flags=re.M | re.I).group(0)
    standin = kit.standin_diodes()
    line = re.search(r"^\.MODEL\s+darea_standin\s+D\s*\(.*\)\s*$", standin, flags=re.M | re.I)
    assert line, standin
    kept = model_parameters(line.group(0))
    assert "nbv" not in kept
    original = model_parameters(darea)
    assert "nbv" in original
    del original["nbv"]
    assert kept == original


def test_standin_dantenna_uses_the_standin_model():
    standin = kit.standin_diodes()
    block = re.search(r"^\.subckt\s+dantenna\b.*?^\.ends\s+dantenna\b", standin, flags=re.M | re.S | re.I)
    assert block, standin
    devices = [line.split() for line in block.group(0).splitlines() if re.match(r"D\w*\s", line, flags=re.I)]
    assert [words[3] for words in devices if words[3].lower().startswith("darea")] == ["darea_standin"]
    # The perimeter and corner parts stay the kit's.
    assert {words[3].lower() for words in devices} == {"darea_standin", "dperim", "dcorner"}


def test_standin_without_darea_raises():
    diodes = (kit.models_dir() / "diodes.lib").read_text()
    text, removed = re.subn(r"^\.MODEL\s+darea\s+D\b[^\n]*\n", "", diodes, flags=re.M | re.I)
    assert removed == 1
    with pytest.raises(kit.KitError, match="darea"):
        kit.standin_diodes(text)


# Hold the stand-in netlist of signoff's decks

def test_standin_netlist_puts_every_dantenna_instance_on_the_standin():
    original = kit.netlist_path().read_text()
    instances = [line for line in original.splitlines() if re.match(r"X\S*\s.*\sdantenna\s", line, flags=re.I)]
    text = kit.standin_netlist()
    renamed = [line for line in text.splitlines() if re.match(r"X\S*\s.*\sdantenna_standin\s", line, flags=re.I)]
    assert len(renamed) == len(instances) > 0
    assert not [line for line in text.splitlines() if re.match(r"X\S*\s.*\sdantenna(\s|$)", line, flags=re.I)]

    # Check the appended subcircuit, its model and the sub! tie
    block = re.search(r"^\.subckt\s+dantenna_standin\b.*?^\.ends\s+dantenna_standin\b", text, flags=re.M | re.S)
    assert block and " darea_standin " in block.group(0)
    assert re.search(r"^\.MODEL\s+darea_standin\s+D\s*\(", text, flags=re.M | re.I)
    assert re.search(r"^\.global sub!$", text, flags=re.M) and re.search(r"^vsub_tie sub! 0 0$", text, flags=re.M)


def test_standin_netlist_without_a_dantenna_instance_raises():
    with pytest.raises(kit.KitError, match="no instance of dantenna"):
        kit.standin_netlist(".subckt nokit_pad a b\nR1 a b 1k\n.ends nokit_pad\n")
