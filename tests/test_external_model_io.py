"""IBIS writer, reader and release of [External Model]."""

import dataclasses
import re
import textwrap

import pytest

from conftest import case
from koibis import release
from koibis.ibis_read import IbisError, SubcircuitMissing, parse, read
from koibis.ibis_write import file_name, render, write
from koibis.model import COLUMNS, ExternalModel
from koibis.release import ReleaseError
from test_driver_schedule_io import assert_same, insert, sliced_output, write_and_read_back
from test_ibis_io import COMMAND, error_at, io_model_with_waveforms, line_of, output_model, replace_line
from test_ibis_io import three_state_model
from test_release import output_model as complete_model

PAD = "sg13g2_IOPadTriOut30mA"
BASE = "sg13g2_iopadtriout30ma"
PORTS = ("A_signal", "A_pdref", "my_drive", "my_enable")
NOTE = "The subcircuits of [External Model] are written for ngspice, not for Berkeley SPICE 3F5."


def subckt_text(circuit, ports, k=0):
    # A continuation line carries the ports past the second, as ngspice allows.
    return (f"* {circuit}: a stand-in of two resistors\n"
            f".subckt {circuit} {ports[0]} {ports[1]}\n"
            f"+ {' '.join(ports[2:])}\n"
            f"r1 {ports[0]} {ports[1]} {1 + k}k\n"
            f"r2 {ports[2]} {ports[1]} 10k\n"
            f".ends {circuit}\n")


def external(pad=PAD, enable=True):
    ports = PORTS if enable else PORTS[:3]
    corners = {column: (f"{pad.lower()}_{column}.sp", f"{pad.lower()}_{column}") for column in COLUMNS}
    d_to_a = {"D_drive": "my_drive", "D_enable": "my_enable"} if enable else {"D_drive": "my_drive"}
    texts = {name: subckt_text(circuit, ports, k) for k, (name, circuit) in enumerate(corners.values())}
    return ExternalModel(corners, ports, d_to_a, "A_pdref", 0.0, 1.0, 1e-10, 1e-10, texts)


def tri_state():
    return dataclasses.replace(three_state_model(), notes=[NOTE], external=external())


def tri_state_with_waveforms():
    return dataclasses.replace(tri_state(), waveforms=io_model_with_waveforms().waveforms)


def output():
    model = output_model()
    return dataclasses.replace(model, notes=[NOTE], external=external(model.pad, enable=False))


def sliced():
    model = sliced_output()
    return dataclasses.replace(model, notes=[NOTE], external=external(model.pad, enable=False))


def with_external(make=tri_state, **change):
    model = make()
    return dataclasses.replace(model, external=dataclasses.replace(model.external, **change))


# Round trip and layout

@pytest.mark.parametrize("make", [tri_state, tri_state_with_waveforms, output, sliced])
def test_external_round_trip(tmp_path, make):
    print("write and read back the [External Model] of", make.__name__)
    model = make()
    path, back = write_and_read_back(model, tmp_path)
    assert back.external == model.external

    # Compare the files beside it and render again
    for name, text in model.external.texts.items():
        assert (tmp_path / name).read_bytes() == text.encode("ascii")
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted([path.name, *model.external.texts])
    assert render(back, COMMAND) == path.read_text()


def test_parse_leaves_the_texts_out():
    print("parse a text with no folder: no subcircuit texts")
    model = tri_state()
    back = parse(render(model, COMMAND), "pad.ibs")
    assert back.external == dataclasses.replace(model.external, texts={})


def test_external_layout():
    print("check the text of the block of a 3-state model")
    text = render(tri_state_with_waveforms(), COMMAND)
    lines = text.split("\n")
    keywords = [line for line in lines if line.startswith("[")]
    assert keywords[-4:] == ["[Falling Waveform]", "[External Model]", "[End External Model]", "[End]"]
    start, stop = line_of(text, "[External Model]"), line_of(text, "[End External Model]")
    values = "0.000000e+00 1.000000e+00 1.000000e-10 1.000000e-10"
    assert lines[start - 1 : stop] == [
        "[External Model]",
        "Language SPICE",
        "| Corner  corner_name  file_name  circuit_name",
        f"Corner Typ {BASE}_typ.sp {BASE}_typ",
        f"Corner Min {BASE}_min.sp {BASE}_min",
        f"Corner Max {BASE}_max.sp {BASE}_max",
        "| Ports, in the subcircuit's order",
        "Ports A_signal A_pdref my_drive my_enable",
        "| D_to_A  d_port  port1  port2  vlow  vhigh  trise  tfall  corner_name",
        f"D_to_A D_drive my_drive A_pdref {values} Typ",
        f"D_to_A D_drive my_drive A_pdref {values} Min",
        f"D_to_A D_drive my_drive A_pdref {values} Max",
        f"D_to_A D_enable my_enable A_pdref {values} Typ",
        f"D_to_A D_enable my_enable A_pdref {values} Min",
        f"D_to_A D_enable my_enable A_pdref {values} Max",
        "[End External Model]",
    ]


def test_output_block_has_no_enable():
    print("check that an Output model's block has no D_enable and no my_enable")
    text = render(output(), COMMAND)
    assert "D_enable" not in text and "my_enable" not in text
    assert "\nPorts A_signal A_pdref my_drive\n" in text


def test_sliced_block_comes_before_the_scheduled_models():
    print("check the place of the block in a gate-sliced model")
    text = render(sliced(), COMMAND)
    keywords = [line.split()[0] if line.startswith("[Model]") else line for line in text.split("\n")
                if line.startswith("[")]
    after = keywords[keywords.index("[Driver Schedule]"):]
    assert after[:4] == ["[Driver Schedule]", "[External Model]", "[End External Model]", "[Model]"]


# Writer refusals

def texts_with(column, text):
    return lambda m: dataclasses.replace(m.external, texts={**m.external.texts, f"{BASE}_{column}.sp": text})


def corners_with(column, pair):
    return lambda m: dataclasses.replace(m.external, corners={**m.external.corners, column: pair})


SWAPPED = ("A_pdref", "A_signal", "my_drive", "my_enable")


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda m: dataclasses.replace(m.external, corners={c: m.external.corners[c] for c in ("min", "max")}),
         "no typ corner"),
        (corners_with("typ", (f"{PAD}_typ.sp", f"{BASE}_typ")), "lower-case name ending .sp"),
        (corners_with("typ", (f"{BASE}_typ.spi", f"{BASE}_typ")), "lower-case name ending .sp"),
        (corners_with("typ", (f"{BASE}_typ.sp", "two words")), "circuit name 'two words' must be one word"),
        (texts_with("min", subckt_text("other", PORTS)), f"{BASE}_min.sp: no .subckt {BASE}_min line"),
        (texts_with("min", subckt_text(f"{BASE}_min", SWAPPED)),
         f".subckt {BASE}_min has the ports A_pdref A_signal my_drive my_enable, not the Ports"),
        (texts_with("max", subckt_text(f"{BASE}_max", PORTS).replace(f".ends {BASE}_max\n", "")),
         f"line 2: .subckt {BASE}_max has no .ends"),
        (lambda m: dataclasses.replace(m.external, d_to_a={"D_drive": "my_gate", "D_enable": "my_enable"}),
         "D_to_A D_drive drives my_gate, which is not a port"),
        (lambda m: dataclasses.replace(m.external, reference="A_puref"), "reference 'A_puref' is not a port"),
        (lambda m: dataclasses.replace(m.external, d_to_a={"D_enable": "my_enable"}), "no D_to_A D_drive"),
        (lambda m: dataclasses.replace(m.external, d_to_a={"D_drive": "my_drive"}),
         "no D_to_A D_enable, which Model_type 3-state needs"),
        (lambda m: dataclasses.replace(m.external, d_to_a={"D_drive": "my_drive", "D_receive": "my_enable"}),
         "D_to_A D_receive, want D_drive or D_enable"),
        (lambda m: dataclasses.replace(m.external, texts={**m.external.texts, "stray.sp": "* stray\n"}),
         "a text for stray.sp, which no corner names"),
    ],
)
def test_writer_refuses(change, words):
    print("refuse to write:", words)
    model = tri_state()
    model = dataclasses.replace(model, external=change(model))
    with pytest.raises(ValueError) as caught:
        render(model, COMMAND)
    assert words in str(caught.value) and str(caught.value).startswith(f"{PAD} [External Model]")


def test_writer_refuses_an_enable_on_an_output_model():
    print("refuse D_enable on an Output model")
    model = output()
    enabled = dataclasses.replace(model, external=external(model.pad))
    with pytest.raises(ValueError, match=re.escape("D_to_A D_enable on Model_type Output, which has no enable")):
        render(enabled, COMMAND)


def test_writer_wants_the_notes_to_name_ngspice():
    print("refuse an [External Model] whose notes do not name ngspice")
    with pytest.raises(ValueError, match=f"{PAD} \\[External Model\\]: no note names ngspice"):
        render(dataclasses.replace(tri_state(), notes=["Subcircuits in SPICE."]), COMMAND)


def test_no_note_line_starts_with_a_bracket():
    print("a note that wraps before [External Model] keeps the bracket off the line's start")
    model = with_external()
    # Put a bracket word where a plain wrap of the note's first line (103 characters after the indent) breaks
    note = ("word " * 20).strip() + " [External Model] block of ngspice subcircuits."
    plain = textwrap.wrap(note, 103, break_long_words=False, break_on_hyphens=False)
    assert plain[1].startswith("[External")
    model = dataclasses.replace(model, notes=[note] + list(model.notes))
    text = render(model, COMMAND)
    lines = text[text.index("[Notes]"):].splitlines()
    # Keep the [Notes] line and its continuations, which start with spaces
    notes = [lines[0]] + [line for line in lines[1:1 + next(k for k, line in enumerate(lines[1:]) if
                                                          not line.startswith(" "))]]
    assert any("[External Model]" in line for line in notes[1:])
    assert not [line for line in notes[1:] if line.lstrip().startswith("[")]


def test_writer_refuses_a_note_that_starts_with_a_bracket():
    model = with_external()
    model = dataclasses.replace(model, notes=["[External Model] holds subcircuits for ngspice."] + list(model.notes))
    with pytest.raises(ValueError, match="a note starts with a bracket"):
        render(model, COMMAND)


def test_write_wants_every_text(tmp_path):
    print("refuse to write without the text of a corner's file")
    model = with_external(texts={})
    assert render(model, COMMAND)
    with pytest.raises(ValueError, match=f"{PAD} \\[External Model\\] typ: no text for {BASE}_typ.sp"):
        write(model, tmp_path / file_name(PAD), COMMAND)


# Reader refusals

TEXT = render(tri_state(), COMMAND)
BLOCK = line_of(TEXT, "[External Model]")
END = line_of(TEXT, "[End External Model]")
CORNER = {column: line_of(TEXT, f"Corner {column.capitalize()}") for column in COLUMNS}
PORTS_LINE = line_of(TEXT, "Ports ")
DRIVE = line_of(TEXT, "D_to_A D_drive")  # Typ, then Min and Max
ENABLE = line_of(TEXT, "D_to_A D_enable")
VALUES = "0 1 100p 100p"


@pytest.mark.parametrize(
    "line, new, at, words",
    [
        (BLOCK + 1, "Language Verilog-AMS", BLOCK + 1, "Language Verilog-AMS: koibis writes SPICE subcircuits only"),
        (CORNER["typ"], f"Corner Typ {BASE}_typ.sp", CORNER["typ"], "garbled Corner line"),
        (CORNER["min"], f"Corner Nom {BASE}_min.sp {BASE}_min", CORNER["min"], "garbled Corner line"),
        (CORNER["min"], f"Corner Typ {BASE}_min.sp {BASE}_min", CORNER["min"],
         f"a second Corner Typ (the first is on line {CORNER['typ']})"),
        (CORNER["typ"], "| gone", BLOCK, "[External Model] has no Corner Typ"),
        (CORNER["typ"], f"Corner Typ {PAD}_typ.sp {BASE}_typ", CORNER["typ"], "lower-case name ending .sp"),
        (PORTS_LINE, "| gone", BLOCK, "[External Model] has no Ports line"),
        (DRIVE, "D_to_A D_drive my_drive A_pdref 0 1 100p Typ", DRIVE, "a D_to_A line of 7 fields"),
        (DRIVE, f"D_to_A D_receive my_drive A_pdref {VALUES} Typ", DRIVE, "d_port D_receive"),
        (DRIVE, f"D_to_A D_drive my_gate A_pdref {VALUES} Typ", DRIVE,
         f"port my_gate is not on the Ports line (line {PORTS_LINE})"),
        (DRIVE, f"D_to_A D_drive my_drive A_puref {VALUES} Typ", DRIVE, "port A_puref is not on the Ports line"),
        (CORNER["max"], "| gone", DRIVE + 2, "D_to_A of corner Max, which has no Corner line"),
        (DRIVE + 1, "D_to_A D_drive my_drive A_pdref 0 1.1 100p 100p Min", DRIVE + 1,
         f"port2, vlow, vhigh, trise or tfall differs from line {DRIVE}"),
        (DRIVE + 2, f"D_to_A D_drive my_enable A_pdref {VALUES} Max", DRIVE + 2,
         f"D_to_A D_drive Max drives my_enable, but line {DRIVE} drives my_drive"),
        (DRIVE + 2, f"D_to_A D_drive my_drive A_pdref {VALUES} Nom", DRIVE + 2, "corner Nom: want one of"),
        (ENABLE + 2, "| gone", CORNER["max"], "Corner Max has no D_to_A D_enable line"),
        (END, "| gone", line_of(TEXT, "[End]"),
         f"[End] before the [End External Model] of the [External Model] on line {BLOCK}"),
        (PORTS_LINE - 1, "Supply_pin A_puref", PORTS_LINE - 1,
         "'Supply_pin' in [External Model]: it holds Language, Corner, Ports and D_to_A lines only"),
    ],
)
def test_reader_refuses(line, new, at, words):
    print("refuse the line", new)
    error_at(replace_line(TEXT, line, new), at, words)


def test_reader_refuses_a_second_language_or_ports_line():
    print("refuse Language and Ports twice")
    error_at(insert(TEXT, BLOCK + 2, "Language SPICE"), BLOCK + 2,
             f"a second Language (the first is on line {BLOCK + 1})")
    error_at(insert(TEXT, PORTS_LINE + 1, "Ports A_signal"), PORTS_LINE + 1,
             f"a second Ports line (the first is on line {PORTS_LINE})")


def test_reader_refuses_an_enable_on_an_output_model():
    print("refuse D_enable on an Output model")
    text = render(output(), COMMAND)
    ports = line_of(text, "Ports ")
    enabled = replace_line(text, ports, "Ports A_signal A_pdref my_drive my_enable")
    row = line_of(text, "D_to_A D_drive")
    enabled = insert(enabled, row, f"D_to_A D_enable my_enable A_pdref {VALUES} Typ")
    error_at(enabled, row, "D_to_A D_enable on a model of Model_type Output, which has no enable")


def test_reader_keeps_the_block_closed_and_last():
    print("refuse a keyword inside the block, one after it and a stray end")
    error_at(insert(TEXT, END, "[Ramp]"), END, "[Ramp] before the [End External Model] of the [External Model]")
    wave = render(io_model_with_waveforms(), COMMAND).split("\n")
    rise = line_of("\n".join(wave), "[Rising Waveform]")
    first_rise = "\n".join(wave[rise - 1 : rise + 11])
    error_at(insert(TEXT, END + 1, first_rise), END + 1,
             f"[Rising Waveform] after the [External Model] on line {BLOCK}: it comes last")
    error_at(insert(TEXT, END + 1, "[End External Model]"), END + 1, "a second [End External Model]")
    plain = render(three_state_model(), COMMAND)
    end = line_of(plain, "[End]")
    error_at(insert(plain, end, "[End External Model]"), end, "[End External Model] without an [External Model]")


def test_reader_wants_the_notes_to_name_ngspice():
    print("refuse an [External Model] whose notes do not name ngspice")
    text = TEXT.replace(NOTE, "The subcircuits of [External Model] are written in SPICE.")
    error_at(text, line_of(text, "[Notes]"), "no note names ngspice")


# Files beside the IBIS file

def written(tmp_path, make=tri_state):
    path = tmp_path / file_name(PAD)
    write(make(), path, COMMAND)
    return path


def test_read_refuses_a_missing_file(tmp_path):
    print("refuse a Corner line whose file is missing")
    path = written(tmp_path)
    (tmp_path / f"{BASE}_min.sp").unlink()
    with pytest.raises(SubcircuitMissing) as caught:
        read(path)
    assert str(caught.value) == f"{path}:{CORNER['min']}: {BASE}_min.sp is missing beside the IBIS file"
    assert caught.value.path == tmp_path / f"{BASE}_min.sp"


@pytest.mark.parametrize(
    "text, words",
    [
        (subckt_text("other", PORTS), f"{BASE}_max.sp: no .subckt {BASE}_max line"),
        (subckt_text(f"{BASE}_max", SWAPPED),
         f"{BASE}_max.sp: .subckt {BASE}_max has the ports A_pdref A_signal my_drive my_enable, not those of the "
         f"Ports line on line {PORTS_LINE}"),
        (subckt_text(f"{BASE}_max", PORTS[:3]), "has the ports A_signal A_pdref my_drive, not those"),
        (subckt_text(f"{BASE}_max", PORTS).replace(".ends", "* no end"), f".subckt {BASE}_max has no .ends"),
    ],
)
def test_read_refuses_a_file_unlike_its_corner_line(tmp_path, text, words):
    print("refuse a subcircuit file:", words[:60])
    path = written(tmp_path)
    (tmp_path / f"{BASE}_max.sp").write_text(text)
    with pytest.raises(IbisError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:{CORNER['max']}: ") and words in str(caught.value)


# Release

def complete_tri_state():
    """A 3-state model with no NA, so that only a left-out corner can blank one."""
    return dataclasses.replace(complete_model(), pad=PAD, model_type="3-state", notes=[NOTE], external=external())


def project(tmp_path, left_out=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "koibis.toml").write_text(case("koibis_toml_cells.toml").read_text().format(cells=f'"{PAD}"'))
    release.write_method(tmp_path, "gate-aware", "a test project")
    (tmp_path / "signoff" / "left-out").write_text(case("left_out_header_only.txt").read_text() + left_out)
    source = tmp_path / "build" / "ibis" / "gate-aware" / file_name(PAD)
    write(complete_tri_state(), source, COMMAND)
    (tmp_path / "ibis").mkdir()
    (tmp_path / "ibis" / "other.ibs").write_text(case("ibis_stale.ibs").read_text())
    (tmp_path / "ibis" / "other.sp").write_text(case("subckt_stale.sp").read_text())
    return source


def notes_of(text):
    lines = text.split("\n")
    return "\n".join(lines[line_of(text, "[Notes]") - 1 : line_of(text, "[Disclaimer]") - 1])


def test_release_copies_the_subcircuit_files(tmp_path):
    print("release a model with an [External Model] and update ibis/")
    source = project(tmp_path)
    (path,) = release.release(tmp_path, tmp_path / "build", update=True)
    names = sorted([file_name(PAD), *(f"{BASE}_{column}.sp" for column in COLUMNS)])
    for folder in (tmp_path / "build" / "release", tmp_path / "ibis"):
        assert sorted(p.name for p in folder.iterdir()) == names
        for name in names:
            assert (folder / name).read_bytes() == (source.parent / name).read_bytes()

    # Check the notes of the released file
    assert "ngspice" in notes_of(path.read_text())
    assert "ngspice" in notes_of((tmp_path / "ibis" / file_name(PAD)).read_text())


def test_release_drops_a_left_out_corner(tmp_path):
    print("release with min left out: no Corner Min, no D_to_A Min, no min file")
    source = project(tmp_path, left_out=f"{PAD} min the slow corner fails\n")
    (path,) = release.release(tmp_path, tmp_path / "build", update=True)
    text = path.read_text()
    assert "Corner Min" not in text and not re.search(r"^D_to_A .* Min$", text, re.M)
    assert len(re.findall(r"^D_to_A .* (Typ|Max)$", text, re.M)) == 4
    for folder in (tmp_path / "build" / "release", tmp_path / "ibis"):
        kept = [file_name(PAD), f"{BASE}_max.sp", f"{BASE}_typ.sp"]
        assert sorted(p.name for p in folder.iterdir()) == sorted(kept)
        for column in ("typ", "max"):
            name = f"{BASE}_{column}.sp"
            assert (folder / name).read_bytes() == (source.parent / name).read_bytes()
    back = read(path)
    assert list(back.external.corners) == ["typ", "max"]
    assert back.c_comp["min"] is None


def test_release_fails_on_a_missing_corner_file(tmp_path):
    print("refuse a release whose build lacks a corner file")
    source = project(tmp_path)
    (source.parent / f"{BASE}_max.sp").unlink()
    with pytest.raises(ReleaseError, match=re.escape(f"{source.parent / BASE}_max.sp is missing, which the "
                                                     f"[External Model] of {source} names")):
        release.release(tmp_path, tmp_path / "build", update=True)
    assert not (tmp_path / "build" / "release").exists()
    assert sorted(p.name for p in (tmp_path / "ibis").iterdir()) == ["other.ibs", "other.sp"]


def test_na_columns_counts_a_missing_corner():
    print("count a corner the [External Model] lacks as NA, and drop it with with_na")
    model = complete_tri_state()
    assert release.na_columns(model) == []
    blanked = release.with_na(model, ["max"])
    assert list(blanked.external.corners) == ["typ", "min"]
    assert sorted(blanked.external.texts) == [f"{BASE}_min.sp", f"{BASE}_typ.sp"]
    only_external = dataclasses.replace(model, external=blanked.external)
    assert release.na_columns(only_external) == ["max"]
    with pytest.raises(ReleaseError, match="typ"):
        release.with_na(model, ["typ"])
