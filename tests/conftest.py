"""Shared fixtures and case files of the tests."""

from pathlib import Path

import pytest

from koibis import build, kit, sweeps

CASES = Path(__file__).resolve().parent / "cases"


def case(name: str) -> Path:
    """The path of tests/cases/name, an input that the tests read as a file."""
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"tests/cases/{name} is missing")
    return path


@pytest.fixture(scope="session")
def kit_setup(tmp_path_factory):
    """The run root, corners, grid, netlist copy and darea stand-in that the characteriser reads, made once."""
    root = tmp_path_factory.mktemp("kit")
    corners = kit.corners()
    grid = sweeps.iv_grid([corner.vcc for corner in corners.values()])
    netlist, standin = build.kit_copies(root)
    return root, corners, grid, netlist, standin


def replaced(source: Path, old: str, new: str, path: Path, count: int = 1) -> Path:
    """A copy of source at path with old, which must stand in it count times or more, replaced count times."""
    text = Path(source).read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))
    return path
