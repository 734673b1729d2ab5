"""The peer's written libraries and the cells the unmet list leaves out."""

import json
import shutil

import pytest

from koibis import peer_liberty, pending

RAW = "charlib_raw_five_pads.lib"


def rows(*lines):
    return pending.parse("".join(f"{line}  left out\n" for line in lines))


def test_left_out_reads_cell_and_corner_rows_of_the_peer_alone():
    found = rows("charlib:liberty:sg13g2_IOPadOut4mA/typ/present", "charlib:liberty:sg13g2_IOPadOut16mA/min/present",
                 "koibis:liberty:sg13g2_IOPadInOut4mA/typ/present", "brief:peer:arcs-p2c", "charlib:liberty:max/present")
    assert peer_liberty.left_out(found, "typ") == ({"sg13g2_IOPadOut4mA"}, False)
    assert peer_liberty.left_out(found, "min") == ({"sg13g2_IOPadOut16mA"}, False)
    assert peer_liberty.left_out(found, "max") == (set(), True)


@pytest.fixture
def peer_build(tmp_path):
    """A build/peer/typ/ with the raw fixture, its run record and pin capacitances."""
    from conftest import case
    folder = tmp_path / "build" / "peer" / "typ"
    folder.mkdir(parents=True)
    shutil.copyfile(case(RAW), folder / "charlib.lib")
    names = ("Out4mA", "Out16mA", "TriOut30mA", "InOut4mA", "InOut30mA")
    record = {"cells": {f"sg13g2_IOPad{name}": {"cell": f"SG13G2_IOPAD{name.upper()}_WRAP",
                                                 "pins": {"c2p": "A", "pad": "Y"}} for name in names},
              "slew_factor": 0.8}
    (folder / "charlib.json").write_text(json.dumps(record))
    capacitances = {f"sg13g2_IOPad{name}": {"c2p": 40e-15} for name in names}
    for name in ("TriOut30mA", "InOut4mA", "InOut30mA"):
        capacitances[f"sg13g2_IOPad{name}"] |= {"c2p_en": 27e-15, "pad": 200e-15}
    (tmp_path / "build" / "peer" / "pin_caps.json").write_text(
        json.dumps({"unit": "F", "frequency": 1e6, "capacitance": {"typ": capacitances}}))
    return tmp_path


def test_a_left_out_cell_is_not_written(peer_build):
    out = peer_build / "liberty"
    written = peer_liberty.write_libraries(peer_build / "build", ["typ"], out,
                                           rows("charlib:liberty:sg13g2_IOPadOut16mA/typ/present"))
    text = written["typ"].read_text()
    assert "cell (sg13g2_IOPadOut4mA)" in text and "cell (sg13g2_IOPadOut16mA)" not in text
    assert text.count("cell (") == 4


def test_a_left_out_corner_removes_its_stale_library(peer_build):
    out = peer_build / "liberty"
    first = peer_liberty.write_libraries(peer_build / "build", ["typ"], out)["typ"]
    assert first.is_file()
    assert peer_liberty.write_libraries(peer_build / "build", ["typ"], out,
                                        rows("charlib:liberty:typ/present")) == {"typ": None}
    assert not first.exists()


def test_leaving_out_a_cell_the_peer_never_ran_fails(peer_build):
    with pytest.raises(peer_liberty.LibertyError, match="sg13g2_IOPadIn at typ"):
        peer_liberty.write_libraries(peer_build / "build", ["typ"], peer_build / "liberty",
                                     rows("charlib:liberty:sg13g2_IOPadIn/typ/present"))
