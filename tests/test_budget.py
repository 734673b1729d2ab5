"""Error budget on hand-made edges."""

import math
import re
from pathlib import Path

import pytest

from koibis import budget, judge, playback, slices
from koibis.measure import Edge
from koibis.pads import STUDY_PADS
from koibis.playback import Load
from koibis.slices import SliceChoice

LOADS_FILE = Path(__file__).resolve().parents[1] / playback.LOADS
PS = 1e-12
R_ON = 116.7
WRAP = 100  # widest deck line that runner.wrap leaves
EDGES = ("rise", "fall")
TERMINALS = ("gnd", "vcc")


def edge(delay_ps, t20_80_ps):
    return Edge(0.0, 3.3, delay_ps * PS, t20_80_ps * PS, 0.0)


# Pick the training loads and driver pads

def test_training_loads_by_name_kind_and_value():
    print(f"training loads at r_on = {R_ON} ohm")
    found = budget.training_loads(R_ON)
    wanted = [("train_r_gnd_3ron", "r-to-ground", 3 * R_ON, None), ("train_r_gnd_5ron", "r-to-ground", 5 * R_ON, None),
              ("train_r_gnd_12ron", "r-to-ground", 12 * R_ON, None),
              ("train_r_vcc_3ron", "r-to-supply", 3 * R_ON, None), ("train_r_vcc_5ron", "r-to-supply", 5 * R_ON, None),
              ("train_r_vcc_12ron", "r-to-supply", 12 * R_ON, None),
              ("train_c_2p", "lumped-c", None, 2e-12), ("train_c_10p", "lumped-c", None, 10e-12),
              ("train_rc_47_5p", "series-rc", 47.0, 5e-12)]
    assert [(load.name, load.kind) for load in found] == [(name, kind) for name, kind, _, _ in wanted]
    for load, (name, _, r, c) in zip(found, wanted):
        print(f"  {name}: r = {load.r}, c = {load.c}")
        assert load.r == (None if r is None else pytest.approx(r, rel=1e-12))
        assert load.c == (None if c is None else pytest.approx(c, rel=1e-12))
        assert load.td is None and load.source_r is None and load.edge is None


def test_training_loads_are_not_locked_loads():
    print(f"no training load equals a locked load of {playback.LOADS} in kind and value")
    locked = playback.driver_loads(playback.read_loads(LOADS_FILE), R_ON)
    assert {load.kind for load in locked} == {"r-to-ground", "r-to-supply", "lumped-c", "series-rc"}

    def same(first, second):
        return all((a is None and b is None) or (a is not None and b is not None and math.isclose(a, b, rel_tol=1e-9))
                   for a, b in ((first.r, second.r), (first.c, second.c)))

    for load in budget.training_loads(R_ON):
        twins = [other.name for other in locked if other.kind == load.kind and same(load, other)]
        print(f"  {load.name}: {'equals ' + ', '.join(twins) if twins else 'unseen'}")
        assert not twins


def test_driver_pads_drop_the_input_pad():
    print("driver pads of the study pads, in order")
    assert budget.driver_pads(STUDY_PADS) == ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut30mA",
                                              "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA"]
    print("the order given is kept")
    assert budget.driver_pads(["sg13g2_IOPadInOut30mA", "sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]) == [
        "sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut4mA"]
    print("an unknown pad fails")
    with pytest.raises(ValueError, match="sg13g2_IOPadOut8mA"):
        budget.driver_pads(["sg13g2_IOPadOut8mA"])


# Force the gates

def pwl_sources(text):
    """{source line head: [numbers]} of the pwl sources in a deck fragment, continuation lines joined."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.fullmatch(r"(v\w+ \w+ 0) pwl\(([^()]*)\)", line)
        assert match, f"not a pwl source: {line[:60]!r}"
        found[match.group(1)] = [float(word) for word in match.group(2).split()]
    return found


def test_forced_gates_hold_every_point_in_order():
    print("forced ngate and pgate of 40 points, wrapped")
    time_points = [k * 25e-12 for k in range(40)]
    ngate = [3.3 * (1 - k / 39) + 1e-4 * k for k in range(40)]
    pgate = [3.3 * k / 39 - 2e-4 * k for k in range(40)]
    text = budget.forced_gates((time_points, ngate, pgate))
    lines = text.splitlines()
    print(f"  {len(lines)} lines, widest {max(len(line) for line in lines)}")
    assert len(lines) > 2
    assert lines[0].startswith("vngate ngate 0 pwl(")
    assert all(len(line) <= WRAP for line in lines)
    assert all(line.startswith(("vngate ", "vpgate ", "+ ")) for line in lines)
    heads = [k for k, line in enumerate(lines) if not line.startswith("+ ")]
    assert [lines[k].split()[0] for k in heads] == ["vngate", "vpgate"]

    sources = pwl_sources(text)
    assert list(sources) == ["vngate ngate 0", "vpgate pgate 0"]
    for head, wave in (("vngate ngate 0", ngate), ("vpgate pgate 0", pgate)):
        numbers = sources[head]
        assert numbers[0::2] == pytest.approx(time_points, rel=1e-6, abs=1e-18)
        assert numbers[1::2] == pytest.approx(wave, rel=1e-6, abs=1e-9)


def test_forced_gates_short_line_stays_whole():
    print("a three-point wave stays on one line per gate")
    text = budget.forced_gates(([0.0, 1e-9, 2e-9], [3.3, 3.3, 0.0], [3.3, 0.0, 0.0]))
    assert text.splitlines() == ["vngate ngate 0 pwl(0.000000e+00 3.300000e+00 1.000000e-09 3.300000e+00 "
                                 "2.000000e-09 0.000000e+00)",
                                 "vpgate pgate 0 pwl(0.000000e+00 3.300000e+00 1.000000e-09 0.000000e+00 "
                                 "2.000000e-09 0.000000e+00)"]


def test_forced_gates_refuse_a_wave_shorter_than_its_time():
    print("a gate wave one point short of its time axis must fail, not drop the last point")
    with pytest.raises((ValueError, IndexError)):
        budget.forced_gates(([0.0, 1e-9, 2e-9], [3.3, 3.3], [3.3, 0.0, 0.0]))


# Time the flight error

def three_sources(netlist, netlist_ref, played, played_ref):
    return {("c_5p", "rise", "netlist"): netlist, ("reference", "rise", "netlist"): netlist_ref,
            ("c_5p", "rise", "model"): played, ("reference", "rise", "model"): played_ref}


def test_flight_error_by_hand():
    # Flight of the netlist 1000 - 800 = 200 ps, of the model 1030 - 805 = 225 ps: 25 ps of 1000 ps.
    # 20-80 times 400 ps and 430 ps: 30 ps of 400 ps. The references' 20-80 times take no part.
    print("flight error: netlist 1000/800 ps, model 1030/805 ps")
    edges = three_sources(edge(1000, 400), edge(800, 90), edge(1030, 430), edge(805, 900))
    delay, edge_error = budget.flight_error(edges, "c_5p", "rise", "model")
    print(f"  delay {delay:.4f} %, 20-80 {edge_error:.4f} %")
    assert delay == pytest.approx(2.5, rel=1e-9)
    assert edge_error == pytest.approx(7.5, rel=1e-9)

    print("the model early by as much gives the same error")
    edges = three_sources(edge(1000, 400), edge(800, 90), edge(975, 370), edge(800, 900))
    assert budget.flight_error(edges, "c_5p", "rise", "model") == pytest.approx((2.5, 7.5), rel=1e-9)


def test_flight_error_takes_its_own_reference():
    # The references of the hand case swapped: |(1030 - 800) - (1000 - 805)| / 1000 = 3.5 %, where taking the other
    # source's reference would give 2.5 %.
    print("each source is timed from its own reference: netlist 1000/805 ps, model 1030/800 ps")
    edges = three_sources(edge(1000, 400), edge(805, 400), edge(1030, 400), edge(800, 400))
    delay, _ = budget.flight_error(edges, "c_5p", "rise", "model")
    assert delay == pytest.approx(3.5, rel=1e-9)


def test_flight_error_floor_of_the_divisor():
    floor_ps = playback.DELAY_FLOOR / PS
    print(f"a netlist delay under {floor_ps:g} ps divides by the floor, one just over it by itself")
    edges = three_sources(edge(floor_ps - 1, floor_ps - 1), edge(0, 10), edge(floor_ps + 1, floor_ps + 1),
                          edge(0, 10))
    assert budget.flight_error(edges, "c_5p", "rise", "model") == pytest.approx((5.0, 5.0), rel=1e-9)
    edges = three_sources(edge(floor_ps + 1, floor_ps + 1), edge(0, 10), edge(floor_ps + 3, floor_ps + 3),
                          edge(0, 10))
    want = 200 / (floor_ps + 1)
    assert budget.flight_error(edges, "c_5p", "rise", "model") == pytest.approx((want, want), rel=1e-9)


def test_flight_error_missing_edge_fails():
    print("a source with no reference edge fails")
    edges = three_sources(edge(1000, 400), edge(800, 90), edge(1030, 430), edge(805, 900))
    del edges[("reference", "rise", "model")]
    with pytest.raises(KeyError):
        budget.flight_error(edges, "c_5p", "rise", "model")


# Choose the slices

REFERENCE = Load("reference", "reference", r=50.0)
TRAIN_R = Load("train_r_gnd_3ron", "r-to-ground", r=3 * R_ON)
TRAIN_C = Load("train_c_2p", "lumped-c", c=2e-12)
LOADS = [REFERENCE, TRAIN_R, TRAIN_C]
NET_DELAY, NET_REF, NET_EDGE = 1000.0, 800.0, 400.0
BACKGROUND = (5.0, 5.0)  # delay %, 20-80 % of every model not set otherwise


def model_keys():
    return [(count, rule, terminal) for count in slices.SLICE_COUNTS for rule in slices.C_COMP_RULES
            for terminal in TERMINALS]


def training_edges(errors):
    """Edges of the netlist and of every model, with errors {(key, load, edge): (delay %, 20-80 %)}.

    A model's error is laid on its delay (late) and its 20-80 time (slow) against the netlist's 1000 ps and 400 ps
    into the load, its reference delay being the netlist's."""
    edges = {}
    for load in LOADS:
        for side in EDGES:
            delay = NET_REF if load is REFERENCE else NET_DELAY
            edges[(load.name, side, "netlist")] = edge(delay, NET_EDGE)
            for key in model_keys():
                if load is REFERENCE:
                    edges[(load.name, side, key)] = edge(NET_REF, NET_EDGE)
                    continue
                delay_pct, edge_pct = errors.get((key, load.name, side), BACKGROUND)
                edges[(load.name, side, key)] = edge(NET_DELAY * (1 + delay_pct / 100), NET_EDGE * (1 + edge_pct / 100))
    return edges


def everywhere(key, delay_pct, edge_pct=1.0, edges=EDGES, loads=(TRAIN_R, TRAIN_C)):
    return {(key, load.name, side): (delay_pct, edge_pct) for load in loads for side in edges}


def both_terminals(count, rule, delay_pct, edge_pct=1.0):
    return everywhere((count, rule, "gnd"), delay_pct, edge_pct) | everywhere((count, rule, "vcc"), delay_pct, edge_pct)


def chosen(errors):
    choice, scores = budget.choose(training_edges(errors), LOADS)
    print(f"  chose {choice.slices} slices, {choice.rise}/{choice.fall}, {choice.c_comp}")
    return choice, scores


def test_choose_least_worst_delay_in_both_orders():
    print("the candidate with the least worst delay error wins, either way round")
    choice, _ = chosen(both_terminals(5, "pad", 1.0) | both_terminals(10, "stage", 2.0))
    assert (choice.slices, choice.c_comp) == (5, "pad")
    choice, _ = chosen(both_terminals(5, "pad", 2.0) | both_terminals(10, "stage", 1.0))
    assert (choice.slices, choice.c_comp) == (10, "stage")


@pytest.mark.parametrize("load, side", [(TRAIN_C, "fall"), (TRAIN_R, "rise")])
def test_choose_takes_the_worst_load_and_edge_not_the_mean(load, side):
    # Make (2, stage) 0 % everywhere but 3 % on one load and edge, so its mean is under the 2 % of (10, pad)
    print(f"a candidate is scored by its worst load and edge, here {load.name} {side}")
    good = both_terminals(2, "stage", 0.0)
    for terminal in TERMINALS:
        good[((2, "stage", terminal), load.name, side)] = (3.0, 1.0)
    choice, _ = chosen(good | both_terminals(10, "pad", 2.0))
    assert (choice.slices, choice.c_comp) == (10, "pad")

    print("and the same one wins once its worst drops under the other's")
    for terminal in TERMINALS:
        good[((2, "stage", terminal), load.name, side)] = (1.9, 1.0)
    choice, _ = chosen(good | both_terminals(10, "pad", 2.0))
    assert (choice.slices, choice.c_comp) == (2, "stage")


def test_choose_each_edge_takes_its_own_terminal():
    print("rise best with gnd, fall best with vcc")
    errors = {}
    for terminal, side, delay_pct in (("gnd", "rise", 1.0), ("gnd", "fall", 4.0),
                                      ("vcc", "rise", 4.0), ("vcc", "fall", 1.0)):
        errors |= everywhere((5, "stage", terminal), delay_pct, edges=(side,))
    choice, scores = chosen(errors)
    assert choice == SliceChoice(5, "gnd", "vcc", "stage")
    score = dict((label, (delay, edge_error)) for label, delay, edge_error in scores)[choice.label()]
    assert score[0] == pytest.approx(1.0, rel=1e-9)

    print("rise best with vcc, fall best with gnd")
    errors = {}
    for terminal, side, delay_pct in (("gnd", "rise", 4.0), ("gnd", "fall", 1.0),
                                      ("vcc", "rise", 1.0), ("vcc", "fall", 4.0)):
        errors |= everywhere((5, "stage", terminal), delay_pct, edges=(side,))
    choice, _ = chosen(errors)
    assert choice == SliceChoice(5, "vcc", "gnd", "stage")


def test_choose_delay_tie_goes_to_the_c_loads_edge_error():
    print("tied on delay, the lesser worst 20-80 error on the C loads wins, either way round")
    for first, second, winner in ((1.0, 2.0, (5, "pad")), (2.0, 1.0, (10, "stage"))):
        errors = {}
        for (count, rule), c_edge in (((5, "pad"), first), ((10, "stage"), second)):
            # Give the winner on the C load the worse R load, whose 20-80 error takes no part
            r_edge = 9.0 if c_edge == min(first, second) else 0.0
            for terminal in TERMINALS:
                errors |= everywhere((count, rule, terminal), 1.0, c_edge, loads=(TRAIN_C,))
                errors |= everywhere((count, rule, terminal), 1.0, r_edge, loads=(TRAIN_R,))
        choice, scores = chosen(errors)
        assert (choice.slices, choice.c_comp) == winner
        score = dict((label, (delay, edge_error)) for label, delay, edge_error in scores)[choice.label()]
        assert score == pytest.approx((1.0, 1.0), rel=1e-9)


def test_choose_full_tie_goes_to_fewer_slices(monkeypatch):
    print("tied on delay and 20-80, the fewer slices win")
    choice, _ = chosen(both_terminals(5, "pad", 1.0) | both_terminals(10, "stage", 1.0))
    assert (choice.slices, choice.c_comp) == (5, "pad")
    choice, _ = chosen(both_terminals(2, "pad", 1.0) | both_terminals(10, "stage", 1.0))
    assert (choice.slices, choice.c_comp) == (2, "pad")

    # Run the candidates from the most slices down, so the order they are tried in cannot pick the winner
    print("the same with the candidates tried from the most slices down")
    monkeypatch.setattr(slices, "SLICE_COUNTS", tuple(reversed(slices.SLICE_COUNTS)))
    choice, _ = chosen(both_terminals(5, "pad", 1.0) | both_terminals(10, "stage", 1.0))
    assert (choice.slices, choice.c_comp) == (5, "pad")


def test_choose_scores_one_entry_per_count_and_rule():
    print("one score per slice count and C_comp rule")
    choice, scores = chosen(both_terminals(10, "pad", 1.0, 2.0))
    assert len(scores) == len(slices.SLICE_COUNTS) * len(slices.C_COMP_RULES)
    labels = [label for label, _, _ in scores]
    assert labels == [SliceChoice(count, "gnd", "gnd", rule).label() for count in slices.SLICE_COUNTS
                      for rule in slices.C_COMP_RULES]
    score = dict((label, (delay, edge_error)) for label, delay, edge_error in scores)
    assert score[choice.label()] == pytest.approx((1.0, 2.0), rel=1e-9)
    assert score[SliceChoice(2, "gnd", "gnd", "stage").label()] == pytest.approx(BACKGROUND, rel=1e-9)


def test_choose_missing_model_edge_fails():
    print("a model with no edge on a training load fails")
    edges = training_edges({})
    del edges[(TRAIN_C.name, "fall", (5, "pad", "vcc"))]
    with pytest.raises(KeyError):
        budget.choose(edges, LOADS)


# Tabulate the locked loads

SOURCES = budget.SOURCES


def locked_edges():
    """Netlist and played edges on the reference, an R load and a C load, each with its own numbers."""
    edges = {}
    for side, shift in (("rise", 0.0), ("fall", 37.0)):
        edges[("reference", side, "netlist")] = edge(700 + shift, 90)
        edges[("r_gnd_2ron", side, "netlist")] = edge(915 + shift, 172 + shift)
        edges[("c_5p", side, "netlist")] = edge(3070 + shift, 3104 + shift)
        for number, source in enumerate(SOURCES, 1):
            edges[("reference", side, source)] = edge(700 + shift + 3 * number, 95)
            edges[("r_gnd_2ron", side, source)] = edge(915 + shift + 11 * number, 172 + shift - 5 * number)
            edges[("c_5p", side, source)] = edge(3070 + shift - 17 * number, 3104 + shift + 23 * number)
    return edges


def test_budget_rows_flight_and_errors():
    print("rows of the locked loads: netlist flight and each source's errors")
    loads = [REFERENCE, Load("r_gnd_2ron", "r-to-ground", r=2 * R_ON), Load("c_5p", "lumped-c", c=5e-12)]
    edges = locked_edges()
    rows = budget.budget_rows(edges, loads, 3.3)
    assert [(row["load"], row["edge"]) for row in rows] == [("r_gnd_2ron", "rise"), ("r_gnd_2ron", "fall"),
                                                            ("c_5p", "rise"), ("c_5p", "fall")]
    for row in rows:
        netlist, reference = edges[(row["load"], row["edge"], "netlist")], edges[("reference", row["edge"], "netlist")]
        print(f"  {row['load']} {row['edge']}: flight {row['netlist_flight_s'] / PS:.1f} ps")
        assert row["netlist_delay_s"] == netlist.delay
        assert row["netlist_flight_s"] == pytest.approx(netlist.delay - reference.delay, rel=1e-12)
        assert row["netlist_t20_80_s"] == netlist.t20_80
        for source in SOURCES:
            played = edges[(row["load"], row["edge"], source)]
            played_ref = edges[("reference", row["edge"], source)]
            delay, edge_error = budget.flight_error(edges, row["load"], row["edge"], source)
            assert row[source] == {"delay_s": played.delay, "flight_s": pytest.approx(played.delay - played_ref.delay,
                                                                                       rel=1e-12),
                                   "t20_80_s": played.t20_80, "delay_err_pct": delay, "t20_80_err_pct": edge_error}
            assert delay > 0 and edge_error > 0

    print("r_gnd_2ron rise by hand: flight 215 ps, forced 223 ps, full-vt 231 ps")
    first = rows[0]
    assert first["netlist_flight_s"] == pytest.approx(215 * PS, rel=1e-9)
    assert first["forced"]["flight_s"] == pytest.approx(223 * PS, rel=1e-9)
    assert first["full-vt"]["delay_err_pct"] == pytest.approx(16 / 915 * 100, rel=1e-9)


def test_budget_rows_missing_source_fails():
    print("a locked load without its forced-gate edge fails")
    edges = locked_edges()
    del edges[("c_5p", "fall", "forced")]
    with pytest.raises(KeyError):
        budget.budget_rows(edges, [REFERENCE, Load("c_5p", "lumped-c", c=5e-12)], 3.3)


# Tabulate the stiff line with the driver off

def test_stiff_rows_by_hand():
    print("stiff line: each source's overshoot error in % of Vcc, by hand")
    stiff = Load("line_stiff", "stiff-line", r=50.0, td=1e-9, source_r=10.0, edge=0.5e-9)
    overshoot = {"netlist": 1.6022, "forced": 1.6883, "full-vt": 1.6827, "gate-sliced": 1.5220, "gate-aware": 1.6019}
    edges = {("line_stiff", side, source): Edge(0.0, 3.3, 900 * PS, 170 * PS, value + (0.1 if side == "rise" else 0))
             for side in ("rise", "fall") for source, value in overshoot.items()}
    rows = budget.stiff_rows(edges, [stiff], 3.3)
    assert [(row["load"], row["edge"]) for row in rows] == [("line_stiff", "rise"), ("line_stiff", "fall")]
    fall = rows[1]
    assert fall["netlist_overshoot_v"] == pytest.approx(1.6022)
    # (1.6883 - 1.6022) / 3.3 = 2.609 %, and the model under the netlist counts as much as one over it
    assert fall["forced"]["overshoot_err_pct"] == pytest.approx(2.6091, abs=1e-4)
    assert fall["gate-sliced"]["overshoot_err_pct"] == pytest.approx(2.4303, abs=1e-4)
    assert fall["gate-aware"]["overshoot_err_pct"] == pytest.approx(0.0091, abs=1e-4)


def test_stiff_rows_missing_source_fails():
    print("a stiff line without the gate-aware edge fails")
    stiff = Load("line_stiff", "stiff-line", r=50.0, td=1e-9, source_r=10.0, edge=0.5e-9)
    edges = {("line_stiff", side, source): Edge(0.0, 3.3, 900 * PS, 170 * PS, 1.6)
             for side in ("rise", "fall") for source in ("netlist", *budget.SOURCES) if source != "gate-aware"}
    with pytest.raises(KeyError):
        budget.stiff_rows(edges, [stiff], 3.3)


# Render the report

PAD = "sg13g2_IOPadOut16mA"
CHOICE = SliceChoice(5, "gnd", "vcc", "pad")


def small_results():
    source = {"forced": (1.80314, 8.06501), "full-vt": (1.19102, 7.83219), "gate-sliced": (0.81408, 6.52953),
              "gate-aware": (0.20312, 0.14977)}
    rows = [{"load": "r_gnd_2ron", "edge": side, "netlist_delay_s": delay * PS, "netlist_flight_s": flight * PS,
             "netlist_t20_80_s": t20_80 * PS,
             **{name: {"delay_s": 0.0, "flight_s": 0.0, "t20_80_s": 0.0, "delay_err_pct": errors[0] + bump,
                       "t20_80_err_pct": errors[1] + bump} for name, errors in source.items()}}
            for side, delay, flight, t20_80, bump in (("rise", 915.311, 185.792, 172.031, 0.0),
                                                      ("fall", 624.573, -19.437, 104.959, 1.0))]
    return {
        "started": "2026-01-05 10:00 UTC", "command": "koibis budget", "wall_s": 200.3,
        "flow": {"runs": 1768, "failed": 0, "core_s": 1232.69, "wall_s": 199.53, "jobs": 7, "busy": 0.8826},
        "pads": {PAD: {
            "r_on": 116.73, "choice": CHOICE.label(), "choice_key": [5, "gnd", "vcc", "pad"],
            "scores": [(SliceChoice(2, "gnd", "vcc", "stage").label(), 4.96909, 1.60198),
                       (CHOICE.label(), 3.56695, 0.68804)],
            "rows": rows,
            "spread": {"rise": {"gate": "pgate", "time_s": 1801.63 * PS, "volts": {"r_gnd_2ron": 1.65812},
                                "spread_v": 0.0},
                       "fall": {"gate": "ngate", "time_s": 1643.81 * PS, "volts": {"r_gnd_2ron": 1.60937},
                                "spread_v": 0.0}},
            "c_comp": {"pad": {"typ": 1.25583e-13, "min": 1.30301e-13, "max": 1.21364e-13},
                       "stage": {"typ": 1.06012e-13, "min": 1.11127e-13, "max": 1.00949e-13}},
        }},
    }


def table_row(text, *first):
    """The cells of the one table row whose leading cells are first."""
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and tuple(cells[:len(first)]) == first:
            found.append(cells)
    assert len(found) == 1, f"{len(found)} rows start {first}"
    return found[0]


def test_render_small_results():
    print("report of one pad and two rows")
    text = budget.render(small_results())
    assert text.startswith("# Error budget of the output pads\n")
    assert "1768 ngspice runs, 1233 core-s in 200 s wall on 7 cores (88 % busy)" in text
    assert f"\n## {PAD}\n" in text
    assert f"On-resistance 116.7 ohm. Gate slices chosen on the training loads: {CHOICE.label()}." in text

    print("  one row per load and edge, delays in ps to 0.1, delay errors to 0.01 %, 20-80 errors to 0.1 %")
    assert table_row(text, "r_gnd_2ron", "rise") == ["r_gnd_2ron", "rise", "915.3", "185.8", "172.0", "1.80", "1.19",
                                                     "0.81", "0.20", "8.1", "7.8", "6.5", "0.1"]
    assert table_row(text, "r_gnd_2ron", "fall") == ["r_gnd_2ron", "fall", "624.6", "-19.4", "105.0", "2.80", "2.19",
                                                     "1.81", "1.20", "9.1", "8.8", "7.5", "1.1"]
    header = table_row(text, "load", "edge")
    assert header[5:] == [f"{source} {figure} error (%)" for figure in ("delay", "20-80")
                          for source in ("forced-gate", "full-vt", "gate-sliced", "gate-aware")]

    print("  candidates, spread and C_comp tables")
    assert table_row(text, SliceChoice(2, "gnd", "vcc", "stage").label()) == [
        SliceChoice(2, "gnd", "vcc", "stage").label(), "4.97", "1.6"]
    assert table_row(text, CHOICE.label()) == [CHOICE.label(), "3.57", "0.7"]
    assert table_row(text, "edge", "gate") == ["edge", "gate", "time (ps)", "r_gnd_2ron", "spread (V)"]
    assert table_row(text, "rise", "pgate") == ["rise", "pgate", "1801.6", "1.658", "0.000"]
    assert table_row(text, "fall", "ngate") == ["fall", "ngate", "1643.8", "1.609", "0.000"]
    assert table_row(text, "rule") == ["rule", "typ", "min", "max"]
    assert table_row(text, "pad") == ["pad", "1.2558e-13", "1.3030e-13", "1.2136e-13"]
    assert table_row(text, "stage") == ["stage", "1.0601e-13", "1.1113e-13", "1.0095e-13"]


@pytest.mark.parametrize("section", ["r_on", "choice", "scores", "rows", "spread", "c_comp"])
def test_render_refuses_a_missing_section(section):
    print(f"a pad without its {section} fails")
    results = small_results()
    del results["pads"][PAD][section]
    with pytest.raises(KeyError):
        budget.render(results)


def test_render_refuses_a_missing_corner_or_flow():
    print("a C_comp rule without its max corner fails")
    results = small_results()
    del results["pads"][PAD]["c_comp"]["stage"]["max"]
    with pytest.raises(KeyError):
        budget.render(results)
    print("a run without its flow fails")
    results = small_results()
    del results["flow"]
    with pytest.raises(KeyError):
        budget.render(results)


def test_a_budget_of_no_driver_pad_fails(tmp_path):
    print("ask for the budget of the Input pad alone")
    with pytest.raises(judge.JudgeError, match="no driver pad"):
        budget.run(tmp_path, ["sg13g2_IOPadIn"], tmp_path / "build", 1)
