"""OpenSTA beside the playback and the netlist."""

import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import case, replaced
from koibis import ibis_read, kit, pads, peer_compare, playback, report, runner, sweeps
from koibis.measure import MeasureError
from koibis.peer_compare import PeerError

ROOT = Path(__file__).resolve().parent.parent
OUT4 = "sg13g2_IOPadOut4mA"
TRI30 = "sg13g2_IOPadTriOut30mA"
SAMPLE_PADS, SAMPLE_LOADS, SAMPLE_TRANSITIONS = (OUT4, TRI30), (2.0, 12.0), (0.1, 1.0)
LIMITS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
          "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 10.0,
          "slew_upper_threshold_pct_rise": 90.0, "slew_lower_threshold_pct_fall": 10.0,
          "slew_upper_threshold_pct_fall": 90.0}
NS = 1e-9


def sample() -> str:
    return case("sta_transition_nokit.txt").read_text()


def read_sample(text: str, loads=SAMPLE_LOADS):
    return peer_compare.read_sta(text, SAMPLE_PADS, loads, SAMPLE_TRANSITIONS, "sample")


@pytest.fixture(scope="module")
def nokit():
    return peer_compare.read_liberty(case("peer_nokit.lib"), SAMPLE_PADS)


# Read OpenSTA's output


def test_reader_takes_every_figure():
    found = read_sample(sample())
    assert len(found) == 16
    assert found[(OUT4, 2.0, 0.1, "rise")] == peer_compare.StaFigure(1.42, 1.382222, 2.0)
    # OpenSTA adds the pad pin's own capacitance on the three-state pad, 0.3 pF rising and 0.35 pF falling
    assert found[(TRI30, 12.0, 1.0, "rise")].load == pytest.approx(12.3, abs=1e-6)
    assert found[(TRI30, 12.0, 1.0, "fall")].load == pytest.approx(12.35, abs=1e-6)


def test_sample_comes_from_the_script_as_it_is(tmp_path):
    # Run OpenSTA on the test Liberty again, so that a change to sta/transition.tcl shows here
    found, seconds = peer_compare.run_sta(case("peer_nokit.lib"), SAMPLE_PADS, SAMPLE_LOADS, SAMPLE_TRANSITIONS,
                                          tmp_path)
    print(f"OpenSTA: {len(found)} figures in {seconds:.2f} core-s")
    assert found == read_sample(sample())


def _drop_first_figure(text):
    lines = text.splitlines()
    return "\n".join(lines[:1] + lines[2:])


def _drop_and_recount(text):
    lines = _drop_first_figure(text).splitlines()
    return "\n".join(lines[:-1] + ["koibis-sta done lines=15"])


@pytest.mark.parametrize("garble, message", [
    (_drop_first_figure, "counts 16 figures and printed 15"),
    (_drop_and_recount, "no figure for 1 points"),
    (lambda text: text.replace("delay_ns=1.420000", "delay=1.420000", 1), "not a line of sta/transition.tcl"),
    (lambda text: text.replace("delay_ns=1.420000", "delay_ns=1.42O000", 1), "not a number"),
    (lambda text: text.replace("delay_ns=1.420000", "delay_ns=nan", 1), "not a positive number"),
    (lambda text: text.replace("delay_ns=1.420000", "delay_ns=0", 1), "not a positive number"),
    (lambda text: text.replace("edge=rise", "edge=up", 1), "not a line of sta/transition.tcl"),
    (lambda text: text.replace("koibis-sta liberty", "Warning 1210: line 123, missing rise_transition.\n"
                               "koibis-sta liberty", 1), "the first line"),
    (lambda text: text.replace("koibis-sta done", "Warning 1210: line 123.\nkoibis-sta done"),
     "not a line of sta/transition.tcl"),
    (lambda text: "\n".join(text.splitlines()[:-1]), "OpenSTA stopped early"),
    (lambda text: "\n".join(text.splitlines()[1:]), "the first line"),
    (lambda text: text.replace("koibis-sta done lines=16", text.splitlines()[1] + "\nkoibis-sta done lines=17"),
     "given twice"),
    (lambda text: "", "the first line"),
], ids=["missing line", "missing line recounted", "garbled line", "garbled number", "nan", "zero", "unknown edge",
        "warning first", "warning inside", "no last line", "no first line", "repeated line", "empty"])
def test_reader_refuses(garble, message):
    with pytest.raises(PeerError, match=message):
        read_sample(garble(sample()))


def test_reader_refuses_a_figure_not_asked_for():
    with pytest.raises(PeerError, match="not asked for"):
        read_sample(sample(), loads=(2.0,))


def test_run_sta_needs_sta(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PeerError, match=r"OpenSTA \(sta\) is not on PATH"):
        peer_compare.run_sta(case("peer_nokit.lib"), SAMPLE_PADS, SAMPLE_LOADS, SAMPLE_TRANSITIONS, tmp_path)


def test_run_sta_fails_on_a_missing_cell(tmp_path):
    with pytest.raises(PeerError, match="has no cell sg13g2_IOPadInOut4mA"):
        peer_compare.run_sta(case("peer_nokit.lib"), ("sg13g2_IOPadInOut4mA",), SAMPLE_LOADS, SAMPLE_TRANSITIONS,
                             tmp_path)


# Read a Liberty and interpolate its tables


def test_liberty_tables_and_thresholds(nokit):
    assert nokit.name == "nokit_peer_typ"
    assert nokit.thresholds == LIMITS
    rise = nokit.tables[OUT4]["cell_rise"]
    assert rise.transitions == (0.05, 0.2, 0.8) and rise.loads == (1.0, 4.0, 10.0)
    assert rise.values[1] == (1.25, 2.08, 3.95)

    # Put the load-first template's rows on input transition
    tri = nokit.tables[TRI30]["cell_rise"]
    assert tri.transitions == (0.05, 0.2, 0.8) and tri.loads == (1.0, 4.0, 10.0)
    assert tri.values[1][1] == 1.04 and tri.values[0][2] == 1.52 and tri.values[2][0] == 0.93


@pytest.mark.parametrize("transition, load, value", [
    (0.2, 4.0, 2.08),  # a grid point
    (0.5, 4.0, 2.34),  # off the grid in transition only, last interval
    (0.2, 7.0, 3.015),  # off the grid in load only, last interval
    (0.5, 7.0, 3.32),  # both axes, last interval: the mean of the four corners
    (0.1, 2.0, 1.42),  # both axes, first interval: 4/9 1.10 + 2/9 1.25 + 2/9 1.90 + 1/9 2.08
], ids=["grid", "transition", "load", "both last", "both first"])
def test_interpolation_by_hand(nokit, transition, load, value):
    table = nokit.tables[OUT4]["cell_rise"]
    assert peer_compare.interpolate(table, transition, load) == pytest.approx(value, abs=1e-12)
    assert not peer_compare.outside(table, transition, load)


@pytest.mark.parametrize("transition, load, value, beyond", [
    (0.8, 10.0, 4.65, False),  # the last point
    (0.8, 10.001, 4.65 + 0.001 * (4.65 - 2.60) / 6, True),  # just past the last load
    (0.8001, 10.0, 4.65 + 0.0001 * (4.65 - 3.95) / 0.6, True),  # just past the last transition
    # dx = dy = 4/3 on the last intervals: 2.08/9 - 4/9 2.60 + 16/9 4.65 - 4/9 3.95
    (1.0, 12.0, (2.08 - 4 * 2.60 + 16 * 4.65 - 4 * 3.95) / 9, True),
    # dx = -4/15 and dy = -1/6 on the first intervals
    (0.01, 0.5, (19 / 15) * (7 / 6) * 1.10 - (4 / 15) * (7 / 6) * 1.25 + (4 / 15) * (1 / 6) * 2.08
     - (19 / 15) * (1 / 6) * 1.90, True),
], ids=["last point", "past the load", "past the transition", "beyond both", "before both"])
def test_outside_the_table_extrapolates_linearly(nokit, transition, load, value, beyond):
    # Extrapolate along the end intervals, as OpenSTA does, rather than refuse: OpenSTA reads every such point
    table = nokit.tables[OUT4]["cell_rise"]
    assert peer_compare.interpolate(table, transition, load) == pytest.approx(value, abs=1e-12)
    assert peer_compare.outside(table, transition, load) is beyond


def test_openstas_figures_are_the_tables_interpolated(nokit):
    # The sample holds points off the grid, beyond it, and on the three-state pad at its own larger load
    for (pad, _, transition, edge), figure in read_sample(sample()).items():
        for table, value in ((f"cell_{edge}", figure.delay), (f"{edge}_transition", figure.transition)):
            hand = peer_compare.interpolate(nokit.tables[pad][table], transition, figure.load)
            assert abs(hand - value) <= peer_compare.SELF_CHECK_NS + peer_compare.SELF_CHECK_RELATIVE * value, \
                (pad, transition, edge, table)


@pytest.mark.parametrize("share, passes", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)],
                         ids=["just under above", "just under below", "just past above", "just past below"])
def test_self_check_bound(nokit, share, passes):
    table = nokit.tables[OUT4]["rise_transition"]
    hand = peer_compare.interpolate(table, 0.5, 7.0)
    bound = peer_compare.SELF_CHECK_NS + peer_compare.SELF_CHECK_RELATIVE * hand
    value = hand + share * bound
    if passes:
        assert peer_compare.self_check(table, 0.5, 7.0, value, "test") == pytest.approx(abs(share) * bound)
    else:
        with pytest.raises(PeerError, match="from the table it read"):
            peer_compare.self_check(table, 0.5, 7.0, value, "test")


def _garbled_liberty(tmp_path, old, new, count=1):
    return replaced(case("peer_nokit.lib"), old, new, tmp_path / "garbled.lib", count)


def _line_of(path, marker) -> int:
    """The line of the first text marker in path, or the line that many after it for (marker, offset)."""
    marker, offset = marker if isinstance(marker, tuple) else (marker, 0)
    return offset + next(number for number, line in enumerate(path.read_text().splitlines(), 1) if marker in line)


LAST_BRACE = "    }\n  }\n}\n"


@pytest.mark.parametrize("old, new, marker, message", [
    ("time_unit : \"1ns\";", "time_unit : \"1us\";", None, "time_unit '1us'"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", None, "capacitive_load_unit '1nf'"),
    ("output_threshold_pct_rise : 50;", "", "library (", "holds 0 output_threshold_pct_rise attributes"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 50", "input_threshold_pct_fall",
     "input_threshold_pct_fall is not ended by ';'"),
    ('"1.25, 2.08, 3.95"', '"1.25, 2.08"', ("cell_rise (transition_first)", 1), r"3 rows of \[2, 3\] values"),
    ('"1.25, 2.08, 3.95"', '"1.25, 2.O8, 3.95"', "2.O8", "values holds '2.O8', not a number"),
    ('"1.25, 2.08, 3.95"', '"1.25, 2.08, 3.95', "1.25, 2.08", "cannot read"),
    ("fall_transition (transition_first) {\n          values ( \\\n            \"0.85",
     "fall_slew (transition_first) {\n          values ( \\\n            \"0.85", "timing ()",
     "0 fall_transition tables"),
    ("cell_fall (transition_first) {\n          index_1", "cell_fall (nokit_template) {\n          index_1",
     "nokit_template", "names the template 'nokit_template', which the library lacks"),
    ('    index_1 ("0.05, 0.2, 0.8");\n    index_2 ("1, 4, 10");\n  }\n  lu_table_template (load_first)',
     '    index_2 ("1, 4, 10");\n  }\n  lu_table_template (load_first)', "cell_rise (transition_first)",
     "cell_rise has no index_1, and its template transition_first gives none"),
    ('index_1 ("0.05, 0.2, 0.8");', 'index_1 ("0.2, 0.05, 0.8");', "0.2, 0.05", "not two or more rising values"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : output_net_length;",
     "lu_table_template (transition_first)", "runs on"),
    ('related_pin : "c2p";', 'related_pin : "c2p_en";', "pin (pad)", "0 combinational arcs from c2p"),
    ("library (nokit_peer_typ) {", "library (nokit_peer_typ)", "delay_model",
     "expected ';' or '{' after library"),
    (LAST_BRACE, "    }\n  }\n", "library (", "the group opened here is not closed"),
    (LAST_BRACE, LAST_BRACE + "} /* nokit stray brace */\n", "nokit stray brace", "'}' closes no group"),
    (LAST_BRACE, LAST_BRACE + "cell (nokit_stray) {\n}\n", "nokit_stray", r"cell \(nokit_stray\) lies at the top"),
    (LAST_BRACE, LAST_BRACE + "nokit_stray : 1;\n", "nokit_stray", "nokit_stray lies outside every group"),
], ids=["time unit", "load unit", "missing threshold", "missing semicolon", "short row", "garbled value",
        "open string", "missing table", "missing template", "missing index", "falling index", "wrong variable",
        "no c2p arc", "no brace", "unclosed group", "closing brace too many", "group after the library",
        "attribute after the library"])
def test_liberty_reader_refuses(tmp_path, old, new, marker, message):
    path = _garbled_liberty(tmp_path, old, new)
    with pytest.raises(PeerError, match=message) as error:
        peer_compare.read_liberty(path, SAMPLE_PADS)
    print(error.value)
    where = f"{path}:" if marker is None else f"{path}:{_line_of(path, marker)}:"
    assert str(error.value).startswith(where)


def test_liberty_reader_refuses_a_missing_file_and_cell(tmp_path):
    with pytest.raises(PeerError, match="is missing"):
        peer_compare.read_liberty(tmp_path / "none.lib", SAMPLE_PADS)
    with pytest.raises(PeerError, match="0 cells named sg13g2_IOPadInOut30mA"):
        peer_compare.read_liberty(case("peer_nokit.lib"), ("sg13g2_IOPadInOut30mA",))


def test_liberty_reader_refuses_derated_slews(tmp_path):
    path = _garbled_liberty(tmp_path, "delay_model : table_lookup;",
                            "delay_model : table_lookup;\n  slew_derate_from_library : 0.8;")
    with pytest.raises(PeerError, match="slew_derate_from_library is 0.8"):
        peer_compare.read_liberty(path, SAMPLE_PADS)



def test_liberty_reader_takes_crlf_line_ends(tmp_path, nokit):
    path = tmp_path / "crlf.lib"
    path.write_bytes(case("peer_nokit.lib").read_bytes().replace(b"\n", b"\r\n"))
    found = peer_compare.read_liberty(path, SAMPLE_PADS)
    assert found.tables == nokit.tables and found.thresholds == nokit.thresholds


# Give the median against the kit's tables


# The kit's table of this test, each table name scaled apart so that a table read in place of another shows. At
# transition 0.3 ns, midway between the rows, it gives 1.15, 1.8, 2.5 and 3.2 ns at 1, 4, 7 and 10 pF.
KIT_ROWS = ((1.0, 1.6, 2.9), (1.3, 2.0, 3.5))
KIT_SCALES = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}
KIT_AT = {1.0: 1.15, 4.0: 1.8, 7.0: 2.5, 10.0: 3.2}
JUST_PAST = 10.001  # pF, just past the kit's last load


def kit_liberty() -> peer_compare.Liberty:
    tables = {name: peer_compare.Table((0.1, 0.5), (1.0, 4.0, 10.0),
                                       tuple(tuple(value * scale for value in row) for row in KIT_ROWS))
              for name, scale in KIT_SCALES.items()}
    return peer_compare.Liberty(Path("nokit_kit.lib"), "nokit_kit", LIMITS, {OUT4: tables})


def own_liberty(points) -> peer_compare.Liberty:
    """A written library of one row at 0.3 ns a table, from (table, load pF, error %) in the order kit_median visits
    them; a load past the kit's gets a value far off, which must not be compared."""
    loads = {name: [] for name in KIT_SCALES}
    values = {name: [] for name in KIT_SCALES}
    for name, load, error in points:
        kit_value = KIT_AT.get(load, 100.0) * KIT_SCALES[name]
        loads[name].append(load)
        values[name].append(kit_value * (1 + error / 100))
    tables = {name: peer_compare.Table((0.3,), tuple(loads[name]), (tuple(values[name]),)) for name in KIT_SCALES}
    return peer_compare.Liberty(Path("nokit_own.lib"), "nokit_own", LIMITS, {OUT4: tables})


def placed(errors, names_and_loads):
    """The points with their errors, the error of a point past the kit's loads being a filler of 0."""
    assert len(errors) == len(names_and_loads)
    assert all(error == 0.0 for (_, load), error in zip(names_and_loads, errors) if load == JUST_PAST)
    return [(name, load, error) for (name, load), error in zip(names_and_loads, errors)]


# Five compared points over the four tables, the last load of the kit included, and one point just past it
ODD_POINTS = (("cell_rise", 1.0), ("cell_rise", 4.0), ("cell_fall", 7.0), ("rise_transition", 10.0),
              ("fall_transition", 4.0), ("fall_transition", JUST_PAST))
# Four compared points, one a table, and one just past the kit's last load
EVEN_POINTS = (("cell_rise", 7.0), ("cell_fall", 1.0), ("rise_transition", 4.0), ("rise_transition", JUST_PAST),
               ("fall_transition", 10.0))


@pytest.mark.parametrize("errors, points, median, worst", [
    # |errors| 1, 2, 3, 4 and 5: the median is the third, the worst the negative one
    ((3.0, -1.0, 2.0, -5.0, 4.0, 0.0), ODD_POINTS, 3.0, 5.0),
    ((4.0, -5.0, 2.0, -1.0, 3.0, 0.0), ODD_POINTS, 3.0, 5.0),
    ((-3.0, 1.0, -2.0, 5.0, -4.0, 0.0), ODD_POINTS, 3.0, 5.0),
    ((5.0, -4.0, -3.0, 2.0, -1.0, 0.0), ODD_POINTS, 3.0, 5.0),
    # |errors| 1, 2, 6 and 9: the median is the mean of 2 and 6, not either of them
    ((2.0, -9.0, 1.0, 0.0, 6.0), EVEN_POINTS, 4.0, 9.0),
    ((6.0, 1.0, 2.0, 0.0, -9.0), EVEN_POINTS, 4.0, 9.0),
    ((-2.0, 9.0, -1.0, 0.0, -6.0), EVEN_POINTS, 4.0, 9.0),
    ((9.0, -6.0, -2.0, 0.0, 1.0), EVEN_POINTS, 4.0, 9.0),
], ids=["odd, worst fourth negative", "odd, worst second negative", "odd, worst fourth positive",
        "odd, worst first positive", "even, worst second negative", "even, worst last negative",
        "even, worst second positive", "even, worst first positive"])
def test_kit_median_of_odd_and_even_counts(errors, points, median, worst):
    found = peer_compare.kit_median(own_liberty(placed(errors, points)), kit_liberty())
    print(found)
    assert found["median_pct"] == pytest.approx(median, abs=1e-9)
    assert found["worst_pct"] == pytest.approx(worst, abs=1e-9)
    assert (found["points"], found["outside"]) == (len(errors) - 1, 1)


def test_kit_median_compares_off_the_kit_grid_in_both_axes():
    # At 0.2 ns and 7 pF the kit gives 3/4 x 2.25 + 1/4 x 2.75 = 2.375 ns times each table's scale, so cell_fall's
    # 4.75 ns, and 5 ns lies 5.263 % above it. The other tables lie 1, 2 and 3 % above theirs.
    values = {"cell_rise": 2.375 * 1.01, "cell_fall": 5.0, "rise_transition": 3 * 2.375 * 1.02,
              "fall_transition": 4 * 2.375 * 1.03}
    own = peer_compare.Liberty(Path("nokit_own.lib"), "nokit_own", LIMITS, {OUT4: {
        name: peer_compare.Table((0.2,), (7.0,), ((value,),)) for name, value in values.items()}})
    found = peer_compare.kit_median(own, kit_liberty())
    print(found)
    assert found["worst_pct"] == pytest.approx((5.0 / 4.75 - 1) * 100, abs=1e-9)
    assert found["median_pct"] == pytest.approx(2.5, abs=1e-9)
    assert (found["points"], found["outside"]) == (4, 0)


def test_kit_median_needs_a_point_inside_the_kit_tables():
    points = [(name, JUST_PAST, 0.0) for name in KIT_SCALES]
    with pytest.raises(PeerError, match="nokit_own.lib: no grid point lies inside the kit's tables"):
        peer_compare.kit_median(own_liberty(points), kit_liberty())


# Measure edges drawn by hand


def drawn(points, stop=12 * NS):
    time = np.arange(round(stop / 1e-12) + 1) * 1e-12
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_input_ramp_spans_the_rails():
    assert peer_compare.input_ramp(0.1 * NS, LIMITS, "rise") == pytest.approx(0.125 * NS)
    limits = dict(LIMITS, slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0)
    assert peer_compare.input_ramp(0.3 * NS, limits, "fall") == pytest.approx(0.5 * NS)


def test_edge_figures_by_hand():
    # 0 to 3.3 V from 2 to 4 ns: 10 % at 2.2 ns, 50 % at 3 ns, 90 % at 3.8 ns
    time, volts = drawn([(0, 0.0), (2 * NS, 0.0), (4 * NS, 3.3), (12 * NS, 3.3)])
    delay, transition = peer_compare.edge_figures(time, volts, 1.05 * NS, 3.3, LIMITS, "rise", 1 * NS)
    assert delay == pytest.approx(1.95 * NS, rel=1e-9) and transition == pytest.approx(1.6 * NS, rel=1e-9)

    # Falling, with 20-80 thresholds and a 40 % output threshold: 80 % at 2.4, 40 % at 3.2, 20 % at 3.6 ns
    limits = dict(LIMITS, slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                  output_threshold_pct_fall=40.0)
    delay, transition = peer_compare.edge_figures(time, 3.3 - volts, 1.05 * NS, 3.3, limits, "fall", 1 * NS)
    assert delay == pytest.approx(2.15 * NS, rel=1e-9) and transition == pytest.approx(1.2 * NS, rel=1e-9)


def test_edge_figures_refuse_an_edge_short_of_the_upper_threshold():
    # Settled at 2.9 V, under 90 % of 3.3 V
    time, volts = drawn([(0, 0.0), (2 * NS, 0.0), (4 * NS, 2.9), (12 * NS, 2.9)])
    with pytest.raises(MeasureError, match="never crosses 2.97"):
        peer_compare.edge_figures(time, volts, 1.05 * NS, 3.3, LIMITS, "rise", 1 * NS)


def test_edge_figures_refuse_an_unsettled_edge():
    time, volts = drawn([(0, 0.0), (2 * NS, 0.0), (12 * NS, 3.3)])
    with pytest.raises(MeasureError, match="has not settled"):
        peer_compare.edge_figures(time, volts, 1.05 * NS, 3.3, LIMITS, "rise", 1 * NS)


def test_played_delay_is_left_out_where_it_is_not_liberty_delay():
    ramp_only = SimpleNamespace(variant="faq", external=None, waveforms=[], schedule=[])
    aware = SimpleNamespace(variant="gate-aware", external=object(), waveforms=[], schedule=[])
    assert "flight times only" in peer_compare.delay_blank_reason(ramp_only, LIMITS)
    assert peer_compare.delay_blank_reason(aware, LIMITS) is None
    shifted = dict(LIMITS, input_threshold_pct_fall=40.0)
    assert "input threshold (fall) is 40 %" in peer_compare.delay_blank_reason(aware, shifted)


def test_lumped_loads_must_be_on_the_peers_axis(monkeypatch):
    assert peer_compare.lumped_loads(ROOT) == [5e-12, 20e-12]
    monkeypatch.setattr(peer_compare, "peer_loads", lambda: [1e-12, 5e-12])
    with pytest.raises(PeerError, match="20 pF is not on the peer's load axis"):
        peer_compare.lumped_loads(ROOT)


# Write the report section


def results(**changes) -> dict:
    row = {"pad": OUT4, "column": "typ", "load_pf": 20.0, "transition_ns": 0.1, "edge": "rise",
           "sta_delay_ns": 9.7303, "sta_transition_ns": 18.1793, "sta_load_pf": 20.0, "playback_delay_ns": 9.5372,
           "playback_transition_ns": 18.0551, "netlist_delay_ns": 9.5331, "netlist_transition_ns": 17.9961,
           "kit_delay_ns": 9.8011, "kit_transition_ns": 18.2012, "kit_outside": True}
    found = {"started": "2026-12-21 01:00 UTC", "command": "koibis compare --jobs 1",
             "ngspice": "ngspice-45", "sta": "OpenSTA 3.1.0", "liberty_source": "written",
             "liberty": {"typ": "liberty/sg13g2_io_peer_typ_1p2V_3p3V_25C.lib"},
             "kit_liberty": {"typ": "nokit.lib"}, "kit_load_axis_pf": {"typ": {OUT4: [1.0, 10.0]}},
             "method": "gate-aware", "stimulus_ns": 0.1, "stimulus_slew_ns": 0.08, "thresholds": LIMITS,
             "pads": [OUT4], "columns": ["typ"], "left_out": {}, "delay_blank": {}, "self_check_worst_ns": 3.5e-6,
             "kit_median": {"typ": {"median_pct": 7.1373, "worst_pct": 14.0023, "points": 80, "outside": 40}},
             "runs": 14, "failed": 0, "ngspice_core_s": 14.0, "ngspice_wall_s": 14.0, "jobs": 1, "sta_core_s": 0.1,
             "wall_s": 15.0, "rows": [row, dict(row, edge="fall", sta_load_pf=20.35, playback_delay_ns=None)]}
    found.update(changes)
    return found


def write(tmp_path, found) -> Path:
    path = tmp_path / report.PEER_COMPARE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(found))
    return tmp_path


def test_section_says_when_the_comparison_was_not_run(tmp_path):
    lines = report.peer_section(tmp_path)
    assert [line for line in lines if line] == [
        f"The OpenSTA comparison was not run: {tmp_path / report.PEER_COMPARE} is missing "
        "(koibis compare)."]


def test_section_sets_the_columns_side_by_side(tmp_path):
    text = "\n".join(report.peer_section(write(tmp_path, results(delay_blank={f"{OUT4} typ": "no delay of its own"}))))
    print(text)
    assert "### sg13g2_IOPadOut4mA at typ" in text
    assert "| 20 | 0.1 | rise | 9.730 | 9.537 | 9.533 | 9.801* | 18.179 | 18.055 | 17.996 | 18.201* |" in text
    assert "| 20 | 0.1 | fall | 9.730 |  | 9.533 | 9.801* |" in text
    assert "beyond the kit table's last load of 10 pF" in text
    assert "0.0000 pF (rise) and 0.3500 pF (fall) more" in text
    assert "The playback's delay is empty, because no delay of its own." in text
    assert "Made by `koibis compare --jobs 1` started 2026-12-21 01:00 UTC" in text
    assert "| typ | 7.14 | 14.00 | 80 | 40 |" in text
    assert "not a figure of the peer" not in text


def test_section_names_the_stand_in_and_a_left_out_pad(tmp_path):
    text = "\n".join(report.peer_section(write(tmp_path, results(liberty_source="stand-in",
                                                                  left_out={f"{OUT4} typ": "a reason"}))))
    assert "not a figure of the peer" in text
    assert f"The playback is empty: {OUT4} at typ is left out of the release (a reason)." in text


# Hold the netlist and playback columns to a direct deck


def direct(corner, pad, netlist, standin, edge, transition, folder):
    """A deck of this test's own: c2p ramped across its rails, the pad into 5 pF, every time read by .meas."""
    rising = edge == "rise"
    ramp = transition / 0.8
    deck = case("deck_peer_slew.sp").read_text().format(
        pad=pad.name, edge=edge, load_pf=5, v0=0 if rising else corner.vdd, v1=corner.vdd if rising else 0,
        ramp_ns=ramp / NS, standin=standin, models="\n".join(kit.model_lines(corner.process)), temp=corner.temp,
        netlist=netlist, vdd=corner.vdd, iovdd=corner.iovdd, end_ns=1 + ramp / NS, ports=" ".join(pad.ports),
        input_level=corner.vdd / 2, output_level=corner.vcc / 2, sense=edge,
        first_level=(0.1 if rising else 0.9) * corner.vcc, second_level=(0.9 if rising else 0.1) * corner.vcc)
    return runner.Run(f"direct_{edge}", folder, deck, (), runner.STANDIN_NAMES)


def measured(result) -> dict[str, float]:
    found = dict(re.findall(r"(?m)^(t_\w+)\s*=\s*([-+0-9.eE]+)", result.log))
    assert set(found) == {"t_input", "t_output", "t_first", "t_second"}, result.log[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_transition_matches_a_direct_deck(kit_setup, tmp_path):
    root, corners, _, netlist, standin = kit_setup
    typ, pad = corners["typ"], pads.pad(OUT4)
    limits = {name: getattr(typ, name) for name in peer_compare.THRESHOLDS}
    load = playback.Load("c_5p", "lumped-c", c=5e-12)
    models = "\n".join([*kit.model_lines(typ.process), f".temp {typ.temp:g}"])
    step_stop = (10e-12, 30e-9)
    model = ibis_read.read(ROOT / "ibis" / "sg13g2_iopadout4ma.ibs")
    transition = 0.1 * NS

    # Run the comparison's own netlist and playback decks and the direct deck, both edges
    runs = []
    for edge in ("rise", "fall"):
        runs.append(peer_compare.netlist_run(pad, typ, load, edge, transition, limits, netlist, standin, models,
                                             pad.ports, tmp_path / f"netlist_{edge}", f"netlist_{edge}", step_stop))
        runs.append(playback.model_run(model, "typ", load, edge, tmp_path / f"playback_{edge}", f"playback_{edge}",
                                       step_stop))
        runs.append(direct(typ, pad, netlist, standin, edge, transition, tmp_path / f"direct_{edge}"))
    results_by_name = {result.run.name: result for result in runner.Pool(jobs=1).run(runs, "peer_compare test")}
    assert all(result.ok for result in results_by_name.values()), [r.failure for r in results_by_name.values()]

    # Compare each edge's delay and 10-90 transition
    found = {}
    for edge in ("rise", "fall"):
        times = measured(results_by_name[f"direct_{edge}"])
        want = (times["t_output"] - times["t_input"], times["t_second"] - times["t_first"])
        own = peer_compare.netlist_figures(results_by_name[f"netlist_{edge}"], step_stop[1], typ, transition, limits,
                                           edge)
        time_axis, volts = sweeps.read_wave(results_by_name[f"playback_{edge}"], step_stop[1])
        played = peer_compare.edge_figures(time_axis, volts, playback.STIMULUS, typ.vcc, limits, edge, 1 * NS)
        print(f"{edge}: direct delay {want[0] / NS:.4f} ns, 10-90 {want[1] / NS:.4f} ns; netlist column "
              f"{own[0] / NS:.4f}, {own[1] / NS:.4f} ns; playback {played[0] / NS:.4f}, {played[1] / NS:.4f} ns")
        assert own[0] == pytest.approx(want[0], rel=0.005) and own[1] == pytest.approx(want[1], rel=0.005)
        assert played[1] == pytest.approx(want[1], rel=0.02)
        if peer_compare.delay_blank_reason(model, limits) is None:
            assert played[0] == pytest.approx(want[0], rel=0.02)
        found[edge] = want

    # Check that a swapped edge would show: rise and fall differ by more than the tolerance
    assert abs(found["rise"][1] - found["fall"][1]) > 0.04 * found["rise"][1]
