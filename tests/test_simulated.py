"""Figures held to a hand calculation or a second simulation."""

import numpy as np
import pytest

from conftest import case
from koibis import build, ibis_read, ibis_write, kit, pads, playback, runner, sweeps, tables, thresholds, variants
from koibis.model import COLUMNS

INOUT4 = pads.pad("sg13g2_IOPadInOut4mA")
OUT16 = pads.pad("sg13g2_IOPadOut16mA")


@pytest.fixture(scope="module")
def setup(kit_setup):
    return kit_setup


@pytest.fixture(scope="module")
def inout4(setup):
    """The characteriser's runs of InOut4mA at the three real corners: column -> (CornerData, results)."""
    root, corners, grid, netlist, standin = setup
    runs = {column: build.plan_runs(INOUT4, corners[column], grid, netlist, standin, root) for column in COLUMNS}
    results = runner.Pool(jobs=2, quiet=True).run([run for column in COLUMNS for run in runs[column]])
    found, start = {}, 0
    for column in COLUMNS:
        mine = results[start:start + len(runs[column])]
        start += len(runs[column])

        # Place the fine threshold sweeps by the coarse ones
        coarse = [result for result in mine if result.run.name.endswith("/thresholds_coarse")]
        folder = root / "runs" / INOUT4.name / column
        mine += runner.Pool(jobs=1, quiet=True).run(thresholds.refine_runs(INOUT4, corners[column], netlist, folder,
                                                                          coarse))
        data = build.read_results(INOUT4, corners[column], grid, mine)
        assert not data.failures, data.failures
        found[column] = (data, mine)
    return found


def model(inout4, setup, name):
    _, _, grid, _, _ = setup
    return variants.build_model(INOUT4, variants.VARIANTS[name], grid, {c: inout4[c][0] for c in COLUMNS})


def at(model, name, voltage, column="typ"):
    table = model.table(name)
    return tables.interpolate(table.voltage, table.columns[column], voltage)


def peak_to_vcc(model, name, vcc, column="typ"):
    """The table's peak |I| over table voltages 0..Vcc: the drive current, the same in every variant."""
    table = model.table(name)
    return max(abs(i) for v, i in zip(table.voltage, table.columns[column]) if -1e-9 <= v <= vcc + 1e-9)


def low_sum(model, vpad, vcc):
    # What an IBIS simulator adds in the low state: Pulldown and both clamps, the POWER Clamp at Vcc - Vpad.
    return at(model, "Pulldown", vpad) + at(model, "GND Clamp", vpad) + at(model, "POWER Clamp", vcc - vpad)


def fresh(setup, pad, column, state, voltages, name):
    root, corners, _, netlist, _ = setup
    run = sweeps.op_points_run(pad, corners[column], state, voltages, netlist, root / name, name)
    return sweeps.read_op_points(runner.execute(run), voltages)


def test_ibis_current_sign(setup, inout4):
    vcc = setup[1]["typ"].vcc
    built = model(inout4, setup, "full-partition")

    # Check the low state at -1 V, where the GND-side diode and the Pulldown both pull current out of the pad
    (low,) = fresh(setup, INOUT4, "typ", "low", [-1.0], "sign_low")
    assert low < 0
    assert at(built, "Pulldown", -1.0) < 0
    assert at(built, "GND Clamp", -1.0) < 0
    pulldown_peak = peak_to_vcc(built, "Pulldown", vcc)
    print(f"low at -1 V: fresh {low * 1e3:.4f} mA, tables {low_sum(built, -1.0, vcc) * 1e3:.4f} mA, "
          f"Pulldown peak {pulldown_peak * 1e3:.4f} mA")
    assert abs(low_sum(built, -1.0, vcc) - low) < 0.02 * pulldown_peak

    # Check the high state at 0 V (Pullup table voltage Vcc), where the current into the sourcing pad is negative
    (high,) = fresh(setup, INOUT4, "typ", "high", [0.0], "sign_high")
    assert high < 0
    assert at(built, "Pullup", vcc) < 0
    high_sum = at(built, "Pullup", vcc) + at(built, "GND Clamp", 0.0) + at(built, "POWER Clamp", vcc)
    pullup_peak = peak_to_vcc(built, "Pullup", vcc)
    print(f"high at 0 V: fresh {high * 1e3:.4f} mA, tables {high_sum * 1e3:.4f} mA")
    assert abs(high_sum - high) < 0.02 * pullup_peak


def test_ccomp_matches_charge(setup, inout4):
    root, corners, _, netlist, _ = setup
    typ = corners["typ"]
    (ccomp_result,) = [r for r in inout4["typ"][1] if r.run.name.endswith("/ccomp_off")]
    c_comp = sweeps.read_ccomp(ccomp_result)

    # Step the pad source 100 mV around Vcc/2 in 1 ns. The charge it delivers, less the DC leakage, is C dV.
    v0, v1 = typ.vcc / 2 - 0.05, typ.vcc / 2 + 0.05
    deck = case("deck_ccomp_charge.sp").read_text().format(
        pad=INOUT4.name, models="\n".join(kit.model_lines(typ.process)), temp=typ.temp, netlist=netlist,
        vdd=typ.vdd, iovdd=typ.iovdd, controls=sweeps.controls_lines(INOUT4, "off", typ.vdd), v0=v0, v1=v1,
        ports=" ".join(INOUT4.ports))
    result = runner.execute(runner.Run("ccomp_charge", root / "ccomp_charge", deck, ("charge.txt",)))

    # Integrate the current less the leakage
    data = sweeps.read_columns(result.output("charge.txt"), 2)
    time, current = data[:, 0], data[:, 1]
    before = np.mean(current[(time > 0.5e-9) & (time <= 1e-9)])
    after = np.mean(current[time >= 4.5e-9])
    leakage = np.interp(time, [1e-9, 2e-9], [before, after])
    window = time >= 1e-9
    charge = np.trapezoid(current[window] - leakage[window], time[window])
    c_charge = charge / (v1 - v0)
    print(f"C_comp {c_comp * 1e12:.4f} pF (AC), {c_charge * 1e12:.4f} pF (charge)")
    assert c_charge == pytest.approx(c_comp, rel=0.05, abs=0)


def slope_by_hand(time, volts):
    """dV/dt from the settled levels and the 20 % and 80 % times on the monotonic stretch through 50 %."""
    start, end = volts[time <= sweeps.T0][-1], volts[-1]
    swing = end - start
    sense = np.sign(swing)
    middle = int(np.argmax(sense * (volts - (start + 0.5 * swing)) >= 0))
    low = high = middle
    while low > 0 and sense * (volts[low] - volts[low - 1]) > 0:
        low -= 1
    while high < len(volts) - 1 and sense * (volts[high + 1] - volts[high]) > 0:
        high += 1
    edge_t, edge_v = time[low:high + 1], sense * volts[low:high + 1]
    levels = sense * (start + np.array([0.2, 0.8]) * swing)
    assert edge_v[0] <= levels[0] and levels[1] <= edge_v[-1], "20 % or 80 % lies off the monotonic stretch"
    t20, t80 = np.interp(levels, edge_v, edge_t)
    return 0.6 * abs(swing) / (t80 - t20)


def test_ramp_slope_by_hand(setup):
    root, corners, _, netlist, standin = setup
    _, stop = sweeps.transient_counts(OUT16)
    slopes = {}
    for edge in ("rise", "fall"):
        result = runner.execute(sweeps.ramp_run(OUT16, corners["typ"], edge, netlist, standin, root))
        time, volts = sweeps.read_wave(result, stop, 4)
        entry = sweeps.ramp_entry(time, volts)
        slopes[edge] = slope_by_hand(time, volts)
        print(f"{edge}: by hand {slopes[edge] / 1e9:.4f} V/ns, ramp_entry {entry.dv / entry.dt / 1e9:.4f} V/ns")
        assert entry.dv / entry.dt == pytest.approx(slopes[edge], rel=0.005)
    # The edges differ by far more than 5 %, so a swapped edge would show.
    assert abs(slopes["rise"] - slopes["fall"]) > 0.05 * max(slopes.values())


def test_min_column_above_vcc_matches_a_fresh_point(setup):
    root, corners, grid, netlist, _ = setup
    slow = corners["min"]
    result = runner.execute(sweeps.dc_run(OUT16, slow, "low", "pad", grid, netlist, root / "r2"))
    swept = sweeps.parse_dc(result, "low", "pad", grid, slow.vcc).current[tables.row_of(grid, 6.6)]
    (point,) = fresh(setup, OUT16, "min", "low", [6.6], "r2_op")
    print(f"Out16mA low, min, 6.6 V: sweep {swept * 1e3:.3f} mA, fresh .op {point * 1e3:.3f} mA")
    assert swept == pytest.approx(point, rel=0.001)
    # The review's figure; the 6.0 V current it found written in this row was 83.8 mA.
    assert point == pytest.approx(0.1079, rel=0.005)


def test_full_partition_above_vcc(setup, inout4):
    vcc = setup[1]["typ"].vcc

    # Build both variants and a fresh point at 6.55 V
    (point,) = fresh(setup, INOUT4, "typ", "low", [6.55], "r3_op")
    partitioned = model(inout4, setup, "full-partition")
    faq = model(inout4, setup, "faq")
    # Below Vcc the variants share the table, so the Pulldown's drive peak over 0..Vcc is the same in both.
    peak = peak_to_vcc(partitioned, "Pulldown", vcc)
    assert peak == peak_to_vcc(faq, "Pulldown", vcc)

    # Compare each low-state sum with the fresh point
    miss = {name: abs(low_sum(m, 6.55, vcc) - point) / peak * 100 for name, m in
            (("full-partition", partitioned), ("faq", faq))}
    whole = max(abs(i) for i in partitioned.table("Pulldown").columns["typ"])
    print(f"InOut4mA low, typ, 6.55 V: fresh .op {point * 1e3:.4f} mA, Pulldown peak {peak * 1e3:.4f} mA; "
          f"full-partition {low_sum(partitioned, 6.55, vcc) * 1e3:.4f} mA ({miss['full-partition']:.2f} %); "
          f"faq {low_sum(faq, 6.55, vcc) * 1e3:.4f} mA, the named miss: {miss['faq']:.1f} % "
          f"({abs(low_sum(faq, 6.55, vcc) - point) / whole * 100:.1f} % of full-partition's whole-table peak)")
    assert miss["full-partition"] < 2
    assert miss["faq"] > 2


def test_playback_c_comp_is_each_corners_own(setup, inout4, tmp_path):
    """The file's C_comp line is in value order, and the playback at max carries the fast corner's own C_comp run."""
    # Write and read back the chosen method's model
    path = tmp_path / ibis_write.file_name(INOUT4.name)
    ibis_write.write(model(inout4, setup, "full-vt"), path, "koibis test")
    back = ibis_read.read(path)

    # Hold each corner's C_comp to its own AC run, to the written precision
    own = {}
    for column in COLUMNS:
        (result,) = [r for r in inout4[column][1] if r.run.name.endswith("/ccomp_off")]
        own[column] = sweeps.read_ccomp(result)
        assert back.c_comp[column] == pytest.approx(own[column], rel=1e-6, abs=0)
    print("C_comp by corner (fF): " + ", ".join(f"{c} {own[c] * 1e15:.2f}" for c in COLUMNS))

    # Check the C_comp line: typ's own, then the smallest and the largest
    line = next(row for row in path.read_text().splitlines() if row.startswith("C_comp"))
    typ, low, high = (float(cell) for cell in line.split()[1:])
    assert (typ, low, high) == pytest.approx((own["typ"], min(own.values()), max(own.values())), rel=1e-6, abs=0)
    assert own["min"] != pytest.approx(own["max"], rel=1e-3, abs=0)

    # Check that the playback at max uses the fast corner's own value
    assert f"ccomp pad 0 {own['max']:.6e}" in playback.driver_subckt(back, "max")
