"""Study report and its histograms on a hand-made study."""

import math

import pytest

from koibis import report
from koibis import study as study_module

OUT = "sg13g2_IOPadOut16mA"
INOUT = "sg13g2_IOPadInOut4mA"
LIMITS = {"tables.current_err_pct": 2.0, "tables.ramp_err_pct": 2.0, "playback.delay_err_pct": 5.0,
          "playback.edge_err_pct": 5.0, "playback.edge_r_err_pct": 5.0, "playback.level_err_pct": 2.0,
          "playback.overshoot_err_pct": 2.0}

# Axis labels that name what each figure is divided by
X_LABELS = {"current": "current error, % of the peak of the state's main table",
            "ramp": "dV/dt error, % of the netlist's dV/dt",
            "delay": "delay error, % of the netlist's delay",
            "edge": "20-80 edge error, % of the netlist's edge",
            "edge_r": "20-80 edge error, % of the netlist's edge",
            "level": "level error, % of the swing",
            "overshoot": "overshoot error, % of the swing"}
Y_LABELS = {"current": "count of state sweeps", "ramp": "count of [Ramp] entries", "delay": "count of load edges",
            "edge": "count of load edges", "edge_r": "count of load edges", "level": "count of load edges",
            "overshoot": "count of load edges"}
LINE_WHERE = ("netlist delay 380.2 ps, 20-80 410.5 ps, overshoot 317.8 mV; "
              "model delay 379.9 ps, 20-80 409.8 ps, overshoot 318.8 mV")
UNPLAYED = ["faq", INOUT, "min", "c_5p fall", "the edge never crosses Vmeas = 1.5 V"]


def row(kind, variant, error, pad=OUT, column="typ", what="low", where="Pulldown at 4.125 V"):
    return {"kind": kind, "pad": pad, "column": column, "what": what, "error": error, "where": where,
            "variant": variant}


def study(current_rows=None) -> dict:
    """Two variants, identical on [Ramp] only, with one model not played back and one error that is inf."""
    findings = current_rows or [row("current", "faq", 0.3), row("current", "faq-corrected", 0.3),
                                row("current", "faq", 122.5, pad=INOUT, what="high"),
                                row("current", "faq-corrected", 12.2, pad=INOUT, what="high")]
    for variant in ("faq", "faq-corrected"):
        findings += [row("ramp", variant, 0.002, what="rise"), row("ramp", variant, 0.03, what="fall")]
    for variant, delay, edge in (("faq", 15.6, 4.3), ("faq-corrected", 7.2, 0.8)):
        where = "c_5p rise"
        findings += [row("delay", variant, delay, what=where), row("edge", variant, edge, what=where),
                     row("edge_r", variant, 23.9, what="r_gnd_2ron rise"), row("level", variant, 0.03, what=where),
                     row("overshoot", variant, 0.25, what="line_3ron rise", where=LINE_WHERE)]
    findings.append(row("edge_r", "faq-corrected", math.inf, what="r_gnd_8ron fall", where="no 80 % crossing"))

    # Stand in for the model not played back as the study does
    findings += study_module.unplayable_rows([UNPLAYED], {"c_5p": "lumped-c"})
    return {"command": "koibis study", "started": "2026-12-20 09:48 UTC", "ngspice": "ngspice-45",
            "pads": [OUT, INOUT], "variants": ["faq", "faq-corrected"], "method": "faq-corrected",
            "method_why": "by hand", "released": [], "failures": [], "left_out": [],
            "characterisation_core_s": {}, "playback_speed": {}, "unplayable": [UNPLAYED], "findings": findings,
            "r3_points": {}, "standin_difference": {}}


@pytest.fixture(scope="module")
def panels():
    figure = report.error_figure(study(), LIMITS, "variant")
    return {panel.kind: axis for panel, axis in zip(report.PANELS, figure.axes)}


def legend_texts(axis) -> list[str]:
    return [" ".join(text.get_text().split()) for text in axis.get_legend().get_texts()]


def test_one_panel_for_each_judged_figure(panels):
    assert list(panels) == ["current", "ramp", "delay", "edge", "edge_r", "level", "overshoot"]
    assert [panel.figure for panel in report.PANELS] == list(LIMITS)


def test_every_panel_labels_both_axes(panels):
    for kind, axis in panels.items():
        assert axis.get_xlabel() == X_LABELS[kind], kind
        assert axis.get_ylabel() == Y_LABELS[kind], kind


def test_every_limit_line_stands_at_the_limit_and_names_it(panels):
    for panel in report.PANELS:
        limit = LIMITS[panel.figure]
        lines = [line for line in panels[panel.kind].lines if "limit" in line.get_label()]
        assert len(lines) == 1, panel.kind
        assert list(lines[0].get_xdata()) == [limit, limit], panel.kind
        expected = f"stretch limit {limit:g} %, gates nothing" if panel.stretch else f"limit {limit:g} %"
        assert lines[0].get_label() == expected, panel.kind
        assert lines[0].get_label() in legend_texts(panels[panel.kind]), panel.kind


def test_the_stretch_panel_says_stretch_and_gates_nothing(panels):
    (line,) = [line for line in panels["edge_r"].lines if "limit" in line.get_label()]
    assert line.get_label() == "stretch limit 5 %, gates nothing"
    assert "stretch" in panels["edge_r"].get_title(loc="left")
    for kind in ("current", "ramp", "delay", "edge", "level", "overshoot"):
        assert "stretch" not in " ".join(legend_texts(panels[kind])) + panels[kind].get_title(loc="left"), kind


def test_identical_variants_are_drawn_once_and_named_together(panels):
    assert [patch.get_label() for patch in panels["ramp"].patches] == ["faq = faq-corrected"]
    assert "faq = faq-corrected" in legend_texts(panels["ramp"])
    assert [patch.get_label() for patch in panels["current"].patches] == ["faq", "faq-corrected"]
    assert [patch.get_label() for patch in panels["delay"].patches] == ["faq", "faq-corrected"]


def test_the_playback_panels_count_the_model_not_played_back(panels):
    # The unplayed load is a lumped C, so it has no figure on the R loads.
    for kind in ("delay", "edge", "level", "overshoot"):
        assert "faq: 1 load edge not played back (not drawn)" in legend_texts(panels[kind]), kind
    for kind in ("current", "ramp", "edge_r"):
        assert not any("played back" in text for text in legend_texts(panels[kind])), kind


def test_an_error_that_is_not_finite_is_counted(panels):
    assert "faq-corrected: 1 error not finite (not drawn)" in legend_texts(panels["edge_r"])
    assert not any("not finite" in text for kind in ("delay", "edge", "level", "overshoot")
                   for text in legend_texts(panels[kind]))


def test_the_legend_reads_at_eight_points(panels):
    for kind, axis in panels.items():
        assert all(text.get_fontsize() >= 8 for text in axis.get_legend().get_texts()), kind
        assert axis.xaxis.label.get_fontsize() >= 8 and axis.yaxis.label.get_fontsize() >= 8, kind


def test_the_pad_figure_groups_by_pad():
    figure = report.error_figure(study(), LIMITS, "pad")
    axes = dict(zip([panel.kind for panel in report.PANELS], figure.axes))
    assert [patch.get_label() for patch in axes["current"].patches] == [OUT, INOUT]
    assert f"{INOUT}: 1 load edge not played back (not drawn)" in legend_texts(axes["delay"])


def test_histograms_are_small_and_the_same_for_the_same_study(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    made = report.histograms(study(), first, LIMITS)
    report.histograms(study(), second, LIMITS)
    assert [path.name for path in made] == ["study_by_method.png", "study_by_pad.png"]
    for path in made:
        assert path.stat().st_size < 100_000, path.name
        assert path.read_bytes() == (second / path.name).read_bytes(), path.name
        assert b"Software" not in path.read_bytes(), path.name


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_render_takes_the_worst_current_in_either_order(order):
    small = row("current", "faq", 0.3, where="Pulldown at 1.125 V")
    large = row("current", "faq", 1.5, where="Pulldown at 4.125 V")
    other = row("current", "faq-corrected", 0.7)
    pair = [small, large] if order == "small first" else [large, small]
    text = report.render(study([*pair, other]), LIMITS)
    assert f"| faq | {OUT} | typ | 1.500 | low, Pulldown at 4.125 V | 0.030 | meets |" in text
    assert f"| faq-corrected | {OUT} | typ | 0.700 | low, Pulldown at 4.125 V | 0.030 | meets |" in text


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_render_takes_the_worst_charge_table_in_either_order(order):
    results = study()
    small = row("charge", "gate-aware", 1.2, what="cgq_n", where="cgq_n small")
    large = row("charge", "gate-aware", 10.5, what="cpq_p", where="cpq_p large")
    results["findings"] += [small, large] if order == "small first" else [large, small]
    text = report.render(results, LIMITS)
    assert "## Charge tables of the [External Model] (design review R21)" in text
    # Just past the study's 10 % the table misses
    assert f"| gate-aware | {OUT} | typ | 10.50 | cpq_p large | misses |" in text
    assert "cgq_n small" not in text


def test_render_leaves_out_the_charge_section_without_an_external_model():
    assert "## Charge tables" not in report.render(study(), LIMITS)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_render_takes_the_worst_playback_figure_in_either_order(order):
    results = study()
    small = row("delay", "faq-corrected", 2.0, what="c_20p fall")
    large = row("delay", "faq-corrected", 9.0, what="r_gnd_8ron rise")
    results["findings"] += [small, large] if order == "small first" else [large, small]
    text = report.render(results, LIMITS)
    assert (f"| faq-corrected | {OUT} | typ | 9.00 (r_gnd_8ron rise) | 0.80 (c_5p rise) | inf (r_gnd_8ron fall) "
            "| 0.03 (c_5p rise) | 0.25 (line_3ron rise) | misses delay |") in text
    assert (f"| faq | {INOUT} | min | inf (c_5p fall) | inf (c_5p fall) | not judged | inf (c_5p fall) "
            "| inf (c_5p fall) |") in text


def test_render_names_an_open_line_that_was_not_played_back():
    results = study()
    results["method"] = "faq"
    results["findings"].append(row("overshoot", "faq", math.inf, pad=INOUT, column="min", what="line_3ron fall",
                                   where=f"{report.NOT_PLAYED}the edge never crosses Vmeas = 1.5 V"))
    text = report.render(results, LIMITS)
    assert f"| {INOUT} | min | fall | not played back | inf |" in text


def test_unplayed_loads_miss_only_the_figures_of_their_kind():
    kinds = {"r_gnd_2ron": "r-to-ground", "c_5p": "lumped-c", "line_3ron": "open-line"}
    unplayed = [["faq", INOUT, "min", f"{load} fall", "no crossing"] for load in (*kinds, "reference")]
    rows = study_module.unplayable_rows(unplayed, kinds)
    by_load = {}
    for found in rows:
        assert math.isinf(found["error"]) and found["where"].startswith(report.NOT_PLAYED)
        by_load.setdefault(found["what"].split()[0], []).append(found["kind"])
    assert by_load == {"r_gnd_2ron": ["delay", "edge_r", "level", "overshoot"],
                       "c_5p": ["delay", "edge", "level", "overshoot"],
                       "line_3ron": ["delay", "level", "overshoot"],
                       "reference": ["delay", "edge", "level", "overshoot"]}


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_render_names_the_pads_under_the_speed_budget(order):
    """A ratio just under 10 is a miss of the playback's speed budget, and one of exactly 10 is not."""
    results = study()
    entries = [(f"{INOUT} full-vt typ", 9.99), (f"{OUT} full-vt typ", 10.0), (f"{OUT} full-vt min", 31.0)]
    if order == "fast first":
        entries.reverse()
    results["playback_speed"] = {key: {"netlist_core_s": ratio, "playback_core_s": 1.0, "ratio": ratio}
                                 for key, ratio in entries}
    text = report.render(results, LIMITS)
    assert f"is at least 9.99 ({INOUT} full-vt typ) and at most 31.00." in text
    assert f"The budget is missed on 1 of 3 pad, variant and corner triples, all on {INOUT}." in text

    # Meet the budget everywhere
    results["playback_speed"][f"{INOUT} full-vt typ"]["ratio"] = 10.0
    assert "The budget is missed" not in report.render(results, LIMITS)
