"""The judge's refusals before any ngspice run."""

import pytest

from conftest import case
from koibis import ibis_write, judge
from koibis.model import COLUMNS, Corner, IbisModel, IVTable, Ramp, RampEntry

PAD = "sg13g2_IOPadOut16mA"
VOLTS = (-3.3, -1.0, 0.0, 1.65, 6.6)
LIMITS = {"typ": ("typ_1p2V_3p3V_25C", 3.3, 25.0), "min": ("slow_1p08V_3p0V_125C", 3.0, 125.0),
          "max": ("fast_1p32V_3p6V_m40C", 3.6, -40.0)}


def output_model(min_ramp=RampEntry(1.8, 2.1e-10)):
    corners = {c: Corner(c, name, "tt", 1.2, vcc, temp, 50, 50, 50, 50, 10, 90, 10, 90, 0.0, vcc)
               for c, (name, vcc, temp) in LIMITS.items()}

    def table(name, scale):
        return IVTable(name, VOLTS, {c: tuple(scale * (r + 1.3) ** 1.5 * (1 + 0.1 * j) for r in range(5))
                                     for j, c in enumerate(COLUMNS)})

    rise = {"typ": RampEntry(1.9, 1.2e-10), "min": min_ramp, "max": RampEntry(2.1, 0.9e-10)}
    fall = {"typ": RampEntry(1.8, 1.1e-10), "min": RampEntry(1.7, 2.3e-10), "max": RampEntry(2.0, 0.8e-10)}
    return IbisModel(PAD, "Output", "full-partition", corners, {"typ": 3e-13, "min": 3.1e-13, "max": 2.9e-13},
                     [table("Pulldown", 2e-3), table("Pullup", -3e-3)], Ramp(50.0, rise, fall))


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with signoff/left-out and an empty ibis/, and the environment that signoff gives a bench."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/left-out").write_text(case("left_out_none.txt").read_text())
    (tmp_path / "ibis").mkdir()
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text(case("netlist_pad_ports_only.spi").read_text().format(pad=PAD))
    (run / "header.spice").write_text(case("header_comment_only.spice").read_text())
    env = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_IOVDD": "3.3", "SIGNOFF_TEMP": "25",
           "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_HEADER": str(run / "header.spice"),
           "SIGNOFF_DIR": str(run)}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_nothing_released_exits_non_zero_and_says_so(project, capsys):
    assert judge.main(["tables"]) == 1
    assert "no released model to judge" in capsys.readouterr().err


def test_every_model_left_out_exits_non_zero(project, capsys):
    ibis_write.write(output_model(), project / "ibis" / ibis_write.file_name(PAD), "test")
    (project / "signoff/left-out").write_text(f"{PAD} typ the typ run is out\n")
    assert judge.main(["tables"]) == 1
    assert "all left out at this corner" in capsys.readouterr().err


def test_voltage_range_other_than_signoffs_fails(project, monkeypatch, capsys):
    ibis_write.write(output_model(), project / "ibis" / ibis_write.file_name(PAD), "test")
    monkeypatch.setenv("SIGNOFF_IOVDD", "3.2")
    assert judge.main(["tables"]) == 1
    assert "[Voltage Range]" in capsys.readouterr().err


def test_temperature_range_other_than_signoffs_fails(project, monkeypatch, capsys):
    ibis_write.write(output_model(), project / "ibis" / ibis_write.file_name(PAD), "test")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert judge.main(["tables"]) == 1
    assert "[Temperature Range]" in capsys.readouterr().err


def test_na_that_left_out_does_not_list_fails_at_any_corner(project, capsys):
    # A failed min ramp gives NA in the file. Unless the pair is left out by name, the judge refuses the file
    # even at typ, where nothing else would read the min column.
    ibis_write.write(output_model(min_ramp=None), project / "ibis" / ibis_write.file_name(PAD), "test")
    assert judge.main(["tables"]) == 1
    assert "NA at min" in capsys.readouterr().err


def test_missing_signoff_variable_fails(project, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_IOVDD")
    assert judge.main(["tables"]) == 1
    assert "SIGNOFF_IOVDD" in capsys.readouterr().err


def test_unknown_bench_is_a_usage_error(capsys):
    assert judge.main(["noise"]) == 2
