"""The drawn load whose netlist run failed at its operating point."""

import re
import tomllib

import pytest
from conftest import case

from koibis import judge, kit, playback, runner
from koibis.pads import pad as pad_named

CASE = case("drawn_load_inout4ma_max.toml")


@pytest.fixture(scope="module")
def drawn(kit_setup):
    """The netlist run of the drawn load, as the judge plans it."""
    root, corners, _, netlist, standin = kit_setup
    case = tomllib.loads(CASE.read_text())
    pad, corner = pad_named(case["pad"]), corners[case["corner"]]
    load = playback.Load("drawn", case["kind"], r=case["r"])
    models = "\n".join([*kit.model_lines(corner.process), f".temp {corner.temp:g}"])
    step_stop = playback.window(pad, load, case["r_on"])
    run = playback.netlist_run(pad, corner, load, case["edge"], netlist, standin, root / "drawn" / "with_rule",
                               "drawn/with_rule", models, step_stop, judge.control_lines(pad.ports, "edge", corner.vdd))
    return run, corner, load, step_stop


def option_line(deck: str) -> str:
    (line,) = [line for line in deck.splitlines() if line.startswith(".option")]
    return line


# Run the drawn load

def test_drawn_load_runs_with_the_start_rule(drawn):
    run, corner, load, step_stop = drawn
    assert runner.TRANSIENT_START in option_line(run.deck).split()
    print(f"running {run.name} ({load.r:g} ohm to Vcc at {corner.column})", flush=True)
    result = runner.execute(run)
    assert result.ok, result.failure
    edge = playback.read_edge(result, step_stop[1], corner.vmeas, load)
    assert edge.start < corner.vmeas < edge.end and edge.delay > 0


def test_drawn_load_fails_without_the_start_rule(drawn):
    # Hold ngspice 45 to the failure that the case records, so that the case stays a real one
    run = drawn[0]
    deck = run.deck.replace(option_line(run.deck), option_line(run.deck).replace(f" {runner.TRANSIENT_START}", ""))
    assert runner.TRANSIENT_START not in option_line(deck).split()
    plain = runner.Run("drawn/without_rule", run.folder.parent / "without_rule", deck, run.outputs, run.redefinitions)
    result = runner.execute(plain)
    assert not result.ok and result.failure.startswith("Timestep too small"), result.failure


# Hold every transient deck to the rule

def test_every_transient_deck_has_the_start_rule():
    transient = [path for path in sorted(runner.DECKS.glob("*.sp"))
                 if re.search(r"^\s*tran\s", path.read_text(), re.M)]
    assert [path.name for path in transient] == ["load.sp", "pin_charge.sp", "playback.sp", "receiver.sp",
                                                 "timed_path.sp"]
    for path in transient:
        (line,) = [line for line in path.read_text().splitlines() if line.startswith(".option")]
        assert line.split()[-1] == "{{OP_START}}", path.name
    assert runner.TRANSIENT_START == "noopiter"
