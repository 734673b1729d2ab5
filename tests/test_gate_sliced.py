"""The gate-sliced variant on the kit's Out16mA."""

import tomllib
from pathlib import Path

import pytest

from koibis import build, judge, pads, runner, slices, sweeps, variants
from koibis.model import COLUMNS

ROOT = Path(__file__).resolve().parents[1]
OUT16 = pads.pad("sg13g2_IOPadOut16mA")


def table_current_limit():
    rows = tomllib.loads((ROOT / "signoff" / "koibis.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "tables.current_err_pct")


@pytest.fixture(scope="module")
def out16(kit_setup):
    """Out16mA's gate-sliced model from the characteriser's runs at the three corners, with the committed choice."""
    root, corners, grid, netlist, standin = kit_setup
    stage = slices.stage_of(netlist.read_text(), OUT16, netlist)
    stage = (stage, slices.write_stage(stage, root / "kit"))
    runs = {column: build.plan_runs(OUT16, corners[column], grid, netlist, standin, root / "sliced", stage)
            for column in COLUMNS}
    print(f"characterise {OUT16.name} with its stage: {sum(len(found) for found in runs.values())} runs")
    results = runner.Pool(jobs=2, quiet=True).run([run for column in COLUMNS for run in runs[column]])
    data, start = {}, 0
    for column in COLUMNS:
        data[column] = build.read_results(OUT16, corners[column], grid, results[start:start + len(runs[column])],
                                          stage)
        start += len(runs[column])
        assert not data[column].failures, data[column].failures
    choice = slices.read_choices(ROOT / slices.CHOICES)[OUT16.name]
    model = variants.build_model(OUT16, variants.VARIANTS["gate-sliced"], grid, data, (), choice)
    return model, corners, netlist, root


def netlist_low(corners, netlist, root, voltages):
    run = sweeps.op_points_run(OUT16, corners["typ"], "low", voltages, netlist, root / "r10_low",
                               f"{OUT16.name}/typ/r10_low")
    (result,) = runner.Pool(jobs=1, quiet=True).run([run])
    return sweeps.read_op_points(result, voltages)


def test_r10_slices_and_stage_clamps_give_the_low_state(out16):
    model, corners, netlist, root = out16
    vcc = corners["typ"].vcc
    voltages = [6.6, -3.6]
    main, parts = judge.states_of(model)["low"]
    peak = max(abs(value) for value in main.columns["typ"])
    limit = table_current_limit()
    for voltage, netlist_current in zip(voltages, netlist_low(corners, netlist, root, voltages)):
        modelled = judge.model_current(parts, "typ", vcc, voltage)
        error = abs(modelled - netlist_current) / peak * 100
        sliced = judge.model_current([part for part in parts if part.name == "Pulldown"], "typ", vcc, voltage)
        print(f"low at {voltage} V: netlist {netlist_current * 1e3:.2f} mA, slices and clamps {modelled * 1e3:.2f} mA "
              f"({error:.3f} % of the {peak * 1e3:.1f} mA peak), slices alone {sliced * 1e3:.2f} mA")
        assert error <= limit

        # Show the failing case of R10: the slices alone lose the current that does not depend on the gates
        assert abs(sliced - netlist_current) / peak * 100 > limit


def test_slices_switch_in_gate_order_and_after_the_stimulus(out16):
    model, *_ = out16
    for own in COLUMNS:
        for tag, delays in (("pd", "rise_on"), ("pu", "fall_on")):
            # The pulldown turns off on the rising edge from its top slice down, the pullup off on the falling edge
            # from its top slice down, as the gates leave full drive.
            found = [getattr(scheduled, delays) for scheduled in model.schedule
                     if scheduled.name.split("_")[-2].startswith(tag) and scheduled.name.endswith(f"_{own}")]
            print(f"{own} {tag} {delays}: " + ", ".join(f"{value * 1e12:.0f} ps" for value in found))
            assert found and all(value >= 0 for value in found)
            assert found == sorted(found, reverse=True)


def test_each_corner_set_carries_current_in_its_own_column_alone(out16):
    model, *_ = out16
    for scheduled in model.schedule:
        own = scheduled.name.rsplit("_", 1)[1]
        assert any(scheduled.table.columns[own])
        assert not any(any(scheduled.table.columns[column]) for column in COLUMNS if column != own)


def test_c_comp_follows_its_rule_at_every_corner(out16):
    model, *_ = out16
    choice = slices.read_choices(ROOT / slices.CHOICES)[OUT16.name]
    print(f"C_comp by corner ({choice.c_comp} rule): " + ", ".join(f"{c} {model.c_comp[c] * 1e15:.1f} fF"
                                                                   for c in COLUMNS))
    assert all(model.c_comp[column] > 0 for column in COLUMNS)
    assert len({model.c_comp[column] for column in COLUMNS}) == 3
