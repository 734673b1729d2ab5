"""The CharLib peer's read-back, run count and settings."""

import dataclasses
import importlib.util
import io
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import replaced
from koibis import cli, kit, peer
from koibis.model import Corner

ROOT = Path(__file__).resolve().parents[1]
CHARLIB_PYTHON = ROOT / ".venv-charlib" / "bin" / "python"


def load_measures():
    """charlib/pyspice_measures.py, which imports PySpice only when it patches it."""
    spec = importlib.util.spec_from_file_location("pyspice_measures", ROOT / "charlib" / "pyspice_measures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measures = load_measures()

# What ngspice 45 printed while loading and running a CharLib-style deck with both measures, through PySpice
PRINTED = """Note: No compatibility mode selected!
Circuit: rc_delay
Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
Using SPARSE 1.3 as Direct Linear Solver
Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
vin                                          0
vout                                         0
vin#branch                                   0
Reference value :  0.00000e+00\r
No. of Data Rows : 349
Note: Autostop after 3.311160e-09 s, all measurement conditions are fulfilled.
Measurements for Transient Analysis
prop_in_out         =  6.931459e-10 targ=  1.693646e-09 trig=  1.000500e-09
trans_out           =  2.197202e-09 targ=  3.303069e-09 trig=  1.105867e-09"""
FAILED = """out of interval
.meas tran trans_out trig v(vout) val=0.33 rise=1 targ v(vout) val=2.97 rise=1 failed!"""
NAMES = ("prop_in_out", "trans_out")


# Read the measures back

def test_both_measures_are_read_in_seconds():
    assert measures.parse_measures(PRINTED, NAMES) == {"prop_in_out": 6.931459e-10, "trans_out": 2.197202e-09}


def test_a_failed_measure_raises_with_its_reason():
    text = PRINTED.replace(PRINTED.splitlines()[-1], "") + "\n" + FAILED
    with pytest.raises(measures.MeasureError, match=r"trans_out failed \(out of interval\)"):
        measures.parse_measures(text, NAMES)


def test_a_failed_measure_raises_even_beside_a_value():
    with pytest.raises(measures.MeasureError, match="trans_out failed"):
        measures.parse_measures(PRINTED + "\n" + FAILED, NAMES)


def test_a_missing_measure_raises():
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("prop_in_out"))
    with pytest.raises(measures.MeasureError, match="prop_in_out is missing"):
        measures.parse_measures(text, NAMES)


def test_no_output_raises():
    with pytest.raises(measures.MeasureError, match="missing"):
        measures.parse_measures("", NAMES)


@pytest.mark.parametrize("word", ["nan", "failed", "1.2.3e-9", "-"])
def test_a_garbled_value_raises(word):
    text = PRINTED.replace("6.931459e-10", word)
    with pytest.raises(measures.MeasureError, match="not a number"):
        measures.parse_measures(text, NAMES)


def test_a_measure_printed_twice_raises():
    with pytest.raises(measures.MeasureError, match="2 times"):
        measures.parse_measures(PRINTED + "\n" + PRINTED.splitlines()[-1], NAMES)


def test_a_name_is_not_read_from_a_longer_one():
    with pytest.raises(measures.MeasureError, match="prop is missing"):
        measures.parse_measures(PRINTED, ["prop"])


def test_an_analysis_gives_its_measures_and_keeps_its_waveforms():
    class Analysis:
        def __getitem__(self, name):
            if name == "vout":
                return [0.0, 1.0]
            raise IndexError(name)

    analysis = measures.attach(Analysis(), {"prop_in_out": 1.5e-9})
    assert analysis["prop_in_out"] == 1.5e-9
    assert analysis["vout"] == [0.0, 1.0]
    with pytest.raises(IndexError):
        analysis["trans_out"]


# Count the runs

def test_counter_runs_to_its_limit():
    counter = measures.RunCounter(13)
    for number in range(13):
        counter.count(f"run {number}")
    assert counter.runs == 13 and len(counter.names) == 13


def test_counter_stops_one_past_its_limit():
    counter = measures.RunCounter(13)
    for number in range(13):
        counter.count(f"run {number}")
    with pytest.raises(measures.RunLimitReached, match="run 14 .* limit of 13"):
        counter.count("run 13")
    assert counter.runs == 13


@pytest.mark.parametrize("limit", [0, -1, 1.5, True, "13"])
def test_counter_refuses_a_bad_limit(limit):
    with pytest.raises(ValueError):
        measures.RunCounter(limit)


# Read the loads and slews

LOADS_FILE = ROOT / "signoff" / "loads.toml"


def changed_loads(tmp_path, old: str, new: str) -> Path:
    assert LOADS_FILE.read_text().count(old) == 1, old
    return replaced(LOADS_FILE, old, new, tmp_path / "loads.toml")


def test_path_loads_are_1_pf_and_the_lumped_c_of_the_file():
    lumped = [entry["c"] for entry in peer.playback.read_loads(LOADS_FILE) if entry["kind"] == "lumped-c"]
    assert peer.path_loads() == tuple(sorted({1e-12, *lumped}))
    assert peer.peer_loads() == tuple(sorted({1e-12, 2e-12, *lumped}))


def test_loads_follow_the_file_sorted(tmp_path):
    path = changed_loads(tmp_path, "c = 5e-12", "c = 33e-12")
    path.write_text(path.read_text().replace("c = 20e-12\n", "c = 2.2e-12\n", 1))
    assert peer.path_loads(path) == (1e-12, 2.2e-12, 33e-12)
    assert peer.peer_loads(path) == (1e-12, 2e-12, 2.2e-12, 33e-12)


def test_an_inner_load_on_the_file_is_taken_once(tmp_path):
    path = changed_loads(tmp_path, "c = 5e-12", "c = 2e-12")
    assert peer.peer_loads(path) == (1e-12, 2e-12, 20e-12)


def test_loads_without_lumped_c_raise(tmp_path):
    path = changed_loads(tmp_path, 'name = "c_5p"\nkind = "lumped-c"', 'name = "c_5p"\nkind = "series-rc"\nr = 10')
    path.write_text(path.read_text().replace('name = "c_20p"\nkind = "lumped-c"',
                                             'name = "c_20p"\nkind = "series-rc"\nr = 10'))
    with pytest.raises(peer.PeerError, match="no load of kind lumped-c"):
        peer.peer_loads(path)


@pytest.mark.parametrize("bad", ["c = 0", "c = -5e-12", 'c = "5p"'])
def test_a_bad_lumped_c_raises(tmp_path, bad):
    with pytest.raises(peer.PeerError, match="c_5p"):
        peer.peer_loads(changed_loads(tmp_path, "c = 5e-12", bad))


def test_a_missing_loads_file_raises(tmp_path):
    with pytest.raises(peer.PeerError, match="loads.toml"):
        peer.peer_loads(tmp_path / "loads.toml")


def test_slews_are_10_90_transitions():
    assert peer.peer_slews() == (0.1e-9, 0.5e-9)


# Fill the settings of a corner

CORNER = Corner(column="typ", liberty="typ_1p2V_3p3V_25C", process="tt", vdd=1.2, iovdd=3.3, temp=25.0,
                input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0, output_threshold_pct_rise=50.0,
                output_threshold_pct_fall=50.0, slew_lower_threshold_pct_rise=10.0,
                slew_upper_threshold_pct_rise=90.0, slew_lower_threshold_pct_fall=10.0,
                slew_upper_threshold_pct_fall=90.0, vil=0.0, vih=3.3)


def setting(text: str, key: str) -> str:
    (value,) = re.findall(rf"^\s*{key}: (.*)$", text, flags=re.M)
    return value


def test_config_takes_the_loads_of_the_file(tmp_path):
    loads = peer.peer_loads(changed_loads(tmp_path, "c = 5e-12", "c = 7e-12"))
    text = peer.corner_config(CORNER, ["sg13g2_IOPadOut4mA"], tmp_path / "models.sp", loads=loads)
    assert json.loads(setting(text, "loads")) == [1.0, 2.0, 7.0, 20.0]
    assert json.loads(setting(text, "peer"))["loads"] == [1e-12, 2e-12, 7e-12, 20e-12]


def test_config_gives_charlib_whole_ramps(tmp_path):
    text = peer.corner_config(CORNER, ["sg13g2_IOPadOut4mA"], tmp_path / "models.sp", loads=(1e-12,))
    assert json.loads(setting(text, "slews")) == [0.125, 0.625]
    record = json.loads(setting(text, "peer"))
    assert record["slew_factor"] == 0.8 and record["slews_10_90"] == [1e-10, 5e-10]
    assert record["run_limit"] == 1 + 2 * 2 * 1


def test_config_takes_the_header_thresholds(tmp_path):
    corner = dataclasses.replace(CORNER, slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
                                 slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0)
    text = peer.corner_config(corner, ["sg13g2_IOPadOut4mA"], tmp_path / "models.sp", loads=(1e-12,))
    assert json.loads(setting(text, "logic_thresholds")) == {"low": 0.2, "high": 0.8, "low_to_high": 0.5,
                                                             "high_to_low": 0.5}
    assert setting(text, "slew_lower_threshold_pct_fall") == "20"
    assert json.loads(setting(text, "slews")) == [pytest.approx(0.1 / 0.6), pytest.approx(0.5 / 0.6)]


@pytest.mark.parametrize("first, second", [("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                                           ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise"),
                                           ("input_threshold_pct_rise", "output_threshold_pct_rise")])
def test_thresholds_charlib_cannot_write_raise(first, second):
    corner = dataclasses.replace(CORNER, **{first: getattr(CORNER, first) + 5})
    with pytest.raises(peer.PeerError, match=f"{first}.*{second}|{second}.*{first}"):
        peer.logic_thresholds(corner)


def test_config_names_every_pad_and_its_wrapper(tmp_path):
    text = peer.corner_config(CORNER, peer.PEER_PADS, tmp_path / "models.sp", loads=(1e-12,))
    cells = json.loads(setting(text, "cells"))
    assert list(cells) == [peer.WRAPPER_CELLS[pad] for pad in peer.PEER_PADS]
    pads = json.loads(setting(text, "peer"))["pads"]
    assert {pad: entry["cell"] for pad, entry in pads.items()} == peer.WRAPPER_CELLS
    assert all(entry["pins"] == {"c2p": "A", "pad": "Y"} for entry in pads.values())
    assert "{{" not in text


def test_config_refuses_an_unknown_pad(tmp_path):
    with pytest.raises(peer.PeerError, match="sg13g2_IOPadIn"):
        peer.corner_config(CORNER, ["sg13g2_IOPadIn"], tmp_path / "models.sp", loads=(1e-12,))


def test_template_with_a_placeholder_left_raises(tmp_path):
    template = tmp_path / "config.yml"
    template.write_text((ROOT / "charlib" / "config.yml").read_text() + "extra: {{EXTRA}}\n")
    with pytest.raises(peer.PeerError, match="EXTRA"):
        peer.corner_config(CORNER, ["sg13g2_IOPadOut4mA"], tmp_path / "models.sp", loads=(1e-12,),
                           template=template)


@pytest.mark.parametrize("value, text", [(1e-10, "1.0e-10"), (2e-11, "2.0e-11"), (1.5e-09, "1.5e-09"),
                                         (1e20, "1.0e+20"), (0.125, "0.125"), (-40.0, "-40.0"), (13, "13")])
def test_numbers_are_written_as_yaml_floats(value, text):
    assert peer.flow(value) == text


def test_flow_refuses_a_value_it_cannot_write():
    with pytest.raises(peer.PeerError):
        peer.flow(float("nan"))


# Find the wrappers as CharLib does

def test_each_wrapper_is_found_once_by_charlib():
    lines = (ROOT / "charlib" / "wrappers.sp").read_text().splitlines()
    for cell in peer.WRAPPER_CELLS.values():
        # CharLib takes the first line holding the upper-cased name and SUBCKT
        found = [line for line in lines if cell in line.upper() and "SUBCKT" in line.upper()]
        assert found == [f".subckt {cell} A Y VDD VSS"], cell


# Refuse a missing CharLib environment

def test_missing_environment_gives_a_clear_error(tmp_path):
    with pytest.raises(peer.PeerError, match=r"CharLib environment is missing.*make .*installed"):
        peer.run_peer(["typ"], ["sg13g2_IOPadOut4mA"], 1, sys.stderr, build=tmp_path, venv=tmp_path / "nothing")
    assert not (tmp_path / "peer").exists()


def test_missing_environment_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(peer, "CHARLIB_VENV", tmp_path / "nothing")
    assert cli.main(["peer", "--jobs", "1", "--corners", "typ", "--build", str(tmp_path)]) == 1
    assert "koibis peer: the CharLib environment is missing" in capsys.readouterr().err


def test_unknown_corner_fails_the_command():
    with pytest.raises(SystemExit, match="unknown corners nokit"):
        cli.main(["peer", "--corners", "nokit"])


# Read back through PySpice in .venv-charlib

CHECK_SCRIPT = r"""
import sys, yaml
sys.path.insert(0, sys.argv[1])
import pyspice_measures
from PySpice.Spice.Netlist import Circuit

config = yaml.safe_load(open(sys.argv[2]))
print("loads", config["peer"]["loads"], config["settings"]["cell_defaults"]["slews"])
counter = pyspice_measures.install(2)

def run(target):
    circuit = Circuit("rc_delay")
    ramp = [(0, 0), (1e-9, 0), (1.001e-9, 1), (20e-9, 1)]
    circuit.PieceWiseLinearVoltageSource("in", "vin", circuit.gnd, values=ramp)
    circuit.R(1, "vin", "vout", 1e3)
    circuit.C(1, "vout", circuit.gnd, 1e-12)
    simulator = circuit.simulator(simulator="ngspice-shared")
    simulator.options("autostop")
    simulator.measure("tran", "prop_in_out", "trig v(vin) val=0.5 rise=1", "targ v(vout) val=0.5 rise=1")
    simulator.measure("tran", "trans_out", "trig v(vout) val=0.1 rise=1", f"targ v(vout) val={target} rise=1")
    return simulator.transient(step_time=1e-11, end_time=20e-9)

analysis = run(0.9)
print("measured", analysis["prop_in_out"], analysis["trans_out"], len(analysis["vout"]))
for target in (2, 0.9):
    try:
        run(target)
    except Exception as error:
        print("raised", type(error).__name__, error)
"""


def test_read_back_through_pyspice(tmp_path):
    if not CHARLIB_PYTHON.is_file():
        pytest.fail("no .venv-charlib: make it with `make .venv-charlib/installed`", pytrace=False)
    config = tmp_path / "config.yml"
    config.write_text(peer.corner_config(CORNER, ["sg13g2_IOPadOut4mA"], tmp_path / "models.sp"))
    done = subprocess.run([str(CHARLIB_PYTHON), "-c", CHECK_SCRIPT, str(ROOT / "charlib"), str(config)],
                          capture_output=True, text=True, cwd=tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr[-2000:]
    lines = done.stdout.splitlines()

    # The filled settings read back as numbers
    assert lines[0] == f"loads {list(peer.peer_loads())} [0.125, 0.625]"

    # RC delay is ln 2 RC, its 10-90 edge ln 9 RC
    _, delay, edge, points = lines[1].split()
    assert float(delay) == pytest.approx(0.6931e-9, rel=1e-3)
    assert float(edge) == pytest.approx(2.1972e-9, rel=1e-3)
    assert int(points) > 10

    # A measure that never crosses fails, and the run past the limit is refused
    assert lines[2].startswith("raised MeasureError rc_delay: measure trans_out failed")
    assert lines[3].startswith("raised RunLimitReached run 3")


# Run the processes with a stand-in for CharLib's python

FAKE_PYTHON = """#!/bin/sh
# Stand in for .venv-charlib's python: argument 1 is run_peer.py, then its command
case "$2" in
pad)
    case "$3/$4" in
    */min/*/PEER_IOPADOUT16MA) echo "RunFailed: delay: Timestep too small" >&2; exit 1;;
    esac
    [ -f .spiceinit ] || { echo "no .spiceinit in $PWD" >&2; exit 1; }
    echo '{"runs": 13}' > pad.json;;
merge)
    echo "library" > charlib.lib;;
esac
"""


def test_peer_reports_progress_failures_and_cost(tmp_path):
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "python").write_text(FAKE_PYTHON)
    (venv / "bin" / "python").chmod(0o755)
    stream = io.StringIO()
    pads = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"]
    summary = peer.run_peer(["typ", "min"], pads, 2, stream, build=tmp_path / "build", venv=venv)
    text = stream.getvalue()
    print(text)

    # Every pad is reported as it finishes, the failure by name
    assert len(re.findall(r"^\[peer \d/4\] ", text, flags=re.M)) == 4
    assert re.search(r"^\[peer \d/4\] sg13g2_IOPadOut16mA min .*FAILED: exit 1: RunFailed: delay: Timestep too small",
                     text, flags=re.M)
    assert summary.runs == {(pad, column): 13 for pad in pads for column in ("typ", "min")
                            if (pad, column) != ("sg13g2_IOPadOut16mA", "min")}

    # The corner with a failed pad gets no library
    assert summary.libraries == {"typ": (tmp_path / "build" / "peer" / "typ" / "charlib.lib").resolve()}
    assert set(summary.failures) == {"sg13g2_IOPadOut16mA/min", "merge/min"}
    assert not summary.ok
    assert re.search(r"^peer: 2 cells at 2 corners, \d+ core-s, \d+ s wall on 2 jobs$", text, flags=re.M)


def test_corner_files_put_the_standin_first(tmp_path):
    corner = kit.corners(["typ"])["typ"]
    config = peer.write_corner(corner, ["sg13g2_IOPadOut4mA"], tmp_path / "typ", loads=(1e-12,))
    lines = (config.parent / "models.sp").read_text().splitlines()
    includes = [line for line in lines if line.startswith((".include", ".lib"))]
    assert includes[0].endswith("diodes_standin.lib") and includes[1].startswith(".lib ")
    assert includes[-1] == f".include {kit.netlist_path()}"
    assert ".param peer_vdd=1.2 peer_iovdd=3.3" in lines
    assert (config.parent / "sg13g2_IOPadOut4mA" / ".spiceinit").read_text() == kit.spiceinit_path().read_text()
