"""The peer's tables between grid points."""

import re
from pathlib import Path

import pytest

from koibis import peer_between, peer_compare, peer_liberty
from koibis.peer_between import BetweenError, Cases, Point
from koibis.peer_compare import Table

ROOT = Path(__file__).resolve().parent.parent
TRI30 = "sg13g2_IOPadTriOut30mA"
IO30 = "sg13g2_IOPadInOut30mA"

# Two input transitions by three loads, every value unlike the others
TABLE = Table((0.1, 0.5), (1.0, 5.0, 20.0), ((0.30, 0.70, 2.20), (0.36, 0.78, 2.34)))
CASES = Cases(5.0, 2.0, (0.25, 0.5, 0.75), (0.5,), ())

GOOD = """limit_pct = 5.0
floor_ps = 2.0
load_shares = [0.25, 0.5, 0.75]
transition_shares = [0.5]

[[point]]
cell = "sg13g2_IOPadTriOut30mA"
corner = "max"
table = "rise_transition"
transition_ns = 0.1
load_pf = 2.5
"""


def write(tmp_path, text: str) -> Path:
    path = tmp_path / "between.toml"
    path.write_text(text)
    return path


# Read the case file


def test_case_file_reads_its_bound_shares_and_points(tmp_path):
    cases = peer_between.read_cases(write(tmp_path, GOOD))
    assert (cases.limit_pct, cases.floor_ps, cases.load_shares, cases.transition_shares) == (5.0, 2.0, (0.25, 0.5, 0.75),
                                                                                             (0.5,))
    assert cases.points == (Point(TRI30, "max", "rise_transition", 0.1, 2.5),)


def test_committed_case_file_keeps_the_30ma_rising_points_at_max():
    cases = peer_between.read_cases(ROOT / peer_between.CASES)
    kept = {(point.cell, point.load_pf) for point in cases.points
            if (point.column, point.table, point.transition_ns) == ("max", "rise_transition", 0.1)}
    assert kept >= {(TRI30, 2.0), (TRI30, 2.5), (IO30, 2.0), (IO30, 2.5)}
    assert (cases.limit_pct, cases.floor_ps) == (5.0, 2.0)


@pytest.mark.parametrize("old, new, message", [
    ('limit_pct = 5.0\n', '', "missing keys limit_pct"),
    ('floor_ps = 2.0\n', 'floor_ps = 2.0\nfloor = 1\n', "unknown keys floor"),
    ('limit_pct = 5.0', 'limit_pct = 0', "limit_pct must be a positive number"),
    ('floor_ps = 2.0', 'floor_ps = "2"', "floor_ps must be a positive number"),
    ('[0.25, 0.5, 0.75]', '[0.5, 0.25]', "must rise strictly inside"),
    ('[0.25, 0.5, 0.75]', '[0.5, 1.0]', "must rise strictly inside"),
    ('[0.25, 0.5, 0.75]', '[]', "load_shares must be a list"),
    ('"sg13g2_IOPadTriOut30mA"', '"sg13g2_IOPadIn"', "is not a pad of the peer"),
    ('"max"', '"nokit"', "corner 'nokit' is none of"),
    ('"rise_transition"', '"rise_power"', "table 'rise_power' is none of"),
    ('load_pf = 2.5', 'load_pf = -2.5', "load_pf must be a positive number"),
    ('load_pf = 2.5', 'load = 2.5', "must hold exactly"),
    ('[[point]]', '[[point]', "between.toml"),
])
def test_garbled_case_file_fails(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(BetweenError, match=message):
        peer_between.read_cases(write(tmp_path, GOOD.replace(old, new)))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(BetweenError, match="is missing"):
        peer_between.read_cases(tmp_path / "none.toml")


# Place the points


def test_points_fill_each_interval_of_both_axes_the_last_included():
    points = peer_between.between_points(TABLE, (0.25, 0.75), (0.5,))
    expected = [(0.1, 2.0), (0.1, 4.0), (0.1, 8.75), (0.1, 16.25), (0.5, 2.0), (0.5, 4.0), (0.5, 8.75), (0.5, 16.25),
                (0.3, 1.0), (0.3, 5.0), (0.3, 20.0)]
    assert len(points) == len(expected)
    assert [value for point in points for value in point] == pytest.approx([value for point in expected
                                                                            for value in point], abs=1e-12)


def test_the_table_is_read_off_its_grid_by_hand():
    # (0.3 ns, 12.5 pF): half-way in transition, half-way along the last load interval
    rows_by_hand = ((0.70 + 2.20) / 2 + (0.78 + 2.34) / 2) / 2
    got = peer_between.rows([(Point(TRI30, "max", "rise_transition", 0.3, 12.5), False)],
                            {"max": _liberty()}, {(TRI30, "max", "rise", 0.3, 12.5): (9e-9, 1.40e-9)}, CASES)[0]
    assert got["table_ns"] == pytest.approx(rows_by_hand, abs=1e-12)
    assert got["netlist_ns"] == pytest.approx(1.40)
    assert got["error_pct"] == pytest.approx((rows_by_hand - 1.40) / 1.40 * 100)
    assert got["error_pct"] > 0 and got["within"] is False


def test_delay_rows_take_the_delay_and_transition_rows_the_transition():
    point = (TRI30, "max", "fall", 0.1, 3.0)
    figures = {point: (0.5e-9, 0.75e-9)}
    for table, expected in (("cell_fall", 0.5), ("fall_transition", 0.75)):
        row = peer_between.rows([(Point(TRI30, "max", table, 0.1, 3.0), True)], {"max": _liberty()}, figures,
                                CASES)[0]
        assert row["netlist_ns"] == pytest.approx(expected)
        assert row["listed"] is True


def _liberty():
    class Read:
        thresholds = {}
        tables = {TRI30: {name: TABLE for name in peer_between.TABLES}}
    return Read()


# Hold the bound


@pytest.mark.parametrize("table_ns, netlist_ns, expected", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
    # Below 40 ps the 2 ps floor is the larger: 2 ps holds, 2.1 ps does not
    (0.0120, 0.0100, True), (0.0121, 0.0100, False), (0.0080, 0.0100, True), (0.0079, 0.0100, False),
])
def test_bound_is_five_percent_or_two_ps_whichever_is_larger(table_ns, netlist_ns, expected):
    assert peer_between.within(table_ns, netlist_ns, CASES) is expected


def test_error_is_positive_where_the_table_is_slower():
    assert peer_between.error_pct(0.534, 0.560) == pytest.approx(-4.642857, abs=1e-6)
    assert peer_between.error_pct(0.560, 0.534) == pytest.approx(4.868914, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-5.3, 4.1), (4.1, -5.3)])
def test_worst_is_the_largest_error_by_size_in_either_order(first, second):
    found = [{"error_pct": first}, {"error_pct": second}]
    assert peer_between.worst(found)["error_pct"] == -5.3


def test_worst_of_nothing_fails():
    with pytest.raises(BetweenError, match="no point"):
        peer_between.worst([])


def test_listed_points_come_first_and_are_read_once():
    cases = Cases(5.0, 2.0, (0.25,), (0.5,), (Point(TRI30, "max", "rise_transition", 0.1, 2.0),
                                              Point(IO30, "max", "rise_transition", 0.1, 2.0)))
    planned = peer_between.plan_points({"max": _liberty()}, cases, [TRI30], ["max"])
    assert planned[0] == (Point(TRI30, "max", "rise_transition", 0.1, 2.0), True)
    assert all(point.cell == TRI30 for point, _ in planned)
    assert len(planned) == len({point for point, _ in planned})
    # 2 transitions by 2 load intervals at one share, and 3 loads by one transition interval, a table; the listed
    # point is the first share of the first interval of rise_transition
    assert len(planned) == 4 * (2 * 2 + 3)


# Catch a coarse load axis in the netlist


def _without_second_load(text: str) -> str:
    """The library with the second column of every table and index_2 dropped."""
    text = text.replace('index_2 ("1, 2, 5, 20");', 'index_2 ("1, 5, 20");')
    return re.sub(r'"([^",]+), [^",]+, ([^",]+), ([^",]+)"', r'"\1, \2, \3"', text)


def test_bench_catches_the_30ma_rising_transition_without_2_pf(tmp_path):
    """The committed max library with its 2 pF column dropped misses the listed points, and the committed one, read
    against the same netlist runs, holds them."""
    committed = peer_liberty.written_path(ROOT / "liberty", "max")
    coarse_dir = tmp_path / "coarse"
    coarse_dir.mkdir()
    coarse = peer_liberty.written_path(coarse_dir, "max")
    coarse.write_text(_without_second_load(committed.read_text()))
    assert peer_compare.read_liberty(coarse, [TRI30]).tables[TRI30]["rise_transition"].loads == (1.0, 5.0, 20.0)
    (tmp_path / "between.toml").write_text(GOOD.replace("[0.25, 0.5, 0.75]", "[0.5]"))

    results = peer_between.run(tmp_path, tmp_path / "build", ["max"], [TRI30], coarse_dir, Path("between.toml"),
                               4, "test")
    listed = [row for row in results["rows"] if row["listed"]]
    print("\n".join(peer_between.section(results)))
    assert len(listed) == 1 and listed[0]["load_pf"] == 2.5
    assert listed[0]["error_pct"] < -5.0 and not listed[0]["within"]
    assert results["runs"] == 2 + 2 * (2 * 2 + 3) + 1

    fine = peer_compare.read_liberty(committed, [TRI30]).tables[TRI30]["rise_transition"]
    read = peer_compare.interpolate(fine, 0.1, 2.5)
    assert peer_between.within(read, listed[0]["netlist_ns"], CASES), (read, listed[0]["netlist_ns"])


# Refuse bad input in one line


def test_command_refuses_an_unknown_corner(capsys):
    assert peer_between.main(["--corners", "nokit"]) == 1
    assert "koibis between failed" in capsys.readouterr().err


def test_command_refuses_a_missing_case_file_before_any_run(tmp_path, capsys):
    assert peer_between.main(["--cases", str(tmp_path / "none.toml"), "--build", str(tmp_path / "build")]) == 1
    assert "none.toml is missing" in capsys.readouterr().err
    assert not (tmp_path / "build" / peer_between.WORK).exists()
