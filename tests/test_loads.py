"""The locked lines of signoff/loads.toml."""

from pathlib import Path

import pytest

from conftest import replaced as replaced_copy
from koibis import judge, playback
from koibis.playback import PlaybackError

LOADS_FILE = Path(__file__).resolve().parents[1] / playback.LOADS
OPEN_LINE = 'name = "line_3ron"\nkind = "open-line"\nz0_r_on = 3\ntd = 1e-9\n'
STIFF_LINE = 'name = "line_stiff"\nkind = "stiff-line"\nz0 = 50\ntd = 1e-9\nsource_r = 10\nedge = 0.5e-9\n'


def replaced(tmp_path, old, new) -> Path:
    assert LOADS_FILE.read_text().count(old) == 1, old
    return replaced_copy(LOADS_FILE, old, new, tmp_path / "loads.toml")


# Read both lines as locked

def test_locked_lines():
    entries = playback.read_loads(LOADS_FILE)
    (line,) = playback.line_loads(entries, 117.0)
    assert (line.name, line.kind, line.r, line.td) == ("line_3ron", "open-line", pytest.approx(351.0), 1e-9)
    (stiff,) = playback.stiff_lines(entries)
    assert (stiff.name, stiff.kind, stiff.r, stiff.td, stiff.source_r, stiff.edge) == (
        "line_stiff", "stiff-line", 50, 1e-9, 10, 0.5e-9)
    assert stiff.receiver and not line.receiver


def test_lines_follow_the_file(tmp_path):
    # Change every value, so that none of them can come from a constant of the judge
    path = replaced(tmp_path, STIFF_LINE, STIFF_LINE.replace("z0 = 50", "z0 = 75").replace("td = 1e-9", "td = 2e-9")
                    .replace("source_r = 10", "source_r = 5").replace("edge = 0.5e-9", "edge = 0.3e-9"))
    path.write_text(path.read_text().replace(OPEN_LINE, OPEN_LINE.replace("z0_r_on = 3", "z0_r_on = 4")
                                             .replace("td = 1e-9", "td = 0.7e-9")))
    entries = playback.read_loads(path)
    (line,) = playback.line_loads(entries, 100.0)
    (stiff,) = playback.stiff_lines(entries)
    assert (line.r, line.td) == (pytest.approx(400.0), 0.7e-9)
    assert (stiff.r, stiff.td, stiff.source_r, stiff.edge) == (75, 2e-9, 5, 0.3e-9)


# Refuse a bad line, naming it

BAD_VALUES = [("0", "zero"), ("-3", "negative"), ("inf", "infinite"), ("nan", "not-a-number"), ("true", "bool"),
              ('"3"', "string")]


@pytest.mark.parametrize("key", ["z0_r_on", "td"])
@pytest.mark.parametrize("value", [value for value, _ in BAD_VALUES], ids=[name for _, name in BAD_VALUES])
def test_bad_open_line_value_raises(tmp_path, key, value):
    old = next(line for line in OPEN_LINE.splitlines() if line.startswith(f"{key} ="))
    with pytest.raises(PlaybackError, match="load line_3ron of kind open-line"):
        playback.read_loads(replaced(tmp_path, OPEN_LINE, OPEN_LINE.replace(old, f"{key} = {value}")))


@pytest.mark.parametrize("key", ["z0", "td", "source_r", "edge"])
@pytest.mark.parametrize("value", [value for value, _ in BAD_VALUES], ids=[name for _, name in BAD_VALUES])
def test_bad_stiff_line_value_raises(tmp_path, key, value):
    old = next(line for line in STIFF_LINE.splitlines() if line.startswith(f"{key} ="))
    with pytest.raises(PlaybackError, match="load line_stiff of kind stiff-line"):
        playback.read_loads(replaced(tmp_path, STIFF_LINE, STIFF_LINE.replace(old, f"{key} = {value}")))


@pytest.mark.parametrize("text, name", [
    (OPEN_LINE, "line_3ron"), (STIFF_LINE, "line_stiff")], ids=["open-line", "stiff-line"])
def test_missing_and_extra_keys_raise(tmp_path, text, name):
    for line in text.splitlines()[2:]:
        with pytest.raises(PlaybackError, match=f"load {name} of kind"):
            playback.read_loads(replaced(tmp_path, text, text.replace(line + "\n", "")))
    with pytest.raises(PlaybackError, match=f"load {name} of kind"):
        playback.read_loads(replaced(tmp_path, text, text + "r_on = 2\n"))


def test_open_line_with_stiff_line_keys_raises(tmp_path):
    with pytest.raises(PlaybackError, match="load line_stiff of kind open-line"):
        playback.read_loads(replaced(tmp_path, STIFF_LINE, STIFF_LINE.replace("stiff-line", "open-line")))


# Fail a pad whose line is not in the file

def test_pad_without_its_line_fails(tmp_path):
    entries = playback.read_loads(replaced(tmp_path, "[[load]]\n" + OPEN_LINE, ""))
    with pytest.raises(judge.JudgeError, match="no open-line"):
        judge.pad_loads(judge.pad_named("sg13g2_IOPadOut4mA"), entries, 100.0)
    entries = playback.read_loads(replaced(tmp_path, "[[load]]\n" + STIFF_LINE, ""))
    with pytest.raises(judge.JudgeError, match="no stiff-line"):
        judge.pad_loads(judge.pad_named("sg13g2_IOPadIn"), entries, None)
