"""The study's choice of method."""

import pytest

from koibis import aware_bench, study

LIMITS = {"tables.current_err_pct": 2.0, "tables.ramp_err_pct": 2.0, "playback.delay_err_pct": 5.0,
          "playback.edge_err_pct": 5.0, "playback.level_err_pct": 2.0, "playback.overshoot_err_pct": 2.0,
          study.CHARGE_FIGURE: aware_bench.CHARGE_LIMIT}
PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"]


def finding(kind, variant, pad, error):
    return {"kind": kind, "pad": pad, "column": "typ", "what": "low", "error": error, "where": "", "variant": variant}


def both_pads(variant, delay):
    return [finding("delay", variant, pad, delay) for pad in PADS]


@pytest.mark.parametrize("order", ["aware first", "vt first"])
def test_a_charge_table_past_its_bound_leaves_its_pad_unmet(order):
    print("gate-aware has the smaller delays, but a charge table 10.5 % off on Out16mA")
    aware = both_pads("gate-aware", 1.0) + [finding("charge", "gate-aware", PADS[1], 10.5)]
    full_vt = both_pads("full-vt", 4.0)
    findings = aware + full_vt if order == "aware first" else full_vt + aware
    method, why = study.choose_method(findings, LIMITS, ["full-vt", "gate-aware"], PADS)
    assert method == "full-vt"
    assert "gate-aware meets every bound on sg13g2_IOPadOut4mA; its worst is charge 10.50 %" in why


def test_a_charge_table_within_its_bound_counts_as_met():
    print("just under the charge bound, gate-aware meets both pads where full-vt misses one")
    findings = both_pads("gate-aware", 1.0) + [finding("charge", "gate-aware", PADS[1], 9.9)] + \
        [finding("delay", "full-vt", PADS[0], 4.0), finding("delay", "full-vt", PADS[1], 6.0)]
    method, why = study.choose_method(findings, LIMITS, ["full-vt", "gate-aware"], PADS)
    assert method == "gate-aware"
    assert why.startswith(f"gate-aware meets every bound on {PADS[0]}, {PADS[1]}; its worst is charge 9.90 %")


def test_a_charge_figure_without_its_limit_fails():
    findings = both_pads("gate-aware", 1.0) + [finding("charge", "gate-aware", PADS[0], 1.0)]
    limits = {key: value for key, value in LIMITS.items() if key != study.CHARGE_FIGURE}
    with pytest.raises(KeyError):
        study.choose_method(findings, limits, ["gate-aware"], PADS)
