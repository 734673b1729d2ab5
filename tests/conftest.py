"""Shared fixtures of the ngspice-backed tests."""

import pytest

from koibis import build, kit, sweeps


@pytest.fixture(scope="session")
def kit_setup(tmp_path_factory):
    """The run root, corners, grid, netlist copy and darea stand-in that the characteriser reads, made once."""
    root = tmp_path_factory.mktemp("kit")
    corners = kit.corners()
    grid = sweeps.iv_grid([corner.vcc for corner in corners.values()])
    netlist, standin = build.kit_copies(root)
    return root, corners, grid, netlist, standin
