"""Guard on the unmet list."""

from pathlib import Path

import pytest

from koibis import cli, pending
from koibis.pending import PendingError

ROOT = Path(__file__).resolve().parents[1]
BRIEF = "brief:peer:charlib                 not built yet: CharLib on the output pads\n"


def written(tmp_path, *rows) -> Path:
    path = tmp_path / "pending"
    path.write_text("# unmet figures\n\n" + "".join(rows))
    return path


# Refuse accuracy and fault rows

@pytest.mark.parametrize("row", [
    "koibis:spec:playback_delay         2.1 % over at typ",
    "charlib:arcs:sg13g2_IOPadOut4mA    delay 6 % off",
    "charlib:reference:typ              median 12 %",
    "koibis:faults:ramp_swapped         not caught",
    "koibis:faults                      no fault caught yet",
    "*:spec:table_current               any configuration",
    "koibis:*                           every check of koibis",
    "koibis:sp*:playback_edge           a wildcard check",
    "koibis:SPEC:playback_level         upper case",
], ids=["spec", "arcs", "reference", "faults", "faults-without-item", "any-name", "wildcard-check",
        "wildcard-spec", "upper-case"])
def test_accuracy_or_fault_row_fails(tmp_path, row):
    with pytest.raises(PendingError, match="accuracy check or a planted fault") as raised:
        pending.check(written(tmp_path, BRIEF, row + "\n"))
    assert f":4: {row.split()[0]}" in str(raised.value)


def test_every_forbidden_row_is_printed(tmp_path):
    with pytest.raises(PendingError, match="2 row") as raised:
        pending.check(written(tmp_path, "koibis:spec:a  one\n", BRIEF, "charlib:arcs:b  two\n"))
    assert ":3: koibis:spec:a" in str(raised.value) and ":5: charlib:arcs:b" in str(raised.value)


# Pass the project's own rows and signoff's left-out Liberty rows

def test_brief_and_liberty_present_rows_pass(tmp_path):
    rows = pending.check(written(tmp_path, BRIEF, "charlib:liberty:sg13g2_IOPadOut4mA/typ/present  left out\n",
                                 "charlib:liberty:max/present        corner left out\n",
                                 "next:corners:hv-skewed             not built yet\n"))
    assert [row.check for row in rows] == ["peer", "liberty", "liberty", "corners"]
    assert [row.item for row in pending.liberty_rows(rows)] == ["sg13g2_IOPadOut4mA/typ/present", "max/present"]
    assert rows[0].reason == "not built yet: CharLib on the output pads"


def test_liberty_row_of_another_item_is_no_left_out_part(tmp_path):
    rows = pending.check(written(tmp_path, "charlib:liberty:typ/warnings  OpenSTA warns\n"))
    assert pending.liberty_rows(rows) == []


def test_project_pending_passes():
    rows = pending.check(ROOT / pending.PENDING)
    others = [row for row in rows if row.name not in ("brief", "next", "review")]
    assert rows and all(row.reason.startswith("tool:") or row in pending.liberty_rows(rows) for row in others)


# Refuse garbled rows and a missing list

@pytest.mark.parametrize("row", [
    "brief:peer:charlib",
    "koibis not a key at all",
    "brief::charlib                     empty check",
    "brief:peer:char,lib                a comma in the key",
    ":peer:charlib                      no name",
], ids=["no-reason", "no-colon", "empty-check", "bad-character", "no-name"])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(PendingError, match=":4: not a row"):
        pending.check(written(tmp_path, BRIEF, row + "\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="pending"):
        pending.check(tmp_path / "pending")


# Run it as make check does

def test_command_prints_the_row_and_fails(tmp_path, capsys):
    path = written(tmp_path, BRIEF, "koibis:spec:playback_delay  5.3 % at typ\n")
    assert cli.main(["pending", str(path)]) == 1
    assert "koibis:spec:playback_delay  5.3 % at typ" in capsys.readouterr().err


def test_command_passes_a_clean_list(tmp_path, capsys):
    assert cli.main(["pending", str(written(tmp_path, BRIEF))]) == 0
    assert "1 row(s)" in capsys.readouterr().err
