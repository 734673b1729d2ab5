"""Deck templates, the run check and ngspice runs."""

import io
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from koibis import build, kit, pads, runner, sweeps, tables

IN = pads.pad("sg13g2_IOPadIn")
OUT16 = pads.pad("sg13g2_IOPadOut16mA")
TIE_LINES = (".global sub!", "vsub sub! 0 0")


@pytest.fixture(scope="module")
def setup(kit_setup):
    root, corners, grid, netlist, standin = kit_setup
    return root, corners["typ"], grid, netlist, standin


# Fill the templates

def dc_values() -> dict:
    names = re.findall(r"\{\{(\w+)\}\}", (runner.DECKS / "dc_iv.sp").read_text())
    return {name: "1" for name in names}


def test_render_fills_every_value():
    assert "{{" not in runner.render("dc_iv.sp", dc_values())


def test_render_missing_value_raises():
    values = dc_values()
    del values["NETLIST"]
    with pytest.raises(runner.DeckError, match="NETLIST"):
        runner.render("dc_iv.sp", values)


def test_render_unused_value_raises():
    with pytest.raises(runner.DeckError, match="RLOAD"):
        runner.render("dc_iv.sp", dc_values() | {"RLOAD": "50"})


def test_render_unknown_template_raises():
    with pytest.raises(runner.DeckError):
        runner.render("no_such_deck.sp", {})


# Check the logs

CLEAN = "Circuit: * koibis dc_iv\nNote: No compatibility mode selected!\nNo. of Data Rows : 109\n"


def test_clean_log_passes():
    assert runner.check_log(CLEAN, 0) is None


@pytest.mark.parametrize("line, reason", [
    ('doAnalyses: TRAN:  Timestep too small; time = 7.1025e-09, timestep = 6.25e-24: trouble with node "x"',
     "Timestep too small"),
    ("Warning: singular matrix:  check node xpad.xleveldown.xsecondprot.sub!", "singular matrix"),
    ("Warning: spice3 gmin stepping failed", "gmin stepping failed"),
    ("Warning: source stepping failed", "source stepping failed"),
    ("Error: no such vector v(pda)", "error"),
    ("meas tran tpd trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1 failed!", "failed measure"),
    ("Warning: redefinition of .subckt dcorner, ignored", "dcorner"),
])
def test_fault_in_log_fails(line, reason):
    failure = runner.check_log(CLEAN + line + "\n", 0, runner.STANDIN_NAMES)
    assert failure is not None
    assert reason.lower() in failure.lower(), failure


def test_nonzero_exit_fails():
    assert runner.check_log(CLEAN, 1) is not None


def test_standin_redefinition_passes_only_when_allowed():
    log = "Warning: redefinition of .subckt dantenna, ignored\n" + CLEAN
    assert runner.check_log(log, 0, runner.STANDIN_NAMES) is None
    assert runner.check_log(log, 0) is not None


# Find ngspice

TIED = "* tied\n.global sub!\nvsub sub! 0 0\nvpad pad 0 0\nr1 pad 0 1k\n.end\n"


@pytest.fixture
def narrow_path(tmp_path, monkeypatch):
    """A PATH of one empty folder, so that no ngspice is found."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    return folder


def test_execute_without_ngspice_raises_tool_missing(tmp_path, narrow_path):
    folder = tmp_path / "run"
    with pytest.raises(runner.ToolMissing) as error:
        runner.execute(runner.Run("tied", folder, TIED, ("out.txt",)))
    print(f"execute: {error.value}")
    assert isinstance(error.value, runner.RunFailed)
    assert str(error.value) == runner.NGSPICE_MISSING
    assert "\n" not in str(error.value)
    assert not folder.exists()


def test_pool_without_ngspice_raises_tool_missing(tmp_path, narrow_path):
    runs = [runner.Run(f"tied_{n}", tmp_path / f"run_{n}", TIED, ("out.txt",)) for n in range(3)]
    stream = io.StringIO()
    with pytest.raises(runner.ToolMissing) as error:
        runner.Pool(jobs=2, stream=stream).run(runs, "tool")
    print(f"Pool.run: {error.value}")
    assert "\n" not in str(error.value)
    assert "ngspice" in str(error.value)
    # Check that no run started
    assert stream.getvalue() == ""
    assert not any(run.folder.exists() for run in runs)


def test_ngspice_that_cannot_start_raises_run_failed(tmp_path, narrow_path):
    (narrow_path / "ngspice").write_text("not a program\n")
    (narrow_path / "ngspice").chmod(0o755)
    with pytest.raises(runner.RunFailed) as error:
        runner.execute(runner.Run("tied", tmp_path / "run", TIED, ("out.txt",)))
    print(f"execute: {error.value}")
    assert not isinstance(error.value, runner.ToolMissing)
    assert "\n" not in str(error.value)
    assert str(error.value).startswith("tied: ngspice could not be started:")



def test_execute_without_the_kit_makes_no_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "run"
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        runner.execute(runner.Run("tied", folder, TIED, ("out.txt",)))
    assert not folder.exists()


# Tie sub! (design review R1)

@pytest.mark.parametrize("tie", [
    "",
    ".global sub!\n",
    "vsub sub! 0 0\n",
    ".global sub!\nvsub sub! 0 1\n",
])
def test_execute_refuses_an_untied_deck(tmp_path, tie):
    deck = f"* untied\n{tie}vpad pad 0 0\nr1 pad 0 1k\n.end\n"
    assert not runner.has_substrate_tie(deck)
    folder = tmp_path / "run"
    result = runner.execute(runner.Run("untied", folder, deck))
    assert not result.ok
    # The deck is refused before ngspice starts, so no folder is made.
    assert not folder.exists()


def fault_lines(log: str) -> list[str]:
    """The log lines that say why a run stopped, for the test's printout."""
    pattern = re.compile(r"too small|singular|stepping failed|aborted|error", re.I)
    return [line.strip()[-160:] for line in log.splitlines() if pattern.search(line)][:4]


def untie(deck: str) -> str:
    kept = [line for line in deck.splitlines() if line.strip().lower() not in TIE_LINES]
    assert len(kept) == len(deck.splitlines()) - 2
    return "\n".join(kept) + "\n"


def run_without_guard(deck: str, folder) -> tuple[str, int]:
    """execute's own steps, less the has_substrate_tie guard: deck and the kit's .spiceinit, ngspice -b."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit.spiceinit_path(), folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    # The timeout guards the test suite only. The review saw an untied run on another pad never end.
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", timeout=120)
    return done.stdout, done.returncode


def test_untied_dc_sweep_fails_the_run_check(setup):
    root, typ, grid, netlist, _ = setup
    run = sweeps.dc_run(IN, typ, "off", "pad", grid, netlist, root / "r1")
    tied = runner.execute(run)
    assert tied.ok, tied.failure

    log, code = run_without_guard(untie(run.deck), root / "r1_untied")
    failure = runner.check_log(log, code, run.redefinitions)
    print(f"untied: ngspice exited with {code}; run check: {failure}; {fault_lines(log)}")
    assert failure is not None
    assert "singular matrix" in log.lower()
    # The review saw ngspice exit 0 here with every point written: the log alone must still fail the run.
    assert runner.check_log(log, 0, run.redefinitions) is not None


def test_tied_off_current_is_monotonic_and_matches_fresh_points(setup):
    root, typ, grid, netlist, _ = setup
    result = runner.execute(sweeps.dc_run(IN, typ, "off", "pad", grid, netlist, root / "r1_off"))
    sweep = sweeps.parse_dc(result, "off", "pad", grid, typ.vcc)
    voltage, current = np.array(sweep.voltage), np.array(sweep.current)
    inside = (voltage >= -1e-9) & (voltage <= typ.vcc + 1e-9)
    assert np.all(np.diff(current[inside]) >= 0), current[inside]

    points = [0.1, 1.7, 3.2]
    run = sweeps.op_points_run(IN, typ, "off", points, netlist, root / "r1_op", "r1_op")
    fresh = sweeps.read_op_points(runner.execute(run), points)
    for v, value in zip(points, fresh):
        swept = current[tables.row_of(grid, v)]
        print(f"{v} V: sweep {swept:.4e} A, fresh .op {value:.4e} A")
        assert abs(swept - value) < 1e-9
        # The off current is under 1.3 nA here, so 1 nA alone would let a factor of 2 through.
        assert swept == pytest.approx(value, rel=0.02)


# Run Out16mA's rising transient at typ, the last sliver and the stand-in order (design review R4)

@pytest.fixture(scope="module")
def ramp_normal(setup):
    root, typ, _, netlist, standin = setup
    return runner.execute(sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_normal"))


def test_ramp_with_project_counts_passes(ramp_normal):
    assert ramp_normal.ok, ramp_normal.failure
    _, stop = sweeps.transient_counts(OUT16)
    time, _ = sweeps.read_wave(ramp_normal, stop)
    assert time[-1] == pytest.approx(stop, rel=1e-6)


def assert_timestep_too_small(run, label):
    result = runner.execute(run)
    print(f"{label}: {result.failure}; {fault_lines(result.log)}")
    assert not result.ok
    assert "timestep too small" in result.log.lower()


def test_ramp_stopping_half_a_step_past_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_sliver", step_stop=(5e-12, 7.1025e-9))
    assert "tran 5e-12 7.1025e-09" in run.deck
    assert_timestep_too_small(run, "stop 7.1025 ns")


def test_ramp_without_standin_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_bare")
    include = f".include {standin}"
    lines = run.deck.splitlines()
    assert lines.count(include) == 1
    run.deck = "\n".join(line for line in lines if line != include) + "\n"
    assert_timestep_too_small(run, "no stand-in")


def test_ramp_with_kit_diodes_before_standin_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_late")
    include = f".include {standin}"
    lines = [line for line in run.deck.splitlines() if line != include]
    dio = next(n for n, line in enumerate(lines) if re.match(r"\.lib\s+\S*cornerDIO\.lib\s+dio_tt\b", line))
    lines.insert(dio + 1, include)
    run.deck = "\n".join(lines) + "\n"
    result = runner.execute(run)
    why = runner.check_log(result.log, 0, run.redefinitions)
    print(f"kit's dio_tt first: {result.failure}; run check on the log: {why}; {fault_lines(result.log)}")
    assert re.search(r"redefinition of \.subckt dantenna", result.log, flags=re.I)
    assert not result.ok
