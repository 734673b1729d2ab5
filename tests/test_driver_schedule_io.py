"""IBIS writer and reader on gate-sliced models."""

import dataclasses
import math

import pytest

from koibis.ibis_read import parse, read
from koibis.ibis_write import file_name, render, write
from koibis.model import COLUMNS, IVTable, Ramp, RampEntry, Scheduled
from test_ibis_io import COMMAND, error_at, input_model, io_model, line_of, output_model, replace_line

PAD = "sg13g2_IOPadOut16mA"


def slice_table(name, scale, volts):
    # Every value differs from the other slices' and from the pad's own tables.
    columns = {c: tuple(scale * (r + 1.19) ** 1.3 * (1 + 0.07 * j) for r in range(len(volts))) for j, c in
               enumerate(COLUMNS)}
    return IVTable(name, volts, columns)


def slice_ramp(k):
    rise = {"typ": RampEntry(1.98 - 0.01 * k, 1.3e-10 + 1e-12 * k), "min": RampEntry(1.8 - 0.01 * k, 2.2e-10),
            "max": None}
    fall = {"typ": RampEntry(1.97 - 0.01 * k, 1.2e-10 + 2e-12 * k), "min": None,
            "max": RampEntry(2.15 - 0.01 * k, 0.7e-10 + 1e-12 * k)}
    return Ramp(r_load=50.0 + k, rise=rise, fall=fall)


def schedule():
    return [
        Scheduled(f"{PAD}_pd1", slice_table("Pulldown", 1.3e-3, (-3.3, 0.0, 1.65, 6.6)), slice_ramp(1),
                  None, 1.2e-10, 2.3e-10, None),
        Scheduled(f"{PAD}_pu1", slice_table("Pullup", -1.7e-3, (-3.3, -0.4, 0.0, 2.1, 4.0, 6.6)), slice_ramp(2),
                  3.4e-10, None, None, 1.7e-10),
        Scheduled(f"{PAD}_pd2", slice_table("Pulldown", 2.9e-3, (-3.3, 0.0, 3.3, 6.6)), slice_ramp(3),
                  None, 0.0, 4.5e-10, None),
    ]


def sliced_output():
    return dataclasses.replace(output_model(), tables=[], schedule=schedule())


def sliced_io():
    clamps = [t for t in io_model().tables if t.name.endswith("Clamp")]
    return dataclasses.replace(io_model(), pad=PAD, tables=clamps, schedule=schedule())


def assert_same(got, want, where="model"):
    """Every field of want equal in got, numbers within the file's 7 digits."""
    if dataclasses.is_dataclass(want):
        assert type(got) is type(want), where
        for item in dataclasses.fields(want):
            assert_same(getattr(got, item.name), getattr(want, item.name), f"{where}.{item.name}")
    elif isinstance(want, dict):
        assert list(got) == list(want), where
        for key in want:
            assert_same(got[key], want[key], f"{where}[{key!r}]")
    elif isinstance(want, (list, tuple)):
        assert len(got) == len(want), where
        for index, (a, b) in enumerate(zip(got, want)):
            assert_same(a, b, f"{where}[{index}]")
    elif isinstance(want, float):
        assert got == pytest.approx(want, rel=1e-6, abs=0), where
    else:
        assert got == want, where


def write_and_read_back(model, folder):
    """(path, model read back) of a model written to folder, every field but the corners compared with the one
    written, since the corners come back as CornerRange."""
    path = folder / file_name(model.pad)
    write(model, path, COMMAND)
    back = read(path)
    for item in dataclasses.fields(model):
        if item.name != "corners":
            assert_same(getattr(back, item.name), getattr(model, item.name), item.name)
    return path, back


@pytest.mark.parametrize("make", [sliced_output, sliced_io])
def test_schedule_round_trip(tmp_path, make):
    print("write and read back a gate-sliced", make().model_type, "model")
    model = make()
    path, back = write_and_read_back(model, tmp_path)
    for column in COLUMNS:
        got, want = back.corners[column], model.corners[column]
        assert (got.liberty, got.vcc, got.temp) == (want.liberty, want.iovdd, want.temp)
    assert [s.model_type for s in back.schedule] == ["Open_sink", "Open_source", "Open_sink"]

    # Render again
    text = path.read_text()
    assert render(model, COMMAND) == text
    assert render(back, COMMAND) == text


def test_schedule_layout():
    print("check the keywords and columns of a gate-sliced file")
    text = render(sliced_output(), COMMAND)
    keywords = [line.split()[0] if line.startswith("[Model]") else line for line in text.split("\n")
                if line.startswith("[") and "Range]" not in line]
    assert keywords[keywords.index("[Ramp]"):] == [
        "[Ramp]", "[Driver Schedule]",
        "[Model]", "[Pulldown]", "[Ramp]",
        "[Model]", "[Pullup]", "[Ramp]",
        "[Model]", "[Pulldown]", "[Ramp]",
        "[End]",
    ]
    assert "[Pulldown]" not in text[: text.index("[Driver Schedule]")]
    n = line_of(text, "[Driver Schedule]")
    assert text.split("\n")[n : n + 3] == [
        "| Model_name                 Rise_on_dly    Rise_off_dly   Fall_on_dly    Fall_off_dly",
        f"{PAD}_pd1      NA             1.200000e-10   2.300000e-10   NA",
        f"{PAD}_pu1      3.400000e-10   NA             NA             1.700000e-10",
    ]
    n = line_of(text, f"[Model]          {PAD}_pu1")
    assert text.split("\n")[n - 1 : n + 7] == [
        f"[Model]          {PAD}_pu1",
        "Model_type       Open_source",
        "Polarity         Non-Inverting",
        "| variable       typ            min            max",
        "C_comp           3.000000e-12   3.000000e-12   3.500000e-12",
        "[Temperature Range]   2.500000e+01   1.250000e+02   -4.000000e+01",
        "[Voltage Range]       3.300000e+00   3.000000e+00   3.600000e+00",
        "[Pullup]",
    ]


def test_delays_take_scale_letters_and_seconds():
    print("read delays written as 1.2n, 1.2ns and 1.2e-9")
    text = render(sliced_output(), COMMAND)
    n = line_of(text, f"{PAD}_pd1")
    back = parse(replace_line(text, n, f"{PAD}_pd1  1.2n  1.2ns  1.2e-9  NA"))
    assert (back.schedule[0].rise_on, back.schedule[0].rise_off, back.schedule[0].fall_on) == pytest.approx(
        (1.2e-9,) * 3, rel=1e-12, abs=0)
    assert back.schedule[0].fall_off is None


# Reader refusals

TEXT = render(sliced_output(), COMMAND)
SCHEDULE = line_of(TEXT, "[Driver Schedule]")
PD1_ROW = SCHEDULE + 2
PD1 = line_of(TEXT, f"[Model]          {PAD}_pd1")
PU1 = line_of(TEXT, f"[Model]          {PAD}_pu1")
TOP_RAMP = line_of(TEXT, "[Ramp]")


def insert(text, number, new):
    """The text with the lines of new put before line number."""
    lines = text.split("\n")
    return "\n".join(lines[: number - 1] + new.split("\n") + lines[number - 1 :])


@pytest.mark.parametrize(
    "row, words",
    [
        (f"{PAD}_pd1  NA  1.2e-10  2.3e-10", "a [Driver Schedule] row of 4 columns"),
        (f"{PAD}_pd1  NA  1.2e-10  2.3e-10  garbled", "garbled number 'garbled'"),
        (f"{PAD}_pd1  NA  1.2e-10  2.3e-10  NA  NA", "a [Driver Schedule] row of 6 columns"),
        (f"{PAD}_pd1  NA  1.2.3e-10  2.3e-10  NA", "garbled number '1.2.3e-10'"),
        (f"{PAD}_pd1  NA  1.2e-10V  2.3e-10  NA", "this field takes unit s"),
        (f"{PAD}_pd1  NA  -1e-15  2.3e-10  NA", "Rise_off_dly of -1e-15: a delay is never negative"),
        (f"{PAD}_pd1  NA  NA  NA  NA", f"every delay of {PAD}_pd1 is NA"),
        (f"{PAD}  NA  1.2e-10  2.3e-10  NA", f"scheduled model {PAD} is the pad's own [Model]"),
        (f"{'x' * 41}  NA  1.2e-10  2.3e-10  NA", "41 characters, IBIS allows 40"),
    ],
)
def test_reader_refuses_a_bad_schedule_row(row, words):
    print("refuse the schedule row", row.split()[0][:20], "...")
    error_at(replace_line(TEXT, PD1_ROW, row), PD1_ROW, words)


def test_reader_refuses_a_name_twice_in_the_schedule():
    print("refuse a scheduled name twice")
    error_at(replace_line(TEXT, PD1_ROW + 1, f"{PAD}_pd1  1n  NA  NA  NA"), PD1_ROW + 1,
             f"scheduled model {PAD}_pd1 twice; the first is on line {PD1_ROW}")


def test_reader_refuses_a_stray_or_missing_scheduled_model():
    print("refuse a [Model] not in the schedule, and a scheduled name with no [Model]")
    error_at(replace_line(TEXT, PU1, "[Model]          sg13g2_stray"), PU1,
             f"[Model] sg13g2_stray is not named in [Driver Schedule] on line {SCHEDULE}")
    extra = replace_line(TEXT, SCHEDULE + 1, f"{PAD}_pu9  1n  NA  NA  NA")  # over the header comment
    error_at(extra, SCHEDULE, f"no [Model] {PAD}_pu9, which [Driver Schedule] names on line {SCHEDULE + 1}")
    single = render(output_model(), COMMAND)
    end = line_of(single, "[End]")
    error_at(insert(single, end, f"[Model]          {PAD}_pd1"), end, "a second [Model]; the first is on line")


def test_reader_refuses_a_foreign_keyword_in_a_scheduled_model():
    print("refuse a clamp, a second table and [Model Spec] in a scheduled model")
    ramp = line_of(TEXT, "[Ramp]", PD1)
    clamp = "[GND Clamp]\n-3.3  -1m  NA  NA\n6.6  0  NA  NA"
    error_at(insert(TEXT, ramp, clamp), ramp, f"[GND Clamp] in scheduled [Model] {PAD}_pd1: it holds only")
    error_at(insert(TEXT, ramp, "[Pulldown]\n0  0  NA  NA"), ramp, "a second [Pulldown] in scheduled [Model]")
    error_at(insert(TEXT, ramp, "[Model Spec]"), ramp, "[Model Spec] in scheduled [Model]")
    error_at(insert(TEXT, ramp, "[Driver Schedule]"), ramp, "[Driver Schedule] in scheduled [Model]")
    down = line_of(TEXT, "[Pulldown]", PD1)
    error_at(replace_line(TEXT, down, "[Pullup]"), down,
             f"[Pullup] in scheduled [Model] {PAD}_pd1 of Model_type Open_sink, which holds [Pulldown] only")
    error_at(replace_line(TEXT, PD1 + 1, "Model_type       Output"), PD1 + 1, "want Model_type followed by one of")
    error_at(insert(TEXT, PD1 + 3, "Vmeas = 1.65"), PD1 + 3, f"Vmeas in scheduled [Model] {PAD}_pd1: it holds only")


def test_reader_wants_each_part_of_a_scheduled_model():
    print("refuse a scheduled model without its ramp or Polarity")
    ramp = line_of(TEXT, "[Ramp]", PD1)
    lines = TEXT.split("\n")
    cut = "\n".join(lines[: ramp - 1] + lines[PU1 - 1 :])
    error_at(cut, PD1, f"scheduled [Model] {PAD}_pd1 has no [Ramp]")
    error_at(replace_line(TEXT, PD1 + 2, "| gone"), PD1, f"scheduled [Model] {PAD}_pd1 has no Polarity")


@pytest.mark.parametrize(
    "row, words",
    [
        ("C_comp  3.00000001e-12  3p  3.5p", "C_comp typ 3.000000e-12 differs from the C_comp of [Model]"),
        ("C_comp  3p  3p  3.49999998e-12", "C_comp max 3.500000e-12 differs"),
        ("C_comp  3p  NA  3.5p", "C_comp min NA differs"),
    ],
)
def test_reader_wants_the_pads_c_comp(row, words):
    print("refuse a scheduled C_comp off by more than 1e-9")
    n = PD1 + 4
    error_at(replace_line(TEXT, n, row), n, words)


def test_reader_takes_a_c_comp_within_its_tolerance():
    print("read a scheduled C_comp off by under 1e-9")
    assert parse(replace_line(TEXT, PD1 + 4, "C_comp  3.000000001e-12  3p  3.5p")).schedule[0].name == f"{PAD}_pd1"


@pytest.mark.parametrize(
    "keyword, row, words",
    [
        ("[Voltage Range]", "[Voltage Range]  3.3  3.0  3.7", "[Voltage Range] max 3.700000e+00 differs"),
        ("[Voltage Range]", "[Voltage Range]  3.3  2.9  3.6", "[Voltage Range] min 2.900000e+00 differs"),
        ("[Temperature Range]", "[Temperature Range]  27  125  -40", "[Temperature Range] typ 2.700000e+01 differs"),
    ],
)
def test_reader_wants_the_pads_ranges(keyword, row, words):
    print("refuse a scheduled", keyword, "unlike the pad's")
    n = line_of(TEXT, keyword, PD1)
    error_at(replace_line(TEXT, n, row), n, words)


def test_reader_refuses_the_pads_own_driver_tables_with_a_schedule():
    print("refuse a [Pulldown] or [Pullup] in the pad's own [Model] with a schedule")
    single = render(output_model(), COMMAND)
    lines = single.split("\n")
    down, up = line_of(single, "[Pulldown]"), line_of(single, "[Pullup]")
    for start, stop, name in ((down, up, "Pulldown"), (up, line_of(single, "[Ramp]"), "Pullup")):
        text = insert(TEXT, TOP_RAMP, "\n".join(lines[start - 1 : stop - 1]))
        error_at(text, TOP_RAMP, f"[{name}] in [Model] {PAD}, which has a [Driver Schedule] on line")
    error_at(insert(TEXT, SCHEDULE, "[Pulldown]\n0  0  NA  NA"), SCHEDULE, f"[Pulldown] in [Model] {PAD}, which has")


def test_reader_wants_one_schedule_after_ramp():
    print("refuse [Driver Schedule] before [Ramp], a second one, and one on an Input model")
    lines = TEXT.split("\n")
    block = lines[SCHEDULE - 1 : PD1 - 1]
    early = "\n".join(lines[: TOP_RAMP - 1] + block + lines[TOP_RAMP - 1 : SCHEDULE - 1] + lines[PD1 - 1 :])
    error_at(early, TOP_RAMP, "[Driver Schedule] before [Ramp]")
    twice = "\n".join(lines[: PD1 - 1] + block + lines[PD1 - 1 :])
    error_at(twice, PD1, f"a second [Driver Schedule]; the first is on line {SCHEDULE}")
    after = insert(TEXT, PD1, "[GND Clamp]\n0  0  NA  NA")
    error_at(after, PD1, f"[GND Clamp] after [Driver Schedule] on line {SCHEDULE}")
    receiver = render(input_model(), COMMAND)
    end = line_of(receiver, "[End]")
    error_at(insert(receiver, end, "\n".join(block)), end, "[Driver Schedule] on an Input model")


# Writer refusals

def with_name(index, name):
    slices = schedule()
    slices[index] = dataclasses.replace(slices[index], name=name)
    return dataclasses.replace(sliced_output(), schedule=slices)


@pytest.mark.parametrize(
    "make, words",
    [
        (lambda: dataclasses.replace(input_model(), schedule=schedule()), "an Input model has no [Driver Schedule]"),
        (lambda: dataclasses.replace(output_model(), schedule=schedule()), "holds no [Pulldown] of its own"),
        (lambda: with_name(2, f"{PAD}_pd1"), f"scheduled model {PAD}_pd1 twice"),
        (lambda: with_name(1, "x" * 41), "41 characters, IBIS allows 40"),
        (lambda: with_name(1, PAD), "has the name of the pad's own [Model]"),
        (lambda: with_name(1, "two words"), "one word of printable ASCII"),
        (lambda: dataclasses.replace(sliced_output(), schedule=[dataclasses.replace(schedule()[0], rise_off=-1e-15)]),
         f"{PAD} scheduled model {PAD}_pd1: Rise_off_dly of -1e-15 s; a delay is never negative"),
        (lambda: dataclasses.replace(sliced_output(), schedule=[dataclasses.replace(schedule()[0], fall_on=math.nan)]),
         f"{PAD} scheduled model {PAD}_pd1 Fall_on_dly: not a finite number"),
        (lambda: dataclasses.replace(sliced_output(), schedule=[dataclasses.replace(
            schedule()[0], ramp=Ramp(0.0, schedule()[0].ramp.rise, schedule()[0].ramp.fall))]),
         f"{PAD} scheduled model {PAD}_pd1 [Ramp]: R_load 0.0 must be > 0"),
    ],
)
def test_writer_refuses(make, words):
    print("refuse to write:", words)
    model = make()
    with pytest.raises(ValueError) as caught:
        render(model, COMMAND)
    assert words in str(caught.value) and str(caught.value).startswith(f"{model.pad}")


def test_writer_takes_a_name_of_40_characters():
    print("write a scheduled name of exactly 40 characters")
    name = "x" * 40
    assert f"[Model]          {name}\n" in render(with_name(1, name), COMMAND)


def test_writer_refuses_a_scheduled_table_over_100_rows():
    print("refuse a scheduled table of 101 rows")
    volts = tuple(0.01 * r for r in range(101))
    slices = [dataclasses.replace(schedule()[0], table=slice_table("Pulldown", 1e-3, volts))]
    with pytest.raises(ValueError, match=rf"{PAD} scheduled model {PAD}_pd1 \[Pulldown\]: 101 rows"):
        render(dataclasses.replace(sliced_output(), schedule=slices), COMMAND)
