"""The release of IBIS files."""

import dataclasses

import pytest

from conftest import case
from koibis import ibis_read, ibis_write, release
from koibis.model import COLUMNS, Corner, IbisModel, IVTable, Ramp, RampEntry
from koibis.release import ReleaseError

PAD = "sg13g2_IOPadOut16mA"
FILE = "sg13g2_iopadout16ma.ibs"
VOLTS = (-3.3, -1.0, 0.0, 1.65, 6.6)


def corner(column, liberty, vcc, temp):
    return Corner(column, liberty, "tt", 1.2, vcc, temp, 50, 50, 50, 50, 20, 80, 20, 80, 0.8, 2.0)


def output_model():
    corners = {"typ": corner("typ", "typ_1p2V_3p3V_25C", 3.3, 25.0),
               "min": corner("min", "slow_1p08V_3p0V_125C", 3.0, 125.0),
               "max": corner("max", "fast_1p32V_3p6V_m40C", 3.6, -40.0)}

    def table(name, scale):
        return IVTable(name, VOLTS, {c: tuple(scale * (r + 1.37) ** 1.4 * (1 + 0.11 * j) for r in range(5))
                                     for j, c in enumerate(COLUMNS)})

    rise = {"typ": RampEntry(1.98, 1.2e-10), "min": RampEntry(1.8, 2.1e-10), "max": RampEntry(2.16, 0.9e-10)}
    fall = {"typ": RampEntry(1.97, 1.1e-10), "min": RampEntry(1.79, 2.3e-10), "max": RampEntry(2.15, 0.8e-10)}
    return IbisModel(PAD, "Output", "full-partition", corners, {"typ": 3e-12, "min": 2.8e-12, "max": 3.5e-12},
                     [table("Pulldown", 2.9e-3), table("Pullup", -3.7e-3)], Ramp(50.0, rise, fall))


def test_read_left_out(tmp_path):
    path = tmp_path / "left-out"
    path.write_text(case("left_out_with_comments.txt").read_text())
    assert release.read_left_out(path) == {(PAD, "min"): "the slow ramp fails",
                                           ("sg13g2_IOPadInOut4mA", "max"): "fast DC sweep"}


def test_read_left_out_missing(tmp_path):
    with pytest.raises(ReleaseError, match="missing"):
        release.read_left_out(tmp_path / "left-out")


@pytest.mark.parametrize("bad", ["sg13g2_IOPadOut16mA min", "sg13g2_IOPadOut16mA nom a reason",
                                 "IOPadOut16mA min a reason", "nokit_IOPadOut16mA max a reason",
                                 "sg13g2_IOPadNokit min a pad koibis does not have",
                                 "sg13g2_IOPadInOut4mA max listed a second time"])
def test_read_left_out_garbled_line(tmp_path, bad):
    path = tmp_path / "left-out"
    path.write_text(case("left_out_one_pair.txt").read_text() + f"{bad}\n")
    with pytest.raises(ReleaseError, match=r"left-out:3:"):
        release.read_left_out(path)


def test_cell_list(tmp_path):
    path = tmp_path / "koibis.toml"
    path.write_text(case("koibis_toml_cells.toml").read_text().format(cells=f'"{PAD}", "sg13g2_IOPadInOut4mA"'))
    assert release.cell_list(path) == [PAD, "sg13g2_IOPadInOut4mA"]


@pytest.mark.parametrize("name", ["koibis_toml_without_cells.toml", "koibis_toml_cells_not_a_list.toml",
                                  "koibis_toml_unclosed_table.toml", "koibis_toml_other_table.toml"])
def test_cell_list_refuses(tmp_path, name):
    path = tmp_path / "koibis.toml"
    path.write_text(case(name).read_text())
    with pytest.raises(ReleaseError):
        release.cell_list(path)


def test_cell_list_missing_file(tmp_path):
    with pytest.raises(ReleaseError):
        release.cell_list(tmp_path / "koibis.toml")


def test_cell_list_library_not_a_table(tmp_path):
    path = tmp_path / "koibis.toml"
    path.write_text(case("koibis_toml_library_not_a_table.toml").read_text())
    with pytest.raises(ReleaseError):
        release.cell_list(path)


def na_min_ramp():
    model = output_model()
    rise = dict(model.ramp.rise, min=None)
    return dataclasses.replace(model, ramp=Ramp(50.0, rise, model.ramp.fall))


def test_na_needs_a_left_out_pair():
    model = na_min_ramp()
    assert release.na_columns(model) == ["min"]
    assert release.na_columns(output_model()) == []
    with pytest.raises(ReleaseError, match="min"):
        release.refuse_na(model, FILE, {})
    with pytest.raises(ReleaseError):
        release.refuse_na(model, FILE, {(PAD, "max"): "fast DC sweep"})
    release.refuse_na(model, FILE, {(PAD, "min"): "the slow ramp fails"})


def test_with_na_refuses_typ():
    with pytest.raises(ReleaseError, match="typ"):
        release.with_na(output_model(), ["typ"])


def project(tmp_path, cells=(PAD,), left_out=""):
    (tmp_path / "signoff").mkdir()
    quoted = ", ".join(f'"{cell}"' for cell in cells)
    (tmp_path / "signoff" / "koibis.toml").write_text(case("koibis_toml_cells.toml").read_text().format(cells=quoted))
    release.write_method(tmp_path, "full-partition", "a test project")
    (tmp_path / "signoff" / "left-out").write_text(case("left_out_header_only.txt").read_text() + left_out)
    source = tmp_path / "build" / "ibis" / "full-partition" / FILE
    ibis_write.write(output_model(), source, "koibis build")
    (tmp_path / "ibis").mkdir()
    (tmp_path / "ibis" / "other.ibs").write_text(case("ibis_stale.ibs").read_text())
    return source


def test_release_without_update_leaves_ibis_alone(tmp_path):
    source = project(tmp_path)
    written = release.release(tmp_path, tmp_path / "build", update=False)
    assert written == [tmp_path / "build" / "release" / FILE]
    assert written[0].read_bytes() == source.read_bytes()
    assert sorted(p.name for p in (tmp_path / "ibis").iterdir()) == ["other.ibs"]


def test_release_with_update_replaces_ibis(tmp_path):
    source = project(tmp_path)
    release.release(tmp_path, tmp_path / "build", update=True)
    assert sorted(p.name for p in (tmp_path / "ibis").iterdir()) == [FILE]
    assert (tmp_path / "ibis" / FILE).read_bytes() == source.read_bytes()


def test_release_left_out_min_gives_na_there_only(tmp_path):
    source = project(tmp_path, left_out=f"{PAD} min the slow ramp fails\n")
    (path,) = release.release(tmp_path, tmp_path / "build", update=False)
    before, after = ibis_read.read(source), ibis_read.read(path)
    for name in ("Pulldown", "Pullup"):
        assert after.table(name).columns["min"] == (None,) * len(VOLTS)
        for column in ("typ", "max"):
            assert after.table(name).columns[column] == before.table(name).columns[column]
    for edges, old in ((after.ramp.rise, before.ramp.rise), (after.ramp.fall, before.ramp.fall)):
        assert edges["min"] is None and (edges["typ"], edges["max"]) == (old["typ"], old["max"])
    assert after.c_comp == dict(before.c_comp, min=None)


def test_release_of_a_pad_with_no_build_file(tmp_path):
    project(tmp_path, cells=(PAD, "sg13g2_IOPadInOut4mA"))
    with pytest.raises(ReleaseError, match="sg13g2_iopadinout4ma.ibs is missing"):
        release.release(tmp_path, tmp_path / "build", update=False)


def test_release_refuses_a_left_out_pad_that_is_not_released(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/koibis.toml").write_text(case("koibis_toml_cells.toml").read_text().format(cells=f'"{PAD}"'))
    (tmp_path / "signoff/left-out").write_text(case("left_out_pad_not_on_cell_list.txt").read_text())
    release.write_method(tmp_path, "full-partition", "a test project")
    with pytest.raises(ReleaseError, match="does not release"):
        release.release(tmp_path, tmp_path / "build", update=False)


def test_chosen_method(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(ReleaseError, match="missing"):
        release.chosen_method(tmp_path)
    release.write_method(tmp_path, "full-vt", "a test project")
    assert release.chosen_method(tmp_path) == "full-vt"
    (tmp_path / "signoff/method").write_text(case("method_comment_only.txt").read_text())
    with pytest.raises(ReleaseError, match="names no method"):
        release.chosen_method(tmp_path)
    (tmp_path / "signoff/method").write_text(case("method_unknown_variant.txt").read_text())
    with pytest.raises(ReleaseError, match=":1: fastest-vt is not a variant"):
        release.chosen_method(tmp_path)


def test_with_na_blanks_the_waveforms_and_thresholds_of_a_left_out_corner():
    """A left-out max keeps no number in its V-t columns or its Vinl and Vinh."""
    from koibis.model import Waveform

    base = output_model()
    waves = [Waveform(edge, 50.0, {"typ": 0.0, "min": 0.0, "max": 0.0}, (0.0, 1e-10, 2e-10),
                      {"typ": (0.1, 1.0, 3.2), "min": (0.1, 0.9, 2.9), "max": (0.1, 1.1, 3.5)})
             for edge in ("rising", "falling")]
    model = dataclasses.replace(base, model_type="I/O", waveforms=waves,
                                thresholds={"typ": (0.588, 0.590), "min": (0.560, 0.561), "max": (0.613, 0.615)})
    blanked = release.with_na(model, ["max"])
    assert all(wave.columns["max"] == (None, None, None) for wave in blanked.waveforms)
    assert all(wave.columns["min"] == (0.1, 0.9, 2.9) for wave in blanked.waveforms)
    assert blanked.thresholds == {"typ": (0.588, 0.590), "min": (0.560, 0.561), "max": None}
    assert release.na_columns(blanked) == ["max"]

    # Count NA in a waveform alone as a column that holds NA
    only_wave = dataclasses.replace(model, waveforms=blanked.waveforms)
    assert release.na_columns(only_wave) == ["max"]
