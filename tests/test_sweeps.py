"""Reading ngspice output into figures."""

import pytest

from conftest import case
from koibis import build, kit, runner, sweeps, tables, variants
from koibis.model import Corner
from koibis.pads import pad

OUT16 = pad("sg13g2_IOPadOut16mA")
GRID = sweeps.iv_grid([3.0, 3.3, 3.6])
SLOW = Corner("min", "slow_1p08V_3p0V_125C", "ss", 1.08, 3.0, 125.0, 50, 50, 50, 50, 10, 90, 10, 90, 0.0, 3.3)


def result(tmp_path, name, text, outputs=("sweep.txt",)):
    folder = tmp_path / name
    folder.mkdir()
    for output in outputs:
        (folder / output).write_text(text)
    return runner.Result(runner.Run(f"{OUT16.name}/min/{name}", folder, "", outputs))


def sweep_text(skip=None):
    # Currents that differ at every point, so a row taken from the wrong voltage shows.
    voltages = sweeps.sweep_voltages(GRID, "pad", SLOW.vcc)
    return "".join(f" {v:.10e} {1e-3 * v + 1e-5 * v * v:.10e}\n" for v in voltages if skip is None or abs(v - skip) > 1e-9)


def test_parse_dc_takes_the_grid_rows(tmp_path):
    sweep = sweeps.parse_dc(result(tmp_path, "dc_low_pad", sweep_text()), "low", "pad", GRID, SLOW.vcc)
    row = tables.row_of(GRID, 6.6)
    assert len(sweep.current) == 91
    assert sweep.current[row] == pytest.approx(1e-3 * 6.6 + 1e-5 * 6.6 * 6.6, rel=1e-9)


def test_a_sweep_that_misses_a_grid_voltage_fails(tmp_path):
    with pytest.raises(runner.RunFailed, match="asked for"):
        sweeps.parse_dc(result(tmp_path, "dc_low_pad", sweep_text(skip=6.6)), "low", "pad", GRID, SLOW.vcc)


def test_a_garbled_sweep_fails(tmp_path):
    # 6.6 V is the 103rd point of the 0.1 V sweep from -3.6 V.
    text = sweep_text().replace("6.6000000000e+00", "6.6e+0O", 1)
    with pytest.raises(sweeps.MeasureError, match=":103:"):
        sweeps.parse_dc(result(tmp_path, "dc_low_pad", text), "low", "pad", GRID, SLOW.vcc)


def test_a_failed_run_gives_no_number(tmp_path):
    failed = result(tmp_path, "dc_low_pad", sweep_text())
    failed.failure = "Timestep too small"
    with pytest.raises(runner.RunFailed, match="Timestep too small"):
        sweeps.parse_dc(failed, "low", "pad", GRID, SLOW.vcc)


def test_a_min_sweep_missing_a_voltage_becomes_an_na_column(tmp_path):
    # Write every run's output by hand, with a min sweep that misses 6.6 V
    corners = kit.corners()
    data, written = {}, {}
    for column, corner in corners.items():
        folder = tmp_path / column
        folder.mkdir()
        results = []
        for run in build.plan_runs(OUT16, corner, GRID, tmp_path / "netlist.spi", tmp_path / "standin.lib", folder):
            run.folder.mkdir(parents=True)
            if "/dc_" in run.name:
                axis = run.name.rsplit("_", 1)[1]
                voltages = sweeps.sweep_voltages(GRID, axis, corner.vcc)
                skip = 6.6 if column == "min" and axis == "pad" else None
                (run.folder / "sweep.txt").write_text("".join(
                    f" {v:.10e} {2e-3 * v - 1e-4 * v * v:.10e}\n" for v in voltages if skip is None or abs(v - skip) > 1e-9))
            elif "/ramp_" in run.name or "/vt_" in run.name:
                step, stop = sweeps.transient_counts(OUT16)
                rising = run.name.endswith("rise")
                lines = []
                for k in range(int(round(stop / 1e-11)) + 1):
                    t = k * 1e-11
                    share = min(max((t - 1.5e-9) / 0.5e-9, 0.0), 1.0)
                    # Both gates, recorded by the fixture runs, swing the other way from the pad
                    gate = corner.vcc * (1 - share if rising else share)
                    lines.append(f" {t:.10e} {(0.1 + 0.6 * share) if rising else (3.2 - 0.6 * share):.10e} "
                                 f"{gate:.10e} {gate:.10e}\n")
                (run.folder / "wave.txt").write_text("".join(lines))
            else:
                value = float(f"3.{len(results)}e-13")
                written.setdefault(column, []).append(value)
                (run.folder / "ccomp.txt").write_text(f" 1.0000000000e+07 {value:.10e} 0.0000000000e+00\n")
            results.append(runner.Result(run))
        data[column] = build.read_results(OUT16, corner, GRID, results)

    # Check the failure and the NA column
    assert data["min"].sweeps[("low", "pad")] is None
    assert any("dc_low_pad" in failure for failure in data["min"].failures)
    model = variants.build_model(OUT16, variants.VARIANTS["full-partition"], GRID, data)
    pulldown = model.table("Pulldown")
    assert all(value is None for value in pulldown.columns["min"])
    assert all(value is not None for value in pulldown.columns["typ"] + pulldown.columns["max"])
    # Check C_comp, the mean of the low and high runs on Output pads
    assert len(written["typ"]) == 2 and written["typ"][0] != written["typ"][1]
    assert model.c_comp["typ"] == pytest.approx(sum(written["typ"]) / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, error", [
    ("ccomp_without_imaginary_part.txt", sweeps.MeasureError),  # an AC vector has a real and an imaginary part
    ("ccomp_nonzero_imaginary_part.txt", runner.RunFailed),
    ("ccomp_at_1mhz.txt", runner.RunFailed),  # not at 10 MHz
    ("ccomp_negative.txt", sweeps.MeasureError),
])
def test_read_ccomp_refuses(tmp_path, name, error):
    with pytest.raises(error):
        sweeps.read_ccomp(result(tmp_path, "ccomp_off", case(name).read_text(), ("ccomp.txt",)))


def gate_text(rows=5, step=1e-10):
    # Time, pad, ngate and pgate, each column its own made-up values
    return "".join(f" {k * step:.10e} {0.1 * k:.10e} {3.3 - 0.2 * k:.10e} {3.0 - 0.3 * k:.10e}\n" for k in range(rows))


def test_read_gates_takes_the_third_and_fourth_columns(tmp_path):
    fixture = result(tmp_path, "ramp_rise", gate_text(), ("wave.txt",))
    time, ngate, pgate = sweeps.read_gates(fixture, 4e-10)
    assert time.tolist() == pytest.approx([0.0, 1e-10, 2e-10, 3e-10, 4e-10], abs=1e-22)
    assert ngate.tolist() == pytest.approx([3.3, 3.1, 2.9, 2.7, 2.5], rel=1e-12)
    assert pgate.tolist() == pytest.approx([3.0, 2.7, 2.4, 2.1, 1.8], rel=1e-12)
    time, volts = sweeps.read_wave(fixture, 4e-10, 4)
    assert volts.tolist() == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4], abs=1e-12)


def test_read_gates_refuses_a_short_run_and_a_wave_without_gates(tmp_path):
    with pytest.raises(runner.RunFailed, match="before its stop"):
        sweeps.read_gates(result(tmp_path, "ramp_rise", gate_text(), ("wave.txt",)), 4.1e-10)
    pad_only = "".join(f" {k * 1e-10:.10e} {0.1 * k:.10e}\n" for k in range(5))
    with pytest.raises(sweeps.MeasureError, match="wave.txt:1: 2 columns, not 4"):
        sweeps.read_gates(result(tmp_path, "ramp_fall", pad_only, ("wave.txt",)), 4e-10)
